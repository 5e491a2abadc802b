h0_section alone, taps at 10 MS/s
* ------------------------------------------------------------------------------
* h0_block.sp: drawn H0 section alone, taps against 0.5
* ------------------------------------------------------------------------------
* The phases come from the transistor clock generator and VBN from the bias
* block at code 7. Each frame's even sample is VIN in 1B and its odd
* sample the held VD; both step in the middle of 2A. Two warm-up frames,
* then ten measured pairs (even, odd) about VCM:
* (0, 0) (+0.5, +0.5) (-0.5, -0.5) (+0.5, -0.5) (-0.5, +0.5)
* (+0.25, -0.5) (-0.25, +0.5) (-0.5, +0.25) (+0.25, +0.25) (0, 0)

.param tper=100n
.include circuits/clockgen.spice
.include circuits/bias.spice
.include circuits/switch.spice

* ------------------------------------------------------------------ supplies
vdd     vdd     0 {vdd}
vcm_src vcm_src 0 0.9
rcm     vcm_src vcm 100

* ------------------------------------------------------------------ clock and reset
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {1.2*tper} 0 {1.2*tper+1n} {vdd})
rrst rst_src rst_n 50

xclockgen clk rst_n frame
+ p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd 0 clockgen
cframe frame 0 20f

* ------------------------------------------------------------------ bias, code 7
xbias vdd 0 vcm vdd vdd vdd vbn bias

* ------------------------------------------------------------------ input and delayed sample
* rvd stands for the delay's tgw output switch at ss_cold: 744 ohm at VCM
* (model caps deck), about 0.78 kohm at its peak near 0.87 V
rin vin_src vin 200
rvd vd_src  vd  780

vin_src vin_src 0 pwl(
+      0n 0.900
+    275n 0.900
+    276n 1.200
+    475n 1.200
+    476n 0.500
+    675n 0.500
+    676n 0.900
+    875n 0.900
+    876n 1.400
+   1075n 1.400
+   1076n 0.400
+   1275n 0.400
+   1276n 1.400
+   1475n 1.400
+   1476n 0.400
+   1675n 0.400
+   1676n 1.150
+   1875n 1.150
+   1876n 0.650
+   2075n 0.650
+   2076n 0.400
+   2275n 0.400
+   2276n 1.150
+   2475n 1.150
+   2476n 0.900)

vd_src vd_src 0 pwl(
+      0n 0.900
+    275n 0.900
+    276n 0.700
+    475n 0.700
+    476n 1.000
+    675n 1.000
+    676n 0.900
+    875n 0.900
+    876n 1.400
+   1075n 1.400
+   1076n 0.400
+   1275n 0.400
+   1276n 0.400
+   1475n 0.400
+   1476n 1.400
+   1675n 1.400
+   1676n 0.400
+   1875n 0.400
+   1876n 1.400
+   2075n 1.400
+   2076n 1.150
+   2275n 1.150
+   2276n 1.150
+   2475n 1.150
+   2476n 0.900)

* ------------------------------------------------------------------ block
xdut vin vd vcm out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd 0 h0_section

* ------------------------------------------------------------------ next stage
* samples OUT onto 0.5 pF through a switch closed in 1A, made from CLK and FRAME
xclk_b    clk         0 0 vdd vdd clk_b    sky130_fd_sc_hd__inv_1
xsample   clk_b frame 0 0 vdd vdd sample   sky130_fd_sc_hd__nor2_1
xsample_b sample      0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_1
xload_switch out load sample sample_b vdd 0 tg
xload load vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
save v(clk) v(frame) v(vin) v(vd) v(vcm) v(out)
tran 0.1n 2.66u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata h0_block.txt v(clk) v(frame) v(vin) v(vd) v(vcm) v(out)
.endc
.end
