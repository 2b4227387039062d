"""SNDR of a coherent sine in a bitstream or sampled record, Hann window."""

import numpy as np

from .table import MeasureError

RATE = 3.2e6
BAND = 25e3
LENGTH = 65536

# Hann spreads DC and a coherent tone over one bin either side
DC_BINS = 3
TONE_SIDE = 1

# A coherent tone leaves nothing two bins out but the noise floor there. One off its bin leaks
# through the window's side lobes, which fall as the cube of the distance, so its skirt stands
# far above the median of the bins a few to thirty bins out.
FLOOR_SPAN = 30
LEAKAGE_RATIO = 100


def power_spectrum(samples):
    # periodic Hann, so that a coherent tone stays in its three bins
    samples = np.asarray(samples, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    return np.abs(np.fft.rfft(samples * window)) ** 2


def band_bins(length, rate=RATE, band=BAND):
    return int(np.floor(band * length / rate))


def analyse(samples, tone_bin, length=LENGTH, rate=RATE, band=BAND):
    """Signal, noise and distortion powers in band, in the units of power_spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != length:
        raise MeasureError(f"record of {samples.size} samples, {length} expected")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds a value that is not finite")
    top = band_bins(length, rate, band)
    if not DC_BINS + TONE_SIDE <= tone_bin <= top - TONE_SIDE - 2:
        raise MeasureError(f"tone bin {tone_bin} lies outside the band's bins {DC_BINS} to {top}")

    power = power_spectrum(samples)
    tone = slice(tone_bin - TONE_SIDE, tone_bin + TONE_SIDE + 1)
    signal = power[tone].sum()
    if np.argmax(power[DC_BINS:top + 1]) + DC_BINS != tone_bin:
        raise MeasureError(f"the largest bin in band is not the tone's ({tone_bin})")
    skirt = max(power[tone_bin - TONE_SIDE - 1], power[tone_bin + TONE_SIDE + 1])
    near = np.concatenate([power[max(DC_BINS, tone_bin - FLOOR_SPAN):tone_bin - TONE_SIDE - 1],
                           power[tone_bin + TONE_SIDE + 2:tone_bin + FLOOR_SPAN + 1]])
    floor = np.median(near)
    if skirt > LEAKAGE_RATIO * floor:
        raise MeasureError(f"the bins two away from bin {tone_bin} stand "
                           f"{10 * np.log10(skirt / floor):.1f} dB above the floor near the tone, "
                           "so the tone is not on its bin")

    in_band = power[DC_BINS:top + 1].sum()
    return {"signal": signal, "noise": in_band - signal, "bins": top}


def sndr_db(samples, tone_bin, length=LENGTH, rate=RATE, band=BAND):
    parts = analyse(samples, tone_bin, length, rate, band)
    if parts["noise"] <= 0:
        raise MeasureError("no noise or distortion in band")
    return float(10 * np.log10(parts["signal"] / parts["noise"]))


def bits_to_levels(bits):
    """0/1 decisions as the DAC's levels, -1 and +1."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0
