import pytest

from gosmet.trim import (MAX_CODE, TARGET_HZ, TrimConstants, TrimError, code_to_word, trim,
                         word_to_code)

# a part with 1.87 pF at code 0 and 24.85 fF steps, parasitics included
BASE_FF = 1870.0
UNIT_FF = 24.85
CONSTANTS = TrimConstants(offset_codes=BASE_FF / UNIT_FF, delay_ratio=1.0, slope_ratio=0.5 / 0.6)

# 10 kohm in series with the capacitor, which takes 4 Rc C off every period
SERIES_OHM = 10e3
SERIES_CONSTANTS = TrimConstants(offset_codes=BASE_FF / UNIT_FF, delay_ratio=1.0,
                                 slope_ratio=(600e3 * 0.5 / 0.6 - 4 * SERIES_OHM) / (600e3 - 4 * SERIES_OHM))


def plant(scale, unit_scale=1.0, delay=80e-9, series=0.0):
    """Synthetic part: R C (VH - VL) / VIN - 4 Rc C plus a constant delay term, scaled capacitance."""
    def read(code, vin):
        capacitance = scale * (BASE_FF + unit_scale * code * UNIT_FF) * 1e-15
        return 1.0 / ((600e3 * 0.5 / vin - 4 * series) * capacitance + delay)
    return read


def test_words_round_trip():
    for code in range(MAX_CODE + 1):
        word = code_to_word(code)
        assert 0 <= word <= 255
        assert word_to_code(word) == code


def test_code_out_of_range_fails():
    with pytest.raises(TrimError):
        code_to_word(MAX_CODE + 1)
    with pytest.raises(TrimError):
        code_to_word(-1)


def test_typical_part_trims_near_nominal():
    result = trim(plant(1.0), CONSTANTS)
    assert abs(result.error_pct) < 0.5
    assert [reading[:2] for reading in result.readings[:3]] == [(64, 0.5), (32, 0.5), (result.readings[2][0], 0.6)]


@pytest.mark.parametrize("scale", [0.66, 0.69])
def test_low_end_of_code_range(scale):
    # a small capacitor needs a large code
    result = trim(plant(scale), CONSTANTS)
    assert result.code > 140
    assert abs(result.error_pct) < 0.5


@pytest.mark.parametrize("scale", [1.85, 2.0])
def test_high_end_of_code_range(scale):
    # a large capacitor needs a code near 0
    result = trim(plant(scale), CONSTANTS)
    assert result.code < 12
    assert abs(result.error_pct) < 0.5


def test_out_of_range_part_ends_at_the_end_code_and_reports_its_error():
    result = trim(plant(2.4), CONSTANTS)
    assert result.code == 0
    assert result.error_pct < -10


def test_delay_term_is_separated():
    # 150 ns of delay at every input, which a single ratio from tt would not carry
    result = trim(plant(1.0, delay=150e-9), CONSTANTS)
    assert abs(result.error_pct) < 0.5
    assert result.frequency == pytest.approx(TARGET_HZ, rel=5e-3)


def test_verify_moves_one_code_and_keeps_the_better():
    # unit capacitors 8% large make the computed code one step off, which the verify mends
    exact = trim(plant(1.0, unit_scale=1.08), CONSTANTS)
    assert len(exact.readings) == 4
    assert abs(exact.error_pct) < 0.5


def test_verify_walks_several_codes_to_within_half_a_step():
    # 40% larger units put the computed code several steps off; the verify walks to within half a step
    result = trim(plant(1.0, unit_scale=1.4), CONSTANTS)
    computed = result.readings[2][0]
    assert abs(result.code - computed) >= 3
    assert len(result.readings) <= 3 + 4
    step = 1.4 * UNIT_FF / (BASE_FF + 1.4 * result.code * UNIT_FF)
    assert abs(result.error_pct) / 100 <= step / 2 + 1e-4


def test_dead_part_fails():
    with pytest.raises(TrimError):
        trim(lambda code, vin: 0.0, CONSTANTS)


def test_series_resistor_is_carried_by_the_slope_ratio():
    # the characterised ratio lands the computed code, and the ideal 5/6 lands it two codes off
    part = plant(1.0, delay=100e-9, series=SERIES_OHM)
    carried = trim(part, SERIES_CONSTANTS)
    assert len(carried.readings) == 3
    assert abs(carried.error_pct) < 0.3
    ideal = trim(part, CONSTANTS)
    assert ideal.readings[2][0] <= carried.code - 2


@pytest.mark.parametrize("scale, codes", [(0.75, (140, 159)), (1.85, (0, 20))])
def test_series_resistor_at_both_ends_of_the_code_range(scale, codes):
    result = trim(plant(scale, series=SERIES_OHM), SERIES_CONSTANTS)
    assert codes[0] <= result.code <= codes[1]
    assert abs(result.error_pct) < 0.5
