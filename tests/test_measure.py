import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402

PERIOD = 97.66e-9
HIGH = 46e-9
DVDD = 1.2


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def phase(time, offset):
    within = np.mod(time - offset, PERIOD)
    return np.where(within < HIGH, DVDD, 0.0)


def modulator_wave(bits, reset_periods=4, points=40):
    count = len(bits) + reset_periods + 1
    time = np.linspace(0, count * PERIOD, count * points + 1)
    phi1 = phase(time, 0.2e-9)
    rst = np.where(time < (reset_periods - 0.5) * PERIOD, DVDD, 0.0)
    bs = np.zeros_like(time)
    # bs changes at phi2 fall, just before each phi1 rise after reset
    for index, bit in enumerate(bits):
        start = (reset_periods + index) * PERIOD - 2e-9
        bs[time >= start] = DVDD if bit > 0 else 0.0
    pins = 0.45 + 0.002 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(bs)": bs, "v(phi1)": phi1, "v(rst)": rst,
            "v(iinp)": pins, "v(iinn)": 0.45 - (pins - 0.45)}


def ideal_bits(dcin, count=256):
    fs = 1.0
    s1 = s2 = 0.0
    y = 0
    bits = []
    for _ in range(count):
        s1, s2 = s1 + dcin * fs - fs * y, s2 + 0.125 * s1 - 0.25 * fs * y
        y = 1 if s2 > 0 else -1
        bits.append(y)
    return np.array(bits, dtype=float)


def test_weights_are_triangular_and_normalised():
    weights = measure.triangular_weights(256)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(weights[-1])
    assert weights[127] == pytest.approx(128 * weights[0])


@pytest.mark.parametrize("dcin", [-0.25, 0.0, 0.25])
def test_mean_error_of_ideal_loop_is_small(dcin):
    assert measure.mean_error(ideal_bits(dcin), dcin) < 1e-3


def test_mean_error_catches_a_sign_swap():
    assert measure.mean_error(-ideal_bits(0.25), 0.25) == pytest.approx(0.5, abs=1e-3)


def test_mean_error_catches_a_factor_of_two():
    assert measure.mean_error(ideal_bits(0.125), 0.25) == pytest.approx(0.125, abs=2e-3)


def test_modulator_bits_follow_the_waveform(tmp_path):
    bits = ideal_bits(0.25)
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, modulator_wave(bits))
    read, edges = measure.modulator_bits(measure.read_wrdata(path))
    assert np.array_equal(read, bits)
    assert len(edges) == 256


def test_modulator_bits_need_256_periods(tmp_path):
    path = tmp_path / "short.txt"
    write_wave(path, modulator_wave(ideal_bits(0.0, count=200)))
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.modulator_bits(measure.read_wrdata(path))


def test_pin_swing_reads_peak_to_peak(tmp_path):
    wave = modulator_wave(ideal_bits(0.0))
    _, edges = measure.modulator_bits(wave)
    assert measure.pin_swing(wave, edges) == pytest.approx(0.004, rel=0.05)


def test_mean_error_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, modulator_wave(ideal_bits(-0.25)))
    assert measure.main(["mean_error", str(path), "--dcin", "-0.25"]) == 0
    printed = capsys.readouterr().out
    assert "mean_error = 0.000" in printed
    assert "pin_swing_mv = " in printed


