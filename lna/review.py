"""Runs that back the design review: input network, coupling ratio in both modes, stability states,
common-mode stability against the ground inductance, noise figure with the drawn gate resistances.

python3 -m lna.review input|modes|states|ground|gates --corner CORNER
"""

import argparse
import sys

import numpy as np

from lna import measure
from lna.bench import (CM_BAND_HZ, COILS, DIFF_BAND_HZ, F_CENTRE, GROUNDS_NH, KIT_CORNERS, ROOT, BenchError, Run,
                       bench_nf, bench_stability, stability_states, trim_summary)

# schematic instance of each RF device that the layout reports
GATE_DEVICES = {"XM1": "M1", "XM2": "M2", "XM1C": "M1C", "XM2C": "M2C", "XM3": "M3", "XM4": "M4"}
# resistance corner of Magic's tech file for each of the kit's resistor corners
RESISTANCE_CORNERS = {"nom": "nominal", "high": "res_high", "low": "res_low"}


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


def drawn_gate_ohms(corner):
    """Gate network of each RF device as drawn, at the kit corner's resistance corner."""
    sys.path.insert(0, str(ROOT / "layout"))
    import gdstk
    import lna_core

    resistance = RESISTANCE_CORNERS[KIT_CORNERS[corner][1]]
    lib = gdstk.Library()
    lna_core.GATES.clear()
    lna_core.core(lib)
    results = lna_core.gate_resistances(lib, (resistance,))
    return {instance: results[device][resistance] for instance, device in GATE_DEVICES.items()}


def with_gate_resistors(netlist, ohms):
    """The netlist with a resistor in series with the gate of each named instance."""
    lines = []
    found = {name: 0 for name in ohms}
    for line in netlist.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in ohms:
            if not ohms[name] >= 0:
                raise BenchError(f"no gate resistance of {ohms[name]} ohm for {name}")
            found[name] += 1
            if ohms[name] == 0:
                lines.append(line)
                continue
            gate = words[2]
            words[2] = f"{gate}_{name.lower()}"
            lines += [" ".join(words), f"R{name}G {gate} {words[2]} {ohms[name]:.6g}"]
        else:
            lines.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError(f"the netlist does not hold each of {', '.join(wrong)} exactly once")
    return "\n".join(lines) + "\n"


def review_gates(run, ohms):
    run.netlist.write_text(with_gate_resistors(run.netlist.read_text(), ohms))
    figures = bench_nf(run)
    for name, value in ohms.items():
        figures[f"rg_{name.lower()}_ohm"] = value
    return figures


def parse_ohms(pairs):
    ohms = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name.upper() not in GATE_DEVICES:
            raise ValueError(f"{name} is not one of {', '.join(GATE_DEVICES)}")
        ohms[name.upper()] = float(value)
    return ohms


REVIEWS = {"input": review_input, "modes": review_modes, "states": review_states, "ground": review_ground,
           "gates": review_gates}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.review")
    parser.add_argument("review", choices=sorted(REVIEWS))
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS), default="tt")
    parser.add_argument("--coil", default="lumped", choices=sorted(COILS))
    parser.add_argument("--netlist", help="extracted lna_core to simulate in place of the schematic")
    parser.add_argument("--ohm", action="append", default=[], metavar="XM1=OHM",
                        help="gates: a gate resistance in place of the drawn one (repeat for each device)")
    args = parser.parse_args(argv)
    name = {"states": "stability", "gates": "nf"}.get(args.review, args.review)
    try:
        if args.review == "gates":
            # the resistors go into the schematic, whose instance names the extraction does not keep
            if args.netlist:
                raise ValueError("gates runs on the schematic only")
            given = parse_ohms(args.ohm)
            ohms = {} if set(given) == set(GATE_DEVICES) else drawn_gate_ohms(args.corner)
            ohms.update(given)
            run = Run(name, args.corner, workdir=ROOT / "build" / "bench" / f"gates.{args.corner}", coil=args.coil)
            figures = review_gates(run, ohms)
        else:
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
