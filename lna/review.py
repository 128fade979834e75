"""Runs that back the design review: input network, coupling ratio in both modes, stability states.

python3 -m lna.review input|modes|states --corner CORNER
"""

import argparse
import sys

import numpy as np

from lna import measure
from lna.bench import F_CENTRE, KIT_CORNERS, BenchError, Run, bench_stability, read_state, trim_summary


def review_input(run):
    run.simulate("input_network")
    data = measure.read_wrdata(run.file("input_network.txt"), real=["frequency", "z_re", "z_im"])
    z_re = float(measure.interp_at(data["frequency"], data["z_re"], F_CENTRE))
    z_im = float(measure.interp_at(data["frequency"], data["z_im"], F_CENTRE))
    return {"source_re_ohm": z_re, "source_im_ohm": z_im}


def review_modes(run):
    log = run.simulate("modes")
    figures = trim_summary(log)
    admittance = {}
    for mode, label in ((1, "hg"), (0, "lg")):
        data = measure.read_wrdata(run.file(f"modes_m{mode}.txt"),
                                   real=["frequency", "ratio_re", "ratio_im", "y_re", "y_im"])
        freq = data["frequency"]
        ratio = complex(measure.interp_at(freq, data["ratio_re"], F_CENTRE),
                        measure.interp_at(freq, data["ratio_im"], F_CENTRE))
        port = complex(measure.interp_at(freq, data["y_re"], F_CENTRE),
                       measure.interp_at(freq, data["y_im"], F_CENTRE))
        admittance[label] = port
        figures[f"vg_over_vs_{label}"] = abs(ratio)
        figures[f"vg_over_vs_phase_{label}_deg"] = float(np.degrees(np.angle(ratio)))
        figures[f"port_g_{label}_ms"] = port.real * 1e3
        figures[f"port_b_{label}_ms"] = port.imag * 1e3
    figures["admittance_shift_pct"] = 100 * abs(admittance["hg"] - admittance["lg"]) / abs(admittance["hg"])
    return figures


def review_states(run):
    """The stability run, then the extreme codes state by state: worst mu, where, and worst abs(S22)."""
    figures = bench_stability(run)
    for fcode in (0, 15):
        for bcode in (0, 7):
            for mode, label in ((1, "hg"), (0, "lg")):
                freq, sparams = read_state(run, fcode, bcode, mode)
                mu = measure.mu_factor(sparams["s_1_1"], sparams["s_1_2"], sparams["s_2_1"], sparams["s_2_2"])
                s22 = np.abs(sparams["s_2_2"])
                mu_min, f_min = measure.worst_mu(freq, mu)
                print(f"# F {fcode:2d} B {bcode} {label}: mu_min {mu_min:.3f} at {f_min / 1e6:.0f} MHz, "
                      f"max abs(S22) {np.max(s22):.3f}")
                points = [0.1e9, 1e9, 2.44e9, 4e9, 7e9, 10e9]
                row = " ".join(f"{f / 1e9:g}G {np.interp(f, freq, mu):.3f}/{np.interp(f, freq, s22):.3f}"
                               for f in points)
                print(f"#   mu/abs(S22): {row}")
    return figures


REVIEWS = {"input": review_input, "modes": review_modes, "states": review_states}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.review")
    parser.add_argument("review", choices=sorted(REVIEWS))
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS), default="tt")
    parser.add_argument("--coil", default="coil", choices=["coil", "coil_series"])
    args = parser.parse_args(argv)
    name = "stability" if args.review == "states" else args.review
    try:
        run = Run(name, args.corner, coil=args.coil)
        figures = REVIEWS[args.review](run)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"review {args.review} failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if not isinstance(value, str) else f"# {key}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
