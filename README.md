# sidsm

sidsm is the phase-current channel of a motor-drive controller on IHP SG13G2. A second-order
switched-current delta-sigma modulator samples a differential input current of up to 20 uA peak
at 10.24 MHz and puts out a bitstream, which a sinc3 decimator by 128 is to turn into 80 kS/s
words. The loop ports the primary stage of the 2-2 SI MASH modulator of "4th-Order
Switched-Current Multistage-Noise-Shaping Delta-Sigma Modulator With a Simplified Digital
Noise-Cancellation Circuit" (IEEE Access, 2020), Section II, from 1.8 V to the 1.2 V sg13_lv
devices. Its memory cells are feedback memory cells: a local amplifier with a triode-PMOS
feedback resistor holds each cell's input node at the virtual-ground level vx, so that the whole
sample flows into the memory transistor.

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

## Results

Every figure names its bench, corner and view. No layout exists yet, so every figure is from
the schematic (leaf cells with estimated wire loads and kit junction areas).

RESULTS_TABLE

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, GNU make,
Python 3 with pip, and `signoff`, the project's sign-off tool, on the PATH. `signoff` judges
every row of the specification; only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

The main job runs the whole modulator at the typical corner at +0.25 of full scale and prints
the bitstream mean (`bit_mean`) and the analog power:

    make run

The tests (measurement code, the whole sign-off run and the list of open items), as CI runs
them:

    make check

Both commands install the Python packages of `requirements.txt` first. `make check` takes
about CHECK_MINUTES minutes on 8 cores.

## Layout of the tree

| path | contents |
|---|---|
| xschem/ | leaf cells: fmc, cmff, xbias, dac_unit, dump, comparator, bias, clockgen |
| scripts/schematics/ | the generator of the leaf schematics (they are not edited by hand) |
| spice/ | sample_hold, integrator and the top level sidsm |
| benches/ | one ngspice deck a bench |
| scripts/measure.py | the figures that the benches' waveforms give (mean error, settling, resolve time, noise, start-up) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults |
| doc/ | design review and design failures |

## Run time

CPU_TIME_TEXT

## Status

Only the modulator is built. The decimator, the model and the sample-and-hold layout are not,
and they stand in `signoff/pending` with every row that is not met yet.
