"""Gate network resistance of a drawn MOS from its shapes and the sheet values in Magic's tech file.

The gate net is traced from its feed (the ports) through poly, li and metal and their cuts, meshed on
the edges of its own shapes, and solved as a resistor network in which the channel draws its charging
current evenly over its area. The result is the series resistance seen at low frequency, so a finger
contacted at one end gives Rsq w/(3L) and one contacted at both ends Rsq w/(12L).

python3 layout/gate_network.py GDS CELL --window X0,Y0,X1,Y1 --port LAYER:X0,Y0,X1,Y1 [--port ...]
"""

import argparse
import os
import sys
from collections import deque
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

CONDUCTORS = ("poly", "li", "met1", "met2", "met3")
CUTS = {"licon": ("poly", "li"), "mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3")}
GDS_LAYERS = {
    (65, 20): "diff", (66, 20): "poly", (66, 44): "licon", (67, 20): "li", (67, 44): "mcon",
    (68, 20): "met1", (68, 44): "via1", (69, 20): "met2", (69, 44): "via2", (70, 20): "met3",
}

# Magic's names in the extract section of sky130A.tech, and the variant of each resistance corner
TECH_NAMES = {
    "(allpolynonres)/active": "poly", "(allli)/locali": "li", "(allm1)/metal1": "met1",
    "(allm2)/metal2": "met2", "(allm3)/metal3": "met3",
    "pc,xpc": "licon", "mcon": "mcon", "m2c": "via1", "m3c": "via2",
}
VARIANTS = {"nominal": "", "res_high": "hrhc", "res_low": "lrhc"}
STEP = 0.05


class GateError(ValueError):
    pass


def tech_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"


def sheet_values(corner="nominal", path=None):
    """Ohms a square for each conductor and ohms a cut for each cut, from the ngspice extract style."""
    if corner not in VARIANTS:
        raise GateError(f"no resistance corner {corner}")
    variant = VARIANTS[corner]
    text = Path(path or tech_path()).read_text()
    values = {}
    inside = False
    active = True
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            active = True
        elif words[0] == "variants":
            names = "".join(words[1:])
            active = names == "*" or variant in [name.strip("()") for name in names.split(",")]
        elif words[0] in ("resist", "contact") and active and words[1] in TECH_NAMES:
            # magic keeps milliohms
            values[TECH_NAMES[words[1]]] = float(words[2]) / 1000
    missing = sorted(set(TECH_NAMES.values()) - set(values))
    if missing:
        raise GateError(f"{Path(path or tech_path())} gives no {', '.join(missing)} for {corner}")
    return values


def shapes_of(cell, layers=GDS_LAYERS):
    """Rectangles of a gdstk cell, flattened, by layer name."""
    shapes = {name: [] for name in layers.values()}
    for polygon in cell.get_polygons():
        name = layers.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        points = np.round(polygon.points, 6)
        xs, ys = sorted(set(points[:, 0])), sorted(set(points[:, 1]))
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise GateError(f"{name} shape at {points[0]} is not a rectangle")
        shapes[name].append((xs[0], ys[0], xs[1], ys[1]))
    return shapes


def overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


def joined(a, b):
    """Same-layer shapes are one conductor where they overlap or share an edge."""
    dx, dy = overlap(a, b)
    return (dx > 0 and dy >= 0) or (dx >= 0 and dy > 0)


def covers(a, b):
    dx, dy = overlap(a, b)
    return dx > 0 and dy > 0


def clip(shapes, window):
    clipped = {}
    for layer, boxes in shapes.items():
        kept = []
        for box in boxes:
            x0, y0, x1, y1 = box
            if not (x1 > x0 and y1 > y0):
                raise GateError(f"garbled {layer} shape {box}")
            if window:
                x0, y0 = max(x0, window[0]), max(y0, window[1])
                x1, y1 = min(x1, window[2]), min(y1, window[3])
                if x1 <= x0 or y1 <= y0:
                    continue
            kept.append((x0, y0, x1, y1))
        clipped[layer] = kept
    return clipped


