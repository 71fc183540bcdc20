#!/usr/bin/env python3
"""Block simulations that set the parameters of model/sidsm_model.sv at one corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 97.65625e-9
SAMPLE_RATE = 1 / PERIOD
BANDWIDTH = 20e3

INT1_LEVELS = [-100e-6, -75e-6, -50e-6, -25e-6, 0.0, 25e-6, 50e-6, 75e-6, 100e-6]
INT1_STEP = 48e-6
INT2_LEVELS = [-22e-6, 0.0, 22e-6]
INT2_STEP = 12e-6

# finer near zero, where the threshold is; zero itself is left out because a comparator
# released at exactly zero input decides by rounding
COMPARATOR_LEVELS = [-300e-9, -100e-9, -40e-9, -20e-9, -10e-9, -5e-9, -2e-9,
                     2e-9, 5e-9, 10e-9, 20e-9, 40e-9, 100e-9, 300e-9]
DC_INT1_LEVELS = [-50e-6, 0.0, 50e-6]
# the comparator path remembers the last input by about 100 nA, so the dc subset keeps the
# full staircase, whose small steps near zero give the same threshold
DC_COMPARATOR_LEVELS = COMPARATOR_LEVELS

# one pole a decade from 1 Hz, where the .noise sweep begins, to 100 kHz
FLICKER_CORNERS = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]

PARAMETER_NAMES = [
    "int1_offset", "int1_gain", "int1_c2", "int1_c3", "int1_settle",
    "int2_offset", "int2_gain", "int2_c2", "int2_c3", "int2_settle",
    "dac1_high", "dac1_low", "dac2_high", "dac2_low",
    "comparator_offset", "comparator_hysteresis",
    "sampled_a", "sampled_b", "continuous_white", "continuous_flicker",
]


class CharacteriseError(Exception):
    pass


# decks

PRELUDE = """\
{title}
.include {header}
.include {netlist}
.include {root}/spice/sample_hold.spice
.include {root}/spice/sample_hold2.spice
.include {root}/spice/steer.spice
.include {root}/benches/fixture.sp
"""

TRANSFER_DECK = PRELUDE + """
* the pins set the state in the first phi1 and are zero in the second, where S/H-A samples
* the state back from S/H-B; the step source adds a step for the third
.param reset_release=0.5n pin_step_at={{phase_start+60n}} pin_end=0 step=0
.csparam sample2={{phase_start+period+46n}}
.csparam hold2={{phase_start+period+94.5n}}
.csparam sample3={{phase_start+2*period+46n}}
.csparam hold3={{phase_start+2*period+94.5n}}
.csparam stop_time={{phase_start+2*period+95.5n}}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
{sinks}

* integrator as in the modulator, with meters in the X ports of S/H-A
xa avdd 0 xpa xna s1 s1b ra rab {bias_a} vx vz dump dump dump dump {cell}
vmp xp xpa 0
vmn xn xna 0
xb avdd 0 xp xn s2 s2b 0 dvdd {bias_b} vx vz dump dump cmp cmn {cell}
xcmp xp dump cmp c1 c1b 0 steer
xcmn xn dump cmn c1 c1b 0 steer
{x_caps}

* pins in phi1, dac estimate and wires
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
cdacp xp 0 50f
cdacn xn 0 50f
cwxp xp 0 50f
cwxn xn 0 50f

* third-period step, through the pins' own source impedance
istepp 0 iinp pwl(0 0 {{phase_start+period+60n}} 0 {{phase_start+period+61n}} {{step}})
istepn 0 iinn pwl(0 0 {{phase_start+period+60n}} 0 {{phase_start+period+61n}} {{-step}})

