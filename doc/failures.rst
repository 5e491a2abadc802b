Design failures
===============

Each entry gives the symptom, the cause and the fix. Figures are from the
runs named in each entry, at tt unless stated.

OTA gain at the window edges
----------------------------

Symptom
   A DC sweep of the five-transistor OTA (ota.spice sizes, tail 140 uA) gave
   a gain of 84 V/V at a 0.9 V output but 33 V/V at 0.4 V and 55 V/V at
   1.4 V. At ss, 1.62 V, -20 C the 1.4 V figure fell to 15 V/V, and at ff,
   1.98 V, 85 C the 0.4 V figure to 19 V/V.

Cause
   With VCM at the gate the pair source sits near 0.12 V, so at a 0.4 V output
   the pair has under 0.3 V of drain-source voltage. At the top the lvt
   mirror has 0.22 V of headroom at 1.62 V. Longer pair channels break the
   rule that one pair device's Cgg stays under Cu/10, and a mirror of
   120/3 lowered the mirror pole enough to ring in the output phase.

Fix
   Not fixed. The residue is cut at the capacitor level instead (next two
   entries), and the pair was later changed to 22/0.7 for speed (see the
   settling entry), which also raised the gain to 41, 102 and 67 V/V at
   0.4 V, 0.9 V and 1.4 V. The headroom deck still gives 15.7 V/V at 1.4 V
   at ss_cold, so the gain row of the design review stays open.

Second-order residue of the sections
------------------------------------

Symptom
   The section deck with bench-made phases and an ideal VD gave taps of
   0.4982 to 0.4988 (-0.24 % to -0.36 %).

Cause
   The estimate settles with a feedback factor near 0.39, so its output is
   short by about 2.6/A. What reaches the output is that shortfall divided by
   the gain again, about 5.9/A^2, which is 0.15 % to 0.5 % for A between 35
   and 60.

Fix
   Cf_e was made 1.91 pF instead of 2 Cu, so the estimate lands near the final
   value at the typical gain. Its ratio does not reach the taps. The same deck
   then gave 0.4996 to 0.4998.

Delay residue
-------------

Symptom
   The delay deck gave a held-value gain error of -0.18 % at tt, and VD was
   up to 1.2 mV short at the end of 1B at the top of the range.

Cause
   The same second-order residue (about 2.6/A^2 for the flip-around branch)
   and slewing of the 70 uA tail onto h0's two 1 pF odd-sample copies.

Fix
   A 40 fF pre-scale copy adds its charge in the estimate only, and the delay
   OTAs got ten tail fingers like the sections. The gain error became
   -0.008 %, with the offset moving from -3.1 mV to -3.9 mV.

Reset of the sections
---------------------

Symptom
   The first section kept its output-phase loop (Cf_o and Ca) through 2A and
   1B. That loop has a feedback factor near 0.86 and only the wiring as load,
   so its crossover would sit far above the mirror pole.

Cause
   A capacitive hold loop with no load is a unity-gain follower in effect.

Fix
   The OTA is reset in 2A and 1B through a triple-width switch from output to
   input, with Cf_o from the output to VCM as its load. The stability bench
   gives 103 degrees for this loop at tt.

Next-stage kick at the end of 2B
--------------------------------

Symptom
   The whole macro at tt gave taps of 0.60 to 0.69 and output offsets of
   21 mV to 34 mV, with errors that depended on the previous output.

Cause
   The next stage closes its switch on the CLK rising edge, derived from CLK
   and FRAME, about 2 ns before the sections freeze their estimate on the
   early 2B edge. The 0.5 pF load, still holding the previous output, kicked
   the estimate loop at the instant Ca sampled the OTA input.

Fix
   The section output pin is driven through a switch closed in 1A only, so the
   next stage sees the output from the start of 1A and never during the
   estimate. The taps deck at tt then gave a worst tap error of 0.40 %.

Settling at the default code
----------------------------

Symptom
   With the output isolated the worst tap at tt was 0.40 % at code 7,
   0.64 % at code 5 and 31 % at code 3.

Cause
   The sections' loops cross over near 30 MHz with a 16/1 pair, so the
   output phase does not settle to 0.05 % in 44 ns after the next stage's
   kick, and at low codes it slews for most of the phase.

Fix
   The pair became 22/0.7, the same gate area with a lower overdrive. The
   crossover rose to 38 MHz to 40 MHz and the taps deck at tt gave 0.18 % at
   code 7. Settling still sets the taps, as the trim search relies on.

Stability bench coupling
------------------------

Symptom
   The first stability deck gave loop gains with a positive sign and
   crossovers above 150 MHz.

Cause
   All 24 loop copies shared one bias block, and the injections reached every
   tail through VBN.

Fix
   Each loop copy has its own bias block.

Clock generator non-overlap
---------------------------

Symptom
   The first clock generator, with its loops fed back from the delayed
   phases, gave 0.6 ns to 0.8 ns of non-overlap (worked out from the measured
   cell delays) against 1.5 ns, and its early lead equalled the non-overlap
   plus one inverter, so both ranges could not be met. A trial copy built
   that way ran the whole macro with almost no non-overlap and taps 25 % off.

Cause
   The nand and inverter pair into 100 fF takes 1.2 ns to 2.9 ns, longer
   than the delay cells, so the loaded outputs and not the delay cells set
   the timing.

Fix
   Each phase loop starts only when both complement outputs of the other
   phase are high, and the early copies are gated by CLK directly. The
   reset-sweep deck gives 1.75 ns to 3.42 ns of non-overlap and 0.71 ns to
   1.03 ns of early lead over the three corners.

Frame flop timing
-----------------

Symptom
   A frame flop clocked from the end of phase 1 toggled while the phase-1
   outputs were still falling and cut the phase-1 early lead by 0.2 ns to
   0.5 ns. Clocked later, FRAME moved within 0.15 ns of the phase-1 edge at
   ff_hot.

Cause
   A flop output racing the phase edges that it gates.

Fix
   The frame state is two set-reset latches written by the phase outputs,
   each changing only while the phases that it gates are low.

Reset synchroniser size
-----------------------

Symptom
   Two flops on CLK falling, as first planned, bring clockgen to 222
   MOSFETs against 200.

Cause
   Each dfrtp_1 is 28 MOSFETs.

Fix
   One flop on CLK rising drives RUN, and the frame latch takes RUN in half a
   period later, so it acts as the second stage. The reset sweep shows no
   order error for any release across the CLK period.
   The 200-MOSFET budget was dropped later for the tapered phase drivers
   (design review R17), and the single flop was kept.

Trim not monotonic at ff_hot
----------------------------

