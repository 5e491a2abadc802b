krihad stability of h1_section and the delay, every loop phase
* ------------------------------------------------------------------------------
* stability.sp: loop gain of h1_section and the delay
* ------------------------------------------------------------------------------
* h1_section and the delay are instantiated as they are, with their phases
* held by DC levels. PHOLD is low, so the delay's branch P runs its estimate
* and reset loops while branch Q holds VD. The hold loop is measured in each
* phase of its hold with the load that VD then carries: H0's two odd plates
* in 1B, one H1 odd plate in 2B and 1A, and in 2A only its wiring, two open
* plate switches and the delay's own 2A load plate.
* The loops pass no port, so they are not broken. Each loop is built twice:
* one copy takes a test current into the OTA output (o), the other into the
* OTA's inverting input (n), both inner nets of the block, and both nets are
* probed. With the OTA as a transconductance g from n into o and the rest of
* the block reciprocal, the open-loop transfer impedances obey
*
*   n_b = Z_no / (1 + T)     o_b = Z_oo / (1 + T)     (current into o)
*   o_c = Z_no - g Z_oo n_c  T = g Z_no              (current into n)
*
* so T = n_b (o_c - n_b) / (n_b^2 - o_b n_c). The margin is 180 degrees plus
* the continuous phase of T at its first 0 dB crossing. At tt, Tian's
* injection at the OTA's inverting input of a scratch copy of h0_section
* gave margins 4 to 11 degrees higher and crossovers 7 % to 17 % higher than
* this reading, which therefore errs low.
* A 1 MH inductor from each OTA output to its inverting input is the
* bench-only DC path for the summing nodes, which float in the estimate,
* output and hold phases. Every OTA output must sit inside the 0.4 V to 1.4 V
* window at the operating point.
* Every copy has its own sources, because copies that share a source
* resistance couple at AC.

