# ------------------------------------------------------------------------------
# delaycheck.py: gain, offset and DC error of the delay
# ------------------------------------------------------------------------------
"""Figures of the delay_hold bench from the readings that its deck writes.

Each reading line is `case frame phase vin vcm vd`. Even frames belong to
branch P and odd frames to branch Q. The staircase case gives a straight-line
fit of VD - VCM against VIN - VCM for each branch, and the constant case gives
the relative error of VD at each reading.
"""

import math
import os
import sys

import numpy as np

READINGS = "delay_hold_readings.txt"
CASES = ("staircase", "constant")
PHASES = ("1B", "2B", "1A")


def read_readings(path):
    """Return {case: list of (frame, phase, vin, vcm, vd)}; raise on bad input."""
    readings = {case: [] for case in CASES}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 6:
                raise ValueError(f"{path}:{number}: expected 6 fields, got {len(fields)}")
            case, frame, phase = fields[:3]
            if case not in readings:
                raise ValueError(f"{path}:{number}: unknown case {case!r}")
            if phase not in PHASES:
                raise ValueError(f"{path}:{number}: unknown phase {phase!r}")
            try:
                values = [float(field) for field in fields[3:]]
                frame = int(frame)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value not finite")
            readings[case].append((frame, phase, *values))
    for case, rows in readings.items():
        if not rows:
            raise ValueError(f"{path}: no readings of case {case}")
    return readings


def worst(values):
    """The value of largest magnitude, sign kept."""
    if len(values) == 0:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(np.unique(x)) < 2:
        raise ValueError("a fit needs at least two distinct levels")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def branch_fits(rows):
    """{branch: (gain error in %, offset at VCM in mV)} from staircase readings."""
    fits = {}
    for branch, parity in (("P", 0), ("Q", 1)):
        chosen = [row for row in rows if row[0] % 2 == parity]
        x = [vin - vcm for _, _, vin, vcm, _ in chosen]
        y = [vd - vcm for _, _, _, vcm, vd in chosen]
        try:
            slope, intercept = fit_line(x, y)
        except ValueError as error:
            raise ValueError(f"branch {branch}: {error}") from None
        fits[branch] = ((slope - 1.0) * 100.0, intercept * 1e3)
    return fits


def dc_errors(rows):
    """VD - VIN relative to VIN - VCM, in %, for each constant-input reading."""
    errors = []
    for _, _, vin, vcm, vd in rows:
        if abs(vin - vcm) < 0.1:
            raise ValueError("constant case too close to VCM for a relative error")
        errors.append((vd - vin) / (vin - vcm) * 100.0)
    return errors


def figures(path):
    readings = read_readings(path)
    fits = branch_fits(readings["staircase"])
    return {
        "delay_gain_error_pct": worst([gain for gain, _ in fits.values()]),
        "delay_offset_mv": worst([offset for _, offset in fits.values()]),
        "vd_error_dc_pct": worst(dc_errors(readings["constant"])),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), READINGS)
    for name, value in figures(path).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
