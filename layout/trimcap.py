from dataclasses import dataclass

import devices as draw

BASE_UNITS = 80
PITCH = 5.15
SIDE = 16  # inner grid; a ring of dummies goes round it
HALF = PITCH / 2

# COLUMN PLAN
# Whole columns of one net, each bit separated from every other by a column of base units, so
# that no two plates of different bits face each other across a channel. The fine bits share the
# two middle columns.
BIT_COLUMNS = {0: 7, 1: 7, 3: 6, 5: 5, 10: 5, 12: 6, 14: 7, 15: 7}
BASE_COLUMNS = (2, 4, 6, 9, 11, 13)
FINE_COLUMNS = (7, 8)

# Column 7 from row 0 up; column 8 is its image through the centre, with bit 0 in place of the
# extra cell, which is a base unit for an odd base and a dummy otherwise.
FINE_ROWS = [4, 4, 4, 4, 3, 3, 2, 1, "extra", 2, 3, 3, 4, 4, 4, 4]

# Base-column cells that become dummies first, as pairs through the centre
SPARE_ORDER = [(2, row) for row in range(0, 16, 2)] + [(4, row) for row in range(1, 16, 2)] + \
              [(2, row) for row in range(1, 16, 2)] + [(4, row) for row in range(0, 16, 2)] + \
              [(6, row) for row in range(16)]

# PLATE WIRING UNDER THE ARRAY
# The fine bits reach the switches by trunks under the base columns beside them: bits 0 and 2
# under column 6, bits 1 and 3 and bit 4's upper cells under column 9. VSS lines separate them,
# since two trunks of different bits side by side would make each bit's weight depend on the
# other's state. Offsets are from the column's centre; the base units land on the outer VSS line.
TRUNKS = {
    6: [("VSS", -1.65), ("bit0", -1.0), ("sep", -0.35), ("bit2", 0.3), ("sep", 0.95)],
    9: [("sep", -2.25), ("bit4 upper", -1.69), ("sep", -1.13), ("bit3", -0.57), ("sep", -0.01),
        ("bit1", 0.55), ("sep", 1.11), ("VSS", 1.65)],
}
TAB_WEST = -1.65
TAB_EAST = 1.65
VIA2_PAD = (0.28, 0.37)

# BALANCING
# An open bit loses its plate's capacitance to VSS from its weight and gains its capacitance to
# VCAP, and the fine bits' trunks are long for their weight. Two things set each bit's balance
# so that every bit loses in proportion to its units: a VCAP met1 strip under its trunks from the
# array's lower edge up (um, shared among its trunks), and how far up from that edge each
# separator between the fine trunks is VCAP rather than VSS (um, by column and place).
UNDERLAY = {0: 30.0, 1: 24.0, 2: 30.0, 3: 24.0, 4: 28.0, 5: 48.2, 6: 53.0, 7: 0.0}
SEPARATORS = {(6, 2): 40.0, (6, 4): 28.5, (9, 0): 36.2, (9, 2): 40.9, (9, 4): 30.0, (9, 6): 29.1}
UNDERLAY_WIDTH = 0.5
VCAP_LINE_Y = 0.35

# LEVELS BELOW THE ARRAY
FANOUT = {"bit0": -0.25, "bit2": -1.01, "bit4": -1.77, "bit3": -2.53, "bit1": -3.29}
FANOUT_SHIELDS = (-0.63, -1.39, -2.15, -2.91)
TAP_Y = (-4.0, -3.59)
DIFF_TOP = -4.32
DRAIN_VIA_Y = -4.53
FINE_SWITCH_X = 44.2
BUSES = {"bit5": -10.0, "bit6": -12.5, "bit7": -15.0}
VCAP_X = 12 * PITCH
VCAP_BUS = (4.75, 5.15)  # between the ring's pads and the lowest row's dummy tabs
VCAP_RING_GAP = {(11, 0), (12, 0)}

