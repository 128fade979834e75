import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import Box, label, mos, rect, tap, via  # noqa: E402

DECAP_ROWS = 4
DECAP_COLUMNS = 2
DECAP_WIDTH = 180
DECAP_LENGTH = 2
DECAP_FINGERS = 18
DAMPER_WIDTH = 3.0
DAMPER_LENGTH = 24.0


def metal_resistor(cell, box):
    """res_generic_m1: the marked met1 body is the resistor, its two ends extend beyond."""
    rect(cell, "met1", box.grow(0, 0.5))
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=68, datatype=13))
    return Box(box.x0, box.y0 - 0.5, box.x1, box.y0), Box(box.x0, box.y1, box.x1, box.y1 + 0.5)


def decap(lib):
    cell = lib.new_cell("lna_decap")
    plates, grounds = [], []
    x = 0.0
    for column in range(DECAP_COLUMNS):
        y = 0.0
        for row in range(DECAP_ROWS):
            device = mos(cell, x, y, "n", DECAP_WIDTH, DECAP_LENGTH, DECAP_FINGERS, tied=True)
            bar = device["drain"]
            strip = tap(cell, Box(bar.x0, bar.y1 + 0.1, bar.x1, bar.y1 + 0.51), "p")
            rect(cell, "met1", Box(bar.x0, bar.y0, bar.x1, strip.y1))
            plates.append(device["gate"])
            grounds.append(strip)
            y = strip.y1 + 0.75
        x = device["diff"].x1 + 2.0
    top = y

    # plate and ground straps on met2 at each column's ends
    width = grounds[0].width
    for column in range(DECAP_COLUMNS):
        own = slice(column * DECAP_ROWS, (column + 1) * DECAP_ROWS)
        left = plates[own][0].x0
        strap = Box(left, plates[own][0].y0, left + 1.0, plates[own][-1].y1)
        rect(cell, "met2", strap)
        for plate in plates[own]:
            via(cell, Box(left, plate.y0, left + 1.0, plate.y1), "met1", "met2")
        right = grounds[own][0].x1
        rail = Box(right - 1.0, grounds[own][0].y0, right, grounds[own][-1].y1)
        rect(cell, "met2", rail)
        for strip in grounds[own]:
            via(cell, Box(right - 1.0, strip.y0, right, strip.y1), "met1", "met2")

    # plates joined along the bottom, ground along the top
    first, last = plates[0], plates[-1]
    damp = rect(cell, "met2", Box(first.x0, first.y0 - 2.0, plates[DECAP_ROWS].x0 + 1.0, first.y0 - 1.0))
    for column in range(DECAP_COLUMNS):
        rect(cell, "met2", Box(plates[column * DECAP_ROWS].x0, damp.y0, plates[column * DECAP_ROWS].x0 + 1.0, plates[column * DECAP_ROWS].y1))
    ground = rect(cell, "met2", Box(grounds[0].x0, top, grounds[-1].x1, top + 1.0))
    for column in range(DECAP_COLUMNS):
        strip = grounds[(column + 1) * DECAP_ROWS - 1]
        rect(cell, "met2", Box(strip.x1 - 1.0, strip.y0, strip.x1, ground.y1))

    # damping resistor from the supply to the plates
    body = Box(damp.x0 - 1.0 - DAMPER_WIDTH, damp.y0 + 0.5, damp.x0 - 1.0, damp.y0 + 0.5 + DAMPER_LENGTH)
    low, high = metal_resistor(cell, body)
    rect(cell, "met1", Box(low.x0, low.y0, damp.x0 + 1.0, low.y1))
    via(cell, Box(damp.x0, damp.y0, damp.x0 + 1.0, damp.y1), "met1", "met2")
    label(cell, "met1", high, "VDD")
    label(cell, "met2", ground, "VSS")
    return cell


if __name__ == "__main__":
    library = gdstk.Library()
    decap(library)
    library.write_gds("build/decap/lna_decap.gds")
