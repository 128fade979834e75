import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_HZ = 2.44e9
BAND_LOW_HZ = 2.40e9
BAND_HIGH_HZ = 2.48e9
FIT_WINDOW_DB = 1.0
MAX_WIDTH_HZ = 1e9
MIN_POINTS = 5
PEAK_TIE_HZ = 1e3
POWER_TIE_DB = 1e-6
S11_TIE_DB = 1e-6
# the trim's own sweep at -18 dB leaves 9 dB of the -9 dB limit to the package, the board and mismatch
S11_TARGET_DB = -18.0

FREQ_CODES = range(16)
BIAS_CODES = range(8)
REQUIRED_COLUMNS = ("freq_hz", "pout_dbm", "s11_db")


class TrimError(Exception):
    pass


@dataclass
class Sweep:
    path: Path
    freq_hz: np.ndarray
    pout_dbm: np.ndarray
    s11_db: np.ndarray


@dataclass
class FreqRow:
    code: int
    peak_hz: float
    peak_dbm: float
    width_hz: float
    p_target_dbm: float


@dataclass
class FreqPick:
    code: int
    peak_hz: float
    rows: list

    @property
    def peak_mhz(self):
        return self.peak_hz / 1e6


@dataclass
class BiasRow:
    code: int
    p_target_dbm: float
    s11_worst_db: float


@dataclass
class BiasPick:
    code: int
    p_target_dbm: float
    s11_worst_db: float
    rows: list


def freq_file(directory, code):
    return Path(directory) / f"code_{code:02d}.txt"


def bias_file(directory, code):
    return Path(directory) / f"code_{code}.txt"


def split_line(line, comma):
    if comma:
        return [field.strip() for field in next(csv.reader([line], skipinitialspace=True))]
    return line.split()


def sweep_folder(directory, first, last):
    folder = Path(directory)
    if folder.is_file():
        raise TrimError(f"{folder} is a file: give the folder that holds {first} .. {last}")
    if not folder.is_dir():
        raise TrimError(f"{folder}: no such folder")
    return folder


