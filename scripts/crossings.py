#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"

# the shortest bench of each block
BENCHES = {
    "quantizer": "comparator",
    "dac": "dac_unit and bias",
    "fmc_loop": "memory cell",
    "sh_step": "sample_hold",
    "sh_transfer": "sample_hold",
}

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<where>[^:=]+): (?P<figures>\S+=.*)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<value>.*?) at (?P<where>.+)$")


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def simulate(bench, corner, log, flags):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", *flags]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}exit {result.returncode}\n")
    sys.stdout.write(result.stdout)
    return result.returncode


def read_log(path):
    text = path.read_text().splitlines()
    exit_line = text[-1] if text and text[-1].startswith("exit ") else "exit unknown"
    figures, rows = {}, {}
    for line in text:
        match = FIGURES.match(line)
        if match and match["bench"] in BENCHES:
            for pair in match["figures"].split(", "):
                name, _, value = pair.partition("=")
                figures[name.strip()] = value.strip()
            continue
        match = ROW.match(line)
        if match:
            rows[match["row"]] = (match["value"], match["status"])
    return exit_line, figures, rows


def cell(result, key, kind):
    if result is None:
        return "not run"
    exit_line, figures, rows = result
    if exit_line != "exit 0" and not figures:
        return f"failed ({exit_line})"
    if kind == "row":
        if key not in rows:
            return "no figure"
        value, status = rows[key]
        return f"{value}, {status.split()[0]}"
    return figures.get(key, "no figure")


def write_table(path, logs, corners):
    results = {}
    for bench in BENCHES:
        for corner in corners:
            log = logs / f"{bench}.{corner}.txt"
            results[bench, corner] = read_log(log) if log.exists() else None

    header = "| bench | block | {} |\n|---|---|{}\n".format(" | ".join(corners), "---|" * len(corners))
    lines = ["# Corner crossings", "",
             f"Each block's shortest bench at the crossings of {CONFIG}, on the schematic, without mismatch.", "",
             "| crossing | process | avdd and dvdd (V) | temperature (C) | resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner['res']} |")
    lines += ["", "## Rows", "", header.replace("| bench | block |", "| row | bench |").rstrip("\n")]
    for bench in BENCHES:
        names = sorted({row for corner in corners if results[bench, corner]
                        for row in results[bench, corner][2]})
        for row in names:
            lines.append(f"| {row} | {bench} | " + " | ".join(cell(results[bench, corner], row, "row")
                                                           for corner in corners) + " |")

    lines += ["", "## Figures", "", header.replace("| bench | block |", "| figure | block |").rstrip("\n")]
    for bench, block in BENCHES.items():
        names = []
        for corner in corners:
            if results[bench, corner]:
                names += [name for name in results[bench, corner][1] if name not in names]
        if not names:
            lines.append(f"| {bench} | {block} | " + " | ".join(cell(results[bench, corner], "", "figure")
                                                              for corner in corners) + " |")
        for name in names:
            lines.append(f"| {bench}.{name} | {block} | " + " | ".join(
                cell(results[bench, corner], name, "figure") for corner in corners) + " |")

    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the blocks' shortest benches at the corner crossings.")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--logs", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--table", type=Path, default=ROOT / "build" / "crossings.md")
    parser.add_argument("flags", nargs="*", help="passed to signoff sim after --, e.g. -- -j 2")
    args = parser.parse_args()

    corners = crossing_corners()
    unknown = sorted(set(args.corner or []) - set(corners))
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}: {CONFIG} has {', '.join(corners)}")

    args.logs.mkdir(parents=True, exist_ok=True)
    failed = []
    for corner in args.corner or corners:
        for bench in args.bench or BENCHES:
            log = args.logs / f"{bench}.{corner}.txt"
            status = simulate(bench, corner, log, args.flags)
            _, figures, rows = read_log(log)
            missed = [row for row, (_, verdict) in rows.items() if not verdict.startswith("met")]
            if status or not figures:
                failed.append(f"{bench} at {corner}: signoff sim exited {status}")
            elif missed:
                failed.append(f"{bench} at {corner}: missed {', '.join(missed)}")

    write_table(args.table, args.logs, corners)
    print(f"table: {args.table.relative_to(ROOT)}")
    for line in failed:
        print(f"crossings: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
