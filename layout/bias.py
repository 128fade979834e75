import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import Box, label, mos, poly_resistor, rect, tap, via  # noqa: E402


def landing(cell, x, y, top="met2"):
    """met1 up to top, 0.32 um square, centred on (x, y)."""
    return via(cell, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", top)


def wire(cell, layer, x0, y0, x1, y1, width=0.32):
    """Straight run between two points, horizontal or vertical."""
    half = width / 2
    return rect(cell, layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def bias(lib):
    cell = lib.new_cell("lna_bias")

    # current-source row: legs, reference diode, fixed leg, replica
    x = 0.0
    row = {}
    for name, width, length, fingers in (("MB2", 2, 1, 1), ("MB3", 4, 1, 1), ("MB4", 8, 1, 2),
                                         ("MB0", 8, 1, 2), ("MB1", 15, 1, 3), ("MR", 8, 0.15, 2)):
        row[name] = mos(cell, x, 0, "n", width, length, fingers)
        x = row[name]["diff"].x1 + 1.2
    left = row["MB2"]["outline"].x0
    right = row["MR"]["outline"].x1
    ground = Box(left - 4.0, -1.7, right, -1.29)
    tap(cell, ground, "p")
    rect(cell, "met1", Box(left, ground.y0, right, row["MR"]["source"].y1))

    # switches stacked on their legs, sources on the leg drains
    switch = {}
    for leg, name, width in (("MB2", "MS2", 1), ("MB3", "MS3", 2), ("MB4", "MS4", 4)):
        switch[name] = mos(cell, row[leg]["diff"].x0, row[leg]["drain"].y0 + 1.085, "n", width, 0.15, 1)
    top_switch = max(device["drain"].y1 for device in switch.values())

    # pmos mirror in one well, its tap below on the source bars
    supply_y = max(top_switch, row["MB1"]["drain"].y1) + 2.2
    mirror_y = supply_y + 1.5
    mp1 = mos(cell, 1.0, mirror_y, "p", 24, 0.5, 4)
    mp2 = mos(cell, right - 0.2 - mp1["diff"].width, mirror_y, "p", 24, 0.5, 4)
    supply = Box(mp1["outline"].x0, supply_y, mp2["outline"].x1, supply_y + 0.41)
    tap(cell, supply, "n")
    rect(cell, "nwell", Box(supply.x0 - 0.18, supply.y0 - 0.18, supply.x1 + 0.18, mp2["diff"].y1 + 0.18))
    rect(cell, "met1", Box(supply.x0, supply.y0, supply.x1, mp1["source"].y1))

    # iref: diode gate and drain, leg gates, resistor to the tail bias
    resistor = poly_resistor(cell, left - 3.0, 2.08, 0.35, 53)
    iref_y = row["MB2"]["gate"].cy
    for name in ("MB2", "MB3", "MB4", "MB0", "MB1"):
        landing(cell, row[name]["gate"].cx, iref_y)
    head = resistor["bottom"]
    landing(cell, head.cx, head.cy)
    wire(cell, "met2", head.cx, iref_y, row["MB1"]["gate"].cx, iref_y)
    wire(cell, "met2", head.cx, iref_y, head.cx, head.cy)
    diode = row["MB0"]["drain"]
    landing(cell, diode.x0 + 0.4, diode.cy)
    wire(cell, "met2", diode.x0 + 0.4, diode.cy, diode.x0 + 0.4, iref_y)

    # sum: fixed-leg and switch drains to the mirror diode, on met3
    sum_y = supply_y - 1.0
    drains = [switch[name]["drain"] for name in ("MS2", "MS3", "MS4")] + [row["MB1"]["drain"]]
    for bar in drains:
        landing(cell, bar.x1 - 0.3, bar.cy, "met3")
        wire(cell, "met3", bar.x1 - 0.3, bar.cy, bar.x1 - 0.3, sum_y)
    wire(cell, "met3", drains[0].x1 - 0.3, sum_y, drains[-1].x1 - 0.3, sum_y)
    gate_y = mp1["gate"].cy
    for device in (mp1, mp2):
        landing(cell, device["gate"].cx, gate_y)
    wire(cell, "met2", mp1["gate"].cx, gate_y, mp2["gate"].cx, gate_y)
    sum_x = mp1["gate"].cx
    via(cell, Box(sum_x - 0.16, gate_y - 0.16, sum_x + 0.16, gate_y + 0.16), "met2", "met3")
    wire(cell, "met3", sum_x, sum_y, sum_x, gate_y)
    wire(cell, "met3", sum_x, sum_y, drains[0].x1 - 0.3, sum_y)
    drain = mp1["drain"]
    landing(cell, drain.x0 + 0.6, drain.cy)
    wire(cell, "met2", drain.x0 + 0.6, drain.cy, drain.x0 + 0.6, gate_y)

    # vbcg: replica gate and drain, mirror output, on met3 at the right
    replica = row["MR"]
    vbcg_x = replica["drain"].x1 - 0.3
    landing(cell, vbcg_x, replica["drain"].cy, "met3")
    landing(cell, replica["gate"].cx, replica["gate"].cy)
    wire(cell, "met2", replica["gate"].cx, replica["gate"].cy, vbcg_x, replica["gate"].cy)
    via(cell, Box(vbcg_x - 0.16, replica["gate"].cy - 0.16, vbcg_x + 0.16, replica["gate"].cy + 0.16), "met2", "met3")
    output = mp2["drain"]
    landing(cell, vbcg_x, output.cy, "met3")
    wire(cell, "met3", vbcg_x, replica["gate"].cy, vbcg_x, output.cy)

    # ports
    label(cell, "met1", ground, "VSS")
    label(cell, "met1", supply, "VDD")
    label(cell, "met2", Box(head.cx - 0.16, iref_y - 0.16, head.cx + 0.16, iref_y + 0.16), "IREF")
    label(cell, "met1", resistor["top"], "VBT")
    label(cell, "met3", Box(vbcg_x - 0.16, output.cy - 2.0, vbcg_x + 0.16, output.cy - 1.0), "VBCG")
    # trim inputs leave through the bottom edge on met3, over the iref line and the tap
    for name, port in (("MS2", "B0"), ("MS3", "B1"), ("MS4", "B2")):
        pad = switch[name]["gate"]
        landing(cell, pad.cx, pad.cy, "met3")
        wire(cell, "met3", pad.cx, pad.cy, pad.cx, ground.y0 - 0.5)
        label(cell, "met3", Box(pad.cx - 0.16, ground.y0 - 0.8, pad.cx + 0.16, ground.y0 - 0.4), port)
    return cell


if __name__ == "__main__":
    library = gdstk.Library()
    bias(library)
    library.write_gds("build/bias/lna_bias.gds")
