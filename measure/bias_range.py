"""Trim range of the bias from the bias_range deck: Ibias Rsense / vref - 1 at code 0 and code 31,
and where cal_sar's search ends on this table.

The search follows rtl/cal_sar.sv: from code 10000 it tries each bit from the MSB down, clears it
when the comparator says the sense tap is above vref (q = 1, current too high) and sets the next
one; the decision after bit 0 gives the held code. The comparator is taken with an input offset
of +OFFSET and -OFFSET, and the worse of the two held codes is printed.
"""

import argparse

import numpy as np

from .bias_table import CODES, RESET_CODE
from .table import MeasureError, read_table, run

VREF = 0.5
# The comparator's offset row allows 4.5 mV at 3 sigma; the search is run a little beyond it.
OFFSET = 5e-3
COLUMNS = ("code", "top", "vsense", "code4", "code0")


def search(sense, vref=VREF, offset=0.0):
    """The code that cal_sar holds, sense[code] being the sense tap at each code and the comparator
    deciding q = 1 when sense + offset > vref."""
    if len(sense) != CODES:
        raise MeasureError(f"{len(sense)} sense levels, {CODES} needed")
    code, trial = RESET_CODE, RESET_CODE
    while trial:
        high = sense[code] + offset > vref
        code = (code & ~trial if high else code) | (trial >> 1)
        trial >>= 1
    return code


def read_record(path):
    """(top, sense) at codes 0 to 31, after checking the count and the buffered code lines."""
    _, data = read_table(path, len(COLUMNS))
    count, top, sense, bit4, bit0 = data.T
    if len(count) != CODES or np.any(np.abs(count - np.arange(CODES)) > 1e-6):
        raise MeasureError(f"the sweep has {len(count)} points, not the codes 0 to {CODES - 1}")
    supply = max(np.max(bit4), np.max(bit0))
    codes = np.arange(CODES)
    for bit, line in ((4, bit4), (0, bit0)):
        expected = (codes >> bit) & 1
        if np.any((line > supply / 2) != expected.astype(bool)):
            raise MeasureError(f"code line {bit} does not follow the count")
    return top, sense


def figures(top, sense):
    """(error at code 0, error at code 31, worse trimmed error, its code, every step) in %."""
    error = 100 * (top / VREF - 1)
    held = [search(sense, offset=sign * OFFSET) for sign in (1, -1)]
    worst = max(held, key=lambda code: abs(error[code]))
    steps = 100 * (top[1:] / top[:-1] - 1)
    return error[0], error[-1], error[worst], worst, steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    args = parser.parse_args()
    top, sense = read_record(args.path)
    low, high, trimmed, code, steps = figures(top, sense)
    print(f"code0_err_pct = {low:.4g}")
    print(f"code16_err_pct = {100 * (top[RESET_CODE] / VREF - 1):.4g}")
    print(f"code31_err_pct = {high:.4g}")
    print(f"trim_err_pct = {abs(trimmed):.4g}")
    print(f"trim_code = {code}")
    print(f"step_max_pct = {np.max(steps):.4g}")
    print(f"step_min_pct = {np.min(steps):.4g}")


if __name__ == "__main__":
    run(main)
