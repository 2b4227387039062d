import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cmp import decisions
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 312.5e-9
START = 20e-9


def record(inputs, delays, wrong=()):
    """Strobes from START every PERIOD, the input of each strobe, and q following the input's
    sign after the given delay (the opposite sign at the strobes listed in wrong)."""
    time = np.arange(0, START + len(inputs) * PERIOD, 0.05e-9)
    strobe = np.zeros_like(time)
    q = np.zeros_like(time)
    difference = np.full_like(time, inputs[0])
    level = 0.0
    for k, (value, delay) in enumerate(zip(inputs, delays)):
        edge = START + k * PERIOD
        strobe += VDD * np.clip((time - edge + 0.5e-9) / 1e-9, 0, 1) * (time < edge + 145e-9)
        difference[time >= edge + 150e-9] = inputs[k + 1] if k + 1 < len(inputs) else value
        high = (value > 0) != (k in wrong)
        new = VDD if high else 0.0
        # q ramps over 0.2 ns from the old level, centred on edge + delay
        ramp = np.clip((time - (edge + delay - 0.1e-9)) / 0.2e-9, 0, 1)
        after = time >= edge + delay - 0.1e-9
        q[after] = level + (new - level) * ramp[after]
        level = new
    return time, strobe, q, difference


INPUTS = [-1e-3, 1e-3, -1e-3, 1e-3, -0.25, 5e-3, 0.25, -5e-3]


def test_right_decisions_and_the_worst_time():
    delays = [0.5e-9, 0.6e-9, 0.7e-9, 1.9e-9, 0.5e-9, 0.8e-9, 0.5e-9, 0.9e-9]
    wrong, worst, timed = decisions(*record(INPUTS, delays), VDD)
    assert wrong == 0
    assert timed == 3
    assert worst == pytest.approx(1.9e-9, abs=0.02e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_time_in_either_order(order):
    times = [0.5e-9, 0.6e-9, 12e-9][::order]
    delays = [0.5e-9, *times, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9]
    _, worst, _ = decisions(*record(INPUTS, delays), VDD)
    assert worst == pytest.approx(12e-9, abs=0.02e-9)


def test_overdrive_decisions_are_not_timed():
    delays = [0.5e-9, 0.6e-9, 0.6e-9, 0.6e-9, 30e-9, 40e-9, 0.5e-9, 50e-9]
    _, worst, _ = decisions(*record(INPUTS, delays), VDD)
    assert worst == pytest.approx(0.6e-9, abs=0.02e-9)


@pytest.mark.parametrize("wrong", [(2,), (5,), (1, 7)])
def test_wrong_decisions_are_counted(wrong):
    count, _, _ = decisions(*record(INPUTS, [0.5e-9] * 8, wrong), VDD)
    assert count == len(wrong)


def test_swapped_sign_gives_every_decision_wrong():
    time, strobe, q, difference = record(INPUTS, [0.5e-9] * 8)
    with pytest.raises(MeasureError):
        decisions(time, strobe, q, -difference, VDD)


def test_q_that_never_moves_fails():
    time, strobe, _, difference = record(INPUTS, [0.5e-9] * 8)
    with pytest.raises(MeasureError):
        decisions(time, strobe, np.zeros_like(time), difference, VDD)


def test_too_few_strobes_fail():
    time, strobe, q, difference = record(INPUTS[:3], [0.5e-9] * 3)
    with pytest.raises(MeasureError):
        decisions(time, strobe, q, difference, VDD)


def write(path, columns):
    with open(path, "w") as handle:
        handle.write("time v(strobe) v(q) v(dseq)\n")
        np.savetxt(handle, np.column_stack(columns))
    return path


def measure(*args):
    return subprocess.run([sys.executable, "-m", "measure.cmp", *map(str, args), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))


def test_command_prints_each_level(tmp_path):
    path = write(tmp_path / "run.txt", record(INPUTS, [0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9] + [0.5e-9] * 4))
    result = measure(f"run={path}", f"cal={path}")
    assert result.returncode == 0, result.stderr
    assert "run_wrong = 0" in result.stdout
    assert "cal_tdec_ns = 0.8" in result.stdout


@pytest.mark.parametrize("argument", ["run", "=x.txt", "run=missing.txt"])
def test_command_with_a_bad_argument_fails(tmp_path, argument):
    assert measure(argument.replace("missing", str(tmp_path / "missing"))).returncode != 0


def test_command_with_a_garbled_record_fails(tmp_path):
    path = write(tmp_path / "run.txt", record(INPUTS, [0.5e-9] * 8))
    path.write_text(path.read_text().replace("e-0", "e-x", 3))
    assert measure(f"run={path}").returncode != 0
