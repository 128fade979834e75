"""Draws the Ticvane core: python3 layout/lna_core.py [build/gds/lna_core.gds]; --gates reports the RF gate networks"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import lna_bank as bank_script  # noqa: E402

import gate_network  # noqa: E402
from devices import (PIN, RES_HEAD, SD, Box, flip, label, landing, landing_box, metal_resistor,  # noqa: E402
                     mim, mirror_half, mos, mos_width, poly_resistor, poly_resistor_across, rect, rf_depths,
                     rf_mos, rf_reach, rf_width, snap, tap, turned, via, wire)

# gate networks of the RF devices, kept as they are drawn: the cell, a window round the device and its feed
GATES = {}


def record_gate(name, cell, device, ports, mirror=None):
    """Keeps a device's gate network for the resistance report, and its mirror image if named."""
    window = device["outline"]
    for _, box in ports:
        window = Box(min(window.x0, box.x0), min(window.y0, box.y0), max(window.x1, box.x1), max(window.y1, box.y1))
    window = window.grow(0.3)
    GATES[name] = {"cell": cell.name, "window": window, "ports": list(ports)}
    if mirror:
        GATES[mirror] = {"cell": cell.name, "window": flip(window),
                         "ports": [(layer, flip(box)) for layer, box in ports]}


# input pair and q-enhancement pair

CG_FINGERS = 40
CG_ROWS = 1
CG_RING = 1.0
CG_MIDDLE = 1.3    # between the cg device's upper strap and the cascode's lower strap
CG_BASE = 32.4     # source bar of the cg device, 0.8 um above the G1 track
CG_EDGE = 86.0
CG_TOP = 46.2
VBCG_LINE = (29.2, 29.6)
GATE_TRACKS = {"G2": (30.2, 30.6), "G1": (31.2, 31.6)}
RISER_X = 10.0


def cgpair(lib):
    cell = lib.new_cell("lna_cgpair")
    half = gdstk.Cell("lna_cgpair_half")

    # input caps, one shared bottom plate on SP
    cross_inner = mim(half, -28.4, 0.2, 27.4, 27.4)
    cross_outer = mim(half, -56.8, 0.2, 27.4, 27.4)
    series = mim(half, -CG_EDGE + 0.2, 0.2, 27.9, 27.9)
    rect(half, "met3", Box(series["bottom"].x1, 0, cross_outer["bottom"].x0 + 0.3, series["bottom"].y1))
    rect(half, "met3", Box(cross_outer["bottom"].x1, 0, cross_inner["bottom"].x0, cross_inner["bottom"].y1))
    rect(half, "met4", Box(cross_outer["top"].x1, 12.7, cross_inner["top"].x0, 14.7))

    # common-gate device and its cascode, one pitch to the right so that each drain column of the first
    # runs straight on into a source column of the second
    x = -25.0 - rf_width(0.15, CG_FINGERS) / 2
    depth = rf_depths(CG_ROWS)[1]
    y = CG_BASE + rf_reach(CG_ROWS)
    middle = y + 80 / CG_FINGERS + depth + CG_MIDDLE / 2
    common_gate = rf_mos(half, x, y, 80, 0.15, CG_FINGERS, rows=CG_ROWS, ring=CG_RING, drain_end=middle + 0.13)
    cascode = rf_mos(half, x + 0.15 + SD, middle + CG_MIDDLE / 2 + depth, 80, 0.15, CG_FINGERS, rows=CG_ROWS,
                     ring=CG_RING, source_end=middle - 0.13)
    # a thin D1 bar joins the columns midway, away from both straps
    columns = cascode["columns"]
    rect(half, "met2", Box(columns[0] - 0.13, middle - 0.15, columns[-1] + 0.13, middle + 0.15))

    # source to the bottom plate
    source = common_gate["source"]
    strap = via(half, Box(source.x0 + 0.645, source.y0, source.x1 - 0.645, source.y1), "met2", "met3")
    rect(half, "met3", Box(strap.x0, cross_inner["bottom"].y1 - 0.2, strap.x1, strap.y1))

    # gate ring fed along its left side, from the crossing below and from RG1
    gate = via(half, common_gate["gate_left"], "met1", "met3")
    feed = poly_resistor(half, gate.x0 - 1.0, 30.4, 0.35, 4.4)
    head = feed["top"]
    rect(half, "met1", Box(head.x0, head.y0, gate.x1, head.y0 + 0.45))
    bottom = feed["bottom"]
    via(half, Box(bottom.x0, VBCG_LINE[0], bottom.x1, VBCG_LINE[1]), "met1", "met2")

    # cascode ring to the VDD line above its drain bar, along both sides on met2
    drain = cascode["drain"]
    vdd = Box(-CG_EDGE, drain.y1 + 1.0, CG_EDGE, drain.y1 + 1.4)
    for side in ("gate_left", "gate_right"):
        ring = via(half, cascode[side], "met1", "met2")
        rect(half, "met2", Box(ring.x0, ring.y0, ring.x1, vdd.y1))

    # drain up to the DP pad
    via(half, drain, "met2", "met4")

    # body tap beside the stack, joined to the top strip
    edge = cascode["gate_right"].x1
    body = tap(half, Box(edge + 0.6, source.y0, edge + 1.1, 45.0), "p")
    rect(half, "met1", Box(body.x0, body.y1, body.x1, 45.4))
    rect(half, "psdm", Box(body.x0 - 0.125, body.y1, body.x1 + 0.125, 45.4))

    mirror_half(cell, half)
    record_gate("M1", cell, common_gate, [("met3", gate)], mirror="M2")
    record_gate("M1C", cell, cascode, [("met2", Box(cascode["outline"].x0, vdd.y0, cascode["outline"].x1, vdd.y1))],
                mirror="M2C")

    # gate crossing: each side's Cc top plates reach the opposite gate
    for net, side in (("G2", -1), ("G1", 1)):
        track = GATE_TRACKS[net]
        riser = Box(side * RISER_X - 0.3, track[0] - 0.1, side * RISER_X + 0.3, track[1] + 0.1)
        rect(cell, "met4", Box(riser.x0, cross_inner["top"].y1 - 0.2, riser.x1, riser.y1))
        via(cell, riser, "met2", "met4")
        stack = gate if side == 1 else flip(gate)
        landing = Box(stack.x0, riser.y0, stack.x1, riser.y1)
        via(cell, landing, "met2", "met3")
        rect(cell, "met2", Box(min(riser.x0, landing.x0), track[0], max(riser.x1, landing.x1), track[1]))
        rect(cell, "met3", Box(stack.x0 + 0.1, landing.y0, stack.x1 - 0.1, stack.y1))

    # lines across the cell
    rect(cell, "met2", Box(-CG_EDGE, VBCG_LINE[0], CG_EDGE, VBCG_LINE[1]))
    rect(cell, "met2", vdd)
    strip = tap(cell, Box(-CG_EDGE + 0.2, 45.4, CG_EDGE - 0.2, 45.9), "p")

    # ports
    top = series["top"]
    label(cell, "met4", Box(top.cx - 2, 0, top.cx + 2, 1.4), "RFP")
    label(cell, "met4", flip(Box(top.cx - 2, 0, top.cx + 2, 1.4)), "RFN")
    plate = cross_outer["capm"]
    label(cell, "met3", Box(plate.cx - 2, 0, plate.cx + 2, 1.4), "SP")
    label(cell, "met3", flip(Box(plate.cx - 2, 0, plate.cx + 2, 1.4)), "SN")
    label(cell, "met4", Box(drain.cx - 2, drain.y0, drain.cx + 2, CG_TOP), "DP")
    label(cell, "met4", flip(Box(drain.cx - 2, drain.y0, drain.cx + 2, CG_TOP)), "DN")
    label(cell, "met2", Box(-CG_EDGE, VBCG_LINE[0] - 0.3, -CG_EDGE + 2, VBCG_LINE[1] + 0.3), "VBCG")
    label(cell, "met2", Box(CG_EDGE - 2, vdd.y0 - 0.2, CG_EDGE, vdd.y1 + 0.2), "VDD")
    label(cell, "met1", Box(-CG_EDGE, strip.y0, CG_EDGE, strip.y1), "VSS")
    return cell


