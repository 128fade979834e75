import math

import pytest

import spice_run
from lna import measure
from lna.bench import kit_header

DECAP = spice_run.ROOT / "spice" / "lna_decap.spice"


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_cold"])
def test_decap_capacitance_and_damping(tmp_path, corner):
    header, _ = kit_header(corner)
    (tmp_path / "header.spice").write_text(header)

    # biased at the corner's supply through a choke, impedance read as the voltage of a 1 A probe
    circuit = [
        ".include header.spice",
        f".include {DECAP}",
        "VS sup 0 dc {vdd}",
        "LF sup vdd 1",
        "IP 0 vdd dc 0 ac 1",
        "X1 vdd 0 lna_decap",
    ]
    commands = ["ac dec 100 1e6 20e9", "let z = v(vdd)", "wrdata z.txt z"]
    spice_run.run(spice_run.deck("decap impedance", circuit, commands), tmp_path)
    data = measure.read_wrdata(tmp_path / "z.txt", real=["frequency"], complex=["z"])

    def impedance(f):
        return measure.interp_at(data["frequency"], data["z"], f)

    low = 10e6
    capacitance = -1 / (2 * math.pi * low * impedance(low).imag)
    assert capacitance >= 20e-12
    assert capacitance <= 30e-12

    # about 1 ohm of damping at the supply resonance, and a low impedance well above it
    assert 0.7 <= impedance(1e9).real <= 1.5
    assert abs(impedance(15e9)) <= 5.0
