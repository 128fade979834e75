import math

import numpy as np

from lna.measure import (
    EDGE_TOLERANCE,
    GRID_POINTS_PER_PERIOD,
    MIN_INPUT_POINTS_PER_PERIOD,
    MeasureError,
    _array,
    _finite,
    _frequency,
    _increasing,
    _numeric,
    _result,
    _same_length,
    _scalar,
    _trace_window,
)

MIN_PERIODS = 4

# small-signal region of a two-tone sweep, in dB per dB
IM3_SLOPE = (3.0, 0.3)
FUND_SLOPE = (1.0, 0.1)

# least inductor susceptance, relative to the largest admittance
INDUCTOR_FLOOR = 1e-9

# first step of a compression sweep, in dB
SMALL_SIGNAL_STEP_DB = 0.05


def _values(name, values):
    return _finite(name, _numeric(name, values, allow_scalar=True).astype(float))


def _sweep(**arrays):
    checked = {name: _array(name, values) for name, values in arrays.items()}
    _same_length(**checked)
    return list(checked.values())


# source power

def available_power_dbm(emf_amplitude_v, r_source_ohm=100.0):
    """Available power of a sine emf of peak amplitude E behind r_source, E**2 / (8 r_source)."""
    emf = _values("emf_amplitude_v", emf_amplitude_v)
    resistance = _scalar("r_source_ohm", r_source_ohm, positive=True)
    if np.any(emf <= 0):
        raise MeasureError("emf_amplitude_v must be positive")
    return _result(10 * np.log10(emf ** 2 / (8 * resistance) / 1e-3))


def emf_amplitude_v(power_dbm, r_source_ohm=100.0):
    power = _values("power_dbm", power_dbm)
    resistance = _scalar("r_source_ohm", r_source_ohm, positive=True)
    return _result(np.sqrt(8 * resistance * 1e-3 * 10 ** (power / 10)))


# tones in a transient

