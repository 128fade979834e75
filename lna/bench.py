"""Testbench runner: renders a deck from benches/, runs ngspice once, measures and prints figures.

Run by signoff as a command testbench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set), or by
hand with --corner, which uses the kit's corner files directly.
"""

import argparse
import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from lna import measure, parallel, ratings
from lna.modelfit import emf_amplitude_v
from lna.trim import fit_peak

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
F_CENTRE = 2.44e9

# available voltage of the differential source: half the emf
V_AVAIL_PER_EMF = 0.5

# stability grid: 5 MHz steps over the common-mode band, the differential band inside it
DIFF_BAND_HZ = (0.1e9, 10e9)
CM_BAND_HZ = (0.1e9, 20e9)
GRID_STEP_HZ = 5e6
STATES = [(fcode, bcode, mode) for fcode in range(16) for bcode in range(8) for mode in (1, 0)]
GROUNDS_NH = (0.1, 0.2, 0.3, 0.5, 1.0)
SPARAMS = " ".join(f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

# power-up figures are read once settled: current by 400 ns, the tone gain by 300 ns at ss_cold,
# low gain 15 ns after HG falls at 360 ns
IDD_WINDOW_S = (400e-9, 500e-9)
IDD_DRIFT_MAX = 1e-3
STARTUP_TOLERANCE = 0.01
TONE_WINDOWS_S = {"gain_db": (300e-9, 350e-9), "gain_lg_db": (410e-9, 460e-9)}
GAIN_DRIFT_MAX_DB = 0.05

T_KICK_S = 5e-9

# absolute maximum input of each mode (HG 1, LG 0), at or above the transistors' 1 dB point in that mode;
# the devices are rated over the last 30 ns of a 70 ns tone, by then the gate feeds have settled
MAX_INPUT_DBM = {1: -12.0, 0: -1.0}
RATINGS_STEP_S = 5e-12
RATINGS_STOP_S = 70e-9
RATINGS_WINDOW_S = (40e-9, 70e-9)
RATINGS_DRIFT_MAX_V = 0.01

# -40 dBm available from 100 ohm, as an emf amplitude
TONE_EMF_V = float(np.sqrt(8 * 100 * 1e-7))

# power-down: the current read once the off state has settled, and the devices rated with a 0 dBm tone
# from a transmitter that shares the antenna; the current is read from 0.8 to 1 us, because a core whose
# operating point lands far from its off state (as under the ladder fault) still drifts at 300 ns
OFF_IDD_STEP_S = 0.1e-9
OFF_IDD_STOP_S = 1000e-9
OFF_IDD_WINDOW_S = (800e-9, 1000e-9)
OFF_IDD_DRIFT_MAX = 0.01
OFF_INPUT_DBM = 0.0

# wake: EN rises at 20 ns and the gain is read over 20 ns from 1 us after it; the tone starts 100 ns
# before the reading, so that the bias settles on long time steps
WAKE_EN_S = 20e-9
WAKE_DELAY_S = 1e-6
WAKE_WINDOW_S = 20e-9
WAKE_TONE_LEAD_S = 100e-9
WAKE_STEP_S = 5e-12
WAKE_MAX_STEP_S = 1e-9

# code change: every bank bit switched on at the first edge and off at the second, 2 us apart; a plate
# has settled once it stays within 1% of its step from the rail that it ends on
SETTLE_EDGES_S = (20e-9, 2.02e-6)
SETTLE_STOP_S = 4.02e-6
SETTLE_STEP_S = 1e-9
SETTLE_BAND = 0.01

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


# the load coil: the specification's lumped one-pi, the series-loss crossing, or the drawn coil's model,
# which the build writes for each corner (make coil)
COILS = {"lumped": "passives/coil.spice", "series": "passives/coil_series.spice",
         "drawn": "build/coil/lna_coil.{corner}.spice",
         "drawn_c50": "build/coil/lna_coil.{corner}.c50.spice", "drawn_c150": "build/coil/lna_coil.{corner}.c150.spice"}


def coil_file(coil, corner):
    """The file that defines subcircuit coil: one of COILS, or a path to a model of its own."""
    if coil in COILS:
        if "{corner}" in COILS[coil] and not corner:
            raise BenchError(f"the {coil} coil's model is made for a corner, and none is set")
        path = ROOT / COILS[coil].format(corner=corner)
    else:
        path = Path(coil).resolve()
    if not path.is_file():
        hint = " (make coil builds it)" if coil.startswith("drawn") else ""
        raise BenchError(f"no model of the {coil} coil at {path}{hint}")
    return path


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
    lines += [f".temp {temp}", f".param vdd={vdd}", f".option {spice_options()}"]
    return "\n".join(lines) + "\n", vdd


def spice_options():
    """The simulator options that sign-off puts in every header, so a run outside it converges alike."""
    with open(ROOT / "signoff" / "lna.toml", "rb") as file:
        return tomllib.load(file)["spice"]["options"]


def core_netlist(extracted=None):
    """The core for a run outside signoff: an extracted lna_core as it is, or the schematic
    blocks with lna_core and the estimated wire loads inside it."""
    if extracted:
        return Path(extracted).read_text()
    files = ["lna_cgpair", "lna_qenh", "lna_bank", "lna_gainctl", "lna_bias", "lna_ladder", "lna_decap", "lna_core", "lna_wires"]
    return "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in files)


def sweep_command():
    points = round((CM_BAND_HZ[1] - CM_BAND_HZ[0]) / GRID_STEP_HZ) + 1
    return f"sp lin {points} {CM_BAND_HZ[0]:g} {CM_BAND_HZ[1]:g}"


def state_number(fcode, bcode, mode):
    """A state's number in the stability deck, which counts the full sweep in the order of STATES."""
    if not (0 <= fcode < 16 and 0 <= bcode < 8 and mode in (0, 1)):
        raise BenchError(f"no such state: F {fcode} B {bcode} HG {mode}")
    return 16 * fcode + 2 * bcode + 1 - mode


def render(template, values):
    text = template
    for _ in range(4):
        text = re.sub(r"@([A-Z]+)@", lambda match: values[match.group(1)], text)
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise BenchError(f"unrendered placeholders {leftover}")
    return text


# where the mixer gate pair is grounded: the sign-off's on the core's VSS, or a crossing on a pin of its
# own, whose board and ports only the stability deck takes
MIXER_GROUNDS = {"core": ("setup.spice", "fourport.spice"),
                 "own": ("setup_mixer_own.spice", "fourport_mixer_own.spice")}
MIXER_GROUND_BENCHES = ("stability",)


def ngspice_errors(log):
    """The lines of an ngspice log that void its run.

    A failed operating point falls back to the sources' values at time zero, which leaves a stepped
    input such as HG where its waveform starts, so it is an error here.
    """
    return [line for line in log.splitlines()
            if re.match(r"\s*(Error|error:|Fatal)", line) or "simulation(s) aborted" in line
            or "source stepping failed" in line]


class Run:
    def __init__(self, name, corner=None, workdir=None, coil="lumped", netlist=None, states=None, mixer_ground="core"):
        if mixer_ground not in MIXER_GROUNDS:
            raise BenchError(f"no mixer ground {mixer_ground!r}, only {', '.join(MIXER_GROUNDS)}")
        if mixer_ground != "core" and name not in MIXER_GROUND_BENCHES:
            raise BenchError(f"the {name} testbench keeps the mixer on the core's ground")
        self.mixer_ground = mixer_ground
        self.name = name
        self.corner = corner
        self.states = list(states) if states else STATES
        if corner:
            header, vdd = kit_header(corner)
            self.dir = Path(workdir or ROOT / "build" / "bench" / f"{name}.{corner}").resolve()
            # an old sweep left in the folder must never be read as this run's
            shutil.rmtree(self.dir, ignore_errors=True)
            self.dir.mkdir(parents=True)
            (self.dir / "header.spice").write_text(header)
            (self.dir / "cells.spice").write_text(core_netlist(netlist))
            self.extracted = str(Path(netlist).resolve()) if netlist else None
            self.header = self.dir / "header.spice"
            self.netlist = self.dir / "cells.spice"
            self.vdd = vdd
        else:
            try:
                self.dir = Path(os.environ["SIGNOFF_DIR"])
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.extracted = None
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner")
        self.coil = coil
        self.coil_file = coil_file(coil, corner or os.environ.get("SIGNOFF_CORNER"))
        self.extra = {}
        self.merge_fingers()

    def merge_fingers(self):
        """Simulate the netlist with its parallel fingers merged, unless the run draws mismatch."""
        self.source_netlist = self.netlist
        header = self.header.read_text()
        if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header, re.M | re.I):
            return
        text, before, after = parallel.merge(self.netlist.read_text())
        if after < before:
            merged = self.dir / "cells_merged.spice"
            merged.write_text(text)
            self.netlist = merged

    def values(self):
        values = {
            "HEADER": str(self.header),
            "NETLIST": str(self.netlist),
            "ROOT": str(ROOT),
            "COIL": str(self.coil_file),
            "SETUP": str(BENCHES / MIXER_GROUNDS[self.mixer_ground][0]),
            "FOURPORT": str(BENCHES / MIXER_GROUNDS[self.mixer_ground][1]),
            "VDD": repr(self.vdd),
            "PYTHON": sys.executable,
            "TRIM": (BENCHES / "trim.ctl").read_text(),
            "CODES": (BENCHES / "codes.ctl").read_text(),
            "TESTER": (BENCHES / "tester.ctl").read_text(),
            "TONE": repr(TONE_EMF_V),
            "SWEEP": sweep_command(),
            "SPARAMS": SPARAMS,
            "GROUNDS": " ".join(f"{ground:g}n" for ground in GROUNDS_NH),
            "STATES": " ".join(str(state_number(*state)) for state in self.states),
        }
        values.update(self.extra)
        return values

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
        errors = ngspice_errors(log)
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {path.name}: " + "; ".join(errors[:5] or [log[-500:]]))
        return log

    def file(self, name):
        return self.dir / name


