# krihad datasheet

krihad is a hard macro on SKY130 (sky130A) that performs the first split of a
switched-capacitor Hadamard analysis filter bank. It samples one single-ended
input at 10 MS/s about a 0.9 V common mode and delivers two bands, each
decimated to 5 MS/s:

    OUT0 (sum band)         H0(z) = (1 + z^-1) / 2
    OUT1 (difference band)  H1(z) = (1 - z^-1) / 2

Tap 0 weights the newer sample x[2m] of frame m and tap 1 the older sample
x[2m-1]. The four OTAs are plain five-transistor amplifiers with a gain of
only 18 V/V to 64 V/V (headroom at the window ends, and the model bench's
open-loop sweep at tt). Every sampled charge exists twice, and an auxiliary
capacitor Ca stores the OTA input error while the estimate copy settles,
then sits in series with the OTA input while the output copy settles, so the
finite-gain residue falls as 1/A^2. The scheme follows "A Switched-Capacitor
Hadamard Filter Bank in 0.35 um CMOS" (M.Sc. thesis, in Portuguese),
Sections 2.1.2 and 2.1.3.

Figures in this datasheet come from transistor-level ngspice runs of the
whole macro, clock generator included, on the kit's models, with the kit's
standard cells simulated from a Magic extraction of their layouts. Each
figure names its bench and says whether the H0 section was simulated from
its schematic or from the extraction of its drawn layout. Figures marked as model figures
come from the charge model, and the noise figures are estimates.

## 1 Function

The macro holds five blocks, each one SPICE file in `circuits/`.

```
VIN --+--> delay: branches P and Q, one flip-around S/H each --------------> VD --+
      |                                                                          |
      +--> h0_section: even copies from VIN, odd copies from VD --------------> OUT0
      +--> h1_section: even copies from VIN, VD taken delay-free, inverting ---> OUT1
CLK, RST_N --> clockgen: synchroniser, frame latch, 1A 2A 1B 2B phases -------> FRAME
TRIM[2:0]  --> bias: self-biased core, start-up, trimmed OTA tail bias VBN
```

The delay holds the odd sample x[2m-1] on VD through 1B, 2B and the next 1A.
Its loop stays closed through the following 2A, when no section samples VD,
and a unit plate is switched onto VD then to keep the loop's phase margin.
Each section samples x[2m] from VIN in 1B, forms an estimate in 2B and
delivers its output in the following 1A. H1 takes VD delay-free and
inverting, so a swapped stored plate never carries its parasitic charge into
the feedback capacitor.

## 2 Pins

The macro has the pins below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 V |
| VCM | input | 0.9 V analog ground from the system, the output reference |
| VIN | input | 0.4 V to 1.4 V for full scale; held while CLK is high, changes only while CLK is low |
| CLK | input | 10 MHz, 50 % duty |
| RST_N | input | active low, asynchronous assertion, synchronised in clockgen |
| TRIM[2:0] | input | static; OTA tail current = Iunit x (9 + code / 2), default code 7 |
| OUT0, OUT1 | output | 1.0 V p-p about VCM, driven only in 1A and valid at its end |
| FRAME | output | 0 throughout 1A, 1 throughout 1B, changes only while CLK is low |

## 3 Operating conditions

The figures of Section 5 hold over the conditions below. Each output drives
the next stage, a 0.5 pF cap_mim_m3_1 through a transmission gate that is
closed in 1A.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VCM | | 0.9 | | V |
| Input range | 0.4 | | 1.4 | V |
| Output swing about VCM | -0.5 | | 0.5 | V |
| CLK frequency | | 10 | | MHz |
| Load on each output | | 0.5 | | pF |

The three sign-off corners are tt (typical, 1.80 V, 27 C), ss_cold (slow,
1.62 V, -20 C, resistors and capacitors high) and ff_hot (fast, 1.98 V,
85 C, resistors and capacitors low).

## 4 Timing

