#!/usr/bin/env python3
"""Run the sinc3 decimator through OpenROAD-flow-scripts and time it at the slow and fast corners."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
NICKNAME = "sidsm_decimator"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    """A report is missing or does not hold the figure."""


def parse_sta(text, corner):
    """Setup and hold slack (ns) that flow/sta.tcl printed for one corner."""
    found = {}
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        pattern = rf"^decimator_sta {re.escape(corner)} {kind} ({NUMBER})\s*$"
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise FigureError(f"{corner}: {len(values)} lines of {kind} in the timing log")
        found[kind] = float(values[0])
    return found


def parse_route_violations(metrics_path, drc_path):
    """Violations after detailed routing.

    Both must exist: the route stage's metrics (logs/.../5_2_route.json) with
    an integer detailedroute__route__drc_errors, and detailed routing's DRC
    report (reports/.../5_route_drc.rpt, empty when clean), whose 'violation
    type' entries must agree with the metrics."""
    metrics_path, drc_path = Path(metrics_path), Path(drc_path)
    for path in (metrics_path, drc_path):
        if not path.is_file():
            raise FigureError(f"no route report: {path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except (ValueError, UnicodeDecodeError) as err:
        raise FigureError(f"garbled route metrics {metrics_path}: {err}") from err
    if not isinstance(metrics, dict):
        raise FigureError(f"garbled route metrics {metrics_path}: not an object")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{metrics_path}: detailedroute__route__drc_errors is {value!r}")
    text = drc_path.read_text(errors="replace")
    counted = len(re.findall(r"^\s*violation type:", text, re.M))
    if counted != value or (value == 0 and text.strip()):
        raise FigureError(f"{drc_path} disagrees with the metrics' {value} violations")
    return value


def run(cmd, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"{cmd[0]} failed ({result.returncode}); log: {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--workdir", type=Path, default=default)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--skip-flow", action="store_true", help="time the layout already in WORKDIR")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = args.workdir.resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update(DECIMATOR_ROOT=str(ROOT), DECIMATOR_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_HOME=str(flow_home))
    make_vars = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                 f"DECIMATOR_ROOT={ROOT}", f"NUM_CORES={args.cores}", f"FLOW_HOME={flow_home}"]

    start = time.time()
    if not args.skip_flow:
        run(["make", "-C", str(flow_home), *make_vars, "clean_all"], work / "clean.log", env, ROOT)
        run(["make", "-C", str(flow_home), *make_vars, "finish"], work / "flow.log", env, ROOT)

    results = work / "results" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise SystemExit(f"the flow left no {results / name}")

    slacks = {}
    for corner, lib in LIBS.items():
        log = work / f"sta_{corner}.log"
        env_sta = dict(env, RESULTS_DIR=str(results), STA_CORNER=corner,
                       STA_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
            log, env_sta, ROOT)
        slacks[corner] = parse_sta(log.read_text(errors="replace"), corner)

    violations = parse_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, values in slacks.items():
        sys.stderr.write(f"# {corner}: setup {values['setup_slack_ns']:.3f} ns, "
                         f"hold {values['hold_slack_ns']:.3f} ns\n")
    sys.stderr.write(f"# flow and timing: {time.time() - start:.0f} s wall, "
                     f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {args.cores} cores, in {work}\n")
    print(f"setup_slack_ns = {min(v['setup_slack_ns'] for v in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(v['hold_slack_ns'] for v in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FigureError as err:
        sys.exit(f"decimator_flow: {err}")
