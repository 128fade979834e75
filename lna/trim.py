import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_HZ = 2.44e9
BAND_LOW_HZ = 2.40e9
BAND_HIGH_HZ = 2.48e9
FIT_WINDOW_DB = 1.0
POWER_WINDOW_DB = 1.0
MAX_WIDTH_HZ = 1e9
MIN_POINTS = 5
PEAK_TIE_HZ = 1e3
POWER_TIE_DB = 1e-6
S11_TIE_DB = 1e-6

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


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: file missing")

    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if header is None:
            header = tokens
            continue
        if len(tokens) != len(header):
            raise TrimError(f"{path}: line {number} has {len(tokens)} values, "
                            f"the header names {len(header)} columns")
        values = []
        for token in tokens:
            try:
                values.append(float(token))
            except ValueError:
                raise TrimError(f"{path}: line {number}: '{token}' is not a number") from None
        rows.append((number, values))

    if header is None:
        raise TrimError(f"{path}: no header line")
    for name in REQUIRED_COLUMNS:
        if header.count(name) == 0:
            raise TrimError(f"{path}: no column {name}")
        if header.count(name) > 1:
            raise TrimError(f"{path}: column {name} given twice")

    columns = {}
    for name in REQUIRED_COLUMNS:
        index = header.index(name)
        for number, values in rows:
            if not np.isfinite(values[index]):
                raise TrimError(f"{path}: line {number}: {name} is {values[index]}")
        columns[name] = np.array([values[index] for _, values in rows])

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
    sweeps = [read_sweep(freq_file(freq_dir, code)) for code in FREQ_CODES]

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
    sweeps = [read_sweep(bias_file(bias_dir, code)) for code in BIAS_CODES]
    rows = [BiasRow(code, power_at_target(sweep), worst_s11(sweep))
            for code, sweep in zip(BIAS_CODES, sweeps)]

    # least worst-case S11 among the codes near the best power
    strongest = max(row.p_target_dbm for row in rows)
    window = [row for row in rows if row.p_target_dbm >= strongest - POWER_WINDOW_DB]
    least = min(row.s11_worst_db for row in window)
    best = min((row for row in window if row.s11_worst_db <= least + S11_TIE_DB),
               key=lambda row: row.code)
    return BiasPick(best.code, best.p_target_dbm, best.s11_worst_db, rows)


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
                                     description="Pick the LNA frequency or bias trim code.")
    parser.add_argument("mode", choices=("freq", "bias"))
    parser.add_argument("directory")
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
