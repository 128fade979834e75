"""Datasheet tables from runs of the extracted core: the model's parameters at each corner, the
supply current of each bias code, the peak of each frequency code and the code pins held at half
the supply.
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.bench import (F_CENTRE, IDD_DRIFT_MAX, IDD_WINDOW_S, KIT_CORNERS, ROOT, BenchError, Run, echoed,
                       trim_summary)
from lna.trim import BIAS_CODES, FREQ_CODES, TrimError, fit_peak, freq_file, read_sweep

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOW_GAIN_CODES = (0, 7)
PINS = {"vf0": "F0", "vf1": "F1", "vf2": "F2", "vf3": "F3", "vb0": "B0", "vb1": "B1", "vb2": "B2", "vhg": "HG"}
PERCENTS = (0, 50, 100)
VERILOG_A = ROOT / "model" / "lna.va"

# parameters that the cards set apart from the fitted ones
CARD_PARAMETERS = ("hg",)

MEANINGS = {
    "gcs": "conductance of the series capacitors Cs",
    "ccs": "series capacitance Cs, RF pins to sources",
    "grf": "conductance at the RF pins besides Cs",
    "crf": "capacitance at the RF pins besides Cs",
    "g11": "pair input conductance at the sources",
    "c11": "pair input capacitance at the sources",
    "g12": "pair reverse transconductance",
    "c12": "pair reverse capacitance",
    "g21": "pair forward transconductance",
    "c21": "pair forward capacitance",
    "k3": "cubic term of the transfer",
    "g3in": "cubic term of the input conductance",
    "l": "resonator inductance",
    "c": "resonator capacitance",
    "g": "resonator conductance, negative conductance included",
    "g3n": "cubic term of the resonator conductance",
    "c3n": "cubic term of the resonator capacitance",
    "rtap": "coil centre-tap resistance (common mode)",
    "gsh": "low-gain shunt conductance",
    "csh": "low-gain shunt capacitance",
    "g3sh": "cubic term of the low-gain shunt",
    "c3sh": "cubic term of the low-gain shunt capacitance",
    "noise_in": "uncorrelated noise current density at the sources",
    "noise_out": "uncorrelated noise current density at the drains",
    "channel_in": "shared noise source at the sources",
    "channel_out": "shared noise source at the drains, in phase",
    "channel_out_q": "shared noise source at the drains, in quadrature",
}


class TableError(RuntimeError):
    pass


# runs

def settled_ma(path):
    """Mean supply current over the idd testbench's window, which must have settled."""
    data = measure.read_wrdata(path, real=["time", "idd"])
    mean, drift = measure.settled_mean(data["time"], data["idd"], *IDD_WINDOW_S)
    if not abs(drift) <= IDD_DRIFT_MAX:
        raise TableError(f"{Path(path).name}: the supply current moves {100 * drift:+.3f}% per 100 ns "
                         f"over its window, limit {100 * IDD_DRIFT_MAX:g}%")
    return 1e3 * mean


def code_peaks_mhz(freq_dir):
    """Fitted peak of each frequency code from the trim's sweeps, as lna.trim fits them."""
    peaks = []
    for code in FREQ_CODES:
        sweep = read_sweep(freq_file(freq_dir, code))
        try:
            peak_hz, _, _ = fit_peak(sweep.freq_hz, sweep.pout_dbm)
        except TrimError as error:
            raise TrimError(f"{sweep.path}: {error}") from None
        peaks.append(peak_hz / 1e6)
    return peaks


def run_codes(run):
    log = run.simulate("code_tables")
    codes = trim_summary(log)
    return {
        "corner": run.corner, "freq_code": codes["freq_code"], "bias_code": codes["bias_code"],
        "idd_hg_ma": [settled_ma(run.file(f"idd_b{code}_m1.txt")) for code in BIAS_CODES],
        "idd_lg_ma": {str(code): settled_ma(run.file(f"idd_b{code}_m0.txt")) for code in LOW_GAIN_CODES},
        "peak_mhz": code_peaks_mhz(run.file("trim/freq")),
    }


def run_floating(run):
    log = run.simulate("floating")
    codes = trim_summary(log)
    rows = []
    for source, pin in PINS.items():
        for percent in PERCENTS:
            data = measure.read_wrdata(run.file(f"floating_{source}_{percent}.txt"), real=["frequency", "gain_db"])
            rows.append({"pin": pin, "percent": percent,
                         "idd_ma": 1e3 * echoed(log, f"idd_{source}_{percent}"),
                         "gain_db": float(measure.interp_at(data["frequency"], data["gain_db"], F_CENTRE)),
                         "peak_mhz": float(data["frequency"][np.argmax(data["gain_db"])]) / 1e6})
    return {"corner": run.corner, "freq_code": codes["freq_code"], "bias_code": codes["bias_code"],
            "vdd": run.vdd, "rows": rows}


