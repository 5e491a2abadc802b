# ------------------------------------------------------------------------------
# test_model.py: known-answer tests of the charge model
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from krihad import modelbench, noise, taps
from krihad.model import (VCM, ModelError, Network, Ota, Parameters, Phase, SwitchCharge,
                          kt_over_c_uv, macro_phase, pin_tau, pole_chain_tail,
                          residue_duplicated, residue_single, run_phase, sampling_tau,
                          settled_fraction, simulate, tap_gap_pp, two_pole_tail)
from krihad.simulate import SimulationError

CASES = Path(__file__).parent / "cases"

SAMPLE_F   = 200e-15
FEEDBACK_F = 100e-15
HOLD_F     = 100e-15
SUM_F      = 50e-15
LOAD_F     = 500e-15
GM_S       = 100e-6
TAIL_A     = 20e-6
STEP_V     = 0.1


def line_ota(gain, low=0.3, high=1.5, points=121):
    """OTA whose transfer is V_inn = VCM - (V_out - VCM) / gain."""
    output = np.linspace(low, high, points)
    return Ota(VCM - (output - VCM) / gain, output, np.array([0.3, 1.5]),
               np.array([GM_S, GM_S]), np.array([TAIL_A, TAIL_A]))


def start_levels(network):
    levels = np.full(network.size, VCM)
    levels[network.index["gnd"]] = 0.0
    return levels


def sources():
    return {"gnd": 0.0, "vcm": VCM, "vin": VCM + STEP_V}


def relative_error(network, levels):
    ideal = STEP_V * SAMPLE_F / FEEDBACK_F
    return (levels[network.index["out"]] - VCM) / ideal - 1.0


# ------------------------------------------------------------------------------
# Closed forms and the solver
# ------------------------------------------------------------------------------

def charge_transfer(gain, time_s=0.0, record=None):
    """Samples STEP_V on Cs, then moves its charge into Cf around the OTA."""
    capacitors = [("top", "sum", SAMPLE_F), ("sum", "out", FEEDBACK_F),
                  ("sum", "gnd", SUM_F), ("out", "gnd", LOAD_F),
                  ("vin", "gnd", 1e-16), ("vcm", "gnd", 1e-16)]
    network = Network(capacitors, {"ota": line_ota(gain)})
    sample = Phase([("top", "vin"), ("sum", "vcm"), ("out", "vcm")], [])
    transfer = Phase([("top", "vcm")], [("ota", "sum", "out")], [], time_s)
    levels = run_phase(network, sample, sources(), start_levels(network), {})
    levels = run_phase(network, transfer, sources(), levels, {}, record)
    return network, levels


def duplicated_stage(gain):
    """Estimate on a copy of Cs with Ca storing the OTA input error, then the
    final transfer with Ca in series with the OTA input."""
    capacitors = [("top", "sum", SAMPLE_F), ("sum", "fb", FEEDBACK_F),
                  ("top_est", "sum_est", SAMPLE_F), ("sum_est", "fb_est", FEEDBACK_F),
                  ("inn", "hold", HOLD_F), ("out", "gnd", LOAD_F),
                  ("vin", "gnd", 1e-16), ("vcm", "gnd", 1e-16)]
    network = Network(capacitors, {"ota": line_ota(gain)})
    ota = [("ota", "inn", "out")]
    phases = [
        Phase([("top", "vin"), ("sum", "vcm"), ("fb", "vcm"), ("top_est", "vin"),
               ("sum_est", "vcm"), ("fb_est", "vcm"), ("inn", "vcm"), ("hold", "vcm")], []),
        Phase([("top", "vin"), ("sum", "vcm"), ("fb", "vcm"), ("top_est", "vcm"),
               ("sum_est", "inn"), ("fb_est", "out"), ("hold", "vcm")], ota),
        Phase([("top", "vcm"), ("sum", "hold"), ("fb", "out"), ("top_est", "vcm"),
               ("sum_est", "vcm"), ("fb_est", "vcm")], ota),
    ]
    levels = start_levels(network)
    for phase in phases:
        levels = run_phase(network, phase, sources(), levels, {})
    return network, levels


