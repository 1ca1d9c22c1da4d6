import pytest

from gosmet.measure import (MeasurementError, first_period_ratio, linearity_pct, measure_wave,
                            shift_pct)
from gosmet.rawfile import read_plot

VDD = 1.8


def wave_of(path):
    plot = read_plot(path)
    return plot["time"], plot["v(out)"]


@pytest.mark.parametrize("name, period", [("square_2us.raw", 2e-6), ("square_24us.raw", 24e-6)])
def test_known_period(cases, name, period):
    time, voltage = wave_of(cases / name)
    wave = measure_wave(time, voltage, VDD, periods=4)
    # 0.1% catches a factor of 2 and a half-period slip alike
    assert wave.period == pytest.approx(period, rel=1e-3)
    assert wave.duty_pct == pytest.approx(50.0, abs=0.2)


def test_thirty_percent_duty_and_swapped_polarity(cases):
    time, voltage = wave_of(cases / "duty_30.raw")
    assert measure_wave(time, voltage, VDD).duty_pct == pytest.approx(30.0, abs=0.2)
    assert measure_wave(time, voltage, VDD, invert=True).duty_pct == pytest.approx(70.0, abs=0.2)


def test_runt_fails(cases):
    time, voltage = wave_of(cases / "runt.raw")
    with pytest.raises(MeasurementError, match="time of"):
        measure_wave(time, voltage, VDD, start=1e-6)


def test_glitch_between_thresholds_is_ignored(cases):
    time, voltage = wave_of(cases / "glitch_inside.raw")
    assert measure_wave(time, voltage, VDD, start=1e-6).period == pytest.approx(2e-6, rel=1e-3)


def test_too_few_periods_fails(cases):
    time, voltage = wave_of(cases / "square_24us.raw")
    with pytest.raises(MeasurementError, match="whole periods"):
        measure_wave(time, voltage, VDD, periods=10)


def test_startup_clean(cases):
    time, voltage = wave_of(cases / "startup_clean.raw")
    # first rise 0.1 us after release, then one 2 us period
    assert first_period_ratio(time, voltage, VDD, 1e-6, 2e-6) == pytest.approx(1.05, rel=1e-3)


def test_startup_runt_fails(cases):
    time, voltage = wave_of(cases / "startup_runt.raw")
    with pytest.raises(MeasurementError):
        first_period_ratio(time, voltage, VDD, 1e-6, 2e-6)


def test_shift_is_a_magnitude_in_both_orders():
    assert shift_pct(99.0, 101.0, 100.0) == pytest.approx(2.0)
    assert shift_pct(101.0, 99.0, 100.0) == pytest.approx(2.0)


@pytest.mark.parametrize("bow", [+1.0, -1.0])
def test_linearity_worst_in_both_orders(bow):
    inputs = [0.05 * k for k in range(1, 13)]
    straight = [1000.0 * v for v in inputs]
    # a 3 kHz bump at the first input, and the reverse order of the same points
    bent = list(straight)
    bent[0] += 3.0 * bow
    forward = linearity_pct(inputs, bent)
    backward = linearity_pct(inputs[::-1], bent[::-1])
    assert forward == pytest.approx(backward)
    assert 0.2 < forward < 0.5


def test_linearity_picks_the_largest_deviation():
    inputs = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    small_then_large = [100, 201, 300, 400, 495, 600]
    large_then_small = [100, 205, 300, 400, 499, 600]
    assert linearity_pct(inputs, small_then_large) > linearity_pct(inputs, [100, 201, 300, 400, 499, 600])
    assert linearity_pct(inputs, large_then_small) > linearity_pct(inputs, [100, 201, 300, 400, 499, 600])
