#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

import devices as draw
import rows

ROOT = Path(__file__).resolve().parent.parent

# PLACEMENT
# Rows from the bottom up, as in the core. Every device is drawn in fingers as wide as the schematic's
# device or its copies in other cells, because the kit's models are binned by width. The bias diodes
# drawn as two W=1 halves moved NB and PB enough to slow the low trip by 30 ns at slow_cold. The OTA's
# input pair, loads and cascodes are each ABBA, and the pair's two rows mirror each other, so the pair
# is common centroid in both axes. The two tail units stand either side of the PMOS sink reference at
# the centre of the first pair row. Each folding sink is one W=10 finger a row, crossed between its two
# rows, because W=5 halves fall in another width bin than the NMOS sink reference and carried 7% less
# than the schematic's sinks at ss. The NMOS sink reference shares the short cascode row. The mirror's
# input and copy are ABBA over two rows with the cascodes at the outer ends.
PLANS = {
    "gosmet_bias": ("bias.spice", [
        ("n", 8.0, ["xn_pbc", "xn_pb", "xn_ref", "xn_pc", "xn_nc"]),
        ("p", 2.0, ["xp_nc", "xp_ref", "xp_pc"]),
    ]),
    "gosmet_ota": ("ota.spice", [
        ("n", 10.0, ["xn_sinka_low", "xn_sinkb_low"]),
        ("n", 10.0, ["xn_sinkb", "xn_sinka"]),
        ("n", 8.0, ["xn_sref_low", "xn_sref", "xn_pcas", "xn_clampa", "xn_sensea", "xn_casa/2", "xn_casb/2",
                    "xn_casb/2", "xn_casa/2", "xn_senseb", "xn_clampb"]),
        ("n", 2.0, ["xn_down", "xn_downd"]),
        ("p", 7.0, ["xp_inp/4", "xp_inn/4", "xp_tail1", "xp_sref", "xp_tail2", "xp_inn/4", "xp_inp/4"]),
        ("p", 7.0, ["xp_inn/4", "xp_inp/4", "xp_inp/4", "xp_inn/4"]),
        ("p", 4.0, ["xp_pcas", "xp_loada/2", "xp_loadb/2", "xp_loadb/2", "xp_loada/2",
                    "xp_pcasa/2", "xp_pcasb/2", "xp_pcasb/2", "xp_pcasa/2"]),
        ("p", 2.0, ["xp_boostma", "xp_boostda", "xp_boostdb", "xp_up"]),
    ]),
    "gosmet_mirror": ("mirror.spice", [
        ("n", 10.0, ["xn_refcas", "xn_ref"]),
        ("p", 12.0, ["xp_incas", "xp_in/4", "xp_copy/4", "xp_copy/4", "xp_in/4"]),
        ("p", 12.0, ["xp_copy/4", "xp_in/4", "xp_in/4", "xp_copy/4", "xp_copycas"]),
        ("p", 8.0, ["xp_pdet", "xp_ppull", "xp_nth"]),
        ("n", 8.0, ["xn_ithc", "xn_ndet", "xn_npush", "xn_nsw"]),
    ]),
}


def main(name, output):
    schematic, plan = PLANS[name]
    subcircuits = rows.read_subcircuits([ROOT / "circuits" / schematic])
    devices, _ = rows.flatten(subcircuits, name)
    ports = subcircuits[name][0]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    block = rows.draw_block(cell, devices, ports, plan, outside={"VSS", "VDD"})

    # CAPACITORS
    # beside the lowest row, whose tap takes the bottom plate
    capacitors = [device for device in devices if device.model.startswith("cap_mim")]
    rows.place_capacitors(cell, block, capacitors, row=block.placed[0])

    # UNUSED PORTS
    # A port that no device uses still gets its pin, on a met3 bar of its own right of the risers.
    used = {net for device in devices for net in device.nets.values()}
    x = max(block.risers.values())
    for port in ports:
        if port not in used:
            x = draw.snap(x + rows.RISER_PITCH)
            bar = draw.rect(cell, "met3", x - rows.RISER_WIDTH / 2, 0.0, x + rows.RISER_WIDTH / 2, 2.0)
            draw.label(cell, "met3", bar, port)

    rows.draw_risers(cell, block, ports)
    cell.flatten(True)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(sys.argv[1], Path(sys.argv[2]))
