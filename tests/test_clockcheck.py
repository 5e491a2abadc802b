# ------------------------------------------------------------------------------
# test_clockcheck.py: clockcheck against synthetic clock waveforms
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from krihad import clockcheck

CASES = pathlib.Path(__file__).parent / "cases"
NS = 1e-9
PERIOD = 100.0
VDD = 1.8

# Two releases with their own edge delays in ns: phase 1 rises d1r after CLK
# rises and falls d1f after CLK falls, phase 2 rises d2r after CLK falls and
# falls d2f after CLK rises. The least non-overlap (1.7, phase 2 to 1) is in
# the first release and the largest (3.5, phase 1 to 2) in the second; the
# least lead (0.6, phase 1) is in the second and the largest (1.4) in the first.
TIMING = [
    dict(release=265.0, end=1725.0, d1r=1.7, d1f=1.0, d2r=3.5, d2f=0.0, lead1=1.0, lead2=1.4),
    dict(release=1975.0, end=3450.0, d1r=3.7, d1f=1.2, d2r=4.7, d2f=1.5, lead1=0.6, lead2=0.9),
]
RISE_LAG = 0.2
COMPLEMENT_LEAD = 0.3
SIGNALS = ("p1a", "p1ae", "p1b", "p1be", "p2a", "p2ae", "p2b", "p2be")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def timing_at(instant):
    return TIMING[1] if instant >= TIMING[1]["release"] else TIMING[0]


