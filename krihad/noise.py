# ------------------------------------------------------------------------------
# noise.py: estimated output noise and SNR of the macro
# ------------------------------------------------------------------------------
"""Output noise of OUT0 and OUT1, and the SNR of a full-scale sine.

The figure is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the switched circuit is never run with
noise. Each phase that leaves noise at the output is instead held at its DC
phase levels, its .noise spectrum is integrated, and the kT/C of each
capacitor that is sampled and later reaches the output is added by hand.
All terms are taken as uncorrelated and summed in quadrature.

Which noise reaches the output
------------------------------
The next stage samples OUT at the end of 1A, so everything that OUT carries
then counts, at the gains below (Cu = 1 pF, Cf_o = 2 Cu).

output     1A, continuous. OTA, switches, bias (VBN) and the VCM resistor,
           at the next stage's capacitor. The integral holds that
           capacitor's own kT/C, which the switches in series set and which
           belongs to the next stage, so kT/C_load is taken out of it.
estimate   2B, frozen. The summing node, x and Cf_o's bottom plate are
           released at the end of 2B (sum and x on the early edge). By charge
           conservation OUT then moves by v(fb_out) + (Cs/Cf_o) v(x)
           - v(sum)/beta, where Cs = 2 Cu are the output copies and beta is
           the 1A feedback factor. So the OTA noise that Ca stores returns at
           the 1A noise gain, and the thermal noise of the x and fb_out
           switches is the kT/C of Ca and of Cf_o's clearing. The same run
           gives both, so they are not added again by hand.
sampling   1B, frozen. Each output copy keeps kT Cu of charge, which 1A moves
           onto Cf_o. Top-plate wiring (about 0.1 pF) adds about 5 % that is
           left out.
delay      VD reaches each output at a gain of 1/2: in H0 through the odd
           copies sampled in 1B, in H1 through the odd output copy in 1A.
           Three parts: the held VD's own noise, the noise that the delay's
           Ca stores in its estimate (v(x) - v(n)/beta, as above), and the
           kT/C of its output copy at the end of tracking. The held noise is
           taken at VD in full band, which bounds what the sections pass.

Left out: the estimate copies and Cf_e, which reach the output only through
the OTA's finite gain (below 1 uV), and the reset phases 2A and 1B, whose
charges 2B overwrites.

Every spectrum is integrated from 1 kHz to 100 GHz, and the power above is
extrapolated from the top decade's slope. Series resistances across
capacitive dividers leave a slowly falling floor above about 10 GHz, far
beyond the switches' 0.5 ns edges. A tail of up to 5 % of the power is
accepted and added rather than cut.

The OTA's flicker noise appears in both the output and the estimate terms.
Correlated double sampling between the end of 2B and the end of 1A cancels
most of it, so counting it twice from 1 kHz makes the estimate err high.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from krihad.simulate import ROOT, SimulationError, deck_with_parameters, run_deck, signoff_environment

BOLTZMANN = 1.380649e-23
FULL_SCALE_RMS = 0.3536
TAIL_LIMIT = 0.05
MINIMUM_POINTS = 20
OTA_WINDOW = (0.4, 1.4)

DECKS = ROOT / "benches" / "noise"


class NoiseError(SimulationError):
    pass


# ------------------------------------------------------------------------------
# Spectra and integrals
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name}: no .noise result")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path.name}:{number}: expected 2 fields, got {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise NoiseError(f"{path.name}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < MINIMUM_POINTS:
        raise NoiseError(f"{path.name}: {len(rows)} points, at least {MINIMUM_POINTS} needed")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{path.name}: value not finite")
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path.name}: negative density or frequency not rising")
    return frequency, density


def integrate(frequency, density, name="spectrum"):
    """Noise power in V^2 over the sweep and beyond; raises unless converged.

    The power above the sweep is extrapolated from the slope of the top
    decade and added. The integral has converged when the power falls faster
    than 1/f there and the extrapolated part is at most TAIL_LIMIT of the
    total.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[-1] < 10 * frequency[0]:
        raise NoiseError(f"{name}: sweep shorter than a decade")
    steps = np.diff(frequency) * (power[1:] + power[:-1]) / 2
    swept = float(np.sum(steps))
    if not swept > 0:
        raise NoiseError(f"{name}: no noise power")

    # power slope over the top decade, as p ~ f^-slope
    start = int(np.searchsorted(frequency, frequency[-1] / 10))
    if power[-1] <= 0:
        tail = 0.0
    elif power[start] <= power[-1]:
        raise NoiseError(f"{name}: not converged, density not falling at the top")
    else:
        slope = math.log(power[start] / power[-1]) / math.log(frequency[-1] / frequency[start])
        if slope <= 1:
            raise NoiseError(f"{name}: not converged, density falls as f^-{slope / 2:.2f}")
        tail = float(power[-1] * frequency[-1] / (slope - 1))
    total = swept + tail
    if tail > TAIL_LIMIT * total:
        raise NoiseError(f"{name}: not converged, {100 * tail / total:.1f} % of the "
                         f"power lies above {frequency[-1]:.3g} Hz")
    return total


