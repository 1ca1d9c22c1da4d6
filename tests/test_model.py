import json
import math

import numpy as np
import pytest

from gosmet import blocks, model
from gosmet.trim import MAX_CODE, TARGET_HZ, load_constants, trim


def plain(**changes):
    """4 pF at code 64, R of 600 kohm, ratios of exactly 2, no delay, no series resistor."""
    values = dict(resistance=600e3, offset=0.0, currents=[1e-7, 1e-6], charge_ratio=[2.0, 2.0],
                  discharge_ratio=[2.0, 2.0], base_rise=4e-12, base_fall=4e-12, bit_weights=[0.0] * 8,
                  series_resistance=0.0, node_capacitance=0.0, vh=0.9, vl=0.4,
                  delay_high=[0.0, 0.0, 0.0], delay_low=[0.0, 0.0, 0.0])
    values.update(changes)
    return model.Parameters(**values)


# PERIOD BY HAND

def test_ideal_period():
    # T0 = R C (VH - VL) / VIN = 600k * 4p * 0.5 / 0.6 = 2 us
    assert model.ramps(plain(), 0.6, 64).period == pytest.approx(2e-6, rel=1e-9)
    assert model.frequency(plain(), 0.05, 64) == pytest.approx(500e3 / 12, rel=1e-9)


def test_each_delay_counts_twice():
    # T = T0 + 2 (tdH + tdL) = 2 us + 2 (25 + 30) ns
    parameters = plain(delay_high=[25e-9, 0.0, 0.0], delay_low=[30e-9, 0.0, 0.0])
    assert model.ramps(parameters, 0.6, 64).period == pytest.approx(2.11e-6, rel=1e-9)


def test_series_resistor_takes_back_four_rc_c():
    # 4 Rc C = 4 * 10k * 4p = 160 ns
    assert model.ramps(plain(series_resistance=10e3), 0.6, 64).period == pytest.approx(1.84e-6, rel=1e-9)


def test_node_capacitance_shares_the_ramp_current():
    # drop = Rc (2 uA - 1 pF * 0.5 V/us) = 15 mV a side, so the swing is 470 mV
    parameters = plain(series_resistance=10e3, node_capacitance=1e-12)
    assert model.ramps(parameters, 0.6, 64).period == pytest.approx(1.88e-6, rel=1e-9)


def test_unequal_ramps():
    # charging 2 uA and net discharge 1 uA at 4 pF: 1 us up and 2 us down
    parameters = plain(discharge_ratio=[1.0, 1.0])
    result = model.ramps(parameters, 0.6, 64)
    assert (result.rise_time, result.fall_time) == pytest.approx((1e-6, 2e-6), rel=1e-9)


def test_offset_adds_to_the_input():
    # 1 mV of offset at 50 mV in is 2% more current
    assert model.frequency(plain(offset=1e-3), 0.05, 64) == pytest.approx(1.02 * 500e3 / 12, rel=1e-9)


def test_capacitance_sums_the_bits_of_the_code():
    weights = [1e-15 * 2 ** bit for bit in range(6)] + [32e-15, 64e-15]
    parameters = plain(bit_weights=weights, base_fall=4.1e-12)
    # code 97 is fine 1, TRIM6 and TRIM7
    assert parameters.capacitance(97) == pytest.approx((4e-12 + 97e-15, 4.1e-12 + 97e-15), rel=1e-12)


def test_trip_offset_is_a_fixed_overshoot():
    law = [0.0, 10e-9, 0.0]
    for slope in (0.5e6, 0.125e6):
        assert slope * model.delay(law, slope) == pytest.approx(5e-3, rel=1e-12)


def test_delay_law_is_recovered():
    law = [20e-9, 3e-9, -5e-9]
    slopes = np.array([0.04, 0.12, 0.25, 0.5, 0.8]) * 1e6
    delays = [model.delay(law, slope) for slope in slopes]
    assert model.fit_delay(slopes, delays) == pytest.approx(law, rel=1e-6)


def test_delay_law_needs_a_spread_of_slopes():
    with pytest.raises(model.ModelError):
        model.fit_delay([0.5e6, 0.5e6, 0.51e6], [20e-9, 20e-9, 20e-9])


# COUNTING GATE

def test_count_is_whole_edges():
    assert model.counted(500e3, 2e-3, 0.0) == 500e3
    assert model.counted(500.4e3, 2e-3, 0.0) == 500e3
    assert model.counted(500.4e3, 2e-3, 0.7) == 500.5e3


def test_gate_phase_is_checked():
    with pytest.raises(model.ModelError):
        model.counted(500e3, 2e-3, 1.0)


# PRODUCTION TRIM ON A MODEL PLANT