CLK high is phase 1 and CLK low is phase 2. clockgen makes the four phase
lines non-overlapping (shortest gaps 2.18 ns, 2.63 ns and 1.57 ns at tt,
ss_cold and ff_hot, clockgen_reset with `signoff sim` at each corner on
commit 0d20c83) and toggles FRAME once per CLK period, so a 200 ns frame
holds 1A, 2A, 1B and 2B. FRAME changes at the start of phase 2, while CLK is
low. The first frame after RST_N is released starts with 1A at the first CLK
rise after the release (clockgen_reset, releases from 45 ns before to 45 ns
after a rise; none nearer a rise than 5 ns was run).

VIN is sampled at the end of each CLK-high half, so it must hold its level
through that half and change only while CLK is low. The taps of Section 5
are measured with VIN changing in the middle of the CLK-low half. An input
that changes while CLK is high fails the typical tap limit: with VIN
stepping 10 ns after each CLK rise, the worst tap reads 0.39 % at tt
against 0.3 % (Design review findings, R40).

```
                 |<------ A period ------->|<------ B period ------->|
CLK         _____/'''''''''''''\___________/'''''''''''''\___________/''''
FRAME       _____________________/'''''''''''''''''''''''''\__________________
phase              1A          |    2A     |      1B      |    2B     |  1A
OUT0, OUT1  XXXXX== driven ====X------------- held on the pin ---------X== driven
                               ^ valid at the CLK falling edge
SAMPLE      _____/'''''''''''''\_______________________________________/''''
READY       ________________________________ ... ___/'''''''''''''''''''''''''''
```

OUT0 and OUT1 are driven only during 1A and settle before its end. The next
stage must sample them within the CLK-high half of the A period and open its
switch on the CLK falling edge, which comes at least 1.42 ns before the
macro's own 1A line falls (logic bench on the transistor-level clockgen at
tt, CI run of commit 63218bb). The macro's output is read 0.5 ns before that edge in every bench. The
plot below shows OUT0 and OUT1 in the 1A with the largest step at tt, as the
distance from their value at the read edge (taps, extracted H0, in the
sign-off run of CI before the delay's output switch and hold driver
changed; the CI run of commit 63218bb reads a tail of 0.30 mV at tt). After a full-scale step of OUT0, both outputs are
within 0.5 mV from 41.3 ns after the CLK rise and move by less than 0.3 mV
over the last 5 ns.

![Output settling in 1A](output_settling.png)

The digital side of this interface is krihad_seq (`rtl/krihad_seq.sv`). From
CLK, RST_N and FRAME it gives SAMPLE, high in the CLK-high half of each A
period, and READY, which rises at the start of the 16th whole frame after
reset is released and stays high. SAMPLE rises with CLK, while clockgen's
previous phase-2 line still falls through its drivers (1.49 ns of overlap at
tt); OUT is not driven then and holds its last value on the pin. krihad_seq
acts on nothing inside the macro.

## 5 Performance

