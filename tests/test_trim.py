import numpy as np
import pytest

from measure.table import MeasureError
from measure.trim import analyse

PERIOD = 312.5e-9
VDD = 1.2
VREF = 0.5
RSENSE = 250e3
RELEASE = 3.01e-6

# Ibias Rsense / Vref of each code: 2.5 % a step, 0.996 at code 12
RATIO = {code: 0.996 + 0.025 * (code - 12) for code in range(32)}

# MSB first: 16 too high, 8 low, 12 low, 14 high, 13 high, so bit 0 is cleared as cal falls
SEARCH = [16, 8, 12, 14, 13]


def search(codes, final, ratio=RATIO, ramp=0.0, ripple=0.05, tail=0.0, after=6, lit=0.0):
    """Waveforms of a search that holds each code for 8 periods, the reset code for 10, and the
    final code for after periods once cal has fallen.

    Decisions fall on clk's falling edges. ramp adds a rise of that much of the ratio a period
    during the reset code, reaching ratio[16] at the first decision. tail starts the final code
    that far from its level as cal falls, decaying with 0.5 us. ripple is a clock-rate sine that
    averages out over whole periods. lit makes the sense tap rise linearly from zero over that
    time from the start of the record, after a supply ramp of 1 us.
    """
    first_fall = (np.floor(RELEASE / PERIOD) + 0.5) * PERIOD
    if first_fall < RELEASE:
        first_fall += PERIOD
    changes = [first_fall + 10 * PERIOD + 8 * PERIOD * k for k in range(len(codes))]
    done = changes[-1]
    time = np.arange(0, done + after * PERIOD + 6e-9, 0.5e-9)
    clk = np.where(((time / PERIOD) % 1.0) < 0.5, VDD, 0.0)
    rst_n = np.where(time > RELEASE, VDD, 0.0)
    cal = np.where(time < done + 0.5e-9, VDD, 0.0)

    code = np.full(time.shape, codes[0])
    for change, value in zip(changes[:-1], codes[1:]):
        code[time > change + 0.5e-9] = value
    code[time > done + 0.5e-9] = final
    bits = np.array([np.where((code >> (4 - k)) & 1, VDD, 0.0) for k in range(5)])

    level = np.array([ratio[c] for c in code])
    level += ramp * np.minimum(time - changes[0], 0) / PERIOD
    later = time > done
    level[later] += tail * np.exp(-(time[later] - done) / 0.5e-6)
    level += ripple * np.sin(2 * np.pi * time / PERIOD)
    if lit:
        level *= np.minimum(time / lit, 1.0)
    vref = np.full(time.shape, VREF)
    sense = level * VREF
    isense = -sense / RSENSE
    supply = VDD * np.minimum(time / 1e-6, 1.0)
    return time, clk, rst_n, cal, bits, sense, vref, isense, supply


def test_known_search_with_bit0_cleared():
    figures = analyse(*search(SEARCH, final=12), vdd=VDD)
    assert figures["final_code"] == 12
    assert figures["untrimmed_pct"] == pytest.approx(9.6, abs=1e-3)
    assert figures["err_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["i_ua"] == pytest.approx(0.498 / RSENSE * 1e6, rel=1e-4)
    assert figures["rsense_kohm"] == pytest.approx(250, rel=1e-4)
    assert figures["untrimmed_drift_pct"] < 1e-3
    assert figures["err_drift_pct"] < 1e-3
    assert figures["search_cycles"] == pytest.approx(42, abs=1)


def test_start_up_of_the_sense_tap():
    # in its 5 % band at 0.95 of 2.5 us, 1.475 us after the supply's 90 % point at 0.9 us
    figures = analyse(*search(SEARCH, final=12, ripple=0.0, lit=2.5e-6), vdd=VDD)
    assert figures["start_us"] == pytest.approx(1.475, abs=0.01)
    assert analyse(*search(SEARCH, final=12, ripple=0.0), vdd=VDD)["start_us"] == 0


def test_sense_tap_still_rising_at_the_first_decision_fails():
    with pytest.raises(MeasureError):
        analyse(*search(SEARCH, final=12, ripple=0.0, lit=6.5e-6), vdd=VDD)


def test_known_search_with_bit0_kept():
    figures = analyse(*search(SEARCH, final=13), vdd=VDD)
    assert figures["final_code"] == 13
    assert figures["err_pct"] == pytest.approx(2.1, abs=1e-3)


def test_low_untrimmed_current_is_negative():
    ratio = dict(RATIO)
    ratio[16] = 0.9
    figures = analyse(*search([16, 24, 20, 18, 17], final=17, ratio=ratio), vdd=VDD)
    assert figures["untrimmed_pct"] == pytest.approx(-10.0, abs=1e-3)


def test_drift_of_a_ramp_during_the_reset_code():
    # mean over the last two periods is 1.096 - 0.001, over the two before 1.096 - 0.003
    figures = analyse(*search(SEARCH, final=12, ramp=0.001), vdd=VDD)
    assert figures["untrimmed_pct"] == pytest.approx(9.5, abs=1e-3)
    assert figures["untrimmed_drift_pct"] == pytest.approx(0.1, abs=1e-3)


def test_unsettled_final_code_shows_drift():
    # -5 % decaying with 0.5 us from the fall of cal, read over the four periods that start one
    # period later: the last two keep 5 * 0.8 * (exp(-1.875) - exp(-3.125)) = 0.438 % of it, the
    # two before 5 * 0.8 * (exp(-0.625) - exp(-1.875)) = 1.528 %
    figures = analyse(*search(SEARCH, final=12, tail=-0.05, after=5), vdd=VDD)
    assert figures["err_pct"] == pytest.approx(0.4 + 0.438, abs=0.002)
    assert figures["err_drift_pct"] == pytest.approx((1.528 - 0.438) / 2, abs=0.002)


def test_final_code_read_after_cal_falls():
    # 12 is held during the search too, but at 13's level here would be 2.1 %
    figures = analyse(*search(SEARCH, final=12), vdd=VDD)
    assert figures["err_pct"] == pytest.approx(0.4, abs=1e-3)


def test_reset_never_released_fails():
    time, clk, rst_n, *rest = search(SEARCH, final=12)
    with pytest.raises(MeasureError):
        analyse(time, clk, np.zeros_like(rst_n), *rest, vdd=VDD)


def test_search_never_ending_fails():
    time, clk, rst_n, cal, *rest = search(SEARCH, final=12)
    with pytest.raises(MeasureError):
        analyse(time, clk, rst_n, np.full_like(cal, VDD), *rest, vdd=VDD)


@pytest.mark.parametrize("after", [0, 4])
def test_record_ending_too_soon_after_cal_fails(after):
    with pytest.raises(MeasureError):
        analyse(*search(SEARCH, final=12, after=after), vdd=VDD)


def test_code_moving_after_cal_fails():
    time, clk, rst_n, cal, bits, *rest = search(SEARCH, final=12)
    bits = bits.copy()
    bits[4, time > time[-1] - 2 * PERIOD] = VDD
    with pytest.raises(MeasureError):
        analyse(time, clk, rst_n, cal, bits, *rest, vdd=VDD)


def test_search_not_starting_at_the_reset_code_fails():
    with pytest.raises(MeasureError):
        analyse(*search([8, 12, 14, 13], final=12), vdd=VDD)

