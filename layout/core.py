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
# Rows from the bottom up, each (kind, finger width, devices); 'name/k' is one of k equal segments
# of a device, and every segment stands where its entry stands. Matched groups are common centroid:
# the four sink copies and the two charging copies over two rows each, with their cascodes at the
# rows' ends, and the pairs, T sources and folded mirror of the comparator as ABBA BAAB or ABBA.
# The comparator's sense nodes X and TN carry tens of nanoamps, and each femtofarad on them costs
# about a nanosecond of delay, so every device on them sits at the left end of the two logic rows,
# next to the arm delays, whose timing capacitors stand just left of the rows.
C = "xcomp."
ROWS = [
    ("n", 10.0, ["xn_sinkc0", "xn_sink0/2", "xn_sink1/2", "xn_sink2/2", "xn_sink3/2", "xn_sinkc1"]),
    ("n", 10.0, ["xn_sinkc2", "xn_sink3/2", "xn_sink2/2", "xn_sink1/2", "xn_sink0/2", "xn_sinkc3"]),
    ("n", 3.0, ["xn_dis", "xn_park", "xn_clamp", C + "xn_hen", C + "xn_htail"]
     + [C + name + "/4" for name in ("xn_hcap", "xn_href", "xn_href", "xn_hcap", "xn_href", "xn_hcap", "xn_hcap", "xn_href")]
     + [C + name for name in ("xn_b1/2", "xn_b2/2", "xn_b2/2", "xn_b1/2")]),
    ("n", 2.0, [C + name for name in ("xn_c2", "xn_link", "xn_sx", "xn_sxc", "xn_sy", "xn_tj", "xn_strip", "xn_rtrip", "xn_tji", "xn_rarm",
                                       "xn_ahclr", "xn_ahlim", "xn_sarm", "xn_alclr", "xn_allim", "xn_stail", "xn_lkr",
                                       "xn_c1", "xn_shold", "xn_sinit", "xn_rhold", "xn_qf", "xn_qs", "xn_qbf", "xn_qbi",
                                       "xn_qbr", "xn_init", "xn_chg", "xn_chgb", "xn_out", "xn_pbias")]),
    ("p", 2.0, [C + name for name in ("xp_k2", "xp_lkx", "xp_sd", "xp_so", "xp_soc", "xp_tjl", "xp_tji", "xp_ahtn", "xp_ahfs", "xp_ahsrc", "xp_ahsw",
                                       "xp_altn", "xp_alfs", "xp_alsrc", "xp_alsw",
                                       "xp_lkr", "xp_k1", "xp_sload", "xp_rload", "xp_qs", "xp_qf", "xp_qbr",
                                       "xp_qbf", "xp_qbi", "xp_init", "xp_chg", "xp_chgb", "xp_out", "xp_tbs1", "xp_tbs2",
                                       "xp_len")]),
    ("p", 4.0, [C + name for name in ("xp_ta1/2", "xp_ta2/2", "xp_ta2/2", "xp_ta1/2", "xp_pbias")]),
    ("p", 8.0, [C + name for name in ("xp_tb1/2", "xp_tb2/2", "xp_tb2/2", "xp_tb1/2", "xp_ltail")]),
    ("p", 5.0, [C + name + "/8" for name in ("xp_lcap", "xp_lref", "xp_lref", "xp_lcap", "xp_lref", "xp_lcap", "xp_lcap",
                                              "xp_lref") * 2]),
    ("p", 12.0, ["xp_chgc0", "xp_chg0/4", "xp_chg1/4", "xp_chg1/4", "xp_chg0/4"]),
    ("p", 12.0, ["xp_chg1/4", "xp_chg0/4", "xp_chg0/4", "xp_chg1/4", "xp_chgc1"]),
]


def base_units(subcircuits):
    """The base count of the trim array's schematic, so that the drawing follows it."""
    count = 0
    for name, _, target, _ in subcircuits["gosmet_trimcap_array"][1]:
        if name.startswith("xbase"):
            count += int(target.rsplit("_x", 1)[1]) if "_x" in target else 1
    return count


def main(output=OUTPUT):
    subcircuits = rows.read_subcircuits(SCHEMATIC)
    devices, kept = rows.flatten(subcircuits, "gosmet_core", keep=("gosmet_trimcap",))
    ports = subcircuits["gosmet_core"][0]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gosmet_core")
    block = rows.draw_block(cell, devices, ports, ROWS, outside={"VCAP", "VSS", "VDD"})
    placed, risers = block.placed, block.risers

    # FREE BANDS
    # Right of the rows only the risers and the tracks that reach them run, so a wire from the
    # array or a capacitor crosses them at the height of a row's devices, clear of its tap.
    bands = [draw.snap(row.offset + row.y + row.height / 2) for row in placed]

    # TRIM CAPACITOR
    array = layout.create_cell("trimcap")
    gates, vss_bar, vcap = trimcap.draw_array(array, base_units(subcircuits))
    vss_y = bands[0]
    shift = draw.snap(vss_y - vss_bar.center[1])
    array_x = draw.snap(max(max(risers.values()), max(row.right for row in placed)) + 7.0)
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(array_x, shift)))
    vss_end = draw.snap(array_x + vss_bar.left + 0.3)
    draw.rect(cell, "met2", risers["VSS"] - 0.185, vss_y - 0.14, vss_end + 0.16, vss_y + 0.14)
    rows.riser_via(cell, risers["VSS"], vss_y)
    rows.strap_via(cell, vss_end, vss_y)
    vcap_y = shift - 1.2

    # SERIES RESISTOR
    # between VCAP's riser and the array's top plates, in the gap before the array: the lower head by
    # met2 onto the riser in a free band, the upper head by met4 onto the array's VCAP
    resistor, = [device for device in devices if device.model.startswith("res_")]
    if {resistor.nets["a"], resistor.nets["b"]} != {"VCAP", "VTOP"}:
        raise SystemExit("the series resistor must join VCAP and VTOP")
    band = min(y for y in bands[1:] if y > vcap_y + 4.0)
    rc_x = draw.snap(array_x - 2.5)
    drawn = draw.poly_resistor(cell, rc_x, band + draw.HEAD / 2, resistor.l, resistor.w, resistor.model)
    lower, upper = drawn.heads
    draw.via_stack(cell, "met1", "met2", rc_x, band)
    draw.rect(cell, "met2", risers["VCAP"] - 0.185, band - 0.14, rc_x + 0.2, band + 0.14)
    rows.riser_via(cell, risers["VCAP"], band)
    top_y = draw.snap(upper.center[1])
    draw.via_stack(cell, "met1", "met4", rc_x, top_y)
    draw.rect(cell, "met4", rc_x - 0.2, vcap_y - 0.2, rc_x + 0.2, top_y + 0.2)
    draw.rect(cell, "met4", rc_x - 0.2, vcap_y - 0.2, array_x + vcap.right, vcap_y + 0.2)
    for bit, bar in gates.items():
        draw.label(cell, "met1", draw.Box("met1", array_x + bar.left, shift + bar.bottom, array_x + bar.right,
                                          shift + bar.top), f"TRIM{bit}")

    # CAPACITORS AND RISERS
    rows.place_capacitors(cell, block, [device for device in devices if device.model.startswith("cap_mim")])
    block.reach("VSS", vss_y)
    block.reach("VCAP", band)
    rows.draw_risers(cell, block, ports)

    cell.flatten(True)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
