Design review findings
======================

The plan was reviewed against the specification before design work, and a
second reading of the plan added five cases. Each finding below gives the
failing case, its severity, the fix and the test or run that covers it, with
the result of that run on the first-cut schematic. Figures name their run.
"Typical" means tt, 1.8 V, 27 C; "ss_cold" is ss, 1.62 V, -20 C with
resistors and capacitors high; "ff_hot" is ff, 1.98 V, 85 C with both low.

Findings R1 to R10 come from the first review and R11 to R15 from the second.
The table lists what was run and what was not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - One sampled charge per stage leaves a first-order residue: about
       -0.83 % per tap at A = 200.
     - blocks
     - Every sampled charge exists twice (estimate and output copy) in the
       delay branches and in both sections.
     - ``delay_hold`` deck (``make review``), VIN 1.4 V DC: ``vd_error_dc_pct``
       -0.78 % at tt, -0.61 % at ss_cold and -1.24 % at ff_hot, which is the
       constant held offset (-4.1 mV, -3.3 mV, -6.0 mV) on 0.5 V. The staircase
       gives a held-value gain error of +0.024 %, +0.044 % and -0.085 %.
       ``taps`` at tt: worst tap 0.18 %. Met at tt. ``tests/test_model.py``
       runs a duplicated stage through the charge model's solver: its
       residue matches the closed form to 1e-5 at A = 200, 1000 and 2000 and
       falls to a quarter when A doubles, where a single copy halves. Met.
   * - R2
     - H1's odd tap from a swapped stored plate carries its parasitic and
       switch charge into Cf, 0.4 % to 1 %.
     - blocks
     - The delay holds x[2m-1] on VD through 2B and the next 1A, and H1 takes
       it delay-free inverting.
     - ``sections_vd`` deck at tt, VD stepped 0.4 V to 1.4 V: h0 tap 1
       0.50007, h1 tap 1 -0.50036, gap 0.057 % against 0.05 %, missed by
       0.007 points. The gap is 0.22 % at ss_cold and 0.11 % at ff_hot.
   * - R3
     - An NMOS alone near VCM at ss_cold gives 5.3 kohm switches and a sample
       1.8 % short.
     - blocks
     - lvt transmission gates 4.5/0.15 N with 9/0.35 P (at most 2.37 kohm at
       ss_cold), and dummies on holding plates sized to the charge that the
       gate leaves there (N 1.3/0.5 with P 3.5/0.35 in the sections).
     - ``sampling`` deck at ss_cold, empty pair, 0.5 V step: 0.0009 % short
       at the early edge (0 % at tt and ff_hot). Met. The offset part of the case is open
       (see R11 and the pending list).
   * - R4
     - Unity-gain resets through a slow switch into the gate give 25 to 40
       degrees.
     - blocks
     - Section reset through a triple-width switch with Cf_o as the load;
       delay reset with Ca as the load; no bare follower.
     - ``stability`` at tt: section reset 102.8 degrees, delay reset 89.2
       degrees. ``signoff run`` over all corners: 80.4 degrees worst, at
       ff_hot. Met.
   * - R5
     - A capacitive loop has no DC path, so the operating point drifts and the
       loop gain has no real crossover.
     - blocks the row
     - A bench-only inductor from output to input, a 1 Gohm reference on
       floating summing nodes, and a window check before the margin is read.
     - ``stability`` prints each output operating point (0.902 V at tt) and
       reports a zero margin outside 0.4 V to 1.4 V. Met.
   * - R6
     - Headroom read at 30 uA: at the real tail current the pair source falls
       near 0.05 V at ss_cold and the mirror lowers the ceiling.
     - blocks
     - Pair nfet_01v8 22/0.7, mirror pfet_01v8_lvt 80/2, tail of 8/0.5
       fingers.
     - ``headroom`` deck, code 7, output 1.4 V: gain 15.7 V/V at ss_cold,
       60 V/V at tt, 88 V/V at ff_hot against 100 V/V; tail margin 55.6 mV
       at ss_cold against 50 mV. Gain missed; margin met. The ff, 85 C,
       1.62 V crossing has not been run.
   * - R7
     - A bare 60 MHz GBW with beta 0.44 leaves tau near 6 ns, so 0.05 %
       settling does not fit in 44 ns.
     - costs margin
     - Pair widened to 22/0.7 for gm, ten tail fingers in every OTA, and the
       section output isolated from the next stage until 1A.
     - ``stability`` at tt: beta x GBW (crossover) 38 MHz to 40 MHz for the
       sections, 77 MHz to 95 MHz for the delay, against 40 MHz, so the
       sections miss by up to 2 MHz. ``trim`` at tt: 0.15 % at code 3,
       0.22 % at code 2 and 31 % at code 1, so below code 2 the output phase
       no longer settles.
   * - R8
     - At equal code the bias spreads 0.63x to 1.65x, so the trimmed supply
       lands outside 0.8 to 1.2.
     - blocks two goals
     - Bias core on an lvt and regular-threshold pair with res_high_po (0.84x
       to 1.19x at equal code); trim bench with a corner by code table.
     - ``trim`` bench in ``signoff run``: tt picks code 2 at
       0.403 mA; ff_hot picks code 6 at 0.675 mA (ratio 1.68); ss_cold meets
       no code (1.84 % at code 7, 0.492 mA, ratio 1.22). Both goals missed. At ff_hot the tap error
       is not monotonic in the code (0.84 % at code 3, 2.99 % at code 5), so
       the bisection's premise does not hold there yet.
   * - R9
     - Two frame dividers released one CLK apart put the next stage in a
       reset phase.
     - blocks the function
     - One synchroniser and one frame divider, in clockgen. The synchroniser
       is one flop on CLK rising followed by the frame latch, which takes RUN
       half a period later; two flops did not fit the first cut's
       200-MOSFET budget, which R17 later dropped.
     - ``clockgen_reset`` deck (``make review``, 45-minute budget), ten
       releases across one CLK period, with the 1B and 2BE drivers of R17:
       no order, FRAME or PHOLD error at tt, ss_cold and ff_hot, at least six
       whole frames after each release, and the first four releases again at
       a 0.5 ns step with the same sequence; shortest non-overlap 2.07 ns,
       2.77 ns and 1.54 ns, FRAME margin 2.15 ns, 2.83 ns and 1.63 ns, first
       1A at the first CLK rise after each release. Met. krihad_seq keeps no
       frame divider of its own: it counts frames from FRAME, and the ``logic``
       bench checks it on CLK and FRAME of a transistor-level clockgen run
       (17 frames, SAMPLE in every A period and READY at the start of frame
       15 counted from frame 0) and against a model of the output timing
       with reset released at many points of the CLK period (17064 checks,
       no failure). Met.
   * - R10
     - About 66 whole-macro runs of 3 CPU minutes exceed 30 minutes on
       8 cores.
     - costs margin
     - First cut: 0.5 ns output step at default tolerance, clockgen of 194
       MOSFETs, trim of at most 4 runs a corner. R17 and R22 replaced all
       three (720 MOSFETs, 0.2 ns step, eight trim runs a corner).
     - One ``taps`` run: 116 s at tt, one ngspice thread. The ss_cold figure
       is in the README.
   * - R11
     - With default code 3 no typical code fits both trim goals.
     - blocks two goals
     - Default code 7, with the code-to-current law kept.
     - ``trim`` at tt picks code 2 (0.22 %), so typical has five codes of
       range above it. ss_cold misses 0.5 % even at code 7 (1.84 %), so the
       ss_cold goal cannot be met yet. Open.
   * - R12
     - One fit over all frames averages the two delay branches and hides a
       bad one.
     - blocks
     - Even and odd frames are fitted apart (five settled frames each) and
       the worst tap and the larger offset, with its sign, are reported.
     - ``tests/test_taps.py``: a 0.9 % error on either branch reads 0.9 %.
       Met.
   * - R13
     - The extracted H0 section is held to one row, so its offset, yield and
       margin are judged on the schematic only.
     - costs margin
     - h0_section is drawn (``layout/h0_section.tcl``) and has its layout
       key in ``signoff/krihad.toml``, so the macro's taps, offsets, yield,
       phase margin, power and trim rows are simulated with the extracted
       H0; ``stability_h0`` instantiates h0_section itself. The drawn block
       alone has its own configuration, ``signoff/h0_section.toml`` (DRC,
       LVS, extraction and ``h0_block``).
     - The sign-off run of CI with the extracted H0; its figures are in the
       README's table of results.
   * - R14
     - FRAME has no defined level in 1A, so the sequencer can derive SAMPLE
       from the wrong frame half.
     - blocks the function
     - FRAME is 0 throughout 1A and 1 throughout 1B and changes only at the
       start of phase 2, while CLK is low.
     - ``clockgen_reset`` checks FRAME in every 1A and 1B. Met for clockgen.
       The ``logic`` bench runs krihad_seq under d_cosim on the
       transistor-level clockgen at tt: SAMPLE is high only in the CLK-high
       half of A periods with FRAME low, and falls 1.42 ns before the 1A
       line. SAMPLE rises with CLK, while the previous 2B line still falls
       through its drivers, 1.49 ns of overlap (CI run of commit 0d20c83);
       this is accepted because
       OUT is not driven then and holds on its pin, and the bench fails on
       more than 4 ns, the top of the non-overlap budget. Met.
   * - R15
     - The start-up bench from all nodes at 0 V passes even with the start-up
       device removed.
     - blocks the row
     - A second run starts from the dead state (PMOS gates at VDD, NMOS gates
       at VSS) with VDD already up, and the lower IREF of the two is reported.
     - ``startup`` at tt: 9.96 uA in both runs. With the start-up device
       removed (a scratch copy) the dead-state run reads 5.5e-7 uA. Met.

