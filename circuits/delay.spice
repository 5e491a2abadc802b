* ------------------------------------------------------------------------------
* delay.spice: compensated ping-pong one-sample delay
* ------------------------------------------------------------------------------

.include ota.spice
.include switch.spice
.include unitcap.spice
.include sc_hd_cells.spice

* ------------------------------------------------------------------------------
* One sample-and-hold branch
* ------------------------------------------------------------------------------
* Each phase is gated with the branch's own hold level. That level changes just
* after 1B rises, while 1A, 2A, 2B and their early copies are low, so no decoded
* phase can glitch. Reset leaves 1B out, because a product with 1B would pulse
* before the hold level rises and short n to out while Ca still holds the
* estimate.

.subckt delay_branch vin vcm vd p1a_b p1ae_b p2a_b p2ae_b p2b_b hold hold_b
+ vbn vdd vss

* switch decode
* The decoded level reaches its true line through two inverters and its
* complement through one inv_2, so the two cross within 0.12 ns at the switch
* gates and the complement rises within 0.05 ns of the true line's fall. Loads
* as charge over a full swing (tt: tg N gate 3.9 fF, P gate 8.3 fF) with wire:
*   track            2 tg, tgs                    12 fF    complement   21 fF
*   track_early      2 tg, 2 tgd_delay, tgs       22 fF    complement   27 fF
*   estimate         1 tg, tgs                     7 fF    complement   12 fF
*   estimate_early   2 tg, tgd, tgd_delay, tgs    20 fF    complement   27 fF
*   reset            2 tg, 1 tgd_delay            15 fF    complement   22 fF
xtrack          p1a_b  hold vss vss vdd vdd track_level          sky130_fd_sc_hd__nor2_1
xtrack_early    p1ae_b hold vss vss vdd vdd track_early_level    sky130_fd_sc_hd__nor2_1
xestimate       p2a_b  hold vss vss vdd vdd estimate_level       sky130_fd_sc_hd__nor2_1
xestimate_early p2ae_b hold vss vss vdd vdd estimate_early_level sky130_fd_sc_hd__nor2_1
xreset          p2b_b p1a_b hold vss vss vdd vdd reset_level     sky130_fd_sc_hd__a21oi_1

xtrack_t1          track_level          vss vss vdd vdd track_inv          sky130_fd_sc_hd__inv_1
xtrack_t2          track_inv            vss vss vdd vdd track              sky130_fd_sc_hd__inv_2
xtrack_c1          track_level          vss vss vdd vdd track_b            sky130_fd_sc_hd__inv_2
xtrack_early_t1    track_early_level    vss vss vdd vdd track_early_inv    sky130_fd_sc_hd__inv_1
xtrack_early_t2    track_early_inv      vss vss vdd vdd track_early        sky130_fd_sc_hd__inv_4
xtrack_early_c1    track_early_level    vss vss vdd vdd track_early_b      sky130_fd_sc_hd__inv_2
xestimate_t1       estimate_level       vss vss vdd vdd estimate_inv       sky130_fd_sc_hd__inv_1
xestimate_t2       estimate_inv         vss vss vdd vdd estimate           sky130_fd_sc_hd__inv_2
xestimate_c1       estimate_level       vss vss vdd vdd estimate_b         sky130_fd_sc_hd__inv_2
xestimate_early_t1 estimate_early_level vss vss vdd vdd estimate_early_inv sky130_fd_sc_hd__inv_1
xestimate_early_t2 estimate_early_inv   vss vss vdd vdd estimate_early     sky130_fd_sc_hd__inv_4
xestimate_early_c1 estimate_early_level vss vss vdd vdd estimate_early_b   sky130_fd_sc_hd__inv_2
xreset_t1          reset_level          vss vss vdd vdd reset_inv          sky130_fd_sc_hd__inv_1
xreset_t2          reset_inv            vss vss vdd vdd reset              sky130_fd_sc_hd__inv_4
xreset_c1          reset_level          vss vss vdd vdd reset_b            sky130_fd_sc_hd__inv_2

* capacitors
* Cs_e is the estimate copy and Cs_o the output copy of the same sample. Ca
* stores the OTA input error in the estimate phase and sits in series with
* Cs_o during hold, so the summing node x stays at VCM.
xcs_e right_e left_e unitcap
xcs_o right_o left_o unitcap
xca   n       x unitcap

* track
* The right plates follow the early copy and open first (bottom-plate sampling).
xtrack_left_e   left_e  vin track       track_b       vdd vss tg
xtrack_left_o   left_o  vin track       track_b       vdd vss tg
xtrack_right_e  right_e vcm  track_early track_early_b vdd vss tg
xtrack_right_o  right_o vcm  track_early track_early_b vdd vss tg
xdummy_right_e  right_e     track_early track_early_b vdd vss tgd_delay
xdummy_right_o  right_o     track_early track_early_b vdd vss tgd_delay

* estimate
* n and x are switched by the early copy, so they are frozen before left_e
* leaves the output.
xestimate_right  right_e n   estimate_early estimate_early_b vdd vss tg
xestimate_x      x       vcm  estimate_early estimate_early_b vdd vss tg
xestimate_left   left_e  out estimate       estimate_b       vdd vss tg
xdummy_n         n           estimate_early estimate_early_b vdd vss tgd
xdummy_x_est     x           estimate_early estimate_early_b vdd vss tgd_delay

