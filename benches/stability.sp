krihad stability, every OTA in every loop phase
* ------------------------------------------------------------------------------
* stability.sp: Middlebrook loop gain of each OTA in each phase
* ------------------------------------------------------------------------------
* Each loop is rebuilt from the shared OTA, switch and unit capacitor with the
* switches of that phase held by DC levels. The loop is broken between the
* network side (y) and the OTA input (x), and the loop gain follows from a
* voltage and a current injection (Tian's form of Middlebrook's method). The
* margin is read from the wrapped phase at the first 0 dB crossing, because the
* DC inductor shifts the low-frequency phase of the combined loop gain.
* A large inductor from the OTA output to x is the bench-only DC path; the
* output operating point must lie in the 0.4 V to 1.4 V window. Each loop is
* built twice, one copy for each injection, so one AC run gives both.

.include circuits/ota.spice
.include circuits/switch.spice
.include circuits/unitcap.spice

* ------------------------------------------------------------------ section loops
* odd is VCM for h0 and VD for h1, both low impedance

.subckt section_estimate y x out vcm odd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xc_even even_top even vss unitcap
xc_odd  odd_top  odd_b vss unitcap
xs_even_cm even vcm vdd vss vdd vss tg
xs_odd_in  odd_b odd vdd vss vdd vss tg
xs_even_sum even_top y vdd vss vdd vss tg
xs_odd_sum  odd_top  y vdd vss vdd vss tg
xc_fb1 fb_top fb vss unitcap
xc_fb2 fb_top fb sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xs_fb_sum fb_top y   vdd vss vdd vss tg
xs_fb_out fb     out vdd vss vdd vss tg
xc_aux y xa vss unitcap
xs_xa_cm xa vcm vdd vss vdd vss tg
xc_fbo1 xa fbo vss unitcap
xc_fbo2 xa fbo vss unitcap
xs_fbo_cm fbo vcm vdd vss vdd vss tg
* open switches on out and the summing node
xs_fbo_out fbo out vss vdd vdd vss tg
xs_reset1  out y   vss vdd vdd vss tgw
xs_reset2  out y   vss vdd vdd vss tgw
xs_next    out nx  vss vdd vdd vss tg
cw_y y vss 12f
cw_out out vss 20f
.ends section_estimate

.subckt section_output y x out vcm odd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xc_aux y xa vss unitcap
xc_even_out eo_top eo vss unitcap
xc_odd_out  oo_top oo vss unitcap
xs_eo_cm eo vcm vdd vss vdd vss tg
xs_oo_in oo odd vdd vss vdd vss tg
xs_eo_x eo_top xa vdd vss vdd vss tg
xs_oo_x oo_top xa vdd vss vdd vss tg
xc_fbo1 xa fbo vss unitcap
xc_fbo2 xa fbo vss unitcap
xs_fbo_out fbo out vdd vss vdd vss tg
* next stage, 0.5 pF through its switch
xs_next out nx vdd vss vdd vss tg
xc_next nx vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xs_reset1 out y vss vdd vdd vss tgw
xs_reset2 out y vss vdd vdd vss tgw
xs_xa_cm  xa vcm vss vdd vdd vss tg
* bench-only DC reference for the floating summing node
rdc_xa xa vcm 1e9
cw_y y vss 12f
cw_xa xa vss 12f
cw_out out vss 20f
.ends section_output

.subckt section_reset y x out vcm odd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xc_aux y xa vss unitcap
xs_reset out y vdd vss vdd vss tgw
xs_reset_open out y vss vdd vdd vss tgw
xs_xa_cm xa vcm vdd vss vdd vss tg
xc_fbo1 xa fbo vss unitcap
xc_fbo2 xa fbo vss unitcap
xs_fbo_out fbo out vdd vss vdd vss tg
xs_next out nx vss vdd vdd vss tg
cw_y y vss 12f
cw_xa xa vss 12f
cw_out out vss 20f
.ends section_reset

