import numpy as np
import pytest

from measure.bias_leg import COLUMNS, leg_times, settle_time
from measure.table import MeasureError, read_columns

STEP = 1e-9
ON = 8e-6
OFF = 12e-6
END = 16e-6
CURRENT = 25e-9


def record(tau_on=0.1e-6, tau_off=0.02e-6, leak=0.0):
    """A leg whose current rises and falls exponentially after buffered code edges."""
    time = np.arange(0, END + STEP / 2, STEP)
    code = 1.2 * ((time >= ON) & (time < OFF))
    current = np.full_like(time, leak)
    rising = (time >= ON) & (time < OFF)
    current[rising] = leak + CURRENT * (1 - np.exp(-(time[rising] - ON) / tau_on))
    at_off = leak + CURRENT * (1 - np.exp(-(OFF - ON) / tau_on))
    falling = time >= OFF
    current[falling] = leak + (at_off - leak) * np.exp(-(time[falling] - OFF) / tau_off)
    return time, code, current


def test_first_order_leg_settles_in_its_known_time():
    on, off = leg_times(*record(tau_on=0.1e-6, tau_off=0.02e-6))
    # 1 % of a first-order step is left after tau ln 100
    assert on == pytest.approx(0.1e-6 * np.log(100), abs=3e-9)
    assert off == pytest.approx(0.02e-6 * np.log(100), abs=3e-9)


def test_a_leak_when_off_is_not_mistaken_for_the_step():
    on, off = leg_times(*record(leak=2e-9))
    assert on == pytest.approx(0.1e-6 * np.log(100), abs=3e-9)


def test_overshoot_is_measured_from_above():
    time = np.arange(0, 2e-6, STEP)
    current = 1e-9 * (1 + 3 * np.exp(-time / 0.1e-6))
    # back within 1 % of the unit step when 3 exp(-t / tau) = 0.01
    assert settle_time(time, current, 0.0, 2e-6, 1e-9, 1e-9) == pytest.approx(0.1e-6 * np.log(300), abs=3e-9)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_the_later_exit_counts(first, second):
    time = np.arange(0, 4e-6, STEP)
    current = np.ones_like(time)
    current[(time > first) & (time < first + 10e-9)] = 1.05
    current[(time > second) & (time < second + 10e-9)] = 0.95
    assert settle_time(time, current, 0.0, 4e-6, 1.0, 1.0) == pytest.approx(max(first, second) + 10e-9, abs=2e-9)


def test_a_current_still_moving_at_the_off_edge_fails():
    with pytest.raises(MeasureError, match="still moves"):
        leg_times(*record(tau_on=1.5e-6))


def test_settling_late_in_its_window_fails():
    time, code, current = record()
    current[(time > OFF + 3.3e-6) & (time < OFF + 3.32e-6)] += 0.1 * CURRENT
    with pytest.raises(MeasureError, match="too late"):
        leg_times(time, code, current)


def test_a_dead_leg_fails():
    time, code, current = record()
    with pytest.raises(MeasureError, match="no current"):
        leg_times(time, code, np.zeros_like(current))


def test_a_leg_that_draws_less_when_on_fails():
    time, code, current = record()
    with pytest.raises(MeasureError, match="less when on"):
        leg_times(time, code, -current)


def test_a_code_that_never_falls_fails():
    time, code, current = record()
    code[time >= OFF] = 1.2
    with pytest.raises(MeasureError, match="rise once"):
        leg_times(time, code, current)


def test_record_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "bias_leg.txt"
    path.write_text("time v(code) i(vm4)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError):
        read_columns(str(path), COLUMNS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "bias_leg.txt"), COLUMNS)
