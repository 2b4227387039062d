import numpy as np
import pytest

from measure.sfdr import POINTS, TONE_BIN, held_samples, sfdr_db
from measure.table import MeasureError

INDEX = np.arange(POINTS)


def tone(bin_, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_ * INDEX / POINTS + 0.3)


def test_single_spur_at_80_db():
    samples = tone(TONE_BIN, 0.4) + tone(3 * TONE_BIN, 0.4e-4)
    assert sfdr_db(samples) == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("bins", [(14, 21), (21, 14)])
def test_picks_the_larger_spur_in_either_order(bins):
    samples = tone(TONE_BIN, 0.4) + tone(bins[0], 0.4e-3) + tone(bins[1], 0.4e-4)
    assert sfdr_db(samples) == pytest.approx(60.0, abs=0.01)


def test_tone_off_its_bin_fails():
    with pytest.raises(MeasureError):
        sfdr_db(tone(9, 0.4) + tone(TONE_BIN, 0.01))


def test_record_without_a_tone_fails():
    with pytest.raises(MeasureError):
        sfdr_db(np.full(POINTS, 0.25))


def test_held_samples_read_at_the_strobe_fall():
    period = 312.5e-9
    count = POINTS + 10
    time = np.arange(0, count * period, period / 20)
    phase = (time / period) % 1.0
    strobe = np.where(phase < 0.5, 1.2, 0.0)
    cycle = np.floor(time / period)
    # the held value is valid around the fall only, and -1 at the rise
    held = np.where(phase >= 0.3, cycle, -1.0)
    samples = held_samples(time, held, strobe, skip=2)
    assert samples[0] == pytest.approx(2.0, abs=0.1)
    assert samples[5] == pytest.approx(7.0, abs=0.1)


def test_too_few_samples_fail():
    time = np.linspace(0, 1e-6, 1000)
    strobe = np.where((time * 1e7) % 1 < 0.5, 1.2, 0)
    with pytest.raises(MeasureError):
        held_samples(time, np.zeros_like(time), strobe)
