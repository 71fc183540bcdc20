Design
======

sidsm is a second-order switched-current delta-sigma modulator. Two delaying SI integrators, each
made of two current-mode sample-and-holds on one pair of X nodes, realise a1 = a2 = 0.5 and
b1 = b2 = 1 with integrator 2 scaled by 0.25. Full scale is the dac1 current of 28 uA, mirrored
from the 14 uA that the host feeds into pin iref. The top level carries the first-cut blocks
described first. Two later memory cells are described after them, and neither is in the top
level: the rebuilt cell of commit 3410272, which misses dc_typical under mismatch, and the cell
with Rf as the first-stage load of commit 6d2a8a2, which misses sh_transmission under mismatch,
sh_settling and fmc_rin. Figures come from the schematic.

Blocks in the top level
-----------------------

================ ================================================================================
block            as built
================ ================================================================================
fmc              Memory NMOS of 34/0.35 um in 16 fingers, cascoded by 32/0.4 um, fed by a J source
                 of 176 PMOS units (11 ib, 154 uA in integrator 1) with its rppd degeneration. A
                 PMOS pair in weak inversion with separate tails senses X against vx; Rf, a triode
                 PMOS with an always-on TG, joins the two tails. A wide-swing cascoded NMOS mirror
                 drives the gate through an NMOS switch with a half-size dummy. The memory capacitor
                 is 6.5 pF in series with a 1.5 kohm rppd zero, shorted in hold.
xbias            The ib diode (16 units), a memory-finger replica at J/16 for the zero-state level
                 vgj, and the gate biases of the mirror cascode and the memory cascode.
cmff             Two-finger copies (1/8) with cascodes for the next integrator or the comparator,
                 common-mode feed-forward from a one-finger sense pair, and common-mode feedback that
                 compares the held gates with vgj and injects the difference into X while the other
                 S/H samples.
sample_hold      Two fmc, their xbias, the cmff and the bias filter capacitors.
integrator       S/H-A and S/H-B on one pair of X nodes, with S/H-B's common-mode feedback steered in
                 phi1.
dac_unit         1-bit cascoded current DAC: two PMOS sources of 7 uA and one NMOS sink of 14 uA
                 switched between the outputs.
dump             A regulator that holds the dump node at vx: a PMOS pair drives an NMOS sink and a
                 PMOS source through followers.
comparator       Current comparator: the inputs enter diode-connected NMOS with PMOS bias, a
                 cross-coupled PMOS latch is reset in phi1 and released at phi2 rise, and a
                 set-reset output stage drives the register.
bias             iref mirrors with cascodes for every ib and the dac biases, and vx (10/27 of avdd)
                 and vcrf from a divider.
clockgen         Switch phases from phi1, phi2 and rst on dvdd: early-opening sampling phases, the
                 steering phases c1 and c1b, the comparator reset and the register clock. c1 and
                 c1b come from a cross-coupled NAND pair, so each closes before the other opens and
                 no pin or dac output is left open at an edge.
================ ================================================================================

The first circuit's failures and the review that followed are in doc/failures.rst and
doc/design_review.rst. Its figures over the corners are in the README.

Noise of the first-cut cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench ties the holding S/H's memory gates to their sampled levels through noiseless
1 ohm resistors, so that the cell under test samples near J (a tie of 1 Gohm let them sag), and
prints the memory currents of both cells at their sampling states. With dac1 holding 0 the
S/H-A1 cells sample J + 5 and J - 51 uA at tt (J = 153 uA), and the S/H-B1 cells J - 6 and
J + 51 uA. The breakdown groups every device's share of the integrated output noise and refers it
to the input like the total (nA rms sampled by each S/H, ``noise_breakdown.txt``):

===================== ============= ============= =============
group                 tt (A1, B1)   ss_cold       ff_hot
===================== ============= ============= =============
memory, its cascode   29.6, 35.6    27.9, 36.2    31.7, 34.8
and switch
zero resistor         30.9, 39.2    28.8, 40.2    33.3, 38.0
amplifier pair, tails 23.9, 17.9    18.1, 15.9    29.1, 19.3
and Rf
loads and mirrors     19.0, 13.7    14.7, 12.4    22.6, 14.5
holding S/H           35.6, 32.0    35.0, 29.4    36.2, 35.4
J source and xbias    13.0, 13.8    10.6, 11.6    15.7, 16.6
dac, pins and bias    14.8, 5.0     13.6, 4.5     15.9, 5.4
rest (copy block,     3.3, 1.2      3.2, 1.1      3.5, 1.2
reset switches)
total                 66.5, 67.4    60.7, 66.0    72.8, 69.3
in band               6.55          6.37          6.79
===================== ============= ============= =============

ngspice's integrated per-device noise (the noise2 plot) is wrong for the kit's OSDI devices,
so the bench writes the spectrum of every device and the script integrates it with a power law
between points, which reproduces ngspice's own total to 0.01%.

Dump node loop
~~~~~~~~~~~~~~

The dump's regulation loop runs through the common-gate M6 into node g, the follower M15 to sg,
and the shunt M7 and the level-shifted source M9 back to the dump node, with the pair's trim loop
around it through the gate of M6. dump_loop opens the loops at sg, where every path passes, and
at the gate of M6 (vg), where only the trim loop does, and reads each return ratio by double
injection with the pins, both dacs, both integrators' copies and the comparator as in phi2. As first drawn the loop had 21 deg at tt and 1 deg at ff_hot, because
the g pole (0.15 pF) sat above the dump node's own pole (about 5 pF with the pins on it), and the
dump drew 49 uA at tt and 119 uA at ff_hot, where M7 and M9 conducted 93 and 78 uA at rest.
C2 of 5.4 pF puts the crossover at 2 to 6 MHz. A 0.5/4 um M8 lifts h by a larger vsg and a
4/1 um M7 lifts sg, so that M9 is off at rest up to ff_hot, and M16 takes half its current.

