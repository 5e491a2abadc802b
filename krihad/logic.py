# ------------------------------------------------------------------------------
# logic.py: krihad_seq benches in Icarus and on clockgen
# ------------------------------------------------------------------------------
"""Runs the self-checking bench and the reset test of krihad_seq in Icarus,
and krihad_seq under d_cosim against the transistor-level clockgen.

Run as ``python3 -m krihad.logic`` by signoff, or as ``python3 -m krihad.logic
--waveforms FILE VDD`` to judge a written clockgen_seq table alone.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from krihad.simulate import ROOT, SimulationError, run_deck, signoff_environment
from krihad.waveform import WaveformError, crossings, read_table

BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "krihad_seq.sv"
MODEL = BENCHES / "clockgen_model.sv"
DECK = BENCHES / "clockgen_seq.sp"
COSIM_TOP = BENCHES / "krihad_seq_cosim.sv"
COSIM_IMAGE = "krihad_seq_cosim.vvp"
WAVE_FILE = "clockgen_seq.txt"
COLUMNS = ("time", "clk", "rst_n", "frame", "p1a", "p2a", "p1b", "p2b", "sample", "ready")

READY_FRAME = 15
NS = 1e-9
# SAMPLE comes back through the bridges about 0.02 ns after CLK
BRIDGE_LAG = 0.1 * NS
# CLK high is phase 1 at the pins: SAMPLE rises with CLK, while clockgen's
# previous phase-2 line still falls through its drivers and the 1A line
# follows a non-overlap later. The phase-2 line may outlast the CLK rise by
# at most the upper end of the non-overlap, 4 ns (krihad architecture,
# Section 5, Timing); OUT is not driven then and holds on its pin.
PHASE_TWO_LEAD = 4.0 * NS
READY_DELAY = 2.0 * NS
RUN_SECONDS = 600


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found")
    return path


def run_tool(command, folder, label):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{label}: timed out after {RUN_SECONDS} s") from None
    (Path(folder) / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{label}: exit {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def compile_icarus(sources, top, image, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", image, *map(str, sources)]
    run_tool(command, folder, f"{top}_compile")
    return folder / image


def simulate_icarus(image, folder):
    return run_tool([tool("vvp"), "-n", str(image)], folder, image.stem)


def counted(text, name):
    """The value of the one 'name = N' line of a bench's output."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines '{name} = N' in the output")
    return int(values[0])


def bench_failures(text):
    """Failure lines of the self-checking bench, checked against its own count."""
    lines = [line for line in text.splitlines() if line.startswith("failure:")]
    if counted(text, "failures") != len(lines):
        raise LogicError(f"bench counts {counted(text, 'failures')} failures but prints {len(lines)}")
    if counted(text, "checks") == 0:
        raise LogicError("bench made no checks")
    return lines


def reset_unknowns(text):
    lines = [line for line in text.splitlines() if line.startswith("unknown:")]
    if counted(text, "unknown_outputs") != len(lines):
        raise LogicError(f"reset test counts {counted(text, 'unknown_outputs')} unknowns but prints {len(lines)}")
    if counted(text, "samples") == 0:
        raise LogicError("reset test looked at no samples")
    return lines


# ------------------------------------------------------------------------------
# Waveform checks of the clockgen run
# ------------------------------------------------------------------------------

