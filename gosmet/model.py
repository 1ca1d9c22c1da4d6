"""Behavioural model of the converter, with parameters from block runs at one corner and sample.

    Iin = (VIN + Vos) / R
    Ic = kc(Iin) Iin,  Id = kd(Iin) Iin           charging and net discharging currents
    Sr = Ic / Cr(n),   Sf = Id / Cf(n)            ramp slopes, C(n) bit by bit in both directions
    top = VH - Rc (Ic - Cp Sr) + Sr tdH(Sr)       turn of the capacitor's own voltage above VH
    bottom = VL + Rc (Id - Cp Sf) - Sf tdL(Sf)    and below VL
    T = (top - bottom) (1 / Sr + 1 / Sf),  f = 1 / T

The comparator sees VCAP, which leads the capacitor by the drop across Rc, so each crossing comes early. Cp is
the part of C(n) on VCAP's side of Rc (the comparator's inputs, the drains, the clamp and their wiring), whose
charging current does not pass through Rc. Each delay runs
from the crossing on VCAP to the turn, and follows the law td(S) = a + b S0 / S + c ln(S / S0). The b term
is a fixed overshoot of b S0 in volts, the trip offset.
"""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from .trim import code_to_word

SLOPE_REFERENCE = 0.5e6     # S0, V/s, the full-scale slope
BITS = 8


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    resistance: float           # R, ohm
    offset: float               # Vos, V
    currents: list              # mirror input currents of the ratio points, A
    charge_ratio: list          # kc at those currents
    discharge_ratio: list       # kd at those currents
    base_rise: float            # whole VCAP capacitance at code 0 while charging, F
    base_fall: float            # and while discharging
    bit_weights: list           # TRIM0 to TRIM7, F
    series_resistance: float    # Rc, ohm
    node_capacitance: float     # Cp, F
    vh: float                   # V
    vl: float                   # V
    delay_high: list            # a (s), b (s), c (s)
    delay_low: list
    source: str = ""

    def ratio(self, values, current):
        return float(np.interp(math.log(current), np.log(self.currents), values))

    def capacitance(self, code):
        """(rise, fall) capacitance on VCAP at a code, summed from the bits that the code sets."""
        word = code_to_word(code)
        array = sum(weight for bit, weight in enumerate(self.bit_weights) if word >> bit & 1)
        return self.base_rise + array, self.base_fall + array


def delay(law, slope):
    constant, offset, curve = law
    ratio = slope / SLOPE_REFERENCE
    return constant + offset / ratio + curve * math.log(ratio)


def fit_delay(slopes, delays):
    """Least-squares td(S) = a + b S0 / S + c ln(S / S0) through measured points."""
    ratio = np.asarray(slopes, dtype=float) / SLOPE_REFERENCE
    if ratio.size < 3 or np.ptp(ratio) < 0.1:
        raise ModelError(f"{ratio.size} delay points over slopes of {ratio.min():.3g} to {ratio.max():.3g} S0 "
                         "cannot carry a three-term law")
    basis = np.column_stack([np.ones_like(ratio), 1.0 / ratio, np.log(ratio)])
    law, *_ = np.linalg.lstsq(basis, np.asarray(delays, dtype=float), rcond=None)
    return [float(value) for value in law]


# THE CONVERTER

@dataclass
class Ramps:
    input_current: float
    charge_current: float
    discharge_current: float
    rise_slope: float
    fall_slope: float
    top: float
    bottom: float

    @property
    def rise_time(self):
        return (self.top - self.bottom) / self.rise_slope

    @property
    def fall_time(self):
        return (self.top - self.bottom) / self.fall_slope

    @property
    def period(self):
        return self.rise_time + self.fall_time


def ramps_at_current(parameters, input_current, code):
    current = input_current
    charge = parameters.ratio(parameters.charge_ratio, current) * current
    discharge = parameters.ratio(parameters.discharge_ratio, current) * current
    rise, fall = parameters.capacitance(code)
    rise_slope, fall_slope = charge / rise, discharge / fall
    rise_drop = parameters.series_resistance * (charge - parameters.node_capacitance * rise_slope)
    fall_drop = parameters.series_resistance * (discharge - parameters.node_capacitance * fall_slope)
    top = parameters.vh - rise_drop + rise_slope * delay(parameters.delay_high, rise_slope)
    bottom = parameters.vl + fall_drop - fall_slope * delay(parameters.delay_low, fall_slope)
    if not top > bottom:
        raise ModelError(f"the ramp turns at {bottom:.4g} V and {top:.4g} V and has no swing")
    return Ramps(current, charge, discharge, rise_slope, fall_slope, top, bottom)


def ramps(parameters, vin, code):
    current = (vin + parameters.offset) / parameters.resistance
    if not current > 0:
        raise ModelError(f"no input current at {vin} V with an offset of {parameters.offset:.4g} V")
    return ramps_at_current(parameters, current, code)


def frequency(parameters, vin, code):
    return 1.0 / ramps(parameters, vin, code).period


def counted(frequency_hz, gate, phase):
    """A counter's reading over one gate: whole edges, the first one landing at a phase of 0 to 1 of a period."""
    if not 0.0 <= phase < 1.0:
        raise ModelError(f"gate phase {phase} outside 0 to 1")
    return math.floor(frequency_hz * gate + phase) / gate


