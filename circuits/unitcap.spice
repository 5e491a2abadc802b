* ------------------------------------------------------------------------------
* unitcap.spice: 1 pF MIM unit capacitor
* ------------------------------------------------------------------------------
* top is the capm plate and goes to the summing or holding side; bot is
* metal3. Its load to the substrate is a wire estimate of the block.

.subckt unitcap top bot
* 22.2 um square gives 1.0 pF at 2 fF/um2
xc top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends unitcap
