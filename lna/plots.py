"""Datasheet curves from runs of the gain, s11 and nf testbenches on the extracted core at the four corners.

python3 -m lna.plots [--out doc] [--netlist build/extracted/lna_core.spice]
"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lna import measure  # noqa: E402
from lna.bench import ROOT, Run, bench_gain, bench_nf, bench_s11  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def collect(corner, netlist):
    folder = ROOT / "build" / "plots" / corner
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
    return codes, response, spectrum, reflection


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.plots")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "lna_core.spice"),
                        help="extracted lna_core (from signoff extract)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    results = {corner: collect(corner, args.netlist) for corner in CORNERS}

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner, (codes, response, _, _) in results.items():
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
    for corner, (_, _, spectrum, reflection) in results.items():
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
    print(f"wrote {out / 'gain.png'} and {out / 's11_nf.png'}")


if __name__ == "__main__":
    main()
