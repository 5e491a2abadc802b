krihad sampling, empty capacitor pair through the real switches
* ------------------------------------------------------------------------------
* sampling.sp: settling of one sampling phase from an empty pair
* ------------------------------------------------------------------------------
* An estimate and an output copy, both cleared to VCM, sample a 0.5 V step
* through their bottom-plate switches for one 46 ns phase. The plate voltage
* at the early edge is compared with the step.

.include circuits/switch.spice
.include circuits/unitcap.spice

vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100
vin_src vin_src 0 pwl(0 0.9 20n 0.9 21n 1.4)
rin vin_src vin 200

* phase and early copy, 46 ns and 45 ns high from 22 ns
vph   ph   0 pulse(0 {vdd} 22n 0.5n 0.5n 45.5n 200n)
vph_b ph_b 0 pulse({vdd} 0 22n 0.5n 0.5n 45.5n 200n)
vpe   pe   0 pulse(0 {vdd} 22n 0.5n 0.5n 44.5n 200n)
vpe_b pe_b 0 pulse({vdd} 0 22n 0.5n 0.5n 44.5n 200n)
* clear both plates before the phase
vcl   cl   0 pulse({vdd} 0 18n 0.5n 0.5n 300n 400n)
vcl_b cl_b 0 pulse(0 {vdd} 18n 0.5n 0.5n 300n 400n)

xc_est top_est bot_est unitcap
xc_out top_out bot_out unitcap
xs_est_in  vin bot_est ph ph_b vdd 0 tg
xs_out_in  vin bot_out ph ph_b vdd 0 tg
xs_est_cm  top_est vcm pe pe_b vdd 0 tg
xs_out_cm  top_out vcm pe pe_b vdd 0 tg
xd_est_cm  top_est pe pe_b vdd 0 tgd
xd_out_cm  top_out pe pe_b vdd 0 tgd
xs_est_cl  bot_est vcm cl cl_b vdd 0 tg
xs_out_cl  bot_out vcm cl cl_b vdd 0 tg

.control
tran 0.05n 70n
let across_est = v(bot_est) - v(top_est)
let across_out = v(bot_out) - v(top_out)
let step_in = v(vin_src) - v(vcm_src)
meas tran held_est find across_est at=66.2n
meas tran held_out find across_out at=66.2n
meas tran step find step_in at=66.2n
let error_est = 100*abs(held_est - step)/step
let error_out = 100*abs(held_out - step)/step
let sample_error_pct = max(error_est, error_out)
echo "sample_error_pct = $&sample_error_pct"
.endc
.end