QE_EDGE = 12.5
QE_WIDTH = 3.36
QE_LENGTH = 0.7
QE_FINGERS = 8
QE_ROWS = 3
QE_RING = 1.0
QE_FLANK = 0.5
QE_GAP = 1.0
QE_TRACKS = {"DP": (11.8, 12.2), "DN": (12.5, 12.9)}
QE_RAIL = (13.2, 13.8)


TAIL_WIDTH = 16.0
SNUBBER_LENGTH = 1.55


def qenh(lib):
    cell = lib.new_cell("lna_qenh")
    half = gdstk.Cell("lna_qenh_half")
    strip = tap(cell, Box(-QE_EDGE + 0.2, 0.2, QE_EDGE - 0.2, 0.7), "p")

    # tail
    width = mos_width(1.0, 4)
    tail = mos(cell, -width / 2, strip.y1 + 1.485, "n", TAIL_WIDTH, 1.0, 4)
    rect(cell, "met1", Box(tail["source"].x0, strip.y1, tail["source"].x1, tail["source"].y0))
    pad = tail["gate"]
    bias = via(cell, Box(pad.x0 - 0.8, pad.cy - 0.2, pad.x0 - 0.2, pad.cy + 0.2), "met1", "met2")
    rect(cell, "met1", Box(bias.x0, pad.y0, pad.x1, pad.y1))
    rect(cell, "met2", Box(-QE_EDGE, bias.y0, bias.x1, bias.y1))

    # M3, its source bar on the tail drain bar and its gate fed along the inner side; M4 is its mirror image
    tail_drain = tail["drain"]
    x = -QE_GAP / 2 - 0.2 - QE_RING - rf_width(QE_LENGTH, QE_FINGERS)
    pair = rf_mos(half, x, tail_drain.y0 + rf_reach(QE_ROWS), QE_WIDTH, QE_LENGTH, QE_FINGERS, rows=QE_ROWS,
                  ring=QE_RING, flank=QE_FLANK)
    source = pair["source"]
    via(half, Box(tail_drain.x0 + 0.1, tail_drain.y0, source.x1 - 0.1, tail_drain.y1), "met1", "met2")
    gate = via(half, pair["gate_right"], "met1", "met3")
    # risers on the outer ends of the drain bars, to keep DP and DN apart
    drain = pair["drain"]
    riser = rect(half, "met3", Box(drain.x0, drain.y0, drain.x0 + 0.6, QE_RAIL[1]))
    via(half, Box(riser.x0, drain.y0, riser.x1, drain.y1), "met2", "met3")
    via(half, Box(riser.x0, QE_RAIL[0], riser.x1, QE_RAIL[1]), "met3", "met4")
    rect(half, "met4", Box(-QE_EDGE, QE_RAIL[0], riser.x1, QE_RAIL[1]))
    mirror_half(cell, half)
    record_gate("M3", cell, pair, [("met3", gate)], mirror="M4")

    # cross-coupling on met4: each drain bar reaches the inner side of the opposite device on its own track
    for net, side in (("DP", -1), ("DN", 1)):
        track = QE_TRACKS[net]
        bar = drain if side == -1 else flip(drain)
        column = flip(gate) if side == -1 else gate
        start = bar.x1 - 1.3 if side == -1 else bar.x0 + 0.7
        via(cell, Box(start, bar.y0, start + 0.6, bar.y1), "met2", "met4")
        rect(cell, "met4", Box(start, bar.y0, start + 0.6, track[1]))
        rect(cell, "met3", Box(column.x0, column.y1, column.x1, track[1]))
        via(cell, Box(column.x0, track[0], column.x1, track[1]), "met3", "met4")
        rect(cell, "met4", Box(min(start, column.x0), track[0], max(start + 0.6, column.x1), track[1]))

    # snubber: XRS from DP down to NS, XCS from NS across to DN
    left = pair["gate_left"].x0 - 1.2 - 1.41
    snubber = poly_resistor(cell, left, QE_RAIL[1] - 0.2 - 2.08 - SNUBBER_LENGTH, 1.41, SNUBBER_LENGTH)
    head = snubber["top"]
    via(cell, Box(head.x0, head.y1 - 0.6, head.x1, head.y1), "met1", "met4")
    head = snubber["bottom"]
    node = via(cell, Box(head.x0, head.cy - 0.4, head.x1, head.cy + 0.4), "met1", "met4")
    # the cap's bottom plate keeps 1.2 um from the DN riser
    cap = mim(cell, -riser.x0 + 1.45, node.cy - 1.6, 3.2, 3.2)
    rect(cell, "met4", Box(node.x0, node.cy - 0.3, cap["top"].x0 + 0.5, node.cy + 0.3))
    plate = cap["bottom"]
    rect(cell, "met3", Box(plate.x1 - 1.0, plate.y1 - 0.2, plate.x1, QE_RAIL[1]))
    via(cell, Box(plate.x1 - 1.0, QE_RAIL[0], plate.x1, QE_RAIL[1]), "met3", "met4")

    # ports
    label(cell, "met4", Box(-QE_EDGE, QE_RAIL[0], -QE_EDGE + 1.5, QE_RAIL[1]), "DP")
    label(cell, "met4", Box(QE_EDGE - 1.5, QE_RAIL[0], QE_EDGE, QE_RAIL[1]), "DN")
    label(cell, "met2", Box(-QE_EDGE, bias.y0, -QE_EDGE + 1.5, bias.y1), "VBT")
    label(cell, "met1", Box(-QE_EDGE, strip.y0, QE_EDGE, strip.y1), "VSS")
    return cell


