import math

import numpy as np
import pytest

from lna.linearity import (curve_error_db, intercept, one_db_point, one_db_search, tone_gain, two_tone_powers,
                           two_tone_search)
from lna.measure import MeasureError
from lna.modelfit import available_power_dbm, emf_amplitude_v

NS = 1e-9
TONE_HZ = 2.44e9
LOW_HZ, HIGH_HZ = 2.42e9, 2.46e9
GAIN = 10.0
# a cubic whose intercept is near -18 dBm, as the amplifier's is
CUBIC = -4000.0


def describing_gain_db(coefficients):
    """Gain of y = a1 x + a3 x**3 + a5 x**5 at one tone of the available voltage, from its
    describing function a1 + 3/4 a3 A**2 + 5/8 a5 A**4."""
    a1, a3, a5 = coefficients

    def gain_at(power):
        amplitude = float(emf_amplitude_v(power)) / 2
        return 20 * math.log10(abs(a1 + 0.75 * a3 * amplitude ** 2 + 0.625 * a5 * amplitude ** 4) / a1)
    return gain_at


def exact_one_db_dbm(coefficients, target_db):
    """Available power at which the describing function first reaches target_db, by bisection in A**2."""
    a1, a3, a5 = coefficients
    ratio = 10 ** (target_db / 20)

    def excess(square):
        return (a1 + 0.75 * a3 * square + 0.625 * a5 * square ** 2) / a1 - ratio

    low, high = 0.0, 1e-6
    while excess(high) * excess(low) > 0:
        high *= 1.5
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) * excess(low) > 0 else (low, middle)
    return float(available_power_dbm(2 * math.sqrt(high)))


# one tone

def test_tone_gain_known_sine():
    time = np.arange(0, 20 * NS, 5e-12)
    emf = 0.02
    gain, drift = tone_gain(time, 4 * emf * np.sin(2 * math.pi * TONE_HZ * time + 0.3), emf, (10 * NS, 20 * NS))
    assert gain == pytest.approx(20 * math.log10(8), abs=0.01)
    assert drift == pytest.approx(0.0, abs=1e-3)


def test_tone_gain_sees_a_growing_tone():
    time = np.arange(0, 20 * NS, 5e-12)
    envelope = np.exp(time / (40 * NS))
    _, drift = tone_gain(time, envelope * np.sin(2 * math.pi * TONE_HZ * time), 0.02, (10 * NS, 20 * NS))
    assert drift == pytest.approx(20 * math.log10(math.exp(5 * NS / (40 * NS))), abs=0.02)


def test_tone_gain_rejects_garbled_trace():
    time = np.arange(0, 20 * NS, 5e-12)
    wave = np.sin(2 * math.pi * TONE_HZ * time)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        tone_gain(time, wave, 0.02, (10 * NS, 20 * NS))
    with pytest.raises(MeasureError):
        tone_gain(time[:50], wave[:50], 0.02, (10 * NS, 20 * NS))
    with pytest.raises(MeasureError):
        tone_gain(time, np.zeros_like(time), 0.02, (10 * NS, 20 * NS))


def test_one_db_search_cubic_compression():
    coefficients = (GAIN, -40.0, 0.0)
    point, kind, taken = one_db_search(describing_gain_db(coefficients), 0.0, -34.0, -4.0, 3.0)
    assert kind == "compression"
    assert point == pytest.approx(exact_one_db_dbm(coefficients, -1.0), abs=0.05)
    assert len(taken) <= 12


def test_one_db_search_quintic_expansion_first():
    # a3 expands, a5 compresses later: the gain first moves 1 dB up
    coefficients = (GAIN, 60.0, -300.0)
    point, kind, _ = one_db_search(describing_gain_db(coefficients), 0.0, -34.0, 10.0, 3.0)
    assert kind == "expansion"
    assert point == pytest.approx(exact_one_db_dbm(coefficients, 1.0), abs=0.05)