Symptom
   The trim bench at ff_hot gave 0.84 % at code 3, 2.99 % at code 5 and
   0.32 % at code 6, so the bisection picked code 6 on a curve that is not
   monotonic. At ss_cold no code met 0.5 % (1.84 % at code 7).

Cause
   Not found yet. The taps at ff_hot are not limited by slewing alone at
   the middle codes, so the lowest passing code does not follow the current.

Fix
   The trim bench no longer bisects: it scans the codes up from 0, so a
   curve that is not monotonic still gives the lowest passing code. The
   cause was not looked into further. The trim goals were met later
   (Trimmed supply spread over the corners).

OTA input common mode from a replica
------------------------------------

Symptom
   With every summing-side plate precharged to VCMI, an input common mode
   made by a replica in the bias block, the taps run at tt gave a worst tap
   error of 113 %, and VCMI swung from 0.58 V to 1.19 V within each frame
   (taps deck at tt, 0.5 ns step, deck not kept). With only the OTA's
   non-inverting input and Cf_e's top plate on VCMI, and the sampling plates
   and x on VCM, the same bench at a 0.1 ns step gave 4.94 %, an 8.1 mV H0
   offset and an 18 mV fit residual.

Cause
   A plate that precharges to a reference while its other plate samples the
   input carries the signal charge Cu (VIN - VCM) through that reference, up
   to 3 pC per phase for the six sampling copies, not only the OTA's error
   charge. The replica's output impedance is near 20 kohm, so VCMI could not
   settle within a phase. Moving the sampling plates back to VCM leaves the
   estimate offset by VCMI - VCM (about -0.2 V at ff_hot); Ca then stores an
   error that differs from the output phase's by that offset over the gain,
   which is signal dependent through the gain's variation over the window.

Fix
   Reverted: every plate and the OTA inputs use VCM, as in the first cut, and
   the 0.4 V floor is left to the OTA's sizing. A working VCMI needs a
   reference that settles to 0.1 mV within a phase after a 3 pC kick, or a
   charge scheme in which no sampling current returns through VCMI.

Parity flop at a 0.5 ns step
----------------------------

Symptom
   After the stimulus was lengthened to eight settled frames a parity, the
   taps measurement stopped on "PHOLD did not alternate at measured frame 9"
   at tt with the 0.5 ns maximum step (deck not kept).

Cause
   The integration step was too coarse for the parity flop, clocked by a
   heavily loaded phase line with slow edges, as the design review found.

Fix
   The taps decks integrate at 0.2 ns (a convergence run against 0.1 ns
   sets it), and the frame logic is clocked from lightly loaded internal
   signals. The taps measurement now fails any run whose FRAME or PHOLD does
   not alternate.

Tap error at ss_cold
--------------------

Symptom
   The worst tap at ss_cold missed 0.5 % while tt and ff_hot met it. Every
   tap at ss_cold read low.

Cause
   Low OTA gain at the top of the window and incomplete settling in 1A at
   ss_cold (the last 5 ns of 1A still move 2.6 mV), with the estimate
   pre-scales sized for a gain near 57 V/V.

Fix
   Three attempts, each a whole-macro ``taps`` run on the schematic:

   1. First cut (pair 22/0.7, mirror 80/2, Cf_e 4.5 % under 2 Cu, 40 fF delay
      pre-scale): 1.84 % at ss_cold, 0.5 ns step (the first sign-off run).
   2. OTA resized (pair 36/0.5, mirror 160/1.5): 0.58 % at ss_cold, 0.10 %
      at tt and 0.25 % at ff_hot at a 0.2 ns step.
   3. Pre-scales sized for the low-end gain: with Cf_e's second plate at
      20.5 um and a 5.6 um delay pre-scale, 0.20 % at ss_cold but 0.36 % at
      tt, over the typical limit; with 20.9 um and 5.1 um,
      0.41 % at ss_cold, 0.13 % at tt and 0.12 % at ff_hot, which is
      the revision kept. The row is met on the schematic but not yet with the
      extracted H0 (see the H0 section layout entry).

H0 section layout settling
--------------------------

Symptom
   The drawn H0 section alone (``h0_block``, 0.1 ns step) gave a worst tap of
   0.34 % at tt, 1.24 % at ss_cold and 0.52 % at ff_hot on its extraction,
   against 0.30 % at ss_cold on its schematic. Every tap read low.

Cause
   The extraction adds 60 fF to 180 fF of wiring to every inner net, against
   the 6 fF to 30 fF of the schematic's estimates. Scratch copies of the
   ss_cold extraction with groups of parasitics removed (decks not kept)
   gave 1.40 % without any capacitance on the phase lines, 1.35 % without
   the x node's, 1.01 % without the summing node's and 0.56 % without any
   wiring at all, so no single net sets the error. At ss_cold the output
   still moved 5 mV over the last 5 ns of 1A at full scale (settling time
   constant about 9 ns), and at ff_hot the low OTA gain leaves a residue that
   the pre-scale sized on the schematic no longer cancels. The earlier
   reading, a late 1A edge behind the phase-line load, was wrong.

Fix
   Three attempts, the last kept:

   1. A wider phase-track pitch cut the p1a load from 104 fF to 81 fF and
      gave 0.66 % at tt and 1.55 % at ss_cold (deck not kept), so it was
      reverted.
   2. The whole OTA scaled by 1.5 at constant current density (pair 54/0.5,
      mirror 240/1.5, tail 120/0.5), drawn and extracted: 0.54 % at tt,
      0.83 % at ss_cold and 0.78 % at ff_hot (``h0_block``). Settling at
      ss_cold improved, but every tap still read low.
   3. As 2, with Cf_e's second plate sized on the extraction at 19.9 um:
      0.27 % at tt, 0.24 % at ss_cold and 0.09 % at ff_hot (``h0_block``).
      H1, which is not drawn, keeps its own second plate at 20.5 um, and its
      wire loads were raised to the H0 extraction's per-net totals. The
      whole macro with the extracted H0 gave 0.22 % at tt, 0.34 % at ss_cold
      and 0.20 % at ff_hot (``taps``).

Phase skew at ss_cold
---------------------

Symptom
   The first whole sign-off run with the extracted H0 failed the phase_skew
   row at ss_cold: 1B and 2BE lagged their complements by 0.23 ns and
   0.28 ns, with 0.92 ns and 0.95 ns edges (``clockgen_loads``).

Cause
   The true chains of 1B and 2BE ended in an inv_8 at a fanout of 14 to 15
   once the extracted wiring (about 110 fF a line) was added to the gates.

Fix
   Their true chains are inv_1, inv_4 and inv_16 (stage efforts 3.9, 3.7 and
   7.9 for 1B). ``clockgen_loads`` then gave a worst skew of 0.11 ns and a
   worst edge of 0.80 ns at ss_cold, both on lines that were not changed.

