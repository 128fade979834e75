"""Testbench runner: renders a deck from benches/, runs ngspice once, measures and prints figures.

Run by signoff as a command testbench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set), or by
hand with --corner, which uses the kit's corner files directly.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.trim import fit_peak

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
F_CENTRE = 2.44e9

# available voltage of the differential source: half the emf
V_AVAIL_PER_EMF = 0.5

# -40 dBm available from 100 ohm, as an emf amplitude
TONE_EMF_V = float(np.sqrt(8 * 100 * 1e-7))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

KIT_CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", "res_high__cap_high", 85, 1.62),
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", -40, 1.62),
    "ff_cold": ("ff", "low", "low", "res_low__cap_low", -40, 1.98),
    "ff_hot": ("ff", "low", "low", "res_low__cap_low", 85, 1.62),
    "ss_cold_low": ("ss", "low", "low", "res_low__cap_low", -40, 1.62),
}


class BenchError(RuntimeError):
    pass


def kit_header(corner):
    """Model header for running a testbench outside signoff (crossings, quick looks)."""
    process, res, cap, rescap, temp, vdd = KIT_CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


def leaf_netlist():
    blocks = ["lna_cgpair", "lna_qenh", "lna_bank", "lna_gainctl", "lna_bias", "lna_decap"]
    return "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in blocks)


def render(template, values):
    text = template
    for _ in range(4):
        text = re.sub(r"@([A-Z]+)@", lambda match: values[match.group(1)], text)
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise BenchError(f"unrendered placeholders {leftover}")
    return text


class Run:
    def __init__(self, name, corner=None, workdir=None, coil="coil"):
        self.name = name
        self.corner = corner
        if corner:
            header, vdd = kit_header(corner)
            self.dir = Path(workdir or ROOT / "build" / "bench" / f"{name}.{corner}").resolve()
            # an old sweep left in the folder must never be read as this run's
            shutil.rmtree(self.dir, ignore_errors=True)
            self.dir.mkdir(parents=True)
            (self.dir / "header.spice").write_text(header)
            (self.dir / "cells.spice").write_text(leaf_netlist())
            self.header = self.dir / "header.spice"
            self.netlist = self.dir / "cells.spice"
            self.vdd = vdd
        else:
            try:
                self.dir = Path(os.environ["SIGNOFF_DIR"])
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner")
        self.coil = coil

    def values(self):
        return {
            "HEADER": str(self.header),
            "NETLIST": str(self.netlist),
            "ROOT": str(ROOT),
            "COIL": self.coil,
            "VDD": repr(self.vdd),
            "PYTHON": sys.executable,
            "TRIM": (BENCHES / "trim.ctl").read_text(),
            "CODES": (BENCHES / "codes.ctl").read_text(),
            "TESTER": (BENCHES / "tester.ctl").read_text(),
            "TONE": repr(TONE_EMF_V),
        }

    def simulate(self, deck_name=None):
        deck = render((BENCHES / f"{deck_name or self.name}.cir").read_text(), self.values())
        path = self.dir / f"{deck_name or self.name}.cir"
        path.write_text(deck)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.dir / f"{path.stem}.log").write_text(log)
        errors = [line for line in log.splitlines()
                  if re.match(r"\s*(Error|error:|Fatal)", line) or "simulation(s) aborted" in line]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {path.name}: " + "; ".join(errors[:5] or [log[-500:]]))
        return log

    def file(self, name):
        return self.dir / name


def echoed(log, name):
    """A figure that the deck echoed as 'name = value'; the last one counts."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    return float(found[-1])


def trim_summary(log):
    """Codes that the deck applied, and the fitted peak that the trim reported for its pick."""
    return {"freq_code": int(echoed(log, "freq_code")), "bias_code": int(echoed(log, "bias_code")),
            "fitted_peak_mhz": echoed(log, "fitted_peak_mhz")}


