"""Period jitter estimated from .noise runs of the ramp currents and the window comparator.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here
is an estimate from small-signal .noise runs at fixed operating points.
"""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read_raw
from .spice import ROOT, SimulationError, environment, parents, run_deck, subcircuits

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

SWEEP_START = 10.0
SWEEP_STOP = 1e9
SWEEP = f"dec 20 {SWEEP_START:g} {SWEEP_STOP:g}"
GATE = 2e-3                 # the counter's gate, under whose rate noise moves the count and not the period
OSCILLATIONS = 64           # ramp kernel taken point by point up to this many multiples of 1/window

LEVEL = 0.05                # input of the printed estimate
CAPACITANCE = 3.88e-12      # C(64) while charging, extracted core at tt
REPORT_FREQUENCIES = (1e3, 10e3, 100e3, 1e6)

SENSE_MARGIN = 0.005        # X - Y1 under its value at the trip, at the comparator's noise point, V
SEED_MARGIN = 0.02          # VCAP inside the window while the comparator's state is seeded, V
SEED_HIGH = 5e-6            # seed transient charging near VH
SEED_LOW = 8e-6             # and discharging near VL
SEARCH_STEPS = 24

CORE = ROOT / "circuits/core.spice"
COMPARATOR = ROOT / "circuits/comparator.spice"


class NoiseError(Exception):
    pass


# RESULTS

@dataclass
class RampNoise:
    """Current noise of the two ramps, one-sided, with 4kT/R of the input resistor added where ngspice has none."""
    frequency: np.ndarray           # Hz
    charge: np.ndarray              # A^2/Hz, charging current
    discharge: np.ndarray           # A^2/Hz, net discharge current, sink less charging
    charge_common: np.ndarray       # A^2/Hz, the part that reaches the charging current through the mirror gate
    discharge_common: np.ndarray    # A^2/Hz, the same for the net discharge current
    resistor_charge: np.ndarray     # A^2/Hz, the added 4kT/R part alone
    resistor_discharge: np.ndarray
    resistance: float               # ohm, input resistor at this operating point
    body_resistance: float          # ohm, the res_xhigh_po body alone
    resistor_added: bool            # False when ngspice gave the resistor's body a noise source of its own
    input_current: float            # A
    charge_current: float           # A
    discharge_current: float        # A
    generators: list = field(default_factory=list)


@dataclass
class ComparatorNoise:
    """Input-referred noise of one pair of the window comparator, on its schematic."""
    frequency: np.ndarray           # Hz
    density: np.ndarray             # V^2/Hz, output noise at the sense output TN over the squared DC gain
    gain: float                     # DC gain from VCAP to TN
    level: float                    # VCAP at the noise point, V
    threshold: float                # VH or VL, V
    sense: float                    # X - Y1, V
    trip_sense: float               # X - Y1 at the last level before the trip, V
    x: float
    y1: float
    tn: float
    q: float
    generators: list = field(default_factory=list)


@dataclass
class Spectra:
    frequency: np.ndarray           # Hz, shared by every spectrum below
    charge: np.ndarray              # A^2/Hz
    discharge: np.ndarray           # A^2/Hz
    charge_common: np.ndarray       # A^2/Hz
    discharge_common: np.ndarray    # A^2/Hz
    comparator_high: np.ndarray     # V^2/Hz, input-referred at VH
    comparator_low: np.ndarray      # V^2/Hz, input-referred at VL


@dataclass
class Jitter:
    sigma: float                    # s, period
    fraction: float                 # sigma over rise_time + fall_time
    rise: float                     # s, rise ramp
    fall: float                     # s, fall ramp
    rise_common: float              # s, part of rise through the mirror gate
    fall_common: float              # s
    high: float                     # s, trip at VH, comparator sigma over the rise slope
    low: float                      # s, trip at VL, over the fall slope
    thresholds: float               # s, both thresholds' share of the period
    comparator_high: float          # V, input-referred sigma at VH
    comparator_low: float           # V


# INTEGRALS

