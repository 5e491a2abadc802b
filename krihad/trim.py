# ------------------------------------------------------------------------------
# trim.py: lowest passing trim code at one corner
# ------------------------------------------------------------------------------
"""Trim search of the sign-off trim bench.

Runs the taps deck at trim codes from 0 upward, SCAN_WORKERS codes at a time in
code order, until the lowest passing code is known: a code whose worst tap
meets the corner's own limit, with every lower code run and failing. That is
the lowest passing code whether or not the tap error falls monotonically with
the code. A code above it that had already started is run to its end and
listed. Prints the code, its tap error and supply current and the codes that
were run.

With --full it runs every code instead and writes the whole code table to
trim_table.csv in the run folder, for the datasheet's record.
"""

import argparse
import csv
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from itertools import takewhile
from pathlib import Path

from krihad import taps
from krihad.simulate import ROOT, SimulationError, deck_with_parameters, run_deck, signoff_environment
from krihad.waveform import WaveformError

CODES = range(8)
LIMIT_PCT = {"tt": 0.3}
DEFAULT_LIMIT_PCT = 0.5
WORKERS = 2
SCAN_WORKERS = 3
DECK = ROOT / "benches" / "taps.sp"


def lowest_passing(table, limit):
    """Lowest code whose tap error meets limit, or None."""
    passing = [code for code in sorted(table) if table[code][0] <= limit]
    return passing[0] if passing else None


def scan(evaluate, limit, codes=CODES, workers=1):
    """Codes from the lowest up, at most workers at once, started in code
    order, until the lowest passing code is known. Returns the table of the
    codes run and that code, or None."""
    codes = list(codes)
    table = {}

    def decided():
        known = list(takewhile(lambda code: code in table, codes))
        code = lowest_passing({each: table[each] for each in known}, limit)
        return code is not None or len(known) == len(codes), code

    with ThreadPoolExecutor(max_workers=workers) as pool:
        waiting = iter(codes)
        running = {}
        while True:
            done, code = decided()
            if done:
                for future, started in running.items():
                    table[started] = future.result()
                return table, code
            passed = any(error <= limit for error, _ in table.values())
            while len(running) < workers and not passed:
                following = next(waiting, None)
                if following is None:
                    break
                running[pool.submit(evaluate, following)] = following
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                table[running.pop(future)] = future.result()


def table_text(corner, table):
    lines = [f"trim table {corner}: code  tap_error_pct  supply_ma"]
    for code in sorted(table):
        error, supply = table[code]
        lines.append(f"trim table {corner}: {code:4d}  {error:13.4f}  {supply:9.4f}")
    return "\n".join(lines)


def write_table(path, corner, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "tap_error_pct", "supply_ma"])
        for code in sorted(table):
            writer.writerow([corner, code, f"{table[code][0]:.5f}", f"{table[code][1]:.5f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="run every code and write trim_table.csv")
    args = parser.parse_args(argv)
    try:
        env = signoff_environment()
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    limit = LIMIT_PCT.get(corner, DEFAULT_LIMIT_PCT)
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])

    def evaluate(code):
        run_folder = folder / f"code{code}"
        text = deck_with_parameters(DECK, {"code": code})
        run_deck(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_folder, "taps")
        result = taps.report(run_folder / "taps.txt", vdd)
        return result["tap_error_pct"], result["power_mw"] / vdd

    try:
        if args.full:
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                table = dict(zip(CODES, pool.map(evaluate, CODES)))
            code = lowest_passing(table, limit)
            write_table(folder / "trim_table.csv", corner, table)
        else:
            table, code = scan(evaluate, limit, workers=SCAN_WORKERS)
    except (SimulationError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(table_text(corner, table))
    if code is None:
        print(f"trim: no code meets {limit} % at {corner}; the highest code is reported")
        code = max(table)
    print(f"trim_code = {code}")
    print(f"tap_error_pct = {table[code][0]:.6g}")
    print(f"supply_ma = {table[code][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
