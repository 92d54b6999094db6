"""Mismatch, saturation-current spread and the trimmed error"""

from dataclasses import dataclass

import numpy

ROOM_C = 27.0
SEED = 20261221
DRAWS = 2000
CODES_PER_DEGREE = 64


def source_name(group):
    """The budget line of a matched group, from its cell and its connections."""
    unit = group.representative
    nodes = [node.lower() for node in unit.nodes]
    if group.cell == "fe_core":
        if group.kind == "npn":
            return {"q1": "Q1", "q8": "Q8", "vbe": "Q_C"}.get(nodes[1], "fe_core npn13G2")
        if group.kind == "resistor":
            chain = {node for device in group.units for node in device.nodes[:2]}
            return "R_PTAT" if "rtop" in chain else "R_CTAT" if "rctat" in chain else "fe_core rppd"
        gate = nodes[1]
        return {"vgn": "N1, N2", "vgp": "PMOS signal units", "vcn": "NMOS cascodes",
                "vcp": "PMOS cascodes"}.get(gate, "fe_core other")
    if group.cell == "ctat_source":
        name = unit.name.lower()
        if name in ("xm2", "xm3"):
            return "CTAT amplifier input pair"
        if name in ("xm4", "xm5"):
            return "CTAT amplifier load"
        return "CTAT amplifier, other devices"
    if group.cell == "fe_ota":
        return "fe_ota offset"
    if group.cell == "fe_bias":
        if group.kind == "npn":
            base = nodes[1]
            return "Q_B" if base == "qb" else "V_REF and vcm stacks"
        return "fe_bias mirrors"
    if group.cell == "fe_startup":
        return "fe_startup"
    return group.cell


@dataclass
class Sensitivity:
    """Relative change of I_PTAT and I_CTAT at each temperature for a 1-sigma step of one unit."""
    name: str
    units: int
    ptat: numpy.ndarray
    ctat: numpy.ndarray


def sensitivities(perturbation, sweeps):
    """Per-device sensitivities and the global saturation-current steps, from the sweep runs."""
    temperatures = numpy.array([sweep.temperature for sweep in sweeps])

    def relative(point):
        ptat = numpy.array([sweep.value("iptat", point.index) / sweep.base("iptat") - 1 for sweep in sweeps])
        ctat = numpy.array([sweep.value("ictat", point.index) / sweep.base("ictat") - 1 for sweep in sweeps])
        return ptat, ctat

    devices = []
    for point in perturbation.points:
        if point.group is None:
            continue
        ptat, ctat = relative(point)
        devices.append(Sensitivity(source_name(point.group), point.group.count, ptat, ctat))
    up = relative(perturbation.global_up)
    down = relative(perturbation.global_down)
    return temperatures, devices, up, down


def mu_shift(mu, ptat, ctat):
    """First-order change of mu = P / (P + C) for relative changes of P and C."""
    return mu * (1 - mu) * (ptat - ctat)


def draw(devices, up, down, draws=DRAWS, seed=SEED, include_global=True):
    """Relative I_PTAT and I_CTAT changes of each draw at each temperature, every unit drawn alone."""
    generator = numpy.random.default_rng(seed)
    count = len(up[0])
    ptat = numpy.zeros((draws, count))
    ctat = numpy.zeros((draws, count))
    for device in devices:
        total = generator.standard_normal((draws, device.units)).sum(axis=1)
        ptat += numpy.outer(total, device.ptat)
        ctat += numpy.outer(total, device.ctat)
    if include_global:
        z = generator.standard_normal(draws)
        for target, index in ((ptat, 0), (ctat, 1)):
            slope = (up[index] - down[index]) / 2
            curve = (up[index] + down[index]) / 2
            target += numpy.outer(z, slope) + numpy.outer(z ** 2, curve)
    return ptat, ctat


def trimmed(readings, temperatures, room=ROOM_C):
    """Error after a one-point trim at 27 C, the trim in steps of 1/64 C like the logic's."""
    temperatures = numpy.asarray(temperatures, dtype=float)
    column = numpy.flatnonzero(numpy.isclose(temperatures, room))
    if len(column) != 1:
        raise ValueError("the trim temperature must be one of the temperatures")
    errors = readings - temperatures
    trim = numpy.round(errors[:, column] * CODES_PER_DEGREE) / CODES_PER_DEGREE
    return errors - trim


def three_sigma_envelope(errors):
    """|mean| + 3 sigma at each temperature."""
    return numpy.abs(errors.mean(axis=0)) + 3 * errors.std(axis=0)


def group_contribution(sensitivity, mu, gain, room_index):
    """3-sigma trimmed error of one group at each temperature: every unit alike and independent."""
    shift = gain * mu_shift(mu, sensitivity.ptat, sensitivity.ctat)
    return 3 * numpy.sqrt(sensitivity.units) * numpy.abs(shift - shift[room_index])
