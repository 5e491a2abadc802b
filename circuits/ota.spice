* ------------------------------------------------------------------------------
* ota.spice: NMOS-input five-transistor OTA
* ------------------------------------------------------------------------------
* Devices only. The mirror and tail nets are ports so that the schematic
* blocks can hang their wire-load estimates on them.
*
* Operating points below are per side with the tail at 57 uA to 114 uA
* (ss_cold, codes 0 and 7) and 83 uA to 161 uA (ff_hot). They were worked
* with the non-inverting input near 0.88 V (ss_cold) and 0.83 V (ff_hot); on
* VCM (0.9 V) the tail sits 22 mV to 67 mV higher, and the ff_hot gain at a
* 0.4 V output falls from 29 V/V to 16 V/V, because the pair's drain-source
* voltage shrinks. IC uses n = 1.3 and gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC))).

.subckt ota inp inn out mirror tail vbn vdd vss

* ------------------------------------------------------------------ input pair
* 36/0.5, four 9 um fingers
*   ss_cold  29 uA to 57 uA   gm 0.67 to 1.13 mS   gm/ID 23 to 20   IC 0.8 to 1.3
*            vdsat 60 to 74 mV   gds 11 to 19 uS at a 0.4 V output, 4 to 7 uS at 1.4 V
*   ff_hot   41 uA to 80 uA   gm 0.73 to 1.21 mS   vdsat 94 to 116 mV
*            gds 22 to 37 uS at a 0.4 V output (vds 0.20 V to 0.23 V)
*   Cgg 87 fF to 91 fF, under Cu/10 = 100 fF
* The short, wide pair keeps vdsat low for the 0.4 V floor and gives more gm
* per fF of gate than 22/0.7.
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4
+ ad=5.22 as=7.83 pd=19.16 ps=28.74
xm2 out    inn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4
+ ad=5.22 as=7.83 pd=19.16 ps=28.74

* ------------------------------------------------------------------ mirror
* lvt 160/1.5, sixteen 10 um fingers
*   ss_cold  gm/ID 15 to 12.6   IC 3 to 4.9   vdsat 92 to 121 mV
*            gds at a 1.4 V output (0.22 V of room) 12 uS at code 0, 28 uS at code 7
*   ff_hot   gm/ID 9.8 to 8.2   vdsat 0.15 V to 0.20 V against 0.58 V of room
* Mirror pole gm3 / (2 pi x 2 Cgg): 53 MHz to 75 MHz at ss_cold against an
* estimate-phase crossover of beta gm2 / (2 pi Ceff) = 0.38 x gm2 / (2 pi x
* 1.3 pF) = 31 MHz to 53 MHz. An inversion coefficient of 1 to 2 at code 7
* needs W/L near 300 at L 1.5, which puts the pole near 30 MHz, so the
* mirror stops at IC 3 to 5. A longer L buys gain only at the pole's cost.
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5 nf=16
+ ad=23.2 as=26.1 pd=84.64 ps=95.22
xm4 out    mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5 nf=16
+ ad=23.2 as=26.1 pd=84.64 ps=95.22

* ------------------------------------------------------------------ tail
* ten 8/0.5 fingers of the bias unit device, so tail current = 10 x the VBN branch
*   vdsat 58 mV to 72 mV at ss_cold, 88 mV to 110 mV at ff_hot
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10
+ ad=11.6 as=12.76 pd=85.8 ps=94.38

.ends ota
