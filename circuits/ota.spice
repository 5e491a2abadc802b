* ------------------------------------------------------------------------------
* ota.spice: NMOS-input five-transistor OTA
* ------------------------------------------------------------------------------
* Devices only. The mirror and tail nets are ports so that the schematic
* blocks can hang their wire-load estimates on them.
*
* Operating points below are per side on VCM (0.9 V) at a 0.4 V to 1.4 V
* output, trim codes 0 and 7: the headroom deck's balanced copies with each
* device's operating-point values printed (a scratch copy, not kept); the
* tail voltages are headroom's own. IC uses n = 1.3 and
* gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC))).

.subckt ota inp inn out mirror tail vbn vdd vss

* ------------------------------------------------------------------ input pair
* 27/0.5, six 4.5 um fingers
*   ss_cold  41 uA to 87 uA   gm 0.80 to 1.37 mS   gm/ID 19.4 to 15.8   IC 1.6 to 2.6
*            vdsat 71 to 96 mV   gds 14 to 23 uS at a 0.4 V output, 5 to 8 uS at 1.4 V
*   ff_hot   64 uA to 129 uA  gm 0.92 to 1.49 mS   gm/ID 14.6 to 11.1   IC 1.5 to 2.8
*            vdsat 113 to 154 mV against vds 0.19 V to 0.23 V at a 0.4 V output
*            gds 45 to 72 uS at a 0.4 V output
*   whole gate capacitance 79 fF to 85 fF, a tenth of Cu at capacitors low
* W L is set by that tenth: 0.88 pF / 10 over about 3.1 fF per um of width
* at L 0.5 leaves 28 um. L stays at the short end for gm per fF of gate.
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=6
+ ad=3.915 as=5.22 pd=15.24 ps=20.32
xm2 out    inn tail vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=6
+ ad=3.915 as=5.22 pd=15.24 ps=20.32

* ------------------------------------------------------------------ mirror
* lvt 240/1.5, twenty-four 10 um fingers
*   ss_cold  gm/ID 15 to 12.6   IC 3 to 4.9   vdsat 92 to 121 mV
*            gds at a 1.4 V output (0.22 V of room) 18 uS at code 0, 42 uS at code 7
*   ff_hot   gm/ID 9.8 to 8.2   vdsat 0.15 V to 0.20 V against 0.58 V of room
* Mirror pole gm3 / (2 pi x 2 Cgg): 53 MHz to 75 MHz at ss_cold, against an
* estimate-phase crossover of beta gm2 / (2 pi Ceff) = 0.36 x gm2 /
* (2 pi x 1.5 pF) = 31 MHz to 52 MHz. The delay's hold loop with one H1 plate
* on VD crosses highest and has the stability decks' lowest margin. An
* inversion coefficient of 1 to 2 at code 7 needs W/L near 300 at L 1.5,
* which puts the pole near 30 MHz, so the mirror stops at IC 3 to 5. A longer
* L buys gain only at the pole's cost.
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24
+ ad=34.8 as=37.7 pd=126.96 ps=137.54
xm4 out    mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24
+ ad=34.8 as=37.7 pd=126.96 ps=137.54

* ------------------------------------------------------------------ tail
* thirty 8/0.5 fingers, fifteen times the bias block's two-finger reference,
* so tail current = 15 x the VBN branch; the double width lowers vdsat for the
* pair's higher gate-source voltage
*   vdsat 48 mV to 58 mV at ss_cold against a drain at 0.115 V to 0.150 V,
*   72 mV to 88 mV at ff_hot against 0.169 V to 0.215 V
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=30
+ ad=34.8 as=37.12 pd=128.7 ps=137.28

.ends ota
