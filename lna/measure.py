import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_LO_HZ = 2.40e9
BAND_HI_HZ = 2.48e9

# A band edge may miss the sweep by rounding in the printed frequency, so an
# edge within this fraction of the end point is taken as covered.
EDGE_TOLERANCE = 1e-9

# ring-down figure
EARLY_WINDOW_S = (2e-9, 6e-9)
LATE_WINDOW_S = (12e-9, 16e-9)
DECADE_S = 10e-9
FLOOR_RELATIVE = 1e-6
FLOOR_ABSOLUTE_V = 1e-9
FIT_MARGIN = 1e3
FIT_DELAY_S = 0.2e-9
FIT_LENGTH_S = 1e-9
ESTIMATE_SPAN_S = 1e-9
DEMOD_SPAN_S = 1e-9
GRID_POINTS_PER_PERIOD = 64
MIN_INPUT_POINTS_PER_PERIOD = 10

# settling
DRIFT_SPAN_S = 100e-9


class MeasureError(ValueError):
    pass


# input checks

def _numeric(name, values, allow_scalar=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not an array: {error}") from None
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise MeasureError(f"{name} is not numeric")
    if array.ndim > 1 or (array.ndim == 0 and not allow_scalar):
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    return array


def _finite(name, array):
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _array(name, values, allow_complex=False):
    array = _numeric(name, values)
    if array.dtype.kind == "c":
        if not allow_complex:
            raise MeasureError(f"{name} must be real")
        return _finite(name, array.astype(complex))
    return _finite(name, array.astype(float))


def _scalar(name, value, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a real number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"lengths differ: {lengths}")


def _increasing(name, array, least=2):
    if len(array) < least:
        raise MeasureError(f"{name} needs at least {least} points, got {len(array)}")
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _frequency(freq_hz, least=2):
    freq = _array("freq_hz", freq_hz)
    _increasing("freq_hz", freq, least)
    return freq


def _band(freq, f_lo, f_hi):
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if f_lo > f_hi:
        raise MeasureError(f"band is reversed: {f_lo} Hz to {f_hi} Hz")
    if (f_lo < freq[0] - EDGE_TOLERANCE * abs(freq[0])
            or f_hi > freq[-1] + EDGE_TOLERANCE * abs(freq[-1])):
        raise MeasureError(
            f"band {f_lo:.6g} Hz to {f_hi:.6g} Hz is not covered by data "
            f"from {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz")
    return max(f_lo, freq[0]), min(f_hi, freq[-1])


def _result(array):
    return float(array) if np.ndim(array) == 0 else array


def _worst_in_band(freq, values, f_lo, f_hi):
    f_lo, f_hi = _band(freq, f_lo, f_hi)
    inside = (freq > f_lo) & (freq < f_hi)
    edges = np.interp([f_lo, f_hi], freq, values)
    candidates = np.concatenate([edges[:1], values[inside], edges[1:]])
    places = np.concatenate([[f_lo], freq[inside], [f_hi]])
    index = int(np.argmax(candidates))
    return float(candidates[index]), float(places[index])


# interpolation and gain

def interp_at(freq_hz, values, f):
    freq = _frequency(freq_hz)
    data = _array("values", values, allow_complex=True)
    _same_length(freq_hz=freq, values=data)
    try:
        points = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"f is not a real frequency: {f!r}") from None
    if points.size == 0:
        raise MeasureError("f is empty")
    if not np.all(np.isfinite(points)):
        raise MeasureError("f holds NaN or inf")
    _band(freq, points.min(), points.max())
    points = np.clip(points, freq[0], freq[-1])
    if data.dtype.kind == "c":
        result = np.interp(points, freq, data.real) + 1j * np.interp(points, freq, data.imag)
        return complex(result) if result.ndim == 0 else result
    return _result(np.interp(points, freq, data))


def _same_shape_complex(**arrays):
    checked = {name: _finite(name, _numeric(name, values, allow_scalar=True).astype(complex))
               for name, values in arrays.items()}
    shapes = {name: array.shape for name, array in checked.items()}
    if len(set(shapes.values())) != 1:
        raise MeasureError(f"shapes differ: {shapes}")
    return list(checked.values())


