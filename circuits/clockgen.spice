* ------------------------------------------------------------------------------
* clockgen.spice: non-overlapping four-phase clock generator
* ------------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt clockgen CLK RST_N FRAME P1A P1A_B P1AE P1AE_B P2A P2A_B P2AE P2AE_B
+ P1B P1B_B P1BE P1BE_B P2B P2B_B P2BE P2BE_B PHOLD PHOLD_B VDD VSS

* ------------------------------------------------------------------ reset
* One flop only. SELECT_2B takes RUN in when the next 1A ends, half a period
* later, so that latch is the second synchroniser stage. A second flop does not
* fit in 200 MOSFETs.
xrun           CLK VDD RST_N VSS VSS VDD VDD RUN sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------ phase 1 loop
* A phase starts only when both complements of the other phase are high, so the
* loaded outputs set most of the non-overlap. The early copies take CLK directly
* and fall one delay chain ahead of the main phases.
xclock_b       CLK VSS VSS VDD VDD CLK_B sky130_fd_sc_hd__inv_1
xp1_request    CLK P2A_B P2B_B VSS VSS VDD VDD P1_REQUEST_B sky130_fd_sc_hd__nand3_1
xp1_request_i  P1_REQUEST_B VSS VSS VDD VDD P1_REQUEST sky130_fd_sc_hd__inv_1
xp1_stage_a    P1_REQUEST VSS VSS VDD VDD P1_STAGE_B sky130_fd_sc_hd__inv_1
xp1_stage_b    P1_STAGE_B VSS VSS VDD VDD P1_STAGE sky130_fd_sc_hd__inv_1
xp1_delay_a    P1_STAGE VSS VSS VDD VDD P1_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
xp1_delay_b    P1_DELAYED VSS VSS VDD VDD P1_MAIN sky130_fd_sc_hd__dlygate4sd3_1
xp1_early      CLK P1_MAIN VSS VSS VDD VDD P1_EARLY sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ phase 2 loop
xp2_request    CLK_B P1A_B P1B_B VSS VSS VDD VDD P2_REQUEST_B sky130_fd_sc_hd__nand3_1
xp2_request_i  P2_REQUEST_B VSS VSS VDD VDD P2_REQUEST sky130_fd_sc_hd__inv_1
xp2_stage_a    P2_REQUEST VSS VSS VDD VDD P2_STAGE_B sky130_fd_sc_hd__inv_1
xp2_stage_b    P2_STAGE_B VSS VSS VDD VDD P2_STAGE sky130_fd_sc_hd__inv_1
xp2_delay_a    P2_STAGE VSS VSS VDD VDD P2_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
xp2_delay_b    P2_DELAYED VSS VSS VDD VDD P2_MAIN sky130_fd_sc_hd__dlygate4sd3_1
xp2_early      CLK_B P2_MAIN VSS VSS VDD VDD P2_EARLY sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------ frame state
* Set-reset latches written by the phase outputs. SELECT_2A and SELECT_2B change
* while phase 2 is low, FRAME while phase 1 is low. RUN low holds SELECT_2B
* high, so the reset pattern is 1A, 2B and the first 1A after the release
* starts frame 0.
xselect_2a     P1A_B SELECT_2B VSS VSS VDD VDD SELECT_2A sky130_fd_sc_hd__nand2_1
xselect_2b     P1B_B SELECT_2A RUN VSS VSS VDD VDD SELECT_2B sky130_fd_sc_hd__nand3_1
xframe         P2A_B FRAME_B VSS VSS VDD VDD FRAME sky130_fd_sc_hd__nand2_1
xframe_b       P2B_B FRAME VSS VSS VDD VDD FRAME_B sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------ parity
xparity        P1B PHOLD_B RUN VSS VSS VDD VDD PHOLD sky130_fd_sc_hd__dfrtp_1
xparity_i      PHOLD VSS VSS VDD VDD PHOLD_B sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ phase outputs
xp1a_n         P1_MAIN FRAME_B VSS VSS VDD VDD P1A_B sky130_fd_sc_hd__nand2_1
xp1a_i         P1A_B VSS VSS VDD VDD P1A sky130_fd_sc_hd__inv_1
xp1ae_n        P1_EARLY FRAME_B VSS VSS VDD VDD P1AE_B sky130_fd_sc_hd__nand2_1
xp1ae_i        P1AE_B VSS VSS VDD VDD P1AE sky130_fd_sc_hd__inv_1
xp1b_n         P1_MAIN FRAME VSS VSS VDD VDD P1B_B sky130_fd_sc_hd__nand2_1
xp1b_i         P1B_B VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_1
xp1be_n        P1_EARLY FRAME VSS VSS VDD VDD P1BE_B sky130_fd_sc_hd__nand2_1
xp1be_i        P1BE_B VSS VSS VDD VDD P1BE sky130_fd_sc_hd__inv_1
xp2a_n         P2_MAIN SELECT_2A VSS VSS VDD VDD P2A_B sky130_fd_sc_hd__nand2_1
xp2a_i         P2A_B VSS VSS VDD VDD P2A sky130_fd_sc_hd__inv_1
xp2ae_n        P2_EARLY SELECT_2A VSS VSS VDD VDD P2AE_B sky130_fd_sc_hd__nand2_1
xp2ae_i        P2AE_B VSS VSS VDD VDD P2AE sky130_fd_sc_hd__inv_1
xp2b_n         P2_MAIN SELECT_2B VSS VSS VDD VDD P2B_B sky130_fd_sc_hd__nand2_1
xp2b_i         P2B_B VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_1
xp2be_n        P2_EARLY SELECT_2B VSS VSS VDD VDD P2BE_B sky130_fd_sc_hd__nand2_1
xp2be_i        P2BE_B VSS VSS VDD VDD P2BE sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------ wire loads
cw_clk           CLK           VSS  6f
cw_rst_n         RST_N         VSS  3f
cw_run           RUN           VSS  5f
cw_clk_b         CLK_B         VSS  4f
cw_p1_request_b  P1_REQUEST_B  VSS  2f
cw_p1_request    P1_REQUEST    VSS  2f
cw_p1_stage_b    P1_STAGE_B    VSS  2f
cw_p1_stage      P1_STAGE      VSS  2f
cw_p1_delayed    P1_DELAYED    VSS  2f
cw_p1_main       P1_MAIN       VSS  8f
cw_p1_early      P1_EARLY      VSS  5f
cw_p2_request_b  P2_REQUEST_B  VSS  2f
cw_p2_request    P2_REQUEST    VSS  2f
cw_p2_stage_b    P2_STAGE_B    VSS  2f
cw_p2_stage      P2_STAGE      VSS  2f
cw_p2_delayed    P2_DELAYED    VSS  2f
cw_p2_main       P2_MAIN       VSS  8f
cw_p2_early      P2_EARLY      VSS  5f
cw_select_2a     SELECT_2A     VSS  5f
cw_select_2b     SELECT_2B     VSS  5f
cw_frame         FRAME         VSS  8f
cw_frame_b       FRAME_B       VSS  5f
cw_phold         PHOLD         VSS  5f
cw_phold_b       PHOLD_B       VSS  4f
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

.ends clockgen