.include circuits/switch.spice
.include circuits/unitcap.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------ loops under test
* section phase lines in port order: p1a p2a p1b p1be p2b p2be, each with
* its complement
* h1 estimate
xbias_h1_estimateb vdd 0 vcm_src_h1_estimateb vdd vdd vdd vbn_src_h1_estimateb bias
vcm_source_h1_estimateb vcm_supply_h1_estimateb 0 0.9
rcm_h1_estimateb vcm_supply_h1_estimateb vcm_src_h1_estimateb 100
rvcm_h1_estimateb vcm_src_h1_estimateb vcm_h1_estimateb 1
rbn_h1_estimateb vbn_src_h1_estimateb vbn_h1_estimateb 1
vin_source_h1_estimateb vin_supply_h1_estimateb 0 0.9
rvin_h1_estimateb vin_supply_h1_estimateb vin_h1_estimateb 200
vd_source_h1_estimateb vd_supply_h1_estimateb 0 0.9
rvd_h1_estimateb vd_supply_h1_estimateb vd_h1_estimateb 100
iinj_h1_estimateb 0 x_h1_estimateb.amp dc 0 ac 1u
ldc_h1_estimateb x_h1_estimateb.amp x_h1_estimateb.sum 1e6
x_h1_estimateb vin_h1_estimateb vd_h1_estimateb vcm_h1_estimateb out_h1_estimateb
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0
+ vbn_h1_estimateb vdd 0 h1_section
xload_switch_h1_estimateb out_h1_estimateb load_h1_estimateb 0 vdd vdd 0 tg
xload_h1_estimateb load_h1_estimateb vcm_src_h1_estimateb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h1_estimatec vdd 0 vcm_src_h1_estimatec vdd vdd vdd vbn_src_h1_estimatec bias
vcm_source_h1_estimatec vcm_supply_h1_estimatec 0 0.9
rcm_h1_estimatec vcm_supply_h1_estimatec vcm_src_h1_estimatec 100
rvcm_h1_estimatec vcm_src_h1_estimatec vcm_h1_estimatec 1
rbn_h1_estimatec vbn_src_h1_estimatec vbn_h1_estimatec 1
vin_source_h1_estimatec vin_supply_h1_estimatec 0 0.9
rvin_h1_estimatec vin_supply_h1_estimatec vin_h1_estimatec 200
vd_source_h1_estimatec vd_supply_h1_estimatec 0 0.9
rvd_h1_estimatec vd_supply_h1_estimatec vd_h1_estimatec 100
iinj_h1_estimatec 0 x_h1_estimatec.sum dc 0 ac 1u
ldc_h1_estimatec x_h1_estimatec.amp x_h1_estimatec.sum 1e6
x_h1_estimatec vin_h1_estimatec vd_h1_estimatec vcm_h1_estimatec out_h1_estimatec
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0
+ vbn_h1_estimatec vdd 0 h1_section
xload_switch_h1_estimatec out_h1_estimatec load_h1_estimatec 0 vdd vdd 0 tg
xload_h1_estimatec load_h1_estimatec vcm_src_h1_estimatec sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h1 output
xbias_h1_outputb vdd 0 vcm_src_h1_outputb vdd vdd vdd vbn_src_h1_outputb bias
vcm_source_h1_outputb vcm_supply_h1_outputb 0 0.9
rcm_h1_outputb vcm_supply_h1_outputb vcm_src_h1_outputb 100
rvcm_h1_outputb vcm_src_h1_outputb vcm_h1_outputb 1
rbn_h1_outputb vbn_src_h1_outputb vbn_h1_outputb 1
vin_source_h1_outputb vin_supply_h1_outputb 0 0.9
rvin_h1_outputb vin_supply_h1_outputb vin_h1_outputb 200
vd_source_h1_outputb vd_supply_h1_outputb 0 0.9
rvd_h1_outputb vd_supply_h1_outputb vd_h1_outputb 100
iinj_h1_outputb 0 x_h1_outputb.amp dc 0 ac 1u
ldc_h1_outputb x_h1_outputb.amp x_h1_outputb.sum 1e6
x_h1_outputb vin_h1_outputb vd_h1_outputb vcm_h1_outputb out_h1_outputb
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h1_outputb vdd 0 h1_section
xload_switch_h1_outputb out_h1_outputb load_h1_outputb vdd 0 vdd 0 tg
xload_h1_outputb load_h1_outputb vcm_src_h1_outputb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h1_outputc vdd 0 vcm_src_h1_outputc vdd vdd vdd vbn_src_h1_outputc bias
vcm_source_h1_outputc vcm_supply_h1_outputc 0 0.9
rcm_h1_outputc vcm_supply_h1_outputc vcm_src_h1_outputc 100
rvcm_h1_outputc vcm_src_h1_outputc vcm_h1_outputc 1
rbn_h1_outputc vbn_src_h1_outputc vbn_h1_outputc 1
vin_source_h1_outputc vin_supply_h1_outputc 0 0.9
rvin_h1_outputc vin_supply_h1_outputc vin_h1_outputc 200
vd_source_h1_outputc vd_supply_h1_outputc 0 0.9
rvd_h1_outputc vd_supply_h1_outputc vd_h1_outputc 100
iinj_h1_outputc 0 x_h1_outputc.sum dc 0 ac 1u
ldc_h1_outputc x_h1_outputc.amp x_h1_outputc.sum 1e6
x_h1_outputc vin_h1_outputc vd_h1_outputc vcm_h1_outputc out_h1_outputc
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h1_outputc vdd 0 h1_section
xload_switch_h1_outputc out_h1_outputc load_h1_outputc vdd 0 vdd 0 tg
xload_h1_outputc load_h1_outputc vcm_src_h1_outputc sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h1 reset_2a
xbias_h1_reset_2ab vdd 0 vcm_src_h1_reset_2ab vdd vdd vdd vbn_src_h1_reset_2ab bias
vcm_source_h1_reset_2ab vcm_supply_h1_reset_2ab 0 0.9
rcm_h1_reset_2ab vcm_supply_h1_reset_2ab vcm_src_h1_reset_2ab 100
rvcm_h1_reset_2ab vcm_src_h1_reset_2ab vcm_h1_reset_2ab 1
rbn_h1_reset_2ab vbn_src_h1_reset_2ab vbn_h1_reset_2ab 1
vin_source_h1_reset_2ab vin_supply_h1_reset_2ab 0 0.9
rvin_h1_reset_2ab vin_supply_h1_reset_2ab vin_h1_reset_2ab 200
vd_source_h1_reset_2ab vd_supply_h1_reset_2ab 0 0.9
rvd_h1_reset_2ab vd_supply_h1_reset_2ab vd_h1_reset_2ab 100
iinj_h1_reset_2ab 0 x_h1_reset_2ab.amp dc 0 ac 1u
ldc_h1_reset_2ab x_h1_reset_2ab.amp x_h1_reset_2ab.sum 1e6
x_h1_reset_2ab vin_h1_reset_2ab vd_h1_reset_2ab vcm_h1_reset_2ab out_h1_reset_2ab
+ 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h1_reset_2ab vdd 0 h1_section
xload_switch_h1_reset_2ab out_h1_reset_2ab load_h1_reset_2ab 0 vdd vdd 0 tg
xload_h1_reset_2ab load_h1_reset_2ab vcm_src_h1_reset_2ab sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h1_reset_2ac vdd 0 vcm_src_h1_reset_2ac vdd vdd vdd vbn_src_h1_reset_2ac bias
vcm_source_h1_reset_2ac vcm_supply_h1_reset_2ac 0 0.9
rcm_h1_reset_2ac vcm_supply_h1_reset_2ac vcm_src_h1_reset_2ac 100
rvcm_h1_reset_2ac vcm_src_h1_reset_2ac vcm_h1_reset_2ac 1
rbn_h1_reset_2ac vbn_src_h1_reset_2ac vbn_h1_reset_2ac 1
vin_source_h1_reset_2ac vin_supply_h1_reset_2ac 0 0.9
rvin_h1_reset_2ac vin_supply_h1_reset_2ac vin_h1_reset_2ac 200
vd_source_h1_reset_2ac vd_supply_h1_reset_2ac 0 0.9
rvd_h1_reset_2ac vd_supply_h1_reset_2ac vd_h1_reset_2ac 100
iinj_h1_reset_2ac 0 x_h1_reset_2ac.sum dc 0 ac 1u
ldc_h1_reset_2ac x_h1_reset_2ac.amp x_h1_reset_2ac.sum 1e6
x_h1_reset_2ac vin_h1_reset_2ac vd_h1_reset_2ac vcm_h1_reset_2ac out_h1_reset_2ac
+ 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ vbn_h1_reset_2ac vdd 0 h1_section
xload_switch_h1_reset_2ac out_h1_reset_2ac load_h1_reset_2ac 0 vdd vdd 0 tg
xload_h1_reset_2ac load_h1_reset_2ac vcm_src_h1_reset_2ac sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* h1 reset_1b
xbias_h1_reset_1bb vdd 0 vcm_src_h1_reset_1bb vdd vdd vdd vbn_src_h1_reset_1bb bias
vcm_source_h1_reset_1bb vcm_supply_h1_reset_1bb 0 0.9
rcm_h1_reset_1bb vcm_supply_h1_reset_1bb vcm_src_h1_reset_1bb 100
rvcm_h1_reset_1bb vcm_src_h1_reset_1bb vcm_h1_reset_1bb 1
rbn_h1_reset_1bb vbn_src_h1_reset_1bb vbn_h1_reset_1bb 1
vin_source_h1_reset_1bb vin_supply_h1_reset_1bb 0 0.9
rvin_h1_reset_1bb vin_supply_h1_reset_1bb vin_h1_reset_1bb 200
vd_source_h1_reset_1bb vd_supply_h1_reset_1bb 0 0.9
rvd_h1_reset_1bb vd_supply_h1_reset_1bb vd_h1_reset_1bb 100
iinj_h1_reset_1bb 0 x_h1_reset_1bb.amp dc 0 ac 1u
ldc_h1_reset_1bb x_h1_reset_1bb.amp x_h1_reset_1bb.sum 1e6
x_h1_reset_1bb vin_h1_reset_1bb vd_h1_reset_1bb vcm_h1_reset_1bb out_h1_reset_1bb
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ vbn_h1_reset_1bb vdd 0 h1_section
xload_switch_h1_reset_1bb out_h1_reset_1bb load_h1_reset_1bb 0 vdd vdd 0 tg
xload_h1_reset_1bb load_h1_reset_1bb vcm_src_h1_reset_1bb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbias_h1_reset_1bc vdd 0 vcm_src_h1_reset_1bc vdd vdd vdd vbn_src_h1_reset_1bc bias
vcm_source_h1_reset_1bc vcm_supply_h1_reset_1bc 0 0.9
rcm_h1_reset_1bc vcm_supply_h1_reset_1bc vcm_src_h1_reset_1bc 100
rvcm_h1_reset_1bc vcm_src_h1_reset_1bc vcm_h1_reset_1bc 1
rbn_h1_reset_1bc vbn_src_h1_reset_1bc vbn_h1_reset_1bc 1
vin_source_h1_reset_1bc vin_supply_h1_reset_1bc 0 0.9
rvin_h1_reset_1bc vin_supply_h1_reset_1bc vin_h1_reset_1bc 200
vd_source_h1_reset_1bc vd_supply_h1_reset_1bc 0 0.9
rvd_h1_reset_1bc vd_supply_h1_reset_1bc vd_h1_reset_1bc 100
iinj_h1_reset_1bc 0 x_h1_reset_1bc.sum dc 0 ac 1u
ldc_h1_reset_1bc x_h1_reset_1bc.amp x_h1_reset_1bc.sum 1e6
x_h1_reset_1bc vin_h1_reset_1bc vd_h1_reset_1bc vcm_h1_reset_1bc out_h1_reset_1bc
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ vbn_h1_reset_1bc vdd 0 h1_section
xload_switch_h1_reset_1bc out_h1_reset_1bc load_h1_reset_1bc 0 vdd vdd 0 tg
xload_h1_reset_1bc load_h1_reset_1bc vcm_src_h1_reset_1bc sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* delay, branch p in estimate, branch q in hold, test current into p
xbias_delay_estimateb vdd 0 vcm_src_delay_estimateb vdd vdd vdd vbn_src_delay_estimateb bias
vcm_source_delay_estimateb vcm_supply_delay_estimateb 0 0.9
rcm_delay_estimateb vcm_supply_delay_estimateb vcm_src_delay_estimateb 100
rvcm_delay_estimateb vcm_src_delay_estimateb vcm_delay_estimateb 1
rbn_delay_estimateb vbn_src_delay_estimateb vbn_delay_estimateb 1
vin_source_delay_estimateb vin_supply_delay_estimateb 0 0.9
rvin_delay_estimateb vin_supply_delay_estimateb vin_delay_estimateb 200
iinj_xp_delay_estimateb 0 x_delay_estimateb.xp.out dc 0 ac 1u
ldc_p_delay_estimateb x_delay_estimateb.xp.out x_delay_estimateb.xp.n 1e6
ldc_q_delay_estimateb x_delay_estimateb.xq.out x_delay_estimateb.xq.n 1e6
x_delay_estimateb vin_delay_estimateb vcm_delay_estimateb vd_delay_estimateb vdd vdd 0 0 vdd 0 vdd vbn_delay_estimateb vdd 0 delay
xvd_switch1_delay_estimateb vd_delay_estimateb vd_plate1_delay_estimateb vdd 0 vdd 0 tg
xvd_cap1_delay_estimateb vd_top1_delay_estimateb vd_plate1_delay_estimateb unitcap
xvd_top1_delay_estimateb vd_top1_delay_estimateb vcm_src_delay_estimateb vdd 0 vdd 0 tg
xvd_switch2_delay_estimateb vd_delay_estimateb vd_plate2_delay_estimateb vdd 0 vdd 0 tg
xvd_cap2_delay_estimateb vd_top2_delay_estimateb vd_plate2_delay_estimateb unitcap
xvd_top2_delay_estimateb vd_top2_delay_estimateb vcm_src_delay_estimateb vdd 0 vdd 0 tg
xbias_delay_estimatec vdd 0 vcm_src_delay_estimatec vdd vdd vdd vbn_src_delay_estimatec bias
vcm_source_delay_estimatec vcm_supply_delay_estimatec 0 0.9
rcm_delay_estimatec vcm_supply_delay_estimatec vcm_src_delay_estimatec 100
rvcm_delay_estimatec vcm_src_delay_estimatec vcm_delay_estimatec 1
rbn_delay_estimatec vbn_src_delay_estimatec vbn_delay_estimatec 1
vin_source_delay_estimatec vin_supply_delay_estimatec 0 0.9
rvin_delay_estimatec vin_supply_delay_estimatec vin_delay_estimatec 200
iinj_xp_delay_estimatec 0 x_delay_estimatec.xp.n dc 0 ac 1u
ldc_p_delay_estimatec x_delay_estimatec.xp.out x_delay_estimatec.xp.n 1e6
ldc_q_delay_estimatec x_delay_estimatec.xq.out x_delay_estimatec.xq.n 1e6
x_delay_estimatec vin_delay_estimatec vcm_delay_estimatec vd_delay_estimatec vdd vdd 0 0 vdd 0 vdd vbn_delay_estimatec vdd 0 delay
xvd_switch1_delay_estimatec vd_delay_estimatec vd_plate1_delay_estimatec vdd 0 vdd 0 tg
xvd_cap1_delay_estimatec vd_top1_delay_estimatec vd_plate1_delay_estimatec unitcap
xvd_top1_delay_estimatec vd_top1_delay_estimatec vcm_src_delay_estimatec vdd 0 vdd 0 tg
xvd_switch2_delay_estimatec vd_delay_estimatec vd_plate2_delay_estimatec vdd 0 vdd 0 tg
xvd_cap2_delay_estimatec vd_top2_delay_estimatec vd_plate2_delay_estimatec unitcap
xvd_top2_delay_estimatec vd_top2_delay_estimatec vcm_src_delay_estimatec vdd 0 vdd 0 tg

