import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "gmid"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS_UM = (0.15, 0.3, 0.5, 1.0)
WIDTH_UM = 5.0
DIFFUSION_UM = 0.29
SUPPLY_V = 1.8
DRAIN_V = 0.9
TEMPERATURE_C = 27
SWEEP_STEP_V = 0.01

COLUMNS = ("vgs", "id_a", "gm_s", "gds_s", "cgg_f",
           "gm_id", "id_w", "ft_hz", "gm_ro", "cgg_w")
LOOKUP_FIELDS = ("id_w", "ft_hz", "gm_ro", "cgg_w", "vgs")

# tt model files, in the order sign-off includes them
TT_HEADER = (
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
    ".include {combined}/continuous/parameters_fet_tt.spice",
    ".include {combined}/continuous/parameters_res_nom.spice",
    ".include {combined}/continuous/parameters_cap_nom.spice",
    ".include {combined}/continuous/models_global.spice",
    ".include {combined}/continuous/models_fet.spice",
    ".include {combined}/continuous/models_bjt.spice",
    ".include {combined}/continuous/models_diodes.spice",
    ".include {combined}/continuous/models_resistors.spice",
    ".include {combined}/continuous/models_capacitors.spice",
    ".include {combined}/corners/tt.spice",
    ".include {combined}/corners/tt/specialized_cells.spice",
    ".include {combined}/rescap/res_typical__cap_typical.spice",
    ".include {combined}/rescap/res_typical__cap_typical__lin.spice",
)

# ngspice reads .spiceinit from its working folder, so the kit's init
# settings are written next to every deck
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# BSIM4 cgg is the intrinsic part only, so the constant overlap terms
# (cgsl = cgdl = 0 in these models) are added to get the gate total
SAVED = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def combined_folder():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk_root / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise FileNotFoundError(f"SKY130 model folder not found: {folder}")
    return folder


def device_name(device):
    short = device.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return short


def table_path(device, length_um, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device_name(device)}_L{length_um:g}.csv"


def instance_vector(device, quantity):
    return f"@m.xm1.msky130_fd_pr__{device}[{quantity}]"


