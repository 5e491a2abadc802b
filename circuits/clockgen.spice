* ------------------------------------------------------------------------------
* clockgen.spice: non-overlapping four-phase clock generator
* ------------------------------------------------------------------------------

* simulation view of the kit cells, one instance per group of parallel fingers
.include sc_hd_cells.spice

.subckt clockgen CLK RST_N FRAME P1A P1A_B P1AE P1AE_B P2A P2A_B P2AE P2AE_B
+ P1B P1B_B P1BE P1BE_B P2B P2B_B P2BE P2BE_B PHOLD PHOLD_B VDD VSS

* ------------------------------------------------------------------ reset
* One flop only. SELECT_2B takes RUN in when the next 1A ends, half a period
* later, so that latch is the second synchroniser stage.
xrun           CLK VDD RST_N VSS VSS VDD VDD RUN sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------ phase 1 loop
* A phase starts only when both driven complements of the other phase are
* high, so the switch-gate lines themselves set the non-overlap. The request
* then waits one dlygate4sd3 in the rising direction only, which holds the
* non-overlap over 1.5 ns at ff_hot, and the grant feeds one more straight,
* which sets the early lead. Of the kit's delay cells the dlygate4sd3 moves
* least from ff_hot to ss_cold, so the phases lose least time at ss_cold,
* where the OTAs settle slowest. The early copies take CLK directly and fall
* one delay chain ahead of the main phases.
xclock_b       CLK VSS VSS VDD VDD CLK_B sky130_fd_sc_hd__inv_1
xp1_request    CLK P2A_B P2B_B VSS VSS VDD VDD P1_REQUEST_B sky130_fd_sc_hd__nand3_1
xp1_request_i  P1_REQUEST_B VSS VSS VDD VDD P1_REQUEST sky130_fd_sc_hd__inv_1
xp1_hold       P1_REQUEST VSS VSS VDD VDD P1_REQUEST_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
xp1_grant      P1_REQUEST P1_REQUEST_DELAYED VSS VSS VDD VDD P1_GRANT sky130_fd_sc_hd__and2_1
xp1_delay      P1_GRANT VSS VSS VDD VDD P1_MAIN sky130_fd_sc_hd__dlygate4sd3_1
xp1_early      CLK P1_MAIN VSS VSS VDD VDD P1_EARLY sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ phase 2 loop
xp2_request    CLK_B P1A_B P1B_B VSS VSS VDD VDD P2_REQUEST_B sky130_fd_sc_hd__nand3_1
xp2_request_i  P2_REQUEST_B VSS VSS VDD VDD P2_REQUEST sky130_fd_sc_hd__inv_1
xp2_hold       P2_REQUEST VSS VSS VDD VDD P2_REQUEST_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
xp2_grant      P2_REQUEST P2_REQUEST_DELAYED VSS VSS VDD VDD P2_GRANT sky130_fd_sc_hd__and2_1
xp2_delay      P2_GRANT VSS VSS VDD VDD P2_MAIN sky130_fd_sc_hd__dlygate4sd3_1
xp2_early      CLK_B P2_MAIN VSS VSS VDD VDD P2_EARLY sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ frame state
* Set-reset latches written by the decoded phases ahead of the drivers, whose
* edges are sharp and lightly loaded. SELECT_2A and SELECT_2B change while
* phase 2 is low, FRAME while phase 1 is low. RUN low holds SELECT_2B high,
* so the reset pattern is 1A, 2B and the first 1A after the release starts
* frame 0.
xselect_2a     P1A_DRIVE_B SELECT_2B VSS VSS VDD VDD SELECT_2A sky130_fd_sc_hd__nand2_1
xselect_2b     P1B_DRIVE_B SELECT_2A RUN VSS VSS VDD VDD SELECT_2B sky130_fd_sc_hd__nand3_1
xframe         P2A_DRIVE_B FRAME_B VSS VSS VDD VDD FRAME sky130_fd_sc_hd__nand2_1
xframe_b       P2B_DRIVE_B FRAME VSS VSS VDD VDD FRAME_B sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------ parity
* Clocked by the first stage of the 1B driver, not by the loaded P1B line,
* and fed back from its own inverter, so the flop sees a sharp edge and a
* light D net. That inverter also drives the PHOLD stage (inv_16, fanout 4).
xparity        P1B_TRUE_1 PARITY_B RUN VSS VSS VDD VDD PARITY sky130_fd_sc_hd__dfrtp_1
xparity_i      PARITY VSS VSS VDD VDD PARITY_B sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------ phase decode
xp1a_n         P1_MAIN FRAME_B VSS VSS VDD VDD P1A_DRIVE_B sky130_fd_sc_hd__nand2_1
xp1ae_n        P1_EARLY FRAME_B VSS VSS VDD VDD P1AE_DRIVE_B sky130_fd_sc_hd__nand2_1
xp1b_n         P1_MAIN FRAME VSS VSS VDD VDD P1B_DRIVE_B sky130_fd_sc_hd__nand2_1
xp1be_n        P1_EARLY FRAME VSS VSS VDD VDD P1BE_DRIVE_B sky130_fd_sc_hd__nand2_1
xp2a_n         P2_MAIN SELECT_2A VSS VSS VDD VDD P2A_DRIVE_B sky130_fd_sc_hd__nand2_1
xp2ae_n        P2_EARLY SELECT_2A VSS VSS VDD VDD P2AE_DRIVE_B sky130_fd_sc_hd__nand2_1
xp2b_n         P2_MAIN SELECT_2B VSS VSS VDD VDD P2B_DRIVE_B sky130_fd_sc_hd__nand2_1
xp2be_n        P2_EARLY SELECT_2B VSS VSS VDD VDD P2BE_DRIVE_B sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------ phase drivers
* Gate loads of H0, H1 and the delay as charge over a full swing (tt: tg N
* gate 3.9 fF, P gate 8.3 fF, about three times that in strong inversion;
* tgw three times tg; the tgd dummies 3.2 fF on the true line and 3.0 fF on
* the complement), with the wire estimate of benches/clockgen_loads.sp, and
* the phase-line wiring extracted from the drawn H0 (true and complement).
* The last column gives the driver's MOSFET instances as simulated, with
* the figure before the early and hold drivers were cut to fewer stages:
*   line   true (N gates)         complement (P gates)      H0 wiring   MOSFETs
*   1A     10 tg        105 fF    10 tg, 4 inputs     200 fF  104 / 111 fF  10
*   2A     2 tgw, 2 tg   95 fF    2 tgw, 2 tg, 3 in   177 fF   90 /  93 fF  10
*   1B     2 tgw, 14 tg 145 fF    2 tgw, 14 tg        230 fF  118 / 114 fF  10
*   2B     8 tg, 2 P    115 fF    8 tg, 2 N, 2 inputs 185 fF  100 / 112 fF  10
*   1BE    8 tg, 8 tgd  122 fF    8 tg, 8 tgd         153 fF   70 /  73 fF  10
*   2BE    8 tg, 8 tgd  122 fF    8 tg, 8 tgd         153 fF  120 / 105 fF  10
*   1AE    none           5 fF    2 inputs             45 fF      -         6 (10)
*   2AE    none           5 fF    2 inputs             45 fF      -         6 (10)
*   PHOLD  2 tg and 1 tgw N, 2 tg and 1 tgw P, 5 inputs, each way 115 fF   4 (8)
* About 35 fF of each H0 wiring figure couples a line to its own complement,
* and 33 fF couples 2BE to 2B_B, which falls as 2BE rises.
* The true line takes three inversions from the decode and the complement
* two at a higher stage effort, so both paths carry about the same delay.
* The slow edge is the true rise through the hvt P devices of the last
* stage, so that stage is kept at a fanout of about 12 or less. An inv_8 on
* the 1B or 2BE load (fanout 14 to 15) rises more than 0.2 ns after the
* complement falls at ss_cold.
xp1a_t1        P1A_DRIVE_B VSS VSS VDD VDD P1A_TRUE_1 sky130_fd_sc_hd__inv_1
xp1a_t2        P1A_TRUE_1  VSS VSS VDD VDD P1A_TRUE_2 sky130_fd_sc_hd__inv_2
xp1a_t3        P1A_TRUE_2  VSS VSS VDD VDD P1A        sky130_fd_sc_hd__inv_8
xp1a_c1        P1A_DRIVE_B VSS VSS VDD VDD P1A_INV_1  sky130_fd_sc_hd__inv_2
xp1a_c2        P1A_INV_1   VSS VSS VDD VDD P1A_B      sky130_fd_sc_hd__clkinv_16

