"""Transistor readings of the macro for command benches, through signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from .measure import ShortRun, measure_wave
from .post import RELEASE, nominal_period
from .rawfile import read_plot
from .trim import code_to_word, load_constants

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("circuits/vtoi.spice", "circuits/core.spice", "circuits/gosmet.spice")

# RUN LENGTH AND STEP
# A part's first reading allows for the slowest period that its corner can give at code 64. Each later
# reading is cut to the part's own period at the same temperature, scaled by the code's capacitance and
# by the input. A reading that still ends short runs again at the slow allowance.
# The step is that of the earlier full-length readings (1/734 of the nominal period, 3.7 ns at 0.3 V),
# because at fast_hot a longer one moves the period by up to 0.7%.
POINTS_PER_PERIOD = 734
STEP_CEILING = 3.7e-9
SLOW_ALLOWANCE = 1.45       # period over the nominal one with the passives high, 1.31 at slow_cold
ALLOWANCE = 1.15            # the same at the other corners, 1.07 at 0 C
MARGIN = 1.05               # over a period predicted from the part's own readings

# periods that this process has read, all of one part: (code, vin, temperature, period)
history = []


class SimulationError(Exception):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run this through signoff") from error


def subcircuits(path):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(errors="replace"), re.M | re.I))


def parents(netlist):
    """The parent files whose cells signoff's netlist does not already hold, drawn or not."""
    held = {name.lower() for name in subcircuits(netlist)}
    return [ROOT / parent for parent in PARENTS
            if not {name.lower() for name in subcircuits(ROOT / parent)} & held]


def included_parents(netlist, replacements=None):
    """The parent files to include, each one replaced where replacements names it (by its PARENTS entry)."""
    replacements = dict(replacements or {})
    files = []
    for parent in parents(netlist):
        key = str(parent.relative_to(ROOT))
        files.append(Path(replacements.pop(key, parent)))
    if replacements:
        raise SimulationError(f"no parent {', '.join(replacements)} to replace, since the netlist holds its cells")
    return files


def reference_runs():
    """True where the comparison of run settings asks for the long runs that these replaced."""
    return float(os.environ.get("SIGNOFF_REFERENCE_RUNS", "0")) > 0


def first_allowance():
    slow = "high" in (os.environ.get("SIGNOFF_RES", ""), os.environ.get("SIGNOFF_CAP", ""))
    return SLOW_ALLOWANCE if slow else ALLOWANCE


def expected_period(code, vin, temperature):
    """The period that a reading should find, and the allowance to run beyond it."""
    capacitance = load_constants().capacitance
    for seen_code, seen_vin, seen_temperature, period in reversed(history):
        if seen_temperature == temperature:
            return period * capacitance(code) / capacitance(seen_code) * seen_vin / vin, MARGIN
    return nominal_period(vin), first_allowance()


def run_length(code, vin, periods, temperature=None, slow=False):
    """Stop time and step of a reading: release, the settling period and the counted ones."""
    period = nominal_period(vin)
    if reference_runs():
        stop = RELEASE + (periods + 2.5) * 1.3 * period
        return stop, min(stop / 12000, 4e-9)
    expected, allowance = (period, SLOW_ALLOWANCE) if slow else expected_period(code, vin, temperature)
    stop = RELEASE + (periods + 1) * allowance * expected
    return stop, min(period / POINTS_PER_PERIOD, STEP_CEILING)


def reading_deck(header, netlist, code, vin, vdd, stop, step, extra_saves=(), temperature=None, replacements=None):
    """A transient of the whole macro at one code, input and supply.

    With a temperature, the deck sets its own in place of the header's.
    """
    saves = " ".join(("v(out)", "v(vin_source)", "v(vdd)", *extra_saves))
    includes = "\n".join(f".include {parent}" for parent in included_parents(netlist, replacements))
    # reset reloads the circuit with the header's .temp, so the option must follow it
    temperature_option = "" if temperature is None else f"option temp = {temperature}\n"
    return f"""* gosmet reading at code {code}, {vin} V in, {vdd} V supply
.include {header}
.include {netlist}
{includes}
.param vin={vin} word={code_to_word(code)} release={RELEASE}
.include {ROOT / 'benches/fixture.spice'}

.control
alterparam vdd = {vdd}
reset
{temperature_option}save {saves}
tran {step:.4g} {stop:.4g}
write reading.raw {saves}
.endc
.end
"""


def analysis_temperatures(output):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)]


def run_deck(folder, name, text, temperature=None, raw_name="reading.raw"):
    """Run a deck in batch mode; the raw file that it writes as raw_name becomes NAME.raw.

    With a temperature, every analysis in the log must have run at it.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    raw = folder / raw_name
    raw.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=open(log, "w"),
                          stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in output.lower() or not raw.exists():
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    if "transient op" in output.lower():
        raise SimulationError(f"operating point failed in {deck}, see {log}")
    if temperature is not None:
        seen = analysis_temperatures(output)
        if not seen or any(abs(value - temperature) > 1e-6 for value in seen):
            raise SimulationError(f"{deck} ran at {seen or 'no reported'} C, not {temperature} C, see {log}")
    target = folder / f"{name}.raw"
    raw.rename(target)
    return target


def read_wave(name, code, vin, vdd, periods, extra_saves=(), temperature=None, replacements=None):
    """The plot of one reading and its wave over the counted periods after the first one."""
    folder, header, netlist = environment()
    start = RELEASE + 0.5 * nominal_period(vin)

    def run(tag, stop, step):
        deck = reading_deck(header, netlist, code, vin, vdd, stop, step, extra_saves, temperature, replacements)
        plot = read_plot(run_deck(folder, name + tag, deck, temperature))
        return plot, measure_wave(plot["time"], plot["v(out)"], vdd, start=start, periods=periods)

    stop, step = run_length(code, vin, periods, temperature)
    slow_stop, _ = run_length(code, vin, periods, temperature, slow=True)
    try:
        plot, wave = run("", stop, step)
    except ShortRun:
        if stop >= slow_stop:
            raise
        plot, wave = run("_slow", slow_stop, step)
    history.append((code, vin, temperature, wave.period))
    return plot, wave


def reading(code, vin, vdd, periods=10, tag="", temperature=None, replacements=None):
    """Mean frequency of ten periods after the first one, as the tester reads it."""
    name = f"reading{tag}_n{code}_v{vin * 1000:.0f}_s{vdd * 100:.0f}"
    _, wave = read_wave(name, code, vin, vdd, periods, temperature=temperature, replacements=replacements)
    return wave.frequency
