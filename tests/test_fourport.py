import struct

import numpy as np
import pytest

import spice_run
from lna import measure
from lna.measure import MeasureError, four_port_stability, least, mixed_mode, mu_factor, read_raw, worst_mu

Z0 = 50.0
GHZ = 1e9


def s_from_y(y, z0=Z0):
    eye = np.eye(y.shape[-1])
    return (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)


def stacked(matrix, points=3):
    return np.repeat(np.asarray(matrix, dtype=complex)[None], points, axis=0)


def reflection(load, reference):
    return (load - reference) / (load + reference)


# a symmetric amplifier: shunts at both sides, a series resistor and a
# transconductor on each side, resistors across the input and across the output

R_IN, R_ACROSS_IN, R_SERIES, R_OUT, R_ACROSS_OUT, GM = 200.0, 300.0, 40.0, 500.0, 120.0, 20e-3


def amplifier_y():
    y = np.zeros((4, 4))

    def conductance(a, b, g):
        y[a, a] += g
        if b is not None:
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g

    conductance(0, None, 1 / R_IN)
    conductance(1, None, 1 / R_IN)
    conductance(0, 1, 1 / R_ACROSS_IN)
    conductance(0, 2, 1 / R_SERIES)
    conductance(1, 3, 1 / R_SERIES)
    conductance(2, None, 1 / R_OUT)
    conductance(3, None, 1 / R_OUT)
    conductance(2, 3, 1 / R_ACROSS_OUT)
    # current gm v(in) flows out of each output node
    y[2, 0] += GM
    y[3, 1] += GM
    return y


def half_circuit(shunt_in, shunt_out):
    """Two-port S of one side at 50 ohm, the across resistors split at the virtual ground."""
    g_series = 1 / R_SERIES
    y = np.array([[shunt_in + g_series, -g_series], [GM - g_series, shunt_out + g_series]])
    return s_from_y(y)


DIFFERENTIAL = half_circuit(1 / R_IN + 2 / R_ACROSS_IN, 1 / R_OUT + 2 / R_ACROSS_OUT)
COMMON = half_circuit(1 / R_IN, 1 / R_OUT)


# conversion

def test_mixed_mode_amplifier():
    sdd, scc = mixed_mode(stacked(s_from_y(amplifier_y())))
    np.testing.assert_allclose(sdd, stacked(DIFFERENTIAL), atol=1e-12)
    np.testing.assert_allclose(scc, stacked(COMMON), atol=1e-12)
    # the network is not reciprocal and its sides differ, so a swap of ports shows
    assert abs(DIFFERENTIAL[0, 1] - DIFFERENTIAL[1, 0]) > 0.2
    assert abs(DIFFERENTIAL[0, 0] - DIFFERENTIAL[1, 1]) > 0.05
    assert abs(DIFFERENTIAL[0, 0] - COMMON[0, 0]) > 0.1


def test_mixed_mode_reference_impedances():
    # 100 ohm from each input to ground and 200 ohm across, outputs matched:
    # differential 200 || 200 = 100 ohm against 100, common 50 ohm against 25
    y = np.zeros((4, 4))
    y[:2, :2] = [[1 / 100 + 1 / 200, -1 / 200], [-1 / 200, 1 / 100 + 1 / 200]]
    y[2, 2] = y[3, 3] = 1 / Z0
    sdd, scc = mixed_mode(stacked(s_from_y(y)))
    assert abs(sdd[0, 0, 0]) < 1e-12
    assert scc[0, 0, 0] == pytest.approx(1 / 3, abs=1e-12)
    assert abs(sdd[0, 1, 1]) < 1e-12 and abs(scc[0, 1, 1]) < 1e-12

    # 300 ohm across the input alone: differential 0.5, common open
    s = np.zeros((4, 4))
    s[:2, :2] = [[0.75, 0.25], [0.25, 0.75]]
    sdd, scc = mixed_mode(stacked(s))
    assert sdd[0, 0, 0] == pytest.approx(reflection(300, 100), abs=1e-12)
    assert scc[0, 0, 0] == pytest.approx(1.0, abs=1e-12)


