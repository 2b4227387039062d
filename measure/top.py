"""Calibration cycles, bitstream density and trimmed bias error of the top bench."""

import argparse

import numpy as np

from .density import density, sinc2_density
from .table import MeasureError, calibration_window, crossings, read_columns, run, supply_from_env
from .trim import held_after, settled

COLUMNS = ("v(clk)", "v(rst_n)", "v(cal)", "v(q)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
           "v(code0)", "sense", "v(vref)")
TARGET = 0.625
MEASURED_CYCLES = 256


def analyse(time, clk, rst_n, cal, q, bits, sense, vref, vdd, cycles=MEASURED_CYCLES):
    half = vdd / 2
    release, calibrated = calibration_window(time, rst_n, cal, half)

    rising = crossings(time, clk, half, +1)
    cal_cycles = int(np.count_nonzero((rising > release) & (rising <= calibrated)))

    # q is held for the whole cycle, so it is read mid-cycle at clk's fall
    falling = crossings(time, clk, half, -1)
    falling = falling[falling > calibrated][:cycles]
    if len(falling) < cycles:
        raise MeasureError(f"only {len(falling)} clock cycles after calibration, {cycles} needed")
    decisions = (np.interp(falling, time, q) > half).astype(float)

    # bias after trim, in the last periods of the record while the modulator runs
    code, spans = held_after(time, clk, bits, half, calibrated)
    error, drift = settled(time, sense, vref, spans)
    return {
        "cal_cycles": cal_cycles,
        "density": density(decisions),
        "density_sinc2": sinc2_density(decisions),
        "density_err": abs(density(decisions) - TARGET),
        "trim_code": code,
        "trim_err_pct": abs(error),
        "trim_err_drift_pct": abs(drift),
    }


def analyse_table(data, vdd, cycles=MEASURED_CYCLES):
    """analyse() of a record read with COLUMNS."""
    time, clk, rst_n, cal, q = data[:, :5].T
    return analyse(time, clk, rst_n, cal, q, data[:, 5:10].T, data[:, 10], data[:, 11], vdd, cycles)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    vdd = supply_from_env(args.vdd)
    figures = analyse_table(read_columns(args.path, COLUMNS), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
