import argparse
import sys
from collections import Counter
from pathlib import Path

import gdstk

from devices import LAYER, PIN, STACK, TEXT
from verilog_stub import ViewError, subckt_ports

LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}
DBU = 1000

# direction and use of each port
PINS = {
    "RFP": ("INPUT", "SIGNAL"), "RFN": ("INPUT", "SIGNAL"),
    "SP": ("INOUT", "SIGNAL"), "SN": ("INOUT", "SIGNAL"),
    "OUTP": ("OUTPUT", "SIGNAL"), "OUTN": ("OUTPUT", "SIGNAL"),
    "IREF": ("INPUT", "SIGNAL"),
    "F0": ("INPUT", "SIGNAL"), "F1": ("INPUT", "SIGNAL"), "F2": ("INPUT", "SIGNAL"), "F3": ("INPUT", "SIGNAL"),
    "B0": ("INPUT", "SIGNAL"), "B1": ("INPUT", "SIGNAL"), "B2": ("INPUT", "SIGNAL"),
    "HG": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}


def units(value):
    return round(value * DBU)


def microns(value):
    return f"{value / DBU + 0.0:.3f}"


def read_cell(path, name):
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise ViewError(f"can't read {path} as GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ViewError(f"{path} holds no cell {name}")
    return cells[name]


def encloses(polygon, point):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 <= point[0] <= x1 and y0 <= point[1] <= y1


def strips(polygons):
    """Rectangles in database units, not overlapping, whose union is that of the polygons.

    Rectilinear polygons are cut into horizontal bands and the bands merged upward again. A polygon
    with a slanted edge is covered by its bounding box, which is safe for an obstruction only.
    """
    straight, slanted = [], []
    for polygon in polygons:
        points = [(units(x), units(y)) for x, y in polygon.points]
        pairs = zip(points, points[1:] + points[:1])
        (slanted if any(a[0] != b[0] and a[1] != b[1] for a, b in pairs) else straight).append(points)
    boxes = []
    for points in slanted:
        xs, ys = [x for x, _ in points], [y for _, y in points]
        boxes.append((min(xs), min(ys), max(xs), max(ys)))

    # vertical edges, opened and closed at their ends
    opens, closes = {}, {}
    for points in straight:
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if x0 == x1 and y0 != y1:
                opens.setdefault(min(y0, y1), []).append(x0)
                closes.setdefault(max(y0, y1), []).append(x0)
    levels = sorted(set(opens) | set(closes))
    active = Counter()
    started = {}
    for low, high in zip(levels, levels[1:] + [None]):
        active.update(opens.get(low, []))
        active.subtract(closes.get(low, []))
        edges = sorted(x for x, count in active.items() for _ in range(count))

        # spans inside by the even-odd rule, with touching spans joined
        spans = []
        for left, right in zip(edges[::2], edges[1::2]):
            if left == right:
                continue
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))

        for span in list(started):
            if span not in spans:
                boxes.append((span[0], started.pop(span), span[1], low))
        if high is not None:
            for span in spans:
                started.setdefault(span, low)
    return boxes


def abstract(cell, ports, pins=PINS):
    """Extent, pin rectangles by port and obstruction rectangles by layer, in database units."""
    unknown = [port for port in ports if port not in pins]
    if unknown:
        raise ViewError(f"no direction and use for {', '.join(unknown)}: add each to PINS")

    polygons = cell.get_polygons(include_paths=True)
    if not polygons:
        raise ViewError(f"cell {cell.name} holds no shapes")
    box = [units(value) for corner in cell.bounding_box() for value in corner]

    # metal of each routing layer, pin shapes included
    metal, shapes = {}, {}
    for name in STACK:
        keys = {LAYER[name], PIN[name]}
        on_layer = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) in keys]
        if on_layer:
            metal[name] = on_layer
            shapes[name] = [polygon for polygon in on_layer if (polygon.layer, polygon.datatype) == PIN[name]]

    # the pin shape under each top-level label
    layer_of = {TEXT[name]: name for name in STACK}
    found, strays = {}, []
    for label in cell.labels:
        name = layer_of.get((label.layer, label.texttype))
        if name is None:
            raise ViewError(f"label {label.text} is on {label.layer}/{label.texttype}, which is no metal's text layer")
        under = [polygon for polygon in shapes.get(name, []) if encloses(polygon, label.origin)]
        if not under:
            x, y = label.origin
            raise ViewError(f"label {label.text} at ({x:g}, {y:g}) on {LEF_LAYER[name]} has no pin shape under it")
        if label.text not in ports:
            strays.append(label.text)
        found.setdefault(label.text, []).extend((name, polygon) for polygon in under)
    missing = [port for port in ports if port not in found]
    if missing or strays:
        problems = []
        if missing:
            problems.append(f"ports with no label in {cell.name}: {', '.join(missing)}")
        if strays:
            problems.append(f"labels that are no port: {', '.join(sorted(set(strays)))}")
        raise ViewError("; ".join(problems))

    # every pin shape on drawn metal
    for port, pieces in found.items():
        for name, polygon in pieces:
            drawn = [shape for shape in metal[name] if (shape.layer, shape.datatype) == LAYER[name]]
            if gdstk.boolean(polygon, drawn, "not"):
                raise ViewError(f"pin shape of {port} on {LEF_LAYER[name]} is not all on drawn metal")

    pin_boxes = {}
    for port in ports:
        for name, polygon in found[port]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
                raise ViewError(f"pin shape of {port} on {LEF_LAYER[name]} is no rectangle")
            pin_boxes.setdefault(port, []).append((name, (units(x0), units(y0), units(x1), units(y1))))

    # everything else as obstruction
    obs = {}
    for name, on_layer in metal.items():
        labelled = [polygon for port in ports for layer, polygon in found[port] if layer == name]
        rest = gdstk.boolean(on_layer, labelled, "not")
        if rest:
            obs[name] = sorted(strips(rest), key=lambda item: (item[1], item[0]))
    return {"box": box, "pins": pin_boxes, "obs": obs}


def write_lef(cell_name, ports, view, pins=PINS):
    x0, y0, x1, y1 = view["box"]
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} ;",
        f"  ORIGIN {microns(-x0)} {microns(-y0)} ;",
        f"  SIZE {microns(x1 - x0)} BY {microns(y1 - y0)} ;",
    ]

    def rects(boxes):
        return [f"        RECT {' '.join(microns(value) for value in box)} ;" for box in boxes]

    for port in ports:
        direction, use = pins[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in STACK:
            boxes = [box for layer, box in view["pins"][port] if layer == name]
            if boxes:
                lines += [f"      LAYER {LEF_LAYER[name]} ;", *rects(boxes)]
        lines += ["    END", f"  END {port}"]

    if view["obs"]:
        lines.append("  OBS")
        for name in STACK:
            if name in view["obs"]:
                lines += [f"      LAYER {LEF_LAYER[name]} ;", *rects(view["obs"][name])]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn cell, its pins from the labels")
    parser.add_argument("gds")
    parser.add_argument("spice")
    parser.add_argument("out")
    parser.add_argument("--cell", help="cell and subcircuit name (default: the SPICE file's stem)")
    options = parser.parse_args(arguments)
    cell_name = options.cell or Path(options.spice).stem
    try:
        ports = subckt_ports(options.spice, cell_name)
        view = abstract(read_cell(options.gds, cell_name), ports)
    except (ViewError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(write_lef(cell_name, ports, view))
    return 0


if __name__ == "__main__":
    sys.exit(main())
