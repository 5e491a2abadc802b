# ------------------------------------------------------------------------------
# test_logic.py: krihad_seq waveform checks and bench output parsing
# ------------------------------------------------------------------------------
import pathlib

import pytest

from krihad import logic
from krihad.waveform import WaveformError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
# The tables hold four frames after the release, with frame 0 at 110 ns, so
# READY is judged at frame 2 (510 ns) instead of frame 15.
READY_FRAME = 2


def judged(name):
    waves = read_table(CASES / name, required=logic.COLUMNS)
    return logic.check_waveforms(waves, VDD, ready_frame=READY_FRAME)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def test_clean_run_passes_with_its_figures():
    failures, figures = judged("logic_good.txt")
    assert failures == []
    assert figures["sample_pulses"] == 3
    assert figures["sample_fall_lead_ns"] == pytest.approx(1.0)
    assert figures["sample_phase_two_overlap_ns"] == pytest.approx(0.5)
    assert figures["ready_delay_ns"] == pytest.approx(0.1)


def test_sample_pulse_in_a_b_period_is_counted():
    failures, _ = judged("logic_sample_in_b.txt")
    assert any("not an A period" in line for line in failures)
    assert any("high with P1B" in line for line in failures)


def test_sample_falling_after_p1a_is_counted():
    failures, figures = judged("logic_sample_after_p1a.txt")
    assert failures == ["SAMPLE pulse at 510.15 ns: falls at 560.05 ns with P1A low"]


def test_ready_a_frame_early_is_counted():
    failures, figures = judged("logic_ready_early.txt")
    assert len(failures) == 2
    assert all("frame 1" in line for line in failures)
    assert figures["ready_delay_ns"] == pytest.approx(-199.9)


def test_ready_a_frame_late_is_counted():
    failures, figures = judged("logic_ready_late.txt")
    assert len(failures) == 1
    assert "in frame 3" in failures[0]
    assert figures["ready_delay_ns"] == pytest.approx(200.1)


def test_run_too_short_for_the_ready_frame_fails():
    waves = read_table(CASES / "logic_good.txt", required=logic.COLUMNS)
    with pytest.raises(WaveformError, match="before READY has been high"):
        logic.check_waveforms(waves, VDD, ready_frame=READY_FRAME + 1)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="missing columns ready"):
        judged("logic_no_ready.txt")


def test_garbled_value_fails():
    with pytest.raises(WaveformError, match="unparsed line"):
        judged("logic_garbled.txt")


# ------------------------------------------------------------------------------
# Icarus output
# ------------------------------------------------------------------------------

BENCH_OUTPUT = """failure: 750.001 ns, trial 0, frame 1: SAMPLE 1 with CLK 1 and FRAME 1
checks = 120
failures = 1
"""


def test_bench_failure_lines_are_returned():
    assert logic.bench_failures(BENCH_OUTPUT) == [BENCH_OUTPUT.splitlines()[0]]


def test_bench_count_that_disagrees_with_its_lines_fails():
    with pytest.raises(logic.LogicError, match="counts 2 failures but prints 1"):
        logic.bench_failures(BENCH_OUTPUT.replace("failures = 1", "failures = 2"))


def test_bench_without_its_count_fails():
    with pytest.raises(logic.LogicError, match="'failures = N'"):
        logic.bench_failures(BENCH_OUTPUT.replace("failures = 1\n", ""))


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.bench_failures("checks = 0\nfailures = 0\n")


def test_reset_test_without_samples_fails():
    with pytest.raises(logic.LogicError, match="no samples"):
        logic.reset_unknowns("samples = 0\nunknown_outputs = 0\n")


def test_reset_unknowns_are_counted():
    text = "unknown: 50.010 ns, trial 0, sampled: SAMPLE x READY 0\nsamples = 9\nunknown_outputs = 1\n"
    assert len(logic.reset_unknowns(text)) == 1


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(logic.LogicError, match="iverilog not found"):
        logic.tool("iverilog")
