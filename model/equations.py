"""Front-end equations"""

import math
from dataclasses import dataclass

import numpy
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
AREA_RATIO = 8


def thermal_voltage(celsius):
    return BOLTZMANN * (numpy.asarray(celsius) + KELVIN) / CHARGE


def ideal_delta_vbe(celsius, ratio=AREA_RATIO):
    """(kT/q) ln 8, for comparison only: the model takes dVBE from simulation."""
    return thermal_voltage(celsius) * math.log(ratio)


def ratio_of_currents(ptat, ctat):
    """mu = I_PTAT / (I_PTAT + I_CTAT), the bitstream mean."""
    return ptat / (ptat + ctat)


@dataclass
class FrontEnd:
    """dVBE(T), VBE(T), I_PTAT(T) and I_CTAT(T) as simulated, with R_PTAT = dVBE / I_PTAT and
    R_CTAT = VBE / I_CTAT taken from the same runs. ctat_units scales R_CTAT to another unit count."""
    temperatures: numpy.ndarray
    delta_vbe: numpy.ndarray
    vbe: numpy.ndarray
    i_ptat: numpy.ndarray
    i_ctat: numpy.ndarray
    ptat_units: int
    ctat_units: int
    ptat_charge_error: float = 0.0
    ctat_charge_error: float = 0.0

    def __post_init__(self):
        order = numpy.argsort(self.temperatures)
        for name in ("temperatures", "delta_vbe", "vbe", "i_ptat", "i_ctat"):
            setattr(self, name, numpy.asarray(getattr(self, name), dtype=float)[order])
        self.r_ptat = self.delta_vbe / self.i_ptat
        self.r_ctat = self.vbe / self.i_ctat
        self._delta_vbe = CubicSpline(self.temperatures, self.delta_vbe)
        self._vbe = CubicSpline(self.temperatures, self.vbe)
        self._r_ptat = CubicSpline(self.temperatures, self.r_ptat)
        self._r_ctat = CubicSpline(self.temperatures, self.r_ctat)

    @property
    def a(self):
        """a = R_CTAT / R_PTAT from unit counts."""
        return self.ctat_units / self.ptat_units

    def ptat_current(self, celsius):
        return self._delta_vbe(celsius) / self._r_ptat(celsius)

    def ctat_current(self, celsius, ctat_units=None):
        """I_CTAT = VBE / R_CTAT; another unit count scales R_CTAT and leaves VBE as simulated."""
        scale = (ctat_units or self.ctat_units) / self.ctat_units
        return self._vbe(celsius) / (self._r_ctat(celsius) * scale)

    def mu(self, celsius, ctat_units=None):
        """Bitstream mean with each current's charge per bit as the charge bench measures it."""
        ptat = self.ptat_current(celsius) * (1 + self.ptat_charge_error)
        ctat = self.ctat_current(celsius, ctat_units) * (1 + self.ctat_charge_error)
        return ratio_of_currents(ptat, ctat)

    def delta_vbe_excess(self, celsius):
        """Simulated dVBE over (kT/q) ln 8."""
        return self._delta_vbe(celsius) / ideal_delta_vbe(celsius) - 1
