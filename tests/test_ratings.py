import numpy as np
import pytest

from lna import ratings

NETLIST = """* two levels, as a schematic core holds them
.subckt inner A B VDD VSS
XMP A A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XC A B sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends inner
.subckt core IN OUT VDD VSS
XMN OUT IN MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ nf=1
XSUB MID OUT VDD VSS inner
XR OUT VDD VSS sky130_fd_pr__res_high_po_0p35 L=10
.ends core
"""
LINE = "XCORE in out vddc 0 core"

TIME = np.linspace(0, 1e-9, 2001)
SINE = np.sin(2 * np.pi * 5e9 * TIME)


def test_flatten_names_nodes_as_ngspice_does():
    devices = ratings.core_devices(NETLIST, LINE)
    assert devices == [
        ratings.Device("xcore.xmn", "n", "out", "in", "xcore.mid", "0"),
        ratings.Device("xcore.xsub.xmp", "p", "xcore.mid", "xcore.mid", "vddc", "vddc"),
    ]
    assert ratings.nodes_of(devices) == ["0", "in", "out", "vddc", "xcore.mid"]


def nmos(name="m", drain="d", gate="g", source="s", body="b"):
    return ratings.Device(name, "n", drain, gate, source, body)


def test_known_pair_and_forward_bias():
    device = nmos()
    voltages = {"d": 1.0 + 0.5 * SINE, "g": 0.9 + 1.2 * SINE, "s": -0.4 * SINE, "b": 0 * SINE}
    (pair, name, what), (forward, where, junction) = ratings.stress([device], voltages)
    # gate against source: 0.9 + 1.6 sin reaches 2.5 V
    assert pair == pytest.approx(2.5, abs=1e-3)
    assert (name, what) == ("m", "gs")
    # the source dips to -0.4 V under a grounded body
    assert forward == pytest.approx(0.4, abs=1e-3)
    assert (where, junction) == ("m", "source")


def test_pmos_junction_sign():
    device = ratings.Device("p", "p", "d", "g", "s", "w")
    voltages = {"d": 1.8 + 0.45 * SINE, "g": 0 * SINE, "s": 1.8 + 0 * SINE, "w": 1.8 + 0 * SINE}
    _, (forward, _, junction) = ratings.stress([device], voltages)
    # a p+ drain 0.45 V above its well is forward-biased by 0.45 V, never reverse
    assert forward == pytest.approx(0.45, abs=1e-3)
    assert junction == "drain"
    (pair, _, what), _ = ratings.stress([device], voltages)
    assert pair == pytest.approx(2.25, abs=1e-3)
    assert what == "gd"


def test_worst_device_in_both_orders():
    small = nmos("small", "d1", "g1", "s1", "b1")
    large = nmos("large", "d2", "g2", "s2", "b2")
    voltages = {"d1": 0 * SINE, "g1": 1.2 * SINE, "s1": 0 * SINE, "b1": 0 * SINE,
                "d2": 0 * SINE, "g2": 1.9 * SINE, "s2": -0.2 * SINE, "b2": 0 * SINE}
    for order in ([small, large], [large, small]):
        (pair, name, _), (forward, where, _) = ratings.stress(order, voltages)
        assert name == "large" and pair == pytest.approx(2.1, abs=1e-3)
        assert where == "large" and forward == pytest.approx(0.2, abs=1e-3)


def test_ground_node_is_zero():
    device = nmos(body="0")
    voltages = {"d": 0 * SINE, "g": 0 * SINE, "s": -0.35 + 0 * SINE}
    _, (forward, _, _) = ratings.stress([device], voltages)
    assert forward == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("voltages", [
    {"d": SINE, "g": SINE, "s": SINE},
    {"d": SINE, "g": SINE, "s": SINE, "b": np.array([])},
    {"d": SINE, "g": SINE * np.nan, "s": SINE, "b": SINE},
])
def test_missing_or_garbled_voltages_fail(voltages):
    with pytest.raises(ratings.RatingsError):
        ratings.stress([nmos()], voltages)


def test_no_devices_fail():
    with pytest.raises(ratings.RatingsError):
        ratings.stress([], {})


