"""Linearity testbench: the transistors' input 1 dB point in each mode and their high-gain IIP3 at the
trimmed codes, then the model's, taken from the same netlist, beside them.

Under signoff it reads SIGNOFF_HEADER and SIGNOFF_NETLIST; outside, give --corner and --netlist.
"""

import math
import sys

import numpy as np

from lna import measure, model, modelfit
from lna.bench import F_CENTRE, BenchError, Run, report, standalone_parser
from lna.model import two_tone_powers
from lna.modelfit import one_db_point

MODES = {"hg": 1, "lg": 0}

# one tone: coarse steps up from the first power until the gain has moved 1 dB, then one run at the
# interpolated crossing; high gain settles to 0.01 dB within 10 ns, low gain is read later because
# its shunt's 45 kohm bias feeds creep on for hundreds of nanoseconds
SEARCH_DBM = {"hg": (-24.0, -4.0, 4.0), "lg": (-6.0, 10.0, 4.0)}
ONE_STEP_S = 10e-12
ONE_STOP_S = {"hg": 20e-9, "lg": 30e-9}
ONE_WINDOW_S = {"hg": (10e-9, 20e-9), "lg": (20e-9, 30e-9)}
# the model's sweep, on a fixed grid over the same span
MODEL_STEP_DB = 2.0
DRIFT_MAX_DB = 0.05

# two tones as the model takes them; the products sit 60 to 70 dB under the tones, so the deck
# tightens reltol; a pair of powers whose products do not rise 3 dB/dB moves up a step at a time
TWO_TONE_HZ, TWO_TONE_DBM = model.TWO_TONE_HZ, model.TWO_TONE_DBM
TWO_STEP_S, TWO_STOP_S, TWO_WINDOW_S = model.TWO_STEP_S, model.TWO_STOP_S, model.TWO_WINDOW_S
TWO_OPTIONS = ".options reltol=1e-5"
TWO_TONE_STEP_DB = 6.0
TWO_TONE_TOP_DBM = -27.0


def tone_gain(time, vd, emf, window, freq=F_CENTRE):
    """Gain from the available voltage to the mixer gates at one tone, and its drift over the window."""
    amplitude, drift = measure.settled_tone(time, vd, freq, *window)
    if amplitude <= 0:
        raise measure.MeasureError("no tone at the output")
    return 20 * math.log10(amplitude / (emf / 2)), drift


def one_db_search(gain_at, small_signal_db, first_dbm, last_dbm, step_db):
    """Input 1 dB point of the gain that gain_at(power) returns: steps up from first_dbm until the
    gain has moved 1 dB either way, then one more point at the interpolated crossing.

    Returns the point, "compression", "expansion" or "none" (at last_dbm), and every (power, gain)
    taken, by power.
    """
    if step_db <= 0 or last_dbm <= first_dbm:
        raise measure.MeasureError(f"no search from {first_dbm} to {last_dbm} dBm in {step_db} dB steps")
    taken = {}
    power = first_dbm
    while True:
        taken[power] = gain_at(power)
        if abs(taken[power] - small_signal_db) >= 1 or power >= last_dbm:
            break
        power = min(power + step_db, last_dbm)
    estimate, kind = one_db_point(taken, small_signal_db, last_dbm)
    if kind != "none" and estimate not in taken:
        taken[estimate] = gain_at(estimate)
    point, kind = one_db_point(taken, small_signal_db, last_dbm)
    return point, kind, sorted(taken.items())


def intercept(powers_dbm, tones):
    """High-gain IIP3 from the tones' and third-order products' output powers at two input powers,
    the worse side; refused unless the products rise 3 dB/dB and the tones 1 dB/dB between them."""
    if len(powers_dbm) != 2:
        raise measure.MeasureError(f"the intercept is read from exactly two powers, got {len(powers_dbm)}")
    return modelfit.worst_iip3(powers_dbm, tones["fund_low"], tones["im3_low"], tones["fund_high"], tones["im3_high"])