* delay, branch p idle, branch q in hold in 1B, VD on H0's two odd plates
xbias_delay_hold_1bb vdd 0 vcm_src_delay_hold_1bb vdd vdd vdd vbn_src_delay_hold_1bb bias
vcm_source_delay_hold_1bb vcm_supply_delay_hold_1bb 0 0.9
rcm_delay_hold_1bb vcm_supply_delay_hold_1bb vcm_src_delay_hold_1bb 100
rvcm_delay_hold_1bb vcm_src_delay_hold_1bb vcm_delay_hold_1bb 1
rbn_delay_hold_1bb vbn_src_delay_hold_1bb vbn_delay_hold_1bb 1
vin_source_delay_hold_1bb vin_supply_delay_hold_1bb 0 0.9
rvin_delay_hold_1bb vin_supply_delay_hold_1bb vin_delay_hold_1bb 200
iinj_xq_delay_hold_1bb 0 x_delay_hold_1bb.xq.out dc 0 ac 1u
ldc_p_delay_hold_1bb x_delay_hold_1bb.xp.out x_delay_hold_1bb.xp.n 1e6
ldc_q_delay_hold_1bb x_delay_hold_1bb.xq.out x_delay_hold_1bb.xq.n 1e6
x_delay_hold_1bb vin_delay_hold_1bb vcm_delay_hold_1bb vd_delay_hold_1bb vdd vdd vdd vdd vdd 0 vdd vbn_delay_hold_1bb vdd 0 delay
xvd_switch1_delay_hold_1bb vd_delay_hold_1bb vd_plate1_delay_hold_1bb vdd 0 vdd 0 tg
xvd_cap1_delay_hold_1bb vd_top1_delay_hold_1bb vd_plate1_delay_hold_1bb unitcap
xvd_top1_delay_hold_1bb vd_top1_delay_hold_1bb vcm_src_delay_hold_1bb vdd 0 vdd 0 tg
xvd_switch2_delay_hold_1bb vd_delay_hold_1bb vd_plate2_delay_hold_1bb vdd 0 vdd 0 tg
xvd_cap2_delay_hold_1bb vd_top2_delay_hold_1bb vd_plate2_delay_hold_1bb unitcap
xvd_top2_delay_hold_1bb vd_top2_delay_hold_1bb vcm_src_delay_hold_1bb vdd 0 vdd 0 tg
xbias_delay_hold_1bc vdd 0 vcm_src_delay_hold_1bc vdd vdd vdd vbn_src_delay_hold_1bc bias
vcm_source_delay_hold_1bc vcm_supply_delay_hold_1bc 0 0.9
rcm_delay_hold_1bc vcm_supply_delay_hold_1bc vcm_src_delay_hold_1bc 100
rvcm_delay_hold_1bc vcm_src_delay_hold_1bc vcm_delay_hold_1bc 1
rbn_delay_hold_1bc vbn_src_delay_hold_1bc vbn_delay_hold_1bc 1
vin_source_delay_hold_1bc vin_supply_delay_hold_1bc 0 0.9
rvin_delay_hold_1bc vin_supply_delay_hold_1bc vin_delay_hold_1bc 200
iinj_xq_delay_hold_1bc 0 x_delay_hold_1bc.xq.n dc 0 ac 1u
ldc_p_delay_hold_1bc x_delay_hold_1bc.xp.out x_delay_hold_1bc.xp.n 1e6
ldc_q_delay_hold_1bc x_delay_hold_1bc.xq.out x_delay_hold_1bc.xq.n 1e6
x_delay_hold_1bc vin_delay_hold_1bc vcm_delay_hold_1bc vd_delay_hold_1bc vdd vdd vdd vdd vdd 0 vdd vbn_delay_hold_1bc vdd 0 delay
xvd_switch1_delay_hold_1bc vd_delay_hold_1bc vd_plate1_delay_hold_1bc vdd 0 vdd 0 tg
xvd_cap1_delay_hold_1bc vd_top1_delay_hold_1bc vd_plate1_delay_hold_1bc unitcap
xvd_top1_delay_hold_1bc vd_top1_delay_hold_1bc vcm_src_delay_hold_1bc vdd 0 vdd 0 tg
xvd_switch2_delay_hold_1bc vd_delay_hold_1bc vd_plate2_delay_hold_1bc vdd 0 vdd 0 tg
xvd_cap2_delay_hold_1bc vd_top2_delay_hold_1bc vd_plate2_delay_hold_1bc unitcap
xvd_top2_delay_hold_1bc vd_top2_delay_hold_1bc vcm_src_delay_hold_1bc vdd 0 vdd 0 tg

