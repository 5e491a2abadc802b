* ------------------------------------------------------------------------------
* clockgen_reset.sp: RST_N released at ten points of one period
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ sources
vsupply   vdd          0  {vdd}
vclock    clk_source   0  pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock    clk_source   clk  50
* RST_N is released every 1710 ns, 10 ns later in the CLK period each time,
* from 45 ns before a CLK rising edge to 45 ns after it. Each release is
* followed by at least 6 whole frames before the next 250 ns reset pulse.
vreset    rst_source   0  pulse(0 {vdd} 264.75n 1n 1n 1458n 1710n)
rreset    rst_source   rst_n  50

* ------------------------------------------------------------------ block
xclockgen clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd 0 clockgen

* ------------------------------------------------------------------ loads
* Transmission-gate gates on every phase output, 16 standard-cell inputs on
* PHOLD and PHOLD_B, and one output pin on FRAME.
cload_p1a     p1a     0  100f
cload_p1a_b   p1a_b   0  100f
cload_p1ae    p1ae    0  100f
cload_p1ae_b  p1ae_b  0  100f
cload_p1b     p1b     0  100f
cload_p1b_b   p1b_b   0  100f
cload_p1be    p1be    0  100f
cload_p1be_b  p1be_b  0  100f
cload_p2a     p2a     0  100f
cload_p2a_b   p2a_b   0  100f
cload_p2ae    p2ae    0  100f
cload_p2ae_b  p2ae_b  0  100f
cload_p2b     p2b     0  100f
cload_p2b_b   p2b_b   0  100f
cload_p2be    p2be    0  100f
cload_p2be_b  p2be_b  0  100f
cload_phold   phold   0  60f
cload_phold_b phold_b 0  60f
cload_frame   frame   0  20f

* ------------------------------------------------------------------ analysis
* trtol=2 keeps edge times within about 0.01 ns of a run with 0.05 ns steps,
* at less than half the CPU time of 0.1 ns steps.
.options trtol=2
.tran 0.5n 17200n

.control
save clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b p1b p1b_b
+ p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd vsupply#branch
run
set wr_singlescale
set wr_vecnames
option numdgt=7
* krihad/clockcheck.py reads this file and prints the figures
wrdata clockgen_reset.txt clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b
+ p2ae p2ae_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd
+ vsupply#branch
.endc

.end
