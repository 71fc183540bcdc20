#!/usr/bin/env python3
"""Whole modulator on transistors at a dc input, with the model at the same corner and input."""

import argparse
import os
import sys

import measure
import spice_run

DECK = os.path.join(spice_run.ROOT, "benches", "modulator_dc.sp")
PRINTED = ("analog_power_mw", "int1_ua", "int2_ua", "dac_ua", "dump_ua", "comparator_ua", "bias_ua")


def dcin_from(args):
    if args.dcin is not None:
        return args.dcin
    text = os.environ.get("SIGNOFF_DCIN")
    if text is None:
        raise measure.MeasureError("dcin not given and SIGNOFF_DCIN not set")
    return float(text)


def transistor_run(dcin, where):
    text = spice_run.complete_deck(DECK, where["header"], where["netlist"], {"dcin": dcin})
    figures = spice_run.run_deck(text, where["folder"], "modulator_dc")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dcin", type=float)
    args = parser.parse_args(argv)
    try:
        dcin = dcin_from(args)
        where = spice_run.signoff_environment()
        figures = transistor_run(dcin, where)
    except (measure.MeasureError, spice_run.SpiceError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        return 1
    for name in (*PRINTED, "bit_mean", "mean_error", "pin_swing_mv"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
