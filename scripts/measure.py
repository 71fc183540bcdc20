#!/usr/bin/env python3
"""Figures of the sidsm benches, computed from the waveforms that the decks write."""

import argparse
import glob
import os
import re
import sys

import numpy as np
from scipy.integrate import trapezoid


WRONG_SIGN_NS = 1000.0
NOT_SETTLED_NS = 1000.0
NOT_SETTLED_US = 1000.0


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no vector names on the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"no sample at {instant:.4g} s")
    return float(np.interp(instant, time, signal))


def triangular_weights(count):
    k = np.arange(count)
    weights = np.minimum(k + 1, count - k).astype(float)
    return weights / weights.sum()


def weighted_mean(bits):
    bits = np.asarray(bits, dtype=float)
    return float(np.dot(triangular_weights(len(bits)), bits))


def modulator_bits(wave, count=256, sample_delay=20e-9):
    """Bits of bs (+1 or -1), sampled inside phi1 for count periods after rst falls."""
    time = wave["time"]
    for name in ("v(bs)", "v(phi1)", "v(rst)"):
        if name not in wave:
            raise MeasureError(f"vector {name} missing")
    supply = max(np.max(wave["v(phi1)"]), np.max(wave["v(bs)"]))
    if supply <= 0.5:
        raise MeasureError("phi1 never goes high")
    half = supply / 2
    release = crossings(time, wave["v(rst)"], half, rising=False)
    if len(release) == 0:
        raise MeasureError("rst never falls")
    phi1_rise = crossings(time, wave["v(phi1)"], half, rising=True)
    phi1_rise = phi1_rise[phi1_rise > release[0]]
    if len(phi1_rise) < count:
        raise MeasureError(f"only {len(phi1_rise)} periods after reset, {count} needed")
    levels = np.array([value_at(time, wave["v(bs)"], t + sample_delay) for t in phi1_rise[:count]])
    undecided = np.abs(levels - half) < 0.4 * half
    if np.any(undecided):
        raise MeasureError(f"bs is not at a logic level in {int(undecided.sum())} periods")
    return np.where(levels > half, 1.0, -1.0), phi1_rise[:count]


def mean_error(bits, dcin):
    return abs(weighted_mean(bits) - dcin)


def pin_swing(wave, edges, pins=("v(iinp)", "v(iinn)")):
    """Largest peak-to-peak pin voltage within one period, over the periods given by edges."""
    time = wave["time"]
    worst = 0.0
    for pin in pins:
        if pin not in wave:
            raise MeasureError(f"vector {pin} missing")
        for start, stop in zip(edges[:-1], edges[1:]):
            window = (time >= start) & (time < stop)
            if np.count_nonzero(window) < 2:
                raise MeasureError("a period holds fewer than two time points")
            segment = wave[pin][window]
            worst = max(worst, float(segment.max() - segment.min()))
    return worst


def sampling_window(time, switch):
    """Closing of the last sampling window and the last instant before its opening edge.

    The end is None when the switch is still closed at the end of the record.
    """
    swing = float(switch.max() - switch.min())
    if swing < 0.5:
        raise MeasureError("the sampling control never switches")
    half = (switch.max() + switch.min()) / 2
    closing = crossings(time, switch, half, rising=True)
    if len(closing) == 0:
        raise MeasureError("the sampling switch never closes")
    start = float(closing[-1])
    falling = crossings(time, switch, half, rising=False)
    falling = falling[falling > start]
    if len(falling) == 0:
        return start, None

    # the held value is taken where the control first leaves its plateau on the way to
    # opening, because the edge itself kicks the gate through the switch overlap
    inside = (time > start) & (time < falling[0])
    if not inside.any():
        raise MeasureError("the sampling window holds no time point")
    plateau = float(np.median(switch[inside]))
    departed = np.nonzero(inside & (np.abs(switch - plateau) > 0.005 * swing))[0]
    departed = departed[time[departed] > (start + falling[0]) / 2]
    stop = float(time[departed[0] - 1]) if len(departed) else float(falling[0])
    return start, stop


