* ------------------------------------------------------------------------------
* sections.spice: both sections held in one phase for .noise
* ------------------------------------------------------------------------------
* Needs .param p1a p2a p1b p1be p2b p2be (0 or 1) from the deck. VIN and VD
* come from ideal sources, so the delay's noise is left to its own decks.

.include circuits/switch.spice

* ------------------------------------------------------------------ supplies
vdd     vdd     0 {vdd}
vcm_src vcm_src 0 0.9
rcm     vcm_src vcm 100
vin     vin     0 0.9
vvd     vd      0 0.9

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
vp1a    p1a    0 {vdd*p1a}
vp1a_b  p1a_b  0 {vdd*(1-p1a)}
vp2a    p2a    0 {vdd*p2a}
vp2a_b  p2a_b  0 {vdd*(1-p2a)}
vp1b    p1b    0 {vdd*p1b}
vp1b_b  p1b_b  0 {vdd*(1-p1b)}
vp1be   p1be   0 {vdd*p1be}
vp1be_b p1be_b 0 {vdd*(1-p1be)}
vp2b    p2b    0 {vdd*p2b}
vp2b_b  p2b_b  0 {vdd*(1-p2b)}
vp2be   p2be   0 {vdd*p2be}
vp2be_b p2be_b 0 {vdd*(1-p2be)}

* ------------------------------------------------------------------ sections
xh0 vin vd vcm out0 p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b
+ vbn vdd 0 h0_section
xh1 vin vd vcm out1 p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b
+ vbn vdd 0 h1_section

* The summing nodes float in 1A and 2B. A 1 MH inductor from each OTA output
* to its summing node is the bench-only DC path, noiseless and open above
* 100 kHz.
ldc0 xh0.amp xh0.sum 1e6
ldc1 xh1.amp xh1.sum 1e6

* ------------------------------------------------------------------ next stage
* 0.5 pF through a switch closed in 1A, as the following stage samples
xload0_switch out0 load0 p1a p1a_b vdd 0 tg
xload1_switch out1 load1 p1a p1a_b vdd 0 tg
xload0 load0 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload1 load1 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
