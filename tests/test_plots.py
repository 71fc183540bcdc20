import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


# sh_transfer log

def test_transfer_levels_sorted_with_their_errors():
    currents, errors = plots.read_transfer(case("sh_transfer_good.txt"))
    assert len(currents) == 17
    assert np.all(np.diff(currents) > 0)
    assert currents[0] == pytest.approx(-92.6)
    assert errors[0] == pytest.approx(81.0)
    assert currents[-1] == pytest.approx(92.6)
    assert errors[-1] == pytest.approx(77.1)
    at_minus_20 = np.argmin(np.abs(currents + 20.04))
    at_plus_20 = np.argmin(np.abs(currents - 20.04))
    assert errors[at_minus_20] == pytest.approx(6.1)
    assert errors[at_plus_20] == pytest.approx(5.0)


def test_transfer_garbled_line_fails():
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_transfer(case("sh_transfer_garbled.txt"))


def test_transfer_nan_fails():
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_transfer(case("sh_transfer_nan.txt"))


def test_transfer_too_few_levels_fails():
    with pytest.raises(plots.PlotError, match="levels within"):
        plots.read_transfer(case("sh_transfer_short.txt"))


def test_transfer_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_transfer(tmp_path / "run.log")


def test_transfer_log_without_levels_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_pct = 0.0253\n")
    with pytest.raises(plots.PlotError, match="no '# pins'"):
        plots.read_transfer(log)


def test_transfer_plot_written(tmp_path):
    curve = plots.read_transfer(case("sh_transfer_good.txt"))
    output = tmp_path / "transfer.png"
    plots.plot_transfer({"tt": curve}, output)
    assert 0 < output.stat().st_size < 100_000


# model_sndr words

def test_words_tone_level_and_bin():
    words = plots.read_words(case("words_tone.txt"))
    frequencies, level_db = plots.spectrum(words)
    assert frequencies[1] == pytest.approx(80e3 / 8192)
    assert np.argmax(level_db) == 304
    assert frequencies[304] == pytest.approx(2968.75)
    assert level_db[304] == pytest.approx(-6.02, abs=0.05)
    assert level_db[912] == pytest.approx(-80.0, abs=0.5)
    assert np.max(level_db[1000:]) < -110


def test_words_garbled_fails(tmp_path):
    lines = open(case("words_tone.txt")).read().splitlines()
    lines[100] = "12x4"
    words_file = tmp_path / "words.txt"
    words_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="not an integer"):
        plots.read_words(words_file)


def test_words_short_fails(tmp_path):
    lines = open(case("words_tone.txt")).read().splitlines()
    words_file = tmp_path / "words.txt"
    words_file.write_text("\n".join(lines[:8000]) + "\n")
    with pytest.raises(plots.PlotError, match="8256 expected"):
        plots.read_words(words_file)


def test_words_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_words(tmp_path / "words.txt")


def test_spectrum_target_fails_without_words(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.model_spectrum(tmp_path / "spectrum.png", run=False)
    assert not (tmp_path / "spectrum.png").exists()