def gain_db(v_out_diff, v_avail):
    v_out, v_source = _same_shape_complex(v_out_diff=v_out_diff, v_avail=v_avail)
    if np.any(v_source == 0):
        raise MeasureError("v_avail is zero")
    if np.any(v_out == 0):
        raise MeasureError("v_out_diff is zero, gain in dB is undefined")
    return _result(20 * np.log10(np.abs(v_out / v_source)))


# input match

def s11_from_port(v_port, v_emf):
    port, emf = _same_shape_complex(v_port=v_port, v_emf=v_emf)
    if np.any(emf == 0):
        raise MeasureError("v_emf is zero")
    result = 2 * port / emf - 1
    return complex(result) if result.ndim == 0 else result


def worst_s11_db(freq_hz, s11, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ):
    """Worst S11 in dB over the band, edges included.

    A complex array is read as reflection coefficients and a real one as dB.
    """
    freq = _frequency(freq_hz)
    data = _array("s11", s11, allow_complex=True)
    _same_length(freq_hz=freq, s11=data)
    if data.dtype.kind == "c":
        magnitude = np.abs(data)
        if np.any(magnitude == 0):
            raise MeasureError("s11 is exactly zero, dB is undefined")
        data = 20 * np.log10(magnitude)
    return _worst_in_band(freq, data, f_lo, f_hi)[0]


# noise figure

def noise_figure_db(inoise_v_per_rthz, r_source_ohm=100.0, t_kelvin=290.0):
    """Noise figure from the input-referred noise density of a .noise run.

    The density is taken against the EMF in series with the source
    resistance, so it contains the source's own noise and F is at least 1.
    """
    inoise = _array("inoise", inoise_v_per_rthz)
    resistance = _scalar("r_source_ohm", r_source_ohm, positive=True)
    temperature = _scalar("t_kelvin", t_kelvin, positive=True)
    if np.any(inoise <= 0):
        raise MeasureError("inoise must be positive")
    factor = inoise ** 2 / (4 * BOLTZMANN * temperature * resistance)
    # F below 1 means the source resistor is not in the noise sum or is not
    # at t_kelvin, so the bench is wrong and no figure is returned.
    if np.any(factor < 1 - 1e-9):
        raise MeasureError(
            f"noise factor {factor.min():.6g} is below 1: the source noise at "
            f"{temperature} K and {resistance} ohm is missing from inoise")
    return 10 * np.log10(np.maximum(factor, 1.0))


def worst_noise_figure_db(freq_hz, inoise, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ,
                          r_source_ohm=100.0, t_kelvin=290.0):
    freq = _frequency(freq_hz)
    density = _array("inoise", inoise)
    _same_length(freq_hz=freq, inoise=density)
    nf = noise_figure_db(density, r_source_ohm, t_kelvin)
    return _worst_in_band(freq, nf, f_lo, f_hi)[0]


