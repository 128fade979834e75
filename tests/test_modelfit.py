import math

import numpy as np
import pytest

from lna.measure import MeasureError
from lna.modelfit import (
    available_power_dbm,
    emf_amplitude_v,
    fit_parallel_rlc,
    gain_error_db,
    iip3_dbm,
    odd_describing_fit,
    one_db_point_dbm,
    phasors,
    secant_cubic,
    worst_iip3,
)

GHZ = 1e9
NS = 1e-9
TONE_HZ = 2.44 * GHZ


def dbm_of_emf(amplitude, resistance=100.0):
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def output_dbm(phasor, load=100.0):
    return 10 * math.log10(abs(phasor) ** 2 / (2 * load) / 1e-3)


# source power

def test_available_power_and_emf():
    assert available_power_dbm(math.sqrt(8 * 100 * 1e-7)) == pytest.approx(-40.0, abs=1e-12)
    assert available_power_dbm(math.sqrt(8 * 50 * 1e-3), r_source_ohm=50.0) == pytest.approx(0.0, abs=1e-12)
    power = np.array([-40.0, -12.5, 3.0])
    np.testing.assert_allclose(available_power_dbm(emf_amplitude_v(power)), power, atol=1e-12)
    for call in (lambda: available_power_dbm(0.0), lambda: available_power_dbm([0.1, np.nan]),
                 lambda: emf_amplitude_v(None), lambda: emf_amplitude_v(-10.0, r_source_ohm=0.0)):
        with pytest.raises(MeasureError):
            call()


# admittance fits

def test_fit_parallel_rlc_known_tank():
    freq = np.linspace(2.2, 2.7, 26) * GHZ
    omega = 2 * np.pi * freq
    fit = fit_parallel_rlc(freq, 0.5e-3 + 1j * omega * 0.3e-12 + 1 / (1j * omega * 16e-9))
    assert fit["l"] == pytest.approx(16e-9, rel=1e-6)
    assert fit["c"] == pytest.approx(0.3e-12, rel=1e-6)
    assert fit["g"] == pytest.approx(0.5e-3, rel=1e-6)
    assert fit["misfit"] < 1e-6


def test_fit_parallel_rlc_series_rl():
    inductance, quality = 3e-9, 5.0
    resistance = 2 * np.pi * TONE_HZ * inductance / quality
    freq = np.linspace(0.96, 1.04, 17) * TONE_HZ
    fit = fit_parallel_rlc(freq, 1 / (resistance + 2j * np.pi * freq * inductance))
    assert fit["misfit"] < 0.02
    assert fit["l"] == pytest.approx(inductance, rel=0.1)
    assert fit["g"] == pytest.approx(1 / (resistance * (1 + quality ** 2)), rel=0.1)


def test_fit_parallel_rlc_capacitor_only():
    freq = np.linspace(2.2, 2.7, 6) * GHZ
    admittance = 1e-3 + 2j * np.pi * freq * 0.2e-12
    with pytest.raises(MeasureError, match="no inductor"):
        fit_parallel_rlc(freq, admittance)
    fit = fit_parallel_rlc(freq, admittance, inductor=False)
    assert fit["c"] == pytest.approx(0.2e-12, rel=1e-9)
    assert fit["l"] == math.inf


@pytest.mark.parametrize("freq, admittance", [
    ([2.4e9, 2.5e9], [1e-3j, 2e-3j]),
    ([2.5e9, 2.4e9, 2.3e9], [1e-3j, 2e-3j, 3e-3j]),
    ([2.3e9, 2.4e9, 2.5e9], [1e-3j, np.nan, 3e-3j]),
    ([2.3e9, 2.4e9, 2.5e9], [1e-3j, 2e-3j]),
])
def test_fit_parallel_rlc_rejects_bad_input(freq, admittance):
    with pytest.raises(MeasureError):
        fit_parallel_rlc(freq, admittance)


# phasors

def test_phasors_sin_and_cos():
    time = np.arange(0, 3 * NS, 1e-12)
    omega = 2 * np.pi * TONE_HZ
    sine = phasors(time, 0.3 * np.sin(omega * time), [TONE_HZ], 0.7 * NS, 2.9 * NS)
    cosine = phasors(time, 0.3 * np.cos(omega * time), [TONE_HZ], 0.7 * NS, 2.9 * NS)
    assert abs(sine[TONE_HZ] - (-0.3j)) < 1e-4 * 0.3
    assert abs(cosine[TONE_HZ] - 0.3) < 1e-4 * 0.3
    assert abs(sine["dc"]) < 1e-6


def test_phasors_two_tones_and_dc():
    time = np.arange(0, 100 * NS + 0.5e-12, 1e-12)
    tones = {2.44 * GHZ: 0.2 * np.exp(0.4j), 2.45 * GHZ: 0.05 * np.exp(-2.1j)}
    trace = 0.9 + sum((x * np.exp(2j * np.pi * f * time)).real for f, x in tones.items())
    result = phasors(time, trace, list(tones), 0.0, 100 * NS)
    assert result["dc"] == pytest.approx(0.9, rel=1e-4)
    for f, x in tones.items():
        assert abs(result[f] - x) < 1e-4 * abs(x)


