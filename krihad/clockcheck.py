# ------------------------------------------------------------------------------
# clockcheck.py: timing checks of the clockgen benches
# ------------------------------------------------------------------------------
"""Reads the waveforms of benches/clockgen_reset.sp or benches/clockgen_loads.sp
and prints their figures.

Run as ``python3 -m krihad.clockcheck [--loads] [FILE [COARSE_FILE]]``. Without
FILE it reads clockgen_reset.txt and clockgen_reset_coarse.txt (clockgen_loads.txt
with --loads) in $SIGNOFF_DIR, or in the current folder. The reset sweep is run
twice, the second time over its first releases at a coarser maximum step,
which must give no order error either.
"""

import os
import sys

import numpy as np

FILE_NAME = "clockgen_reset.txt"
COARSE_FILE_NAME = "clockgen_reset_coarse.txt"
FRAME_ORDER = ("p1a", "p2a", "p1b", "p2b")
EARLY_COPY = {"p1a": "p1ae", "p2a": "p2ae", "p1b": "p1be", "p2b": "p2be"}
PHASE_ONE = ("p1a", "p1ae", "p1b", "p1be")
PHASE_TWO = ("p2a", "p2ae", "p2b", "p2be")
PHOLD_QUIET = ("p1a", "p1ae", "p2a", "p2ae", "p2b", "p2be")
PHASE_SIGNALS = PHASE_ONE + PHASE_TWO
SUPPLY_COLUMN = "vsupply#branch"
COLUMNS = ("time", "clk", "rst_n", "frame", "phold", "phold_b", "vdd", SUPPLY_COLUMN) \
    + PHASE_SIGNALS + tuple(name + "_b" for name in PHASE_SIGNALS)
MIN_FRAMES = 6
SUPPLY_FRAMES = 6


class WaveformError(ValueError):
    """The waveform file is missing, garbled or holds no usable sweep."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_waveforms(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror or error}") from error
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: a row does not have {len(names)} values")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not a finite number")
    if np.any(np.diff(data[:, names.index("time")]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and pulses
# ------------------------------------------------------------------------------

def crossings(time, value, level):
    """Times at which value rises through level and falls through it, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return at[rising], at[~rising]


def pulses(time, value, level, high=True):
    """Complete pulses as rows (start, end): high pulses, or low pulses with high=False."""
    rises, falls = crossings(time, value, level)
    starts, ends = (rises, falls) if high else (falls, rises)
    found = []
    for start in starts:
        after = np.searchsorted(ends, start, side="right")
        if after < len(ends):
            found.append((start, ends[after]))
    return np.array(found, dtype=float).reshape(-1, 2)


def inside(rows, start, end):
    return rows[(rows[:, 0] >= start) & (rows[:, 1] <= end)]


def covering(rows, instant):
    return bool(np.any((rows[:, 0] < instant) & (rows[:, 1] > instant)))


def merged(first, second):
    """Union of two sets of intervals, as sorted rows."""
    rows = np.vstack([first, second])
    rows = rows[np.argsort(rows[:, 0])]
    out = []
    for start, end in rows:
        if out and start <= out[-1][1]:
            out[-1][1] = max(out[-1][1], end)
        else:
            out.append([start, end])
    return np.array(out, dtype=float).reshape(-1, 2)


def overlapping(rows, start, end):
    return rows[(rows[:, 0] < end) & (rows[:, 1] > start)]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Tally:
    """Figures gathered over all releases."""

    def __init__(self):
        self.nonoverlap = []
        self.nonoverlap_complement = []
        self.lead = []
        self.rise_skew = []
        self.phase_high = []
        self.early_high = []
        self.frame_margin = []
        self.first_phase_delay = []
        self.frames = []
        self.errors = 0
        self.notes = []

    def fault(self, release, text):
        self.errors += 1
        self.notes.append(f"release at {release * 1e9:.2f} ns: {text}")