Systematic offset from switch charge
------------------------------------

Symptom
   With both samples at VCM the outputs sat 9.6 mV (H0) and 3.6 mV (H1)
   high at tt and 21 mV and 7.6 mV high at ff_hot (``taps``, schematic).

Cause
   Switch channel charge. The sections alone with VD held read 5.8 mV and
   5.6 mV at tt, and the delay alone held 7.2 mV (``sections_vd``,
   ``delay_hold``); with charge-free switches both fell to about 0.2 mV
   (scratch decks, not kept). The lvt gates hold about 1.1 fC in the N
   channel and 10 fC in the P at 0.9 V. Balancing the gate itself needs a
   43 um N, and a P narrowed to 7.4 um already reaches 2.8 kohm at ss_cold.

Fix
   The gates were kept and the dummies sized to the charge that they leave:

   1. tgd at N 1.6/0.15 with P 2.4/0.35, and a separate tgd_delay (N 3/0.15,
      P 2.4/0.35) on the delay's x and right plates, which open from VCM:
      1.55 mV and 1.63 mV at tt, 1.05 mV and -0.89 mV at ff_hot, but the tap
      error at tt rose by 0.06 points, because the dummy's channel area was
      about half of what tracks the summing-node level. Rejected.
   2. tgd at N 1.3/0.5 with P 3.5/0.35 (channel area 1.88 um2 against half
      of the tg's 3.83 um2), tgd_delay as in 1: -0.07 mV and 1.73 mV at tt,
      -1.05 mV and -1.21 mV at ff_hot, -0.61 mV and 2.57 mV at ss_cold
      (``taps`` on the schematic, with the scaled OTA). Kept.

Output offsets with the drawn H0
--------------------------------

Symptom
   With the extracted H0 in the sign-off run, the H0 output sat -7.6 mV off
   at tt and -6.3 mV at ff_hot (taps), against -0.07 mV and -1.05 mV with the
   schematic H0. Over 40 mismatch samples at ss_cold, H0 spanned -6.8 mV to
   -4.1 mV and H1 1.6 mV to 4.3 mV at 3 sigma, against the limit of 4 mV.

Cause
   Phase-line coupling in the drawn section, read from its extraction:

   - each switch's gate lane rose to the channel 1.2 um from the next
     device's lanes, so the top plates coupled 2.3 fF to 1BE and 4.9 fF to
     its complement;
   - the out track ran the length of the row beside 2BE's complement, where
     the shorter vin and vd tracks had ended: 12 fF. Its kick on the pin,
     which floats before each 1A, was not settled out at the 1A read;
   - the three 2BE transfer gates' P gates couple about twice what their N
     gates do to the summing node (3.3 fF to 2BE, 4.0 fF to its complement
     with the dummies).

   Scratch copies of the tt extraction with the coupling of each group set
   to the mean of true and complement (decks not kept) moved H0 by +2.6 mV
   for the summing node's 2BE pair, +2.5 mV for out, -0.45 mV for the top
   plates and -0.7 mV for x; the 2A and 1B reset gates on the summing node
   moved it by less than 0.3 mV, as their charge is taken up by the next
   reset.

   H1 is not drawn and carries none of this; its own switch charge leaves it
   2.8 mV high at ss_cold, where the mismatch limit is judged.

Fix
   Three attempts, each with the extracted H0 (``taps``, one run a corner,
   tt, ss_cold and ff_hot):

   1. A vss shield lane beside every gate lane, 0.7 um from it, rising past
      the last phase track: top plates 1.8 fF to 1BE and to its complement.
      H0 -3.9 mV, -1.9 mV and -2.2 mV; H1 1.3 mV, 2.9 mV and 2.2 mV. The
      drawn block alone (``h0_block``) moved from -4.1 mV to -1.5 mV at tt.
   2. As 1, with the out track moved between the vdd and vss tracks: H0
      -2.2 mV, -1.7 mV and -1.2 mV; H1 1.5 mV, 2.8 mV and 2.6 mV. The worst
      tap fell from 0.38 % to 0.13 % at ss_cold, as the kick had also left
      a slow tail in 1A; the even tap then read 0.3 % high at tt.
   3. As 2, with the P of the delay's dummy widened, which raises the held
      VD and so moves H0 up and H1 down by half of it, Cf_e's second plate
      at 20 um and H1's wire loads taken again from the new extraction. The
      P was tried at 1.8 um (``delay_hold`` at ss_cold: held offset -2.4 mV
      against -2.0 mV, the wrong way), 3.4 um (schematic H0: H1 2.26 mV at
      ss_cold), 4.0 um and 5.5 um (with the extraction of attempt 1: H1
      2.42 mV and 2.07 mV at ss_cold, H0 0.23 mV and 1.96 mV at ff_hot). At
      5 um: H0 -0.26 mV, -1.00 mV and 2.37 mV, H1 -0.56 mV, 2.23 mV and
      -1.01 mV; worst tap 0.23 %, 0.19 % and 0.33 %. Kept.

   Over the 40 mismatch samples at ss_cold in the CI sign-off run of this
   revision, H0 spans -2.5 mV to 0.4 mV and H1 1.0 mV to 3.7 mV at 3 sigma
   (means -1.04 mV and 2.31 mV), within 4 mV. The summing node's 2BE pair is
   not mended in the layout: its imbalance is in the gates themselves, and
   the sections' offsets are centred by the delay instead.

Model against the transistors
-----------------------------

Symptom
   The first charge model (``model`` bench, extracted H0) put H0's newer tap
   above the taps deck at every corner, by 0.291 points at tt, 0.502 at
   ss_cold and 0.356 at ff_hot, against 0.1. These were the worst tap gaps
   at each corner.

Cause
   Two effects were missing. The extraction couples the bottom plates of
   H0's even copies to VIN by 6.8 fF each, and VIN moves to the next sample in
   the middle of each phase 2, while those plates float. The model held VIN
   at one level over the whole CLK period. At ss_cold the outputs are also
   still moving at the read edge. A copy of the taps deck that saved the
   section nodes (deck not kept) showed OUT1 at ss_cold 3.6 mV short of its
   read value 10 ns before the edge and 1.2 mV short 5 ns before it, a tail
   of about 6 ns, against the model's 4.3 ns loop pole. In the frames
   compared (H0 at tt over one frame, H1 at ss_cold over seven), the summing nodes
   stayed within 0.3 mV of the model at every phase end, while floating
   plates (the estimate copies in 1A, the output copies in 2B) were up to
   40 mV away from it, from the charge of the bottom-plate switches, which
   the taps do not see because the top plate's charge is conserved.

Fix
   Three attempts at tt, ss_cold and ff_hot. The first and third are runs of
   the ``model`` bench. The second was computed by the model on the
   parameters and taps deck results of the first runs (script not kept).

   1. The first model: 0.291, 0.502 and 0.356 points.
   2. VIN moved to the next sample in each phase 2, as the taps stimulus
      does: 0.034, 0.397 and 0.066 points. H0's newer tap now agrees within
      0.03 points at tt.
   3. A second settling pole, the RC of a unit plate through its two
      switches, with the tg on-resistance read at each corner (496 ohm at
      tt, 2256 ohm at ss_cold, 277 ohm at ff_hot): 0.034, 0.356 and
      0.066 points.

   tt and ff_hot meet the limit. At ss_cold the model still reads every tap
   high: H0's older tap, through the delay, by 0.356 points, H0's newer tap
   by 0.174 and both H1 taps by 0.118. The transistor tail at ss_cold is slower than both poles together, so a
   third pole (the OTA mirror, or the next stage's switch and load) is
   likely. The delay's hold onto h0's odd copies in 1B has only the same two
   poles, which fits H0's older tap having the largest gap. The row stays
   pending with its best figure.

Operating point with the drawn H0
---------------------------------

Symptom
   The ``stability_h0`` deck's operating point failed gmin and source
   stepping and came from ngspice's transient ramp. Its OTA outputs then sat
   at 1.00 V and 1.17 V in the estimate and output loops at tt, where the
   1 MH inductor should hold them at the OTA's own unity-gain level.

Cause
   The extraction leaves the plates of the dummy MIM capacitors on nets of
   their own, with no DC path. The noise decks had met the same nets.

Fix
   A 1 Tohm shunt on every node (``.option rshunt=1e12``) in the deck. At tt
   every loop then sits at 0.904 V and the margins are unchanged to 0.2
   degrees (80.5 to 96.2 degrees, ``stability_h0``).

Hold driver skew after the stage cut
------------------------------------

Symptom
   With PHOLD_B taken from PARITY through an inv_6 and PHOLD from PARITY_B
   through an inv_12, the parity inverter being an inv_2, PHOLD rose
   0.226 ns after its complement fell at ss_cold (``clockgen_loads``),
   against the 0.2 ns skew limit. The deck was not kept.

Cause
   The inv_2 parity inverter drove the inv_12 at a fanout near 6, and on the
   rising edge its delay added to the hvt P rise of the PHOLD stage.

Fix
   An inv_4 parity inverter, an inv_16 on PHOLD and an inv_4 on PHOLD_B,
   which split the skew between the two edges: -0.091 ns and +0.108 ns at
   ss_cold (``clockgen_loads``). With the 1AE and 2AE true copies taken
   from their complements, clockgen is 298 MOSFET instances as simulated
   (``python3 -m krihad.cells --count clockgen``), from 310.

Sampling of VD onto H0's odd plates
-----------------------------------

Symptom
   At ss_cold H0's tap 1 read 0.49828 against 0.50000 for tap 0 on the
   block alone (``signoff sim signoff/h0_section.toml h0_block``, VD driven
   through 2 kohm), a gap of 0.34 points against the 0.05 points aimed at.

Cause
   Partly the delay's output switch, a plain tg of 2.3 kohm at ss_cold in
   series with H0's odd input switches outside the delay's loop. Three
   attempts at ss_cold, the gap being 100 |tap1 - tap0| / 0.5:

   1. The output switch widened to tgw (744 ohm at VCM, 780 ohm in the
      block deck): tap 0 0.50004, tap 1 0.49926, 0.16 points.
   2. A gate of six times tg, as 390 ohm in the block deck: 0.50005 and
      0.49933, 0.14 points (deck not kept).
   3. An ideal VD (1 ohm): 0.50004 and 0.49931, 0.15 points (deck not
      kept).

   With an ideal VD the gap stays, so the rest lies inside the drawn H0's
   odd path (its input and top-plate switches and extracted wiring).

Fix
   The output switch is a tgw, 1.9 ns onto VD and H0's odd plates at
   ss_cold against 5.6 ns for a tg. The gap inside the H0 odd path is not
   fixed and stands in the pending list.

Output tail at ss_cold
----------------------

Symptom
   The macro's outputs still move 1.65 mV over the last 5 ns of 1A at
   ss_cold (``taps`` settle_tail_mv, model bench taps run), against 0.5 mV,
   and did not change when VD's path was made three times faster.

Cause
   The tail grows with the output level (1.65 mV at 0.5 V from VCM, under
   0.1 mV at VCM) and decays with about 7.5 ns in 1A. It is the sections'
   own output settling through the OTA, the output pin and the next
   stage's switch and plate, not VD.

Fix
   Not fixed. The model now carries the output-pin pole in 1A, so it
   predicts the effect on the taps (model_agreement 0.056 points at
   ss_cold). The row stands in the pending list.

Model against the transistors at ss_cold
----------------------------------------

Symptom
   model_agreement read 0.356 points at ss_cold (previous entry's third
   attempt), and 0.186 points with the delay's tgw alone.

Cause
   The model sampled VD at once in 1B, took the phases as starting 2.5 ns
   after the CLK edge, and left out the RC from each section's output
   through the pin onto the next stage's plate.

Fix
   Three poles in cascade where the path has them: the 1B sampling RC of VD
   onto H0's odd plates (0.90 ns, 4.53 ns and 0.45 ns at tt, ss_cold and
   ff_hot), the 1A output-pin RC (0.58 ns, 2.91 ns and 0.29 ns for H0), and
   the phase start read from ``benches/model/phases.sp`` (4.04 ns, 4.99 ns
   and 3.05 ns after CLK). ``model``: 0.041, 0.056 and 0.0999 points at
   tt, ss_cold and ff_hot. Without the measured phase start ss_cold read
   0.122 points, and without the pin pole 0.187. Counting each plate's
   top-plate switch in the sampling RC as well read H0 tap 1 0.16 to 0.4
   points low, so it is left out.

Taps against a second stimulus seed
-----------------------------------

Symptom
   The taps deck on its stimulus seed 7 and on seed 11 of the same
   sign-balanced four-level grid (18 frames a branch) differs by
   0.076 points at tt and 0.167 points at ss_cold (``make seeds``), both
   on H0's tap 1, against 0.03.

Cause
   The grid's order changes with the seed, and H0's tap 1 carries history
   that the three-term fit of each branch does not hold: the previous
   output's weight is about 0.001 (memory_term), and at ss_cold the
   outputs are still settling at the read edge.

Fix
   Not fixed. A refit of the same two runs with the previous output as a
   fourth term (script not kept) cut the gap to 0.036 points at tt and
   0.044 at ss_cold. Twice the frames a branch would double every taps run.
   The row stands in the pending list.

Transient setting
-----------------

Symptom
   ``make convergence`` at tt: the taps at 0.2 ns and 0.1 ns agree within
   0.017 points, but the H0 offset reads -0.34 mV at 0.2 ns and +0.38 mV at
   0.1 ns, a gap of 0.72 mV against 0.1 mV. At ff_hot the gap is 0.007
   points and 0.67 mV (H0, 3.07 mV against 2.40 mV). At ss_cold the setting
   holds (0.008 points, 0.05 mV).

Cause
   Most likely ngspice's truncation error control on charge, whose floor
   (chgtol, 10 fC) lies far above the femtocoulombs that the switch charge
   leaves on a 1 pF plate, so that the maximum step sets the step at a
   switch edge.

Fix
   Not fixed. The taps deck with a floor of 0.1 fC (``.options
   chgtol=1e-16``, scratch copy, deck not kept) at 0.2 ns took 1.7 times
   the timepoints and about 2.4 times the CPU time, and read the H0 offset
   at +0.60 mV; its run at 0.1 ns was stopped for time. A 1 ns maximum step
   with trtol=1 took longer than 0.2 ns (591 CPU seconds against 492) and
   moved the tt offsets by 0.6 mV. The 0.2 ns step is kept and the row
   stands in the pending list.

CPU time of the sign-off
------------------------

Symptom
   One whole CI run took 567 CPU minutes and 82 to 100 minutes on 8 cores,
   against 200 CPU minutes for the whole of ``make test``.

Cause
   About 57 whole-macro taps runs (three corners, 40 mismatch samples, the
   trim scan, three model runs, three 20 MS/s runs), each 7.86 us of
   simulated time at a 0.2 ns step, with device evaluation taking two
   thirds of each run (design review, R29).

Fix
   Three attempts, each measured on one taps run at tt:

   1. The kit cells simulated with their parallel fingers merged (clockgen
      712 to 310 instances, the whole deck 1,220 to 766) and the trim scan
      stopped at the first passing code (24 runs to 8): 64 CPU seconds a
      simulated microsecond against 127.
   2. The transient setting: 1 ns with trtol=1 took 591 CPU seconds
      against 492, and a charge floor of 0.1 fC about 2.4 times the CPU
      time (previous entry). Neither was kept.
   3. Clockgen cut to 298 instances: 452 CPU seconds against 501 (runs
      under different machine load, not a controlled comparison).

   The budget was still missed: 584 CPU minutes in the CI run of commit
   0a6acd4, whose taps deck is twice as long as before (18 frames a branch).
   Later attempts are in the entry "Sign-off over CI's 120 minutes".

Delay hold loop with VD unloaded
--------------------------------

Symptom
   The branch that holds VD keeps its loop closed from 1B to the next 2A,
   and in 2A nothing samples VD. With the two VD plate switches of the
   stability deck's hold copies opened, the hold loop read 42.3 degrees at
   ss_cold (crossover 175 MHz), 63.2 degrees at tt and 69.3 degrees at
   ff_hot, against 55. The deck had measured the hold loop only with H0's
   two odd plates on VD, the load of 1B, and read 73.4 degrees.

Cause
   With only its wiring on VD the hold loop, whose feedback factor is
   0.73, crosses far above the OTA's mirror pole, which takes most of the
   margin at ss_cold.

Fix
   ``benches/stability.sp`` measures the hold loop in 1B, 2B, 1A and 2A
   with the load that VD carries in each. A unit plate is switched onto VD
   for 2A alone (``delay.spice``, 2A load), so VD carries only the open
   switch more in 1B, 2B and 1A. Fixed plates on VD were tried first in a
   scratch copy of the deck (not kept): 0.25 pF, 0.5 pF and 1 pF gave
   48.6, 55.8 and 67.5 degrees in 2A at ss_cold, but every plate also
   slows the 1B sampling of VD onto H0's odd plates (crossover 138 MHz to
   87 MHz with 1 pF). The 2A plate through a tg gives 73.6 degrees in 2A
   at ss_cold, 77.0 at tt and 73.2 at ff_hot. The worst hold phase is now
   2B and 1A with one H1 plate, 60.8 degrees at ss_cold (``stability``,
   CI run of commit b474508).