def standalone_parser(prog):
    """Options of a testbench module run outside signoff."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--netlist", help="extracted lna_core; default the schematic blocks")
    parser.add_argument("--dir", help="run folder outside signoff")
    parser.add_argument("--coil", default="lumped", choices=sorted(COILS), help="load coil (default %(default)s)")
    return parser


def report(label, figures):
    """Prints the figures that figures() returns, or its error with exit code 1."""
    try:
        values = figures()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    show(values)
    return 0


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


def require_settled(name, drift, limit, unit):
    """Print a figure's drift over its window, and stop the testbench if it is still moving."""
    print(f"# {name} drift {drift:+.4g} {unit}, limit {limit:g}")
    if not abs(drift) <= limit:
        raise BenchError(f"{name} has not settled: drift {drift:+.4g} {unit} over its window, limit {limit:g}")


def bench_idd(run):
    log = run.simulate()
    figures = trim_summary(log)
    for label, name in (("trim", "idd_ma"), ("b7", "idd_b7_ma")):
        data = measure.read_wrdata(run.file(f"idd_{label}.txt"), real=["time", "idd"])
        mean, drift = measure.settled_mean(data["time"], data["idd"], *IDD_WINDOW_S)
        figures[name] = 1e3 * mean
        figures[name.replace("_ma", "_drift_pct")] = 100 * drift
        require_settled(name, 100 * drift, 100 * IDD_DRIFT_MAX, "% per 100 ns")
        if label == "trim":
            # the supply ramp starts at time zero
            startup = measure.startup_time(data["time"], data["idd"], mean, STARTUP_TOLERANCE)
            figures["startup_ns"] = 1e9 * startup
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


