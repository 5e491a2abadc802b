delay_hold: compensated delay alone, held VD against sampled VIN
* ------------------------------------------------------------------------------
* delay_hold.sp: held VD against sampled VIN, delay alone
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd_dut   vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

vvcm vcm_source 0   0.9
rvcm vcm_source vcm 100

* tail bias from the bias block, code 7
xbias vdd_bench 0 vcm vdd_bench vdd_bench vdd_bench vbn bias

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* One level a frame, changed at the start of 2B so each 1A tracks a new one.
* The control section swaps in a constant 1.4 V for the second case.

vvin vin_source 0 pwl(
+ 0n    0.40  150n  0.40  151n  1.40  350n  1.40  351n  1.15
+ 550n  1.15  551n  0.60  750n  0.60  751n  0.85  950n  0.85
+ 951n  1.25  1150n 1.25  1151n 1.40  1350n 1.40  1351n 0.40
+ 1550n 0.40  1551n 0.70  1750n 0.70  1751n 1.00  1950n 1.00
+ 1951n 0.90 )
rvin vin_source vin 200

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* 200 ns frame of 1A, 2A, 1B, 2B. Each phase is high for 46 ns between 50 %
* points, early copies fall 1 ns sooner. PHOLD rises 0.5 ns after 1B of even
* frames and falls 0.5 ns after 1B of odd frames.

*                          low    high   delay    rise  fall  width   period
vp1a    p1a_source    0 pulse(0      {vdd}  1.85n    0.3n  0.3n  45.7n   200n)
vp1a_b  p1a_b_source  0 pulse({vdd}  0      1.85n    0.3n  0.3n  45.7n   200n)
vp1ae_b p1ae_b_source 0 pulse({vdd}  0      1.85n    0.3n  0.3n  44.7n   200n)
vp2a    p2a_source    0 pulse(0      {vdd}  51.85n   0.3n  0.3n  45.7n   200n)
vp2a_b  p2a_b_source  0 pulse({vdd}  0      51.85n   0.3n  0.3n  45.7n   200n)
vp2ae_b p2ae_b_source 0 pulse({vdd}  0      51.85n   0.3n  0.3n  44.7n   200n)
vp1b    p1b_source    0 pulse(0      {vdd}  101.85n  0.3n  0.3n  45.7n   200n)
vp1b_b  p1b_b_source  0 pulse({vdd}  0      101.85n  0.3n  0.3n  45.7n   200n)
vp2b    p2b_source    0 pulse(0      {vdd}  151.85n  0.3n  0.3n  45.7n   200n)
vp2b_b  p2b_b_source  0 pulse({vdd}  0      151.85n  0.3n  0.3n  45.7n   200n)
vphold  phold_source  0 pulse(0      {vdd}  102.35n  0.3n  0.3n  199.7n  400n)
vphold_b phold_b_source 0 pulse({vdd} 0     102.35n  0.3n  0.3n  199.7n  400n)

rp1a     p1a_source     p1a     50
rp1a_b   p1a_b_source   p1a_b   50
rp1ae_b  p1ae_b_source  p1ae_b  50
rp2a     p2a_source     p2a     50
rp2a_b   p2a_b_source   p2a_b   50
rp2ae_b  p2ae_b_source  p2ae_b  50
rp1b     p1b_source     p1b     50
rp1b_b   p1b_b_source   p1b_b   50
rp2b     p2b_source     p2b     50
rp2b_b   p2b_b_source   p2b_b   50
rphold   phold_source   phold   50
rphold_b phold_b_source phold_b 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut vin vcm vd p1a_b p1ae_b p2a_b p2ae_b p2b_b phold phold_b vbn vdd 0 delay

* ------------------------------------------------------------------------------
* Next stage on VD
* ------------------------------------------------------------------------------
* Each load plate is cleared to VCM in the phase before it meets VD, as the
* sections leave their odd-sample copies after a transfer.

* h0 odd-sample copies, sampled in 1B
xh0_e_sample vd         h0_e_plate p1b p1b_b vdd_bench 0 tg
xh0_o_sample vd         h0_o_plate p1b p1b_b vdd_bench 0 tg
xh0_e_clear  h0_e_plate vcm        p2a p2a_b vdd_bench 0 tg
xh0_o_clear  h0_o_plate vcm        p2a p2a_b vdd_bench 0 tg
xh0_e_cap    vcm        h0_e_plate unitcap
xh0_o_cap    vcm        h0_o_plate unitcap

* h1 odd-sample copies, delay-free in 2B and 1A
xh1_e_sample vd         h1_e_plate p2b p2b_b vdd_bench 0 tg
xh1_o_sample vd         h1_o_plate p1a p1a_b vdd_bench 0 tg
xh1_e_clear  h1_e_plate vcm        p1b p1b_b vdd_bench 0 tg
xh1_o_clear  h1_o_plate vcm        p2b p2b_b vdd_bench 0 tg
xh1_e_cap    vcm        h1_e_plate unitcap
xh1_o_cap    vcm        h1_o_plate unitcap

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Readings are taken 0.5 ns before the early edge that ends each phase, from
* a copy of the waveforms on the 0.5 ns print grid (index = time / 0.5 ns).
* Supply current is averaged over frames 2 to 9.
* delay_hold_readings.txt holds one line per reading, for the post script.
* reltol 1e-4 keeps every reading within 0.05 mV of a run at 1e-5; the
* default tolerance moves the offset by 0.1 mV and the gain by 0.02 %.

.options reltol=1e-4

.control
save v(vin) v(vcm) v(vd) i(vdd_dut)

* staircase, ten frames and the next 1A
tran 0.5n 2050n
let supply_charge = integ(i(vdd_dut))
linearize v(vin) v(vcm) v(vd) supply_charge
let supply_ua = (supply_charge[800] - supply_charge[4000]) / 1.6u * 1e6
print supply_ua
echo "# case frame phase vin vcm vd" > delay_hold_readings.txt
let frame = 0
while frame < 10
  let sample = 400 * frame + 93
  let vin_read = v(vin)[sample]
  let vcm_read = v(vcm)[sample]
  let vd_1b = v(vd)[sample + 200]
  let vd_2b = v(vd)[sample + 300]
  let vd_1a = v(vd)[sample + 400]
  echo "staircase $&frame 1B $&vin_read $&vcm_read $&vd_1b" >> delay_hold_readings.txt
  echo "staircase $&frame 2B $&vin_read $&vcm_read $&vd_2b" >> delay_hold_readings.txt
  echo "staircase $&frame 1A $&vin_read $&vcm_read $&vd_1a" >> delay_hold_readings.txt
  let frame = frame + 1
end

* constant 1.4 V, four frames and the next 1A
alter @vvin[pwl] = [ 0 1.4 1u 1.4 ]
tran 0.5n 850n
linearize v(vin) v(vcm) v(vd)
let frame = 0
while frame < 4
  let sample = 400 * frame + 93
  let vin_read = v(vin)[sample]
  let vcm_read = v(vcm)[sample]
  let vd_1b = v(vd)[sample + 200]
  let vd_2b = v(vd)[sample + 300]
  let vd_1a = v(vd)[sample + 400]
  echo "constant $&frame 1B $&vin_read $&vcm_read $&vd_1b" >> delay_hold_readings.txt
  echo "constant $&frame 2B $&vin_read $&vcm_read $&vd_2b" >> delay_hold_readings.txt
  echo "constant $&frame 1A $&vin_read $&vcm_read $&vd_1a" >> delay_hold_readings.txt
  let frame = frame + 1
end
.endc

.end
