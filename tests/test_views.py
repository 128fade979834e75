import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402
import verilog_stub  # noqa: E402
from devices import Box, label, rect  # noqa: E402

KNOWN = """* small block for the view generators
.subckt blk RFP OUTP IREF
+ F0 HG EN VDD VSS params: gain=2
R1 RFP OUTP 1k ; load
.ends blk
"""

EXPECTED = """(* blackbox *)
module blk (
    inout wire RFP,
    inout wire OUTP,
    inout wire IREF,
    input wire F0,
    input wire HG,
    input wire EN,
    inout wire VDD,
    inout wire VSS
);
endmodule
"""

CORE_PORTS = "RFP RFN SP SN OUTP OUTN IREF F0 F1 F2 F3 B0 B1 B2 HG EN VDD VSS".split()
CODES = {"F0", "F1", "F2", "F3", "B0", "B1", "B2", "HG", "EN"}


def run_stub(tmp_path, spice_text, cell="blk"):
    spice = tmp_path / "blk.spice"
    spice.write_text(spice_text)
    out = tmp_path / "blk.v"
    status = verilog_stub.main([str(spice), str(out), "--cell", cell])
    return status, out.read_text() if out.exists() else None


# verilog stub

def test_stub_known_subcircuit(tmp_path):
    status, text = run_stub(tmp_path, KNOWN)
    assert status == 0
    assert text == EXPECTED


def swap_lines(text, first, second):
    lines = text.splitlines(keepends=True)
    a = next(index for index, line in enumerate(lines) if f" {first}," in line)
    b = next(index for index, line in enumerate(lines) if f" {second}," in line)
    lines[a], lines[b] = lines[b], lines[a]
    return "".join(lines)


def drop_line(text, port):
    return "".join(line for line in text.splitlines(keepends=True) if f" {port}," not in line)


@pytest.mark.parametrize("edited, expected", [
    (KNOWN.replace("RFP OUTP IREF", "OUTP RFP IREF"), swap_lines(EXPECTED, "RFP", "OUTP")),
    (KNOWN.replace("F0 HG EN", "F0 EN"), drop_line(EXPECTED, "HG")),
])
def test_stub_follows_subcircuit(tmp_path, edited, expected):
    status, text = run_stub(tmp_path, edited)
    assert status == 0
    assert text == expected
    assert text != EXPECTED


def test_stub_unclassified_port(tmp_path, capsys):
    status, text = run_stub(tmp_path, KNOWN.replace("HG", "MODE"))
    assert status == 1
    assert text is None
    assert "MODE" in capsys.readouterr().err


def test_stub_missing_subcircuit(tmp_path, capsys):
    status, text = run_stub(tmp_path, KNOWN, cell="other")
    assert status == 1
    assert text is None
    assert "no .subckt other" in capsys.readouterr().err


def test_stub_core_directions():
    text = verilog_stub.stub("lna_core", CORE_PORTS)
    declared = [line.split() for line in text.splitlines() if line.startswith("    ")]
    assert [words[2].rstrip(",") for words in declared] == CORE_PORTS
    assert {words[2].rstrip(",") for words in declared if words[0] == "input"} == CODES


# lef

def known_cell(labels=("IREF", "VSS"), extra=None):
    cell = gdstk.Cell("blk")
    rect(cell, "nwell", Box(-1, -2, 10, 10))
    if "IREF" in labels:
        label(cell, "met1", Box(0, 4, 1, 5), "IREF")
    else:
        rect(cell, "met1", Box(0, 4, 1, 5))
    rect(cell, "met1", Box(1, 4.3, 8, 4.7))
    rect(cell, "met1", Box(7, 4.3, 8, 8))
    if "VSS" in labels:
        label(cell, "met2", Box(9, 9, 10, 10), "VSS")
    else:
        rect(cell, "met2", Box(9, 9, 10, 10))
    rect(cell, "met2", Box(3, 9.2, 9, 9.8))
    rect(cell, "met3", Box(2, 2, 6, 6))
    if extra:
        label(cell, "met3", Box(2, 2, 3, 3), extra)
    return cell


