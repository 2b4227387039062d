"""Calibration cycles and bitstream density of the top bench."""

import argparse

import numpy as np

from .density import density, sinc2_density
from .table import MeasureError, calibration_window, crossings, read_columns, run, supply_from_env

COLUMNS = ("v(clk)", "v(rst_n)", "v(cal)", "v(q)")
TARGET = 0.625
MEASURED_CYCLES = 256


def analyse(time, clk, rst_n, cal, q, vdd, cycles=MEASURED_CYCLES):
    half = vdd / 2
    release, calibrated = calibration_window(time, rst_n, cal, half)

    rising = crossings(time, clk, half, +1)
    cal_cycles = int(np.count_nonzero((rising > release) & (rising <= calibrated)))

    # q is held for the whole cycle, so it is read mid-cycle at clk's fall
    falling = crossings(time, clk, half, -1)
    falling = falling[falling > calibrated][:cycles]
    if len(falling) < cycles:
        raise MeasureError(f"only {len(falling)} clock cycles after calibration, {cycles} needed")
    bits = (np.interp(falling, time, q) > half).astype(float)
    return {
        "cal_cycles": cal_cycles,
        "density": density(bits),
        "density_sinc2": sinc2_density(bits),
        "density_err": abs(density(bits) - TARGET),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    vdd = supply_from_env(args.vdd)
    data = read_columns(args.path, COLUMNS)
    figures = analyse(data[:, 0], *data[:, 1:].T, vdd=vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