@pytest.mark.parametrize("netlist, line", [
    (NETLIST.replace(".ends core", ""), LINE),
    (NETLIST, "XCORE in out vddc core"),
    (NETLIST, "XCORE in out vddc 0 nosuch"),
    (NETLIST.replace("XMN OUT IN MID VSS", "XMN OUT IN MID"), LINE),
    (NETLIST.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p35").replace(
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_0p35"), LINE),
    ("+ W=1\n" + NETLIST, LINE),
    (NETLIST, "core in out"),
])
def test_garbled_netlist_fails(netlist, line):
    with pytest.raises(ratings.RatingsError):
        ratings.core_devices(netlist, line)


def test_instance_line_found_and_missing():
    assert ratings.instance_line("* env\nXCORE a b lna_core\nXCOIL a b coil\n") == "xcore a b lna_core"
    with pytest.raises(ratings.RatingsError):
        ratings.instance_line("XCOIL a b coil\n")


def test_supply_peak():
    voltages = {"vdd": 1.98 + 0.004 * SINE, "vss": -0.001 * SINE}
    assert ratings.supply_peak(voltages, "vdd", "vss") == pytest.approx(1.985, abs=1e-4)
    with pytest.raises(ratings.RatingsError):
        ratings.supply_peak({"vdd": SINE}, "vdd", "vss")


def test_gate_bulk_rated_in_accumulation_only():
    # an nfet with its channel on: gate 2.7 V above a grounded bulk, 1.5 V above its source
    on = nmos()
    voltages = {"d": 1.8 + 0 * SINE, "g": 2.7 + 0 * SINE, "s": 1.2 + 0 * SINE, "b": 0 * SINE}
    (pair, _, what), _ = ratings.stress([on], voltages)
    assert what != "gb" and pair == pytest.approx(1.5, abs=1e-9)
    # the same nfet in accumulation: gate 2.1 V below its bulk and below source and drain
    voltages = {"d": 0 * SINE, "g": -2.1 + 0 * SINE, "s": 0 * SINE, "b": 0 * SINE}
    (pair, _, what), _ = ratings.stress([on], voltages)
    assert what in ("gs", "gd", "gb") and pair == pytest.approx(2.1, abs=1e-9)
    voltages = {"d": -0.2 + 0 * SINE, "g": -2.1 + 0 * SINE, "s": -0.2 + 0 * SINE, "b": 0 * SINE}
    (pair, _, what), _ = ratings.stress([on], voltages)
    assert what == "gb" and pair == pytest.approx(2.1, abs=1e-9)
    # a pfet in accumulation has its gate above source, drain and well
    pfet = ratings.Device("p", "p", "d", "g", "s", "w")
    voltages = {"d": 1.0 + 0 * SINE, "g": 3.0 + 0 * SINE, "s": 1.0 + 0 * SINE, "w": 0.8 + 0 * SINE}
    (pair, _, what), _ = ratings.stress([pfet], voltages)
    assert what == "gb" and pair == pytest.approx(2.2, abs=1e-9)


def test_pairs_across_the_supply_judged_against_its_peak():
    supply = 2.02 + 0.01 * SINE
    gate = nmos("gate")
    rf = nmos("rf", "d2", "g2", "s2", "b2")
    voltages = {"d": supply + 0.007 * SINE, "g": 0 * SINE, "s": 0 * SINE, "b": 0 * SINE,
                "d2": 1.0 + 1.01 * SINE, "g2": 0.5 + 0 * SINE, "s2": 0 * SINE, "b2": 0 * SINE}
    for order in ([gate, rf], [rf, gate]):
        (over, name, what), _ = ratings.stress(order, voltages, supply)
        # the inverter's 2.037 V spans the supply, 2 mV over its 2.03 V peak and the 5 mV of ripple; the
        # rf device's 2.01 V has a mean of 1 V, so it is judged against 1.98 V
        assert name == "rf" and what == "ds" and over == pytest.approx(0.03, abs=1e-3)
    (over, name, _), _ = ratings.stress([rf, gate][1:], voltages, supply)
    assert name == "gate" and over == pytest.approx(0.002, abs=1e-4)
    (pair, name, _), _ = ratings.stress([gate, rf], voltages)
    assert name == "gate" and pair == pytest.approx(2.037, abs=1e-3)
    # under a quiet supply the bar is 1.98 V for both
    (over, name, _), _ = ratings.stress([gate, rf], voltages, 1.98 + 0 * SINE)
    assert name == "gate" and over == pytest.approx(0.052, abs=1e-3)
    with pytest.raises(ratings.RatingsError):
        ratings.stress([gate], voltages, np.array([]))
