"""In-band input-referred noise of the modulator, an estimate from .noise plus kT/C.

ngspice has no periodic noise analysis, so the first integrator is frozen in its integrating
phase. The voltage across Cs1 at the end of that phase is what the loop takes, and it refers to
the input with unity gain. Currents into the summing nodes are integrated on Ci1 as a charge per
cycle, so they come from a second record with the summing nodes held.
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

# A source in series with Cs1's bottom plate shows across Cs1 with a gain of -1, less
# Cs1 / (Ci1 (1 + A)), which is under 0.5 % for A over 36 dB.
GAIN_EXPECTED = -1.0
# The deck holds each summing node through rsense, so a current into x1p reads -rsense.
SENSE_EXPECTED = -1e3
TOLERANCE = 0.02
# The last decade of the record may add this share of the integral above the band.
CONVERGED = 0.05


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


def integral(frequency, power, low, high):
    """Integral of a power density from low to high, trapezoids in log frequency."""
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    logs = np.log(points)
    values = np.interp(logs, np.log(frequency), power)
    return np.trapezoid(values * points, logs)


def _check_span(frequency, low, high, what):
    if frequency[0] <= 0 or frequency[0] > low * 1.0001 or frequency[-1] < high:
        raise MeasureError(f"the {what} record must span {low:.4g} Hz to {high:.4g} Hz")


def loop_power(frequency, density, band=BAND, lowest=LOWEST, osr=OSR):
    """Noise across Cs1, referred to the input: (direct, folded, last decade share).

    In band the record is taken directly. Above the band it is sampled once a cycle and folds
    evenly over fs/2, so 1/OSR of its integral lands in band. That integral must converge.
    """
    _check_span(frequency, lowest, 10 * band, "Cs1")
    top = frequency[-1]
    power = density**2
    direct = integral(frequency, power, lowest, band)
    above = integral(frequency, power, band, top)
    if above <= 0:
        raise MeasureError("the Cs1 record has no noise above the band")
    share = integral(frequency, power, top / 10, top) / above
    if share > CONVERGED:
        raise MeasureError(f"the Cs1 record has not converged: its last decade adds {100 * share:.3g} % "
                           f"of the noise above the band, more than {100 * CONVERGED:.3g} %")
    return direct, above / osr, share


def current_power(frequency, density, transimpedance, cs1, band=BAND, lowest=LOWEST, rate=SAMPLE_RATE):
    """Summing-node current noise, referred to the input as a charge per cycle, i_n / (fs Cs1)."""
    _check_span(frequency, lowest, band, "summing-node")
    current = density / np.abs(transimpedance)
    return integral(frequency, (current / (rate * cs1)) ** 2, lowest, band)


def check_gain(frequency, gain, expected, what, band=BAND):
    """The in-band median of a known source's response must be its hand value."""
    inside = (frequency >= 1e3) & (frequency <= band)
    if not np.any(inside):
        raise MeasureError(f"the {what} has no point between 1 kHz and the band edge")
    value = float(np.median(gain[inside]))
    if abs(value / expected - 1) > TOLERANCE:
        raise MeasureError(f"the {what} is {value:.4g}, expected {expected:.4g} within {100 * TOLERANCE:.3g} %")
    return value


def estimate(cs1_path, sense_path, caps_path, temp):
    """Figures of the noise estimate, in the order the bench prints them."""
    _, data = read_table(cs1_path, 3)
    frequency, density, gain = data.T
    _, data = read_table(sense_path, 3)
    sense_frequency, sense_density, transimpedance = data.T
    names, caps = _read_caps(caps_path)
    caps = dict(zip(names, caps))

    figures = {"sig_gain_expected": GAIN_EXPECTED}
    check_gain(frequency, gain, GAIN_EXPECTED, "gain from a source in series with Cs1")
    figures["sense_ohm_expected"] = SENSE_EXPECTED
    check_gain(sense_frequency, transimpedance, SENSE_EXPECTED, "transimpedance of the held summing nodes")

    ktc = ktc_power(float(temp), **caps)
    direct, folded, share = loop_power(frequency, density)
    current = current_power(sense_frequency, sense_density, transimpedance, caps["cs1"])
    total = ktc + direct + folded + current
    figures.update({
        "last_decade_pct": 100 * share,
        "vn_ktc_uv": np.sqrt(ktc) * 1e6,
        "vn_band_uv": np.sqrt(direct) * 1e6,
        "vn_folded_uv": np.sqrt(folded) * 1e6,
        "vn_loop_uv": np.sqrt(direct + folded) * 1e6,
        "vn_current_uv": np.sqrt(current) * 1e6,
        "vn_uv": np.sqrt(total) * 1e6,
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cs1", help="frequency, noise across Cs1, gain from the orientation source")
    parser.add_argument("sense", help="frequency, noise across the held summing nodes, transimpedance")
    parser.add_argument("caps")
    args = parser.parse_args()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    for name, value in estimate(args.cs1, args.sense, args.caps, temp).items():
        print(f"{name} = {value:.4g}")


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