@pytest.mark.parametrize("load_ratio", [2.0, 3.5])
def test_single_residue_halves_with_gain(load_ratio):
    assert residue_single(1000.0, load_ratio) == pytest.approx(-load_ratio / 1000.0, rel=0.01)
    ratio = residue_single(2000.0, load_ratio) / residue_single(1000.0, load_ratio)
    assert ratio == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("load_ratio, estimate_ratio", [(2.0, 3.0), (3.5, 3.5)])
def test_duplicated_residue_quarters_with_gain(load_ratio, estimate_ratio):
    ratio = (residue_duplicated(2000.0, load_ratio, estimate_ratio)
             / residue_duplicated(1000.0, load_ratio, estimate_ratio))
    assert ratio == pytest.approx(0.25, rel=0.01)
    single = residue_single(1000.0, load_ratio)
    assert abs(residue_duplicated(1000.0, load_ratio, estimate_ratio)) < abs(single) / 100


@pytest.mark.parametrize("gain", [100.0, 1000.0, 10000.0])
def test_solver_single_stage_gives_closed_form(gain):
    network, levels = charge_transfer(gain)
    # k = (Cs + Cf + Cp) / Cf = 3.5
    load_ratio = (SAMPLE_F + FEEDBACK_F + SUM_F) / FEEDBACK_F
    assert relative_error(network, levels) == pytest.approx(-load_ratio / (gain + load_ratio),
                                                            rel=1e-6)


@pytest.mark.parametrize("gain", [200.0, 1000.0, 2000.0])
def test_solver_duplicated_stage_gives_closed_form(gain):
    network, levels = duplicated_stage(gain)
    # Ca's charge stays locked on the isolated OTA input in the final phase,
    # so Ca loads only the estimate
    load_ratio = (SAMPLE_F + FEEDBACK_F) / FEEDBACK_F
    estimate_ratio = (SAMPLE_F + FEEDBACK_F + HOLD_F) / FEEDBACK_F
    expected = residue_duplicated(gain, load_ratio, estimate_ratio)
    assert relative_error(network, levels) == pytest.approx(expected, rel=1e-5)


def test_solver_residues_fall_as_one_over_gain_and_its_square():
    single = [relative_error(*charge_transfer(gain)) for gain in (1000.0, 2000.0)]
    duplicated = [relative_error(*duplicated_stage(gain)) for gain in (1000.0, 2000.0)]
    assert single[1] / single[0] == pytest.approx(0.5, rel=0.01)
    assert duplicated[1] / duplicated[0] == pytest.approx(0.25, rel=0.01)


# ------------------------------------------------------------------------------
# kT/C and settling
# ------------------------------------------------------------------------------

def test_kt_over_c_of_one_picofarad_at_300_kelvin():
    # 26.85 C = 300 K; sqrt(1.380649e-23 * 300 / 1e-12) = 6.436e-5 V = 64.36 uV
    assert kt_over_c_uv(1e-12, 26.85) == pytest.approx(64.36, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_linear_step_decays_with_tau(sign):
    # 0.1 V inside a 0.2 V linear range, 5 ns at tau 2 ns: exp(-2.5)
    left = settled_fraction(sign * 0.1, 0.2, 1e8, 2e-9, 5e-9)
    assert left == pytest.approx(0.0820850, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_slews_then_decays(sign):
    # 0.5 V step, 0.2 V linear, 0.1 V/ns: slews (0.5 - 0.2) / 0.1 = 3 ns,
    # then decays 2 ns at tau 2 ns: 0.2 exp(-1) / 0.5 = 0.1471518
    left = settled_fraction(sign * 0.5, 0.2, 1e8, 2e-9, 5e-9)
    assert left == pytest.approx(0.1471518, rel=1e-6)


def test_step_still_slewing():
    # 0.5 V step, 0.1 V linear, 0.1 V/ns: 4 ns of slewing, 2 ns given;
    # (0.5 - 0.1 * 2) / 0.5 = 0.6
    assert settled_fraction(0.5, 0.1, 1e8, 2e-9, 2e-9) == pytest.approx(0.6, rel=1e-12)


def test_slewing_meets_the_exponential():
    # slewing ends at 3 ns with 0.2 V of 0.5 V left
    assert settled_fraction(0.5, 0.2, 1e8, 2e-9, 3e-9) == pytest.approx(0.4, rel=1e-12)
    assert settled_fraction(0.5, 0.2, 1e8, 2e-9, 3.000001e-9) == pytest.approx(0.4, rel=1e-5)


def test_zero_step_is_settled():
    assert settled_fraction(0.0, 0.2, 1e8, 2e-9, 5e-9) == 0.0


def test_two_pole_tail():
    # 4 ns and 2 ns poles at 10 ns: (4 e^-2.5 - 2 e^-5) / 2 = 0.157432
    assert two_pole_tail(10e-9, 4e-9, 2e-9) == pytest.approx(0.157432, rel=1e-5)
    assert two_pole_tail(10e-9, 2e-9, 4e-9) == pytest.approx(0.157432, rel=1e-5)

    # equal poles of 4 ns at 10 ns: (1 + 2.5) e^-2.5 = 0.287297
    assert two_pole_tail(10e-9, 4e-9, 4e-9) == pytest.approx(0.287297, rel=1e-5)

    # without the plate pole, one exponential
    assert two_pole_tail(10e-9, 4e-9) == pytest.approx(math.exp(-2.5), rel=1e-12)


def test_plate_pole_slows_the_linear_tail():
    # 0.1 V step inside a 0.2 V linear range: the two-pole tail, 0.157432
    assert settled_fraction(0.1, 0.2, 1e8, 4e-9, 10e-9, 2e-9) == pytest.approx(0.157432, rel=1e-5)


# ------------------------------------------------------------------------------
# Poles in cascade
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(4e-9, 2e-9), (2e-9, 4e-9), (4e-9, 4e-9), (4e-9,)])
def test_pole_chain_of_two_is_the_two_pole_tail(taus):
    assert pole_chain_tail(10e-9, taus) == pytest.approx(two_pole_tail(10e-9, *taus), rel=1e-9)