FINE = np.arange(0, 4 * NS, 2e-12)
SIGNAL = np.sin(2 * np.pi * TONE_HZ * FINE)


@pytest.mark.parametrize("time, values, freqs, start, stop", [
    (FINE, SIGNAL, [TONE_HZ], 1 * NS, 5 * NS),
    (FINE[::25], SIGNAL[::25], [TONE_HZ], 0.0, 3.9 * NS),
    (FINE, np.where(FINE > 2 * NS, np.nan, SIGNAL), [TONE_HZ], 0.0, 3.9 * NS),
    (FINE, SIGNAL[:-1], [TONE_HZ], 0.0, 3.9 * NS),
    (FINE[::-1], SIGNAL, [TONE_HZ], 0.0, 3.9 * NS),
    (FINE, SIGNAL, [TONE_HZ, TONE_HZ], 0.0, 3.9 * NS),
    (FINE, SIGNAL, [TONE_HZ, TONE_HZ + 100e6], 0.0, 3.9 * NS),
    (FINE, SIGNAL, [TONE_HZ], 0.0, 1.5 * NS),
])
def test_phasors_rejects_bad_input(time, values, freqs, start, stop):
    with pytest.raises(MeasureError):
        phasors(time, values, freqs, start, stop)


# a memoryless cubic driven from the source

A1, A3 = 10.0, -200.0


def cubic(x):
    return A1 * x + A3 * x ** 3


def test_p1db_of_cubic():
    amplitude_1db = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * abs(A1 / A3))
    time = np.arange(0, 4.1 * NS, 1e-12)
    emf = amplitude_1db * 10 ** (np.arange(-25.37, 5, 1.0) / 20)
    gain = []
    for amplitude in emf:
        output = cubic(amplitude * np.cos(2 * np.pi * TONE_HZ * time))
        fundamental = phasors(time, output, [TONE_HZ, 3 * TONE_HZ], 0.5 * NS, 4 * NS)[TONE_HZ]
        gain.append(20 * math.log10(abs(fundamental) / amplitude))
    assert gain[0] == pytest.approx(20.0, abs=0.01)
    result, kind = one_db_point_dbm(available_power_dbm(emf), gain)
    assert kind == "compression"
    assert result == pytest.approx(dbm_of_emf(amplitude_1db), abs=0.1)


def test_iip3_of_cubic():
    amplitude_iip3 = math.sqrt(4 / 3 * abs(A1 / A3))
    f1, f2 = 2.42 * GHZ, 2.46 * GHZ
    products = [2 * f1 - f2, f1, f2, 2 * f2 - f1, 3 * f1, 2 * f1 + f2, f1 + 2 * f2, 3 * f2]
    time = np.arange(0, 31 * NS, 1e-12)
    carriers = np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time)
    emf = amplitude_iip3 * 10 ** (np.arange(-45.0, -9, 3.0) / 20)
    sides = {"fund_low": [], "im3_low": [], "fund_high": [], "im3_high": []}
    for amplitude in emf:
        tones = phasors(time, cubic(amplitude * carriers), products, 5 * NS, 30 * NS)
        sides["fund_low"].append(output_dbm(tones[f1]))
        sides["im3_low"].append(output_dbm(tones[2 * f1 - f2]))
        sides["fund_high"].append(output_dbm(tones[f2]))
        sides["im3_high"].append(output_dbm(tones[2 * f2 - f1]))
    pin = available_power_dbm(emf)
    expected = dbm_of_emf(amplitude_iip3)
    assert iip3_dbm(pin, sides["fund_low"], sides["im3_low"]) == pytest.approx(expected, abs=0.1)
    assert iip3_dbm(pin, sides["fund_high"], sides["im3_high"]) == pytest.approx(expected, abs=0.1)


# describing function

@pytest.mark.parametrize("g3", [-0.08, 0.08])
def test_odd_describing_fit(g3):
    g1, g5 = 0.02, -0.05
    time = np.arange(0, 2.1 * NS, 0.5e-12)
    amplitudes = np.linspace(0.05, 0.6, 8)
    ratio = []
    for amplitude in amplitudes:
        v = amplitude * np.sin(2 * np.pi * TONE_HZ * time)
        current = g1 * v + g3 * v ** 3 + g5 * v ** 5
        tones = phasors(time, current, [TONE_HZ, 3 * TONE_HZ, 5 * TONE_HZ], 0.2 * NS, 2 * NS)
        ratio.append((1j * tones[TONE_HZ]).real / amplitude)
    fit = odd_describing_fit(amplitudes, ratio)
    assert fit["g1"] == pytest.approx(g1, rel=1e-3)
    assert fit["g3"] == pytest.approx(g3, rel=1e-3)
    assert fit["g5"] == pytest.approx(g5, rel=1e-3)

    cubic_ratio = g1 + 0.75 * g3 * amplitudes ** 2
    assert odd_describing_fit(amplitudes, cubic_ratio, order=3) == pytest.approx(
        {"g1": g1, "g3": g3, "g5": 0.0}, rel=1e-9)


