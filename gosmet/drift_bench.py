import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError
from .rawfile import RawFileError
from .spice import ROOT, SimulationError, analysis_temperatures, environment, included_parents, reading
from .trim import FULL_SCALE_VIN, TrimError, load_constants, trim

TRIM_TEMPERATURE = 27
COLD = 0
HOT = 85
TEMPERATURES = (COLD, TRIM_TEMPERATURE, HOT)
VTOI = "circuits/vtoi.spice"
CORE = "circuits/core.spice"
TRIMCAP = "circuits/trimcap.spice"

# RES_XHIGH_PO COEFFICIENTS
# The kit's resbody and reshead models inside sky130_fd_pr__res_xhigh_po, both about tnom = 25.
# The body is a behavioural resistor, and ngspice drops the coefficient of its model, so the bench
# scales the body itself. The heads are plain resistors and ngspice applies theirs.
KIT_TNOM = 25.0
BODY_TC1 = -1.47e-3             # plus BODY_TC1_SHEET times the sheet resistance in ohm
BODY_TC1_SHEET = -5e-7
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
LENGTH_TRIM = 0.0592            # the body's effective length is l less this, in um

# N-WELL RESISTOR
# Checked alone and not used. rnwell in the kit's resistor models has tc1 and tc2 about tref = 30 C.
# ngspice does not know tref and ignores it with a warning, so it applies both about its TNOM of 27 C.
# The model's resistance is rsh l / (w - 2 dw), where dw = -sw_activecd / 2 (0 at tt, about 1% of a
# 2 um width at ss and ff).
WELL_MODEL = "rnwell"
WELL_TC1 = 1.483e-3
WELL_TC2 = 7.824e-6
WELL_TREF = 30.0
WELL_CHECK_WIDTH = 2.0          # um, plain instance of the check deck
WELL_CHECK_LENGTH = 100.0

# RES_ISO_PW
# Not used. Its subcircuit sets its own l = -1 and w = 2.65 in a .param line, so an instance carries
# a current unrelated to its drawn size; the check prints that beside the kit's formula.
ISO_DL = 0.52
ISO_TC1 = 3.531e-3
ISO_TC2 = 7.238e-6
ISO_TREF = 30.0
ISO_CHECK_WIDTH = 2.65
ISO_CHECK_LENGTH = 100.0
ISO_CHECK_VOLTS = 0.3
ISO_WELL_VOLTS = 1.8            # deep n-well held above the p-well

# RES_HIGH_PO AND THE MIM UNIT
# ngspice applies res_high_po's coefficients (its body model has tc1 = 0.514e-3 and tc2 = 1.22e-6
# about tnom = 30, its heads none), so the input resistor's res_high_po section and Rc in the core
# follow the kit without help. Rc rises 4.5% from 0 to 85 C, in the
# schematic and as the extracted sky130_fd_pr__res_high_po_0p35. cap_mim_m3_1 is a plain capacitor
# in the kit, with no temperature coefficient to drop. Neither needs a correction here. The check
# deck confirms both at each temperature, and the bench fails if either changes.
HIGH_PO_TNOM = 30.0
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 1.22e-6

# CHECK BIASES AND TOLERANCES
RESISTOR_VOLTS = FULL_SCALE_VIN       # R carries VIN at full scale
RC_VOLTS = 0.05
MIM_HERTZ = 1e6
RESISTOR_TOLERANCE = 1e-4
MIM_TOLERANCE = 1e-6
LEAST_THRESHOLD_SHIFT = 0.01            # V between neighbouring temperatures, nfet_01v8 W=1 L=1


class DriftError(Exception):
    pass


def body_tc1(sheet_ohm):
    return BODY_TC1 + BODY_TC1_SHEET * sheet_ohm


def body_factor(temperature, sheet_ohm):
    """The kit's resbody at temperature over its value at tnom."""
    delta = temperature - KIT_TNOM
    return 1.0 + body_tc1(sheet_ohm) * delta + BODY_TC2 * delta * delta