# stability

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu, the distance from the centre of the load chart to
    its nearest unstable point."""
    s11, s12, s21, s22 = _same_shape_complex(s11=s11, s12=s12, s21=s21, s22=s22)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu is undefined where S22 - delta conj(S11) and S12 S21 are both zero")
    return _result((1 - np.abs(s11) ** 2) / denominator)


def mu_prime(s11, s12, s21, s22):
    return mu_factor(s22, s21, s12, s11)


def worst_mu(freq_hz, mu_array, f_lo=None, f_hi=None):
    """Least mu and its frequency, over the grid points from f_lo to f_hi when a band is given."""
    freq = _frequency(freq_hz, least=1)
    mu = _array("mu", mu_array)
    _same_length(freq_hz=freq, mu=mu)
    if (f_lo is None) != (f_hi is None):
        raise MeasureError("give both ends of the band or neither")
    if f_lo is not None:
        f_lo, f_hi = _band(freq, f_lo, f_hi)
        inside = ((freq >= f_lo * (1 - EDGE_TOLERANCE))
                  & (freq <= f_hi * (1 + EDGE_TOLERANCE)))
        freq, mu = freq[inside], mu[inside]
        if not len(mu):
            raise MeasureError("no grid point inside the band")
    index = int(np.argmin(mu))
    return float(mu[index]), float(freq[index])


# mixed-mode S-parameters

# rows: differential input, differential output, common input, common output
MIXED_MODE = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def _four_port(s):
    if s is None:
        raise MeasureError("s is missing")
    try:
        array = np.asarray(s)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"s is not an array: {error}") from None
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise MeasureError("s is not numeric")
    if array.ndim != 3 or array.shape[1:] != (4, 4) or array.shape[0] == 0:
        raise MeasureError(f"s must be (points, 4, 4), got shape {array.shape}")
    return _finite("s", array.astype(complex))


def mixed_mode(s):
    """Differential and common-mode two-ports of a four-port of single-ended ports.

    Ports are input P, input N, output P, output N, all at one reference
    impedance Z0. Returns (sdd, scc), each (points, 2, 2), with Sdd referred
    to 2 Z0 and Scc to Z0 / 2.
    """
    array = _four_port(s)
    mixed = MIXED_MODE @ array @ MIXED_MODE.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:]


def four_port_mu(freq_hz, s):
    """Differential and common-mode mu of a four-port at every frequency point, as two arrays."""
    freq = _frequency(freq_hz, least=1)
    sdd, scc = mixed_mode(s)
    _same_length(freq_hz=freq, s=sdd)
    mu_dd = mu_factor(sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1])
    mu_cc = mu_factor(scc[:, 0, 0], scc[:, 0, 1], scc[:, 1, 0], scc[:, 1, 1])
    return np.atleast_1d(mu_dd), np.atleast_1d(mu_cc)


def four_port_stability(freq_hz, s, diff_band, cm_band):
    """Least differential and common-mode mu of one state, where each falls, and max abs(Sdd22).

    diff_band and cm_band are (f_lo, f_hi); abs(Sdd22) is taken over diff_band.
    """
    freq = _frequency(freq_hz, least=1)
    sdd, scc = mixed_mode(s)
    _same_length(freq_hz=freq, s=sdd)
    for name, band in (("diff_band", diff_band), ("cm_band", cm_band)):
        if band is None or np.shape(band) != (2,):
            raise MeasureError(f"{name} must be (f_lo, f_hi)")
    mu_dd, mu_cc = four_port_mu(freq, s)
    mu_min, f_mu = worst_mu(freq, mu_dd, *diff_band)
    mu_cm_min, f_mu_cm = worst_mu(freq, mu_cc, *cm_band)
    lo, hi = _band(freq, *diff_band)
    inside = (freq >= lo * (1 - EDGE_TOLERANCE)) & (freq <= hi * (1 + EDGE_TOLERANCE))
    return {"mu_min": mu_min, "f_mu_min_hz": f_mu, "mu_cm_min": mu_cm_min,
            "f_mu_cm_min_hz": f_mu_cm, "sdd22_max": float(np.max(np.abs(sdd[inside, 1, 1])))}


def least(cases, key):
    """The case whose figure key is least; the first such case on a tie."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases to compare")
    values = []
    for case in cases:
        try:
            values.append(_scalar(key, case[key]))
        except (KeyError, TypeError):
            raise MeasureError(f"a case has no {key}") from None
    return cases[int(np.argmin(values))]


# ring-down after a kick

def _boxcar(values, length):
    return np.convolve(values, np.ones(length) / length, mode="valid")


