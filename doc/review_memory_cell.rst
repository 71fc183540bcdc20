Review of the memory cell, sample-and-hold and dump node
========================================================

The Feedback memory cell, Sample-and-hold and bias, and Dump node sections of the design document
were read against the circuit as built: the fmc, fmc2, xbias, cmff, cmff2, bias and dump
schematics (netlists from ``make netlists``), the sample_hold, sample_hold2, integrator,
integrator2 and sidsm netlists, and the steer cell that they use. Every figure below is from the
schematic, simulated in scratch decks outside the repository with the kit's models at tt, ss_cold
(ss, 1.14 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C, bcs), the bias
block fed with 14 uA through 10 Mohm and 1 pF, and method=gear, reltol=1e-4, chgtol=1e-13 in
transients. The decks were: the whole sidsm for 12 periods at dcin = 0.25 (tt and ss_cold);
integrator 1 with its bias, clock generator, dump node, pins and dac1 for 10 periods with a
2-period input of 44.5 uA, and for 40 periods at zero input, as built and with the phi2 MIM wired
to X; ac loop gain of one sampling cell, the loop broken at the amplifier input (xs), with the
other cell holding on X and the X loads of each phase; closed-loop ac input resistance; .noise
across the memory capacitors of one sampling S/H with the other S/H holding; dc runs of the steer
switches with X held at vx; a loop step response; and the held output conductance. Cell currents
J - 89, J and J + 89 uA (J2 - 22, J2, J2 + 22 uA in integrator 2) are set from the measured J of
each run. ``signoff sim signoff/sidsm.toml fmc_loop --corner tt -j 2`` was run once. Not run: any
bench of the sign-off (they do not run against the present cells, M11), modulator_dc in full,
supply-ramp start-up, the corner crossings, mismatch samples, the integrator-2 transient, a
per-device noise breakdown, and anything on an extracted layout.

