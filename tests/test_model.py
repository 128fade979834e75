import math
import subprocess

import numpy as np
import pytest

import spice_run
from lna import measure, modelfit

SOURCE = spice_run.ROOT / "model" / "lna.va"

# a resonator of 16 nH and 0.25 pF with 1 mS, driven by 10 mS at the sources
L, C, G, GM = 16e-9, 0.25e-12, 1e-3, -10e-3
F0 = 1 / (2 * math.pi * math.sqrt(L * C))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "lna.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True, capture_output=True)
    return target


def circuit(drive_p="dc 0 ac 0.5", drive_n="dc 0 ac 0.5 180", **params):
    card = {"l": L, "c": C, "g": G, "g21": GM}
    card.update(params)
    values = " ".join(f"{key}={value:.9g}" for key, value in card.items())
    return [
        f".model dut lna_model {values}",
        "RRP rfp 0 1k",
        "RRN rfn 0 1k",
        f"VSP sp 0 {drive_p}",
        f"VSN sn 0 {drive_n}",
        "VDD vdd 0 1.8",
        "N1 rfp rfn sp sn outp outn vdd dut",
    ]


def simulate(osdi, folder, lines, commands):
    return spice_run.run(spice_run.deck("model known answers", lines, [f"pre_osdi {osdi}", *commands]), folder)


def output_at(folder, name, f):
    data = measure.read_wrdata(folder / name, real=["frequency"], complex=["vd"])
    return measure.interp_at(data["frequency"], data["vd"], f)


def test_gain_at_resonance(osdi, tmp_path):
    commands = [f"ac lin 201 {0.9 * F0:.6g} {1.1 * F0:.6g}", "let vd = v(outp) - v(outn)", "wrdata gain.txt vd"]
    simulate(osdi, tmp_path, circuit(), commands)
    gain = output_at(tmp_path, "gain.txt", F0)
    # non-inverting, gm / G at the resonance
    assert gain.real == pytest.approx(-GM / G, rel=2e-3)
    assert abs(gain.imag) < 0.05 * abs(gain)


def test_low_gain_shunt(osdi, tmp_path):
    commands = [f"ac lin 3 {0.99 * F0:.6g} {1.01 * F0:.6g}", "let vd = v(outp) - v(outn)", "wrdata gain.txt vd"]
    simulate(osdi, tmp_path, circuit(hg=0, gsh=3e-3), commands)
    assert abs(output_at(tmp_path, "gain.txt", F0)) == pytest.approx(-GM / (G + 3e-3), rel=2e-3)


def test_transconductor_cubic(osdi, tmp_path):
    # a differential 0.2 V sine at the resonance; the cubic adds 3/4 k3 A^2 to the fundamental
    k3, amplitude = -2.0, 0.2
    lines = circuit(f"dc 0 sin(0 {amplitude / 2} {F0:.9g})", f"dc 0 sin(0 {amplitude / 2} {F0:.9g} 0 0 180)", k3=k3)
    commands = ["tran 5p 40n 0 5p", "let vd = v(outp) - v(outn)", "wrdata tone.txt vd"]
    simulate(osdi, tmp_path, lines, commands)
    data = measure.read_wrdata(tmp_path / "tone.txt", real=["time", "vd"])
    tone = modelfit.phasors(data["time"], data["vd"], [F0, 3 * F0], 30e-9, 40e-9)[F0]
    expected = -GM / G * amplitude * (1 + 0.75 * k3 * amplitude ** 2)
    assert abs(tone) == pytest.approx(expected, rel=0.01)


def test_output_noise(osdi, tmp_path):
    density = 4e-24
    commands = [f"noise v(outp,outn) vsp lin 3 {0.99 * F0:.6g} {1.01 * F0:.6g}", "setplot noise1",
                "wrdata noise.txt onoise_spectrum"]
    simulate(osdi, tmp_path, circuit(noise_out=density), commands)
    data = measure.read_wrdata(tmp_path / "noise.txt", real=["frequency", "onoise_spectrum"])
    # at the resonance the tank is G alone
    assert np.interp(F0, data["frequency"], data["onoise_spectrum"]) ** 2 == pytest.approx(density / G ** 2, rel=0.01)


def test_channel_noise_is_shared(osdi, tmp_path):
    # with the sources held by ideal sources only the drains' share reaches the output
    commands = [f"noise v(outp,outn) vsp lin 3 {0.99 * F0:.6g} {1.01 * F0:.6g}", "setplot noise1",
                "wrdata noise.txt onoise_spectrum"]
    simulate(osdi, tmp_path, circuit(channel_in=3e-12, channel_out=-2e-12), commands)
    data = measure.read_wrdata(tmp_path / "noise.txt", real=["frequency", "onoise_spectrum"])
    assert np.interp(F0, data["frequency"], data["onoise_spectrum"]) == pytest.approx(2e-12 / G, rel=0.01)


def test_capacitance_cubic(osdi, tmp_path):
    # the cubic charge adds 3/4 c3n A^2 to the tank, and c3n is picked so that the added susceptance
    # equals G at the output swing of 0.2 V / sqrt(2): the swing that this detuning gives, within the
    # 4% that its own third harmonic moves it
    swing = 0.2 / math.sqrt(2)
    c3n = G / (2 * math.pi * F0 * 0.75 * swing ** 2)
    lines = circuit("dc 0 sin(0 0.01 {:.9g})".format(F0), "dc 0 sin(0 0.01 {:.9g} 0 0 180)".format(F0), c3n=c3n)
    commands = ["tran 5p 60n 0 5p", "let vd = v(outp) - v(outn)", "wrdata tone.txt vd"]
    simulate(osdi, tmp_path, lines, commands)
    data = measure.read_wrdata(tmp_path / "tone.txt", real=["time", "vd"])
    tone = modelfit.phasors(data["time"], data["vd"], [F0, 3 * F0], 45e-9, 60e-9)[F0]
    assert abs(tone) == pytest.approx(swing, rel=0.06)
    # the phase turns by 45 degrees, capacitive
    assert math.degrees(np.angle(tone)) == pytest.approx(math.degrees(np.angle(-GM * 0.02 / (G + 1j * G))) - 90, abs=8)


def test_each_cubic_term_on_its_own_altermod():
    # ngspice's altermod keeps only the first parameter of a line, so every term gets a line
    from lna.model import one_tone_block
    block = one_tone_block("lna_hg", [0.1], [{"g3n": 1e-3, "c3n": 2e-15, "k3": 3.0}]).splitlines()
    assert [line for line in block if line.startswith("altermod")] == [
        "altermod lna_hg g3n=0.001", "altermod lna_hg c3n=2e-15", "altermod lna_hg k3=3"]
