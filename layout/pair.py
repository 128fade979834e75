"""Draws the input pair and the Q-enhancement pair: python3 layout/pair.py [build/pair]"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import Box, label, mim, mos, poly_resistor, rect, tap, via  # noqa: E402


def mirrored(cell, half):
    """Copies the P half into cell together with its mirror image about x = 0."""
    for polygon in half.polygons:
        cell.add(polygon.copy(), polygon.copy().mirror((0, 0), (0, 1)))


def flip(box):
    return Box(-box.x1, box.y0, -box.x0, box.y1)


def mos_width(length, fingers):
    return 2 * 0.31 + fingers * length + (fingers - 1) * 0.33


def far_gate(cell, device, length):
    """Second gate pad at the right end of a mos() gate strap, mirroring its left pad.

    A wide device fed from one end sees the whole li strap in series with its far fingers,
    so the CG and cascode gates are fed from both ends.
    """
    diff, pad = device["diff"], device["gate"]
    last = diff.x1 - 0.31 - length / 2
    far = Box(diff.x1 + 0.28, pad.y0, diff.x1 + 0.57, pad.y1)
    rect(cell, "li", Box(last, pad.cy - 0.085, far.x1, pad.cy + 0.085))
    rect(cell, "mcon", Box(far.cx - 0.085, pad.cy - 0.085, far.cx + 0.085, pad.cy + 0.085))
    return rect(cell, "met1", far)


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

    # common-gate device and its cascode stacked on the shared D1 bar
    x = -25.0 - mos_width(0.15, 20) / 2
    common_gate = mos(half, x, 34.085, "n", 80, 0.15, 20)
    cascode = mos(half, x, common_gate["drain"].y0 + 1.085, "n", 80, 0.15, 20)

    # source to the bottom plate
    source = common_gate["source"]
    strap = Box(source.x0 + 0.645, source.y1 - 1.0, source.x1 - 0.645, source.y1)
    via(half, strap, "met1", "met3")
    rect(half, "met3", Box(strap.x0, cross_inner["bottom"].y1 - 0.2, strap.x1, strap.y1))

    # gate, fed from the crossing below and from RG1
    pad = common_gate["gate"]
    gate = via(half, Box(pad.x0 - 1.395, pad.cy - 0.3, pad.x0 - 0.695, pad.cy + 0.3), "met1", "met3")
    rect(half, "met1", Box(gate.x1, pad.y0, pad.x1, pad.y1))
    feed = poly_resistor(half, gate.x0 - 1.0, 30.4, 0.35, 4.4)
    head = feed["top"]
    rect(half, "met1", Box(head.x0, head.y0, gate.x1, head.y0 + 0.45))
    rect(half, "met1", Box(gate.x0, gate.y0, gate.x1, head.y0 + 0.45))
    far = far_gate(half, common_gate, 0.15)
    end = via(half, Box(far.x0, pad.cy - 0.2, far.x1 + 0.6, pad.cy + 0.2), "met1", "met2")
    rect(half, "met1", Box(far.x0, pad.y0, end.x1, pad.y1))
    rect(half, "met2", Box(gate.x0, pad.cy - 0.15, end.x1, pad.cy + 0.15))
    bottom = feed["bottom"]
    via(half, Box(bottom.x0, VBCG_LINE[0], bottom.x1, VBCG_LINE[1]), "met1", "met2")

    # cascode gate to the VDD line
    pad = cascode["gate"]
    vdd = Box(pad.x0 - 0.8, pad.cy - 0.2, pad.x0 - 0.2, pad.cy + 0.2)
    via(half, vdd, "met1", "met2")
    rect(half, "met1", Box(vdd.x0, pad.y0, pad.x1, pad.y1))
    far = far_gate(half, cascode, 0.15)
    via(half, Box(far.x0, vdd.y0, far.x1 + 0.6, vdd.y1), "met1", "met2")
    rect(half, "met1", Box(far.x0, pad.y0, far.x1 + 0.6, pad.y1))

    # drain up to the DP pad
    drain = cascode["drain"]
    via(half, Box(drain.x0, drain.y0, drain.x1, drain.y1 + 0.9), "met1", "met4")

    # body tap beside the stack, joined to the top strip
    body = tap(half, Box(drain.x1 + 1.2, source.y0, drain.x1 + 1.7, 45.0), "p")
    rect(half, "met1", Box(body.x0, body.y1, body.x1, 45.4))
    rect(half, "psdm", Box(body.x0 - 0.125, body.y1, body.x1 + 0.125, 45.4))

    mirrored(cell, half)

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
    rect(cell, "met2", Box(-CG_EDGE, vdd.y0, CG_EDGE, vdd.y1))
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


QE_EDGE = 8.0
QE_TRACKS = {"DN": (11.8, 12.1), "DP": (12.6, 12.9)}
QE_RAIL = (13.2, 13.8)


def qenh(lib):
    cell = lib.new_cell("lna_qenh")
    half = gdstk.Cell("lna_qenh_half")
    strip = tap(cell, Box(-QE_EDGE + 0.2, 0.2, QE_EDGE - 0.2, 0.7), "p")

    # tail
    width = mos_width(1.0, 4)
    tail = mos(cell, -width / 2, strip.y1 + 1.485, "n", 20, 1.0, 4)
    rect(cell, "met1", Box(tail["source"].x0, strip.y1, tail["source"].x1, tail["source"].y0))
    pad = tail["gate"]
    bias = via(cell, Box(pad.x0 - 0.8, pad.cy - 0.2, pad.x0 - 0.2, pad.cy + 0.2), "met1", "met2")
    rect(cell, "met1", Box(bias.x0, pad.y0, pad.x1, pad.y1))
    rect(cell, "met2", Box(-QE_EDGE, bias.y0, bias.x1, bias.y1))

    # M3, sources on the tail drain bar; M4 is its mirror image
    pair = mos(half, -1.2, tail["drain"].y0 + 1.085, "n", 2, 0.15, 1)
    pad = pair["gate"]
    gate = via(half, Box(pad.x0 - 0.9, pad.cy - 0.25, pad.x0 - 0.2, pad.cy + 0.25), "met1", "met3")
    rect(half, "met1", Box(gate.x1, pad.y0, pad.x1, pad.y1))
    drain = pair["drain"]
    via(half, Box(drain.x0, drain.y0, drain.x1, drain.y1 + 0.3), "met1", "met3")
    # risers on the outer ends of the drain bars, to keep DP and DN apart
    riser = rect(half, "met3", Box(drain.x0, drain.y0, drain.x0 + 0.6, QE_RAIL[1]))
    via(half, Box(riser.x0, QE_RAIL[0], riser.x1, QE_RAIL[1]), "met3", "met4")
    rect(half, "met4", Box(-QE_EDGE, QE_RAIL[0], riser.x1, QE_RAIL[1]))
    mirrored(cell, half)

    # cross-coupling: each drain reaches the opposite gate on its own track
    for net, side in (("DP", -1), ("DN", 1)):
        track = QE_TRACKS[net]
        start = riser if side == -1 else flip(riser)
        stack = flip(gate) if side == -1 else gate
        for x0, x1 in ((start.x0, start.x1), (stack.x0, stack.x1)):
            via(cell, Box(x0, track[0] - 0.1, x1, track[1] + 0.1), "met2", "met3")
        rect(cell, "met2", Box(min(start.x0, stack.x0), track[0], max(start.x1, stack.x1), track[1]))
        rect(cell, "met3", Box(stack.x0 + 0.1, stack.y0, stack.x1 - 0.1, track[1] + 0.1))

    # snubber: XRS from DP down to NS, XCS from NS across to DN
    snubber = poly_resistor(cell, -6.6, QE_RAIL[1] - 0.2 - 2.08 - 3.1, 1.41, 3.1)
    head = snubber["top"]
    via(cell, Box(head.x0, head.y1 - 0.6, head.x1, head.y1), "met1", "met4")
    head = snubber["bottom"]
    node = via(cell, Box(head.x0, head.cy - 0.4, head.x1, head.cy + 0.4), "met1", "met4")
    cap = mim(cell, 4.3, node.cy - 1.6, 3.2, 3.2)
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


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/pair")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (cgpair, qenh):
        lib = gdstk.Library()
        cell = draw(lib)
        lib.write_gds(str(folder / f"{cell.name}.gds"))
