"""What is left of each bias step of the trim search when its bit is decided, from the bias_step deck."""

import argparse

import numpy as np

from .table import MeasureError, crossings, read_columns, run

BITS = (4, 3, 2, 1, 0)
COLUMNS = ("v(strobe)",) + tuple(f"v(seq{bit})" for bit in BITS) + ("v(vsense)",)
RESET_CODE = 16
# cal_sar changes the code on a falling clk edge and decides at the eighth strobe after it.
DECISION_STROBE = 8
DECISION_CYCLES = 7.5
TIMING_TOLERANCE = 0.05
# vsense is read just before each strobe, ahead of the comparator's kick.
READ_BEFORE = 1e-9
# A settled reading may move at most this many LSB over the eight cycles before it.
DRIFT_CYCLES = 8
DRIFT_LIMIT = 0.02
# Bit edges closer than this belong to one code change.
SAME_CHANGE = 5e-9


def codes(time, bits, half):
    """Code at each sample from the bit records, MSB first."""
    value = np.zeros(len(time), dtype=int)
    for bit in bits:
        value = 2 * value + (bit > half)
    return value


def code_changes(time, bits, half):
    """(times, codes): the moment of each change of the code and the code from then on; the first
    entry is the code at the start of the record at time[0]."""
    edges = np.sort(np.concatenate([np.concatenate((crossings(time, bit, half, +1), crossings(time, bit, half, -1)))
                                    for bit in bits]))
    moments = []
    for edge in edges:
        if not moments or edge - moments[-1] > SAME_CHANGE:
            moments.append(edge)
    value = codes(time, bits, half)
    after = [int(value[np.searchsorted(time, moment + SAME_CHANGE)]) for moment in moments]
    return [float(time[0])] + moments, [int(value[0])] + after


def sense_at(time, sense, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"the record does not cover {moment * 1e6:.3f} us")
    return float(np.interp(moment, time, sense))


def step_left(time, strobe, bits, sense):
    """[(old, new, left)] for every change of the code that the search makes, left in LSB of that
    step (positive while the sense voltage has not yet reached its new value)."""
    half = np.max(strobe) / 2
    if half <= 0:
        raise MeasureError("the strobe never rises")
    strobes = crossings(time, strobe, half, +1)
    if len(strobes) < 2 * DECISION_STROBE:
        raise MeasureError(f"only {len(strobes)} strobes in the record")
    period = float(np.median(np.diff(strobes)))
    moments, values = code_changes(time, bits, half)
    if len(moments) < 2:
        raise MeasureError("the code never changes")
    ends = moments[1:] + [float(time[-1])]

    # settled reading of each held code
    settled = []
    for start, end in zip(moments, ends):
        inside = strobes[(strobes > start) & (strobes < end)]
        if len(inside) < DECISION_STROBE + DRIFT_CYCLES:
            raise MeasureError(f"code held for {len(inside)} strobes at {start * 1e6:.3f} us, "
                               f"{DECISION_STROBE + DRIFT_CYCLES} needed")
        settled.append((sense_at(time, sense, inside[-1] - READ_BEFORE),
                        sense_at(time, sense, inside[-1 - DRIFT_CYCLES] - READ_BEFORE)))

    results = []
    for index in range(1, len(moments)):
        old, new = values[index - 1], values[index]
        if new == RESET_CODE:
            continue
        size = new - old
        if size == 0:
            raise MeasureError(f"a bit edge at {moments[index] * 1e6:.3f} us leaves the code at {new}")
        before, after = settled[index - 1][0], settled[index][0]
        if (after - before) * size <= 0:
            raise MeasureError(f"the sense voltage moves against the code from {old} to {new}")
        lsb = (after - before) / size
        for value, earlier in settled[index - 1:index + 1]:
            if abs(value - earlier) > DRIFT_LIMIT * abs(lsb):
                raise MeasureError(f"the sense voltage still drifts {abs(value - earlier) / abs(lsb):.3f} LSB "
                                   f"at the end of a hold, step {old} to {new}")

        change = moments[index]
        decision = strobes[strobes > change][DECISION_STROBE - 1]
        if abs((decision - change) / period - DECISION_CYCLES) > TIMING_TOLERANCE:
            raise MeasureError(f"the deciding strobe comes {(decision - change) / period:.3f} cycles after the change "
                               f"at {change * 1e6:.3f} us, not {DECISION_CYCLES}")
        reading = sense_at(time, sense, decision - READ_BEFORE)
        results.append((old, new, (after - reading) / lsb * np.sign(size)))
    if not results:
        raise MeasureError("no step of the search in the record")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    args = parser.parse_args()
    data = read_columns(args.path, COLUMNS)
    time, strobe, bits, sense = data[:, 0], data[:, 1], data[:, 2:7].T, data[:, 7]
    results = step_left(time, strobe, bits, sense)
    for old, new, left in results:
        print(f"left_{old}_{new}_lsb = {left:.4g}")
    print(f"left_lsb = {max(abs(left) for _, _, left in results):.4g}")


if __name__ == "__main__":
    run(main)
