"""Bitstream density, plain and sinc-squared weighted."""

import numpy as np

from .table import MeasureError


def sinc2_weights(count):
    """Triangular weights of a sinc-squared filter spanning count samples."""
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def density(bits):
    bits = _check(bits)
    return float(bits.mean())


def sinc2_density(bits):
    bits = _check(bits)
    weights = sinc2_weights(len(bits))
    return float(np.dot(weights, bits) / weights.sum())


def _check(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream holds values other than 0 and 1")
    return bits
