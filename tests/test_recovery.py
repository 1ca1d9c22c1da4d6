import numpy as np
import pytest

from gosmet import post
from gosmet.measure import (MeasurementError, first_crossing, last_step, least_hold, least_width,
                            settling_periods, worst_count)


def figures(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines()) if _}


def run_post(monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main([bench])


# POWER-UP

def test_powerup_search(cases, monkeypatch, capsys):
    assert run_post(monkeypatch, cases / "powerup_search", "powerup") == 0
    result = figures(capsys)
    # released 2 us after 1.62 V, first period ends 1.1 nominal periods later
    assert result["hold_us"] == pytest.approx(2.0, abs=0.01)
    assert result["first_period_ratio"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("folder", ["powerup_overrun", "powerup_failing", "powerup_truncated"])
def test_powerup_bad_runs_fail(cases, monkeypatch, folder):
    assert run_post(monkeypatch, cases / folder, "powerup") == 1


def test_powerup_empty_folder_fails(tmp_path, monkeypatch):
    assert run_post(monkeypatch, tmp_path, "powerup") == 1


def test_least_hold_in_both_orders():
    forward = {1e-6: 2.6, 2e-6: 1.1}
    backward = dict(reversed(list(forward.items())))
    assert least_hold(forward) == least_hold(backward) == (2e-6, 1.1)


def test_least_hold_needs_a_search_that_stopped():
    with pytest.raises(MeasurementError, match="not a search"):
        least_hold({1e-6: 1.5, 2e-6: 1.1})
    with pytest.raises(MeasurementError, match="no hold"):
        least_hold({1e-6: None, 2e-6: 2.05})


def test_first_crossing():
    time = np.linspace(0, 10e-6, 101)
    assert first_crossing(time, 0.18e6 * time, 1.62) == pytest.approx(9e-6)
    with pytest.raises(MeasurementError):
        first_crossing(time, 0.1e6 * time, 1.62)


# RESET PULSE

@pytest.mark.parametrize("folder, least, ratio, short", [
    ("pulse_search", 2.0, 1.7, 2.6),
    ("pulse_nonmonotonic", 1.0, 1.9, 1.8),
    ("pulse_all_pass", 0.2, 1.05, 1.05),
])
def test_pulse_search(cases, monkeypatch, capsys, folder, least, ratio, short):
    assert run_post(monkeypatch, cases / folder, "reset_pulse") == 0
    result = figures(capsys)
    assert result["width_us"] == pytest.approx(least, abs=0.01)
    assert result["first_period_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert result["short_ratio"] == pytest.approx(short, rel=1e-3)
    assert result["assert_phase"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("folder", ["pulse_overrun", "pulse_stopped", "pulse_failing", "pulse_discharging",
                                    "pulse_truncated"])
def test_pulse_bad_runs_fail(cases, monkeypatch, folder):
    assert run_post(monkeypatch, cases / folder, "reset_pulse") == 1


def test_pulse_empty_folder_fails(tmp_path, monkeypatch):
    assert run_post(monkeypatch, tmp_path, "reset_pulse") == 1


SEARCH = (10e-6, 5e-6, 3e-6, 2e-6, 1e-6, 0.5e-6)


def test_least_width_in_both_orders():
    forward = {0.2e-6: 2.6, 10e-6: 1.0, 5e-6: 1.0, 3e-6: 1.1, 2e-6: 1.7, 1e-6: 2.2}
    backward = dict(reversed(list(forward.items())))
    assert least_width(forward, SEARCH, 0.2e-6) == least_width(backward, SEARCH, 0.2e-6) == (2e-6, 1.7)


def test_least_width_skips_a_passing_short_pulse_below_a_failure():
    runs = {0.2e-6: 1.5, 10e-6: 1.0, 5e-6: 1.0, 3e-6: 1.0, 2e-6: 1.0, 1e-6: 1.0, 0.5e-6: 2.3}
    assert least_width(runs, SEARCH, 0.2e-6) == (1e-6, 1.0)
    runs[0.5e-6] = 1.2
    assert least_width(runs, SEARCH, 0.2e-6) == (0.2e-6, 1.5)
    runs[0.2e-6] = None
    assert least_width(runs, SEARCH, 0.2e-6) == (0.5e-6, 1.2)


def test_least_width_needs_the_whole_search():
    with pytest.raises(MeasurementError, match="stopped at its first failure"):
        least_width({0.2e-6: 2.6, 10e-6: 1.0, 5e-6: 2.2, 3e-6: 1.7}, SEARCH, 0.2e-6)
    with pytest.raises(MeasurementError, match="from the longest width down"):
        least_width({0.2e-6: 2.6, 5e-6: 1.0, 3e-6: 2.2}, SEARCH, 0.2e-6)
    with pytest.raises(MeasurementError, match="no run of the 0.2 us pulse"):
        least_width({10e-6: 1.0, 5e-6: 2.2}, SEARCH, 0.2e-6)
    with pytest.raises(MeasurementError, match="not one of the search's widths"):
        least_width({0.2e-6: 2.6, 10e-6: 1.0, 2.5e-6: 2.2}, SEARCH, 0.2e-6)
    with pytest.raises(MeasurementError, match="longest width"):
        least_width({0.2e-6: 1.0, 10e-6: 2.05}, SEARCH, 0.2e-6)


# OVERLOAD

@pytest.mark.parametrize("folder", ["overload", "overload_swapped"])
def test_overload_counts_in_both_orders(cases, monkeypatch, capsys, folder):
    assert run_post(monkeypatch, cases / folder, "overload") == 0
    result = figures(capsys)
    # from the return: a 3 us stall, then 1.5, 1.2 and 1.05 periods of 2 us before the first settled one
    assert result["settle_periods"] == pytest.approx(5.25, abs=1e-3)
    slow, quick = ("low", "high") if folder == "overload" else ("high", "low")
    assert result[f"settle_periods_{slow}"] == pytest.approx(5.25, abs=1e-3)
    assert result[f"settle_periods_{quick}"] == pytest.approx(1.5 + 0.9 + 0.985, abs=1e-3)
    assert result[f"settle_index_{slow}"] == 4
    assert result[f"settle_index_{quick}"] == 3
    assert result[f"stall_{slow}_us"] == pytest.approx(3.0, abs=0.01)
    assert result[f"final_{slow}_khz"] == pytest.approx(500.0, rel=1e-3)


@pytest.mark.parametrize("folder", ["overload_unsettled", "overload_garbled"])
def test_overload_bad_runs_fail(cases, monkeypatch, folder):
    assert run_post(monkeypatch, cases / folder, "overload") == 1


def test_settling_count():
    periods = [1.5, 1.2, 1.05, 1.008] + [1.0] * 8
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    assert settling_periods(rising) == (4, pytest.approx(1.0))
    # a period twice as long late in the run moves the count past it
    doubled = list(periods)
    doubled[6] = 2.0
    assert settling_periods(np.concatenate([[0.0], np.cumsum(doubled)]))[0] == 8
    settled = np.concatenate([[0.0], np.cumsum([1.0] * 8)])
    assert settling_periods(settled)[0] == 1


def test_settling_needs_enough_periods():
    with pytest.raises(MeasurementError, match="periods after the return"):
        settling_periods(np.cumsum([1.0] * 4))


def test_worst_count_in_both_orders():
    assert worst_count([2, 5]) == worst_count([5, 2]) == 5
    with pytest.raises(MeasurementError):
        worst_count([])


@pytest.mark.parametrize("away", [0.0, 0.7])
def test_last_step_from_either_side(away):
    time = np.linspace(0, 30e-6, 3001)
    vin = np.where((time >= 1e-6) & (time < 21e-6), away, 0.6)
    assert last_step(time, vin) == pytest.approx(21e-6, abs=2e-8)
