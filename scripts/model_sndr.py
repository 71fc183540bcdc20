#!/usr/bin/env python3
"""SNDR of the model and the sinc3 decimator, with the model characterised at this corner."""

import argparse
import os
import resource
import subprocess
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402


ROOT = characterise.ROOT
FULL_SCALE_CODE = 2 ** 21
SETTLE_WORDS = 64
WORDS = 8192
SIGNAL_BIN = 304
BAND_BIN = 2048
# the four-term Blackman-Harris main lobe spans four bins each side
LOBE = 4
FULL_SCALE = 28e-6
DC_CYCLES = 256
INPUT_AMPLITUDE = 20e-6


class SndrError(Exception):
    pass


def read_words(path, count=SETTLE_WORDS + WORDS):
    """Decimated words, one integer a line, at least count of them."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise SndrError(f"{path}: {error.strerror}") from error
    if lines and lines[-1] == "":
        lines = lines[:-1]
    words = []
    for number, line in enumerate(lines, start=1):
        try:
            words.append(int(line.strip()))
        except ValueError as error:
            raise SndrError(f"{path}:{number}: not an integer: {line!r}") from error
    words = np.array(words, dtype=float)
    if len(words) < count:
        raise SndrError(f"{path}: {len(words)} words, {count} needed")
    if np.any(np.abs(words) > FULL_SCALE_CODE):
        raise SndrError(f"{path}: a word beyond full scale")
    return words


def sndr_db(words, signal_bin=SIGNAL_BIN, settle=SETTLE_WORDS, count=WORDS, band_bin=BAND_BIN):
    """SNDR in the band up to band_bin, from count words after settle.

    The bins of the dc lobe are left out of the noise, and the bins of the signal lobe make
    the signal, which must hold the largest bin of the band.
    """
    words = np.asarray(words, dtype=float)
    if len(words) < settle + count:
        raise SndrError(f"{len(words)} words, {settle + count} needed")
    record = words[settle:settle + count]
    power = np.abs(np.fft.rfft(record * blackmanharris(count, sym=False))) ** 2
    band = power[:band_bin + 1].copy()
    band[:LOBE] = 0.0
    peak = int(np.argmax(band))
    if abs(peak - signal_bin) > LOBE:
        raise SndrError(f"largest bin {peak}, signal expected in bin {signal_bin}")
    signal_bins = slice(signal_bin - LOBE, signal_bin + LOBE + 1)
    signal = float(np.sum(band[signal_bins]))
    band[signal_bins] = 0.0
    noise = float(np.sum(band))
    if noise <= 0:
        raise SndrError("no noise in band")
    return 10 * np.log10(signal / noise)


def signal_amplitude(words, signal_bin=SIGNAL_BIN, settle=SETTLE_WORDS, count=WORDS):
    """Peak amplitude of the tone in signal_bin, from its window lobe."""
    words = np.asarray(words, dtype=float)
    if len(words) < settle + count:
        raise SndrError(f"{len(words)} words, {settle + count} needed")
    window = blackmanharris(count, sym=False)
    power = np.abs(np.fft.rfft(words[settle:settle + count] * window)) ** 2
    lobe = float(np.sum(power[signal_bin - LOBE:signal_bin + LOBE + 1]))
    return 2 * np.sqrt(lobe / (count * np.sum(window ** 2)))


def gain_error_pct(words, amplitude=INPUT_AMPLITUDE):
    """Departure of the tone's amplitude from amplitude / FULL_SCALE x 2^21, in percent."""
    expected = amplitude / FULL_SCALE * FULL_SCALE_CODE
    return abs(100 * (signal_amplitude(words) / expected - 1))


def signal_dbfs(words, settle=SETTLE_WORDS, count=WORDS):
    record = np.asarray(words[settle:settle + count], dtype=float)
    amplitude = np.sqrt(2) * np.std(record)
    return 20 * np.log10(amplitude / FULL_SCALE_CODE)


def cpu_run(command, log, cwd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise SndrError(f"{command[0]} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if "FATAL" in text or "error" in text.lower():
        raise SndrError(f"{command[0]} reported an error, see {log}")
    return seconds


def simulate(directory, parameters, decimator, seed):
    """Compile and run the model and decimator; returns the words file and the CPU seconds."""
    binary = os.path.join(directory, "model_sndr.vvp")
    sources = [os.path.join(ROOT, "model", "sidsm_model.sv"), decimator,
               os.path.join(ROOT, "tb", "model_sndr_tb.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise SndrError(f"no file {source}")
    seconds = cpu_run(["iverilog", "-g2012", "-o", binary] + sources,
                      os.path.join(directory, "iverilog.log"), directory)
    words = os.path.join(directory, "model_words.txt")
    if os.path.exists(words):
        os.remove(words)
    seconds += cpu_run(["vvp", "-n", binary, f"+params={parameters}", f"+seed={seed}", f"+out={words}",
                        f"+words={SETTLE_WORDS + WORDS}"], os.path.join(directory, "vvp.log"), directory)
    return words, seconds


def model_bits(parameters, dcin, directory, cycles=DC_CYCLES, seed=1):
    """Bits (+1 or -1) of the model at dcin x full scale, for cycles periods after reset.

    parameters is a parameter file, or None for the ideal loop.
    """
    binary = os.path.join(directory, "model_dc.vvp")
    sources = [os.path.join(ROOT, "model", "sidsm_model.sv"), os.path.join(ROOT, "tb", "model_dc_tb.sv")]
    cpu_run(["iverilog", "-g2012", "-o", binary] + sources, os.path.join(directory, "iverilog_dc.log"), directory)
    bits_path = os.path.join(directory, "model_bits.txt")
    if os.path.exists(bits_path):
        os.remove(bits_path)
    command = ["vvp", "-n", binary, f"+iin={dcin * FULL_SCALE:.9e}", f"+cycles={cycles}",
               f"+seed={seed}", f"+out={bits_path}"]
    if parameters is not None:
        command.append(f"+params={os.path.abspath(parameters)}")
    cpu_run(command, os.path.join(directory, "vvp_dc.log"), directory)
    words = read_words(bits_path, count=cycles)
    if len(words) != cycles or not np.all((words == 0) | (words == 1)):
        raise SndrError(f"{bits_path}: expected {cycles} bits")
    return 2 * words - 1


def seed_from_environment():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text.strip():
        return 1
    try:
        return int(text)
    except ValueError as error:
        raise SndrError(f"SIGNOFF_SEED is not an integer: {text!r}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decimator", default=os.path.join(ROOT, "rtl", "sinc3_decimator.sv"))
    args = parser.parse_args(argv)
    try:
        seed = seed_from_environment()
        path, _, figures = characterise.run()
        directory = os.path.dirname(path)
        words_path, seconds = simulate(directory, path, os.path.abspath(args.decimator), seed)
        words = read_words(words_path)
        print(f"icarus_cpu_s = {seconds:.4g}")
        print(f"signal_dbfs = {signal_dbfs(words):.4f}")
        print(f"gain_error_pct = {gain_error_pct(words):.4f}")
        print(f"sndr_db = {sndr_db(words):.4f}")
    except (SndrError, characterise.CharacteriseError, characterise.measure.MeasureError, OSError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
