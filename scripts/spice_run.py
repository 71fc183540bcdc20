"""Decks of the command benches: a project deck completed with the corner's header and cells."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "simulation(s) aborted", "doanalyses:", "error:", "fatal")


class SpiceError(Exception):
    pass


def signoff_environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set")
        found[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(found[key]):
            raise SpiceError(f"{found[key]}: no such file")
    os.makedirs(found["folder"], exist_ok=True)
    return found


def complete_deck(source, header, netlist, params=None):
    """The project deck with the corner's header and cells after its title line.

    The deck's own includes of the project's SPICE levels become absolute paths, because
    ngspice runs in the run folder.
    """
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise SpiceError(f"{source}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.join(ROOT, match.group(2))
        body.append(line)
    added = [f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        added.append(f".param {name}={value}")
    return "\n".join([lines[0], *added, *body]) + "\n"


def run_deck(text, folder, name):
    """Run one deck in batch mode in folder; return the figures that it echoes."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        output = handle.read()
    lowered = output.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise SpiceError(f"{log}: '{failure}'")
    if result.returncode != 0:
        raise SpiceError(f"{log}: ngspice exit {result.returncode}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures
