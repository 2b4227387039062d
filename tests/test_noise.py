import numpy as np
import pytest

from measure.noise import BAND, LOWEST, OSR, MeasureError, ktc_power, loop_power

PICO = 1e-12


def test_ktc_of_the_first_integrator_at_85_c():
    # 2 kT / (Cs1 OSR) with Cs1 = 0.5 pF at 85 C is 17.6 uV, with the second integrator made silent
    vn = np.sqrt(ktc_power(85, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO))
    assert vn == pytest.approx(17.6e-6, rel=0.01)


def test_second_integrator_is_shaped_and_small():
    first = ktc_power(85, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO)
    both = ktc_power(85, 0.5 * PICO, 0.25 * PICO, 0.125 * PICO)
    assert 1.01 < both / first < 1.2


def test_ktc_falls_with_capacitance():
    small = ktc_power(27, 0.25 * PICO, 1e6 * PICO, 1e-6 * PICO)
    large = ktc_power(27, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO)
    assert small / large == pytest.approx(2.0, rel=0.01)


def test_white_noise_above_the_band_folds_and_in_band_is_direct():
    frequency = np.logspace(1, 9, 1601)
    corner = 10e6
    density = 1e-7 / np.sqrt(1 + (frequency / corner) ** 2)
    gain = np.full_like(frequency, 0.25)
    folded, direct = loop_power(frequency, density, gain)
    above = (1e-7) ** 2 * corner * (np.arctan(1e9 / corner) - np.arctan(BAND / corner))
    assert folded == pytest.approx(above / 0.25**2 / OSR, rel=0.01)
    assert direct == pytest.approx((1e-7 / 0.25) ** 2 * (BAND - LOWEST), rel=0.01)


def test_noise_in_band_is_not_folded_again():
    frequency = np.logspace(1, 9, 1601)
    density = np.where(frequency < 0.9 * BAND, 1e-7, 0.0)
    folded, direct = loop_power(frequency, density, np.full_like(frequency, 0.5))
    assert folded == 0
    assert direct > 0


def test_state_noise_is_referred_through_the_gain():
    frequency = np.logspace(1, 9, 801)
    density = np.full_like(frequency, 1e-8)
    density[frequency > 1e8] = 0
    half = sum(loop_power(frequency, density, np.full_like(frequency, 0.5)))
    quarter = sum(loop_power(frequency, density, np.full_like(frequency, 0.25)))
    assert quarter / half == pytest.approx(4.0, rel=1e-6)


def test_flicker_below_the_lowest_bin_is_left_out():
    frequency = np.logspace(0, 9, 1801)
    density = 1e-6 / np.sqrt(frequency)
    gain = np.ones_like(frequency)
    _, direct = loop_power(frequency, density, gain)
    assert direct == pytest.approx(1e-12 * np.log(BAND / LOWEST), rel=0.01)


def test_record_that_starts_too_high_fails():
    frequency = np.logspace(2, 9, 701)
    with pytest.raises(MeasureError):
        loop_power(frequency, np.full_like(frequency, 1e-8), np.full_like(frequency, 0.25))
