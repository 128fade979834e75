import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import Box, label, mos, rect, tap, via  # noqa: E402

DECAP_ROWS = 8
DECAP_WIDTH = 180
DECAP_LENGTH = 2
DECAP_FINGERS = 18
DAMPER_WIDTH = 3.0
DAMPER_LENGTH = 28.0


def metal_resistor(cell, box):
    """res_generic_m1: the marked met1 body is the resistor, its two ends extend beyond."""
    rect(cell, "met1", box.grow(0, 0.5))
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=68, datatype=13))
    return Box(box.x0, box.y0 - 0.5, box.x1, box.y0), Box(box.x0, box.y1, box.x1, box.y1 + 0.5)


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
    damp = rect(cell, "met2", Box(left, plates[0].y0, left + 1.0, plates[-1].y1))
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


if __name__ == "__main__":
    library = gdstk.Library()
    decap(library)
    library.write_gds("build/decap/lna_decap.gds")
