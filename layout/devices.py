import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44), "boundary": (235, 4), "met5res": (72, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, cut space, enclosure below, enclosure above (one value safe in every direction)
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def rect(cell, layer, box):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return box


def cuts(cell, layer, box, space=None):
    """Fills box with as many cuts as fit, centred; box is the area the cuts may use."""
    size, least, _, _ = CUT[layer]
    pitch = size + (space or least)
    columns = max(1, int((box.width - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height - size) / pitch + 1e-6) + 1)
    x = snap(box.cx - ((columns - 1) * pitch + size) / 2)
    y = snap(box.cy - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(cell, layer, Box(x + column * pitch, y + row * pitch,
                                  x + column * pitch + size, y + row * pitch + size))


def via(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with cuts between them."""
    low, high = STACK.index(bottom), STACK.index(top)
    least = max(CUT[VIA_ABOVE[STACK[level]]][0] + 2 * max(CUT[VIA_ABOVE[STACK[level]]][2:])
                for level in range(low, high))
    box = box.grow(max(0.0, (least - box.width) / 2), max(0.0, (least - box.height) / 2))
    for level in range(low, high + 1):
        rect(cell, STACK[level], box)
    for level in range(low, high):
        cut = VIA_ABOVE[STACK[level]]
        margin = max(CUT[cut][2], CUT[cut][3])
        cuts(cell, cut, box.grow(-margin))
    return box


def label(cell, layer, box, name):
    rect(cell, layer, box)
    number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(name, (box.cx, box.cy), layer=number, texttype=texttype))


# devices

SD = 0.33          # diffusion between two gates: licon and its spacing to poly on both sides
SD_END = 0.31      # diffusion beyond the last gate
POLY_OVER = 0.13   # gate end cap past diffusion
GATE_BAR = 0.33    # poly bar that joins the gates, below the diffusion


def mos(cell, x, y, kind, width, length, fingers, tied=False, lvt=False):
    """Multi-finger MOS with its lower-left diffusion corner at (x, y).

    Source and drain alternate, sources at both ends for an even finger count.
    Returns met1 boxes: gate pad, source bar, drain bar, and the device outline.
    A tied device (a MOS capacitor) takes every column up to the drain bar and runs
    met1 along the whole gate strap, which it returns as the gate. An lvt device
    has lvtn over its diffusion, 0.18 um past every gate.
    """
    finger = width / fingers
    pitch = length + SD
    diff = Box(x, y, x + 2 * SD_END + fingers * length + (fingers - 1) * SD, y + finger)
    rect(cell, "diff", diff)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, diff.grow(0.125))
    if kind == "p":
        rect(cell, "nwell", diff.grow(0.18))
    if lvt:
        rect(cell, "lvtn", diff.grow(0.18))

    # gates and the poly bar below
    centres = [x + SD_END + gate * pitch + length / 2 for gate in range(fingers)]
    bar = Box(centres[0] - 0.165, y - 0.155 - GATE_BAR, centres[-1] + 0.165, y - 0.155)
    for centre in centres:
        rect(cell, "poly", Box(centre - length / 2, bar.y0, centre + length / 2, y + finger + POLY_OVER))
    rect(cell, "poly", bar)
    strap = Box(bar.x0, bar.cy - 0.085, bar.x1, bar.cy + 0.085)
    for centre in centres:
        rect(cell, "licon", Box(centre - 0.085, strap.y0, centre + 0.085, strap.y1))
    rect(cell, "npc", Box(bar.x0 - 0.1, bar.y0 - 0.02, bar.x1 + 0.1, bar.y1 + 0.02))

    # gate pad left of the first column, on the li strap
    pad = Box(x - 0.57, strap.cy - 0.145, x - 0.28, strap.cy + 0.145)
    rect(cell, "li", Box(pad.x0, strap.y0, strap.x1 + 0.08, strap.y1))
    rect(cell, "mcon", Box(pad.cx - 0.085, strap.y0, pad.cx + 0.085, strap.y1))
    rect(cell, "met1", pad)

    # source and drain columns
    rows = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    source_bar = Box(x - 0.2, bar.y0 - 0.6, diff.x1 + 0.2, bar.y0 - 0.3)
    drain_bar = Box(x - 0.2, diff.y1 + 0.3, diff.x1 + 0.2, diff.y1 + 0.6)
    for column in range(fingers + 1):
        centre = x + 0.145 + column * pitch
        span = Box(centre - 0.085, y + 0.06, centre + 0.085, y + finger - 0.06)
        first = span.cy - ((rows - 1) * 0.34 + 0.17) / 2
        for row in range(rows):
            rect(cell, "licon", Box(span.x0, first + row * 0.34, span.x1, first + row * 0.34 + 0.17))
        li = rect(cell, "li", Box(span.x0, first - 0.08, span.x1, first + (rows - 1) * 0.34 + 0.17 + 0.08))
        cuts(cell, "mcon", li.grow(0, -0.06))
        if column % 2 == 0 and not tied:
            rect(cell, "met1", Box(centre - 0.115, source_bar.y0, centre + 0.115, li.y1))
        else:
            rect(cell, "met1", Box(centre - 0.115, li.y0, centre + 0.115, drain_bar.y1))
    rect(cell, "met1", drain_bar)
    if tied:
        plate = Box(pad.x0, strap.cy - 0.145, strap.x1 + 0.08, strap.cy + 0.145)
        cuts(cell, "mcon", Box(pad.x1 + 0.2, strap.y0, strap.x1, strap.y1))
        rect(cell, "met1", plate)
        outline = Box(pad.x0, plate.y0, diff.x1 + 0.2, drain_bar.y1)
        return {"gate": plate, "source": drain_bar, "drain": drain_bar, "outline": outline, "diff": diff}
    rect(cell, "met1", source_bar)
    outline = Box(pad.x0, source_bar.y0, diff.x1 + 0.2, drain_bar.y1)
    return {"gate": pad, "source": source_bar, "drain": drain_bar, "outline": outline, "diff": diff}


def mos_width(length, fingers):
    return 2 * 0.31 + fingers * length + (fingers - 1) * 0.33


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


RF_NECK = 0.075    # poly head from the diffusion (poly.4)
RF_LICON = 0.19    # first head contact from the diffusion (licon.14)
RF_NPC = 0.1       # npc past every head contact (licon.15); on the diffusion side this leaves 0.09 to the gate (npc.4)
# head contacts 0.19 um apart: Magic's resistance extraction merges an array at the least spacing into one
# contact joined at its corner, which the cross-check could then not follow
RF_LICON_SPACE = 0.19
RF_GAP = 0.5       # met2 bars kept off the gate straps, whose edges couple to them
RF_BAR = 0.5       # met2 source and drain bars
RF_RING = 0.5      # met1 joining the two straps at each side
RF_VIAS = 2        # via1 rows at the end of a source or drain column


def rf_depths(rows=1):
    """Far edges of a gate head and of its met1 strap, from the diffusion."""
    contacts = RF_LICON + (0.17 + RF_LICON_SPACE) * rows - RF_LICON_SPACE
    return contacts + 0.05, contacts + 0.03


def rf_reach(rows=1):
    """Far edge of a met2 bar, from the diffusion."""
    return rf_depths(rows)[1] + RF_GAP + RF_BAR


def rf_width(length, fingers):
    return 2 * SD_END + fingers * length + (fingers - 1) * SD


def rf_mos(cell, x, y, width, length, fingers, rows=1, flank=0.0, ring=RF_RING, source_end=None, drain_end=None):
    """NMOS for the signal path with its lower-left diffusion corner at (x, y).

    Every finger is contacted at both ends: a poly head above and below the diffusion holds rows of
    licons over its length, under li, an mcon array and a narrow met1 strap, and met1 at both sides
    joins the two straps into a ring. Sources (even columns, both ends for an even finger count)
    leave downward and drains upward on met2 columns, to met2 bars beyond the straps, or only as far
    as source_end and drain_end where a neighbour takes them over. flank widens the heads past the
    outer fingers for more contacts, and ring sets the width of the met1 at the sides.
    """
    if fingers < 1 or not width > 0 or not length > 0 or rows < 1 or flank < 0 or ring < RF_RING:
        raise ValueError(f"no such device: W {width} L {length} fingers {fingers} rows {rows}")
    finger = width / fingers
    if finger < 0.42:
        raise ValueError(f"fingers of {finger:.3f} um are below the 0.42 um of nfet_01v8")
    pitch = length + SD
    diff = rect(cell, "diff", Box(x, y, x + rf_width(length, fingers), y + finger))
    rect(cell, "nsdm", diff.grow(0.125))

    # fingers and the two heads
    centres = [x + SD_END + gate * pitch + length / 2 for gate in range(fingers)]
    depth, strap_depth = rf_depths(rows)
    ring_left = Box(x - 0.2 - ring, diff.y0 - strap_depth, x - 0.2, diff.y1 + strap_depth)
    ring_right = Box(diff.x1 + 0.2, ring_left.y0, diff.x1 + 0.2 + ring, ring_left.y1)
    rect(cell, "met1", ring_left)
    rect(cell, "met1", ring_right)
    for centre in centres:
        rect(cell, "poly", Box(centre - length / 2, diff.y0 - RF_NECK - 0.01,
                               centre + length / 2, diff.y1 + RF_NECK + 0.01))
    straps = []
    for side in (-1, 1):
        edge = diff.y0 if side < 0 else diff.y1
        head = rect(cell, "poly", Box(centres[0] - 0.165 - flank, edge + side * RF_NECK,
                                      centres[-1] + 0.165 + flank, edge + side * depth))
        contacts = Box(head.x0 + 0.08, edge + side * RF_LICON, head.x1 - 0.08, edge + side * (depth - 0.05))
        cuts(cell, "licon", contacts, RF_LICON_SPACE)
        rect(cell, "npc", Box(head.x0 - RF_NPC, contacts.y0 - RF_NPC, head.x1 + RF_NPC, contacts.y1 + RF_NPC))
        li = rect(cell, "li", Box(head.x0, contacts.y0, head.x1, contacts.y1))
        cuts(cell, "mcon", li)
        straps.append(rect(cell, "met1", Box(ring_left.x0, edge + side * (RF_LICON - 0.03),
                                             ring_right.x1, edge + side * strap_depth)))

    # source and drain columns, up to met2 at their own ends only, so source and drain met2 never run side by side
    rows_sd = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    columns = [x + SD_END / 2 - 0.01] + [centre + length / 2 + SD / 2 for centre in centres[:-1]]
    columns.append(diff.x1 - SD_END / 2 + 0.01)
    low = straps[0].y0 - RF_GAP if source_end is None else source_end
    high = straps[1].y1 + RF_GAP if drain_end is None else drain_end
    first = diff.cy - ((rows_sd - 1) * 0.34 + 0.17) / 2
    for column, centre in enumerate(columns):
        for row in range(rows_sd):
            rect(cell, "licon", Box(centre - 0.085, first + row * 0.34, centre + 0.085, first + row * 0.34 + 0.17))
        li = rect(cell, "li", Box(centre - 0.085, first - 0.08, centre + 0.085, first + (rows_sd - 1) * 0.34 + 0.25))
        cuts(cell, "mcon", li.grow(0, -0.06))
        metal = rect(cell, "met1", Box(centre - 0.115, li.y0, centre + 0.115, li.y1))
        reach = min(RF_VIAS * 0.32 + 0.17, metal.height)
        if column % 2 == 0:
            landing = rect(cell, "met1", Box(centre - 0.13, metal.y0, centre + 0.13, metal.y0 + reach))
            rect(cell, "met2", Box(centre - 0.13, low, centre + 0.13, landing.y1))
        else:
            landing = rect(cell, "met1", Box(centre - 0.13, metal.y1 - reach, centre + 0.13, metal.y1))
            rect(cell, "met2", Box(centre - 0.13, landing.y0, centre + 0.13, high))
        cuts(cell, "via1", landing.grow(-0.055, -0.085))
    sources, drains = columns[0::2], columns[1::2]
    source_bar = Box(sources[0] - 0.13, low - RF_BAR, sources[-1] + 0.13, low)
    drain_bar = Box(drains[0] - 0.13, high, drains[-1] + 0.13, high + RF_BAR)
    if source_end is None:
        rect(cell, "met2", source_bar)
    if drain_end is None:
        rect(cell, "met2", drain_bar)
    outline = Box(ring_left.x0, source_bar.y0, ring_right.x1, drain_bar.y1)
    return {"gate_left": ring_left, "gate_right": ring_right, "gate_bottom": straps[0], "gate_top": straps[1],
            "source": source_bar, "drain": drain_bar, "outline": outline, "diff": diff, "columns": columns}


def tap(cell, box, kind):
    """Substrate (kind 'p') or well (kind 'n') tap strip, contacted to met1 over its length."""
    rect(cell, "tap", box)
    rect(cell, "psdm" if kind == "p" else "nsdm", box.grow(0.125))
    if kind == "n":
        rect(cell, "nwell", box.grow(0.18))
    inner = box.grow(-0.12)
    cuts(cell, "licon", inner)
    rect(cell, "li", box)
    cuts(cell, "mcon", box.grow(-0.03))
    return rect(cell, "met1", box)


def mim(cell, x, y, width, length):
    """cap_mim_m3_1 with the capm corner at (x, y): bottom plate on met3, top plate on met4."""
    capm = rect(cell, "capm", Box(x, y, x + width, y + length))
    bottom = rect(cell, "met3", capm.grow(0.2))
    top = rect(cell, "met4", capm.grow(-0.2))
    cuts(cell, "via3", capm.grow(-0.3))
    return {"top": top, "bottom": bottom, "capm": capm}


RES_HEAD = 2.08


def poly_resistor(cell, x, y, width, length):
    """res_high_po of the given width (0.35 to 5.73 um) with its body from (x, y) upward."""
    body = Box(x, y, x + width, y + length)
    poly = rect(cell, "poly", Box(body.x0, body.y0 - RES_HEAD, body.x1, body.y1 + RES_HEAD))
    rect(cell, "polyres", body)
    rect(cell, "rpm", poly.grow(max(0.2, (1.27 - width) / 2), 0.2))
    rect(cell, "npc", poly.grow(0.095))
    rect(cell, "psdm", poly.grow(0.2))
    ends = []
    for low, high in ((poly.y0, body.y0), (body.y1, poly.y1)):
        head = Box(body.x0, low, body.x1, high)
        slots = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
        first = body.cx - ((slots - 1) * 0.71 + 0.19) / 2
        for slot in range(slots):
            rect(cell, "licon", Box(first + slot * 0.71, head.y0 + 0.08 if low == poly.y0 else head.y0,
                                    first + slot * 0.71 + 0.19, head.y1 if low == poly.y0 else head.y1 - 0.08))
        li = rect(cell, "li", Box(head.x0, head.y0 if low == poly.y0 else head.y0 - 0.08,
                                  head.x1, head.y1 + 0.08 if low == poly.y0 else head.y1))
        metal = Box(li.x0 + 0.03, li.y0 + 0.03, li.x1 - 0.03, li.y1 - 0.03)
        cuts(cell, "mcon", metal.grow(-0.06))
        ends.append(rect(cell, "met1", metal))
    return {"bottom": ends[0], "top": ends[1], "outline": poly.grow(0.2)}


def poly_resistor_across(cell, x, y, width, length):
    """poly_resistor() laid along x, its body from (x, y) rightward; returns the left and right end metal."""
    scratch = gdstk.Cell("across")
    parts = poly_resistor(scratch, 0, 0, width, length)
    for polygon in scratch.polygons:
        points = [(x + v, y + width - u) for u, v in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))

    def laid(box):
        return Box(x + box.y0, y + width - box.x1, x + box.y1, y + width - box.x0)

    return {"left": laid(parts["bottom"]), "right": laid(parts["top"]), "outline": laid(parts["outline"])}


def metal_resistor(cell, box):
    """res_generic_m1: the marked met1 body is the resistor, its two ends extend beyond."""
    rect(cell, "met1", box.grow(0, 0.5))
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=68, datatype=13))
    return Box(box.x0, box.y0 - 0.5, box.x1, box.y0), Box(box.x0, box.y1, box.x1, box.y1 + 0.5)


# placement

def mirror_half(cell, half):
    """Copies the P half into cell together with its mirror image about x = 0."""
    for polygon in half.polygons:
        cell.add(polygon.copy(), polygon.copy().mirror((0, 0), (0, 1)))


def flip(box):
    return Box(-box.x1, box.y0, -box.x0, box.y1)


# wiring

def landing_box(box):
    """Landing of 0.32 um square for one via1 on a smaller met1 pad."""
    return Box(box.cx - 0.16, box.cy - 0.16, box.cx + 0.16, box.cy + 0.16)


def landing(cell, x, y, top="met2"):
    """met1 up to top, 0.32 um square, centred on (x, y)."""
    return via(cell, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", top)


def wire(cell, layer, x0, y0, x1, y1, width=0.32):
    """Straight run between two points, horizontal or vertical."""
    half = width / 2
    return rect(cell, layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
