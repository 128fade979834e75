import math
import re
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest
from scipy import ndimage

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import lna_coil  # noqa: E402

METALS = {(72, 20): "met5", (71, 20): "met4", (70, 20): "met3", (68, 20): "met1"}
VIAS = {(71, 44): ("met4", "met5"), (70, 44): ("met3", "met4")}
TEXT_LAYERS = {72: "met5", 71: "met4", 70: "met3", 68: "met1"}
MARKER = (72, 13)
PIXEL = 0.25


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    lna_coil.write(folder)
    return {name: gdstk.read_gds(folder / f"{name}.gds").top_level()[0] for name in ("lna_coil", "lna_coil_cut")}


def shapes(cell, key):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key]


def connectivity(cell):
    """Metal pieces, the net of each piece (through via4 and via3 overlaps), and the net under each label."""
    allowed = set(METALS) | set(VIAS) | {(number, 16) for number in TEXT_LAYERS} | {MARKER}
    found = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert found <= allowed, f"shapes on {sorted(found - allowed)}"
    pieces = []
    for key, layer in METALS.items():
        pieces += [(layer, piece) for piece in gdstk.boolean(shapes(cell, key), [], "or")]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def holder(layer, point):
        for index, (name, piece) in enumerate(pieces):
            if name == layer and piece.contain(tuple(point)):
                return index
        return None

    for key, (low, high) in VIAS.items():
        for cut in shapes(cell, key):
            centre = cut.points.mean(axis=0)
            below, above = holder(low, centre), holder(high, centre)
            assert below is not None and above is not None, f"a cut at {centre} misses its metal"
            parent[root(below)] = root(above)
    labels = {}
    for text in cell.labels:
        index = holder(TEXT_LAYERS[text.layer], text.origin)
        assert index is not None, f"{text.text} sits on no metal"
        labels[text.text] = root(index)
    return pieces, [root(index) for index in range(len(pieces))], labels


def topology(rectangles):
    """Pieces and holes of a union of rectangles, from a raster of it."""
    x0 = min(box[0] for box in rectangles) - 2 * PIXEL
    y0 = min(box[1] for box in rectangles) - 2 * PIXEL
    columns = int((max(box[2] for box in rectangles) - x0) / PIXEL) + 3
    rows = int((max(box[3] for box in rectangles) - y0) / PIXEL) + 3
    image = np.zeros((rows, columns), dtype=bool)
    for left, bottom, right, top in rectangles:
        image[round((bottom - y0) / PIXEL):round((top - y0) / PIXEL),
              round((left - x0) / PIXEL):round((right - x0) / PIXEL)] = True
    _, pieces = ndimage.label(image, structure=np.ones((3, 3)))
    background, count = ndimage.label(~image)
    outside = set(background[0]) | set(background[-1]) | set(background[:, 0]) | set(background[:, -1])
    return pieces, count - len(outside - {0})


def shield_rectangles(cell):
    rectangles = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (68, 20):
            (left, bottom), (right, top) = polygon.bounding_box()
            assert len(polygon.points) == 4 and math.isclose(polygon.area(), (right - left) * (top - bottom))
            rectangles.append((left, bottom, right, top))
    return rectangles


def ports(path, name):
    text = Path(path).read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1).split()


def test_winding_is_one_piece_from_outp_through_ct_to_outn(drawn):
    pieces, nets, labels = connectivity(drawn["lna_coil"])
    assert labels["OUTP"] == labels["CT"] == labels["OUTN"]
    assert {pieces[index][0] for index, net in enumerate(nets) if net == labels["CT"]} == {"met5", "met4", "met3"}


