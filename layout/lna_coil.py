"""Draws the load coil and its cut copy: python3 layout/lna_coil.py [build/gds]"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from devices import GRID, LAYER, Box, label, rect, snap, via

OUTER = 296.0      # across the outer turn's flats, outer metal edge
TURNS = 6
WIDTH = 8.0
SPACE = 3.0

LEAD = 12.0        # port and tap leads beyond the outer turn
TAP_WIDTH = 4.0
MARK = 2.0         # met5 resistor marker across the winding on each side of the tap, along the winding
MARK_GAP = 1.0     # from the tap's via stack to each marker
LEAST = 1.6        # met5 width and spacing
CUT_GAP = 1.6      # between half-turns in the cut copy
VIA_REACH = 6.0    # via4 arrays at a crossing, along the met5 end
LIMIT = 320.0      # across the whole drawing, shield included

MARGIN = 5.0       # shield beyond the outer turn
BAR = 4.0
STRIP = 2.0
STRIP_GAP = 1.0
DIAGONAL_GAP = 1.0
CORNER_CUT = 2.0

TAN = math.tan(math.pi / 8)


@dataclass(frozen=True)
class Strip:
    x0: float
    y0: float
    x1: float
    y1: float
    width: float
    layer: str

    @property
    def length(self):
        return math.hypot(self.x1 - self.x0, self.y1 - self.y0)


@dataclass(frozen=True)
class Segment(Strip):
    net: str


def even(value):
    """Snapped to twice the grid, so that half of it is still on the grid."""
    return round(round(value / (2 * GRID)) * 2 * GRID, 4)


def ceil_grid(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def plan(turns, width, space, outer):
    """Centreline apothems and half flats of every turn, and the positions along the flats at a crossing."""
    if int(turns) != turns or turns < 2:
        raise ValueError(f"a centre-tapped coil needs at least 2 turns, not {turns}")
    if not (width >= LEAST and space >= LEAST):
        raise ValueError(f"width {width} and space {space} must be at least {LEAST} um")
    width, space, outer = even(width), even(space), even(outer)
    pitch = width + space
    apothem = [snap((outer - width) / 2 - turn * pitch) for turn in range(int(turns))]
    # each inner half flat is a little shorter than exact, so the 45 degree sides keep their spacing after snapping
    flat = [snap(apothem[0] * TAN)]
    for _ in apothem[1:]:
        flat.append(floor_grid(flat[-1] - pitch * TAN - 2 * GRID))
    half = round(pitch / 2, 4)
    # the met5 end under a crossing stays LEAST from the other path's diagonal, and the met4 run before
    # the diagonal stays longer than its own mitre
    end = ceil_grid(max(math.sqrt(2) * (width / 2 + LEAST) - space / 2 + 0.05, half + 0.25 * width))
    tail = snap(end + min(width, VIA_REACH) + 1.0)
    if flat[-1] < tail + CUT_GAP + width / 2:
        raise ValueError(f"the inner turn is too small: half flat {flat[-1]:.2f} um, crossing needs "
                         f"{tail + CUT_GAP + width / 2:.2f} um")
    return {"width": width, "space": space, "outer": outer, "apothem": apothem, "flat": flat,
            "half": half, "end": end, "tail": tail, "turns": int(turns)}


def path(geometry, prefix, lower):
    """One half of the winding from its port to the join, on the left at the start; lower lists its met4 crossings."""
    apothem, flat = geometry["apothem"], geometry["flat"]
    width, half, end, tail = geometry["width"], geometry["half"], geometry["end"], geometry["tail"]
    segments = []
    position = [(-half, -snap(apothem[0] + width / 2 + LEAD))]

    def go(x, y, layer, net):
        x0, y0 = position[-1]
        if abs(x - x0) > 1e-9 or abs(y - y0) > 1e-9:
            segments.append(Segment(x0, y0, x, y, width, layer, net))
            position.append((x, y))

    go(-half, -apothem[0], "met5", f"{prefix}0")
    for turn in range(geometry["turns"]):
        net = f"{prefix}{turn}"
        side = -1 if turn % 2 == 0 else 1
        up = 1 if turn % 2 == 0 else -1
        a, t = apothem[turn], flat[turn]
        for x, y in ((t, -a), (a, -t), (a, t), (t, a)):
            go(side * x, up * y, "met5", net)
        if turn == geometry["turns"] - 1:
            go(0.0, up * a, "met5", net)
            break
        inner = apothem[turn + 1]
        if turn in lower:
            go(side * end, up * a, "met5", net)
            go(side * half, up * a, "met4", net)
            go(-side * half, up * inner, "met4", net)
            go(-side * end, up * inner, "met4", net)
        else:
            go(side * half, up * a, "met5", net)
            go(-side * half, up * inner, "met5", net)
        go(-side * tail, up * inner, "met5", net)
    return segments


def mirrored(segment, prefix):
    return Segment(-segment.x0, segment.y0, -segment.x1, segment.y1, segment.width, segment.layer,
                   prefix + segment.net[1:])


def reversed_segment(segment):
    return Segment(segment.x1, segment.y1, segment.x0, segment.y0, segment.width, segment.layer, segment.net)


def join_point(turns=TURNS, width=WIDTH, space=SPACE, outer=OUTER):
    geometry = plan(turns, width, space, outer)
    last = geometry["turns"] - 1
    return 0.0, (1 if last % 2 == 0 else -1) * geometry["apothem"][last]


def winding(turns=TURNS, width=WIDTH, space=SPACE, outer=OUTER):
    """The winding from OUTP to OUTN in current order, then the tap lead from the join outward (um)."""
    geometry = plan(turns, width, space, outer)
    crossings = range(geometry["turns"] - 1)
    # the halves take the met4 crossings in turn, so that each sees nearly the same via count
    positive = path(geometry, "P", {crossing for crossing in crossings if crossing % 2 == 0})
    odd = {crossing for crossing in crossings if crossing % 2 == 1}
    negative = [mirrored(segment, "N") for segment in path(geometry, "P", odd)]
    segments = positive + [reversed_segment(segment) for segment in reversed(negative)]
    x, y = join_point(turns, width, space, outer)
    reach = snap(geometry["apothem"][0] + geometry["width"] / 2 + LEAD)
    segments.append(Segment(x, y, x, math.copysign(reach, y), TAP_WIDTH, "met3", "CT"))
    return check(segments)


def check(segments):
    """Refuses a winding with a gap, a narrow or slanted segment, an unknown layer or nets out of order."""
    if not segments:
        raise ValueError("no segments")
    coil = [segment for segment in segments if segment.net != "CT"]
    tap = segments[len(coil):]
    if not coil or not tap or any(segment.net != "CT" for segment in tap):
        raise ValueError("the winding must come first and the tap lead last")
    for index, segment in enumerate(segments):
        if segment.layer not in ("met5", "met4", "met3"):
            raise ValueError(f"segment {index} is on {segment.layer}")
        if not segment.width >= LEAST:
            raise ValueError(f"segment {index} is {segment.width} um wide, under {LEAST} um")
        dx, dy = abs(segment.x1 - segment.x0), abs(segment.y1 - segment.y0)
        if segment.length < GRID or (dx > 1e-6 and dy > 1e-6 and abs(dx - dy) > 1e-6):
            raise ValueError(f"segment {index} is neither straight across, along nor at 45 degrees")
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        if index != len(coil) - 1 and (abs(first.x1 - second.x0) > 1e-6 or abs(first.y1 - second.y0) > 1e-6):
            raise ValueError(f"gap after segment {index}, at ({first.x1}, {first.y1})")
    order = []
    for segment in coil:
        if not order or order[-1] != segment.net:
            order.append(segment.net)
    turns = len(order) // 2
    expected = [f"P{turn}" for turn in range(turns)] + [f"N{turn}" for turn in reversed(range(turns))]
    if order != expected:
        raise ValueError(f"half-turns out of order: {' '.join(order)}")
    middle = next(index for index, segment in enumerate(coil) if segment.net.startswith("N")) - 1
    join = coil[middle]
    if abs(join.x1 - tap[0].x0) > 1e-6 or abs(join.y1 - tap[0].y0) > 1e-6:
        raise ValueError("the tap lead does not start at the join")
    return segments


def tap_marks(turns=TURNS, width=WIDTH, space=SPACE, outer=OUTER):
    """The met5 resistor markers beside the tap, OUTP's half first (um).

    Magic reads met5 under a marker as a sky130_fd_pr__res_generic_m5 between the metal on its two sides, so the
    winding extracts as OUTP, CT and OUTN joined by two such resistors (W the winding's width, L = MARK) and not
    as one net; the metal itself is unchanged.
    """
    geometry = plan(turns, width, space, outer)
    segments = winding(turns, width, space, outer)
    x, y = join_point(turns, width, space, outer)
    half = geometry["width"] / 2
    boxes = []
    for net in (f"P{geometry['turns'] - 1}", f"N{geometry['turns'] - 1}"):
        last = next(segment for segment in segments if segment.net == net
                    and any(abs(ex - x) + abs(ey - y) < 1e-6
                            for ex, ey in ((segment.x0, segment.y0), (segment.x1, segment.y1))))
        far = last.x0 if abs(last.x1 - x) + abs(last.y1 - y) < 1e-6 else last.x1
        if abs(last.y1 - last.y0) > 1e-6 or abs(far - x) < half + MARK_GAP + MARK:
            raise ValueError(f"the run of {net} into the tap is too short or not straight across for a marker")
        sign = 1 if far > x else -1
        near, outer_edge = x + sign * (half + MARK_GAP), x + sign * (half + MARK_GAP + MARK)
        boxes.append(Box(min(near, outer_edge), y - half, max(near, outer_edge), y + half))
    return boxes


def shield(outer=OUTER):
    """The four bars, each from a joined corner, then the strips, each from the end on its bar (um)."""
    edge = snap(even(outer) / 2 + MARGIN)
    centre = edge - BAR / 2
    reach = edge - BAR
    strips = [
        Strip(-edge, centre, edge, centre, BAR, "met1"),
        Strip(centre, edge, centre, -edge, BAR, "met1"),
        Strip(edge, -centre, -edge + BAR + CORNER_CUT, -centre, BAR, "met1"),
        Strip(-centre, edge, -centre, -edge, BAR, "met1"),
    ]
    pitch = STRIP + STRIP_GAP
    count = int((reach - 2 * STRIP - DIAGONAL_GAP) / pitch + 1e-6)
    for index in range(-count, count + 1):
        across = snap(index * pitch)
        inner = snap(abs(across) + STRIP / 2 + DIAGONAL_GAP)
        strips += [Strip(across, centre, across, inner, STRIP, "met1"),
                   Strip(centre, across, inner, across, STRIP, "met1"),
                   Strip(across, -centre, across, -inner, STRIP, "met1"),
                   Strip(-centre, across, -inner, across, STRIP, "met1")]
    return strips


# drawing

def direction(x0, y0, x1, y1):
    return (x1 > x0 + 1e-9) - (x1 < x0 - 1e-9), (y1 > y0 + 1e-9) - (y1 < y0 - 1e-9)


def outline(points, width):
    """Polygon of a centreline run with mitred corners; every edge is straight across, along or at 45 degrees.

    Each edge is a line offset from the centreline and snapped away from it before the corners are cut, so a
    diagonal keeps exactly 45 degrees, never gets narrower than width, and every corner lands on the grid.
    """
    steps = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        step = direction(x0, y0, x1, y1)
        if steps and steps[-1][0] == step:
            steps[-1] = (step, steps[-1][1])
        else:
            steps.append((step, (x0, y0)))
    for step, _ in (steps[0], steps[-1]):
        if step[0] and step[1]:
            raise ValueError("a run must start and end straight across or along")

    def line(step, point, offset):
        normal = (-step[1], step[0])
        constant = normal[0] * point[0] + normal[1] * point[1]
        edge = constant + offset * math.hypot(*normal)
        return normal, ceil_grid(edge) if offset > 0 else floor_grid(edge)

    def cap(step, point):
        return step, step[0] * point[0] + step[1] * point[1]

    def meet(first, second):
        (a, b), c = first
        (d, e), f = second
        determinant = a * e - b * d
        return snap((c * e - b * f) / determinant), snap((a * f - c * d) / determinant)

    sides = []
    for offset in (width / 2, -width / 2):
        lines = [line(step, point, offset) for step, point in steps]
        corners = [meet(cap(steps[0][0], points[0]), lines[0])]
        corners += [meet(first, second) for first, second in zip(lines, lines[1:])]
        corners.append(meet(lines[-1], cap(steps[-1][0], points[-1])))
        sides.append(corners)
    return sides[0] + sides[1][::-1]


def trimmed(segments, turns):
    """The winding with a gap at every join of two half-turns: the inner half-turn gives it up, both at the tap."""
    ends = [[(segment.x0, segment.y0), (segment.x1, segment.y1)] for segment in segments]

    def pull(index, which, length):
        (x0, y0), (x1, y1) = ends[index]
        step = direction(x0, y0, x1, y1)
        if which == 0:
            ends[index][0] = (snap(x0 + step[0] * length), snap(y0 + step[1] * length))
        else:
            ends[index][1] = (snap(x1 - step[0] * length), snap(y1 - step[1] * length))

    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        if first.net == second.net:
            continue
        if int(first.net[1:]) == int(second.net[1:]) == turns - 1:
            pull(index, 1, CUT_GAP / 2)
            pull(index + 1, 0, CUT_GAP / 2)
        elif int(first.net[1:]) > int(second.net[1:]):
            pull(index, 1, CUT_GAP)
        else:
            pull(index + 1, 0, CUT_GAP)
    return ends


def runs(segments, ends, cut):
    """Consecutive segments on one layer (and in the cut copy, one net) as point lists."""
    found = []
    for segment, (start, stop) in zip(segments, ends):
        key = (segment.layer, segment.net if cut else "")
        if found and found[-1][0] == key and found[-1][1][-1] == start:
            found[-1][1].append(stop)
        else:
            found.append((key, [start, stop]))
    return found


def landing(segment, point, reach):
    """Box of the given reach along a straight segment from one of its ends, as wide as the segment."""
    far = (segment.x1, segment.y1) if (segment.x0, segment.y0) == point else (segment.x0, segment.y0)
    step = direction(*point, *far)
    if step[0] and step[1]:
        raise ValueError("a via must sit on a straight run")
    tip = (point[0] + step[0] * reach, point[1] + step[1] * reach)
    spread = [0.0 if step[axis] else segment.width / 2 for axis in (0, 1)]
    return Box(min(point[0], tip[0]) - spread[0], min(point[1], tip[1]) - spread[1],
               max(point[0], tip[0]) + spread[0], max(point[1], tip[1]) + spread[1])


def pin(segment, name):
    """Pin on the outer end of a lead, one width long."""
    reach = min(segment.width, segment.length)
    box = landing(segment, (segment.x1, segment.y1), reach)
    return segment.layer, box, name


def draw(name, turns=TURNS, width=WIDTH, space=SPACE, outer=OUTER, cut=False):
    segments = winding(turns, width, space, outer)
    geometry = plan(turns, width, space, outer)
    coil = [segment for segment in segments if segment.net != "CT"]
    tap = segments[len(coil):]
    cell = gdstk.Cell(name)

    # winding
    if cut:
        ends = trimmed(coil, geometry["turns"])
    else:
        ends = [[(segment.x0, segment.y0), (segment.x1, segment.y1)] for segment in coil]
    for (layer, _), points in runs(coil, ends, cut):
        number, datatype = LAYER[layer]
        cell.add(gdstk.Polygon(outline(points, geometry["width"]), layer=number, datatype=datatype))

    # crossing vias under the met5 ends
    for first, second in zip(coil, coil[1:]):
        if first.layer != second.layer:
            upper = first if first.layer == "met5" else second
            reach = min(geometry["width"], VIA_REACH)
            via(cell, landing(upper, (first.x1, first.y1), reach), "met4", "met5")

    # tap stack and lead
    x, y = tap[0].x0, tap[0].y0
    half = geometry["width"] / 2
    via(cell, Box(x - half, y - half, x + half, y + half), "met3", "met4" if cut else "met5")
    for segment in tap:
        cell.add(gdstk.Polygon(outline([(segment.x0, segment.y0), (segment.x1, segment.y1)], segment.width),
                               layer=LAYER["met3"][0], datatype=LAYER["met3"][1]))

    # resistor markers that part OUTP, CT and OUTN for the extraction
    if not cut:
        for box in tap_marks(turns, width, space, outer):
            rect(cell, "met5res", box)

    # shield
    for strip in shield(outer):
        across = strip.width / 2
        if abs(strip.x0 - strip.x1) < 1e-9:
            rect(cell, strip.layer, Box(strip.x0 - across, strip.y0, strip.x1 + across, strip.y1))
        else:
            rect(cell, strip.layer, Box(strip.x0, strip.y0 - across, strip.x1, strip.y1 + across))

    # ports
    bar = shield(outer)[0]
    pins = [pin(tap[-1], "CT"), ("met1", Box(bar.x0, bar.y0 - BAR / 2, bar.x0 + 10.0, bar.y0 + BAR / 2), "VSS")]
    if cut:
        for turn in range(geometry["turns"]):
            for prefix, side in (("P", -1), ("N", 1)):
                side = side if turn % 2 == 0 else -side
                middle = side * geometry["apothem"][turn]
                pins.append(("met5", Box(middle - half, -half, middle + half, half), f"{prefix}{turn}"))
    else:
        pins.append(pin(reversed_segment(coil[0]), "OUTP"))
        pins.append(pin(coil[-1], "OUTN"))
    for layer, box, text in pins:
        label(cell, layer, box, text)
    return cell


def met5_area(cell):
    number, datatype = LAYER["met5"]
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))


def write(folder="build/gds", turns=TURNS, width=WIDTH, space=SPACE, outer=OUTER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    segments = winding(turns, width, space, outer)
    modelled = sum(segment.length * segment.width for segment in segments if segment.layer == "met5")
    for name, cut in (("lna_coil", False), ("lna_coil_cut", True)):
        cell = draw(name, turns, width, space, outer, cut)
        (x0, y0), (x1, y1) = cell.bounding_box()
        if max(x1 - x0, y1 - y0) > LIMIT + 1e-6:
            raise ValueError(f"{name} is {x1 - x0:.1f} by {y1 - y0:.1f} um, over {LIMIT:g} um")
        if not cut:
            drawn = met5_area(cell)
            if abs(drawn / modelled - 1) > 0.02:
                raise ValueError(f"met5 drawn {drawn:.0f} um2 against {modelled:.0f} um2 from the segments")
            print(f"{name}: {x1 - x0:.1f} by {y1 - y0:.1f} um, met5 {drawn:.0f} um2 drawn, "
                  f"{modelled:.0f} um2 from the segments")
        library = gdstk.Library()
        library.add(cell)
        library.write_gds(folder / f"{name}.gds")


GAP_TO_CORE = 20.0


def beside(core_gds, path):
    """The core with the coil above it, its ports facing the core's outputs, for the macro's picture and area.

    Only the two blocks are placed: the routing between them is left to the level above.
    """
    library = gdstk.read_gds(core_gds)
    core = next(cell for cell in library.top_level() if cell.name == "lna_core")
    coil = draw("lna_coil")
    (_, _), (_, core_top) = core.bounding_box()
    (_, coil_bottom), (_, _) = coil.bounding_box()
    macro = gdstk.Cell("lna_macro")
    macro.add(gdstk.Reference(core))
    macro.add(gdstk.Reference(coil, (0.0, core_top + GAP_TO_CORE - coil_bottom)))
    output = gdstk.Library()
    output.add(macro, *macro.dependencies(True))
    output.write_gds(path)
    (x0, y0), (x1, y1) = macro.bounding_box()
    print(f"lna_macro: {x1 - x0:.1f} by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2 with the coil")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--beside"]:
            beside(*sys.argv[2:4])
            sys.exit(0)
        write(*sys.argv[1:2])
    except ValueError as error:
        print(f"lna_coil: {error}", file=sys.stderr)
        sys.exit(1)
