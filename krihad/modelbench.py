# ------------------------------------------------------------------------------
# modelbench.py: model parameters, prediction and transistor comparison
# ------------------------------------------------------------------------------
"""Sign-off model bench.

Short block simulations at the corner give the model its parameters: the
OTA's transfer, gm and tail current over the window and its input
capacitances (benches/model/ota_dc.sp), the charge that each kind of switch
leaves as it opens against the held level (a deck written here), and the
MIM plates, switch terminal loads and on-resistances (benches/model/caps.sp),
and the phase start after its CLK edge (benches/model/phases.sp). Wiring
comes from the sign-off netlist: the extraction of the drawn H0, the wire
loads of the schematic blocks. The model then predicts the four taps and both
offsets from the taps stimulus, and the taps deck is run for the
comparison. Prints the model's figures, the transistors' and tap_gap_pp,
and the noise estimate with snr_db.
"""

import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from krihad import model, noise, stimulus, taps
from krihad.simulate import ROOT, SimulationError, run_deck, signoff_environment
from krihad.waveform import WaveformError

DECKS = ROOT / "benches" / "model"
TAPS_DECK = ROOT / "benches" / "taps.sp"
TOP = ROOT / "circuits" / "krihad.spice"
NEXT_STAGE = ROOT / "benches" / "taps_netlist.spice"

SWITCH_LEVELS = (0.4, 0.65, 0.9, 1.15, 1.4)
SWITCH_KINDS = {             # switch, dummy on the holding side, far side
    "sum_pair":   ("tg",  "tgd",       "cap"),
    "plate_pair": ("tg",  "tgd",       "source"),
    "delay_pair": ("tg",  "tgd_delay", "source"),
    "reset_wide": ("tgw", None,        "source"),
    "small":      ("tgs", None,        "cap"),
    "bare":       ("tg",  None,        "source"),
}
# widths of N and P per switch terminal, both ends of a dummy on its node
SWITCH_WIDTHS = {"tg": (4.5, 9.0), "tgw": (13.5, 27.0), "tgs": (0.42, 0.84),
                 "tgd": (2.6, 7.0), "tgd_delay": (6.0, 10.0)}

SECTION_NETS = {"sum": "sum", "x": "x", "amp": "amp", "out": "out",
                "even_est": "ee", "even_out": "eo", "even_est_top": "eet",
                "even_out_top": "eot", "odd_est": "oe", "odd_out": "oo",
                "odd_est_top": "oet", "odd_out_top": "oot", "fb_est": "fe",
                "fb_est_top": "fet", "fb_out": "fo"}
BRANCH_NETS = {"n": "n", "x": "x", "out": "out", "left_e": "le", "left_o": "lo",
               "right_e": "re", "right_o": "ro", "left_p": "lp", "right_p": "rp"}
SHARED_NETS = {"vin": "vin", "vd": "vd", "vcm": "vcm"}
CAP_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def switch_deck():
    lines = []
    for kind, (switch, dummy, far) in SWITCH_KINDS.items():
        lines.append(f"* {kind}")
        for index, level in enumerate(SWITCH_LEVELS):
            tag = f"{kind}_{index}"
            lines.append(f"vlevel_{tag} level_{tag} 0 {level}")
            if far == "cap":
                lines += [f"cfar_{tag} far_{tag} 0 1p", f"rfar_{tag} level_{tag} far_{tag} 1g"]
            else:
                lines.append(f"rfar_{tag} level_{tag} far_{tag} 100")
            lines += [f"chold_{tag} hold_{tag} 0 1p", f"rhold_{tag} level_{tag} hold_{tag} 1g",
                      f"xswitch_{tag} far_{tag} hold_{tag} ph ph_b vdd 0 {switch}"]
            if dummy:
                lines.append(f"xdummy_{tag} hold_{tag} ph ph_b vdd 0 {dummy}")
    probes = " ".join(f"v(hold_{kind}_{index})" for kind in SWITCH_KINDS
                      for index in range(len(SWITCH_LEVELS)))
    body = "\n".join(lines)
    return f"""krihad model, charge left by each switch as it opens
* Written by krihad/modelbench.py for each run.
* Each switch opens onto a 1 pF holding node, with its dummy where the blocks
* place one, from a 100 ohm source or a floating 1 pF on the far side. The
* gates swing over 0.7 ns, as the phase drivers do. Both sides start at the
* level through 1 Gohm, which leaks nothing in 20 ns.

.include circuits/switch.spice

vdd vdd 0 {{vdd}}
vph   ph   0 pwl(0 {{vdd}} 5n {{vdd}} 5.7n 0)
vph_b ph_b 0 pwl(0 0 5n 0 5.7n {{vdd}})

{body}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.02n 20n
wrdata switch_charge.txt {probes}
.endc
.end
"""


