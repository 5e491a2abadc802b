# ------------------------------------------------------------------------------
# test_delaycheck.py: delay_hold figures from known readings
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from krihad import delaycheck

CASES = Path(__file__).parent / "cases"


# known answers
# p_worse: P gain 0.998, offset -3 mV; Q gain 1.001, offset +1 mV.
# q_worse: P gain 1.001, offset +4 mV; Q gain 0.997, offset -1 mV.
# The constant case sits 0.5 V above VCM in both.

def test_branch_p_worse():
    figures = delaycheck.figures(CASES / "delay_hold_p_worse.txt")
    assert figures["delay_gain_error_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["delay_offset_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["vd_error_dc_pct"] == pytest.approx(-0.8, abs=1e-6)


def test_branch_q_worse():
    figures = delaycheck.figures(CASES / "delay_hold_q_worse.txt")
    assert figures["delay_gain_error_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["delay_offset_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vd_error_dc_pct"] == pytest.approx(0.5, abs=1e-6)


def test_branch_fits_keep_branches_apart():
    readings = delaycheck.read_readings(CASES / "delay_hold_p_worse.txt")
    fits = delaycheck.branch_fits(readings["staircase"])
    assert fits["P"] == pytest.approx((-0.2, -3.0), abs=1e-6)
    assert fits["Q"] == pytest.approx((0.1, 1.0), abs=1e-6)


# worst pick

@pytest.mark.parametrize("values, expected", [
    ([-0.2, 0.1], -0.2),
    ([0.1, -0.2], -0.2),
    ([0.3, -0.2], 0.3),
    ([-0.2, 0.3], 0.3),
])
def test_worst_keeps_sign(values, expected):
    assert delaycheck.worst(values) == expected


def test_main_prints_figures(capsys):
    assert delaycheck.main([str(CASES / "delay_hold_q_worse.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "delay_gain_error_pct = -0.3",
        "delay_offset_mv = 4",
        "vd_error_dc_pct = 0.5",
    ]


# bad input

def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        delaycheck.figures(tmp_path / "absent.txt")


def test_garbled_value_raises():
    with pytest.raises(ValueError):
        delaycheck.figures(CASES / "delay_hold_garbled.txt")


def test_missing_case_raises():
    with pytest.raises(ValueError):
        delaycheck.figures(CASES / "delay_hold_no_constant.txt")


def test_single_level_branch_raises():
    with pytest.raises(ValueError):
        delaycheck.figures(CASES / "delay_hold_one_level.txt")


def test_empty_worst_raises():
    with pytest.raises(ValueError):
        delaycheck.worst([])
