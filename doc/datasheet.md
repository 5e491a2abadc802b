# krihad datasheet

krihad is a hard macro on SKY130 (sky130A) that performs the first split of a
switched-capacitor Hadamard analysis filter bank. It samples one single-ended
input at 10 MS/s about a 0.9 V common mode and delivers two bands, each
decimated to 5 MS/s:

    OUT0 (sum band)         H0(z) = (1 + z^-1) / 2
    OUT1 (difference band)  H1(z) = (1 - z^-1) / 2

Tap 0 weights the newer sample x[2m] of frame m and tap 1 the older sample
x[2m-1]. The four OTAs are plain five-transistor amplifiers with a gain of
only 15 V/V to 70 V/V (headroom at the window ends, and the model bench's
open-loop sweep at tt). Every sampled charge exists twice, and an auxiliary
capacitor Ca stores the OTA input error while the estimate copy settles,
then sits in series with the OTA input while the output copy settles, so the
finite-gain residue falls as 1/A^2. The scheme follows "A Switched-Capacitor
Hadamard Filter Bank in 0.35 um CMOS" (M.Sc. thesis, in Portuguese),
Sections 2.1.2 and 2.1.3.

Figures in this datasheet come from transistor-level ngspice runs of the
whole macro, clock generator included, on the kit's models. Each figure names
its bench and says whether the H0 section was simulated from its schematic
or from the extraction of its drawn layout. Figures marked as model figures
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
| VIN | input | 0.4 V to 1.4 V for full scale |
| CLK | input | 10 MHz, 50 % duty |
| RST_N | input | active low, asynchronous assertion, synchronised in clockgen |
| TRIM[2:0] | input | static; OTA tail current = Iunit x (7 + code), default code 7 |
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
lines non-overlapping (shortest gaps 2.07 ns, 2.77 ns and 1.54 ns at tt,
ss_cold and ff_hot, clockgen_reset) and toggles FRAME once per CLK period, so a 200 ns frame
holds 1A, 2A, 1B and 2B. FRAME changes at the start of phase 2, while CLK is
low. The first frame after RST_N is released starts with 1A, at most 99.9 ns
after the release (clockgen_reset).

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
switch on the CLK falling edge, which comes at least 1.56 ns before the
macro's own 1A line falls (logic bench on the transistor-level clockgen at
tt). The macro's output is read 0.5 ns before that edge in every bench. The
plot below shows OUT0 and OUT1 in the 1A with the largest step at tt, as the
distance from their value at the read edge (taps, extracted H0, in the
sign-off run of CI). After a full-scale step of OUT0, both outputs are
within 0.5 mV from 41.3 ns after the CLK rise and move by less than 0.3 mV
over the last 5 ns.

![Output settling in 1A](output_settling.png)

The digital side of this interface is krihad_seq (`rtl/krihad_seq.sv`). From
CLK, RST_N and FRAME it gives SAMPLE, high in the CLK-high half of each A
period, and READY, which rises at the start of the 16th whole frame after
reset is released and stays high. SAMPLE rises with CLK, while clockgen's
previous phase-2 line still falls through its drivers (1.58 ns of overlap at
tt); OUT is not driven then and holds its last value on the pin. krihad_seq
acts on nothing inside the macro.

## 5 Performance

