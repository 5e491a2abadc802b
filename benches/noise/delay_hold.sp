krihad noise of the delay's held output
* ------------------------------------------------------------------------------
* delay_hold.sp: .noise at VD while branch P holds
* ------------------------------------------------------------------------------

.param p1a=0 p2a=0 p2b=0 phold=1
.include benches/noise/delay.spice

* test current into branch P's OTA output, for the hold feedback factor
iinj 0 xdelay.xp.out dc 0 ac 1u

* Sparse 1.3: ngspice's KLU has no .noise
.options sparse

.control
op
echo "vd_v = $&v(vd)"

ac lin 1 1meg 1meg
let beta = mag(v(xdelay.xp.n)/v(xdelay.xp.out))
echo "beta = $&beta"

noise v(vd_plate1,vd_top1) vnoise_ref dec 20 1k 100g
setplot noise1
wrdata delay_hold.txt onoise_spectrum
.endc
.end