def _interpolate(frequency, density, points):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("spectrum frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("spectrum holds a negative or non-finite density")
    return np.interp(np.log(points), np.log(frequency), density)


def _band_start(frequency, gate):
    start = 1.0 / gate
    if start < frequency[0] * (1 - 1e-9):
        raise NoiseError(f"the sweep starts at {frequency[0]:g} Hz, above 1/gate = {start:g} Hz")
    return start


def charge_variance(frequency, density, window, gate=GATE):
    """Variance in C^2 of the charge that a current noise of one-sided density (A^2/Hz) delivers in window seconds.

    The integral of S(f) (sin(pi f Tr) / (pi f))^2 runs from 1/gate, because flicker noise makes it grow without
    bound at low frequency. Well above 1/window the squared sine is taken at its mean of 1/2, and the
    density is held at its last value beyond the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not 0 < window < gate:
        raise NoiseError("a ramp must last a positive time shorter than the gate")
    start = _band_start(frequency, gate)
    stop = frequency[-1]
    knee = min(OSCILLATIONS / window, stop)

    # kernel point by point, 16 points or more to each 1/window
    ratio = 1 + 1 / (16 * window * knee)
    count = max(int(np.ceil(np.log(knee / start) / np.log(ratio))), 2) + 1
    points = np.geomspace(start, knee, count)
    kernel = (np.sin(np.pi * points * window) / (np.pi * points)) ** 2
    variance = np.trapezoid(_interpolate(frequency, density, points) * kernel, points)

    # mean kernel above the knee
    if knee < stop:
        points = np.geomspace(knee, stop, 2000)
        variance += np.trapezoid(_interpolate(frequency, density, points) / (2 * np.pi**2 * points**2), points)
    return variance + np.asarray(density, dtype=float)[-1] / (2 * np.pi**2 * stop)


def voltage_variance(frequency, density, start, stop=None):
    """Variance in V^2 of an input-referred voltage density (V^2/Hz) from start to stop in Hz.

    Without stop the band runs to the end of the sweep, by which the comparator's own response must
    have rolled the density off.
    """
    frequency = np.asarray(frequency, dtype=float)
    if start < frequency[0] * (1 - 1e-9):
        raise NoiseError(f"the sweep starts at {frequency[0]:g} Hz, above {start:g} Hz")
    end = frequency[-1] if stop is None else stop
    if not start < end <= frequency[-1]:
        raise NoiseError(f"no band from {start:g} to {end:g} Hz in the sweep")
    points = np.geomspace(start, end, 4000)
    variance = np.trapezoid(_interpolate(frequency, density, points), points)
    if stop is None and float(np.asarray(density)[-1]) * frequency[-1] > 0.01 * variance:
        raise NoiseError("the comparator's noise has not rolled off by the end of the sweep")
    return variance


def ramp_sigma(frequency, density, window, current, gate=GATE):
    """Time error in seconds of one ramp: charge sigma over the ramp current."""
    if current <= 0:
        raise NoiseError("a ramp current must be positive")
    return float(np.sqrt(charge_variance(frequency, density, window, gate)) / current)


def period_jitter(spectra, charge_current, discharge_current, rise_time, fall_time, rise_slope, fall_slope,
                  gate=GATE):
    """Period sigma between rising OUT edges, from the noise of the ramp currents and of the comparator.

    Currents in A, times in s, slopes in V/s. Every part is independent of the others except where said,
    and each correlation that is not known is bounded from above:

    - The share of each ramp's noise that comes through the mirror gate (R, OTA, follower, bias and
      mirror input) is common to both ramps, and the two are added linearly.
    - The rest (charging copies, 1x copy, sink reference and sink) is added in quadrature. The charging
      copies shorten one ramp and lengthen the other, so this bounds their share.
    - A trip late by e at one threshold lengthens the ramp that ends there by e over its slope, and the
      next ramp, which starts from the overshoot, by e over its own slope. The comparator's noise above
      the trip rate 1/(rise_time + fall_time) changes from trip to trip, so a VH trip counts in two ramps
      of one period and a VL trip in one ramp of each of the two periods that it bounds. Its noise below
      the trip rate moves both thresholds for a whole period, and both pairs share the summing stage and
      sense, so that part is added linearly over the two thresholds.
    """
    frequency = spectra.frequency
    rise = ramp_sigma(frequency, spectra.charge, rise_time, charge_current, gate)
    fall = ramp_sigma(frequency, spectra.discharge, fall_time, discharge_current, gate)
    rise_common = ramp_sigma(frequency, spectra.charge_common, rise_time, charge_current, gate)
    fall_common = ramp_sigma(frequency, spectra.discharge_common, fall_time, discharge_current, gate)
    rise_own = np.sqrt(max(rise**2 - rise_common**2, 0.0))
    fall_own = np.sqrt(max(fall**2 - fall_common**2, 0.0))

    # COMPARATOR
    if rise_slope <= 0 or fall_slope <= 0:
        raise NoiseError("ramp slopes must be positive")
    trip_rate = 1 / (rise_time + fall_time)
    if trip_rate <= 1 / gate:
        raise NoiseError("the period is not shorter than the gate")
    slow = {side: np.sqrt(voltage_variance(frequency, density, 1 / gate, trip_rate))
            for side, density in (("high", spectra.comparator_high), ("low", spectra.comparator_low))}
    fast = {side: np.sqrt(voltage_variance(frequency, density, trip_rate))
            for side, density in (("high", spectra.comparator_high), ("low", spectra.comparator_low))}
    both = 1 / rise_slope + 1 / fall_slope
    thresholds = np.sqrt(((slow["high"] + slow["low"]) * both) ** 2 + (fast["high"] * both) ** 2
                         + fast["low"] ** 2 * (1 / rise_slope**2 + 1 / fall_slope**2))
    comparator_high = float(np.hypot(slow["high"], fast["high"]))
    comparator_low = float(np.hypot(slow["low"], fast["low"]))

    sigma = float(np.sqrt((rise_common + fall_common) ** 2 + rise_own**2 + fall_own**2 + thresholds**2))
    return Jitter(sigma, sigma / (rise_time + fall_time), rise, fall, rise_common, fall_common,
                  comparator_high / rise_slope, comparator_low / fall_slope, float(thresholds),
                  comparator_high, comparator_low)


# DECKS

def _net(name, nets, prefix):
    return nets.get(name.lower(), f"{prefix}{name.lower()}")


def output_copies(path=CORE):
    """The core's charging and sink output devices as bench lines, sizes as drawn.

    The drawn core is flattened on extraction, so these copies stand for its outputs. Their drains go to
    CHARGE and SINK, where the bench holds them, and their inner nodes get a prefix of their own. The
    steering switches are left out, since they sit in triode in series with the sink.
    """
    nets = {"vdd": "vdd", "vss": "0", "pgate": "pgate", "ngate": "ngate", "vcap": "charge", "sink": "sink"}
    lines, drains = [], set()
    for line in Path(path).read_text().splitlines():
        fields = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "fet" not in fields[5].lower():
            continue
        name, drain, gate, source, body, model = fields[:6]
        if gate.lower() not in ("pgate", "ngate"):
            continue
        terminals = [_net(net, nets, "copy_") for net in (drain, gate, source, body)]
        lines.append(" ".join([name, *terminals, model, *fields[6:]]))
        drains.add((terminals[0], terminals[1]))
    if ("charge", "pgate") not in drains or ("sink", "ngate") not in drains:
        raise NoiseError(f"{path}: no charging device on VCAP or no sink device on SINK")
    return "\n".join(lines)


def core_line(name, path=CORE):
    """One device line of the core, by instance name."""
    for line in Path(path).read_text().splitlines():
        fields = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if fields and fields[0].lower() == name:
            return fields
    raise NoiseError(f"{path}: no device {name}")


def _includes(header, netlist, extra):
    lines = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines + [f".include {path}" for path in extra])


def ramp_deck(header, netlist, level, vh, vl):
    """Noise of the charging and net discharge currents at one input, drains held at mid-ramp."""
    vtoi = [path for path in parents(netlist) if path.name == "vtoi.spice"]
    middle = (vh + vl) / 2
    return f"""* gosmet ramp current noise at {level} V in
{_includes(header, netlist, vtoi)}

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
ibias vdd nb 1u
rbias vdd nb 100meg
xbias vdd 0 nb nc pb pc gosmet_bias