def test_pole_chain_skips_absent_poles():
    assert pole_chain_tail(10e-9, (4e-9, 0.0, 2e-9)) == pytest.approx(0.157432, rel=1e-5)


def test_pole_chain_of_three_equal_poles():
    # (1 + x + x^2 / 2) e^-x at x = 2.5: 0.543813
    assert pole_chain_tail(10e-9, (4e-9, 4e-9, 4e-9)) == pytest.approx(0.543813, rel=1e-5)


def test_pole_chain_of_three_distinct_poles():
    # sum over i of t_i^2 e^(-t/t_i) / prod over j != i of (t_i - t_j)
    taus = (4e-9, 2e-9, 1e-9)
    expected = sum(a * a * math.exp(-10e-9 / a) / np.prod([a - b for b in taus if b != a])
                   for a in taus)
    assert expected == pytest.approx(0.205433, rel=1e-5)
    assert pole_chain_tail(10e-9, taus) == pytest.approx(expected, rel=1e-9)
    assert pole_chain_tail(10e-9, taus[::-1]) == pytest.approx(expected, rel=1e-9)


def test_output_pole_slows_the_linear_tail():
    assert settled_fraction(0.1, 0.2, 1e8, 4e-9, 10e-9, 2e-9, 1e-9) \
        == pytest.approx(0.205433, rel=1e-5)


def test_negative_output_pole_fails():
    with pytest.raises(ModelError):
        settled_fraction(0.1, 0.2, 1e8, 4e-9, 10e-9, 0.0, -1e-9)


def small_parameters(**changes):
    no_charge = (np.array([0.3, 1.5]), np.zeros(2))
    kinds = ("bare", "small", "plate_pair", "sum_pair", "delay_pair", "reset_wide")
    values = dict(ota=line_ota(120.0), switches=SwitchCharge({kind: no_charge for kind in kinds}),
                  unit_f=1e-12,
                  fb_est_f={"h0": 1.9e-12, "h1": 1.9e-12}, prescale_f=50e-15, load_f=0.5e-12,
                  gate_f=80e-15, gate_drain_f=10e-15, switch_ohm=2e3, hold_switch_ohm=700.0,
                  parasitic_f={"vd": 100e-15, "h0.oe": 50e-15, "h0.oo": 60e-15,
                               "h0.out": 120e-15, "h0.load": 10e-15, "h1.out": 120e-15})
    values.update(changes)
    return Parameters(**values)


