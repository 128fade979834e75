import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import measure

from lna.measure import (
    BOLTZMANN,
    MeasureError,
    gain_db,
    interp_at,
    mu_factor,
    mu_prime,
    noise_figure_db,
    read_wrdata,
    ring_decay_db,
    s11_from_port,
    worst_mu,
    worst_noise_figure_db,
    worst_s11_db,
)

CASES = Path(__file__).parent / "cases" / "measure"
GHZ = 1e9
NS = 1e-9


# worst S11

BAND_FREQ = np.array([2.38, 2.42, 2.46, 2.50]) * GHZ


@pytest.mark.parametrize("values, worst", [
    # edges fall halfway between points: -8.5 at 2.40 GHz, -11 at 2.48 GHz
    ([-5.0, -12.0, -14.0, -8.0], -8.5),
    ([-8.0, -14.0, -12.0, -5.0], -8.5),
    ([-20.0, -9.5, -15.0, -20.0], -9.5),
    ([-20.0, -15.0, -9.5, -20.0], -9.5),
])
def test_worst_s11_db_values_and_coefficients(values, worst):
    values = np.array(values)
    assert worst_s11_db(BAND_FREQ, values) == pytest.approx(worst, abs=1e-12)

    phase = np.exp(1j * np.array([0.3, -2.0, 1.1, 2.9]))
    coefficients = 10 ** (values / 20) * phase
    assert worst_s11_db(BAND_FREQ, coefficients) == pytest.approx(worst, abs=0.01)


def test_worst_s11_db_band_on_grid_points():
    freq = np.array([2.40, 2.44, 2.48]) * GHZ
    assert worst_s11_db(freq, np.array([-10.0, -20.0, -11.0])) == -10.0
    assert worst_s11_db(freq, np.array([-11.0, -20.0, -10.0])) == -10.0


@pytest.mark.parametrize("freq, s11", [
    (None, [-10.0, -11.0]),
    ([], []),
    ([2.3e9, 2.5e9], [-10.0]),
    ([2.3e9, 2.5e9], [-10.0, np.nan]),
    ([2.3e9, np.inf], [-10.0, -11.0]),
    ([2.5e9, 2.3e9], [-10.0, -11.0]),
    ([2.3e9, 2.3e9, 2.5e9], [-10.0, -11.0, -12.0]),
    ([2.41e9, 2.5e9], [-10.0, -11.0]),
    ([2.3e9, 2.47e9], [-10.0, -11.0]),
    ([2.3e9, 2.5e9], [0.0j, 0.1j]),
    ([2.3e9, 2.5e9], ["a", "b"]),
])
def test_worst_s11_db_rejects_bad_input(freq, s11):
    with pytest.raises(MeasureError):
        worst_s11_db(freq, s11)


def test_s11_from_port():
    r_source = 100.0
    load = np.array([100.0, 25 + 50j, 1e12, 0.0])
    v_emf = np.array([2.0, 1.0 - 0.5j, 0.3j, 1.0])
    v_port = v_emf * load / (load + r_source)
    expected = np.array([0.0, (load[1] - 100) / (load[1] + 100), 1.0, -1.0])
    np.testing.assert_allclose(s11_from_port(v_port, v_emf), expected, atol=1e-9)


@pytest.mark.parametrize("v_port, v_emf", [
    (None, [1.0]),
    ([0.5, 0.5], [1.0]),
    ([0.5], [0.0]),
    ([np.nan], [1.0]),
    ([], []),
])
def test_s11_from_port_rejects_bad_input(v_port, v_emf):
    with pytest.raises(MeasureError):
        s11_from_port(v_port, v_emf)


# noise figure

def test_noise_figure_known_answers():
    reference = 4 * 1.380649e-23 * 290.0 * 100.0
    assert BOLTZMANN == 1.380649e-23
    nf = noise_figure_db(np.sqrt([reference, 2 * reference, 10 * reference]))
    np.testing.assert_allclose(nf, [0.0, 3.0103, 10.0], atol=1e-4)

    reference_50 = 4 * 1.380649e-23 * 300.0 * 50.0
    assert noise_figure_db([math.sqrt(2 * reference_50)], r_source_ohm=50.0,
                           t_kelvin=300.0)[0] == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("factors, worst", [
    ([2.0, 1.5, 1.2, 1.4, 1.2], 10 * math.log10(1.5)),
    ([1.2, 1.4, 1.2, 1.5, 2.0], 10 * math.log10(1.5)),
    ([1.2, 1.2, 3.0, 1.1, 1.2], 10 * math.log10(3.0)),
])
def test_worst_noise_figure_db(factors, worst):
    freq = np.array([2.36, 2.40, 2.44, 2.48, 2.52]) * GHZ
    inoise = np.sqrt(np.array(factors) * 4 * BOLTZMANN * 290.0 * 100.0)
    assert worst_noise_figure_db(freq, inoise) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: noise_figure_db(None),
    lambda: noise_figure_db([]),
    lambda: noise_figure_db([1e-9, np.nan]),
    lambda: noise_figure_db([0.0]),
    lambda: noise_figure_db([-1e-9]),
    lambda: noise_figure_db([1e-10]),
    lambda: noise_figure_db([1e-9], r_source_ohm=0.0),
    lambda: noise_figure_db([1e-9], t_kelvin=float("nan")),
    lambda: worst_noise_figure_db([2.3e9, 2.5e9], [2e-9]),
    lambda: worst_noise_figure_db([2.3e9, 2.45e9], [2e-9, 2e-9]),
    lambda: worst_noise_figure_db([2.5e9, 2.3e9], [2e-9, 2e-9]),
])
def test_noise_figure_rejects_bad_input(call):
    with pytest.raises(MeasureError):
        call()


# stability
#
# Hand answers use the meaning of mu, not its formula: mu is the reciprocal of
# the largest |Gamma_out| any passive source can produce, and mu' is the same
# for |Gamma_in| over passive loads.

def test_mu_unilateral():
    # S12 = 0 makes Gamma_out = S22 and Gamma_in = S11 for every termination
    assert mu_factor(0.8, 0.0, 3.0, 0.5) == pytest.approx(2.0, abs=1e-12)
    assert mu_prime(0.8, 0.0, 3.0, 0.5) == pytest.approx(1.25, abs=1e-12)


def test_mu_unilateral_unstable_output():
    s22 = 1.2 * np.exp(0.7j)
    mu = mu_factor(0.8, 0.0, 3.0, s22)
    assert mu == pytest.approx(1 / 1.2, abs=1e-12)
    assert mu < 1
    # (1 - |S22|^2) turns negative, so mu' flags the output too
    assert mu_prime(0.8, 0.0, 3.0, s22) == pytest.approx(-1.25, abs=1e-12)


@pytest.mark.parametrize("reactance", [100.0, -37.0, 250.0])
def test_mu_lossless_series_reactance(reactance):
    # a lossless source leaves the output lossless, so max |Gamma_out| = 1
    s11 = 1j * reactance / (1j * reactance + 100.0)
    s21 = 100.0 / (1j * reactance + 100.0)
    assert mu_factor(s11, s21, s21, s11) == pytest.approx(1.0, abs=1e-12)
    assert mu_prime(s11, s21, s21, s11) == pytest.approx(1.0, abs=1e-12)


def test_mu_series_resistor():
    # 50 ohm in series between 50 ohm ports: an open source (Gamma_S = 1)
    # leaves the output open, Gamma_out = 1, and no passive source does
    # more, so mu = 1 exactly. From the definition, delta = 1/9 - 4/9 = -1/3
    # and mu = (8/9) / (|1/3 + 1/9| + 4/9) = 1.
    assert mu_factor(1 / 3, 2 / 3, 2 / 3, 1 / 3) == pytest.approx(1.0, abs=1e-12)
    assert mu_prime(1 / 3, 2 / 3, 2 / 3, 1 / 3) == pytest.approx(1.0, abs=1e-12)


def test_mu_matched_attenuator():
    # matched 6 dB pad: Gamma_out = 0.25 Gamma_S, so mu = 1 / 0.25
    assert mu_factor(0.0, 0.5, 0.5, 0.0) == pytest.approx(4.0, abs=1e-12)
    assert mu_prime(0.0, 0.5, 0.5, 0.0) == pytest.approx(4.0, abs=1e-12)


