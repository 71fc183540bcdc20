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


def test_options_follow_the_header_and_parameters(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("my bench\nr1 a 0 1k\n.end\n")
    text = spice_run.complete_deck(str(source), "h", "c", {"dcin": 0.25}, "reltol=1e-3 chgtol=1e-13")
    lines = text.splitlines()
    assert lines[3:5] == [".param dcin=0.25", ".options reltol=1e-3 chgtol=1e-13"]
    assert lines[5] == "r1 a 0 1k"


def test_time_step_stop_is_told_apart(tmp_path):
    text = spice_run.complete_deck(case("timestep.sp"), case("header.sp"), case("cells.sp"))
    with pytest.raises(spice_run.TimestepError):
        spice_run.run_deck(text, str(tmp_path), "timestep")


def test_missing_cell_is_not_a_time_step_stop(tmp_path):
    text = spice_run.complete_deck(case("broken.sp"), case("header.sp"), case("cells.sp"))
    with pytest.raises(spice_run.SpiceError) as caught:
        spice_run.run_deck(text, str(tmp_path), "broken")
    assert not isinstance(caught.value, spice_run.TimestepError)


STOP = ('doAnalyses: TRAN:  Timestep too small; time = 1.5e-05, timestep = 1.25e-21: trouble with node "iinp"\n'
        "tran simulation(s) aborted\n"
        "Error: incomplete or empty netlist\n")


def test_stop_with_another_error_is_not_retried():
    with pytest.raises(spice_run.SpiceError) as caught:
        spice_run.check_output(STOP + "Error: no such vector v(x1p)\n", "log")
    assert not isinstance(caught.value, spice_run.TimestepError)


def test_abort_without_a_time_step_stop_is_not_retried():
    with pytest.raises(spice_run.SpiceError) as caught:
        spice_run.check_output("tran simulation(s) aborted\n", "log")
    assert not isinstance(caught.value, spice_run.TimestepError)


def test_stop_alone_is_a_time_step_error():
    with pytest.raises(spice_run.TimestepError):
        spice_run.check_output("Circuit: x\n" + STOP, "log")


class FakeRunner:
    """Stands in for ngspice: each call gives the next outcome, an exception or figures."""

    def __init__(self, *outcomes):
        self.outcomes = list(outcomes)
        self.decks = []
        self.names = []

    def __call__(self, text, folder, name):
        self.decks.append(text)
        self.names.append(name)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome)


TRIES = ("reltol=1e-3 chgtol=1e-13", "reltol=1e-4")


def deck(options):
    return f"title\n.options {options}\n"


def test_first_try_that_finishes_gives_the_figures(tmp_path):
    runner = FakeRunner({"out": 1.0})
    figures = spice_run.run_with_retries(deck, str(tmp_path), "bench", TRIES, runner)
    assert runner.decks == [deck(TRIES[0])]
    assert figures["out"] == 1.0
    assert figures["tolerance_reltol"] == 1e-3
    assert figures["tolerance_chgtol"] == 1e-13
    assert figures["tries"] == 1
    assert "try1_cpu_s" in figures and "try2_cpu_s" not in figures


def test_stop_runs_the_next_tolerance(tmp_path):
    runner = FakeRunner(spice_run.TimestepError("stop"), {"out": 2.0})
    figures = spice_run.run_with_retries(deck, str(tmp_path), "bench", TRIES, runner)
    assert runner.decks == [deck(TRIES[0]), deck(TRIES[1])]
    assert runner.names == ["bench_1", "bench_2"]
    assert figures["out"] == 2.0
    assert figures["tolerance_reltol"] == 1e-4
    assert figures["tolerance_chgtol"] == spice_run.DEFAULT_CHGTOL
    assert figures["tries"] == 2
    assert figures["try1_cpu_s"] >= 0 and figures["try2_cpu_s"] >= 0


def test_every_try_stopped_fails(tmp_path):
    runner = FakeRunner(spice_run.TimestepError("stop"), spice_run.TimestepError("stop again"))
    with pytest.raises(spice_run.SpiceError) as caught:
        spice_run.run_with_retries(deck, str(tmp_path), "bench", TRIES, runner)
    assert not isinstance(caught.value, spice_run.TimestepError)
    assert len(runner.decks) == 2


def test_other_failure_is_not_retried(tmp_path):
    runner = FakeRunner(spice_run.SpiceError("exit 1"), {"out": 3.0})
    with pytest.raises(spice_run.SpiceError, match="exit 1"):
        spice_run.run_with_retries(deck, str(tmp_path), "bench", TRIES, runner)
    assert len(runner.decks) == 1


def test_other_failure_in_the_retry_fails(tmp_path):
    runner = FakeRunner(spice_run.TimestepError("stop"), OSError("no disk"))
    with pytest.raises(OSError):
        spice_run.run_with_retries(deck, str(tmp_path), "bench", TRIES, runner)


def test_try_without_reltol_fails(tmp_path):
    runner = FakeRunner({"out": 1.0})
    with pytest.raises(spice_run.SpiceError):
        spice_run.run_with_retries(deck, str(tmp_path), "bench", ("chgtol=1e-13",), runner)
    assert runner.decks == []


def test_real_stop_runs_the_next_deck(tmp_path):
    def real(options):
        name = "timestep.sp" if "1e-3" in options else "divider.sp"
        return spice_run.complete_deck(case(name), case("header.sp"), case("cells.sp"), options=options)

    figures = spice_run.run_with_retries(real, str(tmp_path), "bench", TRIES)
    assert figures["out_v"] == pytest.approx(0.9, rel=1e-6)
    assert figures["tries"] == 2
    assert (tmp_path / "bench_1.log").exists() and (tmp_path / "bench_2.log").exists()


def test_last_try_is_the_sign_off_reltol():
    import tomllib

    import modulator_dc

    with open(os.path.join(spice_run.ROOT, "signoff", "sidsm.toml"), "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    assert spice_run.option_value(options, "chgtol") is None
    assert spice_run.option_value(modulator_dc.TRIES[-1], "reltol") == spice_run.option_value(options, "reltol")
    assert spice_run.option_value(modulator_dc.TRIES[-1], "chgtol") is None
    assert spice_run.option_value(modulator_dc.TRIES[0], "reltol") > spice_run.option_value(options, "reltol")
