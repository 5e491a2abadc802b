# ------------------------------------------------------------------------------
# cells.py: standard cells extracted from the kit's layouts, fingers merged
# ------------------------------------------------------------------------------
"""Writes circuits/sc_hd_cells.spice, the simulation view of the kit's
sky130_fd_sc_hd cells that the macro uses.

Each used cell is extracted by Magic from the kit's own layout (its .mag
view), so every MOSFET carries its drain and source junction areas and
perimeters, and every net its wiring capacitance inside the cell. The port
order and the MOSFET count are taken from the kit's netlist and must agree
with the extraction.

Every instance costs ngspice a device evaluation at every timepoint.
Fingers of one cell that share their gate, body, model, size and
drain-source pair are one device of m fingers, so each such group is
written as one instance with m (the multiplier) and mult (the count the
kit's mismatch takes its sigma from), and with the mean junction area and
perimeter of its fingers, taken drain to drain, so that the group's total
junction is unchanged. Capacitors between the same two nets are summed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "circuits" / "sc_hd_cells.spice"
USERS = ("circuits/clockgen.spice", "circuits/delay.spice", "benches/taps_netlist.spice")
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LAYOUTS = "sky130A/libs.ref/sky130_fd_sc_hd/mag"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
MOSFET = re.compile(r"sky130_fd_pr__\w*fet\w*")
SIZES = ("w", "l")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CellError(RuntimeError):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    return Path(root) / relative


def kit_text():
    path = kit_path(KIT)
    if not path.is_file():
        raise CellError(f"no standard-cell netlist at {path}")
    return path.read_text()


def used_cells(root=ROOT):
    names = set()
    for name in USERS:
        for line in (root / name).read_text().splitlines():
            if line.lstrip().startswith(("x", "X")):
                names.update(CELL.findall(line))
    return sorted(names)


def kit_cells(text):
    """Port line and element lines of every subcircuit, by name."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        lines = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        cells[match.group(1)] = (match.group(2).split(), lines)
    return cells


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def magic_script(names, folder):
    lines = [f"addpath {kit_path(LAYOUTS)}"]
    for name in names:
        lines += [f"load {name}",
                  f"extract path {folder}",
                  "extract all",
                  "ext2spice lvs",
                  "ext2spice cthresh 0",
                  "ext2spice format ngspice",
                  f"ext2spice -p {folder} -o {folder}/{name}.spice"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def extracted(names):
    """Magic's ngspice netlist of each named kit cell, by name."""
    if not shutil.which("magic"):
        raise CellError("magic is not on PATH")
    rc = kit_path(MAGICRC)
    if not rc.is_file():
        raise CellError(f"no Magic start-up file at {rc}")
    for name in names:
        if not (kit_path(LAYOUTS) / f"{name}.mag").is_file():
            raise CellError(f"the kit has no layout of {name}")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "extract.tcl"
        script.write_text(magic_script(names, folder))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=600)
        texts = {}
        for name in names:
            path = Path(folder) / f"{name}.spice"
            if run.returncode != 0 or not path.is_file():
                raise CellError(f"Magic did not extract {name} (exit {run.returncode})")
            texts[name] = path.read_text()
    return texts


def parameters(fields, line):
    values = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep or not NUMBER.fullmatch(value):
            raise CellError(f"unexpected device parameter: {line}")
        values[key] = float(value)
    if set(values) != set(SIZES + JUNCTION):
        raise CellError(f"unexpected device parameters: {line}")
    return values


def number(value):
    return f"{value:.6g}"


def merged(lines):
    """Device lines with parallel fingers as one instance each."""
    groups = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "=" in "".join(fields[1:6]):
            raise CellError(f"unexpected device line: {line}")
        drain, gate, source, body, model = fields[1:6]
        if not MOSFET.fullmatch(model):
            raise CellError(f"not a kit MOSFET: {line}")
        values = parameters(fields[6:], line)
        key = (frozenset((drain, source)), gate, body, model, values["w"], values["l"])
        groups.setdefault(key, []).append((drain, source, values))
    out = []
    for index, ((_, gate, body, model, _, _), fingers) in enumerate(groups.items()):
        drain, source, first = fingers[0]
        total = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, values in fingers:
            same = finger_drain == drain
            total["ad"] += values["ad" if same else "as"]
            total["as"] += values["as" if same else "ad"]
            total["pd"] += values["pd" if same else "ps"]
            total["ps"] += values["ps" if same else "pd"]
        count = len(fingers)
        sizes = " ".join(f"{key}={number(first[key])}" for key in SIZES)
        junction = " ".join(f"{key}={number(total[key] / count)}" for key in JUNCTION)
        line = f"X{index} {drain} {gate} {source} {body} {model} {sizes} {junction}"
        if count > 1:
            line += f" m={count} mult={count}"
        out.append(line)
    return out


