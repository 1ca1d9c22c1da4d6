import math
from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "urpm": (79, 20), "rpm": (86, 20),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# CUTS BETWEEN METALS
# (cut layer, size, space, enclosure below, enclosure above); each enclosure is (all sides,
# one axis), since the kit asks for the wider one on two opposite sides only.
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Box:
    layer: str
    left: float
    bottom: float
    right: float
    top: float

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, left, bottom, right, top):
    left, right = sorted((snap(left), snap(right)))
    bottom, top = sorted((snap(bottom), snap(top)))
    cell.shapes(layer(cell, name)).insert(db.DBox(left, bottom, right, top))
    return Box(name, left, bottom, right, top)


def wire(cell, name, points, width):
    """A Manhattan path of boxes through the points, each segment extended by half its width."""
    boxes, half = [], width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        boxes.append(rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return boxes


# CONTACTS AND VIA STACKS

def cut_array(cell, below, x, y, columns=1, rows=1, along="x"):
    """Cuts from metal below to the one above, centred on x, y, with their two metal pads.

    along names the axis on which both pads take their wider enclosure.
    """
    name, size, space, (low_all, low_axis), (high_all, high_axis) = CUTS[below]
    pitch = size + space
    width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    left, bottom = x - width / 2, y - height / 2
    for i in range(columns):
        for j in range(rows):
            rect(cell, name, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    above = METALS[METALS.index(below) + 1]
    pads = []
    for metal, all_sides, axis in ((below, low_all, low_axis), (above, high_all, high_axis)):
        grow_x, grow_y = (axis, all_sides) if along == "x" else (all_sides, axis)
        pad_width = max(width + 2 * grow_x, MIN_WIDTH[metal])
        pad_height = max(height + 2 * grow_y, MIN_WIDTH[metal])
        if pad_width * pad_height < MIN_AREA[metal]:
            if along == "x":
                pad_width = snap(MIN_AREA[metal] / pad_height + 0.01)
            else:
                pad_height = snap(MIN_AREA[metal] / pad_width + 0.01)
        pads.append(rect(cell, metal, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2))
    return pads


def via_stack(cell, bottom, top, x, y, columns=1, rows=1, along="x"):
    """Every cut from metal bottom up to metal top at one place: the pads, lowest first."""
    pads = []
    for below in METALS[METALS.index(bottom):METALS.index(top)]:
        low, high = cut_array(cell, below, x, y, columns, rows, along)
        pads += [low, high] if not pads else [high]
    return pads


def fits(length, size, space, margin):
    """How many cuts of size and space fit in length with margin at both ends."""
    return max(1, int(math.floor((length - 2 * margin - size) / (size + space) + 1e-6)) + 1)


def licon_column(cell, x, bottom, top):
    """Contacts along a diffusion or tap column between bottom and top (their enclosure included)."""
    count = fits(top - bottom, 0.17, 0.17, 0.06)
    span = count * 0.17 + (count - 1) * 0.17
    start = snap((bottom + top) / 2 - span / 2)
    for n in range(count):
        rect(cell, "licon", x - 0.085, start + n * 0.34, x + 0.085, start + n * 0.34 + 0.17)
    return start, start + span


def li_strip(cell, x, bottom, top, mcons=True):
    """Local interconnect over a contact column, with mcons and a met1 strip over it."""
    length = max(top - bottom + 0.16, 0.35)
    middle = (bottom + top) / 2
    strip = rect(cell, "li", x - 0.085, middle - length / 2, x + 0.085, middle + length / 2)
    metal = None
    if mcons:
        count = fits(length, 0.17, 0.19, 0.06)
        span = count * 0.17 + (count - 1) * 0.19
        start = snap(middle - span / 2)
        for n in range(count):
            rect(cell, "mcon", x - 0.085, start + n * 0.36, x + 0.085, start + n * 0.36 + 0.17)
        grow = max(0.06, (MIN_AREA["met1"] / 0.23 - span) / 2 + 0.005)
        metal = rect(cell, "met1", x - 0.115, start - grow, x + 0.115, start + span + grow)
    return strip, metal


# TAPS

def tap(cell, left, bottom, right, top, kind="p"):
    """A substrate tap (kind p) or an n-well tap (kind n) with its implant, contacts, li and met1.

    The tap runs along its longer side; an n-well tap brings its own well.
    """
    rect(cell, "tap", left, bottom, right, top)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if kind == "n":
        rect(cell, "nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    strips = []
    if right - left >= top - bottom:
        y = (bottom + top) / 2
        count = fits(right - left, 0.17, 0.17, 0.12)
        span = count * 0.34 - 0.17
        start = snap((left + right) / 2 - span / 2)
        for n in range(count):
            rect(cell, "licon", start + n * 0.34, y - 0.085, start + n * 0.34 + 0.17, y + 0.085)
        strips.append(rect(cell, "li", start - 0.08, y - 0.085, start + span + 0.08, y + 0.085))
        count = fits(span + 0.16, 0.17, 0.19, 0.0)
        mspan = count * 0.36 - 0.19
        mstart = snap((left + right) / 2 - mspan / 2)
        for n in range(count):
            rect(cell, "mcon", mstart + n * 0.36, y - 0.085, mstart + n * 0.36 + 0.17, y + 0.085)
        strips.append(rect(cell, "met1", mstart - 0.06, y - 0.115, mstart + mspan + 0.06, y + 0.115))
    else:
        x = (left + right) / 2
        licon_column(cell, x, bottom + 0.06, top - 0.06)
        strips += [one for one in li_strip(cell, x, bottom + 0.12, top - 0.12) if one]
    return strips


# TRANSISTORS

@dataclass
class Mos:
    """Where a drawn transistor's terminals are: li strips of each source and drain column, the gate's
    li, mcon and met1 bar, the body's tap shapes, and the device's outline."""
    model: str
    w: float
    l: float
    fingers: int
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    body: list = field(default_factory=list)
    outline: Box = None


def mos(cell, model, w, l, fingers=1, x=0.0, y=0.0, gate_side="top", body_tap=True):
    """A transistor of the kit, nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt.

    Fingers are vertical and alternate source and drain from the left, so an even count has
    sources at both ends. The diffusion's lower left corner is at x, y. The gate fingers meet in
    a poly bar on gate_side, contacted through li to a met1 bar. A PMOS gets its n-well, and with
    body_tap an n-well tap below its diffusion on the far side from the gate.
    """
    pmos = "pfet" in model
    lvt = model.endswith("_lvt")
    if lvt and pmos and l < 0.35 or l < 0.15 or w < 0.42:
        raise ValueError(f"{model} w={w} l={l} is below the kit's minimum")
    contact = 0.29  # gate to contact 0.055, licon 0.17, diffusion past the contact 0.065
    pitch = l + contact
    length = fingers * pitch + contact
    device = Mos(model, w, l, fingers)
    rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, "psdm" if pmos else "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    # SOURCE AND DRAIN COLUMNS
    for column in range(fingers + 1):
        middle = x + column * pitch + contact / 2
        low, high = licon_column(cell, middle, y + 0.06, y + w - 0.06)
        strip, metal = li_strip(cell, middle, low, high)
        (device.source if column % 2 == 0 else device.drain).append(strip)
        (device.source if column % 2 == 0 else device.drain).append(metal)

    # GATE
    top = gate_side == "top"
    gap = 0.19 if pmos else 0.15  # a poly contact keeps 0.235 from p+ diffusion
    bar_inner = y + w + gap if top else y - gap
    bar_outer = bar_inner + 0.27 if top else bar_inner - 0.27
    for finger in range(fingers):
        left = x + contact + finger * pitch
        rect(cell, "poly", left, y - 0.13 if top else bar_outer, left + l, bar_outer if top else y + w + 0.13)
    bar_left, bar_right = x + contact, x + contact + (fingers - 1) * pitch + l
    bar_left, bar_right = min(bar_left, (bar_left + bar_right) / 2 - 0.215), max(bar_right, (bar_left + bar_right) / 2 + 0.215)
    rect(cell, "poly", bar_left, bar_inner, bar_right, bar_outer)
    middle_y = (bar_inner + bar_outer) / 2
    count = fits(bar_right - bar_left, 0.17, 0.17, 0.08)
    span = count * 0.34 - 0.17
    start = snap((bar_left + bar_right) / 2 - span / 2)
    for n in range(count):
        rect(cell, "licon", start + n * 0.34, middle_y - 0.085, start + n * 0.34 + 0.17, middle_y + 0.085)
    rect(cell, "npc", start - 0.1, middle_y - 0.185, start + span + 0.1, middle_y + 0.185)
    device.gate.append(rect(cell, "li", start - 0.08, middle_y - 0.085, start + span + 0.08, middle_y + 0.085))
    count = fits(span + 0.16, 0.17, 0.19, 0.0)
    mspan = count * 0.36 - 0.19
    mstart = snap((bar_left + bar_right) / 2 - mspan / 2)
    for n in range(count):
        rect(cell, "mcon", mstart + n * 0.36, middle_y - 0.085, mstart + n * 0.36 + 0.17, middle_y + 0.085)
    grow = max(0.06, (MIN_AREA["met1"] / 0.23 - mspan) / 2 + 0.005)
    device.gate.append(rect(cell, "met1", mstart - grow, middle_y - 0.115, mstart + mspan + grow, middle_y + 0.115))

    if lvt:
        rect(cell, "lvtn", x + contact - 0.18, y - 0.18, x + length - contact + 0.18, y + w + 0.18)

    # WELL AND BODY
    outline = [x - 0.125, min(y, bar_outer) - 0.125, x + length + 0.125, max(y + w, bar_outer) + 0.125]
    if pmos:
        well = [x - 0.18, min(y, bar_outer) - 0.18, x + length + 0.18, max(y + w, bar_outer) + 0.18]
        if body_tap:
            tap_top = y - 0.4 if top else y + w + 0.4 + 0.41
            device.body = tap(cell, x, tap_top - 0.41, x + length, tap_top, "n")
            well[1], well[3] = min(well[1], tap_top - 0.41 - 0.18), max(well[3], tap_top + 0.18)
            outline[1], outline[3] = min(outline[1], well[1]), max(outline[3], well[3])
        rect(cell, "nwell", *well)
        outline = [min(outline[0], well[0]), min(outline[1], well[1]), max(outline[2], well[2]), max(outline[3], well[3])]
    device.outline = Box("outline", *outline)
    return device


# CAPACITOR

@dataclass
class Mim:
    """A drawn cap_mim_m3_1: its top plate's met4 pad and the via landing on its bottom plate's tab."""
    top: Box
    tab: tuple
    plate: Box


MIM_TAB = 0.405  # capm to via 0.14, via 0.2, met3 past it 0.065


def mim(cell, x, y, side=3.4, tab_x=0.0, via3s=3, dummy=False, via2=True):
    """A square cap_mim_m3_1 centred on x, y: capm over a met3 bottom plate, the top plate reached
    by a via3 array from a met4 pad.

    The bottom plate has a tab below it, offset by tab_x, holding a via2 down to met2 unless via2 is
    false. A dummy gets a via3 in the tab as well, so that its two plates are shorted, and a met4
    pad over both. With via3s of 0 the caller reaches the top plate itself.
    """
    half = side / 2
    rect(cell, "capm", x - half, y - half, x + half, y + half)
    plate = rect(cell, "met3", x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
    tab_center = (x + tab_x, y - half - 0.24)
    rect(cell, "met3", tab_center[0] - 0.19, y - half - MIM_TAB, tab_center[0] + 0.19, y - half - 0.14)
    if via2:
        rect(cell, "via2", tab_center[0] - 0.1, tab_center[1] - 0.1, tab_center[0] + 0.1, tab_center[1] + 0.1)
    pitch = (side - 2 * 0.14 - 0.2) / max(via3s - 1, 1) if via3s > 1 else 0
    offset = -(via3s - 1) * pitch / 2 if via3s else 0.0
    for i in range(via3s):
        for j in range(via3s):
            cx, cy = x + offset + i * pitch, y + offset + j * pitch
            rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    top = None
    if dummy:
        rect(cell, "via3", tab_center[0] - 0.1, tab_center[1] - 0.1, tab_center[0] + 0.1, tab_center[1] + 0.1)
        top = rect(cell, "met4", min(x - half, tab_center[0] - 0.165), y - half, max(x + half, tab_center[0] + 0.165), y + half)
        rect(cell, "met4", tab_center[0] - 0.165, y - half - MIM_TAB, tab_center[0] + 0.165, y - half)
    elif via3s:
        extent = -offset + 0.165
        top = rect(cell, "met4", x - extent, y - extent, x + extent, y + extent)
    return Mim(top, tab_center, plate)


# PORTS

def label(cell, metal, box, text):
    """A port on metal: a pin shape over box and its text at the box's centre."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PINS[metal])).insert(db.DBox(box.left, box.bottom, box.right, box.top))
    x, y = box.center
    cell.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(text, snap(x), snap(y)))


# RESISTOR

@dataclass
class Resistor:
    """A drawn poly resistor: the met1 over each head, lower first."""
    heads: list


HEAD = 2.08  # head length past the body, contact slot 0.19 by 2.0


# the implant marker of each poly resistor of the kit
MARKERS = {"res_high_po": "rpm", "res_xhigh_po": "urpm"}


def poly_resistor(cell, x, y, length, width, model):
    """A vertical res_high_po or res_xhigh_po whose body of length and width starts at y, centred on x.

    Each head holds one 0.19 by 2.0 contact slot, covered by li, mcons (one column under 0.69 of width,
    two from there) and met1. The body is marked on poly.res (66/13), so its drawn length is the
    length that extraction reports.
    """
    half = width / 2
    bottom, top = y - HEAD, y + length + HEAD
    rect(cell, "poly", x - half, bottom, x + half, top)
    cell.shapes(cell.layout().layer(66, 13)).insert(db.DBox(snap(x - half), snap(y), snap(x + half), snap(y + length)))
    side = max(0.29, snap((1.27 - width) / 2 + 0.005))  # rpm is at least 1.27 wide
    for name in (MARKERS[model], "psdm"):
        rect(cell, name, x - half - side, bottom - 0.2, x + half + side, top + 0.2)
    # nitride cut 0.095 beside the body (rpm.5) and 0.1 past each end, where the contact slot ends
    # flush with the poly (licon.15)
    rect(cell, "npc", x - half - 0.095, bottom - 0.1, x + half + 0.095, top + 0.1)
    heads = []
    for low, high in ((bottom, y), (y + length, top)):
        inner = (high - 0.08 - 2.0, high - 0.08) if low == bottom else (low + 0.08, low + 2.08)
        rect(cell, "licon", x - 0.095, inner[0], x + 0.095, inner[1])
        rect(cell, "li", x - half, low, x + half, high)
        span = fits(inner[1] - inner[0], 0.17, 0.19, 0.06)
        start = snap((inner[0] + inner[1]) / 2 - (span * 0.36 - 0.19) / 2)
        for column in ((-0.18, 0.18) if width >= 0.69 else (0.0,)):
            for n in range(span):
                rect(cell, "mcon", x + column - 0.085, start + n * 0.36, x + column + 0.085, start + n * 0.36 + 0.17)
        heads.append(rect(cell, "met1", x - half + 0.05, start - 0.06, x + half - 0.05, start + span * 0.36 - 0.19 + 0.06))
    return Resistor(heads)
