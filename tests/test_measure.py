import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 97.65625e-9
HIGH = 46e-9
DVDD = 1.2


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def phase(time, offset):
    within = np.mod(time - offset, PERIOD)
    return np.where(within < HIGH, DVDD, 0.0)


# modulator bitstream

def modulator_wave(bits, reset_periods=4, points=40, release=None):
    count = len(bits) + reset_periods + 1
    time = np.linspace(0, count * PERIOD, count * points + 1)
    phi1 = phase(time, 0.2e-9)
    if release is None:
        release = (reset_periods - 0.5) * PERIOD
    rst = np.where(time < release, DVDD, 0.0)
    bs = np.zeros_like(time)
    # bs changes at phi2 fall, just before each phi1 rise after reset
    for index, bit in enumerate(bits):
        start = (reset_periods + index) * PERIOD - 2e-9
        bs[time >= start] = DVDD if bit > 0 else 0.0
    pins = 0.45 + 0.002 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(bs)": bs, "v(phi1)": phi1, "v(rst)": rst,
            "v(iinp)": pins, "v(iinn)": 0.45 - (pins - 0.45)}


def phi1_rises(wave):
    time, phi1 = wave["time"], wave["v(phi1)"]
    index = np.nonzero((phi1[:-1] < DVDD / 2) & (phi1[1:] > DVDD / 2))[0]
    return (time[index] + time[index + 1]) / 2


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


def test_modulator_bits_are_taken_from_phi1_rise():
    # reset falls inside a phi1 pulse, so that the first phi1 fall after it belongs to a
    # period that is still in reset, while the first rise starts the first bit
    bits = ideal_bits(0.25)
    wave = modulator_wave(bits, release=3 * PERIOD + 20e-9)
    read, edges = measure.modulator_bits(wave)
    rises = phi1_rises(wave)
    rises = rises[rises > 3 * PERIOD + 20e-9][:256]
    assert np.allclose(edges, rises, rtol=0, atol=1e-12)
    assert np.array_equal(read, bits)


def test_modulator_bits_need_256_periods(tmp_path):
    path = tmp_path / "short.txt"
    write_wave(path, modulator_wave(ideal_bits(0.0, count=200)))
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.modulator_bits(measure.read_wrdata(path))


@pytest.mark.parametrize("level", [DVDD / 2, DVDD / 2 + 0.1, DVDD / 2 - 0.1])
def test_modulator_bits_reject_an_undecided_bit(level):
    bits = ideal_bits(0.25)
    wave = modulator_wave(bits)
    time = wave["time"]
    period = (time > 104.5 * PERIOD) & (time < 105.5 * PERIOD)
    wave["v(bs)"] = np.where(period, level, wave["v(bs)"])
    with pytest.raises(measure.MeasureError, match="logic level"):
        measure.modulator_bits(wave)


def test_mean_error_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, modulator_wave(ideal_bits(-0.25)))
    assert measure.main(["mean_error", str(path), "--dcin", "-0.25"]) == 0
    printed = capsys.readouterr().out
    assert "mean_error = 0.000" in printed
    # the pins carry a 2 mV sine, sampled at its peaks
    assert "pin_swing_mv = 4.0000" in printed


def test_mean_error_command_needs_dcin(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DCIN", raising=False)
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, modulator_wave(ideal_bits(0.0)))
    assert measure.main(["mean_error", str(path)]) == 1


def test_mean_error_command_fails_on_an_undecided_bit(tmp_path, capsys):
    wave = modulator_wave(ideal_bits(0.25))
    time = wave["time"]
    wave["v(bs)"] = np.where((time > 150.5 * PERIOD) & (time < 151.5 * PERIOD), DVDD / 2, wave["v(bs)"])
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, wave)
    assert measure.main(["mean_error", str(path), "--dcin", "0.25"]) == 1
    assert "mean_error" not in capsys.readouterr().out


# pin swing