def test_mu_against_terminations():
    s11 = np.array([0.3 + 0.4j, -0.6 + 0.1j])
    s12 = np.array([0.05 - 0.1j, 0.2 + 0.0j])
    s21 = np.array([2.5 + 1.0j, -0.4 + 0.9j])
    s22 = np.array([-0.2 + 0.5j, 0.1 - 0.3j])
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200001))

    mu = mu_factor(s11, s12, s21, s22)
    mu_swapped = mu_prime(s11, s12, s21, s22)
    for index in range(2):
        a, b, c, d = s11[index], s12[index], s21[index], s22[index]
        gamma_out = d + b * c * circle / (1 - a * circle)
        gamma_in = a + b * c * circle / (1 - d * circle)
        assert mu[index] == pytest.approx(1 / np.abs(gamma_out).max(), rel=1e-6)
        assert mu_swapped[index] == pytest.approx(1 / np.abs(gamma_in).max(), rel=1e-6)
    assert abs(mu[0] - mu_swapped[0]) > 0.05


@pytest.mark.parametrize("ports", [
    (None, 0.1, 0.1, 0.1),
    ([0.1, 0.2], [0.1], [0.1], [0.1]),
    ([np.nan], [0.1], [0.1], [0.1]),
    ([], [], [], []),
    (0.5, 0.0, 2.0, 0.0),
    ("a", 0.1, 0.1, 0.1),
])
def test_mu_rejects_bad_input(ports):
    with pytest.raises(MeasureError):
        mu_factor(*ports)
    with pytest.raises(MeasureError):
        mu_prime(*ports[::-1])


def test_worst_mu_both_orders():
    freq = np.array([0.1, 1.0, 2.0, 5.0, 10.0]) * GHZ
    mu = np.array([1.40, 1.07, 1.20, 1.30, 1.90])
    assert worst_mu(freq, mu) == (1.07, 1.0e9)
    assert worst_mu(freq, mu[::-1]) == (1.07, 5.0e9)
    assert worst_mu(freq, [1.9, 1.07, 1.2, 1.07, 1.5]) == (1.07, 1.0e9)
    assert worst_mu(freq, [1.5, 1.3, 1.2, 1.1, 0.98]) == (0.98, 10.0e9)
    assert worst_mu(freq, [0.98, 1.1, 1.2, 1.3, 1.5]) == (0.98, 0.1e9)


@pytest.mark.parametrize("freq, mu", [
    (None, [1.1]),
    ([], []),
    ([1e9, 2e9], [1.1]),
    ([2e9, 1e9], [1.1, 1.2]),
    ([1e9, 2e9], [1.1, np.nan]),
    ([1e9, 2e9], [1.1, 1.2 + 0.1j]),
])
def test_worst_mu_rejects_bad_input(freq, mu):
    with pytest.raises(MeasureError):
        worst_mu(freq, mu)


# gain and interpolation

def test_gain_db():
    v_avail = np.array([0.5, 0.5j, 1e-3])
    v_out = v_avail * np.array([5.0, -5.0j, 0.5])
    np.testing.assert_allclose(gain_db(v_out, v_avail),
                               [13.9794, 13.9794, -6.0206], atol=1e-4)
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("v_out, v_avail", [
    (None, [1.0]),
    ([1.0, 2.0], [1.0]),
    ([1.0], [0.0]),
    ([0.0], [1.0]),
    ([np.inf], [1.0]),
    ([], []),
])
def test_gain_db_rejects_bad_input(v_out, v_avail):
    with pytest.raises(MeasureError):
        gain_db(v_out, v_avail)


def test_interp_at():
    freq = np.array([2.40, 2.44, 2.48]) * GHZ
    assert interp_at(freq, [10.0, 14.0, 12.0], 2.42e9) == pytest.approx(12.0)
    assert interp_at(freq, [10.0, 14.0, 12.0], 2.48e9) == pytest.approx(12.0)
    np.testing.assert_allclose(interp_at(freq, [10.0, 14.0, 12.0], [2.40e9, 2.46e9]),
                               [10.0, 13.0])
    assert interp_at(freq, [1.0, 1j, -1.0], 2.42e9) == pytest.approx(0.5 + 0.5j)


@pytest.mark.parametrize("freq, values, f", [
    ([2.40e9, 2.48e9], [1.0, 2.0], 2.39e9),
    ([2.40e9, 2.48e9], [1.0, 2.0], 2.49e9),
    ([2.40e9, 2.48e9], [1.0, 2.0], np.nan),
    ([2.40e9, 2.48e9], [1.0], 2.44e9),
    ([2.48e9, 2.40e9], [1.0, 2.0], 2.44e9),
    (None, [1.0, 2.0], 2.44e9),
    ([2.40e9, 2.48e9], [1.0, 2.0], []),
])
def test_interp_at_rejects_bad_input(freq, values, f):
    with pytest.raises(MeasureError):
        interp_at(freq, values, f)


