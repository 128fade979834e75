"""Model testbench: model/lna.va takes every parameter from runs of the core that the rows simulate,
at the codes that the trim picks, then runs in the testbench environment in place of the core and
its coil.

Under signoff it reads SIGNOFF_HEADER and SIGNOFF_NETLIST; outside, give --corner and --netlist.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from lna import measure, modelfit
from lna.bench import F_CENTRE, ROOT, BenchError, Run, show, standalone_parser, trim_summary

OSDI = ROOT / "build" / "model" / "lna.osdi"

# admittances over the trim sweep's band, the resonator fitted over the pass band
AC_POINTS, AC_START_HZ, AC_STOP_HZ = 51, 2.2e9, 2.7e9
RESONATOR_BAND_HZ = (2.34e9, 2.54e9)
OMEGA = 2 * math.pi * F_CENTRE

# forced sines for the cubic terms, differential amplitudes in volts; a cubic is local, so the
# intercept's terms come from the small swings, and each drive of a compression sweep takes the
# describing function at its own swings out to the 1 dB points. The Q-enhancement pair's tail runs
# in weak inversion and is switched through by 0.1 V at the drains, so the drains' small swings
# start at 10 mV
SWINGS_IN_SMALL_V = (0.02, 0.05, 0.08, 0.11, 0.14)
SWINGS_IN_LARGE_V = (0.25, 0.4, 0.6, 0.8, 1.1, 1.6, 2.2)
SWINGS_OUT_SMALL_V = {1: (0.01, 0.02, 0.03, 0.05, 0.1), 0: (0.02, 0.05, 0.1, 0.2)}
SWINGS_OUT_V = {1: SWINGS_OUT_SMALL_V[1] + (0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.6, 3.4),
                0: SWINGS_OUT_SMALL_V[0] + (0.4, 0.7, 1.0, 1.4, 2.0, 2.6, 3.4)}
SWING_STEP_S = 4e-12
SWING_STOP_S = 3.075e-9
SWING_WINDOW_S = (1.23e-9, 3.075e-9)

# model transients: one tone for compression, two for the intercept, the two as the linearity
# testbench drives the transistors: 40 MHz apart, so a 25 ns window tells them apart, at -51 and
# -45 dBm a tone, where the transistors' third-order products still rise 3 dB/dB
ONE_STEP_S = 5e-12
ONE_TONE_DBM = (-30, -24, -20, -17, -14, -11, -8, -5, -2, 0, 2, 4, 7, 10)
PASSES = 10
PASS_TOLERANCE_DB = 0.02
ONE_STOP_S = 24e-9
ONE_WINDOW_S = (16e-9, 24e-9)
TWO_STEP_S = 5e-12
TWO_TONE_HZ = (2.42e9, 2.46e9)
TWO_TONE_DBM = (-51, -45)
TWO_STOP_S = 50e-9
TWO_WINDOW_S = (25e-9, 50e-9)

PORTS = ("r", "s", "o")

PARAMETER_FILE = "model_parameters.json"


def _list(values):
    return " ".join(f"{value:.6g}" for value in values)


# transistors

FIXED_CODES = """setplot const
let fcode = {freq_code}
let bcode = {bias_code}
let hgmode = 1
@CODES@
"""


def reference(run, codes=None):
    """Transistor gain in both modes and noise, after trim or at the given codes."""
    if codes:
        run.extra["TRIM"] = FIXED_CODES.format(**codes)
    log = run.simulate("model_reference")
    figures = dict(codes) if codes else trim_summary(log)
    for mode, name in ((1, "hg"), (0, "lg")):
        data = measure.read_wrdata(run.file(f"reference_m{mode}.txt"), real=["frequency", "gain_db"])
        figures[f"gain_{name}_db"] = float(measure.interp_at(data["frequency"], data["gain_db"], F_CENTRE))
        figures[f"response_{name}"] = data
    noise = measure.read_wrdata(run.file("reference_nf.txt"), real=["frequency", "inoise_spectrum"])
    figures["nf_2440_db"] = float(measure.interp_at(
        noise["frequency"], measure.noise_figure_db(noise["inoise_spectrum"]), F_CENTRE))
    return figures


# parameters

def admittances(run, mode):
    """Differential admittance matrix of the core with its coil (ports RF, S, OUT) against frequency,
    and the coil's own admittance across its ends."""
    names = ["i(vrp)", "i(vrn)", "i(vsp)", "i(vsn)", "i(vop)", "i(von)", "i(vcp)", "i(vcn)"]
    columns = []
    for port in PORTS:
        data = measure.read_wrdata(run.file(f"admittance_m{mode}_{port}.txt"), real=["frequency"], complex=names)
        freq = data["frequency"]
        # a port source's current leaves the core, and each port is driven 1 V differentially
        columns.append([(data[names[2 * k + 1]] - data[names[2 * k]]) / 2 for k in range(3)])
    y = np.moveaxis(np.array(columns), 0, 1)
    coil = (data["i(vcn)"] - data["i(vcp)"]) / 2
    return freq, np.moveaxis(y, -1, 0), coil


