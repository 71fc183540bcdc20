import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402


def test_crossings_cover_the_ranges():
    corners = crossings.crossing_corners()
    found = {(corner["process"], corner["vdd"], corner["temp"], corner["res"]) for corner in corners.values()}
    assert found == {
        ("ss", 1.14, 85, "wcs"),
        ("ff", 1.14, 85, "bcs"),
        ("ff", 1.32, -40, "bcs"),
        ("ss", 1.14, -40, "bcs"),
        ("ff", 1.32, 85, "wcs"),
    }
    for corner in corners.values():
        assert corner["cap"] == corner["res"]
        assert corner["params"]["dvdd"] == corner["vdd"]


def test_log_gives_figures_and_rows():
    exit_line, figures, rows = crossings.read_log(CASES / "quantizer.ss_hot.txt")
    assert exit_line == "exit 0"
    assert figures == {"resolve_ns_neg": "0.9728", "resolve_ns_pos": "1.1001", "resolve_ns": "1.1001"}
    assert rows == {"quantizer_resolve": ("1.1001 ns (at most 20)", "met on the schematic")}


def test_failed_run_gives_no_figures():
    exit_line, figures, rows = crossings.read_log(CASES / "fmc_loop.ss_hot.txt")
    assert exit_line == "exit 1"
    assert not figures and not rows


def test_table_marks_met_missed_failed_and_not_run(tmp_path):
    logs = tmp_path / "logs"
    shutil.copytree(CASES, logs)
    table = tmp_path / "crossings.md"
    crossings.write_table(table, logs, crossings.crossing_corners())
    lines = table.read_text().splitlines()

    def line(start):
        return next(text for text in lines if text.startswith(start))

    assert "1.1001 ns (at most 20), met" in line("| quantizer_resolve |")
    assert "45.6 ns (at most 40), missed" in line("| sh_settling |")
    assert "failed (exit 1)" in line("| fmc_loop |")
    assert line("| quantizer.resolve_ns |").count("not run") == 4
    assert line("| dac |").count("not run") == 5
