"""Records too long for CI, made with the model at one corner on the extracted core, each beside the
transistors where a transistor run is short enough to make:

    compression   gain against available power in both modes, model and transistors
    intercept     high-gain IIP3 of the transistors at each tone spacing, and the model's
    bias          high-gain IIP3 against the bias code at the trimmed frequency code (model)
    codes         gain at 2.44 GHz and the peak over every frequency code, model and transistors

python3 -m lna.sweeps NAME --corner tt --netlist build/extracted/lna_core.spice [--out build/sweeps]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from lna import linearity, measure, modelfit
from lna.bench import F_CENTRE, ROOT, BenchError, Run
from lna.model import (SWINGS_IN_SMALL_V, SWINGS_OUT_SMALL_V, TWO_TONE_DBM, compression, extract, reference,
                       run_model)

# each mode's sweep ends at its absolute maximum input
POWERS_DBM = {"hg": (-40, -34, -30, -27, -24, -21, -18, -15, -12, -10),
              "lg": (-30, -24, -20, -15, -10, -6, -3, -1)}
# tone spacings for the intercept, each read over one period of the spacing after 25 ns
SPACINGS_HZ = (10e6, 20e6, 40e6)
SETTLE_S = 25e-9


def folder(args, name, *parts):
    return Path(args.out) / f"{name}.{args.corner}" / "_".join(parts)


def sweep_compression(args):
    run = Run("model", args.corner, folder(args, "compression", "model"), netlist=args.netlist)
    transistors = reference(run)
    codes = {key: transistors[key] for key in ("freq_code", "bias_code")}
    params = extract(run, codes)
    measured = Run("linearity", args.corner, folder(args, "compression", "transistors"), netlist=args.netlist)
    lines = [f"# compression at {args.corner}, F {codes['freq_code']}, B {codes['bias_code']}, extracted core",
             "mode pin_dbm gain_model_db gain_transistors_db"]
    summary = []
    for mode in ("hg", "lg"):
        model = compression(run, params, mode, POWERS_DBM[mode])
        powers = model["one_tone"][0]
        gains = []
        for power in powers:
            time, vd, emf = linearity.transistor_trace(measured, codes, mode, power, [F_CENTRE])
            gains.append(linearity.tone_gain(time, vd, emf, linearity.ONE_WINDOW_S[mode])[0])
        lines += [f"{mode} {power:g} {gain:.3f} {other:.3f}"
                  for power, gain, other in zip(powers, model["one_tone"][1], gains)]
        small = transistors[f"gain_{mode}_db"]
        try:
            point, kind = modelfit.one_db_point_dbm(powers, gains, small)
            own = f"{point:.2f} dBm ({kind})"
        except measure.MeasureError as error:
            own = f"not reached ({error})"
        point, kind = modelfit.one_db_point(dict(zip(powers, model["one_tone"][1])), model["gain_db"], powers[-1])
        summary.append(f"# {mode}: model 1 dB point {point:.2f} dBm ({kind}); "
                       f"transistors {own}")
    return lines + summary


def sweep_intercept(args):
    """The transistors' high-gain IIP3 at each tone spacing about 2.44 GHz, beside the model's at the
    testbench's spacing."""
    run = Run("model", args.corner, folder(args, "intercept", "model"), netlist=args.netlist)
    transistors = reference(run)
    codes = {key: transistors[key] for key in ("freq_code", "bias_code")}
    model = run_model(run, extract(run, codes), "hg", two_dbm=TWO_TONE_DBM)
    lines = [f"# high-gain IIP3 against tone spacing at {args.corner}, F {codes['freq_code']}, "
             f"B {codes['bias_code']}, tones at {TWO_TONE_DBM[0]:g} and {TWO_TONE_DBM[1]:g} dBm, extracted core",
             "spacing_mhz iip3_dbm side im3_slope"]
    for spacing in SPACINGS_HZ:
        tones = (F_CENTRE - spacing / 2, F_CENTRE + spacing / 2)
        window = (SETTLE_S, SETTLE_S + 1 / spacing)
        measured = Run("linearity", args.corner, folder(args, "intercept", f"{spacing / 1e6:g}MHz"),
                       netlist=args.netlist)
        traces = [linearity.transistor_trace(measured, codes, "hg", power, tones, stop=window[1])[:2]
                  for power in TWO_TONE_DBM]
        powers = linearity.two_tone_powers(traces, TWO_TONE_DBM, window=window, freqs=tones)
        slope = min(powers[f"im3_{side}"][1] - powers[f"im3_{side}"][0] for side in ("low", "high")) / (
            TWO_TONE_DBM[1] - TWO_TONE_DBM[0])
        iip3, side = linearity.intercept(TWO_TONE_DBM, powers)
        lines.append(f"{spacing / 1e6:g} {iip3:.2f} {side} {slope:.2f}")
    lines.append(f"# model at {linearity.TWO_TONE_HZ[1] - linearity.TWO_TONE_HZ[0]:.3g} Hz spacing: "
                 f"{model['iip3_dbm']:.2f} dBm ({model['iip3_side']} side)")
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
        params = extract(run, codes, swings_in=SWINGS_IN_SMALL_V, swings_out=SWINGS_OUT_SMALL_V)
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
