clockgen phase drivers on their switch-gate loads
* ------------------------------------------------------------------------------
* clockgen_loads.sp: phase edges and skew at the switch gates
* ------------------------------------------------------------------------------

.include circuits/bias.spice
.include circuits/delay.spice
.include circuits/h0_section.spice
.include circuits/h1_section.spice

* ------------------------------------------------------------------ wire estimate
* Phase lines run on metal2, 0.3 um wide (0.42 ohm/um, about 0.1 fF/um):
* 300 um from clockgen to each section and 200 um to the delay, as pi sections.
.subckt line near far vss length=300
rline near far {0.42*length}
cnear near vss {0.05f*length}
cfar  far  vss {0.05f*length}
.ends line

* ------------------------------------------------------------------ sources
vsupply   vdd_clock    0  {vdd}
vanalog   vdd          0  {vdd}
vclock    clk_source   0  pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock    clk_source   clk  50
vreset    rst_source   0  pwl(0 0 120n 0 121n {vdd})
rreset    rst_source   rst_n  50
vmid      vcm_source   0  0.9
rvcm      vcm_source   vcm  100
rvin      vcm_source   vin  200

* ------------------------------------------------------------------ blocks
* Every switch channel sits near 0.9 V: VIN and VCM are held there and the
* OTAs settle about their input common mode. Code 7 trim.
xclockgen clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd_clock 0 clockgen
xbias vdd 0 vcm vdd vdd vdd vbn bias
xdelay vin vcm vd p1a_b_d p1ae_b_d p2a_b_d p2ae_b_d p2b_b_d phold_d phold_b_d
+ vbn vdd 0 delay
xh0 vin vd vcm out0
+ p1a_h0 p1a_b_h0 p2a_h0 p2a_b_h0 p1b_h0 p1b_b_h0 p1be_h0 p1be_b_h0
+ p2b_h0 p2b_b_h0 p2be_h0 p2be_b_h0 vbn vdd 0 h0_section
xh1 vin vd vcm out1
+ p1a_h1 p1a_b_h1 p2a_h1 p2a_b_h1 p1b_h1 p1b_b_h1 p1be_h1 p1be_b_h1
+ p2b_h1 p2b_b_h1 p2be_h1 p2be_b_h1 vbn vdd 0 h1_section
cout0 out0 0 0.5p
cout1 out1 0 0.5p

* ------------------------------------------------------------------ phase lines
xw_p1a_h0    p1a    p1a_h0    0 line
xw_p1a_b_h0  p1a_b  p1a_b_h0  0 line
xw_p2a_h0    p2a    p2a_h0    0 line
xw_p2a_b_h0  p2a_b  p2a_b_h0  0 line
xw_p1b_h0    p1b    p1b_h0    0 line
xw_p1b_b_h0  p1b_b  p1b_b_h0  0 line
xw_p1be_h0   p1be   p1be_h0   0 line
xw_p1be_b_h0 p1be_b p1be_b_h0 0 line
xw_p2b_h0    p2b    p2b_h0    0 line
xw_p2b_b_h0  p2b_b  p2b_b_h0  0 line
xw_p2be_h0   p2be   p2be_h0   0 line
xw_p2be_b_h0 p2be_b p2be_b_h0 0 line
xw_p1a_h1    p1a    p1a_h1    0 line
xw_p1a_b_h1  p1a_b  p1a_b_h1  0 line
xw_p2a_h1    p2a    p2a_h1    0 line
xw_p2a_b_h1  p2a_b  p2a_b_h1  0 line
xw_p1b_h1    p1b    p1b_h1    0 line
xw_p1b_b_h1  p1b_b  p1b_b_h1  0 line
xw_p1be_h1   p1be   p1be_h1   0 line
xw_p1be_b_h1 p1be_b p1be_b_h1 0 line
xw_p2b_h1    p2b    p2b_h1    0 line
xw_p2b_b_h1  p2b_b  p2b_b_h1  0 line
xw_p2be_h1   p2be   p2be_h1   0 line
xw_p2be_b_h1 p2be_b p2be_b_h1 0 line
xw_p1a_b_d   p1a_b   p1a_b_d   0 line length=200
xw_p1ae_b_d  p1ae_b  p1ae_b_d  0 line length=200
xw_p2a_b_d   p2a_b   p2a_b_d   0 line length=200
xw_p2ae_b_d  p2ae_b  p2ae_b_d  0 line length=200
xw_p2b_b_d   p2b_b   p2b_b_d   0 line length=200
xw_phold_d   phold   phold_d   0 line length=200
xw_phold_b_d phold_b phold_b_d 0 line length=200
cframe frame 0 20f

* ------------------------------------------------------------------ analysis
* A 0.05 ns maximum step puts at least 4 points on every 10-90 % edge and
* ngspice shortens it further on the edges themselves.
.tran 0.05n 760n

.control
save clk vdd_clock vsupply#branch p1ae p2ae
+ p1a_h0 p1a_b_h0 p2a_h0 p2a_b_h0 p1b_h0 p1b_b_h0 p1be_h0 p1be_b_h0
+ p2b_h0 p2b_b_h0 p2be_h0 p2be_b_h0
+ p1a_h1 p1a_b_h1 p2a_h1 p2a_b_h1 p1b_h1 p1b_b_h1 p1be_h1 p1be_b_h1
+ p2b_h1 p2b_b_h1 p2be_h1 p2be_b_h1
+ phold_d phold_b_d
+ xdelay.xp.track xdelay.xp.track_b xdelay.xp.track_early xdelay.xp.track_early_b
+ xdelay.xp.estimate xdelay.xp.estimate_b xdelay.xp.estimate_early
+ xdelay.xp.estimate_early_b xdelay.xp.reset xdelay.xp.reset_b
+ xdelay.xq.track xdelay.xq.track_b xdelay.xq.track_early xdelay.xq.track_early_b
+ xdelay.xq.estimate xdelay.xq.estimate_b xdelay.xq.estimate_early
+ xdelay.xq.estimate_early_b xdelay.xq.reset xdelay.xq.reset_b
run
set wr_singlescale
set wr_vecnames
option numdgt=7
* krihad/clockcheck.py reads this file and prints the figures
wrdata clockgen_loads.txt clk vdd_clock vsupply#branch p1ae p2ae
+ p1a_h0 p1a_b_h0 p2a_h0 p2a_b_h0 p1b_h0 p1b_b_h0 p1be_h0 p1be_b_h0
+ p2b_h0 p2b_b_h0 p2be_h0 p2be_b_h0
+ p1a_h1 p1a_b_h1 p2a_h1 p2a_b_h1 p1b_h1 p1b_b_h1 p1be_h1 p1be_b_h1
+ p2b_h1 p2b_b_h1 p2be_h1 p2be_b_h1
+ phold_d phold_b_d
+ xdelay.xp.track xdelay.xp.track_b xdelay.xp.track_early xdelay.xp.track_early_b
+ xdelay.xp.estimate xdelay.xp.estimate_b xdelay.xp.estimate_early
+ xdelay.xp.estimate_early_b xdelay.xp.reset xdelay.xp.reset_b
+ xdelay.xq.track xdelay.xq.track_b xdelay.xq.track_early xdelay.xq.track_early_b
+ xdelay.xq.estimate xdelay.xq.estimate_b xdelay.xq.estimate_early
+ xdelay.xq.estimate_early_b xdelay.xq.reset xdelay.xq.reset_b
.endc

.end
