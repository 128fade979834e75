"""Load coil model from its drawn metal: partial-element inductance, the kit's metal resistance and the cut
copy's extracted capacitance, written as a multi-section SPICE model for each corner.

python3 -m lna.coil [--corner CORNER] [--cap-scale SCALE] [--size TURNS,WIDTH,SPACE,OUTER]
python3 -m lna.coil sweep [--turns 4,5,6,7] [--width 6,8,10] [--space 1.6,2,3]
"""

import argparse
import importlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from lna.measure import read_wrdata
from lna.bench import F_CENTRE, KIT_CORNERS, ROOT, SPICEINIT, ngspice_errors

MU0 = 4e-7 * math.pi
UM = 1e-6
TNOM = 30.0
WINDING_LAYERS = ("met3", "met4", "met5")
SHIELD_LAYER = "met1"
LEAD = "CT"
JOIN_TOLERANCE_UM = 1e-3

FIT_BAND_HZ = (0.5e9, 8e9)
FIT_POINTS = 24
LOW_HZ = 10e6
SWEEP_STOP_HZ = 30e9
SWEEP_POINTS = 3000

BUILD = ROOT / "build" / "coil"
EXTRACTION = ROOT / "build" / "extracted" / "lna_coil_cut.spice"
LAYOUT = ROOT / "layout"

# magic's variant of its extraction style for each of the kit's capacitance corners
CAP_VARIANTS = {"nom": "", "high": "hrhc", "low": "lrlc"}
# magic couples same-layer edges only within its side halo (sky130A.tech, extract style ngspice)
SIDE_HALO_UM = 8.0
# magic's name for the substrate under the cut copy, which reaches VSS through the taps around it
SUBSTRATE_NETS = ("UNTIED_SUBSTRATE", "VSUBS", "SUB")

AIMS = {"l_eff_nh": 16.0, "q_min": 8.0, "srf_min_ghz": 6.0, "outer_max_um": 320.0}


class CoilError(ValueError):
    pass


# kit

def kit_path(*parts):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / Path(*parts)


def _kit_text(*parts):
    path = kit_path(*parts)
    if not path.is_file():
        raise CoilError(f"kit file not found: {path}")
    return path.read_text()


@dataclass(frozen=True)
class Metal:
    bottom: float
    thickness: float
    sheet: float
    tc1: float = 0.0
    tc2: float = 0.0

    def sheet_at(self, temp):
        delta = temp - TNOM
        return self.sheet * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def resistivity_at(self, temp):
        return self.sheet_at(temp) * self.thickness * UM


def kit_heights():
    """Bottom and thickness (um) of each metal from Magic's tech file."""
    text = _kit_text("magic", "sky130A.tech")
    heights = {}
    for number, bottom, thickness in re.findall(r"^\s*height\s+allm(\d)\s+([\d.]+)\s+([\d.]+)", text, re.M):
        heights.setdefault(f"met{number}", (float(bottom), float(thickness)))
    missing = [name for name in (SHIELD_LAYER, *WINDING_LAYERS) if name not in heights]
    if missing:
        raise CoilError(f"sky130A.tech gives no height for {missing}")
    return heights


def kit_metals(corner):
    """Metals at a corner of KIT_CORNERS: heights from Magic, sheet from the rescap file, tc from the r+c card."""
    if corner not in KIT_CORNERS:
        raise CoilError(f"unknown corner {corner!r}, expected one of {sorted(KIT_CORNERS)}")
    rescap = KIT_CORNERS[corner][3]
    sheets = {f"met{number}": float(value) for number, value in
              re.findall(r"\brm(\d)\s*=\s*([-+\d.eE]+)", _kit_text("combined", "rescap", f"{rescap}.spice"))}
    card = _kit_text("ngspice", "sky130_fd_pr__model__r+c.model.spice")
    coefficients = {(order, f"met{number}"): float(value) for order, number, value in
                    re.findall(r"^\.param\s+tc([12])rm(\d)\s*=\s*([-+\d.eE]+)", card, re.M)}
    metals = {}
    for name, (bottom, thickness) in kit_heights().items():
        if name not in (SHIELD_LAYER, *WINDING_LAYERS):
            continue
        if name not in sheets or ("1", name) not in coefficients or ("2", name) not in coefficients:
            raise CoilError(f"the kit gives no sheet or temperature coefficient for {name} at {rescap}")
        metals[name] = Metal(bottom, thickness, sheets[name], coefficients[("1", name)], coefficients[("2", name)])
    return metals


def corner_temperature(corner):
    return float(KIT_CORNERS[corner][4])


def kit_capacitance(cap="nom"):
    """Magic's capacitance rules for the metals: sidewall (aF/um at 1 um, offset um), overlap (aF/um2) and
    fringe (aF/um)."""
    variant = CAP_VARIANTS[cap]
    lines = _kit_text("magic", "sky130A.tech").splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"\s*style\s+ngspice\b", line)), None)
    if start is None:
        raise CoilError("sky130A.tech has no ngspice extract style")
    blocks, current, active = [], [], False
    for line in lines[start + 1:]:
        if re.match(r"\s*end\b", line):
            break
        found = re.match(r"\s*variants\s+(.*)", line)
        if found:
            blocks.append((active, current))
            active = variant in re.findall(r"\(([^)]*)\)", found.group(1))
            current = []
        else:
            current.append(line)
    blocks.append((active, current))
    rules = {}
    for active, block in blocks:
        if not active:
            continue
        for line in block:
            fields = line.split()
            if not fields or not fields[0].startswith("default"):
                continue
            kind = fields[0][len("default"):]
            names = [f"met{field[4]}" for field in fields[1:] if re.fullmatch(r"allm\d", field)]
            values = [float(field) for field in fields if re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", field)]
            if kind == "sidewall" and len(names) == 1:
                rules[("sidewall", names[0])] = (values[0], values[1] if len(values) > 1 else 0.0)
            elif kind in ("overlap", "sideoverlap") and len(names) == 2 and values:
                rules[(kind, names[0], names[1])] = values[0]
    needed = [("sidewall", name) for name in WINDING_LAYERS]
    needed += [(kind, name, SHIELD_LAYER) for name in WINDING_LAYERS for kind in ("overlap", "sideoverlap")]
    needed += [("overlap", "met5", "met4"), ("overlap", "met5", "met3"), ("overlap", "met4", "met3")]
    missing = [rule for rule in needed if rule not in rules]
    if missing:
        raise CoilError(f"sky130A.tech lacks capacitance rules {missing} for variant ({variant})")
    return rules


# winding

@dataclass
class Winding:
    segments: list
    sections: list
    section_of: np.ndarray
    node_names: list
    section_nodes: list

    @property
    def chain(self):
        return [index for index, name in enumerate(self.sections) if name != LEAD]


def _point(segment, end):
    return (segment.x0, segment.y0) if end == 0 else (segment.x1, segment.y1)


def _near(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1]) <= JOIN_TOLERANCE_UM


def check_winding(segments):
    """The winding as a chain of sections from A to B and, if drawn, the tap lead; raises CoilError if garbled."""
    segments = list(segments or [])
    if not segments:
        raise CoilError("the winding has no segments")
    for index, segment in enumerate(segments):
        try:
            values = [float(getattr(segment, name)) for name in ("x0", "y0", "x1", "y1", "width")]
        except (AttributeError, TypeError, ValueError):
            raise CoilError(f"segment {index} is not a segment: {segment!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CoilError(f"segment {index} has a non-finite coordinate or width")
        if segment.width <= 0:
            raise CoilError(f"segment {index} has width {segment.width}")
        if math.hypot(segment.x1 - segment.x0, segment.y1 - segment.y0) <= JOIN_TOLERANCE_UM:
            raise CoilError(f"segment {index} has zero length")
        if getattr(segment, "layer", None) not in WINDING_LAYERS:
            raise CoilError(f"segment {index} is on layer {getattr(segment, 'layer', None)!r}")
        if not isinstance(getattr(segment, "net", None), str) or not segment.net:
            raise CoilError(f"segment {index} has no net")

    lead_start = next((index for index, segment in enumerate(segments) if segment.net == LEAD), len(segments))
    if any(segment.net != LEAD for segment in segments[lead_start:]):
        raise CoilError("the tap lead's segments must come last")
    chain, lead = segments[:lead_start], segments[lead_start:]
    if not chain:
        raise CoilError("the winding has only a tap lead")
    for part in (chain, lead):
        for index in range(1, len(part)):
            if not _near(_point(part[index - 1], 1), _point(part[index], 0)):
                raise CoilError(f"gap between segments at ({part[index].x0:g}, {part[index].y0:g}) um")

    sections, section_of = [], []
    for segment in chain:
        if not sections or sections[-1] != segment.net:
            if segment.net in sections:
                raise CoilError(f"net {segment.net} is drawn in two separate pieces")
            sections.append(segment.net)
        section_of.append(len(sections) - 1)
    chain_points = [_point(chain[0], 0)]
    chain_points += [_point(chain[index], 1) for index in range(len(chain))
                     if index == len(chain) - 1 or section_of[index + 1] != section_of[index]]
    node_names = ["A"] + [f"w{index}" for index in range(1, len(sections))] + ["B"]
    section_nodes = [(index, index + 1) for index in range(len(sections))]
    if lead:
        start = _point(lead[0], 0)
        join = next((index for index, point in enumerate(chain_points) if _near(point, start)), None)
        if join is None or join in (0, len(chain_points) - 1):
            raise CoilError("the tap lead does not start at a joint between two sections of the winding")
        node_names[join] = "j"
        node_names.append("CT")
        section_nodes.append((join, len(node_names) - 1))
        sections.append(LEAD)
        section_of += [len(sections) - 1] * len(lead)
    return Winding(segments, sections, np.array(section_of), node_names, section_nodes)


# filaments

@dataclass
class Mesh:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    segment: np.ndarray
    layer: list

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)