# ring-down

T_KICK = 1 * NS
F_TANK = 2.44 * GHZ


def uneven_time(end, seed):
    steps = np.random.default_rng(seed).uniform(2e-12, 10e-12, int(end / 2e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end], end)


def ring(decay_db_per_10ns, amplitude=0.1, end=T_KICK + 16.5 * NS, seed=1, phase=0.0):
    time = uneven_time(end, seed)
    since = np.clip(time - T_KICK, 0.0, None)
    rate = decay_db_per_10ns / 20 * math.log(10) / (10 * NS)
    wave = amplitude * np.exp(-rate * since) * np.sin(2 * np.pi * F_TANK * since + phase)
    return time, np.where(time >= T_KICK, wave, 0.0)


@pytest.mark.parametrize("decay, method", [
    (3.0, "window"),
    (30.0, "window"),
    (300.0, "fit"),
    (-10.0, "window"),
])
def test_ring_decay_damped_and_growing(decay, method):
    time, v = ring(decay)
    figure, used, details = ring_decay_db(time, v, T_KICK)
    assert figure == pytest.approx(decay, rel=0.1)
    assert used.startswith(method)
    assert details["f_tank_hz"] == pytest.approx(F_TANK, rel=1e-3)


def test_ring_decay_fit_states_span_and_floor():
    time, v = ring(300.0, phase=1.0)
    figure, used, details = ring_decay_db(time, v, T_KICK)
    assert figure == pytest.approx(300.0, rel=0.1)
    assert used.startswith("fit over ") and "floor" in used
    assert details["floor_v"] >= 1e-9
    assert details["fit_stop_s"] - details["fit_start_s"] <= 1 * NS


def test_ring_decay_steady():
    time, v = ring(0.0)
    figure, used, _ = ring_decay_db(time, v, T_KICK)
    assert abs(figure) < 0.5
    assert used == "window 2-6/12-16 ns"


def test_ring_decay_on_slow_baseline():
    time, v = ring(30.0)
    since = np.clip(time - T_KICK, 0.0, None)
    baseline = np.where(time >= T_KICK, 0.05 * np.exp(-since / (20 * NS)), 0.0)
    late_ring = 0.1 * 10 ** (-30.0 / 20 * 1.2)
    assert baseline[np.searchsorted(time, T_KICK + 12 * NS)] > 10 * late_ring
    figure, _, _ = ring_decay_db(time, v + baseline + 0.9, T_KICK)
    assert figure == pytest.approx(30.0, rel=0.1)


def test_ring_decay_given_tank_frequency():
    time, v = ring(30.0)
    figure, _, details = ring_decay_db(time, v, T_KICK, f_tank_hz=F_TANK)
    assert figure == pytest.approx(30.0, rel=0.1)
    assert details["f_tank_source"] == "given"


def test_ring_decay_rejects_bad_input():
    time, v = ring(30.0)
    flat = uneven_time(T_KICK + 16.5 * NS, 2)
    short_time, short_v = ring(30.0, end=T_KICK + 15 * NS)
    coarse = np.linspace(0.0, T_KICK + 16.5 * NS, 300)
    bad = [
        (flat, np.zeros_like(flat), T_KICK, None),
        (flat, np.full_like(flat, 0.7), T_KICK, None),
        (flat, np.full_like(flat, 0.7), T_KICK, F_TANK),
        (time, v * 1e-10, T_KICK, None),
        (short_time, short_v, T_KICK, None),
        (time[::-1], v[::-1], T_KICK, None),
        (np.concatenate([time[:5], time[4:]]), np.concatenate([v[:5], v[4:]]), T_KICK, None),
        (coarse, np.sin(2 * np.pi * F_TANK * coarse), T_KICK, None),
        (time, v[:-1], T_KICK, None),
        (time, np.where(time > 5 * NS, np.nan, v), T_KICK, None),
        (None, v, T_KICK, None),
        ([], [], T_KICK, None),
        (time, v, float("nan"), None),
        (time + 2 * NS, v, T_KICK, None),
        (time, v, T_KICK, -F_TANK),
    ]
    for arguments in bad:
        with pytest.raises(MeasureError):
            ring_decay_db(*arguments)