# PARAMETER FILE

def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1)


def load(path):
    """Read a parameter file, failing on a missing file, a missing or extra key or a value out of kind."""
    try:
        with open(path) as handle:
            values = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read model parameters from {path}: {error}") from error
    if not isinstance(values, dict):
        raise ModelError(f"{path} holds no parameter table")
    names = {item.name for item in fields(Parameters)}
    missing = names - set(values) - {"source"}
    extra = set(values) - names
    if missing or extra:
        raise ModelError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    parameters = Parameters(**values)
    check(parameters)
    return parameters


def check(parameters):
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    lists = {"currents": None, "charge_ratio": None, "discharge_ratio": None, "bit_weights": BITS,
             "delay_high": 3, "delay_low": 3}
    for name, length in lists.items():
        value = getattr(parameters, name)
        if not isinstance(value, list) or not value or not all(number(item) for item in value):
            raise ModelError(f"{name} must be a list of numbers")
        if length and len(value) != length:
            raise ModelError(f"{name} holds {len(value)} values, {length} expected")
    if not len(parameters.currents) == len(parameters.charge_ratio) == len(parameters.discharge_ratio):
        raise ModelError("the ratio lists and their currents differ in length")
    if list(parameters.currents) != sorted(parameters.currents) or min(parameters.currents) <= 0:
        raise ModelError("ratio currents must be positive and rising")
    for name in ("resistance", "offset", "base_rise", "base_fall", "series_resistance", "node_capacitance", "vh", "vl"):
        if not number(getattr(parameters, name)):
            raise ModelError(f"{name} must be a number")
    for name in ("resistance", "base_rise", "base_fall"):
        if not getattr(parameters, name) > 0:
            raise ModelError(f"{name} must be positive")
    if not parameters.vh > parameters.vl:
        raise ModelError("VH must lie above VL")


# PARAMETERS FROM THE BLOCK RUNS

def from_runs(sweep, core, vh, vl, source=""):
    """Parameters from the V-to-I sweep and the core runs (gosmet.blocks) of one corner and sample."""
    from .blocks import BIT_WORDS, NOMINAL_WORD

    # R and offset from a line through the sweep
    conductance, intercept = np.polyfit(sweep.vin, sweep.current, 1)
    resistance = 1.0 / conductance
    offset = intercept * resistance

    # capacitance at every bit word, from the clamp currents over each ramp's slope
    missing = [word for word in BIT_WORDS if word not in core.words]
    if missing:
        raise ModelError(f"no core run at the words {missing}")
    rise = {word: core.charge_current / run.rise_slope for word, run in core.words.items()}
    fall = {word: core.discharge_current / run.fall_slope for word, run in core.words.items()}
    weights = [0.5 * (rise[1 << bit] - rise[0] + fall[1 << bit] - fall[0]) for bit in range(BITS)]

    # ratios: the bench current from the clamps, the others from their slopes at code 64
    points = [(core.input_current, core.charge_current / core.input_current,
               core.discharge_current / core.input_current)]
    for current, run in core.currents:
        points.append((current, run.rise_slope * rise[NOMINAL_WORD] / current,
                       run.fall_slope * fall[NOMINAL_WORD] / current))
    points.sort()

    # Rc and Cp from the drop across Rc in every run, drop = Rc (I - Cp S)
    ramps_run = [(core.charge_current, core.discharge_current, run) for run in core.words.values()]
    ramps_run += [(run.rise_slope * rise[NOMINAL_WORD], run.fall_slope * fall[NOMINAL_WORD], run)
                  for _, run in core.currents]
    rows, drops = [], []
    for charge, discharge, run in ramps_run:
        rows += [(charge, -run.rise_slope), (discharge, -run.fall_slope)]
        drops += [run.rise_drop, run.fall_drop]
    (series, series_node), *_ = np.linalg.lstsq(np.array(rows), np.array(drops), rcond=None)

    # delay laws through every run
    runs = list(core.words.values()) + [run for _, run in core.currents]
    delay_high = fit_delay([run.rise_slope for run in runs], [run.delay_high for run in runs])
    delay_low = fit_delay([run.fall_slope for run in runs], [run.delay_low for run in runs])

    parameters = Parameters(float(resistance), float(offset), [point[0] for point in points],
                            [point[1] for point in points], [point[2] for point in points],
                            float(rise[0]), float(fall[0]), [float(weight) for weight in weights], float(series), float(series_node / series),
                            float(vh), float(vl), delay_high, delay_low, source)
    check(parameters)
    return parameters


def fit_residuals(parameters, core):
    """The model's period against each core run's own, in percent, at that run's current and code."""
    from .trim import word_to_code

    residuals = {}
    for word, run in core.words.items():
        model = ramps_at_current(parameters, core.input_current, word_to_code(word)).period
        residuals[f"word{word}"] = 100.0 * (model / run.period - 1.0)
    for current, run in core.currents:
        model = ramps_at_current(parameters, current, 64).period
        residuals[f"current{current * 1e9:.0f}n"] = 100.0 * (model / run.period - 1.0)
    return residuals