* ------------------------------------------------------------------ delay loops

.subckt delay_estimate y x out vcm vd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xc_e right_e left_e vss unitcap
xs_right right_e y vdd vss vdd vss tg
xs_left  left_e out vdd vss vdd vss tg
xc_aux y xd vss unitcap
xs_x_cm xd vcm vdd vss vdd vss tg
xc_p right_p left_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xs_p_right right_p y vdd vss vdd vss tgs
xs_p_left left_p vcm vdd vss vdd vss tgs
xs_out_vd out vd vss vdd vdd vss tg
xs_reset out y vss vdd vdd vss tg
cw_y y vss 5f
cw_out out vss 8f
.ends delay_estimate

.subckt delay_hold y x out vcm vd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xc_o right_o left_o vss unitcap
xs_right right_o xd vdd vss vdd vss tg
xs_left  left_o out vdd vss vdd vss tg
xc_aux y xd vss unitcap
xs_out_vd out vdl vdd vss vdd vss tg
* h0's two odd-sample copies on VD in 1B
xs_load1 vdl l1 vdd vss vdd vss tg
xs_load2 vdl l2 vdd vss vdd vss tg
xc_load1 lt1 l1 vss unitcap
xc_load2 lt2 l2 vss unitcap
xs_load1_cm lt1 vcm vdd vss vdd vss tg
xs_load2_cm lt2 vcm vdd vss vdd vss tg
xs_reset out y vss vdd vdd vss tg
* bench-only DC reference for the floating summing node
rdc_xd xd vcm 1e9
cw_y y vss 5f
cw_out out vss 8f
cw_vd vdl vss 20f
.ends delay_hold

.subckt delay_reset y x out vcm vd vbn vdd vss
xota vcm x out vbn vdd vss ota units=10
xs_reset out y vdd vss vdd vss tg
xc_aux y xd vss unitcap
xs_x_cm xd vcm vdd vss vdd vss tg
xs_out_vd out vd vss vdd vdd vss tg
cw_y y vss 5f
cw_out out vss 8f
.ends delay_reset

* ------------------------------------------------------------------ bench
vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
vtrim trim 0 {vdd}
vvd_src vd_src 0 0.9

.param lbig=1e6