def default_division(segment, metal):
    """Filaments across the width and through the thickness of one segment."""
    across = int(min(11, max(3, math.ceil(segment.width / 1.2))))
    through = 2 if metal.thickness > 1.0 else 1
    return across, through


def _graded(count, grading=0.6):
    # cosine spacing blended with uniform, so the edge filaments are the narrowest
    steps = np.arange(count + 1) / count
    edges = -(grading * np.cos(np.pi * steps) + (1 - grading) * (1 - 2 * steps)) / 2
    return (edges[:-1] + edges[1:]) / 2, np.diff(edges)


def _mitre(incoming, outgoing):
    """Shifts along each segment per unit lateral offset at a bend, or None where the ends stay square."""
    u1 = np.array([incoming.x1 - incoming.x0, incoming.y1 - incoming.y0], float)
    u2 = np.array([outgoing.x1 - outgoing.x0, outgoing.y1 - outgoing.y0], float)
    u1, u2 = u1 / np.linalg.norm(u1), u2 / np.linalg.norm(u2)
    if incoming.layer != outgoing.layer or abs(incoming.width - outgoing.width) > JOIN_TOLERANCE_UM:
        return None
    if np.dot(u1, u2) > 1 - 1e-9 or np.dot(u1, u2) < -0.2:
        return None
    n1, n2 = np.array([-u1[1], u1[0]]), np.array([-u2[1], u2[0]])
    bisector = (n1 + n2) / np.linalg.norm(n1 + n2)
    return np.dot(bisector, u1) / np.dot(bisector, n1), np.dot(bisector, u2) / np.dot(bisector, n2)


def build_mesh(winding, metals, division=default_division):
    segments = winding.segments
    chain_end = sum(1 for segment in segments if segment.net != LEAD)
    end_shift = [0.0] * len(segments)
    start_shift = [0.0] * len(segments)
    for index in range(1, len(segments)):
        if index == chain_end:
            continue
        shifts = _mitre(segments[index - 1], segments[index])
        if shifts is not None:
            end_shift[index - 1], start_shift[index] = shifts

    starts, ends, widths, thicknesses, owners, layers = [], [], [], [], [], []
    for index, segment in enumerate(segments):
        metal = metals[segment.layer]
        across, through = division(segment, metal)
        direction = np.array([segment.x1 - segment.x0, segment.y1 - segment.y0], float)
        length = np.linalg.norm(direction)
        direction /= length
        normal = np.array([-direction[1], direction[0]])
        lateral, lateral_width = _graded(across)
        vertical, vertical_width = _graded(through)
        for offset, share in zip(lateral * segment.width, lateral_width * segment.width):
            head = offset * start_shift[index]
            tail = length + offset * end_shift[index]
            if tail - head <= 0.05 * length:
                raise CoilError(f"segment {index} is too short for its width at the bend")
            base = np.array([segment.x0, segment.y0]) + offset * normal
            for height, part in zip(vertical * metal.thickness, vertical_width * metal.thickness):
                z = metal.bottom + metal.thickness / 2 + height
                starts.append([*(base + head * direction), z])
                ends.append([*(base + tail * direction), z])
                widths.append(share)
                thicknesses.append(part)
                owners.append(index)
                layers.append(segment.layer)
    return Mesh(np.array(starts) * UM, np.array(ends) * UM, np.array(widths) * UM, np.array(thicknesses) * UM,
                np.array(owners), layers)


# partial inductance

def bar_self_inductance(length, width, thickness):
    """Ruehli's partial self-inductance of a rectangular bar (SI units)."""
    length, size = np.asarray(length, float), np.asarray(width, float) + np.asarray(thickness, float)
    return MU0 * length / (2 * np.pi) * (np.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def _grover(x, d):
    return x * np.arcsinh(x / d) - np.sqrt(x * x + d * d)


def _psi(x, y):
    # second antiderivative in x of ln(sqrt(x^2 + y^2))
    square = x * x + y * y
    safe = np.where(np.abs(y) > 0, y, 1.0)
    arc = np.where(np.abs(y) > 0, x * y * np.arctan(x / safe), 0.0)
    return 0.25 * (x * x - y * y) * np.log(np.maximum(square, 1e-300)) - 0.75 * x * x + arc


GAUSS_GMD = np.polynomial.legendre.leggauss(10)


def log_gmd(first, second):
    """Log of the geometric mean distance between rectangles given as (x0, x1, y0, y1) arrays, one pair a row:
    closed form along x, Gauss-Legendre along y."""
    (a, b, y0, y1), (c, e, y2, y3) = first, second
    t = (1 + GAUSS_GMD[0]) / 2
    weight = GAUSS_GMD[1] / 2
    lower = y0[:, None] + (y1 - y0)[:, None] * t
    upper = y2[:, None] + (y3 - y2)[:, None] * t
    y = upper[:, None, :] - lower[:, :, None]
    total = sum(sign * _psi(x[:, None, None], y) for sign, x in ((1, e - a), (-1, e - b), (-1, c - a), (1, c - b)))
    integral = np.einsum("pij,i,j->p", total, weight, weight)
    return integral / ((b - a) * (e - c))


def _parallel_pairs(start_i, end_i, start_j, end_j, distance=None):
    axis = end_i - start_i
    length = np.linalg.norm(axis, axis=1)
    axis = axis / length[:, None]
    first = np.einsum("ij,ij->i", start_j - start_i, axis)
    second = np.einsum("ij,ij->i", end_j - start_i, axis)
    if distance is None:
        offset = start_j - start_i - first[:, None] * axis
        distance = np.linalg.norm(offset, axis=1)
    distance = np.maximum(distance, 1e-12)
    total = (_grover(second, distance) - _grover(second - length, distance)
             - _grover(first, distance) + _grover(first - length, distance))
    return MU0 / (4 * np.pi) * total


def _parallel_distance(mesh, i, j):
    """Distance to put in the filament formula: centre to centre, or the cross-sections' geometric mean
    distance for close neighbours, whose centre distance would overstate their coupling."""
    axis = (mesh.end[i] - mesh.start[i]) / mesh.length[i][:, None]
    offset = mesh.start[j] - mesh.start[i]
    offset = offset - np.einsum("ij,ij->i", offset, axis)[:, None] * axis
    distance = np.linalg.norm(offset, axis=1)
    size = np.max([mesh.width[i], mesh.thickness[i], mesh.width[j], mesh.thickness[j]], axis=0)
    near = distance < NEAR_GMD * size
    if near.any():
        i, j, offset = i[near], j[near], offset[near]
        normal = np.stack([-axis[near, 1], axis[near, 0], np.zeros(near.sum())], axis=1)
        lateral = np.einsum("ij,ij->i", offset, normal)
        vertical = offset[:, 2]
        rectangles = [(-mesh.width[i] / 2, mesh.width[i] / 2, -mesh.thickness[i] / 2, mesh.thickness[i] / 2),
                      (lateral - mesh.width[j] / 2, lateral + mesh.width[j] / 2,
                       vertical - mesh.thickness[j] / 2, vertical + mesh.thickness[j] / 2)]
        # the closed form runs along the axis on which the two overlap more
        overlap_x = np.minimum(rectangles[0][1], rectangles[1][1]) - np.maximum(rectangles[0][0], rectangles[1][0])
        overlap_y = np.minimum(rectangles[0][3], rectangles[1][3]) - np.maximum(rectangles[0][2], rectangles[1][2])
        swap = overlap_y > overlap_x
        ordered = [tuple(np.where(swap, box[(index + 2) % 4], box[index]) for index in range(4))
                   for box in rectangles]
        distance = distance.copy()
        distance[near] = np.exp(log_gmd(*ordered))
    return distance


def _closest(start_i, end_i, start_j, end_j):
    """Parameter on filament i of its point nearest filament j, and the distance."""
    d1, d2, r = end_i - start_i, end_j - start_j, start_i - start_j
    a = np.einsum("ij,ij->i", d1, d1)
    e = np.einsum("ij,ij->i", d2, d2)
    b = np.einsum("ij,ij->i", d1, d2)
    c = np.einsum("ij,ij->i", d1, r)
    f = np.einsum("ij,ij->i", d2, r)
    denominator = a * e - b * b
    s = np.where(denominator > 1e-12 * a * e, np.clip((b * f - c * e) / np.where(denominator > 0, denominator, 1),
                                                     0, 1), 0.0)
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0, 1), np.where(t > 1, np.clip((b - c) / a, 0, 1), s))
    t = np.clip((b * s + f) / e, 0, 1)
    gap = start_i + s[:, None] * d1 - start_j - t[:, None] * d2
    return s, np.linalg.norm(gap, axis=1)


NEAR_GMD = 4.0
GAUSS_FAR = np.polynomial.legendre.leggauss(8)
GAUSS_PANEL = np.polynomial.legendre.leggauss(6)
NEAR_PANELS = 8


def _near_rule(length, centre, distance):
    """Panels graded toward the nearest point on both sides of it, as nodes and weights per pair."""
    floor = np.maximum(distance, 1e-4 * length)
    edges = []
    for side in (centre, length - centre):
        ratio = np.minimum(1.0, floor / np.maximum(side, 1e-300))
        powers = (NEAR_PANELS - np.arange(1, NEAR_PANELS + 1)) / (NEAR_PANELS - 1)
        edges.append(np.concatenate([np.zeros((len(side), 1)), side[:, None] * ratio[:, None] ** powers], axis=1))
    nodes, weights = [], []
    for sign, side_edges in ((-1, edges[0]), (1, edges[1])):
        low, high = side_edges[:, :-1], side_edges[:, 1:]
        middle, half = (low + high) / 2, (high - low) / 2
        points = middle[:, :, None] + half[:, :, None] * GAUSS_PANEL[0]
        nodes.append((centre[:, None, None] + sign * points).reshape(len(length), -1))
        weights.append((half[:, :, None] * GAUSS_PANEL[1]).reshape(len(length), -1))
    return np.concatenate(nodes, axis=1), np.concatenate(weights, axis=1)


