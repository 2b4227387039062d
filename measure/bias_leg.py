"""Settling of each switched leg of the bias alone, from the bias_leg deck."""

import argparse

import numpy as np

from .table import MeasureError, crossings, read_columns, run

LEGS = (4, 3, 2, 1, 0)
COLUMNS = ("v(code)",) + tuple(f"i(vm{leg})" for leg in LEGS)
BAND = 0.01
# Each held level must have stopped moving: less than 0.1 % of the step over the last microsecond.
DRIFT_SPAN = 1e-6
DRIFT_LIMIT = 1e-3
# A settling time that ends in the last quarter of its window is not proven.
PROVEN_SHARE = 0.75
# The switches start to open before the code falls through half its level, so the on window
# ends this long before that crossing.
EDGE_GUARD = 5e-9


def edges(time, code):
    """(on, off): the one rise and the one fall of the buffered code at half its high level."""
    half = code.max() / 2
    rises, falls = crossings(time, code, half, +1), crossings(time, code, half, -1)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"the code must rise once and then fall once, it rises {len(rises)} and falls {len(falls)} times")
    return rises[0], falls[0]


def held(time, current, moment, step):
    """The current just before moment, after checking that it has stopped moving."""
    if moment - DRIFT_SPAN < time[0] or moment > time[-1]:
        raise MeasureError(f"the record does not cover {moment * 1e6:.3f} us")
    value, earlier = np.interp([moment, moment - DRIFT_SPAN], time, current)
    if abs(value - earlier) > DRIFT_LIMIT * abs(step):
        raise MeasureError(f"the current still moves {abs(value - earlier) / abs(step):.2%} of its step "
                           f"in the microsecond before {moment * 1e6:.3f} us")
    return float(value)


def settle_time(time, current, start, end, final, step, band=BAND):
    """Time from start to the last exit of current from final +- band * step before end."""
    inside = (time >= start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples between the edges")
    window_time, window = time[inside], current[inside]
    error = np.abs(window - final) - band * abs(step)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(window) - 1:
        raise MeasureError(f"the current is still outside its band at {end * 1e6:.3f} us")
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    reentry = t0 + e0 * (t1 - t0) / (e0 - e1)
    if reentry - start > PROVEN_SHARE * (end - start):
        raise MeasureError(f"the current settles {(reentry - start) * 1e6:.3f} us after its edge, too late in its window to prove it")
    return float(reentry - start)


def leg_times(time, code, current):
    """(on, off) settling times of one leg's current to 1 % of its step."""
    on, off = edges(time, code)
    rough_step = np.interp(off - EDGE_GUARD, time, current) - current[0]
    if abs(rough_step) < 1e-15:
        raise MeasureError("the leg carries no current when it is on")
    on_level = held(time, current, off - EDGE_GUARD, rough_step)
    off_level = held(time, current, time[-1], rough_step)
    step = on_level - off_level
    if step <= 0:
        raise MeasureError(f"the leg draws {-step:.3e} A less when on than when off")
    return (settle_time(time, current, on, off - EDGE_GUARD, on_level, step),
            settle_time(time, current, off, time[-1], off_level, step))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    args = parser.parse_args()
    data = read_columns(args.path, COLUMNS)
    time, code = data[:, 0], data[:, 1]
    worst = 0.0
    for index, leg in enumerate(LEGS):
        on, off = leg_times(time, code, data[:, 2 + index])
        print(f"leg{leg}_on_us = {on * 1e6:.4g}")
        print(f"leg{leg}_off_us = {off * 1e6:.4g}")
        worst = max(worst, on, off)
    print(f"leg_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    run(main)
