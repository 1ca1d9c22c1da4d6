import numpy as np
import pytest

from gosmet.noise import (BOLTZMANN, ZERO_CELSIUS, NoiseError, Spectra, charge_variance, output_copies,
                          period_jitter, ramp_sigma, read_comparator, read_ramp, read_seed)
from gosmet.rawfile import RawFileError

FREQUENCY = np.geomspace(1.0, 1e9, 181)
WHITE = 1e-25                   # A^2/Hz
RISE = 12e-6
FALL = 11e-6
CHARGE = 168e-9
DISCHARGE = 170e-9
RISE_SLOPE = 42e3               # V/s
FALL_SLOPE = 50e3


def flat(level):
    return np.full_like(FREQUENCY, level)


def band(level, low, high):
    """A comparator density, flat from low to high and rolled off fast above."""
    return np.where(FREQUENCY >= low, level, 0.0) / (1 + (FREQUENCY / high) ** 4)


def spectra(charge=0.0, discharge=0.0, charge_common=0.0, discharge_common=0.0, high=None, low=None):
    zero = flat(0.0)
    return Spectra(FREQUENCY, flat(charge), flat(discharge), flat(charge_common), flat(discharge_common),
                   zero if high is None else high, zero if low is None else low)


def jitter(noise):
    return period_jitter(noise, CHARGE, DISCHARGE, RISE, FALL, RISE_SLOPE, FALL_SLOPE)


# RAMP INTEGRAL