def at_centre(freq, values):
    return complex(np.interp(F_CENTRE, freq, values.real) + 1j * np.interp(F_CENTRE, freq, values.imag))


def conductance_and_capacitance(y):
    return y.real, y.imag / OMEGA


def linear_parameters(freq, y):
    """Cs, the RF pins, the pair's two-port and the resonator from the admittance matrix."""
    centre = {(row, column): at_centre(freq, y[:, row, column]) for row in range(3) for column in range(3)}
    y_cs = -centre[(0, 1)]
    params = {}
    params["gcs"], params["ccs"] = conductance_and_capacitance(y_cs)
    params["grf"], params["crf"] = conductance_and_capacitance(centre[(0, 0)] - y_cs)
    params["g11"], params["c11"] = conductance_and_capacitance(centre[(1, 1)] - y_cs)
    params["g12"], params["c12"] = conductance_and_capacitance(centre[(1, 2)])
    params["g21"], params["c21"] = conductance_and_capacitance(centre[(2, 1)])
    band = (freq >= RESONATOR_BAND_HZ[0]) & (freq <= RESONATOR_BAND_HZ[1])
    tank = modelfit.fit_parallel_rlc(freq[band], y[band, 2, 2])
    params.update(l=tank["l"], c=tank["c"], g=tank["g"])
    params["resonator_misfit"] = tank["misfit"]
    params["feedthrough"] = max(abs(centre[(0, 2)]), abs(centre[(2, 0)])) / abs(centre[(2, 1)])
    return params


def shunt_parameters(freq, y_high, y_low):
    shunt = at_centre(freq, y_low[:, 2, 2] - y_high[:, 2, 2])
    gsh, csh = conductance_and_capacitance(shunt)
    return {"gsh": gsh, "csh": csh}


def noise_parameters(run):
    """Port noise densities at 2.44 GHz, with the correlated part put on one shared source.

    The cross-spectrum of the two short-circuit currents comes from two more outputs, their
    sum and the sources' current plus the drains' turned by -90 degrees.
    """
    psd = {}
    for name in ("nis", "nio", "nix", "niy"):
        data = measure.read_wrdata(run.file(f"noise_{name}.txt"), real=["frequency", "psd"])
        psd[name] = float(data["psd"][0])
    if psd["nis"] <= 0 or psd["nio"] <= 0:
        raise BenchError(f"short-circuit noise is not positive: {psd}")
    cross = complex(psd["nix"] - psd["nis"] - psd["nio"], psd["nis"] + psd["nio"] - psd["niy"]) / 2
    rho = abs(cross) / math.sqrt(psd["nis"] * psd["nio"])
    if rho > 1 + 1e-3:
        raise BenchError(f"noise correlation {rho:.4f} is above 1")
    rho = min(rho, 1.0)
    share = math.sqrt(rho * psd["nis"])
    drains = cross.conjugate() / share if share else 0j
    return {"noise_in": psd["nis"] * (1 - rho), "noise_out": psd["nio"] * (1 - rho),
            "channel_in": share, "channel_out": drains.real, "channel_out_q": drains.imag,
            "noise_correlation": rho, "noise_correlation_deg": math.degrees(math.atan2(cross.imag, cross.real))}


def swing_file(run, name):
    data = measure.read_wrdata(run.file(name), real=["time", "i(vsp)", "i(vsn)", "i(vop)", "i(von)"]
                               if name.startswith("swing_in") else ["time", "i(vop)", "i(von)"])
    return data


