"""Netlist reading and perturbation"""

import re
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
NPN_MODELS = ("npn13g2",)
RESISTOR_MODELS = ("rppd",)
SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number such as 1.25u, 52e-6 or 3meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SI_SCALE.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int

    @property
    def kind(self):
        model = self.model.lower()
        if model in MOS_MODELS:
            return "mos"
        if model in NPN_MODELS:
            return "npn"
        if model in RESISTOR_MODELS:
            return "resistor"
        return "other"

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name} has no {key}")
            return default
        return spice_number(self.params[key])


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def logical_lines(text):
    """Join continuation lines and drop comments."""
    joined = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_device(line, number):
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 2:
        raise NetlistError(f"line {number}: cannot read {line!r}")
    return Device(tokens[0], positional[:-1], positional[-1], params, number)


def read_subcircuits(text):
    """Every .subckt of a netlist by lower-case name."""
    cells, current = {}, None
    for number, line in enumerate(logical_lines(text)):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            tokens = stripped.split()
            current = Subcircuit(tokens[1].lower(), [token for token in tokens[2:] if "=" not in token])
            cells[current.name] = current
            current.lines.append(line)
            continue
        if current is None:
            continue
        current.lines.append(line)
        if lower.startswith(".ends"):
            current = None
        elif lower[:1] == "x":
            current.devices.append(parse_device(stripped, len(current.lines) - 1))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


@dataclass
class Group:
    """Parallel units of one matched device, or one series chain of resistor units."""
    cell: str
    kind: str
    model: str
    units: list
    width: float = 0.0
    length: float = 0.0
    multiplier: int = 1

    @property
    def count(self):
        return len(self.units)

    @property
    def representative(self):
        return self.units[0]

    @property
    def label(self):
        return f"{self.cell}:{self.representative.name}"


def resistor_chains(cell):
    """Series chains of rppd units; a node inside a chain touches exactly two units and nothing else."""
    resistors = [device for device in cell.devices if device.kind == "resistor"]
    touches = {}
    for device in cell.devices:
        if device.kind == "other" and device.model.lower() in ("cparasitic", "cap_cmim"):
            continue
        terminals = device.nodes[:2] if device.kind == "resistor" else device.nodes
        for node in terminals:
            touches.setdefault(node, []).append(device.name)
    parent = {device.name: device.name for device in resistors}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for node, names in touches.items():
        if node in cell.ports or len(names) != 2:
            continue
        if all(name in parent for name in names):
            parent[root(names[0])] = root(names[1])
    chains = {}
    for device in resistors:
        chains.setdefault(root(device.name), []).append(device)
    return list(chains.values())


def device_groups(cell):
    """Matched groups of a cell: MOS and npn13G2 units in parallel, rppd units in series."""
    groups = {}
    for device in cell.devices:
        if device.kind == "mos":
            key = ("mos", device.model.lower(), tuple(device.nodes), device.params.get("w"),
                   device.params.get("l"), device.params.get("m", "1"), device.params.get("ng", "1"))
            group = groups.setdefault(key, Group(cell.name, "mos", device.model.lower(), [],
                                                 device.number("w"), device.number("l"),
                                                 int(device.number("m", 1.0))))
            group.units.append(device)
        elif device.kind == "npn":
            key = ("npn", tuple(device.nodes), device.params.get("nx", "1"))
            if device.number("nx", 1.0) != 1.0:
                raise NetlistError(f"{cell.name}: {device.name} has Nx > 1, which draws one mismatch for all its emitters")
            groups.setdefault(key, Group(cell.name, "npn", "npn13g2", [])).units.append(device)
    result = list(groups.values())
    for chain in resistor_chains(cell):
        unit = chain[0]
        result.append(Group(cell.name, "resistor", "rppd", chain, unit.number("w"), unit.number("l")))
    return result
