import numpy as np
import pytest

from measure.table import MeasureError
from measure.top import analyse

PERIOD = 312.5e-9
VDD = 1.2
PATTERN = [1, 0, 1, 1, 0, 1, 0, 1]  # five ones in eight, density 0.625


def waveform(pattern, cal_cycles=42, extra=270, release=3e-6, q_width=0.5):
    """Clock from 0, rst_n rising at release, cal falling with the clock's fall cal_cycles later.

    q holds each bit only around the falling clock edge (q_width of a cycle), so a reading at
    the rising edge finds 0.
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
    return time, clk, rst_n, cal, q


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
    time, clk, rst_n, cal, q = waveform(PATTERN)
    with pytest.raises(MeasureError):
        analyse(time, clk, np.zeros_like(rst_n), cal, q, vdd=VDD)


def test_calibration_never_ending_fails():
    time, clk, rst_n, cal, q = waveform(PATTERN)
    with pytest.raises(MeasureError):
        analyse(time, clk, rst_n, np.full_like(cal, VDD), q, vdd=VDD)
