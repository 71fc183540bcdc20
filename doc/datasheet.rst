sidsm datasheet
===============

sidsm is the phase-current channel of a motor-drive controller on IHP SG13G2. A second-order
switched-current delta-sigma modulator samples a differential input current of up to 20 uA peak
at 10.24 MHz and puts out a 1-bit stream, which a sinc3 decimator by 128 turns into 24-bit words
at 80 kS/s. Each integrator is made of two current-mode sample-and-holds built from feedback
memory cells, which hold their input node at a virtual-ground level vx so that the whole sample
flows into the memory transistor. The quantizer is a current comparator with reset, the feedback
is a cascoded 1-bit current DAC, and every bias current is mirrored from the host's reference
current at pin iref, which also sets full scale. The loop is the primary stage of the 2-2 SI MASH
modulator of "4th-Order Switched-Current Multistage-Noise-Shaping Delta-Sigma Modulator With a
Simplified Digital Noise-Cancellation Circuit" (IEEE Access, 2020), Section II, moved from 1.8 V
to the 1.2 V sg13_lv devices. No trim is applied, so every figure is untrimmed.

The loop coefficients are a1 = a2 = 0.5 and b1 = b2 = 1, so that

    Y = [0.25 z^-2 X + (1 - z^-1)^2 Q] / (1 - 1.5 z^-1 + 0.75 z^-2)

Full scale (FS) is the dac1 current of ±28 uA, twice iref. The input must stay within 20 uA
(0.71 FS). Integrator 2 is scaled by 0.25 (a copy of 0.125 from integrator 1 and a dac2 of
±7 uA), which leaves the bitstream unchanged because only the sign of its state reaches the
comparator.

Block diagram
-------------

::

                iinp, iinn            dac1 (4 units, ±28 uA)   dac2 (1 unit, ±7 uA)
                    |                        |                        |
                    v                        v                        v
             +--------------+  copy 0.125  +--------------+  copy   +------------+
             | integrator 1 |------------->| integrator 2 |-------->| comparator |--+
             | S/H-A, S/H-B |              | S/H-A, S/H-B |         +------------+  |
             +--------------+              +--------------+                        v
                    ^                             ^                           register
                    |                             |                         (phi2 fall)
                    +---------- dac drivers <-----+-------------------------------+
                                                                                   |
     iref --> bias: J, dac units, vx, vcrf        phi1, phi2, rst --> clockgen     bs
                                                                                   |
                                                         +-----------------------+ |
                                      clk, rst_n ------->|    sinc3_decimator    |<+
                                                         |      by 128           |--> data[23:0]
                                                         +-----------------------+--> valid

In phi2 the input pins, both DACs and the unused copies are steered to a dump node that a small
regulator holds at vx, so that no current is left without a path outside the sampling phase.

Ports
-----

The analog top cell is ``sidsm`` (spice/sidsm.spice).

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - port
     - direction
     - function
   * - avdd, avss
     - supply
     - analog supply, 1.14 to 1.32 V
   * - dvdd, dvss
     - supply
     - clock generator, register and DAC drivers, at the avdd level of the corner
   * - iinp, iinn
     - in
     - current i into iinp and -i into iinn, abs(i) up to 20 uA, both pins held near vx
   * - iref
     - in
     - 14 uA into the pin from the host's reference, which sets full scale (±28 uA)
   * - phi1, phi2
     - in
     - non-overlapping 10.24 MHz phases at dvdd levels
   * - rst
     - in
     - active high for at least 4 periods, clears the register and starts both integrators
       from zero
   * - bs
     - out
     - bitstream, 1 when +FS is fed back, changes at phi2 fall

The decimator is ``sinc3_decimator``, written in SystemVerilog.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - port
     - direction
     - function
   * - clk
     - in
     - 10.24 MHz, rising at phi1 fall
   * - rst_n
     - in
     - active low, asserted asynchronously and released synchronously
   * - bs
     - in
     - bitstream from sidsm
   * - data[23:0]
     - out
     - two's complement word, ±2^21 for ±FS
   * - valid
     - out
     - strobe, high for one clk cycle in every 128 (80 kHz)