# reading the records

def read_record(path, keys):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise TableError(f"{path}: not a record")
    missing = [key for key in keys if key not in record]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return record


def number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path}: {name} is {value!r}, not a finite number")
    return float(value)


def by_corner(paths, keys):
    """Records keyed by corner; every corner of CORNERS exactly once."""
    records = {}
    for path in paths:
        record = read_record(path, ("corner",) + keys)
        corner = record["corner"]
        if corner not in CORNERS:
            raise TableError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        if corner in records:
            raise TableError(f"{path}: corner {corner} given twice")
        records[corner] = (path, record)
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise TableError(f"no record for {', '.join(missing)}")
    return {corner: records[corner] for corner in CORNERS}


def declared_parameters(text):
    """Every parameter that the Verilog-A module declares, with its default."""
    found = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)", text, re.M)
    if not found:
        raise TableError("model/lna.va declares no parameter")
    return dict(found)


def model_table(records, declared):
    """Rows of (name, unit, meaning, values by corner), and the declared parameters the cards leave
    at their defaults."""
    names = None
    units = {}
    values = {}
    for corner, (path, record) in records.items():
        parameters = record["parameters"]
        if not isinstance(parameters, list) or not parameters:
            raise TableError(f"{path}: no parameters")
        listed = []
        for entry in parameters:
            if not isinstance(entry, dict) or not {"name", "value", "unit"} <= set(entry):
                raise TableError(f"{path}: a parameter lacks its name, value or unit: {entry!r}")
            name = entry["name"]
            listed.append(name)
            if units.setdefault(name, entry["unit"]) != entry["unit"]:
                raise TableError(f"{path}: {name} in {entry['unit']}, elsewhere in {units[name]}")
            values.setdefault(name, {})[corner] = number(path, name, entry["value"])
        if len(set(listed)) != len(listed):
            raise TableError(f"{path}: a parameter is listed twice")
        if names is None:
            names = listed
        elif set(listed) != set(names):
            raise TableError(f"{path}: parameters {sorted(set(listed) ^ set(names))} differ from the other corners")
        for key in ("freq_code", "bias_code"):
            number(path, key, record[key])
    unknown = [name for name in names if name not in declared]
    if unknown:
        raise TableError(f"model/lna.va declares no {', '.join(unknown)}")
    unexplained = [name for name in names if name not in MEANINGS]
    if unexplained:
        raise TableError(f"no meaning for {', '.join(unexplained)}")
    defaults = {name: value for name, value in declared.items()
                if name not in names and name not in CARD_PARAMETERS}
    rows = [(name, units[name], MEANINGS[name], [values[name][corner] for corner in CORNERS]) for name in names]
    return rows, defaults


def code_records(paths):
    records = by_corner(paths, ("freq_code", "bias_code", "idd_hg_ma", "idd_lg_ma", "peak_mhz"))
    for corner, (path, record) in records.items():
        if not isinstance(record["idd_hg_ma"], list) or len(record["idd_hg_ma"]) != len(BIAS_CODES):
            raise TableError(f"{path}: idd_hg_ma must hold {len(BIAS_CODES)} codes")
        record["idd_hg_ma"] = [number(path, "idd_hg_ma", value) for value in record["idd_hg_ma"]]
        if not isinstance(record["idd_lg_ma"], dict) or set(record["idd_lg_ma"]) != {str(code) for code in LOW_GAIN_CODES}:
            raise TableError(f"{path}: idd_lg_ma must hold codes {LOW_GAIN_CODES}")
        record["idd_lg_ma"] = {int(code): number(path, "idd_lg_ma", value) for code, value in record["idd_lg_ma"].items()}
        if not isinstance(record["peak_mhz"], list) or len(record["peak_mhz"]) != len(FREQ_CODES):
            raise TableError(f"{path}: peak_mhz must hold {len(FREQ_CODES)} codes")
        record["peak_mhz"] = [number(path, "peak_mhz", value) for value in record["peak_mhz"]]
    return {corner: record for corner, (_, record) in records.items()}