* delay, branch p in reset, branch q in hold in 2B, VD on one H1 odd plate
xbias_delay_hold_2bb vdd 0 vcm_src_delay_hold_2bb vdd vdd vdd vbn_src_delay_hold_2bb bias
vcm_source_delay_hold_2bb vcm_supply_delay_hold_2bb 0 0.9
rcm_delay_hold_2bb vcm_supply_delay_hold_2bb vcm_src_delay_hold_2bb 100
rvcm_delay_hold_2bb vcm_src_delay_hold_2bb vcm_delay_hold_2bb 1
rbn_delay_hold_2bb vbn_src_delay_hold_2bb vbn_delay_hold_2bb 1
vin_source_delay_hold_2bb vin_supply_delay_hold_2bb 0 0.9
rvin_delay_hold_2bb vin_supply_delay_hold_2bb vin_delay_hold_2bb 200
iinj_xq_delay_hold_2bb 0 x_delay_hold_2bb.xq.out dc 0 ac 1u
ldc_p_delay_hold_2bb x_delay_hold_2bb.xp.out x_delay_hold_2bb.xp.n 1e6
ldc_q_delay_hold_2bb x_delay_hold_2bb.xq.out x_delay_hold_2bb.xq.n 1e6
x_delay_hold_2bb vin_delay_hold_2bb vcm_delay_hold_2bb vd_delay_hold_2bb vdd vdd vdd vdd 0 0 vdd vbn_delay_hold_2bb vdd 0 delay
xvd_switch1_delay_hold_2bb vd_delay_hold_2bb vd_plate1_delay_hold_2bb vdd 0 vdd 0 tg
xvd_cap1_delay_hold_2bb vd_top1_delay_hold_2bb vd_plate1_delay_hold_2bb unitcap
xvd_top1_delay_hold_2bb vd_top1_delay_hold_2bb vcm_src_delay_hold_2bb vdd 0 vdd 0 tg
xvd_switch2_delay_hold_2bb vd_delay_hold_2bb vd_plate2_delay_hold_2bb 0 vdd vdd 0 tg
xvd_cap2_delay_hold_2bb vd_top2_delay_hold_2bb vd_plate2_delay_hold_2bb unitcap
xvd_top2_delay_hold_2bb vd_top2_delay_hold_2bb vcm_src_delay_hold_2bb 0 vdd vdd 0 tg
xbias_delay_hold_2bc vdd 0 vcm_src_delay_hold_2bc vdd vdd vdd vbn_src_delay_hold_2bc bias
vcm_source_delay_hold_2bc vcm_supply_delay_hold_2bc 0 0.9
rcm_delay_hold_2bc vcm_supply_delay_hold_2bc vcm_src_delay_hold_2bc 100
rvcm_delay_hold_2bc vcm_src_delay_hold_2bc vcm_delay_hold_2bc 1
rbn_delay_hold_2bc vbn_src_delay_hold_2bc vbn_delay_hold_2bc 1
vin_source_delay_hold_2bc vin_supply_delay_hold_2bc 0 0.9
rvin_delay_hold_2bc vin_supply_delay_hold_2bc vin_delay_hold_2bc 200
iinj_xq_delay_hold_2bc 0 x_delay_hold_2bc.xq.n dc 0 ac 1u
ldc_p_delay_hold_2bc x_delay_hold_2bc.xp.out x_delay_hold_2bc.xp.n 1e6
ldc_q_delay_hold_2bc x_delay_hold_2bc.xq.out x_delay_hold_2bc.xq.n 1e6
x_delay_hold_2bc vin_delay_hold_2bc vcm_delay_hold_2bc vd_delay_hold_2bc vdd vdd vdd vdd 0 0 vdd vbn_delay_hold_2bc vdd 0 delay
xvd_switch1_delay_hold_2bc vd_delay_hold_2bc vd_plate1_delay_hold_2bc vdd 0 vdd 0 tg
xvd_cap1_delay_hold_2bc vd_top1_delay_hold_2bc vd_plate1_delay_hold_2bc unitcap
xvd_top1_delay_hold_2bc vd_top1_delay_hold_2bc vcm_src_delay_hold_2bc vdd 0 vdd 0 tg
xvd_switch2_delay_hold_2bc vd_delay_hold_2bc vd_plate2_delay_hold_2bc 0 vdd vdd 0 tg
xvd_cap2_delay_hold_2bc vd_top2_delay_hold_2bc vd_plate2_delay_hold_2bc unitcap
xvd_top2_delay_hold_2bc vd_top2_delay_hold_2bc vcm_src_delay_hold_2bc 0 vdd vdd 0 tg

