krihad taps, 10 MS/s, second stimulus seed
* ------------------------------------------------------------------------------
* taps_seed11.sp: whole macro at 10 MS/s, default trim code, stimulus seed 11
* ------------------------------------------------------------------------------

.param tper=100n code=7
.include benches/taps_netlist.spice

* Stimulus and length: the taps deck's kind of staircase on its second seed,
* with 36 frames a branch over the whole grid.
.include benches/stimulus/taps_10msps_seed11.spice

* maximum step as in the taps deck
.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
tran 0.2n 15.06u
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