def test_markers_cross_the_winding_on_each_side_of_the_tap(drawn):
    cell = drawn["lna_coil"]
    markers = shapes(cell, MARKER)
    assert shapes(drawn["lna_coil_cut"], MARKER) == []
    assert sorted(tuple(map(tuple, marker.bounding_box())) for marker in markers) == sorted(
        ((box.x0, box.y0), (box.x1, box.y1)) for box in lna_coil.tap_marks())
    x, y = lna_coil.join_point()
    last = lna_coil.TURNS - 1
    segments = lna_coil.winding()
    for marker in markers:
        (x0, y0), (x1, y1) = marker.bounding_box()
        assert (x1 - x0, y1 - y0) == pytest.approx((lna_coil.MARK, lna_coil.WIDTH))
        # wholly on the winding's met5, with no via under it
        assert gdstk.boolean(marker, shapes(cell, (72, 20)), "not") == []
        assert gdstk.boolean(marker, shapes(cell, (71, 44)) + shapes(cell, (71, 20)), "and") == []
        assert min(abs(x0 - x), abs(x1 - x)) >= lna_coil.WIDTH / 2 + lna_coil.MARK_GAP - 1e-6
        assert y0 == pytest.approx(y - lna_coil.WIDTH / 2)
    # one on each half, OUTP's first
    halves = []
    for box in lna_coil.tap_marks():
        centre = ((box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2)
        halves += [segment.net for segment in segments if segment.net != "CT" and segment.y0 == segment.y1 == y
                   and min(segment.x0, segment.x1) <= centre[0] <= max(segment.x0, segment.x1)]
    assert halves == [f"P{last}", f"N{last}"]


def test_shield_is_vss_alone_and_open(drawn):
    pieces, nets, labels = connectivity(drawn["lna_coil"])
    assert labels["VSS"] not in (labels["OUTP"], labels["CT"], labels["OUTN"])
    assert [pieces[index][0] for index, net in enumerate(nets) if net == labels["VSS"]] == ["met1"]
    assert topology(shield_rectangles(drawn["lna_coil"])) == (1, 0)


def test_a_closed_shield_is_found():
    rectangles = []
    for strip in lna_coil.shield():
        half = strip.width / 2
        x0, x1 = sorted((strip.x0, strip.x1))
        y0, y1 = sorted((strip.y0, strip.y1))
        rectangles.append((x0 - half * (x0 == x1), y0 - half * (y0 == y1), x1 + half * (x0 == x1),
                           y1 + half * (y0 == y1)))
    assert topology(rectangles) == (1, 0)
    edge = lna_coil.OUTER / 2 + lna_coil.MARGIN
    bridge = (-edge, -edge, -edge + lna_coil.BAR + lna_coil.CORNER_CUT, -edge + lna_coil.BAR)
    assert topology(rectangles + [bridge]) == (1, 1)


def test_cut_copy_has_one_piece_per_half_turn(drawn):
    _, _, labels = connectivity(drawn["lna_coil_cut"])
    names = ports(ROOT / "spice/lna_coil_cut.spice", "lna_coil_cut")
    turns = [f"{side}{turn}" for side in "PN" for turn in range(lna_coil.TURNS)]
    assert sorted(labels) == sorted(names) == sorted(turns + ["CT", "VSS"])
    assert len(set(labels.values())) == len(labels)


def test_schematic_ports():
    assert ports(ROOT / "spice/lna_coil.spice", "lna_coil") == ["OUTP", "OUTN", "CT", "VSS"]
    assert ports(ROOT / "spice/lna_coil_cut.spice", "lna_coil_cut") == (
        [f"P{turn}" for turn in range(lna_coil.TURNS)] + [f"N{turn}" for turn in range(lna_coil.TURNS)] + ["CT", "VSS"])


def test_drawn_met5_is_the_segments(drawn):
    segments = lna_coil.winding()
    modelled = sum(segment.length * segment.width for segment in segments if segment.layer == "met5")
    assert lna_coil.met5_area(drawn["lna_coil"]) == pytest.approx(modelled, rel=0.02)


def test_winding_length_by_hand():
    # octagon perimeters, two leads, less the gap between the leads, and a diagonal for a straight pitch
    # on both paths at every crossing
    turns, width, space, outer = 5, 9.0, 2.0, 290.0
    pitch = width + space
    apothems = [(outer - width) / 2 - turn * pitch for turn in range(turns)]
    expected = (16 * math.tan(math.pi / 8) * sum(apothems) + 2 * (lna_coil.LEAD + width / 2) - pitch
                + (turns - 1) * 2 * (math.sqrt(2) - 1) * pitch)
    segments = lna_coil.winding(turns, width, space, outer)
    coil = [segment for segment in segments if segment.net != "CT"]
    assert sum(segment.length for segment in coil) == pytest.approx(expected, rel=1e-3)
    halves = {side: sum(segment.length for segment in coil if segment.net[0] == side) for side in "PN"}
    assert halves["P"] == pytest.approx(halves["N"], rel=1e-6)
    assert halves["P"] == pytest.approx(expected / 2, rel=1e-3)


def test_tap_leaves_the_join_outward():
    x, y = lna_coil.join_point()
    tap = [segment for segment in lna_coil.winding() if segment.net == "CT"]
    inner = (lna_coil.OUTER - lna_coil.WIDTH) / 2 - (lna_coil.TURNS - 1) * (lna_coil.WIDTH + lna_coil.SPACE)
    side = 1 if lna_coil.TURNS % 2 else -1
    assert (tap[0].x0, tap[0].y0) == (x, y) == (0.0, side * inner)
    assert side * tap[-1].y1 > lna_coil.OUTER / 2 and tap[0].layer == "met3"
    # an odd turn count joins at the top, an even one at the bottom
    assert lna_coil.join_point(turns=5, width=9.0, space=2.0, outer=290.0) == (0.0, 140.5 - 44.0)
    assert lna_coil.join_point(turns=4)[1] < 0


def test_garbled_winding_is_refused():
    segments = lna_coil.winding()
    for bad in ({"width": 1.5}, {"space": 1.0}, {"turns": 1}, {"outer": 80.0}):
        with pytest.raises(ValueError):
            lna_coil.winding(**bad)
    with pytest.raises(ValueError, match="gap"):
        lna_coil.check(segments[:7] + segments[8:])
    narrow = segments[3]
    with pytest.raises(ValueError, match="wide"):
        lna_coil.check(segments[:3] + [lna_coil.Segment(narrow.x0, narrow.y0, narrow.x1, narrow.y1, 1.0,
                                                        narrow.layer, narrow.net)] + segments[4:])
    with pytest.raises(ValueError):
        lna_coil.check(segments[:-1])
    with pytest.raises(ValueError):
        lna_coil.check([])


def test_oversized_coil_is_refused(tmp_path):
    with pytest.raises(ValueError, match="over"):
        lna_coil.write(tmp_path, outer=310.0)