def test_mixed_mode_through_and_crossed():
    through = np.zeros((4, 4))
    through[[0, 2, 1, 3], [2, 0, 3, 1]] = 1
    crossed = np.zeros((4, 4))
    crossed[[0, 3, 1, 2], [3, 0, 2, 1]] = 1
    sdd, scc = mixed_mode(stacked(through))
    np.testing.assert_allclose(sdd[0], [[0, 1], [1, 0]], atol=1e-12)
    np.testing.assert_allclose(scc[0], [[0, 1], [1, 0]], atol=1e-12)
    sdd, scc = mixed_mode(stacked(crossed))
    np.testing.assert_allclose(sdd[0], [[0, -1], [-1, 0]], atol=1e-12)
    np.testing.assert_allclose(scc[0], [[0, 1], [1, 0]], atol=1e-12)


@pytest.mark.parametrize("order", [[1, 0, 2, 3], [0, 1, 3, 2], [2, 3, 0, 1], [0, 2, 1, 3]])
def test_mixed_mode_sees_swapped_ports(order):
    s = s_from_y(amplifier_y())
    sdd, _ = mixed_mode(stacked(s[np.ix_(order, order)]))
    assert np.abs(sdd[0] - DIFFERENTIAL).max() > 0.1


@pytest.mark.parametrize("s", [
    None,
    np.zeros((4, 4)),
    np.zeros((3, 2, 2)),
    np.zeros((3, 4, 3)),
    np.zeros((0, 4, 4)),
    np.full((2, 4, 4), np.nan),
    np.full((2, 4, 4), "a"),
])
def test_mixed_mode_rejects_bad_input(s):
    with pytest.raises(MeasureError):
        mixed_mode(s)


# stability of one state

FREQ = np.array([0.1, 1.0, 5.0, 10.0, 15.0, 20.0]) * GHZ
BANDS = ((0.1 * GHZ, 10 * GHZ), (0.1 * GHZ, 20 * GHZ))


def test_four_port_stability_known_network():
    s = stacked(s_from_y(amplifier_y()), len(FREQ))
    figures = four_port_stability(FREQ, s, *BANDS)
    mu_dd = mu_factor(*DIFFERENTIAL.ravel())
    mu_cc = mu_factor(*COMMON.ravel())
    assert abs(mu_dd - mu_cc) > 0.1
    assert figures["mu_min"] == pytest.approx(mu_dd, abs=1e-12)
    assert figures["mu_cm_min"] == pytest.approx(mu_cc, abs=1e-12)
    assert figures["sdd22_max"] == pytest.approx(abs(DIFFERENTIAL[1, 1]), abs=1e-12)


def coupled(through, crossed=0.0):
    """Matched four-port, each input reaching the output on its own side and on the other."""
    s = np.zeros((4, 4), dtype=complex)
    s[[0, 2, 1, 3], [2, 0, 3, 1]] = through
    s[[0, 3, 1, 2], [3, 0, 2, 1]] = crossed
    return s


@pytest.mark.parametrize("losses", [
    [0.5, 0.8, 0.6, 0.7, 0.9, 0.55],
    [0.55, 0.7, 0.6, 0.8, 0.5, 0.9],
])
def test_four_port_stability_finds_worst_in_both_orders(losses):
    # a matched two-port with S21 = S12 = t has mu = 1 / t^2; above 10 GHz only the common mode counts
    losses = np.array(losses)
    s = np.array([coupled(loss) for loss in losses])
    figures = four_port_stability(FREQ, s, *BANDS)
    inside = FREQ <= 10 * GHZ
    assert figures["mu_min"] == pytest.approx(1 / losses[inside].max() ** 2, abs=1e-12)
    assert figures["f_mu_min_hz"] == FREQ[inside][np.argmax(losses[inside])]
    assert figures["mu_cm_min"] == pytest.approx(1 / losses.max() ** 2, abs=1e-12)
    assert figures["f_mu_cm_min_hz"] == FREQ[np.argmax(losses)]
    assert figures["f_mu_min_hz"] != figures["f_mu_cm_min_hz"]


