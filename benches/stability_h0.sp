krihad stability of h0_section, every loop phase
* ------------------------------------------------------------------------------
* stability_h0.sp: loop gain of h0_section in each phase
* ------------------------------------------------------------------------------
* h0_section is instantiated as it is (schematic, or extracted once drawn),
* with its phases held by DC levels.
* The loops pass no port, so they are not broken. Each loop is built twice:
* one copy takes a test current into the OTA output (o), the other into the
* OTA's inverting input (n), both inner nets of the block, and both nets are
* probed. With the OTA as a transconductance g from n into o and the rest of
* the block reciprocal, the open-loop transfer impedances obey
*
*   n_b = Z_no / (1 + T)     o_b = Z_oo / (1 + T)     (current into o)
*   o_c = Z_no - g Z_oo n_c  T = g Z_no              (current into n)
*
* so T = n_b (o_c - n_b) / (n_b^2 - o_b n_c). The margin is 180 degrees plus
* the continuous phase of T at its first 0 dB crossing. At tt, Tian's
* injection at the OTA's inverting input of a scratch copy of h0_section
* gave margins 4 to 11 degrees higher and crossovers 7 % to 17 % higher than
* this reading, which therefore errs low.
* A 1 MH inductor from each OTA output to its inverting input is the
* bench-only DC path for the summing nodes, which float in the estimate,
* output and hold phases. Every OTA output must sit inside the 0.4 V to 1.4 V
* window at the operating point.
* Every copy has its own sources, because copies that share a source
* resistance couple at AC.