# wrdata files

def test_read_wrdata_repeated_names():
    columns = read_wrdata(CASES / "ac_repeated_names.txt",
                          real=["frequency"], complex=["v(in)", "V(OUT)"])
    np.testing.assert_array_equal(columns["frequency"], [2.40e9, 2.44e9, 2.48e9])
    np.testing.assert_array_equal(columns["v(in)"], [1.0, 1.0, 1.0])
    np.testing.assert_array_equal(columns["V(OUT)"], [2.5 - 1.25j, 3.0 + 0.5j, 2.0 + 1.5j])
    assert columns["V(OUT)"].dtype == complex


def test_read_wrdata_single_names():
    columns = read_wrdata(CASES / "ac_single_names.txt",
                          real=["frequency", "nf_db"], complex=["s_1_1"])
    np.testing.assert_array_equal(columns["s_1_1"], [-0.1 + 0.2j, 0.05 - 0.3j])
    np.testing.assert_array_equal(columns["nf_db"], [3.1, 2.9])
    assert columns["nf_db"].dtype == float


def test_read_wrdata_rejects_bad_files(tmp_path):
    good = (CASES / "ac_repeated_names.txt").read_text()
    garbled = {
        "text.txt": good.replace("3.00000000e+00", "3.0000O000e+00"),
        "nan.txt": good.replace("3.00000000e+00", "nan"),
        "short.txt": good.replace(" 5.00000000e-01 ", " "),
        "names.txt": "\n".join(good.splitlines()[1:]),
        "empty.txt": "",
        "header.txt": good.splitlines()[0] + "\n",
        "scales.txt": " frequency v(a) v(a) frequency v(b) v(b)\n 1 2 3 1 4 5\n",
    }
    for name, text in garbled.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            read_wrdata(tmp_path / name, real=["frequency"], complex=["v(in)"])

    cases = [
        (tmp_path / "missing.txt", ["frequency"], ["v(in)"]),
        (CASES / "ac_repeated_names.txt", ["frequency"], ["v(mid)"]),
        (CASES / "ac_repeated_names.txt", ["frequency", "v(out)"], []),
        (CASES / "ac_repeated_names.txt", [], []),
        (CASES / "ac_repeated_names.txt", "frequency", []),
        (CASES / "ac_single_names.txt", ["frequency", "s_1_1"], []),
        (CASES / "ac_single_names.txt", ["frequency"], []),
    ]
    for path, real, complex_names in cases:
        with pytest.raises(MeasureError):
            read_wrdata(path, real=real, complex=complex_names)


DECK = """\
wrdata format check
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 100f
.control
set num_threads=1
ac lin 5 1e9 2e9
set wr_vecnames
set wr_singlescale
wrdata {path} v(a) v(b)
.endc
.end
"""


def test_read_wrdata_from_ngspice(tmp_path):
    # ngspice 45 writes a header line of names, the scale first, each name
    # left in a 16-character field behind one space. A complex vector repeats
    # its name over its real and imaginary columns. Rows are " %.8e" fields
    # with a trailing space.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    output = tmp_path / "rc.txt"
    deck = tmp_path / "rc.cir"
    deck.write_text(DECK.format(path=output))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stderr
    assert output.read_text().split("\n")[0].split() == ["frequency", "v(a)", "v(a)", "v(b)", "v(b)"]

    columns = read_wrdata(output, real=["frequency"], complex=["v(a)", "v(b)"])
    freq = np.linspace(1e9, 2e9, 5)
    np.testing.assert_allclose(columns["frequency"], freq, rtol=1e-8)
    np.testing.assert_allclose(columns["v(a)"], np.ones(5), atol=1e-8)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 100e-15)
    np.testing.assert_allclose(columns["v(b)"], expected, rtol=1e-7)


# transient averages and tone amplitude

def test_mean_over_known_answer():
    time = np.concatenate([np.linspace(0, 100e-9, 37), np.linspace(101e-9, 200e-9, 500)])
    current = 1.5e-3 + 0.2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.mean_over(time, current, 150e-9, 200e-9) == pytest.approx(1.5e-3, rel=1e-3)
    ramp = time * 1e7
    assert measure.mean_over(time, ramp, 150e-9, 200e-9) == pytest.approx(1.75, rel=1e-6)