def stability_states(run, states=STATES, prefix="state"):
    """Each state's four-port from a stability sweep, one raw file at a time.

    A file is deleted once read, because 256 states of 5 MHz steps would
    leave about 280 MB in the run folder.
    """
    for fcode, bcode, mode in states:
        path = run.file(f"sp/{prefix}_{fcode}_{bcode}_{mode}.raw")
        vectors = measure.read_raw(path)
        path.unlink()
        try:
            freq = vectors["frequency"]
            s = np.array([[vectors[f"s_{row}_{column}"] for column in range(1, 5)]
                          for row in range(1, 5)])
        except KeyError as missing:
            raise BenchError(f"{path.name} has no vector {missing}")
        if np.any(freq.imag != 0):
            raise BenchError(f"{path.name}: the frequency scale is not real")
        yield (fcode, bcode, mode), freq.real, np.moveaxis(s, -1, 0)


def bench_stability(run, report=None):
    run.simulate()
    cases = []
    lines = []
    for (fcode, bcode, mode), freq, s in stability_states(run, run.states):
        figures = measure.four_port_stability(freq, s, DIFF_BAND_HZ, CM_BAND_HZ)
        figures.update(freq_code=fcode, bias_code=bcode, hg=mode)
        cases.append(figures)
        lines.append(f"{fcode} {bcode} {mode} {figures['mu_min']:.5f} {figures['f_mu_min_hz'] / 1e6:.0f} "
                     f"{figures['mu_cm_min']:.5f} {figures['f_mu_cm_min_hz'] / 1e6:.0f} "
                     f"{figures['sdd22_max']:.5f}")
        if report:
            report((fcode, bcode, mode), freq, s, figures)
    run.file("states.txt").write_text(
        "freq_code bias_code hg mu_min f_mu_mhz mu_cm_min f_mu_cm_mhz sdd22_max\n" + "\n".join(lines) + "\n")

    differential = measure.least(cases, "mu_min")
    common = measure.least(cases, "mu_cm_min")
    return {
        "grid": f"{GRID_STEP_HZ / 1e6:g} MHz steps from {CM_BAND_HZ[0] / 1e9:g} to {CM_BAND_HZ[1] / 1e9:g} GHz, "
                f"{len(cases)} states",
        "mu_min": differential["mu_min"], "f_mu_min_mhz": differential["f_mu_min_hz"] / 1e6,
        "mu_min_freq_code": differential["freq_code"], "mu_min_bias_code": differential["bias_code"],
        "mu_min_hg": differential["hg"],
        "mu_cm_min": common["mu_cm_min"], "f_mu_cm_min_mhz": common["f_mu_cm_min_hz"] / 1e6,
        "mu_cm_min_freq_code": common["freq_code"], "mu_cm_min_bias_code": common["bias_code"],
        "mu_cm_min_hg": common["hg"],
        "sdd22_max": max(case["sdd22_max"] for case in cases),
    }