* delay, branch p in track, branch q in hold in 1A, VD on one H1 odd plate
xbias_delay_hold_1ab vdd 0 vcm_src_delay_hold_1ab vdd vdd vdd vbn_src_delay_hold_1ab bias
vcm_source_delay_hold_1ab vcm_supply_delay_hold_1ab 0 0.9
rcm_delay_hold_1ab vcm_supply_delay_hold_1ab vcm_src_delay_hold_1ab 100
rvcm_delay_hold_1ab vcm_src_delay_hold_1ab vcm_delay_hold_1ab 1
rbn_delay_hold_1ab vbn_src_delay_hold_1ab vbn_delay_hold_1ab 1
vin_source_delay_hold_1ab vin_supply_delay_hold_1ab 0 0.9
rvin_delay_hold_1ab vin_supply_delay_hold_1ab vin_delay_hold_1ab 200
iinj_xq_delay_hold_1ab 0 x_delay_hold_1ab.xq.out dc 0 ac 1u
ldc_p_delay_hold_1ab x_delay_hold_1ab.xp.out x_delay_hold_1ab.xp.n 1e6
ldc_q_delay_hold_1ab x_delay_hold_1ab.xq.out x_delay_hold_1ab.xq.n 1e6
x_delay_hold_1ab vin_delay_hold_1ab vcm_delay_hold_1ab vd_delay_hold_1ab 0 0 vdd vdd vdd 0 vdd vbn_delay_hold_1ab vdd 0 delay
xvd_switch1_delay_hold_1ab vd_delay_hold_1ab vd_plate1_delay_hold_1ab vdd 0 vdd 0 tg
xvd_cap1_delay_hold_1ab vd_top1_delay_hold_1ab vd_plate1_delay_hold_1ab unitcap
xvd_top1_delay_hold_1ab vd_top1_delay_hold_1ab vcm_src_delay_hold_1ab vdd 0 vdd 0 tg
xvd_switch2_delay_hold_1ab vd_delay_hold_1ab vd_plate2_delay_hold_1ab 0 vdd vdd 0 tg
xvd_cap2_delay_hold_1ab vd_top2_delay_hold_1ab vd_plate2_delay_hold_1ab unitcap
xvd_top2_delay_hold_1ab vd_top2_delay_hold_1ab vcm_src_delay_hold_1ab 0 vdd vdd 0 tg
xbias_delay_hold_1ac vdd 0 vcm_src_delay_hold_1ac vdd vdd vdd vbn_src_delay_hold_1ac bias
vcm_source_delay_hold_1ac vcm_supply_delay_hold_1ac 0 0.9
rcm_delay_hold_1ac vcm_supply_delay_hold_1ac vcm_src_delay_hold_1ac 100
rvcm_delay_hold_1ac vcm_src_delay_hold_1ac vcm_delay_hold_1ac 1
rbn_delay_hold_1ac vbn_src_delay_hold_1ac vbn_delay_hold_1ac 1
vin_source_delay_hold_1ac vin_supply_delay_hold_1ac 0 0.9
rvin_delay_hold_1ac vin_supply_delay_hold_1ac vin_delay_hold_1ac 200
iinj_xq_delay_hold_1ac 0 x_delay_hold_1ac.xq.n dc 0 ac 1u
ldc_p_delay_hold_1ac x_delay_hold_1ac.xp.out x_delay_hold_1ac.xp.n 1e6
ldc_q_delay_hold_1ac x_delay_hold_1ac.xq.out x_delay_hold_1ac.xq.n 1e6
x_delay_hold_1ac vin_delay_hold_1ac vcm_delay_hold_1ac vd_delay_hold_1ac 0 0 vdd vdd vdd 0 vdd vbn_delay_hold_1ac vdd 0 delay
xvd_switch1_delay_hold_1ac vd_delay_hold_1ac vd_plate1_delay_hold_1ac vdd 0 vdd 0 tg
xvd_cap1_delay_hold_1ac vd_top1_delay_hold_1ac vd_plate1_delay_hold_1ac unitcap
xvd_top1_delay_hold_1ac vd_top1_delay_hold_1ac vcm_src_delay_hold_1ac vdd 0 vdd 0 tg
xvd_switch2_delay_hold_1ac vd_delay_hold_1ac vd_plate2_delay_hold_1ac 0 vdd vdd 0 tg
xvd_cap2_delay_hold_1ac vd_top2_delay_hold_1ac vd_plate2_delay_hold_1ac unitcap
xvd_top2_delay_hold_1ac vd_top2_delay_hold_1ac vcm_src_delay_hold_1ac 0 vdd vdd 0 tg

