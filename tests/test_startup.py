import numpy as np
import pytest

from measure.startup import start_time
from measure.table import MeasureError

STEP = 1e-9
END = 20e-6


def ramp(tramp=1e-6):
    time = np.arange(0, END, STEP)
    vdd = 1.2 * np.clip(time / tramp, 0, 1)
    return time, vdd


def test_current_already_settled_at_the_supply_point_gives_zero():
    time, vdd = ramp()
    current = 2e-6 * np.clip(time / 0.5e-6, 0, 1)
    assert start_time(time, vdd, current) == 0.0


def test_late_reentry_counts():
    time, vdd = ramp()
    current = np.full_like(time, 2e-6)
    current[(time > 0.5e-6) & (time < 4e-6)] = 2.3e-6
    # supply at 90 % at 0.9 us, last re-entry at 4 us
    assert start_time(time, vdd, current) == pytest.approx(3.1e-6, abs=2e-9)


@pytest.mark.parametrize("order", ["large_first", "small_first"])
def test_the_last_exit_counts_whichever_is_larger(order):
    time, vdd = ramp()
    current = np.full_like(time, 2e-6)
    first, second = (2.6e-6, 2.12e-6) if order == "large_first" else (2.12e-6, 2.6e-6)
    current[(time > 1e-6) & (time < 2e-6)] = first
    current[(time > 5e-6) & (time < 6e-6)] = second
    assert start_time(time, vdd, current) == pytest.approx(5.1e-6, abs=2e-9)


def test_dip_below_the_band_counts_as_well():
    time, vdd = ramp()
    current = np.full_like(time, 2e-6)
    current[(time > 1e-6) & (time < 3e-6)] = 1.85e-6
    assert start_time(time, vdd, current) == pytest.approx(2.1e-6, abs=2e-9)


def test_inside_the_band_is_not_an_exit():
    time, vdd = ramp()
    current = np.full_like(time, 2e-6)
    current[(time > 1e-6) & (time < 3e-6)] = 2.09e-6
    assert start_time(time, vdd, current) == 0.0


def test_slow_ramp_moves_the_supply_point():
    time, vdd = ramp(tramp=10e-6)
    current = np.full_like(time, 2e-6)
    current[time < 10e-6] = 1.5e-6
    # supply at 90 % at 9 us, current in band from 10 us
    assert start_time(time, vdd, current) == pytest.approx(1e-6, abs=2e-9)


def test_dead_bias_fails():
    time, vdd = ramp()
    with pytest.raises(MeasureError):
        start_time(time, vdd, np.zeros_like(time))


def test_current_still_moving_at_the_end_fails():
    time, vdd = ramp()
    current = 2e-6 * (1 + 0.2 * np.sin(2 * np.pi * time / 3e-6))
    with pytest.raises(MeasureError):
        start_time(time, vdd, current)


def test_supply_that_never_rises_fails():
    time, _ = ramp()
    with pytest.raises(MeasureError):
        start_time(time, np.zeros_like(time), np.full_like(time, 2e-6))