def test_sampling_and_pin_poles_from_their_paths():
    p = small_parameters()
    # 0.7k (0.1 + 1.05 + 1.06) pF + 2k x 1.06 pF = 3.667 ns
    assert sampling_tau(p) == pytest.approx(3.667e-9, rel=1e-9)
    # 2k (0.12 + 2 x 0.51) pF = 2.28 ns, and 2k (0.12 + 2 x 0.5) pF for h1
    assert pin_tau(p, "h0") == pytest.approx(2.28e-9, rel=1e-9)
    assert pin_tau(p, "h1") == pytest.approx(2.24e-9, rel=1e-9)


@pytest.mark.parametrize("frame", [0, 1])
def test_poles_after_the_loop_sit_on_their_phases(frame):
    holding = ("p", "q")[frame % 2]
    pins = {"h0": 2e-9, "h1": 3e-9}
    for name in ("1A", "2A", "1B", "2B"):
        phase = macro_phase(name, frame, 40e-9, 4e-9, 5e-9, pins)
        if name == "1B":
            assert phase.output_tau_s == {holding: 5e-9}
        elif name == "1A":
            assert phase.output_tau_s == pins
        else:
            assert phase.output_tau_s == {}


def test_phase_starting_after_its_read_edge_fails():
    with pytest.raises(ModelError, match="after its read edge"):
        simulate(small_parameters(phase_start_s=50e-9), [(0.0, 0.0)] * 3)


def test_later_phase_start_leaves_more_unsettled():
    pairs = [(0.5, -0.5), (-0.5, 0.5)] * 3
    worst = []
    for start in (2.5e-9, 30e-9):
        record = {}
        simulate(small_parameters(phase_start_s=start), pairs, record)
        worst.append(max(step["unsettled"] for step in record["h0"]))
    assert worst[1] > worst[0]


def test_hold_switch_read_from_the_delay():
    netlist = (".subckt delay_branch vin vd out\nxhold_output out vd hold hold_b vdd vss tgw\n"
               ".ends delay_branch\n")
    assert modelbench.hold_switch_kind(netlist) == "tgw"


@pytest.mark.parametrize("body", [
    "",
    "xa out vd hold hold_b vdd vss tgw\nxb vd out hold hold_b vdd vss tg\n",
    "xa out vd hold hold_b vdd vss tgq\n",
])
def test_hold_switch_not_one_known_gate_fails(body):
    netlist = f".subckt delay_branch vin vd out\n{body}.ends delay_branch\n"
    with pytest.raises(ModelError, match="output switch"):
        modelbench.hold_switch_kind(netlist)


def test_solver_settling_of_one_stage():
    record = {}
    network, levels = charge_transfer(1000.0, time_s=20e-9, record=record)
    _, final = charge_transfer(1000.0)
    step = record["ota"][0]

    # beta = Cf / (Cs + Cf + Cp) = 100 / 350
    # load = CL + Cf (Cs + Cp) / (Cs + Cf + Cp) = 500 + 100 * 250 / 350 = 571.43 fF
    # tau = load / (beta gm) = 571.43f / (0.2857 * 100u) = 20 ns
    assert step["beta"] == pytest.approx(100 / 350, rel=1e-6)
    assert step["load_f"] == pytest.approx(571.4286e-15, rel=1e-6)
    assert step["tau_s"] == pytest.approx(20e-9, rel=1e-6)

    # the linear range, tail / (gm beta) = 0.7 V, holds the whole step
    assert abs(step["step_v"]) < 0.7
    assert step["unsettled"] == pytest.approx(math.exp(-1.0), rel=1e-9)
    out = network.index["out"]
    assert levels[out] == pytest.approx(final[out] - step["unsettled"] * step["step_v"], abs=1e-12)


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

IDEAL_TAPS = {"h0_tap0": 0.5, "h1_tap1": -0.5}


@pytest.mark.parametrize("names", [("h0_tap0", "h1_tap1"), ("h1_tap1", "h0_tap0")])
def test_tap_gap_takes_the_larger(names):
    # 0.501 against 0.500 is 0.2 points, -0.495 against -0.500 is 1.0 point
    predicted = {"h0_tap0": 0.501, "h1_tap1": -0.495}
    measured = {"h0_tap0": 0.500, "h1_tap1": -0.500}
    ideal = {name: IDEAL_TAPS[name] for name in names}
    assert tap_gap_pp(predicted, measured, ideal) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("names", [
    ("h1_tap1", "h0_tap0"),
    ("h0_tap0", "h1_tap1"),
])
def test_tap_gap_never_hides_a_nan(names):
    predicted = {"h0_tap0": 0.501, "h1_tap1": math.nan}
    measured = {"h0_tap0": 0.500, "h1_tap1": -0.500}
    ideal = {name: IDEAL_TAPS[name] for name in names}
    with pytest.raises(ModelError, match="not a number"):
        tap_gap_pp(predicted, measured, ideal)


