"""In-band input-referred noise of the modulator, an estimate from .noise plus kT/C.

ngspice has no periodic noise analysis, so the first integrator is frozen in its integrating
phase. The record is the noise of its state (output less virtual ground, which is what stays on
Ci when the phase ends) and the gain from a source in series with Cs1.
"""

import argparse
import os

import numpy as np

from .table import MeasureError, read_table, read_words, run

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 3.2e6
OSR = 64
BAND = SAMPLE_RATE / (2 * OSR)
# lowest bin of a 65536-point record
LOWEST = SAMPLE_RATE / 65536
GAIN_BAND = (1e3, BAND)


def ktc_power(temp_c, cs1, cs2, cd2, a1=0.25, osr=OSR):
    """In-band input-referred kT/C power of the sampling phases (V^2, differential).

    Int1's sampling phase puts kT/Cs1 on each side. Its integrating-phase switches are in the
    .noise record, so they are not counted here. Int2 samples in both phases and is referred
    through a1 with first-order shaping.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    first = 2 * kt / cs1 / osr
    second = (4 * kt / cs2 + 4 * kt * cd2 / cs2**2) / a1**2
    shaping = np.pi**2 / (3 * osr**3)
    return first + second * shaping


def loop_power(frequency, density, gain, osr=OSR, band=BAND, lowest=LOWEST):
    """Integrating-phase noise of the integrator state, referred to the input.

    Returns (folded, direct). Above the band the state noise is sampled once a cycle and folds
    evenly over fs/2, so 1/OSR of it lands in band. In band it is referred directly.
    """
    if frequency[0] > lowest or frequency[-1] < 100 * SAMPLE_RATE:
        raise MeasureError("the noise record must span the lowest bin to 100 fs at least")
    in_gain_band = (frequency >= GAIN_BAND[0]) & (frequency <= GAIN_BAND[1])
    if not np.any(in_gain_band):
        raise MeasureError("the noise record has no point between 1 kHz and the band edge")
    signal_gain = np.median(gain[in_gain_band])
    if signal_gain <= 0:
        raise MeasureError("signal gain is not positive")

    above = np.concatenate(([band], frequency[frequency > band]))
    folded = np.trapezoid(np.interp(above, frequency, density**2), above) / signal_gain**2

    inside = np.concatenate(([lowest], frequency[(frequency > lowest) & (frequency < band)], [band]))
    referred = np.interp(inside, frequency, (density / gain) ** 2)
    direct = np.trapezoid(referred, inside)
    return folded / osr, direct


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
    names, caps = _read_caps(args.caps)
    ktc = ktc_power(float(temp), **dict(zip(names, caps)))
    folded, direct = loop_power(frequency, density, gain)
    total = ktc + folded + direct
    print(f"vn_ktc_uv = {np.sqrt(ktc) * 1e6:.4g}")
    print(f"vn_loop_uv = {np.sqrt(folded + direct) * 1e6:.4g}")
    print(f"vn_uv = {np.sqrt(total) * 1e6:.4g}")


def _read_caps(path):
    path, lines = read_words(path)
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
