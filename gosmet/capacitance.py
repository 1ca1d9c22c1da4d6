"""Capacitance on VCAP from the core bench: clamp currents during reset and the ramps that follow."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, crossings
from .trim import word_to_code

INSET = 0.1                 # ramps are timed this far inside the window
RESET_WINDOW = (150e-9, 250e-9)
WORDS = (0, 1, 2, 4, 8, 16, 31, 64, 95, 128, 159, 192, 223, 224, 255)
CARRIES = ((31, 32), (63, 64), (95, 96), (127, 128))
BIT_CODES = {0: (1, 0), 1: (2, 0), 2: (4, 0), 3: (8, 0), 4: (16, 0), 5: (128, 96), 6: (32, 0), 7: (64, 0)}


@dataclass
class Ramps:
    rise: float             # V/s of the first rise after release
    fall: float             # V/s of the first fall


def clamp_current(time, current):
    """Mean clamp current over the settled part of the reset."""
    time = np.asarray(time, dtype=float)
    inside = (time >= RESET_WINDOW[0]) & (time <= RESET_WINDOW[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("the reset run does not cover its averaging window")
    return float(np.mean(np.asarray(current, dtype=float)[inside]))


def ramps(time, vcap, vl, vh, start):
    """Slopes of the first rise and the first fall after start, between VL + INSET and VH - INSET."""
    low, high = vl + INSET, vh - INSET
    up_low = crossings(time, vcap, low, True)
    up_low = up_low[up_low > start]
    if up_low.size == 0:
        raise MeasurementError(f"VCAP never rises through {low:.3g} V after {start:.3g} s")
    up_high = crossings(time, vcap, high, True)
    up_high = up_high[up_high > up_low[0]]
    down_high = crossings(time, vcap, high, False)
    down_high = down_high[down_high > up_high[0]] if up_high.size else down_high[:0]
    down_low = crossings(time, vcap, low, False)
    down_low = down_low[down_low > down_high[0]] if down_high.size else down_low[:0]
    if down_low.size == 0:
        raise MeasurementError("VCAP makes no whole rise and fall inside the window")
    span = high - low
    return Ramps(span / (up_high[0] - up_low[0]), span / (down_low[0] - down_high[0]))


def capacitances(charge_current, discharge_current, slopes):
    """C in both ramp directions for every code, from the two clamp currents and each code's ramps.

    slopes maps a trim word to its Ramps. Both currents must flow in the direction that the
    reset sets up, so a sign slip fails here.
    """
    if not charge_current > 0 or not discharge_current > 0:
        raise MeasurementError(f"clamp currents of {charge_current:.4g} A and {discharge_current:.4g} A, both must be positive")
    missing = [word for word in WORDS if word not in slopes]
    if missing:
        raise MeasurementError(f"no ramps for the words {missing}")
    return {word_to_code(word): (charge_current / slopes[word].rise, discharge_current / slopes[word].fall)
            for word in WORDS}


def summary(table):
    """Figures of the array from C(code) = (rise, fall): ends, unit, bit weights and carries, in units."""
    mean = {code: 0.5 * (up + down) for code, (up, down) in table.items()}
    unit = (mean[159] - mean[0]) / 159
    figures = {"cu_ff": unit * 1e15}
    for code in (0, 64, 159):
        figures[f"c{code}_rise_pf"] = table[code][0] * 1e12
        figures[f"c{code}_fall_pf"] = table[code][1] * 1e12
    for bit, (on, off) in BIT_CODES.items():
        figures[f"weight_bit{bit}_units"] = (mean[on] - mean[off]) / unit
    for below, above in CARRIES:
        figures[f"carry_{below}_{above}_steps"] = (mean[above] - mean[below]) / unit
    return figures
