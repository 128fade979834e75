"""A common-mode damper beside the extracted core, for what-if runs: equal capacitors from OUTP and
OUTN to a midpoint and a resistor from it to VSS, which the differential mode does not see.

python3 -m lna.damper EXTRACTED OUT --capacitance 40f --resistance 100
"""

import argparse
import re
import sys
from pathlib import Path

PORTS = "RFP RFN SP SN OUTP OUTN IREF F0 F1 F2 F3 B0 B1 B2 HG EN VDD VSS"
HEADER = f".subckt lna_core {PORTS}"


class DamperError(RuntimeError):
    pass


def spice_value(text):
    """A positive SPICE number with an optional scale suffix (f, p, n, u, m, k, meg)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise DamperError(f"'{text}' is not a SPICE value")
    value = float(match.group(1)) * scales[match.group(2)]
    if value <= 0:
        raise DamperError(f"'{text}' must be positive")
    return value


def damped_netlist(extracted, capacitance, resistance):
    """The extracted core renamed lna_core_drawn, inside an lna_core that adds the damper."""
    lines = extracted.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == ".subckt"]
    core = [index for index in headers if lines[index].split()[1] == "lna_core"]
    if len(core) != 1:
        raise DamperError(f"the netlist defines lna_core {len(core)} times, once expected")
    if " ".join(lines[core[0]].split()) != HEADER:
        raise DamperError(f"lna_core has other ports than {PORTS}: {lines[core[0]]}")
    ends = [index for index, line in enumerate(lines) if index > core[0] and line.split()[:1] == [".ends"]]
    if not ends:
        raise DamperError("lna_core has no .ends")
    lines[core[0]] = HEADER.replace("lna_core", "lna_core_drawn", 1)
    lines[ends[0]] = ".ends lna_core_drawn"
    wrapper = [
        "",
        f"* common-mode damper beside the drawn core: {capacitance:.4g} F a side, {resistance:.4g} ohm",
        HEADER,
        f"XDRAWN {PORTS} lna_core_drawn",
        f"CDMP OUTP DMID {capacitance:.6g}",
        f"CDMN OUTN DMID {capacitance:.6g}",
        f"RDM DMID VSS {resistance:.6g}",
        ".ends lna_core",
    ]
    return "\n".join(lines + wrapper) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.damper")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--capacitance", required=True, help="each side, e.g. 40f")
    parser.add_argument("--resistance", required=True, help="midpoint to VSS, e.g. 100")
    args = parser.parse_args(argv)
    try:
        text = damped_netlist(Path(args.extracted).read_text(), spice_value(args.capacitance),
                              spice_value(args.resistance))
    except (DamperError, OSError) as error:
        print(f"damper failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
