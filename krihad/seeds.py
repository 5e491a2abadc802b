# ------------------------------------------------------------------------------
# seeds.py: taps figures on two seeds of the stimulus
# ------------------------------------------------------------------------------
"""Seed comparison of the taps stimulus.

Runs the taps deck on the committed stimulus and on one made with a second
seed of the same kind, and prints both sets of figures and the largest tap
difference. The stimulus holds where no tap moves by more than 0.03
percentage points.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from krihad import stimulus, taps
from krihad.convergence import STIMULUS
from krihad.simulate import ROOT, SimulationError, run_deck, signoff_environment
from krihad.waveform import WaveformError

DECK = ROOT / "benches" / "taps.sp"
PERIOD = 100e-9
TAP_TOLERANCE_PP = 0.03


def seeded_deck(stimulus_path):
    text, included = STIMULUS.subn(f".include {stimulus_path}", DECK.read_text())
    if included != 1:
        raise SimulationError("taps deck: expected one stimulus include")
    return text


def tap_gap_pp(first, second):
    names = [name for name in first if re.fullmatch(r"h[01]_tap[01]", name)]
    if len(names) != 4 or any(name not in second for name in names):
        raise WaveformError("the two runs do not both give four taps")
    return max(abs(first[name] - second[name]) / 0.5 * 100.0 for name in names)


def main():
    try:
        env = signoff_environment()
    except SimulationError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    seeds = (stimulus.SEED, stimulus.OTHER_SEED)

    def simulate(seed):
        source = folder / f"taps_seed{seed}.spice"
        source.write_text(stimulus.source_text(seed, PERIOD, node=stimulus.CORNER_NODE))
        run_folder = folder / f"seed{seed}"
        run_deck(seeded_deck(source), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_folder, "taps")
        return seed, taps.report(run_folder / "taps.txt", vdd)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(pool.map(simulate, seeds))
        gap = tap_gap_pp(results[seeds[0]], results[seeds[1]])
    except (SimulationError, WaveformError) as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    for seed, figures in results.items():
        for name, figure in figures.items():
            print(f"seeds {seed}: {name} {figure:.6g}")
    print(f"seed_tap_gap_pp = {gap:.6g}")
    verdict = "holds" if gap <= TAP_TOLERANCE_PP else "does not hold"
    print(f"seeds: the stimulus {verdict} within {TAP_TOLERANCE_PP:g} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