Review of the first cut
-----------------------

The first cut was read a second time, from its netlists, benches and the
waveforms of a whole sign-off run, and the cases below came from it. Each row
gives the run that covers it in this revision and its result. Unless named
otherwise, the runs are ``signoff sim signoff/krihad.toml BENCH --corner
CORNER --samples 0`` on the schematic with the taps decks at a 0.2 ns step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R16
     - OTA headroom at 1.62 V: the lvt mirror near an inversion coefficient of
       11 leaves 16 V/V at a 1.4 V output at ss_cold, and with VCM at the
       gate the pair leaves 14 V/V at a 0.4 V output at ff_hot.
     - blocks
     - Pair 27/0.5, lvt mirror 240/1.5 and tail 240/0.5, sized on paper beside the devices (failure notes, H0 section layout settling, and Unit capacitor against the OTA input gate capacitance); the own input common mode VCMI was tried and dropped (R24).
     - ``headroom`` (row ota_gain, own): 30.2 V/V at tt, 26.4 V/V at ss_cold and 17.5 V/V at ff_hot against 40, missed; tail margin 71.9 mV at tt and 57.3 mV at ss_cold, met. ``stability`` and ``stability_h0``: 67.5 degrees worst (ss_cold), lowest estimate-phase crossover 30.2 MHz (tt). Runs of this revision with ``signoff sim`` at each corner.
   * - R17
     - One small gate drives each phase line, so complements lead their true
       phases by 1 ns to 1.7 ns with 2 ns to 4 ns edges, and the dummies do
       not cancel: systematic offsets of 21 mV at tt and 38 mV at ff_hot.
     - blocks
     - A tapered driver chain per phase line (inv_8 on the N gates, inv_16 on the heavier 1B and 2BE lines, clkinv_16 on the P gates), the delay's decode sized for its switches, and the frame logic clocked ahead of the drivers. The gates' N and P channel charge is not balanced (pending); the dummies are sized to the charge that each gate leaves.
     - ``clockgen_loads`` (rows phase_edge and phase_skew, own), with the shielded extracted H0 in the CI sign-off run: worst edge 0.92 ns and skew 0.14 ns at ss_cold, 0.59 ns and 0.07 ns at tt, 0.51 ns and 0.06 ns at ff_hot. With inv_8 on 1B and 2BE the skew was 0.28 ns at ss_cold. ``taps`` in the same run: systematic offsets -0.26 mV (H0) and -0.56 mV (H1) at tt, 2.37 mV and -1.01 mV at ff_hot, met. Before the section's gate lanes were shielded and its output track moved, and before the delay's dummy P was widened, H0 read -7.6 mV at tt and -6.3 mV at ff_hot with the extraction, against -0.07 mV and -1.05 mV on the schematic (failure notes, systematic offset from switch charge and output offsets with the drawn H0).
   * - R18
     - Five settled frames a parity, four at the corners of the range, hide
       nonlinearity and memory and mix gain error into the offset.
     - costs margin
     - Eight settled frames a parity: two with both samples at VCM, the four
       full-scale corners and two mixed half-scale pairs. The offset is read
       from the frames at VCM; the worst fit residual and the weight of the
       previous output (``memory_term``) are printed.
     - ``tests/test_taps.py``: a square-law term of either sign shows in the
       residual, a memory term of +-1 % is found exactly, an offset on one
       parity is read from the frames at VCM, and short, garbled or
       incomplete tables fail. ``taps``: fit residual 0.62 mV and memory term 0.0006 at tt.
   * - R19
     - The trim search bisects a tap error that is not monotonic in the code.
     - blocks two goals
     - The trim bench runs all eight codes at each corner and keeps the
       lowest that meets the corner's own limit. It prints the corner by code
       table of tap error and supply current.
     - ``tests/test_trim.py``: non-monotonic curves in both orders take the
       lowest passing code. ``trim`` in the CI sign-off run with the shielded extracted H0: codes 1, 4 and 0 at tt, ss_cold and ff_hot, worst taps 0.24 %, 0.41 % and 0.34 %; tt misses 0.3 % at code 0 (0.32 %), and the ff_hot column is flat and not monotonic (0.33 % to 0.35 % over codes 0 to 5). The trimmed supply ratios, 1.11 and 1.07, meet their goals. The revision before gave codes 0, 5 and 0 and ratios of 1.34 and 1.20.
   * - R20
     - Absolute kit paths in three committed files abort ngspice on a
       machine with another PDK_ROOT.
     - blocks every row elsewhere
     - No kit path in any circuit, deck or configuration. The sign-off
       command supplies the models and the standard cells that the netlists
       name.
     - ``make sim`` with PDK_ROOT pointing at the kit through a symbolic link
       in another folder: exit 0, worst tap 0.10 % at tt, and the run deck
       took every model from the linked path.
   * - R21
     - Settling tail at tt: some 1A phases still move 2 mV over their last
       15 ns.
     - costs margin
     - The cause was not VBN, which moved under 0.1 mV over the last 15 ns; the first-cut OTA's low gain and slow mirror set the tail. The resized OTA settles faster.
     - ``taps`` prints ``settle_tail_mv``, the largest output change over the
       last 5 ns of 1A: 0.11 mV at tt and 0.15 mV at ff_hot, 2.6 mV at ss_cold, where 1A still slews at code 7.
   * - R22
     - At a 0.5 ns step the parity flop misses or doubles toggles in long
       runs, and the measurement groups frames by PHOLD without checking it.
     - blocks every row from a whole-macro run
     - The taps decks integrate at 0.2 ns. The measurement fails a run in
       which FRAME does not alternate every period or PHOLD every frame.
     - ``tests/test_taps.py``: a skipped PHOLD toggle and a repeated FRAME
       level, each at two places, fail. ``make convergence`` (the taps deck
       at 0.2 ns and at 0.1 ns over twice its length), with the shielded H0
       layout: 0.009 points and 0.09 mV at ss_cold, which holds, and 0.013
       points and 0.72 mV at ff_hot, where the H1 offset reads -1.02 mV at
       0.2 ns and -1.74 mV at 0.1 ns, against 0.02 and 0.1 (pending). Before
       the out track was moved the gaps were 0.029 points and 0.29 mV, and
       0.048 points and 1.42 mV. 0.2 ns was kept because 0.1 ns puts a whole
       CI run near its limit. The trim
       table was run again at 0.2 ns.
   * - R23
     - The stability deck rebuilds every loop from the shared files, so it
       never measures h0_section as listed, drawn or extracted.
     - costs margin; hides a drawn block
     - ``stability_h0`` instantiates h0_section itself with its phases held
       by DC levels, so its margin comes from the extracted block once the
       layout key is set. H1 and the delay stay in ``stability``.
     - ``stability_h0`` (row phase_margin_h0, own) on the extracted H0 and ``stability`` at every corner: 67.5 degrees worst (CI run of commit 17c3563), at ss_cold in the delay's hold loop with one H1 plate on VD (R37).
   * - R24
     - The plan's own input common mode VCMI was to draw only error charge.
       A summing-side plate precharged to VCMI while its other plate samples
       the input carries Cu (VIN - VCM) through VCMI, up to 3 pC a phase.
     - blocks R16's fix
     - VCMI was tried twice and dropped (see the failure notes); the OTA
       inputs and every plate use VCM.
     - ``taps`` at tt with VCMI on the plates: 113 %, VCMI swinging 0.58 V to
       1.19 V; with VCMI on the OTA input and Cf_e only: 4.94 %.

