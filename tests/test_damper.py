import math

import pytest

import spice_run
from lna import damper
from lna.damper import DamperError

DUMMY = """* stand-in core
.subckt lna_core RFP RFN SP SN OUTP OUTN IREF F0 F1 F2 F3 B0 B1 B2 HG EN VDD VSS
ROP OUTP VSS 1e12
RON OUTN VSS 1e12
.ends lna_core
"""


def test_spice_values():
    assert damper.spice_value("25f") == pytest.approx(25e-15)
    assert damper.spice_value("1.5p") == pytest.approx(1.5e-12)
    assert damper.spice_value("2meg") == pytest.approx(2e6)
    assert damper.spice_value("150") == 150.0
    for text in ("", "f25", "25 f", "-3p", "0", "1e"):
        with pytest.raises(DamperError):
            damper.spice_value(text)


def test_netlist_is_wrapped():
    text = damper.damped_netlist(DUMMY, 40e-15, 120.0)
    assert ".subckt lna_core_drawn RFP RFN" in text
    assert ".ends lna_core_drawn" in text
    assert text.count(".subckt lna_core ") == 1
    assert "CDMP OUTP DMID 4e-14" in text and "CDMN OUTN DMID 4e-14" in text
    assert "RDM DMID VSS 120" in text


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "0 times"),
    (DUMMY + DUMMY, "2 times"),
    (DUMMY.replace(" VDD VSS", " VSS VDD"), "other ports"),
    (DUMMY.replace(".ends lna_core\n", ""), "no .ends"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(DamperError, match=message):
        damper.damped_netlist(text, 40e-15, 120.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_only_the_common_mode_meets_the_resistor(tmp_path, sign):
    capacitance, resistance, freq = 1e-12, 100.0, 1e9
    netlist = tmp_path / "core.spice"
    netlist.write_text(damper.damped_netlist(DUMMY, capacitance, resistance))
    deck = spice_run.deck("* damper", [
        f".include {netlist}",
        "XC 0 0 0 0 outp outn 0 0 0 0 0 0 0 0 0 0 0 0 lna_core",
        "VP outp 0 dc 0 ac 1",
        f"VN outn 0 dc 0 ac {sign}",
    ], ["ac lin 1 1G 1G", "print mag(i(vp))"])
    log = spice_run.run(deck, tmp_path)
    current = float(spice_run_value(log, "mag(i(vp))"))
    omega = 2 * math.pi * freq
    if sign > 0:
        expected = abs(1 / complex(resistance, -1 / (omega * 2 * capacitance))) / 2
    else:
        expected = omega * capacitance
    assert current == pytest.approx(expected, rel=1e-3)


def spice_run_value(log, name):
    for line in log.splitlines():
        if line.strip().startswith(name):
            return line.split("=")[-1]
    raise AssertionError(f"no {name} in the log")
