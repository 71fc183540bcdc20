# sidsm

sidsm is the phase-current channel of a motor-drive controller on IHP SG13G2. A second-order
switched-current delta-sigma modulator samples a differential input current of up to 20 uA peak
at 10.24 MHz and puts out a bitstream, which a sinc3 decimator by 128 turns into 80 kS/s
words. The loop ports the primary stage of the 2-2 SI MASH modulator of "4th-Order
Switched-Current Multistage-Noise-Shaping Delta-Sigma Modulator With a Simplified Digital
Noise-Cancellation Circuit" (IEEE Access, 2020), Section II, from 1.8 V to the 1.2 V sg13_lv
devices. Its memory cells are feedback memory cells: a local amplifier with a triode-PMOS
feedback resistor holds each cell's input node at the virtual-ground level vx, so that the whole
sample flows into the memory transistor.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference manual of the IP.

```
            iinp/iinn (i, -i)      dac1 (4 units, ±28 uA)     dac2 (1 unit, ±7 uA)
                 |  phi1                 |  phi1                    |  phi1
                 v                       v                          v
          +--------------+   copy 0.125  +--------------+  copy   +------------+
          | integrator 1 |-------------->| integrator 2 |-------->| comparator |--> register --> bs
          | S/H-A1 S/H-B1|    (phi1)     | S/H-A2 S/H-B2|  (A2)   |  reset phi1|   (phi2 fall)
          +--------------+               +--------------+         +------------+        |
                 ^  phi2: pins, DACs and copy on the dump node (vx)                    |
                 +----------------------------- dac drivers <---------------------------+
   bias: iref (14 uA) -> J, DAC units, vx, vcrf        clockgen: phi1, phi2 -> switch phases
```

## Ports

The top cell is `sidsm` (spice/sidsm.spice).

| port | direction | function |
|---|---|---|
| avdd, avss | supply | analog supply, 1.14 to 1.32 V |
| dvdd, dvss | supply | clock generator, register and DAC drivers (corner parameter dvdd) |
| iinp, iinn | in | current i into iinp and -i into iinn, abs(i) up to 20 uA, both pins near vx (pin_swing) |
| iref | in | 14 uA into the pin from the host's reference, which sets full scale (±28 uA) |
| phi1, phi2 | in | non-overlapping 10.24 MHz phases at dvdd levels |
| rst | in | active high for at least 4 periods, clears the register and starts both integrators from zero |
| bs | out | bitstream, 1 when +FS is fed back, changes at phi2 fall |

The decimator is `sinc3_decimator` (rtl/sinc3_decimator.sv).

| port | direction | function |
|---|---|---|
| clk | in | 10.24 MHz, rising at phi1 fall |
| rst_n | in | reset, asserted asynchronously and released on a clock edge |
| bs | in | the bitstream |
| data[23:0] | out | two's complement word, +2^21 and -2^21 for +FS and -FS |
| valid | out | one-cycle strobe at 80 kHz when data is new |

## Cells

The leaf cells are xschem schematics and are edited in xschem. `make netlists` writes their
netlists into build/xschem/. The levels above them are hand-written SPICE.

