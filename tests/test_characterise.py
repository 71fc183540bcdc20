import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import characterise  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SIDSM = os.path.join(os.path.dirname(__file__), "..", "spice", "sidsm.spice")


# S/H transfer

def cell(x, previous, offset, gain, c2, c3, settle):
    m = x + settle * (previous - x)
    return -(offset + gain * m + c2 * m ** 2 + c3 * m ** 3)


def transfer_case(settle=0.002, offset=3e-9, gain=0.998, c2=40.0, c3=-1e5, step=48e-6):
    levels = np.array(characterise.INT1_LEVELS)
    static_out = cell(levels, levels, offset, gain, c2, c3, 0.0)
    step_in = levels + np.where(levels > 0, -step, step)
    step_out = cell(step_in, levels, offset, gain, c2, c3, settle)
    return levels, static_out, step_in, step_out


def test_transfer_fit_recovers_a_known_cell():
    fit = characterise.fit_transfer(*transfer_case(), previous=transfer_case()[0])
    assert fit["offset"] == pytest.approx(3e-9, rel=1e-6)
    assert fit["gain"] == pytest.approx(0.998, rel=1e-9)
    assert fit["c2"] == pytest.approx(40.0, rel=1e-5)
    assert fit["c3"] == pytest.approx(-1e5, rel=1e-5)
    assert fit["settle"] == pytest.approx(0.002, rel=0.02)


def test_transfer_fit_keeps_the_sign_of_settling():
    levels = transfer_case()[0]
    assert characterise.fit_transfer(*transfer_case(settle=-0.01), previous=levels)["settle"] < 0


def test_transfer_fit_rejects_a_gain_far_from_one():
    levels, static_out, step_in, step_out = transfer_case()
    with pytest.raises(characterise.CharacteriseError):
        characterise.fit_transfer(levels, -static_out, step_in, step_out, levels)


def test_transfer_fit_needs_enough_levels():
    levels, static_out, step_in, step_out = transfer_case()
    with pytest.raises(characterise.CharacteriseError):
        characterise.fit_transfer(levels[:3], static_out[:3], step_in[:3], step_out[:3], levels[:3])


def test_transfer_lines():
    text = "noise\ntransfer 2 3e-6 -3e-6 1e-6 -1e-6\ntransfer 1 1e-6 -1e-6 2e-6 -2e-6\n"
    data = characterise.parse_transfer(text, 2)
    assert data[0, 0] == 1e-6 and data[1, 0] == 3e-6


@pytest.mark.parametrize("text", [
    "transfer 1 1e-6 -1e-6 2e-6 -2e-6\n",
    "transfer 1 1e-6 -1e-6 2e-6 -2e-6\ntransfer 2 1e-6 x 2e-6 -2e-6\n",
    "transfer 1 1e-6 -1e-6 2e-6 -2e-6\ntransfer 2 1e-6 nan 2e-6 -2e-6\n",
])
def test_garbled_transfer_lines_fail(text):
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_transfer(text, 2)


# dac instances

def test_dac_instances_of_the_top_level():
    lines, units = characterise.dac_instances(SIDSM)
    assert units == {1: 4, 2: 1}
    assert all(line.split()[1:3] == ["avdd", "0"] for line in lines)


def test_a_removed_unit_shows(tmp_path):
    with open(SIDSM) as handle:
        text = handle.read()
    path = tmp_path / "sidsm.spice"
    path.write_text(text.replace("xdac1c ", "* xdac1c "))
    assert characterise.dac_instances(str(path))[1] == {1: 3, 2: 1}