def settle_time(normal, stretched, held, control, tolerance=1e-3, stretch=3.0):
    """Time from the sampling switch closing until the held quantity stays in its band.

    normal is the run with the normal sampling window, stretched the same case with that
    window at least stretch times as long; the final value is the stretched run's held
    quantity at the end of its window, and the band is tolerance times the step from the
    value at closing. Returns that time, None if the held quantity is outside the band
    when the normal window ends, and the error left at that end as a fraction of the step.
    """
    for wave in (normal, stretched):
        if held not in wave or control not in wave:
            raise MeasureError(f"vectors {held} and {control} needed")
    time = normal["time"]
    start, stop = sampling_window(time, normal[control])
    if stop is None:
        raise MeasureError("the sampling switch never opens in the normal run")
    long_start, long_stop = sampling_window(stretched["time"], stretched[control])
    if long_stop is None:
        long_stop = float(stretched["time"][-1])
    if abs(long_start - start) > 1e-9:
        raise MeasureError("the two runs close the sampling switch at different times")
    if long_stop - long_start < stretch * (stop - start):
        raise MeasureError(f"the long window is less than {stretch:g} times the normal one")

    initial = value_at(time, normal[held], start)
    final = value_at(stretched["time"], stretched[held], long_stop)
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError("the held quantity does not move")
    band = tolerance * abs(step)
    if abs(value_at(stretched["time"], stretched[held], start) - initial) > band:
        raise MeasureError("the two runs differ before the window")

    window = (time >= start) & (time <= stop)
    t_window = time[window]
    error = np.abs(normal[held][window] - final)
    if len(error) < 2:
        raise MeasureError("the sampling window holds fewer than two time points")
    residual = float(error[-1] / abs(step))
    if error[-1] > band:
        return None, residual
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, residual

    # interpolate the last entry into the band
    last = outside[-1]
    t0, t1 = t_window[last], t_window[last + 1]
    e0, e1 = error[last], error[last + 1]
    entry = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return float(entry - start), residual


def resolve_time(wave, expect_high, output="v(out)", reset="v(k)", phase="v(phi2)"):
    """Time from the last reset release until the output is decided and stays so until phi2 falls.

    None means the output ends on the wrong side or undecided.
    """
    time = wave["time"]
    for name in (output, reset, phase):
        if name not in wave:
            raise MeasureError(f"vector {name} missing")
    supply = np.max(wave[phase])
    if supply <= 0.5:
        raise MeasureError("phi2 never goes high")
    releases = crossings(time, wave[reset], supply / 2, rising=False)
    if len(releases) == 0:
        raise MeasureError("the comparator reset is never released")
    release = releases[-1]
    falls = crossings(time, wave[phase], supply / 2, rising=False)
    falls = falls[falls > release]
    if len(falls) == 0:
        raise MeasureError("phi2 does not fall after the last release")
    end = falls[0]
    level = 0.9 * supply if expect_high else 0.1 * supply
    out = wave[output]
    window = (time >= release) & (time <= end)
    t_window = time[window]
    passed = out[window] >= level if expect_high else out[window] <= level
    if not passed.any() or not passed[-1]:
        return None
    failing = np.nonzero(~passed)[0]
    if len(failing) == 0:
        return 0.0
    last = failing[-1]
    entry = crossings(t_window[last:last + 2], out[window][last:last + 2], level, rising=expect_high)
    instant = entry[0] if len(entry) else t_window[last + 1]
    return float(instant - release)


def inband_noise(sampled_variance, continuous_density, bandwidth, sample_rate):
    """Input-referred in-band noise (A rms): kT/C-folded sampled noise plus continuous noise."""
    sampled_variance = float(sampled_variance)
    if sampled_variance < 0 or bandwidth <= 0 or sample_rate <= 0:
        raise MeasureError("negative variance or non-positive band")
    density = np.asarray(continuous_density, dtype=float)
    if density.ndim != 2 or density.shape[1] != 2:
        raise MeasureError("continuous density needs frequency and A/sqrt(Hz) columns")
    frequency, amplitude = density[:, 0], density[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("continuous-noise frequencies do not increase")
    band = (frequency >= 0) & (frequency <= bandwidth)
    if np.count_nonzero(band) < 2:
        raise MeasureError("fewer than two continuous-noise points in band")
    continuous = float(trapezoid(amplitude[band] ** 2, frequency[band]))
    folded = sampled_variance * 2 * bandwidth / sample_rate
    return float(np.sqrt(folded + continuous))


def period_averages(time, signal, edges):
    """Time average of signal over each interval between successive edges."""
    averages = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError("a period holds fewer than two time points")
        averages.append(trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))
    return np.array(averages)


