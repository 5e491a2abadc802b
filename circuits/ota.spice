* ------------------------------------------------------------------------------
* ota.spice: NMOS-input five-transistor OTA
* ------------------------------------------------------------------------------
* Parameter units sets the tail as repeated fingers of the bias unit device
* (nfet_01v8 8/0.5), so tail current = units x the bias reference branch.

.subckt ota inp inn out vbn vdd vss units=10

* input pair
* 22/0.7: lower overdrive than a 16/1 pair of the same area (Cgg 80 fF, under
* Cu/10), so 1A settles within the phase and the 0.4 V floor keeps more gain
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=22 l=0.7 nf=4
+ ad=3.19 as=4.79 pd=12.2 ps=18.3
xm2 out    inn tail vss sky130_fd_pr__nfet_01v8 w=22 l=0.7 nf=4
+ ad=3.19 as=4.79 pd=12.2 ps=18.3

* mirror
* lvt for headroom at 1.62 V; 80/2 keeps overdrive near 0.15 V and the mirror pole above 100 MHz
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=102.9
xm4 out    mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=102.9

* tail
* 8/0.5 fingers as in the bias unit, vdsat near 85 mV so the tail stays saturated above a 0.12 V pair source
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w={8*units} l=0.5 nf={units}
+ ad={1.16*units} as={1.16*units+1.16} pd={8.58*units} ps={8.58*units+8.58}

* wire load estimates
cw_mirror mirror vss 8f
cw_tail   tail   vss 6f
cw_out    out    vss 10f

.ends ota
