# ------------------------------------------------------------------------------
# trim.py: lowest passing trim code at one corner
# ------------------------------------------------------------------------------
"""Trim search of the sign-off trim bench.

Bisects the trim code, running the taps deck at each tried code, and keeps
the lowest code whose worst tap meets the corner's own limit. Prints the
code, its tap error and supply current, and writes every tried code's
figures to trim_table.csv in the run folder.
"""

import csv
import os
import sys
from pathlib import Path

from krihad import taps
from krihad.simulate import ROOT, SimulationError, deck_with_parameters, run_deck, signoff_environment
from krihad.waveform import WaveformError

CODES = range(8)
LIMIT_PCT = {"tt": 0.3}
DEFAULT_LIMIT_PCT = 0.5
MAX_RUNS = 4
DECK = ROOT / "benches" / "taps.sp"


def lowest_passing(evaluate, codes=CODES, max_runs=MAX_RUNS):
    """Bisection for the lowest code where evaluate(code) passes.

    Assumes that passing is monotonic in the code. Returns (code, tried) with
    code None when even the highest code fails.
    """
    tried = {}
    low, high = codes[0] - 1, codes[-1]
    high_known = False
    while high - low > 1 and len(tried) < max_runs:
        middle = (low + high) // 2
        tried[middle] = evaluate(middle)
        if tried[middle]:
            high, high_known = middle, True
        else:
            low = middle
    if not high_known and len(tried) < max_runs:
        tried[high] = evaluate(high)
        high_known = tried[high]
    return (high if high_known else None), tried


def main():
    env = signoff_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    limit = LIMIT_PCT.get(corner, DEFAULT_LIMIT_PCT)
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    def evaluate(code):
        run_folder = folder / f"code{code}"
        text = deck_with_parameters(DECK, {"code": code})
        run_deck(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_folder, "taps")
        result = taps.report(run_folder / "taps.txt", vdd)
        figures[code] = (result["tap_error_pct"], result["power_mw"] / vdd)
        print(f"trim: code {code} tap error {result['tap_error_pct']:.4f} % "
              f"supply {figures[code][1]:.4f} mA")
        return result["tap_error_pct"] <= limit

    try:
        code, _ = lowest_passing(evaluate)
    except (SimulationError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    with open(folder / "trim_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "tap_error_pct", "supply_ma"])
        for tried in sorted(figures):
            writer.writerow([corner, tried, f"{figures[tried][0]:.5f}", f"{figures[tried][1]:.5f}"])

    if code is None:
        print(f"trim: no code meets {limit} % at {corner}; the highest code is reported")
        code = max(figures)
    print(f"trim_code = {code}")
    print(f"tap_error_pct = {figures[code][0]:.6g}")
    print(f"supply_ma = {figures[code][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