* INPUT AND V-TO-I
vin source 0 {level}
rin source in 10k
xvtoi vdd 0 in top top drain nb nc pb gosmet_vtoi
viin pgate drain 0
xmirror vdd 0 pgate ngate nb pb 0 gosmet_mirror

* RESISTOR NOISE TRANSFER
* A unit AC current across the input resistor, whose body ngspice leaves noiseless.
ires top 0 dc 0 ac 1

* CORE OUTPUT COPIES
{output_copies()}
vcharge charge 0 {middle}
vsink sinkheld sink 0
vsinkheld sinkheld 0 {middle}

* SENSE OUTPUTS
* 1 V per A. The charging and sink currents share the mirror gate, so the net discharge current is taken
* in one output, where their common noise partly cancels as it does on VCAP.
hcharge ocharge 0 vcharge 1
hnet onet 0 poly(2) vsink vcharge 0 1 -1

.control
* KLU breaks .noise
option sparse itl1=1000 itl6=1000
set appendwrite
op
write ramp.raw v(top) v(xvtoi.xr.t1) v(xvtoi.xr.t2) v(pgate) v(ngate) i(viin) i(vcharge) i(vsink)
ac {SWEEP}
write ramp.raw v(ocharge) v(onet) v(pgate)
noise v(ocharge) ires {SWEEP} 1
write ramp.raw all
setplot previous
let charge_density = onoise_spectrum
write ramp.raw charge_density
noise v(onet) ires {SWEEP}
setplot previous
let discharge_density = onoise_spectrum
write ramp.raw discharge_density
noise v(pgate) ires {SWEEP}
setplot previous
let gate_density = onoise_spectrum
write ramp.raw gate_density
.endc
.end
"""


def _comparator_bench(header, netlist, vcap_source):
    held = {name.lower() for name in subcircuits(netlist)}
    if "sky130_fd_sc_hd__inv_2" not in held:
        raise NoiseError(f"{netlist} holds no sky130_fd_sc_hd__inv_2 for the OUT load")
    schematic = [] if "gosmet_comparator" in held else [COMPARATOR]
    series = core_line("xrc")
    series = [series[0], *(_net(net, {"vss": "0"}, "") for net in series[1:4]), *series[4:]]
    return f"""{_includes(header, netlist, schematic)}

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
ibias vdd nb 1u
rbias vdd nb 100meg
xbias vdd 0 nb nc pb pc gosmet_bias

