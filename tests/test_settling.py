import math

import numpy as np
import pytest

from lna import bench
from lna.measure import MeasureError, settled_mean, settled_tone

NS = 1e-9
TIME = np.arange(0, 600.25, 0.5) * NS


def exponential_mean(tau, start, stop):
    return tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


# current

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_mean_exponential(sign):
    # 1.36 mA approached with a 40 ns time constant, from below or from above
    final, step, tau = 1.36e-3, 0.9 * sign, 40 * NS
    current = final * (1 - step * np.exp(-TIME / tau))
    start, middle, stop = 200 * NS, 250 * NS, 300 * NS

    def mean(a, b):
        return final * (1 - step * exponential_mean(tau, a, b))

    expected = (mean(middle, stop) - mean(start, middle)) / mean(start, stop) * 100 * NS / (middle - start)
    value, drift = settled_mean(TIME, current, start, stop)
    assert value == pytest.approx(mean(start, stop), rel=1e-6)
    assert drift == pytest.approx(expected, rel=1e-3)
    assert math.copysign(1, drift) == sign
    assert abs(drift) > 1e-3


def test_settled_mean_flat_and_ramp():
    value, drift = settled_mean(TIME, np.full_like(TIME, 1.36e-3), 400 * NS, 500 * NS)
    assert value == pytest.approx(1.36e-3, rel=1e-12)
    assert abs(drift) < 1e-12

    # 1% per 100 ns of a 1 mA mean, over a 100 ns window and over a 50 ns one
    ramp = 1e-3 * (1 + 0.01 * (TIME - 450 * NS) / (100 * NS))
    assert settled_mean(TIME, ramp, 400 * NS, 500 * NS)[1] == pytest.approx(0.01, rel=1e-6)
    ramp = 1e-3 * (1 + 0.01 * (TIME - 425 * NS) / (100 * NS))
    assert settled_mean(TIME, ramp, 400 * NS, 450 * NS)[1] == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("time, values, start, stop", [
    (TIME, np.where(TIME > 450 * NS, np.nan, 1e-3), 400 * NS, 500 * NS),
    (TIME[::-1], np.ones_like(TIME), 400 * NS, 500 * NS),
    (TIME, np.ones_like(TIME), 550 * NS, 650 * NS),
    (TIME, np.ones_like(TIME), 500 * NS, 400 * NS),
    (TIME, np.zeros_like(TIME), 400 * NS, 500 * NS),
    (TIME, np.ones(10), 400 * NS, 500 * NS),
    (None, np.ones_like(TIME), 400 * NS, 500 * NS),
    (TIME, np.ones_like(TIME), float("nan"), 500 * NS),
])
def test_settled_mean_rejects_bad_input(time, values, start, stop):
    with pytest.raises(MeasureError):
        settled_mean(time, values, start, stop)


# tone gain

F_TONE = 2.44e9
FINE = np.arange(0, 120e-9, 5e-12)


@pytest.mark.parametrize("growth", [0.02, -0.02, 0.0])
def test_settled_tone_drift(growth):
    # amplitude 0.25 V at 60 ns, changing linearly by growth per 10 ns
    amplitude = 0.25 * (1 + growth * (FINE - 60e-9) / 10e-9)
    signal = amplitude * np.sin(2 * np.pi * F_TONE * FINE + 0.3) + 0.1
    value, drift = settled_tone(FINE, signal, F_TONE, 40e-9, 80e-9)
    assert value == pytest.approx(0.25, rel=2e-3)
    # the halves are centred 20 ns apart
    expected = 20 * math.log10((1 + growth) / (1 - growth))
    assert drift == pytest.approx(expected, abs=0.01)
    if growth:
        assert math.copysign(1, drift) == math.copysign(1, growth)
        assert abs(drift) > 0.3


def test_settled_tone_rejects_bad_input():
    signal = 0.25 * np.sin(2 * np.pi * F_TONE * FINE)
    with pytest.raises(MeasureError):
        settled_tone(FINE, signal, F_TONE, 100e-9, 140e-9)
    with pytest.raises(MeasureError):
        settled_tone(FINE, np.where(FINE >= 60e-9, 0.0, signal), F_TONE, 40e-9, 80e-9)
    with pytest.raises(MeasureError):
        settled_tone(FINE, signal, F_TONE, 40e-9, 42e-9)
    with pytest.raises(MeasureError):
        settled_tone(FINE[::-1], signal, F_TONE, 40e-9, 80e-9)
    with pytest.raises(MeasureError):
        settled_tone(FINE, np.where(FINE > 50e-9, np.nan, signal), F_TONE, 40e-9, 80e-9)


# the testbench's gate

def test_require_settled(capsys):
    bench.require_settled("idd_ma", 0.099, 0.1, "% per 100 ns")
    bench.require_settled("idd_ma", -0.099, 0.1, "% per 100 ns")
    assert "drift +0.099" in capsys.readouterr().out
    for drift in (0.101, -0.101, 2.0, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.require_settled("idd_ma", drift, 0.1, "% per 100 ns")


def test_still_drifting_current_fails():
    # the current of a bias that is still charging must stop the testbench
    current = 1.36e-3 * (1 - 0.9 * np.exp(-TIME / (80 * NS)))
    _, drift = settled_mean(TIME, current, *bench.IDD_WINDOW_S)
    with pytest.raises(bench.BenchError):
        bench.require_settled("idd_ma", 100 * drift, 100 * bench.IDD_DRIFT_MAX, "% per 100 ns")

    settled = 1.36e-3 * (1 - 0.9 * np.exp(-TIME / (30 * NS)))
    _, drift = settled_mean(TIME, settled, *bench.IDD_WINDOW_S)
    bench.require_settled("idd_ma", 100 * drift, 100 * bench.IDD_DRIFT_MAX, "% per 100 ns")