SWITCHES = {0: (0.42, 1), 1: (0.84, 1), 2: (1.68, 1), 3: (3.36, 1), 4: (3.36, 2), 5: (3.36, 4), 6: (3.36, 4), 7: (3.36, 8)}


def center(grid):
    return grid * PITCH + HALF


def placement(base=BASE_UNITS):
    """{(column, row): net} of the inner grid: bit0 to bit7, base or spare."""
    spares = (96 - base + base % 2) // 2
    if base > 97 or spares > len(SPARE_ORDER):
        raise ValueError(f"the base array holds {97 - 2 * len(SPARE_ORDER)} to 97 units")
    nets = {}
    for column, bit in BIT_COLUMNS.items():
        for row in range(SIDE):
            nets[column, row] = f"bit{bit}"
    for row, bit in enumerate(FINE_ROWS):
        nets[7, row] = "extra" if bit == "extra" else f"bit{bit}"
        nets[8, SIDE - 1 - row] = "bit0" if bit == "extra" else f"bit{bit}"
    for column in BASE_COLUMNS:
        for row in range(SIDE):
            nets[column, row] = "base"
    nets[7, 8] = "base" if base % 2 else "spare"
    for column, row in SPARE_ORDER[:spares]:
        nets[column, row] = nets[SIDE - 1 - column, SIDE - 1 - row] = "spare"
    return nets


def fine_home(net, row):
    """The base column under which a fine cell's trunk runs, or 7 for bit 4's own lower trunk."""
    if net == "bit4":
        return 7 if row < 4 else 9
    return 6 if net in ("bit0", "bit2", "extra", "base", "spare") else 9


@dataclass
class Unit:
    grid: tuple
    net: str   # bottom plate: a bit, VSS
    top: str   # top plate: VCAP, or the dummy's own VSS island
    tab_x: float
    mim: draw.Mim = None


def units(nets):
    """Every unit of the array with its ring, keyed by grid place (ring at 0 and SIDE + 1)."""
    found = {}
    for gx in range(SIDE + 2):
        for gy in range(SIDE + 2):
            inner = (gx - 1, gy - 1)
            if inner not in nets:
                offset = {7: TRUNKS[6][0][1], 10: TRUNKS[9][-1][1]}.get(gx, 0.0) if gy == SIDE + 1 else 0.0
                found[gx, gy] = Unit((gx, gy), "VSS", "ring", offset)
                continue
            net = nets[inner]
            column, row = inner
            tab_x = {6: TRUNKS[6][0][1], 9: TRUNKS[9][-1][1]}.get(column, 0.0)
            if column in FINE_COLUMNS and not (column == 7 and row < 4):
                tab_x = TAB_WEST if fine_home(net, row) == 6 or row < 4 else TAB_EAST
            if net in ("base", "extra"):
                found[gx, gy] = Unit((gx, gy), "VSS", "VCAP", tab_x)
            elif net == "spare":
                found[gx, gy] = Unit((gx, gy), "VSS", f"spare{gx}_{gy}", tab_x)
            else:
                found[gx, gy] = Unit((gx, gy), net, "VCAP", tab_x)
    return found


# DRAWING

def draw_units(cell, found):
    """Each unit, its met4 and its via2 landing. A working unit's top plate is reached by one via3 at
    its west edge from the VCAP strip in the channel, which keeps met4 off the bottom plate."""
    for (gx, gy), unit in found.items():
        x, y = center(gx), center(gy)
        dummy = unit.top != "VCAP"
        landing = unit.top != "ring" or (gy == SIDE + 1 and gx - 1 in BASE_COLUMNS)
        unit.mim = draw.mim(cell, x, y, tab_x=unit.tab_x, via3s=3 if dummy else 0, dummy=dummy, via2=landing)
        if not dummy:
            draw.rect(cell, "via3", x - 1.56, y - 0.1, x - 1.36, y + 0.1)
            draw.rect(cell, "met4", x - HALF + 0.2, y - 0.165, x - 1.295, y + 0.165)
        tx, ty = unit.mim.tab
        if landing:
            draw.rect(cell, "met2", tx - VIA2_PAD[0] / 2, ty - VIA2_PAD[1] / 2, tx + VIA2_PAD[0] / 2, ty + VIA2_PAD[1] / 2)