# transistors

def transistor_trace(run, codes, mode, power, tones, stop=None):
    """One transient of the core at the given codes, one tone or two of the given available power."""
    emf = float(modelfit.emf_amplitude_v(power))
    two = len(tones) > 1
    stop = stop or (TWO_STOP_S if two else ONE_STOP_S[mode])
    step = TWO_STEP_S if two else ONE_STEP_S
    run.extra.update({"TRIM": model.FIXED_CODES.format(**codes), "MODES": str(MODES[mode]), "EMFS": f"{emf:.6g}",
                      "OPTIONS": TWO_OPTIONS if two else "", "FIRST": f"{tones[0]:g}",
                      "SECOND": f"alter @vsecond[sin] = [ 0 $emf {tones[1]:g} ]" if two else "",
                      "TSTEP": f"{step:g}", "TSTOP": f"{stop:g}"})
    run.simulate("compression")
    data = measure.read_wrdata(run.file(f"compression_m{MODES[mode]}_{emf:.6g}.txt"), real=["time", "vd"])
    return data["time"], data["vd"], emf


def transistor_linearity(run, codes, small_signal):
    """The transistors' 1 dB point in each mode and high-gain IIP3 at the given codes; small_signal
    holds each mode's ac gain at 2.44 GHz."""
    figures = {}
    for mode in MODES:
        def gain_at(power, mode=mode):
            time, vd, emf = transistor_trace(run, codes, mode, power, [F_CENTRE])
            gain, drift = tone_gain(time, vd, emf, ONE_WINDOW_S[mode])
            if abs(drift) > DRIFT_MAX_DB:
                raise BenchError(f"{mode} gain at {power:.2f} dBm drifts {drift:+.3f} dB over its window")
            return gain

        point, kind, taken = one_db_search(gain_at, small_signal[mode], *SEARCH_DBM[mode])
        figures[f"{mode}_ip1db_dbm"] = point
        figures[f"{mode}_1db_kind"] = kind
        figures[f"{mode}_taken"] = taken
    powers, tones = two_tone_search(lambda power: transistor_trace(run, codes, "hg", power, TWO_TONE_HZ)[:2])
    figures["hg_iip3_dbm"], figures["hg_iip3_side"] = intercept(powers, tones)
    figures["two_tone_dbm"] = powers
    figures["im3_slope"] = im3_slope(powers, tones)
    return figures


def im3_slope(powers, tones):
    """The lower of the two products' slopes, in dB/dB."""
    return min(tones[f"im3_{side}"][1] - tones[f"im3_{side}"][0] for side in ("low", "high")) / (powers[1] - powers[0])


def two_tone_search(trace_at, first=TWO_TONE_DBM, step_db=TWO_TONE_STEP_DB, top_dbm=TWO_TONE_TOP_DBM):
    """The lowest pair of powers, step_db apart from first upward, whose products rise 3 dB/dB, with
    the tones' and products' output powers there. While the tones still rise 1 dB/dB, a pair whose
    products do not sits on the simulator's floor or on a cancellation of two terms, so the pair moves
    up a step; once the tones compress, or above top_dbm, the figure is refused."""
    powers = list(first)
    traces = {power: trace_at(power) for power in powers}
    while True:
        tones = two_tone_powers([traces[power] for power in powers], powers)
        try:
            intercept(powers, tones)
            return powers, tones
        except measure.MeasureError as error:
            fund = min(tones[f"fund_{side}"][1] - tones[f"fund_{side}"][0] for side in ("low", "high"))
            upper = powers[1] + step_db
            if abs(fund / (powers[1] - powers[0]) - modelfit.FUND_SLOPE[0]) > modelfit.FUND_SLOPE[1] or upper > top_dbm:
                raise measure.MeasureError(f"no intercept from {first[0]:g} to {powers[1]:g} dBm: {error}")
            powers = [powers[1], upper]
            traces[upper] = trace_at(upper)