Model against the transistors at ff_hot
---------------------------------------

Symptom
   model_agreement read 0.0999 points at ff_hot before the delay's 2A load
   plate and 0.109 points with it (``model``, 0.2 ns step), both on H0's
   older tap: the model gives 0.49915, the transistors 0.49865 and 0.49860.

Cause
   The transistors' figure moves by up to 0.03 points with the time steps
   alone. A pulse source tied to nothing else, added to a scratch copy of
   the taps deck, read H0's older tap at 0.49850 at ff_hot. At half the step
   (0.1 ns, scratch copies, decks not kept) the revision before the plate
   read 0.49862, a gap of 0.105 points, and the revision with it 0.49861,
   so the plate moves the tap by about 0.002 points and the row had been
   met by the step's own error. Scratch block decks (not kept) place about
   0.07 points of the gap inside the drawn H0 when it runs on the taps
   stimulus with VD from a source, and about 0.04 points in the whole
   macro only. The settling of H0's odd plates in 1B, VD's level from 1BE
   to the next 1A, VD's source impedance (200 ohm against 780 ohm) and the
   OTA's gain at the window ends (the gap stays at half swing) were each
   ruled out in the same runs.

Fix
   Not fixed. The row stands in the pending list. Two leads are untested:
   the charge of H0's odd input and top-plate switches measured in place,
   and the 0.73 ns between the 1BE and 1B edges in the macro against
   1.17 ns in the block deck at ff_hot.