========================= ======= ======= =======
figure                    tt      ss_cold ff_hot
========================= ======= ======= =======
margin at sg (deg)        67.2    65.1    92.6
crossover at sg (MHz)     4.43    6.08    2.30
margin at vg (deg)        88.6    89.3    101.1
crossover at vg (MHz)     1.38    1.49    0.24
avdd current (uA)         36.8    35.5    38.4
========================= ======= ======= =======

In the whole circuit at +0.25 of full scale (modulator_dc, one run a corner) the resized dump drew
36.8, 35.5 and 38.4 uA at tt, ss_cold and ff_hot, with mean errors of 0.0007, 0.0311 and 0.0006
and pin swings of 36.4, 92.1 and 43.9 mV, against 35.8, 90.6 and 104.0 mV, the worst over the
three inputs, in the sign-off run of the first-cut dump.

The copy block has no continuous common-mode loop: its feedback compares the gates of the
holding S/H, which do not move while its current reaches X, so it acts once a period and has no
phase margin to print.

Drawn sample-and-hold
---------------------

The integrator-1 sample-and-hold of the top level is drawn by layout/sample_hold.tcl, a Magic
script that places the kit's devices in rows, runs each net along a metal-3 track above its row
and joins the rows through a band of metal-4 columns. The cell is
236.7 x 249.1 um (58,981 um2). The memory NMOS of the two cells are interdigitated a b b a,
eight times, with a dummy at each end, inside an avss guard ring, and each memory cascode sits
beside them. Each memory capacitor is drawn as eight units of 22 x 24.75 um, because the kit's
MIM generator stops at 30 um a side, and the units of the two capacitors alternate in two rows
in common centroid. The J source of 176 fingers is drawn as two halves, and every rppd as 10 um
bars in series, which LVS merges. An avss ring closes the core, and every port is labelled on
metal 3 in the top cell.

The schematic that LVS compares is build/sample_hold.spice without the leaf cells' wire-load
estimates, which the extraction replaces. signoff/sample_hold.toml runs DRC, LVS and the
capacitance-only extraction, and its planted fault, one memory capacitor drawn at half size
(tests/faults/memory_cap_half.patch), fails LVS. Magic extracts every finger as a transistor of
its own, so the extracted cell holds 719 transistors against the schematic's 69, and a bench on
it runs many times longer.

Rebuilt memory cell
-------------------

In commit 3410272 the cells below replace fmc, cmff and xbias, add fmc2, cmff2, sample_hold2 and
integrator2, and change bias, dump and clockgen. The cell (``fmc`` there) is a second-generation current memory with a local amplifier. In the sampling
phase the amplifier holds X at vx and drives the gate of the memory NMOS MM through a transmission
gate, so the whole sample flows into MM. In the hold phase the gate is held on the memory capacitor
CM and the drain current of MM is the output. MM's threshold cancels because the same device
samples and delivers.

================ =========================================== ===========================
device           role                                        integrator 1 (``fmc``)
================ =========================================== ===========================
MJ, RJ           J source, 11 units of ib, degenerated       154 uA, 0.15 V on RJ
MM               memory, drain on X                          6/0.5 um, gm/ID 6.7 at J
CM               memory capacitor                            40 x 40 um MIM, 2.4 pF
MRZ              loop zero, triode NMOS with its gate at vz  about 3 kohm
MZ               shorts MRZ in hold                          2/0.13 um
MI, MR           PMOS input pair, X against vx               8/0.3 um, 14 uA each
MT, RT           pair tail, two units of ib                  28 uA
ML, M2           NMOS mirror into the gain stage, 1:6        0.5/0.13 um per finger
M2C              gain-stage cascode, gate vbnc               3/0.25 um
MRF, MFN, MFP    Rf, a triode PMOS in series with a TG       0.3/8 um, 0.5/0.13 um
MLR, M4, M5, M3  reference-side mirrors, the load of M2      1:1 NMOS, 1:6 PMOS
M3C              load cascode, gate vbpc                     6/0.25 um
MSN, MSP         sampling transmission gate                  2 and 4 um
MDN, MDP         half-size dummies                           1 and 2 um
MRN, MRP         reset to vz                                 2 and 4 um
================ =========================================== ===========================

The MI side of the pair drives the diode ML, and M2 mirrors it six times into the output node V1.
Rf sits between V1 and the gate of M2 as in "4th-Order Switched-Current Multistage-Noise-Shaping
Delta-Sigma Modulator With a Simplified Digital Noise-Cancellation Circuit" (IEEE Access, 2020),
Section II.B, equations 19 and 20. The input device MI senses X at its gate, so no sample current
flows in Rf or in the amplifier. The MR side drives M3 through two mirrors, so the output current
is six times the pair's differential current. X sits at vx within the pair's offset, which keeps
the pins, the dump node and both cells of an integrator at one level.

The integrator-2 cell (``fmc2``) is the same circuit with MM at 1.5/0.5 um, so that at
J2 = 38.5 uA its memory runs at the density and overdrive of the integrator-1 memory at J, and with
an Rf four times longer. Its amplifier runs at a quarter of the current.

Levels
~~~~~~