FIGURE_NAMES = ("h0_tap0", "h0_tap1", "h1_tap0", "h1_tap1", "offset_h0_mv", "offset_h1_mv",
                "tap_error_pct")


SMALL_STEP = {"tau_s": 1e-9, "beta": 0.3, "load_f": 1e-12, "step_v": 0.2, "unsettled": 0.02}
LARGE_STEP = {"tau_s": 3e-9, "beta": 0.3, "load_f": 1e-12, "step_v": 0.2, "unsettled": 0.3}


@pytest.mark.parametrize("steps", [[SMALL_STEP, LARGE_STEP], [LARGE_STEP, SMALL_STEP]])
def test_bench_prints_the_worst_settling_step(monkeypatch, tmp_path, capsys, steps):
    figures = {name: value for name, value in zip(FIGURE_NAMES, (0.5, 0.5, 0.5, -0.5, 0, 0, 0))}

    def predicted(parameters, record):
        record["h0"] = steps
        return figures

    def no_noise(*arguments):
        raise noise.NoiseError("no spectrum")

    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(modelbench, "signoff_environment", lambda: environment)
    monkeypatch.setattr(modelbench, "run_deck", lambda *arguments: "")
    monkeypatch.setattr(modelbench, "parameters_at_corner",
                        lambda env, folder: small_parameters(phase_start_s=4.5e-9))
    monkeypatch.setattr(modelbench, "predicted_figures", predicted)
    monkeypatch.setattr(taps, "report", lambda path, vdd: dict(figures))
    monkeypatch.setattr(noise, "estimate", no_noise)

    assert modelbench.main() == 0
    printed = capsys.readouterr().out
    assert "model settling h0: worst unsettled part 0.3, tau 3.00 ns" in printed
    assert "model timing: phases rise 4.50 ns after CLK" in printed
    assert "model sampling: VD onto the H0 odd plates in 1B, tau 3.67 ns" in printed
    assert "model pin h0: OUT onto the next stage in 1A, tau 2.28 ns" in printed
    assert "tap_gap_pp = 0" in printed


# ------------------------------------------------------------------------------
# Missing and garbled parameters
# ------------------------------------------------------------------------------

def test_unknown_switch_kind_fails():
    switches = SwitchCharge({"bare": (np.array([0.4, 1.4]), np.array([-1e-15, -2e-15]))})
    assert switches.charge("bare", 0.9) == pytest.approx(-1.5e-15)
    with pytest.raises(ModelError, match="no switch charge for wide"):
        switches.charge("wide", 0.9)


@pytest.mark.parametrize("low, high", [(0.45, 1.5), (0.3, 1.35), (0.5, 1.3)])
def test_narrow_ota_transfer_fails(low, high):
    with pytest.raises(ModelError, match="does not span"):
        line_ota(200.0, low, high)


def test_short_ota_transfer_fails():
    with pytest.raises(ModelError, match="does not span"):
        line_ota(200.0, points=9)


def test_ota_transfer_with_nan_fails():
    output = np.append(np.linspace(0.3, 1.3, 21), math.nan)
    with pytest.raises(ModelError):
        Ota(VCM - (output - VCM) / 200.0, output, np.array([0.3, 1.5]),
            np.array([GM_S, GM_S]), np.array([TAIL_A, TAIL_A]))


@pytest.mark.parametrize("gm, tail", [((GM_S, 0.0), (TAIL_A, TAIL_A)),
                                      ((GM_S, GM_S), (TAIL_A, -TAIL_A))])
def test_ota_without_positive_gm_and_tail_fails(gm, tail):
    output = np.linspace(0.3, 1.5, 21)
    with pytest.raises(ModelError, match="positive gm"):
        Ota(VCM - (output - VCM) / 200.0, output, np.array([0.3, 1.5]), np.array(gm),
            np.array(tail))