Sign-off over CI's 120 minutes
------------------------------

Symptom
   The CI run of the revision with the delay's 2A load plate did not end
   within CI's 120 minutes. In a clean-clone run of the same commit here,
   eight taps runs side by side took 24 to 29 minutes each, and the trim
   bench had not started after 30 minutes.

Cause
   This machine ran the same decks about twice as slowly as the runs of the
   design review's profile (R29): a taps run at ss_cold took 16.5 CPU
   minutes alone, and 15.9 on the revision before the plate, against 8.1.
   The plate itself costs little. The sign-off queues its runs in the order
   of the specification's rows, so the 43 taps runs came first and the trim
   bench's scan, five whole-macro runs one after another at ss_cold, came
   last.

Fix
   Four changes; the first two measured with ``signoff sim`` on one bench
   at one corner (runs not kept), the last two only by the CI runs:

   1. KLU, ngspice's sparse direct solver, for every simulation: the taps
      run at tt reads the same taps and offsets as Sparse 1.3 to six digits,
      and the ss_cold run moves the worst tap by 0.00006 points, in about a
      quarter less CPU time (a 1.5 us cut of the ss_cold deck: 141 against
      192 CPU seconds, side by side). KLU has no noise analysis: the first
      CI run with it (commit 2dc13a9) stopped the model bench at its first
      ``.noise`` deck, so model_agreement and the SNR estimate went
      unmeasured, and the noise decks now set Sparse 1.3.
   2. The 40 mismatch samples run a stimulus of their own, six frames a
      branch over 3.06 us against 18 over 7.86 us, chosen in the deck by the
      kit's mismatch switch. Samples 1 and 2 at ss_cold read each offset
      within 0.17 mV of the long deck's (the CI run before these changes),
      and their worst tap 0.11 and 0.13 points higher (0.288 % and 0.256 %
      against 0.176 % and 0.125 %), well inside the 1 % that the yield row
      reads. The corner, trim and model runs keep the long deck for the tap
      rows.
   3. The trim scan runs three codes at once, in code order, and still
      stops at the lowest passing code; the codes above it that had started
      are run out and listed.
   4. ``make test`` runs the two configurations side by side.

   The CI run of commit b474508 took 82 minutes on 8 cores and 588 CPU
   minutes. The CPU budget of 200 minutes is still missed, and on 2 cores
   the run would not fit in 120 minutes; the README gives the CI run's
   table and the row stands in the pending list.


