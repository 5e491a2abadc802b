# ------------------------------------------------------------------------------
# test_h0block.py: H0 block taps against synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from krihad import h0block
from krihad.waveform import WaveformError

VDD = 1.8
PERIOD = 100e-9
VCM = 0.9
PAIRS = [(0.3, -0.2), (-0.4, 0.1),
         (0.0, 0.0), (0.5, 0.5), (-0.5, -0.5), (0.5, -0.5), (-0.5, 0.5),
         (0.25, -0.5), (-0.25, 0.5), (-0.5, 0.25), (0.25, 0.25), (0.0, 0.0)]


def synthetic(path, taps=(0.497, 0.502), offset=0.004, first_a=2):
    """A run whose output follows the given taps; OUT holds junk outside 1A."""
    periods = first_a + 2 * len(PAIRS) + 1
    steps = 200
    time = np.arange(periods * steps) * PERIOD / steps
    period_index = (time // PERIOD).astype(int)
    clk_high = (time % PERIOD) < PERIOD / 2
    a_period = ((period_index - first_a) % 2 == 0) & (period_index >= first_a)
    frame = (period_index - first_a) // 2

    vin = np.full(time.shape, VCM)
    vd = np.full(time.shape, VCM)
    out = np.full(time.shape, 0.2)
    for number, (even, odd) in enumerate(PAIRS):
        sampled = (frame == number) & ~a_period
        vin[sampled] = VCM + even
        vd[sampled] = VCM + odd
        shown = (frame == number + 1) & a_period & clk_high
        out[shown] = VCM + taps[0] * even + taps[1] * odd + offset

    columns = [time, np.where(clk_high, VDD, 0.0), np.where(a_period, 0.0, VDD),
               vin, vd, np.full(time.shape, VCM), out]
    lines = [" ".join(h0block.COLUMNS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_taps(tmp_path):
    path = synthetic(tmp_path / "h0_block.txt")
    result = h0block.figures(h0block.frames_from_table(h0block.read_table(path, h0block.COLUMNS), VDD))
    assert result["tap0"] == pytest.approx(0.497, abs=1e-6)
    assert result["tap1"] == pytest.approx(0.502, abs=1e-6)
    assert result["tap_error_pct"] == pytest.approx(0.6, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(4.0, abs=1e-3)


def test_main_prints_figures(tmp_path, capsys):
    path = synthetic(tmp_path / "h0_block.txt")
    assert h0block.main([str(path), "--vdd", str(VDD)]) == 0
    assert "tap_error_pct = 0.6" in capsys.readouterr().out


def test_garbled_run_fails(tmp_path):
    path = synthetic(tmp_path / "h0_block.txt")
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.0e-7 nan? 0.0"
    path.write_text("\n".join(lines) + "\n")
    assert h0block.main([str(path), "--vdd", str(VDD)]) == 1


def test_short_run_fails(tmp_path):
    path = synthetic(tmp_path / "h0_block.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(WaveformError):
        h0block.frames_from_table(h0block.read_table(path, h0block.COLUMNS), VDD)