def draw_top_metal(cell, found):
    """VCAP strips in every channel between inner columns, joined below the inner grid; the ring's
    dummies tied together by met4 along the ring."""
    bottom, top = VCAP_BUS[0], center(SIDE) + 1.84
    for channel in range(1, SIDE + 2):
        draw.rect(cell, "met4", channel * PITCH - 0.2, bottom, channel * PITCH + 0.2, top)
    draw.rect(cell, "met4", PITCH - 0.2, VCAP_BUS[0], (SIDE + 1) * PITCH + 0.2, VCAP_BUS[1])
    for (gx, gy), unit in found.items():
        if unit.top != "ring":
            continue
        for other in ((gx + 1, gy), (gx, gy + 1)):
            neighbour = found.get(other)
            if not neighbour or neighbour.top != "ring" or {unit.grid, other} == VCAP_RING_GAP:
                continue
            if other[0] > gx:
                draw.rect(cell, "met4", center(gx) + 1.7, center(gy) - 0.5, center(gx + 1) - 1.7, center(gy) + 0.5)
            else:
                draw.rect(cell, "met4", center(gx) - 0.5, center(gy) + 1.7, center(gx) + 0.5, center(gy + 1) - 1.7 - draw.MIM_TAB)


def via1(cell, x, y):
    """A via between met1 and met2 with its pads, the wider enclosure along y."""
    draw.cut_array(cell, "met1", x, y, along="y")


def vertical(cell, x, top, bottom, width=0.14):
    return draw.rect(cell, "met2", x - width / 2, bottom, x + width / 2, top)


def horizontal(cell, y, left, right, layer="met1", width=0.14):
    return draw.rect(cell, layer, left, y - width / 2, right, y + width / 2)


def stub_level(unit, found):
    """The met1 level under a fine cell's tab. Where the two fine cells of a row channel belong to
    different nets, column 8's runs lower; otherwise both share one line."""
    gx, gy = unit.grid
    other = found[(17 - gx, gy)] if gx in (8, 9) else unit
    lower = gx == 9 and other.net != unit.net
    return center(gy) - (3.05 if lower else 2.6)