def head_factor(temperature):
    delta = temperature - KIT_TNOM
    return 1.0 + HEAD_TC1 * delta + HEAD_TC2 * delta * delta


def well_factor(temperature, reference):
    delta = temperature - reference
    return 1.0 + WELL_TC1 * delta + WELL_TC2 * delta * delta


def well_width_effective(width, active_um):
    """Electrical width of an n-well resistor in um, with sw_activecd in um (dw = -sw_activecd / 2)."""
    return width + active_um


def iso_pw_kit(temperature, sheet_ohm, width=ISO_CHECK_WIDTH, length=ISO_CHECK_LENGTH):
    """res_iso_pw by its model line for the instance's own size, voltage terms left out."""
    delta = temperature - ISO_TREF
    return sheet_ohm * (length + ISO_DL) / width * (1.0 + ISO_TC1 * delta + ISO_TC2 * delta * delta)


def high_po_factor(temperature):
    """The kit's res_high_po body at temperature over its value at tnom."""
    delta = temperature - HIGH_PO_TNOM
    return 1.0 + HIGH_PO_TC1 * delta + HIGH_PO_TC2 * delta * delta


def scaled_length(length, factor):
    """Drawn length whose body is factor times that of length, heads unchanged."""
    return LENGTH_TRIM + (length - LENGTH_TRIM) * factor


def drift_pct(gain_cold, gain_trim, gain_hot):
    return 100.0 * (gain_hot - gain_cold) / gain_trim


# INPUT RESISTOR

RESISTOR_LINE = re.compile(r"^(x\S*)(\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\S*\s.*?\bl\s*=\s*)([0-9.eE+-]+)",
                           re.I | re.M)


def resistor(text):
    """Name, width and length of the one res_xhigh_po instance in text."""
    found = RESISTOR_LINE.findall(text)
    if len(found) != 1:
        raise DriftError(f"{len(found)} res_xhigh_po instances in the V-to-I netlist, expected the input resistor alone")
    name, middle, length = found[0]
    width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", middle, re.I)
    if not width:
        raise DriftError(f"no width on {name}")
    return name, float(width.group(1)), float(length)


def with_length(text, length):
    """text with the res_xhigh_po instance drawn at length."""
    return RESISTOR_LINE.sub(lambda match: f"{match.group(1)}{match.group(2)}{length:.6f}", text, count=1)


SECTION_LINE = re.compile(r"^(x\S*)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s.*$", re.I | re.M)


def high_po_section(text):
    """Name, width and length of the one res_high_po instance in text."""
    found = SECTION_LINE.findall(text)
    if len(found) != 1:
        raise DriftError(f"{len(found)} res_high_po instances in the V-to-I netlist, expected the input resistor's section alone")
    name = found[0]
    width, length = size(text, name.lower(), "sky130_fd_pr__res_high_po")
    return name, width, length


def size(text, name, model):
    """Width and length of instance name of model in text."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name and any(word.lower() == model for word in words):
            width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line, re.I)
            length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line, re.I)
            if width and length:
                return float(width.group(1)), float(length.group(1))
    raise DriftError(f"no {model} instance {name} with its width and length")


def other_instances(netlist):
    """res_xhigh_po instances outside vtoi, which the bench would leave without their coefficient."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for parent in included_parents(netlist):
        if not str(parent).endswith(VTOI):
            lines += Path(parent).read_text(errors="replace").splitlines()
    return [line.split()[0] for line in lines
            if line[:1] in "xX" and re.search(r"sky130_fd_pr__res_xhigh_po", line, re.I)]


# CHECK DECKS

def suffix(temperature):
    return f"{temperature:g}c"


