"""Frequency, duty cycle and start-up of the OUT square wave."""

from dataclasses import dataclass

import numpy as np
from scipy import stats


class MeasurementError(Exception):
    pass


class ShortRun(MeasurementError):
    """The wave ends before the periods that the measurement counts."""


LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
SPREAD = (0.5, 1.5)     # high and low times against their median


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray


@dataclass
class Wave:
    start: float            # first rising edge used
    frequency: float
    period: float
    duty_pct: float
    periods: np.ndarray
    high_times: np.ndarray
    low_times: np.ndarray


def crossings(time, voltage, level, rising):
    """Times at which voltage crosses level in one direction, interpolated between points."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def find_edges(time, voltage, vdd, invert=False):
    """Edges confirmed by hysteresis at 0.3 and 0.7 VDD, timed at their VDD/2 crossing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal vectors of two points or more")
    if invert:
        voltage = vdd - voltage

    # state where decided: 1 above the high threshold, 0 below the low one
    level = np.full(time.size, -1)
    level[voltage >= HIGH_FRACTION * vdd] = 1
    level[voltage <= LOW_FRACTION * vdd] = 0
    decided = np.flatnonzero(level >= 0)
    if decided.size == 0:
        return Edges(np.array([]), np.array([]))
    states = level[decided]
    changes = decided[np.flatnonzero(np.diff(states)) + 1]

    middle = 0.5 * vdd
    rising, falling = [], []
    previous = decided[0]
    for index in changes:
        segment = voltage[previous:index + 1] - middle
        going_up = level[index] == 1
        crossed = np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0)) if going_up \
            else np.flatnonzero((segment[:-1] > 0) & (segment[1:] <= 0))
        start = previous + crossed[-1]
        fraction = (middle - voltage[start]) / (voltage[start + 1] - voltage[start])
        moment = time[start] + fraction * (time[start + 1] - time[start])
        (rising if going_up else falling).append(moment)
        previous = index
    return Edges(np.array(rising), np.array(falling))


def measure_wave(time, voltage, vdd, start=0.0, periods=None, min_periods=3, invert=False):
    """Mean frequency and duty cycle over whole periods from the first rising edge after start.

    With periods set, exactly that many periods are used, and fewer is an error.
    """
    edges = find_edges(time, voltage, vdd, invert)
    rising = edges.rising[edges.rising >= start]
    needed = periods if periods is not None else min_periods
    if rising.size < needed + 1:
        raise ShortRun(f"{max(rising.size - 1, 0)} whole periods after {start:.4g} s, {needed} needed")
    if periods is not None:
        rising = rising[:periods + 1]

    falling = edges.falling[(edges.falling > rising[0]) & (edges.falling < rising[-1])]
    if falling.size != rising.size - 1:
        raise MeasurementError(f"{falling.size} falling edges in {rising.size - 1} periods")
    high = falling - rising[:-1]
    low = rising[1:] - falling
    if np.any(high <= 0) or np.any(low <= 0):
        raise MeasurementError("edges out of order")
    for name, times in (("high", high), ("low", low)):
        median = np.median(times)
        outside = (times < SPREAD[0] * median) | (times > SPREAD[1] * median)
        if np.any(outside):
            worst = times[outside][0]
            raise MeasurementError(f"a {name} time of {worst:.4g} s against a median of {median:.4g} s")

    period = (rising[-1] - rising[0]) / (rising.size - 1)
    return Wave(rising[0], 1.0 / period, period, 100.0 * high.sum() / (rising[-1] - rising[0]),
                np.diff(rising), high, low)


def first_period_ratio(time, voltage, vdd, release, nominal_period):
    """Time from release to the end of the first full period, in nominal periods.

    The first full period runs from the first rising edge after release to the next one, and it
    must hold exactly one high and one low time of a quarter of the nominal half period or more.
    """
    edges = find_edges(time, voltage, vdd)
    rising = edges.rising[edges.rising > release]
    if rising.size < 2:
        raise MeasurementError("no full period after release")
    falling = edges.falling[(edges.falling > release) & (edges.falling < rising[1])]
    early = falling[falling < rising[0]]
    if early.size:
        raise MeasurementError(f"OUT fell at {early[0]:.4g} s, before its first rise after release")
    if falling.size != 1:
        raise MeasurementError(f"{falling.size} falling edges in the first period")
    shortest = nominal_period / 8.0
    high = falling[0] - rising[0]
    low = rising[1] - falling[0]
    if high < shortest or low < shortest:
        raise MeasurementError(f"first period has a high time of {high:.4g} s and a low time of {low:.4g} s, "
                               f"{shortest:.4g} s needed")
    return (rising[1] - release) / nominal_period


def shift_pct(frequency_low_supply, frequency_high_supply, frequency_nominal):
    """Supply shift as a magnitude, in % of the nominal frequency."""
    return abs(frequency_high_supply - frequency_low_supply) / frequency_nominal * 100.0


