import numpy as np
import pytest

from measure.noise import (BAND, LOWEST, OSR, SAMPLE_RATE, MeasureError, check_gain, current_power,
                           ktc_power, loop_power)

PICO = 1e-12
# the deck's grid: ten points a decade from 10 Hz to 100 GHz
FREQUENCY = np.logspace(1, 11, 101)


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


def test_white_source_of_known_bandwidth():
    # 30 nV/rtHz through one pole at 10 MHz: 30 nV * sqrt(25 kHz) = 4.74 uV in band, and
    # 30 nV * sqrt(pi / 2 * 10 MHz / 64) = 14.9 uV folded into the band
    corner = 10e6
    density = 30e-9 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    direct, folded, share = loop_power(FREQUENCY, density)
    assert np.sqrt(direct) == pytest.approx(30e-9 * np.sqrt(BAND - LOWEST), rel=0.01)
    assert np.sqrt(direct) == pytest.approx(4.74e-6, rel=0.01)
    assert np.sqrt(folded) == pytest.approx(14.9e-6, rel=0.01)
    assert share < 0.01


def test_flicker_source_in_band():
    # S = k^2 / f: k^2 ln(25 kHz / 48.8 Hz) = 6.24 k^2 in band; a pole at 1 MHz ends the record
    k = 1e-5
    corner = 1e6
    density = k / np.sqrt(FREQUENCY * (1 + (FREQUENCY / corner) ** 2))
    direct, folded, _ = loop_power(FREQUENCY, density)
    assert direct == pytest.approx(6.24 * k**2, rel=0.01)
    above = np.log(FREQUENCY[-1] / BAND) - 0.5 * np.log((1 + (FREQUENCY[-1] / corner) ** 2) / (1 + (BAND / corner) ** 2))
    assert folded == pytest.approx(k**2 * above / OSR, rel=0.01)


def test_noise_in_band_is_not_folded_again():
    density = 1e-7 / (1 + (FREQUENCY / 5e3) ** 3)
    direct, folded, _ = loop_power(FREQUENCY, density)
    assert folded < 1e-4 * direct


def test_record_that_has_not_converged_fails():
    # white to 100 GHz: its last decade holds 90 % of the noise above the band
    with pytest.raises(MeasureError, match="not converged"):
        loop_power(FREQUENCY, np.full_like(FREQUENCY, 1e-9))


def test_flicker_without_a_pole_has_not_converged():
    with pytest.raises(MeasureError, match="not converged"):
        loop_power(FREQUENCY, 1e-5 / np.sqrt(FREQUENCY))


def test_record_that_starts_too_high_fails():
    frequency = np.logspace(2, 11, 91)
    with pytest.raises(MeasureError):
        loop_power(frequency, 1e-8 / np.sqrt(1 + (frequency / 1e6) ** 2))


def test_record_that_ends_in_band_fails():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError):
        loop_power(frequency, np.full_like(frequency, 1e-8))


def test_current_source_of_known_density():
    # 10 fA/rtHz into the summing nodes, 0.5 pF, 3.2 MHz: 6.25 nV/rtHz, 0.987 uV in band
    frequency = np.logspace(1, 5, 41)
    rsense = 1e3
    density = np.full_like(frequency, 10e-15 * rsense)
    power = current_power(frequency, density, np.full_like(frequency, -rsense), 0.5 * PICO)
    assert np.sqrt(power) == pytest.approx(0.987e-6, rel=0.01)
    assert np.sqrt(power) == pytest.approx(10e-15 / (SAMPLE_RATE * 0.5 * PICO) * np.sqrt(BAND - LOWEST), rel=0.01)


def test_current_record_that_ends_below_the_band_edge_fails():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError):
        current_power(frequency, np.full_like(frequency, 1e-12), np.full_like(frequency, -1e3), 0.5 * PICO)


@pytest.mark.parametrize("gain", [-0.999, -1.015])
def test_gain_near_its_hand_value_passes(gain):
    assert check_gain(FREQUENCY, np.full_like(FREQUENCY, gain), -1.0, "gain") == pytest.approx(gain)


@pytest.mark.parametrize("gain", [1.0, -0.5, -2.0, -0.84, -2.25])
def test_gain_off_its_hand_value_fails(gain):
    # -0.84 is what the deck gave with tn - bn added instead of subtracted
    with pytest.raises(MeasureError):
        check_gain(FREQUENCY, np.full_like(FREQUENCY, gain), -1.0, "gain")


@pytest.mark.parametrize("ohm", [1e3, -2e3, -0.5e3])
def test_sense_off_its_hand_value_fails(ohm):
    with pytest.raises(MeasureError):
        check_gain(FREQUENCY, np.full_like(FREQUENCY, ohm), -1e3, "transimpedance")
