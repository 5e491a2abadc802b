krihad headroom, OTA gain at both ends of the window
* ------------------------------------------------------------------------------
* headroom.sp: OTA gain and tail margin over the window
* ------------------------------------------------------------------------------
* VBN comes from a bias block at code 0 and one at code 7. The output is
* held 10 mV either side of 0.4 V and of 1.4 V, and the inverting input is
* swept to where the output current is zero. The slope between the two balance points is the gain in the hold
* loop at that end of the window.

.include circuits/ota.spice

vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100

* ------------------------------------------------------------------ OTA copies
* Copies m0 and m7 take the non-inverting input from VCM, as every block does.
xbias0 vdd 0 vcm 0 0 0 vbn0 bias
vtrim trim 0 {vdd}
xbias7 vdd 0 vcm trim trim trim vbn7 bias

vinm0 inm0_src 0 0.9
rinm0 inm0_src innm0 100
voutm0 outm0_src 0 1.4
routm0 outm0_src outm0 100
xotam0 vcm innm0 outm0 mirrorm0 tailm0 vbn0 vdd 0 ota

vinm7 inm7_src 0 0.9
rinm7 inm7_src innm7 100
voutm7 outm7_src 0 1.4
routm7 outm7_src outm7 100
xotam7 vcm innm7 outm7 mirrorm7 tailm7 vbn7 vdd 0 ota

.control
set gain_min = 1e6
set margin_min = 1e6

* inputs on VCM, as in the blocks
foreach copy m0 m7
  foreach level 0.4 1.4
    alter vout{$copy} dc = $level
    dc vin{$copy} 0.3 1.3 0.002
    meas dc balance when i(vout{$copy})=0
    let from = balance - 0.006
    let to = balance + 0.006
    set from = "$&from"
    set to = "$&to"
    set balance = "$&balance"

    let low = $level - 0.01
    set low = "$&low"
    alter vout{$copy} dc = $low
    dc vin{$copy} $from $to 20u
    meas dc in_low when i(vout{$copy})=0
    set in_low = "$&in_low"

    let high = $level + 0.01
    set high = "$&high"
    alter vout{$copy} dc = $high
    dc vin{$copy} $from $to 20u
    meas dc in_high when i(vout{$copy})=0
    let gain = 0.02/abs($in_low - in_high)
    set gain = "$&gain"

    alter vout{$copy} dc = $level
    alter vin{$copy} dc = $balance
    op
    let margin = 1e3*(v(tail{$copy}) - @m.xota{$copy}.xm5.msky130_fd_pr__nfet_01v8[vdsat])
    let source = v(tail{$copy})
    echo "headroom copy $copy output $level V: gain $gain V/V, tail margin $&margin mV, tail $&source V"
    if $gain < $gain_min
      set gain_min = "$gain"
    end
    if margin < $margin_min
      set margin_min = "$&margin"
    end
  end
end

echo "gain_min_vv = $gain_min"
echo "tail_margin_mv = $margin_min"
.endc
.end