Unit capacitor against the OTA input gate capacitance
-----------------------------------------------------

Symptom
   The unit capacitor (0.88 pF with capacitors low to 1.12 pF with them
   high) was only 5.4 to 7.3 times the whole gate capacitance of the OTA's
   inverting-input device, 150 fF to 164 fF at its operating point, against
   the specification's ten times (``headroom``, the replica added for the
   ratio, at the three corners; 6.2 at tt).

Cause
   The OTA was scaled by 1.5 at constant current density for the drawn H0
   section's settling (H0 section layout settling), which took the pair from
   36/0.5 to 54/0.5 while the unit capacitor stayed at 1 pF. No row held the
   ratio, and the comments beside the unit capacitor and the section still
   quoted the earlier pair's 85 fF. BSIM4's cgg operating-point value leaves
   out the gate overlap, about 27 fF of the 155 fF at tt.

Fix
   Three attempts, each with ``headroom`` at the three corners and the ratio
   held by the new row unit_cap_ratio (runs not kept unless named):

   1. The pair alone narrowed to 30, 27 and 24 um at L 0.5: the ratio is
      9.5, 10.4 and 11.7 at ff_hot, but the tail margin at ss_cold falls to
      49.5 mV, 43.2 mV and 35.9 mV against 50 mV, because the pair's
      gate-source voltage rises with its current density. A larger unit
      capacitor does not help alone: the pair would have to follow it to
      keep settling, and the ratio with it.
   2. Pair 27/0.5 in six 4.5 um fingers, with the tail doubled to thirty
      8/0.5 fingers at the same current (the bias block's reference is two
      fingers): ratio 10.4 at ff_hot and 10.2 at ff, 1.98 V, -20 C with
      capacitors low, tail margin 57.3 mV at ss_cold. The whole macro
      (``taps``) then read H0's systematic offset at 5.05 mV at ff_hot,
      against 4 mV. The same runs with the old pair and the wide tail read
      2.89 mV, so the pair's smaller gate capacitance moves the charge that
      the switches leave on the summing node: each section's own offset
      rose by about 1.5 mV at ff_hot, and the delay's held VD by 1.4 mV
      (``delay_hold``).
   3. As 2, with the N channel of every dummy at 1.3/0.53 in place of
      1.3/0.5. At 1.3/0.65 the systematic offsets fell by 2.0 mV to 2.5 mV
      at ss_cold, 4.7 mV to 5.8 mV at tt and 8.3 mV to 9.9 mV at ff_hot, so
      10 nm of L moves them by 0.2 mV to 0.7 mV. With 1.3/0.53 the
      whole macro (``taps``, CI run of commit 17c3563) reads the worst tap
      at 0.25 %, 0.37 % and 0.34 %, H0's systematic offset at 0.50 mV,
      -1.07 mV and 3.24 mV and H1's at -1.82 mV, 2.01 mV and -2.20 mV at
      tt, ss_cold and ff_hot; kept. The trim in the same run needs code 6
      at ss_cold (code 5 reads 0.53 %) and code 2 at tt (code 1 reads
      0.302 % against 0.3 %). The pair's gm at the same current is about a
      fifth lower, so the worst tap at ss_cold rises from 0.15 % to
      0.37 %, the 1A output tail there from 1.65 mV to 2.80 mV and the
      worst tap at 20 MS/s (stretch) at tt from 0.75 % to 2.41 %.

   The model bench stopped at ff_hot on this revision: its solver returned
   "not making good progress" for a phase whose residual was already
   1e-28, and the model took any such status as a failure. It now judges a
   phase by its residual alone (at most 1e-9).

   The start-up deck's replica of the tail was one 8/0.5 finger with the
   gate load of 39 more; it now copies the bias block's two-finger reference
   and carries the 118 other fingers of the four tails as gate load.

Even tap at the typical corner on a second stimulus
---------------------------------------------------

Symptom
   H0's even tap (tap 0) read 0.254 % high at tt on the taps stimulus (CI
   run of commit 17c3563) and 0.273 % on the second seed of the same kind
   with 36 frames a branch (``taps_seed11``, CI run of commit daa10a6),
   0.03 points under the 0.3 % typical limit.

Cause
   Cf_e's second plate, 20 um, was sized on the extraction with the even
   tap near its typical limit, and the fitted tap moves with the stimulus
   (0.02 points from seed 7 to seed 11), because the transfer keeps about
   0.001 of the previous output. The plate moves both H0 taps alike, while
   the even tap sits 0.22 to 0.45 points above the odd one at every corner
   (``taps``, the three corners and the four crossings of ``make
   taps-crossings``), so the plate can only share the even tap's high error
   at tt against the odd tap's low error at ss_cold and ff_hot.