The table below gives every row of the specification, with the H0 section
simulated from its extracted layout where the run says so. The taps,
start-up, headroom, stability and clock-load figures come from the sign-off
run of CI on a clean clone (`make test`, 100 minutes on 8 cores), which
also reproduced every trim, 20 MS/s, model, logic and flow figure below
from single runs of `signoff sim` at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Worst tap error | at most 0.5 % | 0.23 % | 0.19 % | 0.33 % | taps, extracted H0 |
| Worst tap error, typical | at most 0.3 % | 0.23 % | | | taps, extracted H0 |
| Taps within 1 %, 40 mismatch samples | at least 95 % | | 40 of 40 | | taps, extracted H0 |
| H0 offset, 40 samples, mean +- 3 sigma | within 4 mV | | -2.5 mV to 0.4 mV | | taps, extracted H0 |
| H1 offset, 40 samples, mean +- 3 sigma | within 4 mV | | 1.0 mV to 3.7 mV | | taps, extracted H0 |
| H0 systematic offset | within 4 mV | -0.26 mV | -1.00 mV | 2.37 mV | taps, extracted H0 |
| H1 systematic offset | within 4 mV | -0.56 mV | 2.23 mV | -1.01 mV | taps, extracted H0 |
| Phase margin, every loop phase | at least 55 deg | | 67.7 deg (worst corner) | | stability and stability_h0, extracted H0 |
| Reference current after start-up | at least 2 uA | 9.96 uA | 8.40 uA | 11.87 uA | startup |
| Supply power, code 7 | at most 3.0 mW | 1.64 mW | | | taps, extracted H0 |
| Worst tap at the trimmed code | at most 0.5 % | 0.24 % (code 1) | 0.41 % (code 4) | 0.34 % (code 0) | trim, extracted H0 |
| Trimmed supply over tt (goal) | 0.8 to 1.2 | | 1.11 | 1.07 | trim, extracted H0 |
| H0 section alone, worst tap | at most 0.5 % | 0.25 % | 0.34 % | 0.22 % | h0_block, extracted |
| OTA gain at both window ends | at least 40 V/V | 29.8 V/V | 29.7 V/V | 15.6 V/V | headroom, schematic OTA |
| OTA tail margin | at least 50 mV | 94.6 mV | 80.0 mV | 103.5 mV | headroom, schematic OTA |
| Phase edge at the switch gates | under 1 ns | 0.59 ns | 0.92 ns | 0.51 ns | clockgen_loads, extracted H0 |
| True to complement skew | within 0.2 ns | 0.07 ns | 0.14 ns | 0.06 ns | clockgen_loads, extracted H0 |
| Model against transistors, worst tap | at most 0.1 points | 0.034 | 0.356 | 0.066 | model, extracted H0 |
| Logic bench failures | 0 | 0 of 17064 checks | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Routed setup slack, slow and fast Liberty | at least 0 ns | 9.388 ns | | | flow |
| Routed hold slack, slow and fast Liberty | at least 0 ns | 0.171 ns | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |
| Worst tap error at 20 MS/s (stretch) | at most 0.5 % | 0.91 % | 11.5 % | 0.52 % | taps20, extracted H0 |
| SNR estimate, full-scale sine (stretch) | at least 60 dB | 59.9 dB | no estimate | 58.4 dB | model, extracted H0 |

The logic, flow and trim-ratio rows have no transistor corner of their own.
The flow times the routed sequencer at the kit's ss_n40C_1v60 and
ff_100C_1v95 Liberty corners with a 5 % derate, and its setup slack is set
by the RST_N input bound, the CLK paths having about 42 ns.

## 6 Trim

TRIM[2:0] sets the OTA tail current in eight steps. The trim bench runs the
whole macro at every code and picks the lowest code that meets the corner's
tap limit (0.3 % at tt, 0.5 % elsewhere). The table below gives the worst
tap error and the supply current at each code (trim, extracted H0).

| Code | tt error | tt supply | ss_cold error | ss_cold supply | ff_hot error | ff_hot supply |
|---|---|---|---|---|---|---|
| 0 | 0.32 % | 0.498 mA | 1.46 % | 0.418 mA | **0.34 %** | **0.598 mA** |
| 1 | **0.24 %** | **0.558 mA** | 1.02 % | 0.468 mA | 0.35 % | 0.670 mA |
| 2 | 0.22 % | 0.618 mA | 0.73 % | 0.519 mA | 0.34 % | 0.742 mA |
| 3 | 0.21 % | 0.677 mA | 0.54 % | 0.568 mA | 0.33 % | 0.814 mA |
| 4 | 0.23 % | 0.737 mA | **0.41 %** | **0.619 mA** | 0.34 % | 0.884 mA |
| 5 | 0.21 % | 0.796 mA | 0.32 % | 0.668 mA | 0.33 % | 0.955 mA |
| 6 | 0.22 % | 0.854 mA | 0.24 % | 0.717 mA | 0.33 % | 1.026 mA |
| 7 | 0.23 % | 0.913 mA | 0.19 % | 0.765 mA | 0.33 % | 1.096 mA |

The code picked at each corner is in bold: 1 at tt, 4 at ss_cold and 0 at
ff_hot. The supply current at the picked code is 1.11 times the typical
one at ss_cold and 1.07 times at ff_hot, within the goal of 0.8 to 1.2.

![Tap error and supply current against trim code](tap_error_by_code.png)

## 7 Power

At tt, 1.80 V and the default code 7 the macro draws 1.64 mW (taps), clock
generator included. At the trimmed codes the supply current is given in
Section 6.

## 8 Model and noise estimate

`krihad/model.py` is a phase-by-phase charge model of the macro. It takes
the OTA's open-loop transfer, gm and tail current across the output window,
the charge that each kind of switch leaves as it opens, the tg on-resistance
and the capacitances from short block runs and from the sign-off netlist,
including the extraction of the drawn H0, and predicts the four taps and the
two offsets from the taps stimulus. The model bench runs the taps deck
itself and compares the two tap by tap.