def test_mean_over_rejects_bad_windows():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, np.ones(101), 50e-9, 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, np.ones(101), 60e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, np.full(101, np.nan), 10e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time[::-1], np.ones(101), 10e-9, 50e-9)


def test_tone_amplitude_known_answer():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 60e-9, 40000))
    signal = 0.25 * np.cos(2 * np.pi * 2.44e9 * time + 0.4) + 0.03 * np.cos(2 * np.pi * 4.88e9 * time)
    signal += 0.1 + 0.5 * time / 60e-9
    amplitude = measure.tone_amplitude(time, signal, 2.44e9, 10e-9, 50e-9)
    assert amplitude == pytest.approx(0.25, rel=0.01)
    assert measure.tone_amplitude(time, 2 * signal, 2.44e9, 10e-9, 50e-9) == pytest.approx(0.5, rel=0.01)


def test_tone_amplitude_rejects_bad_input():
    time = np.linspace(0, 20e-9, 4001)
    signal = np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 2.44e9, 10e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 2.44e9, 10e-9, 10.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time[::50], signal[::50], 2.44e9, 2e-9, 18e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal[:-1], 2.44e9, 2e-9, 18e-9)


# slow rings and the dominant frequency

def damped(time, f_hz, decay_db_per_10ns, amplitude, phase=0.0):
    since = np.clip(time - T_KICK, 0.0, None)
    rate = decay_db_per_10ns / 20 * math.log(10) / (10 * NS)
    wave = amplitude * np.exp(-rate * since) * np.sin(2 * np.pi * f_hz * since + phase)
    return np.where(time >= T_KICK, wave, 0.0)


@pytest.mark.parametrize("strong, weak", [(0.9e9, 4.2e9), (4.2e9, 0.9e9)])
def test_dominant_frequency_picks_the_stronger(strong, weak):
    time = uneven_time(T_KICK + 16.5 * NS, 3)
    trace = np.sin(2 * np.pi * strong * time) + 0.3 * np.sin(2 * np.pi * weak * time + 1.0)
    trace += 0.2 + 0.5 * time / time[-1]
    found = measure.dominant_frequency(time, trace, T_KICK + 2 * NS, T_KICK + 16 * NS)
    assert found == pytest.approx(strong, rel=2e-3)


def test_slow_ring_behind_a_fast_one():
    # a 4.2 GHz ring gone within a nanosecond, then a 0.9 GHz ring at 40 dB per 10 ns
    time = uneven_time(T_KICK + 16.5 * NS, 4)
    trace = damped(time, 4.2e9, 3000.0, 0.03) + damped(time, 0.9e9, 40.0, 1e-3, phase=0.4)
    ring = measure.dominant_frequency(time, trace, T_KICK + 2 * NS, T_KICK + 16 * NS)
    assert ring == pytest.approx(0.9e9, rel=0.02)
    figure, used, details = ring_decay_db(time, trace, T_KICK, f_tank_hz=ring)
    assert figure == pytest.approx(40.0, rel=0.1)
    assert used.startswith("window")
    assert details["f_tank_source"] == "given"

    # twice the decay rate must read twice the figure
    trace = damped(time, 4.2e9, 3000.0, 0.03) + damped(time, 0.9e9, 80.0, 1e-3, phase=0.4)
    assert ring_decay_db(time, trace, T_KICK, f_tank_hz=ring)[0] == pytest.approx(80.0, rel=0.1)


def test_slow_ring_limits():
    time = uneven_time(T_KICK + 16.5 * NS, 5)
    trace = damped(time, 0.2e9, 40.0, 1e-3)
    with pytest.raises(MeasureError):
        ring_decay_db(time, trace, T_KICK, f_tank_hz=0.2e9)


