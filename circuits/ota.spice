* ------------------------------------------------------------------------------
* ota.spice: NMOS-input five-transistor OTA
* ------------------------------------------------------------------------------
* Devices only. The mirror and tail nets are ports so that the schematic
* blocks can hang their wire-load estimates on them.
*
* Operating points below are per side with the tail at 86 uA to 171 uA
* (ss_cold, codes 0 and 7) and 125 uA to 242 uA (ff_hot). They were worked
* with the non-inverting input near 0.88 V (ss_cold) and 0.83 V (ff_hot); on
* VCM (0.9 V) the tail sits 22 mV to 67 mV higher, and the ff_hot gain at a
* 0.4 V output falls from 29 V/V to 16 V/V, because the pair's drain-source
* voltage shrinks. IC uses n = 1.3 and gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC))).

.subckt ota inp inn out mirror tail vbn vdd vss

* ------------------------------------------------------------------ input pair
* 54/0.5, six 9 um fingers
*   ss_cold  43 uA to 86 uA   gm 1.0 to 1.7 mS   gm/ID 23 to 20   IC 0.8 to 1.3
*            vdsat 60 to 74 mV   gds 17 to 29 uS at a 0.4 V output, 6 to 11 uS at 1.4 V
*   ff_hot   62 uA to 121 uA  gm 1.1 to 1.8 mS   vdsat 94 to 116 mV
*            gds 33 to 56 uS at a 0.4 V output (vds 0.20 V to 0.23 V)
*   Cgg 130 fF to 137 fF, 13 % of Cu, which costs beta 4 % in 1A
* The short, wide pair keeps vdsat low for the 0.4 V floor and gives more gm
* per fF of gate than 22/0.7. The whole OTA was scaled by 1.5 at constant
* current density from 36/0.5, 160/1.5 and 80/0.5, because the drawn H0
* section's wiring (about 100 fF on each inner net) left 1A unsettled at
* ss_cold; the inversion coefficients, vdsat and gain stay as they were.
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=6
+ ad=7.83 as=10.44 pd=28.74 ps=38.32
xm2 out    inn tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=6
+ ad=7.83 as=10.44 pd=28.74 ps=38.32

* ------------------------------------------------------------------ mirror
* lvt 240/1.5, twenty-four 10 um fingers
*   ss_cold  gm/ID 15 to 12.6   IC 3 to 4.9   vdsat 92 to 121 mV
*            gds at a 1.4 V output (0.22 V of room) 18 uS at code 0, 42 uS at code 7
*   ff_hot   gm/ID 9.8 to 8.2   vdsat 0.15 V to 0.20 V against 0.58 V of room
* Mirror pole gm3 / (2 pi x 2 Cgg): 53 MHz to 75 MHz at ss_cold, unchanged by
* the scaling, against an estimate-phase crossover of beta gm2 / (2 pi Ceff)
* = 0.36 x gm2 / (2 pi x 1.5 pF) = 38 MHz to 65 MHz. The delay's hold loop
* with one H1 plate on VD crosses near 155 MHz at ss_cold and gives the
* stability decks' worst margin, 61 degrees. An inversion coefficient of 1 to 2 at
* code 7 needs W/L near 300 at L 1.5, which puts the pole near 30 MHz, so the
* mirror stops at IC 3 to 5. A longer L buys gain only at the pole's cost.
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24
+ ad=34.8 as=37.7 pd=126.96 ps=137.54
xm4 out    mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24
+ ad=34.8 as=37.7 pd=126.96 ps=137.54

* ------------------------------------------------------------------ tail
* fifteen 8/0.5 fingers of the bias unit device, so tail current = 15 x the VBN branch
*   vdsat 58 mV to 72 mV at ss_cold, 88 mV to 110 mV at ff_hot
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=15
+ ad=17.4 as=17.4 pd=128.7 ps=128.7

.ends ota
