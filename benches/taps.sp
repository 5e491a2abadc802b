krihad taps, 10 MS/s
* ------------------------------------------------------------------------------
* taps.sp: whole macro at 10 MS/s, default trim code
* ------------------------------------------------------------------------------

.param tper=100n code=7
.include benches/taps_netlist.spice
.include benches/stimulus/taps_10msps.spice

.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
tran 0.5n 2.76u
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