The table below gives every row of the specification, with the H0 section
simulated from its extracted layout where the run says so. The figures
come from the sign-off run of the CI run of commit 63218bb on a clean
clone with an empty HOME (`make test`, 58 minutes on 8 cores, README
Section 4.1), and the H0 section's own row from the same run's H0
sign-off, except where the Run column names commit 027669e: the bias core
changed after that CI run (Section 6), and the rows that it moves were read
again with `signoff sim` on the circuits of that commit, at the corners
that the cell gives. The 40 mismatch samples run the taps deck on its own shorter
stimulus, six frames a branch (README Section 4), and the tap rows at the
corners on the whole grid of 18. The second-stimulus row runs the same kind
of stimulus on its second seed with 36 frames a branch, at tt.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Worst tap error | at most 0.5 % | 0.23 % | 0.39 % | 0.32 % | taps, extracted H0; ss_cold and ff_hot on 027669e |
| Worst tap error, typical | at most 0.3 % | 0.23 % | | | taps, extracted H0 |
| Worst tap error, typical, second stimulus | at most 0.3 % | 0.27 % | | | taps_seed11, extracted H0 |
| Taps within 1 %, 40 mismatch samples | at least 95 % | | 40 of 40 | | taps, extracted H0 |
| H0 offset, 40 samples, mean +- 3 sigma | within 4 mV | | -2.7 mV to 0.5 mV | | taps, extracted H0 |
| H1 offset, 40 samples, mean +- 3 sigma | within 4 mV | | 0.0 mV to 3.4 mV | | taps, extracted H0 |
| H0 systematic offset | within 4 mV | 1.01 mV | -1.06 mV | 3.34 mV | taps, extracted H0; ss_cold and ff_hot on 027669e |
| H1 systematic offset | within 4 mV | -1.90 mV | 1.54 mV | -3.24 mV | taps, extracted H0; ss_cold and ff_hot on 027669e |
| Phase margin, every loop phase | at least 55 deg | 78.4 deg | 68.3 deg | 74.1 deg | stability and stability_h0, extracted H0, 027669e |
| Reference current after start-up | at least 2 uA | 9.93 uA | 8.98 uA | 11.06 uA | startup, 027669e |
| Supply power, code 7 | at most 3.0 mW | 1.46 mW | | | taps, extracted H0 |
| Worst tap at the trimmed code | at most 0.5 % | 0.25 % (code 0) | 0.47 % (code 5) | 0.30 % (code 0) | trim, extracted H0, make trim-crossings on 027669e |
| Trimmed supply over tt (goal) | 0.8 to 1.2 | | 1.10 | 1.13 | trim, extracted H0, make trim-crossings on 027669e |
| Trimmed supply over tt, highest and lowest of the corners and crossings (goal at ff, 1.98 V, -20 C) | 0.8 to 1.2 | 1.184 at ff, 1.98 V, -20 C, passives low, and 0.894 at ss, 1.98 V, 85 C; both meet the goal | | | trim, extracted H0, make trim-crossings on 027669e |
| H0 section alone, worst tap | at most 0.5 % | 0.17 % | 0.29 % | 0.31 % | h0_block, extracted |
| OTA gain at both window ends | at least 40 V/V | 30.6 V/V | 27.1 V/V | 17.7 V/V | headroom, schematic OTA, 027669e |
| OTA tail margin | at least 50 mV | 81.1 mV | 60.4 mV | 99.0 mV | headroom, schematic OTA, 027669e |
| Unit capacitor over the OTA input gate capacitance | at least 10 | 12.0 | 13.4 | 10.5 | headroom, schematic OTA, 027669e |
| Phase edge at the switch gates | under 1 ns | 0.61 ns | 0.94 ns | 0.52 ns | clockgen_loads, extracted H0 |
| True to complement skew | within 0.2 ns | 0.09 ns | 0.14 ns | 0.08 ns | clockgen_loads, extracted H0 |
| Model against transistors, worst tap | at most 0.1 points | 0.037 | 0.051 | 0.086 | model, extracted H0 |
| Logic bench failures | 0 | 0 of 17064 checks | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Routed setup slack, slow and fast Liberty | at least 0 ns | 9.388 ns | | | flow |
| Routed hold slack, slow and fast Liberty | at least 0 ns | 0.171 ns | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |
| Worst tap error at 20 MS/s (stretch) | at most 0.5 % | 3.20 % | 13.16 % | 1.25 % | taps20, extracted H0; ss_cold on 027669e |
| SNR estimate, full-scale sine (stretch) | at least 60 dB | 59.1 dB | 60.4 dB | 57.8 dB | model, extracted H0 |

The trimmed tap at ss_cold reads 0.47 %, inside the limit by a small
margin, because the trim picks the lowest code that passes; code 4 reads
0.52 % there (Section 6).

The logic, flow and trim-ratio rows have no transistor corner of their own.
The flow times the routed sequencer at the kit's ss_n40C_1v60 and
ff_100C_1v95 Liberty corners with a 5 % derate, and its setup slack is set
by the RST_N input bound, the CLK paths having about 42 ns.

