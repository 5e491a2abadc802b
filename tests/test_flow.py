# ------------------------------------------------------------------------------
# test_flow.py: flow figures from known report excerpts
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from krihad import flow

CASES = Path(__file__).parent / "cases"


def build(tmp_path, slow, fast, antenna="flow_antenna.txt"):
    """A reports and a logs folder as the flow leaves them, from case files."""
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / slow, reports / "timing_slow.txt")
    shutil.copy(CASES / fast, reports / "timing_fast.txt")
    for corner in flow.CORNERS:
        (reports / f"timing_{corner}.log").write_text("")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    if antenna:
        shutil.copy(CASES / antenna, reports / "antenna.txt")
    return reports, logs


# known answers
# setup_worse: setup 8.25 ns, hold 0.61 ns. hold_worse: setup 12.5 ns, hold 0.42 ns.
# The route log ends at 2 violations, the DRC report lists 2, one antenna net.

@pytest.mark.parametrize("slow, fast", [
    ("flow_timing_setup_worse.txt", "flow_timing_hold_worse.txt"),
    ("flow_timing_hold_worse.txt", "flow_timing_setup_worse.txt"),
])
def test_worse_corner_in_both_orders(tmp_path, slow, fast):
    result = flow.figures(*build(tmp_path, slow, fast))
    assert result["setup_slack_ns"] == pytest.approx(8.25)
    assert result["hold_slack_ns"] == pytest.approx(0.42)


def test_negative_slack_stays_negative(tmp_path):
    result = flow.figures(*build(tmp_path, "flow_timing_hold_worse.txt",
                                 "flow_timing_negative.txt"))
    assert result["setup_slack_ns"] == pytest.approx(-0.35)
    assert result["hold_slack_ns"] == pytest.approx(-0.021)


def test_violations_are_summed(tmp_path):
    result = flow.figures(*build(tmp_path, "flow_timing_setup_worse.txt",
                                 "flow_timing_hold_worse.txt"))
    assert result["detailed_route"] == 2
    assert result["antennas"] == 1
    assert result["route_violations"] == 3


def test_printed_figures(tmp_path):
    result = flow.figures(*build(tmp_path, "flow_timing_setup_worse.txt",
                                 "flow_timing_hold_worse.txt"))
    lines = flow.lines(result)
    assert lines[0] == "flow corner slow: setup slack 8.250 ns, hold slack 0.610 ns"
    assert lines[1] == "flow corner fast: setup slack 12.500 ns, hold slack 0.420 ns"
    assert lines[-3:] == ["setup_slack_ns = 8.25", "hold_slack_ns = 0.42",
                          "route_violations = 3"]


# failures

def test_missing_antenna_report_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt", antenna=None)
    with pytest.raises(flow.ReportError, match="antenna.txt: missing"):
        flow.figures(reports, logs)


def test_missing_drc_report_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt")
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(reports, logs)


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="unreadable line"):
        flow.figures(*build(tmp_path, "flow_timing_setup_worse.txt",
                            "flow_timing_garbled.txt"))


def test_constraint_warnings_fail(tmp_path):
    with pytest.raises(flow.ReportError, match="check_setup"):
        flow.figures(*build(tmp_path, "flow_timing_warnings.txt",
                            "flow_timing_hold_worse.txt"))


def test_missing_line_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt")
    text = (reports / "timing_fast.txt").read_text()
    (reports / "timing_fast.txt").write_text(text.replace("hold_slack_ns 0.42\n", ""))
    with pytest.raises(flow.ReportError, match="no hold_slack_ns"):
        flow.figures(reports, logs)


def test_warning_in_timing_session_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt")
    shutil.copy(CASES / "flow_timing_spef_warning.log", reports / "timing_fast.log")
    with pytest.raises(flow.ReportError, match="timing_fast.log:2"):
        flow.figures(reports, logs)


def test_route_log_without_count_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt")
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.figures(reports, logs)


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    reports, logs = build(tmp_path, "flow_timing_setup_worse.txt",
                          "flow_timing_hold_worse.txt")
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.ReportError, match="lists 0 violations"):
        flow.figures(reports, logs)


def test_missing_tool_gives_no_figures(monkeypatch, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "sta" else tool)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "missing sta" in captured.err
    assert " = " not in captured.out


def test_failed_flow_gives_no_figures(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow.shutil, "which", lambda tool: tool)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "exit 3" in captured.err
    assert " = " not in captured.out