vx is 0.38 of avdd (0.43 V at ss_cold, 0.46 V at tt, 0.50 V at ff_hot). The X level is a compromise
of three stacks. The steering switches that move the pins and dacs between X and the dump are
NMOS, and at ss_cold a 4 um switch conducts 0.93 mS at 0.42 V but 19 uS at 0.61 V. The PMOS pair's
tail needs about 0.15 V above the pair's source. MM needs its saturation voltage at J + 89 uA,
about 0.3 V at ff_hot. The memory cascode of the first version did not fit under this X and was
removed; MM's drain conductance, about 25 uS at 0.5 um, is what the pair offset then acts on.

Node voltages while sampling, in volts, with the cell at both ends of its current range
(integrator 1 at J - 89 and J + 89 uA, integrator 2 at J2 - 22 and J2 + 22 uA).

========== ========== ======= ======= ======= ======= ======= ======= =======
cell       corner     current X       vx      gate    G2      n2      nt
========== ========== ======= ======= ======= ======= ======= ======= =======
fmc        ss_cold    J - 89  0.438   0.434   0.464   0.677   0.249   0.978
fmc        ss_cold    J + 89  0.440   0.434   0.660   0.676   0.259   0.978
fmc        ff_hot     J - 89  0.483   0.502   0.386   0.565   0.311   0.943
fmc        ff_hot     J + 89  0.492   0.502   0.601   0.560   0.419   0.947
fmc2       ss_cold    J2 - 22 0.436   0.434   0.533   0.622   0.117   0.945
fmc2       ss_cold    J2 + 22 0.437   0.434   0.697   0.622   0.123   0.946
fmc2       ff_hot     J2 - 22 0.478   0.502   0.417   0.454   0.222   0.869
fmc2       ff_hot     J2 + 22 0.480   0.502   0.621   0.453   0.234   0.870
========== ========== ======= ======= ======= ======= ======= ======= =======

The gate reaches 0.70 V in fmc2 at ss_cold, so every switch on it is a transmission gate. At
ff_hot X sits 10 to 24 mV below vx: the mirrors of the two pair sides run at different drain
voltages, and the pair makes up the difference. At J - 89 uA and ff_hot V1 (the gate, 0.39 V)
leaves M2C about 0.08 V, which lowers the amplifier's gain there.

Loop
~~~~

The loop runs from X through the amplifier to the gate and back through MM to X. X is an
integrating node. Each integrator-1 X node carries a 2 pF MIM of its own, because the pins reach X
through steering switches of a few kilohm at ss_cold and cannot be counted on above 50 MHz.
Integrator 2 carries no pins, and its cells close on about 0.25 pF, a 0.07 pF MIM included, which
matches their quarter transconductance.

The amplifier drives the gate through CM in series with MRZ. Its transconductance Gm, six times
that of the pair, is about 1.7 mS into a few hundred kilohm. Below the zero the gate follows
Gm/(s CM) and the loop has two integrating nodes. MRZ puts the zero near 22 MHz, above which the
gate follows Gm RZ and the loop crosses over as a single pole at fc = gm1 Gm RZ/(2 pi CX). fc
follows gm1, from about 45 MHz at J - 89 uA to about 165 MHz at J + 89 uA. MRZ is a triode NMOS
whose gate sits at vz, a replica of the integrator-1 memory gate at J, so its resistance follows
1/gm1 over process and temperature and fc/fz holds at the corners.

========================= ==================== ================================
node                      capacitance          pole or zero
========================= ==================== ================================
X, integrator 1           2.2 pF               integrator, gm1 0.44 to 1.37 mS
X, integrator 2           0.25 pF              integrator, gm1 0.15 to 0.36 mS
memory gate               2.4 pF with MRZ      zero near 22 MHz
V1                        about 40 fF          above 1 GHz into MRZ and the TG
G2 (ML, M2)               about 25 fF          near 1 GHz
G4 (M5, M3)               about 40 fF          near 700 MHz, half the signal
========================= ==================== ================================

The mirror poles set the margin at J + 89 uA, and fc/fz sets it at J - 89 uA. With the bias
block, the margin is 60 to 68 degrees for fmc and 67 to 70 degrees for fmc2 over the three corners
and both ends of the current range (scratch loop decks). fmc_loop gives the figures that the
sign-off judges, with the pins, the other S/H and the copy block on the node.

Rf and its gate
~~~~~~~~~~~~~~~

Rf connects V1, which follows the memory gate between 0.39 and 0.70 V, with the gate of M2, 0.45 to
0.68 V. Its gate is at avss, so its overdrive is the higher of those two levels less its threshold,
and it conducts 0.02 to 0.9 uS over the corners and the current range (1 to 50 Mohm). The
transmission gate in series conducts 4 to 200 uS and so stays below 2% of Rf at every corner.
Because Rf is above the cascoded output resistance at these levels, the amplifier's DC gain, and
with it the input resistance, is set by M2C and M3C. Rf shunts M2 at low frequency. A PMOS of
useful conductance would need its higher terminal above about 0.75 V at ss_cold.

Noise
~~~~~

A cell samples gm1 sqrt(kT/CM) times an excess factor F for the amplifier, the J source and MRZ.
With gm1 = 0.85 mS at J and CM = 2.2 pF at ff_hot, that is 41 nA sqrt(F), and the in-band part of
the two integrator-1 S/Hs is one cell's sampled noise over 16. The noise bench gives 114 and 95 nA
sampled by S/H-A1 and S/H-B1 at tt, an excess F of about 7, and 9.7 nA in band against the 6 nA
of the specification. The amplifier's input noise reaches the memory through the 2.2 pF on X,
as a current that rises with frequency up to the loop bandwidth, and it dominates F.