def bench_kick(run):
    """Differential and common-mode kicks at the extreme codes, worst decay of each.

    The common-mode trace first rings near 4 GHz for about a nanosecond, then at the supply
    resonance near 0.9 GHz, so its envelope is taken at the ring that dominates 2 to 16 ns
    after the kick.
    """
    run.simulate()
    figures = {}
    for kind, name in ((0, "decay_db"), (1, "decay_cm_db")):
        cases = []
        for fcode in (0, 15):
            for mode in (1, 0):
                data = measure.read_wrdata(run.file(f"kick_{kind}_{fcode}_{mode}.txt"), real=["time", "vd"])
                ring_hz = None
                if kind:
                    ring_hz = measure.dominant_frequency(data["time"], data["vd"], T_KICK_S + 2e-9,
                                                         T_KICK_S + 16e-9)
                elif not mode:
                    # the coupled low-gain shunt damps the tank to Q under 0.5, so it may not ring at all;
                    # its envelope is taken at the tank frequency that high gain rings at
                    ring_hz = tank_hz
                decay, method, details = measure.ring_decay_db(data["time"], data["vd"], T_KICK_S, ring_hz)
                if not kind and mode:
                    tank_hz = details["f_tank_hz"]
                elif not kind:
                    method += ", at the high-gain tank frequency"
                print(f"# {('differential', 'common mode')[kind]} F {fcode} {'HG' if mode else 'LG'}: "
                      f"{decay:.1f} dB, ring {details['f_tank_hz'] / 1e9:.2f} GHz, {method}")
                if kind:
                    method += f", at {ring_hz / 1e9:.2f} GHz, the ring that dominates 2-16 ns after the kick"
                cases.append((decay, method, fcode, mode))
        decay, method, fcode, mode = min(cases)
        prefix = name[:-3]
        figures.update({name: decay, f"{prefix}_freq_code": fcode, f"{prefix}_hg": mode,
                        f"{prefix}_method": method})
    return figures


def bench_tone(run):
    log = run.simulate()
    figures = trim_summary(log)
    data = measure.read_wrdata(run.file("tone.txt"), real=["time", "vd"])
    v_avail = TONE_EMF_V * V_AVAIL_PER_EMF
    for name, window in TONE_WINDOWS_S.items():
        amplitude, drift = measure.settled_tone(data["time"], data["vd"], F_CENTRE, *window)
        figures[name] = 20 * np.log10(amplitude / v_avail)
        figures[name.replace("_db", "_drift_db")] = drift
        require_settled(name, drift, GAIN_DRIFT_MAX_DB, "dB between the window's halves")
    return figures


# the codes that the sign-off rates, as (F less the trimmed F, B or None for the trimmed B, HG): of every
# code the host may set (make ratings-codes), high gain is worst at B 7 and low gain at B 0, at every
# corner, and the trimmed F and its neighbours lie within 0.05 V of each other
RATINGS_CASES = ((-1, 7, 1), (0, 7, 1), (1, 7, 1), (-1, 0, 0), (0, 0, 0), (1, 0, 0))
RATINGS_ALL_CASES = tuple([(0, bcode, mode) for mode in (1, 0) for bcode in range(8)]
                          + [(offset, bcode, mode) for mode in (1, 0) for offset in (-1, 1) for bcode in (0, 7)])

RATINGS_CASE = """setplot const
let fcode = ftrim + ({offset})
let bcode = {bcode}
let hgmode = {mode}
if fcode >= 0
  if fcode <= 15
    {codes}
    alter @vhg[pwl] = [ 0 $&level 1 $&level ]
    alter @vin[sin] = [ 0 {emf} 2.44G ]
    save {nodes}
    tran {step:g} {stop:g} {start:g} {step:g}
    write ratings_{index}.raw {nodes}
    destroy all
  end
end
"""


