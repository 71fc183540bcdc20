#!/usr/bin/env python3
"""Datasheet plots: the S/H transfer error at the corners and the model's output spectrum."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


CONFIG = "signoff/sidsm.toml"
RUNS = Path("build/signoff")
KEPT = Path("build/plots")
CORNERS = ("tt", "ss_cold", "ff_hot")

ROW_RANGE_UA = 20.0
ROW_LIMIT_PCT = 0.5
ROW_LEVELS = 9

WORD_FULL_SCALE = 2**21
WORDS_NAME = "model_words.txt"
SETTLING_WORDS = 64
SPECTRUM_WORDS = 8192
OUTPUT_RATE_HZ = 10.24e6 / 128
BAND_HZ = 20e3

SIZE_INCHES = (6.4, 4.0)
DPI = 100

LEVEL_LINE = re.compile(
    r"# pins (?P<level>\S+): i_in (?P<current>\S+) uA, abs\(i_out \+ i_in\) (?P<error>\S+) nA\s*$"
)


class PlotError(Exception):
    pass


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError as error:
        raise PlotError(f"{path}:{line_number}: {text!r} is not a number") from error
    if not np.isfinite(value):
        raise PlotError(f"{path}:{line_number}: {text!r} is not finite")
    return value


# sh_transfer run log

def read_transfer(path):
    """Input current (uA) and transfer error (nA) of each level that sh_transfer echoes, by input."""
    currents = []
    errors = []
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.startswith("# pins"):
            continue
        match = LEVEL_LINE.match(line)
        if not match:
            raise PlotError(f"{path}:{line_number}: garbled level line: {line.strip()}")
        currents.append(number(match["current"], path, line_number))
        errors.append(number(match["error"], path, line_number))
    if not currents:
        raise PlotError(f"{path}: no '# pins' level lines")
    errors = np.array(errors)
    if np.any(errors < 0):
        raise PlotError(f"{path}: negative error magnitude")
    order = np.argsort(currents)
    currents = np.array(currents)[order]
    within = np.abs(currents) <= ROW_RANGE_UA * 1.01
    if np.count_nonzero(within) < ROW_LEVELS:
        raise PlotError(f"{path}: {np.count_nonzero(within)} levels within ±{ROW_RANGE_UA:g} uA, "
                        f"at least {ROW_LEVELS} expected")
    return currents, errors[order]


def transfer_log(corner):
    return RUNS / "sidsm.sim.sh_transfer" / "spec" / "sh_transfer" / corner / "run.log"


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    print(" ".join(command), flush=True)

    # a missed row also exits non-zero, so the log or words file decides whether the plot fails
    status = subprocess.run(command).returncode
    if status:
        print(f"plots: signoff sim {bench} at {corner} exited {status}", file=sys.stderr)
    return status


def plot_transfer(curves, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    limit_na = ROW_LIMIT_PCT / 100 * ROW_RANGE_UA * 1e3
    axes.axvspan(-ROW_RANGE_UA, ROW_RANGE_UA, color="0.92", zorder=0)
    axes.hlines(limit_na, -ROW_RANGE_UA, ROW_RANGE_UA, color="0.4", linestyle="--", linewidth=1)
    axes.text(0, limit_na * 1.15, "sh_transmission limit",
              ha="center", va="bottom", fontsize=8, color="0.3")
    for corner, (currents, errors) in curves.items():
        shown = errors > 0
        axes.semilogy(currents[shown], errors[shown], marker="o", markersize=3, label=corner)
    axes.set_xlabel("input current i_in (µA)")
    axes.set_ylabel("abs(i_out + i_in) (nA)")
    axes.set_title("integrator-1 S/H transfer error, schematic", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def transfer(output, corners, run):
    KEPT.mkdir(parents=True, exist_ok=True)
    curves = {}
    for corner in corners:
        kept = KEPT / f"sh_transfer_{corner}.log"

        # every signoff sim empties the bench's run folder, so keep each corner's log
        if run:
            run_bench("sh_transfer", corner)
            kept.unlink(missing_ok=True)
            if transfer_log(corner).exists():
                shutil.copyfile(transfer_log(corner), kept)

        curves[corner] = read_transfer(kept)
    plot_transfer(curves, output)


# model_sndr decimated words

def read_words(path):
    """Decimated words, one integer a line."""
    words = []
    for line_number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            words.append(int(text))
        except ValueError as error:
            raise PlotError(f"{path}:{line_number}: {text!r} is not an integer") from error
    needed = SETTLING_WORDS + SPECTRUM_WORDS
    if len(words) < needed:
        raise PlotError(f"{path}: {len(words)} words, at least {needed} expected")
    words = np.array(words)
    if np.any(np.abs(words) >= 2**23):
        raise PlotError(f"{path}: a word outside 24 bits")
    return words


def spectrum(words):
    """Frequencies (Hz) and amplitude (dB of full scale) of the 8192 words after settling."""
    record = words[SETTLING_WORDS:SETTLING_WORDS + SPECTRUM_WORDS] / WORD_FULL_SCALE
    record = record - np.mean(record)
    window = blackmanharris(SPECTRUM_WORDS, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(record * window)) / np.sum(window)
    frequencies = np.arange(amplitude.size) * OUTPUT_RATE_HZ / SPECTRUM_WORDS
    return frequencies, 20 * np.log10(np.maximum(amplitude, 1e-12))


def plot_spectrum(frequencies, level_db, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.semilogx(frequencies[1:], level_db[1:], linewidth=0.6)
    axes.axvline(BAND_HZ, color="0.4", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_title("model output spectrum at tt, 8192 words, Blackman-Harris", fontsize=10)
    axes.set_ylim(-180, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def model_spectrum(output, run):
    words_file = RUNS / "sidsm.sim.model_sndr" / "spec" / "model_sndr" / "tt" / WORDS_NAME
    if run:
        run_bench("model_sndr", "tt")
    if not words_file.exists():
        raise PlotError(f"{words_file} is missing: no model_sndr run at tt wrote its words")
    frequencies, level_db = spectrum(read_words(words_file))
    plot_spectrum(frequencies, level_db, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["transfer", "spectrum"])
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="transfer only, default every corner")
    parser.add_argument("--no-run", dest="run", action="store_false",
                        help="plot the logs of the last runs instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.plot == "transfer":
            transfer(args.output, args.corner or CORNERS, args.run)
        else:
            model_spectrum(args.output, args.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