* ------------------------------------------------------------------ loops under test
* h0_estimate
x_h0_estimate_v y_h0_estimate_v x_h0_estimate_v out_h0_estimate_v vcm_h0_estimate_v vcm_h0_estimate_v vbn_h0_estimate_v vdd 0 section_estimate
xbias_h0_estimate_v vdd 0 vcm_h0_estimate_v trim trim trim vbn_h0_estimate_v bias
rcm_h0_estimate_v vcm_src vcm_h0_estimate_v 100
lbig_h0_estimate_v out_h0_estimate_v x_h0_estimate_v 1e6
x_h0_estimate_i y_h0_estimate_i x_h0_estimate_i out_h0_estimate_i vcm_h0_estimate_i vcm_h0_estimate_i vbn_h0_estimate_i vdd 0 section_estimate
xbias_h0_estimate_i vdd 0 vcm_h0_estimate_i trim trim trim vbn_h0_estimate_i bias
rcm_h0_estimate_i vcm_src vcm_h0_estimate_i 100
lbig_h0_estimate_i out_h0_estimate_i x_h0_estimate_i 1e6
vinj_h0_estimate_v x_h0_estimate_v y_h0_estimate_v dc 0 ac 1
vinj_h0_estimate_i x_h0_estimate_i y_h0_estimate_i dc 0 ac 0
iinj_h0_estimate_i 0 x_h0_estimate_i dc 0 ac 1
* h0_output
x_h0_output_v y_h0_output_v x_h0_output_v out_h0_output_v vcm_h0_output_v vcm_h0_output_v vbn_h0_output_v vdd 0 section_output
xbias_h0_output_v vdd 0 vcm_h0_output_v trim trim trim vbn_h0_output_v bias
rcm_h0_output_v vcm_src vcm_h0_output_v 100
lbig_h0_output_v out_h0_output_v x_h0_output_v 1e6
x_h0_output_i y_h0_output_i x_h0_output_i out_h0_output_i vcm_h0_output_i vcm_h0_output_i vbn_h0_output_i vdd 0 section_output
xbias_h0_output_i vdd 0 vcm_h0_output_i trim trim trim vbn_h0_output_i bias
rcm_h0_output_i vcm_src vcm_h0_output_i 100
lbig_h0_output_i out_h0_output_i x_h0_output_i 1e6
vinj_h0_output_v x_h0_output_v y_h0_output_v dc 0 ac 1
vinj_h0_output_i x_h0_output_i y_h0_output_i dc 0 ac 0
iinj_h0_output_i 0 x_h0_output_i dc 0 ac 1
* h0_reset
x_h0_reset_v y_h0_reset_v x_h0_reset_v out_h0_reset_v vcm_h0_reset_v vcm_h0_reset_v vbn_h0_reset_v vdd 0 section_reset
xbias_h0_reset_v vdd 0 vcm_h0_reset_v trim trim trim vbn_h0_reset_v bias
rcm_h0_reset_v vcm_src vcm_h0_reset_v 100
lbig_h0_reset_v out_h0_reset_v x_h0_reset_v 1e6
x_h0_reset_i y_h0_reset_i x_h0_reset_i out_h0_reset_i vcm_h0_reset_i vcm_h0_reset_i vbn_h0_reset_i vdd 0 section_reset
xbias_h0_reset_i vdd 0 vcm_h0_reset_i trim trim trim vbn_h0_reset_i bias
rcm_h0_reset_i vcm_src vcm_h0_reset_i 100
lbig_h0_reset_i out_h0_reset_i x_h0_reset_i 1e6
vinj_h0_reset_v x_h0_reset_v y_h0_reset_v dc 0 ac 1
vinj_h0_reset_i x_h0_reset_i y_h0_reset_i dc 0 ac 0
iinj_h0_reset_i 0 x_h0_reset_i dc 0 ac 1
* h1_estimate
x_h1_estimate_v y_h1_estimate_v x_h1_estimate_v out_h1_estimate_v vcm_h1_estimate_v vd_h1_estimate_v vbn_h1_estimate_v vdd 0 section_estimate
xbias_h1_estimate_v vdd 0 vcm_h1_estimate_v trim trim trim vbn_h1_estimate_v bias
rcm_h1_estimate_v vcm_src vcm_h1_estimate_v 100
rvd_h1_estimate_v vd_src vd_h1_estimate_v 100
lbig_h1_estimate_v out_h1_estimate_v x_h1_estimate_v 1e6
x_h1_estimate_i y_h1_estimate_i x_h1_estimate_i out_h1_estimate_i vcm_h1_estimate_i vd_h1_estimate_i vbn_h1_estimate_i vdd 0 section_estimate
xbias_h1_estimate_i vdd 0 vcm_h1_estimate_i trim trim trim vbn_h1_estimate_i bias
rcm_h1_estimate_i vcm_src vcm_h1_estimate_i 100
rvd_h1_estimate_i vd_src vd_h1_estimate_i 100
lbig_h1_estimate_i out_h1_estimate_i x_h1_estimate_i 1e6
vinj_h1_estimate_v x_h1_estimate_v y_h1_estimate_v dc 0 ac 1
vinj_h1_estimate_i x_h1_estimate_i y_h1_estimate_i dc 0 ac 0
iinj_h1_estimate_i 0 x_h1_estimate_i dc 0 ac 1
* h1_output
x_h1_output_v y_h1_output_v x_h1_output_v out_h1_output_v vcm_h1_output_v vd_h1_output_v vbn_h1_output_v vdd 0 section_output
xbias_h1_output_v vdd 0 vcm_h1_output_v trim trim trim vbn_h1_output_v bias
rcm_h1_output_v vcm_src vcm_h1_output_v 100
rvd_h1_output_v vd_src vd_h1_output_v 100
lbig_h1_output_v out_h1_output_v x_h1_output_v 1e6
x_h1_output_i y_h1_output_i x_h1_output_i out_h1_output_i vcm_h1_output_i vd_h1_output_i vbn_h1_output_i vdd 0 section_output
xbias_h1_output_i vdd 0 vcm_h1_output_i trim trim trim vbn_h1_output_i bias
rcm_h1_output_i vcm_src vcm_h1_output_i 100
rvd_h1_output_i vd_src vd_h1_output_i 100
lbig_h1_output_i out_h1_output_i x_h1_output_i 1e6
vinj_h1_output_v x_h1_output_v y_h1_output_v dc 0 ac 1
vinj_h1_output_i x_h1_output_i y_h1_output_i dc 0 ac 0
iinj_h1_output_i 0 x_h1_output_i dc 0 ac 1
* h1_reset
x_h1_reset_v y_h1_reset_v x_h1_reset_v out_h1_reset_v vcm_h1_reset_v vd_h1_reset_v vbn_h1_reset_v vdd 0 section_reset
xbias_h1_reset_v vdd 0 vcm_h1_reset_v trim trim trim vbn_h1_reset_v bias
rcm_h1_reset_v vcm_src vcm_h1_reset_v 100
rvd_h1_reset_v vd_src vd_h1_reset_v 100
lbig_h1_reset_v out_h1_reset_v x_h1_reset_v 1e6
x_h1_reset_i y_h1_reset_i x_h1_reset_i out_h1_reset_i vcm_h1_reset_i vd_h1_reset_i vbn_h1_reset_i vdd 0 section_reset
xbias_h1_reset_i vdd 0 vcm_h1_reset_i trim trim trim vbn_h1_reset_i bias
rcm_h1_reset_i vcm_src vcm_h1_reset_i 100
rvd_h1_reset_i vd_src vd_h1_reset_i 100
lbig_h1_reset_i out_h1_reset_i x_h1_reset_i 1e6
vinj_h1_reset_v x_h1_reset_v y_h1_reset_v dc 0 ac 1
vinj_h1_reset_i x_h1_reset_i y_h1_reset_i dc 0 ac 0
iinj_h1_reset_i 0 x_h1_reset_i dc 0 ac 1
* delay_p_estimate
x_delay_p_estimate_v y_delay_p_estimate_v x_delay_p_estimate_v out_delay_p_estimate_v vcm_delay_p_estimate_v vd_delay_p_estimate_v vbn_delay_p_estimate_v vdd 0 delay_estimate
xbias_delay_p_estimate_v vdd 0 vcm_delay_p_estimate_v trim trim trim vbn_delay_p_estimate_v bias
rcm_delay_p_estimate_v vcm_src vcm_delay_p_estimate_v 100
rvd_delay_p_estimate_v vd_src vd_delay_p_estimate_v 100
lbig_delay_p_estimate_v out_delay_p_estimate_v x_delay_p_estimate_v 1e6
x_delay_p_estimate_i y_delay_p_estimate_i x_delay_p_estimate_i out_delay_p_estimate_i vcm_delay_p_estimate_i vd_delay_p_estimate_i vbn_delay_p_estimate_i vdd 0 delay_estimate
xbias_delay_p_estimate_i vdd 0 vcm_delay_p_estimate_i trim trim trim vbn_delay_p_estimate_i bias
rcm_delay_p_estimate_i vcm_src vcm_delay_p_estimate_i 100
rvd_delay_p_estimate_i vd_src vd_delay_p_estimate_i 100
lbig_delay_p_estimate_i out_delay_p_estimate_i x_delay_p_estimate_i 1e6
vinj_delay_p_estimate_v x_delay_p_estimate_v y_delay_p_estimate_v dc 0 ac 1
vinj_delay_p_estimate_i x_delay_p_estimate_i y_delay_p_estimate_i dc 0 ac 0
iinj_delay_p_estimate_i 0 x_delay_p_estimate_i dc 0 ac 1
* delay_p_hold
x_delay_p_hold_v y_delay_p_hold_v x_delay_p_hold_v out_delay_p_hold_v vcm_delay_p_hold_v vd_delay_p_hold_v vbn_delay_p_hold_v vdd 0 delay_hold
xbias_delay_p_hold_v vdd 0 vcm_delay_p_hold_v trim trim trim vbn_delay_p_hold_v bias
rcm_delay_p_hold_v vcm_src vcm_delay_p_hold_v 100
rvd_delay_p_hold_v vd_src vd_delay_p_hold_v 100
lbig_delay_p_hold_v out_delay_p_hold_v x_delay_p_hold_v 1e6
x_delay_p_hold_i y_delay_p_hold_i x_delay_p_hold_i out_delay_p_hold_i vcm_delay_p_hold_i vd_delay_p_hold_i vbn_delay_p_hold_i vdd 0 delay_hold
xbias_delay_p_hold_i vdd 0 vcm_delay_p_hold_i trim trim trim vbn_delay_p_hold_i bias
rcm_delay_p_hold_i vcm_src vcm_delay_p_hold_i 100
rvd_delay_p_hold_i vd_src vd_delay_p_hold_i 100
lbig_delay_p_hold_i out_delay_p_hold_i x_delay_p_hold_i 1e6
vinj_delay_p_hold_v x_delay_p_hold_v y_delay_p_hold_v dc 0 ac 1
vinj_delay_p_hold_i x_delay_p_hold_i y_delay_p_hold_i dc 0 ac 0
iinj_delay_p_hold_i 0 x_delay_p_hold_i dc 0 ac 1
* delay_p_reset
x_delay_p_reset_v y_delay_p_reset_v x_delay_p_reset_v out_delay_p_reset_v vcm_delay_p_reset_v vd_delay_p_reset_v vbn_delay_p_reset_v vdd 0 delay_reset
xbias_delay_p_reset_v vdd 0 vcm_delay_p_reset_v trim trim trim vbn_delay_p_reset_v bias
rcm_delay_p_reset_v vcm_src vcm_delay_p_reset_v 100
rvd_delay_p_reset_v vd_src vd_delay_p_reset_v 100
lbig_delay_p_reset_v out_delay_p_reset_v x_delay_p_reset_v 1e6
x_delay_p_reset_i y_delay_p_reset_i x_delay_p_reset_i out_delay_p_reset_i vcm_delay_p_reset_i vd_delay_p_reset_i vbn_delay_p_reset_i vdd 0 delay_reset
xbias_delay_p_reset_i vdd 0 vcm_delay_p_reset_i trim trim trim vbn_delay_p_reset_i bias
rcm_delay_p_reset_i vcm_src vcm_delay_p_reset_i 100
rvd_delay_p_reset_i vd_src vd_delay_p_reset_i 100
lbig_delay_p_reset_i out_delay_p_reset_i x_delay_p_reset_i 1e6
vinj_delay_p_reset_v x_delay_p_reset_v y_delay_p_reset_v dc 0 ac 1
vinj_delay_p_reset_i x_delay_p_reset_i y_delay_p_reset_i dc 0 ac 0
iinj_delay_p_reset_i 0 x_delay_p_reset_i dc 0 ac 1
* delay_q_estimate
x_delay_q_estimate_v y_delay_q_estimate_v x_delay_q_estimate_v out_delay_q_estimate_v vcm_delay_q_estimate_v vd_delay_q_estimate_v vbn_delay_q_estimate_v vdd 0 delay_estimate
xbias_delay_q_estimate_v vdd 0 vcm_delay_q_estimate_v trim trim trim vbn_delay_q_estimate_v bias
rcm_delay_q_estimate_v vcm_src vcm_delay_q_estimate_v 100
rvd_delay_q_estimate_v vd_src vd_delay_q_estimate_v 100
lbig_delay_q_estimate_v out_delay_q_estimate_v x_delay_q_estimate_v 1e6
x_delay_q_estimate_i y_delay_q_estimate_i x_delay_q_estimate_i out_delay_q_estimate_i vcm_delay_q_estimate_i vd_delay_q_estimate_i vbn_delay_q_estimate_i vdd 0 delay_estimate
xbias_delay_q_estimate_i vdd 0 vcm_delay_q_estimate_i trim trim trim vbn_delay_q_estimate_i bias
rcm_delay_q_estimate_i vcm_src vcm_delay_q_estimate_i 100
rvd_delay_q_estimate_i vd_src vd_delay_q_estimate_i 100
lbig_delay_q_estimate_i out_delay_q_estimate_i x_delay_q_estimate_i 1e6
vinj_delay_q_estimate_v x_delay_q_estimate_v y_delay_q_estimate_v dc 0 ac 1
vinj_delay_q_estimate_i x_delay_q_estimate_i y_delay_q_estimate_i dc 0 ac 0
iinj_delay_q_estimate_i 0 x_delay_q_estimate_i dc 0 ac 1
* delay_q_hold
x_delay_q_hold_v y_delay_q_hold_v x_delay_q_hold_v out_delay_q_hold_v vcm_delay_q_hold_v vd_delay_q_hold_v vbn_delay_q_hold_v vdd 0 delay_hold
xbias_delay_q_hold_v vdd 0 vcm_delay_q_hold_v trim trim trim vbn_delay_q_hold_v bias
rcm_delay_q_hold_v vcm_src vcm_delay_q_hold_v 100
rvd_delay_q_hold_v vd_src vd_delay_q_hold_v 100
lbig_delay_q_hold_v out_delay_q_hold_v x_delay_q_hold_v 1e6
x_delay_q_hold_i y_delay_q_hold_i x_delay_q_hold_i out_delay_q_hold_i vcm_delay_q_hold_i vd_delay_q_hold_i vbn_delay_q_hold_i vdd 0 delay_hold
xbias_delay_q_hold_i vdd 0 vcm_delay_q_hold_i trim trim trim vbn_delay_q_hold_i bias
rcm_delay_q_hold_i vcm_src vcm_delay_q_hold_i 100
rvd_delay_q_hold_i vd_src vd_delay_q_hold_i 100
lbig_delay_q_hold_i out_delay_q_hold_i x_delay_q_hold_i 1e6
vinj_delay_q_hold_v x_delay_q_hold_v y_delay_q_hold_v dc 0 ac 1
vinj_delay_q_hold_i x_delay_q_hold_i y_delay_q_hold_i dc 0 ac 0
iinj_delay_q_hold_i 0 x_delay_q_hold_i dc 0 ac 1
* delay_q_reset
x_delay_q_reset_v y_delay_q_reset_v x_delay_q_reset_v out_delay_q_reset_v vcm_delay_q_reset_v vd_delay_q_reset_v vbn_delay_q_reset_v vdd 0 delay_reset
xbias_delay_q_reset_v vdd 0 vcm_delay_q_reset_v trim trim trim vbn_delay_q_reset_v bias
rcm_delay_q_reset_v vcm_src vcm_delay_q_reset_v 100
rvd_delay_q_reset_v vd_src vd_delay_q_reset_v 100
lbig_delay_q_reset_v out_delay_q_reset_v x_delay_q_reset_v 1e6
x_delay_q_reset_i y_delay_q_reset_i x_delay_q_reset_i out_delay_q_reset_i vcm_delay_q_reset_i vd_delay_q_reset_i vbn_delay_q_reset_i vdd 0 delay_reset
xbias_delay_q_reset_i vdd 0 vcm_delay_q_reset_i trim trim trim vbn_delay_q_reset_i bias
rcm_delay_q_reset_i vcm_src vcm_delay_q_reset_i 100
rvd_delay_q_reset_i vd_src vd_delay_q_reset_i 100
lbig_delay_q_reset_i out_delay_q_reset_i x_delay_q_reset_i 1e6
vinj_delay_q_reset_v x_delay_q_reset_v y_delay_q_reset_v dc 0 ac 1
vinj_delay_q_reset_i x_delay_q_reset_i y_delay_q_reset_i dc 0 ac 0
iinj_delay_q_reset_i 0 x_delay_q_reset_i dc 0 ac 1