def ratings_cases(run, cases, nodes):
    """The control lines that rate each case in turn, after the trim."""
    codes = render((BENCHES / "codes.ctl").read_text(), {"VDD": repr(run.vdd)}).replace("\n", "\n    ")
    blocks = []
    for index, (offset, bcode, mode) in enumerate(cases):
        blocks.append(RATINGS_CASE.format(
            offset=offset, bcode="btrim" if bcode is None else bcode, mode=mode, index=index, codes=codes,
            emf=f"{emf_amplitude_v(MAX_INPUT_DBM[mode]):.6g}", nodes=nodes, step=RATINGS_STEP_S,
            stop=RATINGS_STOP_S, start=RATINGS_WINDOW_S[0]))
    return "\n".join(blocks)


def bench_ratings(run, cases=RATINGS_CASES):
    """Each mode at its maximum input at the codes listed: the worst terminal pair of any MOS against
    1.98 V, and the worst junction forward bias, each with the device and the code that set it.

    The decoupling lies across the die supply, and a logic gate or a mirror at rest sees no more than
    it, so those pairs are the die supply's; its peak, which the macro's own ring lifts above the
    board's, is printed as a figure of its own.
    """
    rated, nodes, supply_nodes, described = rated_devices(run)
    run.extra = {"CASES": ratings_cases(run, cases, " ".join(f"v({node})" for node in nodes))}
    log = run.simulate()
    figures = trim_summary(log)
    ftrim, btrim = figures["freq_code"], figures["bias_code"]
    worst = {}
    for index, (offset, bcode, mode) in enumerate(cases):
        fcode, bcode = ftrim + offset, btrim if bcode is None else bcode
        label = f"F {fcode} B {bcode} {'HG' if mode else 'LG'}"
        if not 0 <= fcode <= 15:
            print(f"# {label}: no such code, not rated")
            continue
        pair, junction, supply = rate_window(run.file(f"ratings_{index}.raw"), rated, nodes, supply_nodes, label,
                                             run.vdd)
        print(f"# {label} at {MAX_INPUT_DBM[mode]:g} dBm: {pair[0]:+.4f} V over the bar, {pair[2]} on {described[pair[1]]}, "
              f"die supply peak {supply:.4f} V, forward {junction[0]:+.3f} V at the {junction[2]} of "
              f"{described[junction[1]]}")
        for key, value in (("pair", (pair[0], f"{pair[1]} ({pair[2]}, {label})")),
                           ("forward", (junction[0], f"{junction[1]} ({junction[2]}, {label})")),
                           ("supply", (supply, label))):
            for scope in (key, f"{key}_{'hg' if mode else 'lg'}"):
                if scope not in worst or value[0] > worst[scope][0]:
                    worst[scope] = value
    if "pair_hg" not in worst or "pair_lg" not in worst:
        raise BenchError("no case was rated in one of the modes")
    for mode in ("hg", "lg"):
        figures.update({f"max_input_{mode}_dbm": MAX_INPUT_DBM[mode == "hg"], f"excess_{mode}_v": worst[f"pair_{mode}"][0],
                        f"forward_{mode}_v": worst[f"forward_{mode}"][0], f"supply_{mode}_v": worst[f"supply_{mode}"][0]})
    figures.update({"excess_v": worst["pair"][0],
                    "excess_device": worst["pair"][1], "forward_v": worst["forward"][0],
                    "forward_device": worst["forward"][1], "supply_peak_v": worst["supply"][0],
                    "supply_peak_case": worst["supply"][1]})
    return figures


def core_node(netlist_text, block, node):
    """A node inside the core's instance as the simulator names it: the schematic's hierarchy
    (xcore.xbank.p0), or the flat name of the extraction (xcore.xbank_p0)."""
    separator = "." if re.search(r"^\s*\.subckt\s+lna_bank\b", netlist_text, re.M | re.I) else "_"
    return f"xcore.{block}{separator}{node}"


