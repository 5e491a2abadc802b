# ------------------------------------------------------------------------------
# test_taps.py: tap extraction against synthetic runs
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from krihad import stimulus, taps
from krihad.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 100e-9
VCM = 0.9
IDEAL = {0: {"h0": (0.5, 0.5, 0.0), "h1": (0.5, -0.5, 0.0)},
         1: {"h0": (0.5, 0.5, 0.0), "h1": (0.5, -0.5, 0.0)}}


def synthetic(bands=IDEAL, first_a=3, supply_ma=1.0, seed=7, pairs=None,
              square=0.0, memory=0.0, skip_phold=None, repeat_frame=None):
    """A run whose outputs follow given taps and offsets for each parity.

    Inputs follow the bench stimulus. square adds that many volts per volt
    squared of the ideal output, memory that share of the previous output.
    Outputs are valid only while CLK is high in A periods, and hold junk
    from the falling edge on, so a reader on the wrong edge sees junk.
    """
    pairs = stimulus.frame_pairs(seed) if pairs is None else pairs
    frames = len(pairs)
    periods = first_a + 2 * frames + 1
    steps = 200
    time = np.arange(periods * steps) * PERIOD / steps
    period_index = (time // PERIOD).astype(int)
    clk_high = (time % PERIOD) < PERIOD / 2
    a_period = ((period_index - first_a) % 2 == 0) & (period_index >= first_a)
    frame_bit = np.where(a_period, 0.0, VDD)
    if repeat_frame is not None:
        frame_bit[period_index == first_a + 2 * repeat_frame] = VDD
    levels = np.full(periods, VCM)
    out = {band: np.full_like(time, VCM) for band in ("h0", "h1")}
    previous = {band: 0.0 for band in out}
    phold = np.zeros_like(time)
    for frame, (even, odd) in enumerate(pairs):
        a_index = first_a + 2 * frame
        levels[a_index], levels[a_index + 1] = VCM + odd, VCM + even
        parity = frame % 2
        if skip_phold is not None and frame >= skip_phold:
            parity = 1 - parity
        phold[period_index == a_index + 1] = VDD * parity
        read = (period_index == a_index + 2) & clk_high
        junk = (period_index == a_index + 2) & ~clk_high
        for band, (tap0, tap1, offset) in bands[parity].items():
            ideal = tap0 * even + tap1 * odd
            value = ideal + offset + square * ideal ** 2 + memory * previous[band]
            out[band][read] = VCM + value
            out[band][junk] = VCM + 0.3
            previous[band] = value
    return {
        "time": time,
        "v(clk)": np.where(clk_high, VDD, 0.0),
        "v(frame)": frame_bit,
        "v(xdut.phold)": phold,
        "v(vin)": levels[period_index],
        "v(vcm)": np.full_like(time, VCM),
        "v(out0)": out["h0"],
        "v(out1)": out["h1"],
        "i(vdd)": np.full_like(time, -supply_ma * 1e-3),
    }


def result_of(table):
    return taps.figures(taps.frames_from_table(table, VDD))


def with_change(parity, band, tap0=None, tap1=None, offset=None):
    bands = {p: dict(b) for p, b in IDEAL.items()}
    old = bands[parity][band]
    bands[parity][band] = (old[0] if tap0 is None else tap0,
                           old[1] if tap1 is None else tap1,
                           old[2] if offset is None else offset)
    return bands


def test_ideal_run_has_no_error():
    result = result_of(synthetic())
    assert result["tap_error_pct"] < 1e-6
    assert result["h1_tap1"] == pytest.approx(-0.5, abs=1e-9)
    assert result["taps_within_1pct"] == 1.0


def test_half_gain_is_fifty_percent():
    bands = {p: {"h0": (0.25, 0.25, 0.0), "h1": (0.25, -0.25, 0.0)} for p in (0, 1)}
    assert result_of(synthetic(bands))["tap_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_swapped_sign_is_caught():
    bands = {p: {"h0": (0.5, 0.5, 0.0), "h1": (0.5, 0.5, 0.0)} for p in (0, 1)}
    assert result_of(synthetic(bands))["tap_error_pct"] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("bad_parity", [0, 1])
def test_one_bad_branch_is_not_averaged(bad_parity):
    result = result_of(synthetic(with_change(bad_parity, "h0", tap1=0.5 * 0.991)))
    assert result["tap_error_pct"] == pytest.approx(0.9, rel=1e-6)
    assert result["h0_tap1"] == pytest.approx(0.4955, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.002, -0.006), (-0.006, 0.002)])
