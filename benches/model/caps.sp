krihad model, capacitor values, switch terminal loads and on-resistances at the corner
* ------------------------------------------------------------------------------
* caps.sp: MIM plates and switch terminals for the charge model
* ------------------------------------------------------------------------------
* Each capacitance is the imaginary part of the current drawn from a 1 MHz
* source on one terminal, with every other terminal at AC ground.

vdd vdd 0 {vdd}

* ------------------------------------------------------------------ MIM plates
* unit, H0 and H1 second Cf_e plates, next-stage load, delay pre-scale
vunit  unit_top  0 dc 0.9 ac 1
vfbe0  fbe0_top  0 dc 0.9 ac 1
vfbe1  fbe1_top  0 dc 0.9 ac 1
vload  load_top  0 dc 0.9 ac 1
vscale scale_top 0 dc 0.9 ac 1
xunit  unit_top  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xfbe0  fbe0_top  0 sky130_fd_pr__cap_mim_m3_1 w=20   l=20
xfbe1  fbe1_top  0 sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xload  load_top  0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xscale scale_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.1  l=5.1

* ------------------------------------------------------------------ switch terminals
* off, channel at 0.9 V: one tg N and one tg P, per um of width
vn_drain  n_drain  0 dc 0.9 ac 1
vn_source n_source 0 0.9
vp_drain  p_drain  0 dc 0.9 ac 1
vp_source p_source 0 0.9
xn n_drain 0   n_source 0   sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xp p_drain vdd p_source vdd sky130_fd_pr__pfet_01v8_lvt w=9   l=0.35 ad=2.61 as=2.61 pd=18.6 ps=18.6

* ------------------------------------------------------------------ switch resistance
* one tg fully on, both sides at VCM, where its conductance is lowest
vr_a r_a 0 dc 0.9 ac 1
vr_b r_b 0 0.9
xrn r_a vdd r_b 0   sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xrp r_a 0   r_b vdd sky130_fd_pr__pfet_01v8_lvt w=9   l=0.35 ad=2.61 as=2.61 pd=18.6 ps=18.6

* one tgw, the delay's output switch, likewise
vw_a w_a 0 dc 0.9 ac 1
vw_b w_b 0 0.9
xwn w_a vdd w_b 0   sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=3 ad=2.61 as=3.92 pd=19.2 ps=28.7
xwp w_a 0   w_b vdd sky130_fd_pr__pfet_01v8_lvt w=27   l=0.35 nf=3 ad=5.22 as=7.83 pd=37.2 ps=55.8

.control
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let c = abs(imag(i(vunit)))*scale
echo "cap unit $&c"
let c = abs(imag(i(vfbe0)))*scale
echo "cap fb_est_h0 $&c"
let c = abs(imag(i(vfbe1)))*scale
echo "cap fb_est_h1 $&c"
let c = abs(imag(i(vload)))*scale
echo "cap load $&c"
let c = abs(imag(i(vscale)))*scale
echo "cap prescale $&c"
let c = abs(imag(i(vn_drain)))*scale/4.5
echo "cap n_per_um $&c"
let c = abs(imag(i(vp_drain)))*scale/9
echo "cap p_per_um $&c"
let r = 1/abs(real(i(vr_a)))
echo "switch tg_ohm $&r"
let r = 1/abs(real(i(vw_a)))
echo "switch tgw_ohm $&r"
.endc
.end