.control
set num_threads=1
set levels = ( {levels} )
set steps = ( {steps} )
set idx = 1
foreach level $levels
  alterparam pin_start = $level
  alterparam step = $steps[$idx]
  reset
  save i(vmp) i(vmn)
  tran 0.1n $&stop_time 0 0.5n
  meas tran p_in2 find i(vmp) at=$&sample2
  meas tran n_in2 find i(vmn) at=$&sample2
  meas tran p_out2 find i(vmp) at=$&hold2
  meas tran n_out2 find i(vmn) at=$&hold2
  meas tran p_in3 find i(vmp) at=$&sample3
  meas tran n_in3 find i(vmn) at=$&sample3
  meas tran p_out3 find i(vmp) at=$&hold3
  meas tran n_out3 find i(vmn) at=$&hold3
  let in2 = (p_in2 - n_in2)/2
  let out2 = -(p_out2 - n_out2)/2
  let in3 = (p_in3 - n_in3)/2
  let out3 = -(p_out3 - n_out3)/2
  echo "transfer $idx $&in2 $&out2 $&in3 $&out3"
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
"""

DAC_DECK = PRELUDE + """
* phi1 at the operating point, reset released: each dac feeds the X nodes of a sampling S/H-A
.param phase_start=-20n reset_release=-1n
.csparam dvdd_level={{dvdd}}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink1b ib1b avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0

* S/H-A1 and S/H-A2 sampling, with the modulator's X-node loads
xa1 avdd 0 x1p x1n s1 s1b ra rab ib1a vx vz dump dump dump dump sample_hold
xa2 avdd 0 x2p x2n s1 s1b ra rab ib2a vx vz dump dump dump dump sample_hold2
xcx1p x1p 0 cap_cmim w=64u l=64u m=1
xcx1n x1n 0 cap_cmim w=64u l=64u m=1
xcx2p x2p 0 cap_cmim w=26u l=26u m=1
xcx2n x2n 0 cap_cmim w=26u l=26u m=1
cwx1p x1p 0 50f
cwx1n x1n 0 50f
cwx2p x2p 0 50f
cwx2n x2n 0 50f

* register state and the dac drivers
vq q 0 {{dvdd}}
vqn qn 0 0
xmdp d qn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdpp d qn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmdn db q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdnp db q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* dac instances as placed in spice/sidsm.spice
{dac_lines}

* outputs through meters and the steering switches
vm1p d1p m1p 0
vm1n d1n m1n 0
vm2p d2p m2p 0
vm2n d2n m2n 0
xs1p x1p dump m1p c1 c1b 0 steer
xs1n x1n dump m1n c1 c1b 0 steer
xs2p x2p dump m2p c1 c1b 0 steer
xs2n x2n dump m2n c1 c1b 0 steer

.control
set num_threads=1
op
let dac1 = (i(vm1p) - i(vm1n))/2
let dac2 = (i(vm2p) - i(vm2n))/2
echo "dac1_q1 = $&dac1"
echo "dac2_q1 = $&dac2"
alter vq dc = 0
alter vqn dc = $&dvdd_level
op
let dac1 = (i(vm1p) - i(vm1n))/2
let dac2 = (i(vm2p) - i(vm2n))/2
echo "dac1_q0 = $&dac1"
echo "dac2_q0 = $&dac2"
.endc
.end
"""

COMPARATOR_DECK = PRELUDE + """
* S/H-A2 samples the pins each phi1 and the comparator decides on its copy in phi2; S/H-B2 is
* reset while S/H-A2 samples, so that S/H-A2 holds the pins alone and not a running sum
.param reset_release={{4*period-40n}}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink1a ib1a avdd 0
vsink1b ib1b avdd 0

* integrator-2 cells on one pair of X nodes
xsha avdd 0 xp xn s1 s1b ra rab ib2a vx vz cpp cpn dump dump sample_hold2
xshb avdd 0 xp xn s2 s2b s1 s1b ib2b vx vz dump dump dump dump sample_hold2
xcxp xp 0 cap_cmim w=26u l=26u m=1
xcxn xn 0 cap_cmim w=26u l=26u m=1
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
cdacp xp 0 50f
cdacn xn 0 50f
cwxp xp 0 30f
cwxn xn 0 30f

* each cell inverts, so the copy enters crossed, and the register loads the decision
xcmp avdd 0 dvdd 0 cpn cpp k kb ibcmp vx out comparator
xreg q qn ck out rstn dvdd 0 sg13g2_dfrbp_1
.include {stdcell}