def capacitors(lines):
    """Capacitor lines with those between the same two nets summed, in fF."""
    sums = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            raise CellError(f"unexpected capacitor line: {line}")
        if fields[3] == "0" or fields[1] == fields[2]:
            continue
        if not fields[3].endswith("f") or not NUMBER.fullmatch(fields[3][:-1]):
            raise CellError(f"unexpected capacitor line: {line}")
        key = tuple(sorted(fields[1:3]))
        sums[key] = sums.get(key, 0.0) + float(fields[3][:-1])
    return [f"C{index} {a} {b} {number(value)}f" for index, ((a, b), value) in enumerate(sorted(sums.items()))]


def cell_view(name, ports, extraction, kit_lines):
    """Subcircuit text of one cell from its extraction, in the kit's port order."""
    found = kit_cells(extraction)
    if name not in found:
        raise CellError(f"the extraction holds no subcircuit {name}")
    extracted_ports, lines = found[name]
    if sorted(extracted_ports) != sorted(ports):
        raise CellError(f"{name}: extracted ports {extracted_ports} against the kit's {ports}")
    devices = [line for line in lines if line[0] in "xX"]
    caps = [line for line in lines if line[0] in "cC"]
    others = [line for line in lines if line[0] not in "xXcC"]
    if others:
        raise CellError(f"{name}: unexpected line in the extraction: {others[0]}")
    kit_count = sum(1 for line in kit_lines if line[0] in "xX")
    if len(devices) != kit_count:
        raise CellError(f"{name}: {len(devices)} extracted MOSFETs against the kit's {kit_count}")
    return [f".subckt {name} {' '.join(ports)}", *merged(devices), *capacitors(caps), ".ends", ""]


def view_text(text, names, extractions):
    cells = kit_cells(text)
    licence = [line for line in text.splitlines()[:20] if line.startswith("*")]
    parts = ["* " + "-" * 78,
             "* sc_hd_cells.spice: kit standard cells, extracted, parallel fingers merged",
             "* " + "-" * 78,
             "* Generated by python3 -m krihad.cells from a Magic extraction of the",
             "* kit's sky130_fd_sc_hd cell layouts (junction areas and perimeters,",
             "* wiring capacitance in um, um^2 and fF); do not edit. Notice of the",
             "* kit's netlist:",
             *licence, ""]
    for name in names:
        if name not in cells:
            raise CellError(f"the kit has no cell {name}")
        if name not in extractions:
            raise CellError(f"no extraction of {name}")
        ports, lines = cells[name]
        parts += cell_view(name, ports, extractions[name], lines)
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def instance_count(text):
    return sum(1 for line in text.splitlines() if line.startswith("X"))


def joined(text):
    """Lines of a netlist with continuation lines appended to their first line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mosfet_instances(netlist, view, name):
    """Kit MOSFET instances of subcircuit name, with its cells flattened from view."""
    per_cell = {cell: sum(1 for line in lines if len(line.split()) > 5 and MOSFET.fullmatch(line.split()[5]))
                for cell, (_, lines) in kit_cells(view).items()}
    body, inside = [], False
    for line in joined(netlist):
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1:2] == [name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside:
            body.append(fields)
    if not inside:
        raise CellError(f"no subcircuit {name}")
    count = 0
    for fields in body:
        if not fields or fields[0][0] not in "xXmM":
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if any(MOSFET.fullmatch(field) for field in names):
            count += 1
        elif names and names[-1] in per_cell:
            count += per_cell[names[-1]]
        else:
            raise CellError(f"neither a cell of the view nor a MOSFET: {' '.join(fields)}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed view differs")
    parser.add_argument("--count", metavar="BLOCK", help="print the MOSFET instances of circuits/BLOCK.spice")
    args = parser.parse_args(argv)
    if args.count:
        try:
            netlist = (ROOT / "circuits" / f"{args.count}.spice").read_text()
            print(mosfet_instances(netlist, TARGET.read_text(), args.count))
        except (CellError, OSError) as error:
            print(f"cells: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        names = used_cells()
        text = view_text(kit_text(), names, extracted(names))
    except (CellError, OSError, subprocess.SubprocessError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    if args.check:
        if not TARGET.is_file() or TARGET.read_text() != text:
            print(f"cells: {TARGET.relative_to(ROOT)} is stale", file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