def _crossings(time, values):
    negative = np.signbit(values)
    index = np.flatnonzero(negative[:-1] != negative[1:])
    before, after = values[index], values[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def _estimate_tank(time, v, t_kick):
    # coarse guess from the spectrum
    samples = 400
    padded = 1 << 15
    step = ESTIMATE_SPAN_S / samples
    grid = t_kick + step * np.arange(samples + 1)
    segment = np.interp(grid, time, v)
    trend = np.polyval(np.polyfit(grid - t_kick, segment, 1), grid - t_kick)
    segment = segment - trend
    if np.ptp(segment) <= FLOOR_ABSOLUTE_V:
        raise MeasureError("no ring in the first nanosecond after the kick")
    spectrum = np.abs(np.fft.rfft(segment, padded))
    freq = np.fft.rfftfreq(padded, step)
    spectrum[freq < 1 / ESTIMATE_SPAN_S] = 0
    f_tank = freq[int(np.argmax(spectrum))]

    # refine on zero crossings once a one-period mean has removed the baseline
    points = GRID_POINTS_PER_PERIOD
    kernel = np.ones(points + 1)
    kernel[[0, -1]] = 0.5
    kernel /= points
    for _ in range(3):
        period = 1 / f_tank
        step = period / points
        grid = t_kick + step * np.arange(int((ESTIMATE_SPAN_S + period) / step) + 1)
        segment = np.interp(grid, time, v)
        mean = np.convolve(segment, kernel, mode="valid")
        centres = grid[points // 2:][:len(mean)]
        ring = segment[points // 2:][:len(mean)] - mean
        keep = centres <= t_kick + ESTIMATE_SPAN_S
        times = _crossings(centres[keep], ring[keep])
        if len(times) < 3:
            raise MeasureError(
                f"no ring: {len(times)} zero crossings in the first nanosecond after the kick")
        half_period = np.polyfit(np.arange(len(times)), times, 1)[0]
        f_tank = float(1 / (2 * half_period))
    return f_tank


def _envelope(time, v, t_kick, f_tank, t_end):
    step = 1 / (f_tank * GRID_POINTS_PER_PERIOD)
    grid = t_kick + step * np.arange(int((t_end - t_kick) / step * (1 + 1e-12)) + 1)
    signal = np.interp(grid, time, v)
    signal = signal - signal.mean()
    baseband = signal * np.exp(-2j * np.pi * f_tank * (grid - t_kick))

    # Average twice over whole periods, so a linear baseline and the image at
    # twice the tank frequency both cancel even on a fast decay.
    periods = max(1, round(DEMOD_SPAN_S * f_tank / 2))
    length = periods * GRID_POINTS_PER_PERIOD
    envelope = 2 * np.abs(_boxcar(_boxcar(baseband, length), length))
    half_span = (length - 1) * step
    centres = grid[length - 1:][:len(envelope)]
    return centres, envelope, half_span


def ring_decay_db(time_s, v, t_kick_s, f_tank_hz=None):
    """Decay of the ringing envelope over 10 ns after a kick, in dB.

    Returns (decay_db, method, details). The figure is positive for a
    decaying ring and negative for a growing one.
    """
    time = _array("time_s", time_s)
    trace = _array("v", v)
    _same_length(time_s=time, v=trace)
    _increasing("time_s", time)
    t_kick = _scalar("t_kick_s", t_kick_s)
    t_end = t_kick + LATE_WINDOW_S[1]
    if t_kick < time[0]:
        raise MeasureError(f"kick at {t_kick:.6g} s is before the trace starts at {time[0]:.6g} s")
    if time[-1] < t_end * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"trace ends at {time[-1]:.6g} s, before the kick plus "
            f"{LATE_WINDOW_S[1] * 1e9:g} ns ({t_end:.6g} s)")
    t_end = min(t_end, time[-1])

    if f_tank_hz is None:
        f_tank = _estimate_tank(time, trace, t_kick)
        source = "zero crossings"
        if f_tank * ESTIMATE_SPAN_S < 1:
            raise MeasureError(f"tank frequency {f_tank:.6g} Hz gives no whole period in a nanosecond")
    else:
        f_tank = _scalar("f_tank_hz", f_tank_hz, positive=True)
        source = "given"
        # a given ring may be slower, down to one period in each window
        span = EARLY_WINDOW_S[1] - EARLY_WINDOW_S[0]
        if f_tank * span < 1:
            raise MeasureError(f"ring frequency {f_tank:.6g} Hz gives no whole period in a window")

    # input must resolve the ring
    first = max(int(np.searchsorted(time, t_kick, side="right")) - 1, 0)
    last = int(np.searchsorted(time, t_end, side="left"))
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > 1 / (f_tank * MIN_INPUT_POINTS_PER_PERIOD):
        raise MeasureError(
            f"time step up to {widest:.3g} s is coarser than 1/{MIN_INPUT_POINTS_PER_PERIOD} "
            f"of the tank period ({1 / f_tank:.3g} s)")

    centres, envelope, half_span = _envelope(time, trace, t_kick, f_tank, t_end)
    since = centres - t_kick

    # a ring slower than 1 GHz is averaged over more than the first nanosecond
    opening = since <= max(ESTIMATE_SPAN_S, 2 * half_span)
    if not np.any(opening):
        raise MeasureError("no envelope in the first nanosecond after the kick")
    peak = float(envelope[opening].max())
    floor = max(FLOOR_RELATIVE * peak, FLOOR_ABSOLUTE_V)
    if peak < floor:
        raise MeasureError(f"no ring: envelope peak {peak:.3g} V is below the floor {floor:.3g} V")

    def window(bounds):
        # whole averaging span inside the window
        inside = (since >= bounds[0] + half_span) & (since <= bounds[1] - half_span)
        if not np.any(inside):
            raise MeasureError(f"no envelope samples in the {bounds} s window")
        return envelope[inside]

    early = window(EARLY_WINDOW_S)
    late = window(LATE_WINDOW_S)
    details = {
        "f_tank_hz": f_tank,
        "f_tank_source": source,
        "envelope_peak_v": peak,
        "floor_v": floor,
        "demod_span_s": 2 * half_span,
    }

    if late.min() >= floor:
        early_mean = float(early.mean())
        late_mean = float(late.mean())
        details.update(early_v=early_mean, late_v=late_mean)
        decay = float(20 * math.log10(early_mean / late_mean))
        method = (f"window {EARLY_WINDOW_S[0] * 1e9:g}-{EARLY_WINDOW_S[1] * 1e9:g}"
                  f"/{LATE_WINDOW_S[0] * 1e9:g}-{LATE_WINDOW_S[1] * 1e9:g} ns")
        return decay, method, details

    # late ring is lost in solver residue, fit the early slope instead
    start = FIT_DELAY_S + half_span
    span = (since >= start) & (since <= start + FIT_LENGTH_S)
    low = np.flatnonzero(span & (envelope < FIT_MARGIN * floor))
    if len(low):
        span &= since < since[low[0]]
    if np.count_nonzero(span) < GRID_POINTS_PER_PERIOD // 2:
        raise MeasureError("ring falls to the fit limit too soon to fit a slope")
    fit_time = centres[span]
    slope = np.polyfit(fit_time - t_kick, np.log(envelope[span]), 1)[0]
    decay = float(-slope * DECADE_S * 20 / math.log(10))
    length = float(fit_time[-1] - fit_time[0])
    details.update(fit_start_s=float(fit_time[0]), fit_stop_s=float(fit_time[-1]),
                   slope_db_per_ns=decay / (DECADE_S * 1e9))
    method = f"fit over {length * 1e9:.2f} ns, floor {floor:.3g} V"
    return decay, method, details


def _trace_window(time_s, values, t_start, t_stop, name="values"):
    """A transient trace and a non-empty window that lies inside it."""
    time = _array("time_s", time_s)
    data = _array(name, values)
    _same_length(time_s=time, **{name: data})
    _increasing("time_s", time)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_start < t_stop:
        raise MeasureError(f"window is empty: {t_start} s to {t_stop} s")
    if t_start < time[0] or t_stop > time[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"window {t_start} s to {t_stop} s lies outside the trace")
    return time, data, t_start, t_stop


def dominant_frequency(time_s, v, t_start, t_stop):
    """Frequency of the strongest component of a trace over a window, its linear trend removed.

    The window must hold at least four periods of the answer.
    """
    time, trace, t_start, t_stop = _trace_window(time_s, v, t_start, t_stop, "v")
    inside = (time >= t_start) & (time <= t_stop)
    step = float(np.min(np.diff(time[inside]))) if np.count_nonzero(inside) > 1 else t_stop - t_start
    samples = int(min(max((t_stop - t_start) / step, 256), 1 << 14))
    grid = np.linspace(t_start, t_stop, samples + 1)
    segment = np.interp(grid, time, trace)
    segment = segment - np.polyval(np.polyfit(grid - t_start, segment, 1), grid - t_start)
    if np.ptp(segment) <= FLOOR_ABSOLUTE_V:
        raise MeasureError("no ring in the window")
    padded = 1 << 16
    spectrum = np.abs(np.fft.rfft(segment * np.hanning(len(segment)), padded))
    freq = np.fft.rfftfreq(padded, grid[1] - grid[0])
    spectrum[freq < 4 / (t_stop - t_start)] = 0
    index = int(np.argmax(spectrum))
    if not 0 < index < len(spectrum) - 1 or spectrum[index] == 0:
        raise MeasureError("no spectral peak in the window")

    # parabola through the peak bin and its neighbours, on a log scale
    left, centre, right = np.log(spectrum[index - 1:index + 2] + 1e-300)
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return float(freq[index] + offset * (freq[1] - freq[0]))


# ngspice wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, real=(), complex=()):
    """Columns of an ngspice wrdata file by name, as numpy arrays.

    The file must be written with wr_vecnames and wr_singlescale. A complex
    vector takes two columns (real, imaginary) whose header is the name twice
    or the name once. Names are matched without regard to case.
    """
    if isinstance(real, str) or isinstance(complex, str):
        raise MeasureError("real and complex take lists of names")
    wanted_real = [str(name) for name in real]
    wanted_complex = [str(name) for name in complex]
    wanted = wanted_real + wanted_complex
    if not wanted:
        raise MeasureError("no vector names asked for")
    if len({name.lower() for name in wanted}) != len(wanted):
        raise MeasureError(f"a name is asked for twice: {wanted}")
    complex_keys = {name.lower() for name in wanted_complex}
    real_keys = {name.lower() for name in wanted_real}

    if not os.path.isfile(path):
        raise MeasureError(f"wrdata file not found: {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    header = lines[0][1]
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path}: first line holds no names (set wr_vecnames)")
    columns = {}
    position = 0
    index = 0
    while index < len(header):
        name = header[index]
        key = name.lower()
        if key in columns:
            raise MeasureError(
                f"{path}: {name} appears twice apart (write with wr_singlescale)")
        repeated = index + 1 < len(header) and header[index + 1].lower() == key
        if key in real_keys and repeated:
            raise MeasureError(f"{path}: {name} has two columns but was asked for as real")
        width = 2 if key in complex_keys or repeated else 1
        columns[key] = (position, width)
        position += width
        index += 2 if repeated else 1

    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column for {missing}, header has {header}")

    # data
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != position:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, header calls for {position} "
                f"(list every single-named complex vector as complex)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in {fields}") from None
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or inf in the data")

    result = {}
    for name in wanted:
        column, width = columns[name.lower()]
        if name.lower() in complex_keys:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column]
    return result


