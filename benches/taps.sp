krihad taps, 10 MS/s
* ------------------------------------------------------------------------------
* taps.sp: whole macro at 10 MS/s, default trim code
* ------------------------------------------------------------------------------

.param tper=100n code=7
.include benches/taps_netlist.spice
.include benches/stimulus/taps_10msps.spice

* The maximum step of 0.2 ns is the transient setting chosen by the
* convergence run (make convergence): the taps and offsets at 0.2 ns and at
* 0.1 ns over twice this run's length, recorded in the design review. At
* 0.5 ns the parity flop missed toggles in long runs.
.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
tran 0.2n 7.86u
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