def _neumann_pairs(start_i, end_i, start_j, end_j):
    """Mutual inductance of non-parallel filaments: closed form along j, Gauss-Legendre along i."""
    axis = end_i - start_i
    length_i = np.linalg.norm(axis, axis=1)
    axis = axis / length_i[:, None]
    length_j = np.linalg.norm(end_j - start_j, axis=1)
    cosine = np.einsum("ij,ij->i", axis, (end_j - start_j) / length_j[:, None])
    centre, distance = _closest(start_i, end_i, start_j, end_j)
    centre = centre * length_i
    far = distance >= length_i
    total = np.empty(len(length_i))
    for group in (far, ~far):
        if not group.any():
            continue
        if group is far:
            nodes = (length_i[group, None] / 2) * (1 + GAUSS_FAR[0])
            weights = (length_i[group, None] / 2) * GAUSS_FAR[1] * np.ones_like(nodes)
        else:
            nodes, weights = _near_rule(length_i[group], centre[group], distance[group])
        points = start_i[group, None, :] + nodes[:, :, None] * axis[group, None, :]
        first = np.linalg.norm(points - start_j[group, None, :], axis=2)
        second = np.linalg.norm(points - end_j[group, None, :], axis=2)
        spread = first + second
        span = length_j[group, None]
        potential = np.log((spread + span) / np.maximum(spread - span, 1e-300))
        total[group] = np.sum(weights * potential, axis=1)
    return MU0 / (4 * np.pi) * cosine * total


def partial_inductance(mesh, chunk=40000):
    """Partial inductance matrix of the filaments (H)."""
    count = len(mesh.width)
    matrix = np.diag(bar_self_inductance(mesh.length, mesh.width, mesh.thickness))
    axis = (mesh.end - mesh.start) / mesh.length[:, None]
    rows, columns = np.triu_indices(count, 1)
    cosine = np.einsum("ij,ij->i", axis[rows], axis[columns])
    for kind, chosen in (("parallel", np.abs(cosine) > 1 - 1e-9),
                         ("other", (np.abs(cosine) >= 1e-9) & (np.abs(cosine) <= 1 - 1e-9))):
        pair_rows, pair_columns = rows[chosen], columns[chosen]
        for begin in range(0, len(pair_rows), chunk):
            i, j = pair_rows[begin:begin + chunk], pair_columns[begin:begin + chunk]
            ends = (mesh.start[i], mesh.end[i], mesh.start[j], mesh.end[j])
            if kind == "parallel":
                matrix[i, j] = _parallel_pairs(*ends, _parallel_distance(mesh, i, j))
            else:
                matrix[i, j] = _neumann_pairs(*ends)
    return matrix + np.triu(matrix, 1).T


# impedance of sections

class PartialModel:
    """Filaments of each segment in parallel, segments in series within a section."""

    def __init__(self, winding, metals, division=default_division):
        self.winding = winding
        self.mesh = build_mesh(winding, metals, division)
        self.inductance = partial_inductance(self.mesh)
        segments = len(winding.segments)
        self.filament_segment = np.zeros((len(self.mesh.width), segments))
        self.filament_segment[np.arange(len(self.mesh.width)), self.mesh.segment] = 1
        self.segment_section = np.zeros((segments, len(winding.sections)))
        self.segment_section[np.arange(segments), winding.section_of] = 1

    def resistance(self, metals, temp):
        resistivity = np.array([metals[name].resistivity_at(temp) for name in self.mesh.layer])
        return resistivity * self.mesh.length / (self.mesh.width * self.mesh.thickness)

    def impedance(self, freqs, metals, temp):
        """Section impedance matrices, shape (frequencies, sections, sections)."""
        resistance = self.resistance(metals, temp)
        result = []
        for freq in np.atleast_1d(freqs):
            matrix = np.diag(resistance).astype(complex) + 2j * np.pi * freq * self.inductance
            admittance = self.filament_segment.T @ np.linalg.solve(matrix, self.filament_segment)
            segment = np.linalg.inv(admittance)
            result.append(self.segment_section.T @ segment @ self.segment_section)
        return np.array(result)

    def dc(self, metals, temp):
        """Section resistance (ohm) and inductance matrix (H) with the current spread as at DC."""
        conductance = 1 / self.resistance(metals, temp)
        share = self.filament_segment * conductance[:, None]
        share /= share.sum(axis=0)
        spread = share @ self.segment_section
        segment_resistance = 1 / (self.filament_segment.T @ conductance)
        return self.segment_section.T @ segment_resistance, spread.T @ self.inductance @ spread


# capacitance

@dataclass
class Capacitance:
    between: dict
    shield: dict
    substrate: dict = field(default_factory=dict)

    def scaled(self, between=1.0, ground=1.0):
        return Capacitance({key: value * between for key, value in self.between.items()},
                           {key: value * ground for key, value in self.shield.items()},
                           {key: value * ground for key, value in self.substrate.items()})

    @property
    def total_between(self):
        return sum(self.between.values())

    @property
    def total_ground(self):
        return sum(self.shield.values()) + sum(self.substrate.values())


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not found:
        raise CoilError(f"not a number: {text!r}")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2) or "", 1.0)


def read_extraction(path, sections):
    """Capacitance between the section nets and to VSS from a capacitance-only extraction of the cut copy."""
    path = Path(path)
    if not path.is_file():
        raise CoilError(f"extraction not found: {path}")
    sections = list(sections)
    known = set(sections)
    between, shield, substrate = {}, {}, {}
    lines = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] in "+":
            raise CoilError(f"{path}:{number}: continuation lines are not expected")
        if fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise CoilError(f"{path}:{number}: garbled capacitor {line!r}")
        nodes = [node.split("/")[-1] for node in fields[1:3]]
        value = spice_number(fields[3])
        if not math.isfinite(value) or value < 0:
            raise CoilError(f"{path}:{number}: capacitance {fields[3]}")
        names = []
        for node in nodes:
            if node in known or node == "VSS":
                names.append(node)
            elif node.upper() in SUBSTRATE_NETS:
                names.append("substrate")
            else:
                raise CoilError(f"{path}:{number}: net {node} is neither a section of the winding, VSS nor the "
                                f"substrate")
        lines += 1
        grounds = [name for name in names if name not in known]
        if len(grounds) == 2:
            continue
        if grounds:
            net = names[0] if names[0] in known else names[1]
            target = shield if grounds[0] == "VSS" else substrate
            target[net] = target.get(net, 0.0) + value
        elif names[0] != names[1]:
            key = tuple(sorted(names, key=sections.index))
            between[key] = between.get(key, 0.0) + value
    if not lines:
        raise CoilError(f"{path}: no capacitors")
    seen = {net for key in between for net in key} | set(shield) | set(substrate)
    missing = sorted(known - seen)
    if missing:
        raise CoilError(f"{path}: no capacitance on {missing}; is it the cut copy?")
    if not between:
        raise CoilError(f"{path}: no capacitance between sections; is it the cut copy?")
    return Capacitance(between, shield, substrate)


def _rectangle(x0, y0, x1, y1, width):
    direction = np.array([x1 - x0, y1 - y0], float)
    direction /= np.linalg.norm(direction)
    normal = np.array([-direction[1], direction[0]]) * width / 2
    start, end = np.array([x0, y0], float), np.array([x1, y1], float)
    return [start - normal, end - normal, end + normal, start + normal]


def _clip(polygon, clipper):
    # sutherland-hodgman against a convex counter-clockwise clipper
    output = polygon
    for index in range(len(clipper)):
        edge_start, edge_end = clipper[index], clipper[(index + 1) % len(clipper)]
        edge = edge_end - edge_start
        inside = lambda point: edge[0] * (point[1] - edge_start[1]) - edge[1] * (point[0] - edge_start[0]) >= -1e-12
        points, output = output, []
        for position, current in enumerate(points):
            previous = points[position - 1]
            if inside(current):
                if not inside(previous):
                    output.append(_cross(previous, current, edge_start, edge_end))
                output.append(current)
            elif inside(previous):
                output.append(_cross(previous, current, edge_start, edge_end))
        if not output:
            return []
    return output


def _cross(first, second, edge_start, edge_end):
    line = second - first
    edge = edge_end - edge_start
    denominator = line[0] * edge[1] - line[1] * edge[0]
    t = ((edge_start[0] - first[0]) * edge[1] - (edge_start[1] - first[1]) * edge[0]) / denominator
    return first + t * line


def _area(polygon):
    if len(polygon) < 3:
        return 0.0
    points = np.array(polygon)
    return 0.5 * abs(np.dot(points[:, 0], np.roll(points[:, 1], -1)) - np.dot(points[:, 1], np.roll(points[:, 0], -1)))


@dataclass
class CapacitanceLayout:
    """Magic-rule estimate of each coupling and its share at the ends of the two sections."""
    between: dict = field(default_factory=dict)
    between_weights: dict = field(default_factory=dict)
    shield: dict = field(default_factory=dict)
    shield_weights: dict = field(default_factory=dict)

    def estimate(self):
        return Capacitance(dict(self.between), dict(self.shield))


def _positions(winding):
    """Fraction along its section of each segment's start and end."""
    lengths = np.array([math.hypot(s.x1 - s.x0, s.y1 - s.y0) for s in winding.segments])
    fractions = np.zeros((len(lengths), 2))
    for section in range(len(winding.sections)):
        members = np.flatnonzero(winding.section_of == section)
        cumulative = np.concatenate([[0], np.cumsum(lengths[members])])
        fractions[members, 0] = cumulative[:-1] / cumulative[-1]
        fractions[members, 1] = cumulative[1:] / cumulative[-1]
    return fractions


