# ------------------------------------------------------------------------------
# cputime.py: CPU time of a command, by bench
# ------------------------------------------------------------------------------
"""CPU time of a command and of the simulator runs inside it.

The command's total is the user and system time of every process that it
started and that was waited for (RUSAGE_CHILDREN). While it runs, /proc is
read every POLL seconds, and each ngspice process below the command is
booked to its bench by its working folder, which sign-off places at
build/signoff/CONFIG/spec/BENCH/... (or OUT/spec/BENCH/... after signoff sim
--out OUT). A process's last reading is its CPU time, less at most one poll
interval. Whatever is not booked to a bench (tool runs, Python, runs shorter
than one poll) is the remainder row. The command's exit status is passed on.
"""

import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

POLL = 0.2
TICK = os.sysconf("SC_CLK_TCK")
SIMULATOR = "ngspice"


# ------------------------------------------------------------------ /proc
def read_process(pid):
    """(parent, name, CPU seconds, start tick), or None once it has gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields from state on: ppid is the 2nd, utime the 12th, stime the 13th, starttime the 20th
    return int(fields[1]), name, (int(fields[11]) + int(fields[12])) / TICK, int(fields[19])


def working_folder(pid):
    try:
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return ""


def bench_of(folder):
    """CONFIG/BENCH from a sign-off run folder, or BENCH after --out."""
    parts = Path(folder).parts
    if "spec" not in parts:
        return None
    where = len(parts) - 1 - parts[::-1].index("spec")
    if where + 1 >= len(parts):
        return None
    bench = parts[where + 1]
    if where >= 2 and parts[where - 2] == "signoff":
        return f"{parts[where - 1]}/{bench}"
    return bench


class Sampler(threading.Thread):
    def __init__(self, root_pid):
        super().__init__(daemon=True)
        self.root = root_pid
        self.runs = {}     # (pid, start) -> [bench, CPU seconds]
        self.halt = threading.Event()

    def scan(self):
        table = {}
        for entry in os.listdir("/proc"):
            if entry.isdigit():
                record = read_process(int(entry))
                if record:
                    table[int(entry)] = record
        for pid, (parent, name, cpu, start) in table.items():
            if name != SIMULATOR:
                continue
            ancestor, depth = parent, 0
            while ancestor in table and ancestor != self.root and depth < 64:
                ancestor, depth = table[ancestor][0], depth + 1
            if ancestor != self.root:
                continue
            key = (pid, start)
            if key not in self.runs:
                self.runs[key] = [bench_of(working_folder(pid)), cpu]
            self.runs[key][1] = cpu

    def run(self):
        while not self.halt.wait(POLL):
            self.scan()

    def by_bench(self):
        benches = {}
        for bench, cpu in self.runs.values():
            runs, total = benches.get(bench or "(no bench folder)", (0, 0.0))
            benches[bench or "(no bench folder)"] = (runs + 1, total + cpu)
        return benches


# ------------------------------------------------------------------ measure
def measure(command, sample=False):
    start = time.monotonic()
    process = subprocess.Popen(command)
    sampler = Sampler(process.pid) if sample else None
    if sampler:
        sampler.start()
    status = process.wait()
    if sampler:
        sampler.halt.set()
        sampler.join()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"user_s": usage.ru_utime, "system_s": usage.ru_stime, "wall_s": wall}
    return status, figures, (sampler.by_bench() if sampler else {})


def write(path, figures, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"command = {' '.join(command)}"]
    lines += [f"{key} = {value:.1f}" for key, value in figures.items()]
    cpu_min = (figures["user_s"] + figures["system_s"]) / 60.0
    lines.append(f"cpu_min = {cpu_min:.1f}")
    path.write_text("\n".join(lines) + "\n")
    return cpu_min


def table(benches, cpu_min, wall_min, cores):
    lines = ["| Bench | Runs | CPU min a run | CPU min |", "|---|---:|---:|---:|"]
    booked = 0.0
    for bench, (runs, seconds) in sorted(benches.items(), key=lambda item: -item[1][1]):
        booked += seconds / 60.0
        lines.append(f"| {bench} | {runs} | {seconds / 60.0 / runs:.2f} | {seconds / 60.0:.1f} |")
    lines.append(f"| remainder (tools, Python, runs under {POLL:g} s) | | | {cpu_min - booked:.1f} |")
    lines.append(f"| total | {sum(runs for runs, _ in benches.values())} | | {cpu_min:.1f} |")
    lines.append("")
    lines.append(f"Wall time {wall_min:.1f} minutes on {cores} cores.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True, help="figures file")
    parser.add_argument("--table", type=Path, help="markdown table of CPU time by bench")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- command and arguments")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    status, figures, benches = measure(command, sample=args.table is not None)
    cpu_min = write(args.out, figures, command)
    wall_min = figures["wall_s"] / 60.0
    if args.table:
        text = table(benches, cpu_min, wall_min, os.cpu_count())
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(text)
        print(text, end="")
    print(f"cputime: {cpu_min:.1f} CPU minutes, {wall_min:.1f} minutes wall "
          f"({' '.join(command)})")
    return status


if __name__ == "__main__":
    sys.exit(main())