def check_release(waves, level, release, end, tally):
    time = waves["time"]
    every_high = {name: pulses(time, waves[name], level) for name in PHASE_SIGNALS}
    high = {name: inside(every_high[name], release, end) for name in PHASE_SIGNALS}
    low = {name: inside(pulses(time, waves[name + "_b"], level, high=False), release, end)
           for name in PHASE_SIGNALS}
    active = {name: merged(high[name], low[name]) for name in PHASE_SIGNALS}

    # frame sequence
    main = sorted((start, stop, name) for name in FRAME_ORDER for start, stop in high[name])
    if not main:
        tally.fault(release, "no phase pulse")
        return
    for previous, following in zip(main, main[1:]):
        if previous[2][1] == following[2][1]:
            tally.fault(release, f"{following[2]} at {following[0] * 1e9:.2f} ns follows {previous[2]}")
    earlier = sorted((stop, name) for name in FRAME_ORDER for _, stop in every_high[name] if stop <= release)
    reset_name = {name[1]: name for _, name in earlier}
    departure = next((index for index, pulse in enumerate(main)
                      if reset_name.get(pulse[2][1], pulse[2]) != pulse[2]), None)
    if departure is None:
        tally.fault(release, "the phases never leave the reset pattern")
        return
    name = main[departure][2]
    if departure and name == FRAME_ORDER[1] and main[departure - 1][2] == FRAME_ORDER[0]:
        first = departure - 1
    else:
        first = next((index for index in range(departure, len(main)) if main[index][2] == FRAME_ORDER[0]), None)
        if first is None:
            tally.fault(release, "no 1A after release")
            return
        if name[1] == "1" and name != FRAME_ORDER[0]:
            tally.fault(release, f"the frame sequence starts with {name} at {main[departure][0] * 1e9:.2f} ns")
    origin = min(first, departure)
    offset = FRAME_ORDER.index(main[origin][2])
    for step, (start, _, name) in enumerate(main[origin:]):
        if name != FRAME_ORDER[(offset + step) % 4]:
            tally.fault(release, f"{name} at {start * 1e9:.2f} ns where {FRAME_ORDER[(offset + step) % 4]} belongs")
    frames = (len(main) - first) // 4
    tally.frames.append(frames)
    if frames < MIN_FRAMES:
        tally.fault(release, f"only {frames} whole frames")
    tally.first_phase_delay.append(main[first][0] - release)
    frame_starts = [pulse[0] for pulse in main[first::4]]

    # non-overlap, with and without complements
    for previous, following in zip(main, main[1:]):
        tally.nonoverlap.append(following[0] - previous[1])
        before = overlapping(active[previous[2]], previous[0], previous[1])
        after = overlapping(active[following[2]], following[0], following[1])
        if len(before) and len(after):
            tally.nonoverlap_complement.append(after[:, 0].min() - before[:, 1].max())

    # overlap of phase-1 and phase-2 signals
    for one in PHASE_ONE:
        for two in PHASE_TWO:
            for start, stop in active[one]:
                hits = overlapping(active[two], start, stop)
                for other in hits:
                    tally.fault(release, f"{one} and {two} overlap at {max(start, other[0]) * 1e9:.2f} ns")

    # early copies
    for name in FRAME_ORDER:
        early = high[EARLY_COPY[name]]
        for start, stop in high[name]:
            match = overlapping(every_high[EARLY_COPY[name]], start, stop)
            if len(match) != 1:
                tally.fault(release, f"{len(match)} early copies in {name} at {start * 1e9:.2f} ns")
                continue
            tally.lead.append(stop - match[0, 1])
            tally.rise_skew.append(match[0, 0] - start)
        for start, stop in early:
            if len(overlapping(every_high[name], start, stop)) == 0:
                tally.fault(release, f"{EARLY_COPY[name]} at {start * 1e9:.2f} ns outside {name}")
        tally.phase_high.extend(high[name][:, 1] - high[name][:, 0])
        tally.early_high.extend(early[:, 1] - early[:, 0])

    # FRAME
    every = merged(np.vstack([active[name] for name in PHASE_ONE]), np.empty((0, 2)))
    rises, falls = crossings(time, waves["frame"], level)
    for change in np.sort(np.concatenate([rises, falls])):
        if not release < change < end:
            continue
        if np.interp(change, time, waves["clk"]) >= level:
            tally.fault(release, f"FRAME changes at {change * 1e9:.2f} ns while CLK is high")
        if covering(every, change):
            tally.fault(release, f"FRAME changes at {change * 1e9:.2f} ns inside a phase-1 signal")
            continue
        before = every[every[:, 1] < change]
        after = every[every[:, 0] > change]
        if len(before) and len(after):
            tally.frame_margin.append(min(change - before[-1, 1], after[0, 0] - change))
    for name, wanted in (("p1a", False), ("p1b", True)):
        for start, stop in high[name]:
            if (np.interp(0.5 * (start + stop), time, waves["frame"]) > level) != wanted:
                tally.fault(release, f"FRAME is {int(not wanted)} in {name} at {start * 1e9:.2f} ns")

    # PHOLD
    quiet = merged(np.vstack([active[name] for name in PHOLD_QUIET]), np.empty((0, 2)))
    for column, polarity in (("phold", True), ("phold_b", False)):
        rises, falls = crossings(time, waves[column], level)
        changes = np.sort(np.concatenate([rises, falls]))
        changes = changes[(changes > release) & (changes < end)]
        for change in changes:
            if covering(quiet, change):
                tally.fault(release, f"{column} changes at {change * 1e9:.2f} ns inside a phase")
        for start, stop in zip(frame_starts, frame_starts[1:]):
            count = int(np.sum((changes >= start) & (changes < stop)))
            if count != 1:
                tally.fault(release, f"{column} changes {count} times in the frame at {start * 1e9:.2f} ns")
        for index, (start, stop, _) in enumerate(main[first::4]):
            value = np.interp(0.5 * (start + stop), time, waves[column]) > level
            if value != ((index % 2 == 1) == polarity):
                tally.fault(release, f"{column} is {int(value)} in 1A of frame {index} at {start * 1e9:.2f} ns")


