# ------------------------------------------------------------------------------
# datasheet.py: plots of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
"""Datasheet plots from the trim tables and the tt taps run of a sign-off run.

The settling plot is taken from the A period with the largest OUT0 step
after the start-up frames, and gives both outputs against their values at
the read edge.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from krihad import taps, trim
from krihad.waveform import WaveformError, at, crossings, read_table

CORNERS         = ("tt", "ss_cold", "ff_hot")
TRIM_HEADER     = ["corner", "code", "tap_error_pct", "supply_ma"]
FULL_SCALE      = 1.0
SETTLE_FRACTION = 5e-4
SETTLE_LINE     = SETTLE_FRACTION * FULL_SCALE
ERROR_FLOOR_MV  = 1e-2

WIDTH   = 6.0
HEIGHT  = 3.5
DPI     = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PROGRAM = "python3 -m krihad.datasheet"

TAP_ERROR_PNG = "tap_error_by_code.png"
SETTLING_PNG  = "output_settling.png"


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Trim tables
# ------------------------------------------------------------------------------

def finite(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {name} is {text}")
    return value


def read_trim_table(path):
    """One corner's trim table: the corner, and code to (tap error %, supply mA)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such trim table")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if not (row and row[0].startswith("#"))]
    if not rows or [field.strip() for field in rows[0]] != TRIM_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(TRIM_HEADER)}")

    corner, table = None, {}
    for line, row in enumerate(rows[1:], start=2):
        where = f"{path}:{line}"
        if len(row) != len(TRIM_HEADER):
            raise DatasheetError(f"{where}: {len(row)} fields for {len(TRIM_HEADER)}")
        name, code_text, error_text, supply_text = (field.strip() for field in row)
        if corner is None:
            corner = name
        elif name != corner:
            raise DatasheetError(f"{where}: corner {name!r} in the table of {corner}")
        if not code_text.isdigit() or int(code_text) not in trim.CODES:
            raise DatasheetError(f"{where}: code {code_text!r} is not one of 0 to {max(trim.CODES)}")
        code = int(code_text)
        if code in table:
            raise DatasheetError(f"{where}: code {code} repeated")
        error = finite(error_text, where, "tap_error_pct")
        supply = finite(supply_text, where, "supply_ma")
        if error < 0 or supply <= 0:
            raise DatasheetError(f"{where}: tap error {error_text} % or supply {supply_text} mA out of range")
        table[code] = (error, supply)

    if corner is None:
        raise DatasheetError(f"{path}: no rows")
    missing = [str(code) for code in trim.CODES if code not in table]
    if missing:
        raise DatasheetError(f"{path}: {corner} lacks code {', '.join(missing)}")
    return corner, dict(sorted(table.items()))


def read_trim_tables(paths):
    """Every corner's table, in the order of CORNERS; each corner exactly once."""
    if not paths:
        raise DatasheetError("no trim table given")
    tables, sources = {}, {}
    for path in paths:
        corner, table = read_trim_table(path)
        if corner in tables:
            raise DatasheetError(f"corner {corner} in both {sources[corner]} and {path}")
        tables[corner], sources[corner] = table, path
    unknown = sorted(set(tables) - set(CORNERS))
    missing = [corner for corner in CORNERS if corner not in tables]
    if unknown or missing:
        raise DatasheetError("trim tables must cover " + ", ".join(CORNERS)
                             + (f"; unknown {', '.join(unknown)}" if unknown else "")
                             + (f"; missing {', '.join(missing)}" if missing else ""))
    return {corner: tables[corner] for corner in CORNERS}


# ------------------------------------------------------------------------------
# Output settling
# ------------------------------------------------------------------------------

@dataclass
class Settling:
    rise: float
    fall: float
    read: float
    ordinal: int
    step: dict
    time: np.ndarray
    error: dict
    settled: dict
    tail: dict


def read_taps(path):
    try:
        return read_table(path, taps.COLUMNS)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None


