# ------------------------------------------------------------------------------
# test_convergence.py: step convergence helpers
# ------------------------------------------------------------------------------

import pytest

from krihad import convergence
from krihad.simulate import SimulationError


def figures(tap=0.5, offset=1.0):
    return {"h0_tap0": tap, "h0_tap1": 0.5, "h1_tap0": 0.5, "h1_tap1": -0.5,
            "offset_h0_mv": offset, "offset_h1_mv": 0.0}


@pytest.mark.parametrize("coarse, fine", [(0.5001, 0.5), (0.5, 0.5001)])
def test_tap_gap_in_points(coarse, fine):
    tap_gap, _ = convergence.gaps(figures(tap=coarse), figures(tap=fine))
    assert tap_gap == pytest.approx(0.02, rel=1e-6)


def test_offset_gap_in_millivolts():
    _, offset_gap = convergence.gaps(figures(offset=1.0), figures(offset=1.25))
    assert offset_gap == pytest.approx(0.25)


def test_long_deck_replaces_step_and_stimulus(tmp_path):
    text = convergence.long_deck(0.05e-9, tmp_path / "long.spice")
    assert "tran 0.05n 15060n" in text
    assert f".include {tmp_path / 'long.spice'}" in text


@pytest.mark.parametrize("text, value", [("0.1n", 0.1e-9), ("50p", 50e-12), ("2u", 2e-6)])
def test_seconds(text, value):
    assert convergence.seconds(text) == pytest.approx(value)


def test_unreadable_time_fails():
    with pytest.raises(SimulationError):
        convergence.seconds("fast")
