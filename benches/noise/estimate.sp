krihad noise that both sections store in their estimate phase
* ------------------------------------------------------------------------------
* estimate.sp: .noise of the charges frozen at the end of 2B
* ------------------------------------------------------------------------------
* The summing node, x and Cf_o's bottom plate freeze at the end of 2B. In 1A
* they return at OUT as v(fb_out) + v(x) - v(sum) / beta, all against VCM,
* with beta the 1A feedback factor (gain0, gain1 = 1 / beta). The unit
* weight on x is Cs / Cf_o of the two output copies against Cf_o.

.param p1a=0 p2a=0 p1b=0 p1be=0 p2b=1 p2be=1
.param gain0=2.9 gain1=3.1
.include benches/noise/sections.spice

* noiseless weighted sums
efold0_fb  fold0_fb  0        xh0.fb_out vcm 1
efold0_x   fold0_x   fold0_fb xh0.x      vcm 1
efold0_sum fold0     fold0_x  xh0.sum    vcm {-gain0}
efold1_fb  fold1_fb  0        xh1.fb_out vcm 1
efold1_x   fold1_x   fold1_fb xh1.x      vcm 1
efold1_sum fold1     fold1_x  xh1.sum    vcm {-gain1}

* Sparse 1.3: ngspice's KLU has no .noise
.options sparse

.control
op
echo "amp0_v = $&v(xh0.amp)"
echo "amp1_v = $&v(xh1.amp)"

noise v(fold0) vnoise_ref dec 20 1k 100g
setplot noise1
wrdata estimate0.txt onoise_spectrum
noise v(fold1) vnoise_ref dec 20 1k 100g
setplot noise3
wrdata estimate1.txt onoise_spectrum
.endc
.end
