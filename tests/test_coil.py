import math
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from lna import coil

CASES = Path(__file__).resolve().parent / "cases"
CUT = CASES / "coil_cut.spice"
CUT_SIZE = {"turns": 5, "width": 9.0, "space": 2.0, "outer": 290.0}

Segment = namedtuple("Segment", "x0 y0 x1 y1 width layer net")
Strip = namedtuple("Strip", "x0 y0 x1 y1 width layer")

MU0 = 4e-7 * math.pi


def ruehli(length, width, thickness):
    size = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def grover(length, distance):
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                           - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def current_sheet(turns, width, space, outer):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


@pytest.fixture(scope="module")
def metals():
    return coil.kit_metals("tt")


def dc_inductance(segments, metals, division=coil.default_division):
    partial = coil.PartialModel(coil.check_winding(segments), metals, division)
    return partial.dc(metals, coil.TNOM)


# partial elements

def test_bar_against_ruehli(metals):
    assert coil.bar_self_inductance(1e-3, 8e-6, 2e-6) == pytest.approx(1.1601e-9, rel=1e-4)
    thickness = metals["met5"].thickness * 1e-6
    _, inductance = dc_inductance([Segment(0, 0, 500, 0, 9, "met5", "P0")], metals)
    assert inductance[0, 0] == pytest.approx(ruehli(500e-6, 9e-6, thickness), rel=0.005)


def test_parallel_bars_against_grover():
    stack = {"met5": coil.Metal(50.0, 1.0, 0.03), "met4": coil.Metal(0.0, 1.0, 0.03)}
    hairpin = [Segment(0, 0, 500, 0, 1, "met5", "P0"), Segment(500, 0, 0, 0, 1, "met4", "N0")]
    _, inductance = dc_inductance(hairpin, stack)
    # the return bar runs the other way, so its mutual term is negative
    assert -inductance[0, 1] == pytest.approx(grover(500e-6, 50e-6), rel=0.005)


def test_offset_filaments_against_numerical_integral():
    start = np.array([[0.0, 0, 0]])
    end = np.array([[100e-6, 0, 0]])
    other = np.array([[30e-6, 4e-6, 1e-6]])
    other_end = other + [[80e-6, 0, 0]]
    distance = math.hypot(4e-6, 1e-6)
    expected = MU0 / (4 * math.pi) * integrate.dblquad(
        lambda t, s: 1 / math.sqrt((s - t) ** 2 + distance ** 2), 0, 100e-6, 30e-6, 110e-6, epsrel=1e-10)[0]
    assert coil._parallel_pairs(start, end, other, other_end)[0] == pytest.approx(expected, rel=1e-6)
    assert coil._parallel_pairs(start, end, other_end, other)[0] == pytest.approx(-expected, rel=1e-6)


def test_filaments_meeting_at_45_degrees():
    first, second, angle = 100e-6, 60e-6, math.radians(45)
    far = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    expected = MU0 / (4 * math.pi) * 2 * math.cos(angle) * (first * math.atanh(second / (first + far))
                                                           + second * math.atanh(first / (second + far)))
    origin = np.zeros((1, 3))
    value = coil._neumann_pairs(origin, np.array([[first, 0, 0]]), origin,
                                np.array([[second * math.cos(angle), second * math.sin(angle), 0]]))
    assert value[0] == pytest.approx(expected, rel=1e-5)


def test_square_loop(metals):
    side, width = 1000.0, 5.0
    thickness = metals["met5"].thickness
    loop = [Segment(0, 0, side, 0, width, "met5", "P0"), Segment(side, 0, side, side, width, "met5", "P0"),
            Segment(side, side, 0, side, width, "met5", "P0"), Segment(0, side, 0, 0, width, "met5", "P0")]
    _, inductance = dc_inductance(loop, metals)
    size = (width + thickness) / side
    expected = 2 * MU0 * side * 1e-6 / math.pi * (math.log(1 / size) + 0.2235 * size + 0.726)
    assert inductance[0, 0] == pytest.approx(expected, rel=0.01)


def test_geometric_mean_distance_of_touching_squares():
    # side by side unit squares, against a direct quadrature of ln r over both
    box = (np.zeros(1), np.ones(1), np.zeros(1), np.ones(1))
    beside = (np.zeros(1), np.ones(1), np.ones(1), 2 * np.ones(1))
    assert coil.log_gmd(box, beside)[0] == pytest.approx(0.0065285, abs=2e-6)


# resistance

