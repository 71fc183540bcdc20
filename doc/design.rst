Design
======

sidsm is a second-order switched-current delta-sigma modulator. Two delaying SI integrators, each
made of two current-mode sample-and-holds on one pair of X nodes, realise a1 = a2 = 0.5 and
b1 = b2 = 1 with integrator 2 scaled by 0.25. Full scale is the dac1 current of 28 uA, mirrored
from the 14 uA that the host feeds into pin iref. This document describes the blocks as built and
gives the reason for each choice. Figures are from the schematic at the corner named, from scratch
decks that bias one cell from replicas of the bias block, unless a bench is named.

Feedback memory cell
--------------------

The cell (``fmc``) is a second-generation current memory with a local amplifier. In the sampling
phase the amplifier holds X at vx and drives the gate of the memory NMOS MM through a transmission
gate, so the whole sample flows into MM. In the hold phase the gate is held on the memory capacitor
CM and the drain current of MM, through the cascode MCS, is the output. MM's threshold cancels
because the same device samples and delivers.

================ =========================================== ===========================
device           role                                        integrator 1 (``fmc``)
================ =========================================== ===========================
MJ, RJ           J source, 11 units of ib, degenerated       154 uA, 0.15 V on RJ
MM               memory                                      6/0.5 um, gm/ID 6.7 at J
MCS              memory cascode, gate vcas                   24/0.3 um
CM               memory capacitor                            40 x 40 um MIM, 2.4 pF
MRZ              loop zero, triode NMOS at vz                about 3 kohm
MZ               shorts MRZ in hold                          2/0.13 um
MI, MR           input pair, X against vx                    6/0.3 um, 14 uA each
ML, M2           mirror into the gain stage, 1:6             1/0.13 um per finger
MRF, MFN, MFP    Rf, a triode PMOS in series with a TG       0.3/8 um, 0.5/0.13 um
MLR, M4, M5, M3  reference-side mirrors, the load of M2      1:1:6
M2C, M3C         output cascodes                             gates vbpc, vbnc
MSN, MSP         sampling transmission gate                  2 and 4 um
MDN, MDP         half-size dummies                           1 and 2 um
MRN, MRP         reset to vgj                                2 and 4 um
================ =========================================== ===========================

The amplifier is an NMOS pair whose MI side drives the diode ML. M2 mirrors it six times into
the output node V1, and Rf sits between V1 and the gate of M2 as in "4th-Order Switched-Current
Multistage-Noise-Shaping Delta-Sigma Modulator With a Simplified Digital Noise-Cancellation
Circuit" (IEEE Access, 2020), Section II.B, equations 19 and 20. The input device MI senses X at
its gate, so no sample current flows in Rf or in the amplifier. The MR side drives M3 through two
1:1 mirrors, so the output current is six times the pair's differential current. The pair sets X
to vx within its offset, which keeps the pins, the dump node and both cells of an integrator at
one level.

The integrator-2 cell (``fmc2``) is the same circuit with MM at 1.5/0.5 um and MCS at 6/0.3 um, so
that at J2 = 38.5 uA its memory runs at the density and overdrive of the integrator-1 cell at J.
Its Rf is four times longer because its amplifier runs at a quarter of the current.

Headroom
~~~~~~~~

Node voltages while sampling, in volts, with the cell at the two ends of its current range.
Integrator 1 runs at J - 89 and J + 89 uA, integrator 2 at J2 - 22 and J2 + 22 uA. X is held at vx
(0.61 to 0.63 V), and vcas comes from the bias block.

========== ========== ======= ======= ======= ======= ======= ======= =======
cell       corner     current X       MM dr.  gate    G2      n2      n3
========== ========== ======= ======= ======= ======= ======= ======= =======
fmc        ss_cold    J - 89  0.613   0.495   0.472   0.470   0.877   0.127
fmc        ss_cold    J + 89  0.615   0.410   0.666   0.469   0.886   0.135
fmc        ff_hot     J - 89  0.603   0.414   0.398   0.811   0.980   0.230
fmc        ff_hot     J + 89  0.607   0.327   0.623   0.808   0.990   0.260
fmc2       ss_cold    J2 - 22 0.614   0.417   0.649   0.563   0.985   0.046
fmc2       ss_cold    J2 + 22 0.616   0.370   0.771   0.561   0.989   0.050
fmc2       ff_hot     J2 - 22 0.606   0.346   0.565   0.923   1.123   0.109
fmc2       ff_hot     J2 + 22 0.609   0.289   0.761   0.922   1.128   0.117
========== ========== ======= ======= ======= ======= ======= ======= =======

The memory drain (MM dr.) stays at least 0.1 V above MM's saturation voltage and 0.1 V below X.
The gate reaches 0.77 V in fmc2 at ss_cold, so every switch on it is a transmission gate. At
ss_cold the reference-side node n3 of fmc2 falls to 0.05 V, because the tail and M3 run at a
quarter of the integrator-1 current with the same vbnc; M3 is then in triode and the output
resistance of fmc2 at ss_cold comes from M3C alone.

Loop
~~~~

