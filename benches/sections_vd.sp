krihad sections, odd tap of h0 and h1 against a stepped VD
* ------------------------------------------------------------------------------
* sections_vd.sp: h1 delay-free tap against h0 sampled tap
* ------------------------------------------------------------------------------
* VIN rests at VCM and VD steps between 0.4 V and 1.4 V from frame to frame,
* so each output carries only its odd-sample tap. Bench-made phases follow
* the clock generator's timing.

.include circuits/switch.spice

vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100
vin_src vin_src 0 0.9
rin vin_src vin 200
* VD changes at each 1B start and holds through the next 1A
vd_src vd_src 0 pwl(0 0.9 300.5n 0.9 301.5n 0.4 500.5n 0.4 501.5n 1.4
+ 700.5n 1.4 701.5n 0.4 900.5n 0.4 901.5n 1.4)
rvd vd_src vd 100

* tail bias from the bias block, code 7
xbias vdd 0 vcm vdd vdd vdd vbn bias

* phases: 1A, 2A, 1B, 2B in a 200 ns frame, early copies 1 ns ahead
.param tr=0.5n
vp1a    p1a    0 pulse(0 {vdd}  2n   {tr} {tr} 45.5n 200n)
vp1a_b  p1a_b  0 pulse({vdd} 0  2n   {tr} {tr} 45.5n 200n)
vp1ae   p1ae   0 pulse(0 {vdd}  2n   {tr} {tr} 44.5n 200n)
vp1ae_b p1ae_b 0 pulse({vdd} 0  2n   {tr} {tr} 44.5n 200n)
vp2a    p2a    0 pulse(0 {vdd}  52n  {tr} {tr} 45.5n 200n)
vp2a_b  p2a_b  0 pulse({vdd} 0  52n  {tr} {tr} 45.5n 200n)
vp1b    p1b    0 pulse(0 {vdd}  102n {tr} {tr} 45.5n 200n)
vp1b_b  p1b_b  0 pulse({vdd} 0  102n {tr} {tr} 45.5n 200n)
vp1be   p1be   0 pulse(0 {vdd}  102n {tr} {tr} 44.5n 200n)
vp1be_b p1be_b 0 pulse({vdd} 0  102n {tr} {tr} 44.5n 200n)
vp2b    p2b    0 pulse(0 {vdd}  152n {tr} {tr} 45.5n 200n)
vp2b_b  p2b_b  0 pulse({vdd} 0  152n {tr} {tr} 45.5n 200n)
vp2be   p2be   0 pulse(0 {vdd}  152n {tr} {tr} 44.5n 200n)
vp2be_b p2be_b 0 pulse({vdd} 0  152n {tr} {tr} 44.5n 200n)

xh0 vin vd vcm out0 p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd 0 h0_section
xh1 vin vd vcm out1 p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd 0 h1_section

* next stage on each output, closed in 1A
xl0 out0 l0 p1a p1a_b vdd 0 tg
xl1 out1 l1 p1a p1a_b vdd 0 tg
xc_l0 l0 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_l1 l1 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
save v(out0) v(out1) v(vd) v(vcm)
tran 0.5n 1.1u
* frame 3 holds 0.4 V, frame 4 holds 1.4 V; each is read at the next early 1A edge
meas tran h0_low  find v(out0) at=846n
meas tran h0_high find v(out0) at=1046n
meas tran h1_low  find v(out1) at=846n
meas tran h1_high find v(out1) at=1046n
meas tran vd_low  find v(vd) at=846n
meas tran vd_high find v(vd) at=1046n
let h0_tap1 = (h0_high - h0_low)/(vd_high - vd_low)
let h1_tap1 = (h1_high - h1_low)/(vd_high - vd_low)
let tap1_gap_pct = 100*(abs(h1_tap1) - abs(h0_tap1))/0.5
echo "h0_tap1 = $&h0_tap1"
echo "h1_tap1 = $&h1_tap1"
echo "tap1_gap_pct = $&tap1_gap_pct"
.endc
.end
