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


TOP_NAMES = ["time", "v(clk)", "v(rst_n)", "v(cal)", "v(q)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
             "v(code0)", "sense", "v(vref)"]


def top_columns():
    time, clk, rst_n, cal, q, bits, sense, vref = waveform(PATTERN)
    return [time, clk, rst_n, cal, q, *bits, sense, vref]


def test_top_prints_its_figures(tmp_path):
    path = write_columns(tmp_path / "top.txt", TOP_NAMES, top_columns())
    result = measure("top", path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert "cal_cycles = 42" in result.stdout
    assert "density_err = 0\n" in result.stdout
    assert "trim_err_pct = 3\n" in result.stdout


def test_top_with_swapped_columns_fails(tmp_path):
    names = TOP_NAMES[:1] + [TOP_NAMES[2], TOP_NAMES[1]] + TOP_NAMES[3:]
    columns = top_columns()
    path = write_columns(tmp_path / "top.txt", names, [columns[0], columns[2], columns[1], *columns[3:]])
    assert measure("top", path, "--vdd", VDD).returncode != 0


def test_top_without_the_sense_tap_fails(tmp_path):
    path = write_columns(tmp_path / "top.txt", TOP_NAMES[:10] + TOP_NAMES[11:], top_columns()[:10] + top_columns()[11:])
    result = measure("top", path, "--vdd", VDD)
    assert result.returncode != 0
    assert "measure error" in result.stderr


def test_top_without_a_supply_fails(tmp_path):
    path = write_columns(tmp_path / "top.txt", TOP_NAMES, top_columns())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, "-m", "measure.top", str(path)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0


@pytest.mark.parametrize(
    "module,args",
    [("top", ["none.txt", "--vdd", "1.2"]), ("startup", ["none.txt"]), ("sfdr", ["none.txt"]),
     ("noise", ["none.txt", "sense.txt", "caps.txt"])],
)
def test_missing_inputs_fail(tmp_path, module, args):
    result = measure(module, *[tmp_path / a if a.endswith(".txt") else a for a in args],
                     env={"SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    assert "measure error" in result.stderr


def noise_inputs(tmp_path, gain=-1.0, sense=-1e3, caps="cs1 cs2 cd2\n5e-13 2.5e-13 1.25e-13\n"):
    frequency = np.logspace(1, 11, 101)
    density = 30e-9 / np.sqrt(1 + (frequency / 10e6) ** 2)
    cs1 = write_columns(tmp_path / "cs1.txt", ["frequency", "onoise_spectrum", "gain"],
                        (frequency, density, np.full_like(frequency, gain)))
    frequency = np.logspace(1, 5, 41)
    held = write_columns(tmp_path / "sense.txt", ["frequency", "onoise_spectrum", "sense"],
                         (frequency, np.full_like(frequency, 1e-11), np.full_like(frequency, sense)))
    path = tmp_path / "caps.txt"
    path.write_text(caps)
    return cs1, held, path


def test_noise_prints_an_estimate(tmp_path):
    # 4.74 uV in band, 14.9 uV folded, 10 fA/rtHz of current (0.99 uV), and kT/C at 85 C of
    # 17.6 uV from Cs1 and 4.9 uV from int2: 24.0 uV in all
    result = measure("noise", *noise_inputs(tmp_path), env={"SIGNOFF_TEMP": "85"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vn_band_uv"]) == pytest.approx(4.74, rel=0.01)
    assert float(figures["vn_current_uv"]) == pytest.approx(0.987, rel=0.01)
    assert float(figures["vn_uv"]) == pytest.approx(24.0, rel=0.01)


@pytest.mark.parametrize("gain,sense", [(1.0, -1e3), (-0.84, -1e3), (-1.0, 1e3), (-1.0, -2e3)])
def test_noise_with_a_wrong_orientation_fails(tmp_path, gain, sense):
    result = measure("noise", *noise_inputs(tmp_path, gain, sense), env={"SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    assert "expected" in result.stderr


@pytest.mark.parametrize("text", ["cs1 cs2\n5e-13 2.5e-13\n", "cs1 cs2 cd2\n5e-13 x 1e-13\n", "cs1 cs2 cd2\n5 2.5 1.25\n"])
def test_noise_with_garbled_caps_fails(tmp_path, text):
    assert measure("noise", *noise_inputs(tmp_path, caps=text), env={"SIGNOFF_TEMP": "27"}).returncode != 0


def test_noise_with_a_garbled_record_fails(tmp_path):
    cs1, held, caps = noise_inputs(tmp_path)
    cs1.write_text(cs1.read_text().replace("e-08", "e-0x", 1))
    assert measure("noise", cs1, held, caps, env={"SIGNOFF_TEMP": "27"}).returncode != 0


def test_noise_without_temperature_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, "-m", "measure.noise", *map(str, noise_inputs(tmp_path))], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