def settle_time(time, error, read, line):
    """Time after which |error| stays within line up to the read edge."""
    before = time < read
    time = np.append(time[before], read)
    error = np.append(np.abs(error[before]), 0.0)
    over = np.nonzero(error > line)[0]
    if not len(over):
        return time[0]
    last = over[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - line) * (t1 - t0) / (e0 - e1)


def settling(table):
    """The A period after start-up with the largest OUT0 step, and its errors."""
    time, clk = table["time"], table["v(clk)"]

    # The table carries no supply value, so the middle of CLK's own swing
    # stands for VDD/2, the level that taps.py uses.
    level = 0.5 * (float(np.max(clk)) + float(np.min(clk)))
    falls = crossings(time, clk, level, rising=False)
    rises = crossings(time, clk, level, rising=True)
    if not len(falls):
        raise DatasheetError("no CLK falling edge")
    reads = falls - taps.READ_BEFORE_EDGE
    frame_bit = at(time, table["v(frame)"], reads) > level
    if np.all(frame_bit):
        raise DatasheetError("no A period: FRAME is high at every read edge")

    # A periods after the start-up frames
    try:
        start = taps.sequence_start(frame_bit)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    periods = np.arange(start, len(falls), 2)
    if len(periods) <= taps.START_FRAMES + 1:
        raise DatasheetError(f"no A period after the {taps.START_FRAMES} start-up frames")
    out0 = at(time, table["v(out0)"], reads[periods])
    steps = np.diff(out0)[taps.START_FRAMES:]
    ordinal = taps.START_FRAMES + 1 + int(np.argmax(np.abs(steps)))

    # CLK-high half of the chosen period
    fall, read = falls[periods[ordinal]], reads[periods[ordinal]]
    earlier = rises[(rises < fall) & (rises > falls[periods[ordinal] - 1])]
    if not len(earlier):
        raise DatasheetError(f"no CLK rise before the falling edge at {fall * 1e9:.1f} ns")
    rise = earlier[-1]
    inside = time[(time > rise) & (time < fall)]
    window = np.concatenate(([rise], inside, [fall]))

    step, error, settled, tail = {}, {}, {}, {}
    for index, band in enumerate(taps.IDEAL):
        trace = table[f"v(out{index})"]
        previous, value = at(time, trace, reads[periods[ordinal - 1:ordinal + 1]])
        step[band] = value - previous
        error[band] = at(time, trace, window) - value
        settled[band] = settle_time(window - rise, error[band], read - rise, SETTLE_LINE)
        late = at(time, trace, read - np.linspace(0.0, taps.SETTLE_WINDOW, 11))
        tail[band] = float(np.max(np.abs(late - value)))
    return Settling(rise=rise, fall=fall, read=read, ordinal=ordinal, step=step,
                    time=window - rise, error=error, settled=settled, tail=tail)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure(columns=1):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    result = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI, layout="constrained")
    FigureCanvasAgg(result)
    return result, result.subplots(1, columns)


def save(fig, path, sources):
    description = f"Generated by {PROGRAM} from {sources}."
    fig.savefig(path, dpi=DPI, metadata={"Description": description})
    return Path(path)