def linearity_pct(inputs, frequencies):
    """Largest deviation from the least-squares line, in % of the frequency at the largest input."""
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if inputs.size < 3 or inputs.size != frequencies.size:
        raise MeasurementError("linearity needs three or more inputs, each with a frequency")
    fit = stats.linregress(inputs, frequencies)
    deviation = frequencies - (fit.slope * inputs + fit.intercept)
    worst = np.argmax(np.abs(deviation))
    return abs(deviation[worst]) / frequencies[np.argmax(inputs)] * 100.0


# RECOVERY

def first_crossing(time, voltage, level):
    """First time a waveform reaches level from below."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = np.flatnonzero(voltage >= level)
    if above.size == 0:
        raise MeasurementError(f"never reaches {level:.4g}")
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def last_step(time, voltage):
    """Time of the last step of a source back to its final level, taken at the middle of the step."""
    voltage = np.asarray(voltage, dtype=float)
    final = voltage[-1]
    extreme = voltage[np.argmax(np.abs(voltage - final))]
    if abs(extreme - final) < 1e-3:
        raise MeasurementError("the source never leaves its final level")
    middle = 0.5 * (extreme + final)
    steps = crossings(time, voltage, middle, rising=final > extreme)
    if steps.size == 0:
        raise MeasurementError("no step back to the final level")
    return float(steps[-1])


def least_hold(runs, limit=2.0):
    """The passing hold of a search that tries holds in rising order and stops at the first pass.

    runs maps each hold to its first-period ratio, or to None where that run had no clean first
    period. Every hold below the returned one must have failed.
    """
    if not runs:
        raise MeasurementError("no runs")
    holds = sorted(runs)
    passing = [hold for hold in holds if runs[hold] is not None and runs[hold] <= limit]
    if not passing:
        raise MeasurementError(f"no hold up to {holds[-1] * 1e6:.3g} us passes")
    if passing[0] != holds[-1] or len(passing) != 1:
        raise MeasurementError("the runs are not a search that stopped at its first passing hold")
    return holds[-1], runs[holds[-1]]


def least_width(runs, search, shortest, limit=2.0, tolerance=5e-9):
    """The least pulse width of a search that runs from the longest width down and stops at its first failure.

    runs maps each measured width to its first-period ratio, or to None where that run had no clean first
    period. search holds the searched widths from the longest down, and shortest is the pulse run apart
    from the search, which ends it where every searched width passes. The answer is the least width from
    which every longer width tried passes.
    """
    def named(width):
        for nominal in (*search, shortest):
            if abs(width - nominal) <= tolerance:
                return nominal
        raise MeasurementError(f"a pulse of {width * 1e6:.4g} us is not one of the search's widths")

    ratios = {}
    for width, ratio in runs.items():
        nominal = named(width)
        if nominal in ratios:
            raise MeasurementError(f"two runs of {nominal * 1e6:.3g} us")
        ratios[nominal] = ratio
    if shortest not in ratios:
        raise MeasurementError(f"no run of the {shortest * 1e6:.3g} us pulse")

    def passes(width):
        return ratios[width] is not None and ratios[width] <= limit

    tried = [width for width in search if width in ratios]
    if tried != list(search[:len(tried)]) or not tried:
        raise MeasurementError("the runs are not a search from the longest width down")
    if not passes(tried[0]):
        raise MeasurementError(f"the longest width, {tried[0] * 1e6:.3g} us, fails")
    failures = [width for width in tried if not passes(width)]
    if failures and failures != [tried[-1]]:
        raise MeasurementError("the runs are not a search that stopped at its first failure")
    if not failures and len(tried) != len(search):
        raise MeasurementError("the search stopped before its last width without a failure")

    if failures:
        least = tried[-2]
    else:
        least = shortest if passes(shortest) else tried[-1]
    return least, ratios[least]


def settling_periods(rising, final_count=4, tolerance=0.01, final_spread=0.0025):
    """Index of the first period from which every later one is within tolerance of the final period.

    rising holds the rising edges after the return, and period k runs from edge k to edge k + 1,
    counted from 1. The final period is the mean of the last final_count periods, each of which
    must lie within final_spread of it.
    """
    periods = np.diff(np.asarray(rising, dtype=float))
    if periods.size < final_count + 1:
        raise MeasurementError(f"{periods.size} periods after the return, {final_count + 1} needed")
    if np.any(periods <= 0):
        raise MeasurementError("edges out of order")
    final = periods[-final_count:].mean()
    if np.any(np.abs(periods[-final_count:] / final - 1) > final_spread):
        raise MeasurementError("the run ended before the frequency settled")
    outside = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    count = 1 if outside.size == 0 else int(outside[-1]) + 2
    if count > periods.size - final_count + 1:
        raise MeasurementError("the frequency settled only within the periods that set its final value")
    return count, final


def worst_count(counts):
    """The largest of several settling counts."""
    counts = list(counts)
    if not counts:
        raise MeasurementError("no settling counts")
    return max(counts)