def bench_settle(run):
    """Each bank bit's plates after a code change: every bit on at the first edge, off at the second.

    A plate settles on its complement's rail, VLO with the bit on and VMID with it off, so the rail's own
    level at the end of each half is the plate's final value.
    """
    text = run.netlist.read_text()
    plates = {bit: [core_node(text, "xbank", f"{side}{bit}") for side in "pn"] for bit in range(4)}
    nodes = [node for pair in plates.values() for node in pair] + ["xcore.vmid", "xcore.vlo"]
    on, off = SETTLE_EDGES_S
    run.extra = {"NODES": " ".join(f"v({node})" for node in nodes), "TON": f"{on:g}",
                 "TONEND": f"{on + 100e-12:g}", "TOFF": f"{off:g}", "TOFFEND": f"{off + 100e-12:g}",
                 "TSTEP": f"{SETTLE_STEP_S:g}", "TSTOP": f"{SETTLE_STOP_S:g}"}
    run.simulate()
    data = measure.read_wrdata(run.file("settle.txt"), real=["time"] + [f"v({node})" for node in nodes])
    time = data["time"]

    def level(node, at):
        return float(np.interp(at, time, data[f"v({node})"]))

    figures = {}
    cases = []
    for label, start, end, rail in (("on", on, off, "xcore.vlo"), ("off", off, SETTLE_STOP_S, "xcore.vmid")):
        final = level(rail, end)
        for bit, pair in plates.items():
            worst = max(measure.settling_time(time, data[f"v({node})"], start, end, level(node, start), final,
                                              SETTLE_BAND) for node in pair)
            figures[f"settle_b{bit}_{label}_us"] = 1e6 * worst
            cases.append((worst, f"bit {bit} {label}"))
    worst, case = max(cases)
    figures.update({"settle_us": 1e6 * worst, "settle_case": case})
    return figures


def rate_window(path, devices, nodes, supply_nodes, label, board_v):
    """Every device of one ratings transient over the window: worst terminal pair, worst junction and the
    die supply's peak, each half of the window on its own for the drift, the worse half counting.

    Pairs are judged as ratings.stress does against the die supply, taken at no less than the board
    supply that the host's code and enable pins are driven from."""
    vdd, vss = supply_nodes
    vectors = measure.read_raw(path)
    time = vectors["time"].real
    inside = (time >= RATINGS_WINDOW_S[0]) & (time <= RATINGS_WINDOW_S[1])
    if np.count_nonzero(inside) < 100:
        raise BenchError(f"{path.name} holds too few points in the window")
    voltages = {}
    for node in nodes:
        key = f"v({node})"
        if key not in vectors:
            raise BenchError(f"{path.name} has no {key}")
        voltages[node] = vectors[key].real[inside]
    supply = ratings.supply_peak(voltages, vdd, vss)
    die = np.maximum(np.asarray(voltages[vdd]) - np.asarray(voltages[vss]), board_v)
    middle = np.searchsorted(time[inside], sum(RATINGS_WINDOW_S) / 2)
    halves = [ratings.stress(devices, {node: wave[part] for node, wave in voltages.items()}, die[part])
              for part in (slice(None, middle), slice(middle, None))]
    require_settled(f"{label} terminal pair", halves[1][0][0] - halves[0][0][0], RATINGS_DRIFT_MAX_V, "V")
    require_settled(f"{label} forward bias", halves[1][1][0] - halves[0][1][0], RATINGS_DRIFT_MAX_V, "V")
    pair = max((half[0] for half in halves), key=lambda found: found[0])
    junction = max((half[1] for half in halves), key=lambda found: found[0])
    return pair, junction, supply


def rated_devices(run):
    """The core's MOS devices to rate as the testbench instances them, the nodes to save, and the supply
    pins. The decoupling lies across the die supply, whose peak is a figure of its own, so it is left out."""
    instance = ratings.instance_line((BENCHES / "env.spice").read_text())
    text = run.netlist.read_text()
    devices = ratings.core_devices(text, instance)
    vdd, vss = instance.split()[-3:-1]
    nodes = sorted(set(ratings.nodes_of(devices)) | {vdd, vss})
    described = {device.name: f"{device.name} (d {device.drain}, g {device.gate}, s {device.source})"
                 for device in devices}
    decoupling, rated = ratings.across_supply(devices, {vdd, vss, core_node(text, "xdecap", "damp")})
    if not decoupling or not rated:
        raise BenchError("the core's devices do not split into the decoupling and the rest")
    return rated, nodes, (vdd, vss), described


OFF_CASES = ((1, "F 0, B 0, HG"), (0, "F 15, B 7, LG"))