def pin_wave(swings_p, swings_n, offset=0.37e-9, points=50):
    """Square waves on both pins, each period with its own peak-to-peak swing, on a level
    that steps by 3 mV at every period edge so that the whole record spans far more."""
    count = len(swings_p)
    edges = offset + PERIOD * np.arange(count + 1)
    time = np.linspace(0, (count + 1) * PERIOD, (count + 1) * points + 1)
    index = np.clip(np.floor((time - offset) / PERIOD).astype(int), 0, count - 1)
    position = np.mod(time - offset, PERIOD) / PERIOD
    sign = np.where(position < 0.5, 1.0, -1.0)
    wave = {"time": time}
    for name, swings in (("v(iinp)", swings_p), ("v(iinn)", swings_n)):
        swings = np.asarray(swings)
        wave[name] = 0.45 + 0.003 * index + sign * swings[index] / 2
    return wave, edges


@pytest.mark.parametrize("where", [0, 3, 6])
def test_pin_swing_takes_the_largest_period_of_either_pin(where):
    large = [2e-3] * 7
    large[where] = 7e-3
    small = [5e-3] * 7
    for swings_p, swings_n in ((large, small), (small, large)):
        wave, edges = pin_wave(swings_p, swings_n)
        assert measure.pin_swing(wave, edges) == pytest.approx(7e-3, rel=1e-9)


def test_pin_swing_is_per_period_not_over_the_record():
    wave, edges = pin_wave([1e-3] * 7, [1e-3] * 7)
    assert measure.pin_swing(wave, edges) == pytest.approx(1e-3, rel=1e-9)
    # the whole record spans 18 mV more than one period
    assert np.ptp(wave["v(iinp)"]) > 0.018


def test_pin_swing_needs_both_pins():
    wave, edges = pin_wave([1e-3] * 3, [1e-3] * 3)
    del wave["v(iinn)"]
    with pytest.raises(measure.MeasureError, match="iinn"):
        measure.pin_swing(wave, edges)


# sample-and-hold settling

def step_run(tau, step=0.1, closing=10.01e-9, opening=56.01e-9, stop=70e-9, tail=0.0, tail_tau=40e-9,
             points_per_ns=50):
    """A held quantity that approaches step after the switch closes; tail is the part of the
    step that follows the slower time constant tail_tau. The edges fall halfway between time
    points, where the interpolated crossings find them."""
    time = np.linspace(0, stop, int(stop * 1e9 * points_per_ns) + 1)
    control = np.where((time >= closing) & (time < opening), DVDD, 0.0)
    elapsed = np.clip(time - closing, 0, None)
    moved = step * (1 - (1 - tail) * np.exp(-elapsed / tau) - tail * np.exp(-elapsed / tail_tau))
    held = 0.02 + np.where(time < closing, 0.0, moved)
    held[time >= opening] = held[np.searchsorted(time, opening) - 1]
    return {"time": time, "held": held, "v(s1)": control}


def step_pair(tau, step=0.1, closing=10.01e-9, tail=0.0, factor=4):
    normal = step_run(tau, step, closing, opening=closing + 46e-9, stop=closing + 60e-9, tail=tail)
    stretched = step_run(tau, step, closing, opening=closing + 1e-6, stop=closing + factor * 46e-9,
                         tail=tail)
    return normal, stretched


def settle(pair, **options):
    return measure.settle_time(pair[0], pair[1], "held", "v(s1)", **options)


def test_settle_time_of_first_order_step():
    seconds, residual = settle(step_pair(4e-9))
    assert seconds == pytest.approx(4e-9 * np.log(1e3), rel=1e-3)
    assert residual == pytest.approx(np.exp(-46 / 4), rel=0.05)


def test_settle_time_doubles_with_tau():
    fast, _ = settle(step_pair(2e-9))
    slow, _ = settle(step_pair(4e-9))
    assert slow / fast == pytest.approx(2.0, rel=2e-3)


