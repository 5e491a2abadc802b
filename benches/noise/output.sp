krihad noise of both sections in their output phase
* ------------------------------------------------------------------------------
* output.sp: .noise at each load in 1A, with feedback factor
* ------------------------------------------------------------------------------

.param p1a=1 p2a=0 p1b=0 p1be=0 p2b=0 p2be=0
.include benches/noise/sections.spice

* test currents into the OTA outputs; the ratio of summing node to output
* is the 1A feedback factor
iinj0 0 xh0.amp dc 0 ac 1u
iinj1 0 xh1.amp dc 0 ac 1u

* unit and load capacitors alone, for their value at this corner
vunit_probe unit_probe 0 dc 0 ac 1
xunit_probe unit_probe 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vload_probe load_probe 0 dc 0 ac 1
xload_probe load_probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Sparse 1.3: ngspice's KLU has no .noise
.options sparse

.control
op
echo "amp0_v = $&v(xh0.amp)"
echo "amp1_v = $&v(xh1.amp)"

ac lin 1 1meg 1meg
let beta0 = mag(v(xh0.sum)/v(xh0.amp))
let beta1 = mag(v(xh1.sum)/v(xh1.amp))
let unit_f = mag(i(vunit_probe))/(2*pi*1meg)
let load_f = mag(i(vload_probe))/(2*pi*1meg)
echo "beta0 = $&beta0"
echo "beta1 = $&beta1"
echo "unit_f = $&unit_f"
echo "load_f = $&load_f"

noise v(load0,vcm) vnoise_ref dec 20 1k 100g
setplot noise1
wrdata output0.txt onoise_spectrum
noise v(load1,vcm) vnoise_ref dec 20 1k 100g
setplot noise3
wrdata output1.txt onoise_spectrum
.endc
.end