Review of the built macro
-------------------------

The macro with the drawn H0 section, the model, the sequencer and its flow
was read again from its netlists, layout script, model and documents and
from the runs of one whole CI run. R25 to R30 and R36 come from that
reading, and R31 to R35 from a reading of the planned power-down and CPU
budget against the built circuits. Rows that this revision does not close
name the work that they wait for and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - R25
     - In 1B, VD reaches H0's two odd plates through the delay's output
       switch and H0's odd input switch in series, outside the delay's loop.
       At ss_cold H0's tap 1 read 0.49907 against 0.50031 for tap 0
       (``taps``), 0.49828 against 0.50000 on the block alone
       (``h0_block``), and the output still moved 1.65 mV over the last 5 ns
       of 1A. The charge model sampled VD at once, so model_agreement missed
       by 0.356 points at ss_cold.
     - blocks model_agreement
     - The delay's output switch is a tgw (744 ohm at ss_cold), 1.9 ns onto
       VD and H0's odd plates against 5.6 ns for a tg. The model carries
       the 1B sampling RC, the 1A output-pin RC and the phase start read
       from a clock generator run at each corner. The gap that is left lies
       in the drawn H0's odd path, and the 1A tail is the sections' own
       output settling (failure notes).
     - ``h0_block`` at ss_cold: tap 0 0.49884 and tap 1 0.49808,
       0.076 points apart, against 0.05, missed (with the 54/0.5 pair
       0.16 points, 0.15 with an ideal VD). ``taps``: settle_tail_mv
       2.80 mV at ss_cold, missed; ``model``: model_agreement 0.040, 0.060
       and 0.096 points at tt, ss_cold and ff_hot, met (both in the CI run
       of commit 17c3563).
   * - R26
     - The H0 offset at ff, 1.62 V, 85 C with the extracted H0 is 5.70 mV
       against the plan's 4 mV, and no project deck prints an offset at that
       crossing.
     - costs margin
     - Not closed here. Gates and dummies sized over the whole supply and
       temperature range, with the crossing kept as a row of a small
       configuration that CI runs, are the next work.
     - None in this revision.
   * - R27
     - H1's offset over the 40 samples at ss_cold is 3.74 mV as mean plus
       3 sigma, 2.23 mV of it systematic, and the delay's dummy trades H0
       against H1. The model takes switch charge from isolated switches and
       misses the offsets by up to 15 mV.
     - costs margin on offset_h1
     - Not closed here. H1's own charge correction and the model's switch
       charge taken in place are the next work.
     - ``taps`` over the 40 samples at ss_cold in each CI run (offset_h1).
   * - R28
     - The estimate is pre-scaled (Cf_e 8 % to 10 % under 2 Cu, the delay's
       52 fF copy), so the residue is first order in the gain's departure
       from the value that the pre-scale suits, not 1/A^2. At tt the taps
       read 0.290 % against the 0.3 % limit on the stimulus of R36, and
       0.305 % before the delay's output switch and the hold driver changed.
     - costs margin on tap_error_typical
     - Not closed here. The documents are to state the pre-scaled scheme,
       and the pre-scale is to be set from the model over the gain spread at
       every corner and code.
     - ``taps`` at tt, tap_error_typical: 0.290 % against 0.3 %, met by 0.01 point.
   * - R29
     - A whole CI run held 73 whole-macro taps runs of 6 to 9 CPU minutes
       each and took 100 minutes on 8 cores, about five hours on 2.
     - blocks landing on a small machine
     - The kit cells are simulated with their parallel fingers merged, so
       clockgen is 258 MOSFET instances as simulated; the trim scan runs
       three codes at a time to the lowest passing code and the whole table
       is ``make trim-table``; ``make test`` writes a CPU table by bench and
       runs the two configurations side by side.
     - Profile of one taps run at ss_cold at 0.2 ns (scratch copy with
       ``.options acct``): 46,975 timepoints, 2,825 rejected, 167,061
       Newton iterations, 4,114 equations; 484 CPU seconds, of which device
       evaluation and load 323 s (67 %), factoring 82 s and solving 35 s.
       The CI run of commit 0d20c83 took 262 CPU minutes and 39 minutes on
       8 cores, on a machine about twice as fast as that of the CI run of
       commit 8fa9b0b (617 CPU minutes); against 200 CPU minutes, missed;
       its CPU table is in the README.
   * - R30
     - The drawn H0's dummy plates were shorted together and tied to
       nothing, so four decks reached their operating point only through
       ngspice's transient fallback and the stability deck carried a shunt.
     - hides a fault
     - The dummy ring is tied to VSS in the layout script, and the shunt is
       removed from the stability deck.
     - ``signoff run signoff/h0_section.toml``: DRC, LVS and extraction pass
       and h0_block passes at the three corners with no fallback note.
       ``taps``, ``taps20`` and ``clockgen_loads`` in the CI run reach their
       operating point by gmin stepping.
   * - R31
     - A power-down that holds the bias loop in its dead state leaves the
       start-up device conducting, about 8 uA at tt and 40 uA at ff_hot.
     - blocks the standby row
     - Not built here. A PD switch in series with the start-up device and
       the bias lines pulled to their rails are the next work.
     - None in this revision.
   * - R32
     - In power-down FRAME stays 0, so a next stage that samples on CLK
       keeps pulsing its switch with no 1A.
     - hides a fault
     - Not built here. krihad_seq is to hold SAMPLE low in power-down.
     - None in this revision.
   * - R33
     - tt and fast dies trim to the floor; fast and cold read 1.23.
     - blocks three goals
     - Diode L 0.35, lvt W/L 0.35 times its; trim 9 to 12.5 units.
     - ``make trim-crossings`` (027669e): 0.894 to 1.184 over every
       crossing. Met.
   * - R34
     - A wake bench that compares frames with the taps' prediction cannot
       resolve a wake error under the fit residual.
     - blocks the wake row
     - Not built here. The wake deck is to repeat its input later in the
       same run and compare frame by frame.
     - None in this revision.
   * - R35
     - 200 CPU minutes against about 60 whole-macro runs needs about
       2.5 CPU minutes a run. Error control at the circuit's edges, not the
       maximum step, sets the step count (the tt deck at 1 ns and trtol=1
       took 591 CPU seconds for 18,900 points against 492 seconds for
       22,000 at 0.2 ns).
     - costs CI time
     - Merged cell fingers halved the cost of a simulated microsecond
       (127 to 64 CPU seconds at tt). Clockgen cut from 310 to 298
       instances. A looser error control (1 ns, trtol=1) took longer, and a
       tighter charge floor (chgtol=1e-16) took about 2.4 times the CPU time.
       KLU took about a quarter off a taps run (one cut deck and one run at
       ss_cold) and runs every deck but the ``.noise`` ones. The
       40 mismatch samples, read for offsets and the 1 % yield, fit six
       frames a branch over 3.06 us; the tap rows keep 18 over 7.86 us.
     - ``make convergence`` at tt, ss_cold and ff_hot, and the CPU table of
       the last CI run (README); the budget is missed and stands in the
       pending list with the three attempts.
   * - R36
     - The taps bench fitted about eight frames a branch, most at the
       corners of the range or at VCM, and a spread stimulus read up to
       0.06 points worse.
     - hides a fault
     - The stimulus spreads its levels over a sign-balanced grid across the
       whole range with more frames a branch, and the worst fit residual is
       printed.
     - ``make seeds`` at tt and ss_cold: seeds 7 and 11 differ by
       0.076 points and 0.167 points on H0's tap 1, against 0.03, missed
       (failure notes). The taps bench prints fit_residual_mv at every
       corner.
   * - R37
     - In 2A nothing loads VD, and the delay's hold loop had 42.3 degrees
       at ss_cold.
     - blocks phase_margin
     - A unit plate switched onto VD in 2A.
     - ``stability`` in 1B, 2B, 1A and 2A at every corner, 67.5 degrees
       worst (R23).
   * - R38
     - The unit capacitor was 5.4 to 7.3 times the OTA input device's whole
       gate capacitance, against ten.
     - blocks
     - Pair 27/0.5, tail 240/0.5, dummy N 1.3/0.53.
     - ``headroom`` (row unit_cap_ratio, own): 11.9, 13.4 and 10.4 at tt,
       ss_cold and ff_hot.
   * - R39
     - H0's even tap at tt sits 0.03 points under 0.3 % on a second
       stimulus.
     - costs margin
     - Row tap_error_second_stimulus. Larger Cf_e plates lower both H0
       taps and take ss_cold to its limit.
     - ``taps_seed11``: 0.274 % at tt (CI, 0d20c83). Pending.
   * - R40
     - VIN stepping 10 ns after each CLK rise, which the datasheet left open.
     - blocks tap_error_typical
     - Datasheet: VIN changes only while CLK is low.
     - ``taps`` in a copy, not kept: 0.39 % at tt; 0.45 % at tt, 1.62 V, -20 C.
   * - R41
     - Without junction areas the kit cells ran fast; extracted, clockgen lost
       time at ss_cold, and tt trims to code 0.
     - blocks two goals
     - Extracted cell view; one dlygate4sd3 per delay chain.
     - ``trim`` (CI, 0d20c83): goals 1.32 and 1.21. Closed in R33.

