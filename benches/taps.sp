krihad taps, 10 MS/s
* ------------------------------------------------------------------------------
* taps.sp: whole macro at 10 MS/s, default trim code
* ------------------------------------------------------------------------------

.param tper=100n code=7
.include benches/taps_netlist.spice

* Stimulus and length. The corner runs, and the trim, model and record runs
* on this deck, fit 18 frames a branch over the whole grid for the tap rows.
* The mismatch samples (the kit's MC_MM_SWITCH = 1) are read for the offsets
* at VCM and for every tap within 1 %, on six frames a branch.
.include benches/stimulus/taps_10msps.spice
.include benches/stimulus/taps_10msps_samples.spice
ecorner vin_src vin_pick vin_corner 0 {1 - MC_MM_SWITCH}
esample vin_pick 0       vin_sample 0 {MC_MM_SWITCH}

* The maximum step of 0.2 ns is the transient setting chosen by the
* convergence run (make convergence): the taps and offsets at 0.2 ns and at
* 0.1 ns over twice the corner run's length, recorded in the design review.
* At 0.5 ns the parity flop missed toggles in long runs.
.control
save v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
if @esample[gain] > 0.5
  tran 0.2n 3.06u
else
  tran 0.2n 7.86u
end
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(clk) v(frame) v(xdut.phold) v(vin) v(vcm) v(out0) v(out1) i(vdd)
.endc
.end