def test_settle_time_is_sign_independent():
    up, _ = settle(step_pair(3e-9, step=0.1))
    down, _ = settle(step_pair(3e-9, step=-0.1))
    assert up == pytest.approx(3e-9 * np.log(1e3), rel=1e-3)
    assert down == pytest.approx(up, rel=1e-6)


def test_settle_time_counts_from_closing_not_opening():
    late, _ = settle(step_pair(3e-9, closing=20.01e-9))
    early, _ = settle(step_pair(3e-9, closing=10.01e-9))
    assert late == pytest.approx(early, rel=1e-3)
    assert late == pytest.approx(3e-9 * np.log(1e3), rel=1e-3)


def test_slow_tail_is_read_against_the_long_window():
    # 1% of the step follows 40 ns; 46 ns after closing 0.31% is still to come, which the
    # normal window alone would take for its final value
    seconds, residual = settle(step_pair(2e-9, tail=0.01))
    assert seconds is None
    assert residual == pytest.approx(0.01 * (np.exp(-46 / 40) - np.exp(-184 / 40)), rel=0.01)


def test_slow_tail_inside_the_band_settles_late():
    # 0.5% following 10 ns enters the 0.1% band after 10 ns * ln(5); the fast part has moved
    # by 0.5% at the interpolated closing, which shortens the step and the band a little
    seconds, _ = settle((step_run(1e-9, tail=0.005, tail_tau=10e-9, opening=56e-9, stop=70e-9),
                         step_run(1e-9, tail=0.005, tail_tau=10e-9, opening=2e-6, stop=200e-9)))
    assert seconds == pytest.approx(10e-9 * np.log(5), rel=5e-3)


def test_settle_takes_the_final_value_before_the_opening_edge_kicks():
    normal, stretched = step_pair(3e-9)
    time = normal["time"]
    # the control bumps up before it falls, and the bump kicks the gate by 2% of the step
    bump = (time > 55e-9) & (time < 56e-9)
    normal["v(s1)"] = np.where(bump, DVDD * 1.02, normal["v(s1)"])
    normal["held"] = np.where(time > 55e-9, normal["held"] + 0.002, normal["held"])
    seconds, _ = settle((normal, stretched))
    assert seconds == pytest.approx(3e-9 * np.log(1e3), rel=1e-3)


def test_settle_needs_a_long_window_three_times_the_normal_one():
    with pytest.raises(measure.MeasureError, match="3 times"):
        settle(step_pair(3e-9, factor=2.5))
    seconds, _ = settle(step_pair(3e-9, factor=3.05))
    assert seconds == pytest.approx(3e-9 * np.log(1e3), rel=1e-3)


def test_settle_rejects_runs_of_different_cases():
    normal, _ = step_pair(3e-9)
    _, other = step_pair(3e-9, closing=20.01e-9)
    with pytest.raises(measure.MeasureError, match="different times"):
        settle((normal, other))
    _, other = step_pair(3e-9)
    other["held"] = other["held"] + 0.01
    with pytest.raises(measure.MeasureError, match="differ before"):
        settle((normal, other))


def test_settle_without_switching_fails():
    normal, stretched = step_pair(3e-9)
    normal["v(s1)"] = np.zeros_like(normal["v(s1)"])
    with pytest.raises(measure.MeasureError):
        settle((normal, stretched))


def write_step_case(folder, case, pair):
    write_wave(folder / f"sh_step_{case}.txt", pair[0])
    write_wave(folder / f"sh_step_{case}_long.txt", pair[1])


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def test_settle_command_picks_the_worst_in_both_orders(tmp_path, capsys):
    for order, taus in (("a", (2e-9, 4e-9)), ("b", (4e-9, 2e-9))):
        folder = tmp_path / order
        folder.mkdir()
        write_step_case(folder, "first", step_pair(taus[0]))
        write_step_case(folder, "second", step_pair(taus[1]))
        assert measure.main(["settle", str(folder / "sh_step_*.txt")]) == 0
        figures = printed_figures(capsys.readouterr().out)
        assert figures["settle_ns_first"] == pytest.approx(taus[0] * np.log(1e3) * 1e9, rel=1e-3)
        assert figures["settle_ns_second"] == pytest.approx(taus[1] * np.log(1e3) * 1e9, rel=1e-3)
        assert figures["settle_ns"] == pytest.approx(4 * np.log(1e3), rel=1e-3)


