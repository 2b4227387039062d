"""Spurious-free dynamic range of a coherently sampled sine."""

import argparse

import numpy as np

from .table import MeasureError, crossings, read_table, run

POINTS = 1024
TONE_BIN = 7
SKIP = 8


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    return spectrum


def sfdr_db(samples, tone_bin=TONE_BIN):
    """Tone power over the largest other bin, with no window, so the tone must be coherent."""
    spectrum = power_spectrum(samples)
    if len(spectrum) <= tone_bin:
        raise MeasureError("record shorter than the tone's bin")
    if np.argmax(spectrum) != tone_bin:
        raise MeasureError(f"largest bin is {np.argmax(spectrum)}, not the tone at {tone_bin}")
    spurs = np.delete(spectrum, tone_bin)
    worst = spurs.max()
    if worst <= 0:
        raise MeasureError("no spur at all: the record is not a simulation")
    return float(10 * np.log10(spectrum[tone_bin] / worst))


def held_samples(time, held, strobe, points=POINTS, skip=SKIP):
    middle = (strobe.min() + strobe.max()) / 2
    instants = crossings(time, strobe, middle, -1)[skip:]
    if len(instants) < points:
        raise MeasureError(f"only {len(instants)} sample instants after {skip} skipped, {points} needed")
    return np.interp(instants[:points], time, held)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--skip", type=int, default=SKIP)
    args = parser.parse_args()
    _, data = read_table(args.path, 3)
    samples = held_samples(*data.T, skip=args.skip)
    print(f"sfdr_db = {sfdr_db(samples):.4g}")


if __name__ == "__main__":
    run(main)