## 6 Trim

TRIM[2:0] sets the OTA tail current in eight steps of 0.5 units from 9
units at code 0 to 12.5 at code 7. The trim bench scans the codes up from 0
at each corner, three at a time in code order, and picks the lowest that
meets the corner's tap limit (0.3 % at tt, 0.5 % elsewhere); codes above it
that had already started are run out and listed. The sign-off run holds
tt, ss_cold, ff_hot and ff, 1.98 V, -20 C, passives low. `make
trim-crossings` runs the same bench at the three corners and at the other
crossings of 1.62 V and 1.98 V with -20 C and 85 C, fast and slow
transistors with the passives following their process. The table below
gives that run on the circuits of commit 027669e (trim, extracted H0; its
ss_cold and ff_hot ran in a second `signoff sim` call of the same
configuration). A
picked code holds only at the supply and temperature where it was picked;
elsewhere the macro runs at the default code 7, whose taps Section 5
gives.

| Corner | Code | Worst tap | Supply | Over tt |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0 | 0.25 % | 0.609 mA | 1 |
| ss_cold: ss, 1.62 V, -20 C, passives high | 5 | 0.47 % | 0.668 mA | 1.096 |
| ss, 1.98 V, -20 C, passives high | 0 | 0.23 % | 0.563 mA | 0.923 |
| ss, 1.62 V, 85 C, passives high | 5 | 0.48 % | 0.643 mA | 1.055 |
| ss, 1.98 V, 85 C, passives high | 0 | 0.22 % | 0.545 mA | 0.894 |
| ff, 1.62 V, -20 C, passives low | 0 | 0.33 % | 0.699 mA | 1.148 |
| ff, 1.98 V, -20 C, passives low | 0 | 0.12 % | 0.721 mA | 1.184 |
| ff, 1.62 V, 85 C, passives low | 0 | 0.23 % | 0.669 mA | 1.098 |
| ff_hot: ff, 1.98 V, 85 C, passives low | 0 | 0.30 % | 0.690 mA | 1.132 |

At ss_cold codes 0 to 4 read 0.83 %, 0.74 %, 0.65 %, 0.58 % and 0.52 %.
At tt every code that ran meets the typical limit, code 0 included: the
worst tap there is H0's even tap, a static error that moves by at most
0.012 points over codes 0 to 2, so tt's pick is the bottom of the range,
and so is every fast die's, which settles easily. A fast die's ratio is
therefore the bias current's spread at equal code. The trimmed supply is
highest at ff, 1.98 V, -20 C, passives low, at 1.184 times tt's, and lowest
at ss, 1.98 V, 85 C, at 0.894: every corner and crossing meets the goal of
0.8 to 1.2. The whole corner by code table is `make trim-table`,
recorded in `doc/trim/` and read by `make datasheet`. It has not been run
on this revision, so no table is recorded yet, and the plot below is that
of an earlier revision's trim bench, which ran every code; it predates this
revision's trim range, bias core, OTA pair and the extracted standard
cells.

![Tap error and supply current against trim code](tap_error_by_code.png)

## 7 Power

At tt, 1.80 V and the default code 7 the macro draws 1.46 mW (taps), clock
generator included. At the trimmed codes the supply current is given in
Section 6.

## 8 Model and noise estimate

`krihad/model.py` is a phase-by-phase charge model of the macro. It takes
the OTA's open-loop transfer, gm and tail current across the output window,
the charge that each kind of switch leaves as it opens, the on-resistances of
the tg and tgw gates, the phase start after the CLK edge from a clock
generator run, and the capacitances from short block runs and from the
sign-off netlist, including the extraction of the drawn H0. It predicts the
four taps and the two offsets from the taps stimulus. Each OTA's charge
settles through real poles in cascade: the loop pole, the RC of a unit
plate through its two switches where charge is transferred, the RC of VD
onto H0's odd plates in 1B, and the RC of each output through the pin onto
the next stage's plate in 1A. The model bench runs the taps deck itself and
compares the two tap by tap. The table below gives both at each corner
(model bench, extracted H0, CI run of commit 63218bb).

