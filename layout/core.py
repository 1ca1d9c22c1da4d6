#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

import devices as draw
import rows
import trimcap

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / name for name in ("core.spice", "comparator.spice", "trimcap.spice")]
OUTPUT = ROOT / "build" / "layout" / "gosmet_core.gds"

# PLACEMENT
# Rows from the bottom up: (kind, finger width, devices). 'name/k' draws k segments of a device.
ROWS = None


def default_rows(devices):
    """Every device in netlist order, small ones in rows of their type, large ones apart."""
    groups = {("n", False): [], ("p", False): [], ("n", True): [], ("p", True): []}
    for device in devices:
        if device.model.startswith(("nfet", "pfet")):
            groups[device.model[0], device.w * device.l > 40].append(device.name)
    plan = []
    for (kind, large), names in groups.items():
        width = 12.0 if large else 2.0
        for start in range(0, len(names), 24):
            plan.append((kind, width, names[start:start + 24]))
    return plan


def main(output=OUTPUT):
    subcircuits = rows.read_subcircuits(SCHEMATIC)
    devices, kept = rows.flatten(subcircuits, "gosmet_core", keep=("gosmet_trimcap",))
    ports = subcircuits["gosmet_core"][0]
    plan = ROWS or default_rows(devices)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gosmet_core")

    # ROWS
    # each row is drawn in a cell of its own at y = 0 and placed once its channel below is known
    placed = []
    for index, (kind, width, names) in enumerate(plan):
        parts = rows.parts(devices, names, width)
        row = rows.Row(kind, parts, max(part.w for part in parts))
        row.cell = layout.create_cell(f"row{index}")
        rows.draw_row(row.cell, row, 0.0)
        placed.append(row)
    right = draw.snap(max(row.right for row in placed) + 2.0)

    # RISERS
    channels = {}
    for row in placed:
        for _, _, net in row.straps:
            channels.setdefault(net, set()).add(id(row))
    caps = [device for device in devices if device.model.startswith("cap_mim")]
    outside = {net for device in caps for net in device.nets.values()} | {"VCAP", "VSS", "VDD"}
    wanted = [net for net in channels if len(channels[net]) > 1 or net in ports or net in outside]
    risers = {net: right + index * rows.RISER_PITCH for index, net in enumerate(sorted(wanted))}

    # CHANNELS
    spans, y = {}, 0.0
    for row in placed:
        offset = draw.snap(y - row.bottom)
        cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0.0, offset)))
        row.offset = offset
        y = rows.route_channel(cell, row, risers, offset + row.height + 0.4, offset) + 0.3
        for net, (level, _, _) in row.tracks.items():
            if net in risers:
                low, high = spans.get(net, (level, level))
                spans[net] = (min(low, level), max(high, level))
        tap_y = offset + (row.tap.bottom + row.tap.top) / 2
        supply = "VDD" if row.kind == "p" else "VSS"
        low, high = spans.get(supply, (tap_y, tap_y))
        spans[supply] = (min(low, tap_y), max(high, tap_y))
    # TAPS TO THE SUPPLY RISERS
    for row in placed:
        net = "VDD" if row.kind == "p" else "VSS"
        tap = row.tap
        x = risers[net]
        y = row.offset + (tap.bottom + tap.top) / 2
        draw.rect(cell, "met1", tap.right - 0.1, row.offset + tap.bottom, x + 0.2, row.offset + tap.top)
        rows.riser_via(cell, x, y, from_met1=True)

    # FREE BANDS
    # Right of the rows only the risers and the tracks that reach them run, so a wire from the
    # array or a capacitor crosses them at the height of a row's devices, clear of its tap.
    bands = [draw.snap(row.offset + row.y + row.height / 2) for row in placed]

    # TRIM CAPACITOR
    array = layout.create_cell("trimcap")
    gates, vss_bar, vcap = trimcap.draw_array(array, trimcap.BASE_UNITS)
    vss_y = bands[0]
    shift = draw.snap(vss_y - vss_bar.center[1])
    array_x = draw.snap(max(risers.values()) + 7.0)
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(array_x, shift)))
    draw.rect(cell, "met1", risers["VSS"] - 0.16, vss_y - 0.115, array_x + vss_bar.left + 0.2, vss_y + 0.115)
    rows.riser_via(cell, risers["VSS"], vss_y, from_met1=True)
    vcap_y = shift - 1.2
    draw.rect(cell, "met4", risers["VCAP"] - 0.2, vcap_y - 0.2, array_x + vcap.right, vcap_y + 0.2)
    draw.rect(cell, "via3", risers["VCAP"] - 0.1, vcap_y - 0.1, risers["VCAP"] + 0.1, vcap_y + 0.1)
    for bit, bar in gates.items():
        draw.label(cell, "met1", draw.Box("met1", array_x + bar.left, shift + bar.bottom, array_x + bar.right,
                                          shift + bar.top), f"TRIM{bit}")

    # CAPACITORS
    # right of the risers, the top plate by met4 and the bottom plate's tab by met2 onto their risers
    cap_x = draw.snap(max(risers.values()) + 3.0)
    cap_places = []
    for device, tab_y in zip(caps, [y for y in reversed(bands[1:]) if abs(y - vcap_y) > 4.0]):
        y = draw.snap(tab_y + device.l / 2 + 0.24)
        unit = draw.mim(cell, cap_x, y, side=device.w, via3s=2)
        cap_places.append((device, y, tab_y))
        draw.rect(cell, "met2", risers[device.nets["bottom"]] - 0.185, tab_y - 0.14, cap_x + 0.185, tab_y + 0.14)
        rows.riser_via(cell, risers[device.nets["bottom"]], tab_y)
        top = risers[device.nets["top"]]
        draw.rect(cell, "met4", top - 0.2, y - 0.2, unit.top.left + 0.1, y + 0.2)
        draw.rect(cell, "via3", top - 0.1, y - 0.1, top + 0.1, y + 0.1)
    if len(cap_places) < len(caps):
        raise SystemExit("more capacitors than free bands beside the rows")

    # RISERS
    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    for device, y, tab_y in cap_places:
        reach(device.nets["top"], y)
        reach(device.nets["bottom"], tab_y)
    reach("VSS", vss_y)
    reach("VCAP", vcap_y)
    for net, x in risers.items():
        low, high = spans.get(net, (0.0, 1.0))
        bar = draw.rect(cell, "met3", x - rows.RISER_WIDTH / 2, low - 0.3, x + rows.RISER_WIDTH / 2, high + 0.3)
        if net in ports:
            draw.label(cell, "met3", bar, net)

    cell.flatten(True)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