* delay, branch p in estimate, branch q in hold in 2A, VD on its wiring, two open
* plate switches and the 2A load plate
xbias_delay_hold_2ab vdd 0 vcm_src_delay_hold_2ab vdd vdd vdd vbn_src_delay_hold_2ab bias
vcm_source_delay_hold_2ab vcm_supply_delay_hold_2ab 0 0.9
rcm_delay_hold_2ab vcm_supply_delay_hold_2ab vcm_src_delay_hold_2ab 100
rvcm_delay_hold_2ab vcm_src_delay_hold_2ab vcm_delay_hold_2ab 1
rbn_delay_hold_2ab vbn_src_delay_hold_2ab vbn_delay_hold_2ab 1
vin_source_delay_hold_2ab vin_supply_delay_hold_2ab 0 0.9
rvin_delay_hold_2ab vin_supply_delay_hold_2ab vin_delay_hold_2ab 200
iinj_xq_delay_hold_2ab 0 x_delay_hold_2ab.xq.out dc 0 ac 1u
ldc_p_delay_hold_2ab x_delay_hold_2ab.xp.out x_delay_hold_2ab.xp.n 1e6
ldc_q_delay_hold_2ab x_delay_hold_2ab.xq.out x_delay_hold_2ab.xq.n 1e6
x_delay_hold_2ab vin_delay_hold_2ab vcm_delay_hold_2ab vd_delay_hold_2ab vdd vdd 0 0 vdd 0 vdd vbn_delay_hold_2ab vdd 0 delay
xvd_switch1_delay_hold_2ab vd_delay_hold_2ab vd_plate1_delay_hold_2ab 0 vdd vdd 0 tg
xvd_cap1_delay_hold_2ab vd_top1_delay_hold_2ab vd_plate1_delay_hold_2ab unitcap
xvd_top1_delay_hold_2ab vd_top1_delay_hold_2ab vcm_src_delay_hold_2ab 0 vdd vdd 0 tg
xvd_switch2_delay_hold_2ab vd_delay_hold_2ab vd_plate2_delay_hold_2ab 0 vdd vdd 0 tg
xvd_cap2_delay_hold_2ab vd_top2_delay_hold_2ab vd_plate2_delay_hold_2ab unitcap
xvd_top2_delay_hold_2ab vd_top2_delay_hold_2ab vcm_src_delay_hold_2ab 0 vdd vdd 0 tg
xbias_delay_hold_2ac vdd 0 vcm_src_delay_hold_2ac vdd vdd vdd vbn_src_delay_hold_2ac bias
vcm_source_delay_hold_2ac vcm_supply_delay_hold_2ac 0 0.9
rcm_delay_hold_2ac vcm_supply_delay_hold_2ac vcm_src_delay_hold_2ac 100
rvcm_delay_hold_2ac vcm_src_delay_hold_2ac vcm_delay_hold_2ac 1
rbn_delay_hold_2ac vbn_src_delay_hold_2ac vbn_delay_hold_2ac 1
vin_source_delay_hold_2ac vin_supply_delay_hold_2ac 0 0.9
rvin_delay_hold_2ac vin_supply_delay_hold_2ac vin_delay_hold_2ac 200
iinj_xq_delay_hold_2ac 0 x_delay_hold_2ac.xq.n dc 0 ac 1u
ldc_p_delay_hold_2ac x_delay_hold_2ac.xp.out x_delay_hold_2ac.xp.n 1e6
ldc_q_delay_hold_2ac x_delay_hold_2ac.xq.out x_delay_hold_2ac.xq.n 1e6
x_delay_hold_2ac vin_delay_hold_2ac vcm_delay_hold_2ac vd_delay_hold_2ac vdd vdd 0 0 vdd 0 vdd vbn_delay_hold_2ac vdd 0 delay
xvd_switch1_delay_hold_2ac vd_delay_hold_2ac vd_plate1_delay_hold_2ac 0 vdd vdd 0 tg
xvd_cap1_delay_hold_2ac vd_top1_delay_hold_2ac vd_plate1_delay_hold_2ac unitcap
xvd_top1_delay_hold_2ac vd_top1_delay_hold_2ac vcm_src_delay_hold_2ac 0 vdd vdd 0 tg
xvd_switch2_delay_hold_2ac vd_delay_hold_2ac vd_plate2_delay_hold_2ac 0 vdd vdd 0 tg
xvd_cap2_delay_hold_2ac vd_top2_delay_hold_2ac vd_plate2_delay_hold_2ac unitcap
xvd_top2_delay_hold_2ac vd_top2_delay_hold_2ac vcm_src_delay_hold_2ac 0 vdd vdd 0 tg

