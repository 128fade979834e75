"""Draws the tuning bank and the gain control: python3 layout/bank.py [folder]"""

import math
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "spice"))

import lna_bank as bank_script
from lna_core import Box, label, mim, mos, poly_resistor, rect, snap, tap, via

UNIT = bank_script.UNIT_UM
FIXED = bank_script.FIXED_UM
SWITCH = bank_script.SWITCH_UM_PER_UNIT
BIAS_LENGTH = bank_script.BIAS_RESISTOR_L_UM
BITS = 4

SAME = 0.84        # capm spacing under one bottom plate
APART = 1.6        # capm spacing between plates: other met3 stays 1.34 um from a capm
CENTRE = 5.5       # capm inner edge from the centre line
STRAP = 2.0        # tank strap width
PITCH = 0.6        # met2 track pitch
RES_PITCH = 1.0    # bias resistors side by side, 0.48 um of poly between them


def turned(cell, x, y, kind, width, length, fingers):
    """mos() turned a quarter left: drain bar on the left, source bar on the right, gate pad below.

    (x, y) is the middle between the two bars, at the half height of the diffusion.
    """
    scratch = gdstk.Cell("turned")
    parts = mos(scratch, 0, 0, kind, width, length, fingers)
    dx = snap(x - (-parts["drain"].y1 - parts["source"].y0) / 2)
    dy = snap(y - parts["diff"].width / 2)
    for polygon in scratch.polygons:
        points = [(dx - v, dy + u) for u, v in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return {name: Box(dx - box.y1, dy + box.x0, dx - box.y0, dy + box.x1) for name, box in parts.items()}


def mirrored(side, u0, y0, u1, y1):
    """Box by its distance from the centre line; side -1 is the P half, +1 the N half."""
    return Box(side * u0, y0, side * u1, y1)


def pad(box):
    """Landing of 0.32 um square for one via1 on a smaller met1 pad."""
    return Box(box.cx - 0.16, box.cy - 0.16, box.cx + 0.16, box.cy + 0.16)


# tuning bank

def bank_plan(top):
    """Capm corners (u from the centre line, y, size) of one half, from the dummy row at top down."""
    span = max(2 * UNIT + SAME, FIXED)
    first = CENTRE + (span - 2 * UNIT - SAME) / 2
    plan = {"top": [(first + column * (UNIT + SAME), top - UNIT, UNIT) for column in range(2)]}
    top -= UNIT + APART
    plan["fixed"] = [(CENTRE + (span - FIXED) / 2, top - FIXED, FIXED)]
    cursor = top - FIXED - APART
    for bit in reversed(range(BITS)):
        units = 2 ** bit
        rows = math.ceil(units / 2)
        corners = []
        for unit in range(units):
            row, column = divmod(unit, 2)
            corners.append((first + column * (UNIT + SAME), cursor - UNIT - row * (UNIT + SAME), UNIT))
        plan[bit] = corners
        cursor -= rows * UNIT + (rows - 1) * SAME + APART
    plan["bottom"] = [(first + column * (UNIT + SAME), cursor - UNIT, UNIT) for column in range(2)]
    return plan, CENTRE + span


def plate(cell, side, corners):
    """Units that share one bottom plate: met3 and met4 filled over the group."""
    for u, y, size in corners:
        mim(cell, side * u if side > 0 else -(u + size), y, size, size)
    u0 = min(u for u, _, _ in corners)
    u1 = max(u + size for u, _, size in corners)
    y0 = min(y for _, y, _ in corners)
    y1 = max(y + size for _, y, size in corners)
    rect(cell, "met3", mirrored(side, u0 - 0.2, y0 - 0.2, u1 + 0.2, y1 + 0.2))
    rect(cell, "met4", mirrored(side, u0 + 0.2, y0 + 0.2, u1 - 0.2, y1 - 0.2))
    return u0, y0, u1, y1


def bank(lib):
    cell = lib.new_cell("lna_bank")
    resistor_y = 3.2
    height = resistor_y + BIAS_LENGTH + 2.08 + 0.4
    plan, outer = bank_plan(height - 1.18)
    gap = [outer + 0.85 + PITCH * (BITS - 1 - bit) for bit in range(BITS)]
    resistor = [gap[0] + 0.9 + RES_PITCH * bit for bit in range(BITS)]
    strap_u = resistor[-1] + 0.35 + 0.46 + 0.5
    half = strap_u + STRAP
    top_track = [resistor_y + BIAS_LENGTH + 0.5 * bit for bit in range(BITS)]
    complement_track = [0.75 + 0.67 * bit for bit in range(BITS)]
    vss_x = -3.75
    gate_line = {3: -4.95, 2: -4.35, 0: 3.75, 1: 4.35}
    inverter_gate = {3: -9.5, 2: -6.5, 0: 6.5, 1: 9.5}
    jog = {3: 12.0, 2: 10.5, 1: 12.0, 0: 10.5}

    rect(cell, "boundary", Box(-half, 0, half, height))

    # tank straps
    for side, name in ((-1, "DP"), (1, "DN")):
        label(cell, "met4", mirrored(side, strap_u, 0, half, height), name)

    # supply straps
    tap(cell, Box(-half + 0.13, 0.13, half - 0.13, 0.58), "p")
    label(cell, "met1", Box(-half, 0, half, 0.58), "VSS")

    for side in (-1, 1):
        # one implant over the resistor group and the substrate tap, to avoid slivers
        rect(cell, "psdm", mirrored(side, resistor[0] - 0.2, 0, resistor[-1] + 0.55, height - 0.2))

        # fixed plate, its bottom plate crosses to the other side
        u0, y0, u1, y1 = plate(cell, side, plan["fixed"])
        rect(cell, "met4", mirrored(side, u1 - 0.7, y1 - 1.7, half, y1 - 0.2))
        band = (y0 + 3.2, y0 + 4.2) if side < 0 else (y0 + 1.1, y0 + 2.1)
        rect(cell, "met3", mirrored(side, u0, band[0], -1.5, band[1]))
        via(cell, mirrored(side, -0.5, band[0], -1.5, band[1]), "met3", "met4")
        rect(cell, "met4", mirrored(side, -0.5, band[0], -(u0 + 0.7), band[1]))

        for bit in range(BITS):
            u0, y0, u1, y1 = plate(cell, side, plan[bit])

            # top plates to the strap
            rect(cell, "met4", mirrored(side, u1 - 0.7, y1 - 1.7, half, y1 - 0.2))

            # bottom plate to the top of its bias resistor
            left = resistor[bit] if side > 0 else -resistor[bit] - 0.35
            ends = poly_resistor(cell, left, resistor_y, 0.35, BIAS_LENGTH)
            rect(cell, "met3", mirrored(side, u1, y0, gap[bit] + 0.185, y0 + 0.5))
            track = top_track[bit]
            via(cell, mirrored(side, gap[bit] - 0.185, y0 + 0.065, gap[bit] + 0.185, y0 + 0.435), "met2", "met3")
            rect(cell, "met2", mirrored(side, gap[bit] - 0.16, y0 + 0.065, gap[bit] + 0.16, track + 0.32))
            rect(cell, "met2", mirrored(side, gap[bit] - 0.16, track, resistor[bit] + 0.335, track + 0.32))
            via(cell, Box(ends["top"].cx - 0.16, track, ends["top"].cx + 0.16, track + 0.32), "met1", "met2")

            # bias resistor foot to its complement track
            foot = complement_track[bit]
            rect(cell, "met1", Box(ends["bottom"].x0, foot, ends["bottom"].x1, ends["bottom"].y0 + 0.3))
            via(cell, Box(ends["bottom"].cx - 0.185, foot, ends["bottom"].cx + 0.185, foot + 0.37), "met1", "met3")

    # dummy rows above and below both arrays, both plates on VSS
    for row, x in (("top", 0), ("bottom", vss_x)):
        for side in (-1, 1):
            plate(cell, side, plan[row])
        middle = plan[row][0][1] + UNIT / 2
        rect(cell, "met3", Box(-CENTRE - 0.1, middle - 0.4, CENTRE + 0.1, middle + 0.4))
        rect(cell, "met4", Box(-CENTRE - 0.7, middle - 0.4, CENTRE + 0.7, middle + 0.4))
        via(cell, Box(1.0, middle - 0.4, 2.0, middle + 0.4), "met3", "met4")
        via(cell, Box(x - 0.185, middle - 0.185, x + 0.185, middle + 0.185), "met2", "met3")

    # switches on the centre line
    for bit in range(BITS):
        units = 2 ** bit
        fingers = max(1, units // 2)
        y0 = min(y for _, y, _ in plan[bit])
        y1 = max(y + size for _, y, size in plan[bit])
        centre = snap((y0 + y1) / 2)
        switch = turned(cell, 0, centre, "n", SWITCH * units, 0.15, fingers)
        for side, bar in ((-1, switch["drain"]), (1, switch["source"])):
            rect(cell, "met3", mirrored(side, bar.cx * side, bar.y0, CENTRE + 0.1, bar.y1))
            via(cell, Box(bar.cx - 0.185, bar.y0, bar.cx + 0.185, bar.y1), "met1", "met3")

        # body tap above the switch
        bars_top = max(switch["drain"].y1, switch["source"].y1)
        strip = tap(cell, Box(vss_x - 0.16, bars_top + 0.3, switch["source"].x1, bars_top + 0.75), "p")
        via(cell, Box(vss_x - 0.16, strip.y0 + 0.065, vss_x + 0.16, strip.y0 + 0.385), "met1", "met2")
        if bit == BITS - 1:
            # the line climbs to the top dummies on the centre line, where it passes under both fixed plate tabs alike
            turn = strip.y1 + 0.4
            rect(cell, "met2", Box(vss_x - 0.16, 0, vss_x + 0.16, turn + 0.32))
            rect(cell, "met2", Box(vss_x - 0.16, turn, 0.16, turn + 0.32))
            rect(cell, "met2", Box(-0.16, turn, 0.16, plan["top"][0][1] + UNIT / 2 + 0.185))

        # gate down and across to its line
        gate = switch["gate"]
        bars_bottom = min(switch["drain"].y0, switch["source"].y0)
        run = Box(gate.x0, bars_bottom - 0.5, gate_line[bit], bars_bottom - 0.18)
        rect(cell, "met1", Box(gate.x0, run.y0, gate.x1, gate.y1))
        rect(cell, "met1", run)
        line, below = gate_line[bit], inverter_gate[bit]
        via(cell, Box(line - 0.16, run.y0, line + 0.16, run.y1), "met1", "met2")
        rect(cell, "met2", Box(line - 0.16, jog[bit], line + 0.16, run.y1))
        rect(cell, "met2", Box(min(line, below) - 0.16, jog[bit], max(line, below) + 0.16, jog[bit] + 0.32))
        rect(cell, "met2", Box(below - 0.16, 0, below + 0.16, jog[bit] + 0.32))
        label(cell, "met2", Box(below - 0.25, 0, below + 0.25, 0.8), f"F{bit}")

        # complement inverter; the pfet's lower bar is the output, shared with the nfet's upper bar
        x = below + 0.425
        n = mos(cell, x, 2.0, "n", 0.42, 0.15, 1)
        p = mos(cell, x, 3.805, "p", 0.84, 0.15, 1)
        rect(cell, "met1", Box(n["source"].x0, 0.3, n["source"].x1, n["source"].y1))
        rect(cell, "met1", Box(p["drain"].x0, p["drain"].y0, p["drain"].x1, 5.7))
        for device in (n, p):
            via(cell, pad(device["gate"]), "met1", "met2")
        output = rect(cell, "met1", Box(n["drain"].x0, n["drain"].y0, x + 1.6, n["drain"].y1))
        track = complement_track[bit]
        column = Box(x + 1.23, track, x + 1.55, output.y1)
        via(cell, Box(column.x0, output.cy - 0.16, column.x1, output.cy + 0.16), "met1", "met2")
        rect(cell, "met2", column)
        via(cell, Box(column.x0 - 0.025, track, column.x1 + 0.025, track + 0.37), "met2", "met3")
        span = resistor[bit] + 0.175 + 0.185
        rect(cell, "met3", Box(-span, track, span, track + 0.37))

    # inverter supply
    rect(cell, "nwell", Box(-10.5, 3.5, 10.5, 6.2))
    tap(cell, Box(-10.3, 5.5, 10.3, 5.95), "n")
    label(cell, "met1", Box(-half, 5.5, half, 5.95), "VDD")
    return cell


# gain control

def gainctl(lib):
    cell = lib.new_cell("lna_gainctl")
    width, height = 10.2, 16.45
    rect(cell, "boundary", Box(0, 0, width, height))
    rect(cell, "nwell", Box(0, 0, width, height))
    tap(cell, Box(0.2, height - 0.65, width - 0.2, height - 0.2), "n")
    label(cell, "met1", Box(0, height - 0.65, width, height - 0.2), "VDD")

    # series poly below the switch, its top end on the switch source bar
    series = poly_resistor(cell, 1.5, 3.08, 5.73, 1.4)
    switch = mos(cell, 2.5, 7.56, "p", 40, 0.15, 8)
    rect(cell, "met1", Box(switch["source"].x0, series["top"].y0, switch["source"].x1, switch["source"].y1))

    # drain to DP on the left edge
    drain = switch["drain"]
    via(cell, Box(drain.x0, drain.cy - 0.185, drain.x1, drain.cy + 0.185), "met1", "met4")
    rect(cell, "met4", Box(0, drain.cy - 0.6, drain.x1, drain.cy + 0.6))
    label(cell, "met4", Box(0, drain.cy - 0.6, 1.2, drain.cy + 0.6), "DP")

    # resistor foot to DN on the right edge
    foot = series["bottom"]
    via(cell, Box(foot.x0 + 0.1, foot.y0 + 0.2, foot.x1 - 0.1, foot.y1 - 0.2), "met1", "met4")
    rect(cell, "met4", Box(foot.x0 + 0.1, foot.y0 + 0.2, width, foot.y1 - 0.2))
    label(cell, "met4", Box(width - 1.2, foot.y0 + 0.2, width, foot.y1 - 0.2), "DN")

    # gate feed: HG at its top, GS from its foot round the bottom and up the left side
    feed = poly_resistor(cell, 8.8, 3.08, 0.35, 10)
    top = pad(feed["top"])
    via(cell, top, "met1", "met2")
    label(cell, "met2", Box(top.x0, top.y0, width, top.y1), "HG")
    bottom = Box(feed["bottom"].cx - 0.16, feed["bottom"].y0 + 0.3, feed["bottom"].cx + 0.16, feed["bottom"].y0 + 0.62)
    via(cell, bottom, "met1", "met2")
    rect(cell, "met2", Box(bottom.x0, 0.3, bottom.x1, bottom.y1))
    rect(cell, "met2", Box(0.8, 0.3, bottom.x1, 0.62))
    gate = switch["gate"]
    rect(cell, "met2", Box(0.8, 0.3, 1.12, gate.cy + 0.16))
    via(cell, Box(0.8, gate.cy - 0.16, 1.12, gate.cy + 0.16), "met1", "met2")
    rect(cell, "met1", Box(0.8, gate.cy - 0.16, gate.x1, gate.cy + 0.16))
    return cell


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build" / "bank"
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (bank, gainctl):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(lib)
        lib.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
