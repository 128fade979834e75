import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import PIN, Box, label, rect, via  # noqa: E402
import bank as bank_block  # noqa: E402
import bias as bias_block  # noqa: E402
import decap as decap_block  # noqa: E402
import pair as pair_block  # noqa: E402

METAL = {number: name for name, (number, _) in PIN.items()}
PLACE = {
    "lna_cgpair": (0.0, 0.0),
    "lna_qenh": (0.0, 48.0),
    "lna_bank": (0.0, 66.5),
    "lna_gainctl": (-5.1, 127.0),
    "lna_bias": (-79.3, 52.0),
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


def run(cell, layer, x0, y0, x1, y1, width=0.4):
    half = width / 2
    return rect(cell, layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def core(lib):
    top = lib.new_cell("lna_core")
    blocks = {
        "lna_cgpair": pair_block.cgpair(lib), "lna_qenh": pair_block.qenh(lib),
        "lna_bank": bank_block.bank(lib), "lna_gainctl": bank_block.gainctl(lib),
        "lna_bias": bias_block.bias(lib), "lna_decap": decap_block.decap(lib),
    }
    pin = {}
    for name, cell in blocks.items():
        top.add(gdstk.Reference(cell, PLACE[name]))
        pin[name] = {port: box for port, (_, box) in ports(cell, PLACE[name]).items()}
    pair, qenh, bank, gain = pin["lna_cgpair"], pin["lna_qenh"], pin["lna_bank"], pin["lna_gainctl"]
    bias, decap = pin["lna_bias"], pin["lna_decap"]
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
    run(top, "met3", column.cx, column.cy, column.cx, landing)
    via(top, Box(column.cx - 0.2, landing - 0.2, column.cx + 0.2, landing + 0.2), "met2", "met3")
    run(top, "met2", column.cx, landing, column.cx, line.cy)

    # tail bias, from the top of the filter resistor across to the q-enhancement tail
    head = bias["VBT"]
    drop = -VSS_STRAP[0] + 1.75
    run(top, "met1", head.cx, head.cy, drop, head.cy)
    via(top, Box(drop - 0.2, head.cy - 0.2, drop + 0.2, head.cy + 0.2), "met1", "met2")
    gate = qenh["VBT"]
    run(top, "met2", drop, head.cy, drop, gate.cy)
    run(top, "met2", drop, gate.cy, gate.cx, gate.cy)

    # left-edge pins: reference current, bias code, gain mode
    pad = bias["IREF"]
    run(top, "met2", -EDGE, pad.cy, pad.cx, pad.cy)
    pins.append(("met2", Box(-EDGE, pad.cy - 0.2, -EDGE + 1.0, pad.cy + 0.2), "IREF"))
    for index, name in enumerate(("B2", "B1", "B0")):
        pad = bias[name]
        level = pair["VSS"].y1 + 1.1 + 0.8 * index
        run(top, "met3", pad.cx, pad.cy, pad.cx, level)
        run(top, "met3", -EDGE, level, pad.cx, level)
        pins.append(("met3", Box(-EDGE, level - 0.2, -EDGE + 1.0, level + 0.2), name))
    pad = gain["HG"]
    level = gain["VDD"].y1 + 1.5
    jog = pad.x1 + 0.8
    run(top, "met2", pad.cx, pad.cy, jog, pad.cy)
    run(top, "met2", jog, pad.cy, jog, level)
    run(top, "met2", drop, level, jog, level)
    via(top, Box(drop - 0.2, level - 0.2, drop + 0.2, level + 0.2), "met1", "met2")
    run(top, "met1", -EDGE, level, drop, level)
    pins.append(("met1", Box(-EDGE, level - 0.2, -EDGE + 1.0, level + 0.2), "HG"))

    # right-edge pins: frequency code, under the bank
    for index, name in enumerate(("F3", "F2", "F0", "F1")):
        pad = bank[name]
        level = qenh["DN"].y1 + 1.4 + 0.8 * index
        run(top, "met2", pad.cx, pad.y1, pad.cx, level)
        via(top, Box(pad.cx - 0.2, level - 0.2, pad.cx + 0.2, level + 0.2), "met1", "met2")
        run(top, "met1", pad.cx, level, EDGE, level)
        pins.append(("met1", Box(EDGE - 1.0, level - 0.2, EDGE, level + 0.2), name))

    # input pins on the pair's bottom edge
    for name in ("RFP", "RFN", "SP", "SN"):
        layer = "met4" if name.startswith("RF") else "met3"
        pins.append((layer, pair[name], name))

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


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
