#!/usr/bin/env python3
"""Compile and run the sinc3 decimator's Icarus benches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "bench": ("decimator_bench", ["tb/decimator_bench.sv", "rtl/sinc3_decimator.sv", "model/sidsm_model.sv"],
              "failures"),
    "reset": ("decimator_reset", ["tb/decimator_reset.sv", "rtl/sinc3_decimator.sv"], "unknown_outputs"),
}
CELLS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """The 'name = number' lines of a bench's output, as (name, text) pairs."""
    return [m.groups() for m in map(FIGURE.match, text.splitlines()) if m]


def check_figure(text, name):
    """The one integer figure NAME in TEXT; raises ValueError if missing, repeated or not an integer."""
    values = [value for key, value in figures(text) if key == name]
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines '{name} = N' in the output")
    if not re.fullmatch(r"[-+]?\d+", values[0]):
        raise ValueError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("which", choices=sorted(BENCHES))
    parser.add_argument("--workdir", type=Path)
    parser.add_argument("--netlist", type=Path, help="gate-level netlist to run in place of the RTL")
    parser.add_argument("--strict", action="store_true", help="also exit non-zero when the figure is not 0")
    args = parser.parse_args(argv)

    top, sources, name = BENCHES[args.which]
    work = args.workdir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                            else ROOT / "build" / "decimator" / args.which)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"

    files = [str(ROOT / s) for s in sources]
    if args.netlist:
        if not args.netlist.is_file():
            sys.stderr.write(f"decimator_sim: no netlist {args.netlist}\n")
            return 1
        files = [f for f in files if not f.endswith("rtl/sinc3_decimator.sv")]
        files += [str(args.netlist.resolve()), str(CELLS)]
    compile_cmd = ["iverilog", "-g2012", "-s", top, "-o", str(image), *files]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.stderr.write(f"decimator_sim: iverilog failed ({result.returncode})\n")
        return 1

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE.match(line):
            sys.stderr.write(line + "\n")
    if result.returncode != 0:
        sys.stderr.write(f"decimator_sim: vvp failed ({result.returncode}); log: {log}\n")
        return 1
    try:
        value = check_figure(result.stdout, name)
    except ValueError as err:
        sys.stderr.write(f"decimator_sim: {err}; log: {log}\n")
        return 1
    print(f"{name} = {value}")
    return 2 if args.strict and value != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
