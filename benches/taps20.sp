krihad taps, 20 MS/s
* ------------------------------------------------------------------------------
* taps20.sp: whole macro at 20 MS/s, trim code 7
* ------------------------------------------------------------------------------

.param tper=50n code=7
.include benches/taps_netlist.spice
.include benches/stimulus/taps_20msps.spice

.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
tran 0.25n 1.38u
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
