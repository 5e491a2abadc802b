* ------------------------------------------------------------------------------
* h1_section.spice: compensated difference band H1 = (1 - z^-1)/2
* ------------------------------------------------------------------------------
* The odd-sample copies are cleared in 1B and take VD delay-free, inverting,
* in 2B and 1A while the delay still holds it. A swapped stored plate would
* carry its parasitic and switch charge into Cf.

.include section.spice

.subckt h1_section vin vd vcm out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss

xcore vin vcm out odd_est odd_out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss
+ sum x amp mirror tail fb_est fb_est_top fb_out
+ even_est even_out even_est_top even_out_top odd_est_top odd_out_top section

* Cf_e's second plate, 20.5 um, puts Cf_e about 8 % under 2 Cu. With H0's
* 19.9 um the taps of this section read 0.4 % to 0.5 % high (taps), and
* 20.5 um brings them within 0.2 %. Its ratio never reaches the taps, so it
* need not match the unit array.
xc_fb_est2 fb_est_top fb_est sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* odd-sample input switches
xs_odd_est_cm  odd_est vcm     p1b p1b_b vdd vss tg
xs_odd_out_cm  odd_out vcm     p1b p1b_b vdd vss tg
xs_odd_est_in  vd      odd_est p2b p2b_b vdd vss tg
xs_odd_out_in  vd      odd_out p1a p1a_b vdd vss tg

* wire-load estimates
xwires vin vcm out odd_est odd_out vss
+ sum x amp mirror tail fb_est fb_est_top fb_out
+ even_est even_out even_est_top even_out_top odd_est_top odd_out_top section_wires
cw_vd vd vss 10f

.ends h1_section