Fix
   Not fixed. Three plate sizes, each run in a copy of the project with its
   layout redrawn (runs not kept; decks ``taps``, ``taps_seed11``,
   ``trim`` and ``review/taps_crossings.toml``):

   1. 20.3 um: tt reads 0.18 % on both stimuli, but both H0 taps fall by
      0.15 to 0.17 points, and ss_cold reads 0.52 % against 0.5 % (ff_hot
      0.49 %). Left out.
   2. 20.1 um: tt reads 0.20 % and 0.23 % on the two stimuli, ss_cold
      0.42 %, ff_hot 0.39 %, and the worst of the four crossings 0.42 % (ff,
      1.62 V, 85 C). The trim at tt then picks code 0 (0.254 %, 0.493 mA),
      and the trimmed supply goals read 0.597 mA / 0.493 mA = 1.21 at
      ff_hot (code 0) and 0.698 mA / 0.493 mA = 1.41 at ss_cold (code 6,
      supplies from the CI run of commit 17c3563), against 1.2. Left out.
   3. 20.05 um: tt reads 0.25 % on the second stimulus, and the trim
      at tt again picks code 0 (0.279 %), with the same two goals missed.
      Left out.

   At tt the worst tap changes by only 0.05 points from code 0 to code 7
   (0.304 % to 0.254 %), because its error is static rather than settling.
   Any plate that leaves more than 0.03 points of margin on the second
   stimulus lets code 0 pass at tt, where ff_hot draws 1.21 times tt's
   supply at equal code and ss_cold needs code 6. The trimmed supply goals
   were met only because the even tap held tt at code 2; with the kit's
   cells extracted, tt passes at code 0 with the plate unchanged
   (Standard-cell junctions at ss_cold). The plate stays at 20 um, the row
   tap_error_second_stimulus holds the second stimulus at tt, and the
   margin stands in the pending list.

Standard-cell junctions at ss_cold
----------------------------------

Symptom
   The kit's standard-cell netlists carry no junction areas, so clockgen,
   the delay's decode and its 2A load switch were simulated without them.
   With every cell simulated from a Magic extraction of the kit's layout
   (``python3 -m krihad.cells``) and clockgen unchanged, the trim at
   ss_cold (``signoff sim`` of ``trim`` on a copy of commit cc0bd71 with
   the extracted cells, run not kept) needed code 7, the default, which
   read 0.492 % at 0.748 mA, 0.008 points inside the main tap limit, with
   code 6 at 0.579 %; the CI run of commit 8fa9b0b, on the kit's netlists,
   had needed code 6 (0.44 %).

Cause
   The junctions and the wiring inside the cells slow clockgen by about
   half. ``clockgen_loads`` read the shortest non-overlap at 3.18 ns,
   3.84 ns and 2.35 ns at tt, ss_cold and ff_hot, against 2.31 ns, 2.81 ns
   and 1.73 ns on the kit's netlists (commit cc0bd71), and the early lead
   at 1.60 ns to 1.66 ns at tt and 1.71 ns to 1.77 ns at ss_cold, over the
   plan's 1.5 ns. Phase 1A starts only after 2B's fall and 1A's rise have
   each run the request, hold, delay and driver chain, so the phases at
   ss_cold lost that time to settling. A deck of single cells on one
   inverter's load (not kept) gave the dlygate4sd3 0.46 ns, 0.66 ns and
   0.65 ns at ff_hot, tt and ss_cold, and the dlygate4sd1 0.19 ns,
   0.28 ns and 0.50 ns: the long-channel cell moves least over the corners.

Fix
   Three attempts on clockgen's delay chains, each with ``clockgen_loads``
   at the three corners (``signoff sim`` in copies, runs not kept):

   1. The hold chain's dlygate4sd3 and the main chain's second one swapped
      for dlygate4sd1: non-overlap 2.39 ns, 3.56 ns and 1.81 ns, early lead
      1.57 ns to 1.62 ns at ss_cold, still over 1.5 ns, because the
      dlygate4sd1 is slowest just where the time is needed. Left out.
   2. One dlygate4sd3 in each chain: non-overlap 2.33 ns, 2.93 ns and
      1.74 ns, early lead 0.99 ns to 1.04 ns, 1.13 ns to 1.19 ns and
      0.72 ns to 0.79 ns.
   3. As 2, with the grant feeding the delay cell straight, without the
      two inverters between them: non-overlap 2.23 ns, 2.74 ns and
      1.66 ns, early lead 0.86 ns to 0.92 ns, 0.94 ns to 1.00 ns and
      0.63 ns to 0.69 ns (``clockgen_reset``: shortest non-overlap
      1.57 ns and early lead 0.52 ns at ff_hot). Kept.

   The taps runs of attempts 2 and 3 in the copies (0.459 % and 0.435 % at
   ss_cold and code 6) ran every inv_1 and nor2_1 of the macro from the
   kit's netlists. The taps fixture instantiated those two cells for the
   next stage's switch at its top level, so sign-off listed the kit's
   netlists of them ahead of the blocks, and ngspice keeps a subcircuit's
   first definition; the trim and model commands, which take the blocks
   alone, ran the extracted view. The fixture now holds those gates in a
   subcircuit of its own, so the blocks come first, and the taps deck at
   tt reads 0.22346 % against 0.22345 % in the model bench's own taps run.

   With attempt 3 the CI run of commit 0d20c83 reads the worst tap at
   0.223 %, 0.344 % and 0.337 % at tt, ss_cold and ff_hot, and its trim
   picks code 5 at ss_cold (0.497 %, 0.653 mA), with code 6 at 0.411 %.
   The trim at tt, however, now passes at code 0 (0.271 %, 0.496 mA): its
   worst tap is H0's even tap, a static error that moves little with the
   code (Even tap at the typical corner on a second stimulus), so tt's pick
   is the bottom of the trim range. The trimmed supply goals then read 1.32
   at ss_cold and 1.21 at ff_hot, with ff_hot and tt both at code 0,
   against 1.2. Not fixed: ss_cold would have to meet 0.5 % at 0.595 mA, where
   code 4 (0.606 mA) reads 0.611 %, and ff_hot needs a bias whose current
   spreads less over the corners (R33). Both goals stand in the pending
   list.

Trimmed supply spread over the corners
--------------------------------------

Symptom
   After trim the supply current at ss_cold and ff_hot read 1.32 and 1.21
   times the trimmed typical one, against 0.8 to 1.2 (trim, CI run of
   commit 0d20c83): tt code 0 at 0.496 mA, ss_cold code 5 at 0.653 mA,
   ff_hot code 0 at 0.600 mA.

Cause
   Two things. First, IREF spread widely over the corners: ``startup`` read
   9.99 uA, 8.40 uA and 11.97 uA at tt, ss_cold and ff_hot (``signoff
   sim`` on commit 1569067, runs not kept). An operating-point deck of the
   core alone at each corner (scratch, not kept) split that into the
   resistor, 1.10 and 0.90 times tt's (its corner and a rise of about 3 %
   from 27 C to 85 C), and the threshold difference across it, 0.94 and
   1.06 times tt's: the lvt device's threshold falls more than the
   regular one's at fast process. Second, tt's worst tap is H0's even tap,
   a static error, so tt passes at the bottom of the trim range, 7 units,
   while ss_cold needs about 10 units of tt's current to settle within
   0.5 %. With tt at the floor, ss_cold's ratio is its need over the floor
   and ff_hot's is the spread itself.