xp2a_t1        P2A_DRIVE_B VSS VSS VDD VDD P2A_TRUE_1 sky130_fd_sc_hd__inv_1
xp2a_t2        P2A_TRUE_1  VSS VSS VDD VDD P2A_TRUE_2 sky130_fd_sc_hd__inv_2
xp2a_t3        P2A_TRUE_2  VSS VSS VDD VDD P2A        sky130_fd_sc_hd__inv_8
xp2a_c1        P2A_DRIVE_B VSS VSS VDD VDD P2A_INV_1  sky130_fd_sc_hd__inv_2
xp2a_c2        P2A_INV_1   VSS VSS VDD VDD P2A_B      sky130_fd_sc_hd__clkinv_16

* true stage efforts 3.9, 3.7, 7.9 against 8.5, 9.1 for the complement
xp1b_t1        P1B_DRIVE_B VSS VSS VDD VDD P1B_TRUE_1 sky130_fd_sc_hd__inv_1
xp1b_t2        P1B_TRUE_1  VSS VSS VDD VDD P1B_TRUE_2 sky130_fd_sc_hd__inv_4
xp1b_t3        P1B_TRUE_2  VSS VSS VDD VDD P1B        sky130_fd_sc_hd__inv_16
xp1b_c1        P1B_DRIVE_B VSS VSS VDD VDD P1B_INV_1  sky130_fd_sc_hd__inv_2
xp1b_c2        P1B_INV_1   VSS VSS VDD VDD P1B_B      sky130_fd_sc_hd__clkinv_16

