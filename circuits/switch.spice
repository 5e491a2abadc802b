* ------------------------------------------------------------------------------
* switch.spice: lvt transmission gates and half-size dummy
* ------------------------------------------------------------------------------
* Devices only; each block carries the wire loads of its own nets.
* tg: closed while on is high (onb is its complement). 4.5/0.15 N with 9/0.35 P
* stays under 2.3 kohm over 0.3 V to 1.5 V at ss, 1.62 V, -20 C.
* tgw: triple-width gate for unity-gain resets, so the reset RC into the OTA
* input and Ca sits well above the loop crossover.
* tgs: minimum gate for the small estimate pre-scale capacitors.
* tgd: half-size dummy, driven in antiphase, placed on the plate side of a
* switch that opens onto a holding plate.

.subckt tg a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=9   l=0.35 ad=2.61 as=2.61 pd=18.6 ps=18.6
.ends tg

.subckt tgw a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=3 ad=2.61 as=3.92 pd=19.2 ps=28.7
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=27   l=0.35 nf=3 ad=5.22 as=7.83 pd=37.2 ps=55.8
.ends tgw

.subckt tgs a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tgs

.subckt tgd a on onb vdd vss
* gates swapped against tg, so the dummy channel forms as the main one collapses
xn a onb a vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
xp a on  a vdd sky130_fd_pr__pfet_01v8_lvt w=4.5  l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
.ends tgd
