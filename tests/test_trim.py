# ------------------------------------------------------------------------------
# test_trim.py: trim scan and deck parameters
# ------------------------------------------------------------------------------

import pytest

from krihad.simulate import ROOT, SimulationError, deck_with_parameters
from krihad.trim import lowest_passing, scan, table_text


def table_with(errors):
    return {code: (error, 0.4 + 0.02 * code) for code, error in enumerate(errors)}


def test_lowest_passing_code_of_a_falling_curve():
    table = table_with([31.0, 2.0, 0.6, 0.45, 0.3, 0.2, 0.2, 0.1])
    assert lowest_passing(table, 0.5) == 3
    assert lowest_passing(table, 0.3) == 4


@pytest.mark.parametrize("errors, expected", [
    ([2.0, 0.4, 0.9, 0.3, 0.8, 0.2, 0.6, 0.1], 1),
    ([2.0, 0.9, 0.4, 3.0, 0.8, 0.2, 0.6, 0.1], 2),
])
def test_non_monotonic_curve_takes_the_lowest_pass(errors, expected):
    assert lowest_passing(table_with(errors), 0.5) == expected


def test_no_passing_code():
    assert lowest_passing(table_with([1.0] * 8), 0.5) is None


def test_table_lists_every_code():
    text = table_text("tt", table_with([0.1 * code for code in range(8)]))
    assert text.count("trim table tt:") == 9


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


def scanned(errors, limit, workers=1):
    runs = []

    def evaluate(code):
        runs.append(code)
        return errors[code], 0.4 + 0.02 * code

    table, code = scan(evaluate, limit, workers=workers)
    return runs, table, code


def test_scan_stops_at_the_first_passing_code():
    runs, table, code = scanned([31.0, 2.0, 0.6, 0.45, 0.3, 0.2, 0.2, 0.1], 0.5)
    assert code == 3 and runs == [0, 1, 2, 3] and sorted(table) == runs


@pytest.mark.parametrize("errors, expected", [
    ([2.0, 0.4, 0.9, 0.3, 0.8, 0.2, 0.6, 0.1], 1),
    ([2.0, 0.9, 0.4, 3.0, 0.8, 0.2, 0.6, 0.1], 2),
])
def test_scan_takes_the_lowest_pass_of_a_non_monotonic_curve(errors, expected):
    runs, _, code = scanned(errors, 0.5)
    assert code == expected and runs == list(range(expected + 1))


def test_scan_with_no_passing_code_runs_every_code():
    runs, _, code = scanned([1.0] * 8, 0.5)
    assert code is None and runs == list(range(8))


@pytest.mark.parametrize("workers", [2, 3])
@pytest.mark.parametrize("errors, expected", [
    ([31.0, 2.0, 0.6, 0.45, 0.3, 0.2, 0.2, 0.1], 3),
    ([2.0, 0.4, 0.9, 0.3, 0.8, 0.2, 0.6, 0.1], 1),
    ([0.2, 0.9, 0.4, 3.0, 0.8, 0.2, 0.6, 0.1], 0),
    ([1.0] * 8, None),
])
def test_scan_side_by_side_finds_the_same_code(errors, expected, workers):
    runs, table, code = scanned(errors, 0.5, workers)
    assert code == expected
    last = 7 if expected is None else expected
    assert set(range(last + 1)) <= set(runs)
    assert len(runs) <= min(8, last + workers) and sorted(table) == sorted(runs)


def test_scan_waits_for_a_lower_code_that_ends_later():
    import threading
    release = threading.Event()
    runs = []

    def evaluate(code):
        runs.append(code)
        if code == 0:
            release.wait(5)
            return 0.9, 0.4
        if code == 1:
            release.set()
            return 0.2, 0.42
        return 0.1, 0.44

    table, code = scan(evaluate, 0.5, workers=2)
    assert code == 1 and sorted(table) == [0, 1] and sorted(runs) == [0, 1]