def read_columns(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0] == header[0]:
            continue
        try:
            row = [float(value) for value in fields]
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable line {line!r}") from error
        if not np.all(np.isfinite(row)):
            raise SimulationError(f"{path}: a value that is not a number in {line!r}")
        rows.append(row)
    if not rows or any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path}: rows do not match the header")
    return header, np.array(rows)


def ota_parameters(folder, log):
    header, table = read_columns(folder / "ota_transfer.txt")
    input_v, output_v = table[:, header.index("v(inn)")], table[:, header.index("v(out_open)")]
    header, held = read_columns(folder / "ota_held.txt")
    out = held[:, header.index("v(outh)")]
    levels, gms, tails = [], [], []
    for level in np.unique(np.round(out, 6)):
        rows = held[np.abs(out - level) < 1e-6]
        vin = rows[:, header.index("v(inh)")]
        current = rows[:, header.index("i(vouth)")]
        supply = rows[:, header.index("i(vdd_held)")]
        # a sample at exactly zero current belongs to the interval above it
        sign = np.nonzero(np.diff(np.where(current >= 0, 1, -1)))[0]
        if len(sign) != 1:
            raise SimulationError(f"OTA output current does not cross zero once at {level} V")
        k = sign[0]
        fraction = current[k] / (current[k] - current[k + 1])
        gm = abs(current[k + 1] - current[k]) / (vin[k + 1] - vin[k])
        levels.append(level)
        gms.append(gm)
        tails.append(abs(supply[k] + fraction * (supply[k + 1] - supply[k])))
    gate = figure(log, "ota_input_cap")
    gate_drain = figure(log, "ota_gate_drain_cap")
    ota = model.Ota(input_v, output_v, np.array(levels), np.array(gms), np.array(tails))
    return ota, gate, gate_drain


def switch_parameters(folder):
    header, table = read_columns(folder / "switch_charge.txt")
    time = table[:, 0]
    before, after = np.searchsorted(time, 4e-9), np.searchsorted(time, 19e-9)
    if time[0] > 1e-12 or before >= len(time) or time[before] >= 5e-9:
        raise SimulationError("switch charge run has no rows before the opening")
    if after >= len(time):
        raise SimulationError("switch charge run ended early")
    levels = {}
    for kind in SWITCH_KINDS:
        volts, charges = [], []
        for index in range(len(SWITCH_LEVELS)):
            trace = table[:, header.index(f"v(hold_{kind}_{index})")]
            volts.append(trace[before])
            charges.append(1e-12 * (trace[after] - trace[before]))
        levels[kind] = (np.array(volts), np.array(charges))
    return model.SwitchCharge(levels)


def figure(log, name):
    matches = re.findall(rf"^{name}\s+(\S+)\s*$", log, re.M)
    if not matches:
        raise SimulationError(f"no {name} in the log")
    if len(set(matches)) > 1:
        raise SimulationError(f"{name} is printed with {len(set(matches))} values")
    try:
        value = float(matches[0])
    except ValueError as error:
        raise SimulationError(f"{name} is not a number: {matches[0]}") from error
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not a number: {matches[0]}")
    return value


def cap_figure(log, name):
    return figure(log, f"cap {name}")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Subcircuit bodies by name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", joined, re.M | re.S | re.I):
        name = match.group(1).lower()
        blocks.setdefault(name, (match.group(2).split(), match.group(3).splitlines()))
    return blocks


def capacitance(token):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", token.lower())
    if not match:
        raise model.ModelError(f"unreadable capacitance {token}")
    return float(match.group(1)) * CAP_UNITS[match.group(2)]


def parameter(fields, name):
    for field in fields:
        if field.lower().startswith(name + "="):
            return float(field.split("=", 1)[1])
    raise model.ModelError(f"no {name}= in {' '.join(fields)}")


def hold_switch_kind(netlist_text):
    """Gate of the delay branch's output switch, from OUT to VD."""
    blocks = subcircuits(netlist_text)
    if "delay_branch" not in blocks:
        raise model.ModelError("the netlist has no subcircuit delay_branch")
    kinds = []
    for line in blocks["delay_branch"][1]:
        fields = line.split()
        if len(fields) > 3 and fields[0].lower().startswith("x") \
                and {fields[1].lower(), fields[2].lower()} == {"out", "vd"}:
            kinds.append(fields[-1].lower())
    if len(kinds) != 1 or kinds[0] not in SWITCH_WIDTHS:
        raise model.ModelError(f"the delay's output switch is not one known gate: {kinds}")
    return kinds[0]