Clocking and output timing
--------------------------

The period T is 97.65625 ns. phi1 and phi2 are each 46 ns high, with gaps of 2.4 ns between
them, and the testbenches drive them from a dvdd inverter with 0.2 ns edges. The clock generator
derives the switch phases, the steering phases, the comparator reset and the register clock from
phi1, phi2 and rst.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - interval
     - S/H-A (both integrators)
     - S/H-B (both integrators)
     - comparator
     - pins and DACs
   * - phi1
     - samples input, S/H-B output and DAC
     - holds and drives S/H-A and the next integrator
     - held in reset while its input settles
     - on the integrators
   * - phi2
     - holds the new state
     - samples S/H-A
     - released at phi2 rise
     - on the dump node
   * - phi2 fall
     -
     -
     - decision captured by the register
     - DAC switches before phi1

bs changes at phi2 fall, and the decimator samples it at phi1 fall, midway between two changes
(about 49 ns from each). A word leaves the decimator every 128 clk cycles (80 kS/s) while valid
is high. The filter's gain is 128^3 = 2^21, so after it has settled a DC input i gives a word of
i/(28 uA) x 2^21.

Reset
~~~~~

rst clears the register and opens each integrator's feedback path, so both states start at zero
when rst falls. The dc rows weight the first 256 bits after rst falls.

Electrical characteristics
--------------------------

Conditions are the three corners of the sign-off configuration:

======= ======= ====== ====== =========================
corner  process supply temp   resistors and capacitors
======= ======= ====== ====== =========================
tt      tt      1.2 V  27 C   typical
ss_cold ss      1.14 V -40 C  wcs
ff_hot  ff      1.32 V 85 C   bcs
======= ======= ====== ====== =========================