def _end_weights(first, second):
    # mean over the coupling of the products of the two sections' end shares, first and second as (start, end)
    gauss = np.polynomial.legendre.leggauss(3)
    t = (1 + gauss[0]) / 2
    a = first[0] + (first[1] - first[0]) * t
    b = second[0] + (second[1] - second[0]) * t
    shares_a = np.stack([1 - a, a])
    shares_b = np.stack([1 - b, b])
    return np.einsum("ik,jk,k->ij", shares_a, shares_b, gauss[1] / 2)


def capacitance_layout(winding, rules=None):
    """Capacitance of each section pair and to the shield by Magic's rules, with where it sits along each section."""
    rules = rules or kit_capacitance("nom")
    segments = winding.segments
    fractions = _positions(winding)
    result = CapacitanceLayout()

    def add_between(first, second, value, weights):
        a, b = winding.section_of[first], winding.section_of[second]
        if a == b or value <= 0:
            return
        if a > b:
            a, b, weights = b, a, weights.T
        key = (winding.sections[a], winding.sections[b])
        result.between[key] = result.between.get(key, 0.0) + value
        result.between_weights[key] = result.between_weights.get(key, 0.0) + value * weights

    geometry = []
    for segment in segments:
        start, end = np.array([segment.x0, segment.y0]), np.array([segment.x1, segment.y1], float)
        length = np.linalg.norm(end - start)
        geometry.append((start, (end - start) / length, length))

    # edges on one layer
    candidates = []
    for first, second in itertools.combinations(range(len(segments)), 2):
        one, two = segments[first], segments[second]
        if one.layer != two.layer or winding.section_of[first] == winding.section_of[second]:
            continue
        start_a, axis_a, length_a = geometry[first]
        start_b, axis_b, length_b = geometry[second]
        if abs(abs(np.dot(axis_a, axis_b)) - 1) > 1e-6:
            continue
        normal = np.array([-axis_a[1], axis_a[0]])
        lateral = np.dot(start_b - start_a, normal)
        gap = abs(lateral) - (one.width + two.width) / 2
        if gap <= 0 or gap > SIDE_HALO_UM:
            continue
        b0, b1 = np.dot(start_b - start_a, axis_a), np.dot(start_b + axis_b * length_b - start_a, axis_a)
        low, high = max(0.0, min(b0, b1)), min(length_a, max(b0, b1))
        if high - low <= 0:
            continue
        candidates.append((first, second, lateral, gap, low, high, b0, b1))
    for first, second, lateral, gap, low, high, b0, b1 in candidates:
        start_a, axis_a, length_a = geometry[first]
        normal = np.array([-axis_a[1], axis_a[0]])
        shielded = False
        for other in range(len(segments)):
            if other in (first, second) or segments[other].layer != segments[first].layer:
                continue
            start_c, axis_c, length_c = geometry[other]
            if abs(abs(np.dot(axis_a, axis_c)) - 1) > 1e-6:
                continue
            position = np.dot(start_c - start_a, normal)
            if not (min(0, lateral) < position < max(0, lateral)):
                continue
            c0, c1 = np.dot(start_c - start_a, axis_a), np.dot(start_c + axis_c * length_c - start_a, axis_a)
            if min(high, max(c0, c1)) - max(low, min(c0, c1)) > 0.5 * (high - low):
                shielded = True
                break
        if shielded:
            continue
        sidewall, offset = rules[("sidewall", segments[first].layer)]
        value = sidewall * (high - low) / (gap + offset) * 1e-18
        span_a = fractions[first, 0] + (fractions[first, 1] - fractions[first, 0]) * np.array([low, high]) / length_a
        along_b = (np.array([low, high]) - b0) / (b1 - b0)
        span_b = fractions[second, 0] + (fractions[second, 1] - fractions[second, 0]) * along_b
        add_between(first, second, value, _end_weights(span_a, span_b))

    # crossings
    outlines = [np.array(_rectangle(s.x0, s.y0, s.x1, s.y1, s.width)) for s in segments]
    for first, second in itertools.combinations(range(len(segments)), 2):
        one, two = segments[first], segments[second]
        if one.layer == two.layer or winding.section_of[first] == winding.section_of[second]:
            continue
        upper, lower = (one, two) if one.layer > two.layer else (two, one)
        rule = rules.get(("overlap", upper.layer, lower.layer))
        if rule is None:
            continue
        overlap = _clip(list(outlines[first]), list(outlines[second]))
        area = _area(overlap)
        if area <= 0:
            continue
        centre = np.mean(overlap, axis=0)
        shares = []
        for index in (first, second):
            start, axis, length = geometry[index]
            along = np.clip(np.dot(centre - start, axis) / length, 0, 1)
            position = fractions[index, 0] + (fractions[index, 1] - fractions[index, 0]) * along
            shares.append(np.array([position, position]))
        add_between(first, second, rule * area * 1e-18, _end_weights(*shares))

    # shield
    for index, segment in enumerate(segments):
        section = winding.sections[winding.section_of[index]]
        start, axis, length = geometry[index]
        value = (rules[("overlap", segment.layer, SHIELD_LAYER)] * length * segment.width
                 + rules[("sideoverlap", segment.layer, SHIELD_LAYER)] * 2 * length) * 1e-18
        result.shield[section] = result.shield.get(section, 0.0) + value
        middle = fractions[index].mean()
        result.shield_weights[section] = result.shield_weights.get(section, 0.0) + value * np.array(
            [1 - middle, middle])
    for key in result.between_weights:
        result.between_weights[key] = result.between_weights[key] / result.between[key]
    for key in result.shield_weights:
        result.shield_weights[key] = result.shield_weights[key] / result.shield[key]
    return result


def check_strips(strips):
    strips = list(strips)
    for index, strip in enumerate(strips):
        try:
            values = [float(getattr(strip, name)) for name in ("x0", "y0", "x1", "y1", "width")]
        except (AttributeError, TypeError, ValueError):
            raise CoilError(f"shield strip {index} is not a strip: {strip!r}") from None
        if not all(math.isfinite(value) for value in values) or strip.width <= 0:
            raise CoilError(f"shield strip {index} has a non-finite coordinate or no width")
        if math.hypot(strip.x1 - strip.x0, strip.y1 - strip.y0) <= JOIN_TOLERANCE_UM:
            raise CoilError(f"shield strip {index} has zero length")
        if getattr(strip, "layer", SHIELD_LAYER) != SHIELD_LAYER:
            raise CoilError(f"shield strip {index} is on {strip.layer}, not {SHIELD_LAYER}")
    return strips


def shield_squares(winding, strips, step=1.0):
    """Squares of met1 in series with each section's capacitance to the shield.

    The section's charge enters the strips under it in proportion to the covered area and flows to each strip's
    tied end, and from there along the strip (a bar) that end lands on, down to a strip tied to VSS itself. The
    squares are the dissipation of that current divided by its square, so a bar shared by many strips counts
    in full.
    """
    strips = check_strips(strips)
    outlines = [np.array(_rectangle(s.x0, s.y0, s.x1, s.y1, s.width)) for s in winding.segments]
    rectangles = [np.array(_rectangle(s.x0, s.y0, s.x1, s.y1, s.width)) for s in strips]
    parents = _shield_tree(strips, rectangles)
    lengths = [math.hypot(s.x1 - s.x0, s.y1 - s.y0) for s in strips]
    bins = [max(1, math.ceil(length / step)) for length in lengths]
    depth = []
    for index in range(len(strips)):
        count, parent = 0, parents[index][0]
        while parent is not None:
            count, parent = count + 1, parents[parent][0]
        depth.append(count)
    order = sorted(range(len(strips)), key=lambda index: -depth[index])

    injected = {}
    for index, outline in enumerate(outlines):
        section = winding.sections[winding.section_of[index]]
        charge = injected.setdefault(section, {})
        low, high = outline.min(axis=0), outline.max(axis=0)
        for number, (strip, rectangle) in enumerate(zip(strips, rectangles)):
            if np.any(rectangle.max(axis=0) < low) or np.any(rectangle.min(axis=0) > high):
                continue
            overlap = _clip(list(outline), list(rectangle))
            area = _area(overlap)
            if area <= 0:
                continue
            axis = np.array([strip.x1 - strip.x0, strip.y1 - strip.y0], float) / lengths[number]
            along = [np.dot(point - np.array([strip.x0, strip.y0], float), axis) for point in overlap]
            edges = np.linspace(0, lengths[number], bins[number] + 1)
            near, far = max(0.0, min(along)), min(lengths[number], max(max(along), min(along) + 1e-9))
            cover = np.clip(np.minimum(edges[1:], far) - np.maximum(edges[:-1], near), 0, None)
            if cover.sum() <= 0:
                continue
            charge.setdefault(number, np.zeros(bins[number]))
            charge[number] += area * cover / cover.sum()

    result = {}
    for section, charge in injected.items():
        total = sum(values.sum() for values in charge.values())
        if total <= 0:
            result[section] = 0.0
            continue
        passed = np.zeros(len(strips))
        power = 0.0
        for number in order:
            current = charge.get(number, np.zeros(bins[number])).copy()
            for child in np.flatnonzero(passed):
                parent, position = parents[child]
                if parent == number:
                    current[min(int(position / lengths[number] * bins[number]), bins[number] - 1)] += passed[child]
            if not current.any():
                continue
            flowing = np.cumsum(current[::-1])[::-1] - current / 2
            power += np.sum(flowing ** 2) * lengths[number] / bins[number] / strips[number].width
            if parents[number][0] is not None:
                passed[number] = current.sum()
        result[section] = power / total ** 2
    return result


