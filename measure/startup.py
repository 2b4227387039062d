"""Start-up time of the bias from a supply ramp."""

import argparse

import numpy as np

from .table import MeasureError, crossings, read_table, run

BAND = 0.05
SUPPLY_POINT = 0.9
LAST_SHARE = 0.1


def start_time(time, vdd, current, band=BAND):
    """Last exit of current from its band around the final value, less the time vdd reaches 90 %.

    The result is 0 when the current stays in its band from that time on.
    """
    final = current[-1]
    if abs(final) < 1e-12:
        raise MeasureError("the bias current ends at zero: the bias never started")
    up = crossings(time, vdd, SUPPLY_POINT * vdd[-1], +1)
    if len(up) == 0:
        raise MeasureError("the supply never reaches 90 % of its final value")
    t90 = up[0]

    error = np.abs(current / final - 1) - band
    outside = np.nonzero((error > 0) & (time >= t90))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the current is outside its band at the end of the record")
    # interpolate the re-entry between the last outside point and the next one
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    reentry = t0 + e0 * (t1 - t0) / (e0 - e1)
    if reentry > time[-1] - LAST_SHARE * (time[-1] - time[0]):
        raise MeasureError("the current settles in the last tenth of the record, so its final value is not proven")
    return max(0.0, reentry - t90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    args = parser.parse_args()
    _, data = read_table(args.path, 3)
    print(f"start_us = {start_time(*data.T) * 1e6:.6g}")


if __name__ == "__main__":
    run(main)
