import argparse
import re
import sys
from pathlib import Path

INPUTS = ["F0", "F1", "F2", "F3", "B0", "B1", "B2", "HG", "EN"]
INOUTS = ["RFP", "RFN", "SP", "SN", "OUTP", "OUTN", "IREF", "VDD", "VSS"]
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class ViewError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ViewError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, cell):
    """Port names of .subckt cell in the SPICE file at path, in their order."""
    found = []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            found.append(words[2:])
    if not found:
        raise ViewError(f"{path} holds no .subckt {cell}")
    if len(found) > 1:
        raise ViewError(f"{path} holds .subckt {cell} {len(found)} times")

    ports = []
    for word in found[0]:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    if not ports:
        raise ViewError(f".subckt {cell} in {path} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise ViewError(f".subckt {cell} in {path} repeats {', '.join(repeated)}")
    return ports


def stub(cell, ports):
    """Blackbox module with the supplies as ports, in the order given."""
    unknown = [port for port in ports if port not in INPUTS and port not in INOUTS]
    if unknown:
        raise ViewError(f"no direction for {', '.join(unknown)}: add each to INPUTS or INOUTS")
    for name in [cell, *ports]:
        if not IDENTIFIER.fullmatch(name):
            raise ViewError(f"{name} is no plain Verilog identifier")

    lines = ["(* blackbox *)", f"module {cell} ("]
    for index, port in enumerate(ports):
        direction = "input" if port in INPUTS else "inout"
        comma = "," if index < len(ports) - 1 else ""
        lines.append(f"    {direction} wire {port}{comma}")
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Verilog blackbox of a subcircuit, supplies included")
    parser.add_argument("spice")
    parser.add_argument("out")
    parser.add_argument("--cell", help="subcircuit name (default: the SPICE file's stem)")
    options = parser.parse_args(arguments)
    cell = options.cell or Path(options.spice).stem
    try:
        text = stub(cell, subckt_ports(options.spice, cell))
    except (ViewError, OSError) as error:
        print(f"verilog stub: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