def startup_settle(reference, ramp, ramp_end, currents, nodes, level="v(vx)",
                   relative=0.01, node_band=0.01):
    """Time after ramp_end from which every monitored quantity stays at its working value.

    reference and ramp are waveforms of a run started at the working point and of the
    supply ramp. Currents (per-period averages) and level (at each phi1 and phi2 end)
    must stay within relative of their values at the end of the reference run, and each
    node at each phase end within node_band volts of level. None means never settled.
    """
    checks = []
    for wave in (reference, ramp):
        for name in (*currents, *nodes, level, "v(phi1)", "v(phi2)"):
            if name not in wave:
                raise MeasureError(f"vector {name} missing")
    supply = np.max(reference["v(phi1)"])

    def phase_ends(wave):
        ends = np.concatenate([crossings(wave["time"], wave["v(phi1)"], supply / 2, rising=False),
                               crossings(wave["time"], wave["v(phi2)"], supply / 2, rising=False)])
        # just before the phase opens, where the sampling cell has settled
        return np.sort(ends) - 1e-9

    reference_rises = crossings(reference["time"], reference["v(phi1)"], supply / 2, rising=True)
    if len(reference_rises) < 2:
        raise MeasureError("the reference run holds less than one period")
    last = reference_rises[-2:]
    targets = {name: period_averages(reference["time"], reference[name], last)[0] for name in currents}
    reference_ends = phase_ends(reference)
    target_level = value_at(reference["time"], reference[level], reference_ends[-1])

    rises = crossings(ramp["time"], ramp["v(phi1)"], supply / 2, rising=True)
    rises = rises[rises >= ramp_end]
    if len(rises) < 3:
        raise MeasureError("fewer than two periods after the ramp")
    for name in currents:
        averages = period_averages(ramp["time"], ramp[name], rises)
        good = np.abs(averages - targets[name]) <= relative * abs(targets[name])
        checks.append((rises[1:], good))
    ends = phase_ends(ramp)
    ends = ends[(ends >= ramp_end) & (ends <= ramp["time"][-1])]
    levels = np.array([value_at(ramp["time"], ramp[level], t) for t in ends])
    checks.append((ends, np.abs(levels - target_level) <= relative * abs(target_level)))
    for name in nodes:
        values = np.array([value_at(ramp["time"], ramp[name], t) for t in ends])
        checks.append((ends, np.abs(values - levels) <= node_band))

    settled = ramp_end
    for instants, good in checks:
        if not good[-1]:
            return None
        bad = np.nonzero(~good)[0]
        if len(bad):
            settled = max(settled, instants[bad[-1]])
    return float(settled - ramp_end)


def held_steps(wave, held_p, held_n, phase="v(phi1)", before=1e-9):
    """Held differential current at the end of each phase pulse and its change a period."""
    for name in (held_p, held_n, phase):
        if name not in wave:
            raise MeasureError(f"vector {name} missing")
    time = wave["time"]
    supply = np.max(wave[phase])
    if supply <= 0.5:
        raise MeasureError(f"{phase} never goes high")
    falls = crossings(time, wave[phase], supply / 2, rising=False) - before
    falls = falls[falls > time[0]]
    held = np.array([value_at(time, wave[held_p] - wave[held_n], t) for t in falls])
    return held, np.diff(held)


def largest_step(steps, last):
    if len(steps) < last:
        raise MeasureError(f"only {len(steps)} periods, {last} needed")
    return float(np.max(np.abs(steps[-last:])))