| Tap | Model tt | Transistors tt | Model ss_cold | Transistors ss_cold | Model ff_hot | Transistors ff_hot |
|---|---|---|---|---|---|---|
| H0 tap 0 | 0.50105 | 0.50113 | 0.49978 | 0.49959 | 0.50026 | 0.50017 |
| H0 tap 1 | 0.50020 | 0.50011 | 0.49833 | 0.49816 | 0.49886 | 0.49843 |
| H1 tap 0 | 0.50064 | 0.50066 | 0.49872 | 0.49853 | 0.49980 | 0.49963 |
| H1 tap 1 | -0.50081 | -0.50062 | -0.49890 | -0.49865 | -0.49961 | -0.49967 |
| H0 offset (mV) | -5.39 | 1.01 | 1.37 | -1.08 | -14.59 | 3.46 |
| H1 offset (mV) | -3.90 | -1.90 | 1.82 | 1.52 | -11.91 | -3.25 |

The model bench's gap, the difference between the model's and the
transistors' worst tap error, is 0.037 points at tt, 0.051 at ss_cold and
0.086 at ff_hot (model bench, extracted H0), against 0.1; the widest single
tap is H0's older tap at ff_hot, 0.00043 apart. The offsets are not yet
predicted: the model takes the switch charge from isolated switches onto
1 pF and has no phase-line coupling of the drawn H0.

The table below gives the poles and the phase start that the model bench
read at each corner.

| Corner | Phase start after CLK | 1B sampling RC | 1A output-pin RC (H0) |
|---|---|---|---|
| tt | 3.87 ns | 0.90 ns | 0.58 ns |
| ss_cold | 4.92 ns | 4.53 ns | 2.92 ns |
| ff_hot | 2.87 ns | 0.45 ns | 0.29 ns |

