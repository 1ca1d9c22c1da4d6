"""Block runs behind the model: the V-to-I sweep and the core's ramps, through signoff's header and netlist."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .capacitance import clamp_current
from .measure import MeasurementError, crossings
from .post import CORE_RELEASE
from .rawfile import read_plot
from .spice import ROOT, SimulationError, parents, reference_runs, subcircuits
from .trim import word_to_code

VTOI_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
CORE_DECK = ROOT / "benches/core.sp"
BENCH_CURRENT = 1e-6        # iref of the core deck's clamp and code runs
REFERENCE_SHUNT = 100e6     # rref of the core deck, from VDD into the mirror input
INSET = 0.1                 # ramps are fitted this far inside the window
BIT_WORDS = (0, 1, 2, 4, 8, 16, 32, 64, 128)
NOMINAL_WORD = 128          # code 64

# whole VCAP capacitance at code 0 and per step of the code, extracted core, by the MIM corner (core bench)
CAPACITANCE = {"high": (2.61e-12, 28.8e-15), "typ": (2.32e-12, 24.4e-15), "low": (2.07e-12, 20.4e-15)}


class BlockError(Exception):
    pass


# V-TO-I SWEEP

def vtoi_deck(header, netlist, vdd):
    includes = "\n".join(f".include {parent}" for parent in parents(netlist) if parent.name == "vtoi.spice")
    levels = " ".join(f"{level:g}" for level in VTOI_LEVELS)
    return f"""* gosmet V-to-I sweep for the model
.include {header}
.include {netlist}
{includes}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd nb 1u
rbias vdd nb 100meg
xbias vdd 0 nb nc pb pc gosmet_bias

* INPUT
vin source 0 0.05
rin source in 10k

* V-TO-I WITH ITS MIRROR LOAD
xvtoi vdd 0 in top top drain nb nc pb gosmet_vtoi
viin mirror drain 0
xmirror vdd 0 mirror ngate nb pb 0 gosmet_mirror

.control
foreach level {levels}
  alter vin dc = $level
  op
  let iin = i(viin)
  let vforce = v(top)
  echo "vtoi_point $level $&iin $&vforce"
end
.endc
.end
"""


@dataclass
class VtoiSweep:
    vin: np.ndarray         # V at the source
    current: np.ndarray     # follower drain current into the mirror, A
    force: np.ndarray       # V across R


def parse_vtoi(log_text):
    points = re.findall(r"^vtoi_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log_text, re.M)
    if len(points) != len(VTOI_LEVELS):
        raise BlockError(f"{len(points)} V-to-I points in the log, {len(VTOI_LEVELS)} expected")
    try:
        values = np.array([[float(item) for item in point] for point in points])
    except ValueError as error:
        raise BlockError(f"unreadable V-to-I point: {error}") from error
    if not np.allclose(values[:, 0], VTOI_LEVELS) or not np.all(values[:, 1] > 0):
        raise BlockError("the V-to-I sweep is out of order or carries no current")
    return VtoiSweep(values[:, 0], values[:, 1], values[:, 2])


# CORE RUNS

def core_circuit(netlist):
    """The core bench's circuit, with its own copies of drawn cells dropped as signoff drops them."""
    held = {name.lower() for name in subcircuits(netlist)}
    lines = []
    for line in CORE_DECK.read_text().split(".control")[0].splitlines()[1:]:
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and {name.lower() for name in subcircuits(match.group(1))} & held:
            continue
        lines.append(line)
    return "\n".join(lines)


def run_length(code, current):
    """Release, a rise, a fall and well into the next rise, at 10% above the capacitance of the corner's MIM."""
    corner = "high" if reference_runs() else os.environ.get("SIGNOFF_CAP", "high")
    base, step = CAPACITANCE.get(corner, CAPACITANCE["high"])
    capacitance = 1.1 * (base + code * step)
    rise = capacitance * 0.5 / (2 * current)
    return CORE_RELEASE + 2.6 * rise + 0.3e-6


def core_deck(header, netlist, words, currents):
    """Clamp currents at the bench current, one run at each word, and runs at code 64 at other currents."""
    saves = "v(xdut.vcap) v(xdut.vtop) v(out) v(vdd) v(iin) i(vvl)"
    runs = []
    for word in words:
        runs.append(f"""alterparam word = {word}
reset
tran 1n {run_length(word_to_code(word), BENCH_CURRENT):.4g} 0 2n
write ramp{word}.raw {saves}
destroy all""")
    for index, current in enumerate(currents):
        step = 2e-9 * np.sqrt(BENCH_CURRENT / current)
        runs.append(f"""alterparam word = {NOMINAL_WORD}
alterparam iref = {current:.6g}
reset
tran {step:.3g} {run_length(64, current):.4g} 0 {step:.3g}
write current{index}.raw {saves}
destroy all""")
    body = "\n\n".join(runs)
    return f"""* gosmet core runs for the model
.include {header}
.include {netlist}
{core_circuit(netlist)}

.control
save {saves}

* CLAMP CURRENTS DURING RESET
tran 1n 250n
write reset_discharge.raw {saves}
destroy all
alter rsinkon r=1e12
alter rsinkoff r=1
tran 1n 250n
write reset_charge.raw {saves}
destroy all
alter rsinkon r=1m
alter rsinkoff r=1e12

* RAMPS
{body}
.endc
.end
"""