Rebuilt sample-and-hold and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sample-and-hold (``sample_hold``, ``sample_hold2`` for integrator 2) holds two cells, their bias
(``xbias``) and the copy block (``cmff``, ``cmff2``). xbias mirrors the S/H's ib into the gates of
the output cascodes. The copy block delivers the differential held current through copies of the
memory (one eighth in integrator 1, one quarter in integrator 2), with the common mode taken out
by a sensed replica (feed-forward). It also compares copies at the held gates with the same copies
at vz and feeds the difference back into X while the other S/H samples, so that integrator 1 leaks
about 1/8 and integrator 2 about 1/4 of its common mode a period and no differential signal.
Because the reference is the same device at the zero-state gate, the common mode settles at J
whatever the copy ratio.

The bias block mirrors iref into every ib and the dac biases, divides avdd into vx, and makes vz
(a 0.55/0.5 um NMOS diode at 14 uA, the integrator-1 memory at J density). vz is the reset level
of every memory gate and the gate of every MRZ.

Rebuilt dump node
~~~~~~~~~~~~~~~~~

In phi2 the pins, both dacs and the unused copies are steered to the dump node, which a small
regulator holds at vx: a PMOS pair compares the node with vx and drives an NMOS sink and a PMOS
source through followers.

Rebuilt steering phases
~~~~~~~~~~~~~~~~~~~~~~~

clockgen drives the steering switches with c1 and c1b from a cross-coupled NAND pair, so that at
each edge one side closes before the other opens and no pin or dac output is ever left without a
path.

Status of the rebuilt cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from `signoff sim` runs of the benches on the rebuilt cells (commit
3410272, schematic) and from the partial sign-off run that was stopped when dc_typical failed.

=================================== =================== ========== ========== ==========
row                                 figure              tt         ss_cold    ff_hot
=================================== =================== ========== ========== ==========
fmc_stability (60 deg min)          phase_margin_deg    61.9       58.1       58.4
fmc_rin (30 ohm max, own)           rin_ohm             41.5       32.6       116.7
sh_transmission (0.5% max)          error_pct           0.24
sh_settling (40 ns max)             settle_ns           39.5
quantizer_resolve (20 ns max)       resolve_ns          1.39
noise (6 nA max)                    inband_na           9.67
dac_full_scale, dac_compliance      fs_error_pct,       0.25,
                                    compliance_pct      0.095
analog_power (2.5 mW max)           analog_power_mw     2.36
dc_corners (0.02 max), +0.25 FS     mean_error          0.0013
pin_swing (20 mV max, own)          pin_swing_mv        20.6
=================================== =================== ========== ========== ==========

Under the three mismatch samples of dc_typical at tt the mean error reached 0.134 (dcin = -0.25,
sample 2), 0.035 (+0.25, sample 1) and 0.015 (-0.25, sample 3), against 0.02. The bit density of
sample 2 sat 0.0625 low from the first bits on, a static input offset of about 3.5 uA; its source
was not found in this round. One nominal run (tt, dcin = -0.25) stopped at 1.1 us with a time step
too small at node phi1. In the sign-off configuration of the S/H, the three mismatch samples of
sh_transfer gave 2.9 to 10.2% on the schematic. The integrator-1 S/H was drawn in Magic Tcl for
this cell (110 x 170 um, DRC clean, LVS match, the half-size memory capacitor fault caught by LVS),
and that layout is kept with the cell in the same commit.

Memory cell with Rf as the first-stage load
-------------------------------------------

The cell below follows the revised plan, with Rf as the load of the amplifier's first stage. It
keeps the rebuilt cell's memory, switches, copy block and levels, and replaces its amplifier. It
is not in the top level: it meets fmc_stability at the three corners, but misses sh_transmission
under mismatch, sh_settling and fmc_rin, while the first cut meets sh_transmission. Its sources
are kept in commit 6d2a8a2 (second sizing, described here) and f4bd5c5 (first sizing), both on
main's history through commit a836627, with the rebuilt copy block, bias, dump and clock
generator that they were run with and the benches moved to them. The figures below come from
`signoff sim` on the schematic at those commits.

================ ================================================ ==================== ==================
device           role                                             ``fmc`` (int 1)      ``fmc2`` (int 2)
================ ================================================ ==================== ==================
MJ, RJ           J source, 11 units of ib, degenerated            154 uA               38.5 uA
MM               memory, drain on X                               12/1 um              3/1 um
CM               memory capacitor                                 57 x 57 um, 5 pF     28.5 x 28.5 um
MRZ, MRZF        zero: triode NMOS in parallel, gates on the      1.33/1 um each       0.33/1 um each
                 memory gate (MRZ) and on vz (MRZF)
MI, MR           PMOS pair, wells on the common source            32/0.5 um            8/0.5 um
MT               tail from vbt, 4 ib, no degeneration             16/0.5 um, 56 uA     16/0.5 um, 14 uA
ML, MLR          first-stage loads, gates on cm                   4/1 um               1/1 um
MRFA, MRFB       Rf halves, triode PMOS, wells on cm              5.75/0.5 um          1.44/0.5 um
MFNA..MFPB       always-on TG in series with each Rf half         8 and 16 um          6 and 12 um
MRG, MSK         Rf gate diode from cm, and its sink at ib / 4    4/0.5 um, 1/1 um     1/0.5 um, 1/1 um
M2, M4           gain stage, same length as the loads             1.5/1 um             0.25/1 um
M5, M3           PMOS mirror into v1                              2/0.5 um             0.5/0.5 um
MSN, MSP         sampling TG (dummies MDN, MDP half size)         4 and 8 um           2 and 4 um
CXR, MXR         part of X behind a series resistor: MIM, and a   32 x 32 um, 1/0.5 um 16 x 16 um,
                 triode NMOS with its gate at avdd                                     0.25/0.5 um
