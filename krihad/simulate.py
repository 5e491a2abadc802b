# ------------------------------------------------------------------------------
# simulate.py: ngspice runs of project decks inside a sign-off bench
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def deck_with_parameters(deck_path, parameters):
    """The deck's text with its .param values replaced."""
    text = Path(deck_path).read_text()
    for name, value in parameters.items():
        pattern = re.compile(rf"(^\.param\b.*?\b{name}=)(\S+)", re.M | re.I)
        text, count = pattern.subn(lambda match: match.group(1) + str(value), text)
        if count != 1:
            raise SimulationError(f"{deck_path}: parameter {name} found {count} times")
    return text


def run_deck(text, header, netlist, folder, name):
    """Runs a deck after the sign-off header and netlist; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( {ROOT} )\n")
    title, _, body = text.partition("\n")
    # the sign-off netlist comes first, so its subcircuits win over the
    # project files that the deck includes again
    deck = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"^(Error|ERROR)\b.*$|simulation\(s\) aborted|Timestep too small",
                      log, re.M)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason})")
    return log
