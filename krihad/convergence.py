# ------------------------------------------------------------------------------
# convergence.py: taps figures at the deck's step and at half of it
# ------------------------------------------------------------------------------
"""Convergence run of the taps deck's transient setting.

Runs the taps deck twice over a stimulus twice the bench's length, once at
the deck's own maximum step and once at half of it, and prints both sets of
figures and their largest differences. The setting holds where the taps
agree within 0.02 percentage points and the offsets within 0.1 mV.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from krihad import stimulus, taps
from krihad.simulate import ROOT, SimulationError, run_deck, signoff_environment
from krihad.waveform import WaveformError

DECK = ROOT / "benches" / "taps.sp"
PERIOD = 100e-9
REPEATS = 2
TAP_TOLERANCE_PP = 0.02
OFFSET_TOLERANCE_MV = 0.1
# the corner runs' transient line, in the else branch of the deck's choice
# between the corner and the mismatch samples' length
TRAN = re.compile(r"^else\s*\n\s*tran\s+(\S+)\s+(\S+)\s*$", re.M)
STIMULUS = re.compile(r"^\.include\s+benches/stimulus/taps_10msps\.spice\s*$", re.M)
UNITS = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([npu]?)", text)
    if not match:
        raise SimulationError(f"unreadable time {text!r} in the taps deck")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def long_deck(step, stimulus_path):
    """The taps deck with the given maximum step over the long stimulus."""
    text = DECK.read_text()
    text, found = TRAN.subn(f"else\n  tran {step * 1e9:g}n {stimulus.stop_time(PERIOD, REPEATS) * 1e9:g}n", text)
    text, included = STIMULUS.subn(f".include {stimulus_path}", text)
    if found != 1 or included != 1:
        raise SimulationError("taps deck: expected one tran line and one stimulus include")
    return text


def deck_step():
    match = TRAN.search(DECK.read_text())
    if not match:
        raise SimulationError("taps deck: no tran line")
    return seconds(match.group(1))


def gaps(coarse, fine):
    tap_gap = max(abs(coarse[name] - fine[name]) / 0.5 * 100.0
                  for name in coarse if re.fullmatch(r"h[01]_tap[01]", name))
    offset_gap = max(abs(coarse[name] - fine[name]) for name in ("offset_h0_mv", "offset_h1_mv"))
    return tap_gap, offset_gap


def main():
    env = signoff_environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    source = folder / "taps_long.spice"
    source.write_text(stimulus.source_text(stimulus.SEED, PERIOD, REPEATS, node=stimulus.CORNER_NODE))
    step = deck_step()
    steps = {"coarse": step, "fine": step / 2}

    def simulate(label):
        run_folder = folder / label
        run_deck(long_deck(steps[label], source), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                 run_folder, "taps")
        return label, taps.report(run_folder / "taps.txt", vdd)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(pool.map(simulate, steps))
    except (SimulationError, WaveformError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    for label, figures in results.items():
        for name, figure in figures.items():
            print(f"convergence {label} ({steps[label] * 1e9:g} ns): {name} {figure:.6g}")
    tap_gap, offset_gap = gaps(results["coarse"], results["fine"])
    print(f"step_ns = {step * 1e9:g}")
    print(f"step_tap_gap_pp = {tap_gap:.6g}")
    print(f"step_offset_gap_mv = {offset_gap:.6g}")
    verdict = tap_gap <= TAP_TOLERANCE_PP and offset_gap <= OFFSET_TOLERANCE_MV
    print(f"convergence: {'holds' if verdict else 'does not hold'} at {step * 1e9:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