* staircase up and then down, changing in phi2 while the pins sit on the dump
istairp 0 iinp pwl({stair})
istairn 0 iinn pwl({stair_negative})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(phi2)
tran 0.1n {stop} 0 0.5n
wrdata comparator.txt v(out) v(phi2)
.endc
.end
"""


def noise_deck(header, netlist):
    """The noise bench with the kit and cells of this corner, writing into its run folder."""
    return spice_run.complete_deck(os.path.join(ROOT, "benches", "noise.sp"), header, netlist)


def dac_instances(path=None):
    """The dac1 and dac2 instance lines of the top level, with the ports of the dac deck."""
    path = path or os.path.join(ROOT, "spice", "sidsm.spice")
    with open(path) as handle:
        text = handle.read()
    lines = [line for line in text.splitlines() if re.match(r"^xdac[12]\w*\s", line, re.IGNORECASE)]
    units = {1: 0, 2: 0}
    placed = []
    for line in lines:
        fields = line.split()
        if len(fields) != 12 or fields[-1] != "dac_unit":
            raise CharacteriseError(f"{path}: unexpected dac line: {line}")
        if fields[3:5] == ["d1p", "d1n"]:
            units[1] += 1
        elif fields[3:5] == ["d2p", "d2n"]:
            units[2] += 1
        else:
            raise CharacteriseError(f"{path}: dac line on neither dac: {line}")
        fields[1], fields[2] = "avdd", "0"
        placed.append(" ".join(fields))
    if units[1] == 0 or units[2] == 0:
        raise CharacteriseError(f"{path}: dac1 or dac2 has no unit")
    return placed, units


def staircase(levels, start, period=PERIOD, edge=1e-9, at=70e-9):
    """PWL points holding each level for one period, stepping at phase_start + at."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        instant = start + (index - 1) * period + at
        points.append((instant, levels[index - 1]))
        points.append((instant + edge, level))
    return " ".join(f"{t:.6e} {value:.6e}" for t, value in points)


def comparator_levels(up, settle=4):
    """The staircase after settle periods at its lowest level: up, then down again."""
    up = sorted(up)
    return [up[0]] * settle + up + up[::-1]


# running ngspice