================ ================================================ ==================== ==================

The pair's outputs a and b are loaded by ML and MLR, whose gates sit at cm, with one half of Rf
from each output to cm. For the common mode the loads are diodes, and for the difference the load
is Rf, so the first stage's gain is close to gm_pair x Rf. M2 and M4 mirror the loads into the
gain stage, and M5 and M3 add the reference side at v1, which drives the memory gate through the
sampling gate.

Rf's gate comes from MRG, a PMOS diode from cm carried by ib / 4. MRG has Rf's length and runs in
weak inversion (about 0.4 uA a square), and both Rf halves sit at its gate-source voltage, so Rf's
conductance is a fixed multiple of the diode current over the thermal voltage, as the pair's gm is
of its own current. gm_pair x Rf then runs from 7.5 at ff_hot to 12.5 at ss_cold in integrator 1.
The earlier diode (1/6 um at ib / 32) was moderately inverted and gave 9.9 to 20.1.

The zero resistor is two triode NMOS in parallel. MRZ follows gm1 and MRZF, on vz, stays near
1/gm1 at J, so the zero follows the square root of gm1 and the crossover moves less over the
current range than with a fixed zero. Each X node of integrator 1 carries a 64 x 64 um MIM and
each of integrator 2 a 26 x 26 um MIM, so that the cells without the pins cross near those with
them.

The zero on the memory gate can give no more lead than the ratio of CM to the gate's own
capacitance allows, about 18 in effect, because the gate pole moves down as the zero does. Each
cell therefore puts a further part of its X node behind a resistor: CXR, about 1 pF, in series
with MXR, a triode NMOS whose gate is at avdd. With the two cells on one X node that is 2 pF behind
about 2 kohm (0.5 pF behind 8 kohm in integrator 2), which adds a zero on X near twice the
crossover. The pins, 2 pF behind their steering switch, gave the same lead, which is why the cells
with the pins had kept more margin than those without.

fmc_loop at the three corners (schematic, bias block fed by iref):

============================ ============== ============== ==============
figure                       tt             ss_cold        ff_hot
============================ ============== ============== ==============
phase_margin_deg (worst)     64.1           61.2           65.0
crossover, int 1 with pins   24 to 32 MHz   29 to 43 MHz   21 to 29 MHz
crossover, all cases         24 to 42 MHz   27 to 45 MHz   21 to 36 MHz
first-stage pole             246 to 302 MHz 197 to 273 MHz 277 to 334 MHz
lowest pole / highest fc     5.9            4.4            7.7
rin_ohm (worst, int 2)       48.6           30.9           79.7
rin_ohm, integrator 1        5.6 to 13.1    3.5 to 9.3     7.9 to 20.1
gm1, int 1 J - 90 / J + 90   0.61 / 1.34 mS 0.61 / 1.56 mS 0.57 / 1.17 mS
gm_pair_rf, int 1 / int 2    9.3 / 7.5      12.5 / 8.8     7.5 / 6.6
amplifier gain, int 1        124 to 132     171 to 183     87 to 108
TG over Rf conductance       102 to 184     37 to 44       156 to 337
gds(MM) + gds(MJ) at J + 90  69 uS          73 uS          63 uS
============================ ============== ============== ==============

Node voltages while sampling, in volts (fmc_loop). The memory gate equals v1, the drain of M2.

========== ========== ======= ======= ======= ======= ======= ======= ======= =======
cell       corner     current X       a       b       cm      gate    tail    Vsd(MT) Vdsat
========== ========== ======= ======= ======= ======= ======= ======= ======= =======
fmc        ss_cold    J - 90  0.433   0.492   0.489   0.480   0.436   0.943   0.197   0.172
fmc        ss_cold    J       0.434   0.490   0.491   0.480   0.537   0.944   0.196   0.172
fmc        ss_cold    J + 90  0.434   0.489   0.493   0.479   0.602   0.944   0.196   0.172
fmc2       ss_cold    J2 - 22 0.434   0.531   0.529   0.517   0.494   0.954   0.186   0.120
fmc2       ss_cold    J2      0.434   0.529   0.531   0.517   0.576   0.954   0.186   0.120
fmc2       ss_cold    J2 + 22 0.434   0.528   0.532   0.517   0.636   0.954   0.186   0.120
fmc        ff_hot     J - 90  0.499   0.422   0.403   0.397   0.352   0.872   0.448   0.235
fmc        ff_hot     J       0.500   0.420   0.407   0.397   0.473   0.872   0.448   0.235
fmc        ff_hot     J + 90  0.501   0.418   0.409   0.397   0.559   0.873   0.447   0.235
fmc2       ff_hot     J2 - 22 0.498   0.462   0.444   0.435   0.391   0.889   0.431   0.173
fmc2       ff_hot     J2      0.500   0.460   0.447   0.435   0.501   0.890   0.430   0.173
fmc2       ff_hot     J2 + 22 0.501   0.458   0.449   0.435   0.582   0.890   0.430   0.173
========== ========== ======= ======= ======= ======= ======= ======= ======= =======

The tail is saturated at ss_cold with 25 mV to spare in integrator 1. At ff_hot and J - 90 uA the
memory gate, and with it M2's drain, sits at 0.35 V, which lowers the gain there.

