import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import devices as draw

# NETLIST
# Device sizes and connections are read from the schematic, so the layout cannot drift from it;
# placement and the order of every matched group are set by hand in core.py and blocks.py.


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, target, parameters)])} from SPICE files."""
    lines = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            line = line.split(";")[0].split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], plain[:-1], plain[-1], parameters))
    return found


def flatten(subcircuits, top, keep=(), prefix="", mapping=None):
    """Kit devices of top with nets named from its ports, and the instances of cells in keep."""
    ports, instances = subcircuits[top]
    mapping = mapping or {port: port for port in ports}
    devices, kept = [], []
    for name, nets, target, parameters in instances:
        local = [mapping.get(net, prefix + net) for net in nets]
        if target in keep:
            kept.append((prefix + name, target, local))
        elif target in subcircuits:
            inner = dict(zip(subcircuits[target][0], local))
            more, deeper = flatten(subcircuits, target, keep, prefix + name + ".", inner)
            devices += more
            kept += deeper
        else:
            model = target.replace("sky130_fd_pr__", "")
            if model.startswith(("nfet", "pfet")):
                terminals = dict(zip("dgsb", local))
            elif model.startswith("cap_mim"):
                terminals = dict(zip(("top", "bottom"), local))
            else:
                terminals = dict(zip(("a", "b", "body"), local))
            devices.append(Device(prefix + name, model, terminals, float(parameters["w"]), float(parameters["l"])))
    return devices, kept


# ROWS
# Every row has a channel above it. Each source and drain column and each gate of the row climbs
# on met1 to its net's met2 track there; a net that leaves its channel takes a met3 riser at the
# block's right-hand side. The row's tap runs along its lower edge.

TRACK_PITCH = 0.42
TRACK_WIDTH = 0.26
DEVICE_GAP = 0.8
GATE_STRAP = 0.35        # gate strap centre left of the diffusion
RISER_PITCH = 0.8
RISER_WIDTH = 0.4


@dataclass
class Part:
    """One drawn piece of a device: the whole of it, or one of its segments."""
    device: Device
    w: float
    fingers: int


@dataclass
class Row:
    kind: str                       # "n" or "p"
    parts: list
    height: float                   # tallest finger
    y: float = 0.0                  # diffusion bottom
    straps: list = field(default_factory=list)   # (x, y bottom, net)
    channel: tuple = (0.0, 0.0)     # bottom, top
    tracks: dict = field(default_factory=dict)   # net: (level, left, right)
    right: float = 0.0


def parts(devices, order, finger_width):
    """Row parts from names; 'name/k' draws device name as k equal segments, placed where each
    'name/k' entry stands."""
    by_name = {device.name: device for device in devices}
    found = []
    for entry in order:
        name, _, count = entry.partition("/")
        device = by_name[name]
        segments = int(count or 1)
        w = device.w / segments
        fingers = max(1, math.ceil(w / finger_width - 1e-6))
        found.append(Part(device, draw.snap(w / fingers), fingers))
    return found


def draw_row(cell, row, x0):
    """Devices of a row from x0, bottom gates, with taps along the lower edge."""
    x = x0
    pmos = row.kind == "p"
    gap = 0.19 if pmos else 0.15
    bar_bottom = row.y - gap - 0.27
    tap_top = bar_bottom - 0.35
    for part in row.parts:
        device = part.device
        model = "sky130_fd_pr__" + device.model
        x += GATE_STRAP + 0.3
        drawn = draw.mos(cell, model, part.w, device.l, part.fingers, x, row.y, gate_side="bottom", body_tap=False)
        nets = device.nets
        for index, column in enumerate(drawn.source[1::2] + drawn.drain[1::2]):
            net = nets["s"] if index < len(drawn.source) // 2 else nets["d"]
            row.straps.append((column.center[0], column.bottom, net))
        bar = drawn.gate[-1]
        strap_x = x - GATE_STRAP
        draw.rect(cell, "met1", strap_x - 0.115, bar.bottom, bar.left + 0.01, bar.top)
        row.straps.append((strap_x, bar.bottom, nets["g"]))
        x = drawn.outline.right + DEVICE_GAP - 0.3
    row.right = x
    left = x0 + 0.2

    # IMPLANTS, WELL AND TAP
    top = row.y + row.height
    draw.rect(cell, "psdm" if pmos else "nsdm", left, bar_bottom - 0.1, x, top + 0.125)
    tap = draw.tap(cell, left, tap_top - 0.41, x, tap_top, "n" if pmos else "p")
    if pmos:
        draw.rect(cell, "nwell", left - 0.18, tap_top - 0.41 - 0.18, x + 0.18, top + 0.18)
    row.tap = tap[-1]
    row.bottom = tap_top - 0.41 - 0.3
    return row


def strap_via(cell, x, y):
    """A via from a met1 strap to a met2 track, each pad with its wider enclosure along its own wire."""
    draw.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    draw.rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw.rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def riser_via(cell, x, y, from_met1=False):
    """A via2 from a met2 track onto a met3 riser, which makes the cut's met3 enclosure itself. With
    from_met1 a via from met1 comes up to it as well."""
    draw.rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if from_met1:
        draw.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        draw.rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        draw.rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    else:
        draw.rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def pack(intervals):
    """Left-edge packing: {net: level} with no two overlapping intervals on one level."""
    levels, ends = {}, []
    for net, (left, right) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for level, end in enumerate(ends):
            if end + 0.6 < left:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels


def route_channel(cell, row, risers, bottom, offset):
    """Tracks of a row's channel from bottom up, with a via at every strap and every riser. The row
    itself stands offset higher than where it was drawn."""
    intervals = {}
    for x, _, net in row.straps:
        left, right = intervals.get(net, (x, x))
        intervals[net] = (min(left, x), max(right, x))
    for net, (left, right) in intervals.items():
        if net in risers:
            intervals[net] = (min(left, risers[net]), max(right, risers[net]))
    levels = pack(intervals)
    first = draw.snap(bottom + TRACK_WIDTH / 2 + 0.2)
    for net, (left, right) in intervals.items():
        y = first + levels[net] * TRACK_PITCH
        row.tracks[net] = (y, left, right)
        draw.rect(cell, "met2", left - 0.16, y - TRACK_WIDTH / 2, right + 0.16, y + TRACK_WIDTH / 2)
    for x, start, net in row.straps:
        y = row.tracks[net][0]
        draw.rect(cell, "met1", x - 0.115, start + offset, x + 0.115, y + 0.16)
        strap_via(cell, x, y)
    for net, (y, left, right) in row.tracks.items():
        if net in risers:
            riser_via(cell, risers[net], y)
    top = first + (max(levels.values(), default=0) + 1) * TRACK_PITCH
    row.channel = (bottom, top)
    return top


# PLAN

def check_plan(devices, plan):
    """Every MOS of the schematic drawn once in full, so that no device is left out or doubled."""
    share = {}
    for _, _, names in plan:
        for entry in names:
            name, _, count = entry.partition("/")
            share[name] = share.get(name, 0.0) + 1.0 / int(count or 1)
    for device in devices:
        if device.model.startswith(("nfet", "pfet")) and abs(share.pop(device.name, 0.0) - 1.0) > 1e-9:
            raise SystemExit(f"{device.name} is not placed exactly once")
    if share:
        raise SystemExit(f"placed but not in the schematic: {', '.join(share)}")


# RISERS

def place_risers(placed, wanted, outside):
    """{net: x} of the met3 risers. Each stands just right of its net's last strap and spans the rows
    that the net reaches, so that its tracks stay short; risers closer than their pitch must not
    share a row. Nets that leave the rows for the array or a capacitor span every row."""
    reach, last = {}, {}
    for index, row in enumerate(placed):
        for x, _, net in row.straps:
            low, high = reach.get(net, (index, index))
            reach[net] = (min(low, index), max(high, index))
            last[net] = max(last.get(net, x), x)
    taken, found = [], {}
    for net in sorted(wanted, key=lambda name: (last.get(name, 0.0), name)):
        low, high = (0, len(placed) - 1) if net in outside else reach[net]
        x = draw.snap(last.get(net, 0.0) + 0.7)
        while any(abs(x - other) < RISER_PITCH and low <= top and high >= bottom for other, bottom, top in taken):
            x = draw.snap(x + 0.2)
        taken.append((x, low, high))
        found[net] = x
    return found


# BLOCK

@dataclass
class Block:
    """Rows stacked with their channels, the x of every riser and the height range each must span."""
    placed: list
    risers: dict
    spans: dict = field(default_factory=dict)
    top: float = 0.0

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))


def draw_block(cell, devices, ports, plan, outside):
    """The rows of plan from the bottom up, each with its channel above it, and every row's tap on its
    supply riser. Nets that run in more than one channel, ports, nets in outside and the top plates
    of capacitors get risers."""
    check_plan(devices, plan)
    layout = cell.layout()

    # each row is drawn in a cell of its own at y = 0 and placed once its channel below is known
    placed = []
    for index, (kind, width, names) in enumerate(plan):
        found = parts(devices, names, width)
        row = Row(kind, found, max(part.w for part in found))
        row.cell = layout.create_cell(f"row{index}")
        draw_row(row.cell, row, 0.0)
        placed.append(row)

    channels = {}
    for row in placed:
        for _, _, net in row.straps:
            channels.setdefault(net, set()).add(id(row))
    tops = {device.nets["top"] for device in devices if device.model.startswith("cap_mim")}
    wanted = [net for net in channels if len(channels[net]) > 1 or net in ports or net in outside or net in tops]
    block = Block(placed, place_risers(placed, wanted, outside))

    # CHANNELS
    y = 0.0
    for row in placed:
        offset = draw.snap(y - row.bottom)
        cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0.0, offset)))
        row.offset = offset
        y = route_channel(cell, row, block.risers, offset + row.height + 0.4, offset) + 0.3
        for net, (level, _, _) in row.tracks.items():
            if net in block.risers:
                block.reach(net, level)
        block.reach("VDD" if row.kind == "p" else "VSS", offset + (row.tap.bottom + row.tap.top) / 2)
    block.top = y

    # TAPS TO THE SUPPLY RISERS
    for row in placed:
        tap = row.tap
        x = block.risers["VDD" if row.kind == "p" else "VSS"]
        draw.rect(cell, "met1", tap.right - 0.1, row.offset + tap.bottom, x + 0.2, row.offset + tap.top)
        riser_via(cell, x, row.offset + (tap.bottom + tap.top) / 2, from_met1=True)
    return block


def place_capacitors(cell, block, capacitors, row=None):
    """MIM capacitors to VSS, each left of the given NMOS row or else of the one that holds most of its
    top plate's net, so that the node stays small. The bottom plate's tab meets the row's VSS tap,
    and the top plate reaches its riser by met4. A second capacitor on a row stands further left
    and higher."""
    stacked = {}
    for device in capacitors:
        if device.nets["bottom"] != "VSS":
            raise SystemExit(f"{device.name}: only capacitors to VSS are placed")
        net = device.nets["top"]
        home = row or max((one for one in block.placed if one.kind == "n"),
                          key=lambda one: sum(n == net for _, _, n in one.straps))
        half = device.w / 2
        count = stacked.get(id(home), 0)
        stacked[id(home)] = count + 1
        x = draw.snap(-half - 1.2 - count * (device.w + 1.0))
        tap_y = draw.snap(home.offset + (home.tap.bottom + home.tap.top) / 2)
        y = draw.snap(tap_y + half + 0.24 + count * (device.w + 1.5))
        unit = draw.mim(cell, x, y, side=device.w, via3s=2)
        tab_x, tab_y = unit.tab
        draw.rect(cell, "met2", tab_x - 0.185, tap_y - 0.185, tab_x + 0.185, tab_y + 0.185)
        draw.rect(cell, "via", tab_x - 0.075, tap_y - 0.075, tab_x + 0.075, tap_y + 0.075)
        draw.rect(cell, "met1", tab_x - 0.16, tap_y - 0.13, tab_x + 0.16, tap_y + 0.13)
        draw.rect(cell, "met1", tab_x - 0.16, tap_y - 0.115, home.tap.left + 0.1, tap_y + 0.115)
        riser = block.risers[net]
        draw.rect(cell, "met4", unit.top.right - 0.1, y - 0.2, riser + 0.2, y + 0.2)
        draw.rect(cell, "via3", riser - 0.1, y - 0.1, riser + 0.1, y + 0.1)
        block.reach(net, y)


def draw_risers(cell, block, ports):
    """Every riser over the height it must span, labelled where its net is a port."""
    for net, x in block.risers.items():
        low, high = block.spans.get(net, (0.0, 1.0))
        bar = draw.rect(cell, "met3", x - RISER_WIDTH / 2, low - 0.3, x + RISER_WIDTH / 2, high + 0.3)
        if net in ports:
            draw.label(cell, "met3", bar, net)
