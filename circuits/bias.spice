* ------------------------------------------------------------------------------
* bias.spice: beta-multiplier tail bias with start-up and trim
* ------------------------------------------------------------------------------

.include unitcap.spice

.subckt bias VDD VSS VCM TRIM0 TRIM1 TRIM2 VBN

* ------------------------------------------------------------------ core
* The resistor carries the threshold difference between an lvt device and a
* regular one of equal W/L (about 0.107 V). Unlike the PTAT drop of a loop
* of one threshold type, it holds within 1 % from -20 C to 85 C, so IREF
* moves less than 3 % over that range where such a loop moves about 25 %.
* What remains is the resistor corner.

* diode, regular threshold, W/L 32 for moderate inversion at 11 uA
xn1 nbias nbias VSS   VSS sky130_fd_pr__nfet_01v8     w=32 l=1   nf=8
+ ad=4.64 as=5.8 pd=18.3 ps=30.9
* lvt at the same W/L, L 1.5 balances process against temperature drift
xn2 pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 nf=8
+ ad=6.96 as=8.7 pd=26.3 ps=44.9

* about 9 kohm, sets IREF
xr  degen VSS VSS sky130_fd_pr__res_high_po_0p69 l=19.2

* PMOS mirror, ten 2/4 units each
* The small W/L holds pbias below nbias in operation, so the start-up
* device stays off.
xp3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10
+ ad=2.9 as=3.48 pd=12.9 ps=19.5
xp4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10
+ ad=2.9 as=3.48 pd=12.9 ps=19.5

* ------------------------------------------------------------------ start-up
* Conducts from pbias into nbias only while the loop is dead (pbias near
* VDD, nbias near VSS). Running, pbias - nbias is -0.05 V at tt and 0.23 V
* at ff_hot, well below its threshold. Minimum size is enough, as the dead
* loop draws tens of microamps through it.
xstart pbias pbias nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------ trim
* Units of IREF/10 (2/4, as in the mirror) from pbias: 7 fixed, 1, 2 and 4
* switched by series NMOS switches of 0.5 um per unit. The fixed branch has
* an always-on switch of the same width per unit, so every unit sees the
* same drain voltage.

xu7 unit7 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=4 nf=7
+ ad=2.32 as=2.32 pd=12.3 ps=12.3
xk7 unit7 VDD   VBN VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
+ ad=1.01 as=1.01 pd=7.58 ps=7.58

xu1 unit1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 unit1 TRIM0 VBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

xu2 unit2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2
+ ad=0.58 as=1.16 pd=2.58 ps=9.16
xk2 unit2 TRIM1 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xu4 unit4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4
+ ad=1.16 as=1.74 pd=5.16 ps=11.7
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
cw_unit7 unit7 VSS 3f
cw_unit1 unit1 VSS 3f
cw_unit2 unit2 VSS 3f
cw_unit4 unit4 VSS 3f
cw_vbn   VBN   VSS 10f
cw_vcm   VCM   VSS 8f

.ends bias
