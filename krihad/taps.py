# ------------------------------------------------------------------------------
# taps.py: tap and offset extraction for the H0 and H1 outputs
# ------------------------------------------------------------------------------
"""Reads a taps run and prints the tap, offset, settling and power figures.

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
SETTLE_WINDOW = 5e-9
START_FRAMES = 2
START_PERIODS = 6
MIN_FRAMES = 6
AT_VCM = 1e-3


@dataclass
class Frame:
    even: float
    odd: float
    out: dict
    previous: dict
    settle: dict
    vcm: float
    parity: int


def sequence_start(frame_bit):
    """Index of the first A period from which FRAME alternates to the end.

    FRAME may do anything during reset, but once the sequence has started a
    period that repeats the frame bit is a clock fault, never a frame to skip.
    """
    start = None
    for index in range(min(START_PERIODS, len(frame_bit) - 2)):
        if not frame_bit[index] and frame_bit[index + 1] and not frame_bit[index + 2]:
            start = index
            break
    if start is None:
        raise WaveformError(f"no alternating FRAME within the first {START_PERIODS} periods")
    repeats = np.nonzero(frame_bit[start + 1:] == frame_bit[start:-1])[0]
    if len(repeats):
        raise WaveformError(f"FRAME did not alternate after CLK period {start + int(repeats[0]) + 1}")
    return start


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
    outs, settles = {}, {}
    window = np.linspace(-SETTLE_WINDOW, 0.0, 11)
    for index, band in enumerate(IDEAL):
        trace = table[f"v(out{index})"]
        outs[band] = at(time, trace, read)
        late = np.array([at(time, trace, read + offset) for offset in window])
        settles[band] = np.max(np.abs(late - outs[band]), axis=0)

    index = sequence_start(frame_bit)
    frames = []
    while index + 2 < len(read):
        frames.append(Frame(
            even=vin[index + 1],
            odd=vin[index],
            out={band: values[index + 2] for band, values in outs.items()},
            previous={band: values[index] for band, values in outs.items()},
            settle={band: values[index + 2] for band, values in settles.items()},
            vcm=vcm[index + 2],
            parity=int(phold[index + 1]),
        ))
        index += 2
    frames = frames[skip:]
    for number in range(1, len(frames)):
        if frames[number].parity == frames[number - 1].parity:
            raise WaveformError(f"PHOLD did not alternate at measured frame {number}")
    return frames


def regressors(frames, band, memory=False):
    columns = [[f.even - f.vcm, f.odd - f.vcm, 1.0] for f in frames]
    if memory:
        for row, f in zip(columns, frames):
            row.append(f.previous[band] - f.vcm)
    return np.array(columns)


def fit(frames, band, memory=False):
    """Least-squares taps (newer, older), offset in volts and, with memory,
    the weight of the previous output; also the worst residual in volts."""
    x = regressors(frames, band, memory)
    y = np.array([f.out[band] - f.vcm for f in frames])
    if len(frames) <= x.shape[1] or np.linalg.matrix_rank(x) < x.shape[1]:
        raise WaveformError(f"{band}: frames do not determine the fit")
    solution, *_ = np.linalg.lstsq(x, y, rcond=None)
    residual = float(np.max(np.abs(y - x @ solution)))
    return solution, residual


def tap_errors_pct(taps, band):
    return [100.0 * abs(value - ideal) / abs(ideal) for value, ideal in zip(taps, IDEAL[band])]


def worst_by_magnitude(values):
    return max(values, key=abs)


def offset_at_vcm(frames, band):
    """Mean output offset of the frames whose two samples sit at VCM."""
    quiet = [f.out[band] - f.vcm for f in frames
             if abs(f.even - f.vcm) < AT_VCM and abs(f.odd - f.vcm) < AT_VCM]
    if not quiet:
        raise WaveformError(f"{band}: no frame with both samples at VCM")
    return float(np.mean(quiet))


def figures(frames):
    by_parity = {parity: [f for f in frames if f.parity == parity] for parity in (0, 1)}
    for parity, group in by_parity.items():
        if len(group) < MIN_FRAMES:
            raise WaveformError(f"only {len(group)} settled frames of parity {parity}")
    result = {}
    worst = 0.0
    residuals, memories, offsets_fit = [], [], {}
    for band in IDEAL:
        fits = {parity: fit(group, band) for parity, group in by_parity.items()}
        for tap in (0, 1):
            errors = {p: tap_errors_pct(f[0][:2], band)[tap] for p, f in fits.items()}
            parity = max(errors, key=errors.get)
            result[f"{band}_tap{tap}"] = fits[parity][0][tap]
            worst = max(worst, errors[parity])
        residuals += [residual for _, residual in fits.values()]
        memories += [fit(group, band, memory=True)[0][3] for group in by_parity.values()]
        offsets_fit[band] = worst_by_magnitude([f[0][2] for f in fits.values()])
        result[f"offset_{band}_mv"] = 1e3 * worst_by_magnitude(
            [offset_at_vcm(group, band) for group in by_parity.values()])
    for band in IDEAL:
        result[f"fit_offset_{band}_mv"] = 1e3 * offsets_fit[band]
    result["tap_error_pct"] = worst
    result["taps_within_1pct"] = 1.0 if worst <= 1.0 else 0.0
    result["fit_residual_mv"] = 1e3 * max(residuals)
    result["memory_term"] = worst_by_magnitude(memories)
    result["settle_tail_mv"] = 1e3 * max(max(f.settle.values()) for f in frames)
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


def run_post(argv, description, waveform_name, prog, compute):
    """Command line shared by the taps posts: reads a waveform file, prints figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("waveforms", nargs="?")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    path = args.waveforms or os.path.join(os.environ.get("SIGNOFF_DIR", "."), waveform_name)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        result = compute(path, vdd)
    except (WaveformError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run_post(argv, __doc__, "taps.txt", "taps", report)


if __name__ == "__main__":
    sys.exit(main())