* THRESHOLDS
vvh vhsource 0 {{vh}}
rvh vhsource vh 10k
vvl vlsource 0 {{vl}}
rvl vlsource vl 10k

* TIMING CAPACITOR
* The source stands for the timing capacitor, and the core's series resistor sits between it and VCAP.
{vcap_source}
{' '.join(series)}

* DEVICE UNDER TEST
xdut vdd 0 vcap vh vl vinit nb nc pb pc chg chgb out gosmet_comparator

* LOADS
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
cwire out 0 20f
cchg chg 0 10f
cchgb chgb 0 10f
"""


def seed_deck(header, netlist, vh, vl):
    """A transient that leaves the comparator charging near VH, then discharging near VL.

    VINIT and a VCAP under VL set the latch as after a release. The states at SEED_HIGH and SEED_LOW
    become the node sets of the noise decks, because an operating point started from the latch alone
    falls into either state.
    """
    low, high = vl - SEED_MARGIN, vh - SEED_MARGIN
    over, back = vh + SEED_MARGIN, vl + SEED_MARGIN
    source = (f"vvcap vtop 0 pwl(0 {low} 3u {low} 3.5u {high} {SEED_HIGH:g} {high} 5.2u {over} 5.5u {over} "
              f"6.5u {back} {SEED_LOW:g} {back})")
    return f"""* gosmet comparator states for the noise points
{_comparator_bench(header, netlist, source)}
* RESET
vvinit initsource 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
rvinit initsource vinit 1k