def write_gds(tmp_path, cell):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "blk.gds"
    library.write_gds(path)
    return path


def run_lef(tmp_path, gds, ports="IREF VSS"):
    spice = tmp_path / "blk.spice"
    spice.write_text(f".subckt blk {ports}\n.ends blk\n")
    out = tmp_path / "blk.lef"
    status = lef.main([str(gds), str(spice), str(out)])
    return status, out.read_text() if out.exists() else None


def parse(text):
    """Macro statements, pins (with their rectangles by layer) and obstructions of a one-macro LEF."""
    macro, pins, obs = {}, {}, {}
    target, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] in ("CLASS", "FOREIGN", "ORIGIN", "SIZE") and target is None:
            macro[words[0]] = " ".join(words[1:])
        elif words[0] == "PIN":
            target = pins.setdefault(words[1], {"rects": {}})
        elif words[0] in ("DIRECTION", "USE") and target is not None:
            target[words[0]] = words[1]
        elif words[0] == "OBS":
            target = {"rects": obs}
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            target["rects"].setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return macro, pins, obs


def area(boxes):
    return [gdstk.rectangle(box[:2], box[2:]) for box in boxes]


def test_lef_known_cell(tmp_path):
    status, text = run_lef(tmp_path, write_gds(tmp_path, known_cell()))
    assert status == 0
    macro, pins, obs = parse(text)
    assert macro == {"CLASS": "BLOCK", "FOREIGN": "blk", "ORIGIN": "1.000 2.000", "SIZE": "11.000 BY 12.000"}
    assert list(pins) == ["IREF", "VSS"]
    assert pins["IREF"] == {"DIRECTION": "INPUT", "USE": "SIGNAL", "rects": {"met1": [(0, 4, 1, 5)]}}
    assert pins["VSS"] == {"DIRECTION": "INOUT", "USE": "GROUND", "rects": {"met2": [(9, 9, 10, 10)]}}
    assert sorted(obs) == ["met1", "met2", "met3"]
    assert obs["met3"] == [(2, 2, 6, 6)]
    assert obs["met2"] == [(3, 9.2, 9, 9.8)]

    # the bent met1 wire is covered exactly, clear of the pin
    wire = [gdstk.rectangle((1, 4.3), (8, 4.7)), gdstk.rectangle((7, 4.3), (8, 8))]
    assert not gdstk.boolean(wire, area(obs["met1"]), "xor")
    assert not gdstk.boolean(area(obs["met1"]), area(pins["IREF"]["rects"]["met1"]), "and")


def test_lef_pin_order_from_subcircuit(tmp_path):
    status, text = run_lef(tmp_path, write_gds(tmp_path, known_cell()), ports="VSS IREF")
    assert status == 0
    assert list(parse(text)[1]) == ["VSS", "IREF"]


@pytest.mark.parametrize("cell, ports, message", [
    (known_cell(labels=("IREF",)), "IREF VSS", "ports with no label in blk: VSS"),
    (known_cell(extra="HG"), "IREF VSS", "labels that are no port: HG"),
    (known_cell(), "IREF VSS MODE", "no direction and use for MODE"),
    (gdstk.Cell("blk"), "IREF VSS", "holds no shapes"),
    (gdstk.Cell("other"), "IREF VSS", "holds no cell blk"),
])
def test_lef_refuses(tmp_path, capsys, cell, ports, message):
    status, text = run_lef(tmp_path, write_gds(tmp_path, cell.copy(cell.name)), ports)
    assert status == 1
    assert text is None
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 8])
def test_lef_unreadable_gds(tmp_path, capsys, content):
    gds = tmp_path / "blk.gds"
    gds.write_bytes(content)
    status, text = run_lef(tmp_path, gds)
    assert status == 1
    assert text is None
    assert "can't read" in capsys.readouterr().err