| Tap | Model tt | Transistors tt | Model ss_cold | Transistors ss_cold | Model ff_hot | Transistors ff_hot |
|---|---|---|---|---|---|---|
| H0 tap 0 | 0.50098 | 0.50113 | 0.50118 | 0.50031 | 0.49958 | 0.49969 |
| H0 tap 1 | 0.50053 | 0.50043 | 0.50085 | 0.49907 | 0.49868 | 0.49835 |
| H1 tap 0 | 0.50084 | 0.50101 | 0.50090 | 0.50031 | 0.49975 | 0.49965 |
| H1 tap 1 | -0.50095 | -0.50107 | -0.50112 | -0.50053 | -0.49954 | -0.49966 |
| H0 offset (mV) | -4.40 | -0.26 | 1.54 | -1.00 | -12.76 | 2.37 |
| H1 offset (mV) | -2.91 | -0.56 | 1.97 | 2.23 | -10.11 | -1.01 |

The largest gap between a model tap and the transistors' tap is 0.034
points at tt, 0.356 at ss_cold and 0.066 at ff_hot (model bench, extracted
H0), against 0.1. At ss_cold the model reads every tap high, because the
transistor outputs are still settling at the read edge with a slower tail
than the model's two poles. The offsets are not yet predicted: the model
misses them by up to 15 mV, because it takes the switch charge from isolated
switches onto 1 pF and has no phase-line coupling of the drawn H0.

The noise estimate adds the kT/C of every sampling event and the OTA noise
from .noise runs of the sections and the delay held in each phase. ngspice
has no periodic noise analysis, so these figures are estimates.

| Corner | OUT0 noise | OUT1 noise | SNR, full-scale sine |
|---|---|---|---|
| tt | 331 uV rms | 356 uV rms | 59.9 dB |
| ss_cold | no estimate | no estimate | no estimate |
| ff_hot | 394 uV rms | 426 uV rms | 58.4 dB |

At ss_cold the estimate does not converge: 5.7 % of one phase's noise power
lies above the 100 GHz top of its sweep, so no figure is given. The largest
terms at tt, for OUT0 and OUT1, are the noise frozen on Ca and Cf_o at the
end of the estimate phase 2B (250 uV and 275 uV) and the noise of the output
phase 1A at the next stage's capacitor (187 uV and 197 uV). The OTA's
flicker noise is counted in both, although correlated double sampling
between 2B and 1A cancels most of it, so the estimate errs high.

## 9 Layout

The H0 section is drawn (`layout/h0_section.tcl`, 693.0 um x 200.8 um) and
passes DRC and LVS in its own sign-off, `signoff/h0_section.toml`. The macro
benches simulate it from its extraction. H1, the delay, bias and clockgen
are simulated from their schematics, with H1's wire loads taken from the H0
extraction. The sequencer krihad_seq is placed and routed on sky130hd in a
60 um x 60 um die (74 cells, flow).

![H0 section layout](h0_section_layout.png)

## 10 Unmet rows

The rows below are not met. Each stays on the pending list that CI prints.

| Row | Best figure | Reason |
|---|---|---|
| OTA gain at both window ends | 29.8 V/V at tt, 29.7 V/V at ss_cold, 15.6 V/V at ff_hot, against 40 V/V | The pair runs out of drain-source room at a 0.4 V output at ff_hot and the lvt mirror out of headroom at 1.4 V at ss_cold. The compensation keeps every tap within its limit at this gain. |
| Model against transistors | 0.356 points at ss_cold, against 0.1 | At ss_cold the outputs are still settling at the read edge with a tail slower than the model's two poles. tt and ff_hot meet the row. |
| SNR estimate (stretch) | 59.9 dB at tt, 58.4 dB at ff_hot, none at ss_cold, against 60 dB | The OTA noise frozen on Ca in 2B is the largest term. The ss_cold estimate does not converge within its sweep. |
| Taps deck step (design review) | 0.013 points and 0.72 mV at ff_hot between the 0.2 ns and 0.1 ns steps, against 0.02 points and 0.1 mV | The finer step would add about a third to every taps run. |
| Switch charge balance (design review) | 1.1 fC in the N channel against 10 fC in the P at 0.9 V | A balancing N would be 43 um wide. The dummies are sized to the charge that each gate leaves. |
| Standard-cell junctions | not simulated | The kit's standard-cell netlists carry no junction areas, so clockgen runs without them. |
| Worst tap at 20 MS/s (stretch) | 0.91 % at tt, 11.5 % at ss_cold, 0.52 % at ff_hot, against 0.5 % | At 20 MHz each phase lasts under 25 ns, and the outputs are still moving by 12 mV to 42 mV over the last 5 ns before the read. The macro is designed for 10 MS/s. |
| CI time | 100 minutes on 8 cores, against 30 minutes aimed at | A whole run holds 73 whole-macro taps runs of about 7 CPU minutes. |
| Operating point of the macro decks | transient fallback | The taps, taps20 and clockgen_loads decks reach their operating point only through ngspice's transient ramp, because the extracted H0's dummy plates have no DC path. Their fits skip the start-up frames. |