.control
option itl1=1000 itl6=1000
tran 1n {SEED_LOW + 0.2e-6:g} 0 5n
write seed.raw all
.endc
.end
"""


def comparator_deck(header, netlist, side, vh, vl, nodeset):
    """Noise at the sense output TN just before the trip of one pair, its state held by the seed.

    VCAP is searched from inside the window toward the threshold, first for the last level at which the
    latch holds and TJ is high (TN under the level at which a trip device sinks its load), then for
    X - Y1 SENSE_MARGIN under its value there. Past that level the operating point can land on a tripped
    or half-flipped solution, which is why TJ and not the latch alone marks the trip.
    The total noise at TN over the DC gain from VCAP to TN (from an AC run) is the input-referred noise
    over the band that the comparator's own response sets, up to the node on which the trip is decided.
    """
    threshold = vh if side == "high" else vl
    inside = threshold - SEED_MARGIN if side == "high" else threshold + SEED_MARGIN
    beyond = threshold + SEED_MARGIN / 2 if side == "high" else threshold - SEED_MARGIN / 2
    state = "gt" if side == "high" else "lt"
    pairs = [f"v({node})={value:.9g}" for node, value in nodeset.items()]
    nodes = "\n".join(".nodeset " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))
    return f"""* gosmet comparator noise at the {side} threshold
{_comparator_bench(header, netlist, f"vvcap vtop 0 dc {inside} ac 1")}
* RESET
vvinit initsource 0 0
rvinit initsource vinit 1k

{nodes}

.control
option sparse itl1=1000 itl6=1000
set appendwrite
let inside = {inside}
let beyond = {beyond}
let trip = 0
let target = 1

* TRIP
* bisection between a level inside the window and one past the trip
let step = 0
while step < {SEARCH_STEPS}
  let level = (inside + beyond)/2
  alter vvcap dc = $&level
  op
  let held = (v(xdut.q) {state} v(vdd)/2) * (v(xdut.tj) gt v(vdd)/2)
  if held > 0
    let inside = level
  else
    let beyond = level
  end
  let step = step + 1
end
alter vvcap dc = $&inside
op
let trip = v(xdut.x) - v(xdut.y1)
let target = trip - {SENSE_MARGIN}

* NOISE POINT
let beyond = inside
let inside = {inside}
let step = 0
while step < {SEARCH_STEPS}
  let level = (inside + beyond)/2
  alter vvcap dc = $&level
  op
  let held = (v(xdut.q) {state} v(vdd)/2) * (v(xdut.tj) gt v(vdd)/2)
  let below = (v(xdut.x) - v(xdut.y1)) lt target
  if held * below > 0
    let inside = level
  else
    let beyond = level
  end
  let step = step + 1
end
alter vvcap dc = $&inside
op
let sense = v(xdut.x) - v(xdut.y1)
let trip_sense = trip
write comparator.raw sense trip_sense v(vtop) v(xdut.x) v(xdut.y1) v(xdut.tn) v(xdut.tj) v(xdut.q) v(vdd)