# ngspice binary raw files

def read_raw(path):
    """The one plot of an ngspice binary raw file, as {name: array}, scale first.

    Names are in lower case. A complex plot gives complex arrays, the scale too.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"raw file not found: {path}")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary data (write with filetype=binary)")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not text") from None

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            # a log sweep marks its scale with grid=3, which is harmless; dims= is not
            parts = line.split()
            if (len(parts) < 3 or parts[0] != str(len(names))
                    or any("=" not in part or part.startswith("dims=") for part in parts[3:])):
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        elif key in fields:
            raise MeasureError(f"{path}: {key} appears twice (one plot a file)")
        else:
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a count or the flags") from None
    if count < 1 or points < 1 or len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    if len(set(names)) != count:
        raise MeasureError(f"{path}: a variable is listed twice")
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise MeasureError(f"{path}: flags {flags} are neither real nor complex")

    data = content[marker + len("Binary:\n"):]
    expected = points * count * width * 8
    if len(data) != expected:
        raise MeasureError(f"{path}: {len(data)} bytes of data, {expected} expected")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count * width)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    if width == 2:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# transient averages

def mean_over(time_s, values, t_start, t_stop):
    """Time average of a transient trace over [t_start, t_stop], trapezoidal on its own steps."""
    time, data, t_start, t_stop = _trace_window(time_s, values, t_start, t_stop)
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [min(t_stop, time[-1])]])
    samples = np.interp(grid, time, data)
    return float(np.trapezoid(samples, grid) / (grid[-1] - grid[0]))


def tone_amplitude(time_s, values, f_hz, t_start, t_stop):
    """Amplitude of the component at f_hz, from a single-bin Fourier sum over whole periods."""
    time, data = _trace(time_s, values)
    f_hz = _scalar("f_hz", f_hz, positive=True)
    t_start = _scalar("t_start", t_start)
    periods = int(np.floor((_scalar("t_stop", t_stop) - t_start) * f_hz))
    if periods < 4:
        raise MeasureError("the window holds fewer than four periods of the tone")
    t_stop = t_start + periods / f_hz
    if t_start < time[0] or t_stop > time[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"window {t_start} s to {t_stop} s lies outside the trace")
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < MIN_INPUT_POINTS_PER_PERIOD * periods:
        raise MeasureError("the trace is too coarse for the tone")
    grid = np.linspace(t_start, t_stop, periods * GRID_POINTS_PER_PERIOD, endpoint=False)
    samples = np.interp(grid, time, data)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * f_hz * grid))
    return float(abs(phasor))


def settled_mean(time_s, values, t_start, t_stop):
    """Mean of a trace over a window, and its drift per 100 ns.

    The drift is the mean of the window's second half less that of its first
    half, relative to the whole mean, scaled from the halves' spacing to 100 ns.
    """
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    middle = (t_start + t_stop) / 2
    mean = mean_over(time_s, values, t_start, t_stop)
    if mean == 0:
        raise MeasureError("the mean is zero, so no relative drift")
    first = mean_over(time_s, values, t_start, middle)
    second = mean_over(time_s, values, middle, t_stop)
    return mean, (second - first) / mean * DRIFT_SPAN_S / (middle - t_start)


def settled_tone(time_s, values, f_hz, t_start, t_stop):
    """Tone amplitude over a window, and its change in dB from the first half to the second."""
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    middle = (t_start + t_stop) / 2
    amplitude = tone_amplitude(time_s, values, f_hz, t_start, t_stop)
    first = tone_amplitude(time_s, values, f_hz, t_start, middle)
    second = tone_amplitude(time_s, values, f_hz, middle, t_stop)
    if first == 0 or second == 0:
        raise MeasureError("no tone in half of the window")
    return amplitude, 20 * math.log10(second / first)


def _trace(time_s, values):
    """A transient trace's time and values, checked: finite, of one length, time increasing."""
    time = _array("time_s", time_s)
    data = _array("values", values)
    _same_length(time_s=time, values=data)
    _increasing("time_s", time)
    return time, data


