"""Core netlist reader"""

import re

SUM_NODES = ("sum_p", "sum_n")
BASEBAND_NODES = ("bb_ip", "bb_in", "bb_qp", "bb_qn")
LO_NODES = tuple(f"lo{k}" for k in range(8))

# Quads as the architecture places them: path, phase in degrees, units
QUADS = {
    "im45": ("i", -45, 5),
    "i0": ("i", 0, 7),
    "ip45": ("i", 45, 5),
    "qp45": ("q", 45, 5),
    "q90": ("q", 90, 7),
    "qp135": ("q", 135, 5),
}

# Switch unit width in um, whatever the finger split
UNIT_WIDTH = 4.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A core netlist that does not hold the weighted quads."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def core_text(path, cell="core"):
    """The subcircuit's own lines, header and .ends included, as written."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise NetlistError(f"no subcircuit {cell} in {path}")


def core_lines(path, cell="core"):
    """Return the element lines of one subcircuit, continuation lines joined."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = []
            continue
        if body is not None:
            if head == ".ends":
                return body
            if head.startswith("*"):
                continue
            body.append(line.split(";")[0].strip().lower())
    raise NetlistError(f"no subcircuit {cell} in {path}")


class Branch:
    """One branch: unit resistors from a baseband node, unit switches to both sum nodes."""

    def __init__(self, name):
        self.name = name
        self.baseband = None
        self.resistors = []
        self.switches = {"sum_p": [], "sum_n": []}
        self.switch_width = {"sum_p": 0.0, "sum_n": 0.0}
        self.gates = {"sum_p": set(), "sum_n": set()}
        self.capacitors = {}
        self.unit_line = None
        self.unit_width = None
        self.switch_model = None

    @property
    def quad(self):
        return self.name.rsplit("_", 1)[0]

    @property
    def units(self):
        return len(self.resistors)

    def phase_to(self, node):
        return int(next(iter(self.gates[node]))[2:])


def read_core(path, cell="core"):
    """Branches of the core keyed by branch node, and the wiring checks they pass."""
    branches = {}
    fixed = set(SUM_NODES + BASEBAND_NODES + LO_NODES + ("vss", "0"))
    capacitors = []
    for line in core_lines(path, cell):
        words = line.split()
        name = words[0]
        if name.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"unparsed capacitor: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
            continue
        if not name.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = positional[-1], positional[:-1]
        if "res_high_po" in model:
            ends = [node for node in nodes[:2] if node not in fixed]
            feeds = [node for node in nodes[:2] if node in BASEBAND_NODES]
            if not feeds:
                continue
            if len(ends) != 1 or len(feeds) != 1:
                raise NetlistError(f"resistor {name} does not join a baseband node to a branch node")
            branch = branches.setdefault(ends[0], Branch(ends[0]))
            if branch.baseband not in (None, feeds[0]):
                raise NetlistError(f"branch {ends[0]} is fed from two baseband nodes")
            branch.baseband = feeds[0]
            inner = ".x0" if model.endswith("_1p41") else ""
            branch.resistors.append(name + inner)
        elif "nfet" in model:
            drain, gate, source = nodes[0], nodes[1], nodes[2]
            if drain == source or gate not in LO_NODES:
                continue
            ends = [node for node in (drain, source) if node not in fixed]
            sums = [node for node in (drain, source) if node in SUM_NODES]
            if len(ends) != 1 or len(sums) != 1:
                raise NetlistError(f"switch {name} does not join a branch node to a sum node")
            branch = branches.setdefault(ends[0], Branch(ends[0]))
            branch.switches[sums[0]].append(name)
            if branch.unit_line is None:
                branch.unit_line = line
                branch.unit_width = number(parameters.get("w", "0"))
                branch.switch_model = model
            branch.switch_width[sums[0]] += number(parameters.get("w", "0"))
            branch.gates[sums[0]].add(gate)

    # Check the quads' wiring
    for branch in branches.values():
        if branch.quad not in QUADS:
            raise NetlistError(f"branch node {branch.name} belongs to no known quad")
        units = QUADS[branch.quad][2]
        for node in SUM_NODES:
            if len(branch.gates[node]) != 1:
                raise NetlistError(f"branch {branch.name} reaches {node} through {len(branch.gates[node])} phases")
            width = branch.switch_width[node] / UNIT_WIDTH
            if abs(width - units) > 1e-6:
                raise NetlistError(f"branch {branch.name} has {width:g} switch units to {node}, not {units}")
        if branch.units != units:
            raise NetlistError(f"branch {branch.name} has {branch.units} resistor units, not {units}")
        if (branch.phase_to("sum_p") - branch.phase_to("sum_n")) % 8 != 4:
            raise NetlistError(f"branch {branch.name} is not switched by complementary phases")
    names = {f"{quad}_{side}" for quad in QUADS for side in "pn"}
    if set(branches) != names:
        missing = sorted(names - set(branches))
        raise NetlistError(f"the core lacks branches {', '.join(missing) or 'none'}, or has others")

    # Sort capacitance on the branch nodes
    for first, second, value in capacitors:
        for near, far in ((first, second), (second, first)):
            if near in branches:
                branch = branches[near]
                branch.capacitors[far] = branch.capacitors.get(far, 0.0) + value
    return branches