* delay, branch p in reset, branch q in hold, test current into p
xbias_delay_resetb vdd 0 vcm_src_delay_resetb vdd vdd vdd vbn_src_delay_resetb bias
vcm_source_delay_resetb vcm_supply_delay_resetb 0 0.9
rcm_delay_resetb vcm_supply_delay_resetb vcm_src_delay_resetb 100
rvcm_delay_resetb vcm_src_delay_resetb vcm_delay_resetb 1
rbn_delay_resetb vbn_src_delay_resetb vbn_delay_resetb 1
vin_source_delay_resetb vin_supply_delay_resetb 0 0.9
rvin_delay_resetb vin_supply_delay_resetb vin_delay_resetb 200
iinj_xp_delay_resetb 0 x_delay_resetb.xp.out dc 0 ac 1u
ldc_p_delay_resetb x_delay_resetb.xp.out x_delay_resetb.xp.n 1e6
ldc_q_delay_resetb x_delay_resetb.xq.out x_delay_resetb.xq.n 1e6
x_delay_resetb vin_delay_resetb vcm_delay_resetb vd_delay_resetb vdd vdd vdd vdd 0 0 vdd vbn_delay_resetb vdd 0 delay
xvd_switch1_delay_resetb vd_delay_resetb vd_plate1_delay_resetb vdd 0 vdd 0 tg
xvd_cap1_delay_resetb vd_top1_delay_resetb vd_plate1_delay_resetb unitcap
xvd_top1_delay_resetb vd_top1_delay_resetb vcm_src_delay_resetb vdd 0 vdd 0 tg
xvd_switch2_delay_resetb vd_delay_resetb vd_plate2_delay_resetb vdd 0 vdd 0 tg
xvd_cap2_delay_resetb vd_top2_delay_resetb vd_plate2_delay_resetb unitcap
xvd_top2_delay_resetb vd_top2_delay_resetb vcm_src_delay_resetb vdd 0 vdd 0 tg
xbias_delay_resetc vdd 0 vcm_src_delay_resetc vdd vdd vdd vbn_src_delay_resetc bias
vcm_source_delay_resetc vcm_supply_delay_resetc 0 0.9
rcm_delay_resetc vcm_supply_delay_resetc vcm_src_delay_resetc 100
rvcm_delay_resetc vcm_src_delay_resetc vcm_delay_resetc 1
rbn_delay_resetc vbn_src_delay_resetc vbn_delay_resetc 1
vin_source_delay_resetc vin_supply_delay_resetc 0 0.9
rvin_delay_resetc vin_supply_delay_resetc vin_delay_resetc 200
iinj_xp_delay_resetc 0 x_delay_resetc.xp.n dc 0 ac 1u
ldc_p_delay_resetc x_delay_resetc.xp.out x_delay_resetc.xp.n 1e6
ldc_q_delay_resetc x_delay_resetc.xq.out x_delay_resetc.xq.n 1e6
x_delay_resetc vin_delay_resetc vcm_delay_resetc vd_delay_resetc vdd vdd vdd vdd 0 0 vdd vbn_delay_resetc vdd 0 delay
xvd_switch1_delay_resetc vd_delay_resetc vd_plate1_delay_resetc vdd 0 vdd 0 tg
xvd_cap1_delay_resetc vd_top1_delay_resetc vd_plate1_delay_resetc unitcap
xvd_top1_delay_resetc vd_top1_delay_resetc vcm_src_delay_resetc vdd 0 vdd 0 tg
xvd_switch2_delay_resetc vd_delay_resetc vd_plate2_delay_resetc vdd 0 vdd 0 tg
xvd_cap2_delay_resetc vd_top2_delay_resetc vd_plate2_delay_resetc unitcap
xvd_top2_delay_resetc vd_top2_delay_resetc vcm_src_delay_resetc vdd 0 vdd 0 tg

