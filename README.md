# krihad

krihad is a hard macro on SKY130 (sky130A): the first split of a
switched-capacitor Hadamard analysis filter bank for a wearable ultrasound
patch. It samples one single-ended input at 10 MS/s around a 0.9 V common mode
and delivers the sum band H0(z) = (1 + z^-1)/2 and the difference band
H1(z) = (1 - z^-1)/2, each decimated to 5 MS/s. Plain five-transistor OTAs are
made accurate by finite-gain and offset compensation: every sampled charge
exists twice, and an auxiliary capacitor Ca stores the OTA input error while
the estimate copy settles, then sits in series with the OTA input while the
output copy settles, so the residue falls as 1/A^2. The technique follows
"A Switched-Capacitor Hadamard Filter Bank in 0.35 um CMOS" (M.Sc. thesis, in
Portuguese), Sections 2.1.2 and 2.1.3.

The whole macro is hand-written SPICE on kit devices and runs at transistor
level in ngspice, clock generator included.

## 1 Blocks

```
VIN --+--> delay: branches P and Q, each Cs_e, Cs_o, Ca, OTA ------------> VD --+
      |                                                                        |
      +--> h0_section: even copies (VIN), odd copies (VD), Cf_e, Cf_o, Ca, OTA --> OUT0
      +--> h1_section: even copies (VIN), odd copies (VD delay-free, inverting) --> OUT1
CLK, RST_N --> clockgen: synchroniser, frame latch, 1A 2A 1B 2B with early and
               complementary copies, PHOLD, FRAME
TRIM[2:0]  --> bias: self-biased core on res_high_po, start-up, trimmed tail bias VBN,
               VCM decoupling
```

The blocks are listed below. Each is one file in `circuits/`; `ota.spice`,
`switch.spice`, `unitcap.spice` and `section.spice` are shared subcircuits
and `krihad.spice` is the top level.

| Block | File | Contents |
|---|---|---|
| delay | delay.spice | two compensated flip-around sample-and-holds, P in even frames and Q in odd ones, one output VD, a unit load plate switched onto VD in 2A |
| h0_section | h0_section.spice | compensated sum section, 1 pF unit capacitors, Cf_o = 2 Cu; drawn by `layout/h0_section.tcl` (705.1 um x 200.8 um) |
| h1_section | h1_section.spice | as h0_section, odd sample taken delay-free and inverting from VD; its wire loads are the H0 extraction's per-net totals |
| bias | bias.spice | beta-multiplier loop on res_high_po with an lvt and a regular-threshold device, start-up, 3-bit tail trim, 2 pF VBN and 4 pF VCM decoupling |
| clockgen | clockgen.spice | sky130_fd_sc_hd cells only, simulated from a Magic extraction of the kit's cell layouts (`sc_hd_cells.spice`), 258 MOSFET instances as simulated with parallel fingers merged (680 in the kit's netlists), a tapered driver chain per phase line |

## 2 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 V |
| VCM | input | 0.9 V analog ground from the system |
| VIN | input | 0.4 V to 1.4 V full scale; held while CLK is high, changes only while CLK is low |
| CLK | input | 10 MHz, 50 % duty |
| RST_N | input | active low, synchronised in clockgen; the frame sequence starts with 1A at the first CLK rise after the release |
| TRIM[2:0] | input | static; tail current = Iunit x (9 + code / 2), default code 7 |
| OUT0, OUT1 | output | 1.0 V p-p about VCM, driven in 1A only and valid at its end |
| FRAME | output | 0 throughout 1A and 1 throughout 1B, changes only while CLK is low |

OUT0 and OUT1 are driven only during 1A. The next stage must sample them
within 1A, and its switch may close on the CLK rising edge that starts the A
period.

## 3 Results

The [datasheet](doc/datasheet.md) gives every row of the specification with
its figure at each corner, the run that made it and whether the H0 section
was simulated from its schematic or its extraction, together with the trim
table, the model's agreement, the noise estimate and the rows still unmet.
Every unmet row, and every part not built yet, is listed with its figure or
reason in `signoff/pending`, which CI prints whole. The design review, with
its cases and their runs, and the notes on design failures are kept in
`doc/`.

The H0 section passes its own sign-off (`signoff/h0_section.toml`: DRC,
LVS, extraction and its block row at all three corners).

The sequencer `rtl/krihad_seq.sv` is the digital side of the next stage's
interface. From CLK, RST_N and FRAME it gives SAMPLE, high in the CLK-high
half of each A period, and READY, high from the start of the 16th whole
frame after reset. It acts on nothing inside the macro.

## 4 Building and testing

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice and the sky130A kit under `PDK_ROOT`. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list.

- `make test` is the test command: the pytest suite of the measurement
  package `krihad`, a check that the generated stimulus and the
  standard-cell view are current, then
  `signoff run` on every configuration in `signoff/`, side by side, each
  into its own log under `build/logs/` and printed in turn as it ends, and
  finally `signoff/pending` in full. It fails when sign-off says FAIL or
  ERROR.
  It runs under `python3 -m krihad.cputime`, which writes the CPU time of
  the whole run to `build/test_time.txt` and by bench to
  `build/cpu_table.md`.
- `make sim` runs the taps bench at tt with `signoff sim` and prints the taps,
  offsets and power. It takes about 5 to 7 minutes on one core (422 CPU
  seconds in `signoff sim` of the taps bench at tt on commit 63218bb, with
  other runs on the machine).
- `make layout` builds the H0 section's GDS into `build/layout/` with Magic,
  and `make layout-png` draws `doc/h0_section_layout.png` from it. The test
  command builds the layout before sign-off.
