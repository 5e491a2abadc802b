# ------------------------------------------------------------------------------
# test_seeds.py: seed comparison and stimulus design
# ------------------------------------------------------------------------------

import pytest

from krihad import seeds, stimulus
from krihad.waveform import WaveformError

TAPS = {"h0_tap0": 0.5, "h0_tap1": 0.5, "h1_tap0": 0.5, "h1_tap1": -0.5}


@pytest.mark.parametrize("name", sorted(TAPS))
def test_gap_is_the_largest_tap_difference_in_points(name):
    moved = dict(TAPS, **{name: TAPS[name] + 0.0002})
    assert seeds.tap_gap_pp(TAPS, moved) == pytest.approx(0.04, rel=1e-6)
    assert seeds.tap_gap_pp(moved, TAPS) == pytest.approx(0.04, rel=1e-6)


def test_missing_tap_fails():
    short = {name: value for name, value in TAPS.items() if name != "h1_tap1"}
    with pytest.raises(WaveformError):
        seeds.tap_gap_pp(TAPS, short)


@pytest.mark.parametrize("seed", [stimulus.SEED, stimulus.OTHER_SEED])
def test_each_branch_is_balanced_in_sign(seed):
    measured = stimulus.frame_pairs(seed)[stimulus.START_FRAMES:-1]
    for parity in (0, 1):
        branch = measured[parity::2]
        assert len(branch) == stimulus.FRAMES_PER_BRANCH
        rounded = sorted((round(even, 9), round(odd, 9)) for even, odd in branch)
        negated = sorted((round(-even, 9), round(-odd, 9)) for even, odd in branch)
        assert rounded == negated
        assert sum(1 for pair in branch if pair == (0.0, 0.0)) == stimulus.AT_VCM_FRAMES


def test_both_outputs_reach_full_scale():
    measured = stimulus.frame_pairs(stimulus.SEED)[stimulus.START_FRAMES:-1]
    for parity in (0, 1):
        branch = measured[parity::2]
        assert max(abs(even + odd) / 2 for even, odd in branch) == pytest.approx(0.5)
        assert max(abs(even - odd) / 2 for even, odd in branch) == pytest.approx(0.5)


def test_a_second_seed_moves_only_the_inner_levels():
    first = stimulus.frame_pairs(stimulus.SEED)[stimulus.START_FRAMES:-1]
    second = stimulus.frame_pairs(stimulus.OTHER_SEED)[stimulus.START_FRAMES:-1]
    assert first != second
    for pairs in (first, second):
        for even, odd in pairs:
            for level in (even, odd):
                assert abs(level) <= 0.5
                assert abs(level) == 0.5 or abs(abs(level) - 0.5 / 3) <= stimulus.JITTER or level == 0.0


def test_sample_stimulus_is_balanced_and_uncorrelated():
    measured = stimulus.frame_pairs(stimulus.SEED, short=True)[stimulus.START_FRAMES:-1]
    assert len(measured) == stimulus.SAMPLE_MEASURED_FRAMES
    for parity in (0, 1):
        branch = measured[parity::2]
        assert len(branch) == stimulus.SAMPLE_FRAMES_PER_BRANCH
        assert sum(1 for pair in branch if pair == (0.0, 0.0)) == stimulus.AT_VCM_FRAMES
        assert abs(sum(even for even, _ in branch)) < 1e-12
        assert abs(sum(odd for _, odd in branch)) < 1e-12
        # jitter moves the inner levels only, so the cross sum stays small
        assert abs(sum(even * odd for even, odd in branch)) < 0.05
        assert max(abs(even) for even, _ in branch) == stimulus.SWING
        assert max(abs(odd) for _, odd in branch) == stimulus.SWING


def test_sample_deck_is_shorter():
    assert stimulus.stop_time(100e-9, short=True) < 0.4 * stimulus.stop_time(100e-9)


def test_taps_deck_runs_each_stimulus_to_its_stop_time():
    import re
    from krihad.simulate import ROOT
    text = (ROOT / "benches" / "taps.sp").read_text()
    stops = re.findall(r"^\s*tran\s+\S+\s+([0-9.]+)u\s*$", text, re.M)
    assert [float(stop) * 1e-6 for stop in stops] == pytest.approx(
        [stimulus.stop_time(100e-9, short=True), stimulus.stop_time(100e-9)])


def test_second_stimulus_deck_has_twice_the_frames_and_its_stop_time():
    import re
    from krihad.simulate import ROOT
    pairs = stimulus.frame_pairs(stimulus.OTHER_SEED, repeats=stimulus.OTHER_REPEATS)
    measured = pairs[stimulus.START_FRAMES:-1]
    for parity in (0, 1):
        assert len(measured[parity::2]) == 2 * stimulus.FRAMES_PER_BRANCH == 36
    text = (ROOT / "benches" / "taps_seed11.sp").read_text()
    assert ".include benches/stimulus/taps_10msps_seed11.spice" in text
    stops = re.findall(r"^\s*tran\s+\S+\s+([0-9.]+)u\s*$", text, re.M)
    assert [float(stop) * 1e-6 for stop in stops] == pytest.approx(
        [stimulus.stop_time(100e-9, repeats=stimulus.OTHER_REPEATS)])
