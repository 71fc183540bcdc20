import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spice_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "decks")


def case(name):
    return os.path.join(CASES, name)


def test_deck_keeps_its_title_and_takes_the_corner_after_it(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("my bench\n.include spice/sidsm.spice\nr1 a 0 1k\n.end\n")
    text = spice_run.complete_deck(str(source), "/h/header.spice", "/h/cells.spice", {"dcin": -0.25})
    lines = text.splitlines()
    assert lines[0] == "my bench"
    assert lines[1:4] == [".include /h/header.spice", ".include /h/cells.spice", ".param dcin=-0.25"]
    assert lines[4] == ".include " + os.path.join(spice_run.ROOT, "spice/sidsm.spice")


def test_deck_without_a_title_fails(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text(".include spice/sidsm.spice\n.end\n")
    with pytest.raises(spice_run.SpiceError):
        spice_run.complete_deck(str(source), "h", "c")


def test_divider_prints_its_figure(tmp_path):
    text = spice_run.complete_deck(case("divider.sp"), case("header.sp"), case("cells.sp"))
    figures = spice_run.run_deck(text, str(tmp_path), "divider")
    assert figures["out_v"] == pytest.approx(0.9, rel=1e-6)


def test_deck_with_an_error_fails(tmp_path):
    text = spice_run.complete_deck(case("broken.sp"), case("header.sp"), case("cells.sp"))
    with pytest.raises(spice_run.SpiceError):
        spice_run.run_deck(text, str(tmp_path), "broken")


def test_missing_signoff_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", case("cells.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice_run.SpiceError):
        spice_run.signoff_environment()


def test_unset_signoff_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice_run.SpiceError):
        spice_run.signoff_environment()