def startup_time(time_s, values, settled, tolerance=0.01):
    """First time after which a trace stays within tolerance of its settled value to the end.

    The band is relative to the settled value. The time is interpolated on the
    last step at which the trace comes back into the band.
    """
    time, data = _trace(time_s, values)
    settled = _scalar("settled", settled)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    if settled == 0:
        raise MeasureError("the settled value is zero, so no relative band")
    return _entry_time(time, data, settled, tolerance * abs(settled))


def _entry_time(time, data, centre, band):
    """Time at which a trace last comes into centre +/- band, interpolated, or its first time if it never
    leaves; a trace that ends outside the band has not settled."""
    outside = np.flatnonzero(np.abs(data - centre) > band)
    if not len(outside):
        return float(time[0])
    last = int(outside[-1])
    if last == len(data) - 1:
        raise MeasureError(f"the trace ends at {data[-1]:.6g}, outside {centre:.6g} +/- {band:.3g}, so it has not settled")
    edge = centre + math.copysign(band, data[last] - centre)
    fraction = (edge - data[last]) / (data[last + 1] - data[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settling_time(time_s, values, t_edge, t_end, initial, final, band):
    """Time from an edge until a trace stays within band times its step (final less initial) of final.

    Only samples from t_edge to t_end count, and the trace must end inside the band there, so a step
    that is still moving at t_end is refused rather than read short. The time is interpolated on the
    last sample at which the trace comes back into the band.
    """
    time, data = _trace(time_s, values)
    t_edge = _scalar("t_edge", t_edge)
    t_end = _scalar("t_end", t_end)
    band = _scalar("band", band, positive=True)
    step = _scalar("final", final) - _scalar("initial", initial)
    if step == 0:
        raise MeasureError("the step is zero, so no band")
    if not (time[0] <= t_edge < t_end <= time[-1] * (1 + EDGE_TOLERANCE)):
        raise MeasureError(f"window {t_edge} s to {t_end} s lies outside the trace")
    inside = (time >= t_edge) & (time <= t_end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the window holds fewer than ten samples")
    return _entry_time(time[inside], data[inside], final, band * abs(step)) - t_edge
