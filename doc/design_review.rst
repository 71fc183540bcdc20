Design review
=============

The plan of the modulator was reviewed by reading before any circuit was drawn, and again in a
second round. Each finding below names the failing case that was shown, how severe it is, the fix
or the reason for none, and the bench or row that covers it. Status says how the covering test
stands in the sign-off run named in the README. Nothing in this table was closed by easing a limit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 28 24 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the input resistance near 1/(2 gm1), the memory drain moves by i (Rin_A + Rin_B)
       between sample and hold, giving 3 to 5% transmission error per S/H. Feedback branches
       that carry part of the sample give an output gain near 0.45.
     - serious
     - Virtual-ground memory cell. A local amplifier holds X at vx and drives the memory gate,
       so the whole sample flows into the memory NMOS, whose held drain current is the output.
       Rin is held under 30 ohm over J ± 90 uA.
     - fmc_loop.rin_ohm (own row fmc_rin), sh_transfer.error_pct, dc_corners
     - met at tt; misses at ss_cold and ff_hot are listed in signoff/pending
   * - R2
     - A constant-gm bias moves the DAC full scale from 13 to 52 uA over the corners, so the
       20 uA tone overloads the loop and the dc error reaches 0.5.
     - serious
     - Full scale is mirrored from the host's iref (14 uA) by unit ratios. No trim.
     - dac.fs_error_pct (own row dac_full_scale) at every corner, dc_corners
     - dac_full_scale met at the three corners
   * - R3
     - In phi2 the input and DAC currents have no path and charge the pins by up to 0.6 V.
     - moderate
     - In phi2 the pins, both DACs and the integrator-1 copy are steered to a dump node held
       at vx.
     - modulator_dc.pin_swing_mv (own row pin_swing)
     - missed, listed
   * - R4
     - S/H benches at ±20 uA miss integrator 1's ±90 uA range and 48 uA steps, where the
       memory gm is 0.63 of its value at J.
     - serious
     - settle_ns includes the 48 uA steps ending at ±89 uA (±22 uA in integrator 2), and the
       loop is checked at J - 90, J and J + 90 uA.
     - sh_step, fmc_loop
     - sh_step missed, fmc_loop met at tt only; listed
   * - R5
     - The noise budget counted only the memory device and missed 6 nA at ff_hot.
     - serious
     - Budget at ff_hot with about 7 pF per integrator-1 memory gate. The noise bench counts
       every device on the summing node once (source, DAC1, the holding S/H).
     - noise.inband_na
     - missed, listed
   * - R6
     - A separate output device and full-range branches need 2.8 mW.
     - serious
     - The memory transistor is the output, and integrator 2 runs at a quarter of the current.
     - analog_power, per-block avdd currents printed by modulator_dc
     - analog_power met
   * - R7
     - 27 to 36 whole-circuit runs of 10 to 17 CPU-minutes each do not fit CI.
     - serious
     - Own inverters for clocks, the comparator fault aimed at the short quantizer bench, and
       the run time measured and stated in the README.
     - run times in the README
     - measured; CI takes longer than the estimate
   * - R8
     - A comparator released at phi1 fall commits before its input is valid, and a dvdd/2
       crossing reads as resolved after a few millivolts.
     - moderate
     - The comparator input is a copy from the S/H-A2 memory gate, reset in phi1 and released
       at phi2 rise. resolve_ns is taken to 0.1 or 0.9 dvdd, held until phi2 falls, with the
       register's D pin as load. The inputs are crossed because each cell inverts.
     - quantizer.resolve_ns
     - met at the three corners
   * - R9
     - With the input node at the memory Vgs, the node falls below a 0.4 V DAC stack at the
       lowest memory current, so the DAC current depends on the sign of the state.
     - moderate
     - X is held at vx, and the DAC sink stack fits in 0.25 V under vx.
     - dac.compliance_pct (own row dac_compliance)
     - met at the three corners
   * - R10
     - A planted DAC fault could not move the model, which characterised the dac_unit leaf.
     - moderate
     - dac1 and dac2 are subcircuits of the top, and the model must characterise those
       instances.
     - fault with fails = "spec:model_sndr"
     - model not built, listed in signoff/pending
   * - R11
     - Transmission gates were claimed dead at 1.14 V from thresholds of another process.
     - checked, not a fault
     - None. The kit gives Vtn = 0.29 V and abs(Vtp) = 0.43 V at ss and -40 C. The steering
       switches at vx are single NMOS devices with over 0.6 V of drive.
     - sh_step at ss_cold, which includes switch resistance
     - runs; sh_step misses for its slow tail, not for the switches

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 28 24 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - sh_transmission and sh_settling must hold for the extracted S/H, but they are locked in
       a configuration of kind models, which judges schematics. A layout that adds 5 ns and
       0.1% would pass unseen.
     - serious
     - Both rows get locked, at all three corners, in the S/H's own configuration of kind
       analog when the layout is drawn. Until then every sidsm figure is labelled schematic.
     - signoff/sample_hold.toml with the layout
     - layout not built, listed in signoff/pending
   * - S2
     - A start-up figure that waits for quantities to stop moving passes when a memory cell or
       bias latches in a dead state.
     - serious
     - bias_startup compares the ramped run with a run started at the working point: both
       integrator supply currents and vx within 1%, and every X node within 10 mV of vx at
       each phase end, with clocks running and iref present. A run that does not reach them
       prints 1000 us.
     - bias_startup.settle_us
     - met except at ss_cold with the 10 us ramp, which is listed
   * - S3
     - Stability was shown only for integrator 1's memory cells. Integrator 2 cells run at
       38.5 uA with a different amplifier current, and the dump node has its own loop.
     - moderate
     - phase_margin_deg is the worst over both cell types at J - 90, J, J + 90 uA and
       J2 - 22, J2, J2 + 22 uA.
     - fmc_loop.phase_margin_deg
     - runs, met at tt; the dump loop has no bench yet and is listed as dump_stability
   * - S4
     - The model's SNDR leaves out the continuous in-band noise, so it can print 64.3 dB
       where the circuit reaches 63.8 dB.
     - serious
     - The model must take both parts of inband_na and inject the continuous part at its
       input with its in-band spectrum, so that its total noise equals inband_na.
     - model_sndr
     - model not built, the rule is in its signoff/pending row

