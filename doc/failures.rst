Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures are
from the schematic at tt unless the entry says otherwise. Block figures come from scratch decks
and from `signoff sim signoff/sidsm.toml BENCH --corner tt` runs made while each cell was sized;
whole-circuit figures come from modulator_dc runs at tt, and the reltol entry from the sign-off
runs named in the README.

Wide single-finger devices carry the wrong current
--------------------------------------------------
A PMOS of W/L 32u/0.5u drawn as one finger carried 37 uA where 16u/0.5u carried 88 uA (ss, -40 C),
and an NMOS of 32u/0.5u with one finger carried 1.32 times as much as the same width in four
fingers (tt). The kit's PSP binning does not hold past about 10 um a finger. Every device is
now drawn with fingers of at most 8 um, and the devices of one mirror share one finger width.

First memory cell: amplifier gain too low
-----------------------------------------
The first feedback memory cell had a single-stage amplifier with an NMOS mirror load and a DC
gain of 15 to 20. Its input resistance reached 60 ohm at J - 90 uA and 168 ohm in integrator 2,
and the S/H transmission error was 1.05%. A wide-swing cascode on the load raised the gain to
about 50 and brought the error to 0.005%.

Memory capacitor of 7 pF out of reach
-------------------------------------
With 7 pF on each memory gate the first loop could not reach 0.1% within 40 ns with a usable
phase margin, and the first cut used 1.2 pF. Once the memory device was cascoded, the loop
needed its zero lower again, and the capacitor is now 6.5 pF in series with the zero
resistor. The int1 steps of 48 uA that end at ±89 uA still keep a slow tail below that zero,
and sh_step misses 40 ns.

S/H-B1 loses its margin without the pins
----------------------------------------
S/H-A1 samples with the 2 pF input pins on its X node, but S/H-B1 samples in phi2 with the pins
on the dump, and its loop crossed at a higher frequency with about 30 degrees of margin. A
0.8 pF MIM on each integrator-1 X node keeps the crossover of both cells close. Integrator 2
has no such capacitor, because its cells settle on the small node.

Settling read from inside the opening edge
------------------------------------------
settle_ns first took the final gate voltage at the 50% (then 90%) point of the falling sampling
control. The control overshoots by about 20 mV before it falls, and the edge kicks the memory
gate through the switch overlap by 2 to 4% of a small step, so every case read as never
settled. The final value is now taken where the control first leaves its plateau.

Amplifier offsets between S/H-A and S/H-B
-----------------------------------------
The two cells of an integrator share one X node, and each cell's amplifier holds X at vx plus
its own offset. With about 110 uS of conductance at X, a few millivolts of offset difference
change the held current by about 1 uA a cycle, which the loop reads as an input offset. At tt
with three mismatch samples the mean error at +0.25 of full scale was 0.012, 0.05 and 0.078
(nominal 0.007). A cascode NMOS between the memory drain and X cut the conductance at X from
118 uS to 9.6 uS, and the held-current change from 119 to 10.5 nA for each millivolt of offset.

Common mode integrated without bound
------------------------------------
With the cascoded cell, two of nine mismatch runs at tt still failed. The gates of S/H-A1 fell
and those of S/H-B1 rose by about 0.7 mV a period in step, until S/H-A1 cut off near period
100 and its X node left vx by 80 mV. Each integrator has unity gain for the common mode too,
so any common-mode error accumulates. About 1 uA a period is the size that the mismatch
between the DAC units' sources and sinks gives, but the source of the drift was not isolated
by a separate run. The cmff cell now
holds a common-mode feedback pair that compares the held S/H-B gates with the zero-state level
vgj and injects the difference into both X nodes while S/H-A samples, which makes the
integrators leak a few percent a period in common mode only. The nine runs then gave mean
errors from 0.0006 to 0.011. The injected currents are 7 uA at balance, so their p-to-n
mismatch stays near 0.1 uA of differential offset.

Transient step capped at 0.2 ns
-------------------------------
The whole-circuit transient was first run with a 0.2 ns print step, which ngspice also takes
as its largest internal step, so a period cost about 490 time points and 5 s of CPU. With a
2 ns print step the truncation-error control sets the step (about 330 points a period, 3 s of
CPU) and the bitstream is unchanged.