def draw_plate_wiring(cell, found):
    """Trunks, stubs and the VCAP underlays: {trunk name: x}."""
    trunks = {}
    for column, lines in TRUNKS.items():
        for name, offset in lines:
            if name not in ("sep", "VSS"):
                trunks[name] = center(column + 1) + offset
    trunks["bit4"] = center(8)
    trunks["VSS"] = center(7) + TRUNKS[6][0][1]
    tops, stubs = {}, []

    # WHOLE COLUMNS
    for column in list(BIT_COLUMNS) + list(BASE_COLUMNS):
        gx = column + 1
        x = center(gx) + {6: TRUNKS[6][0][1], 9: TRUNKS[9][-1][1]}.get(column, 0.0)
        net = f"bit{BIT_COLUMNS[column]}" if column in BIT_COLUMNS else "VSS"
        top = center(SIDE + 1 if net == "VSS" else SIDE) - 1.94
        if net == "VSS":
            bottom = sum(TAP_Y) / 2
        elif column in (1, 3, 5):
            bottom = DRAIN_VIA_Y  # onto its switch's drains
        else:
            bottom = BUSES[net]
        vertical(cell, x, top, bottom)
        if column not in (1, 3, 5):
            via1(cell, x, bottom)
        if net != "VSS":
            underlay(cell, x, UNDERLAY[BIT_COLUMNS[column]] / (4 if net == "bit7" else 2), top - VCAP_LINE_Y)

    # FINE COLUMNS
    for (gx, gy), unit in found.items():
        column, row = gx - 1, gy - 1
        if column not in FINE_COLUMNS or not 0 <= row < SIDE or (column == 7 and row < 4):
            continue
        tx, ty = unit.mim.tab
        level = stub_level(unit, found)
        vertical(cell, tx, ty, level)
        via1(cell, tx, level)
        net = "extra" if unit.net == "VSS" else unit.net
        home = fine_home(net, row)
        if net == "bit4":
            name = "bit4" if home == 7 else "bit4 upper"
        else:
            name = "VSS" if net == "extra" else net
        target = trunks[name]
        horizontal(cell, level, min(target, tx), max(target, tx))
        via1(cell, target, level)
        tops[name] = max(tops.get(name, -1e9), level)
        stubs.append((home, level))

    # FINE TRUNKS
    tops["bit4"] = center(4) - 1.94
    for name in ("bit0", "bit1", "bit2", "bit3", "bit4", "bit4 upper"):
        level = FANOUT[name.split()[0]]
        vertical(cell, trunks[name], tops[name], level)
        via1(cell, trunks[name], level)
    # the underlays stop below the lowest stub of their column
    for name in ("bit0", "bit1", "bit2", "bit3", "bit4", "bit4 upper"):
        column = 7 if name == "bit4" else 6 if name in ("bit0", "bit2") else 9
        floor = min(level for (place, level) in stubs if place == column)
        share = 0.0 if name == "bit4" else 1.0
        underlay(cell, trunks[name], UNDERLAY[int(name[3])] * share, floor - 0.35 - VCAP_LINE_Y)

    # SEPARATORS
    bridge = center(SIDE) + 2.5
    for column, lines in TRUNKS.items():
        xs = []
        for place, (name, offset) in enumerate(lines):
            x = center(column + 1) + offset
            if name == "sep":
                vcap = SEPARATORS.get((column, place), 0.0)
                if vcap > 0:
                    vertical(cell, x, VCAP_LINE_Y + vcap, VCAP_LINE_Y)
                    via1(cell, x, VCAP_LINE_Y)
                if VCAP_LINE_Y + vcap + 0.4 < bridge - 1.0:
                    vertical(cell, x, bridge, max(VCAP_LINE_Y + vcap + 0.4, VCAP_LINE_Y + 0.45))
                    via1(cell, x, bridge)
                    xs.append(x)
            elif name == "VSS":
                via1(cell, x, bridge)
                xs.append(x)
        horizontal(cell, bridge, min(xs), max(xs))
    return trunks


def underlay(cell, x, length, most):
    """A VCAP met1 strip under a trunk, from the VCAP met1 line up, at most most long."""
    length = min(length, most)
    if length > 0:
        draw.rect(cell, "met1", x - UNDERLAY_WIDTH / 2, VCAP_LINE_Y, x + UNDERLAY_WIDTH / 2, VCAP_LINE_Y + length)