def test_missing_tap_fails():
    with pytest.raises(ModelError, match="no h1_tap1"):
        tap_gap_pp({"h0_tap0": 0.5}, {"h0_tap0": 0.5, "h1_tap1": -0.5}, IDEAL_TAPS)
    with pytest.raises(ModelError, match="no taps"):
        tap_gap_pp({}, {}, {})


@pytest.mark.parametrize("linear, slew, tau", [(0.2, 1e8, 0.0), (0.2, 0.0, 2e-9),
                                               (0.0, 1e8, 2e-9)])
def test_settling_without_positive_figures_fails(linear, slew, tau):
    with pytest.raises(ModelError, match="positive tau"):
        settled_fraction(0.1, linear, slew, tau, 5e-9)


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def folder_with(tmp_path, **files):
    """Copies case files into a run folder under the names the readers expect."""
    for name, case in files.items():
        shutil.copy(CASES / case, tmp_path / f"{name}.txt")
    return tmp_path


def ota_folder(tmp_path, transfer="model_ota_transfer.txt", held="model_ota_held.txt"):
    return folder_with(tmp_path, ota_transfer=transfer, ota_held=held)


def test_figures_read_from_the_logs():
    ota_log = (CASES / "model_ota_log.txt").read_text()
    caps_log = (CASES / "model_caps_log.txt").read_text()
    assert modelbench.figure(ota_log, "ota_input_cap") == pytest.approx(2.35e-14)
    assert modelbench.cap_figure(caps_log, "fb_est_h1") == pytest.approx(2.8e-15)
    assert modelbench.cap_figure(caps_log, "p_per_um") == pytest.approx(1.08e-15)


@pytest.mark.parametrize("case, name, message", [
    ("model_ota_log_missing.txt", "ota_gate_drain_cap", "no ota_gate_drain_cap"),
    ("model_ota_log_garbled.txt", "ota_gate_drain_cap", "not a number"),
    ("model_caps_log_garbled.txt", "cap load", "no cap load"),
    ("model_caps_log_garbled.txt", "cap prescale", "no cap prescale"),
])
def test_missing_or_garbled_figure_fails(case, name, message):
    with pytest.raises(SimulationError, match=message):
        modelbench.figure((CASES / case).read_text(), name)


def test_nan_figure_fails():
    with pytest.raises(SimulationError):
        modelbench.figure((CASES / "model_ota_log_nan.txt").read_text(), "ota_input_cap")


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError):
        modelbench.figure((CASES / "model_ota_log_twice.txt").read_text(), "ota_input_cap")


def test_columns_read_with_repeated_headers():
    header, table = modelbench.read_columns(CASES / "model_ota_held.txt")
    assert header == ["v-sweep", "v(outh)", "v(inh)", "i(vouth)", "i(vdd_held)"]
    assert table.shape == (33, 5)


@pytest.mark.parametrize("case, message", [
    ("model_columns_garbled.txt", "unreadable line"),
    ("model_columns_short_row.txt", "do not match"),
    ("model_columns_header_only.txt", "do not match"),
    ("model_columns_empty.txt", "empty"),
])
def test_garbled_columns_fail(case, message):
    with pytest.raises(SimulationError, match=message):
        modelbench.read_columns(CASES / case)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelbench.read_columns(tmp_path / "ota_transfer.txt")


def test_nan_in_columns_fails():
    with pytest.raises(SimulationError):
        modelbench.read_columns(CASES / "model_columns_nan.txt")


def test_ota_parameters_read(tmp_path):
    log = (CASES / "model_ota_log.txt").read_text()
    ota, gate, gate_drain = modelbench.ota_parameters(ota_folder(tmp_path), log)

    # the case transfer is a line of gain 120 through VCM; the held tables
    # cross zero current between samples at gm 80, 100 and 60 uS and tail
    # 18, 20 and 22 uA
    assert ota.gain(0.9) == pytest.approx(120.0, rel=1e-6)
    assert ota.offset() == pytest.approx(0.0, abs=1e-9)
    assert list(ota.level_v) == pytest.approx([0.4, 0.9, 1.4])
    assert list(ota.gm_s) == pytest.approx([80e-6, 100e-6, 60e-6], rel=1e-6)
    assert list(ota.tail_a) == pytest.approx([18e-6, 20e-6, 22e-6], rel=1e-6)
    assert ota.gm(1.15) == pytest.approx(80e-6, rel=1e-6)
    assert (gate, gate_drain) == pytest.approx((2.35e-14, 4.1e-15))