Noise bench read the instantaneous gate voltage
-----------------------------------------------
The first noise estimate integrated the output noise at the memory gate itself and gave about
580 nA sampled per S/H. At high frequency that node sees the zero resistor's noise across the
memory transistor's gate capacitance only, which the hold does not keep: when the switch opens,
charge is shared with the memory capacitor. The sampled quantity is the voltage across the
memory capacitor.

Time step too small at reltol 1e-3
----------------------------------
With reltol at 1e-3 the whole-circuit runs took half the CPU time and gave the same bits over
30 periods, but in a whole sign-off run seven of eighteen modulator runs and one start-up run
stopped with a time step too small (at a pin node or a bias node). More Newton iterations
(itl4 = 100) did not help; a tighter charge tolerance or reltol 2e-4 passed the one case that
was tried again. The runs kept reltol at 1e-4, where none of the eighteen failed, until
modulator_dc took the rerun of the entry Looser tolerances with a rerun after a stop.

Rebuilt memory cell: pins behind the steering switches
------------------------------------------------------
This and the entries after it were met while building the rebuilt memory cell, whose sources are in
commit 3410272 and which is not in the top level (doc/design.rst). Where an entry says "now", it
means that commit.

The rebuilt cell had 57 to 60 degrees of margin alone, with 2.4 pF on X. In the whole circuit at
ss_cold S/H-A1 oscillated near 600 MHz from the first periods on, and a period took 930 time
points instead of 225. The 2 pF of each input pin reaches X1 through a steering NMOS whose
overdrive is about 0.08 V at ss_cold, so above 50 MHz X1 looked resistive, the loop gain stayed
near 12 dB up to 300 MHz (an integrator-1 loop probe with the pins, dac1 and both cells, phases
held static) and the loop crossed near 1 GHz, past the mirror poles. A 2 pF MIM switched onto X1 in
phi2, meant to match the pin for S/H-B1, had the same fault. Each X1 node now carries a 2 pF MIM of
its own, and the probe gives 63 to 82 degrees over the three corners at J - 89 and J + 89 uA.

X at 0.61 V starves the steering switches
-----------------------------------------
The first rebuilt cell had an NMOS input pair and held X at 0.61 V, a long-channel diode level
chosen for the pair's tail and the memory cascode. At ss_cold the NMOS steering switches at that
level conduct 19 uS for 4 um (against 0.93 mS at 0.42 V), so the dac outputs and the pins were left
with almost no path: an integrator-1 run without input drifted in common mode by 17 mV a period
with dac1 toggling, and the dac's PMOS sources delivered 2 uA of their 7. The amplifier now has a
PMOS pair, vx is 0.38 of avdd (0.43 V at ss_cold), and the memory cascode, which did not fit under
that X at both corners, was removed.

Integrator 2 reset below its zero state
---------------------------------------
At ss_cold the integrator-2 S/H-B saturated at reset release and never recovered (short whole
run, 20 periods). The reset level came from a memory replica in xbias fed by the S/H's own ib, so
in integrator 2 it ran at a quarter of the density of its memory and reset S/H-A2 about 0.2 V below
its zero-state gate. Every cell now resets to vz, the integrator-1 memory replica at J density,
which is also the zero-state gate of the quarter-size integrator-2 memory.

Common mode runs away at ss_cold
--------------------------------
With the first rebuilt cell, integrator 2 and then integrator 1 drifted in common mode at ss_cold
until S/H-B saturated (short whole runs, 20 periods). Changing the copy block's reference did not
stop it; the run of integrator 1 alone with dac1 toggling did, and its cause was the steering
above. The copy block was changed all the same: it first compared the held-gate copies with a
PMOS reference current, so its balance point moved with the copies' ratio, which narrow devices
do not hold. It now compares them with the same copies at vz, so the balance is at J whatever the
ratio.

Memory cascode bias scaled with ib
----------------------------------
The first memory cascode bias sat a replica cascode on a resistor fed by the S/H's ib. In
integrator 2 the drop fell to a quarter and put the memory drain near 0.09 V, in triode at
J2 + 22 uA. A bias from the bias block fixed it, and the cascode was later removed (above).

