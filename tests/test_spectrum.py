import numpy as np
import pytest

from measure.spectrum import LENGTH, RATE, BAND, analyse, bits_to_levels, sndr_db
from measure.table import MeasureError

TONE_BIN = 127


def sine(amplitude=0.5, tone_bin=TONE_BIN, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length + 0.3)


def expected_snr_db(amplitude, sigma):
    # white noise spreads over half the sample rate, and the band holds BAND / (RATE / 2) of it
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (RATE / 2)))


@pytest.mark.parametrize("sigma", [1e-3, 1e-2])
def test_sine_in_white_noise(sigma):
    noise = np.random.default_rng(7).normal(0, sigma, LENGTH)
    found = sndr_db(sine() + noise, TONE_BIN)
    assert abs(found - expected_snr_db(0.5, sigma)) < 0.5


def test_small_tone_in_noise_is_on_its_bin():
    # 80 dB below the large tone, 35 dB above the noise in band
    noise = np.random.default_rng(11).normal(0, 1e-5, LENGTH)
    found = sndr_db(sine(1e-4) + noise, TONE_BIN)
    assert abs(found - expected_snr_db(1e-4, 1e-5)) < 0.5


def test_amplitude_and_noise_scale():
    noise = np.random.default_rng(3).normal(0, 1e-3, LENGTH)
    low = sndr_db(sine(0.25) + noise, TONE_BIN)
    high = sndr_db(sine(0.5) + noise, TONE_BIN)
    assert abs((high - low) - 20 * np.log10(2)) < 0.3


def test_third_harmonic_is_distortion():
    # a third harmonic 60 dB below the tone over a floor 90 dB down gives 60 dB
    n = np.arange(LENGTH)
    harmonic = 0.5e-3 * np.sin(2 * np.pi * 3 * TONE_BIN * n / LENGTH)
    noise = np.random.default_rng(5).normal(0, 1e-6, LENGTH)
    assert abs(sndr_db(sine() + harmonic + noise, TONE_BIN) - 60.0) < 0.2


def test_harmonic_out_of_band_is_not_counted():
    n = np.arange(LENGTH)
    harmonic = 0.5e-3 * np.sin(2 * np.pi * 700 * n / LENGTH)
    noise = np.random.default_rng(5).normal(0, 1e-5, LENGTH)
    assert sndr_db(sine() + harmonic + noise, TONE_BIN) > expected_snr_db(0.5, 1e-5) - 0.5


@pytest.mark.parametrize("offset", [0.3, -0.1])
def test_tone_off_its_bin_fails(offset):
    n = np.arange(LENGTH)
    off = 0.5 * np.sin(2 * np.pi * (TONE_BIN + offset) * n / LENGTH)
    noise = np.random.default_rng(2).normal(0, 1e-5, LENGTH)
    with pytest.raises(MeasureError, match="not on its bin"):
        sndr_db(off + noise, TONE_BIN)


def test_wrong_bin_named_fails():
    with pytest.raises(MeasureError, match="largest bin"):
        sndr_db(sine(), TONE_BIN + 10)


def test_record_of_wrong_length_fails():
    with pytest.raises(MeasureError, match="samples"):
        sndr_db(sine(length=LENGTH // 2), TONE_BIN)


def test_tone_out_of_band_fails():
    with pytest.raises(MeasureError, match="outside the band"):
        sndr_db(sine(tone_bin=600), 600)


def test_garbled_record_fails():
    record = sine()
    record[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        analyse(record, TONE_BIN)


def test_bits_to_levels():
    assert list(bits_to_levels([0, 1, 1])) == [-1.0, 1.0, 1.0]
    with pytest.raises(MeasureError):
        bits_to_levels([0, 2])
