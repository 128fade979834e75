"""Runs that back the design review: input network, coupling ratio in both modes, stability states,
common-mode stability against the ground inductance.

python3 -m lna.review input|modes|states|ground --corner CORNER
"""

import argparse
import sys

import numpy as np

from lna import measure
from lna.bench import (CM_BAND_HZ, DIFF_BAND_HZ, F_CENTRE, GROUNDS_NH, KIT_CORNERS, BenchError, Run,
                       bench_stability, stability_states, trim_summary)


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
    """The stability run, then the extreme codes state by state: worst mu of each mode and worst abs(Sdd22)."""
    points = [0.1e9, 1e9, 2.44e9, 4e9, 7e9, 10e9, 15e9, 20e9]

    def report(state, freq, s, figures):
        fcode, bcode, mode = state
        if fcode not in (0, 15) or bcode not in (0, 7):
            return
        sdd, scc = measure.mixed_mode(s)
        mu = measure.mu_factor(sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1])
        mu_cm = measure.mu_factor(scc[:, 0, 0], scc[:, 0, 1], scc[:, 1, 0], scc[:, 1, 1])
        print(f"# F {fcode:2d} B {bcode} {'hg' if mode else 'lg'}: mu_min {figures['mu_min']:.3f} at "
              f"{figures['f_mu_min_hz'] / 1e6:.0f} MHz, mu_cm_min {figures['mu_cm_min']:.3f} at "
              f"{figures['f_mu_cm_min_hz'] / 1e6:.0f} MHz, max abs(Sdd22) {figures['sdd22_max']:.3f}")
        row = " ".join(f"{f / 1e9:g}G {np.interp(f, freq, mu):.3f}/{np.interp(f, freq, mu_cm):.3f}"
                       for f in points)
        print(f"#   mu/mu_cm: {row}")

    return bench_stability(run, report)


def review_ground(run):
    """Least common-mode and differential mu at the extreme codes, for each inductance of the ground paddle."""
    run.simulate("ground")
    figures = {}
    for ground in GROUNDS_NH:
        label = f"{ground:g}n"
        states = [(fcode, bcode, mode) for fcode in (0, 15) for bcode in (0, 7) for mode in (1, 0)]
        cases = []
        for (fcode, bcode, mode), freq, s in stability_states(run, states, f"ground{label}"):
            case = measure.four_port_stability(freq, s, DIFF_BAND_HZ, CM_BAND_HZ)
            case.update(state=f"F {fcode} B {bcode} {'hg' if mode else 'lg'}")
            cases.append(case)
        common = measure.least(cases, "mu_cm_min")
        differential = measure.least(cases, "mu_min")
        print(f"# ground {ground:g} nH: mu_cm_min {common['mu_cm_min']:.3f} at "
              f"{common['f_mu_cm_min_hz'] / 1e6:.0f} MHz ({common['state']}), mu_min "
              f"{differential['mu_min']:.3f} at {differential['f_mu_min_hz'] / 1e6:.0f} MHz "
              f"({differential['state']})")
        key = label.replace(".", "p")
        figures[f"mu_cm_min_{key}h"] = common["mu_cm_min"]
        figures[f"mu_min_{key}h"] = differential["mu_min"]
    return figures


REVIEWS = {"input": review_input, "modes": review_modes, "states": review_states, "ground": review_ground}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.review")
    parser.add_argument("review", choices=sorted(REVIEWS))
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS), default="tt")
    parser.add_argument("--coil", default="coil", choices=["coil", "coil_series"])
    parser.add_argument("--netlist", help="extracted lna_core to simulate in place of the schematic")
    args = parser.parse_args(argv)
    name = {"states": "stability"}.get(args.review, args.review)
    try:
        run = Run(name, args.corner, coil=args.coil, netlist=args.netlist)
        figures = REVIEWS[args.review](run)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"review {args.review} failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if not isinstance(value, str) else f"# {key}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
