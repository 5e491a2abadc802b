clockgen reset release sweep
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
* The gates of H0, H1 and the delay as the charge they take over a full swing
* with their channels at 0.9 V (tt: tg N gate 3.9 fF, P gate 8.3 fF, tgd
* 3.2 fF and 3.0 fF; tgw three times tg), 2.5 fF a decode input, and the wire
* estimate of benches/clockgen_loads.sp (65 fF a line, 40 fF more to the
* delay). That deck carries the gates themselves; here they would cost more
* than ten times the simulation time.
cload_p1a     p1a     0  105f
cload_p1a_b   p1a_b   0  200f
cload_p1ae    p1ae    0  5f
cload_p1ae_b  p1ae_b  0  45f
cload_p1b     p1b     0  145f
cload_p1b_b   p1b_b   0  230f
cload_p1be    p1be    0  122f
cload_p1be_b  p1be_b  0  153f
cload_p2a     p2a     0  95f
cload_p2a_b   p2a_b   0  175f
cload_p2ae    p2ae    0  5f
cload_p2ae_b  p2ae_b  0  45f
cload_p2b     p2b     0  115f
cload_p2b_b   p2b_b   0  185f
cload_p2be    p2be    0  122f
cload_p2be_b  p2be_b  0  153f
cload_phold   phold   0  115f
cload_phold_b phold_b 0  115f
cload_frame   frame   0  20f

* ------------------------------------------------------------------ analysis
* Default tolerances, as in the whole-macro benches. The sweep runs at a
* 0.2 ns maximum step, and its first four releases (6.9 us) again at 0.5 ns,
* the step at which the parity flop once lost toggles on the loaded 1B line.
* Both runs must give the same frame sequence with one PHOLD toggle a frame.
.control
save clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b p1b p1b_b
+ p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd vsupply#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.2n 17200n
* krihad/clockcheck.py reads both files and prints the figures
wrdata clockgen_reset.txt clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b
+ p2ae p2ae_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd
+ vsupply#branch
destroy all
tran 0.5n 6900n
wrdata clockgen_reset_coarse.txt clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b
+ p2ae p2ae_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd
+ vsupply#branch
.endc

.end
