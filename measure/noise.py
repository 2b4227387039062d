"""In-band input-referred noise of the modulator, an estimate from .noise plus kT/C.

ngspice has no periodic noise analysis, so the first integrator is frozen in its integrating
phase and its output noise is taken as what the end of that phase samples.
"""

import argparse
import os

import numpy as np

from .table import MeasureError, read_table, run, run_file

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 3.2e6
OSR = 64
BAND = SAMPLE_RATE / (2 * OSR)
LOW_GAIN_BAND = (1e3, BAND)


def ktc_power(temp_c, cs1, cs2, cd2, a1=0.25, osr=OSR):
    """In-band input-referred kT/C power of every sampling capacitor (V^2, differential).

    Each capacitor is sampled on both sides and in both phases, so it adds 4 kT/C, spread
    evenly to fs/2. The second integrator's share is referred through a1 and first-order shaped.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    first = 4 * kt / cs1 / osr
    second = (4 * kt / cs2 + 4 * kt * cd2 / cs2**2) / a1**2
    shaping = np.pi**2 / (3 * osr**3)
    return first + second * shaping


def ota_power(frequency, density, gain, osr=OSR, band=BAND):
    """Sampled OTA noise folded evenly into the band, plus its in-band part taken directly."""
    low = (frequency >= LOW_GAIN_BAND[0]) & (frequency <= LOW_GAIN_BAND[1])
    if not np.any(low):
        raise MeasureError("the noise record has no point between 1 kHz and the band edge")
    signal_gain = np.median(gain[low])
    if signal_gain <= 0:
        raise MeasureError("signal gain is not positive")
    sampled = np.trapezoid(density**2, frequency) / signal_gain**2
    inband = np.append(frequency[frequency < band], band)
    referred = np.interp(inband, frequency, (density / gain) ** 2)
    direct = np.trapezoid(referred, inband)
    return sampled / osr, direct


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum")
    parser.add_argument("caps")
    args = parser.parse_args()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    _, data = read_table(args.spectrum, 3)
    frequency, density, gain = data.T
    if frequency[0] > 100 or frequency[-1] < 100e6:
        raise MeasureError("the noise record must span 100 Hz to 100 MHz at least")
    names, caps = _read_caps(args.caps)
    ktc = ktc_power(float(temp), **dict(zip(names, caps)))
    folded, direct = ota_power(frequency, density, gain)
    total = ktc + folded + direct
    print(f"vn_ktc_uv = {np.sqrt(ktc) * 1e6:.4g}")
    print(f"vn_ota_uv = {np.sqrt(folded + direct) * 1e6:.4g}")
    print(f"vn_uv = {np.sqrt(total) * 1e6:.4g}")


def _read_caps(path):
    path = run_file(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) != 2 or lines[0] != ["cs1", "cs2", "cd2"] or len(lines[1]) != 3:
        raise MeasureError(f"{path}: expected a header 'cs1 cs2 cd2' and one row of three values")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not all(1e-15 < value < 1e-10 for value in values):
        raise MeasureError(f"{path}: a capacitance outside 1 fF to 100 pF")
    return lines[0], values


if __name__ == "__main__":
    run(main)