# model

def model_linearity(run, params, two_tone_dbm):
    """The model's 1 dB point in each mode, its gain against power, and its high-gain IIP3, read as
    the transistors' are."""
    figures = {}
    for mode in MODES:
        first, last, _ = SEARCH_DBM[mode]
        count = int(round((last - first) / MODEL_STEP_DB)) + 1
        powers = tuple(first + MODEL_STEP_DB * index for index in range(count))
        result = model.compression(run, params, mode, powers)
        swept, gains = result["one_tone"]
        figures[f"{mode}_ip1db_dbm"], figures[f"{mode}_1db_kind"] = one_db_point(
            dict(zip(swept, gains)), result["gain_db"], last)
        figures[f"{mode}_curve"] = (swept, gains - result["gain_db"])
    high = model.run_model(run, params, "hg", two_dbm=tuple(two_tone_dbm))
    figures["hg_iip3_dbm"], figures["hg_iip3_side"] = high["iip3_dbm"], high["iip3_side"]
    return figures


def curve_error_db(taken, small_signal_db, curve):
    """Largest difference between the gain change that the transistors took and the model's at the
    same powers, over the powers that the model's sweep spans."""
    powers, change = (np.asarray(values, dtype=float) for values in curve)
    inside = [(power, gain) for power, gain in taken if powers[0] <= power <= powers[-1]]
    if not inside:
        raise measure.MeasureError("no transistor point lies inside the model's sweep")
    return max(abs(float(np.interp(power, powers, change)) - (gain - small_signal_db)) for power, gain in inside)


def bench_linearity(run):
    reference = model.reference(run)
    codes = {key: reference[key] for key in ("freq_code", "bias_code")}
    small_signal = {"hg": reference["gain_hg_db"], "lg": reference["gain_lg_db"]}
    transistors = transistor_linearity(run, codes, small_signal)
    params = model.extract(run, codes)
    modelled = model_linearity(run, params, transistors["two_tone_dbm"])

    figures = dict(codes)
    figures.update({f"gain_{mode}_db": gain for mode, gain in small_signal.items()})
    for name in ("hg_ip1db_dbm", "lg_ip1db_dbm", "hg_iip3_dbm"):
        figures[name] = transistors[name]
        figures[f"model_{name}"] = modelled[name]
        figures[f"{name.rsplit('_', 1)[0]}_err_db"] = abs(modelled[name] - transistors[name])
    for mode in MODES:
        figures[f"{mode}_curve_err_db"] = curve_error_db(transistors[f"{mode}_taken"], small_signal[mode],
                                                         modelled[f"{mode}_curve"])
    figures["im3_slope"] = transistors["im3_slope"]
    figures["two_tone_low_dbm"], figures["two_tone_high_dbm"] = transistors["two_tone_dbm"]
    for mode in MODES:
        figures[f"{mode}_1db_kind"] = (f"transistors by {transistors[f'{mode}_1db_kind']}, "
                                      f"model by {modelled[f'{mode}_1db_kind']}")
        figures[f"{mode}_sweep"] = "transistors " + ", ".join(
            f"{power:.2f} dBm {gain - small_signal[mode]:+.3f} dB" for power, gain in transistors[f"{mode}_taken"])
        figures[f"{mode}_model_sweep"] = "model " + ", ".join(
            f"{power:.2f} dBm {change:+.3f} dB" for power, change in zip(*modelled[f"{mode}_curve"]))
    figures["hg_iip3_side"] = f"transistors {transistors['hg_iip3_side']}, model {modelled['hg_iip3_side']}"
    return figures


def main(argv=None):
    args = standalone_parser("python3 -m lna.linearity").parse_args(argv)
    return report("linearity testbench",
                  lambda: bench_linearity(Run("linearity", args.corner, args.dir, args.coil, args.netlist)))


if __name__ == "__main__":
    sys.exit(main())
