# ------------------------------------------------------------------------------
# test_trim.py: trim bisection and deck parameters
# ------------------------------------------------------------------------------

import pytest

from krihad.simulate import ROOT, SimulationError, deck_with_parameters
from krihad.trim import MAX_RUNS, lowest_passing


@pytest.mark.parametrize("threshold", range(8))
def test_bisection_finds_the_lowest_passing_code(threshold):
    code, tried = lowest_passing(lambda c: c >= threshold)
    assert code == threshold
    assert len(tried) <= MAX_RUNS


def test_no_passing_code():
    code, tried = lowest_passing(lambda c: False)
    assert code is None
    assert 7 in tried and len(tried) <= MAX_RUNS


def test_deck_parameter_is_replaced(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tper=100n code=7\nr1 a 0 1k\n")
    text = deck_with_parameters(deck, {"code": 2})
    assert ".param tper=100n code=2" in text


def test_missing_deck_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tper=100n\n")
    with pytest.raises(SimulationError):
        deck_with_parameters(deck, {"code": 2})


def test_taps_deck_has_one_code_parameter():
    text = deck_with_parameters(ROOT / "benches" / "taps.sp", {"code": 5})
    assert text.count("code=5") == 1