def test_settle_command_prints_1000_for_a_tail_in_either_order(tmp_path, capsys):
    for order, tails in (("a", (0.0, 0.01)), ("b", (0.01, 0.0))):
        folder = tmp_path / order
        folder.mkdir()
        write_step_case(folder, "first", step_pair(2e-9, tail=tails[0]))
        write_step_case(folder, "second", step_pair(2e-9, tail=tails[1]))
        assert measure.main(["settle", str(folder / "sh_step_*.txt")]) == 0
        figures = printed_figures(capsys.readouterr().out)
        assert figures["settle_ns"] == 1000.0
        assert min(figures["settle_ns_first"], figures["settle_ns_second"]) == pytest.approx(
            2 * np.log(1e3), rel=1e-3)


def test_settle_command_needs_both_runs_of_each_case(tmp_path):
    normal, stretched = step_pair(3e-9)
    write_step_case(tmp_path, "first", (normal, stretched))
    write_wave(tmp_path / "sh_step_second.txt", normal)
    assert measure.main(["settle", str(tmp_path / "sh_step_*.txt")]) == 1


def test_settle_command_fails_when_time_goes_backwards(tmp_path, capsys):
    normal, stretched = step_pair(3e-9)
    time = normal["time"].copy()
    time[200], time[201] = time[201], time[200]
    normal["time"] = time
    write_step_case(tmp_path, "first", (normal, stretched))
    assert measure.main(["settle", str(tmp_path / "sh_step_*.txt")]) == 1
    assert "settle_ns" not in capsys.readouterr().out


# comparator resolve time

def comparator_wave(decide_at, high, periods=2, points=4000):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phi2 = phase(time, HIGH + 2.4e-9)
    reset = DVDD - phi2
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


# noise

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


def inband_command(summary, continuous):
    return measure.main(["inband", os.path.join(CASES, summary), os.path.join(CASES, continuous)])


def test_inband_command_refers_and_folds(capsys):
    # two states of 100 nA sampled each (1 mV total over a 10 kohm transfer)
    assert inband_command("noise_summary.txt", "noise_continuous.txt") == 0
    figures = printed_figures(capsys.readouterr().out)
    folded = 2 * (100e-9) ** 2 * 2 * 20e3 / 10.24e6
    continuous = (2e-11) ** 2 * 20e3
    assert figures["sampled_na"] == pytest.approx(141.4214, abs=1e-4)
    assert figures["inband_na"] == pytest.approx(np.sqrt(folded + continuous) * 1e9, abs=1e-4)


@pytest.mark.parametrize("garble", ["word", "nan", "inf", "short_row", "long_row", "backwards"])
def test_inband_command_fails_on_a_garbled_continuous_file(garble, capsys):
    assert inband_command("noise_summary.txt", f"noise_continuous_{garble}.txt") == 1
    assert "inband_na" not in capsys.readouterr().out


def test_inband_command_fails_on_a_garbled_summary(tmp_path, capsys):
    (tmp_path / "summary.txt").write_text("0 1e-3\n1 oops\n2 1e-3\n3 -1e4\n")
    assert measure.main(["inband", str(tmp_path / "summary.txt"), os.path.join(CASES, "noise_continuous.txt")]) == 1
    assert "inband_na" not in capsys.readouterr().out


def test_inband_command_needs_pairs(tmp_path):
    (tmp_path / "summary.txt").write_text("1e-3 1e-3\n1e4 1e4\n1e-3 1e-3\n")
    assert measure.main(["inband", str(tmp_path / "summary.txt"), os.path.join(CASES, "noise_continuous.txt")]) == 1


