import numpy as np
import pytest

from measure.bias_step import COLUMNS, step_left
from measure.table import MeasureError, read_columns

TCLK = 312.5e-9
STEP = 2e-9
FIRST = 24
HOLD = 17
CODES = (16, 24, 20, 22, 21, 16, 8, 12, 10, 11)
VOLTS_PER_LSB = 0.01


def record(codes=CODES, tau=1e-6, hold=HOLD, drift=0.0, delay=0.0):
    """Strobes at each clock rise, code changes 1 ns after a clock fall, and vsense moving to each
    code's level with a first-order lag."""
    changes = [(FIRST + index * hold + 0.5) * TCLK + 1e-9 for index in range(len(codes) - 1)]
    end = changes[-1] + hold * TCLK
    time = np.arange(0, end, STEP)
    strobe = 1.2 * (((time - delay) % TCLK) < TCLK / 2)
    code = np.full(len(time), codes[0])
    for moment, value in zip(changes, codes[1:]):
        code[time >= moment] = value
    bits = np.array([1.2 * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)])
    sense = np.empty_like(time)
    level = target = 0.5
    previous = 0.0
    for moment, value in zip([0.0] + changes, codes):
        inside = time >= moment
        level = target + (level - target) * np.exp(-(moment - previous) / tau)
        target = 0.5 + VOLTS_PER_LSB * (value - 16)
        sense[inside] = target + (level - target) * np.exp(-(time[inside] - moment) / tau)
        previous = moment
    sense += drift * time
    return time, strobe, bits, sense


def test_first_order_bias_leaves_its_known_share():
    results = step_left(*record(tau=1e-6, hold=40))
    # the deciding strobe comes 7.5 cycles after the change, less the 1 ns read ahead of it
    share = np.exp(-(7.5 * TCLK - 1e-9 - 1e-9) / 1e-6)
    assert [(old, new) for old, new, _ in results] == [(16, 24), (24, 20), (20, 22), (22, 21),
                                                       (16, 8), (8, 12), (12, 10), (10, 11)]
    for old, new, left in results:
        assert left == pytest.approx(abs(new - old) * share, rel=0.02)


def test_a_settled_bias_leaves_nothing():
    for _, _, left in step_left(*record(tau=10e-9)):
        assert abs(left) < 1e-6


@pytest.mark.parametrize("codes", [(16, 24, 20), (16, 8, 12)])
def test_up_and_down_steps_both_count_as_still_to_go(codes):
    results = step_left(*record(codes=codes, hold=40))
    assert all(left > 0.1 for _, _, left in results)


def test_the_return_to_the_reset_code_is_not_judged():
    results = step_left(*record(tau=0.2e-6))
    assert all(new != 16 for _, new, _ in results)


def test_a_drifting_reading_fails():
    with pytest.raises(MeasureError, match="drifts"):
        step_left(*record(drift=2e-3 / 1e-6))


def test_a_bias_still_moving_at_the_end_of_a_hold_fails():
    with pytest.raises(MeasureError, match="drifts"):
        step_left(*record(tau=2.5e-6))


def test_a_short_hold_fails():
    with pytest.raises(MeasureError, match="held for"):
        step_left(*record(hold=12))


def test_a_sense_voltage_against_the_code_fails():
    time, strobe, bits, sense = record()
    with pytest.raises(MeasureError, match="against the code"):
        step_left(time, strobe, bits, 1.0 - sense)


def test_a_strobe_out_of_step_with_the_code_fails():
    with pytest.raises(MeasureError, match="cycles after the change"):
        step_left(*record(hold=40, delay=TCLK / 4))


def test_a_record_without_a_code_change_fails():
    time, strobe, bits, sense = record()
    with pytest.raises(MeasureError, match="never changes"):
        step_left(time, strobe, np.repeat(bits[:, :1], len(time), axis=1), sense)


def test_record_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "bias_step.txt"
    path.write_text("time v(strobe) v(vsense)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError):
        read_columns(str(path), COLUMNS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "bias_step.txt"), COLUMNS)