def test_mean_error_command_needs_dcin(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DCIN", raising=False)
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, modulator_wave(ideal_bits(0.0)))
    assert measure.main(["mean_error", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main(["mean_error", str(tmp_path / "absent.txt"), "--dcin", "0"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(bs) v(phi1) v(rst)\n0 1 2 3\n1e-9 1 x 3\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short_row.txt"
    path.write_text("time v(bs)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(path)


def step_wave(tau, step=0.1, closing=10e-9, opening=56e-9):
    time = np.linspace(0, 70e-9, 7001)
    control = np.where((time >= closing) & (time < opening), DVDD, 0.0)
    gate = 0.45 + np.where(time < closing, 0.0, step * (1 - np.exp(-(time - closing) / tau)))
    gate[time >= opening] = gate[np.searchsorted(time, opening) - 1]
    return {"time": time, "v(g)": gate, "v(s)": control}


def test_settle_time_of_first_order_step():
    tau = 4e-9
    expected = tau * np.log(1 / 1e-3)
    value = measure.settle_time(step_wave(tau), "v(g)", "v(s)")
    # the final value is taken at the switch opening, a little short of the asymptote
    assert value == pytest.approx(expected, rel=0.03)


def test_settle_time_doubles_with_tau():
    fast = measure.settle_time(step_wave(2e-9), "v(g)", "v(s)")
    slow = measure.settle_time(step_wave(4e-9), "v(g)", "v(s)")
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_settle_time_is_sign_independent():
    up = measure.settle_time(step_wave(3e-9, step=0.1), "v(g)", "v(s)")
    down = measure.settle_time(step_wave(3e-9, step=-0.1), "v(g)", "v(s)")
    assert up == pytest.approx(down, rel=1e-6)


def test_settle_time_counts_from_closing_not_opening():
    late = measure.settle_time(step_wave(3e-9, closing=20e-9), "v(g)", "v(s)")
    early = measure.settle_time(step_wave(3e-9, closing=10e-9), "v(g)", "v(s)")
    assert late == pytest.approx(early, rel=0.02)


def test_settle_command_picks_the_worst_in_both_orders(tmp_path, capsys):
    fast = step_wave(2e-9)
    slow = step_wave(4e-9)
    for order, waves in (("a", (fast, slow)), ("b", (slow, fast))):
        folder = tmp_path / order
        folder.mkdir()
        for index, wave in enumerate(waves):
            write_wave(folder / f"sh_step_case{index}.txt", wave)
        assert measure.main(["settle", str(folder / "sh_step_*.txt")]) == 0
        printed = capsys.readouterr().out.splitlines()
        worst = float(printed[-1].split("=")[1])
        assert worst == pytest.approx(4e-9 * np.log(1e3) * 1e9, rel=0.03)


def test_settle_without_switching_fails():
    wave = step_wave(3e-9)
    wave["v(s)"] = np.zeros_like(wave["v(s)"])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(wave, "v(g)", "v(s)")


def comparator_wave(decide_at, high, periods=2, points=4000):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phi2 = phase(time, HIGH + 2.4e-9)
    reset = DVDD - phi2
    out = np.full_like(time, DVDD / 2)
    last_release = (periods - 1) * PERIOD + HIGH + 2.4e-9
    rise = np.clip((time - (last_release + decide_at)) / 0.5e-9, 0, 1)
    out = DVDD / 2 + (DVDD / 2 if high else -DVDD / 2) * rise
    return {"time": time, "v(out)": out, "v(k)": reset, "v(phi2)": phi2}


def test_resolve_time_of_a_clean_decision():
    value = measure.resolve_time(comparator_wave(5e-9, high=True), expect_high=True)
    # output reaches 0.9 dvdd 80% of the way through its 0.5 ns ramp
    assert value == pytest.approx(5.4e-9, abs=0.05e-9)


def test_resolve_time_scales_with_delay():
    short = measure.resolve_time(comparator_wave(4e-9, high=False), expect_high=False)
    long = measure.resolve_time(comparator_wave(8e-9, high=False), expect_high=False)
    assert long - short == pytest.approx(4e-9, abs=0.05e-9)


def test_resolve_time_wrong_sign_is_none():
    assert measure.resolve_time(comparator_wave(5e-9, high=False), expect_high=True) is None


def test_resolve_command_prints_1000_for_a_wrong_sign(tmp_path, capsys):
    write_wave(tmp_path / "quantizer_pos.txt", comparator_wave(5e-9, high=False))
    write_wave(tmp_path / "quantizer_neg.txt", comparator_wave(3e-9, high=False))
    assert measure.main(["resolve", str(tmp_path / "quantizer_*.txt")]) == 0
    printed = capsys.readouterr().out
    assert "resolve_ns = 1000.0000" in printed


def test_resolve_command_picks_the_worst_in_both_orders(tmp_path, capsys):
    for slow_case, fast_case in (("pos", "neg"), ("neg", "pos")):
        folder = tmp_path / slow_case
        folder.mkdir()
        write_wave(folder / f"quantizer_{slow_case}.txt", comparator_wave(9e-9, high=slow_case == "pos"))
        write_wave(folder / f"quantizer_{fast_case}.txt", comparator_wave(3e-9, high=fast_case == "pos"))
        assert measure.main(["resolve", str(folder / "quantizer_*.txt")]) == 0
        worst = float(capsys.readouterr().out.splitlines()[-1].split("=")[1])
        assert worst == pytest.approx(9.4, abs=0.05)


def test_resolve_rejects_an_unknown_case(tmp_path):
    write_wave(tmp_path / "quantizer_up.txt", comparator_wave(5e-9, high=True))
    assert measure.main(["resolve", str(tmp_path / "quantizer_up.txt")]) == 1


def test_inband_noise_of_known_parts():
    # 1 uA rms sampled at 10.24 MHz folds to 20 kHz as 1e-12 * 2 * 20e3 / 10.24e6
    frequency = np.linspace(0, 20e3, 201)
    density = np.column_stack([frequency, np.full_like(frequency, 10e-12)])
    folded = 1e-12 * 2 * 20e3 / 10.24e6
    continuous = (10e-12) ** 2 * 20e3
    value = measure.inband_noise(1e-12, density, 20e3, 10.24e6)
    assert value == pytest.approx(np.sqrt(folded + continuous), rel=1e-6)


def test_inband_noise_counts_only_the_band():
    frequency = np.array([0.0, 10e3, 20e3, 40e3])
    density = np.column_stack([frequency, [1e-12, 1e-12, 1e-12, 1.0]])
    value = measure.inband_noise(0.0, density, 20e3, 10.24e6)
    assert value == pytest.approx(np.sqrt(1e-24 * 20e3), rel=1e-6)


def test_inband_noise_rejects_negative_variance():
    density = np.array([[0.0, 1e-12], [20e3, 1e-12]])
    with pytest.raises(measure.MeasureError):
        measure.inband_noise(-1e-12, density, 20e3, 10.24e6)


def test_inband_command_fails_on_garbled_input(tmp_path):
    (tmp_path / "sampled.txt").write_text("variance = 1e-12\n")
    (tmp_path / "continuous.txt").write_text("0 1e-12\n20e3 oops\n")
    assert measure.main(["inband", str(tmp_path / "sampled.txt"), str(tmp_path / "continuous.txt")]) == 1


def startup_wave(periods, settle_at=None, final_current=1e-3, final_level=0.45, start=0.0, points=100):
    time = np.linspace(start, start + periods * PERIOD, periods * points + 1)
    phi1 = phase(time, 0.2e-9)
    phi2 = phase(time, HIGH + 2.6e-9)
    if settle_at is None:
        approach = np.ones_like(time)
    else:
        approach = np.clip(time / settle_at, 0, 1)
    current = final_current * approach
    level = final_level * approach
    node = level + 0.002
    return {"time": time, "i(tap)": current, "v(vx)": level, "v(x1p)": node,
            "v(phi1)": phi1, "v(phi2)": phi2}


def test_startup_settle_finds_the_end_of_a_linear_approach():
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=3e-6)
    value = measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"])
    # within 1% of final at 0.99 of the approach, resolved to one period
    assert value == pytest.approx(3e-6, abs=2 * PERIOD)


def test_startup_settle_rejects_a_dead_state():
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=1e-6, final_current=0.2e-3)
    assert measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"]) is None


def test_startup_settle_rejects_a_node_off_vx():
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=1e-6)
    ramp["v(x1p)"] = ramp["v(x1p)"] + 0.3
    assert measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"]) is None


def test_startup_settle_counts_from_the_ramp_end():
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=3e-6)
    early = measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"])
    late = measure.startup_settle(reference, ramp, 1e-6, ["i(tap)"], ["v(x1p)"])
    assert early - late == pytest.approx(1e-6, abs=2 * PERIOD)


def test_startup_settle_takes_the_slowest_quantity_in_both_orders():
    reference = startup_wave(20)
    reference["i(other)"] = reference["i(tap)"]
    ramp = startup_wave(60, settle_at=1e-6)
    slow = startup_wave(60, settle_at=4e-6)["i(tap)"]
    for currents in (["i(tap)", "i(other)"], ["i(other)", "i(tap)"]):
        wave = dict(ramp)
        wave["i(other)"] = slow
        value = measure.startup_settle(reference, wave, 0.0, currents, ["v(x1p)"])
        assert value == pytest.approx(4e-6, abs=2 * PERIOD)


def test_startup_command_needs_tramp(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRAMP", raising=False)
    write_wave(tmp_path / "reference.txt", startup_wave(20))
    write_wave(tmp_path / "ramp.txt", startup_wave(60, settle_at=1e-6))
    assert measure.main(["startup", str(tmp_path / "reference.txt"), str(tmp_path / "ramp.txt")]) == 1


def test_startup_command_prints_1000_when_never_settled(tmp_path, capsys):
    write_wave(tmp_path / "reference.txt", startup_wave(20))
    write_wave(tmp_path / "ramp.txt", startup_wave(60, settle_at=1e-6, final_current=0.5e-3))
    assert measure.main(["startup", str(tmp_path / "reference.txt"), str(tmp_path / "ramp.txt"),
                         "--tramp", "10n"]) == 0
    assert "settle_us = 1000.0" in capsys.readouterr().out


def test_parse_si_reads_the_bench_values():
    assert measure.parse_si("10n") == pytest.approx(10e-9)
    assert measure.parse_si("10u") == pytest.approx(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.parse_si("ten")


def test_settle_takes_the_final_value_before_the_opening_edge_kicks():
    wave = step_wave(3e-9)
    time = wave["time"]
    # the control bumps up before it falls, and the bump kicks the gate by 2% of the step
    bump = (time > 55e-9) & (time < 56e-9)
    wave["v(s)"] = np.where(bump, DVDD * 1.02, wave["v(s)"])
    wave["v(g)"] = np.where(time > 55e-9, wave["v(g)"] + 0.002, wave["v(g)"])
    value = measure.settle_time(wave, "v(g)", "v(s)")
    assert value == pytest.approx(3e-9 * np.log(1e3), rel=0.03)


def test_inband_command_refers_and_folds(tmp_path, capsys):
    # two states of 100 nA sampled each (1 mV total over a 10 kohm transfer)
    (tmp_path / "summary.txt").write_text("1e-3 1e-3\n1e4 1e4\n1e-3 1e-3\n-1e4 -1e4\n")
    frequency = np.linspace(0, 20e3, 11)
    rows = "\n".join(f"{f:.6e} 2e-11" for f in frequency)
    (tmp_path / "continuous.txt").write_text(rows + "\n")
    assert measure.main(["inband", str(tmp_path / "summary.txt"), str(tmp_path / "continuous.txt")]) == 0
    printed = capsys.readouterr().out
    folded = 2 * (100e-9) ** 2 * 2 * 20e3 / 10.24e6
    continuous = (2e-11) ** 2 * 20e3
    assert f"inband_na = {np.sqrt(folded + continuous) * 1e9:.4f}" in printed
    assert "sampled_na = 141.4214" in printed


def test_inband_command_needs_pairs(tmp_path):
    (tmp_path / "summary.txt").write_text("1e-3 1e-3\n1e4 1e4\n1e-3 1e-3\n")
    (tmp_path / "continuous.txt").write_text("0 1e-12\n20e3 1e-12\n")
    assert measure.main(["inband", str(tmp_path / "summary.txt"), str(tmp_path / "continuous.txt")]) == 1