def read_sweep(path):
    path = Path(path)
    if path.is_dir():
        raise TrimError(f"{path}: a folder, where a sweep file is expected")
    if not path.is_file():
        raise TrimError(f"{path}: file missing")

    header = None
    comma = False
    rows = []
    # utf-8-sig drops the byte-order mark that spreadsheets put ahead of the header
    for number, line in enumerate(path.read_text(encoding="utf-8-sig").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if header is None:
            comma = "," in line
            header = split_line(line, comma)
            continue
        tokens = split_line(line, comma)
        if len(tokens) != len(header):
            separator = "commas" if comma else "spaces"
            raise TrimError(f"{path}: line {number} has {len(tokens)} values, "
                            f"the header names {len(header)} columns separated by {separator}")
        rows.append((number, tokens))

    if header is None:
        raise TrimError(f"{path}: no header line")
    for name in REQUIRED_COLUMNS:
        if header.count(name) == 0:
            raise TrimError(f"{path}: no column {name} in the header '{' '.join(header)}'")
        if header.count(name) > 1:
            raise TrimError(f"{path}: column {name} given twice")

    columns = {}
    for name in REQUIRED_COLUMNS:
        index = header.index(name)
        values = []
        for number, tokens in rows:
            try:
                value = float(tokens[index])
            except ValueError:
                raise TrimError(f"{path}: line {number}: '{tokens[index]}' is not a number") from None
            if not np.isfinite(value):
                raise TrimError(f"{path}: line {number}: {name} is {value}")
            values.append(value)
        columns[name] = np.array(values)

    if len(rows) < MIN_POINTS:
        raise TrimError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    freq = columns["freq_hz"]
    for k in range(1, len(freq)):
        if freq[k] <= freq[k - 1]:
            raise TrimError(f"{path}: line {rows[k][0]}: frequency {freq[k]:.6g} Hz "
                            f"does not rise above {freq[k - 1]:.6g} Hz")

    return Sweep(path, freq, columns["pout_dbm"], columns["s11_db"])


def fit_peak(freq_hz, pout_dbm):
    freq = np.asarray(freq_hz, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if len(freq) < MIN_POINTS:
        raise TrimError(f"{len(freq)} points, at least {MIN_POINTS} needed")

    # fit window
    top_index = int(np.argmax(pout))
    top = pout[top_index]
    chosen = np.flatnonzero(pout >= top - FIT_WINDOW_DB)
    if len(chosen) < MIN_POINTS:
        distance = np.abs(freq - freq[top_index])
        chosen = np.argsort(distance, kind="stable")[:MIN_POINTS]

    # Fit 1/P as a cubic in frequency. The quadratic alone is exact for a
    # Lorentzian, and the cubic term takes up the skew of a real tank, which
    # otherwise moves a Q = 5 vertex about 2 MHz high.
    scale = max(np.max(np.abs(freq[chosen] - freq[top_index])), 1.0)
    x = (freq[chosen] - freq[top_index]) / scale
    y = 10 ** ((top - pout[chosen]) / 10)
    c0, c1, c2, c3 = np.linalg.lstsq(np.vander(x, 4, increasing=True), y, rcond=None)[0]

    # vertex of the fit
    discriminant = c2 * c2 - 3 * c3 * c1
    if discriminant <= 0 or c2 + np.sqrt(discriminant) <= 0:
        raise TrimError("the fitted response has no maximum")
    curvature = np.sqrt(discriminant)
    vertex = -c1 / (c2 + curvature)
    floor = c0 + vertex * (c1 + vertex * (c2 + vertex * c3))
    if floor <= 0:
        raise TrimError("the fitted response has no maximum")

    width = 2 * np.sqrt(floor / curvature) * scale
    if width > MAX_WIDTH_HZ:
        raise TrimError(f"-3 dB width {width / 1e6:.0f} MHz exceeds "
                        f"{MAX_WIDTH_HZ / 1e6:.0f} MHz")

    peak_hz = freq[top_index] + vertex * scale
    peak_dbm = top - 10 * np.log10(floor)
    return float(peak_hz), float(peak_dbm), float(width)


def power_at_target(sweep):
    if not sweep.freq_hz[0] <= TARGET_HZ <= sweep.freq_hz[-1]:
        raise TrimError(f"{sweep.path}: sweep does not cover {TARGET_HZ / 1e6:.0f} MHz")
    return float(np.interp(TARGET_HZ, sweep.freq_hz, sweep.pout_dbm))


def worst_s11(sweep):
    freq = sweep.freq_hz
    if not (freq[0] <= BAND_LOW_HZ and freq[-1] >= BAND_HIGH_HZ):
        raise TrimError(f"{sweep.path}: sweep does not cover "
                        f"{BAND_LOW_HZ / 1e6:.0f} to {BAND_HIGH_HZ / 1e6:.0f} MHz")
    inside = (freq >= BAND_LOW_HZ) & (freq <= BAND_HIGH_HZ)
    edges = np.interp([BAND_LOW_HZ, BAND_HIGH_HZ], freq, sweep.s11_db)
    return float(max(np.max(sweep.s11_db[inside], initial=-np.inf), np.max(edges)))


def pick_freq(freq_dir):
    folder = sweep_folder(freq_dir, freq_file("", FREQ_CODES[0]), freq_file("", FREQ_CODES[-1]))
    sweeps = [read_sweep(freq_file(folder, code)) for code in FREQ_CODES]

    rows = []
    for code, sweep in zip(FREQ_CODES, sweeps):
        try:
            peak_hz, peak_dbm, width_hz = fit_peak(sweep.freq_hz, sweep.pout_dbm)
        except TrimError as error:
            raise TrimError(f"{sweep.path}: {error}") from None
        rows.append(FreqRow(code, peak_hz, peak_dbm, width_hz, power_at_target(sweep)))

    # nearest peak, then power at the target, then the lower code
    nearest = min(abs(row.peak_hz - TARGET_HZ) for row in rows)
    tied = [row for row in rows if abs(row.peak_hz - TARGET_HZ) <= nearest + PEAK_TIE_HZ]
    strongest = max(row.p_target_dbm for row in tied)
    best = min((row for row in tied if row.p_target_dbm >= strongest - POWER_TIE_DB),
               key=lambda row: row.code)
    return FreqPick(best.code, best.peak_hz, rows)


def pick_bias(bias_dir):
    folder = sweep_folder(bias_dir, bias_file("", BIAS_CODES[0]), bias_file("", BIAS_CODES[-1]))
    sweeps = [read_sweep(bias_file(folder, code)) for code in BIAS_CODES]
    rows = [BiasRow(code, power_at_target(sweep), worst_s11(sweep))
            for code, sweep in zip(BIAS_CODES, sweeps)]

    # the strongest code that still matches to the target, as more current lowers the noise figure;
    # where no code reaches it, the best-matched one
    matched = [row for row in rows if row.s11_worst_db <= S11_TARGET_DB]
    if matched:
        strongest = max(row.p_target_dbm for row in matched)
        best = min((row for row in matched if row.p_target_dbm >= strongest - POWER_TIE_DB),
                   key=lambda row: row.code)
    else:
        least = min(row.s11_worst_db for row in rows)
        best = min((row for row in rows if row.s11_worst_db <= least + S11_TIE_DB),
                   key=lambda row: row.code)
    return BiasPick(best.code, best.p_target_dbm, best.s11_worst_db, rows)


SWEEP_FORMAT = f"""\
sweep files:
  freq  code_00.txt .. code_15.txt, frequency codes F 0 to 15, high gain, B 4
  bias  code_0.txt .. code_7.txt, bias codes B 0 to 7 at the picked F

Each file is a table. Blank lines and lines that start with # are skipped. The
first other line is the header, which names the columns. Three columns are read
by these names, in any order, and other columns are ignored:
  freq_hz   frequency in Hz, rising from row to row
  pout_dbm  output power in dBm (only differences between points and codes count)
  s11_db    input reflection in dB
Values are separated by spaces or tabs, or by commas when the header holds a
comma, in which case a field may be in double quotes. Every row has a field for
each column of the header, and the three columns read hold finite numbers.

A sweep has at least {MIN_POINTS} points. A frequency sweep must cover {TARGET_HZ / 1e6:.0f} MHz. It
should hold its code's gain peak with points on both sides within {FIT_WINDOW_DB:g} dB of it,
since the peak is a fit over those points; a fit with no maximum or a -3 dB
width over {MAX_WIDTH_HZ / 1e6:.0f} MHz is refused. A bias sweep must cover {BAND_LOW_HZ / 1e6:.0f} to {BAND_HIGH_HZ / 1e6:.0f} MHz.
The testbenches write 501 points from 2200 to 2700 MHz with ngspice's wrdata.
"""


def write_raw(path, names, values):
    lines = [
        "Title: trim",
        "Date: none",
        "Plotname: trim",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        "No. Points: 1",
        "Variables:",
        "\t0\tindex\tnotype",
    ]
    lines += [f"\t{number}\t{name}\tnotype" for number, name in enumerate(names, start=1)]
    lines += ["Values:", " 0\t0"]
    lines += [f"\t{value}" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.trim",
                                     description="Pick the LNA frequency or bias trim code. freq picks the code "
                                                 "whose fitted gain peak lies nearest 2440 MHz; bias picks the "
                                                 "strongest code at 2440 MHz whose worst S11 from 2400 to 2480 MHz "
                                                 f"is {S11_TARGET_DB:g} dB or better, or the best-matched code "
                                                 "where none is. Ties go to the lower code.",
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     epilog=SWEEP_FORMAT)
    parser.add_argument("mode", choices=("freq", "bias"),
                        help="freq: one sweep for each frequency code; bias: one for each bias code")
    parser.add_argument("directory", help="folder that holds the sweep files of the mode")
    parser.add_argument("--raw", metavar="OUT", help="also write the pick as an ngspice rawfile")
    args = parser.parse_args(argv)

    if args.raw:
        Path(args.raw).unlink(missing_ok=True)

    try:
        if args.mode == "freq":
            pick = pick_freq(args.directory)
        else:
            pick = pick_bias(args.directory)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    if args.mode == "freq":
        for row in pick.rows:
            print(f"# code {row.code:02d} peak_mhz {row.peak_hz / 1e6:.3f} "
                  f"width_mhz {row.width_hz / 1e6:.1f} peak_dbm {row.peak_dbm:.3f} "
                  f"p2440_dbm {row.p_target_dbm:.3f}")
        print(f"freq_code = {pick.code}")
        print(f"fitted_peak_mhz = {pick.peak_mhz:.3f}")
        names = ("freq_code", "fitted_peak_mhz")
        values = (str(pick.code), f"{pick.peak_mhz:.3f}")
    else:
        for row in pick.rows:
            print(f"# code {row.code} p2440_dbm {row.p_target_dbm:.3f} "
                  f"s11_worst_db {row.s11_worst_db:.3f}")
        print(f"bias_code = {pick.code}")
        print(f"p2440_dbm = {pick.p_target_dbm:.3f}")
        print(f"s11_worst_db = {pick.s11_worst_db:.3f}")
        names = ("bias_code",)
        values = (str(pick.code),)

    if args.raw:
        write_raw(args.raw, names, values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