def _shield_tree(strips, rectangles):
    """For each strip, the strip that its tied end lands on and the distance along that one from its own tied end;
    None for a strip tied to VSS itself."""

    def inside(point, rectangle):
        for index in range(4):
            edge = rectangle[(index + 1) % 4] - rectangle[index]
            if edge[0] * (point[1] - rectangle[index][1]) - edge[1] * (point[0] - rectangle[index][0]) < -1e-6:
                return False
        return True

    parents = []
    for index, strip in enumerate(strips):
        point = np.array([strip.x0, strip.y0], float)
        found = (None, 0.0)
        for other, rectangle in enumerate(rectangles):
            if other == index or not inside(point, rectangle):
                continue
            bar = strips[other]
            axis = np.array([bar.x1 - bar.x0, bar.y1 - bar.y0], float)
            along = abs(np.dot(point - np.array([bar.x0, bar.y0], float), axis / np.linalg.norm(axis)))
            # landing on another strip's own tied end is being tied at the same place
            if along > bar.width:
                found = (other, along)
                break
        parents.append(found)
    for index in range(len(strips)):
        seen, parent = {index}, parents[index][0]
        while parent is not None:
            if parent in seen:
                raise CoilError(f"shield strips {sorted(seen)} are tied to each other in a ring with no end at VSS")
            seen.add(parent)
            parent = parents[parent][0]
    return parents


# model

@dataclass
class CoilModel:
    sections: list
    node_names: list
    section_nodes: list
    resistance: np.ndarray
    inductance: np.ndarray
    rungs: list
    capacitors: list
    shields: list
    rung_couplings: dict = field(default_factory=dict)

    def section_impedance(self, freqs):
        """Section impedance matrices of the model, shape (frequencies, sections, sections)."""
        omega = 2 * np.pi * np.atleast_1d(freqs)
        count = len(self.sections)
        result = 1j * omega[:, None, None] * self.inductance[None, :, :] + np.diag(self.resistance)[None, :, :]
        for rung in range(max((len(rungs) for rungs in self.rungs), default=0)):
            members = [index for index in range(count) if len(self.rungs[index]) > rung]
            conductance = np.diag([1 / self.rungs[index][rung][0] for index in members])
            inductance = np.diag([self.rungs[index][rung][1] for index in members])
            for (first, second, number), coupling in self.rung_couplings.items():
                if number == rung:
                    a, b = members.index(first), members.index(second)
                    inductance[a, b] = inductance[b, a] = coupling * math.sqrt(inductance[a, a] * inductance[b, b])
            for row, value in enumerate(omega):
                block = np.linalg.inv(conductance + np.linalg.inv(1j * value * inductance))
                result[row][np.ix_(members, members)] += block
        return result


def _ladder_columns(omega, tau):
    return 1j * omega * tau / (1 + 1j * omega * tau)


def _scales(omega, *targets):
    # reactance is weighed as inductance, so the low end of the band counts as much as the top
    real = max(max(np.max(np.abs(target.real)) for target in targets), 1e-12)
    imag = max(max(np.max(np.abs(target.imag / omega)) for target in targets), 1e-21)
    return real, imag * omega


TAU_GRID = np.logspace(np.log10(1 / (2 * np.pi * 200e9)), np.log10(1 / (2 * np.pi * 0.1e9)), 40)


def fit_ladder(freqs, target, resistance_dc, rungs=2):
    """Parallel R-L rungs and a change of series inductance so that R_dc plus them matches target(f)."""
    omega = 2 * np.pi * np.asarray(freqs)
    remainder = target - resistance_dc
    scale_real, scale_imag = _scales(omega, target)
    wanted = np.concatenate([remainder.real / scale_real, remainder.imag / scale_imag])
    best = None
    for taus in itertools.combinations(TAU_GRID, rungs):
        columns = [_ladder_columns(omega, tau) for tau in taus] + [1j * omega, -1j * omega]
        matrix = np.concatenate([np.array([column.real for column in columns]).T / scale_real,
                                 np.array([column.imag for column in columns]).T / scale_imag[:, None]])
        values, residual = optimize.nnls(matrix, wanted)
        if best is None or residual < best[0]:
            best = (residual, taus, values)
    residual, taus, values = best
    ladder = [(value, value * tau) for value, tau in zip(values[:rungs], taus)]
    return ladder, values[rungs] - values[rungs + 1], residual


def fit_pair(freqs, even, odd, resistance_dc, rungs=2):
    """Rungs shared by two mirrored sections whose inductors are coupled, so that the even mode (same current
    in both) and the odd mode each match their target; returns the rungs as (R, L_even, L_odd) and the
    series inductance change of each mode."""
    omega = 2 * np.pi * np.asarray(freqs)
    scale_real, scale_imag = _scales(omega, even, odd)
    start_even, _, _ = fit_ladder(freqs, even, resistance_dc, rungs)
    start_odd, _, _ = fit_ladder(freqs, odd, resistance_dc, rungs)
    floor = 1e-3 * max(resistance_dc, 1e-3)
    start = []
    for (r_even, l_even), (r_odd, l_odd) in zip(sorted(start_even, key=lambda rung: rung[1] / max(rung[0], 1e-30)),
                                                 sorted(start_odd, key=lambda rung: rung[1] / max(rung[0], 1e-30))):
        resistance = max((r_even + r_odd) / 2, floor)
        start += [resistance, max(l_even / max(r_even, floor), TAU_GRID[0]), max(l_odd / max(r_odd, floor),
                                                                                   TAU_GRID[0])]
    start = np.log(start)

    def model(parameters):
        values = np.exp(parameters).reshape(rungs, 3)
        columns = []
        for target, tau_column in ((even, 1), (odd, 2)):
            ladder = resistance_dc + sum(values[rung, 0] * _ladder_columns(omega, values[rung, tau_column])
                                         for rung in range(rungs))
            rest = target - ladder
            change = np.dot(rest.imag, omega) / np.dot(omega, omega)
            columns.append((rest, change))
        return values, columns

    def residual(parameters):
        _, columns = model(parameters)
        parts = []
        for rest, change in columns:
            parts += [rest.real / scale_real, (rest.imag - omega * change) / scale_imag]
        return np.concatenate(parts)

    bounds = (np.log(np.tile([floor * 1e-3, TAU_GRID[0] / 10, TAU_GRID[0] / 10], rungs)),
              np.log(np.tile([1e3 * max(resistance_dc, 1e-3), TAU_GRID[-1] * 10, TAU_GRID[-1] * 10], rungs)))
    solution = optimize.least_squares(residual, np.clip(start, bounds[0] + 1e-9, bounds[1] - 1e-9),
                                      bounds=bounds, x_scale=1.0, max_nfev=400)
    values, columns = model(solution.x)
    ladder = [(resistance, resistance * tau_even, resistance * tau_odd) for resistance, tau_even, tau_odd in values]
    return ladder, columns[0][1], columns[1][1]


def _modes(winding):
    """Section currents of the differential and the common mode, in the sense of each section's own nodes."""
    count = len(winding.sections)
    chain = winding.chain
    differential_mode = np.isin(np.arange(count), chain).astype(float)
    common_mode = differential_mode.copy()
    if "j" in winding.node_names:
        join = winding.node_names.index("j")
        for index in chain:
            if winding.section_nodes[index][0] >= join:
                common_mode[index] = -1.0
        common_mode[~np.isin(np.arange(count), chain)] = 2.0
    return differential_mode, common_mode


def _partner(winding, index):
    name = winding.sections[index]
    if not re.fullmatch(r"P\d+", name):
        return None
    other = "N" + name[1:]
    return winding.sections.index(other) if other in winding.sections else None


def assemble(partial, metals, temp, capacitance, layout, squares=None, coupling_hz=F_CENTRE):
    """The multi-section model: R_dc and fitted rungs, the coupled inductance matrix, capacitances."""
    winding = partial.winding
    count = len(winding.sections)
    resistance_dc, _ = partial.dc(metals, temp)
    freqs = np.concatenate([[LOW_HZ], np.geomspace(*FIT_BAND_HZ, FIT_POINTS)])
    impedance = partial.impedance(freqs, metals, temp)
    reference = partial.impedance([coupling_hz], metals, temp)[0].imag / (2 * np.pi * coupling_hz)
    inductance = reference.copy()
    differential_mode, common_mode = _modes(winding)

    def share(index, mode):
        # what the rungs must add to R_dc for this section with every section carrying the mode's current
        return (impedance[:, index, :] @ mode - 2j * np.pi * freqs * (reference[index] @ mode)) / mode[index]

    rungs, rung_couplings, done = [[] for _ in range(count)], {}, set()
    for index in range(count):
        partner = _partner(winding, index)
        if partner is not None:
            even = (share(index, differential_mode) + share(partner, differential_mode)) / 2
            odd = (share(index, common_mode) + share(partner, common_mode)) / 2
            ladder, change_even, change_odd = fit_pair(
                freqs, even, odd, (resistance_dc[index] + resistance_dc[partner]) / 2)
            for section in (index, partner):
                inductance[section, section] += (change_even + change_odd) / 2
                rungs[section] = [(resistance, (even_l + odd_l) / 2) for resistance, even_l, odd_l in ladder]
            inductance[index, partner] += (change_even - change_odd) / 2
            inductance[partner, index] = inductance[index, partner]
            for number, (_, even_l, odd_l) in enumerate(ladder):
                # kept off unity, where the pair of rung inductors would be singular
                rung_couplings[(index, partner, number)] = float(np.clip((even_l - odd_l) / (even_l + odd_l),
                                                                         -0.995, 0.995))
            done |= {index, partner}
    for index in range(count):
        if index in done:
            continue
        mode = differential_mode if differential_mode[index] else common_mode
        ladder, change, _ = fit_ladder(freqs, share(index, mode), resistance_dc[index])
        inductance[index, index] += change
        rungs[index] = ladder
    for index in range(count):
        rungs[index] = [(resistance, value) for resistance, value in rungs[index] if resistance > 0 and value > 0]
    least = np.linalg.eigvalsh(inductance).min()
    if least <= 0:
        raise CoilError(f"the sections' inductance matrix is not positive definite (least eigenvalue {least:g})")

    capacitors, shields = place_capacitance(winding, capacitance, layout, squares, metals[SHIELD_LAYER].sheet_at(temp))
    return CoilModel(list(winding.sections), list(winding.node_names), list(winding.section_nodes), resistance_dc,
                     inductance, rungs, capacitors, shields, rung_couplings)