Review of the first circuit
---------------------------

The first circuit was read with short runs of one bench at one corner, and the plan was revised
to keep a second-generation cell whose amplifier gain is meant to be set by the article's feedback
resistor. The fixes below were built in the rebuilt cell of commit 3410272, which is not in the top
level because it misses dc_typical under mismatch (doc/failures.rst); the status says what that
commit showed, and the top level still carries the first circuit's faults.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 28 24 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - The memory ran at gm/ID 12 to 15, which sampled about 55 nA per cell with 6.5 pF.
     - serious
     - The memory runs at gm/ID 6.7 at J (0.3 V of overdrive), and every switch on its gate
       is a transmission gate with half-size dummies.
     - noise at every corner; sh_transfer with mismatch samples
     - rebuilt cell: 9.7 nA at tt, missed; not in the top level
   * - R13
     - settle_ns returned the window length when the band was never entered.
     - serious
     - sh_step reads the held charge against the final value of a window four phases long and
       prints 1000 when the band is not entered; a test holds a slow tail.
     - sh_step; tests/test_measure.py
     - done in the top level; the first-cut cell prints 1000 (listed)
   * - R14
     - The amplifier output could not reach the memory gate at ff_hot.
     - serious
     - Cell replaced; the headroom table of doc/design.rst gives the node voltages.
     - fmc_loop at every corner
     - rebuilt cell: 117 ohm at ff_hot; not in the top level
   * - R15
     - The crossover spread over 5:1 and the margin fell to 43 degrees at ss_cold.
     - serious
     - Both integrator-1 cells close their loops on a 2 pF MIM of their own; the zero
       resistor follows gm1 over the corners.
     - fmc_stability at every corner
     - rebuilt cell: 61.9 deg at tt, 58.1 and 58.4 at the corners; not in the top level
   * - R16
     - Rf only degenerated the input pair.
     - serious
     - Rf sits between drain and gate of M2, driven by the input device. At these node levels
       it conducts 0.02 to 0.9 uS and the gain comes from the cascodes (doc/design.rst, Rf and
       its gate).
     - fmc_loop
     - rebuilt cell: placed as required, does not set the gain; not in the top level
   * - R17
     - A 1.3% S/H gain error at ss_cold.
     - serious
     - Second-generation cell: the memory's own current is the output.
     - sh_transmission, dc_corners at ss_cold
     - rebuilt cell: 0.24% at tt; the first-cut figures are in the README
   * - R18
     - Block benches stood on ideal vx, vcrf and loads.
     - serious
     - Every block bench takes its bias from the bias block through iref's source impedance,
       its phases from clockgen and its loads from the next stage (benches/fixture.sp).
     - fmc_loop, sh_step, sh_transfer, dac, quantizer, noise
     - done in the top level
   * - R19
     - A whole-circuit run took 20 to 25 CPU-minutes.
     - serious
     - chgtol = 1e-13, the resistor divider of the bias block (27 rppd) replaced by two, and
       overlapping steering phases.
     - CPU-minutes in the README
     - chgtol is in the top level; the faster rebuilt circuit is not; listed
   * - R20 to R24
     - Copies of every branch gave no unity gain, cost too much power, turned threshold
       mismatch into offset and did not fit under the next X.
     - serious
     - The memory NMOS delivers its own held current; no copy sits in the integrator path.
       The integrator-1 copy into integrator 2 and the comparator copy are outside it.
     - sh_transfer, dc_typical, analog_power
     - rebuilt cell; dc_typical missed under mismatch, so not in the top level