@dataclass
class Turns:
    """One rise, fall and rise of the core, as straight lines of the capacitor's own voltage (VTOP)."""
    rise_slope: float       # V/s
    fall_slope: float       # V/s, positive
    rise_drop: float        # VCAP - VTOP while charging, V
    fall_drop: float        # VTOP - VCAP while discharging, V
    top: float              # VTOP where the rise and fall lines meet
    bottom: float           # VTOP where the fall and second rise lines meet
    delay_high: float       # from VCAP crossing VH to the top turn, s
    delay_low: float        # from VCAP crossing VL to the bottom turn, s
    period: float           # between the two rises at mid-window, s


def fit_line(time, voltage, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than five points between {begin:.4g} s and {end:.4g} s")
    slope, intercept = np.polyfit(time[inside], voltage[inside], 1)
    return slope, intercept


def first_after(values, after):
    later = values[values > after]
    if later.size == 0:
        raise MeasurementError(f"no crossing after {after:.4g} s")
    return later[0]


def turns(time, vcap, vtop, vl, vh, start):
    """Lines of VTOP over the rise, the fall and the next rise, each between VL + INSET and VH - INSET on VCAP.

    The turns are where these lines meet, so the period of the lines is the period of the ramps whatever
    the shape of each turn.
    """
    time, vcap, vtop = (np.asarray(vector, dtype=float) for vector in (time, vcap, vtop))
    low, high = vl + INSET, vh - INSET
    rise_begin = first_after(crossings(time, vcap, low, True), start)
    rise_end = first_after(crossings(time, vcap, high, True), rise_begin)
    fall_begin = first_after(crossings(time, vcap, high, False), rise_end)
    fall_end = first_after(crossings(time, vcap, low, False), fall_begin)
    again_begin = first_after(crossings(time, vcap, low, True), fall_end)
    again_end = first_after(crossings(time, vcap, low + INSET, True), again_begin)

    rise = fit_line(time, vtop, rise_begin, rise_end)
    fall = fit_line(time, vtop, fall_begin, fall_end)
    again = fit_line(time, vtop, again_begin, again_end)
    if not (rise[0] > 0 and fall[0] < 0 and again[0] > 0):
        raise MeasurementError("VTOP does not rise, fall and rise again")
    inside = lambda begin, end: (time >= begin) & (time <= end)
    rise_drop = float(np.mean((vcap - vtop)[inside(rise_begin, rise_end)]))
    fall_drop = float(np.mean((vtop - vcap)[inside(fall_begin, fall_end)]))

    def meet(first, second):
        moment = (second[1] - first[1]) / (first[0] - second[0])
        return moment, first[0] * moment + first[1]

    top_time, top = meet(rise, fall)
    bottom_time, bottom = meet(fall, again)
    cross_high = (vh - rise_drop - rise[1]) / rise[0]
    cross_low = (vl + fall_drop - fall[1]) / fall[0]
    middle = 0.5 * (vl + vh)
    period = (middle - again[1]) / again[0] - (middle - rise[1]) / rise[0]
    return Turns(float(rise[0]), float(-fall[0]), rise_drop, fall_drop, float(top), float(bottom),
                 float(top_time - cross_high), float(bottom_time - cross_low), float(period))


def mirror_input(plot, iref, vdd):
    """The current that the mirror's input really carries: iref less what rref feeds into its node."""
    return iref - (vdd - float(np.median(plot["v(iin)"]))) / REFERENCE_SHUNT


@dataclass
class CoreRuns:
    charge_current: float           # A at the bench current, VCAP clamped at VL
    discharge_current: float        # net, A
    input_current: float            # mirror input at the bench current, A
    words: dict = field(default_factory=dict)      # word: Turns at the bench current
    currents: list = field(default_factory=list)   # (mirror input A, Turns) at code 64


def read_core(folder, words, currents, vl, vh, vdd):
    folder = Path(folder)
    charge = read_plot(folder / "reset_charge.raw")
    discharge = read_plot(folder / "reset_discharge.raw")
    # the VL source takes the charging current and delivers the net discharge current
    runs = CoreRuns(clamp_current(charge["time"], charge["i(vvl)"]),
                    -clamp_current(discharge["time"], discharge["i(vvl)"]),
                    mirror_input(discharge, BENCH_CURRENT, vdd))
    if not runs.charge_current > 0 or not runs.discharge_current > 0:
        raise BlockError(f"clamp currents of {runs.charge_current:.4g} A and {runs.discharge_current:.4g} A, "
                         "both must be positive")
    for word in words:
        plot = read_plot(folder / f"ramp{word}.raw")
        runs.words[word] = turns(plot["time"], plot["v(xdut.vcap)"], plot["v(xdut.vtop)"], vl, vh, CORE_RELEASE)
    for index, current in enumerate(currents):
        plot = read_plot(folder / f"current{index}.raw")
        runs.currents.append((mirror_input(plot, current, vdd),
                              turns(plot["time"], plot["v(xdut.vcap)"], plot["v(xdut.vtop)"], vl, vh, CORE_RELEASE)))
    return runs


def run(folder, name, text, products=()):
    """Run one deck in folder; fail on an ngspice error, a silent transient operating point or a missing product."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for product in products:
        (folder / product).unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    missing = [product for product in products if not (folder / product).exists()]
    if done.returncode != 0 or "error" in output.lower() or missing:
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    if "transient op" in output.lower():
        raise SimulationError(f"operating point failed in {deck}, see {log}")
    return output
