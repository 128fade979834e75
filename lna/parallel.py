"""Parallel MOS fingers of an extracted netlist merged into one instance each, for runs without mismatch.

Magic extracts every finger as its own device, so the core's 387 MOS instances hold 82 distinct
ones. Fingers with the same nodes, model and sizes carry the same currents and charges, so one
instance with m set to their count is the same circuit, and a small-signal sweep loads about a fifth
of the devices. A mismatch run must keep the fingers apart, because copies made with m share one draw.
"""

import re


class ParallelError(ValueError):
    pass


MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+"):
            if not lines:
                raise ParallelError("a continuation line starts the netlist")
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text):
    """The netlist with identical MOS instances merged, and the instance counts before and after."""
    out = []
    groups = []
    merged = {}
    inside = False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise ParallelError(f"subcircuit {words[1]} opens inside another")
            inside, merged = True, {}
        elif head == ".ends":
            if not inside:
                raise ParallelError(".ends without .subckt")
            inside = False
        nodes = [word for word in words[1:] if "=" not in word]
        if not (inside and head.startswith("x") and nodes and MOS_MODEL.match(nodes[-1])):
            out.append(line)
            continue
        params = sorted(word.lower() for word in words[1:] if "=" in word)
        if any(param.split("=")[0] in ("m", "mult") for param in params):
            raise ParallelError(f"{words[0]} already has a multiplier")
        key = (tuple(node.lower() for node in nodes), tuple(params))
        if key in merged:
            merged[key][1] += 1
            continue
        merged[key] = [len(out), 1]
        groups.append(merged[key])
        out.append(line)
    if inside:
        raise ParallelError("a subcircuit is never closed")
    if not groups:
        raise ParallelError("the netlist holds no MOS instance")
    for index, count in groups:
        if count > 1:
            out[index] += f" m={count}"
    return "\n".join(out) + "\n", sum(count for _, count in groups), len(groups)