* GAIN AND NOISE
ac {SWEEP}
let gain = 1 * v(xdut.tn)
write comparator.raw gain
noise v(xdut.tn) vvcap {SWEEP} 1
write comparator.raw all
setplot previous
let output_density = onoise_spectrum
let noise_gain = onoise_spectrum/inoise_spectrum
write comparator.raw output_density noise_gain
.endc
.end
"""


# READING

def _read(path):
    try:
        return read_raw(path)
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from error


def _plot(plots, kind, name, path):
    """The first plot of a kind (operating, ac, noise) that holds a vector, since an operating point and an
    AC run both hold node voltages."""
    for plot in plots:
        if plot.name.lower().startswith(kind) and name in plot.data:
            return plot
    raise RawFileError(f"{path}: no {kind} vector {name!r}")


def _vector(plots, kind, name, path):
    return _plot(plots, kind, name, path).data[name]


def _frequency(plots, kind, name, path):
    return np.asarray(_plot(plots, kind, name, path).data["frequency"].real, dtype=float)


def _scalar(plots, name, path):
    value = np.asarray(_vector(plots, "operating", name, path))
    if value.shape != (1,):
        raise RawFileError(f"{path}: {name!r} is not an operating point value")
    return float(value.real[0])


def noise_generators(plots, path):
    """Names of the noise sources that .noise listed, from its integrated plot."""
    pattern = re.compile(r"^[vi]\(onoise_total[._](.+)\)$")
    suffix = re.compile(r"(\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])|_(thermal|1overf))$")
    names = set()
    for plot in plots:
        for variable in plot.variables:
            match = pattern.match(variable)
            if match and not suffix.search(match.group(1)):
                names.add(match.group(1))
    if not names:
        raise RawFileError(f"{path}: no noise sources listed")
    return sorted(names)


def _same_grid(first, second, path):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9):
        raise RawFileError(f"{path}: the sweeps do not share one frequency grid")


def read_ramp(path, temperature):
    """RampNoise from the raw file of ramp_deck, temperature in C for 4kT/R."""
    plots = _read(path)
    top = _scalar(plots, "v(top)", path)
    input_current = _scalar(plots, "i(viin)", path)
    charge_current = _scalar(plots, "i(vcharge)", path)
    discharge_current = _scalar(plots, "i(vsink)", path) - charge_current
    if not 0 < top < 1 or input_current <= 0:
        raise NoiseError(f"{path}: false V-to-I operating point, V(R) = {top:g} V, Iin = {input_current:g} A")
    for name, current, ratio in (("charging", charge_current, 2), ("net discharge", discharge_current, 2)):
        if abs(current / (ratio * input_current) - 1) > 0.2:
            raise NoiseError(f"{path}: {name} current {current:g} A is not {ratio} Iin "
                             f"= {ratio * input_current:g} A")

    frequency = _frequency(plots, "noise", "charge_density", path)
    for name in ("discharge_density", "gate_density"):
        _same_grid(frequency, _frequency(plots, "noise", name, path), path)
    _same_grid(frequency, _frequency(plots, "ac", "v(ocharge)", path), path)
    density = {name: np.asarray(_vector(plots, "noise", f"{name}_density", path), dtype=float) ** 2
               for name in ("charge", "discharge", "gate")}
    transfer = {name: np.abs(_vector(plots, "ac", f"v({node})", path))
                for name, node in (("charge", "ocharge"), ("discharge", "onet"), ("gate", "pgate"))}
    if np.any(transfer["gate"] <= 0):
        raise NoiseError(f"{path}: no transfer from the input resistor to the mirror gate")

    # INPUT RESISTOR
    # The body of res_xhigh_po is a behavioural resistor, which makes no noise in ngspice; its heads and the
    # res_high_po section below it do. The body's 4kT/Rb acts in series with the whole resistor R, so it
    # reaches the follower as 4kT Rb / R^2, added here through the transfer of a unit current across R.
    generators = noise_generators(plots, path)
    resistor_added = not any(re.search(r"xvtoi\.xr\.rbody$", name) for name in generators)
    resistance = top / input_current
    body_resistance = (_scalar(plots, "v(xvtoi.xr.t1)", path) - _scalar(plots, "v(xvtoi.xr.t2)", path)) / input_current
    if not 0 < body_resistance < resistance:
        raise NoiseError(f"{path}: res_xhigh_po body of {body_resistance:g} ohm in an input resistor of {resistance:g} ohm")
    kelvin = temperature + ZERO_CELSIUS
    current_density = 4 * BOLTZMANN * kelvin * body_resistance / resistance**2 if resistor_added else 0.0
    resistor = {name: current_density * transfer[name] ** 2 for name in transfer}
    total = {name: density[name] + resistor[name] for name in density}

    # COMMON PART
    # R, OTA, follower, bias and the mirror input reach both outputs only through the mirror gate, so
    # their share of an output is the gate's noise times that output's transfer over the gate's.
    common = {name: total["gate"] * (transfer[name] / transfer["gate"]) ** 2 for name in ("charge", "discharge")}
    common = {name: np.minimum(common[name], total[name]) for name in common}
    return RampNoise(frequency, total["charge"], total["discharge"], common["charge"], common["discharge"],
                     resistor["charge"], resistor["discharge"], resistance, body_resistance, resistor_added, input_current,
                     charge_current, discharge_current, generators)


def read_seed(path, vdd):
    """Node sets for the high and low noise points from the seed transient."""
    plot = _read(path)[-1]
    time = plot["time"]
    if time[-1] < SEED_LOW:
        raise RawFileError(f"{path}: transient ends at {time[-1]:g} s, before {SEED_LOW:g} s")
    states = {}
    for side, moment, charging in (("high", SEED_HIGH, True), ("low", SEED_LOW, False)):
        index = int(np.searchsorted(time, moment))
        nodes = {}
        for variable in plot.variables:
            match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", variable)
            if match:
                nodes[match.group(1)] = float(plot.data[variable][index])
        if "xdut.q" not in nodes:
            raise RawFileError(f"{path}: no latch node xdut.q")
        if (nodes["xdut.q"] > vdd / 2) != charging:
            raise NoiseError(f"{path}: comparator not {'charging' if charging else 'discharging'} at {moment:g} s")
        states[side] = nodes
    return states


def read_comparator(path, side, threshold, vdd):
    plots = _read(path)
    names = ("v(vtop)", "sense", "trip_sense", "v(xdut.x)", "v(xdut.y1)", "v(xdut.tn)", "v(xdut.tj)", "v(xdut.q)")
    values = {name: _scalar(plots, name, path) for name in names}
    charging = values["v(xdut.q)"] > vdd / 2
    if charging != (side == "high") or values["v(xdut.tj)"] < vdd / 2:
        raise NoiseError(f"{path}: latch not in the state that enables the {side} pair, or tripping")
    balanced = abs(values["sense"] - values["trip_sense"] + SENSE_MARGIN) < 1e-3
    if not balanced or abs(values["v(vtop)"] - threshold) > SEED_MARGIN / 2:
        raise NoiseError(f"{path}: no balanced point, X - Y1 = {values['sense']:g} V against "
                         f"{values['trip_sense']:g} V at the trip, VCAP = {values['v(vtop)']:g} V")

    frequency = _frequency(plots, "noise", "output_density", path)
    _same_grid(frequency, _frequency(plots, "ac", "gain", path), path)
    gain = np.abs(_vector(plots, "ac", "gain", path))
    noise_gain = np.asarray(_vector(plots, "noise", "noise_gain", path), dtype=float)
    # the AC run and the noise run must have found the same operating point
    if abs(noise_gain[0] / gain[0] - 1) > 0.01:
        raise NoiseError(f"{path}: AC gain {gain[0]:g} and noise gain {noise_gain[0]:g} differ")
    density = np.asarray(_vector(plots, "noise", "output_density", path), dtype=float) ** 2 / gain[0] ** 2
    return ComparatorNoise(frequency, density, float(gain[0]), values["v(vtop)"], threshold, values["sense"],
                           values["trip_sense"], values["v(xdut.x)"], values["v(xdut.y1)"], values["v(xdut.tn)"],
                           values["v(xdut.q)"], noise_generators(plots, path))


# RUNS

def corner():
    try:
        return (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_VH"]), float(os.environ["SIGNOFF_VL"]))
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run this through signoff") from error


def ramp_noise(level=LEVEL):
    folder, header, netlist = environment()
    temperature, _, vh, vl = corner()
    name = f"noise_ramp_v{level * 1000:.0f}"
    raw = run_deck(folder, name, ramp_deck(header, netlist, level, vh, vl), raw_name="ramp.raw")
    return read_ramp(raw, temperature)


def comparator_noise():
    """ComparatorNoise at VH and at VL. The comparator runs on its schematic, since the extracted core is flat."""
    folder, header, netlist = environment()
    _, vdd, vh, vl = corner()
    seed = run_deck(folder, "noise_seed", seed_deck(header, netlist, vh, vl), raw_name="seed.raw")
    states = read_seed(seed, vdd)
    results = {}
    for side, threshold in (("high", vh), ("low", vl)):
        deck = comparator_deck(header, netlist, side, vh, vl, states[side])
        raw = run_deck(folder, f"noise_comparator_{side}", deck, raw_name="comparator.raw")
        results[side] = read_comparator(raw, side, threshold, vdd)
    return results["high"], results["low"]


def noise_spectra(ramp, high, low):
    for comparator in (high, low):
        _same_grid(ramp.frequency, comparator.frequency, "comparator and ramp runs")
    return Spectra(ramp.frequency, ramp.charge, ramp.discharge, ramp.charge_common, ramp.discharge_common,
                   high.density, low.density)


# BENCH

def emit(name, value):
    print(f"{name} = {value:.6g}")


def at(frequency, density, point):
    return float(np.interp(np.log(point), np.log(frequency), density))


def main():
    try:
        temperature, _, vh, vl = corner()
        ramp = ramp_noise(LEVEL)
        high, low = comparator_noise()
        window = vh - vl
        rise_slope = ramp.charge_current / CAPACITANCE
        fall_slope = ramp.discharge_current / CAPACITANCE
        jitter = period_jitter(noise_spectra(ramp, high, low), ramp.charge_current, ramp.discharge_current,
                               window / rise_slope, window / fall_slope, rise_slope, fall_slope)
    except (SimulationError, RawFileError, NoiseError, OSError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1

    # OPERATING POINT
    emit("input_current_na", ramp.input_current * 1e9)
    emit("charge_current_na", ramp.charge_current * 1e9)
    emit("discharge_current_na", ramp.discharge_current * 1e9)
    emit("resistance_kohm", ramp.resistance / 1e3)
    emit("body_resistance_kohm", ramp.body_resistance / 1e3)

    # RAMP SPECTRA
    # A^2/Hz, one-sided, with the resistor's 4kT/R
    for point in REPORT_FREQUENCIES:
        tag = f"{point / 1e3:g}khz"
        emit(f"charge_psd_{tag}", at(ramp.frequency, ramp.charge, point))
        emit(f"discharge_psd_{tag}", at(ramp.frequency, ramp.discharge, point))
        emit(f"discharge_common_psd_{tag}", at(ramp.frequency, ramp.discharge_common, point))
        emit(f"resistor_charge_psd_{tag}", at(ramp.frequency, ramp.resistor_charge, point))
        emit(f"resistor_discharge_psd_{tag}", at(ramp.frequency, ramp.resistor_discharge, point))
    emit("resistor_added", int(ramp.resistor_added))
    emit("resistor_current_psd", 4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * ramp.body_resistance / ramp.resistance**2)
    emit("ramp_noise_sources", len(ramp.generators))

    # COMPARATOR
    # schematic comparator, the extracted core being flat
    for side, result, sigma in (("high", high, jitter.comparator_high), ("low", low, jitter.comparator_low)):
        emit(f"comparator_sigma_uv_{side}", sigma * 1e6)
        emit(f"comparator_gain_{side}", result.gain)
        emit(f"comparator_offset_mv_{side}", (result.level - result.threshold) * 1e3)
        emit(f"sense_trip_mv_{side}", result.trip_sense * 1e3)
        emit(f"sense_x_v_{side}", result.x)
        emit(f"sense_y1_v_{side}", result.y1)
        emit(f"sense_tn_v_{side}", result.tn)
        emit(f"comparator_noise_sources_{side}", len(result.generators))

    # JITTER
    # C(64) and the corner's window, with the currents of this operating point
    emit("gate_ms", GATE * 1e3)
    emit("rise_ns", jitter.rise * 1e9)
    emit("fall_ns", jitter.fall * 1e9)
    emit("rise_common_ns", jitter.rise_common * 1e9)
    emit("fall_common_ns", jitter.fall_common * 1e9)
    emit("trip_high_ns", jitter.high * 1e9)
    emit("trip_low_ns", jitter.low * 1e9)
    emit("thresholds_ns", jitter.thresholds * 1e9)
    emit("period_us", (window / rise_slope + window / fall_slope) * 1e6)
    emit("period_sigma_ns", jitter.sigma * 1e9)
    emit("jitter_pct", jitter.fraction * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