def test_one_db_search_quintic_expansion_short_of_a_db():
    # the expansion peaks at +0.5 dB, then the quintic compresses it
    a1, a5 = GAIN, -300.0
    peak = 10 ** (0.5 / 20) * a1
    # a1 + 3/4 a3 s + 5/8 a5 s**2 peaks at s = -3 a3 / (5 a5) with value a1 - 9 a3**2 / (40 a5)
    a3 = math.sqrt((peak - a1) * 40 * -a5 / 9)
    square = -3 * a3 / (5 * a5)
    assert square > 0
    coefficients = (a1, a3, a5)
    point, kind, _ = one_db_search(describing_gain_db(coefficients), 0.0, -34.0, 20.0, 3.0)
    assert kind == "compression"
    assert point == pytest.approx(exact_one_db_dbm(coefficients, -1.0), abs=0.05)


def test_one_db_search_sign_of_the_cubic():
    compressing = one_db_search(describing_gain_db((GAIN, -40.0, 0.0)), 0.0, -34.0, -4.0, 3.0)
    expanding = one_db_search(describing_gain_db((GAIN, 40.0, 0.0)), 0.0, -34.0, -4.0, 3.0)
    assert (compressing[1], expanding[1]) == ("compression", "expansion")
    # a 1 dB rise needs more drive than a 1 dB fall for the same cubic
    assert expanding[0] > compressing[0]


def test_one_db_search_against_the_small_signal_gain():
    coefficients = (GAIN, -40.0, 0.0)
    shifted = one_db_search(lambda power: describing_gain_db(coefficients)(power) + 3.0, 3.0, -34.0, -4.0, 3.0)
    assert shifted[0] == pytest.approx(exact_one_db_dbm(coefficients, -1.0), abs=0.05)
    # a reference 0.5 dB off moves the point, so a wrong one is not hidden
    off = one_db_search(describing_gain_db(coefficients), 0.5, -34.0, -4.0, 3.0)
    assert off[0] < shifted[0] - 1


def test_one_db_search_gives_the_top_where_the_gain_holds():
    point, kind, taken = one_db_search(lambda power: 0.5, 0.0, -34.0, -4.0, 3.0)
    assert (point, kind) == (-4.0, "none")
    assert taken[-1][0] == -4.0


def test_one_db_point_refuses_a_sweep_short_of_its_top():
    with pytest.raises(MeasureError, match="short of"):
        one_db_point({-10.0: 0.0, -6.0: 0.2}, 0.0, 0.0)
    with pytest.raises(MeasureError):
        one_db_point({-10.0: 0.0}, 0.0, -10.0)


def test_one_db_search_refuses():
    linear = lambda power: 0.0  # noqa: E731
    with pytest.raises(MeasureError, match="already 1 dB"):
        one_db_search(describing_gain_db((GAIN, -40.0, 0.0)), 0.0, 0.0, 10.0, 3.0)
    with pytest.raises(MeasureError):
        one_db_search(linear, 0.0, -4.0, -34.0, 3.0)
    with pytest.raises(MeasureError):
        one_db_search(linear, 0.0, -34.0, -4.0, 0.0)


# two tones

def two_tone_traces(coefficients, powers, asymmetry=0.0):
    """Output of y = a1 x + a3 x**3 + a5 x**5 for two equal tones of the available voltage; asymmetry
    adds that fraction of the cube to the upper product alone, as memory in a real circuit would."""
    a1, a3, a5 = coefficients
    time = np.arange(0, 50 * NS, 5e-12)
    traces = []
    for power in powers:
        amplitude = float(emf_amplitude_v(power)) / 2
        x = amplitude * (np.cos(2 * math.pi * LOW_HZ * time) + np.cos(2 * math.pi * HIGH_HZ * time))
        y = a1 * x + a3 * x ** 3 + a5 * x ** 5
        y = y + asymmetry * 0.75 * a3 * amplitude ** 3 * np.cos(2 * math.pi * (2 * HIGH_HZ - LOW_HZ) * time)
        traces.append((time, y))
    return traces