| cell | source | function |
|---|---|---|
| fmc | xschem/fmc.sch | feedback memory cell: memory NMOS with its cascode and capacitor, the amplifier with its feedback resistor, sampling and output switches |
| cmff | xschem/cmff.sch | 0.125 copy of the held differential current, with common-mode feed-forward |
| xbias | xschem/xbias.sch | cross-connected J bias of the two memory cells of one S/H |
| dac_unit | xschem/dac_unit.sch | 1-bit cascoded current DAC unit, ±7 uA, with its sink stack under vx |
| dump | xschem/dump.sch | low-impedance node held at vx, which takes the pins, the DACs and unused copies outside phi1 |
| comparator | xschem/comparator.sch | current comparator with reset, low-impedance inputs and regeneration |
| bias | xschem/bias.sch | iref mirrors for J, the DAC units, the comparator and the dump, and the levels vx and vcrf |
| clockgen | xschem/clockgen.sch | switch phases, comparator reset and register clock from phi1, phi2 and rst, on dvdd |
| sample_hold | spice/sample_hold.spice | two fmc, their xbias, the cmff copy and the bias filter capacitors |
| integrator | spice/integrator.spice | S/H-A and S/H-B on one pair of X nodes, with the common-mode feedback from S/H-B |
| steer | spice/steer.spice | NMOS pair that sends a current to a summing node in phi1 and to the dump node otherwise |
| sidsm | spice/sidsm.spice | top cell: bias, clocks, both integrators, dac1 (four units), dac2 (one unit), dump, comparator, register (sg13g2_dfrbp_1) and DAC drivers |
| sinc3_decimator | rtl/sinc3_decimator.sv | third-order CIC by 128 in wrap-around arithmetic, synthesised and routed through OpenROAD-flow-scripts (flow/) |
| sidsm_model | model/sidsm_model.sv | real-number model of the modulator, with figures of its blocks read from a parameter file |

The sample-and-hold has its own configuration, signoff/sample_hold.toml, whose schematic is
build/sample_hold.spice: spice/sample_hold.spice followed by the fmc, cmff and xbias netlists.
The cell is drawn in Magic Tcl (layout/sample_hold.tcl, `make layout`; `make layout-png` writes
doc/sample_hold_layout.png). signoff/sample_hold_drawn.toml judges the drawing with DRC, LVS
against the same netlist without its wire-load estimates, the extraction and the half-size
memory capacitor fault. The S/H rows stay on the schematic in signoff/sample_hold.toml, and the
top level still simulates the schematics (see `signoff/pending`, sample_hold_drawn:spec).

Two later memory cells are described in doc/design.rst and kept on main's history, and neither
is in the top level. The rebuilt cell of commit 3410272 (drawn in Magic Tcl as well) misses
dc_typical under mismatch. The cell with Rf as the first-stage load, in its second sizing at
commit 6d2a8a2, meets fmc_stability at the three corners but misses sh_transmission under
mismatch, sh_settling and fmc_rin, where the first cut meets sh_transmission.

## Results

The top level carries the first-cut memory cell with the overlapping steering phases and the
resized dump. Every transistor figure is from the schematic: leaf cells with the kit's junction
areas and estimated wire loads. Model figures come from the real-number model with its block
figures simulated on the same schematic at the same corner. The figures come from the sign-off
run of `.ci/run` on a clean clone of commit 203d392; the commits after it change documents and
the texts of `signoff/pending` only. Each entry is the worst over the row's inputs at that
corner, and at tt also over the three fixed-seed mismatch samples where the row has them. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, resistors and capacitors wcs) and
ff_hot (ff, 1.32 V, 85 C, bcs). Rows in `signoff/pending` are not met yet.