def test_four_port_mu_per_point():
    losses = np.array([0.5, 0.8, 0.6, 0.7, 0.9, 0.55])
    mu, mu_cm = measure.four_port_mu(FREQ, np.array([coupled(loss) for loss in losses]))
    np.testing.assert_allclose(mu, 1 / losses ** 2, atol=1e-12)
    np.testing.assert_allclose(mu_cm, 1 / losses ** 2, atol=1e-12)
    with pytest.raises(MeasureError):
        measure.four_port_mu(FREQ[:-1], np.array([coupled(loss) for loss in losses]))


def test_four_port_stability_modes_apart():
    # own side 0.3 and other side 0.6: differential S21 = -0.3, common 0.9
    s = np.array([coupled(0.3, 0.6) for _ in FREQ])
    figures = four_port_stability(FREQ, s, *BANDS)
    assert figures["mu_min"] == pytest.approx(1 / 0.3 ** 2, abs=1e-9)
    assert figures["mu_cm_min"] == pytest.approx(1 / 0.9 ** 2, abs=1e-9)
    swapped = four_port_stability(FREQ, np.array([coupled(0.6, 0.3) for _ in FREQ]), *BANDS)
    assert swapped["mu_min"] == pytest.approx(1 / 0.3 ** 2, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda s: four_port_stability(FREQ[:-1], s, *BANDS),
    lambda s: four_port_stability(FREQ[::-1], s, *BANDS),
    lambda s: four_port_stability(FREQ, s[:, :2, :2], *BANDS),
    lambda s: four_port_stability(FREQ, np.where(np.arange(6)[:, None, None] == 2, np.nan, s), *BANDS),
    lambda s: four_port_stability(FREQ, s, (0.1 * GHZ, 10 * GHZ), (0.1 * GHZ, 25 * GHZ)),
    lambda s: four_port_stability(FREQ, s, (0.05 * GHZ, 10 * GHZ), BANDS[1]),
    lambda s: four_port_stability(FREQ, s, None, BANDS[1]),
    lambda s: four_port_stability(FREQ, s, (10 * GHZ,), BANDS[1]),
])
def test_four_port_stability_rejects_bad_input(call):
    s = np.array([coupled(0.5) for _ in FREQ])
    with pytest.raises(MeasureError):
        call(s)


# worst in a band and over states

@pytest.mark.parametrize("mu, worst", [
    ([1.5, 1.2, 1.3, 1.4, 0.9, 1.6], (1.2, 1.0e9)),
    ([1.6, 0.9, 1.4, 1.3, 1.2, 1.5], (0.9, 1.0e9)),
    ([1.6, 1.3, 1.4, 1.1, 0.9, 1.5], (1.1, 10e9)),
])
def test_worst_mu_in_band(mu, worst):
    assert worst_mu(FREQ, mu, 0.1 * GHZ, 10 * GHZ) == worst
    assert worst_mu(FREQ, mu)[0] == min(mu)


@pytest.mark.parametrize("band", [(0.1 * GHZ, None), (0.05 * GHZ, 10 * GHZ), (10 * GHZ, 5 * GHZ),
                                  (6 * GHZ, 9 * GHZ), (float("nan"), 10 * GHZ)])
def test_worst_mu_rejects_bad_bands(band):
    with pytest.raises(MeasureError):
        worst_mu(FREQ, np.ones(len(FREQ)), *band)


