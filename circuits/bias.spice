* ------------------------------------------------------------------------------
* bias.spice: beta-multiplier tail bias with start-up and trim
* ------------------------------------------------------------------------------

.include unitcap.spice

.subckt bias VDD VSS VCM TRIM0 TRIM1 TRIM2 VBN

* ------------------------------------------------------------------ core
* The resistor carries the threshold difference between a regular device
* and an lvt device of a fifth its W/L (about 94 mV at 11 uA). The regular
* device's short L makes the difference fall at fast process, and the W/L
* ratio makes it fall with temperature, against the resistor's corner and
* its rise with temperature, so IREF at ss_cold and ff_hot stays within
* about 8 % of tt's (startup, CI run of commit 63218bb) where the core of
* equal W/L moved from -15 % to +18 % (the scratch deck below).
*
* Per device at tt / ss_cold / ff_hot, 11 uA, from an operating-point deck
* of the core (scratch, not kept); IC as in ota.spice:
*   xn1  IC 0.56 / 0.74 / 0.47   gm/ID 21 / 24 / 19   vdsat 56 / 47 / 66 mV
*   xn2  IC 1.2 / 1.4 / 0.9      gm/ID 18 / 20 / 16   vdsat 86 / 73 / 102 mV
*        vds 0.46 / 0.21 / 0.72 V
*   difference across the resistor 94 / 96 / 89 mV
*   n UT ln 0.2 = -54 mV at 27 C, -0.18 mV/K

* diode, regular threshold, short L for the falling threshold difference at ff
xn1 nbias nbias VSS   VSS sky130_fd_pr__nfet_01v8     w=32 l=0.5 nf=16
+ ad=4.64 as=5.22 pd=20.64 ps=27.22
* lvt, W/L a fifth of the diode's for the falling difference with temperature
xn2 pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt w=51.2 l=4 nf=8
+ ad=7.424 as=9.28 pd=27.92 ps=47.7

* about 8.4 kohm, sets IREF
xr  degen VSS VSS sky130_fd_pr__res_high_po_0p69 l=16.9

* PMOS mirror, twenty 1/4 fingers each, the trim's finger
* The small W/L keeps pbias low in operation, so the start-up device
* stays off.
xp3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20
+ ad=2.9 as=3.19 pd=15.8 ps=19.38
xp4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20
+ ad=2.9 as=3.19 pd=15.8 ps=19.38

* ------------------------------------------------------------------ start-up
* Conducts from pbias into nbias only while the loop is dead (pbias near
* VDD, nbias near VSS). Running, pbias - nbias is -0.02 V at tt and 0.29 V
* at ff_hot, well below its threshold. Minimum size is enough, as the dead
* loop draws tens of microamps through it.
xstart pbias pbias nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------ trim
* Units of IREF/10 from pbias, each two of the mirror's 1/4 fingers: 9 fixed,
* 0.5, 1 and 2 switched, so the codes run from 9 to 12.5 units in steps of
* 0.5. Every branch is made of the same finger, as a 1 um finger does not
* carry half of a 2 um one's current at equal gate voltage. Each unit has a
* series NMOS switch of 1 um per unit; the fixed branch's is always on, so
* every unit sees the same drain voltage.

* fixed 9 units, the floor that tt trims to
xu9 unit9 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 nf=18
+ ad=2.61 as=2.9 pd=14.22 ps=17.8
* always on, 1 um per unit
xk9 unit9 VDD   VBN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* TRIM0, half a unit, one finger
xu1 unit1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 unit1 TRIM0 VBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM1, one unit
xu2 unit2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=1.58 ps=5.16
xk2 unit2 TRIM1 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM2, two units
xu4 unit4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=3.16 ps=6.74
xk4 unit4 TRIM2 VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ tail reference
* two OTA tail fingers, so each thirty-finger tail carries 15 I_T
xtail VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=8.58 ps=17.16

* ------------------------------------------------------------------ decoupling
* 2 pF on VBN cuts the kick from the tails' drain steps by more than half
xcbias1 VBN VSS unitcap
xcbias2 VBN VSS unitcap

* 4 pF on VCM
xcmode1 VCM VSS unitcap
xcmode2 VCM VSS unitcap
xcmode3 VCM VSS unitcap
xcmode4 VCM VSS unitcap

* ------------------------------------------------------------------ wire loads
cw_nbias nbias VSS 6f
cw_pbias pbias VSS 12f
cw_degen degen VSS 3f
cw_unit9 unit9 VSS 3f
cw_unit1 unit1 VSS 3f
cw_unit2 unit2 VSS 3f
cw_unit4 unit4 VSS 3f
cw_vbn   VBN   VSS 10f
cw_vcm   VCM   VSS 8f

.ends bias