.control
op
set opplot = $curplot
ac dec 40 10k 10g
* h0_estimate
let tv = -v(y_h0_estimate_v)/v(x_h0_estimate_v)
let ti = -i(vinj_h0_estimate_i)/(1 - i(vinj_h0_estimate_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h0_estimate_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h0_estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0_estimate: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* h0_output
let tv = -v(y_h0_output_v)/v(x_h0_output_v)
let ti = -i(vinj_h0_output_i)/(1 - i(vinj_h0_output_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h0_output_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h0_output output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0_output: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* h0_reset
let tv = -v(y_h0_reset_v)/v(x_h0_reset_v)
let ti = -i(vinj_h0_reset_i)/(1 - i(vinj_h0_reset_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h0_reset_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h0_reset output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0_reset: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* h1_estimate
let tv = -v(y_h1_estimate_v)/v(x_h1_estimate_v)
let ti = -i(vinj_h1_estimate_i)/(1 - i(vinj_h1_estimate_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h1_estimate_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1_estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1_estimate: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* h1_output
let tv = -v(y_h1_output_v)/v(x_h1_output_v)
let ti = -i(vinj_h1_output_i)/(1 - i(vinj_h1_output_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h1_output_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1_output output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1_output: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* h1_reset
let tv = -v(y_h1_reset_v)/v(x_h1_reset_v)
let ti = -i(vinj_h1_reset_i)/(1 - i(vinj_h1_reset_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_h1_reset_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1_reset output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1_reset: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_p_estimate
let tv = -v(y_delay_p_estimate_v)/v(x_delay_p_estimate_v)
let ti = -i(vinj_delay_p_estimate_i)/(1 - i(vinj_delay_p_estimate_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_p_estimate_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_p_estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_p_estimate: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_p_hold
let tv = -v(y_delay_p_hold_v)/v(x_delay_p_hold_v)
let ti = -i(vinj_delay_p_hold_i)/(1 - i(vinj_delay_p_hold_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_p_hold_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_p_hold output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_p_hold: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_p_reset
let tv = -v(y_delay_p_reset_v)/v(x_delay_p_reset_v)
let ti = -i(vinj_delay_p_reset_i)/(1 - i(vinj_delay_p_reset_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_p_reset_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_p_reset output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_p_reset: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_q_estimate
let tv = -v(y_delay_q_estimate_v)/v(x_delay_q_estimate_v)
let ti = -i(vinj_delay_q_estimate_i)/(1 - i(vinj_delay_q_estimate_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_q_estimate_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_q_estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_q_estimate: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_q_hold
let tv = -v(y_delay_q_hold_v)/v(x_delay_q_hold_v)
let ti = -i(vinj_delay_q_hold_i)/(1 - i(vinj_delay_q_hold_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_q_hold_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_q_hold output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_q_hold: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay_q_reset
let tv = -v(y_delay_q_reset_v)/v(x_delay_q_reset_v)
let ti = -i(vinj_delay_q_reset_i)/(1 - i(vinj_delay_q_reset_i))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let phase = 180/pi*ph(t)
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
if phase_fc > 0
  let pm = phase_fc - 180
end
let fc_mhz = fc/1e6
let loop_gain_db = db(tv[0])
let out_op_v = {$opplot}.v(out_delay_q_reset_v)
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay_q_reset output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay_q_reset: fc $&fc_mhz MHz, loop gain $&loop_gain_db dB, output $&out_op_v V"
echo "pm_deg = $&pm"
.endc
.end
