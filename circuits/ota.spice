* ------------------------------------------------------------------------------
* ota.spice: NMOS-input five-transistor OTA
* ------------------------------------------------------------------------------
* Devices only. The mirror and tail nets are ports so that the schematic
* blocks can hang their wire-load estimates on them.
*
* Operating points below are per side on VCM (0.9 V) at a 0.4 V to 1.4 V
* output, trim codes 0 and 7: an OTA on the bias block held at the headroom
* deck's balance points with each device's operating-point values printed
* (a scratch deck, not kept). IC uses n = 1.3 and
* gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC))).

.subckt ota inp inn out mirror tail vbn vdd vss

* ------------------------------------------------------------------ input pair
* 27/0.5, six 4.5 um fingers
*   ss_cold  57 uA to 85 uA   gm 1.03 to 1.35 mS   gm/ID 18.1 to 15.9   IC 1.9 to 2.7
*            vdsat 79 to 95 mV   gds 18 to 23 uS at a 0.4 V output, 6 to 8 uS at 1.4 V
*   ff_hot   73 uA to 104 uA  gm 1.01 to 1.28 mS   gm/ID 14.1 to 12.0   IC 1.4 to 2.2
*            vdsat 119 to 142 mV against vds 0.19 V to 0.21 V at a 0.4 V output
*            gds 50 to 62 uS at a 0.4 V output
*   whole gate capacitance a tenth of Cu at capacitors low (headroom)
* W L is set by that tenth: 0.88 pF / 10 over about 3.1 fF per um of width
* at L 0.5 leaves 28 um. L stays at the short end for gm per fF of gate.
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=6
+ ad=3.915 as=5.22 pd=15.24 ps=20.32
xm2 out    inn tail vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=6
+ ad=3.915 as=5.22 pd=15.24 ps=20.32

* ------------------------------------------------------------------ mirror
* lvt 240/1.5, twenty-four 10 um fingers
*   ss_cold  gm/ID 14.6 to 13.2   IC 3.4 to 4.5   vdsat 105 to 123 mV
*            gds at a 1.4 V output (0.22 V of room) 26 uS at code 0, 40 uS at code 7
*   ff_hot   gm/ID 10.5 to 9.4   vdsat 0.16 V to 0.19 V against 0.58 V of room
* Mirror pole gm3 / (2 pi x 2 Cgg): 61 MHz to 77 MHz at ss_cold, against an
* estimate-phase crossover of beta gm2 / (2 pi Ceff) = 0.36 x gm2 /
* (2 pi x 1.5 pF) = 39 MHz to 52 MHz. The delay's hold loop with one H1 plate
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
*   vdsat 52 mV to 57 mV at ss_cold against a drain at 0.116 V to 0.135 V,
*   75 mV to 82 mV at ff_hot against 0.184 V to 0.207 V
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=30
+ ad=34.8 as=37.12 pd=128.7 ps=137.28

.ends ota
