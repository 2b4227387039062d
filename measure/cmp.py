"""Comparator decisions: the sign of q after each strobe, and the decision time at 1 mV."""

import argparse

import numpy as np

from .table import MeasureError, crossings, read_table, run, supply_from_env

# q is read this long after the strobe's rise, well before the strobe falls
SETTLED = 100e-9
# inputs up to this size count as the 1 mV decisions that are timed
SMALL = 1.5e-3


def decisions(time, strobe, q, difference, supply):
    """Return (wrong decisions, worst decision time at 1 mV, number of timed decisions).

    Every strobe edge is a decision, right when q ends on the side of the input's sign. The time
    runs from the strobe's rise to q's crossing of half the supply, for 1 mV inputs that move q.
    """
    half = supply / 2
    edges = crossings(time, strobe, half, +1)
    edges = edges[edges + SETTLED < time[-1]]
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} strobe edges in the record, expected 4 or more")
    wrong = 0
    delays = []
    for edge in edges:
        value = np.interp(edge - 1e-9, time, difference)
        before = np.interp(edge - 1e-9, time, q)
        after = np.interp(edge + SETTLED, time, q)
        if abs(after - half) < 0.4 * supply or (after > half) != (value > 0):
            wrong += 1
            continue
        if (before > half) == (after > half) or abs(value) > SMALL:
            continue
        window = (time >= edge - 1e-9) & (time <= edge + SETTLED)
        moves = crossings(time[window], q[window], half, +1 if after > half else -1)
        delays.append(moves[0] - edge)
    if not delays:
        raise MeasureError("no 1 mV decision moved q, so no decision time was measured")
    return wrong, max(delays), len(delays)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="NAME=FILE",
                        help="time, strobe, q and the differential input, for each input level")
    parser.add_argument("--vdd", help="supply, else SIGNOFF_VDD")
    args = parser.parse_args()
    supply = supply_from_env(args.vdd)
    for record in args.records:
        name, separator, path = record.partition("=")
        if not separator or not name or not path:
            raise MeasureError(f"'{record}' is not NAME=FILE")
        _, data = read_table(path, 4)
        wrong, delay, count = decisions(*data.T, supply)
        print(f"{name}_wrong = {wrong}")
        print(f"{name}_tdec_ns = {delay * 1e9:.4g}")
        print(f"{name}_timed = {count}")


if __name__ == "__main__":
    run(main)