def test_a_dac_line_on_other_nodes_fails(tmp_path):
    with open(SIDSM) as handle:
        text = handle.read()
    path = tmp_path / "sidsm.spice"
    path.write_text(text.replace("xdac2 avdd_dac avss d2p d2n", "xdac2 avdd_dac avss d3p d3n"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.dac_instances(str(path))


# comparator

def test_staircase_points():
    text = characterise.staircase([1.0, 2.0, 3.0], start=1e-9, period=100e-9, edge=1e-9, at=70e-9)
    values = [float(field) for field in text.split()]
    assert values == pytest.approx([0, 1, 71e-9, 1, 72e-9, 2, 171e-9, 2, 172e-9, 3])


def test_staircase_levels():
    assert characterise.comparator_levels([2, -1, 1], settle=2) == [-1, -1, -1, 1, 2, 2, 1, -1]


def test_thresholds_with_offset_and_hysteresis():
    up = np.arange(-10, 11) * 1e-9
    levels = np.concatenate([up, up[::-1]])
    steps = np.arange(-10, 11)
    # high from 5 nA rising and down to 1 nA falling, so the midpoints are 4.5 and 0.5 nA
    rising = steps >= 5
    falling = steps[::-1] >= 1
    found = characterise.comparator_thresholds(np.concatenate([rising, falling]), levels, len(up))
    assert found["offset"] == pytest.approx(2.5e-9)
    assert found["hysteresis"] == pytest.approx(4e-9)


def test_negative_hysteresis_in_the_other_order():
    up = np.arange(-10, 11) * 1e-9
    levels = np.concatenate([up, up[::-1]])
    steps = np.arange(-10, 11)
    rising = steps >= -3
    falling = steps[::-1] >= 1
    found = characterise.comparator_thresholds(np.concatenate([rising, falling]), levels, len(up))
    assert found["hysteresis"] == pytest.approx(-4e-9)


def test_a_comparator_with_the_wrong_sign_fails():
    up = np.arange(-10, 11) * 1e-9
    levels = np.concatenate([up, up[::-1]])
    decisions = np.concatenate([up < 0, up[::-1] < 0])
    with pytest.raises(characterise.CharacteriseError):
        characterise.comparator_thresholds(decisions, levels, len(up))


def test_scattered_decisions_take_the_fewest_disagreeing():
    levels = np.array([-300, -100, -40, -20, -10, -5, -2, 2, 5, 10, 20, 40, 100, 300]) * 1e-9
    decisions = np.array([0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1], dtype=bool)
    threshold, disagreeing = characterise.step_threshold(levels, decisions)
    assert threshold == pytest.approx(-7.5e-9)
    assert disagreeing == 2


def test_decisions_with_no_threshold_fail():
    levels = np.arange(8) * 1e-9
    with pytest.raises(characterise.CharacteriseError):
        characterise.step_threshold(levels, np.array([0, 1, 0, 1, 0, 1, 0, 1], dtype=bool))


def test_a_comparator_that_never_changes_fails():
    up = np.arange(-10, 11) * 1e-9
    levels = np.concatenate([up, up[::-1]])
    with pytest.raises(characterise.CharacteriseError):
        characterise.comparator_thresholds(np.ones(len(levels), dtype=bool), levels, len(up))


def comparator_wave(bits, period=characterise.PERIOD, start=1e-9):
    time = np.linspace(0, start + len(bits) * period, 40 * len(bits) + 1)
    index = np.clip(((time - start) // period).astype(int), 0, len(bits) - 1)
    within = np.mod(time - start, period)
    phi2 = np.where((within > 49e-9) & (within < 95e-9), 1.2, 0.0)
    return {"time": time, "v(out)": np.where(np.array(bits)[index], 1.2, 0.0), "v(phi2)": phi2}


def test_decisions_from_a_wave():
    bits = [False, True, True, False]
    wave = comparator_wave(bits)
    assert list(characterise.comparator_decisions(wave, 1e-9, 4)) == bits


def test_an_undecided_comparator_fails():
    wave = comparator_wave([False, True])
    wave["v(out)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(characterise.CharacteriseError):
        characterise.comparator_decisions(wave, 1e-9, 2)


# noise

def density(white, flicker):
    frequency = 10 ** np.arange(0, 5.01, 0.1)
    return frequency, np.sqrt(white + flicker / frequency)


def test_flicker_fit_of_a_known_density():
    white, flicker = characterise.fit_flicker(*density(1e-23, 8e-19))
    assert white == pytest.approx(1e-23, rel=0.02)
    assert flicker == pytest.approx(8e-19, rel=0.02)


def test_flicker_fit_keeps_the_band_power():
    frequency, amplitude = density(1e-23, 8e-19)
    white, flicker = characterise.fit_flicker(frequency, amplitude)
    parameters = {"sampled_a": 70e-9, "sampled_b": 60e-9, "continuous_white": white,
                  "continuous_flicker": flicker}
    expected = measure.inband_noise(70e-9 ** 2 + 60e-9 ** 2, np.column_stack([frequency, amplitude]),
                                    characterise.BANDWIDTH, characterise.SAMPLE_RATE)
    assert characterise.model_inband(parameters) == pytest.approx(expected, rel=0.005)


def test_flicker_fit_needs_points_in_band():
    with pytest.raises(characterise.CharacteriseError):
        characterise.fit_flicker([3e4, 5e4, 1e5], [1e-12, 1e-12, 1e-12])


def test_model_inband_sampled_part():
    parameters = {"sampled_a": 64e-9, "sampled_b": 0.0, "continuous_white": 0.0, "continuous_flicker": 0.0}
    assert characterise.model_inband(parameters) == pytest.approx(64e-9 / math.sqrt(256), rel=1e-3)


def test_noise_deck_keeps_the_bench():
    text = characterise.noise_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("noise:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {characterise.ROOT}/spice/sample_hold.spice" in lines
    assert "noise v(held_a) itestp dec 10 1 100g 1" in lines


# parameter file and figures

def all_parameters():
    return {name: float(index) for index, name in enumerate(characterise.PARAMETER_NAMES)}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, all_parameters())
    assert characterise.read_parameters(path) == all_parameters()


def test_writing_with_a_parameter_missing_fails(tmp_path):
    parameters = all_parameters()
    del parameters["dac2_low"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.write_parameters(tmp_path / "params.txt", parameters)


@pytest.mark.parametrize("extra", ["int3_gain 1\n", "dac1_high\n", "dac1_high 1 2\n"])
def test_garbled_parameter_files_fail(tmp_path, extra):
    path = tmp_path / "params.txt"
    characterise.write_parameters(path, all_parameters())
    with open(path, "a") as handle:
        handle.write(extra)
    with pytest.raises((characterise.CharacteriseError, ValueError)):
        characterise.read_parameters(path)


def test_assignments():
    values = characterise.parse_assignments("a = 1.5\nb = x\n c=2e-6 \nnot a line\n")
    assert values == {"a": 1.5, "c": 2e-6}
    assert characterise.require(values, ["c", "a"], "log") == [2e-6, 1.5]
    with pytest.raises(characterise.CharacteriseError):
        characterise.require(values, ["b"], "log")
    with pytest.raises(characterise.CharacteriseError):
        characterise.require({"a": float("nan")}, ["a"], "log")


def test_corner_environment_must_be_set(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.CharacteriseError):
        characterise.corner_environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.corner_environment()


# ngspice runs

def test_a_deck_that_runs(tmp_path):
    runner = characterise.Runner(str(tmp_path), "unused", "unused")
    text = runner.run("divider", "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n"
                      ".control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")
    assert characterise.parse_assignments(text)["half"] == pytest.approx(0.5)
    assert runner.seconds["divider"] >= 0


def test_a_deck_that_fails(tmp_path):
    runner = characterise.Runner(str(tmp_path), "unused", "unused")
    with pytest.raises(characterise.CharacteriseError):
        runner.run("broken", "broken\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n")


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main([]) == 1