def bench_off(run):
    """EN low: the supply current once settled, the host's reference leaking into IREF included, the
    larger of F 0, B 0 in high gain and F 15, B 7 in low gain."""
    run.extra = {"IDDSTEP": f"{OFF_IDD_STEP_S:g}", "IDDSTOP": f"{OFF_IDD_STOP_S:g}"}
    run.simulate()
    cases = []
    for mode, codes in OFF_CASES:
        data = measure.read_wrdata(run.file(f"off_idd_m{mode}.txt"), real=["time", "idd"])
        mean, drift = measure.settled_mean(data["time"], data["idd"], *OFF_IDD_WINDOW_S)
        require_settled(f"idd_off, {codes}", 100 * drift, 100 * OFF_IDD_DRIFT_MAX, "% per 100 ns")
        print(f"# off, {codes}: {1e9 * mean:.4g} nA")
        cases.append((mean, codes))
    mean, codes = max(cases)
    return {"idd_off_na": 1e9 * mean, "idd_off_case": codes}


def bench_off_ratings(run):
    """EN low with a 0 dBm tone at the input, from a transmitter that shares the antenna: every device
    rated, once with F 0, B 0 in high gain and once with F 15, B 7 in low gain."""
    devices, nodes, supply_nodes, described = rated_devices(run)
    run.extra = {"NODES": " ".join(f"v({node})" for node in nodes), "EMFOFF": f"{emf_amplitude_v(OFF_INPUT_DBM):.6g}",
                 "TSTEP": f"{RATINGS_STEP_S:g}", "TSTOP": f"{RATINGS_STOP_S:g}", "TSTART": f"{RATINGS_WINDOW_S[0]:g}"}
    run.simulate()
    figures = {}
    cases = []
    for mode, codes in OFF_CASES:
        pair, junction, supply = rate_window(run.file(f"off_m{mode}.raw"), devices, nodes, supply_nodes,
                                             f"off {codes}", run.vdd)
        print(f"# off, {codes} at {OFF_INPUT_DBM:g} dBm: {pair[0]:+.4f} V over the bar, {pair[2]} on "
              f"{described[pair[1]]}, forward {junction[0]:+.3f} V at the {junction[2]} of {described[junction[1]]}")
        cases.append((pair[0], pair, junction, codes))
    over, pair, _, codes = max(cases, key=lambda case: case[0])
    junction = max((case[2] for case in cases), key=lambda found: found[0])
    figures.update({"off_input_dbm": OFF_INPUT_DBM, "off_excess_v": over,
                    "off_excess_device": f"{pair[1]} ({pair[2]}, {codes})", "off_forward_v": junction[0],
                    "off_forward_device": f"{junction[1]} ({junction[2]})"})
    return figures


def bench_wake(run):
    """High-gain gain 1 us after EN rises, against the same tone and reading with EN high throughout."""
    reading = WAKE_EN_S + WAKE_DELAY_S
    run.extra = {"TEN": f"{WAKE_EN_S:g}", "TENEND": f"{WAKE_EN_S + 100e-12:g}",
                 "TTONE": f"{reading - WAKE_TONE_LEAD_S:g}", "TSTEP": f"{WAKE_STEP_S:g}",
                 "TSTOP": f"{reading + WAKE_WINDOW_S:g}", "TSTART": f"{reading - WAKE_TONE_LEAD_S:g}",
                 "TMAX": f"{WAKE_MAX_STEP_S:g}"}
    log = run.simulate()
    figures = trim_summary(log)
    v_avail = TONE_EMF_V * V_AVAIL_PER_EMF
    gains = {}
    wake = measure.read_wrdata(run.file("wake.txt"), real=["time", "vd", "ven", "viref"])
    before = wake["time"] < WAKE_EN_S
    if not np.any(before) or np.max(wake["ven"][before]) > 0.05 or np.max(np.abs(wake["viref"][before])) > 0.05:
        raise BenchError("EN and IREF are not held low before the edge in the wake-up run")
    after = wake["time"] > reading
    if not np.any(after) or np.min(wake["ven"][after]) < 0.9 * run.vdd:
        raise BenchError("EN has not risen in the wake-up run")
    traces = {"wake_on": measure.read_wrdata(run.file("wake_on.txt"), real=["time", "vd"]), "wake": wake}
    for name, data in traces.items():
        amplitude, drift = measure.settled_tone(data["time"], data["vd"], F_CENTRE, reading, reading + WAKE_WINDOW_S)
        gains[name] = 20 * np.log10(amplitude / v_avail)
        print(f"# {name}: {gains[name]:.3f} dB, {drift:+.3f} dB from the first half of the window to the second")
    figures.update({"gain_on_db": gains["wake_on"], "gain_wake_db": gains["wake"],
                    "wake_error_db": abs(gains["wake"] - gains["wake_on"])})
    return figures


SUMMARY_FIGURES = (("gain", "freq_code"), ("gain", "bias_code"), ("gain", "gain_db"), ("gain", "peak_mhz"),
                   ("nf", "nf_db"), ("s11", "s11_hg_db"), ("s11", "s11_lg_db"), ("idd", "idd_ma"))