def test_offset_of_larger_magnitude_keeps_sign(first, second):
    bands = with_change(0, "h1", offset=first)
    bands[1]["h1"] = (0.5, -0.5, second)
    assert result_of(synthetic(bands))["offset_h1_mv"] == pytest.approx(-6.0, rel=1e-6)


@pytest.mark.parametrize("band_a, band_b", [("h0", "h1"), ("h1", "h0")])
def test_worst_tap_over_bands(band_a, band_b):
    bands = with_change(0, band_a, tap0=0.5 * 1.004)
    bands[1][band_b] = (0.5, bands[1][band_b][1] * 1.002, 0.0)
    assert result_of(synthetic(bands))["tap_error_pct"] == pytest.approx(0.4, rel=1e-6)


def test_over_one_percent_fails_yield():
    result = result_of(synthetic(with_change(1, "h1", tap0=0.5 * 1.011)))
    assert result["taps_within_1pct"] == 0.0


def test_supply_power_over_whole_frames():
    table = synthetic(supply_ma=0.75)
    assert taps.supply_power_mw(table, VDD) == pytest.approx(1.35, rel=1e-9)


def test_too_few_frames_fail():
    with pytest.raises(WaveformError):
        result_of(synthetic(pairs=stimulus.frame_pairs(7)[:10]))


def test_offset_comes_from_frames_at_vcm():
    bands = with_change(1, "h0", offset=0.003)
    result = result_of(synthetic(bands))
    assert result["offset_h0_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["offset_h1_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("square", [0.02, -0.02])
def test_nonlinearity_shows_in_the_residual(square):
    result = result_of(synthetic(square=square))
    clean = result_of(synthetic())
    assert clean["fit_residual_mv"] < 1e-6
    # 0.02 V/V^2 bends a 0.5 V output by 5 mV; the fit leaves a few mV of it
    assert result["fit_residual_mv"] > 1.0


@pytest.mark.parametrize("memory", [0.01, -0.01])
def test_memory_term_is_found(memory):
    result = result_of(synthetic(memory=memory))
    assert result["memory_term"] == pytest.approx(memory, rel=1e-6)
    assert result_of(synthetic())["memory_term"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("frame", [3, 9])
def test_skipped_phold_toggle_fails(frame):
    with pytest.raises(WaveformError, match="PHOLD"):
        result_of(synthetic(skip_phold=frame))


@pytest.mark.parametrize("frame", [4, 11])
def test_repeated_frame_bit_fails(frame):
    with pytest.raises(WaveformError, match="FRAME"):
        result_of(synthetic(repeat_frame=frame))


def test_settling_tail_is_read():
    table = synthetic()
    time = table["time"]
    falls = time[1:][(table["v(clk)"][:-1] > 0.9) & (table["v(clk)"][1:] < 0.9)]
    ramp = np.zeros_like(time)
    for fall in falls:
        window = (time > fall - 10e-9) & (time < fall)
        ramp[window] = 1e-3 * (time[window] - (fall - 10e-9)) / 10e-9
    table["v(out0)"] = table["v(out0)"] + ramp
    # 1 mV over 10 ns moves 0.5 mV over the last 5 ns before the read point
    assert result_of(table)["settle_tail_mv"] == pytest.approx(0.5, rel=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        taps.report(tmp_path / "absent.txt", VDD)


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "taps_garbled.txt", taps.COLUMNS)


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "taps_no_phold.txt", taps.COLUMNS)


def test_cli_prints_figures(tmp_path, capsys):
    table = synthetic()
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path = tmp_path / "taps.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="")
    assert taps.main([str(path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "tap_error_pct = " in printed and "power_mw = 1.8" in printed