Steering break before make
--------------------------
The first whole-circuit run of the rebuilt cell (tt, +0.25 of full scale) stopped at 14.9 us with a
time step too small at node iinp, 0.8 ns after phi2 rose. c1b was c1 inverted twice more, so at
each falling edge of c1 the pins and dac outputs were connected to nothing for about one inverter
delay, and a floating pin node is where the PSP junction overflow described in the tool notes
starts. clockgen now makes c1 and c1b with a cross-coupled NAND pair, so each closes before the
other opens.

Copy block of integrator 2 at integrator-1 currents
---------------------------------------------------
With integrator-2 copies at half its memory, every current of its copy block equalled that of
integrator 1, and the analog power rose to 2.55 mW at tt (short whole run). The copies are now a
quarter of the integrator-2 memory, and the analog power is 2.42 mW.

Rebuilt cell misses dc_typical under mismatch
---------------------------------------------
The rebuilt cell met dc_corners at tt (0.0013 at +0.25 of full scale), but under the three
mismatch samples of dc_typical it gave mean errors up to 0.134 (dcin = -0.25, sample 2), with the
bit density offset from the first bits on, and the S/H's own transmission row gave 2.9 to 10.2%
under its mismatch samples. The source of the offset, about 3.5 uA at the input, was not found.
Without a memory cascode, the conductance at X turns the offsets between the cells of an
integrator into held-current errors, and the copy block's reference devices are 0.75 um wide;
neither accounts for 3.5 uA on its own estimate. Because dc_typical must stay met, the top level
keeps the first-cut cell, and the rebuilt cell waits for this fault.

Time step too small at phi1
---------------------------
One nominal whole-circuit run of the rebuilt cell (tt, dcin = -0.25) stopped at 1.125 us with a time
step too small at node phi1, the output of the bench's phase driver, with chgtol = 1e-13 and
reltol = 1e-4. It is the junction overflow of the tool notes at another node. Not mended.

First-cut steering phases break before make
-------------------------------------------
In the first-cut clockgen c1b was c1 inverted once more, so at each falling edge of c1 both
steering gates crossed at 0.40 V at ss_cold (scratch whole-circuit run, 8 periods), below the
threshold of the steering NMOS at the X and dump levels, and the pins and dac outputs were left
open for about one inverter delay. The top level now takes the cross-coupled NAND pair of the
rebuilt cell's clockgen, where the lower of c1 and c1b stays above 0.97 V through both edges.
Scratch runs with the NAND pair and chgtol = 1e-13 at ±0.25 of full scale gave a pin swing of
47 mV at ff_hot and 36 mV at tt, where the first cut's sign-off run gave up to 106 and 39 mV over
its three inputs. The sign-off run of commit 8143e6a, without chgtol, gave 104 mV at ff_hot and
36 mV at tt, so the drop at ff_hot came with the charge tolerance, not with the phases.

Charge tolerance still stops the long runs
------------------------------------------
chgtol = 1e-13 makes a whole-circuit run 1.7 to 1.8 times faster (scratch runs of 40 periods at
the three corners: 163 to 98 s at tt, 170 to 94 s at ss_cold, 197 to 117 s at ff_hot), but the
long runs still stop with a time step too small, about 1 ns after phi2 rises while the
comparator decides. The scratch runs of 263 periods gave these results:

=========================================== ================ =================================
options and circuit                         runs             stopped
=========================================== ================ =================================
chgtol = 1e-13                              tt, ff_hot -0.25 both, at 75 and 88 periods
chgtol = 1e-13, cshunt = 1 fF on every node tt, ss_cold,     tt -0.25 at 80 periods, ss_cold
                                            ff_hot ±0.25     +0.25 at 104; the other four were
                                                             ended unfinished
chgtol = 1e-13, itl4 = 4 or 5               tt, ff_hot -0.25 both, at the same time as without
chgtol = 3e-14                              tt -0.25         at 21 periods
chgtol = 1e-13, NAND steering phases        tt, ss_cold,     ss_cold both (177 and 220
                                            ff_hot ±0.25     periods); tt and ff_hot ran
chgtol = 1e-13, NAND phases with a two-     ss_cold -0.25,   0 and +0.25 (213 and 150 periods);
inverter delay in the cross-coupling        0, +0.25         -0.25 was ended unfinished
same, with 10 fF on k, kb and ck            ss_cold ±0.25    both, one at its operating point
=========================================== ================ =================================

