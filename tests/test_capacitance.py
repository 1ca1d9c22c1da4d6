import numpy as np
import pytest

from gosmet.capacitance import WORDS, Ramps, capacitances, clamp_current, ramps, summary
from gosmet.measure import MeasurementError
from gosmet.trim import word_to_code

VL, VH = 0.4, 0.9


def triangle(rise, fall, start=300e-9, step=1e-9):
    """VCAP held at VL until start, one ramp up to VH at rise V/s, one down to VL at fall V/s."""
    up = (VH - VL) / rise
    down = (VH - VL) / fall
    time = np.arange(0.0, start + up + down + 200e-9, step)
    vcap = np.full(time.size, VL)
    rising = (time > start) & (time <= start + up)
    vcap[rising] = VL + rise * (time[rising] - start)
    falling = (time > start + up) & (time <= start + up + down)
    vcap[falling] = VH - fall * (time[falling] - start - up)
    return time, vcap


def test_known_slopes():
    time, vcap = triangle(0.5e6, 0.25e6)
    found = ramps(time, vcap, VL, VH, 250e-9)
    assert found.rise == pytest.approx(0.5e6, rel=1e-3)
    assert found.fall == pytest.approx(0.25e6, rel=1e-3)


def test_swapped_slopes_are_told_apart():
    time, vcap = triangle(0.25e6, 0.5e6)
    found = ramps(time, vcap, VL, VH, 250e-9)
    assert found.rise == pytest.approx(0.25e6, rel=1e-3)
    assert found.fall == pytest.approx(0.5e6, rel=1e-3)


def test_no_fall_fails():
    time, vcap = triangle(0.5e6, 0.25e6)
    cut = time < 1.3e-6
    with pytest.raises(MeasurementError, match="whole rise and fall"):
        ramps(time[cut], vcap[cut], VL, VH, 250e-9)


def test_clamp_current_needs_its_window():
    time = np.linspace(0, 100e-9, 50)
    with pytest.raises(MeasurementError):
        clamp_current(time, np.ones(50))
    time = np.linspace(0, 250e-9, 251)
    assert clamp_current(time, np.full(251, 2e-6)) == pytest.approx(2e-6)


def array(base=2e-12, unit=25e-15, rise_extra=20e-15):
    """Ideal array, with the rise seeing a little more capacitance than the fall."""
    slopes = {}
    for word in WORDS:
        code = word_to_code(word)
        slopes[word] = Ramps(2e-6 / (base + code * unit + rise_extra), 2e-6 / (base + code * unit))
    return slopes


def test_capacitances_and_summary_of_an_ideal_array():
    table = capacitances(2e-6, 2e-6, array())
    assert table[64][0] == pytest.approx(2e-12 + 64 * 25e-15 + 20e-15)
    assert table[64][1] == pytest.approx(2e-12 + 64 * 25e-15)
    figures = summary(table)
    assert figures["cu_ff"] == pytest.approx(25.0)
    for bit, weight in enumerate((1, 2, 4, 8, 16, 32, 32, 64)):
        assert figures[f"weight_bit{bit}_units"] == pytest.approx(weight)
    for name in ("carry_31_32_steps", "carry_63_64_steps", "carry_95_96_steps", "carry_127_128_steps"):
        assert figures[name] == pytest.approx(1.0)


def test_a_heavy_coarse_bit_shows_in_its_carry():
    slopes = array()
    # 25 fF more on bit 7 moves the carry from 63 to 64 by a whole step
    for word in WORDS:
        if word & 128:
            code = word_to_code(word)
            slopes[word] = Ramps(2e-6 / (2e-12 + code * 25e-15 + 45e-15), 2e-6 / (2e-12 + code * 25e-15 + 25e-15))
    figures = summary(capacitances(2e-6, 2e-6, slopes))
    assert figures["carry_63_64_steps"] == pytest.approx(2.0, abs=0.05)
    assert figures["carry_31_32_steps"] == pytest.approx(1.0, abs=0.05)


def test_wrong_current_sign_fails():
    with pytest.raises(MeasurementError, match="positive"):
        capacitances(2e-6, -2e-6, array())


def test_missing_code_fails():
    slopes = array()
    del slopes[128]
    with pytest.raises(MeasurementError, match="no ramps"):
        capacitances(2e-6, 2e-6, slopes)
