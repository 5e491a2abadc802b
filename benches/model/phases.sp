krihad model, phase timing of the clock generator at the corner
* ------------------------------------------------------------------------------
* phases.sp: phase start after the CLK edge, for the charge model
* ------------------------------------------------------------------------------
* Each line carries its gate load and the H0 wiring twice (H0 and H1), from
* the load table in the clock generator, lumped at the driver.

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 120n 0 121n {vdd})
rrst rst_src rst_n 50

xclockgen clk rst_n frame p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd 0 clockgen

* ------------------------------------------------------------------ line loads
*     line      to VSS
cframe  frame   0  20f
cp1a    p1a     0 313f
cp1a_b  p1a_b   0 422f
cp2a    p2a     0 275f
cp2a_b  p2a_b   0 363f
cp1b    p1b     0 381f
cp1b_b  p1b_b   0 458f
cp2b    p2b     0 315f
cp2b_b  p2b_b   0 409f
cp1be   p1be    0 262f
cp1be_b p1be_b  0 299f
cp2be   p2be    0 362f
cp2be_b p2be_b  0 363f
cp1ae   p1ae    0  10f
cp1ae_b p1ae_b  0  10f
cp2ae   p2ae    0  10f
cp2ae_b p2ae_b  0  10f
* two tg gates and a tgw on each hold line, as in the load table
cphold   phold   0 115f
cphold_b phold_b 0 115f

* ------------------------------------------------------------------ edges
* 1A and 1B are each taken at their first rise after reset has settled,
* against the CLK rise before it, and the later of the two is printed.
.control
tran 0.02n 720n
let half = v(vdd)[0]/2
meas tran clk_rise when v(clk)=$&half rise=4
meas tran p1a_rise when v(p1a)=$&half rise=1 td=400n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=400n
let after_a = p1a_rise - clk_rise - 100n*floor((p1a_rise - clk_rise)/100n)
let after_b = p1b_rise - clk_rise - 100n*floor((p1b_rise - clk_rise)/100n)
let start = after_a
if after_b > after_a
  let start = after_b
end
echo "phase start_s $&start"
.endc
.end
