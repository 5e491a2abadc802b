# ------------------------------------------------------------------------------
# flow.py: place-and-route bench of krihad_seq
# ------------------------------------------------------------------------------
"""Routed slack and violation figures of krihad_seq from a fresh flow run."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from krihad.simulate import ROOT

CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta")
SCRIPT = ROOT / "flow" / "flow.sh"
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "krihad_seq" / "base"
LOGS = WORK / "logs" / "sky130hd" / "krihad_seq" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


# ------------------------------------------------------------------ readers

def read_keyed(path, keys):
    """Values of 'key value' lines; every key must appear once, as a number."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in keys:
            continue
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise ReportError(f"{path}:{number}: unreadable line '{line}'")
        if fields[0] in values:
            raise ReportError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = float(fields[1])
    missing = [key for key in keys if key not in values]
    if missing:
        raise ReportError(f"{path}: no " + ", ".join(missing))
    return values


def read_timing(path):
    values = read_keyed(path, ("setup_slack_ns", "hold_slack_ns", "setup_endpoints",
                               "hold_endpoints", "constraint_warnings"))
    if values["setup_endpoints"] < 1 or values["hold_endpoints"] < 1:
        raise ReportError(f"{path}: no timed endpoint")
    if values["constraint_warnings"] != 0:
        raise ReportError(f"{path}: check_setup reported "
                          f"{values['constraint_warnings']:g} lines")
    return values


def check_quiet(path):
    """A timing session's log must hold no warning or error."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if re.match(r"\s*(\[?)(warning|error)", line, re.I):
            raise ReportError(f"{path}:{number}: {line.strip()}")


def read_antennas(path):
    return int(read_keyed(path, ("antenna_nets",))["antenna_nets"])


def read_route_violations(log_path, drc_path):
    """Detailed-route violations: the log's last count, checked against the DRC report."""
    log_path, drc_path = Path(log_path), Path(drc_path)
    if not log_path.is_file():
        raise ReportError(f"{log_path}: missing")
    if not drc_path.is_file():
        raise ReportError(f"{drc_path}: missing")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$",
                        log_path.read_text(), re.M)
    if not counts:
        raise ReportError(f"{log_path}: no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"{log_path}: unreadable violation count '{counts[-1]}'")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_path.read_text(), re.M))
    if listed != count:
        raise ReportError(f"{drc_path}: lists {listed} violations, the log counts {count}")
    return count


def worst(values):
    return min(values)


# ------------------------------------------------------------------ figures

def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    timing = {}
    for corner in CORNERS:
        check_quiet(reports / f"timing_{corner}.log")
        timing[corner] = read_timing(reports / f"timing_{corner}.txt")
    route = read_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antennas = read_antennas(reports / "antenna.txt")
    return {
        "corners": timing,
        "setup_slack_ns": worst(values["setup_slack_ns"] for values in timing.values()),
        "hold_slack_ns": worst(values["hold_slack_ns"] for values in timing.values()),
        "detailed_route": route,
        "antennas": antennas,
        "route_violations": route + antennas,
    }


def lines(result):
    text = []
    for corner, values in result["corners"].items():
        text.append(f"flow corner {corner}: setup slack {values['setup_slack_ns']:.3f} ns, "
                    f"hold slack {values['hold_slack_ns']:.3f} ns")
    text.append(f"flow violations: detailed route {result['detailed_route']}, "
                f"antenna nets {result['antennas']}")
    text.append(f"setup_slack_ns = {result['setup_slack_ns']:.4g}")
    text.append(f"hold_slack_ns = {result['hold_slack_ns']:.4g}")
    text.append(f"route_violations = {result['route_violations']}")
    return text


def design_size(report_json):
    """Standard cells (taps included) and die area of the routed design."""
    path = Path(report_json)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    metrics = json.loads(path.read_text())
    keys = ("finish__design__instance__count__stdcell", "finish__design__die__area")
    missing = [key for key in keys if not isinstance(metrics.get(key), (int, float))]
    if missing:
        raise ReportError(f"{path}: no " + ", ".join(missing))
    return int(metrics[keys[0]]), float(metrics[keys[1]])


# ------------------------------------------------------------------ run

def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print("flow: missing " + ", ".join(missing), file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        run = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, stdout=log,
                             stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if run.returncode != 0:
        print(f"flow: flow.sh failed (exit {run.returncode}), see {log_path}",
              file=sys.stderr)
        return 1

    try:
        result = figures(REPORTS, LOGS)
        cells, die_area = design_size(LOGS / "6_report.json")
    except (ReportError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: finished in {minutes:.1f} min, {cells} standard cells, "
          f"die {die_area:.0f} um2")
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