def fundamental(time, current, swing):
    """In-phase and whole fundamental of a port current per volt of a forced differential sine."""
    phasor = modelfit.phasors(time, current, [F_CENTRE], *SWING_WINDOW_S)[F_CENTRE]
    drive = -1j * swing
    return phasor / drive


def cubic_parameters(run, swings_in, swings_out):
    """Describing functions of the forced sines: the input conductance and the transfer at the
    sources, the output conductance in each mode at the drains, and the cubic terms at small swings."""
    swings = tuple(swings_in)
    input_ratio, transfer_ratio = [], []
    for swing in swings:
        data = swing_file(run, f"swing_in_{swing / 2:.6g}.txt")
        time = data["time"]
        i_in = (data["i(vsn)"] - data["i(vsp)"]) / 2
        i_out = (data["i(von)"] - data["i(vop)"]) / 2
        input_ratio.append(fundamental(time, i_in, swing).real)
        transfer_ratio.append(abs(fundamental(time, i_out, swing)))
    described = {"input": (swings, input_ratio), "transfer": (swings, transfer_ratio)}
    for mode in (1, 0):
        ratio = []
        for swing in swings_out[mode]:
            data = swing_file(run, f"swing_out_m{mode}_{swing / 2:.6g}.txt")
            i_out = (data["i(von)"] - data["i(vop)"]) / 2
            ratio.append(fundamental(data["time"], i_out, swing))
        described[f"output_m{mode}"] = (tuple(swings_out[mode]), [value.real for value in ratio])
        described[f"capacitance_m{mode}"] = (tuple(swings_out[mode]), [value.imag / OMEGA for value in ratio])

    # each port's cubic and its describing function's own zero-swing value from the small swings;
    # the transient's conductance at the drains sits about 1% above the ac one in high gain, so the
    # secants are taken from the transient's own value
    fits = {}
    for name, (amplitudes, ratio), small_swings, order in (
            ("input", described["input"], SWINGS_IN_SMALL_V, 5),
            ("transfer", described["transfer"], SWINGS_IN_SMALL_V, 5),
            ("output_m1", described["output_m1"], SWINGS_OUT_SMALL_V[1], 5),
            ("output_m0", described["output_m0"], SWINGS_OUT_SMALL_V[0], 3),
            ("capacitance_m1", described["capacitance_m1"], SWINGS_OUT_SMALL_V[1], 5),
            ("capacitance_m0", described["capacitance_m0"], SWINGS_OUT_SMALL_V[0], 3)):
        picked = [index for index, swing in enumerate(amplitudes) if swing in small_swings]
        if len(picked) != len(small_swings):
            raise BenchError(f"the {name} forced sines lack some of the small swings {small_swings}")
        fits[name] = modelfit.odd_describing_fit([amplitudes[index] for index in picked],
                                                 [ratio[index] for index in picked], order=order)
    return {"g3in": fits["input"]["g3"], "k3": fits["transfer"]["g3"] / fits["transfer"]["g1"],
            "g3n": fits["output_m1"]["g3"], "c3n": fits["capacitance_m1"]["g3"], "g3sh": 0.0, "c3sh": 0.0,
            "describing": described,
            "baseline": {name: fit["g1"] for name, fit in fits.items()}}


def cubic_at(params, swing_in, swing_out, mode=0):
    """Cubic terms whose describing functions pass through the ports' own at the given swings, in
    the given mode, or None where a swing lies beyond the forced sines."""
    described = params["describing"]
    small = params["baseline"]
    output = f"output_m{mode}"
    if swing_in > described["input"][0][-1] or swing_out > described[output][0][-1]:
        return None
    cubic = {"g3in": modelfit.secant_cubic(*described["input"], small["input"], swing_in),
             "k3": modelfit.secant_cubic(*described["transfer"], small["transfer"], swing_in) / small["transfer"]}
    g3 = modelfit.secant_cubic(*described[output], small[output], swing_out)
    c3 = modelfit.secant_cubic(*described[f"capacitance_m{mode}"], small[f"capacitance_m{mode}"], swing_out)
    if mode:
        cubic.update(g3n=g3, c3n=c3)
    else:
        cubic.update(g3sh=g3 - params["g3n"], c3sh=c3 - params["c3n"])
    return cubic


