# Mismatch offsets of the model

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Parameters that the kit draws for each MOS instance, and the step of each perturbation run
# Each step moves IP by 2.6% at most (W of MR's narrow units), so the runs stay linear, and the
# smallest effects still stand well above the solver's tolerance. The threshold step is an
# absolute shift, the current factor a relative one, W and L absolute lengths.
KINDS = ("delvto", "factuo", "w", "l")
STEPS = {"delvto": 1e-3, "factuo": 1e-2, "w": 4e-9, "l": 10e-9}
NOMINAL = {"delvto": 0.0, "factuo": 1.0}
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_PARAMETER = re.compile(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", re.I)
KIT_NAMES = {"delvto": "delvto", "factuo": "factuo", "dw": "w", "dl": "l"}

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$", re.I)


class OffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float


@dataclass(frozen=True)
class Group:
    """Matched units that act as one device: one gate, one pair of channel ends."""
    cell: str
    kind: str
    gate: str
    ends: tuple
    units: tuple
    w: float
    l: float

    @property
    def name(self):
        return f"{self.cell}:{self.kind}:{self.gate}:{'-'.join(self.ends)}"


@dataclass(frozen=True)
class Term:
    """One mismatch input of a block: one parameter of one group, sigma in the parameter's units."""
    group: str
    parameter: str
    sigma: float


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise OffsetError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def subcircuits(text):
    """Lines of each .subckt in a netlist, continuation lines joined, names in lower case."""
    cells, name, ports = {}, None, ()
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            name, ports, cells[fields[1]] = fields[1], tuple(fields[2:]), {"ports": tuple(fields[2:]), "lines": []}
        elif fields[0] == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(fields)
    return cells


def devices(cell):
    """The MOS units of one subcircuit, dummies (drain tied to source) left out."""
    found = []
    for fields in cell["lines"]:
        if not fields[0].startswith("x") or len(fields) < 6 or fields[5] not in MOS_MODELS:
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in params or "l" not in params:
            raise OffsetError(f"{fields[0]} gives no W or L")
        drain, gate, source = fields[1:4]
        if drain == source:
            continue
        found.append(Device(fields[0], MOS_MODELS[fields[5]], drain, gate, source,
                            spice_number(params["w"]), spice_number(params["l"])))
    return found


def groups(text, cell_name):
    """Matched groups of one subcircuit, found from its connections alone.

    Units with one gate, type and size join a group when a net between them carries only
    their channels (a series string) or when they join the same two nets (parallel copies).
    The names of an extracted netlist and of the schematic then give the same groups.
    """
    cells = subcircuits(text)
    if cell_name not in cells:
        raise OffsetError(f"the netlist holds no subcircuit {cell_name}")
    cell = cells[cell_name]
    units = devices(cell)

    # Count every terminal on each net
    touches = {}
    for fields in cell["lines"]:
        if fields[0].startswith("x") and len(fields) >= 6 and fields[5] in MOS_MODELS:
            for node in fields[1:5]:
                touches[node] = touches.get(node, 0) + 1
    channel = {}
    for unit in units:
        for node in (unit.drain, unit.source):
            channel.setdefault(node, []).append(unit)

    # Join series units through nets that carry only their own channels
    parent = {unit.name: unit.name for unit in units}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    def family(unit):
        return unit.kind, unit.gate, unit.w, unit.l

    internal = set()
    for node, members in channel.items():
        if node in cell["ports"] or touches[node] != len(members) or len({family(m) for m in members}) != 1:
            continue
        internal.add(node)
        for member in members[1:]:
            parent[root(member.name)] = root(members[0].name)

    # Join strings that run between the same two nets
    strings = {}
    for unit in units:
        strings.setdefault(root(unit.name), []).append(unit)
    found = {}
    for members in strings.values():
        ends = sorted({node for unit in members for node in (unit.drain, unit.source)} - internal)
        if len(ends) != 2:
            raise OffsetError(f"{cell_name}: units {', '.join(m.name for m in members)} do not form one string")
        key = family(members[0]) + tuple(ends)
        found.setdefault(key, []).extend(members)
    return [Group(cell_name, key[0], key[1], key[4:], tuple(sorted(unit.name for unit in members)), key[2], key[3])
            for key, members in sorted(found.items())]


def kit_sigmas(pdk_root=None):
    """Per-unit mismatch coefficients of the kit: {(kind, parameter): value}."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / MISMATCH_LIB
    if not path.is_file():
        raise OffsetError(f"missing the kit's mismatch parameters {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = KIT_PARAMETER.match(line.strip())
        if match:
            values[match.group(1).lower(), KIT_NAMES[match.group(2).lower()]] = spice_number(match.group(3))
    missing = [f"{kind} {name}" for kind in ("nmos", "pmos") for name in KINDS if (kind, name) not in values]
    if missing:
        raise OffsetError(f"{path} lacks {', '.join(missing)}")
    return values


def unit_sigma(coefficients, kind, parameter, w, l):
    """One unit's sigma as the kit draws it: threshold and current factor over the root of the area."""
    value = coefficients[kind, parameter]
    if parameter in ("delvto", "factuo"):
        return value / np.sqrt(w * l * 1e12)
    return value


def terms(block_groups, coefficients):
    """Mismatch inputs of a block: each group's parameter, with the sigma of its units' mean."""
    found = []
    for group in block_groups:
        for parameter in KINDS:
            sigma = unit_sigma(coefficients, group.kind, parameter, group.w, group.l) / np.sqrt(len(group.units))
            found.append(Term(group.name, parameter, float(sigma)))
    return found


def alter_lines(prefix, group, parameter, shift):
    """ngspice lines that set one parameter of every unit of a group, shifted from nominal."""
    nominal = {"w": group.w, "l": group.l}.get(parameter, NOMINAL.get(parameter))
    return [f"alter @n.{prefix}.{unit}.nsg13_lv_{group.kind}[{parameter}] = {nominal + shift:.9g}"
            for unit in group.units]


def perturbations(prefix, block_groups):
    """Alter lines of each group and parameter, in the order of terms()."""
    return [alter_lines(prefix, group, parameter, STEPS[parameter])
            for group in block_groups for parameter in KINDS]


def derivatives(nominal, perturbed):
    """Change per unit of each parameter, from the nominal run and one run per term."""
    steps = np.repeat([[STEPS[parameter] for parameter in KINDS]], len(perturbed) // len(KINDS), axis=0).ravel()
    if len(perturbed) != steps.size:
        raise OffsetError(f"{len(perturbed)} perturbed runs do not cover {len(KINDS)} parameters a group")
    changes = np.array([np.asarray(run, dtype=float) - np.asarray(nominal, dtype=float) for run in perturbed])
    return changes / steps.reshape((-1,) + (1,) * (changes.ndim - 1))


@dataclass
class BlockOffsets:
    """Sensitivities of one block law to its mismatch inputs, tabulated on a grid."""
    terms: list
    axes: tuple
    table: np.ndarray

    def at(self, *point):
        """The derivative of every term at one point, by multilinear interpolation, clamped at the grid's edges."""
        values = np.asarray(self.table, dtype=float)
        for grid, coordinate in zip(self.axes, point):
            grid = np.asarray(grid, dtype=float)
            index = int(np.clip(np.searchsorted(grid, coordinate) - 1, 0, grid.size - 2))
            fraction = float(np.clip((coordinate - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0))
            values = values.take(index, axis=1) * (1 - fraction) + values.take(index + 1, axis=1) * fraction
        return values

    def draw(self, samples, generator):
        """Random values of every term for a number of samples, shape (samples, terms)."""
        sigmas = np.array([term.sigma for term in self.terms])
        return generator.standard_normal((samples, sigmas.size)) * sigmas


def offset_control(runs, setup, run_lines):
    """Control lines: the nominal run, then each perturbed run from a fresh circuit.

    reset clears the previous run's alterations and device states, so that every run starts from
    the seeds as the nominal one does. setup holds the options and saves, which reset also clears.
    """
    lines = setup + run_lines("nominal")
    for index, perturb in enumerate(runs):
        lines += ["reset"] + setup + perturb + run_lines(f"{index:03d}")
    return lines


def run_tags(count):
    return [f"{index:03d}" for index in range(count)]