def place_capacitance(winding, capacitance, layout=None, squares=None, sheet=0.0):
    """Capacitors between section ends, and each section's capacitance to its own shield node with the strip
    resistance from that node to VSS."""
    capacitors, shields = {}, []
    nodes = winding.section_nodes
    for (first, second), value in capacitance.between.items():
        a, b = winding.sections.index(first), winding.sections.index(second)
        weights = layout.between_weights.get((first, second)) if layout else None
        if weights is None:
            weights = np.full((2, 2), 0.25)
        for end_a, end_b in itertools.product(range(2), range(2)):
            node_a, node_b = nodes[a][end_a], nodes[b][end_b]
            if node_a == node_b or weights[end_a, end_b] * value <= 0:
                continue
            key = tuple(sorted((node_a, node_b)))
            capacitors[key] = capacitors.get(key, 0.0) + weights[end_a, end_b] * value
    for net, value in capacitance.shield.items():
        index = winding.sections.index(net)
        weights = layout.shield_weights.get(net) if layout else None
        if weights is None:
            weights = np.array([0.5, 0.5])
        strips = (squares or {}).get(net, 0.0) * sheet
        shields.append((index, value * weights[0], value * weights[1], strips))
    for net, value in capacitance.substrate.items():
        index = winding.sections.index(net)
        weights = layout.shield_weights.get(net) if layout else None
        if weights is None:
            weights = np.array([0.5, 0.5])
        for end in range(2):
            key = (nodes[index][end], -1)
            capacitors[key] = capacitors.get(key, 0.0) + value * weights[end]
    # couplings under an attofarad are left out
    kept = [(a, None if b == -1 else b, value) for (a, b), value in sorted(capacitors.items()) if value >= 1e-18]
    return kept, shields


# networks and figures

def network_impedance(section_impedance, winding, capacitors, shields, freqs):
    """Two-port impedance at A and B against CT, with CT and VSS grounded, shape (frequencies, 2, 2)."""
    names = winding.node_names if hasattr(winding, "node_names") else winding[0]
    section_nodes = winding.section_nodes if hasattr(winding, "section_nodes") else winding[1]
    if LEAD not in names:
        raise CoilError("the winding has no tap lead, so it has no CT port")
    ground = names.index(LEAD)
    unknown = [index for index in range(len(names)) if index != ground]
    position = {node: row for row, node in enumerate(unknown)}
    size = len(unknown) + len(shields)
    incidence = np.zeros((size, len(section_nodes)))
    for column, (start, end) in enumerate(section_nodes):
        if start in position:
            incidence[position[start], column] += 1
        if end in position:
            incidence[position[end], column] -= 1
    ports = [position[names.index("A")], position[names.index("B")]]
    result = []
    for freq, impedance in zip(np.atleast_1d(freqs), section_impedance):
        omega = 2 * np.pi * freq
        matrix = incidence @ np.linalg.inv(impedance) @ incidence.T
        for first, second, value in capacitors:
            _stamp(matrix, position.get(first), position.get(second), 1j * omega * value)
        for row, (section, start_value, end_value, resistance) in enumerate(shields, len(unknown)):
            start, end = section_nodes[section]
            _stamp(matrix, position.get(start), row, 1j * omega * start_value)
            _stamp(matrix, position.get(end), row, 1j * omega * end_value)
            _stamp(matrix, row, None, 1 / max(resistance, 1e-3))
        inverse = np.linalg.inv(matrix)
        result.append(inverse[np.ix_(ports, ports)])
    return np.array(result)


def _stamp(matrix, first, second, admittance):
    if first is not None:
        matrix[first, first] += admittance
    if second is not None:
        matrix[second, second] += admittance
    if first is not None and second is not None:
        matrix[first, second] -= admittance
        matrix[second, first] -= admittance


def differential(z):
    return z[:, 0, 0] + z[:, 1, 1] - z[:, 0, 1] - z[:, 1, 0]


def common_mode(z):
    return (z[:, 0, 0] + z[:, 1, 1] + z[:, 0, 1] + z[:, 1, 0]) / 4


def self_resonance(freqs, reactance):
    """First frequency where the reactance falls through zero, or None."""
    falling = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if not len(falling):
        return None
    index = falling[0]
    return float(freqs[index] - reactance[index] * (freqs[index + 1] - freqs[index])
                 / (reactance[index + 1] - reactance[index]))


def resonant_capacitance(figures):
    """Differential capacitance that resonates with the low-frequency inductance at the self-resonance (fF)."""
    if not figures.get("srf_ghz"):
        return None
    return 1e15 / ((2 * np.pi * figures["srf_ghz"] * 1e9) ** 2 * figures["l_lf_nh"] * 1e-9)


def point_figures(freq, zd, zcm):
    omega = 2 * np.pi * freq
    return {"l_eff_nh": zd.imag / omega * 1e9, "q": zd.imag / zd.real,
            "l_cm_nh": zcm.imag / omega * 1e9, "r_cm_ohm": zcm.real}


def halves(winding, inductance):
    """Inductance of each half of the winding and their coupling, from a section inductance matrix."""
    join = winding.node_names.index("j")
    chain = winding.chain
    first = [index for index in chain if winding.section_nodes[index][1] <= join]
    second = [index for index in chain if index not in first]
    own_first = inductance[np.ix_(first, first)].sum()
    own_second = inductance[np.ix_(second, second)].sum()
    mutual = inductance[np.ix_(first, second)].sum()
    return own_first, own_second, mutual / math.sqrt(own_first * own_second)


def partial_figures(partial, metals, temp, capacitors, shields, freq=F_CENTRE):
    """Figures of the partial-element impedance with the model's own capacitances, for the model to be held to."""
    winding = partial.winding

    def network(freqs):
        return network_impedance(partial.impedance(freqs, metals, temp), winding, capacitors, shields, freqs)

    z = network([freq])
    figures = point_figures(freq, differential(z)[0], common_mode(z)[0])
    resistance_dc, inductance_dc = partial.dc(metals, temp)
    chain = winding.chain
    figures["l_lf_nh"] = inductance_dc[np.ix_(chain, chain)].sum() * 1e9
    figures["r_dc_ohm"] = resistance_dc[chain].sum()
    figures["k"] = halves(winding, inductance_dc)[2]

    # self-resonance by bisection between a grid's points
    grid = np.geomspace(1e9, SWEEP_STOP_HZ, 16)
    reactance = differential(network(grid)).imag
    low_high = next(((grid[index], grid[index + 1]) for index in range(len(grid) - 1)
                     if reactance[index] > 0 >= reactance[index + 1]), None)
    if low_high is None:
        figures["srf_ghz"] = None
    else:
        low, high = low_high
        for _ in range(14):
            middle = math.sqrt(low * high)
            if differential(network([middle]))[0].imag > 0:
                low = middle
            else:
                high = middle
        figures["srf_ghz"] = math.sqrt(low * high) / 1e9
    figures["c_diff_ff"] = resonant_capacitance(figures)
    return figures


# spice