def values(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", output, re.M):
        found[name] = float(value)
    return found


def run_check(folder, header, name, body, measures, analyses):
    """An .op (and .ac) deck run at each temperature in turn. measures(temperature) gives its lines.

    Mismatch is off, because each check instance would take its own draw and the checks compare
    instances with one another.
    """
    control = []
    for temperature in TEMPERATURES:
        control.append(f"option temp = {temperature}")
        control.extend(measures(temperature))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"""* gosmet drift check: {name}
.include {header}
.param MC_MM_SWITCH=0
{body}
.control
{chr(10).join(control)}
.endc
.end
""")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in output.lower():
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    expected = [temperature for temperature in TEMPERATURES for _ in range(analyses)]
    if analysis_temperatures(output) != expected:
        raise SimulationError(f"{deck} ran at {analysis_temperatures(output)} C, not {expected} C, see {log}")
    return values(output)


def passives(folder, header, width, length, section):
    """Sheet resistances, MOS threshold, the plain kit resistors, Rc and one MIM unit at each temperature.

    xr stands over the res_high_po section as in vtoi, because the kit's res_xhigh_po body moves with the
    voltage of its lower end against the substrate (about -0.03% for 0.5 V).
    """
    _, section_width, section_length = section
    rc_width, rc_length = size((ROOT / CORE).read_text(), "xrc", "sky130_fd_pr__res_high_po")
    mim_width, mim_length = size((ROOT / TRIMCAP).read_text(), "xc", "sky130_fd_pr__cap_mim_m3_1")
    body = f"""vsheet sheet 0 {{sw_sky130_fd_pr__res_xhigh_po_rs}}
rsheet sheet 0 1meg
vwellsheet wellsheet 0 {{sw_rnw}}
rwellsheet wellsheet 0 1meg
vactive active 0 {{sw_activecd * 1e6}}
ractive active 0 1meg
visosheet isosheet 0 {{sw_pw_rs}}
risosheet isosheet 0 1meg
vgate gate 0 0.6
vdrain drain 0 0.6
xn drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vplain plain 0 {RESISTOR_VOLTS}
xplain plain plainlow 0 sky130_fd_pr__res_xhigh_po w={width} l={length}
xplainlow plainlow 0 0 sky130_fd_pr__res_high_po w={section_width} l={section_length}
vwell well 0 {RESISTOR_VOLTS}
rwell well 0 {WELL_MODEL} w={WELL_CHECK_WIDTH:g} l={WELL_CHECK_LENGTH:g}
viso iso 0 {ISO_CHECK_VOLTS}
visowell isowell 0 {ISO_WELL_VOLTS}
xiso iso 0 isowell sky130_fd_pr__res_iso_pw w={ISO_CHECK_WIDTH:g} l={ISO_CHECK_LENGTH:g}
vrc rc 0 {RC_VOLTS}
xrc rc 0 0 sky130_fd_pr__res_high_po w={rc_width} l={rc_length}
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length}"""

    def measures(temperature):
        name = suffix(temperature)
        return [
            "op",
            f"let sheet_{name} = v(sheet)",
            f"let well_sheet_{name} = v(wellsheet)",
            f"let iso_sheet_{name} = v(isosheet)",
            f"let active_{name} = v(active)",
            f"let vth_{name} = @m.xn.msky130_fd_pr__nfet_01v8[vth]",
            f"let plain_amps_{name} = abs(i(vplain))",
            f"let plain_body_{name} = v(xplain.t1) - v(xplain.t2)",
            f"let plain_volts_{name} = v(plain) - v(plainlow)",
            f"let well_amps_{name} = abs(i(vwell))",
            f"let iso_amps_{name} = -i(viso)",
            f"let rc_amps_{name} = abs(i(vrc))",
            f"let rc_body_{name} = v(xrc.rb)",
            f"print sheet_{name} well_sheet_{name} iso_sheet_{name} active_{name} vth_{name}",
            f"print plain_amps_{name} plain_body_{name} plain_volts_{name} well_amps_{name} iso_amps_{name} rc_amps_{name} rc_body_{name}",
            f"ac lin 1 {MIM_HERTZ:g} {MIM_HERTZ:g}",
            f"let mim_{name} = mag(i(vmim)) / (2 * pi * {MIM_HERTZ:g})",
            f"print mim_{name}",
        ]

    return run_check(folder, header, "drift_passives", body, measures, analyses=2)