def show(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


def bench_gain(run):
    log = run.simulate()
    figures = trim_summary(log)
    data = measure.read_wrdata(run.file("gain.txt"), real=["frequency", "gain_db", "pout_dbm"])
    freq = data["frequency"]
    figures["gain_db"] = float(measure.interp_at(freq, data["gain_db"], F_CENTRE))
    peak_hz, _, width_hz = fit_peak(freq, data["pout_dbm"])
    figures["peak_mhz"] = peak_hz / 1e6
    figures["peak_grid_mhz"] = float(freq[np.argmax(data["gain_db"])]) / 1e6
    figures["width_3db_mhz"] = width_hz / 1e6
    return figures


def bench_s11(run):
    log = run.simulate()
    figures = trim_summary(log)
    cases = {"": figures["bias_code"], "b0_": 0, "b7_": 7}
    for label, bcode in cases.items():
        for mode, suffix in ((1, "hg"), (0, "lg")):
            data = measure.read_wrdata(run.file(f"s11_b{bcode}_m{mode}.txt"), real=["frequency", "s11_db"])
            figures[f"s11_{label}{suffix}_db"] = measure.worst_s11_db(data["frequency"], data["s11_db"])
    return figures


def bench_nf(run):
    log = run.simulate()
    figures = trim_summary(log)
    data = measure.read_wrdata(run.file("nf.txt"), real=["frequency", "inoise_spectrum"])
    nf = measure.noise_figure_db(data["inoise_spectrum"])
    figures["nf_db"] = measure.worst_noise_figure_db(data["frequency"], data["inoise_spectrum"])
    figures["nf_2440_db"] = float(measure.interp_at(data["frequency"], nf, F_CENTRE))
    return figures


def bench_idd(run):
    log = run.simulate()
    figures = trim_summary(log)
    for label, name in (("trim", "idd_ma"), ("b7", "idd_b7_ma")):
        data = measure.read_wrdata(run.file(f"idd_{label}.txt"), real=["time", "idd"])
        figures[name] = 1e3 * measure.mean_over(data["time"], data["idd"], 150e-9, 200e-9)
    return figures


def bench_lowgain(run):
    log = run.simulate()
    figures = trim_summary(log)
    gains = {}
    for mode in ("hg", "lg"):
        data = measure.read_wrdata(run.file(f"lowgain_m{int(mode == 'hg')}.txt"),
                                   real=["frequency", "gain_db"])
        gains[mode] = float(measure.interp_at(data["frequency"], data["gain_db"], F_CENTRE))
    figures["gain_hg_db"] = gains["hg"]
    figures["gain_lg_db"] = gains["lg"]
    figures["drop_db"] = gains["hg"] - gains["lg"]
    return figures


def read_state(run, fcode, bcode, mode):
    """S-parameters of one code and mode state, the log sweep and the in-band steps merged."""
    keys = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
    parts = [measure.read_wrdata(run.file(f"sp/{sweep}_{fcode}_{bcode}_{mode}.txt"),
                                 real=["frequency"], complex=list(keys))
             for sweep in ("wide", "band")]
    freq = np.concatenate([part["frequency"] for part in parts])
    order = np.argsort(freq)
    return freq[order], {key: np.concatenate([part[key] for part in parts])[order] for key in keys}


def bench_stability(run):
    run.simulate()
    worst = None
    s22_max = 0.0
    for fcode in range(16):
        for bcode in range(8):
            for mode in (1, 0):
                freq, s = read_state(run, fcode, bcode, mode)
                mu = measure.mu_factor(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
                mu_min, f_min = measure.worst_mu(freq, mu)
                s22_max = max(s22_max, float(np.max(np.abs(s["s_2_2"]))))
                if worst is None or mu_min < worst[0]:
                    worst = (mu_min, f_min, fcode, bcode, mode)
    if worst is None:
        raise BenchError("no stability case ran")
    return {"mu_min": worst[0], "f_mu_min_mhz": worst[1] / 1e6, "mu_min_freq_code": worst[2],
            "mu_min_bias_code": worst[3], "mu_min_hg": worst[4], "s22_max": s22_max}


def bench_kick(run):
    run.simulate()
    cases = []
    for fcode in (0, 15):
        for mode in (1, 0):
            data = measure.read_wrdata(run.file(f"kick_{fcode}_{mode}.txt"), real=["time", "vd"])
            decay, method, _ = measure.ring_decay_db(data["time"], data["vd"], 5e-9)
            cases.append((decay, method, fcode, mode))
            print(f"# F {fcode} {'HG' if mode else 'LG'}: {decay:.1f} dB, {method}")
    decay, method, fcode, mode = min(cases)
    return {"decay_db": decay, "decay_freq_code": fcode, "decay_hg": mode, "method": method}


def bench_tone(run):
    log = run.simulate()
    figures = trim_summary(log)
    data = measure.read_wrdata(run.file("tone.txt"), real=["time", "vd"])
    v_avail = TONE_EMF_V * V_AVAIL_PER_EMF
    windows = {"gain_db": (200e-9, 250e-9), "gain_lg_db": (350e-9, 400e-9)}
    for name, (start, stop) in windows.items():
        amplitude = measure.tone_amplitude(data["time"], data["vd"], F_CENTRE, start, stop)
        figures[name] = 20 * np.log10(amplitude / v_avail)
    return figures


def bench_summary(run):
    """The main job: the whole circuit at one corner, trimmed, with its main figures."""
    figures = {}
    for name in ("gain", "nf", "s11", "idd"):
        part = Run(name, run.corner, run.dir / name, run.coil)
        figures.update(BENCH_FUNCTIONS[name](part))
    return {key: figures[key] for key in ("freq_code", "bias_code", "gain_db", "peak_mhz", "nf_db",
                                          "s11_hg_db", "s11_lg_db", "idd_ma")}


BENCH_FUNCTIONS = {
    "gain": bench_gain, "s11": bench_s11, "nf": bench_nf, "idd": bench_idd, "lowgain": bench_lowgain,
    "stability": bench_stability, "kick": bench_kick, "tone": bench_tone, "summary": bench_summary,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.bench")
    parser.add_argument("bench", choices=sorted(BENCH_FUNCTIONS))
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS),
                        help="run outside signoff with the kit's corner files")
    parser.add_argument("--coil", default="coil", choices=["coil", "coil_series"])
    parser.add_argument("--dir", help="run folder (with --corner)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "summary" and not args.corner:
            raise BenchError("summary runs outside signoff: give --corner")
        run = Run(args.bench, args.corner, args.dir, args.coil)
        figures = BENCH_FUNCTIONS[args.bench](run)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
