krihad model, OTA transfer and transconductance over the window
* ------------------------------------------------------------------------------
* ota_dc.sp: OTA parameters for the charge model
* ------------------------------------------------------------------------------

.include circuits/ota.spice
.include circuits/bias.spice

vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100

* default trim code 7
xbias vdd 0 vcm vdd vdd vdd vbn bias

* ------------------------------------------------------------------ open loop
* The output carries only its own drain junctions, as between switch events.
vinn inn 0 0.9
xota_open vcm inn out_open mirror_open tail_open vbn vdd 0 ota

* ------------------------------------------------------------------ output held
* The output held by a source at each level of the window; the slope of its
* current against the input is the transconductance, and the supply current
* at balance is the tail current that sets the slew rate.
vdd_held vdd_held 0 {vdd}
vinh inh 0 dc 0.9 ac 0
vouth outh 0 dc 0.9 ac 0
xota_held vcm inh outh mirror_held tail_held vbn vdd_held 0 ota

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

dc vinn 0.80 1.00 20u
wrdata ota_transfer.txt v(inn) v(out_open)

* one table a level, read by krihad/modelbench.py
set appendwrite
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vouth dc = $level
  dc vinh 0.80 1.00 0.1m
  wrdata ota_held.txt v(outh) v(inh) i(vouth) i(vdd_held)
end
unset appendwrite

* input capacitances at mid-window, output held
alter vouth dc = 0.9
alter vinh dc = 0.9
dc vinh 0.80 1.00 0.1m
meas dc balance when i(vouth)=0
let balance_input = balance
alter vinh dc = $&balance_input
alter vinh ac = 1
ac lin 1 1meg 1meg
let c_input = abs(imag(i(vinh)))/(2*pi*1e6)
echo "ota_input_cap $&c_input"
alter vinh ac = 0
alter vouth ac = 1
ac lin 1 1meg 1meg
let c_gate_drain = abs(imag(i(vinh)))/(2*pi*1e6)
echo "ota_gate_drain_cap $&c_gate_drain"
.endc
.end