@pytest.mark.parametrize("time, trace, start, stop", [
    (np.linspace(0, 20 * NS, 4001), np.zeros(4001), 7 * NS, 21 * NS),
    (np.linspace(0, 20 * NS, 4001), np.full(4001, 0.5), 7 * NS, 19 * NS),
    (np.linspace(0, 20 * NS, 4001), np.sin(np.linspace(0, 300, 4001)), 7 * NS, 21 * NS),
    (np.linspace(0, 20 * NS, 4001), np.sin(np.linspace(0, 300, 4001)), 9 * NS, 7 * NS),
    (np.linspace(0, 20 * NS, 4001)[::-1], np.sin(np.linspace(0, 300, 4001)), 7 * NS, 19 * NS),
    (np.linspace(0, 20 * NS, 4001), np.full(4001, np.nan), 7 * NS, 19 * NS),
    (np.linspace(0, 20 * NS, 4001), np.ones(4000), 7 * NS, 19 * NS),
])
def test_dominant_frequency_rejects_bad_input(time, trace, start, stop):
    with pytest.raises(MeasureError):
        measure.dominant_frequency(time, trace, start, stop)


# start-up time

def test_startup_time_exponential():
    tau = 20 * NS
    time = np.linspace(0, 500 * NS, 5001)
    current = 4e-3 * (1 - np.exp(-time / tau))
    found = measure.startup_time(time, current, 4e-3)
    assert found == pytest.approx(tau * math.log(1 / 0.01), rel=0.01)
    assert measure.startup_time(time, current, 4e-3, tolerance=0.05) == pytest.approx(tau * math.log(20), rel=0.01)


def test_startup_time_after_overshoot():
    # up to 1.2 by 10 ns and back to 1.0 by 30 ns, so the band is entered at 8.25 ns and again, for good, at 29 ns
    time = np.linspace(0, 100 * NS, 1001)
    trace = np.interp(time, [0, 10 * NS, 30 * NS, 100 * NS], [0.0, 1.2, 1.0, 1.0])
    assert measure.startup_time(time, trace, 1.0) == pytest.approx(29 * NS, rel=1e-6)
    assert measure.startup_time(time, -trace, -1.0) == pytest.approx(29 * NS, rel=1e-6)


def test_startup_time_never_settles():
    time = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(MeasureError):
        measure.startup_time(time, 1 + 0.05 * np.cos(2 * np.pi * 0.1e9 * time), 1.0)
    with pytest.raises(MeasureError):
        measure.startup_time(time, 1 - np.exp(-time / (50 * NS)), 1.0)


@pytest.mark.parametrize("time, trace, settled", [
    (np.linspace(0, 1e-7, 11), np.where(np.arange(11) == 4, np.nan, 1.0), 1.0),
    (np.linspace(0, 1e-7, 11), np.ones(10), 1.0),
    (np.linspace(0, 1e-7, 11)[::-1], np.ones(11), 1.0),
    (np.linspace(0, 1e-7, 11), np.ones(11), 0.0),
    (np.linspace(0, 1e-7, 11), np.ones(11), np.nan),
])
def test_startup_time_rejects_bad_input(time, trace, settled):
    with pytest.raises(MeasureError):
        measure.startup_time(time, trace, settled)


@pytest.mark.parametrize("initial, final", [(0.3, 0.8), (0.8, 0.3)])
def test_settling_time_of_an_exponential_step(initial, final):
    # a 100 ns time constant reaches 1% of its step after ln(100) time constants, 460.5 ns
    time = np.linspace(0, 3e-6, 30001)
    edge = 1e-6
    trace = np.where(time < edge, initial, final + (initial - final) * np.exp(-(time - edge) / 100e-9))
    settled = measure.settling_time(time, trace, edge, 3e-6, initial, final, 0.01)
    assert settled == pytest.approx(100e-9 * np.log(100), rel=1e-3)
    # a band twice as wide is reached ln(2) time constants sooner
    wider = measure.settling_time(time, trace, edge, 3e-6, initial, final, 0.02)
    assert settled - wider == pytest.approx(100e-9 * np.log(2), rel=1e-2)


def test_settling_time_refuses_a_step_still_moving_or_garbled():
    time = np.linspace(0, 3e-6, 3001)
    trace = 0.3 + 0.5 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settling_time(time, trace, 0.0, 3e-6, 0.3, 0.8, 0.01)
    with pytest.raises(measure.MeasureError, match="step is zero"):
        measure.settling_time(time, trace, 0.0, 3e-6, 0.8, 0.8, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, trace, 0.0, 4e-6, 0.3, 0.8, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, trace[:-1], 0.0, 3e-6, 0.3, 0.8, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full_like(time, np.nan), 0.0, 3e-6, 0.3, 0.8, 0.01)