xp2b_t1        P2B_DRIVE_B VSS VSS VDD VDD P2B_TRUE_1 sky130_fd_sc_hd__inv_1
xp2b_t2        P2B_TRUE_1  VSS VSS VDD VDD P2B_TRUE_2 sky130_fd_sc_hd__inv_2
xp2b_t3        P2B_TRUE_2  VSS VSS VDD VDD P2B        sky130_fd_sc_hd__inv_8
xp2b_c1        P2B_DRIVE_B VSS VSS VDD VDD P2B_INV_1  sky130_fd_sc_hd__inv_2
xp2b_c2        P2B_INV_1   VSS VSS VDD VDD P2B_B      sky130_fd_sc_hd__clkinv_16

xp1be_t1       P1BE_DRIVE_B VSS VSS VDD VDD P1BE_TRUE_1 sky130_fd_sc_hd__inv_1
xp1be_t2       P1BE_TRUE_1  VSS VSS VDD VDD P1BE_TRUE_2 sky130_fd_sc_hd__inv_2
xp1be_t3       P1BE_TRUE_2  VSS VSS VDD VDD P1BE        sky130_fd_sc_hd__inv_8
xp1be_c1       P1BE_DRIVE_B VSS VSS VDD VDD P1BE_INV_1  sky130_fd_sc_hd__inv_2
xp1be_c2       P1BE_INV_1   VSS VSS VDD VDD P1BE_B      sky130_fd_sc_hd__clkinv_16

* true stage efforts 3.9, 3.7, 7.5 against 8.5, 6.6 for the complement
xp2be_t1       P2BE_DRIVE_B VSS VSS VDD VDD P2BE_TRUE_1 sky130_fd_sc_hd__inv_1
xp2be_t2       P2BE_TRUE_1  VSS VSS VDD VDD P2BE_TRUE_2 sky130_fd_sc_hd__inv_4
xp2be_t3       P2BE_TRUE_2  VSS VSS VDD VDD P2BE        sky130_fd_sc_hd__inv_16
xp2be_c1       P2BE_DRIVE_B VSS VSS VDD VDD P2BE_INV_1  sky130_fd_sc_hd__inv_2
xp2be_c2       P2BE_INV_1   VSS VSS VDD VDD P2BE_B      sky130_fd_sc_hd__clkinv_16

