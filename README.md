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
| h0_section | h0_section.spice | compensated sum section, 1 pF unit capacitors, Cf_o = 2 Cu |
| h1_section | h1_section.spice | as h0_section, odd sample taken delay-free and inverting from VD |
| bias | bias.spice | beta-multiplier loop on res_high_po with an lvt and a regular-threshold device, start-up, 3-bit tail trim, 4 pF VCM decoupling |
| clockgen | clockgen.spice | sky130_fd_sc_hd cells only, 194 MOSFETs |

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

The table below gives the first-cut figures. All come from the schematic, with
junction areas and estimated wire loads, in `signoff run signoff/krihad.toml`; each row
names its bench.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| Worst tap, typical | at most 0.3 % | 0.18 % | tt | taps | met |
| Worst tap | at most 0.5 % | 0.18 %, 1.84 %, 0.34 % | tt, ss_cold, ff_hot | taps | missed at ss_cold |
| H0 output offset, mean and 3 sigma of 40 samples | within 4 mV | 4.71 mV | ss_cold | taps | missed |
| H1 output offset, mean and 3 sigma of 40 samples | within 4 mV | 9.01 mV | ss_cold | taps | missed |
| Samples with every tap within 1 % | at least 38 of 40 | 0 of 40 | ss_cold | taps | missed |
| Phase margin, every OTA in every loop phase | at least 55 deg | 80.4 deg worst | ff_hot | stability | met |
| Reference current after start-up, worse of ramp and dead-state runs | at least 2 uA | 8.40 uA worst | ss_cold | startup | met |
| Supply power | under 3.0 mW | 1.07 mW | tt, code 7 | taps | met |
| Worst tap after trim | at most 0.5 % | 0.22 % (code 2), 1.84 % (code 7), 0.32 % (code 6) | tt, ss_cold, ff_hot | trim | missed at ss_cold |
| Trimmed supply against tt | 0.8 to 1.2 | 1.22, 1.68 | ss_cold, ff_hot | trim | missed |
| Worst tap at 20 MS/s (stretch) | at most 0.5 % | 2.06 % to 38.2 % | all corners | taps20 | missed |

The output offset at tt, which no row holds, is 21 mV on OUT0 and 23 mV on
OUT1 (taps at tt); its cause is in `doc/failures.rst`.

Every other row of the specification, and every part not built yet, is listed
with its figure or reason in `signoff/pending`, which CI prints whole.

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

`.ci/run` installs the Python packages (numpy, scipy, pytest) and runs
`make test`. The stimulus files in `benches/stimulus/` are generated by
`python3 -m krihad.stimulus`.

One whole-macro taps run at ss_cold with the deck's final options (0.5 ns
output step, default tolerances) took 133 s on one ngspice thread
(`signoff sim signoff/krihad.toml taps --corner ss_cold --samples 0`, with
four other simulations on the machine), against the 2 CPU minutes planned. A
whole `signoff run` of the configuration took 21 minutes of wall time on
8 cores for its simulations.
