import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))

import decimator_flow  # noqa: E402
import decimator_sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decimator"


def test_route_violations_good():
    case = CASES / "good"
    assert decimator_flow.parse_route_violations(case / "5_2_route.json", case / "5_route_drc.rpt") == 0


def test_route_violations_garbled_metrics_fail():
    case = CASES / "garbled"
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_route_violations(case / "5_2_route.json", case / "5_route_drc.rpt")


def test_route_violations_report_disagrees_fails():
    case = CASES / "disagree"
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_route_violations(case / "5_2_route.json", case / "5_route_drc.rpt")


def test_route_violations_missing_files_fail(tmp_path):
    case = CASES / "good"
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_route_violations(tmp_path / "5_2_route.json", case / "5_route_drc.rpt")
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_route_violations(case / "5_2_route.json", tmp_path / "5_route_drc.rpt")


def test_sta_good():
    text = (CASES / "sta_good.txt").read_text()
    assert decimator_flow.parse_sta(text, "slow") == {"setup_slack_ns": 19.10921, "hold_slack_ns": 0.5281}


def test_sta_garbled_and_other_corner_fail():
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_sta((CASES / "sta_garbled.txt").read_text(), "slow")
    with pytest.raises(decimator_flow.FigureError):
        decimator_flow.parse_sta((CASES / "sta_good.txt").read_text(), "fast")


def test_sta_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decimator_flow.parse_sta((tmp_path / "sta_slow.log").read_text(), "slow")


def test_bench_figure_good():
    assert decimator_sim.check_figure((CASES / "bench_good.txt").read_text(), "failures") == 0


def test_bench_figure_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        decimator_sim.check_figure((CASES / "bench_garbled.txt").read_text(), "failures")
    with pytest.raises(ValueError):
        decimator_sim.check_figure("# nothing\n", "failures")
    with pytest.raises(ValueError):
        decimator_sim.check_figure("failures = 0\nfailures = 0\n", "failures")


def test_driver_fails_on_missing_source(tmp_path, monkeypatch):
    monkeypatch.setitem(decimator_sim.BENCHES, "bench",
                        ("decimator_bench", ["tb/no_such_file.sv"], "failures"))
    assert decimator_sim.main(["bench", "--workdir", str(tmp_path)]) != 0


@pytest.mark.skipif(not (os.path.exists("/usr/local/bin/iverilog") or
                         subprocess.run(["which", "iverilog"], capture_output=True).returncode == 0),
                    reason="no iverilog")
def test_reset_bench_runs(tmp_path, capsys):
    assert decimator_sim.main(["reset", "--workdir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "unknown_outputs = 0"


def test_driver_fails_on_missing_netlist(tmp_path):
    assert decimator_sim.main(["bench", "--workdir", str(tmp_path),
                               "--netlist", str(tmp_path / "6_final.v")]) != 0