def read_raw(path):
    """Vectors of a binary ngspice raw file with real values."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex values")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise MeasureError(f"{path}: fewer variable names than {count}")
    names = []
    for line in header[start:start + count]:
        name = line.split()[1]
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(values) != count * points:
        raise MeasureError(f"{path}: {len(values)} values, expected {count * points}")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: values[:, column] for column, name in enumerate(names)}


def power_law_integral(frequency, density):
    """Integral of density squared over frequency, with a power law between points."""
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p0 <= 0 or p1 <= 0 or f0 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(total)


def device_noise(spectrum):
    """Integrated output noise power of each device in a noise spectrum.

    ngspice names each device's total onoise_<device> and each of its sources
    onoise_<device>_<source>, so a name that extends another by _ is a source.
    """
    if "frequency" not in spectrum:
        raise MeasureError("no frequency vector")
    frequency = spectrum["frequency"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies do not increase")
    names = sorted(name[len("onoise_"):] for name in spectrum
                   if name.startswith("onoise_") and name != "onoise_spectrum")
    devices = []
    for name in names:
        if not devices or not name.startswith(devices[-1] + "_"):
            devices.append(name)
    if not devices:
        raise MeasureError("no device noise in the spectrum")
    return {device: power_law_integral(frequency, spectrum["onoise_" + device]) for device in devices}


def instance_path(device):
    """Instance path of a kit primitive: n.xa.xp.xmm.nsg13_lv_nmos becomes xa.xp.xmm."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:-1] if len(parts) > 2 else parts[1:]
    return ".".join(parts)


# noise groups by the fmc's device names, for the cell under test ({self}) and the holding S/H ({other})
NOISE_GROUPS = (
    ("memory", r"{self}\.x[pn]\.(xmm|xmcs|xms|xmsd|xcm)$"),
    ("zero_resistor", r"{self}\.x[pn]\.(xrz|xmz|xmhp|xmhn)$"),
    ("amplifier_pair", r"{self}\.x[pn]\.(xm1|xm2|xmt1|xmt2|xrt1|xrt2|xmrf|xmfn|xmfp)$"),
    ("loads_mirrors", r"{self}\.x[pn]\.(xmn1|xmn2|xmc1|xmc2)$"),
    ("holding_sh", r"({other}\..*|xcm[pn])$"),
    ("j_source", r"{self}\.(x[pn]\.(xmj|xrj)|xbias\..*|xc[12])$"),
    ("dac_pins_bias", r"(xdac1.*|xd1[pn]|xpin[pn]|xmd.*|rin[pn]|rref|xbias\..*|xdump\..*|xclock\..*)$"),
)


