# ------------------------------------------------------------------------------
# test_noise.py: noise integrals, kT/C and sums
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from krihad.noise import (BOLTZMANN, NoiseError, integrate, ktc, quadrature, read_figure,
                          read_spectrum, snr_db)

CASES = Path(__file__).parent / "cases"


def lowpass(resistance, capacitance, frequency, temp_c=26.85):
    """Density of a resistor's thermal noise across its RC low-pass."""
    kelvin = temp_c + 273.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance) / np.sqrt(1 + (frequency / corner) ** 2)


def test_ktc_of_one_picofarad_at_300_kelvin():
    # sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV
    assert math.sqrt(ktc(1e-12, 26.85)) * 1e6 == pytest.approx(64.36, abs=0.01)


def test_quadrature_sum():
    assert quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert quadrature([45.5, 45.5]) == pytest.approx(45.5 * math.sqrt(2))


def test_snr_of_the_budget():
    assert snr_db(250e-6) == pytest.approx(63.0, abs=0.05)


def test_rc_spectrum_integrates_to_ktc():
    frequency = np.logspace(3, 11, 161)
    density = lowpass(1e3, 1e-12, frequency)
    assert integrate(frequency, density) == pytest.approx(ktc(1e-12, 26.85), rel=0.01)


def test_spectrum_cut_below_its_corner_fails():
    frequency = np.logspace(3, 8, 101)
    density = lowpass(1e3, 1e-12, frequency)
    with pytest.raises(NoiseError, match="not converged"):
        integrate(frequency, density)


def test_flat_spectrum_fails():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(NoiseError, match="not converged"):
        integrate(frequency, np.full_like(frequency, 1e-9))


def test_spectrum_round_trip(tmp_path):
    frequency = np.logspace(3, 11, 161)
    density = lowpass(1e3, 1e-12, frequency)
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density)))
    read_frequency, read_density = read_spectrum(path)
    assert np.allclose(read_density, density, rtol=1e-7)


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseError):
        read_spectrum(CASES / "noise_garbled.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no .noise result"):
        read_spectrum(tmp_path / "output0.txt")


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "output0.txt"
    path.write_text("1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(NoiseError, match="points"):
        read_spectrum(path)


def test_figure_read_once():
    assert read_figure("beta0 = 0.347699\n", "beta0") == pytest.approx(0.347699)


@pytest.mark.parametrize("log", ["", "beta0 = nan\n", "beta0 = x\n", "beta0 = 1\nbeta0 = 2\n"])
def test_figure_missing_or_bad_fails(log):
    with pytest.raises(NoiseError):
        read_figure(log, "beta0")
