import numpy as np
import pytest

from measure.table import MeasureError
from measure.top import analyse

PERIOD = 312.5e-9
VDD = 1.2
VREF = 0.5
PATTERN = [1, 0, 1, 1, 0, 1, 0, 1]  # five ones in eight, density 0.625
FINAL_CODE = 13


def waveform(pattern, cal_cycles=42, extra=270, release=3e-6, q_width=0.5, ratio=1.03, tail=0.0):
    """Clock from 0, rst_n rising at release, cal falling with the clock's fall cal_cycles later.

    q holds each bit only around the falling clock edge (q_width of a cycle), so a reading at
    the rising edge finds 0. The code is 16 until cal falls and FINAL_CODE after it, and the
    sense tap sits at ratio times vref after cal falls (1.15 before), with a clock-rate ripple
    that averages out over whole periods. tail adds that much of vref to the tap as cal falls,
    decaying with 2 us.
    """
    cycles = int(release / PERIOD) + cal_cycles + extra
    time = np.arange(0, cycles * PERIOD, PERIOD / 40)
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    rst_n = np.where(time > release, VDD, 0.0)
    first = np.ceil(release / PERIOD)
    cal_fall = (first + cal_cycles - 1) * PERIOD + PERIOD / 2 + PERIOD / 80
    cal = np.where(time < cal_fall, VDD, 0.0)
    cycle = np.floor(time / PERIOD).astype(int)
    bits = np.array([pattern[i % len(pattern)] for i in cycle])
    window = np.abs(phase - 0.5) < q_width / 2
    q = np.where(window & (bits == 1), VDD, 0.0)

    code = np.where(time < cal_fall, 16, FINAL_CODE)
    code_bits = np.array([np.where((code >> (4 - k)) & 1, VDD, 0.0) for k in range(5)])
    level = np.where(time < cal_fall, 1.15, ratio)
    later = time >= cal_fall
    level[later] += tail * np.exp(-(time[later] - cal_fall) / 2e-6)
    vref = VREF + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    sense = level * VREF + 0.02 * np.cos(2 * np.pi * time / PERIOD)
    return time, clk, rst_n, cal, q, code_bits, sense, vref


def test_known_pattern():
    figures = analyse(*waveform(PATTERN), vdd=VDD)
    assert figures["cal_cycles"] == 42
    assert figures["density"] == pytest.approx(0.625)
    assert figures["density_err"] == pytest.approx(0.0)


def test_low_density_gives_positive_error():
    figures = analyse(*waveform([1, 0, 0, 0, 1, 0, 1, 0]), vdd=VDD)
    assert figures["density"] == pytest.approx(0.375)
    assert figures["density_err"] == pytest.approx(0.25)


def test_sinc2_density_of_a_ramp_differs_from_plain():
    figures = analyse(*waveform([1] * 4 + [0] * 4), vdd=VDD)
    assert figures["density"] == pytest.approx(0.5)
    assert 0.45 < figures["density_sinc2"] < 0.55


def test_reads_q_at_the_falling_edge_only():
    figures = analyse(*waveform([1], q_width=0.2), vdd=VDD)
    assert figures["density"] == pytest.approx(1.0)


def test_longer_search_counts_more_cycles():
    assert analyse(*waveform(PATTERN, cal_cycles=60), vdd=VDD)["cal_cycles"] == 60


def test_too_short_a_record_fails():
    with pytest.raises(MeasureError):
        analyse(*waveform(PATTERN, extra=100), vdd=VDD)


def test_reset_never_released_fails():
    time, clk, rst_n, *rest = waveform(PATTERN)
    with pytest.raises(MeasureError):
        analyse(time, clk, np.zeros_like(rst_n), *rest, vdd=VDD)


def test_calibration_never_ending_fails():
    time, clk, rst_n, cal, *rest = waveform(PATTERN)
    with pytest.raises(MeasureError):
        analyse(time, clk, rst_n, np.full_like(cal, VDD), *rest, vdd=VDD)


# bias after trim
def test_trim_error_at_the_held_code():
    figures = analyse(*waveform(PATTERN), vdd=VDD)
    assert figures["trim_code"] == FINAL_CODE
    assert figures["trim_err_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["trim_err_drift_pct"] < 1e-3


@pytest.mark.parametrize("ratio,error", [(0.96, 4.0), (1.02, 2.0)])
def test_trim_error_of_either_sign_is_its_size(ratio, error):
    assert analyse(*waveform(PATTERN, ratio=ratio), vdd=VDD)["trim_err_pct"] == pytest.approx(error, abs=1e-3)


def test_trim_error_read_at_the_end_of_the_record():
    # +10 % of vref decaying with 2 us from the fall of cal has 10 * exp(-80 us / 2 us) left at
    # the end, so the reading is the settled 3 %, where the first periods after cal would give
    # about 12 %
    figures = analyse(*waveform(PATTERN, tail=0.10), vdd=VDD)
    assert figures["trim_err_pct"] == pytest.approx(3.0, abs=1e-3)


def test_trim_error_of_a_bias_still_moving_shows_drift():
    # the same tail over a record that ends 21 periods after cal: the last two periods start
    # 5.934 us after cal and keep 10 * 3.2 * (exp(-2.967) - exp(-3.279)) = 0.442 % of the
    # tail, the two before 10 * 3.2 * (exp(-2.654) - exp(-2.967)) = 0.604 %
    figures = analyse(*waveform(PATTERN, tail=0.10, extra=22), vdd=VDD, cycles=20)
    assert figures["trim_err_pct"] == pytest.approx(3.0 + 0.442, abs=0.002)
    assert figures["trim_err_drift_pct"] == pytest.approx((0.604 - 0.442) / 2, abs=0.002)


def test_code_moving_after_cal_fails():
    time, clk, rst_n, cal, q, bits, sense, vref = waveform(PATTERN)
    bits = bits.copy()
    bits[4, time > time[-1] - 2 * PERIOD] = VDD - bits[4, -1]
    with pytest.raises(MeasureError):
        analyse(time, clk, rst_n, cal, q, bits, sense, vref, vdd=VDD)