| row | bench.figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| dc_typical | modulator_dc.mean_error, 3 mismatch samples | 0.02 max | 0.0042 | | | met |
| dc_corners | modulator_dc.mean_error | 0.02 max | 0.0007 | 0.0317 | 0.0007 | missed at ss_cold |
| analog_power | modulator_dc.analog_power_mw | 2.5 mW max | 1.91 | | | met |
| sh_transmission | sh_transfer.error_pct, 3 mismatch samples at tt | 0.5% max | 0.021 | 0.079 | 0.021 | met on the schematic, fails on the drawn cell at every corner |
| sh_settling | sh_step.settle_ns | 40 ns max | 1000 | 1000 | 1000 | missed (the band is never entered) |
| quantizer_resolve | quantizer.resolve_ns | 20 ns max | 1.19 | 1000 | 1.23 | missed at ss_cold |
| noise | noise.inband_na | 6 nA max (4 stretch) | 6.55 | 6.37 | 6.79 | missed |
| fmc_stability | fmc_loop.phase_margin_deg | 60 deg min | 64.7 | 54.6 | 52.6 | missed at ss_cold and ff_hot |
| bias_startup | bias_startup.settle_us, 10 ns and 10 us ramps | 5 us max | 2.09 | 5.87 | 1.50 | missed at ss_cold, 10 us ramp |
| model_sndr | model_sndr.sndr_db (model) | 64 dB min (69 stretch at tt) | 67.49 | 40.04 | 67.44 | missed at ss_cold |
| agreement | modulator_dc.agreement (model against schematic) | 0.01 max | 0.0004 | 0.0320 | 0.0012 | missed at ss_cold |
| decimator_bench | decimator_bench.failures (RTL) | 0 max | 0 | | | met |
| decimator_reset | decimator_reset.unknown_outputs (RTL) | 0 max | 0 | | | met |
| flow_setup | decimator_flow.setup_slack_ns, slow and fast, 5% derate | 0 ns min | 19.07 | | | met |
| flow_hold | decimator_flow.hold_slack_ns, slow and fast, 5% derate | 0 ns min | 0.195 | | | met |
| flow_route | decimator_flow.route_violations | 0 max | 0 | | | met |
| model_gain (own) | model_sndr.gain_error_pct (model) | 1% max | 0.52 | 8.23 | 0.89 | missed at ss_cold |
| fmc_rin (own) | fmc_loop.rin_ohm | 30 ohm max | 30.7 | 24.8 | 74.0 | missed at tt and ff_hot |
| dac_full_scale (own) | dac.fs_error_pct | 1% max | 0.26 | 0.37 | 0.10 | met |
| dac_compliance (own) | dac.compliance_pct | 0.1% max | 0.101 | 0.088 | 0.104 | missed at tt and ff_hot |
| pin_swing (own) | modulator_dc.pin_swing_mv | 20 mV max | 44.8 | 91.4 | 46.2 | missed |
| loop_step (own) | loop_step.step_ua, 3 mismatch samples at tt | 0.3 uA max | 0.164 | | | met |
| dump_stability (own) | dump_loop.phase_margin_deg | 60 deg min | 67.2 | 65.1 | 92.6 | met |
| dump_current (own) | dump_loop.dump_ua | 40 uA max | 36.8 | 35.5 | 38.4 | met |

The decimator rows are judged once: the benches are logic simulations, and the flow times its
own slow and fast Liberty corners. loop_step runs with mismatch at tt only, because without it
the two halves are identical and the held current does not move. At ss_cold the integrator-1
S/H passes no more than about 65 uA, and the cubic that the model fits over +-100 uA does not
hold past that, so the model's loop leaves its range there (sh_range in `signoff/pending`). The
quantizer bench takes its bias from the bias block, and at ss_cold S/H-A2 keeps about 1% of the
-20 uA step past its phase, which reaches the comparator with the wrong sign.

sh_transfer also prints the error over integrator 1's +-90 uA: 0.083% at tt, 7.7% at ss_cold and
0.017% at ff_hot. sh_step reads the held charge on the memory capacitors against the final value
of a window four phases long; the first-cut cell does not enter the 0.1% band within its phase
at any corner. At tt and +0.25 of full scale the avdd current splits as follows (modulator_dc,
same run as the table):

| block | avdd current (uA) |
|---|---|
| integrator 1 | 1102 |
| integrator 2 | 283 |
| dac1 and dac2 | 68 |
| dump | 37 |
| comparator | 41 |
| bias | 59 |
| total (1.91 mW) | 1589 |

The noise figure is an estimate from .noise with kT/C folding: the sampled variance of S/H-A1
and S/H-B1 in their sampling states, times 2 BW/fs, plus the continuous in-band noise that dac1,
its bias and the pin sources put into the summing node. The noise bench ties the holding S/H's
gates to their sampled levels, so that each cell is measured near J (it prints the memory
currents), and writes a breakdown by device group into noise_breakdown.txt, which doc/design.rst
tabulates. dump_loop opens the dump's loops on a copy of its netlist that `make netlists` writes
into build/bench/ with the gates of M6, M7 and M8 on ports of their own.

