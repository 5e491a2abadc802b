* ------------------------------------------------------------------------------
* section.spice: compensated two-tap section core
* ------------------------------------------------------------------------------
* Shared by h0_section and h1_section, which add the input switches of the
* odd-sample copies (odd_est, odd_out are their bottom plates).
* Every sampled charge exists twice. The estimate copies settle in 2B with Ca
* from the summing node to VCM, so Ca holds the OTA input error. The output
* copies transfer in 1A through X, with Ca in series with the OTA input, so X
* sits at VCM to second order. Cf_e = Cf_o = 2 Cu gives taps of one half.
* The core holds devices only. Its inner nets are ports, so that the schematic
* h1_section can hang wire-load estimates on them (section_wires) while the
* drawn h0_section takes its parasitics from extraction.

.include ota.spice
.include switch.spice
.include unitcap.spice

.subckt section vin vcm out odd_est odd_out
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss
+ sum x amp mirror tail fb_est fb_est_top fb_out
+ even_est even_out even_est_top even_out_top odd_est_top odd_out_top

* ------------------------------------------------------------------ amplifier
xota vcm sum amp mirror tail vbn vdd vss ota

* ------------------------------------------------------------------ capacitors
* Cu = 1 pF, over ten times the pair's whole gate capacitance (headroom)
xc_even_est even_est_top even_est unitcap
xc_even_out even_out_top even_out unitcap
xc_odd_est  odd_est_top  odd_est  unitcap
xc_odd_out  odd_out_top  odd_out  unitcap
* Cf_e is one unit here and a smaller second plate in each section
xc_fb_est1  fb_est_top   fb_est   unitcap
xc_fb_out1  x            fb_out   unitcap
xc_fb_out2  x            fb_out   unitcap
* Ca: top on the OTA input to keep its bottom-plate load off the gate
xc_aux      sum          x        unitcap

* ------------------------------------------------------------------ sampling, 1B
* top plates open on the early edge (bottom-plate sampling)
xs_even_est_in  vin          even_est     p1b  p1b_b  vdd vss tg
xs_even_out_in  vin          even_out     p1b  p1b_b  vdd vss tg
xs_even_est_cm  even_est_top vcm           p1be p1be_b vdd vss tg
xs_even_out_cm  even_out_top vcm           p1be p1be_b vdd vss tg
xs_odd_est_cm   odd_est_top  vcm           p1be p1be_b vdd vss tg
xs_odd_out_cm   odd_out_top  vcm           p1be p1be_b vdd vss tg
xd_even_est_cm  even_est_top p1be p1be_b vdd vss tgd
xd_even_out_cm  even_out_top p1be p1be_b vdd vss tgd
xd_odd_est_cm   odd_est_top  p1be p1be_b vdd vss tgd
xd_odd_out_cm   odd_out_top  p1be p1be_b vdd vss tgd

* Cf_e cleared in 1B, floats until 2B
xs_fb_est_top_cm fb_est_top vcm   p1b p1b_b vdd vss tg
xs_fb_est_cm     fb_est     vcm   p1b p1b_b vdd vss tg

* ------------------------------------------------------------------ estimate, 2B
* summing-node side on the early edge so sum and x freeze before the output side opens
xs_even_est_sum even_est_top sum  p2be p2be_b vdd vss tg
xs_odd_est_sum  odd_est_top  sum  p2be p2be_b vdd vss tg
xs_fb_est_sum   fb_est_top   sum  p2be p2be_b vdd vss tg
xs_x_cm         x            vcm   p2be p2be_b vdd vss tg
xd_sum_even     sum  p2be p2be_b vdd vss tgd
xd_sum_odd      sum  p2be p2be_b vdd vss tgd
xd_sum_fb       sum  p2be p2be_b vdd vss tgd
xd_x_cm         x    p2be p2be_b vdd vss tgd
xs_even_est_cm2 even_est     vcm  p2b  p2b_b  vdd vss tg
xs_fb_est_out   fb_est       amp  p2b  p2b_b  vdd vss tg
* Cf_o is cleared while x is at VCM
xs_fb_out_cm    fb_out       vcm  p2b  p2b_b  vdd vss tg

* ------------------------------------------------------------------ output, 1A
xs_even_out_cm2 even_out     vcm  p1a  p1a_b  vdd vss tg
xs_even_out_x   even_out_top x    p1a  p1a_b  vdd vss tg
xs_odd_out_x    odd_out_top  x    p1a  p1a_b  vdd vss tg

* ------------------------------------------------------------------ reset, 2A and 1B
* unity gain with Cf_o from OUT to x as load; a bare follower would ring
xs_reset_2a     amp          sum  p2a  p2a_b  vdd vss tgw
xs_reset_1b     amp          sum  p1b  p1b_b  vdd vss tgw
xs_x_cm_2a      x            vcm   p2a  p2a_b  vdd vss tg
xs_x_cm_1b      x            vcm   p1b  p1b_b  vdd vss tg
* Cf_o stays on OUT outside 2B: output phase, then reset load
xs_fb_out_out   fb_out       amp  p2b_b p2b   vdd vss tg

* ------------------------------------------------------------------ output switch
* The pin is driven only in 1A. The next stage closes its own switch on CLK,
* a few ns before 1A starts, and its kick must not reach the estimate that
* freezes on the early 2B edge.
xs_output       amp          out  p1a  p1a_b  vdd vss tg

.ends section

* ------------------------------------------------------------------------------
* Wire loads of the schematic section
* ------------------------------------------------------------------------------
* Each net's whole extracted capacitance in the drawn H0 section, less the
* overlap that its MIM plates carry to each other, lumped to VSS.

.subckt section_wires vin vcm out odd_est odd_out vss
+ sum x amp mirror tail fb_est fb_est_top fb_out
+ even_est even_out even_est_top even_out_top odd_est_top odd_out_top
cw_vin          vin          vss  32f
cw_vcm          vcm          vss 237f
cw_out          out          vss 128f
cw_odd_est      odd_est      vss 109f
cw_odd_out      odd_out      vss 111f
cw_sum          sum          vss 123f
cw_x            x            vss 140f
cw_amp          amp          vss 204f
cw_mirror       mirror       vss 295f
cw_tail         tail         vss  95f
cw_fb_est       fb_est       vss 149f
cw_fb_est_top   fb_est_top   vss  67f
cw_fb_out       fb_out       vss 148f
cw_even_est     even_est     vss  97f
cw_even_out     even_out     vss  99f
cw_even_est_top even_est_top vss  94f
cw_even_out_top even_out_top vss 120f
cw_odd_est_top  odd_est_top  vss  95f
cw_odd_out_top  odd_out_top  vss 114f
.ends section_wires