def build(fault=None):
    """Edges of a clockgen that follows TIMING, as {signal: [(time ns, level)]}."""
    edges = {name: [] for name in ("clk", "rst_n", "frame", "phold", "phold_b", *SIGNALS)}
    for setting in TIMING:
        edges["rst_n"].append((setting["release"], 1))
        if setting["end"] < TIMING[-1]["end"]:
            edges["rst_n"].append((setting["end"], 0))
    frame, phold, running, position = 0, 0, False, 0
    for period in range(int(TIMING[-1]["end"] // PERIOD) + 1):
        rise = 10.0 + period * PERIOD
        fall = rise + PERIOD / 2
        edges["clk"] += [(rise, 1), (fall, 0)]
        setting = timing_at(rise)
        resetting = not any(item["release"] < rise < item["end"] for item in TIMING)
        if resetting:
            if running:
                edges["phold"].append((rise - 20.0, 0))
                phold = 0
            running, position = False, 0
            one, two = "p1a", "p2b"
        else:
            running = True
            one = "p1a" if position % 2 == 0 else "p1b"
            two = "p2a" if position % 2 == 0 else "p2b"
            position += 1
        if fault == "order" and period == 9:
            one = "p1b" if one == "p1a" else "p1a"
        start1, stop1 = rise + setting["d1r"], fall + setting["d1f"]
        start2, stop2 = fall + setting["d2r"], rise + PERIOD + setting["d2f"]
        if fault == "overlap" and period == 25:
            start2 = stop1 - 0.5
        edges[one] += [(start1, 1), (stop1, 0)]
        edges[one + "e"] += [(start1 + RISE_LAG, 1), (stop1 - setting["lead1"], 0)]
        edges[two] += [(start2, 1), (stop2, 0)]
        edges[two + "e"] += [(start2 + RISE_LAG, 1), (stop2 - setting["lead2"], 0)]
        if one == "p1b" and running:
            phold ^= 1
            late = fault == "phold_late" and period == 12
            edges["phold"].append((start2 + 1.0 if late else start1 + 1.0, phold))
            if fault == "phold" and period == 12:
                edges["phold"] += [(start1 + 5.0, 1 - phold), (start1 + 9.0, phold)]
        wanted = 1 if two == "p2a" else 0
        if wanted != frame:
            frame = wanted
            shift = 1.0
            if fault == "frame" and period == 14:
                shift = setting["d1f"] - 0.3 - setting["d2r"]
            if fault == "frame_clock" and period == 16:
                shift = PERIOD / 2 - setting["d2r"] + 0.6
            edges["frame"].append((start2 + shift, frame))
    edges["phold_b"] = [(instant + 0.3, 1 - level) for instant, level in edges["phold"]]
    return edges


def waveforms(edges, ramp=1.0):
    """Piecewise-linear columns on the union of all ramp ends."""
    points = {0.0, TIMING[-1]["end"]}
    for name, changes in edges.items():
        width = 0.5 if name == "clk" else ramp
        for instant, _ in changes:
            points.update((instant - width / 2, instant + width / 2))
    time = np.array(sorted(points))
    columns = {"time": time * NS}

    def column(changes, start, width):
        knots, levels, level = [0.0], [start], start
        for instant, new in sorted(changes):
            knots += [instant - width / 2, instant + width / 2]
            levels += [level, new]
            level = new
        knots.append(time[-1])
        levels.append(level)
        return np.interp(time, knots, levels) * VDD

    columns["clk"] = column(edges["clk"], 0, 0.5)
    columns["rst_n"] = column(edges["rst_n"], 0, ramp)
    columns["frame"] = column(edges["frame"], 0, ramp)
    columns["phold"] = column(edges["phold"], 0, ramp)
    columns["phold_b"] = column(edges["phold_b"], 1, ramp)
    for name in SIGNALS:
        columns[name] = column(edges[name], 0, ramp)
        complement = [(instant - COMPLEMENT_LEAD, 1 - level) for instant, level in edges[name]]
        columns[name + "_b"] = column(complement, 1, ramp)
    columns["vdd"] = np.full_like(time, VDD)
    columns[clockcheck.SUPPLY_COLUMN] = -(15e-6 + 10e-6 * columns["clk"] / VDD)
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def figures_of(tmp_path, fault=None):
    path = write(tmp_path / clockcheck.FILE_NAME, waveforms(build(fault)))
    figures, notes = clockcheck.analyze(clockcheck.read_waveforms(path))
    return figures, notes


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_known_figures(tmp_path):
    figures, notes = figures_of(tmp_path)
    assert notes == []
    assert figures["order_errors"] == 0
    assert figures["releases"] == 2
    assert figures["frames_min"] == 7
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.7, abs=1e-3)
    assert figures["nonoverlap_max_ns"] == pytest.approx(3.5, abs=1e-3)
    assert figures["early_lead_min_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["early_lead_max_ns"] == pytest.approx(1.4, abs=1e-3)
    assert figures["phase_high_min_ns"] == pytest.approx(50.0 - 3.5, abs=1e-3)
    assert figures["early_high_min_ns"] == pytest.approx(50.0 - 3.5 - 1.4 - RISE_LAG, abs=1e-3)
    assert figures["nonoverlap_complement_min_ns"] == pytest.approx(1.7 - COMPLEMENT_LEAD, abs=1e-3)
    assert figures["early_rise_skew_max_ns"] == pytest.approx(RISE_LAG, abs=1e-3)
    assert figures["frame_margin_min_ns"] == pytest.approx(2.5 + 1.0, abs=1e-3)
    assert figures["first_1a_delay_max_ns"] == pytest.approx(310.0 + 1.7 - 265.0, abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("fault", ["order", "overlap", "phold", "phold_late", "frame", "frame_clock"])
def test_faults_are_counted(tmp_path, fault):
    figures, notes = figures_of(tmp_path, fault)
    assert figures["order_errors"] > 0
    assert notes
    if fault == "overlap":
        assert figures["nonoverlap_min_ns"] == pytest.approx(-0.5, abs=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.read_waveforms(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["clockcheck_empty.txt", "clockcheck_short_row.txt",
                                  "clockcheck_text_value.txt", "clockcheck_no_supply.txt"])
def test_garbled_file(name):
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.read_waveforms(CASES / name)


def test_no_release(tmp_path):
    columns = waveforms(build())
    columns["rst_n"] = np.zeros_like(columns["rst_n"])
    path = write(tmp_path / clockcheck.FILE_NAME, columns)
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.analyze(clockcheck.read_waveforms(path))


def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path / clockcheck.FILE_NAME, waveforms(build()))
    assert clockcheck.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["nonoverlap_min_ns"]) == pytest.approx(1.7, abs=1e-3)
    assert lines["order_errors"] == "0"


# ------------------------------------------------------------------------------
# Switch-gate load bench
# ------------------------------------------------------------------------------
# Phase 1 is high from 12 ns to 61 ns after CLK rises and phase 2 from 63 ns
# to 111 ns, so the non-overlap is 2 ns and 1 ns. Early copies fall LEAD ns
# ahead. Every line ramps over
# RAMP ns (10-90 % is 0.8 of it), except one slow line; complements cross
# COMPLEMENT_SHIFT ns away from their true line, with two planted outliers.

LOADS_END = 900.0
RAMP = 0.5
SLOW_RAMP = 1.0
LEAD = {"p1a": 1.1, "p2a": 0.9, "p1b": 0.7, "p2b": 1.3}
COMPLEMENT_SHIFT = 0.02
SHIFTS = {"p1be_h1": 0.15, "estimate_early_q": -0.18}
SLOW_COLUMN = "xdelay.xq.track_early_b"


def load_edges():
    """Rising and falling instants in ns for every true line, by label."""
    phases = {}
    for frame in range(4):
        base = 10.0 + 200.0 * frame
        for offset, one, two in ((0.0, "p1a", "p2a"), (100.0, "p1b", "p2b")):
            phases.setdefault(one, []).append((base + offset + 12.0, base + offset + 61.0))
            phases.setdefault(two, []).append((base + offset + 63.0, base + offset + 111.0))
    edges = {}
    for block in clockcheck.SECTION_BLOCKS:
        for name in ("p1a", "p2a", "p1b", "p2b"):
            edges[f"{name}_{block}"] = phases[name]
        for name in ("p1b", "p2b"):
            edges[f"{name}e_{block}"] = [(start + 0.1, stop - LEAD[name]) for start, stop in phases[name]]
    edges["phold"] = [(start + 1.0, start + 201.0) for start, _ in phases["p1b"][::2]]
    for branch in clockcheck.DECODE_BRANCHES:
        for index, switch in enumerate(clockcheck.DECODE_SWITCHES):
            edges[f"{switch}_{branch}"] = [(start + index, stop - index) for start, stop in phases["p2a"]]
    return phases, edges


def load_columns(shifts=SHIFTS, drop=None, flat=None):
    phases, edges = load_edges()
    columns = {}
    lines = {label: (true, complement) for label, true, complement in clockcheck.load_pairs()}
    knots = []
    for label, (true, complement) in lines.items():
        shift = shifts.get(label, COMPLEMENT_SHIFT)
        width = SLOW_RAMP if complement == SLOW_COLUMN else RAMP
        columns[true] = (edges[label], False, RAMP, 0.0)
        columns[complement] = (edges[label], True, width, shift)
    columns["p1ae"] = ([(start + 0.1, stop - LEAD["p1a"]) for start, stop in phases["p1a"]], False, RAMP, 0.0)
    columns["p2ae"] = ([(start + 0.1, stop - LEAD["p2a"]) for start, stop in phases["p2a"]], False, RAMP, 0.0)
    for pulses_ns, _, width, shift in columns.values():
        for start, stop in pulses_ns:
            knots += [start + shift - width / 2, start + shift + width / 2,
                      stop + shift - width / 2, stop + shift + width / 2]
    time = np.array(sorted(set(knots) | {0.0, LOADS_END}))
    out = {"time": time * NS}
    for name, (pulses_ns, inverted, width, shift) in columns.items():
        points, levels = [0.0], [0.0]
        for start, stop in pulses_ns:
            points += [start + shift - width / 2, start + shift + width / 2,
                       stop + shift - width / 2, stop + shift + width / 2]
            levels += [0.0, 1.0, 1.0, 0.0]
        points.append(LOADS_END)
        levels.append(0.0)
        value = np.interp(time, points, levels)
        if name == flat:
            value = np.zeros_like(time)
        out[name] = (1.0 - value if inverted else value) * VDD
    out["vdd_clock"] = np.full_like(time, VDD)
    out[clockcheck.SUPPLY_COLUMN] = np.full_like(time, -100e-6)
    if drop:
        del out[drop]
    return out


def load_figures(tmp_path, **options):
    path = write(tmp_path / clockcheck.LOADS_FILE_NAME, load_columns(**options))
    return clockcheck.analyze_loads(clockcheck.read_waveforms(path, clockcheck.LOADS_COLUMNS))


def test_load_figures(tmp_path):
    figures, lines = load_figures(tmp_path)
    assert len(lines) == len(clockcheck.load_pairs())
    assert figures["edge_max_ns"] == pytest.approx(0.8 * SLOW_RAMP, abs=1e-3)
    assert figures["skew_max_ns"] == pytest.approx(0.18, abs=1e-3)
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["nonoverlap_max_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["early_lead_min_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["early_lead_max_ns"] == pytest.approx(1.3, abs=1e-3)
    assert figures["clock_power_uw"] == pytest.approx(100e-6 * VDD * 1e6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.15, -0.18), (-0.18, 0.15), (0.19, -0.12)])
def test_load_skew_worst_in_either_order(tmp_path, first, second):
    figures, _ = load_figures(tmp_path, shifts={"p1be_h1": first, "estimate_early_q": second})
    assert figures["skew_max_ns"] == pytest.approx(max(abs(first), abs(second)), abs=1e-3)


def test_load_turn_off_skew_is_signed(tmp_path):
    _, lines = load_figures(tmp_path)
    line = next(text for text in lines if text.split()[1] == "estimate_early_q")
    assert "turn-off skew -0.180" in line


def test_load_missing_column(tmp_path):
    path = write(tmp_path / clockcheck.LOADS_FILE_NAME, load_columns(drop="p2b_b_h0"))
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.read_waveforms(path, clockcheck.LOADS_COLUMNS)


def test_load_line_that_never_switches(tmp_path):
    with pytest.raises(clockcheck.WaveformError):
        load_figures(tmp_path, flat="xdelay.xp.reset_b")


@pytest.mark.parametrize("name", ["clockcheck_empty.txt", "clockcheck_short_row.txt",
                                  "clockcheck_text_value.txt"])
def test_load_garbled_file(name):
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.read_waveforms(CASES / name, clockcheck.LOADS_COLUMNS)


def test_load_printed_figures(tmp_path, capsys):
    path = write(tmp_path / clockcheck.LOADS_FILE_NAME, load_columns())
    assert clockcheck.main(["--loads", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in printed if " = " in line)
    assert float(values["skew_max_ns"]) == pytest.approx(0.18, abs=1e-3)
    assert sum(line.startswith("line ") for line in printed) == len(clockcheck.load_pairs())


# ------------------------------------------------------------------------------
# Coarse-step rerun of the reset sweep
# ------------------------------------------------------------------------------

def test_coarse_run_counts_its_own_errors(tmp_path, capsys):
    fine = write(tmp_path / clockcheck.FILE_NAME, waveforms(build()))
    coarse = write(tmp_path / clockcheck.COARSE_FILE_NAME, waveforms(build("phold")))
    assert clockcheck.main([str(fine), str(coarse)]) == 0
    printed = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in printed if " = " in line)
    assert values["order_errors"] == "0"
    assert int(values["coarse_order_errors"]) > 0
    assert any(line.startswith("note: coarse step:") for line in printed)


def test_coarse_run_missing(tmp_path, monkeypatch):
    write(tmp_path / clockcheck.FILE_NAME, waveforms(build()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(clockcheck.WaveformError):
        clockcheck.main([])
