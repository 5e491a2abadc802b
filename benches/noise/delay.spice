* ------------------------------------------------------------------------------
* delay.spice: the delay held in one phase for .noise
* ------------------------------------------------------------------------------
* Needs .param p1a p2a p2b phold (0 or 1) from the deck. VD drives H0's two
* odd copies, as in 1B.

.include circuits/switch.spice
.include circuits/unitcap.spice

* ------------------------------------------------------------------ supplies
vdd     vdd     0 {vdd}
vcm_src vcm_src 0 0.9
rcm     vcm_src vcm 100
vin     vin     0 0.9

* Extraction leaves the dummy capacitors' plates on nets of their own, which
* stop the operating point. A 1 Tohm shunt on every node gives them a DC
* level and moves the integrated noise by under 0.1 %.
.option rshunt=1e12

* noise analysis input, tied to nothing
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1

* tail bias at code 7
xbias vdd 0 vcm vdd vdd vdd vbn bias

* ------------------------------------------------------------------ phases
vp1a_b    p1a_b    0 {vdd*(1-p1a)}
vp2a_b    p2a_b    0 {vdd*(1-p2a)}
vp2b_b    p2b_b    0 {vdd*(1-p2b)}
vphold    phold    0 {vdd*phold}
vphold_b  phold_b  0 {vdd*(1-phold)}

* ------------------------------------------------------------------ delay
xdelay vin vcm vd p1a_b p1a_b p2a_b p2a_b p2b_b phold phold_b vbn vdd 0 delay

* bench-only DC paths for the floating OTA inputs, as in the sections
ldc_p xdelay.xp.out xdelay.xp.n 1e6
ldc_q xdelay.xq.out xdelay.xq.n 1e6

* ------------------------------------------------------------------ load
xvd_switch1 vd vd_plate1 vdd 0 vdd 0 tg
xvd_switch2 vd vd_plate2 vdd 0 vdd 0 tg
xvd_cap1 vd_top1 vd_plate1 unitcap
xvd_cap2 vd_top2 vd_plate2 unitcap
xvd_top1 vd_top1 vcm vdd 0 vdd 0 tg
xvd_top2 vd_top2 vcm vdd 0 vdd 0 tg