def test_least_both_orders_and_ties():
    cases = [{"mu": 1.3, "state": "a"}, {"mu": 1.1, "state": "b"}, {"mu": 1.2, "state": "c"}]
    assert least(cases, "mu")["state"] == "b"
    assert least(cases[::-1], "mu")["state"] == "b"
    assert least([{"mu": 0.9, "state": "a"}, {"mu": 1.4, "state": "b"}], "mu")["state"] == "a"
    assert least([{"mu": 1.4, "state": "a"}, {"mu": 0.9, "state": "b"}], "mu")["state"] == "b"
    assert least([{"mu": 1.0, "state": "a"}, {"mu": 1.0, "state": "b"}], "mu")["state"] == "a"


@pytest.mark.parametrize("cases", [[], [{"other": 1.0}], [{"mu": float("nan")}], [{"mu": "x"}], [None]])
def test_least_rejects_bad_cases(cases):
    with pytest.raises(MeasureError):
        least(cases, "mu")


# binary raw files

RC_DECK = """\
raw file check
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 100f
.control
set num_threads=1
set filetype=binary
ac lin 5 1e9 2e9
write rc.raw v(a) v(b)
.endc
.end
"""


def test_read_raw_from_ngspice(tmp_path):
    spice_run.run(RC_DECK, tmp_path)
    vectors = read_raw(tmp_path / "rc.raw")
    assert list(vectors) == ["frequency", "v(a)", "v(b)"]
    freq = np.linspace(1e9, 2e9, 5)
    np.testing.assert_allclose(vectors["frequency"], freq, rtol=1e-12)
    np.testing.assert_allclose(vectors["v(a)"], np.ones(5), atol=1e-12)
    np.testing.assert_allclose(vectors["v(b)"], 1 / (1 + 2j * np.pi * freq * 1e3 * 100e-15), rtol=1e-9)


def raw_file(names, rows, flags="real", points=None):
    lines = ["Title: known", "Date: none", "Plotname: AC Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [value for row in rows for value in row]
    return ("\n".join(lines) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values)


def test_read_raw_known_file(tmp_path):
    path = tmp_path / "known.raw"
    path.write_bytes(raw_file(["time", "V(Out)"], [(0.0, 1.5), (1e-9, -2.0)]))
    vectors = read_raw(path)
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9])
    np.testing.assert_array_equal(vectors["v(out)"], [1.5, -2.0])

    path.write_bytes(raw_file(["frequency", "s_2_1"], [(1e9, 0.0, 0.5, -0.25), (2e9, 0.0, -1.0, 3.0)],
                              flags="complex"))
    vectors = read_raw(path)
    np.testing.assert_array_equal(vectors["s_2_1"], [0.5 - 0.25j, -1.0 + 3.0j])
    np.testing.assert_array_equal(vectors["frequency"].real, [1e9, 2e9])


def test_read_raw_rejects_garbled_files(tmp_path):
    good = raw_file(["time", "v(out)"], [(0.0, 1.5), (1e-9, -2.0)])
    garbled = {
        "truncated": good[:-3],
        "longer": good + b"\0" * 8,
        "count": raw_file(["time", "v(out)"], [(0.0, 1.5), (1e-9, -2.0)], points=3),
        "nan": raw_file(["time", "v(out)"], [(0.0, float("nan")), (1e-9, -2.0)]),
        "flags": raw_file(["time", "v(out)"], [(0.0, 1.5)], flags="padded"),
        "twice": raw_file(["time", "time"], [(0.0, 1.5)]),
        "ascii": good.replace(b"Binary:\n", b"Values:\n"),
        "index": good.replace(b"\t1\tv(out)", b"\t2\tv(out)"),
        "dims": good.replace(b"\t1\tv(out)\tvoltage", b"\t1\tv(out)\tvoltage dims=2,2"),
        "header": good.replace(b"No. Variables: 2\n", b""),
        "two plots": good + good,
        "empty": b"",
    }
    for name, content in garbled.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(content)
        with pytest.raises(MeasureError):
            read_raw(path)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "missing.raw")
