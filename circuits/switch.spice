* ------------------------------------------------------------------------------
* switch.spice: lvt transmission gates and their dummies
* ------------------------------------------------------------------------------
* Devices only; each block carries the wire loads of its own nets.
* tg: closed while on is high (onb is its complement). 4.5/0.15 N with 9/0.35 P
* peaks at 2.4 kohm near 0.87 V over 0.3 V to 1.5 V at ss, 1.62 V, -20 C.
* tgw: triple-width gate for unity-gain resets, so the reset RC into the OTA
* input and Ca sits well above the loop crossover, and for the delay's output,
* whose RC onto the sampling plates lies outside its loop.
* tgs: minimum gate for the small estimate pre-scale capacitors.
* tgd, tgd_delay: dummies driven in antiphase, placed on the plate side of a
* switch that opens onto a holding plate.

* ------------------------------------------------------------------ channel charge
* Q = Cox W L (VGS - Vt) at a 0.9 V channel, tt, Cox 8.3 fF/um2, 0.9 V body bias:
*   tg N  4.5/0.15  Vt 0.71 V  0.19 V overdrive   1.1 fC
*   tg P  9/0.35    Vt 0.51 V  0.39 V overdrive  10 fC
* With the gate overlap (N 1.2 fF, P 0.2 fF a side over the 1.8 V swing) the
* opening tg leaves -5.6 fC of N charge and +6.8 fC of P charge in all.
* The gate is left unbalanced, because an N that matches the P channel is
* 43 um wide and a P narrowed to 7.4 um already reaches 2.8 kohm at ss_cold.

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

* tgd keeps half of the tg's channel area but moves charge from P to N. A
* half-size copy (0.53 fC N, 5.1 fC P) leaves each section about 5.5 mV high
* at tt and 15 mV high at ff_hot.
*   N 1.3/0.53  Vt 0.66 V  0.24 V overdrive   1.4 fC
*   P 3.5/0.35  Vt 0.48 V  0.42 V overdrive   4.3 fC
* Its area, 1.91 um2 against half of the tg's 3.83 um2, makes the dummy's
* charge follow the summing-node level as the tg's half does, so the taps
* do not move. The long N adds channel charge with little overlap; its
* length sets the sections' systematic offsets, each 10 nm moving them by
* 0.2 mV at ss_cold to 0.7 mV at ff_hot (taps).
.subckt tgd a on onb vdd vss
* gates swapped against tg, so the dummy channel forms as the main one collapses
xn a onb a vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.53 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp a on  a vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends tgd

* The delay's x and right plates open from VCM, and there the tg leaves more
* than half of its N charge and less than half of its P charge. Their dummy
* carries a 3/0.15 N (0.71 fC). Its P, 5/0.35 (5.6 fC), is wider than the
* 2.4 um (2.7 fC) that nulls the delay alone: each um raises the held VD by
* about 0.5 mV at ss_cold and 1.7 mV at tt (delay_hold), which adds half of
* that to H0 and takes half of it from H1; at ff_hot H0 rises and H1 falls
* by about 1.4 mV an um (taps). H1's own switch charge leaves it 2.8 mV
* high at ss_cold (taps), where the mismatch limit is judged. These plates
* sit at VCM whenever a switch opens, so this dummy need not follow a
* signal level.
.subckt tgd_delay a on onb vdd vss
xn a onb a vss sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp a on  a vdd sky130_fd_pr__pfet_01v8_lvt w=5   l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tgd_delay
