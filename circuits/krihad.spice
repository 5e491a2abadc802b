* ------------------------------------------------------------------------------
* krihad.spice: Hadamard analysis split, top level
* ------------------------------------------------------------------------------

.include clockgen.spice
.include bias.spice
.include delay.spice
.include h0_section.spice
.include h1_section.spice

.subckt krihad vin vcm clk rst_n trim0 trim1 trim2 out0 out1 frame vdd vss

xclockgen clk rst_n frame
+ p1a p1a_b p1ae p1ae_b p2a p2a_b p2ae p2ae_b
+ p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b phold phold_b vdd vss clockgen

xbias vdd vss vcm trim0 trim1 trim2 vbn bias

xdelay vin vcm vd p1a_b p1ae_b p2a_b p2ae_b p2b_b phold phold_b vbn vdd vss delay

xh0 vin vd vcm out0
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss h0_section

xh1 vin vd vcm out1
+ p1a p1a_b p2a p2a_b p1b p1b_b p1be p1be_b p2b p2b_b p2be p2be_b vbn vdd vss h1_section

* ------------------------------------------------------------------ wire loads
* phase lines run across the three analog blocks
cw_p1a   p1a   vss 30f
cw_p1a_b p1a_b vss 30f
cw_p1b   p1b   vss 30f
cw_p1b_b p1b_b vss 30f
cw_p1be  p1be  vss 20f
cw_p1be_b p1be_b vss 20f
cw_p2b   p2b   vss 30f
cw_p2b_b p2b_b vss 30f
cw_p2be  p2be  vss 20f
cw_p2be_b p2be_b vss 20f
cw_vd    vd    vss 20f
cw_vbn   vbn   vss 30f
cw_vin   vin   vss 20f
cw_vcm   vcm   vss 40f

.ends krihad