* ------------------------------------------------------------------ loop gain
.control
set gbw_min = 1e6
op
set opplot = $curplot
ac dec 40 100k 3g
* h1 estimate
let n_b = v(x_h1_estimateb.sum)
let n_c = v(x_h1_estimatec.sum)
let o_b = v(x_h1_estimateb.amp)
let o_c = v(x_h1_estimatec.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h1_estimateb.amp)
if fc < 0
  echo "stability: h1 estimate loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1 estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1 estimate: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* h1 output
let n_b = v(x_h1_outputb.sum)
let n_c = v(x_h1_outputc.sum)
let o_b = v(x_h1_outputb.amp)
let o_c = v(x_h1_outputc.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h1_outputb.amp)
if fc < 0
  echo "stability: h1 output loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1 output output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1 output: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* h1 reset_2a
let n_b = v(x_h1_reset_2ab.sum)
let n_c = v(x_h1_reset_2ac.sum)
let o_b = v(x_h1_reset_2ab.amp)
let o_c = v(x_h1_reset_2ac.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h1_reset_2ab.amp)
if fc < 0
  echo "stability: h1 reset_2a loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1 reset_2a output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1 reset_2a: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
* h1 reset_1b
let n_b = v(x_h1_reset_1bb.sum)
let n_c = v(x_h1_reset_1bc.sum)
let o_b = v(x_h1_reset_1bb.amp)
let o_c = v(x_h1_reset_1bc.amp)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_h1_reset_1bb.amp)
if fc < 0
  echo "stability: h1 reset_1b loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: h1 reset_1b output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "h1 reset_1b: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay estimate
let n_b = v(x_delay_estimateb.xp.n)
let n_c = v(x_delay_estimatec.xp.n)
let o_b = v(x_delay_estimateb.xp.out)
let o_c = v(x_delay_estimatec.xp.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_estimateb.xp.out)
if fc < 0
  echo "stability: delay estimate loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay estimate output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay estimate: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* delay hold 1b
let n_b = v(x_delay_hold_1bb.xq.n)
let n_c = v(x_delay_hold_1bc.xq.n)
let o_b = v(x_delay_hold_1bb.xq.out)
let o_c = v(x_delay_hold_1bc.xq.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_hold_1bb.xq.out)
if fc < 0
  echo "stability: delay hold 1b loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay hold 1b output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay hold 1b: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* delay hold 2b
let n_b = v(x_delay_hold_2bb.xq.n)
let n_c = v(x_delay_hold_2bc.xq.n)
let o_b = v(x_delay_hold_2bb.xq.out)
let o_c = v(x_delay_hold_2bc.xq.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_hold_2bb.xq.out)
if fc < 0
  echo "stability: delay hold 2b loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay hold 2b output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay hold 2b: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* delay hold 1a
let n_b = v(x_delay_hold_1ab.xq.n)
let n_c = v(x_delay_hold_1ac.xq.n)
let o_b = v(x_delay_hold_1ab.xq.out)
let o_c = v(x_delay_hold_1ac.xq.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_hold_1ab.xq.out)
if fc < 0
  echo "stability: delay hold 1a loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay hold 1a output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay hold 1a: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
if fc_mhz < $gbw_min
  set gbw_min = "$&fc_mhz"
end
* delay hold 2a
let n_b = v(x_delay_hold_2ab.xq.n)
let n_c = v(x_delay_hold_2ac.xq.n)
let o_b = v(x_delay_hold_2ab.xq.out)
let o_c = v(x_delay_hold_2ac.xq.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_hold_2ab.xq.out)
if fc < 0
  echo "stability: delay hold 2a loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay hold 2a output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay hold 2a: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
* delay reset
let n_b = v(x_delay_resetb.xp.n)
let n_c = v(x_delay_resetc.xp.n)
let o_b = v(x_delay_resetb.xp.out)
let o_c = v(x_delay_resetc.xp.out)
let t = n_b*(o_c - n_b)/(n_b*n_b - o_b*n_c)
let beta = n_b/o_b
let tdb = db(t)
let phase = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
meas ac phase_fc find phase at=fc
let pm = 180 + phase_fc
let fc_mhz = fc/1e6
let t_low_db = tdb[0]
let beta_low = mag(beta[0])
let out_op_v = {$opplot}.v(x_delay_resetb.xp.out)
if fc < 0
  echo "stability: delay reset loop gain never crosses 0 dB"
  let pm = 0
end
if out_op_v < 0.4 | out_op_v > 1.4
  echo "stability: delay reset output operating point outside 0.4 V to 1.4 V"
  let pm = 0
end
echo "delay reset: crossover $&fc_mhz MHz, loop gain at 100 kHz $&t_low_db dB, beta $&beta_low, output $&out_op_v V"
echo "pm_deg = $&pm"
echo "gbw_beta_mhz = $gbw_min"
.endc
.end
