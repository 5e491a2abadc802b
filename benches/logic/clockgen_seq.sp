krihad_seq on the transistor-level clockgen
* ------------------------------------------------------------------------------
* clockgen_seq.sp: krihad_seq run from one clockgen reset release
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ sources
* RST_N is released 31.7 ns after the CLK rising edge at 210 ns, clear of
* both edges, so RUN rises at 310 ns and frame 15 starts at 3310 ns.
vsupply   vdd          0  {vdd}
vclock    clk_source   0  pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock    clk_source   clk  50
vreset    rst_source   0  pwl(0 0 241.2n 0 242.2n {vdd})
rreset    rst_source   rst_n  50

* ------------------------------------------------------------------ block
xclockgen clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd 0 clockgen

* ------------------------------------------------------------------ loads
* the gate and wire loads of benches/clockgen_reset.sp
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
cload_phold   phold   0  90f
cload_phold_b phold_b 0  90f
cload_frame   frame   0  20f

* ------------------------------------------------------------------ sequencer
* krihad_seq_cosim.vvp is compiled by krihad/logic.py into the run folder.
* The bridges switch at half the supply and, like the sequencer, add 1 ps.
* The outputs are driven with 20 ps edges, so SAMPLE lags CLK by about
* 0.02 ns. The default 1 ns of d_cosim would hide the phase 2 overlap.
abridge   [clk rst_n frame] [clk_d rst_n_d frame_d] threshold
asequence [clk_d rst_n_d frame_d] [sample_d ready_d] sequencer
adrive    [sample_d ready_d] [sample ready] drive

.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["krihad_seq_cosim.vvp"] delay=1p
.model drive     dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* ------------------------------------------------------------------ analysis
* 17 whole frames from frame 0, so READY is high for more than one frame
.control
save clk rst_n frame p1a p2a p1b p2b sample ready
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.2n 3790n
rusage time
wrdata clockgen_seq.txt clk rst_n frame p1a p2a p1b p2b sample ready
.endc

.end