A planted fault shows that the model follows the circuit. With the OTA's
input pair entered at a tenth of its width (the patch
`tests/faults/ota_pair_width_slip.patch`, applied to a copy), the model
bench at tt predicts H1's tap 0 at 0.44264 against 0.50067 without the
fault and H0's tap 0 at 0.45980 against 0.50107, and the transistors of the
same copy read 0.43213 and 0.50370 (model bench on a patched copy of
commit 17c3563, once, against the model run of that commit's CI run). The
model's tap error moves from 0.21 % to 11.5 %, and its gap to the
transistors widens to 8.78 points.

The noise estimate adds the kT/C of every sampling event and the OTA noise
from .noise runs of the sections and the delay held in each phase. ngspice
has no periodic noise analysis, so these figures are estimates.

| Corner | OUT0 noise | OUT1 noise | SNR, full-scale sine |
|---|---|---|---|
| tt | 368 uV rms | 392 uV rms | 59.1 dB |
| ss_cold | 316 uV rms | 336 uV rms | 60.4 dB |
| ff_hot | 426 uV rms | 458 uV rms | 57.8 dB |

The largest terms at tt, for OUT0 and OUT1, are the noise frozen on Ca and
Cf_o at the end of the estimate phase 2B (273 uV and 297 uV) and the noise
of the output phase 1A at the next stage's capacitor (217 uV and 227 uV). The OTA's
flicker noise is counted in both, although correlated double sampling
between 2B and 1A cancels most of it, so the estimate errs high.

## 9 Layout

The H0 section is drawn (`layout/h0_section.tcl`, 705.1 um x 200.8 um) and
passes DRC and LVS in its own sign-off, `signoff/h0_section.toml`. The macro
benches simulate it from its extraction. H1, the delay, bias and clockgen
are simulated from their schematics, with H1's wire loads taken from the H0
extraction. The sequencer krihad_seq is placed and routed on sky130hd in a
60 um x 60 um die (74 cells, flow).

![H0 section layout](h0_section_layout.png)

## 10 Unmet rows

The rows below are not met. Each stays on the pending list that CI prints.
The sign-off run of the CI run of commit 63218bb gave SIGNOFF OPEN: of its
24 spec items it missed one, ota_gain (17.8 V/V at ff_hot, against
40 V/V), which is pending, and it passed its four goals and the three
planted faults; the stretch rows (20 MS/s taps, SNR estimate) are
printed as notes, and the project's own rows below that carry no sign-off
key are not judged by it. The goal on the trimmed supply at ff, 1.98 V,
-20 C, passives low came after that run; on the circuits of commit 027669e
it reads 1.184, within 1.2 (Section 6), and it is not among the unmet rows.
Figures below that name commit 027669e come from `signoff sim` and the
make targets on its circuits.

| Row | Best figure | Reason |
|---|---|---|
| OTA gain at both window ends | 30.6 V/V at tt, 27.1 V/V at ss_cold, 17.7 V/V at ff_hot (027669e), against 40 V/V | The pair runs out of drain-source room at a 0.4 V output at ff_hot and the lvt mirror out of headroom at 1.4 V at ss_cold. The compensation keeps every tap within its limit at this gain. |
| OTA tail margin at the range crossings (design review) | 41.3 mV at ss, 1.62 V, -20 C, passives low, against 50 mV; 60.4 mV at ss_cold (027669e) | The pair, narrowed for the unit capacitor's ten times, needs more gate-source voltage, and the low resistor raises the tail current. |
| SNR estimate (stretch) | 59.1 dB at tt, 60.4 dB at ss_cold, 57.8 dB at ff_hot | The OTA noise frozen on Ca in 2B is the largest term. |
| Worst tap at 20 MS/s (stretch) | 3.20 % at tt, 13.16 % at ss_cold (027669e), 1.25 % at ff_hot, against 0.5 % | At 20 MHz each phase lasts under 25 ns, and the outputs are still moving over the last 5 ns before the read. The macro is designed for 10 MS/s. The default code carries 11 % and 20 % less tail current at tt and ff_hot than with the previous bias core, which read 2.25 % and 0.60 % there (CI run of commit 0d20c83). |
| VD sampling and output tail (design review) | H0 tap 1 0.076 points under tap 0 on the block alone at ss_cold, against 0.05, and an output tail of 3.02 mV at ss_cold (027669e), against 0.5 mV | The gap lies in the drawn H0's odd path. The tail is the sections' own settling in 1A. |
| Taps against a second stimulus seed (design review) | 0.076 points at tt and 0.167 points at ss_cold on H0 tap 1, against 0.03 (make seeds on the revision with the 54/0.5 pair, not run on this one) | The fit of 18 frames a branch does not hold the outputs' history, whose weight is about 0.001. |
| Taps deck step (design review) | 0.72 mV at tt and 0.67 mV at ff_hot on the H0 offset between the 0.2 ns and 0.1 ns steps, against 0.1 mV; the taps agree within 0.02 points (make convergence on the revision with the 54/0.5 pair, not run on this one) | A tighter charge tolerance took about 2.4 times the CPU time. |
| Switch charge balance (design review) | 1.1 fC in the N channel against 10 fC in the P at 0.9 V | A balancing N would be 43 um wide. The dummies are sized to the charge that each gate leaves. |
| Typical tap margin (design review) | 0.226 % on the taps stimulus and 0.275 % on its second seed at tt, against 0.3 % | A larger Cf_e plate lowers both H0 taps, but moves the odd tap at ss_cold and ff_hot towards its limit. |
| CI time | 839.5 CPU minutes and 116 minutes on 8 cores (CI run of commit 8d8957e), against 200 CPU minutes; 393 and 58 in the CI run of commit 63218bb | 43 taps runs (40 of them on the mismatch samples' shorter stimulus), one taps_seed11 run, 17 trim runs and 27 model runs; on 2 cores this would take at least 420 minutes, over CI's 120. The H0 block alone, which the bias change does not touch, took 10.21 CPU minutes a run against 6.16, so most of the rise is the machine (README, Section 4.1). |