The review read the cell of commit eaf2860 (NMOS input pair, X at 0.61 V, memory cascode, a 2 pF
MIM switched onto integrator-1 X in phi2). The cell was changed after it, partly because of
these findings, and doc/design_review.rst gives each finding's status in the rebuilt cell.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Covered by
   * - M1
     - The integrator-1 memory loops oscillate. The 2 pF that the loop relies on at X (the pin
       in phi1, the 36 x 36 um MIM in phi2) sits behind a 4/0.13 um steer NMOS, which measures
       1.6 kohm at tt, 4.8 kohm at ss_cold and 0.5 kohm at ff_hot (drop with dac1's 28 uA).
       With the phi2 MIM behind its switch, one cell at J - 89, J and J + 89 uA has 48, 3 and
       -11 deg of phase margin at tt, and -27, -90 and -78 deg at ss_cold. With the pin and
       dac1 behind theirs in phi1 (J - 102, J - 13 and J + 76 uA, dac1 sinking) it has 86, 33
       and 14 deg at tt, and 1, -85 and -77 deg at ss_cold. With the same
       2 pF wired to X it is 52 to 62 deg. Whole sidsm at ss_cold: the integrator-1 memory
       currents swing 160 to 350 uA peak to peak in the last 20 ns of each phase and X 220 to
       390 mV. At tt S/H-B1 swings up to 133 uA in phi2. With the phi2 MIM wired to X, the
       integrator-1 run settles: in the periods without an input step the memory currents move
       less than 0.3 uA peak to peak in the last 20 ns of each phase at tt and ss_cold.
     - serious
     - Give each integrator-1 X node a fixed MIM wired to X, drop the switched phi2 MIM, and
       size the loop for X with and without the pin's 2 pF behind its switch.
     - fmc_stability with the switched loads of both phases at every corner; modulator_dc at
       ss_cold
   * - M2
     - The NMOS-only steer cannot pass current towards X or the dump at ss_cold. Its gate sits
       at 1.14 V and its source at vx (0.62 V). With X and the dump held at vx, dac1 delivers
       1.16 uA into X in its sourcing state against 28.84 uA out of X in its sinking state (tt
       27.26 and 28.56 uA, ff_hot 27.91 and 28.21 uA). 20 uA into a pin moves only 9.9 uA into X, and 5 uA drives the pin
       to 2.7 V. In the whole sidsm at ss_cold the sourcing dac1 output sits at 1.03 to 1.09 V.
       The tt asymmetry alone makes a zero-input bitstream mean of (28.56 - 27.26)/55.82 =
       0.023 to first order, over the 0.02 row. The same cell carries the integrator-1 copy into
       integrator 2, dac2 and the common-mode current.
     - serious
     - Steer with transmission gates, or NMOS gates driven above dvdd, sized for 28 uA both ways
       at ss_cold, or lower vx.
     - dac bench through the steer and the dump at every corner (dac_full_scale,
       dac_compliance); dc_corners at ss_cold
   * - M3
     - Rf does not do what the specification's technique states. Removing MRF lowers the input
       resistance instead of raising it: 11.5 to 8.1 ohm at tt, 10.0 to 6.8 ohm at ss_cold,
       17.6 to 13.5 ohm at ff_hot (fmc at J), and the loop gain at 100 kHz and J rises by 2.3
       to 3.4 dB. MRF conducts 0.02 to 0.92 uS over the corners and the range (a 46:1 spread)
       against 37 to 171 uS for its gate. It carries at most 0.2 uA against M2's 84 uA, so it
       does not set the bias of M2 either. Rin is set by the cascoded output resistance, not by
       Rf, and does not hold over temperature through Rf.
     - serious
     - Put Rf where it sets the amplifier gain (Rf of order 1/gm2 between drain and a
       high-impedance gate of M2, as in the cited article's equations 19 and 20), with a
       replica-tracked gate, and show gm2 Rf per corner.
     - fmc_loop printing gm2 Rf, the amplifier gain and Rin per corner
   * - M4
     - The loop misses the 60 deg row even with the 2 pF wired to X. fmc at J + 89 uA: 52.2 deg
       (tt), 57.3 deg (ss_cold), 52.1 deg (ff_hot); at J: 55.9, 59.1 and 54.8 deg. fmc2 at
       J2 - 22 uA and ss_cold: 55.5 to 55.7 deg. The section's own 54 to 59 deg is below the
       row.
     - serious
     - Lower the crossover at J + 89 uA (RZ that falls with current, or more X capacitance) or
       raise the two mirror poles, and size for 60 deg at the worst current and corner.
     - fmc_stability
   * - M5
     - The sampled noise is about four times the section's estimate. .noise across the memory
       capacitors of one integrator-1 S/H at zero signal, ff_hot, with pins, dac1, J sources and
       the holding S/H on X: the held (Ip - In)/2 is 85.8 nA rms as built and 124.4 nA with the
       2 pF wired to X (69.7 and 100.0 nA at tt). Folded as the noise bench does (two S/Hs,
       2 BW/fs = 1/256) that is 7.6 and 11.0 nA in band from sampling alone, against 6 nA for
       the row and 4.0 nA for the allotment. The section's 3.6 nA assumes F = 2; the runs give
       F of about 9 and 18. 86% of the variance lies above 5.12 MHz, and it grows with the X
       capacitance, which points to amplifier noise turned into memory current through X.
     - serious
     - Lower the amplifier's input-referred noise (more pair current, quieter 1:6 mirrors) or
       the product of loop bandwidth and X capacitance, or enlarge CM, and budget F from
       .noise.
     - noise at ff_hot
   * - M6
     - The copy block's common-mode loop has the right sign (6% a period) but a large offset.
       MFSP, 2 um long against its 1 um diode, sinks 3.45 to 3.75 uA against its 2.625 uA
       ratio, and at ss_cold MFD carries 0.44 uA at a common mode of -14 uA, so the loop is near
       cut-off there. Integrator 1 at zero input after reset, 39 periods on: S/H-A at J - 40 uA
       and S/H-B at J + 40 uA at tt (still moving 0.4 uA a period), J - 62 and J + 62 uA at
       ss_cold (0.8 uA a period), 19 uA either side at ff_hot. With the ±89 uA state this asks
       the cells for J - 129 to J + 129 uA at tt, beyond the range that the headroom table and
       the loop are checked for.
     - serious
     - Take the common-mode reference from a replica of MJ, match MFSP's length to its diode,
       widen the 0.75 um copies, and raise the correction to about 1/4 a period so that a
       residual offset costs under 5 uA.
     - own row on the integrator common-mode state after 100 zero-input periods at every
       corner; sh_transfer
   * - M7
     - fmc_rin (30 ohm) is missed. fmc2: 58 to 103 ohm at tt, 52 to 96 ohm at ss_cold, 73 to
       126 ohm at ff_hot over J2 ± 22 uA. fmc: 60 ohm at J - 89 uA and ff_hot. The load mirror
       M3 is in triode in fmc2 at every corner (vds - vdsat -74 to -87 mV) and in fmc at tt and
       ss_cold (-9 to -48 mV), which the headroom table shows only for fmc2 at ss_cold.
     - moderate
     - Bias fmc2's output stage with a vbnc and tail scaled to its current, and keep M3 in
       saturation over the range.
     - fmc_loop rin_ohm at both integrator currents
   * - M8
     - The memory NMOS is not 0.1 V above its saturation voltage, as the section states. PSP's
       vds - vdsat for MM: fmc +44 mV at tt and J + 89 uA, +64 mV at ff_hot and J, -35 mV at
       ff_hot and J + 89 uA. fmc2 -39 to -52 mV at tt and J2 + 22 uA, -20 to -153 mV at ff_hot
       from J2 up. The held output conductance of fmc rises from 4.9 uS at J to 12.8 uS at
       J + 89 uA (ff_hot), and fmc2's gm1 stays at 0.197 to 0.203 mS from J2 to J2 + 22 uA.
     - minor
     - Lower vcas1 and vcas2 at the top of the range, and add MM's vds - vdsat to the headroom
       table.
     - fmc_loop printing MM's margin at J + 90 uA and J2 + 22 uA at ff_hot
   * - M9
     - The dump node is not within 10 mV of vx under the steered currents. Whole sidsm at
       dcin = 0.25, phase ends: dump - vx is -11 to -13 mV in phi1 and -19 to -20 mV in phi2 at
       tt, and -70 to -73 mV in phi2 at ss_cold. X sits 10 mV under vx at tt. The pins then
       swing 15.6 to 22.2 mV peak to peak a period at tt, against the 20 mV own row.
     - moderate
     - Lower the dump resistance and set its level to X's (the amplifier pair's offset), and
       keep the dac's common mode off it (M2).
     - pin_swing, with the dump level printed by modulator_dc
   * - M10
     - Power is over its budget with little left to the limit. Whole sidsm at tt, dcin = 0.25,
       periods 6 to 12: 1963 uA from avdd (2.36 mW). Integrator 1 1305 uA (budget 1000),
       integrator 2 349 uA (280), dump 98 uA (60), bias 103 uA (80). That leaves 0.14 mW to the
       2.5 mW row for the fixes above. S/H-B1 oscillated during this run (M1).
     - moderate
     - Rebudget before fixing M1 to M6, and trim the 126 uA amplifier of each cell where the
       noise allows.
     - analog_power with the per-block currents
   * - M11
     - The sign-off cannot measure the rows that the section refers to. ``signoff sim
       signoff/sidsm.toml fmc_loop --corner tt`` stops with "Too few parameters for subcircuit
       type xbias" and "... fmc". fmc_loop, sh_step, sh_transfer, noise, quantizer and dac still
       use the old ports of fmc, xbias, sample_hold and bias (vcrf in place of vz, vcas1, vcas2,
       vbpc and vbnc).
     - moderate
     - Move the benches to the present ports, biased from the bias block.
     - every bench at tt, then the corners

Points that were checked and hold:

- The memory loop is negative through both halves of the pair, and its gain at 100 kHz is 54 to
  68 dB.
- The common-mode feedback of the copy block has the right sign. The integrator common mode
  moves about 6% of the way to its equilibrium each period (M6 covers where that equilibrium is).
- Charge injection with the half-size dummies is small. Between the end of sampling and the end
  of the next phase the held differential current steps by 0.10 to 0.15% at ff_hot as built, and
  by 0.01 to 0.10% at tt and ss_cold with the phi2 MIM wired to X (periods without an input
  step). The step includes the shift of X between the phases.
- While the other cell samples, the holding cell's amplifier output follows that cell's output,
  because both see the same X. It reconnects with a kick of a few microamperes that settles
  within the phase. At ff_hot, as built, 45 uA steps stay within 0.1% of the phase-end value from
  35 ns on.
- A differential 48 uA step ending near J ± 89 uA (51 to 245 uA) settles to 0.1% in 27 to 37 ns
  at the three corners with the 2 pF wired to X (loop only, without switch edges). A common-mode step leaves
  a tail of about 47 ns through the S/H's ib node and vcas1 (47 to 147 ns single-ended), which
  cancels in the differential signal.
- The section's noise arithmetic (41 nA, 3.6 nA) and its gm1 of 0.85 mS at J and ff_hot (0.86 to
  0.87 mS) reproduce. gm/ID at J is 6.7 at tt, 5.6 at ff_hot and 7.9 at ss_cold.
- MRZ is 2.4 to 3.2 kohm and CM 2.17 to 2.65 pF over the corners, which puts the zero at 23 to
  25 MHz.
- Rf's transmission gate conducts over 100 times more than MRF at every corner, as the section
  states.
- Reset leaves no differential state. S/H-A and S/H-B start 7 uA either side of J at tt and
  23 uA either side at ss_cold, which the common-mode loop then carries (M6).
- Node voltages at ff_hot agree with the headroom table within 5 mV. At ss_cold the memory drain
  is 40 to 50 mV lower than the table (0.444 and 0.372 V against 0.495 and 0.410 V).
- The dump node is a diode and has no loop to go unstable.