The failure is the junction overflow of the tool notes. The steering fix above is kept for its own
sake, and the delay and the extra wire loads were not kept. The sign-off options keep reltol = 1e-4
without chgtol, and modulator_dc reruns a stopped run (next entries). A print step of 5 or 10 ns instead of 2 ns left the CPU time unchanged within 2%, because
the clock edges set the time points, and one ff_hot run with 10 ns stopped. Merging the 31
unit segments of the bias divider and the vbcn0 chain into 4 resistors changed the CPU time by
-4 to +2%, within the spread of the runs, so the divider keeps its units.

Drawn S/H loses about 5% of its signal
--------------------------------------
With the first drawing of the integrator-1 S/H (commit 10887fa), sh_transfer on the extracted
cell gave 7.14, 6.20 and 6.38% over the three mismatch samples at tt, where the schematic gave
0.034 to 0.056% (signoff sim on the circuit of commit dcf1e16). Every sample lost about 5% of
the signal. The next drawing, the present layout/sample_hold.tcl, moved the memory cascodes
beside the memory pair and kept the two gate columns apart, which brought x from 292 to about
250 fF, nm from 200 to 72 fF and the gate coupling from 79 to 35 fF by extraction, and it still
fails sh_transmission at every corner, with the held current always the smaller. The cause is the
sampling clock, not the wiring on x: the extraction couples s onto both memory gates far more
than onto sb, so the half-size dummy switch cancels little of it. The falling edge of s steps each
memory gate, the current step is gm times that, and gm follows the held current, so the step is
a gain error of about the gate step over the memory device's overdrive. This was found with the
extracted cell in integrator 1, with bias, clockgen and the dump as schematics. Not mended: s has
to be wired clear of the memory gates, or sb beside them with the same coupling.

Extracted S/H outlasts a run
----------------------------
Magic extracts every finger as a transistor of its own, so the drawn S/H holds 719 transistors
where the schematic holds 69. One extracted sh_transfer run at tt covered 11 of its 17 input
levels in 24 CPU-minutes, on course for about 36, and a sign-off run allows 30 minutes a run
(where several ran at once, the runs on the drawn cell stopped at that limit). The drawing is
now checked in signoff/sample_hold_drawn.toml (DRC, LVS, extraction and its fault), and the S/H
rows stay on the schematic until the benches' other cells are drawn and the extracted cell runs
in time.

Decimator word wraps at full scale
----------------------------------
A CIC of order 3 by 128 with a 1-bit input is usually given 1 + 3 log2(128) = 22 bits. With bs
mapped to +1 and -1 the gain is 2^21, so a stream of ones gives +2^21, which 22 bits of two's
complement wrap to -2^21. The bench's all-ones case showed it. The integrators, comb delays and
output register are 23 bits, and data is that register sign-extended to 24 bits.

SNDR does not see a missing dac1 unit
-------------------------------------
With one of the four dac1 units removed (tests/faults/dac1_unit_missing.patch), dac1 feeds back
20.95 uA and model_sndr still gives 65.16 dB at tt, above its 64 dB limit (signoff sim on a
patched copy of commit 4d750cc). The 20 uA sine then sits at 0.95 of the smaller full scale,
which the second-order loop still handles, and SNDR is blind to gain. The fault entry aimed at
model_sndr is kept and listed as not caught. The model bench now also prints the tone's amplitude
against 2^21 x 20/28 (model_sndr.gain_error_pct, own row model_gain at 1%), which goes from
0.51% to 32.58% at tt under the same patch (signoff sim on a patched copy of commit 817d218). The
sign-off run of commit bf53665 still failed its faults check: model_gain has no figure at
ss_cold, where the model runs away, so signoff counts the row as failing without the fault and
the entry dac1_unit_missing_gain as unable to catch it. Both entries stand in signoff/pending
until the model holds at ss_cold.

Model misses the gain error at ss_cold
--------------------------------------
At ss_cold and +0.25 of full scale the whole circuit reads a weighted mean of 0.2809 and the model
0.2496, so agreement is 0.031 against 0.01 (modulator_dc, signoff sim at commit 0b9dde3). The
whole circuit's error is a gain error of about 12%, seen at -0.25 as well. The model's block
decks show a pin-path gain of 1.104 at ss_cold and 1.031 at tt, where the whole circuit reads
within 0.001, so the pin path alone does not explain the loop's gain. The model takes the pins
at unity, and the cause is open (signoff/pending, sidsm:spec:agreement).