The later memory cells and their figures are described in doc/design.rst.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Icarus
Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, Python 3 with
its venv module, and `signoff`, the project's sign-off tool, on the PATH.
`signoff` judges every row of the specification; only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the rows
listed in `signoff/pending`.

The main job runs the whole modulator at the typical corner at +0.25 of full scale, and the
model beside it with its block figures from the same corner, and prints the mean error, the
analog power and the agreement of the two (0.0007, 1.91 mW and 0.0004 in the run above):

    make run

It also judges the rows that the run measures, and exits non-zero while one of them is
missed (pin_swing today).

The tests, as CI runs them, are the pytest tests of the scripts, the whole sign-off runs of
sidsm, of the sample-and-hold and of its drawing, and the list of open items:

    make check

Each sign-off run goes ahead when an earlier one fails, and the command exits non-zero when any
fails. While a block is being worked on, one bench runs at one corner (tt when CORNER is left
out, and SIMFLAGS passes further options to `signoff sim`, such as `-j 2`):

    make sim BENCH=quantizer CORNER=ss_cold

The datasheet's plots are made from runs:

    make plots

runs sh_transfer at tt, ss_cold and ff_hot, one after the other (about 2 CPU-minutes each), and
draws the S/H transfer error into doc/sh_transfer_error.png. It then runs model_sndr at tt and
draws the model's output spectrum into doc/model_spectrum.png from its decimated words.

`make run` takes about 10 minutes when its looser first run finishes and about 35 when it is
rerun, and the sign-off runs in `make check` about 64 minutes on 8 cores.

The Python packages of `requirements.txt` (numpy, scipy, pytest, klayout and matplotlib, from PyPI) are installed
into a virtual environment, build/venv, which `make venv` creates and every target that needs
it makes first. The Makefile runs its Python commands with that environment's python. It also
puts build/venv/bin first on the PATH of its recipes, because signoff runs each bench's
post-processing line (`python3 scripts/measure.py ...`) with the first python3 on the PATH.
A `signoff` command typed outside make needs the same, for example after
`. build/venv/bin/activate`.

Before the corners count as closed, each block's shortest bench runs outside CI at the
crossings that the supply and temperature ranges allow: ss at 1.14 V and 85 C, ff at 1.14 V
and 85 C, ff at 1.32 V and -40 C, ss_cold with the resistors and capacitors at bcs, and
ff_hot with them at wcs. scripts/crossings.toml adds these corners to the sidsm configuration,
and

    make crossings

runs quantizer, dac, fmc_loop, sh_step and sh_transfer at each of them, keeps each run's
output in build/crossings/ and writes the figures and rows into build/crossings.md. BENCH and
CORNER narrow it to one bench or one crossing. It exits non-zero when a run fails or misses a
row.

## Layout of the tree

| path | contents |
|---|---|
| xschem/ | leaf cells: fmc, cmff, xbias, dac_unit, dump, comparator, bias, clockgen |
| spice/ | sample_hold, integrator, the steering switches and the top level sidsm |
| benches/ | one ngspice deck a bench |
| rtl/ | the sinc3 decimator |
| model/ | the real-number model of the modulator |
| scripts/measure.py | the figures that the benches' waveforms give (mean error, settling, resolve time, noise and its breakdown, start-up, loop step, loop margin) |
| scripts/modulator_dc.py, scripts/spice_run.py | the whole-circuit dc bench with the model beside it, and the decks of the command benches |
| scripts/characterise.py, scripts/model_sndr.py | the model's block characterisation and its SNDR through the decimator |
| scripts/decimator_sim.py, tb/ | the decimator's self-checking bench and reset test in Icarus, and the model's benches |
| flow/ | the decimator's OpenROAD-flow-scripts configuration, the flow script and its timing script |
| scripts/plots.py | the datasheet's plots (`make plots`) |
| scripts/crossings.py, scripts/crossings.toml | the corner crossings and the runner behind `make crossings` |
| layout/ | the S/H layout script, the EXTBlock step for its resistors and the picture script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet and its plots, design, design review, the review of the rebuilt memory cell, and design failures |