def spec_rows():
    """The locked rows and the project's own rows, as signoff/lna.toml reads them."""
    rows = []
    for name in ("lna.limits.toml", "lna.toml"):
        with open(ROOT / "signoff" / name, "rb") as file:
            rows += tomllib.load(file).get("spec", [])
    return rows


def limit_text(row, corner):
    """A row's limit as text, with the corners it holds at where it is not every corner."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        limit = f"{low:g} to {high:g}"
    else:
        limit = f"min {low:g}" if low is not None else f"max {high:g}"
    limit = f"{limit} {row.get('unit', '')}".strip()
    if row.get("stretch"):
        limit += " (stretch)"
    if corner not in row.get("corners", [corner]):
        limit += f" (at {', '.join(row['corners'])} only)"
    return limit


def bench_summary(run):
    """The main job: the whole circuit at one corner, trimmed, its main figures printed beside their limits."""
    figures = {}
    # the settling lines of each testbench are left out here and summed up in one line below
    with contextlib.redirect_stdout(io.StringIO()):
        for name in ("gain", "nf", "s11", "idd"):
            part = Run(name, run.corner, run.dir / name, run.coil, run.extracted)
            figures[name] = BENCH_FUNCTIONS[name](part)

    if run.extracted:
        path = Path(run.extracted)
        view = f"extracted core, {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, capacitance only"
    else:
        view = "schematic, with the estimated wire loads inside the core (sign-off judges the extracted core)"
    print(f"view: {view}")
    print(f"corner: {run.corner}")
    print("limits: signoff/lna.limits.toml and the project's rows in signoff/lna.toml; only signoff judges them")
    print()
    print(f"{'figure':<11} {'value':>10}  {'row':<17} limit")
    rows = [row for row in spec_rows() if "samples" not in row]
    for bench, name in SUMMARY_FIGURES:
        value = figures[bench][name]
        limits = [(row["name"], limit_text(row, run.corner)) for row in rows
                  if row["figure"] == f"{bench}.{name}"] or [("", "none")]
        for row_name, limit in limits:
            print(f"{name:<11} {value:>10.6g}  {row_name:<17} {limit}".rstrip())

    drift = max(abs(figures["idd"][key]) for key in ("idd_drift_pct", "idd_b7_drift_pct"))
    print(f"\nsettling: the supply current moved {drift:.2g} % per 100 ns from {IDD_WINDOW_S[0] * 1e9:.0f} to "
          f"{IDD_WINDOW_S[1] * 1e9:.0f} ns, where it is read (a run stops over {100 * IDD_DRIFT_MAX:g} %)")
    # printed here with the limits, so there is nothing left for show()
    return {}


BENCH_FUNCTIONS = {
    "gain": bench_gain, "s11": bench_s11, "nf": bench_nf, "idd": bench_idd, "lowgain": bench_lowgain,
    "stability": bench_stability, "kick": bench_kick, "tone": bench_tone, "ratings": bench_ratings,
    "off": bench_off, "off_ratings": bench_off_ratings, "wake": bench_wake, "settle": bench_settle, "summary": bench_summary,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.bench")
    parser.add_argument("bench", choices=sorted(BENCH_FUNCTIONS))
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS),
                        help="run outside signoff with the kit's corner files")
    parser.add_argument("--coil", default="lumped", choices=sorted(COILS), help="load coil (default %(default)s)")
    parser.add_argument("--dir", help="run folder (with --corner)")
    parser.add_argument("--netlist", help="extracted lna_core to simulate in place of the schematic (with --corner)")
    parser.add_argument("--mixer-ground", default="core", choices=sorted(MIXER_GROUNDS),
                        help="stability only: the mixer pair on the core's VSS, or on a ground pin of its own")
    parser.add_argument("--all-codes", action="store_true",
                        help="ratings only: every B at the trimmed F and at F - 1 and F + 1, in both modes")
    args = parser.parse_args(argv)

    def figures():
        if args.bench == "summary" and not args.corner:
            raise BenchError("summary runs outside signoff: give --corner")
        if args.netlist and not args.corner:
            raise BenchError("--netlist runs outside signoff: give --corner")
        if args.all_codes and args.bench != "ratings":
            raise BenchError("--all-codes is for the ratings testbench")
        run = Run(args.bench, args.corner, args.dir, args.coil, args.netlist, mixer_ground=args.mixer_ground)
        if args.all_codes:
            return bench_ratings(run, RATINGS_ALL_CASES)
        return BENCH_FUNCTIONS[args.bench](run)

    return report(f"bench {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