Noise bench operating point at ss_cold
--------------------------------------
At ss_cold the noise bench stopped at its first operating point in the phi1 state, where S/H-B
is held at its zero-state gates through 1 Gohm and the 1 uA test current is on at X. Dynamic
gmin stepping, true gmin stepping and source stepping failed, every node was NaN at the end,
and the transient op after them stopped with a time step too small. Every later op and noise
analysis in that state failed the same way but one, which came through the transient op. Its
result is wrong, because 10 us of transient leaves a gate held through 1 Gohm on 6.5 pF near
0 V instead of the 0.5 V it is held at.

The phi1 state converged at tt and ff_hot, and at ss_cold without the holds. With the holds
and damped Newton steps (option nodedamping) it converged through gmin stepping at zero test
current, but never with ±1 uA or ±0.1 uA on. More gmin or source steps, noopiter, itl1,
itl2 = 200, gminfactor = 3, rshunt = 1e12, nodesets on every node taken from the converged
state, and a .dc sweep of the test current from zero did not help.

The bench now damps Newton steps, and it takes the transfer from the test current at X to the
held value with tf at zero current, as the transfer from itestp less that from itestn, instead
of the difference of two ops at ±1 uA. The transient op is turned off (optran 1 1 1 0 0 0), so a
failed operating point stops the bench instead of giving a figure. `signoff sim
signoff/sidsm.toml noise --corner CORNER` gave these figures:

=========== ======================== ===================
corner      inband_na before (nA)    inband_na now (nA)
=========== ======================== ===================
tt          6.895                    6.8948
ss_cold     no figure                6.5936
ff_hot      8.182                    8.1852
=========== ======================== ===================

At tt the sampled noise of S/H-A moved from 72.143 to 72.177 nA and that of S/H-B from 70.502
to 70.462 nA. At ss_cold the figure misses the 6 nA row, as it does at the other corners.

Dump loop with almost no margin
-------------------------------
dump_loop, the first bench that opened the dump's loop with the pins, both dacs, the copies and the
comparator on its node, gave 20.8 degrees at tt, 43.0 at ss_cold and 1.05 at ff_hot, and the dump
drew 48.8, 39.4 and 118.7 uA. The pole at g (0.15 pF) sat above the dump node's own pole (about
5 pF with the pins on it), and at ff_hot M7 and M9 conducted 93 and 78 uA at rest. C2 is now
60 x 60 um (about 5.4 pF), M7 4/1 um, M8 0.5/4 um and M16 1 um wide, which gives 67.2, 65.1 and
92.6 degrees and 36.8, 35.5 and 38.4 uA (`signoff sim signoff/sidsm.toml dump_loop --corner
CORNER`, commit 15c202c; doc/design.rst, Dump node loop).

Per-device noise from ngspice's noise2 plot
-------------------------------------------
The integrated contributions of the kit's OSDI devices in the noise2 plot (onoise_total_DEVICE)
came out in volts against a total of 7e-5 V, so they cannot be summed. The noise bench now writes
each device's output spectrum and scripts/measure.py integrates it between points with a power
law, which reproduces ngspice's own integrated total to 0.01%.

Looser tolerances with a rerun after a stop
-------------------------------------------
Because no setting was found that keeps the long runs from stopping, modulator_dc now runs its
transistor deck at reltol 1e-3 with chgtol 1e-13 and, when that run stops with a time step too
small and nothing else, runs it again at reltol 1e-4 without chgtol. The options go on a line
after the corner's header in that deck alone, and [spice] keeps reltol 1e-4, because chgtol
there upsets the model's comparator characterisation. Any other failure, and a stop in the
second run, still fails the bench. The bench prints the tolerances that gave its figures
(tolerance_reltol, tolerance_chgtol), the number of runs and the CPU seconds of each.

A middle run at reltol 1e-4 with chgtol 1e-13 was left out. Such runs stopped too in the scratch
runs above, and three runs in a row could cost nearly twice a baseline run, close to an hour at
ff_hot, where a baseline run takes about 30 CPU-minutes. The bench is allowed 60 minutes, because a
looser run that stops late is followed by a whole baseline run. `signoff sim signoff/sidsm.toml
modulator_dc --corner CORNER --at dcin=DCIN --samples 0` gave these figures, the baseline at commit
3fe6134 and the looser run at commit 14cf03f, where neither looser run stopped:

=============== ============= ============= ====================== ======================
corner, dcin    bit_mean      bit_mean      CPU s of the bench     CPU s of the bench
                (1e-4)        (1e-3)        (1e-4)                 (1e-3; transistor run)
=============== ============= ============= ====================== ======================
tt, +0.25       0.25085       0.25097       1352                   491; 377
ss_cold, -0.25  -0.28149      -0.28113      1477                   540; 419
=============== ============= ============= ====================== ======================

The bench's CPU time (user and system, from `/usr/bin/time`) includes about 2 minutes of the
model's characterisation. The transistor run is 3.2 to 3.3 times faster, and the figures differ by
0.00012 and 0.00036. The analog power agreed to five digits, and pin_swing_mv moved from 35.77 to
36.96 mV at tt and from 90.55 to 92.90 mV at ss_cold, both far over the 20 mV row. KLU in the
looser run at tt took 409 CPU seconds against 377 without it, so the deck leaves it out.

The other inputs at commit 14cf03f (`signoff sim signoff/sidsm.toml modulator_dc --corner CORNER
--samples 0`, several runs at once on a loaded machine) gave these runs:

=============== ======================================= =========== ===========
corner, dcin    looser run                              CPU s       CPU s
                                                        (1e-3)      (1e-4)
=============== ======================================= =========== ===========
ff_hot, +0.25   finished                                550
ff_hot, 0       stopped at 19.58 us, node iinp          343         2021
ff_hot, -0.25   stopped at 23.98 us, node iinp          467         2068
ss_cold, 0      stopped at 16.36 us, node iinp          407         1749
tt, -0.25       finished                                443
tt, 0           stopped at 14.60 us, node iinp          278         1398
ss_cold, +0.25  finished                                481
=============== ======================================= =========== ===========

So four of the nine looser runs stopped, each late in the run and at the pin node, and the
reruns at ff_hot took 34 to 35 CPU-minutes, which with the part run and the model's
characterisation brought one bench run to 44 minutes. At ff_hot the looser run read a pin swing
of 47.66 mV at +0.25, and the reruns at reltol 1e-4 read 103.45 and 103.61 mV at 0 and -0.25.
Those are different inputs, and the noise bench's run with the resized dump at reltol 1e-4 read
43.9 mV at +0.25, so the two tolerances have been compared on the pin swing only at tt and
ss_cold, where they agree within 3%.

Quantizer bench on the bias block
---------------------------------
With benches/fixture.sp and the bias block in place of the ideal vx, vcrf and bias sources, the
quantizer bench gave 1000 ns at ss_cold in both cases (scratch run of the deck of commit 1940e6c
with more vectors saved and the earlier -20 uA first input). The comparator and its bias were not
the cause. S/H-A2 sampled the -20 uA first input and, one period later, the +200 nA input, but its
memory capacitor, charged through the zero resistor, still lagged the gate at the end of that phi1.
Its held differential came out at -0.09 mV, where a run that started from -2 uA held +0.40 mV, so
the copy reached the comparator with the wrong sign. The S/H kept about 0.5 mV of the 63 mV step,
about 1%, which is the slow tail that sh_step reports for the first-cut cell. The landed deck with
an ideal vx of 0.45 V (the bias block gives 0.42 V at ss_cold) had passed.

A first decision at ∓2 uA instead gave resolve_ns 1.27 at tt, 1.36 at ss_cold and 1.29 at ff_hot
(commit 1940e6c), but resolve_ns is defined after a -20 or +20 uA decision, so the deck keeps those
inputs and the row is missed at ss_cold until the S/H settles. With the resized dump the deck gave
1.19 ns at tt, 1000 at ss_cold and 1.23 ns at ff_hot (`signoff sim signoff/sidsm.toml quantizer
--corner CORNER` at commit 0b39b14).

