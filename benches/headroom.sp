krihad headroom, OTA at the top of the window with code 7
* ------------------------------------------------------------------------------
* headroom.sp: OTA gain and tail margin with the output at 1.4 V
* ------------------------------------------------------------------------------
* The output is held at 1.39 V and 1.41 V in turn and the inverting input is
* swept to where the output current is zero, which gives the gain in the hold
* loop at full scale. The bias block at code 7 feeds the tail.

.include circuits/ota.spice

vdd vdd 0 {vdd}
vtrim trim 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100
xbias vdd 0 vcm trim trim trim vbn bias
vin inn 0 0.9
vout out 0 1.4
xota vcm inn out vbn vdd 0 ota units=10

.control
alter vout dc = 1.39
dc vin 0.87 0.93 0.0001
meas dc in_low when i(vout)=0
set low = "$&in_low"
alter vout dc = 1.41
dc vin 0.87 0.93 0.0001
meas dc in_high when i(vout)=0
let gain_vv = 0.02/abs($low - in_high)
echo "gain_vv = $&gain_vv"
alter vout dc = 1.4
alter vin dc = 0.9
op
let tail_margin_mv = 1e3*(v(xota.tail) - @m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
