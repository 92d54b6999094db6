"""Sensor model from block simulations"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import minimize_scalar

from model import decimator, kit, mismatch, modulator, noise
from model.equations import FrontEnd
from model.netlist import NetlistError, spice_number

HOT_C, COLD_C = 110.0, -20.0
REFIT_SPAN = 12
TYPICAL_HBT = "hbt_typ"


def modulator_coefficients(cells, modulator_text, density):
    """C1 from the modulator netlist, C_S / C_I2 from sc_int2 and k from the comparator's input devices."""
    first = re.search(r"^xc1\s+sum\s+v1\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", modulator_text, re.MULTILINE | re.IGNORECASE)
    if not first:
        raise NetlistError("the modulator netlist has no C1 from sum to v1")
    first_capacitance = kit.cmim_capacitance(spice_number(first.group(1)), spice_number(first.group(2)), density)
    integrator = cells.get("sc_int2")
    comparator = cells.get("comparator")
    if integrator is None or comparator is None:
        raise NetlistError("the netlist lacks sc_int2 or the comparator")
    capacitors = [device for device in integrator.devices if device.model.lower() == "cap_cmim"]
    holding = [device for device in capacitors if "v2" in device.nodes]
    sampling = [device for device in capacitors if "v2" not in device.nodes]
    if len(holding) != 1 or len(sampling) != 1:
        raise NetlistError("sc_int2 must hold one sampling and one integrating cap_cmim")

    def capacitance(device):
        return kit.cmim_capacitance(device.number("w"), device.number("l"), density)

    def strength(gate):
        devices = [device for device in comparator.devices if device.kind == "mos" and device.nodes[1] == gate]
        if not devices:
            raise NetlistError(f"the comparator has no input device on {gate}")
        return sum(device.number("w") / device.number("l") * device.number("m", 1.0) for device in devices)

    return modulator.Coefficients(first_capacitance, capacitance(sampling[0]) / capacitance(holding[0]),
                                  strength("v1") / strength("v2"))


@dataclass
class Model:
    """Everything the figures need, as saved in model_results.json."""
    corner: str
    front_end: FrontEnd
    temperatures: numpy.ndarray
    devices: list
    global_up: tuple
    global_down: tuple
    coefficients: modulator.Coefficients
    noise: dict
    statistics: dict

    def index(self, celsius):
        found = numpy.flatnonzero(numpy.isclose(self.temperatures, celsius))
        if len(found) != 1:
            raise ValueError(f"{celsius} C is not a simulated temperature")
        return int(found[0])

    def nominal_mu(self, ctat_units=None):
        return modulator.effective_mu(self.front_end.mu(self.temperatures, ctat_units), self.coefficients)

    def draws(self, include_global=True, draws=mismatch.DRAWS):
        return mismatch.draw(self.devices, self.global_up, self.global_down, draws=draws, include_global=include_global)

    def drawn_mu(self, ptat, ctat, ctat_units=None):
        mu = self.front_end.mu(self.temperatures, ctat_units)
        return modulator.effective_mu(mu + mismatch.mu_shift(mu, ptat, ctat), self.coefficients)

    def readings(self, mu, conversion):
        """Temperature of each mu through the modulator, the decimator and the logic's conversion."""
        shape = mu.shape
        sums = modulator.weighted_sum(modulator.simulate(mu.ravel(), self.coefficients,
                                                         self.full_scale_current)[0])
        codes = numpy.array([decimator.convert(int(value), 0, conversion) for value in sums])
        return (codes / decimator.CODES_PER_DEGREE).reshape(shape)

    @property
    def full_scale_current(self):
        index = self.index(mismatch.ROOM_C)
        return float(self.front_end.i_ptat[index] + self.front_end.i_ctat[index])

    def to_json(self):
        front = self.front_end
        return {
            "corner": self.corner,
            "temperatures": self.temperatures.tolist(),
            "front_end": {"delta_vbe": front.delta_vbe.tolist(), "vbe": front.vbe.tolist(),
                          "i_ptat": front.i_ptat.tolist(), "i_ctat": front.i_ctat.tolist(),
                          "ptat_units": front.ptat_units, "ctat_units": front.ctat_units,
                          "ptat_charge_error": front.ptat_charge_error, "ctat_charge_error": front.ctat_charge_error},
            "devices": [{"name": device.name, "units": device.units, "ptat": device.ptat.tolist(),
                         "ctat": device.ctat.tolist()} for device in self.devices],
            "global_up": [list(map(float, part)) for part in self.global_up],
            "global_down": [list(map(float, part)) for part in self.global_down],
            "coefficients": vars(self.coefficients),
            "noise": self.noise,
            "statistics": self.statistics,
        }

    @classmethod
    def from_json(cls, data):
        temperatures = numpy.array(data["temperatures"])
        front = data["front_end"]
        front_end = FrontEnd(temperatures, front["delta_vbe"], front["vbe"], front["i_ptat"], front["i_ctat"],
                             front["ptat_units"], front["ctat_units"], front["ptat_charge_error"],
                             front["ctat_charge_error"])
        devices = [mismatch.Sensitivity(device["name"], device["units"], numpy.array(device["ptat"]),
                                        numpy.array(device["ctat"])) for device in data["devices"]]
        return cls(data["corner"], front_end, temperatures, devices,
                   tuple(numpy.array(part) for part in data["global_up"]),
                   tuple(numpy.array(part) for part in data["global_down"]),
                   modulator.Coefficients(**data["coefficients"]), data["noise"], data["statistics"])

    @classmethod
    def load(cls, path):
        return cls.from_json(json.loads(Path(path).read_text()))


