startup: bias start-up from a supply ramp and from the dead state
* ------------------------------------------------------------------------------
* startup.sp: bias start-up from ramp and dead state
* ------------------------------------------------------------------------------
* Both cases run side by side in one transient, each on its own copy of the
* block. A .ic holds for every analysis in a deck, so the dead-state lines of
* the second copy could not be kept out of an all-zero first run otherwise.

* ------------------------------------------------------------------ ramp case
* supply 0 V to vdd in 10 us, every node from 0 V, trim code 7
vramp  supply_ramp 0 pwl(0 0 10u {vdd})
rramp  supply_ramp vdd_ramp 1
vcm_r  vcm_src_ramp 0 0.9
rcm_r  vcm_src_ramp vcm_ramp 100
xramp  vdd_ramp 0 vcm_ramp vdd_ramp vdd_ramp vdd_ramp vbn_ramp bias

* two OTA tail fingers, the bias block's reference unit, at their working
* drain voltage; the other 118 fingers of the four tails as gate load, 35 fF each
xtail_r tail_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=8.58 ps=17.16
vtail_r tail_ramp 0 0.2
cgate_r vbn_ramp  0 4.14p

* ------------------------------------------------------------------ dead case
* supply at vdd from t = 0, core gate lines held at the zero-current state
vdead  supply_dead 0 {vdd}
rdead  supply_dead vdd_dead 1
vcm_d  vcm_src_dead 0 0.9
rcm_d  vcm_src_dead vcm_dead 100
xdead  vdd_dead 0 vcm_dead vdd_dead vdd_dead vdd_dead vbn_dead bias

xtail_d tail_dead vbn_dead 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=8.58 ps=17.16
vtail_d tail_dead 0 0.2
cgate_d vbn_dead  0 4.14p

.ic v(xdead.pbias)={vdd} v(xdead.nbias)=0 v(vdd_dead)={vdd}

* ------------------------------------------------------------------ run
.control
save vtail_r#branch vtail_d#branch vramp#branch
+ @m.xramp.xstart.msky130_fd_pr__nfet_01v8[id]
tran 20n 20u uic

* code 7: IREF = I_T x 10 / 12.5
meas tran tail_ramp find vtail_r#branch at=20u
meas tran tail_dead find vtail_d#branch at=20u
meas tran supply    find vramp#branch   at=20u
meas tran start     find @m.xramp.xstart.msky130_fd_pr__nfet_01v8[id] at=20u

let iref_ramp_ua = -tail_ramp * 1e6 * 10 / 12.5
let iref_dead_ua = -tail_dead * 1e6 * 10 / 12.5
let iref_ua      = iref_ramp_ua
if iref_dead_ua < iref_ramp_ua
  let iref_ua = iref_dead_ua
end
let idd_ua       = -supply * 1e6
let istart_na    = abs(start) * 1e9

print iref_ramp_ua iref_dead_ua iref_ua idd_ua istart_na
.endc

.end