def floating_record(path):
    record = read_record(path, ("corner", "freq_code", "bias_code", "vdd", "rows"))
    number(path, "vdd", record["vdd"])
    if not isinstance(record["rows"], list):
        raise TableError(f"{path}: rows is not a list")
    for row in record["rows"]:
        if not isinstance(row, dict) or row.get("pin") not in PINS.values() or row.get("percent") not in PERCENTS:
            raise TableError(f"{path}: a row names no known pin and level: {row!r}")
        for key in ("idd_ma", "gain_db", "peak_mhz"):
            number(path, key, row.get(key))
    for pin in PINS.values():
        levels = sorted(row["percent"] for row in record["rows"] if row["pin"] == pin)
        if levels != list(PERCENTS):
            raise TableError(f"{path}: {pin} is given at {levels} percent of the supply, {list(PERCENTS)} needed")
    return record


def worst_current(records):
    """Largest supply current over corners and codes in each mode: {mode: (mA, corner, code)}."""
    cases = {"hg": [], "lg": []}
    for corner, record in records.items():
        cases["hg"] += [(value, corner, code) for code, value in enumerate(record["idd_hg_ma"])]
        cases["lg"] += [(value, corner, code) for code, value in record["idd_lg_ma"].items()]
    return {mode: max(found, key=lambda case: case[0]) for mode, found in cases.items()}


def mode_difference_ua(records):
    """Largest change of the supply current between the modes at the same corner and code."""
    return max(abs(record["idd_lg_ma"][code] - record["idd_hg_ma"][code]) * 1e3
               for record in records.values() for code in record["idd_lg_ma"])


def steps_mhz(peaks):
    """Fall of the peak from each code to the next."""
    return [peaks[code] - peaks[code + 1] for code in range(len(peaks) - 1)]


# documents

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return "\n".join(lines) + "\n"


def engineering(value):
    return f"{value:.5g}"


def model_document(records, declared, command):
    rows, defaults = model_table(records, declared)
    codes = [("trimmed frequency code F", "freq_code"), ("trimmed bias code B", "bias_code")]
    table = [[label, "", ""] + [str(int(records[corner][1][key])) for corner in CORNERS] for label, key in codes]
    table += [[f"``{name}``", unit, meaning] + [engineering(value) for value in values]
              for name, unit, meaning, values in rows]
    fixed = ", ".join(f"``{name}`` = {value}" for name, value in defaults.items())
    text = [
        f".. generated by {command}; edit lna/tables.py or lna/model.py, not this file",
        "",
        "Model parameters",
        "================",
        "",
        "The parameters of model/lna.va at each corner, as the model testbench takes them from runs of the",
        "extracted core (build/extracted/lna_core.spice, capacitance only) with its coil, at the codes that",
        "the trim picks at that corner (``python3 -m lna.model --corner C --netlist",
        f"build/extracted/lna_core.spice``, run by ``{command}``). Both cards carry the same values:",
        "lna_hg sets ``hg`` = 1 (high gain) and lna_lg sets ``hg`` = 0. Every voltage and current is",
        "differential. Values are in SI units. In the low-gain one-tone sweep each drive replaces ``g3in``,",
        "``k3`` and ``g3sh`` by the cubic terms at its own swings; the table gives the cards as written.",
        "",
        list_table(["parameter", "unit", "meaning"] + list(CORNERS), table, [10, 8, 34] + [12] * len(CORNERS)),
    ]
    if defaults:
        text.append(f"The cards leave {fixed} at the default of model/lna.va.\n")
    return "\n".join(text)