.include circuits/switch.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------ loops under test
* section phase lines in port order: p1a p2a p1b p1be p2b p2be, each with
* its complement
* h0 estimate
xbias_h0_estimateb vdd 0 vcm_src_h0_estimateb vdd vdd vdd vbn_src_h0_estimateb bias
vcm_source_h0_estimateb vcm_supply_h0_estimateb 0 0.9
rcm_h0_estimateb vcm_supply_h0_estimateb vcm_src_h0_estimateb 100
rvcm_h0_estimateb vcm_src_h0_estimateb vcm_h0_estimateb 1
rbn_h0_estimateb vbn_src_h0_estimateb vbn_h0_estimateb 1
vin_source_h0_estimateb vin_supply_h0_estimateb 0 0.9
rvin_h0_estimateb vin_supply_h0_estimateb vin_h0_estimateb 200
vd_source_h0_estimateb vd_supply_h0_estimateb 0 0.9
rvd_h0_estimateb vd_supply_h0_estimateb vd_h0_estimateb 100
iinj_h0_estimateb 0 x_h0_estimateb.amp dc 0 ac 1u
ldc_h0_estimateb x_h0_estimateb.amp x_h0_estimateb.sum 1e6
x_h0_estimateb vin_h0_estimateb vd_h0_estimateb vcm_h0_estimateb out_h0_estimateb
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0
+ vbn_h0_estimateb vdd 0 h0_section
xload_switch_h0_estimateb out_h0_estimateb load_h0_estimateb 0 vdd vdd 0 tg
xload_h0_estimateb load_h0_estimateb vcm_src_h0_estimateb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h0_estimatec vdd 0 vcm_src_h0_estimatec vdd vdd vdd vbn_src_h0_estimatec bias
vcm_source_h0_estimatec vcm_supply_h0_estimatec 0 0.9
rcm_h0_estimatec vcm_supply_h0_estimatec vcm_src_h0_estimatec 100
rvcm_h0_estimatec vcm_src_h0_estimatec vcm_h0_estimatec 1
rbn_h0_estimatec vbn_src_h0_estimatec vbn_h0_estimatec 1
vin_source_h0_estimatec vin_supply_h0_estimatec 0 0.9
rvin_h0_estimatec vin_supply_h0_estimatec vin_h0_estimatec 200
vd_source_h0_estimatec vd_supply_h0_estimatec 0 0.9
rvd_h0_estimatec vd_supply_h0_estimatec vd_h0_estimatec 100
iinj_h0_estimatec 0 x_h0_estimatec.sum dc 0 ac 1u
ldc_h0_estimatec x_h0_estimatec.amp x_h0_estimatec.sum 1e6
x_h0_estimatec vin_h0_estimatec vd_h0_estimatec vcm_h0_estimatec out_h0_estimatec
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0
+ vbn_h0_estimatec vdd 0 h0_section
xload_switch_h0_estimatec out_h0_estimatec load_h0_estimatec 0 vdd vdd 0 tg
xload_h0_estimatec load_h0_estimatec vcm_src_h0_estimatec sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h0 output
xbias_h0_outputb vdd 0 vcm_src_h0_outputb vdd vdd vdd vbn_src_h0_outputb bias
vcm_source_h0_outputb vcm_supply_h0_outputb 0 0.9
rcm_h0_outputb vcm_supply_h0_outputb vcm_src_h0_outputb 100
rvcm_h0_outputb vcm_src_h0_outputb vcm_h0_outputb 1
rbn_h0_outputb vbn_src_h0_outputb vbn_h0_outputb 1
vin_source_h0_outputb vin_supply_h0_outputb 0 0.9
rvin_h0_outputb vin_supply_h0_outputb vin_h0_outputb 200
vd_source_h0_outputb vd_supply_h0_outputb 0 0.9
rvd_h0_outputb vd_supply_h0_outputb vd_h0_outputb 100
iinj_h0_outputb 0 x_h0_outputb.amp dc 0 ac 1u
ldc_h0_outputb x_h0_outputb.amp x_h0_outputb.sum 1e6
x_h0_outputb vin_h0_outputb vd_h0_outputb vcm_h0_outputb out_h0_outputb
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h0_outputb vdd 0 h0_section
xload_switch_h0_outputb out_h0_outputb load_h0_outputb vdd 0 vdd 0 tg
xload_h0_outputb load_h0_outputb vcm_src_h0_outputb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h0_outputc vdd 0 vcm_src_h0_outputc vdd vdd vdd vbn_src_h0_outputc bias
vcm_source_h0_outputc vcm_supply_h0_outputc 0 0.9
rcm_h0_outputc vcm_supply_h0_outputc vcm_src_h0_outputc 100
rvcm_h0_outputc vcm_src_h0_outputc vcm_h0_outputc 1
rbn_h0_outputc vbn_src_h0_outputc vbn_h0_outputc 1
vin_source_h0_outputc vin_supply_h0_outputc 0 0.9
rvin_h0_outputc vin_supply_h0_outputc vin_h0_outputc 200
vd_source_h0_outputc vd_supply_h0_outputc 0 0.9
rvd_h0_outputc vd_supply_h0_outputc vd_h0_outputc 100
iinj_h0_outputc 0 x_h0_outputc.sum dc 0 ac 1u
ldc_h0_outputc x_h0_outputc.amp x_h0_outputc.sum 1e6
x_h0_outputc vin_h0_outputc vd_h0_outputc vcm_h0_outputc out_h0_outputc
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h0_outputc vdd 0 h0_section
xload_switch_h0_outputc out_h0_outputc load_h0_outputc vdd 0 vdd 0 tg
xload_h0_outputc load_h0_outputc vcm_src_h0_outputc sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h0 reset_2a
xbias_h0_reset_2ab vdd 0 vcm_src_h0_reset_2ab vdd vdd vdd vbn_src_h0_reset_2ab bias
vcm_source_h0_reset_2ab vcm_supply_h0_reset_2ab 0 0.9
rcm_h0_reset_2ab vcm_supply_h0_reset_2ab vcm_src_h0_reset_2ab 100
rvcm_h0_reset_2ab vcm_src_h0_reset_2ab vcm_h0_reset_2ab 1
rbn_h0_reset_2ab vbn_src_h0_reset_2ab vbn_h0_reset_2ab 1
vin_source_h0_reset_2ab vin_supply_h0_reset_2ab 0 0.9
rvin_h0_reset_2ab vin_supply_h0_reset_2ab vin_h0_reset_2ab 200
vd_source_h0_reset_2ab vd_supply_h0_reset_2ab 0 0.9
rvd_h0_reset_2ab vd_supply_h0_reset_2ab vd_h0_reset_2ab 100
iinj_h0_reset_2ab 0 x_h0_reset_2ab.amp dc 0 ac 1u
ldc_h0_reset_2ab x_h0_reset_2ab.amp x_h0_reset_2ab.sum 1e6
x_h0_reset_2ab vin_h0_reset_2ab vd_h0_reset_2ab vcm_h0_reset_2ab out_h0_reset_2ab
+ 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h0_reset_2ab vdd 0 h0_section
xload_switch_h0_reset_2ab out_h0_reset_2ab load_h0_reset_2ab 0 vdd vdd 0 tg
xload_h0_reset_2ab load_h0_reset_2ab vcm_src_h0_reset_2ab sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h0_reset_2ac vdd 0 vcm_src_h0_reset_2ac vdd vdd vdd vbn_src_h0_reset_2ac bias
vcm_source_h0_reset_2ac vcm_supply_h0_reset_2ac 0 0.9
rcm_h0_reset_2ac vcm_supply_h0_reset_2ac vcm_src_h0_reset_2ac 100
rvcm_h0_reset_2ac vcm_src_h0_reset_2ac vcm_h0_reset_2ac 1
rbn_h0_reset_2ac vbn_src_h0_reset_2ac vbn_h0_reset_2ac 1
vin_source_h0_reset_2ac vin_supply_h0_reset_2ac 0 0.9
rvin_h0_reset_2ac vin_supply_h0_reset_2ac vin_h0_reset_2ac 200
vd_source_h0_reset_2ac vd_supply_h0_reset_2ac 0 0.9
rvd_h0_reset_2ac vd_supply_h0_reset_2ac vd_h0_reset_2ac 100
iinj_h0_reset_2ac 0 x_h0_reset_2ac.sum dc 0 ac 1u
ldc_h0_reset_2ac x_h0_reset_2ac.amp x_h0_reset_2ac.sum 1e6
x_h0_reset_2ac vin_h0_reset_2ac vd_h0_reset_2ac vcm_h0_reset_2ac out_h0_reset_2ac
+ 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h0_reset_2ac vdd 0 h0_section
xload_switch_h0_reset_2ac out_h0_reset_2ac load_h0_reset_2ac 0 vdd vdd 0 tg
xload_h0_reset_2ac load_h0_reset_2ac vcm_src_h0_reset_2ac sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h0 reset_1b
xbias_h0_reset_1bb vdd 0 vcm_src_h0_reset_1bb vdd vdd vdd vbn_src_h0_reset_1bb bias
vcm_source_h0_reset_1bb vcm_supply_h0_reset_1bb 0 0.9
rcm_h0_reset_1bb vcm_supply_h0_reset_1bb vcm_src_h0_reset_1bb 100
rvcm_h0_reset_1bb vcm_src_h0_reset_1bb vcm_h0_reset_1bb 1
rbn_h0_reset_1bb vbn_src_h0_reset_1bb vbn_h0_reset_1bb 1
vin_source_h0_reset_1bb vin_supply_h0_reset_1bb 0 0.9
rvin_h0_reset_1bb vin_supply_h0_reset_1bb vin_h0_reset_1bb 200
vd_source_h0_reset_1bb vd_supply_h0_reset_1bb 0 0.9
rvd_h0_reset_1bb vd_supply_h0_reset_1bb vd_h0_reset_1bb 100
iinj_h0_reset_1bb 0 x_h0_reset_1bb.amp dc 0 ac 1u
ldc_h0_reset_1bb x_h0_reset_1bb.amp x_h0_reset_1bb.sum 1e6
x_h0_reset_1bb vin_h0_reset_1bb vd_h0_reset_1bb vcm_h0_reset_1bb out_h0_reset_1bb
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ vbn_h0_reset_1bb vdd 0 h0_section
xload_switch_h0_reset_1bb out_h0_reset_1bb load_h0_reset_1bb 0 vdd vdd 0 tg
xload_h0_reset_1bb load_h0_reset_1bb vcm_src_h0_reset_1bb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h0_reset_1bc vdd 0 vcm_src_h0_reset_1bc vdd vdd vdd vbn_src_h0_reset_1bc bias
vcm_source_h0_reset_1bc vcm_supply_h0_reset_1bc 0 0.9
rcm_h0_reset_1bc vcm_supply_h0_reset_1bc vcm_src_h0_reset_1bc 100
rvcm_h0_reset_1bc vcm_src_h0_reset_1bc vcm_h0_reset_1bc 1
rbn_h0_reset_1bc vbn_src_h0_reset_1bc vbn_h0_reset_1bc 1
vin_source_h0_reset_1bc vin_supply_h0_reset_1bc 0 0.9
rvin_h0_reset_1bc vin_supply_h0_reset_1bc vin_h0_reset_1bc 200
vd_source_h0_reset_1bc vd_supply_h0_reset_1bc 0 0.9
rvd_h0_reset_1bc vd_supply_h0_reset_1bc vd_h0_reset_1bc 100
iinj_h0_reset_1bc 0 x_h0_reset_1bc.sum dc 0 ac 1u
ldc_h0_reset_1bc x_h0_reset_1bc.amp x_h0_reset_1bc.sum 1e6
x_h0_reset_1bc vin_h0_reset_1bc vd_h0_reset_1bc vcm_h0_reset_1bc out_h0_reset_1bc
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ vbn_h0_reset_1bc vdd 0 h0_section
xload_switch_h0_reset_1bc out_h0_reset_1bc load_h0_reset_1bc 0 vdd vdd 0 tg
xload_h0_reset_1bc load_h0_reset_1bc vcm_src_h0_reset_1bc sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ------------------------------------------------------------------ loop gain
.control
set gbw_min = 1e6
op
set opplot = $curplot
ac dec 40 100k 3g
* h0 estimate
let n_b = v(x_h0_estimateb.sum)
let n_c = v(x_h0_estimatec.sum)
let o_b = v(x_h0_estimateb.amp)
let o_c = v(x_h0_estimatec.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h0_estimateb.amp)
if fc < 0
  echo "stability_h0: h0 estimate loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability_h0: h0 estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0 estimate: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* h0 output
let n_b = v(x_h0_outputb.sum)
let n_c = v(x_h0_outputc.sum)
let o_b = v(x_h0_outputb.amp)
let o_c = v(x_h0_outputc.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h0_outputb.amp)
if fc < 0
  echo "stability_h0: h0 output loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability_h0: h0 output output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0 output: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* h0 reset_2a
let n_b = v(x_h0_reset_2ab.sum)
let n_c = v(x_h0_reset_2ac.sum)
let o_b = v(x_h0_reset_2ab.amp)
let o_c = v(x_h0_reset_2ac.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h0_reset_2ab.amp)
if fc < 0
  echo "stability_h0: h0 reset_2a loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability_h0: h0 reset_2a output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0 reset_2a: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
* h0 reset_1b
let n_b = v(x_h0_reset_1bb.sum)
let n_c = v(x_h0_reset_1bc.sum)
let o_b = v(x_h0_reset_1bb.amp)
let o_c = v(x_h0_reset_1bc.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h0_reset_1bb.amp)
if fc < 0
  echo "stability_h0: h0 reset_1b loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability_h0: h0 reset_1b output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h0 reset_1b: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
echo "gbw_beta_mhz = $gbw_min"
.endc
.end