The second sizing meets fmc_stability at the three corners and misses fmc_rin and sh_settling. The
crossover at J - 90 uA with the pins is 21 to 29 MHz where about 60 MHz is needed, and sh_step
prints 1000 at every corner: at the end of the phase integrator 1 is still 7.0 to 10.0% and
integrator 2 3.7 to 11.1% from its final value, because the held value settles with the
closed-loop pole near the gate zero (about 17 ns at tt). The causes are given with the design
failures.

Other figures, from `signoff sim` on the schematic. The rows below sh_transmission were run with
the first sizes of this cell (commit f4bd5c5: Rf 2.5/0.5 um, MRG 1/6 um at ib / 32, zero
resistors 2/1 um, no CXR) and have not been run again:

=============================== =================== ========== ========== ==========
row                             figure              tt         ss_cold    ff_hot
=============================== =================== ========== ========== ==========
sh_transmission (0.5% max)      error_pct           0.136      0.086      0.080
same, over integrator 1's range error_pct_int1      0.255      0.125      0.237
sh_transmission, 3 samples      error_pct           0.60, 1.17, 1.12
dac_full_scale, dac_compliance  fs_error_pct,       0.248,
                                compliance_pct      0.094
quantizer_resolve (20 ns max)   resolve_ns          1.20
noise (6 nA max)                inband_na           6.75
dc_corners, +0.25 FS            mean_error          0.00061
analog_power (2.5 mW max)       analog_power_mw     2.24
agreement, +0.25 FS             agreement           0.00073
pin_swing (20 mV max, own)      pin_swing_mv        18.9
dc_typical, -0.25 FS, 3 samples mean_error          0.0065, 0.0036, 0.0098
bias_startup (5 us max)         settle_us           1.55
=============================== =================== ========== ========== ==========

At tt and +0.25 of full scale the avdd current splits into 1228 uA for integrator 1, 403 uA for
integrator 2, 68 uA for the dacs, 52 uA for the dump, 40 uA for the comparator and 74 uA for the
bias, with the first sizes. One integrator-1 S/H draws 619 uA at tt in sh_transfer (616 uA with
the first sizes). The nominal run at -0.25 of full scale gives the same mean error as at +0.25
(0.00061). dc_typical was run at -0.25 only, and bias_startup's figure is the worse of the 10 ns
(1.55 us) and 10 us (0.0073 us) ramps.

Corner crossings
----------------

Each block's shortest bench was run at the five crossings of scripts/crossings.toml with
`make crossings`, on the schematic without mismatch, with the circuit of commit 29622b9 (the
first-cut cell and the overlapping steering phases). Every bench ran at every crossing. The rows
give the following figures.

================= ======= ========== ========== ========= =============== ==============
row               limit   ss_hot     ff_hot_low ff_cold   ss_cold_fast_rc ff_hot_slow_rc
================= ======= ========== ========== ========= =============== ==============
quantizer_resolve 20 ns   1.05       0.78       0.81      1.02            0.87
dac_full_scale    1%      0.45       0.016      0.16      0.37            0.098
dac_compliance    0.1%    **0.58**   **0.34**   0.088     0.088           **0.104**
fmc_rin           30 ohm  **40.7**   **76.4**   22.5      24.5            **74.4**
fmc_stability     60 deg  67.2       **55.3**   60.9      **54.7**        62.2
sh_settling       40 ns   **1000**   **1000**   **1000**  **1000**        **1000**
sh_transmission   0.5%    0.10       0.025      0.0012    0.052           0.044
================= ======= ========== ========== ========= =============== ==============

Figures in bold miss their row. They are the rows that the first-cut cell and DAC already miss at
the main corners, and they stand in signoff/pending. At ss_hot the DAC's compliance is worse
than at any main corner, and at ff_hot_low it is 0.34%. Both have vx at 0.42 V and 85 C, and the
cause was not traced further.

Decimator
---------

rtl/sinc3_decimator.sv turns the bitstream into 24-bit words at 80 kS/s. Ports: clk (10.24 MHz,
rising at phi1 fall), rst_n, bs, data[23:0] and valid.

- Structure: a CIC of order 3 by 128. bs is mapped to x = +1 (bs = 1) or -1 (bs = 0); three
  integrators run at the input rate, a 7-bit phase counter picks every 128th clock, and three
  combs with a differential delay of 1 run on that clock. All arithmetic wraps around.
- Widths: the gain is 128^3 = 2^21, so all ones give +2^21 and all zeros -2^21. +2^21 needs 23
  bits in two's complement (22 bits, the 1 + 3 log2(128) of a 1-bit input, would wrap it to
  -2^21), so the integrators, comb delays and output register are 23 bits and data is that
  register sign-extended to 24 bits. Words are always even. Registers: 3 x 23 integrators, 3 x
  23 comb delays, 23 output, 7 phase, valid and the 2-flop reset synchroniser, 171 flip-flops.
- Timing and latency: the integrators take bs at every rising edge of clk. At the edge where
  the phase counter reads 127 the combs read the third integrator, update their delays and load
  data; valid is high for the one clock cycle after that edge, every 128 clocks, and data holds
  until the next load. A word holds the bits up to the one taken three edges before its load
  edge (the registered integrator chain), weighted by the sinc3 response of 382 taps (group delay
  190.5 bits plus those 3 clocks, about 19 us).
- Reset: rst_n clears the two synchroniser flops at once, and the synchroniser's output clears
  every other register asynchronously, so data and valid are 0 as soon as rst_n falls. The
  release passes the two flops: the first integrating edge is the third rising edge of clk that
  sees rst_n high, and the first valid comes 128 edges after that. Integrators and combs start
  from zero, so the first two words are the response to a stream that starts at reset.