@pytest.mark.parametrize("amplitudes, ratio, order", [
    ([0.1, 0.2, 0.3, 0.4], [1.0, 0.9, 0.8, 0.7j], 5),
    ([0.1, 0.2, 0.3], [1.0, 0.9, 0.8], 5),
    ([0.1, 0.2], [1.0, 0.9], 3),
    ([0.1, 0.2, 0.2], [1.0, 0.9, 0.9], 3),
    ([0.0, 0.2, 0.3], [1.0, 0.9, 0.8], 3),
    ([0.1, 0.2, 0.3, 0.4], [1.0, 0.9, 0.8, 0.7], 4),
])
def test_odd_describing_fit_rejects_bad_input(amplitudes, ratio, order):
    with pytest.raises(MeasureError):
        odd_describing_fit(amplitudes, ratio, order)


# sweeps

PIN = np.arange(-50.0, -19, 2.0)


@pytest.mark.parametrize("shift_low, shift_high, expected", [
    (-30.0, -20.0, (20.0, "high")),
    (-20.0, -30.0, (20.0, "low")),
])
def test_worst_iip3_picks_lower_side(shift_low, shift_high, expected):
    fund = PIN + 20
    iip3, side = worst_iip3(PIN, fund, 3 * PIN + shift_low, fund, 3 * PIN + shift_high)
    assert iip3 == pytest.approx(expected[0], abs=1e-9)
    assert side == expected[1]


def test_iip3_rejects_flat_im3():
    with pytest.raises(MeasureError):
        iip3_dbm(PIN, PIN + 20, np.full_like(PIN, -90.0))


def test_one_db_point_takes_the_first_departure_either_way():
    pin = np.arange(-30.0, -23, 1.0)
    assert one_db_point_dbm(pin, [20.0, 20.0, 20.5, 21.5, 21.0, 18.5, 18.0]) == pytest.approx((-27.5, "expansion"))
    assert one_db_point_dbm(pin, [20.0, 20.0, 19.5, 18.5, 21.0, 21.5, 18.0]) == pytest.approx((-27.5, "compression"))
    # interpolated between the points around the crossing
    gain = [20.0, 19.98, 19.9, 19.6, 19.2, 18.6, 17.9]
    assert one_db_point_dbm(pin, gain)[0] == pytest.approx(-26.0 + 0.2 / 0.6, abs=1e-12)


def test_one_db_point_against_a_given_small_signal_gain():
    pin = np.arange(-30.0, -25, 1.0)
    gain = [19.8, 19.6, 19.3, 18.9, 18.5]
    assert one_db_point_dbm(pin, gain, small_signal_db=20.0) == pytest.approx((-27.25, "compression"))
    with pytest.raises(MeasureError, match="lowest power"):
        one_db_point_dbm(pin, gain, small_signal_db=21.0)


@pytest.mark.parametrize("gain, message", [
    ([20.0, 20.0, 20.5, 20.9, 19.2], "no 1 dB point"),
    ([20.0, 20.2, 20.5, 21.0, 22.0], "small-signal"),
])
def test_one_db_point_rejects_sweep(gain, message):
    with pytest.raises(MeasureError, match=message):
        one_db_point_dbm(np.arange(-30.0, -25, 1.0), gain)


@pytest.mark.parametrize("g3", [0.08, -0.08])
def test_secant_cubic_of_a_known_cubic(g3):
    amplitudes = np.array([0.05, 0.1, 0.2, 0.4])
    ratio = 0.01 + 0.75 * g3 * amplitudes ** 2
    assert secant_cubic(amplitudes, ratio, 0.01, 0.2) == pytest.approx(g3, rel=1e-9)
    # between swings, and below the first, the interpolation in A**2 keeps a cubic exact
    assert secant_cubic(amplitudes, ratio, 0.01, 0.3) == pytest.approx(g3, rel=1e-9)
    assert secant_cubic(amplitudes, ratio, 0.01, 0.02) == pytest.approx(g3, rel=1e-9)


def test_secant_cubic_refuses_to_extrapolate():
    with pytest.raises(MeasureError, match="beyond"):
        secant_cubic([0.1, 0.2, 0.3], [1.0, 1.1, 1.2], 1.0, 0.5)
    with pytest.raises(MeasureError):
        secant_cubic([0.1, 0.2, 0.3], [1.0, float("nan"), 1.2], 1.0, 0.2)


def test_gain_error_db():
    assert gain_error_db(21.3, 20.0) == pytest.approx(1.3, abs=1e-12)
    assert gain_error_db(18.7, 20.0) == pytest.approx(1.3, abs=1e-12)
    with pytest.raises(MeasureError):
        gain_error_db(float("nan"), 20.0)