Range crossings
---------------

Each block's shortest decks were run once at the crossings of the supply,
temperature and passive ranges with ``make crossings`` (configuration
``review/crossings.toml``, schematic H0 section). The table below gives the
figures that the project's rows judge at the three named corners, from
``make crossings`` on the circuits of commit 027669e.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, -20 C, passives low
     - ff, 1.98 V, -20 C, passives low
     - ff, 1.98 V, 85 C, passives high
   * - IREF after start-up (``startup``)
     - 10.9 uA
     - 11.9 uA
     - 12.0 uA
     - 8.4 uA
   * - Lowest OTA gain, both window ends (``headroom``)
     - 11.4 V/V
     - 22.8 V/V
     - 33.9 V/V
     - 17.5 V/V
   * - OTA tail margin (``headroom``)
     - 95 mV
     - 41 mV
     - 77 mV
     - 123 mV
   * - Unit capacitor over the OTA input gate capacitance (``headroom``)
     - 10.5
     - 10.4
     - 10.3
     - 13.6
   * - Worst phase margin (``stability``, ``stability_h0``)
     - 79.3 deg
     - 65.1 deg
     - 73.8 deg
     - 74.3 deg
   * - Worst edge and skew at the switch gates (``clockgen_loads``)
     - 0.48 ns, 0.14 ns
     - 0.61 ns, 0.15 ns
     - 0.35 ns, 0.08 ns
     - 0.37 ns, 0.08 ns
   * - Non-overlap, shortest (``clockgen_loads``)
     - 2.20 ns
     - 2.41 ns
     - 1.43 ns
     - 1.54 ns
   * - Delay gain error and held offset (``delay_hold``)
     - -0.17 %, 11.8 mV
     - 0.04 %, -0.6 mV
     - -0.01 %, 6.5 mV
     - -0.05 %, 8.8 mV
   * - Odd tap, H0 and H1 (``sections_vd``)
     - 0.5003, -0.5008
     - 0.5011, -0.5005
     - 0.5005, -0.5013
     - 0.5005, -0.5016