def supply_current(waves, level, release, end, phase="p1a"):
    """Mean supply current over the last whole frames of the last release, in amperes."""
    time = waves["time"]
    starts = inside(pulses(time, waves[phase], level), release, end)[:, 0]
    if len(starts) < 2:
        raise WaveformError("no whole frame for the supply current")
    first, last = starts[max(0, len(starts) - 1 - SUPPLY_FRAMES)], starts[-1]
    grid = np.concatenate([[first], time[(time > first) & (time < last)], [last]])
    current = np.interp(grid, time, waves[SUPPLY_COLUMN])
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    return -charge / (last - first)


def analyze(waves):
    """The bench's figures, as a dict of name to value."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["vdd"]))
    releases, asserts = crossings(time, waves["rst_n"], level)
    if len(releases) == 0:
        raise WaveformError("RST_N is never released")
    tally = Tally()
    windows = []
    for release in releases:
        later = asserts[asserts > release]
        end = later[0] if len(later) else time[-1]
        windows.append((release, end))
        check_release(waves, level, release, end, tally)
    for name in ("nonoverlap", "lead", "phase_high", "frames"):
        if not getattr(tally, name):
            raise WaveformError(f"no {name.replace('_', ' ')} figure in any release")
    supply = supply_current(waves, level, *windows[-1])
    nanoseconds = 1e9
    figures = {
        "nonoverlap_min_ns": min(tally.nonoverlap) * nanoseconds,
        "nonoverlap_max_ns": max(tally.nonoverlap) * nanoseconds,
        "early_lead_min_ns": min(tally.lead) * nanoseconds,
        "early_lead_max_ns": max(tally.lead) * nanoseconds,
        "phase_high_min_ns": min(tally.phase_high) * nanoseconds,
        "order_errors": tally.errors,
        "supply_ua": supply * 1e6,
        "releases": len(releases),
        "frames_min": min(tally.frames),
        "first_1a_delay_max_ns": max(tally.first_phase_delay) * nanoseconds,
        "nonoverlap_complement_min_ns": min(tally.nonoverlap_complement) * nanoseconds,
        "early_high_min_ns": min(tally.early_high) * nanoseconds,
        "early_rise_skew_max_ns": max(abs(value) for value in tally.rise_skew) * nanoseconds,
    }
    if tally.frame_margin:
        figures["frame_margin_min_ns"] = min(tally.frame_margin) * nanoseconds
    return figures, tally.notes


# ------------------------------------------------------------------------------
# Switch-gate loads
# ------------------------------------------------------------------------------

LOADS_FILE_NAME = "clockgen_loads.txt"
LOADS_START = 300e-9
SECTION_PHASES = ("p1a", "p2a", "p1b", "p1be", "p2b", "p2be")
SECTION_BLOCKS = ("h0", "h1")
DECODE_SWITCHES = ("track", "track_early", "estimate", "estimate_early", "reset")
DECODE_BRANCHES = ("p", "q")
SKEW_WINDOW = 5e-9


def load_pairs():
    """Switch-gate lines as (label, true column, complement column)."""
    pairs = [(f"{phase}_{block}", f"{phase}_{block}", f"{phase}_b_{block}")
             for block in SECTION_BLOCKS for phase in SECTION_PHASES]
    pairs.append(("phold", "phold_d", "phold_b_d"))
    pairs += [(f"{switch}_{branch}", f"xdelay.x{branch}.{switch}", f"xdelay.x{branch}.{switch}_b")
              for branch in DECODE_BRANCHES for switch in DECODE_SWITCHES]
    return pairs


LOADS_COLUMNS = ("time", "vdd_clock", SUPPLY_COLUMN, "p1ae", "p2ae") \
    + tuple(column for _, true, complement in load_pairs() for column in (true, complement))


def transitions(time, value, low, high, start):
    """Edges after start as rows (50 % time, 10-90 % duration, +1 rising or -1 falling)."""
    middle = 0.5 * (low + high)
    rows = []
    for direction, times in zip((1, -1), crossings(time, value, middle)):
        first, last = (low, high) if direction > 0 else (high, low)
        early, late = crossings(time, value, first), crossings(time, value, last)
        begin = early[0] if direction > 0 else early[1]
        finish = late[0] if direction > 0 else late[1]
        for instant in times[times > start]:
            before, after = begin[begin <= instant], finish[finish >= instant]
            if len(before) and len(after):
                rows.append((instant, after[0] - before[-1], direction))
    rows.sort()
    return np.array(rows, dtype=float).reshape(-1, 3)


def pair_figures(time, true, complement, supply, start):
    """Worst edge, worst |skew| and worst turn-off skew of one true and complement pair."""
    low, high = 0.1 * supply, 0.9 * supply
    edges_true = transitions(time, true, low, high, start)
    edges_complement = transitions(time, complement, low, high, start)
    if len(edges_true) < 2 or len(edges_complement) < 2:
        raise WaveformError("a switch-gate line does not switch in both directions")
    skews, turn_off = [], []
    for instant, _, direction in edges_true:
        opposite = edges_complement[edges_complement[:, 2] == -direction]
        distance = opposite[:, 0] - instant
        if not len(distance) or np.min(np.abs(distance)) > SKEW_WINDOW:
            raise WaveformError(f"no complement edge within {SKEW_WINDOW * 1e9:.0f} ns")
        nearest = distance[np.argmin(np.abs(distance))]
        skews.append(nearest)
        if direction < 0:
            turn_off.append(nearest)
    edge = max(edges_true[:, 1].max(), edges_complement[:, 1].max())
    worst = max(skews, key=abs)
    return edge, worst, max(turn_off, key=abs)


def phase_timing(waves, level, start):
    """Non-overlap of the main phases and lead of the early copies, at the section ends."""
    time = waves["time"]
    nonoverlap, lead = [], []
    for block in SECTION_BLOCKS:
        main = sorted((begin, end, name) for name in ("p1a", "p2a", "p1b", "p2b")
                      for begin, end in pulses(time, waves[f"{name}_{block}"], level)
                      if begin > start)
        nonoverlap += [following[0] - previous[1] for previous, following in zip(main, main[1:])]
        copies = {"p1b": f"p1be_{block}", "p2b": f"p2be_{block}", "p1a": "p1ae", "p2a": "p2ae"}
        for begin, end, name in main:
            match = overlapping(pulses(time, waves[copies[name]], level), begin, end)
            if len(match) != 1:
                raise WaveformError(f"{len(match)} early copies in {name}_{block} at {begin * 1e9:.2f} ns")
            lead.append(end - match[0, 1])
    if not nonoverlap or not lead:
        raise WaveformError("no whole phase after the start")
    return nonoverlap, lead


def analyze_loads(waves, start=LOADS_START):
    """Figures of the load bench and one line of text for each switch-gate pair."""
    time = waves["time"]
    supply = float(np.median(waves["vdd_clock"]))
    lines, edges, skews = [], [], []
    for label, true, complement in load_pairs():
        try:
            edge, skew, turn_off = pair_figures(time, waves[true], waves[complement], supply, start)
        except WaveformError as error:
            raise WaveformError(f"{label}: {error}") from error
        edges.append(edge)
        skews.append(skew)
        lines.append(f"line {label:<18} edge {edge * 1e9:6.3f} ns   skew {skew * 1e9:+6.3f} ns"
                     f"   turn-off skew {turn_off * 1e9:+6.3f} ns")
    nonoverlap, lead = phase_timing(waves, 0.5 * supply, start)
    frames = pulses(time, waves["p1a_h0"], 0.5 * supply)
    frames = frames[frames[:, 0] > start]
    if len(frames) < 2:
        raise WaveformError("fewer than two frames for the supply power")
    current = supply_current(waves, 0.5 * supply, frames[0, 0], time[-1], "p1a_h0")
    nanoseconds = 1e9
    figures = {
        "edge_max_ns": max(edges) * nanoseconds,
        "skew_max_ns": max(abs(value) for value in skews) * nanoseconds,
        "nonoverlap_min_ns": min(nonoverlap) * nanoseconds,
        "nonoverlap_max_ns": max(nonoverlap) * nanoseconds,
        "early_lead_min_ns": min(lead) * nanoseconds,
        "early_lead_max_ns": max(lead) * nanoseconds,
        "clock_power_uw": current * supply * 1e6,
    }
    return figures, lines

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    verbose = "-v" in arguments
    loads = "--loads" in arguments
    paths = [argument for argument in arguments if argument not in ("-v", "--loads")]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if loads:
        path = paths[0] if paths else os.path.join(folder, LOADS_FILE_NAME)
        figures, lines = analyze_loads(read_waveforms(path, LOADS_COLUMNS))
        for line in lines:
            print(line)
    else:
        path = paths[0] if paths else os.path.join(folder, FILE_NAME)
        figures, notes = analyze(read_waveforms(path))
        if len(paths) != 1:
            coarse = paths[1] if len(paths) > 1 else os.path.join(folder, COARSE_FILE_NAME)
            coarse_figures, coarse_notes = analyze(read_waveforms(coarse))
            notes += [f"coarse step: {note}" for note in coarse_notes]
            for name in ("releases", "order_errors", "frames_min", "nonoverlap_min_ns", "early_lead_min_ns"):
                figures[f"coarse_{name}"] = coarse_figures[name]
        for note in notes if verbose else notes[:20]:
            print("note:", note)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