Checks (``make rtl-test``, and the signoff benches decimator_bench and decimator_reset):
tb/decimator_bench.sv drives the ideal model (model/sidsm_model.sv) with a 20 uA sine at
2.96875 kHz, +14 uA and -21 uA DC, then forces bs to all ones and all zeros. It compares every
word (316) with the 382-tap weighted sum of the bits that it records itself, and checks valid's
schedule, width and period; it prints failures = 0. tb/decimator_reset.sv drives bs with X before
and during reset, asserts rst_n between edges at start, mid-run and as a pulse shorter than a
clock, and counts unknown output bits at every edge after the first assertion: unknown_outputs = 0.
The planted fault tests/faults/comb_delay_lost.patch (the second comb subtracts its own input)
gives failures = 322; ``signoff run signoff/sidsm.toml --only faults`` on a copy of commit 0db4688
caught it by spec:decimator_bench. ``make rtl-gls`` runs both benches again on the routed netlist
of the last ``make flow`` (6_final.v with the platform's cell models, zero delay): failures = 0 and
unknown_outputs = 0 on the layout of commit b2b793f.

Flow (``make flow``, python3 flow/decimator_flow.py; the signoff bench decimator_flow): ORFS in
$FLOW_HOME on ihp-sg13g2 with flow/config.mk and flow/constraint.sdc: CORNERS = slow fast, hold
margin 0.2 ns, area-oriented ABC, timing repair after the tree with the SDC read again
(flow/post_cts.tcl), CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks of 0.48/0.42 um, routing
layer adjustment 0.3 and no decap fill. The SDC puts bs half a period (+10 ns at most) after clk,
data and valid 20 ns before the next edge, and bounds rst_n at 20 ns with no hold check. After the
flow, flow/sta.tcl times 6_final.odb with its extracted SPEF in openroad, one Liberty corner a
session (sg13g2_stdcell slow 1.08 V 125 C and fast 1.32 V -40 C), with 5% derates early and late.

Result at commit b2b793f, from ``signoff sim signoff/sidsm.toml decimator_flow --corner tt`` with
NUM_CORES=2 (149 s wall, 232 s CPU):

=========== ================== ================= ==================
corner      setup slack (ns)   hold slack (ns)   route violations
=========== ================== ================= ==================
slow        19.07              0.524             0
fast        19.61              0.195
=========== ================== ================= ==================

The worst setup path is the 20 ns bound on rst_n into the synchroniser; bs into the first
integrator has 33.9 ns and the register-to-register paths far more. 1,443 cells after synthesis
(19,472 um2, 171 of them flip-flops), 1,694 placed with buffers and tree, die 65,349 um2.

Model
-----

model/sidsm_model.sv is a real-number model of the modulator, clocked once a period. bs changes at
the rising edge of clk, which stands for phi2 falling, and 1 feeds back +FS. The integrators run
in the currents that the cells carry: integrator 1 at 1/a1 = 2 times the state of the loop
equations and integrator 2 at 0.25/a1 = 0.5 times, so the pins, dac1 (28 uA) and dac2 (7 uA)
enter at unity gain and the states peak near 90 and 22 uA. In period k, with d the decision:

::

    d    = q2 >= comparator_offset -/+ comparator_hysteresis/2   (- when the last bit was 1)
    x1   = v1 + iin + nc - dac1(d)
    x2   = v2 + 0.125 v1 - dac2(d)
    m    = x + settle (m_last - x) + n                            (each S/H, its own m_last)
    y    = -(offset + gain m + c2 m^2 + c3 m^3)
    q2   = -y of S/H-A2,  v1 and v2 = y of S/H-B1 and S/H-B2

Each S/H-A samples x, and its S/H-B samples the S/H-A output, so the two inversions cancel.
Both S/Hs of an integrator use that integrator's transfer. n is a normal sample of sampled_a at
S/H-A1 and of sampled_b at S/H-B1, drawn with $dist_normal. nc is the continuous input noise: a
white sequence of variance continuous_white fs/2 plus six first-order low-pass sequences with
corners at 1 Hz to 100 kHz, one a decade, each of variance continuous_flicker ln 10, which sum to
a density of about continuous_flicker/f.

The model reads its parameters from the file named by +params=FILE, one ``name value`` pair a
line. An unknown name, a missing name or a file that cannot be read stops the simulation with
$fatal. Without +params the loop is ideal. +seed=N seeds the noise (1 by default).

======================= ============================================= ==============================
parameter               meaning                                       deck (scripts/characterise.py)
======================= ============================================= ==============================
int1_offset, int1_gain, S/H transfer, -i_out against i_in, cubic fit  transfer1: integrator 1
int1_c2, int1_c3        over nine states from -100 to +100 uA         clocked as in sh_transfer
int1_settle             part of a 48 uA step left over at the end of  transfer1, third period
                        sampling (negative for overshoot)
int2_offset ... settle  the same for integrator 2, quadratic over     transfer2
                        -22, 0 and +22 uA, 12 uA steps
dac1_high, dac1_low     dac1 current at q = 1 and q = 0, as fed back  dac: the xdac1 and xdac2 lines
dac2_high, dac2_low     dac2 the same                                 of spice/sidsm.spice
comparator_offset       threshold at the S/H-A2 input                 comparator: staircase of
comparator_hysteresis   rising threshold less falling threshold       -300 to +300 nA and back
sampled_a, sampled_b    input-referred noise sampled by S/H-A1, B1    noise: benches/noise.sp
continuous_white,       continuous input noise, fitted to             noise: noise_continuous.txt
continuous_flicker      white + flicker/f, scaled to in-band power
======================= ============================================= ==============================

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, takes its bias from the bias block fed
by iref through 10 Mohm and 1 pF (benches/fixture.sp), and loads each output with its next stage.
The transfer deck takes i_in at the end of the second phi1, where S/H-A samples the state back
from S/H-B, and i_out at the end of the following phi2. A third period adds a step through the
pins' own source, and what the cubic leaves unexplained in it gives the settling part. The
comparator deck holds S/H-B2 in reset while S/H-A2 samples, so each period decides on the pins
alone, and each half of the staircase gives the threshold that the fewest decisions disagree
with. Because the dac deck copies the dac instance lines of the top level, a unit removed there
shows in the model. The model's in-band noise is sampled_a^2 + sampled_b^2 times 2 BW/fs plus
the continuous part, which equals the noise bench's inband_na by construction, and the
characterisation prints both.

scripts/model_sndr.py characterises at the corner, runs the model and rtl/sinc3_decimator.sv in
Icarus with tb/model_sndr_tb.sv (20 uA at 2.96875 kHz), and takes the SNDR of 8192 words after
64 with a four-term Blackman-Harris window. The signal is bins 300 to 308, and the noise is every
other bin up to 2048 (20 kHz) except bins 0 to 3, which hold the window's dc lobe. For the dc
bench, ``model_sndr.model_bits(parameters, dcin, directory)`` returns the 256 bits after reset at
dcin x 28 uA, and ``scripts/characterise.py --subset dc`` characterises only what moves the dc
mean (the dacs, the integrator-1 offset and gain from three states, the comparator offset and
hysteresis from the same staircase) and sets the rest ideal. The comparator path remembers the
last input by about 100 nA, so a coarser staircase moves the threshold by that much.

Figures
~~~~~~~

Figures from the model, with its parameters from block decks on the schematic, made with
``signoff sim signoff/sidsm.toml model_sndr --corner CORNER``.

========= ======= ========= ================ ========== ====== ==================================
corner    sndr_db inband_na model inband_na  character- Icarus commit
                                             isation
                                             CPU s      CPU s
========= ======= ========= ================ ========== ====== ==================================
tt        66.88   6.895     6.895            243        44     0507708
ss_cold   none                                                 4d750cc, noise deck stops
ff_hot    65.21   8.182     8.182            202        45     4d750cc
========= ======= ========= ================ ========== ====== ==================================

At tt the characterisation took 205 to 243 CPU seconds in runs on a shared machine, of which the
comparator staircase takes about 90, the integrator-1 transfer about 80, the integrator-2
transfer 26, the noise deck 16 and the dac deck 4. The dc subset took 112 CPU seconds at tt
(commit 3eb5c31). At ss_cold the noise deck's operating point does not converge (gmin and source
stepping fail, then the transient operating point stops with a time step too small), exactly as
in the noise bench itself, so model_sndr exits with an error and prints no sndr_db there.

