"""Mismatch perturbations in a copy of the netlist"""

from dataclasses import dataclass

from model.netlist import NetlistError, device_groups

SWEEP_NODE = "pert_sweep"


@dataclass
class Point:
    """One step of the perturbation sweep: a source at its 1-sigma value, or none."""
    index: int
    group: object
    parameter: str
    sigma: float


def selected(index):
    return f"(abs(v({SWEEP_NODE})-{index})<0.5?1:0)"


class Perturbation:
    """Inserts a gate source, a current-factor source, an area source or a series resistance source
    on one unit of every matched group, each switched on at its own step of a DC sweep."""

    def __init__(self, cells, cell_names, statistics):
        self.cells = cells
        self.cell_names = [name.lower() for name in cell_names]
        self.statistics = statistics
        self.points = [Point(0, None, "none", 0.0), Point(1, None, "none", 0.0)]
        self.groups = []
        for name in self.cell_names:
            if name not in cells:
                raise NetlistError(f"the netlist has no subcircuit {name}")
            self.groups += device_groups(cells[name])
        for group in self.groups:
            if group.kind == "mos":
                self.add(group, "vt", statistics.mos_vt_sigma(group))
                self.add(group, "beta", statistics.mos_beta_sigma(group))
            elif group.kind == "npn":
                self.add(group, "area", statistics.npn_area_sigma)
            elif group.kind == "resistor":
                self.add(group, "resistance", statistics.resistor_sigma(group))
        self.global_up = self.add(None, "is_global_up", statistics.npn_is_global_sigma)
        self.global_down = self.add(None, "is_global_down", statistics.npn_is_global_sigma)
        self.add(None, "none", 0.0)

    def add(self, group, parameter, sigma):
        point = Point(len(self.points), group, parameter, sigma)
        self.points.append(point)
        return point

    @property
    def last_index(self):
        return len(self.points) - 1

    def points_of(self, group):
        return [point for point in self.points if point.group is group]

    def cell_text(self, name):
        """The subcircuit with its representative units perturbed."""
        cell = self.cells[name]
        by_line = {}
        for group in self.groups:
            if group.cell != name:
                continue
            for unit in group.units:
                by_line[unit.line] = (unit, group, unit is group.representative)
        for device in cell.devices:
            if device.kind == "npn" and device.line not in by_line:
                raise NetlistError(f"{name}: {device.name} belongs to no group")
        out = []
        for number, line in enumerate(cell.lines):
            if number not in by_line:
                out.append(line)
                continue
            unit, group, representative = by_line[number]
            out += self.perturbed_lines(unit, group, representative)
        return "\n".join(out)

    def perturbed_lines(self, unit, group, representative):
        points = {point.parameter: point for point in self.points_of(group)} if representative else {}
        nodes = list(unit.nodes)
        tag = unit.name.lower().replace("-", "_")
        extra = []
        if unit.kind == "mos" and points:
            drain, gate, source = nodes[0], nodes[1], nodes[2]
            vt, beta = points["vt"], points["beta"]
            nodes[1] = f"pg_{tag}"
            nodes[0] = f"pd_{tag}"
            extra.append(f"bvt_{tag} {gate} {nodes[1]} v={vt.sigma:.6e}*{selected(vt.index)}")
            extra.append(f"vpm_{tag} {drain} {nodes[0]} 0")
            extra.append(f"bbeta_{tag} {drain} {source} i={beta.sigma:.6e}*{selected(beta.index)}*i(vpm_{tag})")
        elif unit.kind == "npn":
            collector, emitter = nodes[0], nodes[2]
            nodes[2] = f"pe_{tag}"
            terms = [f"{self.global_up.sigma:.6e}*{selected(self.global_up.index)}",
                     f"-{self.global_down.sigma:.6e}*{selected(self.global_down.index)}"]
            if points:
                area = points["area"]
                terms.append(f"{area.sigma:.6e}*{selected(area.index)}")
            extra.append(f"vpm_{tag} {nodes[2]} {emitter} 0")
            extra.append(f"barea_{tag} {collector} {emitter} i=({'+'.join(terms)})*i(vpm_{tag})")
        elif unit.kind == "resistor" and points:
            first, second = nodes[0], nodes[1]
            point = points["resistance"]
            nodes[0] = f"pr_{tag}"
            extra.append(f"bres_{tag} {first} {nodes[0]} v={point.sigma:.6e}*{selected(point.index)}*(v({nodes[0]})-v({second}))")
        params = " ".join(f"{key}={value}" for key, value in unit.params.items())
        return [f"{unit.name} {' '.join(nodes)} {unit.model} {params}"] + extra

    def netlist_text(self):
        """Every subcircuit of the netlist, the perturbed ones rewritten."""
        parts = [f".global {SWEEP_NODE}"]
        for name, cell in self.cells.items():
            parts.append(self.cell_text(name) if name in self.cell_names else "\n".join(cell.lines))
        return "\n".join(parts) + "\n"
