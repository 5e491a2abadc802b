krihad noise that the delay stores in its estimate phase
* ------------------------------------------------------------------------------
* delay_estimate.sp: .noise of the charges frozen at the end of the estimate
* ------------------------------------------------------------------------------
* Branch P estimates in 2A while branch Q holds. Its n and x nodes freeze at
* the estimate's end and return at VD in the hold as v(x) - v(n) / beta,
* against VCM, with beta the hold feedback factor (gain = 1 / beta).

.param p1a=0 p2a=1 p2b=0 phold=0
.param gain=1.3
.include benches/noise/delay.spice

* noiseless weighted sum
efold_x fold_x 0      xdelay.xp.x vcm 1
efold_n fold   fold_x xdelay.xp.n vcm {-gain}

* Sparse 1.3: ngspice's KLU has no .noise
.options sparse

.control
op
echo "estimate_v = $&v(xdelay.xp.out)"

noise v(fold) vnoise_ref dec 20 1k 100g
setplot noise1
wrdata delay_estimate.txt onoise_spectrum
.endc
.end