def group_noise(powers, cell, other):
    """Output noise power by group; devices that no group names fall into other."""
    patterns = [(group, re.compile(pattern.format(self=cell, other=other)))
                for group, pattern in NOISE_GROUPS]
    groups = {group: 0.0 for group, _ in NOISE_GROUPS}
    groups["other"] = 0.0
    for device, power in powers.items():
        path = instance_path(device)
        for group, pattern in patterns:
            if pattern.match(path):
                groups[group] += power
                break
        else:
            groups["other"] += power
    return groups


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's double injection at one break point.

    voltage_ratio is -v(driven)/v(load) with the series source active, current_ratio
    i(driven)/i(load) with the shunt source active, both currents flowing from the
    injection node into their side.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Worst phase margin over every unity-gain crossing of a return ratio.

    The return ratio of a negative-feedback loop starts between -135 and +45 deg at the
    lowest frequency (an integrator at -90); one outside is positive feedback and is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not increase")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("non-finite loop gain")
    phase = np.unwrap(np.angle(loop))
    if not -np.radians(135) < phase[0] < np.radians(45):
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    magnitude = np.log(np.abs(loop))
    index = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(index) == 0:
        raise MeasureError("the loop gain never crosses unity")
    margins, crossovers = [], []
    for k in index:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossovers.append(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
        margins.append(180 + np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(crossovers[worst])


SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_si(text):
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in SI_PREFIXES:
        scale = SI_PREFIXES[text[-1]]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError as error:
        raise MeasureError(f"not a time: {text!r}") from error


def resolve_paths(patterns):
    base = os.environ.get("SIGNOFF_DIR", ".")
    paths = []
    for pattern in patterns:
        full = pattern if os.path.isabs(pattern) else os.path.join(base, pattern)
        found = sorted(glob.glob(full))
        if not found:
            raise MeasureError(f"no file matches {full}")
        paths.extend(found)
    return paths


def command_mean_error(args):
    dcin = args.dcin
    if dcin is None:
        text = os.environ.get("SIGNOFF_DCIN")
        if text is None:
            raise MeasureError("dcin not given and SIGNOFF_DCIN not set")
        dcin = float(text)
    (path,) = resolve_paths([args.file])
    wave = read_wrdata(path)
    bits, edges = modulator_bits(wave)
    print(f"bit_mean = {weighted_mean(bits):.6f}")
    print(f"mean_error = {mean_error(bits, dcin):.6f}")
    if "v(iinp)" in wave:
        # skip the first eight periods, where the loop leaves reset
        print(f"pin_swing_mv = {1e3 * pin_swing(wave, edges[8:]):.4f}")


def command_settle(args):
    normal, stretched = {}, {}
    for path in resolve_paths(args.files):
        case = os.path.splitext(os.path.basename(path))[0].removeprefix("sh_step_")
        if case.endswith("_long"):
            stretched[case.removesuffix("_long")] = path
        else:
            normal[case] = path
    unpaired = sorted(set(normal) ^ set(stretched))
    if unpaired:
        raise MeasureError(f"cases without both runs: {', '.join(unpaired)}")
    worst = None
    for case in sorted(normal):
        wave = read_wrdata(normal[case])
        long_wave = read_wrdata(stretched[case])
        names = [name for name in wave if name != "time"]
        if len(names) != 2 or [name for name in long_wave if name != "time"] != names:
            raise MeasureError(f"{case}: expected the held quantity and the sampling control in both runs")
        seconds, residual = settle_time(wave, long_wave, names[0], names[1])
        value = NOT_SETTLED_NS if seconds is None else seconds * 1e9
        print(f"settle_ns_{case} = {value:.4f}")
        print(f"residual_pct_{case} = {100 * residual:.4f}")
        worst = value if worst is None else max(worst, value)
    print(f"settle_ns = {worst:.4f}")


def command_resolve(args):
    worst = None
    for path in resolve_paths(args.files):
        case = os.path.splitext(os.path.basename(path))[0].removeprefix("quantizer_")
        if case not in ("pos", "neg"):
            raise MeasureError(f"{path}: case must be pos or neg")
        seconds = resolve_time(read_wrdata(path), expect_high=(case == "pos"))
        value = WRONG_SIGN_NS if seconds is None else seconds * 1e9
        print(f"resolve_ns_{case} = {value:.4f}")
        worst = value if worst is None else max(worst, value)
    print(f"resolve_ns = {worst:.4f}")


def read_columns(path, columns):
    """Read a numeric table, passing over one line of vector names at the top."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if rows and rows[0][0].startswith(("freq", "time", "index")):
        rows = rows[1:]
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: not a number") from error
    if data.ndim != 2 or data.shape[1] != columns or len(data) == 0:
        raise MeasureError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def command_inband(args):
    (summary_path,) = resolve_paths([args.summary])
    (continuous_path,) = resolve_paths([args.continuous])
    summary = read_columns(summary_path, 2)[:, 1]
    if len(summary) == 0 or len(summary) % 2:
        raise MeasureError(f"{summary_path}: needs a total and a transfer for each sampling state")
    totals, transfers = summary[0::2], summary[1::2]
    if np.any(transfers == 0):
        raise MeasureError(f"{summary_path}: zero transfer")
    variance = float(np.sum((totals / transfers) ** 2))
    density = read_columns(continuous_path, 2)
    value = inband_noise(variance, density, args.bandwidth, args.sample_rate)
    print(f"sampled_na = {np.sqrt(variance) * 1e9:.4f}")
    print(f"inband_na = {value * 1e9:.4f}")


def command_startup(args):
    text = args.tramp if args.tramp is not None else os.environ.get("SIGNOFF_TRAMP")
    if text is None:
        raise MeasureError("tramp not given and SIGNOFF_TRAMP not set")
    (reference_path,) = resolve_paths([args.reference])
    (ramp_path,) = resolve_paths([args.ramp])
    reference = read_wrdata(reference_path)
    ramp = read_wrdata(ramp_path)
    currents = [name for name in reference if name.startswith("i(")]
    levels = [name for name in reference if name.endswith("vx)")]
    if len(levels) != 1:
        raise MeasureError("expected one vx vector")
    nodes = [name for name in reference if name.startswith("v(") and name not in (*levels, "v(phi1)", "v(phi2)")]
    if not currents or not nodes:
        raise MeasureError("no supply currents or nodes to watch")
    seconds = startup_settle(reference, ramp, parse_si(text), currents, nodes, level=levels[0])
    window = (ramp["time"][-1] - parse_si(text)) * 1e6
    if seconds is None:
        print(f"# not at the working point {window:.2f} us after the ramp")
        print(f"settle_us = {NOT_SETTLED_US:.1f}")
    else:
        print(f"settle_us = {seconds * 1e6:.4f}")


def command_loop_step(args):
    (path,) = resolve_paths([args.file])
    wave = read_wrdata(path)
    held, steps = held_steps(wave, "i(vmbp)", "i(vmbn)")
    for index, step in enumerate(steps[-args.last:]):
        print(f"# period {len(steps) - args.last + index + 1}: held {held[len(held) - args.last + index] * 1e6:.4f} uA,"
              f" step {step * 1e6:.4f} uA")
    print(f"step_ua = {largest_step(steps, args.last) * 1e6:.4f}")


def command_breakdown(args):
    (summary_path,) = resolve_paths([args.summary])
    summary = read_columns(summary_path, 2)[:, 1]
    if len(summary) != 2 * len(args.cells):
        raise MeasureError(f"{summary_path}: needs a total and a transfer for each of {len(args.cells)} cells")
    rows = []
    for index, (raw, cell) in enumerate(zip(args.spectra, args.cells)):
        (raw_path,) = resolve_paths([raw])
        others = [name for name in args.cells if name != cell]
        if len(others) != 1:
            raise MeasureError("exactly two cells are needed")
        total, transfer = summary[2 * index], summary[2 * index + 1]
        if transfer == 0:
            raise MeasureError(f"{summary_path}: zero transfer")
        groups = group_noise(device_noise(read_raw(raw_path)), cell, others[0])
        whole = sum(groups.values())
        if whole <= 0:
            raise MeasureError(f"{raw_path}: no noise power")
        # each group's share of ngspice's own integral, input-referred like the total
        sampled = abs(total / transfer)
        rows.append({group: sampled * np.sqrt(power / whole) for group, power in groups.items()})
        rows[-1]["total"] = sampled
    output = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.output)
    with open(output, "w") as handle:
        handle.write("group " + " ".join(f"{cell}_na" for cell in args.cells) + "\n")
        for group in rows[0]:
            handle.write(group + " " + " ".join(f"{row[group] * 1e9:.3f}" for row in rows) + "\n")
    for cell, row in zip(args.cells, rows):
        for group, value in row.items():
            if group != "total":
                print(f"{cell}_{group}_na = {value * 1e9:.4f}")


def command_margin(args):
    worst = None
    for path in resolve_paths(args.files):
        name = os.path.splitext(os.path.basename(path))[0]
        data = read_columns(path, 5)
        loop = double_injection(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
        margin, crossover = phase_margin(data[:, 0], loop)
        print(f"{name}_margin_deg = {margin:.3f}")
        print(f"{name}_crossover_mhz = {crossover / 1e6:.4f}")
        worst = margin if worst is None else min(worst, margin)
    print(f"phase_margin_deg = {worst:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    mean = commands.add_parser("mean_error")
    mean.add_argument("file")
    mean.add_argument("--dcin", type=float)
    mean.set_defaults(run=command_mean_error)

    settle = commands.add_parser("settle")
    settle.add_argument("files", nargs="+")
    settle.set_defaults(run=command_settle)

    resolve = commands.add_parser("resolve")
    resolve.add_argument("files", nargs="+")
    resolve.set_defaults(run=command_resolve)

    inband = commands.add_parser("inband")
    inband.add_argument("summary")
    inband.add_argument("continuous")
    inband.add_argument("--bandwidth", type=float, default=20e3)
    inband.add_argument("--sample-rate", type=float, default=10.24e6)
    inband.set_defaults(run=command_inband)

    startup = commands.add_parser("startup")
    startup.add_argument("reference")
    startup.add_argument("ramp")
    startup.add_argument("--tramp")
    startup.set_defaults(run=command_startup)

    step = commands.add_parser("loop_step")
    step.add_argument("file")
    step.add_argument("--last", type=int, default=5)
    step.set_defaults(run=command_loop_step)

    breakdown = commands.add_parser("breakdown")
    breakdown.add_argument("summary")
    breakdown.add_argument("spectra", nargs=2)
    breakdown.add_argument("--cells", nargs=2, default=["xa", "xb"])
    breakdown.add_argument("--output", default="noise_breakdown.txt")
    breakdown.set_defaults(run=command_breakdown)

    margin = commands.add_parser("margin")
    margin.add_argument("files", nargs="+")
    margin.set_defaults(run=command_margin)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
