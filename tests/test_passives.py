import math

import numpy as np
import pytest

import spice_run
from lna import measure

PASSIVES = spice_run.ROOT / "passives"
F_CENTRE = 2.44e9
SWEEP = "lin 901 1e9 10e9"


def passive(name):
    path = PASSIVES / name
    assert path.is_file(), f"{path} is missing"
    return path


# extraction

def z_parameters(folder, include, device):
    """Z matrix of a two-port whose first two nodes are its ports, from two copies each fed 1 A."""
    circuit = [
        f".include {include}",
        "IA 0 a1 dc 0 ac 1",
        f"X1 a1 b1 {device}",
        "IB 0 b2 dc 0 ac 1",
        f"X2 a2 b2 {device}",
    ]
    commands = [
        f"ac {SWEEP}",
        "let z11 = v(a1)",
        "let z21 = v(b1)",
        "let z12 = v(a2)",
        "let z22 = v(b2)",
        "wrdata z.txt z11 z12 z21 z22",
    ]
    spice_run.run(spice_run.deck("two-port z", circuit, commands), folder)
    data = measure.read_wrdata(folder / "z.txt", real=["frequency"],
                               complex=["z11", "z12", "z21", "z22"])
    z = np.empty((len(data["frequency"]), 2, 2), dtype=complex)
    z[:, 0, 0] = data["z11"]
    z[:, 0, 1] = data["z12"]
    z[:, 1, 0] = data["z21"]
    z[:, 1, 1] = data["z22"]
    return data["frequency"], z


def one_port(folder, include, instance):
    """Impedance into node p of one subcircuit instance."""
    circuit = [f".include {include}", "IP 0 p dc 0 ac 1", f"X1 {instance}"]
    commands = [f"ac {SWEEP}", "let z = v(p)", "wrdata z.txt z"]
    spice_run.run(spice_run.deck("one-port z", circuit, commands), folder)
    data = measure.read_wrdata(folder / "z.txt", real=["frequency"], complex=["z"])
    return data["frequency"], data["z"]


def differential_impedance(z):
    return z[..., 0, 0] + z[..., 1, 1] - z[..., 0, 1] - z[..., 1, 0]


def inductance_and_q(freq, impedance, f):
    z = measure.interp_at(freq, impedance, f)
    return z.imag / (2 * math.pi * f), z.imag / z.real


def self_resonance(freq, impedance):
    reactance = impedance.imag
    falling = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    assert falling.size, "reactance never crosses zero in the sweep"
    index = falling[0]
    step = freq[index + 1] - freq[index]
    return freq[index] + step * reactance[index] / (reactance[index] - reactance[index + 1])


# known answer

KNOWN = """\
.subckt known A B VSS
RS A s 100
LS s B 5n
RA A VSS 50
RB B b1 50
LB b1 VSS 2n
.ends known
"""


def test_extraction_matches_hand_calculation(tmp_path):
    include = tmp_path / "known.spice"
    include.write_text(KNOWN)
    freq, z = z_parameters(tmp_path, include, "0 known")

    # uneven shunts so that a swap of the ports shows in z11 and z22
    omega = 2 * np.pi * freq
    series = 100 + 1j * omega * 5e-9
    shunt_a = 50 + 0j
    shunt_b = 50 + 1j * omega * 2e-9
    loop = series + shunt_a + shunt_b
    expected = {
        (0, 0): shunt_a * (series + shunt_b) / loop,
        (1, 1): shunt_b * (series + shunt_a) / loop,
        (0, 1): shunt_a * shunt_b / loop,
        (1, 0): shunt_a * shunt_b / loop,
    }
    for (row, column), value in expected.items():
        np.testing.assert_allclose(z[:, row, column], value, rtol=1e-6, err_msg=f"z{row + 1}{column + 1}")

    np.testing.assert_allclose(differential_impedance(z), series * (shunt_a + shunt_b) / loop, rtol=1e-6)


# load coil

def test_coil(tmp_path):
    freq, z = z_parameters(tmp_path, passive("coil.spice"), "0 0 coil")
    zd = differential_impedance(z)
    inductance, q = inductance_and_q(freq, zd, F_CENTRE)
    assert inductance == pytest.approx(16.0e-9, abs=0.2e-9)
    assert q == pytest.approx(5.0, abs=0.1)
    assert self_resonance(freq, zd) == pytest.approx(7.0e9, abs=0.2e9)


def test_coil_series(tmp_path):
    freq, z = z_parameters(tmp_path, passive("coil_series.spice"), "0 0 coil")
    zd = differential_impedance(z)
    inductance, q = inductance_and_q(freq, zd, F_CENTRE)
    assert inductance == pytest.approx(16.0e-9, abs=0.2e-9)
    assert q == pytest.approx(5.0, abs=0.1)
    assert np.all(zd.imag > 0)


# choke and package pin

@pytest.mark.parametrize("value", [3e-9, 9e-9])
def test_choke(tmp_path, value):
    freq, z = one_port(tmp_path, passive("choke.spice"), f"p 0 choke l={value:g}")
    inductance, q = inductance_and_q(freq, z, F_CENTRE)
    assert q == pytest.approx(30, abs=1)
    assert inductance == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("instance, inductance, capacitance, resistance", [
    ("0 p 0 package", 3e-9, 200e-15, 0.6),
    ("0 p 0 package l=1n c=200f r=0.2", 1e-9, 200e-15, 0.2),
    ("0 p 0 package l=0.3n c=100f r=0.06", 0.3e-9, 100e-15, 0.06),
])
def test_package_pin(tmp_path, instance, inductance, capacitance, resistance):
    freq, z = one_port(tmp_path, passive("package.spice"), instance)
    for f in (1e9, 2.44e9, 10e9):
        omega = 2 * math.pi * f
        expected = 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance)
        assert abs(measure.interp_at(freq, z, f) - expected) <= 1e-4 * abs(expected)

    # the wire's loss: 0.2 ohm a nH
    assert resistance == pytest.approx(0.2 * inductance / 1e-9, rel=1e-9)
