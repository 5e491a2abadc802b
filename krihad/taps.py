# ------------------------------------------------------------------------------
# taps.py: tap and offset extraction for the H0 and H1 outputs
# ------------------------------------------------------------------------------
"""Reads a taps run and prints the tap and power figures.

Every output is read just before the CLK falling edge of an A period (the
early 1A edge). Even and odd frames are fitted apart, because branch P of
the delay serves one and branch Q the other, and a single fit would average
a bad branch with a good one.
"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from krihad.waveform import WaveformError, at, crossings, read_table

IDEAL = {"h0": (0.5, 0.5), "h1": (0.5, -0.5)}
COLUMNS = ("time", "v(clk)", "v(frame)", "v(xdut.phold)", "v(vin)", "v(vcm)",
           "v(out0)", "v(out1)", "i(vdd)")
READ_BEFORE_EDGE = 0.5e-9
START_FRAMES = 2
MIN_FRAMES = 4


@dataclass
class Frame:
    even: float
    odd: float
    out: dict
    vcm: float
    parity: int


def frames_from_table(table, vdd, skip=START_FRAMES):
    """Pairs each frame's two input samples with the outputs read one frame later."""
    time = table["time"]
    falls = crossings(time, table["v(clk)"], vdd / 2, rising=False)
    if len(falls) < 4:
        raise WaveformError("fewer than four CLK falling edges")
    read = falls - READ_BEFORE_EDGE
    frame_bit = at(time, table["v(frame)"], read) > vdd / 2
    phold = at(time, table["v(xdut.phold)"], read) > vdd / 2
    vin = at(time, table["v(vin)"], read)
    vcm = at(time, table["v(vcm)"], read)
    outs = {band: at(time, table[f"v(out{index})"], read) for index, band in enumerate(IDEAL)}

    # the frame sequence starts after the last CLK period that FRAME did not
    # alternate over (reset), at its first A period
    repeats = np.nonzero(frame_bit[1:] == frame_bit[:-1])[0]
    index = int(repeats[-1]) + 1 if len(repeats) else 0
    if index < len(read) and frame_bit[index]:
        index += 1
    frames = []
    while index + 2 < len(read):
        frames.append(Frame(
            even=vin[index + 1],
            odd=vin[index],
            out={band: values[index + 2] for band, values in outs.items()},
            vcm=vcm[index + 2],
            parity=int(phold[index + 1]),
        ))
        index += 2
    return frames[skip:]


def fit(frames, band):
    """Least-squares taps (newer, older) and offset in volts for one band."""
    x = np.array([[f.even - f.vcm, f.odd - f.vcm, 1.0] for f in frames])
    y = np.array([f.out[band] - f.vcm for f in frames])
    if len(frames) < 3 or np.linalg.matrix_rank(x) < 3:
        raise WaveformError(f"{band}: frames do not determine two taps and an offset")
    (tap0, tap1, offset), *_ = np.linalg.lstsq(x, y, rcond=None)
    return tap0, tap1, offset


def tap_errors_pct(taps, band):
    return [100.0 * abs(value - ideal) / abs(ideal) for value, ideal in zip(taps, IDEAL[band])]


def worst_by_magnitude(values):
    return max(values, key=abs)


def figures(frames):
    by_parity = {parity: [f for f in frames if f.parity == parity] for parity in (0, 1)}
    for parity, group in by_parity.items():
        if len(group) < MIN_FRAMES:
            raise WaveformError(f"only {len(group)} settled frames of parity {parity}")
    result = {}
    worst = 0.0
    for band in IDEAL:
        fits = {parity: fit(group, band) for parity, group in by_parity.items()}
        for tap in (0, 1):
            errors = {p: tap_errors_pct(f[:2], band)[tap] for p, f in fits.items()}
            parity = max(errors, key=errors.get)
            result[f"{band}_tap{tap}"] = fits[parity][tap]
            worst = max(worst, errors[parity])
        result[f"offset_{band}_mv"] = 1e3 * worst_by_magnitude([f[2] for f in fits.values()])
    result["tap_error_pct"] = worst
    result["taps_within_1pct"] = 1.0 if worst <= 1.0 else 0.0
    return result


def supply_power_mw(table, vdd):
    """Average supply power over whole frames, between A-period read edges."""
    time = table["time"]
    falls = crossings(time, table["v(clk)"], vdd / 2, rising=False)
    frame_bit = at(time, table["v(frame)"], falls - READ_BEFORE_EDGE) > vdd / 2
    starts = falls[~frame_bit]
    if len(starts) < 2:
        raise WaveformError("fewer than two whole frames for the supply power")
    begin, end = starts[START_FRAMES if len(starts) > START_FRAMES + 1 else 0], starts[-1]
    current = -table["i(vdd)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    delivered = np.interp(end, time, charge) - np.interp(begin, time, charge)
    return 1e3 * vdd * delivered / (end - begin)


def report(path, vdd):
    table = read_table(path, COLUMNS)
    result = figures(frames_from_table(table, vdd))
    result["power_mw"] = supply_power_mw(table, vdd)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    path = args.waveforms or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "taps.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        result = report(path, vdd)
    except WaveformError as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