def write_model(model, path, source, title):
    """The model as an ngspice subcircuit lna_coil A B CT VSS, with the wrapper coil that testbenches instantiate."""
    names = model.node_names

    def node(index):
        return "VSS" if index is None else names[index]

    lines = [f"* lna_coil, generated by python3 -m lna.coil from {source}; edits are overwritten",
             f"* {title}", "", ".subckt lna_coil A B CT VSS"]
    lines.append("* sections: coupled inductance, DC resistance and rungs that carry the rise of R(f)")
    for index, net in enumerate(model.sections):
        start, end = model.section_nodes[index]
        label = net.lower()
        rungs = model.rungs[index]
        points = [node(start)] + [f"{label}_{number}" for number in range(1, len(rungs) + 2)] + [node(end)]
        lines.append(f"L{net} {points[0]} {points[1]} {model.inductance[index, index]:.6g}")
        lines.append(f"R{net} {points[1]} {points[2]} {model.resistance[index]:.6g}")
        for rung, (resistance, inductance) in enumerate(rungs):
            lines.append(f"L{net}_{rung} {points[2 + rung]} {points[3 + rung]} {inductance:.6g}")
            lines.append(f"R{net}_{rung} {points[2 + rung]} {points[3 + rung]} {resistance:.6g}")
    lines.append("* couplings")
    diagonal = np.sqrt(np.diag(model.inductance))
    for first, second in itertools.combinations(range(len(model.sections)), 2):
        coupling = model.inductance[first, second] / (diagonal[first] * diagonal[second])
        if abs(coupling) >= 1e-6:
            lines.append(f"K{model.sections[first]}_{model.sections[second]} L{model.sections[first]} "
                         f"L{model.sections[second]} {coupling:.6f}")
    for (first, second, rung), coupling in sorted(model.rung_couplings.items()):
        one, two = model.sections[first], model.sections[second]
        lines.append(f"K{one}_{two}_{rung} L{one}_{rung} L{two}_{rung} {coupling:.6f}")
    lines.append("* capacitance between the sections, and to the substrate at VSS")
    for number, (first, second, value) in enumerate(model.capacitors):
        lines.append(f"C{number} {node(first)} {node(second)} {value:.6g}")
    lines.append("* capacitance to the shield, and the shield strips to VSS")
    for section, start_value, end_value, resistance in model.shields:
        net = model.sections[section]
        start, end = model.section_nodes[section]
        shield = f"{net.lower()}_s"
        lines.append(f"C{net}_a {node(start)} {shield} {start_value:.6g}")
        lines.append(f"C{net}_b {node(end)} {shield} {end_value:.6g}")
        lines.append(f"R{net}_s {shield} VSS {max(resistance, 1e-3):.6g}")
    lines += [".ends lna_coil", "", ".subckt coil A B CT VSS", "X1 A B CT VSS lna_coil", ".ends coil", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def measure(path, folder=None):
    """L_eff, Q and self-resonance of the subcircuit coil in a model file, from an ngspice AC run."""
    path = Path(path).resolve()
    if not path.is_file():
        raise CoilError(f"model not found: {path}")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+coil\s+\S+\s+\S+\s+\S+\s+\S+\s*$", text, re.M | re.I):
        raise CoilError(f"{path} defines no subcircuit coil A B CT VSS")
    # the halves' coupling needs the join node, which only the generated model names
    inner = bool(re.search(r"^\.subckt\s+lna_coil\b", text, re.M | re.I)
                 and re.search(r"^L\S*\s+(\S+\s+)?j\s", text, re.M | re.I))
    probes = ["v(a1)", "v(b1)", "v(a2)", "v(b2)", "v(c3)"]
    if inner:
        probes += ["v(xa.x1.j)", "v(xb.x1.j)"]
    circuit = ["* coil impedance", f".include {path}",
               "XA a1 b1 0 0 coil", "IA 0 a1 dc 0 ac 1",
               "XB a2 b2 0 0 coil", "IB 0 b2 dc 0 ac 1",
               "XC c3 c3 0 0 coil", "IC 0 c3 dc 0 ac 1",
               ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
               f"ac lin {SWEEP_POINTS} {LOW_HZ:g} {SWEEP_STOP_HZ:g}",
               f"wrdata coil_z.txt {' '.join(probes)}", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="coil_") as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "coil_z.cir").write_text("\n".join(circuit))
        result = subprocess.run(["ngspice", "-b", "coil_z.cir"], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / "coil_z.log").write_text(log)
        errors = ngspice_errors(log)
        if result.returncode != 0 or errors:
            raise CoilError(f"ngspice failed on {path.name}: " + "; ".join(errors[:3] or [log[-300:]]))
        data = read_wrdata(work / "coil_z.txt", real=["frequency"], complex=probes)
    freqs = data["frequency"]
    z = np.empty((len(freqs), 2, 2), complex)
    z[:, 0, 0], z[:, 1, 0] = data["v(a1)"], data["v(b1)"]
    z[:, 0, 1], z[:, 1, 1] = data["v(a2)"], data["v(b2)"]
    zd = differential(z)
    zcm = data["v(c3)"]
    omega = 2 * np.pi * freqs
    at = complex(np.interp(F_CENTRE, freqs, zd.real), np.interp(F_CENTRE, freqs, zd.imag))
    at_cm = complex(np.interp(F_CENTRE, freqs, zcm.real), np.interp(F_CENTRE, freqs, zcm.imag))
    figures = {"l_lf_nh": zd[0].imag / omega[0] * 1e9, **point_figures(F_CENTRE, at, at_cm)}
    srf = self_resonance(freqs, zd.imag)
    figures["srf_ghz"] = srf / 1e9 if srf else None
    figures["c_diff_ff"] = resonant_capacitance(figures)
    if inner:
        own_a = (data["v(a1)"][0] - data["v(xa.x1.j)"][0]).imag
        own_b = (data["v(b2)"][0] - data["v(xb.x1.j)"][0]).imag
        mutual = -(data["v(b1)"][0] - data["v(xa.x1.j)"][0]).imag
        figures["k"] = mutual / math.sqrt(own_a * own_b)
    band = freqs <= 8e9
    figures["curve"] = {"freq_hz": freqs[band][::10].tolist(),
                        "l_eff_nh": (zd.imag / omega * 1e9)[band][::10].tolist(),
                        "q": (zd.imag / zd.real)[band][::10].tolist()}
    return figures


# drawn coil

def load_layout():
    path = LAYOUT / "lna_coil.py"
    if not path.is_file():
        raise CoilError(f"{path} not found")
    if str(LAYOUT) not in sys.path:
        sys.path.insert(0, str(LAYOUT))
    return importlib.import_module("lna_coil")


def drawn_size(module):
    return {name.lower(): getattr(module, name) for name in ("TURNS", "WIDTH", "SPACE", "OUTER")}


def drawn_coil(module, size=None):
    """Winding and shield strips of the drawing, at its own size or a trial one."""
    size = size or drawn_size(module)
    arguments = (size["turns"], size["width"], size["space"], size["outer"])
    try:
        winding = check_winding(module.winding(*arguments))
        strips = module.shield(size["outer"])
        join = module.join_point(*arguments)
    except ValueError as error:
        raise CoilError(f"layout/lna_coil.py refuses {size}: {error}") from None
    if "j" not in winding.node_names:
        raise CoilError("the drawn winding has no tap lead")
    start, _ = winding.section_nodes[winding.sections.index(LEAD)]
    first = next(index for index, nodes in enumerate(winding.section_nodes) if nodes[1] == start)
    last = [segment for number, segment in enumerate(winding.segments) if winding.section_of[number] == first][-1]
    if not _near(join, (last.x1, last.y1)):
        raise CoilError(f"join_point() {join} is not where the winding's halves meet")
    return winding, check_strips(strips)


@dataclass
class CoilSource:
    winding: object
    strips: list
    capacitance: Capacitance
    description: str
    partial: PartialModel = None
    squares: dict = None


def calibration(extraction_winding, extraction):
    """Factors from the Magic-rule estimate of the drawn winding to its extraction: between sections, to ground,
    and the substrate's share of the capacitance to ground."""
    drawn = capacitance_layout(extraction_winding, kit_capacitance("nom")).estimate()
    return (extraction.total_between / drawn.total_between, extraction.total_ground / drawn.total_ground,
            sum(extraction.substrate.values()) / extraction.total_ground)


def calibrated(estimate, factors):
    """Capacitance of a trial winding from its rule estimate and the drawn winding's calibration factors."""
    between, ground, share = factors
    return Capacitance({key: value * between for key, value in estimate.between.items()},
                       {key: value * ground * (1 - share) for key, value in estimate.shield.items()},
                       {key: value * ground * share for key, value in estimate.shield.items()})


def corner_capacitance(winding, capacitance, cap):
    """Extracted (nominal) capacitance moved to a capacitance corner as Magic's corner rules move it.

    The corner is taken against the mean of the high and the low rules, because Magic's nominal rules are of
    another fit (its met5 sidewall coupling is larger than at its high corner).
    """
    if cap == "nom":
        return capacitance
    corner = capacitance_layout(winding, kit_capacitance(cap)).estimate()
    rules = [capacitance_layout(winding, kit_capacitance(name)).estimate() for name in ("high", "low")]
    return capacitance.scaled(corner.total_between / np.mean([rule.total_between for rule in rules]),
                              corner.total_ground / np.mean([rule.total_ground for rule in rules]))


def build_corner(source, corner, cap_scale=1.0, folder=BUILD):
    """Model file of one corner, its ngspice figures and the partial-element figures beside them."""
    if cap_scale <= 0 or not math.isfinite(cap_scale):
        raise CoilError(f"capacitance scale {cap_scale}")
    metals = kit_metals(corner)
    temp = corner_temperature(corner)
    if source.partial is None:
        source.partial = PartialModel(source.winding, metals)
    if source.squares is None:
        source.squares = shield_squares(source.winding, source.strips)
    cap = KIT_CORNERS[corner][2]
    capacitance = corner_capacitance(source.winding, source.capacitance, cap).scaled(cap_scale, cap_scale)
    layout = capacitance_layout(source.winding, kit_capacitance(cap))
    model = assemble(source.partial, metals, temp, capacitance, layout, source.squares)
    res = KIT_CORNERS[corner][1]
    name = f"lna_coil.{corner}.spice" if cap_scale == 1 else f"lna_coil.{corner}.c{round(cap_scale * 100)}.spice"
    title = (f"corner {corner} (res {res}, cap {cap}, {temp:g} C), capacitance {cap_scale:g} of the coil's own, "
             f"{capacitance.total_between * 1e15:.1f} fF between sections, {capacitance.total_ground * 1e15:.1f} fF "
             f"to the shield and substrate")
    path = write_model(model, Path(folder) / name, source.description, title)
    spice = measure(path)
    curve = spice.pop("curve")
    partial = partial_figures(source.partial, metals, temp, model.capacitors, model.shields)
    return {"model": str(path), "spice": spice, "partial": partial, "curve": curve,
            "c_between_ff": capacitance.total_between * 1e15, "c_ground_ff": capacitance.total_ground * 1e15}


FIGURE_COLUMNS = (("l_lf_nh", "L_lf nH", "{:.2f}"), ("l_eff_nh", "L_eff nH", "{:.2f}"), ("q", "Q", "{:.2f}"),
                  ("srf_ghz", "SRF GHz", "{:.2f}"), ("l_cm_nh", "L_cm nH", "{:.3f}"),
                  ("r_cm_ohm", "R_cm ohm", "{:.2f}"), ("k", "k", "{:.3f}"), ("c_diff_ff", "C_d fF", "{:.1f}"))


def show(results):
    header = f"{'corner':12s} {'from':8s}" + "".join(f"{label:>10s}" for _, label, _ in FIGURE_COLUMNS)
    print(header)
    for corner, result in results.items():
        for kind in ("spice", "partial"):
            cells = []
            for key, _, form in FIGURE_COLUMNS:
                value = result[kind].get(key)
                cells.append(f"{form.format(value) if value is not None else '-':>10s}")
            print(f"{corner if kind == 'spice' else '':12s} {kind:8s}" + "".join(cells))


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def drawn_source(extraction=EXTRACTION, size=None):
    module = load_layout()
    drawn_winding, drawn_strips = drawn_coil(module)
    extraction = Path(extraction)
    if not extraction.is_file():
        raise CoilError(f"{_relative(extraction)} not found: signoff extract signoff/lna_coil.toml lna_coil_cut")
    for source in (LAYOUT / "lna_coil.py", ROOT / "build" / "gds" / "lna_coil_cut.gds"):
        if source.is_file() and source.stat().st_mtime > extraction.stat().st_mtime:
            raise CoilError(f"{_relative(extraction)} is older than {_relative(source)}: extract it again")
    capacitance = read_extraction(extraction, drawn_winding.sections)
    if size is None or size == drawn_size(module):
        description = f"layout/lna_coil.py and {_relative(extraction)}"
        return CoilSource(drawn_winding, drawn_strips, capacitance, description), drawn_size(module)
    winding, strips = drawn_coil(module, size)
    trial = calibrated(capacitance_layout(winding, kit_capacitance("nom")).estimate(),
                       calibration(drawn_winding, capacitance))
    description = (f"layout/lna_coil.py at turns {size['turns']} width {size['width']} space {size['space']} "
                   f"outer {size['outer']}, capacitance scaled from {_relative(extraction)}")
    return CoilSource(winding, strips, trial, description), size


