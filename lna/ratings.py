"""Device ratings: MOS terminal pairs against the oxide limit and every junction against forward bias.

The pairs rated are gate-source, gate-drain and drain-source, and gate-bulk only in accumulation (the
gate below both source and drain of an nfet, above both of a pfet). With a channel under the gate, the
oxide sees the gate-source and gate-drain voltages, so gate-bulk is not rated there: the Q-enhancement
pair's gates are 2.7 V above their bulk at ff_cold with the channel on, and the drain junction's 2.7 V
of reverse bias is far from breakdown.

The devices are read from the netlist that the testbench simulates, flattened down to the kit's
MOS subcircuits, so the node names are those that ngspice gives inside the core's instance.
"""

import re
from dataclasses import dataclass

import numpy as np

OXIDE_LIMIT_V = 1.98
AT_REST_V = 0.05
RAIL_RIPPLE_V = 0.005
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
              "sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}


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


def stress(devices, voltages, supply=None):
    """Worst terminal pair and worst junction forward bias over all devices and samples.

    voltages maps node names to arrays over the same time samples; a node missing from it is an error,
    except ground, '0', which is zero. Returns two tuples (value, device name, what). Without a supply the
    pair's value is its largest voltage. Given the die supply over the same samples, it is the pair's
    excess over 1.98 V, except that a pair which spans the supply at rest (its mean within 50 mV of the
    supply's, as across a logic gate, a mirror or the decoupling) is judged against the supply's peak
    where that is higher, because the supply's own ring is a figure of its own; such a pair's nodes are
    held by devices that are on, and may ripple 5 mV beyond the supply.
    """
    if supply is not None:
        supply = np.asarray(supply, dtype=float)
        if supply.size == 0 or not np.all(np.isfinite(supply)):
            raise RatingsError("the die supply has no finite samples")
        rail_bound = max(OXIDE_LIMIT_V, float(np.max(supply)) + RAIL_RIPPLE_V)
        rail_mean = float(np.mean(supply)) - AT_REST_V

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
        sign = 1.0 if device.kind == "n" else -1.0
        accumulation = np.minimum(sign * source, sign * drain) - sign * gate
        gate_bulk = np.where(accumulation > 0, np.abs(gate - body), 0.0)
        for what, pair in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source), ("gb", gate_bulk)):
            value = np.max(np.abs(pair))
            if supply is not None:
                value -= rail_bound if abs(np.mean(pair)) >= rail_mean else OXIDE_LIMIT_V
            if value > worst_pair[0]:
                worst_pair = (float(value), device.name, what)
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


def across_supply(devices, supply_nets):
    """The devices whose every terminal lies on the supply nets (the decoupling): their pairs are the die
    supply itself, which is rated as a figure of its own, and the others are rated against 1.98 V."""
    supply_nets = set(supply_nets)
    across = [device for device in devices
              if {device.drain, device.gate, device.source, device.body} <= supply_nets]
    return across, [device for device in devices if device not in across]
