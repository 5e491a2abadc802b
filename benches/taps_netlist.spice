* ------------------------------------------------------------------------------
* taps_netlist.spice: whole-macro test fixture shared by the taps decks
* ------------------------------------------------------------------------------
* Needs .param tper (clock period) and code (trim) from the deck.

.include circuits/krihad.spice
.include circuits/switch.spice
.include circuits/unitcap.spice

* ------------------------------------------------------------------ supplies
vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 100

* ------------------------------------------------------------------ input and clock
rin vin_src vin 200
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {1.2*tper} 0 {1.2*tper+1n} {vdd})
rrst rst_src rst_n 50

* trim pins, static
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}

* ------------------------------------------------------------------ macro
xdut vin vcm clk rst_n trim0 trim1 trim2 out0 out1 frame vdd 0 krihad

* ------------------------------------------------------------------ next stage
* each output samples onto 0.5 pF through a switch closed in 1A, made from
* CLK and FRAME as the following stage does. The gates sit in a subcircuit
* so that sign-off lists the macro's blocks first: ngspice keeps a cell's
* first definition, and the blocks bring the extracted cell view
* (circuits/sc_hd_cells.spice) ahead of the kit's netlist of these cells.
.subckt next_stage_switch clk frame sample sample_b vdd vss
xclk_b   clk          vss vss vdd vdd clk_b    sky130_fd_sc_hd__inv_1
xsample  clk_b frame  vss vss vdd vdd sample   sky130_fd_sc_hd__nor2_1
xsample_b sample      vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
.ends next_stage_switch
xnext clk frame sample sample_b vdd 0 next_stage_switch
xload0_switch out0 load0 sample sample_b vdd 0 tg
xload1_switch out1 load1 sample sample_b vdd 0 tg
xload0 load0 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload1 load1 vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cframe frame 0 20f