The fitted figures at tt: the S/H gain is 1.00003 with c3 = -1.1e5 A^-2 (about -110 nA at 100 uA)
and overshoots a 48 uA step by 1.8%, the integrator-2 cells leave 4.7% of a 12 uA step, dac1 gives
27.93 uA and dac2 6.98 uA at both states, and the comparator threshold lies within 2 nA of zero.
S/H-B1 returns 1.031 times the pin current of the period before over +-100 uA (int1_pin_gain),
while the model takes the pins at unity.

With one dac1 unit removed (tests/faults/dac1_unit_missing.patch, applied to a copy of commit
4d750cc), dac1 falls to 20.95 uA and model_sndr gives 65.16 dB at tt, which is above the 64 dB
limit, so SNDR does not catch this fault. model_sndr therefore also prints gain_error_pct, the
departure of the tone's amplitude (from its window lobe) from 2^21 x 20/28, which the own row
model_gain holds to 1%. It gave 0.51% at tt (commit 0b9dde3), and 32.58% with the missing unit
(signoff sim on a patched copy of commit 817d218). Because model_gain has no figure at ss_cold,
signoff counts the row as failing without the fault, so neither fault entry counts as caught yet.

At ss_cold the S/H passes no more than about 67 uA, so the cubic fitted over +-100 uA comes out
expanding (c3 = +7.0e6 A^-2) and the model's integrator 1 runs away, with every word at -2^21
(signoff sim at commit 8d67f89). The model needs the cell's range as a figure of its own before
it can stand for that corner.

Agreement
~~~~~~~~~

modulator_dc is a command bench (scripts/modulator_dc.py). It completes benches/modulator_dc.sp
with the corner's header and cells, runs the whole circuit for 263 periods, and takes the
triangular-weighted mean of the 256 bits after reset. Then, without mismatch, it characterises
the dc subset at the same corner, runs the model at the same input for the same 256 bits, and
prints agreement, the difference of the two weighted means. In a mismatch sample the block decks
draw other values than the whole circuit does, so the model is not run there and agreement is
judged at the three corners without mismatch. The dc subset adds about 2 CPU-minutes to a
whole-circuit run of 20 or more. At tt and +0.25 of full scale the transistors give 0.25085 and
the model 0.25024 (agreement 0.0006, ``make run`` at commit 255a75e). At ss_cold the transistors
give 0.2809 and the model 0.2496 (agreement 0.031, signoff sim at commit 0b9dde3). The whole
circuit's gain error at ss_cold is not in the model's block figures (doc/failures.rst, Model
misses the gain error at ss_cold).
