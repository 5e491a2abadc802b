* ------------------------------------------------------------------------------
* bias.spice: beta-multiplier tail bias with start-up and trim
* ------------------------------------------------------------------------------

.include unitcap.spice

.subckt bias VDD VSS VCM TRIM0 TRIM1 TRIM2 VBN

* ------------------------------------------------------------------ core
* The resistor carries the threshold difference between a regular device
* and an lvt device of 0.35 times its W/L (about 131 mV at 11 uA). The
* regular device's short L makes the difference fall at fast process,
* against the resistor's corner, and the W/L ratio makes it fall with
* temperature, against the resistor's rise with temperature.
*
* Per device at tt / ss_cold / ff_hot, 11.1 / 10.2 / 12.2 uA, from an
* operating-point deck of the bias block (scratch, not kept); IC as in
* ota.spice:
*   xn1  IC 0.60 / 0.81 / 0.48   gm/ID 21 / 23 / 18   vdsat 55 / 47 / 66 mV
*   xn2  IC 0.72 / 0.90 / 0.57   gm/ID 20 / 22 / 18   vdsat 71 / 60 / 85 mV
*        vds 0.46 / 0.22 / 0.71 V
*   difference across the resistor 131 / 132 / 129 mV
*   n UT ln 0.35 = -35 mV at 27 C, -0.12 mV/K

* diode, regular threshold, short L for the falling threshold difference at ff
xn1 nbias nbias VSS   VSS sky130_fd_pr__nfet_01v8     w=22.4 l=0.35 nf=16
+ ad=3.248 as=3.654 pd=15.84 ps=20.62
* lvt, W/L 0.35 times the diode's for the fall of the difference with temperature
xn2 pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt w=89.6 l=4 nf=8
+ ad=12.992 as=16.24 pd=47.12 ps=81.3

* about 11.8 kohm, sets IREF
xr  degen VSS VSS sky130_fd_pr__res_high_po_0p69 l=24.0

* PMOS mirror, twenty 1/4 fingers each, the trim's finger
* The small W/L keeps pbias low in operation, so the start-up device
* stays off.
xp3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20
+ ad=2.9 as=3.19 pd=15.8 ps=19.38
xp4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20
+ ad=2.9 as=3.19 pd=15.8 ps=19.38

* ------------------------------------------------------------------ start-up
* Conducts from pbias into nbias only while the loop is dead (pbias near
* VDD, nbias near VSS). Running, pbias - nbias is -0.03 V at tt and 0.28 V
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