# start-up

def startup_wave(periods, settle_at=None, final_current=1e-3, final_level=0.45, start=0.0, points=100,
                 level_at=None, level_offset=0.0):
    time = np.linspace(start, start + periods * PERIOD, periods * points + 1)
    phi1 = phase(time, 0.2e-9)
    phi2 = phase(time, HIGH + 2.6e-9)

    def approach(at):
        if at is None:
            return np.ones_like(time)
        return np.clip(time / at, 0, 1)

    current = final_current * approach(settle_at)
    level = (final_level + level_offset) * approach(settle_at if level_at is None else level_at)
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


def test_startup_settle_waits_for_vx():
    # the currents and the node-to-vx differences are right after 1 us, vx itself after 4 us
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=1e-6, level_at=4e-6)
    value = measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"])
    assert value == pytest.approx(4e-6, abs=2 * PERIOD)


@pytest.mark.parametrize("offset", [0.007, -0.007])
def test_startup_settle_rejects_vx_off_by_more_than_one_percent(offset):
    # 7 mV is 1.6% of 0.45 V, and the nodes follow vx
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=1e-6, level_offset=offset)
    assert measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"]) is None


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_startup_settle_accepts_vx_within_one_percent(offset):
    reference = startup_wave(20)
    ramp = startup_wave(60, settle_at=1e-6, level_offset=offset)
    value = measure.startup_settle(reference, ramp, 0.0, ["i(tap)"], ["v(x1p)"])
    assert value == pytest.approx(1e-6, abs=2 * PERIOD)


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


def test_startup_settle_takes_the_slowest_node_in_both_orders():
    reference = startup_wave(20)
    reference["v(x2p)"] = reference["v(x1p)"]
    ramp = startup_wave(60, settle_at=1e-6)
    time = ramp["time"]
    # x2p sits 50 mV off vx until 3 us
    late = ramp["v(x1p)"] + np.where(time < 3e-6, 0.05, 0.0)
    for nodes in (["v(x1p)", "v(x2p)"], ["v(x2p)", "v(x1p)"]):
        wave = dict(ramp)
        wave["v(x2p)"] = late
        value = measure.startup_settle(reference, wave, 0.0, ["i(tap)"], nodes)
        assert value == pytest.approx(3e-6, abs=2 * PERIOD)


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


def test_startup_command_prints_1000_when_vx_stays_off(tmp_path, capsys):
    write_wave(tmp_path / "reference.txt", startup_wave(20))
    write_wave(tmp_path / "ramp.txt", startup_wave(60, settle_at=1e-6, level_offset=0.007))
    assert measure.main(["startup", str(tmp_path / "reference.txt"), str(tmp_path / "ramp.txt"),
                         "--tramp", "10n"]) == 0
    assert "settle_us = 1000.0" in capsys.readouterr().out


