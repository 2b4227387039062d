"""Bias error before and after the trim search, read from settled clock periods."""

import argparse

import numpy as np

from .startup import start_time
from .table import MeasureError, calibration_window, crossings, read_columns, run, supply_from_env

COLUMNS = ("v(clk)", "v(rst_n)", "v(cal)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
           "sense", "v(vref)", "isense", "v(vdd)")
RESET_CODE = 16


def period_mean(time, signal, start, stop):
    """Mean of signal over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2 / (stop - start))


def code_at(time, bits, moment, half):
    value = 0
    for bit in bits:
        value = 2 * value + int(np.interp(moment, time, bit) > half)
    return value


def periods(time, clk, half, start, stop):
    """(start, stop) of every whole clock period, falling edge to falling edge, inside [start, stop]."""
    edges = crossings(time, clk, half, -1)
    edges = edges[(edges > start) & (edges <= stop)]
    return list(zip(edges[:-1], edges[1:]))


def grouped(time, bits, half, spans):
    """Consecutive periods grouped by the code in force at their middle: [(code, [(start, stop), ...]), ...]."""
    groups = []
    for start, stop in spans:
        code = code_at(time, bits, (start + stop) / 2, half)
        if groups and groups[-1][0] == code:
            groups[-1][1].append((start, stop))
        else:
            groups.append((code, [(start, stop)]))
    return groups


def settled(time, sense, vref, spans):
    """Ibias Rsense / Vref - 1 in % over the last two periods, and its change a cycle from the two before."""
    if len(spans) < 4:
        raise MeasureError("fewer than four whole clock periods to read the bias in")

    def ratio(pair):
        return period_mean(time, sense, pair[0][0], pair[-1][1]) / period_mean(time, vref, pair[0][0], pair[-1][1])

    last, before = ratio(spans[-2:]), ratio(spans[-4:-2])
    return 100 * (last - 1), 100 * (last - before) / 2


def lit_after(time, supply, sense, end, period, step=1e-9):
    """Start-up time of the sense tap up to end, on its mean over one clock period, so that clock
    feedthrough does not count as leaving the band."""
    grid = np.arange(time[0], end, step)
    width = max(1, int(round(period / step)))
    if len(grid) <= width:
        raise MeasureError("the record before the first decision is shorter than a clock period")
    mean = np.convolve(np.interp(grid, time, sense), np.ones(width) / width, mode="valid")
    centre = grid[(width - 1) // 2:][:len(mean)]
    return start_time(centre, np.interp(centre, time, supply), mean)


def held_after(time, clk, bits, half, done):
    """The code that cal_sar holds from the fall of cal to the end of the record, and the whole
    clock periods in that time."""
    after = grouped(time, bits, half, periods(time, clk, half, done, time[-1]))
    if len(after) != 1:
        raise MeasureError("the code moves after cal falls" if after else "the record ends with cal")
    return after[0]


def analyse(time, clk, rst_n, cal, bits, sense, vref, isense, supply, vdd):
    """The search decides and changes the code on falling clk edges, so every period from one
    falling edge to the next holds one code. The bias before trim is read in the last periods
    of the reset code, just before the first decision, and after trim in the last periods of
    the record, which runs on past the fall of cal. The start-up time is that of the sense tap
    from the cold supply ramp to its band about the reading before trim."""
    half = vdd / 2
    release, done = calibration_window(time, rst_n, cal, half)

    search = grouped(time, bits, half, periods(time, clk, half, release, done))
    if not search:
        raise MeasureError("no whole clock period between reset release and the end of the search")
    if search[0][0] != RESET_CODE:
        raise MeasureError(f"the search starts from code {search[0][0]}, not from the reset code {RESET_CODE}")
    untrimmed, untrimmed_drift = settled(time, sense, vref, search[0][1])
    start = lit_after(time, supply, sense, search[0][1][-1][1], search[0][1][-1][1] - search[0][1][-1][0])

    final, spans = held_after(time, clk, bits, half, done)
    error, error_drift = settled(time, sense, vref, spans)
    current = abs(period_mean(time, isense, spans[-2][0], spans[-1][1]))
    if current <= 0:
        raise MeasureError("no current in the sense string")
    period = np.mean([stop - start for _, group in search for start, stop in group])
    return {
        "untrimmed_pct": untrimmed,
        "untrimmed_drift_pct": abs(untrimmed_drift),
        "start_us": start * 1e6,
        "err_pct": abs(error),
        "err_drift_pct": abs(error_drift),
        "i_ua": current * 1e6,
        "rsense_kohm": period_mean(time, sense, spans[-2][0], spans[-1][1]) / current / 1e3,
        "final_code": final,
        "search_cycles": (done - release) / period,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    vdd = supply_from_env(args.vdd)
    data = read_columns(args.path, COLUMNS)
    time, clk, rst_n, cal = data[:, :4].T
    bits = data[:, 4:9].T
    sense, vref, isense, supply = data[:, 9:].T
    figures = analyse(time, clk, rst_n, cal, bits, sense, vref, isense, supply, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