def test_white_ramp_gives_known_sigma():
    expected = np.sqrt(WHITE * RISE / 2) / CHARGE
    assert ramp_sigma(FREQUENCY, flat(WHITE), RISE, CHARGE) == pytest.approx(expected, rel=0.01)
    # with the band from 1 Hz the 2 ms gate's share is gone too
    assert ramp_sigma(FREQUENCY, flat(WHITE), RISE, CHARGE, gate=1.0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("density, window", [(2 * WHITE, RISE), (WHITE, 2 * RISE)])
def test_factor_of_two_is_caught(density, window):
    expected = np.sqrt(WHITE * RISE / 2) / CHARGE
    sigma = ramp_sigma(FREQUENCY, flat(density), window, CHARGE, gate=1.0)
    assert sigma != pytest.approx(expected, rel=0.01)
    assert sigma == pytest.approx(np.sqrt(2) * expected, rel=0.01)


def test_flicker_grows_with_the_gate():
    flicker = 1e-22 / FREQUENCY
    variances = [charge_variance(FREQUENCY, flicker, RISE, gate) for gate in (2e-3, 20e-3, 200e-3)]
    assert variances[0] < variances[1] < variances[2]
    # far under 1/Tr the kernel is Tr^2, so each decade of gate adds K Tr^2 ln 10
    assert variances[1] - variances[0] == pytest.approx(1e-22 * RISE**2 * np.log(10), rel=0.01)


def test_sweep_must_reach_down_to_the_gate():
    with pytest.raises(NoiseError):
        charge_variance(FREQUENCY[60:], flat(WHITE)[60:], RISE)


# COMBINATION

def test_common_parts_add_linearly_and_own_parts_in_quadrature():
    rise = ramp_sigma(FREQUENCY, flat(WHITE), RISE, CHARGE)
    fall = ramp_sigma(FREQUENCY, flat(4 * WHITE), FALL, DISCHARGE)
    common = jitter(spectra(WHITE, 4 * WHITE, WHITE, 4 * WHITE))
    own = jitter(spectra(WHITE, 4 * WHITE))
    assert common.sigma == pytest.approx(rise + fall, rel=1e-6)
    assert own.sigma == pytest.approx(np.hypot(rise, fall), rel=1e-6)
    assert (common.rise, common.fall) == pytest.approx((rise, fall), rel=1e-6)
    assert common.fraction == pytest.approx(common.sigma / (RISE + FALL), rel=1e-6)


@pytest.mark.parametrize("high_level, low_level", [(1e-15, 4e-15), (4e-15, 1e-15)])
def test_fast_comparator_noise_counts_per_trip(high_level, low_level):
    # flat from 1 MHz, far above the trip rate, so nothing is slow
    result = jitter(spectra(high=band(high_level, 1e6, 1e7), low=band(low_level, 1e6, 1e7)))
    high, low = result.comparator_high, result.comparator_low
    assert high / low == pytest.approx(np.sqrt(high_level / low_level), rel=0.01)
    assert (result.high, result.low) == pytest.approx((high / RISE_SLOPE, low / FALL_SLOPE), rel=1e-6)
    expected = np.hypot(high * (1 / RISE_SLOPE + 1 / FALL_SLOPE), low * np.hypot(1 / RISE_SLOPE, 1 / FALL_SLOPE))
    assert result.sigma == pytest.approx(expected, rel=1e-6)


def test_slow_comparator_noise_adds_over_both_thresholds():
    # from 1 to 5 kHz, far under the trip rate of about 43 kHz
    result = jitter(spectra(high=band(1e-12, 1e3, 5e3), low=band(3e-12, 1e3, 5e3)))
    high, low = result.comparator_high, result.comparator_low
    expected = (high + low) * (1 / RISE_SLOPE + 1 / FALL_SLOPE)
    assert result.sigma == pytest.approx(expected, rel=0.01)


# READING

def test_ramp_file_with_known_answer(cases):
    from generate import (RAMP_CHARGE_PSD, RAMP_DISCHARGE_PSD, RAMP_GATE_PSD, RAMP_GATE_TRANSFER,
                          RAMP_TRANSFER)
    ramp = read_ramp(cases / "ramp_noise.raw", 27.0)
    resistance = 0.05 / 83e-9
    body = (0.0499 - 0.0417) / 83e-9
    # the body's 4kT/Rb in series with R reaches the follower as 4kT Rb / R^2
    added = 4 * BOLTZMANN * (27.0 + ZERO_CELSIUS) * body / resistance**2 * RAMP_TRANSFER**2
    common = (RAMP_GATE_PSD + 4 * BOLTZMANN * (27.0 + ZERO_CELSIUS) * body / resistance**2 * RAMP_GATE_TRANSFER**2) \
        * (RAMP_TRANSFER / RAMP_GATE_TRANSFER) ** 2
    assert ramp.resistor_added
    assert ramp.resistance == pytest.approx(resistance)
    assert ramp.body_resistance == pytest.approx(body)
    assert (ramp.charge_current, ramp.discharge_current) == pytest.approx((166e-9, 166e-9))
    assert ramp.charge == pytest.approx(RAMP_CHARGE_PSD + added)
    assert ramp.discharge == pytest.approx(RAMP_DISCHARGE_PSD + added)
    assert ramp.discharge_common == pytest.approx(common)

    # a body that makes its own noise gets no 4kT/R
    assert not read_ramp(cases / "ramp_noise_body.raw", 27.0).resistor_added


def test_missing_or_garbled_file_fails(cases):
    with pytest.raises(RawFileError):
        read_ramp(cases / "absent.raw", 27.0)
    with pytest.raises(RawFileError, match="cut off"):
        read_ramp(cases / "ramp_noise_truncated.raw", 27.0)
    with pytest.raises(RawFileError):
        read_ramp(cases / "garbled.raw", 27.0)
    with pytest.raises(RawFileError):
        read_comparator(cases / "square_2us.raw", "high", 0.9, 1.8)
    with pytest.raises(RawFileError):
        read_seed(cases / "truncated.raw", 1.8)


def test_output_copies_follow_the_core():
    lines = output_copies().splitlines()
    drains = [line.split()[1] for line in lines]
    assert drains.count("charge") == 2 and drains.count("sink") == 4
    assert all(line.split()[2] in ("pgate", "ngate") for line in lines)