# tuning bank and gain control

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


def side_box(side, u0, y0, u1, y1):
    """Box by its distance from the centre line; side -1 is the P half, +1 the N half."""
    return Box(side * u0, y0, side * u1, y1)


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
    rect(cell, "met3", side_box(side, u0 - 0.2, y0 - 0.2, u1 + 0.2, y1 + 0.2))
    rect(cell, "met4", side_box(side, u0 + 0.2, y0 + 0.2, u1 - 0.2, y1 - 0.2))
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
        label(cell, "met4", side_box(side, strap_u, 0, half, height), name)

    # supply straps
    tap(cell, Box(-half + 0.13, 0.13, half - 0.13, 0.58), "p")
    label(cell, "met1", Box(-half, 0, half, 0.58), "VSS")

    for side in (-1, 1):
        # one implant over the resistor group and the substrate tap, to avoid slivers
        rect(cell, "psdm", side_box(side, resistor[0] - 0.2, 0, resistor[-1] + 0.55, height - 0.2))

        # fixed plate, its bottom plate crosses to the other side
        u0, y0, u1, y1 = plate(cell, side, plan["fixed"])
        rect(cell, "met4", side_box(side, u1 - 0.7, y1 - 1.7, half, y1 - 0.2))
        band = (y1 - 1.3, y1 - 0.3) if side < 0 else (y0 + 0.3, y0 + 1.3)
        rect(cell, "met3", side_box(side, u0, band[0], -1.5, band[1]))
        via(cell, side_box(side, -0.5, band[0], -1.5, band[1]), "met3", "met4")
        rect(cell, "met4", side_box(side, -0.5, band[0], -(u0 + 0.7), band[1]))

        for bit in range(BITS):
            u0, y0, u1, y1 = plate(cell, side, plan[bit])

            # top plates to the strap
            rect(cell, "met4", side_box(side, u1 - 0.7, y1 - 1.7, half, y1 - 0.2))

            # bottom plate to the top of its bias resistor
            left = resistor[bit] if side > 0 else -resistor[bit] - 0.35
            ends = poly_resistor(cell, left, resistor_y, 0.35, BIAS_LENGTH)
            rect(cell, "met3", side_box(side, u1, y0, gap[bit] + 0.185, y0 + 0.5))
            track = top_track[bit]
            via(cell, side_box(side, gap[bit] - 0.185, y0 + 0.065, gap[bit] + 0.185, y0 + 0.435), "met2", "met3")
            rect(cell, "met2", side_box(side, gap[bit] - 0.16, y0 + 0.065, gap[bit] + 0.16, track + 0.32))
            rect(cell, "met2", side_box(side, gap[bit] - 0.16, track, resistor[bit] + 0.335, track + 0.32))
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
    lows, mids = [], []
    for bit in range(BITS):
        units = 2 ** bit
        fingers = max(1, units // 2)
        y0 = min(y for _, y, _ in plan[bit])
        y1 = max(y + size for _, y, size in plan[bit])
        centre = snap((y0 + y1) / 2)
        switch = turned(cell, 0, centre, "n", SWITCH * units, 0.15, fingers)
        for side, bar in ((-1, switch["drain"]), (1, switch["source"])):
            rect(cell, "met3", side_box(side, bar.cx * side, bar.y0, CENTRE + 0.1, bar.y1))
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
        p = mos(cell, x, 3.76, "p", 1.0, 0.35, 1, lvt=True)
        lows.append(n["source"])
        mids.append(p["drain"])
        for device in (n, p):
            via(cell, landing_box(device["gate"]), "met1", "met2")
        output = rect(cell, "met1", Box(n["drain"].x0, p["source"].y0, x + 1.6, n["drain"].y1))
        track = complement_track[bit]
        column = Box(x + 1.23, track, x + 1.55, output.y1)
        via(cell, Box(column.x0, output.cy - 0.16, column.x1, output.cy + 0.16), "met1", "met2")
        rect(cell, "met2", column)
        via(cell, Box(column.x0 - 0.025, track, column.x1 + 0.025, track + 0.37), "met2", "met3")
        span = resistor[bit] + 0.175 + 0.185
        rect(cell, "met3", Box(-span, track, span, track + 0.37))

    # inverter wells on VDD
    rect(cell, "nwell", Box(-10.5, 3.5, 10.5, 6.2))
    tap(cell, Box(-10.3, 5.5, 10.3, 5.95), "n")
    label(cell, "met1", Box(-half, 5.5, half, 5.95), "VDD")

    # nfet sources on VLO, along their bars and in over the bias resistor bodies
    bar = lows[0]
    rect(cell, "met1", Box(-11.0, bar.y0, max(box.x1 for box in lows), bar.y1))
    rect(cell, "met1", Box(-11.0, bar.y0, -10.7, 3.9))
    rect(cell, "met1", Box(-half, 3.6, -10.7, 3.9))
    label(cell, "met1", Box(-half, 3.6, -half + 1.0, 3.9), "VLO")

    # pfet sources on VMID, a met3 line under the VDD strip
    bar = mids[0]
    line = Box(-half + 0.1, bar.y1 - 0.37, max(box.x1 for box in mids) - 0.05, bar.y1)
    for bar in mids:
        via(cell, Box(bar.x1 - 0.42, line.y0, bar.x1 - 0.05, line.y1), "met1", "met3")
    rect(cell, "met3", line)
    via(cell, Box(line.x0, line.y0, line.x0 + 0.37, line.y1), "met1", "met3")
    label(cell, "met1", Box(-half, line.y0, line.x0 + 0.37, line.y1), "VMID")
    return cell


# gain control

COUPLING = 22.4       # coupling mim side, 1 pF
SHUNT_LENGTH = 1.0    # series poly
FEED_LENGTH = 10.0    # gate feed
HOLD_LENGTH = 53.0    # switch node bias resistors
HOLD_X = 27.4         # their centre lines, in the channels outside the tank rails


def gainctl(lib):
    cell = lib.new_cell("lna_gainctl")
    rect(cell, "boundary", Box(-21.5, 0, 21.5, 32.3))

    # switch row in one well: gate feed, switch, series poly
    rect(cell, "nwell", Box(-20.8, 0.02, 11.2, 8.0))
    tap(cell, Box(-20.6, 0.2, 11.0, 0.65), "n")
    label(cell, "met1", Box(-21.5, 0.2, 21.5, 0.65), "VDD")
    switch = mos(cell, -4.0, 2.2, "p", 80, 0.15, 16)
    pad = switch["gate"]
    feed = poly_resistor_across(cell, pad.x0 - 0.27 - 2 * RES_HEAD - FEED_LENGTH, pad.cy - 0.175, 0.35, FEED_LENGTH)
    diff = switch["diff"]
    series = poly_resistor(cell, diff.x1 + 0.53, 1.2 + RES_HEAD, 5.73, SHUNT_LENGTH)
    # one implant from the switch over the series poly, to avoid a sliver between them
    rect(cell, "psdm", Box(diff.x1, diff.y0 - 0.125, diff.x1 + 0.6, series["outline"].y1))

    # gate feed: HG from the left edge, GS onto the switch gate pad
    rect(cell, "met1", Box(feed["right"].x1 - 0.2, pad.y0, pad.x0 + 0.1, pad.y1))
    rect(cell, "met1", Box(-21.5, pad.y0, feed["left"].x0 + 0.6, pad.y1))
    label(cell, "met1", Box(-21.5, pad.y0, -20.5, pad.y1), "HG")

    # switch source on the series poly (NS)
    source = switch["source"]
    rect(cell, "met1", Box(source.x1 - 0.1, source.y0, series["bottom"].x0 + 0.6, source.y1))

    # coupling mims, top plates under the tank rails, bottom plates on the switch nodes
    left = mim(cell, -2.1 - COUPLING, 9.5, COUPLING, COUPLING)
    right = mim(cell, 2.1, 9.5, COUPLING, COUPLING)
    label(cell, "met4", Box(left["top"].x0, left["top"].y0, left["top"].x0 + 2.8, left["top"].y1), "DP")
    label(cell, "met4", Box(right["top"].x1 - 2.8, right["top"].y0, right["top"].x1, right["top"].y1), "DN")

    # switch drain up to NP, series poly head up to NN
    drain = switch["drain"]
    near = via(cell, Box(drain.x0, drain.y0, drain.x0 + 2.0, drain.y1), "met1", "met3")
    rect(cell, "met3", Box(near.x0, near.y0, near.x1, left["bottom"].y0 + 0.5))
    head = series["top"]
    far = via(cell, Box(head.x0 + 0.4, head.y0 + 0.3, head.x1 - 0.4, head.y1 - 0.3), "met1", "met3")
    rect(cell, "met3", Box(far.x0, far.y0, far.x1, right["bottom"].y0 + 0.5))

    # switch nodes held at VHI by long poly in the channels, top ends beside the bottom plates
    feet = []
    for side, plate in ((-1, left), (1, right)):
        hold = poly_resistor(cell, side * HOLD_X - 0.175, left["capm"].y0 - HOLD_LENGTH, 0.35, HOLD_LENGTH)
        head = hold["top"]
        landing = via(cell, Box(head.cx - 0.185, head.y0 + 0.4, head.cx + 0.185, head.y0 + 1.1), "met1", "met3")
        edge = plate["bottom"].x0 + 0.5 if side < 0 else plate["bottom"].x1 - 0.5
        rect(cell, "met3", Box(min(landing.x0, edge), landing.y0, max(landing.x1, edge), landing.y1))
        foot = hold["bottom"]
        feet.append(via(cell, Box(foot.cx - 0.185, foot.y0 + 0.4, foot.cx + 0.185, foot.y0 + 1.2), "met1", "met3"))
    # one VHI pin; the core feeds the N side's foot as its mirror image
    label(cell, "met3", feet[0], "VHI")
    return cell


# reference ladder

LADDER_UNITS = 10
LADDER_LENGTH = 17.7


def ladder(lib):
    cell = lib.new_cell("lna_ladder")
    units = [poly_resistor(cell, unit * RES_PITCH, RES_HEAD, 0.35, LADDER_LENGTH) for unit in range(LADDER_UNITS)]
    # one implant over the group, to avoid slivers between the units
    rect(cell, "psdm", Box(-0.2, -0.2, (LADDER_UNITS - 1) * RES_PITCH + 0.55, 2 * RES_HEAD + LADDER_LENGTH + 0.2))

    # units in series, joined at alternate ends: VDD at the first foot, the cut switch at the last
    joint = {}
    for unit in range(LADDER_UNITS - 1):
        end = "top" if unit % 2 == 0 else "bottom"
        first, second = units[unit][end], units[unit + 1][end]
        joint[unit + 1] = rect(cell, "met1", Box(first.x0, first.y0, second.x1, first.y1))

    # taps after 2, 5 and 8 units; each leaves at the bottom edge on met2
    feet = {"VDD": units[0]["bottom"], "VHI": joint[2], "VLO": joint[8]}
    for name, head in feet.items():
        landing = via(cell, Box(head.cx - 0.16, head.y0 + 0.2, head.cx + 0.16, head.y0 + 0.52), "met1", "met2")
        rect(cell, "met2", Box(landing.x0, -1.0, landing.x1, landing.y1))
        label(cell, "met2", Box(landing.x0, -1.0, landing.x1, -0.6), name)
    head = joint[5]
    landing = via(cell, Box(head.cx - 0.16, head.y1 - 0.6, head.cx + 0.16, head.y1 - 0.28), "met1", "met2")
    column = LADDER_UNITS * RES_PITCH + 0.5
    rect(cell, "met2", Box(landing.x0, landing.y0, column + 0.16, landing.y1))
    rect(cell, "met2", Box(column - 0.16, -1.0, column + 0.16, landing.y1))
    label(cell, "met2", Box(column - 0.16, -1.0, column + 0.16, -0.6), "VMID")

    # cut switch beyond the VMID column, drain on the last foot, its own substrate tap on the source bar;
    # EN and VSS leave at the bottom edge
    cut = mos(cell, column + 1.1, 0.6, "n", 1.0, 0.15, 1)
    head = units[-1]["bottom"]
    rect(cell, "met1", Box(head.x0, cut["drain"].y0, cut["drain"].x0, cut["drain"].y1))
    source = cut["source"]
    strip = tap(cell, Box(source.x1 + 0.33, source.y0, source.x1 + 0.78, cut["diff"].y1), "p")
    rect(cell, "met1", Box(source.x1, source.y0, strip.x0, source.y1))
    for name, x, y in (("EN", cut["gate"].cx, cut["gate"].cy), ("VSS", source.x1 - 0.35, source.cy)):
        landing = via(cell, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", "met2")
        rect(cell, "met2", Box(landing.x0, -1.0, landing.x1, landing.y1))
        label(cell, "met2", Box(landing.x0, -1.0, landing.x1, -0.6), name)
    return cell


# bias

def bias(lib):
    cell = lib.new_cell("lna_bias")

    # current-source row: legs, reference diode, fixed leg, replica, then the power-down nfets
    x = 0.0
    row = {}
    for name, width, length, fingers in (("MB2", 2, 1, 1), ("MB3", 4, 1, 1), ("MB4", 8, 1, 2),
                                         ("MB0", 8, 1, 2), ("MB1", 15, 1, 3), ("MR", 8, 0.15, 4),
                                         ("MEN", 0.42, 0.15, 1), ("MDC", 0.42, 0.15, 1), ("MDI", 0.42, 0.15, 1)):
        row[name] = mos(cell, x, 0, "n", width, length, fingers)
        x = row[name]["diff"].x1 + 1.2
    left = row["MB2"]["outline"].x0
    right = row["MR"]["outline"].x1
    east = row["MDI"]["outline"].x1
    ground = Box(left - 4.0, -1.7, east, -1.29)
    tap(cell, ground, "p")
    rect(cell, "met1", Box(left, ground.y0, east, row["MR"]["source"].y1))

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
    supply = Box(mp1["outline"].x0, supply_y, row["MDC"]["outline"].x1, supply_y + 0.41)
    tap(cell, supply, "n")
    rect(cell, "nwell", Box(supply.x0 - 0.18, supply.y0 - 0.18, supply.x1 + 0.18, mp2["diff"].y1 + 0.18))
    rect(cell, "met1", Box(supply.x0, supply.y0, supply.x1, mp1["source"].y1))

    # power-down pfets hung from the tap, upper bars on VDD, in a well joined to the tap's
    for name, below in (("MEP", "MEN"), ("MDS", "MDC")):
        row[name] = mos(cell, row[below]["diff"].x0, supply_y - 0.84 - 0.6, "p", 0.84, 0.15, 1)
    rect(cell, "nwell", Box(row["MEP"]["diff"].x0 - 0.18, row["MEP"]["diff"].y0 - 0.18,
                            row["MDS"]["diff"].x1 + 0.18, supply.y0))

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

    # power-down: EN up from the bottom edge to the inverter on met3, and on met2 across to the sum pull-up
    men, mep, mdc, mdi, mds = (row[name] for name in ("MEN", "MEP", "MDC", "MDI", "MDS"))
    enable_x = men["gate"].cx
    wire(cell, "met2", enable_x, ground.y0 - 0.5, enable_x, men["gate"].cy)
    for device in (men, mep):
        landing(cell, enable_x, device["gate"].cy, "met3")
    wire(cell, "met3", enable_x, men["gate"].cy, enable_x, mep["gate"].cy)
    landing(cell, mds["gate"].cx, mds["gate"].cy)
    wire(cell, "met2", enable_x, mep["gate"].cy, mds["gate"].cx, mds["gate"].cy)

    # ENB: inverter output joined on met3, down the nfet's right side to the hold gates, out east on met2
    inverter_x = men["drain"].x1 - 0.19
    for bar in (men["drain"], mep["source"]):
        landing(cell, inverter_x, bar.cy, "met3")
    wire(cell, "met3", inverter_x, men["drain"].cy, inverter_x, mep["source"].cy)
    rect(cell, "met1", Box(men["drain"].x1 - 0.23, men["gate"].y0, men["drain"].x1, men["drain"].y1))
    rect(cell, "met1", Box(men["drain"].x1 - 0.23, mdc["gate"].y0, mdc["gate"].x1, mdc["gate"].y1))
    for device in (mdc, mdi):
        landing(cell, device["gate"].cx, device["gate"].cy)
    hold_x = east + 1.0
    wire(cell, "met2", mdc["gate"].cx, mdc["gate"].cy, hold_x, mdc["gate"].cy)

    # holds: VBCG through the replica's drain bar, IREF on met2 to the diode's landing, SUM to the mirror gates
    bar = mdc["drain"]
    rect(cell, "met1", Box(bar.x0, bar.y0, bar.x0 + 0.3, replica["drain"].y1))
    rect(cell, "met1", Box(replica["drain"].x1, replica["drain"].y0, bar.x0 + 0.3, replica["drain"].y1))
    bar = mdi["drain"]
    landing(cell, bar.x1 - 0.2, bar.cy)
    wire(cell, "met2", bar.x1 - 0.2, bar.cy, bar.x1 - 0.2, diode.cy)
    wire(cell, "met2", diode.x0 + 0.4, diode.cy, bar.x1 - 0.2, diode.cy)
    bar = mds["source"]
    landing(cell, bar.x1 - 0.2, bar.cy)
    wire(cell, "met2", bar.x1 - 0.2, bar.cy, bar.x1 - 0.2, gate_y)
    wire(cell, "met2", mp2["gate"].cx, gate_y, bar.x1 - 0.2, gate_y)

    # ports
    label(cell, "met1", ground, "VSS")
    label(cell, "met1", supply, "VDD")
    label(cell, "met2", Box(head.cx - 0.16, iref_y - 0.16, head.cx + 0.16, iref_y + 0.16), "IREF")
    label(cell, "met1", resistor["top"], "VBT")
    label(cell, "met3", Box(vbcg_x - 0.16, output.cy - 2.0, vbcg_x + 0.16, output.cy - 1.0), "VBCG")
    label(cell, "met2", Box(enable_x - 0.16, ground.y0 - 0.8, enable_x + 0.16, ground.y0 - 0.4), "EN")
    label(cell, "met2", Box(hold_x - 0.16, mdc["gate"].cy - 0.16, hold_x + 0.16, mdc["gate"].cy + 0.16), "ENB")
    # trim inputs leave through the bottom edge on met3, over the iref line and the tap
    for name, port in (("MS2", "B0"), ("MS3", "B1"), ("MS4", "B2")):
        pad = switch[name]["gate"]
        landing(cell, pad.cx, pad.cy, "met3")
        wire(cell, "met3", pad.cx, pad.cy, pad.cx, ground.y0 - 0.5)
        label(cell, "met3", Box(pad.cx - 0.16, ground.y0 - 0.8, pad.cx + 0.16, ground.y0 - 0.4), port)
    return cell


# decoupling

DECAP_ROWS = 8
DECAP_WIDTH = 180
DECAP_LENGTH = 2
DECAP_FINGERS = 18
DAMPER_WIDTH = 3.0
DAMPER_LENGTH = 28.0


def decap(lib):
    cell = lib.new_cell("lna_decap")
    plates, grounds = [], []
    y = 0.0
    for row in range(DECAP_ROWS):
        device = mos(cell, 0, y, "n", DECAP_WIDTH, DECAP_LENGTH, DECAP_FINGERS, tied=True)
        bar = device["drain"]
        strip = tap(cell, Box(bar.x0, bar.y1 + 0.1, bar.x1, bar.y1 + 0.51), "p")
        rect(cell, "met1", Box(bar.x0, bar.y0, bar.x1, strip.y1))
        plates.append(device["gate"])
        grounds.append(strip)
        y = strip.y1 + 0.75

    # plates joined on met2 at the left end, ground at the right end
    left = plates[0].x0
    rect(cell, "met2", Box(left, plates[0].y0, left + 1.0, plates[-1].y1))
    for plate in plates:
        via(cell, Box(left, plate.y0, left + 1.0, plate.y1), "met1", "met2")
    right = grounds[0].x1
    ground = rect(cell, "met2", Box(right - 1.0, grounds[0].y0, right, grounds[-1].y1))
    for strip in grounds:
        via(cell, Box(right - 1.0, strip.y0, right, strip.y1), "met1", "met2")

    # damping resistor beside the plate strap, supply end at the top
    body = Box(left - 1.5 - DAMPER_WIDTH, plates[0].y1 + 1.0, left - 1.5, plates[0].y1 + 1.0 + DAMPER_LENGTH)
    low, high = metal_resistor(cell, body)
    via(cell, low, "met1", "met2")
    rect(cell, "met2", Box(low.x0, low.y0, left + 1.0, low.y1))
    label(cell, "met1", high, "VDD")
    label(cell, "met2", ground, "VSS")
    return cell


# core

BLOCKS = {
    "lna_cgpair": cgpair, "lna_qenh": qenh, "lna_bank": bank, "lna_gainctl": gainctl,
    "lna_bias": bias, "lna_ladder": ladder, "lna_decap": decap,
}
METAL = {number: name for name, (number, _) in PIN.items()}
PLACE = {
    "lna_cgpair": (0.0, 0.0),
    "lna_qenh": (0.0, 48.0),
    "lna_bank": (0.0, 66.5),
    "lna_gainctl": (0.0, 126.0),
    "lna_bias": (-79.3, 52.0),
    "lna_ladder": (-52.0, 74.0),
    "lna_decap": (43.5, 67.5),
}
RAIL = (21.5, 25.5)
VSS_STRAP = (30.0, 33.0)
VDD_STRAP = (35.0, 38.0)
EDGE = 86.0


def ports(cell, offset):
    """Port boxes of a placed block: the pin shape under each label, moved by offset."""
    found = {}
    for text in cell.labels:
        for polygon in cell.polygons:
            if polygon.datatype != 16 or polygon.layer != text.layer:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
                found[text.text] = (METAL[text.layer], Box(x0, y0, x1, y1).moved(*offset))
    return found


def core(lib):
    top = lib.new_cell("lna_core")
    blocks = {name: draw(lib) for name, draw in BLOCKS.items()}
    pin, metal = {}, {}
    for name, cell in blocks.items():
        top.add(gdstk.Reference(cell, PLACE[name]))
        found = ports(cell, PLACE[name])
        pin[name] = {port: box for port, (_, box) in found.items()}
        metal[name] = {port: layer for port, (layer, _) in found.items()}
    pair, qenh, bank, gain = pin["lna_cgpair"], pin["lna_qenh"], pin["lna_bank"], pin["lna_gainctl"]
    bias, decap, ladder = pin["lna_bias"], pin["lna_decap"], pin["lna_ladder"]
    pins = []
    summit = decap["VSS"].y1 + 0.5

    # tank rails from the cascode drains to the output pins
    for sign, net in ((-1, "DP"), (1, "DN")):
        rail = rect(top, "met4", Box(sign * RAIL[0], pair[net].y0, sign * RAIL[1], summit))
        stub = qenh[net]
        rect(top, "met4", Box(min(stub.x0, rail.x0), stub.y0, max(stub.x1, rail.x1), stub.y1))
        stub = gain[net]
        rect(top, "met4", Box(min(stub.x0, rail.x0), stub.y0, max(stub.x1, rail.x1), stub.y1))
        pins.append(("met4", Box(rail.x0, summit - 2.0, rail.x1, summit), "OUTP" if net == "DP" else "OUTN"))

    # supply straps on both sides, vss on met2 and vdd on met3
    for sign in (-1, 1):
        ground = rect(top, "met2", Box(sign * VSS_STRAP[0], pair["VSS"].y0, sign * VSS_STRAP[1], summit))
        supply = rect(top, "met3", Box(sign * VDD_STRAP[0], pair["VDD"].y0, sign * VDD_STRAP[1], summit))
        via(top, Box(ground.x0, pair["VSS"].y0, ground.x1, pair["VSS"].y1), "met1", "met2")
        via(top, Box(supply.x0, pair["VDD"].y0, supply.x1, pair["VDD"].y1), "met2", "met3")
        for strip, net in ((bank["VSS"], "VSS"), (bank["VDD"], "VDD"), (gain["VDD"], "VDD")):
            strap = ground if net == "VSS" else supply
            far = strap.x1 if sign < 0 else strap.x0
            rect(top, "met1", Box(min(strip.x0, far), strip.y0, max(strip.x1, far), strip.y1))
            via(top, Box(strap.x0, strip.y0, strap.x1, strip.y1), "met1", "met2" if net == "VSS" else "met3")
    pins.append(("met2", Box(-VSS_STRAP[1], summit - 2.0, -VSS_STRAP[0], summit), "VSS"))
    pins.append(("met3", Box(-VDD_STRAP[1], summit - 2.0, -VDD_STRAP[0], summit), "VDD"))

    # q-enhancement ground onto the pair's tap strip
    rect(top, "met1", Box(qenh["VSS"].x0, pair["VSS"].y0, qenh["VSS"].x1, qenh["VSS"].y1))

    # bias supplies
    strip = bias["VSS"]
    rect(top, "met1", Box(strip.x0, strip.y0, -VSS_STRAP[0], strip.y1))
    via(top, Box(-VSS_STRAP[1], strip.y0, -VSS_STRAP[0], strip.y1), "met1", "met2")
    strip = bias["VDD"]
    rect(top, "met1", Box(strip.x0, strip.y0, -VDD_STRAP[0], strip.y1))
    via(top, Box(-VDD_STRAP[1], strip.y0, -VDD_STRAP[0], strip.y1), "met1", "met3")

    # decoupling: damped plate from the right vdd strap, ground along its top
    head = decap["VDD"]
    rect(top, "met1", Box(VDD_STRAP[0], head.y0, head.x1, head.y1))
    via(top, Box(VDD_STRAP[0], head.y0, VDD_STRAP[1], head.y1), "met1", "met3")
    rail = decap["VSS"]
    rect(top, "met2", Box(VSS_STRAP[0], rail.y1 - 0.5, rail.x1, rail.y1))

    # gate bias of the pair from the replica, down the bias block's right side
    column = bias["VBCG"]
    line = pair["VBCG"]
    # the last step down is on met2, because met3 must keep clear of the Cc plates below
    landing = line.cy + 1.4
    wire(top, "met3", column.cx, column.cy, column.cx, landing)
    via(top, Box(column.cx - 0.2, landing - 0.2, column.cx + 0.2, landing + 0.2), "met2", "met3")
    wire(top, "met2", column.cx, landing, column.cx, line.cy)

    # tail bias, from the top of the filter resistor across to the q-enhancement tail
    head = bias["VBT"]
    drop = -VSS_STRAP[0] + 1.75
    wire(top, "met1", head.cx, head.cy, drop, head.cy)
    via(top, Box(drop - 0.2, head.cy - 0.2, drop + 0.2, head.cy + 0.2), "met1", "met2")
    gate = qenh["VBT"]
    wire(top, "met2", drop, head.cy, drop, gate.cy)
    wire(top, "met2", drop, gate.cy, gate.cx, gate.cy)

    # left-edge pins: reference current, bias code, gain mode
    pad = bias["IREF"]
    wire(top, "met2", -EDGE, pad.cy, pad.cx, pad.cy)
    pins.append(("met2", Box(-EDGE, pad.cy - 0.2, -EDGE + 1.0, pad.cy + 0.2), "IREF"))
    for index, name in enumerate(("B2", "B1", "B0")):
        pad = bias[name]
        level = pair["VSS"].y1 + 1.1 + 0.8 * index
        wire(top, "met3", pad.cx, pad.cy, pad.cx, level)
        wire(top, "met3", -EDGE, level, pad.cx, level)
        pins.append(("met3", Box(-EDGE, level - 0.2, -EDGE + 1.0, level + 0.2), name))
    pad = gain["HG"]
    rect(top, "met1", Box(-EDGE, pad.y0, pad.x1, pad.y1))
    pins.append(("met1", Box(-EDGE, pad.cy - 0.2, -EDGE + 1.0, pad.cy + 0.2), "HG"))

    # enable under the bias block to the inverter and on to the ladder's cut switch
    level = pair["VSS"].y1 + 1.1 + 0.8 * 3
    pad = bias["EN"]
    wire(top, "met2", pad.cx, pad.cy, pad.cx, level)
    foot = ladder["EN"]
    wire(top, "met2", -EDGE, level, foot.cx, level)
    wire(top, "met2", foot.cx, level, foot.cx, foot.cy)
    pins.append(("met2", Box(-EDGE, level - 0.2, -EDGE + 1.0, level + 0.2), "EN"))

    # tail bias hold beside its drop, gate on ENB from the bias block across both supply straps on met1
    strip = bias["VSS"]
    hold = mos(top, drop + 1.75, strip.y1 + 1.29, "n", 0.42, 0.15, 1)
    source = hold["source"]
    rect(top, "met1", Box(-VSS_STRAP[0], strip.y0, source.x1, strip.y1))
    rect(top, "met1", Box(source.x0, strip.y0, source.x1, source.y0))
    bar = hold["drain"]
    via(top, Box(bar.x0, bar.cy - 0.16, bar.x0 + 0.32, bar.cy + 0.16), "met1", "met2")
    wire(top, "met2", drop, bar.cy, bar.x0 + 0.16, bar.cy)
    pad = bias["ENB"]
    via(top, pad, "met1", "met2")
    wire(top, "met1", pad.cx, pad.cy, hold["gate"].cx, pad.cy)

    # ladder taps down to tracks that cross the supply straps on met1, beside the bank's own supplies
    vhi = Box(-HOLD_X - 0.185, bank["VSS"].y1 + 0.42, -HOLD_X + 0.185, bank["VSS"].y1 + 0.74)
    tracks = {"VSS": (bank["VSS"], -VSS_STRAP[1]), "VHI": (vhi, vhi.x1), "VLO": (bank["VLO"], bank["VLO"].x1),
              "VMID": (bank["VMID"], bank["VMID"].x1), "VDD": (bank["VDD"], -VDD_STRAP[1])}
    for name, (track, end) in tracks.items():
        foot = ladder[name]
        rect(top, "met2", Box(foot.x0, track.y0, foot.x1, foot.y1))
        via(top, Box(foot.x0, track.y0, foot.x1, track.y1), "met1", "met2")
        rect(top, "met1", Box(foot.x0, track.y0, end, track.y1))

    # VHI up both channels to the switch node resistors, crossing below the bank on met3
    via(top, vhi, "met1", "met3")
    crossing = Box(-HOLD_X - 0.185, qenh["DN"].y1 + 1.8, HOLD_X + 0.185, qenh["DN"].y1 + 2.17)
    rect(top, "met3", crossing)
    for foot in (gain["VHI"], flip(gain["VHI"])):
        rect(top, "met3", Box(foot.x0, crossing.y0, foot.x1, foot.y1))

    # right-edge pins: frequency code, under the bank
    for index, name in enumerate(("F3", "F2", "F0", "F1")):
        pad = bank[name]
        level = qenh["DN"].y1 + 1.4 + 0.8 * index
        wire(top, "met2", pad.cx, pad.y1, pad.cx, level)
        via(top, Box(pad.cx - 0.2, level - 0.2, pad.cx + 0.2, level + 0.2), "met1", "met2")
        wire(top, "met1", pad.cx, level, EDGE, level)
        pins.append(("met1", Box(EDGE - 1.0, level - 0.2, EDGE, level + 0.2), name))

    # input pins on the pair's bottom edge
    for name in ("RFP", "RFN", "SP", "SN"):
        pins.append((metal["lna_cgpair"][name], pair[name], name))

    # one flat cell carrying only the core's own pins
    top.flatten()
    top.remove(*top.labels)
    top.remove(*[polygon for polygon in top.polygons if polygon.datatype == 16])
    for layer, box, name in pins:
        label(top, layer, box, name)
    return top


def write(path):
    lib = gdstk.Library()
    top = core(lib)
    out = gdstk.Library()
    out.add(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(path)


# gate resistance of the RF devices

GATE_LIMIT_OHM = 10.0
GATE_CORNERS = ("nominal", "res_high", "res_low")


def gate_resistances(lib, corners=GATE_CORNERS):
    """Each recorded device's gate network (ohm) at each resistance corner of Magic's tech file."""
    if not GATES:
        raise gate_network.GateError("no RF device has been drawn")
    cells = {cell.name: cell for cell in lib.cells}
    sheets = {corner: gate_network.sheet_values(corner) for corner in corners}
    shapes = {}
    results = {}
    for name, record in GATES.items():
        if record["cell"] not in shapes:
            shapes[record["cell"]] = gate_network.shapes_of(cells[record["cell"]])
        window = record["window"]
        ports = [(layer, (box.x0, box.y0, box.x1, box.y1)) for layer, box in record["ports"]]
        result = {}
        for corner in corners:
            found = gate_network.gate_resistance(shapes[record["cell"]], ports, sheets[corner],
                                                 window=(window.x0, window.y0, window.x1, window.y1))
            result[corner] = found["ohm"]
        result.update(fingers=found["fingers"], gate_area_um2=found["gate_area_um2"], cuts=found["cuts"])
        results[name] = result
    return results


def over_limit(results, corner="res_high", limit=GATE_LIMIT_OHM):
    return [name for name, result in results.items() if not result[corner] <= limit]


def report_gates():
    lib = gdstk.Library()
    GATES.clear()
    core(lib)
    results = gate_resistances(lib)
    print(f"{'device':8s}{'fingers':>8s}{'gate um2':>10s}" + "".join(f"{corner:>10s}" for corner in GATE_CORNERS))
    for name, result in results.items():
        print(f"{name:8s}{result['fingers']:8d}{result['gate_area_um2']:10.2f}"
              + "".join(f"{result[corner]:10.2f}" for corner in GATE_CORNERS))
    failing = over_limit(results)
    if failing:
        print(f"over {GATE_LIMIT_OHM:g} ohm at res_high: {', '.join(failing)}", file=sys.stderr)
        return 1
    print(f"every RF gate within {GATE_LIMIT_OHM:g} ohm at res_high (ohm, Magic's sheet values)")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments == ["--gates"]:
        try:
            sys.exit(report_gates())
        except (gate_network.GateError, OSError) as error:
            print(f"gate resistance: {error}", file=sys.stderr)
            sys.exit(1)
    write(arguments[0] if arguments else "build/gds/lna_core.gds")
