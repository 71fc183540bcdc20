import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import characterise  # noqa: E402
import measure  # noqa: E402
import model_sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COUNT = model_sndr.SETTLE_WORDS + model_sndr.WORDS


def tone(bin_number, amplitude, phase=0.3):
    n = np.arange(COUNT) - model_sndr.SETTLE_WORDS
    return amplitude * np.cos(2 * np.pi * bin_number * n / model_sndr.WORDS + phase)


def write_words(path, words):
    with open(path, "w") as handle:
        handle.write("".join(f"{int(round(word))}\n" for word in words))


# gain

def test_gain_of_an_exact_tone_is_zero():
    words = tone(304, 20 / 28 * 2 ** 21) + tone(50, 1e3)
    assert model_sndr.gain_error_pct(words) == pytest.approx(0.0, abs=0.01)


def test_gain_catches_a_missing_dac_unit():
    words = tone(304, 20 / 21 * 2 ** 21)
    assert model_sndr.gain_error_pct(words) == pytest.approx(100 * (28 / 21 - 1), abs=0.05)


def test_gain_error_is_the_size_of_a_low_gain_too():
    words = tone(304, 0.98 * 20 / 28 * 2 ** 21)
    assert model_sndr.gain_error_pct(words) == pytest.approx(2.0, abs=0.01)


def test_gain_needs_every_word():
    with pytest.raises(model_sndr.SndrError):
        model_sndr.gain_error_pct(tone(304, 1e6)[:COUNT - 1])


# sndr

def test_sndr_of_tones_is_their_power_ratio():
    words = tone(304, 1e6) + tone(50, 1e3) + tone(1500, 2e3)
    expected = 10 * np.log10(1e12 / (1e6 + 4e6))
    assert model_sndr.sndr_db(words) == pytest.approx(expected, abs=0.01)


def test_sndr_of_white_noise():
    rng = np.random.default_rng(7)
    sigma = 100.0
    words = tone(304, 1e6) + rng.normal(0, sigma, COUNT)
    # the noise bins: the band less the dc and signal lobes
    bins = model_sndr.BAND_BIN + 1 - model_sndr.LOBE - (2 * model_sndr.LOBE + 1)
    expected = 10 * np.log10((1e12 / 2) / (sigma ** 2 * 2 * bins / model_sndr.WORDS))
    assert model_sndr.sndr_db(words) == pytest.approx(expected, abs=0.3)


def test_twice_the_noise_power_costs_three_db():
    words = tone(304, 1e6) + tone(700, 1e3)
    louder = tone(304, 1e6) + tone(700, np.sqrt(2) * 1e3)
    assert model_sndr.sndr_db(words) - model_sndr.sndr_db(louder) == pytest.approx(3.01, abs=0.02)


def test_noise_out_of_band_is_not_counted():
    words = tone(304, 1e6) + tone(700, 1e3)
    assert model_sndr.sndr_db(words + tone(3000, 1e4)) == pytest.approx(model_sndr.sndr_db(words), abs=0.01)


def test_signal_in_the_wrong_bin_fails():
    with pytest.raises(model_sndr.SndrError):
        model_sndr.sndr_db(tone(608, 1e6) + tone(700, 1e3))


def test_settling_words_are_skipped():
    words = tone(304, 1e6) + tone(700, 1e3)
    spoiled = words.copy()
    spoiled[:model_sndr.SETTLE_WORDS] = 2e6
    assert model_sndr.sndr_db(spoiled) == pytest.approx(model_sndr.sndr_db(words), abs=1e-9)


def test_too_few_words_fail():
    with pytest.raises(model_sndr.SndrError):
        model_sndr.sndr_db(tone(304, 1e6)[:COUNT - 1])


def test_signal_level():
    words = tone(304, 2 ** 20)
    assert model_sndr.signal_dbfs(words) == pytest.approx(-6.02, abs=0.01)


# words file

def test_words_round_trip(tmp_path):
    path = tmp_path / "words.txt"
    words = tone(304, 1e6)
    write_words(path, words)
    assert np.array_equal(model_sndr.read_words(path), np.round(words))


@pytest.mark.parametrize("name", ["model_words_garbled.txt", "model_words_short.txt", "absent.txt"])
def test_bad_words_files_fail(name):
    with pytest.raises(model_sndr.SndrError):
        model_sndr.read_words(os.path.join(CASES, name))


def test_words_beyond_full_scale_fail(tmp_path):
    path = tmp_path / "words.txt"
    words = tone(304, 1e6)
    words[100] = 2 ** 21 + 1
    write_words(path, words)
    with pytest.raises(model_sndr.SndrError):
        model_sndr.read_words(path)


def test_empty_line_fails(tmp_path):
    path = tmp_path / "words.txt"
    write_words(path, tone(304, 1e6))
    with open(path, "a") as handle:
        handle.write("\n5\n")
    with pytest.raises(model_sndr.SndrError):
        model_sndr.read_words(path)


# model runs in Icarus

def ideal_parameters():
    return {
        "int1_offset": 0, "int1_gain": 1, "int1_c2": 0, "int1_c3": 0, "int1_settle": 0,
        "int2_offset": 0, "int2_gain": 1, "int2_c2": 0, "int2_c3": 0, "int2_settle": 0,
        "dac1_high": 28e-6, "dac1_low": -28e-6, "dac2_high": 7e-6, "dac2_low": -7e-6,
        "comparator_offset": 0, "comparator_hysteresis": 0,
        "sampled_a": 0, "sampled_b": 0, "continuous_white": 0, "continuous_flicker": 0,
    }


@pytest.mark.parametrize("dcin", [-0.25, 0.0, 0.25])
def test_ideal_model_mean(tmp_path, dcin):
    bits = model_sndr.model_bits(None, dcin, str(tmp_path))
    assert len(bits) == 256
    assert measure.weighted_mean(bits) == pytest.approx(dcin, abs=1e-4)


def test_parameter_file_moves_the_mean(tmp_path):
    parameters = ideal_parameters()
    parameters["dac1_high"], parameters["dac1_low"] = 21e-6, -35e-6
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, parameters)
    ideal = measure.weighted_mean(model_sndr.model_bits(None, 0.0, str(tmp_path)))
    skewed = measure.weighted_mean(model_sndr.model_bits(str(path), 0.0, str(tmp_path)))
    # a mid level of -7 uA at zero input draws the bits high
    assert skewed - ideal > 0.15


def test_unknown_parameter_stops_the_model(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, ideal_parameters())
    with open(path, "a") as handle:
        handle.write("int3_gain 1\n")
    with pytest.raises(model_sndr.SndrError):
        model_sndr.model_bits(str(path), 0.0, str(tmp_path))


def test_missing_parameter_stops_the_model(tmp_path):
    path = tmp_path / "params.txt"
    with open(path, "w") as handle:
        for name, value in ideal_parameters().items():
            if name != "comparator_offset":
                handle.write(f"{name} {value}\n")
    with pytest.raises(model_sndr.SndrError):
        model_sndr.model_bits(str(path), 0.0, str(tmp_path))


def test_missing_decimator_fails(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, ideal_parameters())
    with pytest.raises(model_sndr.SndrError):
        model_sndr.simulate(str(tmp_path), str(path), str(tmp_path / "absent.sv"), 1)


def test_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model_sndr.seed_from_environment() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    assert model_sndr.seed_from_environment() == 5
    monkeypatch.setenv("SIGNOFF_SEED", "five")
    with pytest.raises(model_sndr.SndrError):
        model_sndr.seed_from_environment()


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert model_sndr.main([]) == 1
