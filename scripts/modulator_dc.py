#!/usr/bin/env python3
"""Whole modulator on transistors at a dc input, with the model at the same corner and input."""

import argparse
import os
import sys

import characterise
import measure
import model_sndr
import spice_run

DECK = os.path.join(spice_run.ROOT, "benches", "modulator_dc.sp")
PRINTED = ("analog_power_mw", "int1_ua", "int2_ua", "dac_ua", "dump_ua", "comparator_ua", "bias_ua")

# The looser tolerances run about three times faster, but some runs stop with a time step
# too small (a junction current of the kit's PSP model overflows), so a stop is run again
# at the sign-off reltol. chgtol stays out of [spice], where it upsets the model's
# comparator characterisation.
TRIES = ("reltol=1e-3 chgtol=1e-13", "reltol=1e-4")


def dcin_from(args):
    if args.dcin is not None:
        return args.dcin
    text = os.environ.get("SIGNOFF_DCIN")
    if text is None:
        raise measure.MeasureError("dcin not given and SIGNOFF_DCIN not set")
    return float(text)


def transistor_run(dcin, where):
    def deck(options):
        return spice_run.complete_deck(DECK, where["header"], where["netlist"], {"dcin": dcin}, options)

    figures = spice_run.run_with_retries(deck, where["folder"], "modulator_dc", TRIES)
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise measure.MeasureError(f"the deck printed no {', '.join(missing)}")
    wave = measure.read_wrdata(os.path.join(where["folder"], "modulator_dc.txt"))
    bits, edges = measure.modulator_bits(wave)
    figures["bit_mean"] = measure.weighted_mean(bits)
    figures["mean_error"] = measure.mean_error(bits, dcin)

    # the first eight periods are left out, while the loop leaves reset
    figures["pin_swing_mv"] = 1e3 * measure.pin_swing(wave, edges[8:])
    return figures


def model_run(dcin, where, transistor_mean):
    """The model at the same corner and input, with its dc subset of block figures."""
    folder = os.path.join(where["folder"], "model")
    os.makedirs(folder, exist_ok=True)
    parameters, figures = characterise.characterise(folder, os.path.abspath(where["header"]),
                                                    os.path.abspath(where["netlist"]), subset="dc")
    path = os.path.join(folder, "model_params.txt")
    characterise.write_parameters(path, parameters)
    bits = model_sndr.model_bits(path, dcin, folder)
    model_mean = measure.weighted_mean(bits)
    return {"model_bit_mean": model_mean, "agreement": abs(model_mean - transistor_mean),
            "characterise_cpu_s": figures["characterise_cpu_s"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dcin", type=float)
    args = parser.parse_args(argv)
    try:
        dcin = dcin_from(args)
        where = spice_run.signoff_environment()
        figures = transistor_run(dcin, where)
        names = [*PRINTED, "bit_mean", "mean_error", "pin_swing_mv", "tolerance_reltol",
                 "tolerance_chgtol", "tries"]
        names += sorted(name for name in figures if name.endswith("_cpu_s"))

        # a mismatch sample draws other values in the block decks than in the whole circuit,
        # so the model is compared only without mismatch
        if not os.environ.get("SIGNOFF_SEED", "").strip():
            figures.update(model_run(dcin, where, figures["bit_mean"]))
            names += ["model_bit_mean", "agreement", "characterise_cpu_s"]
    except (measure.MeasureError, spice_run.SpiceError, characterise.CharacteriseError,
            model_sndr.SndrError, OSError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