* hold
* In the idle 1B that follows a hold the OTA runs open loop and its output
* rails. At ff_hot the off output switch then leaks into VD, which the other
* branch holds high until 1B ends.
* The output switch is outside the loop, in series with H0's odd input
* switches, and VD must settle onto H0's two odd plates within 1B. No dummy
* is placed on it, because it opens at the start of 1B as the other branch
* takes VD over, and its kick settles long before H0's odd plates open.
xhold_right  right_o x   hold hold_b vdd vss tg
xhold_left   left_o  out hold hold_b vdd vss tg
* 0.74k x 2.5 pF (VD, H0's odd plates) = 1.9 ns at ss_cold against 5.6 ns
* for a tg, ahead of each plate's own 2 x 2.3k x 1.2 pF = 5.3 ns
xhold_output out     vd  hold hold_b vdd vss tgw

* reset
* Ca stays on n as the load in unity gain, because a bare follower has too
* little phase margin.
xreset_n       out n   reset reset_b vdd vss tg
xreset_x       x   vcm  reset reset_b vdd vss tg
xdummy_x_reset x       reset reset_b vdd vss tgd_delay

* estimate pre-scale
* A 52 fF copy of the sample adds 5 % of its charge in the estimate only, so
* the estimate lands near the held value at the OTA's typical gain and the
* residue left after Ca falls. Its ratio never reaches the held value.
xcs_p right_p left_p sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xtrack_left_p     left_p  vin track          track_b          vdd vss tgs
xtrack_right_p    right_p vcm  track_early    track_early_b    vdd vss tgs
xestimate_left_p  left_p  vcm estimate       estimate_b       vdd vss tgs
xestimate_right_p right_p n   estimate_early estimate_early_b vdd vss tgs
cw_left_p         left_p  vss 2f
cw_right_p        right_p vss 2f

* amplifier
* the sections' OTA and tail current (15 I_T), so VD slews onto h0's 2 pF in 1B
xamp vcm n out amp_mirror amp_tail vbn vdd vss ota

* wire load estimates
* metal3 bottom plates about 8 fF each, 2 fF a switch terminal
cw_n                n                vss 14f
cw_x                x                vss 20f
cw_out              out              vss 18f
cw_amp_mirror       amp_mirror       vss 8f
cw_amp_tail         amp_tail         vss 6f
cw_left_e           left_e           vss 14f
cw_left_o           left_o           vss 14f
cw_right_e          right_e          vss 14f
cw_right_o          right_o          vss 14f
cw_track_level          track_level          vss 2f
cw_track_inv            track_inv            vss 1f
cw_track                track                vss 4f
cw_track_b              track_b              vss 4f
cw_track_early_level    track_early_level    vss 2f
cw_track_early_inv      track_early_inv      vss 1f
cw_track_early          track_early          vss 4f
cw_track_early_b        track_early_b        vss 4f
cw_estimate_level       estimate_level       vss 2f
cw_estimate_inv         estimate_inv         vss 1f
cw_estimate             estimate             vss 3f
cw_estimate_b           estimate_b           vss 3f
cw_estimate_early_level estimate_early_level vss 2f
cw_estimate_early_inv   estimate_early_inv   vss 1f
cw_estimate_early       estimate_early       vss 4f
cw_estimate_early_b     estimate_early_b     vss 4f
cw_reset_level          reset_level          vss 2f
cw_reset_inv            reset_inv            vss 1f
cw_reset                reset                vss 3f
cw_reset_b              reset_b              vss 3f

.ends delay_branch

* ------------------------------------------------------------------------------
* Delay
* ------------------------------------------------------------------------------
* Branch p serves even frames and drives VD while PHOLD is high, branch q
* serves odd frames and drives VD while PHOLD is low.

.subckt delay VIN VCM VD P1A_B P1AE_B P2A_B P2AE_B P2B_B PHOLD PHOLD_B VBN VDD VSS

xp VIN VCM VD P1A_B P1AE_B P2A_B P2AE_B P2B_B PHOLD   PHOLD_B VBN VDD VSS delay_branch
xq VIN VCM VD P1A_B P1AE_B P2A_B P2AE_B P2B_B PHOLD_B PHOLD   VBN VDD VSS delay_branch

* 2A load
* In 2A, the last part of a branch's hold, nothing samples VD, and the
* unloaded hold loop would cross far above the OTA's mirror pole. A unit
* plate is switched onto VD for 2A in place of the sampling plates of 1B, 2B
* and 1A. Its kick lands on a level that no section reads any more.
xload_on     P2A_B   VSS VSS VDD VDD load_on  sky130_fd_sc_hd__inv_1
xload_off    load_on VSS VSS VDD VDD load_off sky130_fd_sc_hd__inv_1
xload_switch VD      load load_on load_off VDD VSS tg
xc_load      load    VSS unitcap

* wire load estimates
cw_vin      VIN      VSS 10f
cw_vcm      VCM      VSS 10f
cw_vd       VD       VSS 20f
cw_vbn      VBN      VSS 5f
cw_p1a_b    P1A_B    VSS 6f
cw_p1ae_b   P1AE_B   VSS 6f
cw_p2a_b    P2A_B    VSS 6f
cw_p2ae_b   P2AE_B   VSS 6f
cw_p2b_b    P2B_B    VSS 6f
cw_phold    PHOLD    VSS 10f
cw_phold_b  PHOLD_B  VSS 10f
cw_load_on  load_on  VSS 4f
cw_load_off load_off VSS 4f
cw_load     load     VSS 8f

.ends delay