Review of the rebuilt memory cell
---------------------------------

doc/review_memory_cell.rst holds the review of the rebuilt cell by a reader who had no part in it.
It read an intermediate version (NMOS pair, X at 0.61 V, memory cascode). Its findings and their
status in the rebuilt cell of commit 3410272, which is not in the top level:

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Id
     - Finding
     - Fix
     - Status
   * - M1
     - The 2 pF behind the steering switch made the loop oscillate.
     - A fixed 2 pF MIM on each integrator-1 X node.
     - fixed; fmc_loop has the pins behind their switches
   * - M2
     - NMOS steering could not pass the dac and pin currents at ss_cold with X at 0.61 V.
     - PMOS input pair, vx at 0.38 of avdd.
     - fixed; dac rows met at tt
   * - M3
     - Rf does not set the amplifier gain; removing it lowers Rin.
     - None this round.
     - open, listed (rf_gain)
   * - M4
     - Phase margin under 60 degrees.
     - Faster load mirror.
     - open at ss_cold and ff_hot, listed
   * - M5
     - Sampled noise far above the estimate.
     - None this round.
     - open, listed
   * - M6
     - Common-mode offset of the copy block's feedback.
     - Reference made of the same copies at vz.
     - changed; the offset is not measured on its own (listed as cm_state)
   * - M7
     - fmc_rin missed.
     - None beyond the cascode bias.
     - open, listed
   * - M8
     - Memory below saturation at ff_hot.
     - Memory cascode removed; the memory drain is X.
     - fixed (doc/design.rst, Levels)
   * - M9
     - Dump node 20 to 70 mV from vx.
     - The regulated dump restored.
     - pin_swing in the README
   * - M10
     - 2.36 mW at tt.
     - None.
     - analog_power met
   * - M11
     - Benches on old ports.
     - Benches moved to the present cells.
     - fixed

Review of the rebuilt memory cell's faults
------------------------------------------