def test_parse_si_reads_the_bench_values():
    assert measure.parse_si("10n") == pytest.approx(10e-9)
    assert measure.parse_si("10u") == pytest.approx(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.parse_si("ten")


# waveform files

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


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("time v(bs)\n0 1\n2e-9 1\n1e-9 1\n3e-9 1\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(path)


def test_mean_error_command_fails_when_time_goes_backwards(tmp_path, capsys):
    wave = modulator_wave(ideal_bits(0.25))
    time = wave["time"].copy()
    time[5000], time[5001] = time[5001], time[5000]
    wave["time"] = time
    path = tmp_path / "modulator_dc.txt"
    write_wave(path, wave)
    assert measure.main(["mean_error", str(path), "--dcin", "0.25"]) == 1
    assert "mean_error" not in capsys.readouterr().out


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_values_fail(tmp_path, value):
    path = tmp_path / "non_finite.txt"
    path.write_text(f"time v(bs)\n0 1\n1e-9 {value}\n2e-9 1\n")
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.read_wrdata(path)
    columns = tmp_path / "columns.txt"
    columns.write_text(f"0 1\n1e3 {value}\n2e3 1\n")
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.read_columns(columns, 2)


def test_resolve_command_fails_on_a_non_finite_output(tmp_path, capsys):
    wave = comparator_wave(5e-9, high=True)
    wave["v(out)"][-10] = np.nan
    write_wave(tmp_path / "quantizer_pos.txt", wave)
    write_wave(tmp_path / "quantizer_neg.txt", comparator_wave(5e-9, high=False))
    assert measure.main(["resolve", str(tmp_path / "quantizer_*.txt")]) == 1
    assert "resolve_ns =" not in capsys.readouterr().out


# integrator-1 step a period

def held_wave(held, sample=50e-6, points=200):
    """S/H-B's differential port current: the held state late in phi1, the sample in phi2."""
    count = len(held)
    time = np.linspace(0, count * PERIOD, count * points + 1)
    phi1 = phase(time, 1e-9)
    period = np.minimum((time // PERIOD).astype(int), count - 1)
    within = np.mod(time - 1e-9, PERIOD)
    difference = np.where(within < HIGH, np.asarray(held)[period], sample)
    return {"time": time, "v(phi1)": phi1, "i(vmbp)": difference / 2, "i(vmbn)": -difference / 2}


def test_held_steps_read_the_state_late_in_phi1():
    held = 1e-6 + 0.2e-6 * np.arange(8)
    values, steps = measure.held_steps(held_wave(held), "i(vmbp)", "i(vmbn)")
    assert np.allclose(values, held, rtol=0, atol=1e-12)
    assert np.allclose(steps, 0.2e-6, rtol=0, atol=1e-12)


def test_largest_step_keeps_the_sign_out():
    down = measure.held_steps(held_wave(-0.3e-6 * np.arange(8)), "i(vmbp)", "i(vmbn)")[1]
    assert measure.largest_step(down, 5) == pytest.approx(0.3e-6, abs=1e-12)


@pytest.mark.parametrize("steps", [[0.1e-6, 0.25e-6], [0.25e-6, 0.1e-6]])
def test_largest_step_picks_the_worst_in_both_orders(steps):
    held = np.cumsum([0, 0.1e-6, 0.1e-6, 0.1e-6, *steps, 0.1e-6])
    found = measure.held_steps(held_wave(held), "i(vmbp)", "i(vmbn)")[1]
    assert measure.largest_step(found, 5) == pytest.approx(0.25e-6, abs=1e-12)


def test_largest_step_needs_enough_periods():
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.largest_step(np.array([0.1e-6, 0.2e-6]), 5)


def test_loop_step_command_prints_the_step(tmp_path, capsys):
    path = tmp_path / "loop_step.txt"
    write_wave(path, held_wave(2e-6 - 0.164e-6 * np.arange(12)))
    assert measure.main(["loop_step", str(path)]) == 0
    assert "step_ua = 0.1640" in capsys.readouterr().out


def test_loop_step_command_needs_both_ports(tmp_path):
    wave = held_wave(0.1e-6 * np.arange(12))
    del wave["i(vmbn)"]
    path = tmp_path / "loop_step.txt"
    write_wave(path, wave)
    assert measure.main(["loop_step", str(path)]) == 1


def test_loop_step_command_fails_on_a_garbled_file(capsys):
    assert measure.main(["loop_step", os.path.join(CASES, "loop_step_garbled.txt")]) == 1
    assert "step_ua" not in capsys.readouterr().out


# noise by device

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "spectrum.raw"
    write_raw(path, {"frequency": [1.0, 10.0, 100.0], "v(onoise_rinp)": [3.0, 2.0, 1.0]})
    vectors = measure.read_raw(path)
    assert np.array_equal(vectors["frequency"], [1.0, 10.0, 100.0])
    assert np.array_equal(vectors["onoise_rinp"], [3.0, 2.0, 1.0])


def test_read_raw_rejects_a_truncated_file(tmp_path):
    path = tmp_path / "spectrum.raw"
    write_raw(path, {"frequency": [1.0, 10.0, 100.0], "onoise_rinp": [3.0, 2.0, 1.0]})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="values"):
        measure.read_raw(path)


def test_read_raw_rejects_an_ascii_file():
    with pytest.raises(measure.MeasureError, match="binary"):
        measure.read_raw(os.path.join(CASES, "noise_devices_ascii.txt"))


def test_power_law_integral_is_exact_for_flicker_and_white_noise():
    frequency = np.logspace(0, 3, 31)
    assert measure.power_law_integral(frequency, 1 / np.sqrt(frequency)) == pytest.approx(np.log(1e3), rel=1e-9)
    assert measure.power_law_integral(frequency, np.full(31, 2.0)) == pytest.approx(4 * 999, rel=1e-9)
    assert measure.power_law_integral(frequency, frequency) == pytest.approx((1e9 - 1) / 3, rel=1e-9)


def test_device_noise_counts_each_device_once_without_its_sources():
    frequency = np.array([1.0, 2.0])
    spectrum = {"frequency": frequency, "onoise_spectrum": np.full(2, 5.0),
                "onoise_n.xa.xp.xmm.nsg13_lv_nmos": np.full(2, 3.0),
                "onoise_n.xa.xp.xmm.nsg13_lv_nmos_flicker": np.full(2, 2.0),
                "onoise_n.xa.xp.xmm.nsg13_lv_nmos_idid": np.full(2, np.sqrt(5.0)),
                "onoise_rinp": np.full(2, 4.0)}
    powers = measure.device_noise(spectrum)
    assert set(powers) == {"n.xa.xp.xmm.nsg13_lv_nmos", "rinp"}
    assert powers["n.xa.xp.xmm.nsg13_lv_nmos"] == pytest.approx(9.0)
    assert powers["rinp"] == pytest.approx(16.0)


def test_device_noise_needs_frequencies():
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.device_noise({"onoise_rinp": np.ones(3)})


def test_instance_paths_drop_the_kit_primitive():
    assert measure.instance_path("n.xa.xp.xmm.nsg13_lv_nmos") == "xa.xp.xmm"
    assert measure.instance_path("n.xa.xbias.xrb.nr1") == "xa.xbias.xrb"
    assert measure.instance_path("rinp") == "rinp"


def test_groups_follow_the_cell_under_test():
    powers = {"n.xa.xp.xmm.nsg13_lv_nmos": 4.0, "n.xb.xn.xmm.nsg13_lv_nmos": 1.0,
              "n.xdac1a.xm1.nsg13_lv_nmos": 2.0, "n.xnew.xm1.nsg13_lv_nmos": 0.5}
    sampling_a = measure.group_noise(powers, "xa", "xb")
    sampling_b = measure.group_noise(powers, "xb", "xa")
    assert (sampling_a["memory"], sampling_a["holding_sh"]) == (4.0, 1.0)
    assert (sampling_b["memory"], sampling_b["holding_sh"]) == (1.0, 4.0)
    assert sampling_a["dac_pins_bias"] == 2.0
    assert sampling_a["other"] == 0.5


def test_breakdown_command_splits_the_input_referred_total(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(0, 6, 13)
    for side, memory, holding in (("a", 3.0, 4.0), ("b", 4.0, 3.0)):
        write_raw(tmp_path / f"noise_devices_{side}.raw",
                  {"frequency": frequency, "onoise_spectrum": np.full(13, 5.0),
                   f"onoise_n.x{side}.xp.xmm.nsg13_lv_nmos": np.full(13, memory),
                   f"onoise_n.x{'b' if side == 'a' else 'a'}.xp.xmm.nsg13_lv_nmos": np.full(13, holding)})
    # output totals of 1 mV and a transfer of 1e4 V/A give 100 nA at each S/H
    (tmp_path / "noise_summary.txt").write_text("0 1e-3\n1 1e4\n2 1e-3\n3 -1e4\n")
    assert measure.main(["breakdown", "noise_summary.txt", "noise_devices_a.raw", "noise_devices_b.raw"]) == 0
    printed = capsys.readouterr().out
    assert "xa_memory_na = 60.0000" in printed
    assert "xa_holding_sh_na = 80.0000" in printed
    assert "xb_memory_na = 80.0000" in printed
    assert "xb_holding_sh_na = 60.0000" in printed
    table = (tmp_path / "noise_breakdown.txt").read_text()
    assert "total 100.000 100.000" in table


def test_breakdown_command_needs_a_summary_row_for_each_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "a.raw", {"frequency": [1.0, 2.0], "onoise_rinp": [1.0, 1.0]})
    (tmp_path / "noise_summary.txt").write_text("0 1e-3\n1 1e4\n")
    assert measure.main(["breakdown", "noise_summary.txt", "a.raw", "a.raw"]) == 1


# loop gain by double injection

def unilateral_injection(frequency, gm, output, load):
    """Both injection ratios of a driver (gm, output admittance) into a load admittance."""
    tv = (gm + load) / output
    ti = (output + gm) / load
    return tv, ti


def test_double_injection_returns_the_unilateral_loop_gain():
    frequency = np.logspace(3, 9, 7)
    output = 1e-6 + 2j * np.pi * frequency * 1e-12
    load = 2e-6 + 2j * np.pi * frequency * 3e-12
    tv, ti = unilateral_injection(frequency, 1e-3, output, load)
    assert np.allclose(measure.double_injection(tv, ti), 1e-3 / (output + load), rtol=1e-12)


def delayed_integrator(frequency, crossover, margin):
    """wc/(jw) with a delay: crosses unity exactly at wc with the given phase margin."""
    delay = np.radians(90 - margin) / (2 * np.pi * crossover)
    return crossover / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay)


def test_phase_margin_of_a_known_loop():
    frequency = np.logspace(3, 10, 281)
    margin, crossover = measure.phase_margin(frequency, delayed_integrator(frequency, 10e6, 45))
    assert margin == pytest.approx(45, abs=0.3)
    assert crossover == pytest.approx(10e6, rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.phase_margin(frequency, -delayed_integrator(frequency, 10e6, 45))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(frequency, 1e-3 * delayed_integrator(frequency, 1e6, 60) + 2)


def write_injection(path, loop):
    """A double-injection file whose voltage ratio is the loop itself and current ratio 1e9."""
    frequency = np.logspace(3, 10, 281)
    ratio = loop(frequency)
    # T = (tv ti - 1)/(tv + ti + 2) tends to tv as ti grows
    current = np.full_like(frequency, 1e12)
    tv = (ratio * (current + 2) + 1) / (current - ratio)
    with open(path, "w") as handle:
        handle.write("frequency tv_re tv_im ti_re ti_im\n")
        for row in zip(frequency, tv.real, tv.imag, current, np.zeros_like(frequency)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("margins", [(45, 70), (70, 45)])
def test_margin_command_picks_the_worst_in_both_orders(tmp_path, capsys, margins):
    for name, margin in zip(("first", "second"), margins):
        write_injection(tmp_path / f"{name}.txt", lambda f, m=margin: delayed_integrator(f, 5e6, m))
    assert measure.main(["margin", str(tmp_path / "first.txt"), str(tmp_path / "second.txt")]) == 0
    printed = capsys.readouterr().out
    worst = float(printed.split("phase_margin_deg = ")[1].split()[0])
    assert worst == pytest.approx(45, abs=0.3)


def test_margin_command_fails_on_a_short_row(capsys):
    assert measure.main(["margin", os.path.join(CASES, "dump_loop_short_row.txt")]) == 1
    assert "phase_margin_deg" not in capsys.readouterr().out
