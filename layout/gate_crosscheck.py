"""Magic's resistance extraction of each RF gate, beside the gate network calculator.

python3 layout/gate_crosscheck.py [DEVICE ...]
python3 layout/gate_crosscheck.py --gds GDS CELL --window X0,Y0,X1,Y1 --port LAYER:X0,Y0,X1,Y1

Each device is cut from its block at the window the drawing recorded, its feed is labelled GATE, and
Magic (extresist) extracts the cut at nominal and res high. Magic joins a device's gate at the middle of
each finger, so its network is compared with the calculator in its lumped mode on the same shapes; the
calculator's own figure spreads the gate current along the fingers and reads lower.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

import devices
import gate_network
import lna_core

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "gate_crosscheck"
STYLES = {"nominal": "ngspice()", "res_high": "ngspice(hrhc)"}
AGREEMENT = 0.20

SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract style {style}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 100000
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
"""


def cut(cells, record, name):
    """The device's window of its block as a flat cell, its feed labelled GATE."""
    window = record["window"]
    source = cells[record["cell"]]
    cell = gdstk.Cell(name)
    frame = gdstk.rectangle((window.x0, window.y0), (window.x1, window.y1))
    for polygon in source.get_polygons():
        for piece in gdstk.boolean(polygon, frame, "and", layer=polygon.layer, datatype=polygon.datatype):
            cell.add(piece)
    # a pin, so that extresist takes the net whatever its delay
    layer, box = record["ports"][0]
    devices.label(cell, layer, box, "GATE")
    return cell


def magic_network(cell, style):
    """Resistors and gate terminals of the GATE net in Magic's extracted netlist."""
    folder = WORK / f"{cell.name}.{style.strip('()').replace('(', '_') or 'nominal'}"
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(folder / f"{cell.name}.gds")
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=f"{cell.name}.gds", cell=cell.name, style=style))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell.name}.spice"
    if result.returncode != 0 or not netlist.exists():
        raise gate_network.GateError(f"magic failed on {cell.name} (exit {result.returncode}), see {folder}")
    resistors, gates = [], []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("R") and all(node.split(".")[0] == "GATE" for node in words[1:3]):
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("X") and "fet" in line and words[2].split(".")[0] == "GATE":
            width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
            gates.append((words[2], width * length))
    if not resistors or not gates:
        raise gate_network.GateError(f"magic gave no resistor network for {cell.name} ({netlist})")
    return resistors, gates


def effective(resistors, gates, port="GATE"):
    """Series resistance from the port node with the gate current shared by gate area."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {node for node, _ in gates} | {port})
    index = {node: number for number, node in enumerate(nodes)}
    a = np.array([index[r[0]] for r in resistors])
    b = np.array([index[r[1]] for r in resistors])
    g = np.array([1 / r[2] for r in resistors])
    matrix = coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                        shape=(len(nodes), len(nodes))).tocsr()
    sink = np.zeros(len(nodes))
    for node, area in gates:
        sink[index[node]] += area
    sink /= sink.sum()
    free = np.array([number for number in range(len(nodes)) if number != index[port]])
    voltage = spsolve(matrix[free][:, free].tocsc(), -sink[free])
    return float(-(sink[free] * voltage).sum()), len(gates)


def compare(name, cell, ports):
    """Prints Magic's figure beside the calculator's at each corner; False where they part."""
    shapes = gate_network.shapes_of(cell)
    agreed = True
    for corner, style in STYLES.items():
        magic, count = effective(*magic_network(cell, style))
        sheets = gate_network.sheet_values(corner)
        lumped = gate_network.gate_resistance(shapes, ports, sheets, lumped=True)
        spread = gate_network.gate_resistance(shapes, ports, sheets)
        agreed &= count == lumped["fingers"] and abs(magic / lumped["ohm"] - 1) <= AGREEMENT
        print(f"{name:8s}{corner:>10s}{magic:9.2f}{lumped['ohm']:9.2f}{spread['ohm']:9.2f}")
    return agreed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/gate_crosscheck.py")
    parser.add_argument("devices", nargs="*", help="RF devices of the drawing (default: all)")
    parser.add_argument("--gds", nargs=2, metavar=("GDS", "CELL"), help="a device cut from another drawing")
    parser.add_argument("--window", help="X0,Y0,X1,Y1 of the cut (with --gds)")
    parser.add_argument("--port", action="append", help="LAYER:X0,Y0,X1,Y1 where the gate is fed (with --gds)")
    args = parser.parse_args(argv)
    print(f"{'device':8s}{'corner':>10s}{'magic':>9s}{'lumped':>9s}{'calc':>9s}  "
          "(ohm; magic and lumped join each finger at its middle)")
    failed = []
    try:
        if args.gds:
            if not (args.window and args.port):
                raise gate_network.GateError("a cut from --gds needs --window and --port")
            library = gdstk.read_gds(args.gds[0])
            cells = {cell.name: cell for cell in library.cells}
            if args.gds[1] not in cells:
                raise gate_network.GateError(f"{args.gds[0]} has no cell {args.gds[1]}")
            window = devices.Box(*gate_network.parse_box(args.window))
            ports = [(layer, devices.Box(*gate_network.parse_box(box)))
                     for layer, box in (port.split(":") for port in args.port)]
            record = {"cell": args.gds[1], "window": window, "ports": ports}
            if not compare("cut", cut(cells, record, "cut"), [(layer, (box.x0, box.y0, box.x1, box.y1))
                                                              for layer, box in ports]):
                failed.append("cut")
        else:
            lib = gdstk.Library()
            lna_core.GATES.clear()
            lna_core.core(lib)
            cells = {cell.name: cell for cell in lib.cells}
            for name in args.devices or list(lna_core.GATES):
                if name not in lna_core.GATES:
                    raise gate_network.GateError(f"no RF device {name}")
                record = lna_core.GATES[name]
                ports = [(layer, (box.x0, box.y0, box.x1, box.y1)) for layer, box in record["ports"]]
                if not compare(name, cut(cells, record, f"cut_{name.lower()}"), ports):
                    failed.append(name)
    except (gate_network.GateError, OSError, subprocess.TimeoutExpired) as error:
        print(f"gate_crosscheck: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"magic and the calculator differ by more than {AGREEMENT:.0%} (or in finger count): "
              f"{', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