def device_netlist(device, length_um, gate_v=0.0, ac=False):
    width = WIDTH_UM
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    geometry = (f"W={width:g} L={length_um:g} nf=1 "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    drive = f"{gate_v:g}" + (" ac 1" if ac else "")

    # the gate source is gate-to-source for the nfet and source-to-gate
    # for the pfet, so the sweep variable is |vgs| for both
    if device == "nfet_01v8":
        return [
            "vsrc s 0 0",
            f"vds d s {DRAIN_V}",
            f"vgs g s {drive}",
            f"XM1 d g s s sky130_fd_pr__nfet_01v8 {geometry}",
        ], "vgs"
    return [
        f"vsrc s 0 {SUPPLY_V}",
        f"vsd s d {DRAIN_V}",
        f"vsg s g {drive}",
        f"XM1 d g s s sky130_fd_pr__pfet_01v8 {geometry}",
    ], "vsg"


def model_header():
    combined = combined_folder()
    return [line.format(combined=combined) for line in TT_HEADER]


def run_ngspice(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        tail = "\n".join(log.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed (exit {result.returncode}):\n{tail}")
    return log


def read_wrdata(path, count):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1:
        raise RuntimeError(f"{path}: expected {count + 1} columns, found {data.shape[1]}")
    return data


def sweep(device, length_um):
    device = device_name(device)
    circuit, source = device_netlist(device, length_um)
    vectors = [instance_vector(device, quantity) for quantity in SAVED]
    # stop half a step late so rounding never drops the 1.8 V point
    stop = SUPPLY_V + SWEEP_STEP_V / 2
    deck = "\n".join([
        f"* gm/id sweep, sky130_fd_pr__{device} L={length_um:g}",
        *model_header(),
        f".temp {TEMPERATURE_C}",
        *circuit,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc {source} 0 {stop:g} {SWEEP_STEP_V:g}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])

    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        run_ngspice(deck, folder)
        data = read_wrdata(Path(folder) / "sweep.txt", len(SAVED))

    vgs = data[:, 0]
    values = dict(zip(SAVED, data[:, 1:].T))
    current = np.abs(values["id"])
    gm = np.abs(values["gm"])
    gds = np.abs(values["gds"])
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]

    return {
        "vgs": vgs,
        "id_a": current,
        "gm_s": gm,
        "gds_s": gds,
        "cgg_f": cgg,
        "gm_id": gm / current,
        "id_w": current / WIDTH_UM,
        "ft_hz": gm / (2 * math.pi * cgg),
        "gm_ro": gm / gds,
        "cgg_w": cgg / WIDTH_UM,
    }


def write_table(table, path, device, length_um):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    title = (f"# generated by lna/gmid.py: sky130_fd_pr__{device} W={WIDTH_UM:g} "
             f"L={length_um:g} nf=1, tt, {TEMPERATURE_C} C, |vds|={DRAIN_V} V, vsb=0")
    if device == "pfet_01v8":
        title += ", vgs column holds vsg"
    rows = np.column_stack([table[name] for name in COLUMNS])
    with path.open("w") as handle:
        handle.write(title + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:.3f}," + ",".join(f"{value:.6e}" for value in row[1:]) + "\n")


def build_tables(folder=DEFAULT_FOLDER, report=None):
    paths = []
    for device in DEVICES:
        for length_um in LENGTHS_UM:
            path = table_path(device, length_um, folder)
            write_table(sweep(device, length_um), path, device, length_um)
            paths.append(path)
            if report:
                report(f"wrote {path}")
    return paths


def load_table(device, length_um, folder=DEFAULT_FOLDER):
    path = table_path(device, length_um, folder)
    if not path.is_file():
        swept = ", ".join(f"{value:g}" for value in LENGTHS_UM)
        raise FileNotFoundError(
            f"no gm/ID table {path} (swept lengths are {swept} um), "
            f"build the tables with python3 -m lna.gmid --out {Path(folder)}")
    with path.open() as handle:
        handle.readline()
        header = handle.readline().strip().split(",")
        data = np.loadtxt(handle, delimiter=",", ndmin=2)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def inversion_branch(table):
    # walk down from the top of the sweep, because the short pfet has a
    # leakage region near vsg = 0 with a higher gm/ID than its moderate
    # inversion peak, so the global maximum is the wrong starting point
    gm_id = table["gm_id"]
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return slice(start, len(gm_id))


def at_gm_id(device, length_um, gm_id, folder=DEFAULT_FOLDER):
    table = load_table(device, length_um, folder)
    branch = inversion_branch(table)

    # np.interp needs a rising abscissa, and gm/ID falls along the branch
    target = table["gm_id"][branch][::-1]
    low, high = target[0], target[-1]
    if not low <= gm_id <= high:
        raise ValueError(
            f"gm/ID = {gm_id:g} 1/V is outside {low:.2f} to {high:.2f} 1/V "
            f"for {device_name(device)} L={length_um:g}")
    return {name: float(np.interp(gm_id, target, table[name][branch][::-1]))
            for name in LOOKUP_FIELDS}


def ac_gate_capacitance(device, length_um, vgs, frequency_hz=1e6):
    device = device_name(device)
    circuit, source = device_netlist(device, length_um, gate_v=vgs, ac=True)
    deck = "\n".join([
        f"* gate capacitance, sky130_fd_pr__{device} L={length_um:g}",
        *model_header(),
        f".temp {TEMPERATURE_C}",
        *circuit,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
        f"let cgate = abs(imag(i({source})))/(2*pi*{frequency_hz:g})",
        "wrdata ac.txt cgate",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        run_ngspice(deck, folder)
        data = read_wrdata(Path(folder) / "ac.txt", 1)
    return float(data[0, 1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.gmid",
                                     description="SKY130 gm/ID tables from ngspice sweeps")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER), help="table folder")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print table values at one gm/ID, building the tables if needed")
    args = parser.parse_args(argv)

    if args.lookup:
        device, length, target = args.lookup
        try:
            length, target = float(length), float(target)
            swept = any(math.isclose(length, value) for value in LENGTHS_UM)
            if swept and not table_path(device, length, args.out).is_file():
                print(f"tables missing in {args.out}, running the sweep", file=sys.stderr)
                build_tables(args.out)
            point = at_gm_id(device, length, target, args.out)
        except (FileNotFoundError, ValueError) as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        for name, value in point.items():
            print(f"{name} = {value:.4g}")
        return 0

    start = time.monotonic()
    build_tables(args.out, report=print)
    print(f"sweep time {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
