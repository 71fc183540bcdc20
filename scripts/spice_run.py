"""Decks of the command benches: a project deck completed with the corner's header and cells."""

import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "simulation(s) aborted", "doanalyses:", "error:", "fatal")
TIMESTEP = "timestep too small"

# ngspice prints these after a transient stopped on its time step
AFTER_STOP = ("tran simulation(s) aborted", "error: incomplete or empty netlist")

DEFAULT_CHGTOL = 1e-14


class SpiceError(Exception):
    pass


class TimestepError(SpiceError):
    """The transient stopped with a time step too small, and nothing else went wrong."""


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


def complete_deck(source, header, netlist, params=None, options=None):
    """The project deck with the corner's header and cells after its title line.

    The deck's own includes of the project's SPICE levels become absolute paths, because
    ngspice runs in the run folder. options go on a line after the header's, which they
    override.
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
    if options:
        added.append(f".options {options}")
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
    check_output(output, log)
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


def check_output(output, log):
    """Raise TimestepError for a time-step stop alone, SpiceError for any other failure."""
    failing = [line.strip().lower() for line in output.splitlines()
               if any(failure in line.lower() for failure in FAILURES)]
    if not failing:
        return
    stopped = any(TIMESTEP in line for line in failing)
    others = [line for line in failing if TIMESTEP not in line and not line.startswith(AFTER_STOP)]
    if others:
        raise SpiceError(f"{log}: '{others[0]}'")
    if stopped:
        raise TimestepError(f"{log}: '{TIMESTEP}'")
    raise SpiceError(f"{log}: '{failing[0]}'")


def option_value(options, name):
    match = re.search(rf"\b{name}\s*=\s*(\S+)", options, re.IGNORECASE)
    return float(match.group(1)) if match else None


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_with_retries(deck, folder, name, tries, runner=None):
    """Run deck(options) for each entry of tries in turn until one finishes.

    Only a time-step stop moves on to the next entry; any other failure, or a stop in
    the last entry, is raised. The figures gain the tolerances of the run that made
    them and the CPU seconds of every try.
    """
    runner = runner or run_deck
    if not tries or any(option_value(options, "reltol") is None for options in tries):
        raise SpiceError("every try must name its reltol")
    figures = {}
    for number, options in enumerate(tries, 1):
        start = children_cpu_seconds()
        try:
            made = runner(deck(options), folder, f"{name}_{number}")
        except TimestepError as error:
            figures[f"try{number}_cpu_s"] = children_cpu_seconds() - start
            if number == len(tries):
                raise SpiceError(f"every try stopped, the last at {error}") from error
            continue
        figures[f"try{number}_cpu_s"] = children_cpu_seconds() - start
        chgtol = option_value(options, "chgtol")
        figures.update(made)
        figures["tries"] = number
        figures["tolerance_reltol"] = option_value(options, "reltol")
        figures["tolerance_chgtol"] = DEFAULT_CHGTOL if chgtol is None else chgtol
        return figures
