"""Records too long for CI, made with the model at one corner on the extracted core, each beside the
transistors where a transistor run is short enough to make:

    compression   gain against available power in both modes, model and transistors
    intercept     high-gain IIP3 from two tones, model and transistors
    bias          high-gain IIP3 against the bias code at the trimmed frequency code (model)
    codes         gain at 2.44 GHz and the peak over every frequency code, model and transistors

python3 -m lna.sweeps NAME --corner tt --netlist build/extracted/lna_core.spice [--out build/sweeps]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from lna import measure, modelfit
from lna.bench import F_CENTRE, ROOT, BenchError, Run
from lna.model import (FIXED_CODES, SWINGS_IN_SMALL_V, SWINGS_OUT_V, TWO_STEP_S, TWO_STOP_S, TWO_TONE_DBM,
                       TWO_TONE_HZ, _list, compression, extract, reference, run_model, tone_gain_db,
                       two_tone_sweep)

# wider forced sines, so that high gain can be followed past its 1 dB point
SWINGS_OUT_WIDE_V = {1: SWINGS_OUT_V[1] + (0.7, 1.0, 1.4, 2.0, 2.6, 3.4), 0: SWINGS_OUT_V[0]}
# each mode's sweep ends at its absolute maximum input
POWERS_DBM = {"hg": (-40, -34, -30, -27, -24, -21, -18, -15, -12, -10),
              "lg": (-30, -24, -20, -15, -10, -6, -3, -1)}
TRANSISTOR_STEP_S = 5e-12
TRANSISTOR_STOP_S = 60e-9
TRANSISTOR_WINDOW_S = (45e-9, 60e-9)


def folder(args, name, *parts):
    return Path(args.out) / f"{name}.{args.corner}" / "_".join(parts)


def transistor_run(args, name, codes, mode, emfs, tones):
    """The transistors at the given codes over a sweep of one tone or two (benches/compression.cir)."""
    run = Run("compression", args.corner, folder(args, name, "transistors", mode), netlist=args.netlist)
    second = f"alter @vsecond[sin] = [ 0 $emf {tones[1]:g} ]" if len(tones) > 1 else ""
    step, stop = (TRANSISTOR_STEP_S, TRANSISTOR_STOP_S) if len(tones) == 1 else (TWO_STEP_S, TWO_STOP_S)
    # third-order products sit 50 to 80 dB under two tones, below the default tolerances' error
    options = ".options reltol=1e-5" if len(tones) > 1 else ""
    run.extra.update({"TRIM": FIXED_CODES.format(**codes), "MODES": str(int(mode == "hg")), "EMFS": _list(emfs),
                      "OPTIONS": options,
                      "FIRST": f"{tones[0]:g}", "SECOND": second, "TSTEP": f"{step:g}", "TSTOP": f"{stop:g}"})
    run.simulate("compression")
    return run


def transistor_compression(args, codes, mode, powers):
    """The transistors' gain over the same one-tone sweep."""
    emfs = [modelfit.emf_amplitude_v(power) for power in powers]
    run = transistor_run(args, "compression", codes, mode, emfs, [F_CENTRE])
    gains = []
    for emf in emfs:
        data = measure.read_wrdata(run.file(f"compression_m{int(mode == 'hg')}_{emf:.6g}.txt"), real=["time", "vd"])
        gains.append(tone_gain_db(data, [F_CENTRE, 3 * F_CENTRE], emf, TRANSISTOR_WINDOW_S)[F_CENTRE])
    return gains


def sweep_compression(args):
    run = Run("model", args.corner, folder(args, "compression", "model"), netlist=args.netlist)
    transistors = reference(run)
    codes = {key: transistors[key] for key in ("freq_code", "bias_code")}
    params = extract(run, codes, swings_out=SWINGS_OUT_WIDE_V)
    lines = [f"# compression at {args.corner}, F {codes['freq_code']}, B {codes['bias_code']}, extracted core",
             "mode pin_dbm gain_model_db gain_transistors_db"]
    summary = []
    for mode in ("hg", "lg"):
        model = compression(run, params, mode, POWERS_DBM[mode])
        powers = model["one_tone"][0]
        measured = transistor_compression(args, codes, mode, powers)
        lines += [f"{mode} {power:g} {gain:.3f} {other:.3f}"
                  for power, gain, other in zip(powers, model["one_tone"][1], measured)]
        small = measured[0]
        try:
            point, kind = modelfit.one_db_point_dbm(powers, measured, small)
            own = f"{point:.2f} dBm ({kind})"
        except measure.MeasureError as error:
            own = f"not reached ({error})"
        summary.append(f"# {mode}: model 1 dB point {model['one_db_dbm']:.2f} dBm ({model['one_db_kind']}, "
                       f"passes {', '.join(f'{value:.2f}' for value in model['passes'])}); transistors {own}")
    return lines + summary