def plot_tap_error(tables, path, sources):
    """Worst tap and supply current against trim code, one line per corner."""
    from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter

    fig, (taps_axis, supply_axis) = figure(columns=2)
    codes = list(trim.CODES)
    for corner, table in tables.items():
        errors = [table[code][0] for code in codes]
        supplies = [table[code][1] for code in codes]
        taps_axis.plot(codes, errors, "o-", color=COLOURS[corner], markersize=4)
        supply_axis.plot(codes, supplies, "o-", color=COLOURS[corner], markersize=4, label=corner)

        # code that the trim search keeps at this corner
        chosen = trim.lowest_passing(table, trim.LIMIT_PCT.get(corner, trim.DEFAULT_LIMIT_PCT))
        if chosen is not None:
            for axis, values in ((taps_axis, errors), (supply_axis, supplies)):
                axis.plot(chosen, values[chosen], "o", markersize=9, markerfacecolor="none",
                          markeredgecolor=COLOURS[corner])

    taps_axis.axhline(trim.DEFAULT_LIMIT_PCT, color="black", linestyle="--", linewidth=1,
                      label=f"{trim.DEFAULT_LIMIT_PCT:g} % limit")
    taps_axis.axhline(trim.LIMIT_PCT["tt"], color=COLOURS["tt"], linestyle=":", linewidth=1.2,
                      label=f"{trim.LIMIT_PCT['tt']:g} % limit, tt")
    taps_axis.plot([], [], "o", markersize=9, markerfacecolor="none", markeredgecolor="grey",
                   label="trimmed code")
    taps_axis.set_yscale("log")
    taps_axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 3.0, 5.0)))
    taps_axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    taps_axis.yaxis.set_minor_formatter(NullFormatter())
    taps_axis.set_ylabel("Worst tap error (%)")
    supply_axis.set_ylabel("Supply current (mA)")
    for axis in (taps_axis, supply_axis):
        axis.set_xlabel("Trim code")
        axis.set_xticks(codes)
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    taps_axis.legend(fontsize=7, loc="upper right")
    supply_axis.legend(fontsize=7, loc="upper left")
    return save(fig, path, sources)


def corner_of(path):
    """The corner named by one of the folders above path, or ""."""
    named = [part for part in Path(path).parts[:-1] if part in CORNERS]
    return named[-1] if named else ""


def plot_settling(result, path, sources, corner=""):
    """|OUT - OUT at the read edge| over the CLK-high half of the chosen A period."""
    fig, axis = figure()
    for index, band in enumerate(taps.IDEAL):
        millivolts = 1e3 * np.abs(result.error[band])
        label = f"OUT{index}, step {result.step[band]:+.2f} V"
        axis.plot(1e9 * result.time, millivolts, linewidth=1.2, label=label)

    axis.axhline(1e3 * SETTLE_LINE, color="black", linestyle="--", linewidth=1,
                 label=f"{100 * SETTLE_FRACTION:g} % of {FULL_SCALE:g} V")
    axis.axvline(1e9 * (result.read - result.rise), color="grey", linestyle=":", linewidth=1.2,
                 label="read edge")
    axis.set_yscale("log")
    axis.set_ylim(ERROR_FLOOR_MV, None)
    axis.set_xlim(0, 1e9 * (result.fall - result.rise))
    axis.set_xlabel("Time from the CLK rise (ns)")
    axis.set_ylabel("|Error| from the read edge (mV)")
    axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Output settling in 1A{', ' + corner if corner else ''}", fontsize=9)
    return save(fig, path, sources)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description=__doc__)
    parser.add_argument("--trim", nargs="*", default=[], metavar="CSV", help="trim_table.csv of each corner")
    parser.add_argument("--taps", required=True, metavar="TAPS_TXT", help="taps.txt of the nominal tt taps run")
    parser.add_argument("--out", required=True, metavar="FOLDER")
    args = parser.parse_args(argv)

    try:
        tables = read_trim_tables(args.trim)
        result = settling(read_taps(args.taps))
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        trim_names = sorted({Path(path).name for path in args.trim})
        written = [
            plot_tap_error(tables, folder / TAP_ERROR_PNG, f"{', '.join(trim_names)} ({', '.join(tables)})"),
            plot_settling(result, folder / SETTLING_PNG, Path(args.taps).name, corner_of(args.taps)),
        ]
    except (DatasheetError, OSError, ImportError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"datasheet: wrote {path}")
    for index, band in enumerate(taps.IDEAL):
        print(f"datasheet: OUT{index} within {1e3 * SETTLE_LINE:g} mV of the read edge value "
              f"{1e9 * result.settled[band]:.2f} ns after the CLK rise, "
              f"{1e3 * result.tail[band]:.3f} mV over the last {taps.SETTLE_WINDOW * 1e9:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
