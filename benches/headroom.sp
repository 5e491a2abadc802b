krihad headroom, OTA gain at both ends of the window
* ------------------------------------------------------------------------------
* headroom.sp: OTA gain, tail margin and input gate capacitance over the window
* ------------------------------------------------------------------------------
* VBN comes from a bias block at code 0 and one at code 7. The output is
* held 10 mV either side of 0.4 V and of 1.4 V, and the inverting input is
* swept to where the output current is zero. The slope between the two balance points is the gain in the hold
* loop at that end of the window.
*
* At 0.4 V, 0.9 V and 1.4 V the replica takes every node voltage of the
* balanced copy from a source, so the AC current into its inverting input is
* the input device's whole gate capacitance: intrinsic, overlap and gate to
* bulk (BSIM4's cgg operating-point value leaves the overlap out). The
* unit capacitor is measured the same way, and cap_ratio_min is the lowest
* Cu / Cgg.

.include circuits/ota.spice
.include circuits/unitcap.spice

vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100

* ------------------------------------------------------------------ OTA copies
* Copies m0 and m7 take the non-inverting input from VCM, as every block does.
xbias0 vdd 0 vcm 0 0 0 vbnm0 bias
vtrim trim 0 {vdd}
xbias7 vdd 0 vcm trim trim trim vbnm7 bias

vinm0 inm0_src 0 0.9
rinm0 inm0_src innm0 100
voutm0 outm0_src 0 1.4
routm0 outm0_src outm0 100
xotam0 vcm innm0 outm0 mirrorm0 tailm0 vbnm0 vdd 0 ota

vinm7 inm7_src 0 0.9
rinm7 inm7_src innm7 100
voutm7 outm7_src 0 1.4
routm7 outm7_src outm7 100
xotam7 vcm innm7 outm7 mirrorm7 tailm7 vbnm7 vdd 0 ota

* ------------------------------------------------------------------ gate capacitance
vr_inp  r_inp  0 0.9
vr_inn  r_inn  0 dc 0.9 ac 1
vr_out  r_out  0 0.9
vr_mir  r_mir  0 1.0
vr_tail r_tail 0 0.2
vr_vbn  r_vbn  0 0.5
xotar r_inp r_inn r_out r_mir r_tail r_vbn vdd 0 ota
vcu cu 0 dc 0.9 ac 1
xcu cu 0 unitcap

.control
set gain_min = 1e6
set margin_min = 1e6
set ratio_min = 1e6

* inputs on VCM, as in the blocks
foreach copy m0 m7
  foreach level 0.4 0.9 1.4
    alter vout{$copy} dc = $level
    dc vin{$copy} 0.3 1.3 0.002
    meas dc balance when i(vout{$copy})=0
    let from = balance - 0.006
    let to = balance + 0.006
    set from = "$&from"
    set to = "$&to"
    set balance = "$&balance"

    if $level <> 0.9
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
    end

    alter vout{$copy} dc = $level
    alter vin{$copy} dc = $balance
    op
    let margin = 1e3*(v(tail{$copy}) - @m.xota{$copy}.xm5.msky130_fd_pr__nfet_01v8[vdsat])
    let source = v(tail{$copy})
    let node = v(inn{$copy})
    set v_inn = "$&node"
    let node = v(out{$copy})
    set v_out = "$&node"
    let node = v(mirror{$copy})
    set v_mir = "$&node"
    let node = v(tail{$copy})
    set v_tail = "$&node"
    let node = v(vbn{$copy})
    set v_vbn = "$&node"
    if $level <> 0.9
      echo "headroom copy $copy output $level V: gain $gain V/V, tail margin $&margin mV, tail $&source V"
      if $gain < $gain_min
        set gain_min = "$gain"
      end
      if margin < $margin_min
        set margin_min = "$&margin"
      end
    end

    alter vr_inp  dc = 0.9
    alter vr_inn  dc = $v_inn
    alter vr_out  dc = $v_out
    alter vr_mir  dc = $v_mir
    alter vr_tail dc = $v_tail
    alter vr_vbn  dc = $v_vbn
    ac lin 1 1meg 1meg
    let cgg = abs(imag(i(vr_inn)))/(2*pi*1e6)
    let cu = abs(imag(i(vcu)))/(2*pi*1e6)
    let ratio = cu/cgg
    echo "input capacitance copy $copy output $level V: Cgg $&cgg F, Cu $&cu F, Cu/Cgg $&ratio"
    if ratio < $ratio_min
      set ratio_min = "$&ratio"
    end
  end
end

echo "gain_min_vv = $gain_min"
echo "tail_margin_mv = $margin_min"
echo "cap_ratio_min = $ratio_min"
.endc
.end
