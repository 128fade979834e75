"""Datasheet curves from runs of the gain, s11, nf and stability testbenches on the extracted core at
the four corners. The stability deck is run only in the two states of the trimmed codes (high and low
gain) that the gain testbench picks at each corner. The compression curves are read from the record
of ``python3 -m lna.sweeps compression`` (make model-sweeps).

python3 -m lna.plots [--out doc] [--runs build/plots] [--netlist build/extracted/lna_core.spice]
                     [--compression build/sweeps/compression_tt.txt]
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lna import measure  # noqa: E402
from lna.bench import (CM_BAND_HZ, DIFF_BAND_HZ, MAX_INPUT_DBM, ROOT, Run, bench_gain, bench_nf, bench_s11,  # noqa: E402
                       bench_stability)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MU_LIMIT = 1.05


def stability_curves(corner, codes, folder, netlist):
    """Differential and common-mode mu against frequency at the trimmed codes, by mode."""
    fcode, bcode = codes["freq_code"], codes["bias_code"]
    run = Run("stability", corner, folder, netlist=netlist, states=[(fcode, bcode, 1), (fcode, bcode, 0)])
    curves = {}

    def keep(state, freq, s, figures):
        mu, mu_cm = measure.four_port_mu(freq, s)
        curves[state[2]] = (freq, mu, mu_cm)

    bench_stability(run, keep)
    return curves


def collect(corner, netlist, runs):
    folder = Path(runs) / corner
    gain = Run("gain", corner, folder / "gain", netlist=netlist)
    codes = bench_gain(gain)
    response = measure.read_wrdata(gain.file("gain.txt"), real=["frequency", "gain_db"])
    noise = Run("nf", corner, folder / "nf", netlist=netlist)
    bench_nf(noise)
    spectrum = measure.read_wrdata(noise.file("nf.txt"), real=["frequency", "inoise_spectrum"])
    match = Run("s11", corner, folder / "s11", netlist=netlist)
    bench_s11(match)
    code = codes["bias_code"]
    reflection = measure.read_wrdata(match.file(f"s11_b{code}_m1.txt"), real=["frequency", "s11_db"])
    stability = stability_curves(corner, codes, folder / "stability", netlist)
    return codes, response, spectrum, reflection, stability


def in_band(freq, values, band):
    inside = (freq >= band[0] * (1 - measure.EDGE_TOLERANCE)) & (freq <= band[1] * (1 + measure.EDGE_TOLERANCE))
    return freq[inside] / 1e9, values[inside]


def read_compression(path):
    """Gain against available power by mode, model and transistors, from a compression record."""
    rows = {"hg": [], "lg": []}
    lines = Path(path).read_text().splitlines()
    title = lines[0].lstrip("# ")
    for line in lines[2:]:
        if line.startswith("#"):
            continue
        mode, *values = line.split()
        rows[mode].append([float(value) for value in values])
    if not rows["hg"] or not rows["lg"]:
        raise SystemExit(f"{path} holds no sweep in one of the modes")
    return title, {mode: list(zip(*values)) for mode, values in rows.items()}


def plot_compression(out, compression):
    title, rows = compression
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for index, (mode, name) in enumerate((("hg", "high gain"), ("lg", "low gain"))):
        power, model, transistors = rows[mode]
        axis.plot(power, model, color=f"C{index}", label=f"{name}, model")
        axis.plot(power, transistors, color=f"C{index}", linestyle="--", label=f"{name}, transistors")
    axis.axvline(-15, color="k", linestyle=":", linewidth=1, label="low-gain 1 dB point limit")
    for index, mode in enumerate((1, 0)):
        axis.axvline(MAX_INPUT_DBM[mode], color=f"C{index}", linestyle="-.", linewidth=1,
                     label=f"{('low', 'high')[mode]}-gain maximum input")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("voltage gain at 2.44 GHz (dB)")
    axis.set_title(f"Gain against input power, {title}\n(lna.sweeps compression)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "compression.png")


def plot_coil(out, figures_path):
    """Effective inductance and Q of the drawn coil's model against frequency at each corner."""
    record = json.loads(Path(figures_path).read_text())
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    for corner in CORNERS:
        curve = record["corners"][corner]["curve"]
        freq = [value / 1e9 for value in curve["freq_hz"]]
        upper.plot(freq, curve["l_eff_nh"], label=corner)
        lower.plot(freq, curve["q"], label=corner)
    for axis in (upper, lower):
        axis.axvline(2.44, color="k", linestyle=":", linewidth=1)
        axis.grid(True, linewidth=0.3)
    upper.set_ylim(0, 60)
    lower.set_ylim(0, 12)
    upper.set_ylabel("L_eff (nH)")
    lower.set_ylabel("Q")
    lower.set_xlabel("frequency (GHz)")
    upper.set_title("Drawn coil, differential, from its model (python3 -m lna.coil)", fontsize=10)
    upper.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "coil.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.plots")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "lna_core.spice"),
                        help="extracted lna_core (from signoff extract)")
    parser.add_argument("--runs", default=str(ROOT / "build" / "plots"), help="folder for the testbench runs")
    parser.add_argument("--compression", default=str(ROOT / "build" / "sweeps" / "compression_tt.txt"),
                        help="record of python3 -m lna.sweeps compression")
    parser.add_argument("--coil", default=str(ROOT / "build" / "coil" / "figures.json"),
                        help="figures of python3 -m lna.coil (make coil)")
    parser.add_argument("--only-coil", action="store_true", help="draw the coil's curves alone")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_coil(out, args.coil)
    if args.only_coil:
        return 0
    compression = read_compression(args.compression)

    results = {corner: collect(corner, args.netlist, args.runs) for corner in CORNERS}

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner, (codes, response, _, _, _) in results.items():
        label = f"{corner} (F {codes['freq_code']}, B {codes['bias_code']})"
        axis.plot(response["frequency"] / 1e9, response["gain_db"], label=label)
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.axhline(13, color="k", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("high-gain voltage gain (dB)")
    axis.set_title("Gain after trim, extracted core (lna.bench gain)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain.png")

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for corner, (_, _, spectrum, reflection, _) in results.items():
        left.plot(reflection["frequency"] / 1e9, reflection["s11_db"], label=corner)
        right.plot(spectrum["frequency"] / 1e9, measure.noise_figure_db(spectrum["inoise_spectrum"]), label=corner)
    left.axhline(-9, color="k", linestyle=":", linewidth=1)
    right.axhline(5.0, color="k", linestyle=":", linewidth=1)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("S11, high gain (dB)")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("noise figure (dB)")
    left.set_title("S11 after trim, extracted (lna.bench s11)", fontsize=10)
    right.set_title("NF after trim, extracted (lna.bench nf)", fontsize=10)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "s11_nf.png")

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for index, (corner, (codes, _, _, _, stability)) in enumerate(results.items()):
        colour = f"C{index}"
        for mode, style in ((1, "-"), (0, "--")):
            freq, mu, mu_cm = stability[mode]
            label = f"{corner} (F {codes['freq_code']}, B {codes['bias_code']})" if mode else None
            left.plot(*in_band(freq, mu, DIFF_BAND_HZ), color=colour, linestyle=style, linewidth=1, label=label)
            right.plot(*in_band(freq, mu_cm, CM_BAND_HZ), color=colour, linestyle=style, linewidth=1)
    right.plot([], [], color="0.3", linestyle="-", linewidth=1, label="high gain")
    right.plot([], [], color="0.3", linestyle="--", linewidth=1, label="low gain")
    for axis, band in ((left, DIFF_BAND_HZ), (right, CM_BAND_HZ)):
        limit = f"limit {MU_LIMIT:g}" if axis is right else None
        axis.axhline(MU_LIMIT, color="k", linestyle=":", linewidth=1, label=limit)
        axis.set_xscale("log")
        axis.set_xlim(band[0] / 1e9, band[1] / 1e9)
        # the common-mode peak near 1 GHz reaches about 25, so the axis is cut to show the margin
        axis.set_ylim(0.9, 4)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    left.set_ylabel("differential mu")
    right.set_ylabel("common-mode mu")
    left.set_title("Differential mu\nextracted core, lna.bench stability states", fontsize=9)
    right.set_title("Common-mode mu\nextracted core, lna.bench stability states", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "mu.png")
    plot_compression(out, compression)
    print(f"wrote {out / 'gain.png'}, {out / 's11_nf.png'}, {out / 'mu.png'} and {out / 'compression.png'}")


if __name__ == "__main__":
    main()
