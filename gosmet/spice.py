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


def reading_deck(header, netlist, code, vin, vdd, periods, extra_saves=()):
    """A transient of the whole macro at one code, input and supply."""
    period = nominal_period(vin)
    stop = RELEASE + (periods + 2.5) * 1.3 * period
    saves = " ".join(("v(out)", "v(vin_source)", "v(vdd)", *extra_saves))
    includes = "\n".join(f".include {parent}" for parent in parents(netlist))
    return f"""* gosmet reading at code {code}, {vin} V in, {vdd} V supply
.include {header}
.include {netlist}
{includes}
.param vin={vin} word={code_to_word(code)} release={RELEASE}
.include {ROOT / 'benches/fixture.spice'}

.control
alterparam vdd = {vdd}
reset
save {saves}
tran {min(stop / 12000, 4e-9):.4g} {stop:.4g}
write reading.raw {saves}
.endc
.end
"""


def run_deck(folder, name, text, raw_name="reading.raw"):
    """Run a deck in batch mode. The raw file that it writes as raw_name becomes NAME.raw."""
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
    target = folder / f"{name}.raw"
    raw.rename(target)
    return target


def reading(code, vin, vdd, periods=10, tag=""):
    """Mean frequency of ten periods after the first one, as the tester reads it."""
    folder, header, netlist = environment()
    name = f"reading{tag}_n{code}_v{vin * 1000:.0f}_s{vdd * 100:.0f}"
    raw = run_deck(folder, name, reading_deck(header, netlist, code, vin, vdd, periods))
    plot = read_plot(raw)
    start = RELEASE + 0.5 * nominal_period(vin)
    return measure_wave(plot["time"], plot["v(out)"], vdd, start=start, periods=periods).frequency
