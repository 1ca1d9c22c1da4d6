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