def mismatch_only(model, gain):
    """3 sigma about the mean of the per-device mismatch alone, as the mismatch bench draws it."""
    ptat, ctat = model.draws(include_global=False)
    mu = model.drawn_mu(ptat, ctat)
    errors = mismatch.trimmed(gain * mu, model.temperatures)
    return 3 * errors.std(axis=0)


def global_spread_drawn(model):
    """Whether the draws add the global saturation-current spread. A corner's own HBT library
    already sits at its 3-sigma saturation current (vbic_is 0.74 or 1.26), so there the spread
    is not drawn a second time."""
    return model.statistics.get("hbt_library", TYPICAL_HBT).startswith(TYPICAL_HBT)


def trimmed_errors(model, conversion, ctat_units=None, include_global=True):
    """Trimmed error of every draw through the modulator and the logic, bow included."""
    ptat, ctat = model.draws(include_global=include_global)
    mu = model.drawn_mu(ptat, ctat, ctat_units)
    return mismatch.trimmed(model.readings(mu, conversion), model.temperatures)


def quantization_rms(model, center, span=0.002, count=2000):
    """rms of decoded minus true mu over a band of inputs around one mu."""
    mu = numpy.linspace(center - span, center + span, count)
    return float(numpy.sqrt(numpy.mean((modulator.decoded_mu(mu, model.coefficients) - mu) ** 2)))


def resolution(model, gain):
    """rms temperature of one conversion at each noise temperature: .noise estimate and quantization."""
    figures = {}
    for temperature, parts in model.noise.items():
        celsius = float(temperature)
        mu = float(model.front_end.mu(celsius))
        quantization = quantization_rms(model, mu)
        total = gain * numpy.hypot(parts["total"], quantization)
        figures[celsius] = {"total": float(total), "thermal": gain * parts["white"], "flicker": gain * parts["flicker"],
                            "quantization": gain * quantization}
    return figures


def refit(model, units=None):
    """A and B, and with no units given the R_CTAT unit count too, that make the largest
    |mean| + 3 sigma of the trimmed error over the range smallest. A unit count other than the
    circuit's is evaluated by scaling I_CTAT, with VBE as simulated."""
    ptat, ctat = model.draws()
    room = model.index(mismatch.ROOM_C)
    base_units = model.front_end.ctat_units
    candidates = [units] if units else range(base_units - REFIT_SPAN, base_units + REFIT_SPAN + 1)
    best = None
    for count in candidates:
        mu = model.drawn_mu(ptat, ctat, count)
        slope = numpy.polyfit(model.temperatures, model.nominal_mu(count), 1)[0]

        def worst(gain):
            return float(numpy.max(mismatch.three_sigma_envelope(mismatch.trimmed(gain * mu, model.temperatures))))

        found = minimize_scalar(worst, bounds=(0.8 / slope, 1.2 / slope), method="bounded",
                                options={"xatol": 1e-3})
        gain = float(found.x)
        offset = float(gain * model.nominal_mu(count)[room] - mismatch.ROOM_C)
        result = {"ctat_units": count, "a": count / model.front_end.ptat_units, "gain": gain,
                  "offset": offset, "worst_c": float(found.fun)}
        if best is None or result["worst_c"] < best["worst_c"]:
            best = result
    return best


def conversion_of(gain, offset):
    shift = 16
    return decimator.Conversion(shift, round(gain * decimator.CODES_PER_DEGREE), round(offset * decimator.CODES_PER_DEGREE))