def extract(run, codes, swings_in=SWINGS_IN_SMALL_V + SWINGS_IN_LARGE_V, swings_out=SWINGS_OUT_V):
    """Every parameter at the given codes; the swings must hold the small ones of the defaults."""
    run.extra.update({
        "FCODE": str(codes["freq_code"]), "BCODE": str(codes["bias_code"]),
        "POINTS": str(AC_POINTS), "FSTART": f"{AC_START_HZ:g}", "FSTOP": f"{AC_STOP_HZ:g}",
        "TSTOP": f"{SWING_STOP_S:g}", "SWINGSTEP": f"{SWING_STEP_S:g}",
        "SWINGSIN": _list(swing / 2 for swing in swings_in),
        "SWINGSHG": _list(swing / 2 for swing in swings_out[1]),
        "SWINGSLG": _list(swing / 2 for swing in swings_out[0]),
    })
    run.simulate("model_extract")
    freq, y_high, coil = admittances(run, 1)
    freq_low, y_low, _ = admittances(run, 0)
    if not np.array_equal(freq, freq_low):
        raise BenchError("the two modes were swept on different grids")
    params = linear_parameters(freq, y_high)
    # the halves' series loss in parallel, from the coil's differential impedance
    params["rtap"] = (1 / at_centre(freq, coil)).real / 4
    params.update(shunt_parameters(freq, y_high, y_low))
    params.update(noise_parameters(run))
    params.update(cubic_parameters(run, swings_in, swings_out))
    return params


# model

MODEL_KEYS = ("gcs", "ccs", "grf", "crf", "g11", "c11", "g12", "c12", "g21", "c21", "k3", "g3in",
              "l", "c", "g", "g3n", "c3n", "rtap", "gsh", "csh", "g3sh", "c3sh", "noise_in", "noise_out", "channel_in", "channel_out", "channel_out_q")


PARAMETER_UNITS = {
    "gcs": "S", "ccs": "F", "grf": "S", "crf": "F", "g11": "S", "c11": "F", "g12": "S", "c12": "F",
    "g21": "S", "c21": "F", "k3": "1/V^2", "g3in": "A/V^3", "l": "H", "c": "F", "g": "S", "g3n": "A/V^3", "c3n": "F/V^2",
    "rtap": "ohm", "gsh": "S", "csh": "F", "g3sh": "A/V^3", "c3sh": "F/V^2", "noise_in": "A^2/Hz", "noise_out": "A^2/Hz",
    "channel_in": "A/sqrt(Hz)", "channel_out": "A/sqrt(Hz)", "channel_out_q": "A/sqrt(Hz)",
}


def parameter_set(params, codes, corner, netlist):
    """The parameters that the cards carry, as a record for the datasheet's table."""
    return {"corner": corner, "netlist": netlist, "freq_code": int(codes["freq_code"]),
            "bias_code": int(codes["bias_code"]), "cards": {"lna_hg": {"hg": 1}, "lna_lg": {"hg": 0}},
            "parameters": [{"name": key, "value": float(params[key]), "unit": PARAMETER_UNITS[key]}
                           for key in MODEL_KEYS]}


def cards(params):
    values = " ".join(f"{key}={params[key]:.9g}" for key in MODEL_KEYS)
    return (f".model lna_hg lna_model hg=1 {values}\n"
            f".model lna_lg lna_model hg=0 {values}\n")


def two_tone_powers(traces, powers_dbm, window=TWO_WINDOW_S, freqs=TWO_TONE_HZ):
    """Output power of each tone and third-order product, as available input power plus gain, for
    one trace (time, vd) an input power."""
    low, high = freqs
    bins = {"fund_low": low, "im3_low": 2 * low - high, "fund_high": high, "im3_high": 2 * high - low}
    result = {name: [] for name in bins}
    for (time, vd), power in zip(traces, powers_dbm, strict=True):
        emf = float(modelfit.emf_amplitude_v(power))
        tones = modelfit.phasors(time, vd, list(bins.values()), *window)
        for name, freq in bins.items():
            result[name].append(power + 20 * math.log10(max(abs(tones[freq]), 1e-30) / (emf / 2)))
    return result