def terminal_load(kind, per_um):
    n_width, p_width = SWITCH_WIDTHS[kind]
    return n_width * per_um["n"] + p_width * per_um["p"]


class Loads:
    def __init__(self):
        self.ground = {}
        self.coupling = []

    def add(self, node, value):
        if node not in ("vin", "vcm", model.GROUND):
            self.ground[node] = self.ground.get(node, 0.0) + value


def schematic_switch_loads(lines, names, loads, per_um):
    """Terminal loads of the tg-family instances in a schematic subcircuit."""
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        kind = fields[-1].lower()
        if kind not in SWITCH_WIDTHS:
            continue
        ends = fields[1:2] if kind.startswith("tgd") else fields[1:3]
        for net in ends:
            if net.lower() in names:
                loads.add(names[net.lower()], terminal_load(kind, per_um))


def wire_loads(lines, names, loads):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("cw_") and fields[1].lower() in names:
            loads.add(names[fields[1].lower()], capacitance(fields[3]))


def netlist_loads(netlist_text, top_text, bench_text, per_um):
    blocks = subcircuits(netlist_text)
    for name in ("h0_section", "h1_section", "section", "section_wires", "delay_branch", "delay"):
        if name not in blocks:
            raise model.ModelError(f"the netlist has no subcircuit {name}")
    loads = Loads()

    # drawn H0: every extracted capacitor and lvt device terminal
    names = {net: f"h0.{node}" for net, node in SECTION_NETS.items()}
    names.update(SHARED_NETS)
    for line in blocks["h0_section"][1]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower().startswith("c"):
            a, b, value = fields[1].lower(), fields[2].lower(), capacitance(fields[3])
            if a in names and b in names:
                loads.coupling.append((names[a], names[b], value))
            elif a in names:
                loads.add(names[a], value)
            elif b in names:
                loads.add(names[b], value)
        elif fields[0].lower().startswith("x") and len(fields) > 5 and "_lvt" in fields[5].lower():
            per = per_um["n"] if "nfet" in fields[5].lower() else per_um["p"]
            width = parameter(fields, "w")
            for net in (fields[1], fields[3]):
                if net.lower() in names:
                    loads.add(names[net.lower()], width * per)

    # schematic H1: section core switches, wire estimates
    names = {net: f"h1.{node}" for net, node in SECTION_NETS.items()}
    names.update(SHARED_NETS)
    schematic_switch_loads(blocks["section"][1], names, loads, per_um)
    schematic_switch_loads(blocks["h1_section"][1], names, loads, per_um)
    wire_loads(blocks["section_wires"][1], names, loads)
    wire_loads(blocks["h1_section"][1], names, loads)

    # delay branches
    for branch in model.BRANCHES:
        names = {net: f"{branch}.{node}" for net, node in BRANCH_NETS.items()}
        names.update(SHARED_NETS)
        schematic_switch_loads(blocks["delay_branch"][1], names, loads, per_um)
        wire_loads(blocks["delay_branch"][1], names, loads)
    wire_loads(blocks["delay"][1], {"vd": "vd"}, loads)
    wire_loads(top_text.splitlines(), {"vd": "vd"}, loads)

    # next stage: a tg terminal on each pin and on each load plate
    for section in model.SECTIONS:
        loads.add(f"{section}.out", terminal_load("tg", per_um))
        loads.add(f"{section}.load", terminal_load("tg", per_um))
    if "xload0_switch" not in bench_text:
        raise model.ModelError("the taps fixture has no next-stage switch")
    return loads


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def predicted_figures(parameters, record=None):
    pairs = stimulus.frame_pairs(stimulus.SEED)
    results = model.simulate(parameters, pairs, record)
    frames = []
    previous = {s: 0.0 for s in model.SECTIONS}
    for number, (even, odd, out) in enumerate(results):
        frames.append(taps.Frame(
            even=model.VCM + even, odd=model.VCM + odd,
            out={"h0": model.VCM + out["h0"], "h1": model.VCM + out["h1"]},
            previous={"h0": model.VCM + previous["h0"], "h1": model.VCM + previous["h1"]},
            settle={"h0": 0.0, "h1": 0.0}, vcm=model.VCM, parity=number % 2))
        previous = out
    return taps.figures(frames[stimulus.START_FRAMES:])