Fix
   The same deck over the devices' lengths and W/L ratio gave the lowest
   spread with the regular diode short and the lvt device long and weak:
   at equal W/L the best pair, 2/2 um, still read 0.88 and 1.13; with the
   lvt W/L at a fifth of the diode's the difference falls with temperature
   (n UT ln 0.2, about -54 mV at 27 C) and with a diode at L 0.5 it falls
   at fast process too. Two attempts, each with ``trim`` by ``signoff sim``
   at the three corners (runs not kept):

   1. Core 32/0.5 and lvt 51.2/4, resistor l = 16.9 um; trim of 9 fixed
      units and 0.5, 1 and 2 switched (9 to 12.5 units), the half unit a
      1/4 PMOS beside the 2/4 units. tt code 0, 0.261 %, 0.608 mA;
      ss_cold code 4, 0.499 %, 0.653 mA (1.07); ff_hot code 0, 0.291 %,
      0.669 mA (1.10). The steps at tt were 0.037 mA and 0.020 mA, as a
      1 um finger does not carry half of a 2 um one's current. Left out.
   2. As 1, with every trim branch and the mirror made of one 1/4 finger.
      tt code 0, 0.250 %, 0.609 mA, codes 1 and 2 at 0.638 mA and
      0.667 mA; ss_cold code 4, 0.497 %, 0.655 mA (1.07); ff_hot code 0,
      0.293 %, 0.670 mA (1.10). Kept.

   The CI run of commit 63218bb reads the goals at 1.07 and 1.10, IREF
   (``startup``) at 0.92 and 1.08 times tt's, and the taps at the default
   code at 0.226 %, 0.368 % and 0.314 % at tt, ss_cold and ff_hot (0.223 %,
   0.344 % and 0.337 % before). ``make crossings`` on its circuits gives the
   lowest OTA gain at the four crossings at 11.8, 22.8, 33.7 and 17.5 V/V
   (9.6, 22.0, 33.3 and 17.1 before) and the tail margin at ss, 1.62 V,
   -20 C, passives low at 41.2 mV (37.6 mV before). The default code now
   carries 11 % and 20 % less tail current at tt and ff_hot, and the
   20 MS/s stretch row reads 3.20 % and 1.25 % there, against 2.25 % and
   0.60 %; its worst, at ss_cold, reads 12.90 % against 12.57 %. As IREF
   falls with temperature, ``make taps-crossings`` on the same circuits
   reads 0.44 % at ss, 1.62 V, 85 C, passives high, the closest of its four
   crossings to 0.5 % (0.26 % on the circuits of commit 17c3563).
   These trim runs covered the three corners only; at ff, 1.98 V, -20 C
   the ratio read 1.231 (Trimmed supply at fast and cold).

Trimmed supply at fast and cold
-------------------------------

Symptom
   The trim bench at ff, 1.98 V, -20 C, passives low (``signoff sim`` of
   ``trim`` at ff_hot with temp = -20 on commit a5bf8f3, run not kept)
   picked code 0 at 0.750 mA, 1.231 times the trimmed typical 0.609 mA
   (CI run of commit 63218bb), against 0.8 to 1.2. The goals at ss_cold
   and ff_hot read 1.07 and 1.10 in the same CI run.

Cause
   tt and every fast die trim to code 0, tt because its worst tap is a
   static error and a fast die because it settles easily, so a fast die's
   ratio is the bias current's spread at equal code. With the lvt W/L at a
   fifth of the diode's, the n UT ln 0.2 term made that current fall by
   about 14 % from -20 C to 85 C at each process, so the spread was highest
   at fast and cold. The trim bench and its goals ran at the three corners
   only, where fast is hot. An operating-point deck of the bias block with
   a tail finger at 0.25 V, at the three corners and the eight crossings
   of 1.62 V and 1.98 V with -20 C and 85 C (scratch, not kept), read the
   code-0 tail current over tt's at 1.257 at ff, 1.98 V, -20 C and 1.079
   at ff_hot; it rises by about 2 % from 1.62 V to 1.98 V, as pbias
   follows the supply and the lvt device's drain with it.

Fix
   The same deck over the W/L ratio (0.2 to 1.0), the diode's L (0.15 to
   1.0 um), the lvt's L (2, 4, 8 um) and the mirror's L (4, 8 um), with
   the resistor set for tt's current each time: a larger ratio trades
   fast-cold current for fast-hot and slow-cold current, and a shorter
   diode lowers the fast spread at every temperature. Below L 0.25 the
   kit's model bins gave jumps of several percent. A longer lvt device or
   mirror moved the supply dependence by 0.1 point at most. One attempt:

   1. Diode 22.4/0.35, lvt 89.6/4 at 0.35 times the diode's W/L, resistor
      l = 24.0 um (commit 027669e). On the deck: 1.204 at ff, 1.98 V,
      -20 C, 1.114 at ff_hot, 0.905 at ss_cold (0.923 before). ``make
      trim-crossings`` (run not kept) reads the trimmed supply over tt's
      0.609 mA at 1.096 at ss_cold (code 5) and 1.132 at ff_hot (code 0);
      at ff, code 0 each, 1.148 at 1.62 V, -20 C, 1.098 at 1.62 V, 85 C
      and 1.184 at 1.98 V, -20 C; at ss, 0.923 at 1.98 V, -20 C (code 0),
      1.055 at 1.62 V, 85 C (code 5) and 0.894 at 1.98 V, 85 C (code 0).
      The highest is ff, 1.98 V, -20 C, passives low at 1.184 and the
      lowest ss, 1.98 V, 85 C at 0.894, both within 0.8 to 1.2. Kept.

   On the same circuits, with ``signoff sim`` at the corners (runs not
   kept), IREF (``startup``) reads 9.93, 8.98 and 11.06 uA at tt, ss_cold
   and ff_hot (9.93, 9.16 and 10.71 before), the taps at the default code
   0.386 % and 0.320 % at ss_cold and ff_hot (0.368 % and 0.314 %), and the
   20 MS/s stretch row 13.16 % at ss_cold (12.90 %). The lowest OTA gain
   at ff, 1.62 V, 85 C reads 11.4 V/V (11.8 before) and the tail margin at
   ss, 1.62 V, -20 C, passives low 41.3 mV (41.2 before), both from ``make
   crossings``; ``make taps-crossings`` reads 0.30 %, 0.29 %, 0.35 % and
   0.21 % (0.30 %, 0.27 %, 0.44 % and 0.21 % before). At tt IREF reads
   9.930 uA as before, and the trim bench 0.248 % and 0.609 mA at code 0
   (0.250 % and 0.609 mA); tt's taps at the default code and on the second
   stimulus were not run here.