def two_tone_sweep(paths, powers):
    """Output power of each tone and third-order product over a two-tone sweep, one trace a power,
    and the worse side's IIP3."""
    traces = []
    for path in paths:
        data = measure.read_wrdata(path, real=["time", "vd"])
        traces.append((data["time"], data["vd"]))
    sweep = two_tone_powers(traces, powers)
    sweep["iip3"] = modelfit.worst_iip3(powers, sweep["fund_low"], sweep["im3_low"],
                                        sweep["fund_high"], sweep["im3_high"])
    return sweep


def one_tone_block(card, one, cubics):
    lines = []
    for emf, cubic in zip(one, cubics):
        # ngspice's altermod takes the first parameter of a line and drops the rest without a word
        lines += [f"altermod {card} {key}={value:.9g}" for key, value in (cubic or {}).items()]
        lines += [f"alter @vin[sin] = [ 0 {emf:.6g} 2.44G ]",
                  f"tran {ONE_STEP_S:g} {ONE_STOP_S:g} 0 {ONE_STEP_S:g}",
                  "let vd = v(outp) - v(outn)", "let vs = v(sp) - v(sn)",
                  f"wrdata one_{emf:.6g}.txt vd vs", "destroy all"]
    return "\n".join(lines)


def run_model(run, params, mode, one_dbm=(), two_dbm=(), cubics=None):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    run.file("cards.spice").write_text(cards(params))
    one = [modelfit.emf_amplitude_v(power) for power in one_dbm]
    cubics = cubics or [None] * len(one)
    two = [modelfit.emf_amplitude_v(power) for power in two_dbm]
    run.extra.update({
        "CARDS": str(run.file("cards.spice")), "CARD": f"lna_{mode}",
        "OSDI": f"pre_osdi {OSDI}", "STEPONE": f"{ONE_STEP_S:g}", "STEPTWO": f"{TWO_STEP_S:g}",
        "ONETONE": one_tone_block(f"lna_{mode}", one, cubics), "EMFSTWO": _list(two),
        "STOPTWO": f"{TWO_STOP_S:g}",
        "FLOW": f"{TWO_TONE_HZ[0]:g}", "FHIGH": f"{TWO_TONE_HZ[1]:g}",
    })
    run.simulate("model_run")
    gain = measure.read_wrdata(run.file("model_gain.txt"), real=["frequency", "gain_db", "sources_db"])
    noise = measure.read_wrdata(run.file("model_nf.txt"), real=["frequency", "inoise_spectrum"])
    result = {"gain_db": float(measure.interp_at(gain["frequency"], gain["gain_db"], F_CENTRE)),
              "sources_db": float(measure.interp_at(gain["frequency"], gain["sources_db"], F_CENTRE)),
              "response": gain,
              "nf_2440_db": float(measure.interp_at(noise["frequency"],
                                                    measure.noise_figure_db(noise["inoise_spectrum"]), F_CENTRE))}

    if one:
        gains, swing_in, swing_out = [], [], []
        for emf in one:
            data = measure.read_wrdata(run.file(f"one_{emf:.6g}.txt"), real=["time", "vd", "vs"])
            tones = {name: modelfit.phasors(data["time"], data[name], [F_CENTRE, 3 * F_CENTRE], *ONE_WINDOW_S)
                     for name in ("vd", "vs")}
            gains.append(20 * math.log10(abs(tones["vd"][F_CENTRE]) / (emf / 2)))
            swing_out.append(abs(tones["vd"][F_CENTRE]))
            swing_in.append(abs(tones["vs"][F_CENTRE]))
        result["one_tone"] = (np.array(one_dbm, dtype=float), np.array(gains))
        result["swings"] = (swing_in, swing_out)

    if two:
        result["two_tone"] = two_tone_sweep([run.file(f"two_{emf:.6g}.txt") for emf in two], two_dbm)
        result["iip3_dbm"], result["iip3_side"] = result["two_tone"]["iip3"]
    return result