def trace(shapes, ports):
    """Shapes of the net reached from the ports, by layer."""
    layers = [*CONDUCTORS, *CUTS]
    items = [(layers.index(layer), box) for layer in layers for box in shapes.get(layer, [])]
    if not items:
        raise GateError("no shape in the window")
    kind = np.array([code for code, _ in items])
    boxes = np.array([box for _, box in items], float)

    def overlaps(box):
        return (np.minimum(boxes[:, 2], box[2]) - np.maximum(boxes[:, 0], box[0]),
                np.minimum(boxes[:, 3], box[3]) - np.maximum(boxes[:, 1], box[1]))

    seen = np.zeros(len(items), bool)
    for layer, port in ports:
        dx, dy = overlaps(port)
        seen |= (kind == layers.index(layer)) & (dx > 0) & (dy > 0)
    if not seen.any():
        raise GateError("no shape under the ports")
    queue = deque(np.nonzero(seen)[0])
    while queue:
        item = queue.popleft()
        layer = layers[kind[item]]
        dx, dy = overlaps(boxes[item])
        if layer in CUTS:
            linked = np.isin(kind, [layers.index(name) for name in CUTS[layer]]) & (dx > 0) & (dy > 0)
        else:
            cuts = [layers.index(cut) for cut, ends in CUTS.items() if layer in ends]
            linked = (np.isin(kind, cuts) & (dx > 0) & (dy > 0)) | (
                (kind == kind[item]) & (((dx > 0) & (dy >= 0)) | ((dx >= 0) & (dy > 0))))
        found = np.nonzero(linked & ~seen)[0]
        seen[found] = True
        queue.extend(found)
    net = {layer: [] for layer in layers}
    for item in np.nonzero(seen)[0]:
        net[layers[kind[item]]].append(tuple(boxes[item]))
    return net


def mesh_lines(edges, step):
    edges = np.unique(np.round(edges, 6))
    lines = [edges[0]]
    for edge in edges[1:]:
        parts = max(1, int(np.ceil((edge - lines[-1]) / step - 1e-9)))
        lines.extend(np.linspace(lines[-1], edge, parts + 1)[1:])
    return np.array(lines)


def cells_in(lines, low, high):
    """Indices of the mesh cells whose centres lie between low and high."""
    centres = (lines[:-1] + lines[1:]) / 2
    return np.nonzero((centres > low) & (centres < high))[0]