Start-up bench shortened
------------------------
bias_startup simulates the whole modulator, because the X nodes stay near vx only while the loop
keeps the integrator states bounded. Each case ran a 2 us reference from the working point and
then the supply ramp with 6 us after it, at about 5 s of CPU a period like a whole-circuit run
(tt, 10 ns ramp: 396 CPU seconds, settle_us 2.2824). The reference's targets, the integrator
currents averaged over its last period, moved by less than 0.05% between 0.8 and 2 us of that
run, and settle_us did not change, so the reference now runs 1 us. The 6 us after the ramp stay,
because ss_cold with the 10 us ramp needs 5.87 us and a shorter window would print 1000 there.
The looser tolerances of modulator_dc ran the tt case in 127 CPU seconds, but moved settle_us to
1.9894 us, so the bench keeps the sign-off options.

Rf as the load: Rf with its gate at avss does not hold gm_pair x Rf
-------------------------------------------------------------------
This and the entries after it were met while building the memory cell with Rf as the first-stage
load. With each Rf half a triode PMOS whose gate sat at avss, gm_pair x Rf was 10.4 at ss_cold,
6.9 at tt and 5.3 at ff_hot (fmc_loop, tail at 8 ib), because the pair's gm rises in the cold while
Rf's conductance falls with the higher threshold. The crossover followed, 2.3 to 1 over the
corners. Rf's gate now comes from a PMOS diode from cm carried by ib / 32, so that Rf runs in weak
inversion at the diode's gate-source voltage. With the tail at 8 ib the product then held 13.9 to
17.7, but with the tail at 4 ib it moved 9.9 to 20.1 again, and the cause was not traced.

Rf as the load: a zero that follows gm1 leaves no margin at both ends
---------------------------------------------------------------------
With the zero resistor's gate on the memory gate, the crossover stayed within 27 to 33 MHz over
J ± 90 uA at tt, but the margin fell at J + 90 uA (zero at 20 to 23 MHz against a crossover near
28 MHz) and, with a larger ratio, at J - 90 uA (the memory gate's pole, the zero resistor against
about 150 fF on the gate): 11.6 to 62.5 degrees over the cases at tt. The product of the two
ratios, crossover over zero and gate pole over crossover, is CM over the gate's capacitance, about
33, and gm1 spans 2.2 to 1, so no single ratio fits both ends. A second triode NMOS with its gate
on vz is now in parallel, so that the zero follows the square root of gm1.

Rf as the load: the first stage's pole limits the crossover
-----------------------------------------------------------
The first stage's output node sees Rf (about 6 to 8 kohm) instead of a diode, and its pole lies at
150 to 310 MHz over the corners. With the zero and the mirror, gate and sampling-gate poles the
loop loses about 40 degrees at 60 MHz, so the margin reaches 60 degrees only below about 40 to 45 MHz, and the cells
without the pins, which cross 1.2 to 1.4 times higher, fall to 42 to 51 degrees. Shortening the
PMOS mirror (2/0.5 instead of 4/1 um) gave 5 degrees. A smaller pair (24/0.5 um), a smaller TG
in Rf and a lower gm_pair x Rf (5 instead of 13) with a wider gain stage did not raise the margin.
Not mended: fmc_stability is missed (41.9 degrees at ss_cold).

Rf as the load: the held charge settles through the zero and slews
------------------------------------------------------------------
sh_step prints 1000 at every corner. Integrator 1 settles as a single pole of about 8 to 10 ns,
which is 1/(pi fc) at the crossover of 30 to 40 MHz, and is 0.1 to 1.7% away at the end of the
phase. Integrator 2 slews for about 35 ns and then overshoots by 6%: its gain stage idles at about
2 uA against a 1.25 pF memory capacitor and a 0.2 V step. The plan's second stage at a fifth of the
rebuilt cell's current does not count the slew current that the 5 pF memory capacitor needs,
about 50 uA for 0.1 V in 10 ns. A wider gain stage with a lower gm_pair x Rf kept the margin and
lowered the amplifier gain to 58 to 134, where Rin of integrator 2 reached 130 ohm. Not mended.

Rf as the load: the pair's tail at 8 ib breaks the power budget
---------------------------------------------------------------
With the pair at four times the rebuilt cell's current (tail 8 ib, 112 uA) one integrator-1 S/H
drew 755 uA at tt (sh_transfer), and the top level would have drawn about 2.6 mW. The tail is now
4 ib, and the S/H draws 616 uA.