def compression(run, params, mode="lg", powers=ONE_TONE_DBM):
    """One-tone sweep in which each drive takes the cubic terms that pass through the ports'
    describing functions at its own swings: first the linear swings, then the geometric mean of
    the last two passes' swings, until the gains of two passes agree. The sweep ends at the first
    drive whose swings lie beyond the forced sines."""
    number = int(mode == "hg")
    linear = run_model(run, params, mode)
    scale = {"in": 10 ** (linear["sources_db"] / 20) / 2, "out": 10 ** (linear["gain_db"] / 20) / 2}
    swings = [(scale["in"] * emf, scale["out"] * emf) for emf in map(modelfit.emf_amplitude_v, powers)]
    gains = None
    for _ in range(PASSES):
        cubics = [cubic_at(params, *swing, number) for swing in swings]
        # drives whose swings lie beyond the forced sines end the sweep
        count = next((index for index, cubic in enumerate(cubics) if cubic is None), len(cubics))
        result = run_model(run, params, mode, one_dbm=powers[:count], cubics=cubics[:count])
        if gains is not None and len(gains) == count:
            change = float(np.max(np.abs(result["one_tone"][1] - gains)))
            if change <= PASS_TOLERANCE_DB:
                result["gain_db"] = linear["gain_db"]
                return result
        gains = result["one_tone"][1]
        # the fixed point is approached from both sides, so each pass moves half way in log swing
        swings = [(math.sqrt(old[0] * new[0]), math.sqrt(old[1] * new[1]))
                  for old, new in zip(swings, zip(*result["swings"]))] + swings[count:]
    raise BenchError(f"the {mode} compression sweep did not settle within {PASS_TOLERANCE_DB} dB "
                     f"over {PASSES} passes")


def bench_model(run):
    transistors = reference(run)
    codes = {key: transistors[key] for key in ("freq_code", "bias_code")}
    # high gain is only read at small swings here, so its large forced sines are left out
    params = extract(run, codes, swings_out={1: SWINGS_OUT_SMALL_V[1], 0: SWINGS_OUT_V[0]})
    high = run_model(run, params, "hg", two_dbm=TWO_TONE_DBM)
    low = compression(run, params)
    low["one_db_dbm"], low["one_db_kind"] = modelfit.one_db_point(dict(zip(*low["one_tone"])), low["gain_db"],
                                                                  ONE_TONE_DBM[-1])

    figures = dict(codes)
    figures["gain_transistors_db"] = transistors["gain_hg_db"]
    figures["gain_model_db"] = high["gain_db"]
    figures["gain_err_db"] = modelfit.gain_error_db(high["gain_db"], transistors["gain_hg_db"])
    figures["lg_ip1db_dbm"] = low["one_db_dbm"]
    figures["lg_1db_kind"] = low["one_db_kind"]
    figures["hg_iip3_dbm"] = high["iip3_dbm"]
    figures["hg_iip3_side"] = high["iip3_side"]
    figures["nf_transistors_db"] = transistors["nf_2440_db"]
    figures["nf_model_db"] = high["nf_2440_db"]
    figures["drop_transistors_db"] = transistors["gain_hg_db"] - transistors["gain_lg_db"]
    figures["drop_model_db"] = high["gain_db"] - low["gain_db"]
    figures["gain_lg_transistors_db"] = transistors["gain_lg_db"]
    figures["gain_lg_model_db"] = low["gain_db"]
    for key in MODEL_KEYS + ("resonator_misfit", "feedthrough", "noise_correlation", "noise_correlation_deg"):
        figures[f"param_{key}"] = params[key]

    corner = run.corner or os.environ.get("SIGNOFF_CORNER", "")
    netlist = run.extracted or str(run.source_netlist)
    record = parameter_set(params, codes, corner, netlist)
    run.file(PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = standalone_parser("python3 -m lna.model")
    parser.add_argument("--parameters", help="also copy the parameter set (json) here")
    args = parser.parse_args(argv)
    try:
        run = Run("model", args.corner, args.dir, args.coil, args.netlist)
        figures = bench_model(run)
        if args.parameters:
            Path(args.parameters).parent.mkdir(parents=True, exist_ok=True)
            Path(args.parameters).write_text(run.file(PARAMETER_FILE).read_text())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model testbench failed: {error}", file=sys.stderr)
        return 1
    figures["hg_iip3_side"] = f"IIP3 taken from the {figures['hg_iip3_side']} third-order product"
    if figures["lg_1db_kind"] == "none":
        figures["lg_1db_kind"] = (f"the low-gain gain stays within 1 dB up to {ONE_TONE_DBM[-1]} dBm, the sweep's "
                                  f"top, which lg_ip1db_dbm gives")
    else:
        figures["lg_1db_kind"] = (f"the low-gain gain first moves 1 dB by {figures['lg_1db_kind']}; "
                                  f"lg_ip1db_dbm is that point, never above the 1 dB compression point")
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