@pytest.mark.parametrize("transfer, held, log, error, message", [
    ("model_ota_transfer.txt", "model_ota_held_no_crossing.txt", "model_ota_log.txt",
     SimulationError, "does not cross zero once at 0.9"),
    ("model_ota_transfer.txt", "model_ota_held_no_supply.txt", "model_ota_log.txt",
     ValueError, "i\\(vdd_held\\)"),
    ("model_ota_transfer_narrow.txt", "model_ota_held.txt", "model_ota_log.txt",
     ModelError, "does not span"),
    ("model_columns_garbled.txt", "model_ota_held.txt", "model_ota_log.txt",
     SimulationError, "unreadable line"),
    ("model_ota_transfer.txt", "model_ota_held.txt", "model_ota_log_missing.txt",
     SimulationError, "no ota_gate_drain_cap"),
])
def test_garbled_ota_run_fails(tmp_path, transfer, held, log, error, message):
    folder = ota_folder(tmp_path, transfer, held)
    with pytest.raises(error, match=message):
        modelbench.ota_parameters(folder, (CASES / log).read_text())


def test_ota_run_without_held_table_fails(tmp_path):
    folder = folder_with(tmp_path, ota_transfer="model_ota_transfer.txt")
    with pytest.raises(FileNotFoundError):
        modelbench.ota_parameters(folder, (CASES / "model_ota_log.txt").read_text())


def test_held_sample_at_zero_current_is_read(tmp_path):
    folder = ota_folder(tmp_path, held="model_ota_held_zero_sample.txt")
    ota, _, _ = modelbench.ota_parameters(folder, (CASES / "model_ota_log.txt").read_text())
    assert ota.gm(0.9) == pytest.approx(100e-6, rel=1e-6)


def test_switch_parameters_read(tmp_path):
    folder = folder_with(tmp_path, switch_charge="model_switch_charge.txt")
    switches = modelbench.switch_parameters(folder)

    # the hold node of the n-th kind in SWITCH_KINDS steps by -n mV plus
    # 0.4 mV per level index, on 1 pF
    assert switches.charge("sum_pair", 0.9) == pytest.approx(-0.2e-15, rel=1e-6)
    assert switches.charge("bare", 0.4) == pytest.approx(-6.0e-15, rel=1e-6)
    assert switches.charge("reset_wide", 1.025) == pytest.approx(-3.0e-15, rel=1e-6)


@pytest.mark.parametrize("case, error, message", [
    ("model_switch_short.txt", SimulationError, "ended early"),
    ("model_switch_no_column.txt", ValueError, "v\\(hold_small_4\\)"),
    ("model_columns_garbled.txt", SimulationError, "unreadable line"),
])
def test_garbled_switch_run_fails(tmp_path, case, error, message):
    folder = folder_with(tmp_path, switch_charge=case)
    with pytest.raises(error, match=message):
        modelbench.switch_parameters(folder)


def test_missing_switch_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelbench.switch_parameters(tmp_path)


def test_switch_run_missing_its_start_fails(tmp_path):
    folder = folder_with(tmp_path, switch_charge="model_switch_late_start.txt")
    with pytest.raises(SimulationError):
        modelbench.switch_parameters(folder)


def test_model_caps_deck_carries_the_sections_second_cf_e_plates():
    import re
    root = Path(__file__).parent.parent
    caps = (root / "benches" / "model" / "caps.sp").read_text()

    def plate(text, name):
        match = re.search(rf"^{name}\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.M)
        assert match, name
        return match.groups()

    for index, section in enumerate(("h0_section", "h1_section")):
        netlist = (root / "circuits" / f"{section}.spice").read_text()
        assert plate(caps, f"xfbe{index}") == plate(netlist, "xc_fb_est2")
    drawn = re.search(r"^set cfe2_w\s+([0-9.]+)", (root / "layout" / "h0_section.tcl").read_text(), re.M)
    assert float(drawn.group(1)) == float(plate(caps, "xfbe0")[0])