def cubic_iip3_dbm(a1, a3):
    return float(available_power_dbm(2 * math.sqrt(4 / 3 * abs(a1 / a3))))


def test_intercept_of_a_cubic():
    coefficients = (GAIN, CUBIC, 0.0)
    powers = (-51.0, -45.0)
    tones = two_tone_powers(two_tone_traces(coefficients, powers), powers)
    assert tones["fund_low"][0] == pytest.approx(-51.0 + 20, abs=0.05)
    iip3, _ = intercept(powers, tones)
    assert iip3 == pytest.approx(cubic_iip3_dbm(GAIN, CUBIC), abs=0.05)


def test_intercept_picks_the_worse_side_either_way():
    coefficients = (GAIN, CUBIC, 0.0)
    powers = (-51.0, -45.0)
    high = intercept(powers, two_tone_powers(two_tone_traces(coefficients, powers, asymmetry=0.5), powers))
    low = intercept(powers, two_tone_powers(two_tone_traces(coefficients, powers, asymmetry=-0.5), powers))
    assert high[1] == "high" and low[1] == "low"
    assert high[0] < cubic_iip3_dbm(GAIN, CUBIC) - 1
    assert low[0] > cubic_iip3_dbm(GAIN, CUBIC) - 0.05
    # the lower side's figure comes out whichever side it is on
    swapped = two_tone_powers(two_tone_traces(coefficients, powers, asymmetry=0.5), powers)
    swapped["im3_low"], swapped["im3_high"] = swapped["im3_high"], swapped["im3_low"]
    swapped["fund_low"], swapped["fund_high"] = swapped["fund_high"], swapped["fund_low"]
    assert intercept(powers, swapped) == pytest.approx((high[0], "low"))


def test_intercept_refuses_a_quintic_past_its_cubic_region():
    # at these powers the quintic's product cancels most of the cubic's, so the slope is far from 3
    a1, a3 = GAIN, CUBIC
    amplitude = float(emf_amplitude_v(-45.0)) / 2
    # the quintic's third-order product is 25/8 a5 A**5 against the cubic's 3/4 a3 A**3
    a5 = -0.8 * 0.75 * a3 / (25 / 8 * amplitude ** 2)
    powers = (-51.0, -45.0)
    tones = two_tone_powers(two_tone_traces((a1, a3, a5), powers), powers)
    assert tones["fund_low"][1] - tones["fund_low"][0] == pytest.approx(6.0, abs=0.05)
    with pytest.raises(MeasureError, match="small-signal"):
        intercept(powers, tones)


def test_intercept_refuses_a_wrong_slope():
    powers = (-51.0, -45.0)
    tones = two_tone_powers(two_tone_traces((GAIN, CUBIC, 0.0), powers), powers)
    # products that rise 2 dB/dB, as a floor of numerical error or a second-order product would
    tones["im3_low"] = [tones["im3_low"][0], tones["im3_low"][0] + 12.0]
    tones["im3_high"] = [tones["im3_high"][0], tones["im3_high"][0] + 12.0]
    with pytest.raises(MeasureError):
        intercept(powers, tones)


def test_intercept_refuses_garbled_input():
    powers = (-51.0, -45.0)
    traces = two_tone_traces((GAIN, CUBIC, 0.0), powers)
    tones = two_tone_powers(traces, powers)
    with pytest.raises(MeasureError, match="exactly two"):
        intercept((-51.0, -48.0, -45.0), {name: values + values[-1:] for name, values in tones.items()})
    with pytest.raises(MeasureError):
        intercept((-45.0, -51.0), tones)
    time, wave = traces[0]
    broken = wave.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError):
        two_tone_powers([(time, broken), traces[1]], powers)
    with pytest.raises(MeasureError):
        two_tone_powers([(time[:1000], wave[:1000]), traces[1]], powers)
    with pytest.raises(ValueError):
        two_tone_powers(traces[:1], powers)


