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
| delay | delay.spice | two compensated flip-around sample-and-holds, P in even frames and Q in odd ones, one output VD |
| h0_section | h0_section.spice | compensated sum section, 1 pF unit capacitors, Cf_o = 2 Cu; drawn by `layout/h0_section.tcl` (693.0 um x 200.8 um) |
| h1_section | h1_section.spice | as h0_section, odd sample taken delay-free and inverting from VD; its wire loads are the H0 extraction's per-net totals |
| bias | bias.spice | beta-multiplier loop on res_high_po with an lvt and a regular-threshold device, start-up, 3-bit tail trim, 2 pF VBN and 4 pF VCM decoupling |
| clockgen | clockgen.spice | sky130_fd_sc_hd cells only, 720 MOSFETs, a tapered driver chain per phase line |

## 2 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 V |
| VCM | input | 0.9 V analog ground from the system |
| VIN | input | 0.4 V to 1.4 V full scale |
| CLK | input | 10 MHz, 50 % duty |
| RST_N | input | active low, synchronised in clockgen; the frame sequence starts with 1A |
| TRIM[2:0] | input | static; tail current = Iunit x (7 + code), default code 7 |
| OUT0, OUT1 | output | 1.0 V p-p about VCM, driven in 1A only and valid at its end |
| FRAME | output | 0 throughout 1A and 1 throughout 1B, changes only while CLK is low |

OUT0 and OUT1 are driven only during 1A. The next stage must sample them
within 1A, and its switch may close on the CLK rising edge that starts the A
period.

## 3 Results

The table below gives the figures of this revision. Each names its bench and
whether it comes from the schematic (junction areas and wire loads taken from
the H0 extraction) or with the extracted H0 section. The taps figures come
from the sign-off run of CI on a clean clone (`make test`), the others from
single runs of `signoff sim` at the corner named. The taps decks run at a
0.2 ns step.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| Worst tap, typical | at most 0.3 % | 0.23 % | tt | taps, extracted H0 | met |
| Worst tap | at most 0.5 % | 0.23 %, 0.19 %, 0.33 % | tt, ss_cold, ff_hot | taps, extracted H0 | met |
| Taps within 1 %, 40 samples | at least 95 % | 40 of 40 | ss_cold | taps, extracted H0 | met |
| Worst tap at the trimmed code | at most 0.5 % | 0.24 %, 0.41 %, 0.34 % (codes 1, 4, 0) | tt, ss_cold, ff_hot | trim, extracted H0 | met |
| Trimmed supply, ss_cold and ff_hot over tt | 0.8 to 1.2 (goal) | 1.11, 1.07 | ss_cold, ff_hot | trim, extracted H0 | met |
| H0 worst tap, block alone | at most 0.5 % | 0.25 %, 0.34 %, 0.22 % | tt, ss_cold, ff_hot | h0_block, extracted | met |
| H0 offset, 40 samples, 3 sigma | within 4 mV | -2.5 mV to 0.4 mV | ss_cold | taps, extracted H0 | met |
| H1 offset, 40 samples, 3 sigma | within 4 mV | 1.0 mV to 3.7 mV | ss_cold | taps, extracted H0 | met |
| Systematic offset, H0 | within 4 mV | -0.26 mV, 2.37 mV | tt, ff_hot | taps, extracted H0 | met |
| Systematic offset, H1 | within 4 mV | -0.56 mV, -1.01 mV | tt, ff_hot | taps, extracted H0 | met |
| Phase margin, every loop phase | at least 55 deg | 67.7 deg worst | ss_cold | stability and stability_h0, extracted H0, in the sign-off run | met |
| Reference current after start-up | at least 2 uA | 9.96, 8.40, 11.87 uA | tt, ss_cold, ff_hot | startup | met |
| Supply power | under 3.0 mW | 1.64 mW | tt, code 7 | taps, extracted H0 | met |
| OTA gain at both window ends | at least 40 V/V | 29.8, 29.7, 15.6 V/V | tt, ss_cold, ff_hot | headroom | missed |
| OTA tail margin | at least 50 mV | 94.6, 80.0, 103.5 mV | tt, ss_cold, ff_hot | headroom | met |
| Phase edge at the switch gates | under 1 ns | 0.59, 0.92, 0.51 ns | tt, ss_cold, ff_hot | clockgen_loads, extracted H0, in the sign-off run | met |
| True to complement skew | within 0.2 ns | 0.07, 0.14, 0.06 ns | tt, ss_cold, ff_hot | clockgen_loads, extracted H0, in the sign-off run | met |

The H0 section passes its own sign-off (`signoff/h0_section.toml`: DRC,
LVS, extraction and its block row at all three corners). Every unmet row,
and every part not built yet, is listed with its figure or reason in
`signoff/pending`, which CI prints whole. The Design review, with its cases
and their runs, and the Design failures notes are kept in `doc/`.

![H0 section layout](doc/h0_section_layout.png)

## 4 Building and testing

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice and the sky130A kit under `PDK_ROOT`. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list.

- `make test` is the test command: the pytest suite of the measurement
  package `krihad`, a check that the generated stimulus is current, then
  `signoff run` on every configuration in `signoff/`, and finally
  `signoff/pending` in full. It fails when sign-off says FAIL or ERROR.
- `make sim` runs the taps bench at tt with `signoff sim` and prints the taps,
  offsets and power.
- `make layout` builds the H0 section's GDS into `build/layout/` with Magic,
  and `make layout-png` draws `doc/h0_section_layout.png` from it. The test
  command builds the layout before sign-off.
- `make datasheet` draws the datasheet's plots `doc/tap_error_by_code.png`
  and `doc/output_settling.png` with matplotlib, from the trim tables and the
  tt taps run under `RUN` (default `spec`, where `signoff run` leaves its
  runs), after the layout picture.
- `make convergence` runs the taps deck at its own step and at half of it
  over twice its length, at ss_cold and ff_hot.
- `make crossings` runs each block's decks at the crossings of the
  specification's supply, temperature and passive ranges
  (`review/crossings.toml`), and `make review` the design-review decks.

`.ci/run` installs the Python packages (numpy, scipy, pytest) and runs
`make test`. The stimulus files in `benches/stimulus/` are generated by
`python3 -m krihad.stimulus`.

One whole-macro taps run at the deck's 0.2 ns step takes about 7 CPU
minutes (7 min 16 s to 7 min 47 s of wall time at ff_hot, tt and ss_cold
on one ngspice thread, with other simulations on the machine), against 9 min
48 s at 0.1 ns at tt on an earlier revision. A whole CI run holds about 70 such runs (three corners,
40 mismatch samples and 24 trim runs). The last full CI run on record, on a
clean clone with 8 cores and an empty HOME, took 86 minutes (85 min 48 s,
of which 4777 s in the krihad configuration's rows), well over the 30
minutes aimed at. The step is
kept for accuracy (design review R22).
