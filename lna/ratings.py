"""Device ratings: every MOS terminal pair against the oxide limit and every junction against forward bias.

The devices are read from the netlist that the testbench simulates, flattened down to the kit's
MOS subcircuits, so the node names are those that ngspice gives inside the core's instance.
"""

import re
from dataclasses import dataclass

import numpy as np

OXIDE_LIMIT_V = 1.98
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


class RatingsError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def _logical_lines(text):
    """Netlist lines with continuations joined, comments dropped, lower case as ngspice reads them."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RatingsError("a continuation line starts the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, instance lines)."""
    circuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise RatingsError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if not current:
                raise RatingsError(".ends without .subckt")
            current = None
        elif current and words[0].startswith("x"):
            circuits[current][1].append(words)
    if current:
        raise RatingsError(f"subcircuit {current} is never closed")
    return circuits


def flatten(circuits, cell, nodes, prefix):
    """MOS devices of one subcircuit instance, with their nodes named as ngspice names them.

    nodes maps the cell's ports to the nodes that the instance connects; an internal node n of
    instance prefix 'xcore' is 'xcore.n', and one level further 'xcore.xpair.n'.
    """
    if cell not in circuits:
        raise RatingsError(f"no subcircuit {cell} in the netlist")
    ports, lines = circuits[cell]
    if len(ports) != len(nodes):
        raise RatingsError(f"{cell} has {len(ports)} ports, its instance {prefix} connects {len(nodes)}")
    mapping = dict(zip(ports, nodes))

    def node(name):
        return mapping.get(name, f"{prefix}.{name}")

    devices = []
    for words in lines:
        connections = [word for word in words[1:] if "=" not in word]
        model = connections[-1]
        terminals = [node(name) for name in connections[:-1]]
        if model in MOS_MODELS:
            if len(terminals) != 4:
                raise RatingsError(f"{words[0]} in {cell}: a MOS needs four nodes")
            devices.append(Device(f"{prefix}.{words[0]}", MOS_MODELS[model], *terminals))
        elif model in circuits:
            devices += flatten(circuits, model, terminals, f"{prefix}.{words[0]}")
    return devices


def core_devices(netlist_text, instance_line):
    """The MOS devices of the core as instanced by the testbench line 'XCORE nodes... lna_core'."""
    words = instance_line.lower().split()
    if len(words) < 3 or not words[0].startswith("x"):
        raise RatingsError(f"not an instance line: {instance_line!r}")
    devices = flatten(read_subcircuits(netlist_text), words[-1], words[1:-1], words[0])
    if not devices:
        raise RatingsError("the core holds no MOS device")
    return devices


def nodes_of(devices):
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.body)})


def stress(devices, voltages):
    """Worst terminal-pair voltage and worst junction forward bias over all devices and samples.

    voltages maps node names to arrays over the same time samples; a node missing from it is an error,
    except ground, '0', which is zero. Returns two tuples (value, device name, what).
    """
    def wave(name):
        if name in ("0", "gnd"):
            return 0.0
        if name not in voltages:
            raise RatingsError(f"no voltage for node {name}")
        values = np.asarray(voltages[name], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise RatingsError(f"node {name} has no finite samples")
        return values

    if not devices:
        raise RatingsError("no devices to rate")
    worst_pair = (-np.inf, "", "")
    worst_junction = (-np.inf, "", "")
    for device in devices:
        drain, gate, source, body = (wave(name) for name in (device.drain, device.gate, device.source, device.body))
        for what, value in (("gs", np.max(np.abs(gate - source))), ("gd", np.max(np.abs(gate - drain))),
                            ("ds", np.max(np.abs(drain - source)))):
            if value > worst_pair[0]:
                worst_pair = (float(value), device.name, what)
        sign = 1.0 if device.kind == "n" else -1.0
        for what, terminal in (("source", source), ("drain", drain)):
            value = np.max(sign * (body - terminal))
            if value > worst_junction[0]:
                worst_junction = (float(value), device.name, what)
    return worst_pair, worst_junction


def instance_line(text, name="xcore"):
    """The line of a testbench file that instances the core."""
    for line in _logical_lines(text):
        if re.match(rf"{name}\s", line):
            return line
    raise RatingsError(f"no instance {name} in the testbench")


def supply_peak(voltages, vdd, vss):
    """Highest voltage between the core's own supply pins over the samples."""
    for name in (vdd, vss):
        if name not in voltages or not np.all(np.isfinite(voltages[name])) or len(voltages[name]) == 0:
            raise RatingsError(f"no usable voltage for supply node {name}")
    return float(np.max(np.asarray(voltages[vdd]) - np.asarray(voltages[vss])))


def excess(pair_v, supply_v):
    """A terminal pair's excess over the rating, or over the die's own supply where that rings above it."""
    return pair_v - max(OXIDE_LIMIT_V, supply_v)