def phasors(time_s, values, freqs_hz, t_start, t_stop):
    """Phasors X of the listed tones over a window, v(t) = dc + sum Re(X exp(j w t)).

    The phase is referred to t = 0, not to the window start. Returns
    {frequency: X} with the frequencies as given, and "dc".
    """
    time, data, t_start, t_stop = _trace_window(time_s, values, t_start, t_stop)
    freqs = np.atleast_1d(_values("freqs_hz", freqs_hz))
    if np.any(freqs <= 0):
        raise MeasureError("freqs_hz must be positive")
    ordered = np.sort(freqs)
    if np.any(np.diff(ordered) == 0):
        raise MeasureError(f"freqs_hz lists a frequency twice: {freqs.tolist()}")

    # window length against the tones
    length = t_stop - t_start
    margin = 1 - EDGE_TOLERANCE
    if length * ordered[0] < MIN_PERIODS * margin:
        raise MeasureError(
            f"the window holds {length * ordered[0]:.3g} periods of {ordered[0]:.6g} Hz, "
            f"at least {MIN_PERIODS} are needed")
    if len(ordered) > 1:
        spacing = float(np.min(np.diff(ordered)))
        if length * spacing < margin:
            raise MeasureError(
                f"tones {spacing:.6g} Hz apart need a window of {1 / spacing:.6g} s "
                f"to be told apart, the window is {length:.6g} s")
    highest = ordered[-1]
    inside = np.count_nonzero((time >= t_start) & (time <= t_stop))
    if inside < MIN_INPUT_POINTS_PER_PERIOD * length * highest * margin:
        raise MeasureError(
            f"the trace is too coarse: {inside} samples in the window, "
            f"{MIN_INPUT_POINTS_PER_PERIOD} per period of {highest:.6g} Hz are needed")

    # joint fit on a uniform grid
    intervals = int(math.ceil(GRID_POINTS_PER_PERIOD * length * highest))
    grid = np.linspace(t_start, t_stop, intervals + 1)
    samples = np.interp(grid, time, data)
    angle = 2 * np.pi * np.outer(grid, freqs)
    basis = np.hstack([np.ones((len(grid), 1)), np.cos(angle), -np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the tones cannot be separated over this window")
    count = len(freqs)
    result = {float(f): complex(coefficients[1 + k], coefficients[1 + count + k])
              for k, f in enumerate(freqs)}
    result["dc"] = float(coefficients[0])
    return result


# small-signal admittance

def fit_parallel_rlc(freq_hz, admittance, inductor=True):
    """Parallel G, C and L fitted to Y(f) = G + j w C + 1/(j w L) by linear least squares.

    misfit is the largest abs(Y_fit - Y) / abs(Y) over the points. Without
    the inductor L is returned as inf.
    """
    freq = _frequency(freq_hz, least=3 if inductor else 2)
    if freq[0] <= 0:
        raise MeasureError("freq_hz must be positive")
    y = _array("admittance", admittance, allow_complex=True).astype(complex)
    _same_length(freq_hz=freq, admittance=y)
    if np.any(y == 0):
        raise MeasureError("admittance is zero at a point, relative misfit is undefined")

    omega = 2 * np.pi * freq
    conductance = float(np.mean(y.real))
    columns = [omega, -1 / omega] if inductor else [omega]
    basis = np.stack(columns, axis=1)
    scale = np.max(np.abs(basis), axis=0)
    solution = np.linalg.lstsq(basis / scale, y.imag, rcond=None)[0] / scale
    capacitance = float(solution[0])
    inverse_l = float(solution[1]) if inductor else 0.0
    # A capacitor alone fits 1/L at rounding level and of either sign, so an
    # inductor is only accepted if it carries a visible share of the current.
    if inductor and inverse_l / omega[-1] <= INDUCTOR_FLOOR * np.max(np.abs(y)):
        raise MeasureError(f"fitted 1/L is {inverse_l:.3g} 1/H, the data holds no inductor")

    fitted = conductance + 1j * (omega * capacitance - inverse_l / omega)
    misfit = float(np.max(np.abs(fitted - y) / np.abs(y)))
    inductance = 1 / inverse_l if inductor else math.inf
    return {"g": conductance, "c": capacitance, "l": inductance, "misfit": misfit}


# memoryless odd nonlinearity

def odd_describing_fit(amplitudes, ratio, order=5):
    """g1, g3 and g5 of i = g1 v + g3 v**3 + g5 v**5 from its describing function.

    ratio is the fundamental over A for v = A sin(w t), which is
    g1 + 3/4 g3 A**2 + 5/8 g5 A**4. Order 3 leaves g5 at zero.
    """
    if order not in (3, 5):
        raise MeasureError(f"order must be 3 or 5, got {order!r}")
    amplitude = _array("amplitudes", amplitudes)
    measured = _array("ratio", ratio)
    _same_length(amplitudes=amplitude, ratio=measured)
    if np.any(amplitude <= 0):
        raise MeasureError("amplitudes must be positive")
    least = order // 2 + 2
    if len(np.unique(amplitude)) < len(amplitude):
        raise MeasureError("amplitudes must be distinct")
    if len(amplitude) < least:
        raise MeasureError(f"order {order} needs at least {least} amplitudes, got {len(amplitude)}")

    # columns scaled to the largest amplitude to keep the fit well conditioned
    peak = float(amplitude.max())
    relative = amplitude / peak
    columns = [np.ones_like(relative), 0.75 * relative ** 2]
    if order == 5:
        columns.append(0.625 * relative ** 4)
    solution = np.linalg.lstsq(np.stack(columns, axis=1), measured, rcond=None)[0]
    g5 = float(solution[2]) / peak ** 4 if order == 5 else 0.0
    return {"g1": float(solution[0]), "g3": float(solution[1]) / peak ** 2, "g5": g5}


def secant_cubic(amplitudes, ratio, g1, amplitude):
    """The cubic term whose describing function passes through the measured one at amplitude,
    g1 + 3/4 g3 A**2 = ratio(A), with ratio interpolated in A**2 between the swings and g1 at A = 0,
    so that a cubic's own describing function comes back exactly."""
    swings, values = _sweep(amplitudes=amplitudes, ratio=ratio)
    _increasing("amplitudes", swings)
    g1 = _scalar("g1", g1)
    amplitude = _scalar("amplitude", amplitude, positive=True)
    if swings[0] <= 0:
        raise MeasureError("amplitudes must be positive")
    if amplitude > swings[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"amplitude {amplitude:.4g} lies beyond the largest swing {swings[-1]:.4g}")
    at = float(np.interp(amplitude ** 2, np.concatenate([[0.0], swings ** 2]), np.concatenate([[g1], values])))
    return (at - g1) / (0.75 * amplitude ** 2)


# compression and intercept

def one_db_point_dbm(pin_dbm, gain_db, small_signal_db=None):
    """Input power where the gain first moves 1 dB from its small-signal value, up or down, and
    which way it moved ("compression" or "expansion").

    The small-signal gain is given, or else read at the lowest power, whose next step must then
    stay within SMALL_SIGNAL_STEP_DB. A gain that expands before it compresses reaches this point
    before its P1dB, so the figure is never above the 1 dB compression point.
    """
    pin, gain = _sweep(pin_dbm=pin_dbm, gain_db=gain_db)
    _increasing("pin_dbm", pin, least=3)
    if small_signal_db is None:
        if abs(gain[1] - gain[0]) > SMALL_SIGNAL_STEP_DB:
            raise MeasureError(
                f"gain moves {gain[1] - gain[0]:+.3f} dB over the first step, "
                f"the sweep does not start small-signal")
        reference = gain[0]
    else:
        reference = _scalar("small_signal_db", small_signal_db)
    change = gain - reference
    if abs(change[0]) >= 1:
        raise MeasureError(f"the lowest power is already {change[0]:+.2f} dB from the small-signal gain")
    beyond = np.flatnonzero(np.abs(change) >= 1)
    if not len(beyond):
        raise MeasureError(
            f"gain stays within 1 dB of {reference:.3f} dB up to {pin[-1]:.3g} dBm, "
            f"no 1 dB point in the sweep")
    after = int(beyond[0])
    before = after - 1
    target = math.copysign(1.0, change[after])
    fraction = (target - change[before]) / (change[after] - change[before])
    kind = "expansion" if target > 0 else "compression"
    return float(pin[before] + fraction * (pin[after] - pin[before])), kind


def one_db_point(taken, small_signal_db, top_dbm):
    """First power of a sweep, interpolated, at which the gain has moved 1 dB from small_signal_db,
    and which way; the sweep's top and "none" where it never moves that far up to top_dbm, so a
    model and the transistors that both hold to the top agree."""
    powers = sorted(taken)
    if not powers:
        raise MeasureError("a 1 dB point needs a sweep")
    change = [taken[power] - small_signal_db for power in powers]
    if abs(change[0]) >= 1:
        raise MeasureError(
            f"the gain at the first power, {powers[0]:g} dBm, is already 1 dB from {small_signal_db:.3f} dB")
    if len(powers) < 2:
        raise MeasureError("a 1 dB point needs at least two powers")
    after = next((index for index, moved in enumerate(change) if abs(moved) >= 1), None)
    if after is None:
        if powers[-1] < top_dbm:
            raise MeasureError(f"the sweep stops at {powers[-1]:g} dBm, short of {top_dbm:g} dBm")
        return float(top_dbm), "none"
    target = math.copysign(1.0, change[after])
    fraction = (target - change[after - 1]) / (change[after] - change[after - 1])
    point = powers[after - 1] + fraction * (powers[after] - powers[after - 1])
    return float(point), "expansion" if target > 0 else "compression"


def iip3_dbm(pin_dbm, fund_dbm, im3_dbm):
    """Two-tone IIP3 averaged over the small-signal points at the low end of the sweep.

    Powers are per tone. The small-signal points run from the lowest one for
    as long as im3 rises 3 dB/dB and the fundamental 1 dB/dB.
    """
    pin, fund, im3 = _sweep(pin_dbm=pin_dbm, fund_dbm=fund_dbm, im3_dbm=im3_dbm)
    _increasing("pin_dbm", pin)
    step = np.diff(pin)
    im3_slope = np.diff(im3) / step
    fund_slope = np.diff(fund) / step
    good = ((np.abs(im3_slope - IM3_SLOPE[0]) <= IM3_SLOPE[1])
            & (np.abs(fund_slope - FUND_SLOPE[0]) <= FUND_SLOPE[1]))
    if not good[0]:
        raise MeasureError(
            f"no small-signal region at the low end of the sweep: slopes {im3_slope[0]:.3g} "
            f"(im3) and {fund_slope[0]:.3g} (fundamental) dB/dB over the first step")
    segments = int(np.argmin(good)) if not np.all(good) else len(good)
    points = slice(0, segments + 1)
    return float(np.mean(pin[points] + (fund[points] - im3[points]) / 2))


def worst_iip3(pin_dbm, fund_low, im3_low, fund_high, im3_high):
    """The lower IIP3 of the two third-order products and its side, "low" or "high"."""
    low = iip3_dbm(pin_dbm, fund_low, im3_low)
    high = iip3_dbm(pin_dbm, fund_high, im3_high)
    return (low, "low") if low <= high else (high, "high")


def gain_error_db(model_db, transistor_db):
    return abs(_scalar("model_db", model_db) - _scalar("transistor_db", transistor_db))
