# ------------------------------------------------------------------------------
# h0block.py: taps of the H0 section run alone
# ------------------------------------------------------------------------------
"""Reads an h0_block run and prints the worst tap error and the offset.

Each B period's VIN and VD, read just before its CLK falling edge, are the
frame's even and odd samples; OUT is read just before the CLK falling edge of
the A period that follows.
"""

import sys
from dataclasses import dataclass, field

from krihad.taps import fit, run_post, tap_errors_pct
from krihad.waveform import WaveformError, at, crossings, read_table

COLUMNS = ("time", "v(clk)", "v(frame)", "v(vin)", "v(vd)", "v(vcm)", "v(out)")
READ_BEFORE_EDGE = 0.5e-9
WARM_UP_FRAMES = 2
MIN_FRAMES = 8


@dataclass
class Frame:
    even: float
    odd: float
    vcm: float
    out: dict
    previous: dict = field(default_factory=dict)


def frames_from_table(table, vdd, skip=WARM_UP_FRAMES):
    time = table["time"]
    falls = crossings(time, table["v(clk)"], vdd / 2, rising=False)
    read = falls - READ_BEFORE_EDGE
    read = read[read > time[0]]
    if len(read) < 4:
        raise WaveformError("fewer than four CLK falling edges")
    b_period = at(time, table["v(frame)"], read) > vdd / 2
    vin = at(time, table["v(vin)"], read)
    vd = at(time, table["v(vd)"], read)
    vcm = at(time, table["v(vcm)"], read)
    out = at(time, table["v(out)"], read)

    frames = []
    for index in range(len(read) - 1):
        if b_period[index] and not b_period[index + 1]:
            frames.append(Frame(even=vin[index], odd=vd[index], vcm=vcm[index + 1],
                                out={"h0": out[index + 1]}))
    frames = frames[skip:]
    if len(frames) < MIN_FRAMES:
        raise WaveformError(f"only {len(frames)} settled frames, {MIN_FRAMES} needed")
    return frames


def figures(frames):
    solution, residual = fit(frames, "h0")
    errors = tap_errors_pct(solution[:2], "h0")
    return {
        "tap0": float(solution[0]),
        "tap1": float(solution[1]),
        "tap_error_pct": max(errors),
        "offset_mv": 1e3 * float(solution[2]),
        "fit_residual_mv": 1e3 * residual,
    }


def report(path, vdd):
    return figures(frames_from_table(read_table(path, COLUMNS), vdd))


def main(argv=None):
    return run_post(argv, __doc__, "h0_block.txt", "h0block", report)

if __name__ == "__main__":
    sys.exit(main())
