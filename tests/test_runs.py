import numpy as np
import pytest

from gosmet import blocks, spice
from gosmet.measure import MeasurementError, ShortRun
from gosmet.post import RELEASE
from gosmet.trim import load_constants

OFFSET = load_constants().offset_codes


@pytest.fixture
def part(monkeypatch):
    """A fresh part at a typical corner, with no readings yet."""
    monkeypatch.setattr(spice, "history", [])
    for name in ("SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_REFERENCE_RUNS"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# READING LENGTHS

def test_first_reading_allows_for_the_corner(part):
    # 2.4 us nominal at 0.5 V, release, then eleven periods at the allowance
    stop, step = spice.run_length(64, 0.5, 10)
    assert stop == pytest.approx(RELEASE + 11 * spice.ALLOWANCE * 2.4e-6)
    assert step == pytest.approx(2.4e-6 / spice.POINTS_PER_PERIOD)
    part.setenv("SIGNOFF_CAP", "high")
    assert spice.run_length(64, 0.5, 10)[0] == pytest.approx(RELEASE + 11 * spice.SLOW_ALLOWANCE * 2.4e-6)


def test_later_reading_follows_the_part(part):
    # a slow part read 3 us at code 64 and 0.5 V; code 32 at 0.6 V scales by capacitance and input
    spice.history.append((64, 0.5, None, 3e-6))
    expected = 3e-6 * (32 + OFFSET) / (64 + OFFSET) * 0.5 / 0.6
    stop, step = spice.run_length(32, 0.6, 10)
    assert stop == pytest.approx(RELEASE + 11 * spice.MARGIN * expected)
    assert step == pytest.approx(2e-6 / spice.POINTS_PER_PERIOD)


def test_reading_at_another_temperature_is_not_predicted(part):
    spice.history.append((64, 0.5, 27, 3e-6))
    assert spice.run_length(64, 0.5, 10, temperature=0)[0] == pytest.approx(RELEASE + 11 * spice.ALLOWANCE * 2.4e-6)


def test_reference_runs_keep_the_long_settings(part):
    part.setenv("SIGNOFF_REFERENCE_RUNS", "1.0")
    spice.history.append((64, 0.5, None, 2.4e-6))
    stop, step = spice.run_length(64, 0.5, 10)
    assert stop == pytest.approx(RELEASE + 12.5 * 1.3 * 2.4e-6)
    assert step == pytest.approx(stop / 12000)


def square(stop, period=2e-6, step=5e-9):
    time = np.arange(0.0, stop, step)
    phase = ((time - RELEASE) % period) < period / 2
    return {"time": time, "v(out)": np.where((time > RELEASE) & phase, 1.8, 0.0)}


def test_short_reading_runs_again_at_the_slow_allowance(part, tmp_path):
    part.setenv("SIGNOFF_DIR", str(tmp_path))
    part.setenv("SIGNOFF_HEADER", "header.spice")
    part.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text("* no cells\n")
    # a 2.6 us part, longer than the typical allowance covers at code 64 and 0.6 V
    stops = []
    part.setattr(spice, "reading_deck", lambda *arguments: arguments[5])
    part.setattr(spice, "run_deck", lambda folder, name, stop, temperature: (stops.append(stop), stop)[1])
    part.setattr(spice, "read_plot", lambda stop: square(stop, 2.6e-6))
    _, wave = spice.read_wave("reading", 64, 0.6, 1.8, 10)
    assert stops == [pytest.approx(RELEASE + 11 * spice.ALLOWANCE * 2e-6),
                     pytest.approx(RELEASE + 11 * spice.SLOW_ALLOWANCE * 2e-6)]
    assert wave.period == pytest.approx(2.6e-6, rel=1e-3)
    assert spice.history == [(64, 0.6, None, pytest.approx(2.6e-6, rel=1e-3))]

    # slower still: the slow run ends short too, and that fails
    part.setattr(spice, "read_plot", lambda stop: square(stop, 3.2e-6))
    spice.history.clear()
    with pytest.raises(ShortRun):
        spice.read_wave("reading", 64, 0.6, 1.8, 10)


def test_short_run_is_a_measurement_error():
    assert issubclass(ShortRun, MeasurementError)


# CORE RUN LENGTHS

def test_core_runs_follow_the_corner_capacitance(part):
    part.setenv("SIGNOFF_CAP", "high")
    high = blocks.run_length(64, 1e-6)
    part.setenv("SIGNOFF_CAP", "typ")
    typical = blocks.run_length(64, 1e-6)
    part.setenv("SIGNOFF_CAP", "low")
    low = blocks.run_length(64, 1e-6)
    assert low < typical < high
    # 1.1 (2.61 pF + 64 x 28.8 fF) at 1 uA: 1.225 us a ramp
    assert high == pytest.approx(300e-9 + 2.6 * 1.225e-6 + 0.3e-6, rel=1e-3)
    part.setenv("SIGNOFF_REFERENCE_RUNS", "1")
    assert blocks.run_length(64, 1e-6) == pytest.approx(high)
    part.delenv("SIGNOFF_REFERENCE_RUNS")
    part.setenv("SIGNOFF_CAP", "unknown")
    assert blocks.run_length(64, 1e-6) == pytest.approx(high)
