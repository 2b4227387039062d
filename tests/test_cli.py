import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_top import VDD, PATTERN, waveform

ROOT = Path(__file__).resolve().parents[1]


def measure(module, *args, env=None):
    environment = dict(os.environ, **(env or {}))
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    return path


def test_top_prints_its_figures(tmp_path):
    path = write_columns(tmp_path / "top.txt", ["time", "v(clk)", "v(rst_n)", "v(cal)", "v(q)"], waveform(PATTERN))
    result = measure("top", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert "cal_cycles = 42" in result.stdout
    assert "density_err = 0\n" in result.stdout


def test_top_with_swapped_columns_fails(tmp_path):
    time, clk, rst_n, cal, q = waveform(PATTERN)
    path = write_columns(tmp_path / "top.txt", ["time", "v(rst_n)", "v(clk)", "v(cal)", "v(q)"], (time, rst_n, clk, cal, q))
    assert measure("top", path, "--vdd", VDD).returncode != 0


def test_top_without_a_supply_fails(tmp_path):
    path = write_columns(tmp_path / "top.txt", ["time", "v(clk)", "v(rst_n)", "v(cal)", "v(q)"], waveform(PATTERN))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, "-m", "measure.top", str(path)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0


@pytest.mark.parametrize(
    "module,args",
    [("top", ["none.txt", "--vdd", "1.2"]), ("startup", ["none.txt"]), ("sfdr", ["none.txt"]),
     ("noise", ["none.txt", "caps.txt"])],
)
def test_missing_inputs_fail(tmp_path, module, args):
    result = measure(module, *[tmp_path / a if a.endswith(".txt") else a for a in args],
                     env={"SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    assert "measure error" in result.stderr


def test_noise_prints_an_estimate(tmp_path):
    frequency = np.logspace(1, 9, 401)
    density = np.full_like(frequency, 2e-8)
    density[frequency > 1e7] = 1e-12
    spectrum = write_columns(tmp_path / "noise.txt", ["frequency", "onoise", "gain"],
                             (frequency, density, np.full_like(frequency, 0.25)))
    caps = tmp_path / "caps.txt"
    caps.write_text("cs1 cs2 cd2\n5e-13 2.5e-13 1.25e-13\n")
    result = measure("noise", spectrum, caps, env={"SIGNOFF_TEMP": "85"})
    assert result.returncode == 0, result.stderr
    assert "vn_uv = " in result.stdout


@pytest.mark.parametrize("text", ["cs1 cs2\n5e-13 2.5e-13\n", "cs1 cs2 cd2\n5e-13 x 1e-13\n", "cs1 cs2 cd2\n5 2.5 1.25\n"])
def test_noise_with_garbled_caps_fails(tmp_path, text):
    frequency = np.logspace(1, 9, 401)
    spectrum = write_columns(tmp_path / "noise.txt", ["frequency", "onoise", "gain"],
                             (frequency, np.full_like(frequency, 1e-8), np.full_like(frequency, 0.25)))
    caps = tmp_path / "caps.txt"
    caps.write_text(text)
    assert measure("noise", spectrum, caps, env={"SIGNOFF_TEMP": "27"}).returncode != 0


def test_noise_without_temperature_fails(tmp_path):
    frequency = np.logspace(1, 9, 401)
    spectrum = write_columns(tmp_path / "noise.txt", ["frequency", "onoise", "gain"],
                             (frequency, np.full_like(frequency, 1e-8), np.full_like(frequency, 0.25)))
    caps = tmp_path / "caps.txt"
    caps.write_text("cs1 cs2 cd2\n5e-13 2.5e-13 1.25e-13\n")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, "-m", "measure.noise", str(spectrum), str(caps)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