Rf as the load, second attempt: margin met, settling and Rin lost
-----------------------------------------------------------------
In the first attempt the cells without the pins had 42 to 51 degrees of margin. The loop's phase
at the crossover of the worst case (integrator 1, J, ss_cold, 56 MHz) split into about 26 degrees
in the first stage, 14 in the gate pole, 14 in the zero's residue and the v1 node, and 87 in X.
The cells with the pins kept more margin at the same crossover because the pin's 2 pF behind its
steering switch gave X about 20 degrees of lead. The gate zero alone cannot give more, since the
gate pole falls with the zero, and CM over the gate's capacitance is about 18 in effect.

Three changes together gave 61.2 to 65.0 degrees over all nine cases at the three corners
(fmc_loop, `signoff sim signoff/sidsm.toml fmc_loop --corner tt,ss_cold,ff_hot`):

- Each cell puts 1 pF (32 x 32 um MIM) of X behind a triode NMOS of 1/0.5 um with its gate at
  avdd, a quarter of that in integrator 2. Alone, an ideal 2 pF behind 1 kohm on each X raised
  the worst case at ss_cold by 9 degrees in a scratch deck; 1 pF a cell behind 1/0.5 um gave 3
  degrees more than behind 2/0.5 um.
- Rf's gate diode MRG now has Rf's length (4/0.5 um at ib / 4 instead of 1/6 um at ib / 32), so
  that it is weakly inverted and Rf tracks the pair. gm_pair x Rf went from 9.9 to 20.1 over the
  corners to 7.5 to 12.5. Shortening Rf to 0.25 um instead lowered it at tt and ff_hot only
  (9.9 and 6.4) and left it at 18.3 at ss_cold.
- Rf is wider (5.75/0.5 um) with a TG of 8 and 16 um, and the zero resistors are 1.33/1 um. The
  first-stage pole is at 197 to 334 MHz, 4.4 times the highest crossover at ss_cold.

The cost is settling and Rin. The crossover at J - 90 uA with the pins fell to 21 to 29 MHz, and
sh_step at tt, ss_cold and ff_hot now leaves integrator 1 7.0 to 10.0% and integrator 2 3.7 to
11.1% from its final value at the end of the phase (0.1 to 1.7% and 6.6 to 8.5% before). The held
value settles with a time constant of about 17 ns at tt, the closed-loop pole near the gate zero.
With the zero resistors back at 2/1 um the crossover fell to 18 to 30 MHz at ss_cold and the margin
to 59.6 degrees, so that does not help. The lower first-stage gain raised Rin: integrator 2 at
J2 - 22 uA reaches 48.6, 30.9 and 79.7 ohm at tt, ss_cold and ff_hot. Longer PMOS mirrors in
integrator 2 (1/1 um) with a narrower Rf brought ff_hot to 61.6 ohm and cost 6 degrees at ss_cold.
In integrator 2 the second stage sets Rin: at ff_hot and J2 - 22 uA, M2 sits at 0.39 V against a
saturation voltage of 0.30 V (gds 0.93 uS, against 0.16 uS in M3). Loads and gain stage twice as
wide in integrator 2 brought Rin there to 49 ohm, but the first-stage pole fell to 148 MHz at
ss_cold and the margin to 52.4 degrees, also with the zero resistors back at 0.5/1 um. Not mended:
sh_settling and fmc_rin need a higher crossover and more second-stage gain, which this topology
has not given together with the margin.

Under mismatch, sh_transfer at tt gives 0.60, 1.17 and 1.12% over the three samples (0.136%
nominal). The new devices shift every later draw, so these samples are not the draws of the first
attempt. The X port's conductance is unchanged (69 uS at J + 90 uA at tt), and the error was not
split by device group. A memory device of 24/2 um (6/2 um in integrator 2) at the same W/L brought
that conductance to 54 uS at tt in a scratch deck, still over the 30 uS budget, and its gate's
capacitance took the margin to 51.5 degrees and Rin to 82 ohm, so it was not kept. Not mended.

With the second sizes the noise bench stops at tt: the operating point in phi1, with S/H-B held
through 1 Gohm, fails through gmin and source stepping, and noise and noise_stretch get no figure
(`signoff sim signoff/sidsm.toml noise --corner tt`). A scratch copy of that deck with the first
sizes of fmc and the new fmc2 converged (71.8 nA sampled by S/H-A), and with the new fmc without
CXR and MXR it failed again, so the change to Rf, MRG and the zero resistors moves the deck off
its convergent path, as at ss_cold before. Not mended.