Every block started and ran at every crossing. The OTA gain misses its own
limit of 40 V/V at all four, worst at fast process with the low supply,
where the pair's drain-source room at a 0.4 V output is smallest; this is
the same case as the ota_gain row and is listed with it as pending. The
tail margin misses its 50 mV at ss with passives low, where the low
resistor raises the tail current; it stands in the pending list. The odd
taps read high on the schematic H0 section because its Cf_e is sized on the
extraction.

The taps deck with the extracted H0 section was run once at four low-supply
crossings with ``make taps-crossings`` (configuration
``review/taps_crossings.toml``) on the circuits of commit 027669e. The table below
gives H0's two taps and the worst tap error.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - H0 tap 0
     - H0 tap 1
     - Worst tap error
     - Worst tap
   * - tt, 1.62 V, -20 C
     - 0.50148
     - 0.50053
     - 0.30 %
     - H0 tap 0
   * - ff, 1.62 V, 85 C, passives low
     - 0.50082
     - 0.49855
     - 0.29 %
     - H0 tap 1
   * - ss, 1.62 V, 85 C, passives high
     - 0.50054
     - 0.49885
     - 0.35 %
     - H1 tap 1
   * - ss, 1.62 V, -20 C, passives low
     - 0.50107
     - 0.49988
     - 0.21 %
     - H0 tap 0

Every crossing keeps the 0.5 % limit of the corners. The slow, hot crossing
is the closest, at 0.35 %: the bias current falls with temperature.

The trim bench at the three corners and at the other crossings of the
supply and temperature ends, ``make trim-crossings`` on the circuits of
commit 027669e, keeps the trimmed supply within 0.894 to 1.184 times tt's;
the datasheet's trim section gives each corner's code and figures.