The rebuilt cell of commit 3410272 was read again with short runs of one bench at one corner, and
the revised plan once more by a reader who had no part in it. The fixes were built in the memory
cell with Rf as the first-stage load (commits f4bd5c5 and 6d2a8a2, doc/design.rst), which is not in
the top level. Status gives that cell's figures from `signoff sim` on the schematic, and what the
top level shows where its own benches changed.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 28 24 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R25
     - Rf between M2's drain and a diode-held gate conducted 0.1 to 0.99 uS, and the cascodes set
       the gain (16 to 185) and Rin (8 to 113 ohm).
     - serious
     - Rf halves as the pair's differential load, each from a pair output to the midpoint cm of
       two NMOS loads, in a well tied to cm, in series with a transmission gate of 20 times its
       conductance.
     - fmc_loop printing gm1, gm_pair_rf, the amplifier gain, rin_ohm and the margin
     - built; gm_pair_rf 7.5 to 12.5 over the corners in integrator 1, fmc_rin missed
       (48.6 ohm at tt, 79.7 at ff_hot in integrator 2)
   * - R26
     - The 0.5/0.13 um mirrors turned their threshold mismatch into 1.52 uA of offset at X, the
       0.134 dc error.
     - serious
     - Mirrors out of the differential path (R25), X port at 30 uS or less at J + 90 uA, the
       amplifier's offset at 2 mV sigma.
     - sh_transfer with three mismatch samples, loop_step, dc_typical
     - open: the X port holds 69 uS at tt, sh_transfer 0.60, 1.17 and 1.12% over the samples;
       loop_step on the first cut 0.164 uA or less
   * - R27
     - Amplifier noise through the X admittance, 129 nA sampled per S/H.
     - serious
     - Rf load instead of mirrors, four times the pair current, the smallest X capacitance that
       keeps the margin.
     - noise at every corner with a breakdown by device group
     - open: the Rf-load cell gave 6.75 nA at tt with its first sizes and no figure with its
       second; the first cut 6.55, 6.37 and 6.79 nA
   * - R28
     - The noise bench let the holding S/H's gates sag through 1 Gohm, so the cell was measured
       away from J.
     - moderate
     - The holding gates are tied to their sampled levels through noiseless 1 ohm, and the bench
       prints the cell currents.
     - noise (cell_a_ua and the other currents)
     - done in the top level
   * - R29
     - A row of kind analog fails while a cell that its bench instantiates has no layout.
     - serious
     - The S/H benches include bias, clockgen and dump as fixtures that the configuration does
       not list.
     - sample_hold.toml rows on the layout
     - not built; listed
   * - R30
     - The drawn S/H holds 719 transistors and 292 fF on X.
     - serious
     - Few fingers of up to 8 um, about 200 transistors, X under 50 fF and each gate under 20 fF.
     - sample_hold.toml run time and extracted rows
     - not built; listed
   * - R31
     - A crossover of 30 to 70 MHz cannot settle to 0.1% in 40 ns.
     - serious
     - Crossover about 60 MHz or more at J - 90 uA with the pin at the slowest corner, and a
       zero resistor that follows gm1.
     - sh_step at every corner, fmc_loop
     - open: 21 to 29 MHz with the pins in the second sizing, sh_step prints 1000
   * - R32
     - The terms that no amplifier change removes came to about 67 nA at ff_hot.
     - serious
     - Split at ff_hot: memory and zero 40 nA, holding cell and the rest 35 nA, amplifier 25 nA.
     - noise breakdown by device group
     - open: first cut at ff_hot 31.7 and 33.3 nA for memory and zero, 36.2 nA for the holding
       S/H (doc/design.rst, Noise of the first-cut cell)
   * - R33
     - Long loads pulled cm off, and Rf did not hold.
     - serious
     - Loads, M2 and M4 of one length, Rf's gate from a replica.
     - fmc_loop at the corners
     - built: loads, M2 and M4 at 1 um, Rf's gate on a weakly inverted diode from cm
   * - R34
     - Offset areas pulled the first stage's pole into the crossover band.
     - serious
     - First-stage pole at three times the highest crossover or more.
     - fmc_stability
     - met in the second sizing: 4.4 times at ss_cold, margin 61.2 to 65.0 deg
   * - R35
     - Rf alone does not hold over temperature, and the pair's tail was in triode at ss_cold.
     - serious
     - gm_pair x Rf is the printed figure, and the tail gets a headroom row.
     - fmc_loop, the headroom table of doc/design.rst
     - built: tail saturated with 25 mV to spare at ss_cold; gm_pair_rf 7.5 to 12.5
   * - R36
     - The drawn S/H couples s onto both memory gates far more than onto sb.
     - serious
     - Wire s clear of the memory gates.
     - sh_transfer on the extracted cell
     - open; fails at every corner (sample_hold:spec:sh_transmission)