def run_models(corners, cap_scale=1.0, extraction=EXTRACTION, size=None, folder=BUILD):
    source, size = drawn_source(extraction, size)
    results = {corner: build_corner(source, corner, cap_scale, folder) for corner in corners}
    suffix = "" if cap_scale == 1 else f".c{round(cap_scale * 100)}"
    document = {"size": size, "source": source.description, "cap_scale": cap_scale, "corners": results}
    path = Path(folder) / f"figures{suffix}.json"
    path.write_text(json.dumps(document, indent=1, default=float))
    return results, path


# size sweep

def coarse_division(segment, metal):
    return int(min(5, max(3, math.ceil(segment.width / 2.5)))), 1


def across(winding, strips):
    """Size of the drawing's bounding box, the larger side (um)."""
    points = []
    for item in list(winding.segments) + list(strips):
        for corner in _rectangle(item.x0, item.y0, item.x1, item.y1, item.width):
            points.append(corner)
        # square ends reach half a width beyond the centreline's ends
        axis = np.array([item.x1 - item.x0, item.y1 - item.y0], float)
        axis = axis / np.linalg.norm(axis) * item.width / 2
        points += [np.array([item.x0, item.y0]) - axis, np.array([item.x1, item.y1]) + axis]
    points = np.array(points)
    return float(max(np.ptp(points[:, 0]), np.ptp(points[:, 1])))


def trial(module, size, factors, corners, division=coarse_division):
    """Figures of a trial size from the partial elements and the calibrated rule capacitance."""
    winding, strips = drawn_coil(module, size)
    metals = kit_metals("tt")
    partial = PartialModel(winding, metals, division)
    squares = shield_squares(winding, strips)
    result = {"size": dict(size), "across_um": across(winding, strips), "corners": {}}
    nominal = calibrated(capacitance_layout(winding, kit_capacitance("nom")).estimate(), factors)
    for corner in corners:
        metals = kit_metals(corner)
        temp = corner_temperature(corner)
        cap = KIT_CORNERS[corner][2]
        layout = capacitance_layout(winding, kit_capacitance(cap))
        capacitance = corner_capacitance(winding, nominal, cap)
        capacitors, shields = place_capacitance(winding, capacitance, layout, squares,
                                                metals[SHIELD_LAYER].sheet_at(temp))
        result["corners"][corner] = partial_figures(partial, metals, temp, capacitors, shields)
    return result


def solve_outer(module, turns, width, space, factors, target=AIMS["l_eff_nh"]):
    """Outer size that gives the target L_eff at tt, found by a secant on log(outer)."""
    outer, history = 300.0, []
    for _ in range(6):
        size = {"turns": turns, "width": width, "space": space, "outer": round(outer, 1)}
        try:
            value = trial(module, size, factors, ["tt"])["corners"]["tt"]["l_eff_nh"]
        except CoilError:
            return None
        history.append((math.log(outer), math.log(value)))
        if abs(value - target) < 0.05:
            break
        if len(history) == 1:
            slope = 1.6
        else:
            (x0, y0), (x1, y1) = history[-2:]
            slope = (y1 - y0) / (x1 - x0) if abs(x1 - x0) > 1e-9 else 1.6
            slope = min(max(slope, 0.5), 4.0)
        outer = math.exp(history[-1][0] + (math.log(target) - history[-1][1]) / slope)
        if not 100 <= outer <= 400:
            return None
    return round(outer)


def _sweep_one(arguments):
    turns, width, space, factors, corners = arguments
    module = load_layout()
    outer = solve_outer(module, turns, width, space, factors)
    if outer is None:
        return None
    try:
        return trial(module, {"turns": turns, "width": width, "space": space, "outer": outer}, factors, corners)
    except CoilError:
        return None


def meets(result):
    figures = result["corners"].values()
    return (result["across_um"] <= AIMS["outer_max_um"] and all(f["q"] >= AIMS["q_min"] for f in figures)
            and all(f["srf_ghz"] is not None and f["srf_ghz"] >= AIMS["srf_min_ghz"] for f in figures)
            and abs(result["corners"]["tt"]["l_eff_nh"] - AIMS["l_eff_nh"]) <= 0.5)


def sweep(turns, widths, spaces, extraction=EXTRACTION, corners=tuple(KIT_CORNERS), processes=2):
    """Every size that reaches 16 nH at tt, with its figures at every corner."""
    module = load_layout()
    drawn_winding, _ = drawn_coil(module)
    extracted = read_extraction(extraction, drawn_winding.sections)
    factors = calibration(drawn_winding, extracted)
    jobs = [(count, width, space, factors, list(corners))
            for count in turns for width in widths for space in spaces]
    if processes > 1:
        import multiprocessing
        with multiprocessing.get_context("fork").Pool(processes) as pool:
            results = pool.map(_sweep_one, jobs)
    else:
        results = [_sweep_one(job) for job in jobs]
    results = [result for result in results if result]
    for result in results:
        figures = result["corners"].values()
        result["q_min"] = min(f["q"] for f in figures)
        result["srf_min_ghz"] = min(f["srf_ghz"] or 0.0 for f in figures)
        result["meets"] = meets(result)
    results.sort(key=lambda result: (not result["meets"], -result["q_min"]))
    return results, factors


def show_sweep(results, factors):
    print(f"# capacitance scaled from the rule estimate by {factors[0]:.3f} between sections and {factors[1]:.3f} "
          f"to ground, {100 * factors[2]:.0f}% of it to the substrate")
    print(f"{'turns':>5s} {'width':>6s} {'space':>6s} {'outer':>6s} {'across':>7s} {'L_eff tt':>9s} {'Q min':>6s} "
          f"{'SRF min':>8s} {'L_cm tt':>8s} {'k tt':>6s}  aims")
    for result in results:
        size, tt = result["size"], result["corners"]["tt"]
        print(f"{size['turns']:5d} {size['width']:6.2f} {size['space']:6.2f} {size['outer']:6.1f} "
              f"{result['across_um']:7.1f} {tt['l_eff_nh']:9.2f} {result['q_min']:6.2f} {result['srf_min_ghz']:8.2f} "
              f"{tt['l_cm_nh']:8.3f} {tt['k']:6.3f}  {'met' if result['meets'] else '-'}")


def _numbers(text, kind=float):
    try:
        return [kind(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def bench(corner, netlist, folder):
    """The drawn coil's figures at a corner from its model, and the cut copy's capacitance as extracted."""
    model = BUILD / f"lna_coil.{corner}.spice"
    if not model.is_file():
        raise CoilError(f"no model of the drawn coil at {model} (make coil builds it)")
    figures = measure(model, folder)
    nets = sorted({segment.net for segment in load_layout().winding()})
    cut = read_extraction(netlist, nets)
    return {"l_eff_nh": figures["l_eff_nh"], "q": figures["q"], "srf_ghz": figures["srf_ghz"],
            "c_ground_ff": cut.total_ground * 1e15, "c_between_ff": cut.total_between * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.coil", description=__doc__.splitlines()[0])
    parser.add_argument("action", nargs="?", choices=["models", "sweep", "bench"], default="models")
    parser.add_argument("--corner", action="append", choices=sorted(KIT_CORNERS), help="default every corner")
    parser.add_argument("--cap-scale", type=float, default=1.0, help="of the coil's own capacitance")
    parser.add_argument("--extraction", default=str(EXTRACTION))
    parser.add_argument("--size", type=_numbers, metavar="TURNS,WIDTH,SPACE,OUTER",
                        help="a trial size instead of the drawn one, with the capacitance scaled from the extraction")
    parser.add_argument("--turns", type=lambda text: _numbers(text, int), default=[4, 5, 6, 7])
    parser.add_argument("--width", type=_numbers, default=[6.0, 7.0, 8.0, 9.0, 10.0, 12.0])
    parser.add_argument("--space", type=_numbers, default=[1.6, 2.0, 3.0])
    parser.add_argument("--processes", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corner or list(KIT_CORNERS)
    if args.action == "bench":
        try:
            figures = bench(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_NETLIST"],
                            Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            print(f"lna.coil: {missing} is not set; the bench runs under signoff", file=sys.stderr)
            return 1
        except (CoilError, OSError, ValueError) as error:
            print(f"lna.coil: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        if args.action == "sweep":
            results, factors = sweep(args.turns, args.width, args.space, args.extraction, corners, args.processes)
            show_sweep(results, factors)
            (BUILD / "sweep.json").write_text(json.dumps({"calibration": factors, "results": results},
                                                         indent=1, default=float))
            return 0
        size = None
        if args.size:
            if len(args.size) != 4:
                raise CoilError("--size takes TURNS,WIDTH,SPACE,OUTER")
            size = {"turns": int(args.size[0]), "width": args.size[1], "space": args.size[2], "outer": args.size[3]}
        folder = BUILD if size is None else BUILD / "trial"
        results, path = run_models(corners, args.cap_scale, args.extraction, size, folder)
    except CoilError as error:
        print(f"lna.coil: {error}", file=sys.stderr)
        return 1
    show(results)
    print(f"# models and figures in {_relative(path.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