def pulses(time, value, level):
    """High pulses as rows (start, end); one still high at the end closes there."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if value[0] > level:
        rises = np.concatenate([[time[0]], rises])
    if value[-1] > level:
        falls = np.concatenate([falls, [time[-1]]])
    if len(rises) != len(falls) or np.any(falls < rises):
        raise WaveformError(f"{len(rises)} rising and {len(falls)} falling edges do not pair")
    return np.column_stack([rises, falls])


def highest(time, value, start, end):
    """Largest value over [start, end], edges interpolated."""
    inside = value[(time > start) & (time < end)]
    ends = np.interp([start, end], time, value)
    return max(np.max(inside, initial=-np.inf), *ends)


def check_waveforms(waves, vdd, ready_frame=READY_FRAME):
    """Failure lines and figures of one clockgen_seq run."""
    level = vdd / 2
    time = waves["time"]
    failures = []

    # release and clockgen's frame 0
    releases = crossings(time, waves["rst_n"], level, rising=True)
    if len(releases) != 1 or waves["rst_n"][-1] < level:
        raise WaveformError(f"{len(releases)} RST_N releases, one expected")
    release = releases[0]
    clk_high = pulses(time, waves["clk"], level)
    rises = clk_high[clk_high[:, 0] > release, 0]
    if len(rises) < 2:
        raise WaveformError("no whole CLK period after the release")

    def period_of(instant):
        return int(np.searchsorted(rises, instant, side="right")) - 1

    def has_pulse(name, start, end):
        return highest(time, waves[name], start, end) > level

    periods = len(rises) - 1
    two_a = [has_pulse("p2a", rises[k], rises[k + 1]) for k in range(periods)]
    if not any(two_a):
        raise WaveformError("no 2A phase after the release")
    frame_zero = two_a.index(True)
    ready_period = frame_zero + 2 * ready_frame
    if ready_period + 2 > periods:
        raise WaveformError(f"run ends before READY has been high for a frame "
                            f"({(periods - frame_zero) // 2} whole frames from frame 0)")

    # sample window
    lines = {name: pulses(time, waves[name], level) for name in ("p1a", "p1b", "p2a", "p2b")}
    sample_high = pulses(time, waves["sample"], level)
    fall_leads = []
    overlaps = [0.0]
    sampled_periods = set()
    for start, end in sample_high:
        where = f"SAMPLE pulse at {start / NS:.2f} ns"
        before = clk_high[clk_high[:, 0] <= start]
        if len(before) == 0 or before[-1, 1] + BRIDGE_LAG < end:
            failures.append(f"{where}: not inside a CLK-high half")
        rise = before[-1, 0] if len(before) else start
        if highest(time, waves["frame"], start, end) > level:
            failures.append(f"{where}: FRAME high")
        period = period_of(start)
        if period < frame_zero or (period - frame_zero) % 2:
            failures.append(f"{where}: in period {period - frame_zero} from frame 0, not an A period")
        sampled_periods.add(period)

        one_a = lines["p1a"][(lines["p1a"][:, 0] < end) & (lines["p1a"][:, 1] > end)]
        if len(one_a) == 0:
            failures.append(f"{where}: falls at {end / NS:.2f} ns with P1A low")
        else:
            fall_leads.append(one_a[0, 1] - end)

        for name in ("p1b", "p2a", "p2b"):
            for line_start, line_end in lines[name]:
                overlap_start, overlap_end = max(start, line_start), min(end, line_end)
                if overlap_end <= overlap_start:
                    continue
                previous_phase_two = name != "p1b" and line_start < rise
                if previous_phase_two:
                    overlaps.append(overlap_end - overlap_start)
                if not previous_phase_two or line_end > rise + PHASE_TWO_LEAD:
                    failures.append(f"{where}: high with {name.upper()} from "
                                    f"{overlap_start / NS:.2f} to {overlap_end / NS:.2f} ns, "
                                    f"{(line_end - rise) / NS:.2f} ns after the CLK rise")

    for period in range(frame_zero + 2, periods, 2):
        if period not in sampled_periods:
            failures.append(f"no SAMPLE pulse in the A period of frame {(period - frame_zero) // 2}")

    # ready
    ready_start = rises[ready_period]
    ready_high = pulses(time, waves["ready"], level)
    early = ready_high[ready_high[:, 0] < ready_start]
    if len(early):
        frame = (period_of(early[0, 0]) - frame_zero) // 2
        failures.append(f"READY high at {early[0, 0] / NS:.2f} ns, in frame {frame}, "
                        f"before frame {ready_frame} starts at {ready_start / NS:.2f} ns")
    ready_delay = None
    if len(ready_high) == 0:
        failures.append("READY never rises")
    else:
        first = ready_high[0]
        ready_delay = first[0] - ready_start
        if not 0 <= ready_delay <= READY_DELAY:
            frame = (period_of(first[0]) - frame_zero) / 2
            failures.append(f"READY rises at {first[0] / NS:.2f} ns, in frame {frame:g}, "
                            f"not at the start of frame {ready_frame} ({ready_start / NS:.2f} ns)")
        if len(ready_high) > 1 or first[1] < time[-1]:
            failures.append(f"READY falls at {first[1] / NS:.2f} ns before the run ends")

    figures = {
        "cosim_frames": (periods - frame_zero) // 2,
        "sample_pulses": len(sample_high),
        "sample_fall_lead_ns": min(fall_leads) / NS if fall_leads else float("nan"),
        "sample_phase_two_overlap_ns": max(overlaps) / NS,
        "ready_delay_ns": ready_delay / NS if ready_delay is not None else float("nan"),
    }
    return failures, figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_clockgen(env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    compile_icarus([COSIM_TOP, RTL], "krihad_seq_cosim", COSIM_IMAGE, folder)
    log = run_deck(DECK.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   folder, "clockgen_seq")
    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if cpu is None:
        raise LogicError("clockgen_seq: no CPU time in the ngspice log")
    waves = read_table(folder / WAVE_FILE, required=COLUMNS)
    failures, figures = check_waveforms(waves, float(env["SIGNOFF_VDD"]))
    figures["cosim_cpu_s"] = float(cpu.group(1))
    return failures, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m krihad.logic")
    parser.add_argument("--waveforms", nargs=2, metavar=("FILE", "VDD"))
    args = parser.parse_args(argv)

    try:
        if args.waveforms:
            failures, figures = check_waveforms(read_table(args.waveforms[0], required=COLUMNS),
                                                float(args.waveforms[1]))
            for line in failures:
                print(f"logic clockgen: {line}")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            print(f"failures = {len(failures)}")
            return 0

        env = signoff_environment()
        folder = Path(env["SIGNOFF_DIR"])
        sources = [MODEL, RTL]

        bench = compile_icarus([BENCHES / "krihad_seq_tb.sv", *sources], "krihad_seq_tb",
                               "krihad_seq_tb.vvp", folder / "icarus")
        bench_text = simulate_icarus(bench, folder / "icarus")
        bench_lines = bench_failures(bench_text)

        reset = compile_icarus([BENCHES / "krihad_seq_reset_tb.sv", *sources], "krihad_seq_reset_tb",
                               "krihad_seq_reset_tb.vvp", folder / "icarus")
        reset_text = simulate_icarus(reset, folder / "icarus")
        unknown_lines = reset_unknowns(reset_text)

        cosim_lines, figures = run_clockgen(env, folder / "clockgen")
    except (LogicError, SimulationError, WaveformError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in bench_lines:
        print(f"logic bench: {line}")
    for line in unknown_lines[:50]:
        print(f"logic reset: {line}")
    for line in cosim_lines:
        print(f"logic clockgen: {line}")
    print(f"bench_checks = {counted(bench_text, 'checks')}")
    print(f"bench_failures = {len(bench_lines)}")
    print(f"reset_samples = {counted(reset_text, 'samples')}")
    print(f"clockgen_failures = {len(cosim_lines)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"failures = {len(bench_lines) + len(cosim_lines)}")
    print(f"unknown_outputs = {len(unknown_lines)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