def test_dc_resistance_and_temperature(metals):
    resistance, _ = dc_inductance([Segment(0, 0, 450, 0, 9, "met5", "P0")], metals)
    assert resistance[0] == pytest.approx(0.0285 * 450 / 9, rel=1e-9)
    met5 = metals["met5"]
    assert met5.sheet_at(85) / met5.sheet == pytest.approx(1 + 3.5e-3 * 55 - 7.5e-7 * 55 ** 2, rel=1e-9)
    assert met5.sheet_at(85) / met5.sheet == pytest.approx(1.19, abs=0.005)
    assert met5.sheet_at(-40) / met5.sheet == pytest.approx(0.76, abs=0.01)
    assert coil.kit_metals("ss_hot")["met5"].sheet == pytest.approx(0.03361)
    assert coil.kit_metals("ff_cold")["met4"].sheet == pytest.approx(0.0407)
    assert coil.kit_metals("tt")["met3"].tc1 == pytest.approx(3.424e-3)
    assert coil.kit_metals("tt")["met1"].sheet == pytest.approx(0.125)


@pytest.mark.parametrize("depths", [1.0, 3.0])
def test_skin_effect_of_stacked_wide_strips(depths):
    # a wide strip over its return: the current keeps to the facing sides as in a plate with the field on one
    # side, R/R_dc = Re[(1 + j) x coth((1 + j) x)] with x = t / delta
    thickness, resistivity = 5.0, 3e-8
    sheet = resistivity / (thickness * 1e-6)
    stack = {"met5": coil.Metal(thickness + 1.0, thickness, sheet), "met4": coil.Metal(0.0, thickness, sheet)}
    pair = [Segment(0, 0, 1000, 0, 200, "met5", "P0"), Segment(1000, 0, 0, 0, 200, "met4", "N0")]
    partial = coil.PartialModel(coil.check_winding(pair), stack, lambda segment, metal: (11, 12))
    depth = thickness * 1e-6 / depths
    freq = resistivity / (math.pi * MU0 * depth ** 2)
    rise = partial.impedance([freq], stack, coil.TNOM)[0].sum().real / partial.dc(stack, coil.TNOM)[0].sum()
    x = (1 + 1j) * depths
    assert rise == pytest.approx((x / np.tanh(x)).real, rel=0.08)


# the drawn spiral

@pytest.fixture(scope="module")
def layout():
    return coil.load_layout()


@pytest.mark.parametrize("size", [None, {"turns": 6, "width": 8.0, "space": 2.0, "outer": 270.0}])
def test_drawn_spiral_against_current_sheet(layout, metals, size):
    size = size or coil.drawn_size(layout)
    winding, _ = coil.drawn_coil(layout, size)
    partial = coil.PartialModel(winding, metals, coil.coarse_division)
    _, inductance = partial.dc(metals, 27)
    chain = winding.chain
    expected = current_sheet(size["turns"], size["width"], size["space"], size["outer"])
    assert inductance[np.ix_(chain, chain)].sum() == pytest.approx(expected, rel=0.05)


def test_partial_inductance_is_positive_definite(layout, metals):
    winding, _ = coil.drawn_coil(layout, CUT_SIZE)
    partial = coil.PartialModel(winding, metals)
    assert np.linalg.eigvalsh(partial.inductance).min() > 0


@pytest.fixture(scope="module")
def generated(layout, tmp_path_factory):
    winding, strips = coil.drawn_coil(layout, CUT_SIZE)
    source = coil.CoilSource(winding, strips, coil.read_extraction(CUT, winding.sections), "tests/cases/coil_cut")
    return coil.build_corner(source, "tt", folder=tmp_path_factory.mktemp("coil"))


def test_spice_model_matches_partial_elements(generated):
    spice, partial = generated["spice"], generated["partial"]
    for key in ("l_eff_nh", "q", "l_cm_nh", "r_cm_ohm", "k", "srf_ghz"):
        assert spice[key] == pytest.approx(partial[key], rel=0.02), key
    assert spice["l_lf_nh"] == pytest.approx(partial["l_lf_nh"], rel=0.01)
    # coupled halves: the common mode sees far less than a quarter of the differential inductance
    assert 0.5 < spice["k"] < 0.9
    assert spice["l_cm_nh"] < 0.1 * spice["l_lf_nh"]


def test_generated_file(generated):
    text = Path(generated["model"]).read_text()
    assert text.splitlines()[0].startswith("* lna_coil, generated by python3 -m lna.coil")
    assert ".subckt lna_coil A B CT VSS" in text
    assert ".subckt coil A B CT VSS\nX1 A B CT VSS lna_coil\n.ends coil" in text


def test_measure_reads_the_lumped_coil():
    figures = coil.measure(coil.ROOT / "passives" / "coil.spice")
    assert figures["l_eff_nh"] == pytest.approx(16.0, abs=0.1)
    assert figures["q"] == pytest.approx(5.0, abs=0.05)
    assert figures["srf_ghz"] == pytest.approx(7.0, abs=0.1)


# shield