Each entry is the worst over the row's inputs at that corner, and at tt also over three
fixed-seed mismatch samples where the row has them. Unless the row says otherwise, a figure comes
from the schematic (leaf cells with the kit's junction areas and estimated wire loads) in the
sign-off run of ``.ci/run`` on a clean clone of commit 203d392, configuration sidsm. Model
figures come from the real-number model with its block figures simulated on the same schematic
at the same corner. Rows marked
(own) are the project's own rows, which the specification does not set. A stretch row gates
nothing.

.. csv-table::
   :header: "row", "figure", "limit", "tt", "ss_cold", "ff_hot", "from", "status"
   :widths: 12, 18, 8, 8, 8, 8, 12, 26

   "dc_typical", "modulator_dc.mean_error at -0.25, 0, +0.25 FS, 3 mismatch samples", "0.02 max", "0.0042", "", "", "schematic", "met"
   "dc_corners", "modulator_dc.mean_error at -0.25, 0, +0.25 FS", "0.02 max", "0.0007", "0.0317", "0.0007", "schematic", "missed at ss_cold"
   "analog_power", "modulator_dc.analog_power_mw", "2.5 mW max", "1.91", "", "", "schematic", "met"
   "sh_transmission", "sh_transfer.error_pct over ±20 uA, extracted S/H", "0.5% max", "0.021", "0.079", "0.021", "schematic", "met on the schematic, fails on the drawn cell at every corner"
   "sh_settling", "sh_step.settle_ns, extracted S/H", "40 ns max", "1000", "1000", "1000", "schematic", "missed at every corner, not measured on the extracted layout"
   "quantizer_resolve", "quantizer.resolve_ns, ±200 nA", "20 ns max", "1.19", "1000", "1.23", "schematic", "missed at ss_cold (S/H-A2 settling)"
   "noise", "noise.inband_na, estimate from .noise with kT/C folding", "6 nA max", "6.55", "6.37", "6.79", "schematic", "missed at every corner"
   "noise_stretch", "noise.inband_na (stretch)", "4 nA max", "6.55", "6.37", "6.79", "schematic", "missed at every corner"
   "fmc_stability", "fmc_loop.phase_margin_deg", "60 deg min", "64.7", "54.6", "52.6", "schematic", "missed at ss_cold and ff_hot"
   "bias_startup", "bias_startup.settle_us, 10 ns and 10 us ramps", "5 us max", "2.09", "5.87", "1.50", "schematic", "missed at ss_cold (10 us ramp)"
   "model_sndr", "model_sndr.sndr_db, 20 uA at 2.96875 kHz", "64 dB min", "67.49", "40.04", "67.44", "model", "missed at ss_cold (the model leaves the S/H range there)"
   "model_sndr_stretch", "model_sndr.sndr_db (stretch)", "69 dB min at tt", "67.49", "", "", "model", "missed"
   "agreement", "modulator_dc.agreement at -0.25, 0, +0.25 FS", "0.01 max", "0.0004", "0.0320", "0.0012", "model and schematic", "missed at ss_cold"
   "decimator_bench", "decimator_bench.failures", "0 max", "0", "", "", "RTL", "met"
   "decimator_reset", "decimator_reset.unknown_outputs", "0 max", "0", "", "", "RTL", "met"
   "flow_setup", "decimator_flow.setup_slack_ns, slow and fast, 5% derate", "0 ns min", "19.07", "", "", "routed decimator", "met"
   "flow_hold", "decimator_flow.hold_slack_ns, slow and fast, 5% derate", "0 ns min", "0.195", "", "", "routed decimator", "met"
   "flow_route", "decimator_flow.route_violations", "0 max", "0", "", "", "routed decimator", "met"
   "model_gain (own)", "model_sndr.gain_error_pct against 2^21 x 20/28", "1% max", "0.52", "8.23", "0.89", "model", "missed at ss_cold"
   "fmc_rin (own)", "fmc_loop.rin_ohm", "30 ohm max", "30.7", "24.8", "74.0", "schematic", "missed at tt and ff_hot"
   "dac_full_scale (own)", "dac.fs_error_pct against 2 iref", "1% max", "0.26", "0.37", "0.10", "schematic", "met"
   "dac_compliance (own)", "dac.compliance_pct at vx ± 50 mV", "0.1% max", "0.101", "0.088", "0.104", "schematic", "missed at tt and ff_hot"
   "pin_swing (own)", "modulator_dc.pin_swing_mv", "20 mV max", "44.8", "91.4", "46.2", "schematic", "missed at every corner"
   "loop_step (own)", "loop_step.step_ua, zero input, 3 mismatch samples", "0.3 uA max", "0.164", "", "", "schematic", "met"
   "dump_stability (own)", "dump_loop.phase_margin_deg", "60 deg min", "67.2", "65.1", "92.6", "schematic", "met"
   "dump_current (own)", "dump_loop.dump_ua", "40 uA max", "36.8", "35.5", "38.4", "schematic", "met"

Notes on the table:

- Noise is an estimate from .noise with kT/C folding, because ngspice has no periodic noise
  analysis and its devices are silent in transient.
- At ss_cold the integrator-1 S/H passes no more than about 65 uA, and the cubic that the model
  fits over ±100 uA does not hold past that, so the model's loop leaves its range and
  model_sndr and model_gain miss there.
- quantizer_resolve takes its bias from the bias block. At ss_cold S/H-A2 keeps about 1% of the
  -20 uA step past its phase, and the copy reaches the comparator with the wrong sign.
- The decimator rows are judged once. The benches are logic simulations, and the flow times the
  routed decimator at the slow and fast Liberty corners with a 5% derate in one run.
- sh_settling prints 1000 when the held charge never enters the 0.1% band within its phase. At
  the end of the phase the first-cut cell is still outside the band at every corner.
- The sample-and-hold's own configuration (sample_hold) judges sh_transmission with three
  mismatch samples at tt, and meets it on the schematic (see the sign-off run for the three
  samples).
- Both S/H rows are specified on the extracted cell. The drawn cell fails sh_transmission at
  every corner, because its sampling clock s is wired past both memory gates and the half-size
  dummy switch does not cancel that coupling. sh_settling has not been run on it.
- Every row that is not met stands in signoff/pending with its reason.

At tt and +0.25 FS the avdd current of 1589 uA (1.91 mW) splits as follows (modulator_dc, same
run):

============== ==========
block          avdd (uA)
============== ==========
integrator 1   1102
integrator 2   283
dac1 and dac2  68
dump           37
comparator     41
bias           59
============== ==========

Drawn sample-and-hold
~~~~~~~~~~~~~~~~~~~~~

The integrator-1 sample-and-hold is drawn in Magic Tcl (layout/sample_hold.tcl). The
configuration sample_hold_drawn judged it in the same sign-off run:

================================== ====================================================
check                              result
================================== ====================================================
area                               236.7 x 249.1 um (58,981 um2)
DRC                                no violation
LVS against the schematic          88 devices and 15 ports match
extraction                         4356 fF of wiring, capacitance only
planted fault (memory capacitor    caught by LVS
at half size)
sh_transmission on the extraction  fails at every corner (sampling clock coupled onto
                                   the memory gates)
================================== ====================================================

.. image:: sample_hold_layout.png
   :width: 60%

The picture is written by ``make layout-png``.

S/H transfer error
~~~~~~~~~~~~~~~~~~

.. image:: sh_transfer_error.png

The plot shows abs(i_out + i_in) of the integrator-1 S/H over integrator 1's range at the three
corners. The shaded band is the ±20 uA of the sh_transmission row, whose limit of 0.5% is 100 nA.
Without mismatch zero input gives zero error, which the logarithmic axis does not show. The figures
come from ``signoff sim signoff/sidsm.toml sh_transfer --samples 0`` at tt, ss_cold and ff_hot on
the schematic, on a circuit unchanged since commit 8143e6a, and ``make plots`` makes the run and
the picture (scripts/plots.py). Over the ±90 uA of integrator 1 the error reaches 0.086% at tt,
2.2% at ss_cold and 0.025% at ff_hot. At ss_cold the cell takes no more than about 65 uA. The
pin levels of ±67.5 and ±90 uA both sample 65 uA there, with 0.38 and 2.0 uA of error, although
integrator 1's state reaches about ±90 uA in the loop with a 0.71 FS sine at its input.

Model output spectrum
~~~~~~~~~~~~~~~~~~~~~

.. image:: model_spectrum.png

The spectrum is that of the model at tt with its block figures from the schematic, through the
RTL decimator, for 20 uA at 2.96875 kHz (8192 words after 64, four-term Blackman-Harris window).
The run is ``signoff sim signoff/sidsm.toml model_sndr --corner tt`` at commit 0b9dde3, which
gave 66.88 dB of SNDR in 20 kHz, and ``make plots`` makes the run and the picture. The floor is
set by the noise that the model takes from the noise bench (6.90 nA in band), and a third
harmonic shows at 8.9 kHz, about 80 dB below the signal.

Changes from the 1.8 V design
-----------------------------

The loop and its coefficients are those of "4th-Order Switched-Current Multistage-Noise-Shaping
Delta-Sigma Modulator With a Simplified Digital Noise-Cancellation Circuit" (IEEE Access, 2020),
Section II.A and Table 1, and the sampling rate, the band and the 20 uA input are those of its
Section IV. The circuits changed as follows.

Headroom
~~~~~~~~

The original runs from 1.8 V in a 0.18 um process, with its Rf control voltage at 0.9 V and
bias voltages up to 1.4 V (Section IV). Here the sg13_lv devices run from 1.14 V at ss_cold,
where the kit's models give Vtn of about 0.29 V and abs(Vtp) of about 0.43 V. Every stack is
sized at ss_cold and ff_hot:

- X, the input node of each memory cell, is held at vx, 10/27 of avdd (0.42 V at 1.14 V). Below
  it sit the memory NMOS and its cascode, above it the PMOS J source with its rppd degeneration.
- The NMOS steering switches that move the pins and the DACs between X and the dump node must
  conduct at the X level. At ss_cold a 4 um switch conducts 0.93 mS at 0.42 V but 19 uS at
  0.61 V (Design, section Levels), which is why X sits low and not at a diode level.
- Full scale is mirrored from iref by unit ratios, because no on-chip passive holds it to the
  accuracy of the dc rows and a constant-gm bias moves it by a factor of two over temperature.

The input pins therefore sit near vx, 0.42 to 0.49 V over the corners. They still swing with
integrator 1's X node while its loop settles each phi1, by 36 to 104 mV, which misses the own
row pin_swing.

DAC cascode
~~~~~~~~~~~

The original DAC is a 1-bit cascode current source switched by complementary signals (Section
II.D). Here each dac_unit holds two cascoded PMOS sources of 7 uA, one on each output, and one
cascoded NMOS sink of 14 uA that a pair of NMOS switches puts on one output or the other, so each
output gives ±7 uA. dac1 is four units and dac2 one. Because the outputs sit at vx, the sink
stack (switch, cascode and sink) must fit under vx, and the PMOS sources and their cascodes in
avdd - vx. The sink stack needs about 0.39 V, more than the 0.25 V that was planned. Full scale
holds within 0.37% of 2 iref at every corner, but the output current moves by 0.101% at tt and
0.104% at ff_hot for ±50 mV at the output, just over the own row dac_compliance.

Memory cell
~~~~~~~~~~~

In the original cell (Section II.B, equations 11 to 18) the voltage gain A of a local stage
lowers the input resistance below the 1/(2 gm1) of the traditional cell, but the input node
still moves with the signal. An input resistance near 1/(2 gm1) moves the memory drain between
sample and hold and gives a transmission error of 3 to 5% a sample-and-hold. The cell here holds
its input node at a fixed level instead. A PMOS input pair in weak inversion, with separate
tails, compares X with vx, and a wide-swing cascoded NMOS mirror drives the memory gate through an NMOS switch with a half-size dummy. The memory NMOS (34/0.35 um
in 16 fingers) is cascoded (32/0.4 um), so that offsets between the two cells on one X node turn
into small held-current errors. The memory capacitor is 6.5 pF in series with a 1.5 kohm rppd
zero, which is shorted in hold. The cell's input resistance is 24.8 to 74.0 ohm over the corners
and misses the own row of 30 ohm at tt and ff_hot. fmc_loop does not print gm1, so the ratio to
1/(2 gm1) is not measured. The loop's phase margin misses 60 degrees at ss_cold and ff_hot.

Each sample-and-hold keeps the original's structure (Section II.C): two cells, a cross-connected
bias (xbias) and a coupled differential copy with common-mode feed-forward (cmff). The copy block
also feeds the common mode of the held gates back into X while the other sample-and-hold
samples, because each integrator has unity gain for the common mode too and would otherwise
integrate any common-mode error without bound.

Feedback resistor
~~~~~~~~~~~~~~~~~

The original realises Rf between the drain and gate of M2 as a triode PMOS in series with a
transmission gate, because a triode PMOS alone moved the transmission error from 0.0 to 9.8%
over -40 to 80 C, and the transmission gate in series brought that to 0.34% (Section II.C,
Fig. 7). The cell here keeps that element. Rf is a triode PMOS (8/0.13 um, gate at vcrf from the
bias block) in series with an always-on transmission gate (2/0.13 um NMOS, 4/0.13 um PMOS). It
joins the two tails of the input pair, so it sets the pair's degeneration rather than the gain of
a drain-to-gate stage. At the node levels of a 1.2 V cell one device of a transmission gate can
be nearly off at a corner, so the gate must be a small part of Rf at its
weakest corner. fmc_loop does not print gm2 Rf or the amplifier's gain, so how far Rf holds the
gain over temperature is not measured.

A rebuilt cell that places Rf between the drain and gate of M2 as in equations 19 and 20 is kept
in commit 3410272 and described in Design, section Rebuilt memory cell. There Rf conducts only 0.02 to 0.9 uS at its
node levels, so the amplifier's gain comes from its cascodes and not from gm2 Rf, and that cell
misses dc_typical under mismatch, so it is not in the top level.

Not included
~~~~~~~~~~~~

The second stage of the original and its digital noise-cancellation circuit (Section III) are
not part of sidsm. The drawn sample-and-hold is not yet in the top level, whose whole-circuit runs
use the schematics.
