krihad taps, 20 MS/s
* ------------------------------------------------------------------------------
* taps20.sp: whole macro at 20 MS/s, trim code 7
* ------------------------------------------------------------------------------

.param tper=50n code=7
.include benches/taps_netlist.spice
.include benches/stimulus/taps_20msps.spice

* 0.1 ns keeps the steps per clock period of the 10 MS/s deck
.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
tran 0.1n 3.93u
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