def code_document(records, floating, command):
    codes_rows = [["trimmed F, B", ""] + [f"{records[c]['freq_code']}, {records[c]['bias_code']}" for c in CORNERS]]
    codes_rows += [[f"{code}", "high"] + [f"{records[c]['idd_hg_ma'][code]:.3f}" for c in CORNERS] for code in BIAS_CODES]
    codes_rows += [[f"{code}", "low"] + [f"{records[c]['idd_lg_ma'][code]:.3f}" for c in CORNERS] for code in LOW_GAIN_CODES]
    worst = worst_current(records)
    difference = mode_difference_ua(records)

    peak_header = ["F"]
    for corner in CORNERS:
        peak_header += [f"{corner} peak", "step"]
    peak_rows = []
    steps = {corner: steps_mhz(records[corner]["peak_mhz"]) for corner in CORNERS}
    for code in FREQ_CODES:
        row = [str(code)]
        for corner in CORNERS:
            row.append(f"{records[corner]['peak_mhz'][code]:.1f}")
            row.append(f"{steps[corner][code]:.1f}" if code < len(FREQ_CODES) - 1 else "")
        peak_rows.append(row)
    every_step = [(step, corner, code) for corner in CORNERS for code, step in enumerate(steps[corner])]
    least, most = min(every_step), max(every_step)

    vdd = floating["vdd"]
    pin_rows = []
    for pin in PINS.values():
        cases = {row["percent"]: row for row in floating["rows"] if row["pin"] == pin}
        row = [pin]
        for percent in PERCENTS:
            case = cases[percent]
            row.append(f"{case['idd_ma']:.3f}, {case['gain_db']:.1f}, {case['peak_mhz']:.0f}")
        pin_rows.append(row)

    text = [
        f".. generated by {command}; edit lna/tables.py or its decks, not this file",
        "",
        "Code tables",
        "===========",
        "",
        "Every figure here is a simulation of the extracted core (build/extracted/lna_core.spice,",
        "capacitance only) with its package, the one-pi coil, the mixer gates and the routing outside",
        f"the core (benches/routing.spice), made by ``{command}`` (benches/code_tables.cir at each",
        f"corner, benches/floating.cir at {floating['corner']}). Each run trims the core first, as the gain",
        "testbench does, at that corner's own supply and temperature.",
        "",
        "Supply current",
        "--------------",
        "",
        "The supply current is drawn from the board supply with IREF included, at the frequency code",
        "that the trim picks at that corner. It is the mean from 400 to 500 ns after the start of a",
        "10 ns supply ramp, as the idd testbench reads it, and must drift by less than 0.1% per 100 ns",
        "over that window. Currents are in mA.",
        "",
        list_table(["B", "gain mode"] + list(CORNERS), codes_rows),
        f"The largest supply current is {worst['hg'][0]:.3f} mA in high gain ({worst['hg'][1]}, B "
        f"{worst['hg'][2]})\nand {worst['lg'][0]:.3f} mA in low gain ({worst['lg'][1]}, B {worst['lg'][2]}). At "
        f"the same corner and code the two modes\ndiffer by "
        + (f"at most {difference:.1f} uA." if difference >= 0.1 else "less than 0.1 uA."),
        "",
        "Frequency codes",
        "---------------",
        "",
        "The peak of each frequency code in MHz, at bias code 4 in high gain, fitted to the trim's own",
        "sweeps (benches/trim.ctl, 2.2 to 2.7 GHz in 1 MHz steps) as lna/trim.py fits them. The step is",
        "the fall of the peak from that code to the next.",
        "",
        list_table(peak_header, peak_rows),
        f"The step between neighbouring codes lies from {least[0]:.1f} MHz ({least[1]}, F {least[2]} to "
        f"{least[2] + 1})\nto {most[0]:.1f} MHz ({most[1]}, F {most[2]} to {most[2] + 1}).",
        "",
        "Code pins held between the rails",
        "--------------------------------",
        "",
        f"At {floating['corner']} ({vdd:g} V) the core is trimmed (F {floating['freq_code']}, B "
        f"{floating['bias_code']}, high gain), then each code pin",
        "and HG in turn is held at 0 V, at half the supply and at the supply while the others keep",
        "their codes. Each cell gives the supply current in mA (from the operating point), the gain at",
        "2.44 GHz in dB and the frequency of the largest gain in MHz (2.2 to 2.7 GHz in 5 MHz steps).",
        "",
        list_table(["pin", "0 V", f"{vdd / 2:g} V", f"{vdd:g} V"], pin_rows),
    ]
    return "\n".join(text)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    os.replace(part, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.tables")
    parser.add_argument("table", choices=("codes", "floating", "codes-doc", "model-doc"))
    parser.add_argument("inputs", nargs="*", help="records for codes-doc (codes then floating) and model-doc")
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS))
    parser.add_argument("--netlist", help="extracted lna_core; default the schematic blocks")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--command", default="make", help="the command named in a document's first line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.table in ("codes", "floating"):
            if not args.corner:
                raise TableError(f"{args.table} runs outside signoff: give --corner")
            deck = {"codes": "code_tables", "floating": "floating"}[args.table]
            run = Run(deck, args.corner, args.dir, netlist=args.netlist)
            record = (run_codes if args.table == "codes" else run_floating)(run)
            write_atomic(args.out, json.dumps(record, indent=1) + "\n")
        elif args.table == "codes-doc":
            if len(args.inputs) != len(CORNERS) + 1:
                raise TableError(f"codes-doc takes {len(CORNERS)} code records and one pin record")
            records = code_records(args.inputs[:-1])
            floating = floating_record(args.inputs[-1])
            write_atomic(args.out, code_document(records, floating, args.command))
        else:
            records = by_corner(args.inputs, ("freq_code", "bias_code", "parameters"))
            declared = declared_parameters(VERILOG_A.read_text())
            write_atomic(args.out, model_document(records, declared, args.command))
    except (TableError, TrimError, BenchError, measure.MeasureError, OSError, ValueError, KeyError,
            TypeError) as error:
        print(f"tables {args.table} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