* 1AE and 2AE reach only the delay's decode inputs, through their
* complements. The true copy is taken from the complement, which keeps it
* three inversions behind the decode for one stage less.
xp1ae_c1       P1AE_DRIVE_B VSS VSS VDD VDD P1AE_INV_1  sky130_fd_sc_hd__inv_1
xp1ae_c2       P1AE_INV_1   VSS VSS VDD VDD P1AE_B      sky130_fd_sc_hd__inv_2
xp1ae_t1       P1AE_B       VSS VSS VDD VDD P1AE        sky130_fd_sc_hd__inv_1

xp2ae_c1       P2AE_DRIVE_B VSS VSS VDD VDD P2AE_INV_1  sky130_fd_sc_hd__inv_1
xp2ae_c2       P2AE_INV_1   VSS VSS VDD VDD P2AE_B      sky130_fd_sc_hd__inv_2
xp2ae_t1       P2AE_B       VSS VSS VDD VDD P2AE        sky130_fd_sc_hd__inv_1

* PHOLD_B is one stage from PARITY and PHOLD two, through the parity
* inverter. The inv_16 (fanout 3) makes up for that inverter, and the inv_4
* (fanout 11) slows the complement's hvt rise by as much, which splits the
* skew between the two edges of the pair.
xphold_b       PARITY      VSS VSS VDD VDD PHOLD_B      sky130_fd_sc_hd__inv_4
xphold         PARITY_B    VSS VSS VDD VDD PHOLD        sky130_fd_sc_hd__inv_16

* ------------------------------------------------------------------ wire loads
cw_clk           CLK           VSS  6f
cw_rst_n         RST_N         VSS  3f
cw_run           RUN           VSS  5f
cw_clk_b         CLK_B         VSS  4f
cw_p1_request_b  P1_REQUEST_B  VSS  2f
cw_p1_request    P1_REQUEST    VSS  2f
cw_p1_request_d  P1_REQUEST_DELAYED   VSS 2f
cw_p1_grant      P1_GRANT      VSS  2f
cw_p1_main       P1_MAIN       VSS  8f
cw_p1_early      P1_EARLY      VSS  5f
cw_p2_request_b  P2_REQUEST_B  VSS  2f
cw_p2_request    P2_REQUEST    VSS  2f
cw_p2_request_d  P2_REQUEST_DELAYED   VSS 2f
cw_p2_grant      P2_GRANT      VSS  2f
cw_p2_main       P2_MAIN       VSS  8f
cw_p2_early      P2_EARLY      VSS  5f
cw_select_2a     SELECT_2A     VSS  5f
cw_select_2b     SELECT_2B     VSS  5f
cw_frame         FRAME         VSS  8f
cw_frame_b       FRAME_B       VSS  5f
cw_parity        PARITY        VSS  3f
cw_parity_b      PARITY_B      VSS  3f
cw_p1a_drive_b   P1A_DRIVE_B   VSS  4f
cw_p1ae_drive_b  P1AE_DRIVE_B  VSS  2f
cw_p1b_drive_b   P1B_DRIVE_B   VSS  4f
cw_p1be_drive_b  P1BE_DRIVE_B  VSS  2f
cw_p2a_drive_b   P2A_DRIVE_B   VSS  4f
cw_p2ae_drive_b  P2AE_DRIVE_B  VSS  2f
cw_p2b_drive_b   P2B_DRIVE_B   VSS  4f
cw_p2be_drive_b  P2BE_DRIVE_B  VSS  2f
cw_p1b_true_1    P1B_TRUE_1    VSS  3f
cw_p1a           P1A           VSS  4f
cw_p1a_b         P1A_B         VSS  6f
cw_p1ae          P1AE          VSS  4f
cw_p1ae_b        P1AE_B        VSS  4f
cw_p1b           P1B           VSS  5f
cw_p1b_b         P1B_B         VSS  6f
cw_p1be          P1BE          VSS  4f
cw_p1be_b        P1BE_B        VSS  4f
cw_p2a           P2A           VSS  4f
cw_p2a_b         P2A_B         VSS  6f
cw_p2ae          P2AE          VSS  4f
cw_p2ae_b        P2AE_B        VSS  4f
cw_p2b           P2B           VSS  4f
cw_p2b_b         P2B_B         VSS  6f
cw_p2be          P2BE          VSS  4f
cw_p2be_b        P2BE_B        VSS  4f
cw_phold         PHOLD         VSS  5f
cw_phold_b       PHOLD_B       VSS  4f

.ends clockgen