def parameters_at_corner(env, folder):
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    def block(name, text):
        # the OTA deck appends its tables, so every block starts empty
        shutil.rmtree(folder / name, ignore_errors=True)
        return name, run_deck(text, header, netlist, folder / name, name)

    jobs = [("ota_dc", (DECKS / "ota_dc.sp").read_text()),
            ("caps", (DECKS / "caps.sp").read_text()),
            ("phases", (DECKS / "phases.sp").read_text()),
            ("switch_charge", switch_deck())]
    # one block at a time, beside the taps deck
    logs = dict(block(*job) for job in jobs)

    ota, gate, gate_drain = ota_parameters(folder / "ota_dc", logs["ota_dc"])
    switches = switch_parameters(folder / "switch_charge")
    caps = logs["caps"]
    per_um = {"n": cap_figure(caps, "n_per_um"), "p": cap_figure(caps, "p_per_um")}
    unit = cap_figure(caps, "unit")
    netlist_text = Path(netlist).read_text()
    loads = netlist_loads(netlist_text, TOP.read_text(), NEXT_STAGE.read_text(), per_um)
    hold_switch = hold_switch_kind(netlist_text)
    return model.Parameters(
        ota=ota, switches=switches, unit_f=unit,
        fb_est_f={"h0": unit + cap_figure(caps, "fb_est_h0"), "h1": unit + cap_figure(caps, "fb_est_h1")},
        prescale_f=cap_figure(caps, "prescale"), load_f=cap_figure(caps, "load"),
        gate_f=gate, gate_drain_f=gate_drain, switch_ohm=figure(caps, "switch tg_ohm"),
        hold_switch_ohm=figure(caps, f"switch {hold_switch}_ohm"),
        phase_start_s=figure(logs["phases"], "phase start_s"),
        parasitic_f=loads.ground, coupling_f=loads.coupling)


def main():
    try:
        env = signoff_environment()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    def transistors():
        run_deck(TAPS_DECK.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                 folder / "taps", "taps")
        return taps.report(folder / "taps" / "taps.txt", vdd)

    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        with ThreadPoolExecutor(max_workers=1) as pool:
            measured = pool.submit(transistors)
            parameters = parameters_at_corner(env, folder)
            record = {}
            predicted = predicted_figures(parameters, record)
            noise_terms, noise_error = None, None
            try:
                noise_terms = noise.estimate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                             folder / "noise", vdd, temp_c)
            except noise.NoiseError as error:
                noise_error = error
            measured = measured.result()
    except (SimulationError, WaveformError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    ota = parameters.ota
    print(f"model ota: offset {1e3 * ota.offset():.3f} mV, gain {ota.gain(0.4):.1f} V/V at 0.4 V, "
          f"{ota.gain(0.9):.1f} at 0.9 V, {ota.gain(1.4):.1f} at 1.4 V")
    for name, steps in sorted(record.items()):
        worst = max(steps, key=lambda s: s["unsettled"])
        print(f"model settling {name}: worst unsettled part {worst['unsettled']:.3g}, "
              f"tau {1e9 * worst['tau_s']:.2f} ns, beta {worst['beta']:.3f}, "
              f"load {1e12 * worst['load_f']:.2f} pF, step {worst['step_v']:.3f} V")
    print(f"model timing: phases rise {1e9 * parameters.phase_start_s:.2f} ns after CLK")
    print(f"model sampling: VD onto the H0 odd plates in 1B, tau "
          f"{1e9 * model.sampling_tau(parameters):.2f} ns")
    for section in model.SECTIONS:
        print(f"model pin {section}: OUT onto the next stage in 1A, tau "
              f"{1e9 * model.pin_tau(parameters, section):.2f} ns")
    for name in ("h0_tap0", "h0_tap1", "h1_tap0", "h1_tap1", "offset_h0_mv", "offset_h1_mv"):
        print(f"model_{name} = {predicted[name]:.6g}")
        print(f"transistor_{name} = {measured[name]:.6g}")
    print(f"model_tap_error_pct = {predicted['tap_error_pct']:.6g}")
    print(f"transistor_tap_error_pct = {measured['tap_error_pct']:.6g}")
    ideal = {f"{band}_tap{tap}": value for band, pair in taps.IDEAL.items()
             for tap, value in enumerate(pair)}
    gap = model.tap_gap_pp(predicted, measured, ideal)
    print(f"tap_gap_pp = {gap:.6g}")

    # the noise is an estimate: .noise in each phase held at DC, and kT/C
    if noise_terms is None:
        print(f"model: no SNR estimate at this corner, {noise_error}")
        return 0
    print("model noise: estimate from .noise and kT/C, not a periodic noise analysis")
    for name, value in noise_terms.items():
        if name != "snr_db":
            print(f"noise_{name} = {value:.6g}")
    print(f"snr_db = {noise_terms['snr_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
