* ------------------------------------------------------------------------------
* h0_section.spice: compensated sum band H0 = (1 + z^-1)/2
* ------------------------------------------------------------------------------
* The odd-sample copies take the held VD in 1B, as the even ones take VIN,
* and both transfer non-inverting. This block is drawn, so its schematic
* holds devices only and its wiring comes from extraction.

.include section.spice

.subckt h0_section vin vd vcm out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss

xcore vin vcm out odd_est odd_out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss
+ sum x amp mirror tail fb_est fb_est_top fb_out
+ even_est even_out even_est_top even_out_top odd_est_top odd_out_top section

* Cf_e's second plate, 20 um, puts Cf_e about 10 % under 2 Cu. The
* compensation passes its error to both H0 taps about ninefold reduced
* (0.05 points for 0.1 um), so it need not match the unit array. Its size,
* set on the extraction, splits the even tap's high error at tt from the odd
* tap's low error at ss_cold and ff_hot.
xc_fb_est2 fb_est_top fb_est sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* odd-sample input switches
xs_odd_est_in  vd      odd_est p1b p1b_b vdd vss tg
xs_odd_out_in  vd      odd_out p1b p1b_b vdd vss tg
xs_odd_est_cm  odd_est vcm     p2b p2b_b vdd vss tg
xs_odd_out_cm  odd_out vcm     p1a p1a_b vdd vss tg

.ends h0_section