def sweep_intercept(args):
    run = Run("model", args.corner, folder(args, "intercept", "model"), netlist=args.netlist)
    transistors = reference(run)
    codes = {key: transistors[key] for key in ("freq_code", "bias_code")}
    params = extract(run, codes)
    model = run_model(run, params, "hg", two_dbm=TWO_TONE_DBM)
    emfs = [modelfit.emf_amplitude_v(power) for power in TWO_TONE_DBM]
    measured = transistor_run(args, "intercept", codes, "hg", emfs, TWO_TONE_HZ)
    sweep = two_tone_sweep([measured.file(f"compression_m1_{emf:.6g}.txt") for emf in emfs], TWO_TONE_DBM)
    low, high = TWO_TONE_HZ
    lines = [f"# high-gain two tones at {low / 1e9:g} and {high / 1e9:g} GHz, {args.corner}, "
             f"F {codes['freq_code']}, B {codes['bias_code']}, extracted core",
             "pin_dbm fund_low_dbm im3_low_dbm fund_high_dbm im3_high_dbm (transistors)"]
    columns = ("fund_low", "im3_low", "fund_high", "im3_high")
    lines += [f"{power:g} " + " ".join(f"{sweep[name][index]:.2f}" for name in columns)
              for index, power in enumerate(TWO_TONE_DBM)]
    iip3, side = sweep["iip3"]
    lines.append(f"# IIP3: model {model['iip3_dbm']:.2f} dBm ({model['iip3_side']} side), "
                 f"transistors {iip3:.2f} dBm ({side} side)")
    return lines


def code_sweep(args, name, key, codes, heading, columns, row):
    """One line a code at the other code that the trim picks, each from its own runs."""
    base = Run("model", args.corner, folder(args, name, "trim"), netlist=args.netlist)
    trimmed = reference(base)
    fixed = "bias_code" if key == "freq_code" else "freq_code"
    lines = [f"# {heading} at {args.corner}, {fixed} {trimmed[fixed]}, extracted core", columns]
    for code in codes:
        values = {key: code, fixed: trimmed[fixed]}
        run = Run("model", args.corner, folder(args, name, f"{key}_{code}"), netlist=args.netlist)
        lines.append(f"{code} " + row(run, values, reference(run, values)))
    return lines


def sweep_bias(args):
    def row(run, codes, transistors):
        high = run_model(run, extract(run, codes), "hg", two_dbm=TWO_TONE_DBM)
        return f"{transistors['gain_hg_db']:.3f} {high['gain_db']:.3f} {high['iip3_dbm']:.2f}"

    return code_sweep(args, "bias", "bias_code", range(8), "high-gain IIP3 against the bias code",
                      "bias_code gain_transistors_db gain_model_db iip3_model_dbm", row)


def peak(response):
    index = int(np.argmax(response["gain_db"]))
    return response["frequency"][index] / 1e6, response["gain_db"][index]


def sweep_codes(args):
    def row(run, codes, transistors):
        params = extract(run, codes, swings_in=SWINGS_IN_SMALL_V, swings_out={1: SWINGS_OUT_V[1], 0: (0.1, 0.4, 0.7)})
        high = run_model(run, params, "hg")
        return (f"{transistors['gain_hg_db']:.3f} {high['gain_db']:.3f} "
                f"{peak(transistors['response_hg'])[0]:.0f} {peak(high['response'])[0]:.0f}")

    return code_sweep(args, "codes", "freq_code", range(16), "response over every frequency code",
                      "freq_code gain_2440_transistors_db gain_2440_model_db peak_transistors_mhz peak_model_mhz",
                      row)


SWEEPS = {"compression": sweep_compression, "intercept": sweep_intercept, "bias": sweep_bias,
          "codes": sweep_codes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.sweeps")
    parser.add_argument("name", choices=sorted(SWEEPS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "lna_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sweeps"))
    args = parser.parse_args(argv)
    try:
        lines = SWEEPS[args.name](args)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"{args.name} sweep failed: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    path = Path(args.out) / f"{args.name}_{args.corner}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