## Run time

`.ci/run` on a clean clone of commit 203d392 with 8 cores took 64 minutes of wall time and
419 CPU-minutes (25066 s user and 83 s system, `/usr/bin/time`), against 92 minutes and 614
CPU-minutes for commit bf53665. Another job ran two ngspice processes on the machine for its first
8 minutes. A second run, on commit 2158b77 on an idle machine, took 57.5 minutes and 379
CPU-minutes and exited 0. The sidsm rows took 53 minutes of it and its faults 8.5, the sample-and-hold run 2
minutes and the drawn cell's checks under a minute. The latest run, on a clean clone of commit
a68a65a beside a copy of the shared documents on an idle machine, took 74 minutes and 486
CPU-minutes (29079 s user and 104 s system) and exited 0. The sidsm rows took 61 minutes of it
and its faults 10. Its modulator_dc reruns took 26.3 to 30.3 CPU-minutes each, against 23.8 to
26.0 in the run of 203d392, and its 12 first runs that finished took 7.2 to 9.6.

modulator_dc runs its transistor deck at reltol 1e-3 with chgtol 1e-13 and reruns it at the
sign-off reltol of 1e-4 only after a time-step stop (doc/failures.rst, Looser tolerances with a
rerun after a stop). It prints the tolerances that gave its figures. In that run 12 of the 18
first runs finished in 6.7 to 9.2 CPU-minutes, and 6 stopped after 1.5 to 7.2 CPU-minutes and
were rerun in 23.8 to 26.0. The 18 runs took about 290 CPU-minutes with the model's
characterisation (about 2 CPU-minutes in each of the 9 runs without mismatch), of which the
reruns took about 150. bias_startup runs its working-point reference for 1 us instead of 2. The
table gives each bench's CPU time at tt, measured with `/usr/bin/time` around `signoff sim
signoff/sidsm.toml BENCH --corner tt -j 1` (user and system time).

| bench | CPU s | commit | runs |
|---|---|---|---|
| modulator_dc | 491 | 14cf03f | dcin = +0.25 alone: 377 s transistor run, 112 s characterisation (1352 s at reltol 1e-4, commit 3fe6134) |
| bias_startup | 1197 | e51dbe3 | 10 ns and 10 us ramps, two at once (-j 2) |
| sh_transfer | 132 | 624cf42 | |
| sh_step | 88 | 624cf42 | |
| fmc_loop | 52 | 624cf42 | |
| quantizer | 65 | 1940e6c | |
| dac | 4 | 624cf42 | |
| noise | 17 | 624cf42 | |
| loop_step | about 35 a sample | 821d40a | |
| dump_loop | about 30 | 821d40a | |
| model_sndr | 290 | 624cf42 | |
| decimator_bench | 4 | 624cf42 | |
| decimator_reset | 1 | 624cf42 | |
| decimator_flow | 220 | 624cf42 | on the flow's own two cores |

A whole sign-off run holds 18 modulator_dc runs (three inputs at each corner and three mismatch
samples of each input at tt, the model only without mismatch), six start-up cases and the short
benches at each corner. The aim is 10 CPU-minutes a whole-circuit run and about 200 for the
whole of `.ci/run`, so that CI also lands on a machine with 2 cores; at 419 to 486 CPU-minutes it
would take 3.5 to 4 hours there, and on 8 cores it runs past the 60 minutes allowed, so
`signoff/pending` lists it (run_time).

## Status

The modulator is built with its first-cut memory cell, together with the sinc3 decimator, the
real-number model with its characterisation, and the datasheet. The two later memory cells are
not in the top level, and the drawn S/H of the first cut passes DRC and LVS but fails
sh_transmission on its extraction at every corner. Every row that is not met stands in
`signoff/pending` with its reason.