# model against transistors

def test_curve_error_known_answer_and_either_sign():
    curve = ([-30.0, -20.0, -10.0], [0.0, -0.5, -1.5])
    # transistors 0.2 dB more compressed at -15 dBm, where the model reads -1.0 dB
    assert curve_error_db([(-25.0, 19.75), (-15.0, 18.8)], 20.0, curve) == pytest.approx(0.2, abs=1e-9)
    assert curve_error_db([(-15.0, 18.8), (-25.0, 19.75)], 20.0, curve) == pytest.approx(0.2, abs=1e-9)
    assert curve_error_db([(-15.0, 19.2), (-25.0, 19.75)], 20.0, curve) == pytest.approx(0.2, abs=1e-9)
    # the larger of two unequal misses, in both orders
    assert curve_error_db([(-25.0, 19.45), (-15.0, 19.1)], 20.0, curve) == pytest.approx(0.3, abs=1e-9)
    assert curve_error_db([(-15.0, 19.1), (-25.0, 19.45)], 20.0, curve) == pytest.approx(0.3, abs=1e-9)


def test_curve_error_refuses_points_outside_the_model_sweep():
    with pytest.raises(MeasureError):
        curve_error_db([(0.0, 20.0)], 20.0, ([-30.0, -20.0], [0.0, -0.5]))
    with pytest.raises(MeasureError):
        curve_error_db([], 20.0, ([-30.0, -20.0], [0.0, -0.5]))


def floor_traces(coefficients, floor):
    """trace_at for a cubic whose products sit on a fixed floor, as the simulator's error does."""
    def trace_at(power):
        time, y = two_tone_traces(coefficients, [power])[0]
        for freq in (2 * LOW_HZ - HIGH_HZ, 2 * HIGH_HZ - LOW_HZ):
            y = y + floor * np.cos(2 * math.pi * freq * time + 1.0)
        return time, y
    return trace_at


def test_two_tone_search_takes_the_first_pair_of_a_cubic():
    calls = []
    trace_at = floor_traces((GAIN, CUBIC, 0.0), 0.0)
    powers, tones = two_tone_search(lambda power: calls.append(power) or trace_at(power))
    assert powers == [-51.0, -45.0] and calls == [-51.0, -45.0]
    assert intercept(powers, tones)[0] == pytest.approx(cubic_iip3_dbm(GAIN, CUBIC), abs=0.05)


def test_two_tone_search_steps_off_the_floor():
    # a floor 10 dB over the products at -51 dBm, 8 dB under them at -45 dBm
    amplitude = float(emf_amplitude_v(-51.0)) / 2
    floor = 10 ** (10 / 20) * 0.75 * abs(CUBIC * 1e-3) * amplitude ** 3
    powers, tones = two_tone_search(floor_traces((GAIN, CUBIC * 1e-3, 0.0), floor))
    assert powers[0] > -51.0
    assert intercept(powers, tones)[0] == pytest.approx(cubic_iip3_dbm(GAIN, CUBIC * 1e-3), abs=0.3)


def test_two_tone_search_refuses_past_the_cubic_region():
    a1, a3 = GAIN, CUBIC
    amplitude = float(emf_amplitude_v(-45.0)) / 2
    # the quintic's product adds to the cubic's, so the products rise faster than 3 dB/dB
    a5 = 0.8 * 0.75 * a3 / (25 / 8 * amplitude ** 2)
    with pytest.raises(MeasureError, match="no intercept"):
        two_tone_search(floor_traces((a1, a3, a5), 0.0))


def test_two_tone_search_refuses_a_floor_to_the_top():
    with pytest.raises(MeasureError, match="no intercept"):
        two_tone_search(floor_traces((GAIN, CUBIC * 1e-9, 0.0), 1e-6))