The loop runs from X through the amplifier to the gate and back through MM and MCS to X. X is an
integrating node: at integrator 1 it carries the 2 pF of an input pin in phi1, and in phi2 a 2 pF
MIM is switched onto it in place of the pin, so S/H-A1 and S/H-B1 close their loops on the same
capacitance (about 2.4 pF with the cells' own drains). Integrator 2 carries no pins, and its cells
close on about 0.3 pF, a 0.15 pF MIM included, which matches their quarter transconductances.

The amplifier drives the gate through CM in series with MRZ. Its transconductance Gm is six
times that of the pair, about 1.2 mS, into an output resistance of a few hundred kilohm. At low
frequency the gate follows Gm/(s CM) and the loop has two integrating nodes, X and the gate; MRZ
puts a zero at 1/(2 pi RZ CM), near 22 MHz, above which the gate follows Gm RZ and the loop
crosses over as a single pole at fc = gm1 Gm RZ/(2 pi CX). The crossover follows gm1 over the
current range, from about 55 MHz at J - 89 uA to about 140 MHz at J + 89 uA. MRZ is a triode
NMOS whose gate sits at vz, a replica of the integrator-1 memory gate at J, so its resistance
follows 1/gm1 over process and temperature and the ratio fc/fz holds at the corners.

========================= ==================== ================================
node                      capacitance          pole or zero
========================= ==================== ================================
X, integrator 1           2.4 pF               integrator, with gm1 0.5 to 1.4 mS
X, integrator 2           0.3 pF               integrator, with gm1 0.23 to 0.42 mS
memory gate               2.4 pF with MRZ      zero near 22 MHz
V1                        about 40 fF          above 1 GHz into MRZ and the TG
G2 (ML, M2)               about 40 fF          near 700 MHz
G4 (M5, M3)               about 40 fF          near 700 MHz, half the signal
MM drain                  about 60 fF          above 5 GHz through MCS
========================= ==================== ================================

The two mirror poles near 700 MHz cost 10 to 15 degrees at 140 MHz, which sets the phase margin
at J + 89 uA. The margin at J - 89 uA is set by fc/fz. The scratch loop runs give 54 to 59
degrees for fmc over the three corners and both current ends, and 56 to 60 degrees for fmc2;
fmc_loop gives the figures that the sign-off judges.

Rf and its gate
~~~~~~~~~~~~~~~

Rf connects V1, which follows the memory gate between 0.40 and 0.77 V, with the gate of M2,
0.47 V at ss_cold and 0.92 V at ff_hot. Its gate is at avss, so its overdrive is the higher of
those two levels less its threshold, and it conducts 0.02 to 0.9 uS over the corners and the
current range (1 to 50 Mohm). The transmission gate in series conducts 4 to 39 uS at ss_cold,
about 65 uS at tt and 170 to 200 uS at ff_hot, so it stays below 2% of Rf at every corner. Because
Rf is above the cascoded output resistance at these levels, the DC gain of the amplifier, and with
it the input resistance, is set by M2C and M3C, and Rf sets the bias of M2 and shunts it at low
frequency. A PMOS of useful conductance would need its higher terminal above about 0.75 V at
ss_cold, where the gate of M2 sits at 0.47 V.

Noise
~~~~~

A cell samples gm1 sqrt(kT/CM) times an excess factor F for the amplifier, the J source and MRZ.
At ff_hot (358 K, MIM about 10% low) with gm1 = 0.85 mS at J and CM = 2.2 pF, that is 41 nA
sqrt(F). The in-band part of the two integrator-1 S/Hs is one cell's sampled noise over 16, so
with F = 2 the sampled part is 3.6 nA, against a budget of 4.0 nA, and 4.4 nA in all with 2.5 nA
of continuous noise. The noise bench gives the figure that the sign-off judges.

Sample-and-hold and bias
------------------------

A sample-and-hold (``sample_hold``, ``sample_hold2`` for integrator 2) holds two cells, their bias
(``xbias``) and the copy block (``cmff``, ``cmff2``). xbias mirrors the S/H's ib into the tail of
both pairs (2 ib), the gates of the output cascodes and vgj, a replica of the memory gate that the
reset switches load. The copy block delivers one eighth of the differential held current through
cascoded copies, with the common mode taken out by a sensed replica (feed-forward), and feeds one
sixteenth of the held common mode back into X while the other S/H samples, so that each
integrator leaks common mode by about 6% a period and differential signal not at all.

The bias block mirrors iref into every ib, the dac biases, vx (a 2/4 um NMOS diode at 14 uA, 0.61
to 0.63 V at every corner), vz (a replica of the integrator-1 memory at J density, the gate of
every MRZ), and vcas1 and vcas2 (a replica of each integrator's memory cascode at its density,
0.38 V above a 56 um rppd), which place the memory drains 0.3 to 0.5 V above avss.

Dump node
---------

In phi2 the pins, both dacs and the unused copies are steered to the dump node. It is six vx
diodes in parallel, fed by 84 uA from a PMOS mirror of ib, so it sits within 10 mV of vx with
about 1.2 kohm, and it needs no loop of its own.