def draw_switches(cell, trunks):
    """The eight bottom-plate switches in a row under the array, with the substrate tap above them."""
    taps = draw.tap(cell, 1.0, TAP_Y[0], 18 * PITCH - 1.0, TAP_Y[1], "p")
    vss_bar = taps[-1]
    gates = {}

    # FINE SWITCHES
    # fed from column 6 on the left and column 9 on the right, bit 4 from both
    x, first, runs = FINE_SWITCH_X, None, []
    for bit in (0, 2, 4, 3, 1):
        width, fingers = SWITCHES[bit]
        device = draw.mos(cell, "sky130_fd_pr__nfet_01v8", width, 0.15, fingers, x, DIFF_TOP - width, gate_side="bottom")
        first = first or device
        gates[bit] = device.gate[-1]
        drain_x = connect_switch(cell, device, vss_bar, riser=device.outline.right + 0.05)
        level = FANOUT[f"bit{bit}"]
        vertical(cell, drain_x, level, DRAIN_VIA_Y)
        via1(cell, drain_x, level)
        ends = [trunks[f"bit{bit}"], drain_x] + ([trunks["bit4 upper"]] if bit == 4 else [])
        horizontal(cell, level, min(ends), max(ends))
        runs += ends
        x = device.outline.right + 0.4
    # one implant over the row, as gaps under 0.38 um are not allowed
    draw.rect(cell, "nsdm", first.outline.left, DIFF_TOP - 3.36 - 0.125, device.outline.right, DIFF_TOP + 0.125)
    for y in FANOUT_SHIELDS:
        horizontal(cell, y, trunks["VSS"], max(runs) + 0.3)
        via1(cell, trunks["VSS"], y)

    # COARSE SWITCHES
    for bit, column in ((7, 1), (6, 3), (5, 5)):
        width, fingers = SWITCHES[bit]
        length = fingers * 0.44 + 0.29
        left = center(column + 1) - length / 2
        device = draw.mos(cell, "sky130_fd_pr__nfet_01v8", width, 0.15, fingers, left, DIFF_TOP - width, gate_side="bottom")
        gates[bit] = device.gate[-1]
        riser = left + length + 0.45
        connect_switch(cell, device, vss_bar, riser=riser)
        bus = BUSES[f"bit{bit}"]
        vertical(cell, riser, DRAIN_VIA_Y, bus)
        via1(cell, riser, bus)
        far = {7: [0, 14, 15], 6: [12], 5: [10]}[bit]
        xs = [center(column + 1) for column in far] + [riser]
        horizontal(cell, bus, min(xs), max(xs))
    return gates, vss_bar


def connect_switch(cell, device, vss_bar, riser):
    """Sources up into the tap's met1, drains by via1 into a met2 comb that reaches riser."""
    for strip in device.source[1::2]:
        draw.rect(cell, "met1", strip.left, strip.top - 0.01, strip.right, vss_bar.bottom + 0.01)
    xs = []
    for strip in device.drain[1::2]:
        x = strip.center[0]
        via1(cell, x, DRAIN_VIA_Y)
        xs.append(x)
    draw.rect(cell, "met2", min(xs) - 0.13, DRAIN_VIA_Y - 0.16, max(max(xs) + 0.13, riser + 0.07), DRAIN_VIA_Y + 0.16)
    return max(xs)


def draw_vcap(cell):
    """VCAP leaves the strips through the ring and comes down to the met1 line that feeds the underlays."""
    strip = draw.rect(cell, "met4", VCAP_X - 0.2, -1.5, VCAP_X + 0.2, VCAP_BUS[1])
    draw.via_stack(cell, "met2", "met4", VCAP_X, -1.2)
    vertical(cell, VCAP_X, -1.2, VCAP_LINE_Y)
    via1(cell, VCAP_X, VCAP_LINE_Y)
    draw.rect(cell, "met1", PITCH, VCAP_LINE_Y - 0.145, (SIDE + 1) * PITCH, VCAP_LINE_Y + 0.145)
    return strip


def draw_array(cell, base=BASE_UNITS):
    """The array and its switches: the switches' gate bars by bit, the VSS tap bar and VCAP's met4."""
    found = units(placement(base))
    draw_units(cell, found)
    draw_top_metal(cell, found)
    trunks = draw_plate_wiring(cell, found)
    gates, vss_bar = draw_switches(cell, trunks)
    return gates, vss_bar, draw_vcap(cell)


def draw_trimcap(cell, base=BASE_UNITS):
    """gosmet_trimcap alone, with its ports labelled."""
    gates, vss_bar, vcap = draw_array(cell, base)
    draw.label(cell, "met4", vcap, "VCAP")
    draw.label(cell, "met1", draw.Box("met1", 3.0, vss_bar.bottom, 4.0, vss_bar.top), "VSS")
    for bit, bar in gates.items():
        draw.label(cell, "met1", bar, f"TRIM{bit}")
    # the schematic's VDD pin reaches no device, so a labelled piece of met1 stands for it
    vdd = draw.rect(cell, "met1", 1.0, -16.0, 2.0, -15.5)
    draw.label(cell, "met1", vdd, "VDD")
    return found