def gate_resistance(shapes, ports, sheets, window=None, step=STEP, lumped=False):
    """Series gate resistance (ohm) from the ports, each (layer, box), to the channel under the traced poly.

    Returns the resistance, the channel area, the number of channel strips (fingers) and the cuts of the net.
    lumped draws each finger's current at its middle instead of along it, as Magic's resistance
    extraction joins a device's gate at one point: a finger fed at both ends then reads Rsq w/(4L).
    """
    shapes = clip(shapes, window)
    ports = [(layer, tuple(box)) for layer, box in ports]
    for layer, box in ports:
        if layer not in CONDUCTORS or not (box[2] > box[0] and box[3] > box[1]):
            raise GateError(f"garbled port {layer} {box}")
    net = trace(shapes, ports)
    channels = []
    for gate in net["poly"]:
        for diff in shapes.get("diff", []):
            if covers(gate, diff):
                channels.append((max(gate[0], diff[0]), max(gate[1], diff[1]),
                                 min(gate[2], diff[2]), min(gate[3], diff[3])))
    if not channels:
        raise GateError("the traced net holds no gate over diffusion")

    # mesh on the net's own edges
    boxes = [box for layer in net for box in net[layer]] + channels
    boxes += [box for _, box in ports]
    xs = mesh_lines([value for box in boxes for value in (box[0], box[2])], step)
    ys = mesh_lines([value for box in boxes for value in (box[1], box[3])], step)
    dx, dy = np.diff(xs), np.diff(ys)
    nx, ny = len(dx), len(dy)

    node = {}
    count = 0
    for layer in CONDUCTORS:
        grid = np.zeros((nx, ny), bool)
        for box in net[layer]:
            grid[np.ix_(cells_in(xs, box[0], box[2]), cells_in(ys, box[1], box[3]))] = True
        index = np.full((nx, ny), -1)
        index[grid] = np.arange(count, count + grid.sum())
        count += int(grid.sum())
        node[layer] = index

    links = []

    # sheets: half a cell either side of each shared edge
    for layer in CONDUCTORS:
        index = node[layer]
        sheet = sheets[layer]
        i, j = np.nonzero((index[:-1, :] >= 0) & (index[1:, :] >= 0))
        links.append((index[i, j], index[i + 1, j], dy[j] / (sheet * (dx[i] + dx[i + 1]) / 2)))
        i, j = np.nonzero((index[:, :-1] >= 0) & (index[:, 1:] >= 0))
        links.append((index[i, j], index[i, j + 1], dx[i] / (sheet * (dy[j] + dy[j + 1]) / 2)))

    # cuts: one cut's conductance shared over the cells it covers
    cuts = {}
    for cut, (below, above) in CUTS.items():
        cuts[cut] = 0
        for box in net[cut]:
            i = cells_in(xs, box[0], box[2])
            j = cells_in(ys, box[1], box[3])
            low, high = node[below][np.ix_(i, j)], node[above][np.ix_(i, j)]
            area = np.outer(dx[i], dy[j])
            both = (low >= 0) & (high >= 0)
            if not both.any():
                continue
            cuts[cut] += 1
            links.append((low[both], high[both], area[both] / area[both].sum() / sheets[cut]))

    # channel: charging current spread over the gate area
    sink = np.zeros(count)
    for box in channels:
        i = cells_in(xs, box[0], box[2])
        j = cells_in(ys, box[1], box[3])
        if lumped and box[3] - box[1] >= box[2] - box[0]:
            j = j[[np.argmin(abs((ys[j] + ys[j + 1]) / 2 - (box[1] + box[3]) / 2))]]
        elif lumped:
            i = i[[np.argmin(abs((xs[i] + xs[i + 1]) / 2 - (box[0] + box[2]) / 2))]]
        index = node["poly"][np.ix_(i, j)]
        area = np.outer(dx[i], dy[j])
        sink[index[index >= 0]] += area[index >= 0]
    area = sink.sum()
    sink /= area

    fed = np.zeros(count, bool)
    for layer, box in ports:
        index = node[layer][np.ix_(cells_in(xs, box[0], box[2]), cells_in(ys, box[1], box[3]))]
        fed[index[index >= 0]] = True
    if not fed.any():
        raise GateError("the ports cover no cell of the net")

    a = np.concatenate([link[0] for link in links])
    b = np.concatenate([link[1] for link in links])
    g = np.concatenate([link[2] for link in links])
    matrix = coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                        shape=(count, count)).tocsr()
    _, labels = connected_components(abs(matrix) > 0, directed=False)
    reached = np.isin(labels, np.unique(labels[fed]))
    if sink[~reached].sum() > 1e-9:
        raise GateError("part of the gate is not reached from the ports")
    free = np.nonzero(reached & ~fed)[0]
    voltage = spsolve(matrix[free][:, free].tocsc(), -sink[free])
    resistance = float(-(sink[free] * voltage).sum())
    fingers = len({(round(box[0], 4), round(box[2], 4)) for box in channels})
    return {"ohm": resistance, "gate_area_um2": float(area), "fingers": fingers, "cuts": cuts}


def parse_box(text):
    values = [float(value) for value in text.split(",")]
    if len(values) != 4:
        raise GateError(f"a box is X0,Y0,X1,Y1, not {text}")
    return tuple(values)


def main(argv=None):
    import gdstk

    parser = argparse.ArgumentParser(prog="python3 layout/gate_network.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--window", required=True, help="X0,Y0,X1,Y1 in um")
    parser.add_argument("--port", action="append", required=True, help="LAYER:X0,Y0,X1,Y1 where the gate is fed")
    args = parser.parse_args(argv)
    try:
        library = gdstk.read_gds(args.gds)
        cells = {cell.name: cell for cell in library.cells}
        if args.cell not in cells:
            raise GateError(f"{args.gds} has no cell {args.cell}")
        shapes = shapes_of(cells[args.cell])
        ports = [(port.split(":")[0], parse_box(port.split(":")[1])) for port in args.port]
        for corner in VARIANTS:
            result = gate_resistance(shapes, ports, sheet_values(corner), parse_box(args.window))
            print(f"{corner}: {result['ohm']:.2f} ohm, {result['fingers']} fingers, "
                  f"gate {result['gate_area_um2']:.2f} um2, cuts {result['cuts']}")
    except (GateError, OSError) as error:
        print(f"gate_network: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
