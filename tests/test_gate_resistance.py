import sys
from pathlib import Path

import gdstk
import pytest

from lna.bench import BenchError
from lna.review import GATE_DEVICES, with_gate_resistors

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import gate_network  # noqa: E402
import lna_core  # noqa: E402

# round sheet values, so that each case can be worked by hand
SHEETS = {"poly": 50.0, "li": 10.0, "met1": 2.0, "met2": 1.0, "met3": 0.05,
          "licon": 100.0, "mcon": 10.0, "via1": 5.0, "via2": 3.0}
LENGTH = 0.17
WIDTH = 2.0
CUT = 0.17


def finger(ends):
    """One finger as wide as its contacts, with a licon under li at each named end."""
    shapes = {"diff": [(-0.3, 0.0, LENGTH + 0.3, WIDTH)], "poly": [(0, 0, LENGTH, WIDTH)],
              "licon": [], "li": [], "mcon": [], "met1": []}
    heads = []
    for end in ends:
        head = (0, WIDTH, LENGTH, WIDTH + CUT) if end == "top" else (0, -CUT, LENGTH, 0)
        for layer in ("poly", "licon", "li"):
            shapes[layer].append(head)
        heads.append(head)
    return shapes, heads


# a contact square collects its current evenly, so it adds Rsq c/(3L) at the end that carries all of it
def test_finger_fed_at_one_end():
    shapes, heads = finger(["top"])
    found = gate_network.gate_resistance(shapes, [("li", heads[0])], SHEETS)
    expected = SHEETS["licon"] + SHEETS["poly"] * (WIDTH + CUT) / (3 * LENGTH)
    assert found["ohm"] == pytest.approx(expected, rel=0.01)
    assert found["fingers"] == 1
    assert found["gate_area_um2"] == pytest.approx(WIDTH * LENGTH)


def test_finger_fed_at_both_ends():
    shapes, heads = finger(["top", "bottom"])
    found = gate_network.gate_resistance(shapes, [("li", head) for head in heads], SHEETS)
    expected = SHEETS["licon"] / 2 + SHEETS["poly"] * WIDTH / (12 * LENGTH) + SHEETS["poly"] * CUT / (6 * LENGTH)
    assert found["ohm"] == pytest.approx(expected, rel=0.01)


def test_finger_at_the_far_end_of_a_met1_strap():
    shapes, heads = finger(["top"])
    head = heads[0]
    strap = (0, head[1], 10.17, head[3])
    shapes["mcon"].append(head)
    shapes["met1"].append(strap)
    port = (10.0, head[1], 10.17, head[3])
    found = gate_network.gate_resistance(shapes, [("met1", port)], SHEETS)
    run = SHEETS["met1"] * ((port[0] - CUT) + CUT / 3) / CUT
    expected = run + SHEETS["mcon"] + SHEETS["licon"] + SHEETS["poly"] * (WIDTH + CUT) / (3 * LENGTH)
    assert found["ohm"] == pytest.approx(expected, rel=0.01)


def test_lumped_finger_reads_the_quarter():
    shapes, heads = finger(["top", "bottom"])
    found = gate_network.gate_resistance(shapes, [("li", head) for head in heads], dict(SHEETS, licon=1e-6),
                                         lumped=True)
    assert found["ohm"] == pytest.approx(SHEETS["poly"] * WIDTH / (4 * LENGTH), rel=0.03)


def test_garbled_geometry_fails():
    shapes, heads = finger(["top"])
    with pytest.raises(gate_network.GateError):
        gate_network.gate_resistance(dict(shapes, poly=[(0, 0, -LENGTH, WIDTH)]), [("li", heads[0])], SHEETS)
    with pytest.raises(gate_network.GateError):
        gate_network.gate_resistance(shapes, [("li", (5, 5, 6, 6))], SHEETS)
    with pytest.raises(gate_network.GateError):
        gate_network.gate_resistance(dict(shapes, diff=[]), [("li", heads[0])], SHEETS)
    with pytest.raises(gate_network.GateError):
        gate_network.gate_resistance(shapes, [("li", (0, 0, -1, 1))], SHEETS)


def test_devices_that_cannot_be_drawn_fail():
    cell = gdstk.Cell("scratch")
    for width, fingers in ((80, 0), (-80, 40), (0, 40), (2, 8)):
        with pytest.raises(ValueError):
            lna_core.rf_mos(cell, 0, 0, width, 0.15, fingers)


def test_sheet_values_from_magic():
    nominal = gate_network.sheet_values("nominal")
    high = gate_network.sheet_values("res_high")
    low = gate_network.sheet_values("res_low")
    assert (nominal["poly"], nominal["li"], nominal["met1"]) == (48.2, 12.8, 0.125)
    assert (nominal["licon"], nominal["mcon"]) == (152.0, 9.3)
    assert (high["poly"], high["li"], high["met1"], high["licon"], high["mcon"]) == (55.8, 17.0, 0.145, 252.0, 23.0)
    assert (low["poly"], low["licon"], low["mcon"]) == (42.2, 52.0, 1.6)
    with pytest.raises(gate_network.GateError):
        gate_network.sheet_values("nokit")


def test_missing_or_short_tech_file_fails(tmp_path):
    with pytest.raises(OSError):
        gate_network.sheet_values("nominal", tmp_path / "none.tech")
    text = gate_network.tech_path().read_text()
    short = tmp_path / "short.tech"
    short.write_text(text.replace("contact mcon", "contact gone"))
    with pytest.raises(gate_network.GateError):
        gate_network.sheet_values("nominal", short)


@pytest.fixture(scope="module")
def drawn():
    lib = gdstk.Library()
    lna_core.GATES.clear()
    lna_core.core(lib)
    return lna_core.gate_resistances(lib, ("nominal", "res_high"))


def test_every_rf_gate_within_ten_ohm(drawn):
    assert set(drawn) == set(GATE_DEVICES.values())
    for name, result in drawn.items():
        assert result["fingers"] == (8 if name in ("M3", "M4") else 40)
        assert 0 < result["nominal"] < result["res_high"]
    assert lna_core.over_limit(drawn) == []


def test_halves_alike(drawn):
    for left, right in (("M1", "M2"), ("M1C", "M2C"), ("M3", "M4")):
        assert drawn[left]["res_high"] == pytest.approx(drawn[right]["res_high"], rel=0.01)


def test_over_limit_in_both_orders():
    high, low = {"res_high": 10.5}, {"res_high": 9.5}
    assert lna_core.over_limit({"A": high, "B": low}) == ["A"]
    assert lna_core.over_limit({"B": low, "A": high}) == ["A"]
    assert lna_core.over_limit({"A": {"res_high": float("nan")}}) == ["A"]


def test_gate_resistors_in_series():
    netlist = "* deck\nXM1 D1 G1 SP VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15\nXM3 DP DN TAIL VSS nfet W=6 L=0.15\n"
    text = with_gate_resistors(netlist, {"XM1": 5.9, "XM3": 6.35})
    assert "XM1 D1 G1_xm1 SP VSS" in text
    assert "RXM1G G1 G1_xm1 5.9" in text
    assert "RXM3G DN DN_xm3 6.35" in text
    assert with_gate_resistors(netlist, {"XM1": 0.0}) == netlist
    with pytest.raises(BenchError):
        with_gate_resistors(netlist, {"XM2": 5.9})
    with pytest.raises(BenchError):
        with_gate_resistors(netlist + netlist, {"XM1": 5.9})
    with pytest.raises(BenchError):
        with_gate_resistors(netlist, {"XM1": -1.0})