def plant(scale):
    """A part whose capacitance is scaled from 2.2 pF + 25 fF a code, with delays and a series resistor."""
    weights = [25e-15 * 2 ** bit for bit in range(6)] + [0.8e-12, 1.6e-12]
    return plain(base_rise=2.3e-12 * scale, base_fall=2.34e-12 * scale, bit_weights=[w * scale for w in weights],
                 series_resistance=17e3, node_capacitance=0.4e-12,
                 delay_high=[55e-9, 2.5e-9, -5e-9], delay_low=[65e-9, 2.5e-9, -10e-9])


def trimmed(parameters, seed=1):
    phases = np.random.default_rng(seed)
    result = trim(lambda code, vin: model.counted(model.frequency(parameters, vin, code), 2e-3, phases.random()),
                  load_constants())
    return result.code, 100 * (model.frequency(parameters, 0.6, result.code) / TARGET_HZ - 1)


def best_code(parameters):
    return min(range(MAX_CODE + 1), key=lambda code: abs(model.frequency(parameters, 0.6, code) - TARGET_HZ))


@pytest.mark.parametrize("scale", [1.6, 0.64])
def test_trim_on_the_model_at_both_ends_of_the_code_range(scale):
    parameters = plant(scale)
    ideal = best_code(parameters)
    assert ideal < 12 or ideal > 148
    code, error = trimmed(parameters)
    assert abs(code - ideal) <= 1
    assert abs(error) < 0.6


def test_part_beyond_the_range_ends_at_the_end_code():
    code, error = trimmed(plant(0.6))
    assert code == MAX_CODE
    assert error > 4


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(plant(1.0), path)
    assert model.load(path) == plant(1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(plant(1.0), path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("key, value", [("resistance", None), ("resistance", "600k"), ("bit_weights", [1e-15] * 7),
                                        ("delay_low", [1e-9, 0.0]), ("charge_ratio", [2.0]),
                                        ("base_rise", float("nan")), ("currents", [1e-6, 1e-7])])
def test_value_out_of_kind_fails(tmp_path, key, value):
    path = tmp_path / "parameters.json"
    model.save(plant(1.0), path)
    values = json.loads(path.read_text())
    if value is None:
        del values[key]
    else:
        values[key] = value
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


# CORE RUN MEASUREMENT

def synthetic_run(top, bottom, slope_up, slope_down, drop_up, drop_down, start=0.3e-6, step=1e-9):
    """VTOP as straight ramps from VL with sharp turns, and VCAP leading it by the drops."""
    points = [(start, 0.4), (start + (top - 0.4) / slope_up, top)]
    points.append((points[-1][0] + (top - bottom) / slope_down, bottom))
    points.append((points[-1][0] + (top - bottom) / slope_up, top))
    time = np.arange(0.0, points[-1][0], step)
    vtop = np.interp(time, [0.0] + [p[0] for p in points], [0.4] + [p[1] for p in points])
    rising = np.gradient(vtop) > 0
    vcap = vtop + np.where(rising, drop_up, -drop_down)
    return time, vcap, vtop, points


def test_turns_recover_the_delays_and_the_period():
    slope = 0.5e6
    time, vcap, vtop, points = synthetic_run(0.905, 0.39, slope, 0.25e6, 0.03, 0.02)
    result = blocks.turns(time, vcap, vtop, 0.4, 0.9, 0.3e-6)
    # VCAP reaches VH when VTOP is at 0.87 V, 35 mV under the turn
    assert result.delay_high == pytest.approx(0.035 / slope, rel=1e-3)
    assert result.delay_low == pytest.approx(0.03 / 0.25e6, rel=1e-3)
    assert (result.top, result.bottom) == pytest.approx((0.905, 0.39), abs=1e-5)
    assert result.period == pytest.approx(0.515 / slope + 0.515 / 0.25e6, rel=1e-4)
    assert (result.rise_drop, result.fall_drop) == pytest.approx((0.03, 0.02), abs=1e-3)


def test_turns_fail_on_a_run_cut_short():
    time, vcap, vtop, points = synthetic_run(0.905, 0.39, 0.5e6, 0.5e6, 0.03, 0.03)
    cut = time < points[1][0] + 0.2e-6
    with pytest.raises(blocks.MeasurementError):
        blocks.turns(time[cut], vcap[cut], vtop[cut], 0.4, 0.9, 0.3e-6)


def test_vtoi_sweep_is_read_in_full():
    lines = [f"vtoi_point {level:g} {level / 600e3:.6e} {level:.6f}" for level in blocks.VTOI_LEVELS]
    sweep = blocks.parse_vtoi("\n".join(lines))
    assert sweep.current[-1] == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.parse_vtoi("\n".join(lines[:-1]))
    with pytest.raises(blocks.BlockError):
        blocks.parse_vtoi("\n".join(lines[:-1] + ["vtoi_point 0.6 nan-ish 0.6"]))
