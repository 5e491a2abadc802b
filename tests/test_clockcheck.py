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
