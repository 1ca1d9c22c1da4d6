"""Transistor readings of the macro for command benches, through signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from .measure import measure_wave
from .post import RELEASE, nominal_period
from .rawfile import read_plot
from .trim import code_to_word

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("circuits/vtoi.spice", "circuits/core.spice", "circuits/gosmet.spice")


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


def reading_deck(header, netlist, code, vin, vdd, periods, extra_saves=(), temperature=None, replacements=None):
    """A transient of the whole macro at one code, input and supply.

    With a temperature, the deck sets its own in place of the header's.
    """
    period = nominal_period(vin)
    stop = RELEASE + (periods + 2.5) * 1.3 * period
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
tran {min(stop / 12000, 4e-9):.4g} {stop:.4g}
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


def reading(code, vin, vdd, periods=10, tag="", temperature=None, replacements=None):
    """Mean frequency of ten periods after the first one, as the tester reads it."""
    folder, header, netlist = environment()
    name = f"reading{tag}_n{code}_v{vin * 1000:.0f}_s{vdd * 100:.0f}"
    deck = reading_deck(header, netlist, code, vin, vdd, periods, temperature=temperature, replacements=replacements)
    raw = run_deck(folder, name, deck, temperature)
    plot = read_plot(raw)
    start = RELEASE + 0.5 * nominal_period(vin)
    return measure_wave(plot["time"], plot["v(out)"], vdd, start=start, periods=periods).frequency