- `make datasheet` draws the datasheet's plots `doc/tap_error_by_code.png`
  and `doc/output_settling.png` with matplotlib, from the trim tables and the
  tt taps run under `RUN` (default `build/signoff/krihad/spec`, where
  `signoff run` leaves its runs), after the layout picture.
- `make convergence` runs the taps deck at its own step and at half of it
  over twice its length at tt, ss_cold and ff_hot, and `make seeds` runs it
  on a second seed of its stimulus at tt and ss_cold.
- `make trim-table` runs the whole macro at every trim code and corner and
  records the table in `doc/trim/`, which `make datasheet` reads. The trim
  bench of the sign-off run scans up from code 0, three codes at a time,
  and stops once the lowest passing code is known.
- `make crossings` runs each block's decks at the crossings of the
  specification's supply, temperature and passive ranges
  (`review/crossings.toml`), and `make review` the design-review decks.
- `make taps-crossings` runs the taps deck with the extracted H0 section at
  four low-supply crossings, side by side (`review/taps_crossings.toml`).
- `make trim-crossings` runs the trim bench at the three corners and at the
  other crossings of 1.62 V and 1.98 V with -20 C and 85 C, fast and slow
  (`review/trim_crossings.toml`), and prints each pick's supply current
  over tt's.

Three benches of the sign-off run are commands rather than decks. The
`model` bench (`python3 -m krihad.modelbench`) runs short block decks at the
corner (`benches/model/`), predicts the taps with the charge model
`krihad/model.py`, runs the taps deck for comparison and estimates the noise.
The `logic` bench (`python3 -m krihad.logic`) runs the self-checking Icarus
testbench and the reset test of krihad_seq (`benches/logic/`), then
krihad_seq under ngspice's d_cosim on a transistor-level clockgen run. The
`flow` bench (`python3 -m krihad.flow`, `flow/`) places and routes
krihad_seq with the OpenROAD flow scripts in `$FLOW_HOME` for sky130hd and
times it at the slow and fast Liberty corners; its build stays in `build/`.

`.ci/run` checks that ngspice, Magic, KLayout, Icarus Verilog, Yosys,
OpenROAD and the flow scripts are present, installs the Python packages
(numpy, scipy, matplotlib, pytest) and runs `make test`. The stimulus files
in `benches/stimulus/` are generated by `python3 -m krihad.stimulus`, and
`circuits/sc_hd_cells.spice`, the kit cells that clockgen and the delay use,
by `python3 -m krihad.cells`, which extracts each from the kit's layout with
Magic, so that every MOSFET carries its junction areas and every net its
wiring capacitance, and merges parallel fingers. The
taps deck picks its stimulus by the kit's mismatch switch: the corner runs,
and the trim and model runs on the same deck, fit 18 frames a branch over
the whole level grid (7.86 us); the 40 mismatch samples, read for the
offsets at VCM and for every tap within 1 %, fit six frames a branch
(3.06 us). The `taps_seed11` deck runs the same kind of stimulus on its
second seed with 36 frames a branch (15.06 us), at tt only. Every simulation uses ngspice's KLU solver (`[spice]` options of
both configurations) except the model bench's `.noise` decks, which set
Sparse 1.3 because KLU has no noise analysis.

### 4.1 CPU time

The whole sign-off aims at 200 CPU minutes (user and system time of every
process of `make test`), which would land within CI's 120 minutes on a
machine of 2 cores. It does not meet that yet, and the row stands in
`signoff/pending` as ci_time. The table below is `build/cpu_table.md` of
the last whole CI run (clean clone of commit 8d8957e, empty HOME, 8 cores),
which booked every ngspice process to its bench by its run folder. Rows
without a configuration name are the planted-fault runs on patched copies.
A taps run at a corner is 7.86 us of simulated time at a 0.2 ns maximum
step, a mismatch sample's 3.06 us and the taps_seed11 run's 15.06 us; the
trim bench runs three codes at a time and ran 17 codes in all, at tt,
ss_cold, ff_hot and ff, 1.98 V, -20 C.

| Bench | Runs | CPU min a run | CPU min |
|---|---:|---:|---:|
| krihad/taps | 43 | 7.45 | 320.5 |
| krihad/trim | 17 | 17.67 | 300.5 |
| krihad/model | 27 | 2.52 | 68.2 |
| krihad/taps20 | 3 | 17.38 | 52.1 |
| krihad/taps_seed11 | 1 | 32.60 | 32.6 |
| h0_section/h0_block | 3 | 10.21 | 30.6 |
| krihad/clockgen_loads | 3 | 5.49 | 16.5 |
| krihad/logic | 1 | 4.25 | 4.3 |
| logic | 1 | 2.78 | 2.8 |
| krihad/stability | 3 | 0.89 | 2.7 |
| krihad/headroom | 3 | 0.30 | 0.9 |
| headroom | 3 | 0.21 | 0.6 |
| krihad/stability_h0 | 3 | 0.17 | 0.5 |
| krihad/startup | 3 | 0.01 | 0.0 |
| startup | 3 | 0.01 | 0.0 |
| remainder (tools, Python, runs under 0.2 s) | | | 6.6 |
| total | 117 | | 839.5 |

The run took 839.5 CPU minutes against the 200 aimed at, and 116 minutes
of wall time on 8 cores, with both configurations side by side; on 2 cores
it would take at least 420 minutes, far over CI's 120, and on a machine like
this one it came within 5 minutes of a 120-minute limit even on 8 cores. The
CI run of commit 63218bb took 393 CPU minutes and 58 minutes of wall time.
Most of the rise is the machine: the H0 block alone, which the bias change
of commit 027669e does not touch, took 10.21 CPU minutes a run against
6.16, and a taps run 7.45 against 3.64. The rest is the trim bench, 17 runs
against 12: three for the goal at ff, 1.98 V, -20 C, and two more at
ss_cold, whose scan now runs to code 7.