def ktc(capacitance, temp_c):
    """kT/C in V^2."""
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def snr_db(noise_rms):
    return 20 * math.log10(FULL_SCALE_RMS / noise_rms)


def read_figure(log, name):
    """The number that a deck echoed as 'name = value'."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(matches) != 1:
        raise NoiseError(f"{name}: printed {len(matches)} times")
    try:
        value = float(matches[0])
    except ValueError:
        raise NoiseError(f"{name}: not a number: {matches[0]!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name}: not finite")
    return value


def check_window(log, names, vdd):
    """Every OTA output at the operating point inside its window."""
    low, high = OTA_WINDOW
    high = min(high, vdd - 0.2)
    for name in names:
        value = read_figure(log, name)
        if not low <= value <= high:
            raise NoiseError(f"{name} = {value:.3f} V, outside {low} V to {high:.2f} V")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, header, netlist, folder, parameters=None):
    text = deck_with_parameters(DECKS / deck, parameters or {})
    name = Path(deck).stem
    return run_deck(text, header, netlist, Path(folder) / name, name), Path(folder) / name


def spectrum_power(folder, filename):
    frequency, density = read_spectrum(Path(folder) / filename)
    return integrate(frequency, density, filename)


def estimate(header, netlist, folder, vdd, temp_c):
    """Noise terms at OUT0 and OUT1 in uV rms, their sums and the SNR."""
    folder = Path(folder)

    # ------------------------------------------------------------------ 1A
    log, place = run("output.sp", header, netlist, folder)
    check_window(log, ("amp0_v", "amp1_v"), vdd)
    gain0 = 1 / read_figure(log, "beta0")
    gain1 = 1 / read_figure(log, "beta1")
    unit = read_figure(log, "unit_f")
    load = read_figure(log, "load_f")

    # the next stage's own sampling noise: kT/C of its 0.5 pF
    load_ktc = ktc(load, temp_c)
    output = []
    for index in (0, 1):
        power = spectrum_power(place, f"output{index}.txt")
        if power <= load_ktc:
            raise NoiseError(f"output{index}: {power:.3g} V^2 at the load, under its own kT/C")
        output.append(power - load_ktc)

    # ------------------------------------------------------------------ 2B
    parameters = {"gain0": f"{gain0:.6g}", "gain1": f"{gain1:.6g}"}
    log, place = run("estimate.sp", header, netlist, folder, parameters)
    check_window(log, ("amp0_v", "amp1_v"), vdd)
    stored = [spectrum_power(place, f"estimate{index}.txt") for index in (0, 1)]

    # ------------------------------------------------------------------ 1B
    # two output copies, kT Cu of charge each, onto Cf_o = 2 Cu:
    # v^2 = 2 kT Cu / Cf_o^2
    feedback = 2 * unit
    sampling = 2 * BOLTZMANN * (temp_c + 273.15) * unit / feedback ** 2

    # ------------------------------------------------------------------ delay
    log, place = run("delay_hold.sp", header, netlist, folder)
    check_window(log, ("vd_v",), vdd)
    delay_gain = 1 / read_figure(log, "beta")
    # the odd copy's own kT/C is the sampling term of the sections
    delay_hold = spectrum_power(place, "delay_hold.txt") - ktc(unit, temp_c)
    if delay_hold <= 0:
        raise NoiseError("delay_hold: noise across the odd copy under its own kT/C")

    log, place = run("delay_estimate.sp", header, netlist, folder,
                     {"gain": f"{delay_gain:.6g}"})
    check_window(log, ("estimate_v",), vdd)
    delay_stored = spectrum_power(place, "delay_estimate.txt")

    # output copy released from VCM at the end of tracking, then flipped
    # onto VD: v^2 = kT / Cu
    delay_sampling = ktc(unit, temp_c)

    # each reaches the odd tap at a gain of 1/2
    tap = 0.25
    delay = [tap * delay_hold, tap * delay_stored, tap * delay_sampling]

    # ------------------------------------------------------------------ sums
    micro = 1e6
    result = {}
    totals = []
    for index in (0, 1):
        terms = [output[index], stored[index], sampling, *delay]
        total = math.sqrt(sum(terms))
        totals.append(total)
        result[f"out{index}_output_uv"] = micro * math.sqrt(output[index])
        result[f"out{index}_estimate_uv"] = micro * math.sqrt(stored[index])
        result[f"out{index}_uv_rms"] = micro * total
    result["sampling_uv"] = micro * math.sqrt(sampling)
    result["delay_hold_uv"] = micro * math.sqrt(delay[0])
    result["delay_estimate_uv"] = micro * math.sqrt(delay[1])
    result["delay_sampling_uv"] = micro * math.sqrt(delay[2])
    result["load_ktc_uv"] = micro * math.sqrt(load_ktc)
    result["noise_uv_rms"] = micro * max(totals)
    result["snr_db"] = snr_db(max(totals))
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    try:
        env = signoff_environment()
        temp_c = float(os.environ.get("SIGNOFF_TEMP", ""))
        result = estimate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                          float(env["SIGNOFF_VDD"]), temp_c)
    except (SimulationError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: estimate from .noise and kT/C, not a periodic noise analysis; "
          "load_ktc_uv is the next stage's own and is not summed")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