class Runner:
    def __init__(self, directory, header, netlist):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.seconds = {}
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
            handle.write("set ng_nomodcheck\nset num_threads=1\n")
            for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                handle.write(f"osdi {kit}/libs.tech/ngspice/osdi/{model}.osdi\n")
            handle.write(f"setcs sourcepath = ( $sourcepath {kit}/libs.ref/sg13g2_stdcell/spice )\n")

    def run(self, name, text):
        deck = os.path.join(self.directory, f"{name}.sp")
        log = os.path.join(self.directory, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.directory,
                                    stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0:
            raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for pattern in (r"timestep too small", r"^\s*Error", r"measurement .* failed",
                        r"meas\w* .*failed", r"simulation\(s\) aborted"):
            if re.search(pattern, output, re.IGNORECASE | re.MULTILINE):
                raise CharacteriseError(f"{name}: '{pattern}' in {log}")
        return output

    def deck(self, template, title, **fields):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
        stdcell = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        return template.format(title=title, header=self.header, netlist=self.netlist, root=ROOT,
                               stdcell=stdcell, **fields)


def parse_assignments(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{source}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise CharacteriseError(f"{source}: non-finite {', '.join(bad)}")
    return [values[name] for name in names]


# fits

def parse_transfer(text, count):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "transfer":
            try:
                rows[int(fields[1])] = [float(field) for field in fields[2:]]
            except ValueError as error:
                raise CharacteriseError(f"garbled transfer line: {line}") from error
    if sorted(rows) != list(range(1, count + 1)):
        raise CharacteriseError(f"transfer: {len(rows)} of {count} levels reported")
    data = np.array([rows[index] for index in sorted(rows)])
    if not np.all(np.isfinite(data)):
        raise CharacteriseError("transfer: non-finite values")
    return data


def fit_transfer(static_in, static_out, step_in, step_out, previous, order=3):
    """Offset, gain, c2, c3 of -i_out against i_in, and the settling fraction.

    static_in and static_out are samples taken with no step from the previous sample; the
    step samples start from previous, and what the cubic does not explain in them is
    settle times the step, as the cell holds x + settle (previous - x).
    """
    static_in = np.asarray(static_in, dtype=float)
    static_out = np.asarray(static_out, dtype=float)
    if len(static_in) < order + 1:
        raise CharacteriseError(f"{len(static_in)} levels cannot fit order {order}")
    coefficients = np.polynomial.polynomial.polyfit(static_in, -static_out, order)
    coefficients = np.concatenate([coefficients, np.zeros(4 - len(coefficients))])
    offset, gain, c2, c3 = (float(value) for value in coefficients)
    if not 0.5 < gain < 1.5:
        raise CharacteriseError(f"S/H gain {gain:.4g} is not near one")

    step_in = np.asarray(step_in, dtype=float)
    step = np.asarray(previous, dtype=float) - step_in
    if np.max(np.abs(step)) <= 0:
        raise CharacteriseError("no step to fit settling")
    residual = -np.asarray(step_out, dtype=float) - np.polynomial.polynomial.polyval(step_in, coefficients)
    settle = float(np.dot(residual, step) / (gain * np.dot(step, step)))
    return {"offset": offset, "gain": gain, "c2": c2, "c3": c3, "settle": settle}


def step_threshold(levels, decisions):
    """Threshold of a comparator that decides high above it, placed between two levels so that
    the fewest decisions disagree; the middle one of equally good places is taken.

    Returns the threshold and the number of decisions that disagree with it."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise CharacteriseError("the comparator never changes its decision")
    distinct = np.unique(levels)
    candidates = (distinct[1:] + distinct[:-1]) / 2
    errors = np.array([np.count_nonzero(decisions != (levels >= t)) for t in candidates])
    inverted = np.array([np.count_nonzero(decisions != (levels < t)) for t in candidates])
    if inverted.min() < errors.min():
        raise CharacteriseError("the comparator decides with the wrong sign")
    best = np.nonzero(errors == errors.min())[0]
    if 4 * errors.min() > len(levels):
        raise CharacteriseError(f"{errors.min()} of {len(levels)} decisions disagree with any threshold")
    return float(candidates[best[len(best) // 2]]), int(errors.min())


def comparator_thresholds(decisions, levels, rising_count):
    """Offset and hysteresis from the rising and falling halves of a staircase."""
    decisions = np.asarray(decisions, dtype=bool)
    levels = np.asarray(levels, dtype=float)
    if len(decisions) != len(levels):
        raise CharacteriseError("decisions and levels differ in length")
    up, up_errors = step_threshold(levels[:rising_count], decisions[:rising_count])
    down, down_errors = step_threshold(levels[rising_count:], decisions[rising_count:])
    return {"offset": (up + down) / 2, "hysteresis": up - down, "disagreeing": up_errors + down_errors}


def comparator_decisions(wave, start, count, period=PERIOD, at=90e-9):
    """Comparator output in each period just before phi2 falls, as booleans."""
    if "v(out)" not in wave:
        raise CharacteriseError("comparator output missing")
    supply = float(np.max(wave["v(phi2)"])) if "v(phi2)" in wave else 0.0
    if supply < 0.5:
        raise CharacteriseError("phi2 never goes high")
    levels = np.array([measure.value_at(wave["time"], wave["v(out)"], start + k * period + at)
                       for k in range(count)])
    undecided = np.abs(levels - supply / 2) < 0.3 * supply
    if np.any(undecided):
        raise CharacteriseError(f"comparator undecided in {int(undecided.sum())} periods")
    return levels > supply / 2


def fit_flicker(frequency, density, bandwidth=BANDWIDTH):
    """White (A^2/Hz) and flicker (A^2) terms of density^2 = white + flicker/f in the band,
    scaled so that their integral over the band equals the trapezoid integral of the data."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (frequency > 0) & (frequency <= bandwidth)
    if np.count_nonzero(band) < 3:
        raise CharacteriseError("fewer than three continuous-noise points in band")
    f, p = frequency[band], power[band]
    # weight by 1/p so that each point counts by its relative error
    design = np.column_stack([np.ones_like(f), 1 / f]) / p[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    target = measure.inband_noise(0.0, np.column_stack([frequency, density]), bandwidth, SAMPLE_RATE) ** 2
    low, high = f[0], f[-1]
    model = white * (high - low) + flicker * math.log(high / low)
    if model <= 0:
        raise CharacteriseError("continuous noise fits to nothing")
    scale = target / model
    return white * scale, flicker * scale


# characterisation

def characterise(directory, header, netlist, subset="full", sidsm=None):
    runner = Runner(directory, header, netlist)
    parameters = {}
    figures = {}

    # dac1 and dac2 at both register states
    placed, units = dac_instances(sidsm)
    text = runner.run("dac", runner.deck(DAC_DECK, "dac: dac1 and dac2 at both states",
                                         dac_lines="\n".join(placed)))
    values = parse_assignments(text)
    dac1_q1, dac1_q0, dac2_q1, dac2_q0 = require(values, ["dac1_q1", "dac1_q0", "dac2_q1", "dac2_q0"], "dac")
    # the meters read current out of the dac, and q = 1 feeds back +FS, which the sample loses
    parameters["dac1_high"] = -dac1_q1
    parameters["dac1_low"] = -dac1_q0
    parameters["dac2_high"] = -dac2_q1
    parameters["dac2_low"] = -dac2_q0
    figures["dac1_units"] = units[1]
    figures["dac2_units"] = units[2]

    # S/H transfer
    if subset == "full":
        stages = [(1, INT1_LEVELS, INT1_STEP), (2, INT2_LEVELS, INT2_STEP)]
    else:
        stages = [(1, DC_INT1_LEVELS, INT1_STEP)]
    for stage, levels, step in stages:
        steps = [-step if level > 0 else step for level in levels]
        if stage == 1:
            sinks = "vsink2a ib2a avdd 0\nvsink2b ib2b avdd 0\nvsinkcmp ibcmp avdd 0"
            x_caps = "xcxp xp 0 cap_cmim w=64u l=64u m=1\nxcxn xn 0 cap_cmim w=64u l=64u m=1"
            cell = "sample_hold"
        else:
            sinks = "vsink1a ib1a avdd 0\nvsink1b ib1b avdd 0\nvsinkcmp ibcmp avdd 0"
            x_caps = "xcxp xp 0 cap_cmim w=26u l=26u m=1\nxcxn xn 0 cap_cmim w=26u l=26u m=1"
            cell = "sample_hold2"
        deck = runner.deck(TRANSFER_DECK, f"transfer{stage}: clocked S/H-A of integrator {stage} into its S/H-B",
                           sinks=sinks, x_caps=x_caps, cell=cell, bias_a=f"ib{stage}a", bias_b=f"ib{stage}b",
                           levels=" ".join(f"{level:.6e}" for level in levels),
                           steps=" ".join(f"{value:.6e}" for value in steps))
        data = parse_transfer(runner.run(f"transfer{stage}", deck), len(levels))
        order = 3 if len(levels) >= 5 else len(levels) - 1 if subset == "full" else 1
        fit = fit_transfer(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 0], order=order)
        figures[f"int{stage}_pin_gain"] = float(np.polyfit(levels, data[:, 0], 1)[0])
        for key, value in fit.items():
            parameters[f"int{stage}_{key}"] = value
        predicted = -np.polynomial.polynomial.polyval(
            data[:, 0], [fit["offset"], fit["gain"], fit["c2"], fit["c3"]])
        figures[f"int{stage}_fit_error_na"] = float(np.max(np.abs(predicted - data[:, 1]))) * 1e9
        figures[f"int{stage}_range_ua"] = float(np.max(np.abs(data[:, 0]))) * 1e6
    if subset != "full":
        for key in ("c2", "c3", "settle"):
            parameters[f"int1_{key}"] = 0.0
        parameters.update(int2_offset=0.0, int2_gain=1.0, int2_c2=0.0, int2_c3=0.0, int2_settle=0.0)

    # comparator offset and hysteresis at the S/H-A2 input
    up = COMPARATOR_LEVELS if subset == "full" else DC_COMPARATOR_LEVELS
    levels = comparator_levels(up)
    start = 1e-9
    stair = staircase(levels, start)
    stair_negative = staircase([-level for level in levels], start)
    stop = start + len(levels) * PERIOD
    runner.run("comparator", runner.deck(COMPARATOR_DECK, "comparator: offset and hysteresis on a staircase",
                                         stair=stair, stair_negative=stair_negative, stop=f"{stop:.6e}"))
    wave = measure.read_wrdata(os.path.join(directory, "comparator.txt"))
    settle = 4
    decisions = comparator_decisions(wave, start + settle * PERIOD, len(levels) - settle)
    found = comparator_thresholds(decisions, levels[settle:], len(up))
    parameters["comparator_offset"] = found["offset"]
    parameters["comparator_hysteresis"] = found["hysteresis"]
    figures["comparator_disagreeing"] = found["disagreeing"]

    # noise: the noise bench's analyses at this corner
    if subset == "full":
        text = runner.run("noise", noise_deck(header, netlist))
        summary = measure.read_columns(os.path.join(directory, "noise_summary.txt"), 2)[:, 1]
        if len(summary) != 4:
            raise CharacteriseError("noise summary needs two totals and two transfers")
        totals, transfers = summary[0::2], summary[1::2]
        if np.any(transfers == 0):
            raise CharacteriseError("noise: zero transfer")
        sampled = np.abs(totals / transfers)
        density = measure.read_columns(os.path.join(directory, "noise_continuous.txt"), 2)
        white, flicker = fit_flicker(density[:, 0], density[:, 1])
        parameters["sampled_a"], parameters["sampled_b"] = float(sampled[0]), float(sampled[1])
        parameters["continuous_white"] = white
        parameters["continuous_flicker"] = flicker
        figures["inband_na"] = measure.inband_noise(float(np.sum(sampled ** 2)), density, BANDWIDTH,
                                                     SAMPLE_RATE) * 1e9
    else:
        parameters.update(sampled_a=0.0, sampled_b=0.0, continuous_white=0.0, continuous_flicker=0.0)

    figures["model_inband_na"] = model_inband(parameters) * 1e9
    figures["characterise_cpu_s"] = sum(runner.seconds.values())
    for name, seconds in runner.seconds.items():
        figures[f"cpu_s_{name}"] = seconds
    return parameters, figures


def model_inband(parameters, bandwidth=BANDWIDTH, sample_rate=SAMPLE_RATE, low=FLICKER_CORNERS[0]):
    """In-band noise that the model's generators give, over the .noise sweep's band."""
    sampled = (parameters["sampled_a"] ** 2 + parameters["sampled_b"] ** 2) * 2 * bandwidth / sample_rate
    continuous = (parameters["continuous_white"] * (bandwidth - low)
                  + parameters["continuous_flicker"] * math.log(bandwidth / low))
    return math.sqrt(sampled + continuous)


def write_parameters(path, parameters):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise CharacteriseError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {parameters[name]:.9e}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in PARAMETER_NAMES or fields[0] in parameters:
                raise CharacteriseError(f"{path}:{number}: not a parameter line")
            parameters[fields[0]] = float(fields[1])
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise CharacteriseError(f"{path}: missing {', '.join(missing)}")
    return parameters


def corner_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise CharacteriseError(f"{name}: no file {os.environ[name]}")
    return tuple(os.path.abspath(os.environ[name]) for name in names)


def run(subset="full", name="model_params.txt"):
    """Characterise at the corner that signoff names, write the parameter file and print."""
    directory, header, netlist = corner_environment()
    parameters, figures = characterise(directory, header, netlist, subset=subset)
    path = os.path.join(directory, name)
    write_parameters(path, parameters)
    for key in PARAMETER_NAMES:
        print(f"{key} = {parameters[key]:.6e}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return path, parameters, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--subset", choices=["full", "dc"], default="full")
    args = parser.parse_args(argv)
    try:
        run(args.subset)
    except (CharacteriseError, measure.MeasureError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