def applied(folder, header, width, lengths, section):
    """xr drawn at each temperature's length in series with the res_high_po section, at that temperature."""
    _, section_width, section_length = section
    lines = []
    for temperature, length in lengths.items():
        name = suffix(temperature)
        lines.append(f"vapplied{name} applied{name} 0 {RESISTOR_VOLTS}")
        lines.append(f"xapplied{name} applied{name} middle{name} 0 sky130_fd_pr__res_xhigh_po w={width} l={length:.6f}")
        lines.append(f"xsection{name} middle{name} 0 0 sky130_fd_pr__res_high_po w={section_width} l={section_length}")

    def measures(temperature):
        name = suffix(temperature)
        return [
            "op",
            f"let applied_amps_{name} = abs(i(vapplied{name}))",
            f"let applied_body_{name} = v(xapplied{name}.t1) - v(xapplied{name}.t2)",
            f"let section_volts_{name} = v(middle{name})",
            f"let section_body_{name} = v(xsection{name}.rb)",
            f"print applied_amps_{name} applied_body_{name} section_volts_{name} section_body_{name}",
        ]

    return run_check(folder, header, "drift_resistor", "\n".join(lines), measures, analyses=1)


def need(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise DriftError(f"{name} missing from the check deck's log")
    return found[name]


def close(value, expected, tolerance):
    return abs(value / expected - 1.0) <= tolerance


def resistor_check(folder, header, width, length, section):
    """The kit's coefficients on the input resistor, checked in .op at each temperature.

    Returns the drawn length of xr that the decks apply at each temperature, and the figures to print.
    """
    found = passives(folder, header, width, length, section)
    sheet = need(found, f"sheet_{suffix(TRIM_TEMPERATURE)}")
    well_sheet = need(found, f"well_sheet_{suffix(TRIM_TEMPERATURE)}")
    iso_sheet = need(found, f"iso_sheet_{suffix(TRIM_TEMPERATURE)}")
    active = need(found, f"active_{suffix(TRIM_TEMPERATURE)}")
    figures = {"sheet_ohm": sheet, "body_tc1_per_k": body_tc1(sheet), "body_tc2_per_k2": BODY_TC2,
               "well_sheet_ohm": well_sheet, "iso_pw_sheet_ohm": iso_sheet, "xhigh_po_tnom_c": KIT_TNOM,
               "high_po_tnom_c": HIGH_PO_TNOM, "well_tref_c": WELL_TREF, "iso_pw_tref_c": ISO_TREF}

    # DEVICES AT THE DECK'S TEMPERATURE
    thresholds = [need(found, f"vth_{suffix(temperature)}") for temperature in TEMPERATURES]
    for temperature, threshold in zip(TEMPERATURES, thresholds):
        figures[f"vth_{suffix(temperature)}_mv"] = 1e3 * threshold
    if not (thresholds[0] - thresholds[1] > LEAST_THRESHOLD_SHIFT and thresholds[1] - thresholds[2] > LEAST_THRESHOLD_SHIFT):
        raise DriftError(f"nfet_01v8 threshold {thresholds} V does not follow 0, 27 and 85 C")

    # PLAIN RES_XHIGH_PO
    # ngspice keeps the body fixed and moves the heads by the kit's reshead coefficients
    plain = {}
    for temperature in TEMPERATURES:
        amps = need(found, f"plain_amps_{suffix(temperature)}")
        body = need(found, f"plain_body_{suffix(temperature)}") / amps
        plain[temperature] = (body, need(found, f"plain_volts_{suffix(temperature)}") / amps - body)
    body_plain, head_trim = plain[TRIM_TEMPERATURE]
    for temperature, (body, head) in plain.items():
        if not close(body, body_plain, RESISTOR_TOLERANCE):
            raise DriftError(f"ngspice moved the res_xhigh_po body by itself ({body:.6g} against {body_plain:.6g} ohm "
                             f"at {temperature} C), so scaling it again would count the coefficient twice")
        expected = head_trim * head_factor(temperature) / head_factor(TRIM_TEMPERATURE)
        if not close(head, expected, RESISTOR_TOLERANCE):
            raise DriftError(f"res_xhigh_po heads {head:.5g} ohm at {temperature} C, the kit's reshead gives {expected:.5g}")
        figures[f"r_xhigh_po_{suffix(temperature)}_kohm"] = (body + head) / 1e3
        figures[f"r_xhigh_po_kit_{suffix(temperature)}_kohm"] = (body_plain * body_factor(temperature, sheet) + head) / 1e3

    # PLAIN N-WELL RESISTOR AND RES_ISO_PW
    # Printed beside the kit's formulas and not used: ngspice applies rnwell's coefficients about 27 C
    # instead of 30 C, and res_iso_pw does not follow its drawn size.
    well_nominal = well_sheet * WELL_CHECK_LENGTH / well_width_effective(WELL_CHECK_WIDTH, active)
    for temperature in TEMPERATURES:
        name = suffix(temperature)
        figures[f"r_well_{name}_kohm"] = RESISTOR_VOLTS / need(found, f"well_amps_{name}") / 1e3
        figures[f"r_well_kit_{name}_kohm"] = well_nominal * well_factor(temperature, WELL_TREF) / 1e3
        figures[f"iso_pw_{name}_na"] = 1e9 * need(found, f"iso_amps_{name}") + 0.0
        figures[f"r_iso_pw_kit_{name}_kohm"] = iso_pw_kit(temperature, iso_sheet) / 1e3

    # RC AND THE MIM UNIT
    rc_trim = need(found, f"rc_body_{suffix(TRIM_TEMPERATURE)}") / need(found, f"rc_amps_{suffix(TRIM_TEMPERATURE)}")
    mim_trim = need(found, f"mim_{suffix(TRIM_TEMPERATURE)}")
    for temperature in TEMPERATURES:
        name = suffix(temperature)
        rc_body = need(found, f"rc_body_{name}") / need(found, f"rc_amps_{name}")
        expected = rc_trim * high_po_factor(temperature) / high_po_factor(TRIM_TEMPERATURE)
        if not close(rc_body, expected, RESISTOR_TOLERANCE):
            raise DriftError(f"res_high_po body {rc_body:.6g} ohm at {temperature} C, "
                             f"the kit's coefficients give {expected:.6g}")
        mim = need(found, f"mim_{name}")
        if not close(mim, mim_trim, MIM_TOLERANCE):
            raise DriftError(f"cap_mim_m3_1 moved with temperature ({mim:.6g} F at {temperature} C)")
        figures[f"rc_{name}_kohm"] = RC_VOLTS / need(found, f"rc_amps_{name}") / 1e3
        figures[f"mim_unit_{name}_ff"] = 1e15 * mim

    # INPUT RESISTOR AS APPLIED
    # xr's body scaled by the kit's resbody coefficients, the res_high_po section as ngspice gives it
    factors = {temperature: body_factor(temperature, sheet) for temperature in TEMPERATURES}
    lengths = {temperature: scaled_length(length, factors[temperature]) for temperature in TEMPERATURES}
    found = applied(folder, header, width, lengths, section)
    section_trim = None
    for temperature in (TRIM_TEMPERATURE, COLD, HOT):
        name = suffix(temperature)
        amps = need(found, f"applied_amps_{name}")
        body = need(found, f"applied_body_{name}") / amps
        expected = body_plain * factors[temperature]
        if not close(body, expected, RESISTOR_TOLERANCE):
            raise DriftError(f"scaled res_xhigh_po body {body:.6g} ohm at {temperature} C, "
                             f"the kit's resbody gives {expected:.6g}")
        section_body = need(found, f"section_body_{name}") / amps
        section_trim = section_trim or section_body
        expected = section_trim * high_po_factor(temperature) / high_po_factor(TRIM_TEMPERATURE)
        if not close(section_body, expected, RESISTOR_TOLERANCE):
            raise DriftError(f"res_high_po section body {section_body:.6g} ohm at {temperature} C, "
                             f"the kit's coefficients give {expected:.6g}")
        section_volts = need(found, f"section_volts_{name}")
        figures[f"body_factor_{name}"] = factors[temperature]
        figures[f"r_{name}_kohm"] = RESISTOR_VOLTS / amps / 1e3
        figures[f"r_section_xhigh_po_{name}_kohm"] = (RESISTOR_VOLTS - section_volts) / amps / 1e3
        figures[f"r_section_high_po_{name}_kohm"] = section_volts / amps / 1e3
    return lengths, figures


def vtoi_copies(folder, lengths):
    source = (ROOT / VTOI).read_text()
    copies = {}
    for temperature, length in lengths.items():
        path = folder / f"vtoi_{suffix(temperature)}.spice"
        path.write_text(with_length(source, length))
        copies[temperature] = {VTOI: path}
    return copies


def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    constants = load_constants()
    try:
        folder, header, netlist = environment()
        vtoi = (ROOT / VTOI).read_text()
        name, width, length = resistor(vtoi)
        section = high_po_section(vtoi)
        others = other_instances(netlist)
        if others:
            raise DriftError(f"res_xhigh_po outside vtoi ({', '.join(others)}) would keep no coefficient")
        lengths, figures = resistor_check(folder, header, width, length, section)
        copies = vtoi_copies(folder, lengths)

        def read(code, vin, temperature):
            return reading(code, vin, supply, tag=f"_{suffix(temperature)}", temperature=temperature,
                           replacements=copies[temperature])

        result = trim(lambda code, vin: read(code, vin, TRIM_TEMPERATURE), constants)
        gains = {TRIM_TEMPERATURE: result.frequency / FULL_SCALE_VIN}
        for temperature in (COLD, HOT):
            gains[temperature] = read(result.code, FULL_SCALE_VIN, temperature) / FULL_SCALE_VIN
    except (SimulationError, MeasurementError, RawFileError, TrimError, DriftError) as error:
        print(f"drift failed: {error}", file=sys.stderr)
        return 1

    print(f"note: every deck sets its own temperature, the trim at {TRIM_TEMPERATURE} C and the gains at "
          f"{COLD}, {TRIM_TEMPERATURE} and {HOT} C, so SIGNOFF_TEMP ({os.environ.get('SIGNOFF_TEMP', 'unset')}) is not used")
    print(f"note: {name} carries the kit's res_xhigh_po body coefficients (tc1 {figures['body_tc1_per_k']:.4g}/K, "
          f"tc2 {BODY_TC2:g}/K2 about {KIT_TNOM:g} C) by a scaled drawn length, because ngspice drops them")
    print(f"note: {section[0]} (res_high_po) takes the kit's coefficients from ngspice, about {HIGH_PO_TNOM:g} C")
    print(f"drift_pct = {drift_pct(gains[COLD], gains[TRIM_TEMPERATURE], gains[HOT]):.4g}")
    for temperature in TEMPERATURES:
        print(f"gain_{suffix(temperature)}_khz_per_v = {gains[temperature] / 1e3:.6g}")
    print(f"code = {result.code}")
    print(f"trim_error_pct = {result.error_pct:.4g}")
    order = [f"{kind}_{suffix(temperature)}{unit}" for kind, unit in (("r", "_kohm"), ("body_factor", ""))
             for temperature in TEMPERATURES]
    for key in order + sorted(set(figures) - set(order)):
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
