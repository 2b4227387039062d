import numpy as np
import pytest

from measure.noise import BAND, OSR, ktc_power, ota_power

PICO = 1e-12


def test_ktc_of_the_first_integrator_at_85_c():
    # 4 kT / (Cs1 OSR) with Cs1 = 0.5 pF at 85 C is 24.9 uV, with the second integrator made silent
    vn = np.sqrt(ktc_power(85, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO))
    assert vn == pytest.approx(24.9e-6, rel=0.01)


def test_second_integrator_is_shaped_and_small():
    first = ktc_power(85, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO)
    both = ktc_power(85, 0.5 * PICO, 0.25 * PICO, 0.125 * PICO)
    assert 1.01 < both / first < 1.1


def test_ktc_falls_with_capacitance():
    small = ktc_power(27, 0.25 * PICO, 1e6 * PICO, 1e-6 * PICO)
    large = ktc_power(27, 0.5 * PICO, 1e6 * PICO, 1e-6 * PICO)
    assert small / large == pytest.approx(2.0, rel=0.01)


def test_white_ota_noise_folds_into_the_band():
    frequency = np.logspace(1, 9, 801)
    corner = 10e6
    density = 1e-7 / np.sqrt(1 + (frequency / corner) ** 2)
    gain = np.full_like(frequency, 0.25)
    folded, direct = ota_power(frequency, density, gain)
    sampled = (1e-7) ** 2 * corner * np.pi / 2 / 0.25**2
    assert folded == pytest.approx(sampled / OSR, rel=0.01)
    assert direct == pytest.approx((1e-7 / 0.25) ** 2 * (BAND - 10), rel=0.01)


def test_output_noise_is_referred_through_the_gain():
    frequency = np.logspace(1, 9, 801)
    density = np.full_like(frequency, 1e-8)
    density[frequency > 1e8] = 0
    half, _ = ota_power(frequency, density, np.full_like(frequency, 0.5))
    quarter, _ = ota_power(frequency, density, np.full_like(frequency, 0.25))
    assert quarter / half == pytest.approx(4.0, rel=1e-6)