def test_shield_squares():
    winding = coil.check_winding([Segment(-20, 50, 20, 50, 10, "met5", "P0")])
    finger = Strip(0, 0, 0, 100, 2, "met1")
    # a spread injection over 45 to 55 um counts as 45 um plus a third of 10 um
    assert coil.shield_squares(winding, [finger])["P0"] == pytest.approx((45 + 10 / 3) / 2, rel=0.01)
    bar = Strip(-50, 0, 50, 0, 4, "met1")
    assert coil.shield_squares(winding, [bar, finger])["P0"] == pytest.approx(50 / 4 + (45 + 10 / 3) / 2, rel=0.01)


def test_shield_squares_share_the_bar():
    winding = coil.check_winding([Segment(-20, 50, 40, 50, 10, "met5", "P0")])
    strips = [Strip(-50, 0, 50, 0, 4, "met1"), Strip(0, 0, 0, 100, 2, "met1"), Strip(20, 0, 20, 100, 2, "met1")]
    # each finger carries half the current; the bar carries all of it for 50 um and half for 20 um more
    fingers = 2 * 0.25 * (45 + 10 / 3) / 2
    assert coil.shield_squares(winding, strips)["P0"] == pytest.approx(fingers + (50 + 20 / 4) / 4, rel=0.01)


def test_shield_ring_without_vss_is_refused():
    winding = coil.check_winding([Segment(-20, 50, 20, 50, 10, "met5", "P0")])
    # each bar tied to the far end of the one before: no end reaches VSS
    ring = [Strip(0, 0, 100, 0, 4, "met1"), Strip(100, 0, 100, 100, 4, "met1"), Strip(100, 100, 0, 100, 4, "met1"),
            Strip(0, 100, 0, 0, 4, "met1")]
    with pytest.raises(coil.CoilError, match="ring"):
        coil.shield_squares(winding, ring)


# refused inputs

@pytest.mark.parametrize("segments, message", [
    ([], "no segments"),
    ([Segment(0, 0, 100, 0, 9, "met5", "P0"), Segment(100, 1, 100, 100, 9, "met5", "P0")], "gap"),
    ([Segment(0, 0, 100, 0, 0, "met5", "P0")], "width"),
    ([Segment(0, 0, 0, 0, 9, "met5", "P0")], "zero length"),
    ([Segment(0, 0, 100, 0, 9, "met2", "P0")], "layer"),
    ([Segment(0, 0, 100, 0, 9, "met5", "P0"), Segment(100, 0, 100, 100, 9, "met5", "N0"),
      Segment(100, 100, 0, 100, 9, "met5", "P0")], "two separate pieces"),
    ([Segment(0, 0, 100, 0, 9, "met5", "P0"), Segment(100, 0, 100, 100, 9, "met5", "N0"),
      Segment(50, 0, 50, -50, 4, "met3", "CT")], "tap lead"),
    ([Segment(0, 0, float("nan"), 0, 9, "met5", "P0")], "non-finite"),
])
def test_garbled_geometry_is_refused(segments, message):
    with pytest.raises(coil.CoilError, match=message):
        coil.check_winding(segments)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "no capacitors"),
    ("* nothing here\n.subckt lna_coil_cut P0 N0\n.ends\n", "no capacitors"),
    ("C0 P0 N0 1.2x3f\nC1 P0 VSS 1f\nC2 N0 VSS 1f\n", "not a number"),
    ("C0 P0 N0\n", "garbled"),
    ("C0 P0 Q7 1f\n", "neither"),
    ("C0 P0 VSS 1f\n", "no capacitance on"),
    ("C0 P0 VSS 1f\nC1 N0 VSS 1f\n", "no capacitance between"),
    ("C0 P0 N0 -1f\nC1 P0 VSS 1f\n", "capacitance"),
])
def test_garbled_extraction_is_refused(tmp_path, text, message):
    path = tmp_path / "cut.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(coil.CoilError, match=message):
        coil.read_extraction(path, ["P0", "N0"])


def test_extraction_is_read():
    capacitance = coil.read_extraction(CUT, ["P0", "P1", "P2", "P3", "P4", "N4", "N3", "N2", "N1", "N0", "CT"])
    assert capacitance.between[("P0", "N0")] == pytest.approx(18.6e-15)
    assert capacitance.between[("P0", "CT")] == pytest.approx(8.3e-15)
    assert capacitance.shield["CT"] == pytest.approx(13.9e-15)
    assert capacitance.substrate["N4"] == pytest.approx(20.2e-15)
    assert capacitance.total_between == pytest.approx(175.9e-15)


def test_measure_refuses_a_missing_or_foreign_model(tmp_path):
    with pytest.raises(coil.CoilError, match="not found"):
        coil.measure(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt choke A B\nL1 A B 1n\n.ends choke\n")
    with pytest.raises(coil.CoilError, match="no subcircuit coil"):
        coil.measure(other)
