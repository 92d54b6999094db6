"""Second-order modulator"""

from dataclasses import dataclass
from functools import lru_cache

import numpy

from model import decimator

CLOCK_PERIOD = 1e-6


@dataclass
class Coefficients:
    """first_capacitance: C1 of the active-RC integrator; second_gain: C_S / C_I2 of sc_int2;
    feedforward: k in the comparator's v2 + k (v1 - vcm); pair_charge: charge that a pair of bit
    transitions adds at the summing node, as a fraction of (I_PTAT + I_CTAT) T, positive into it."""
    first_capacitance: float
    second_gain: float
    feedforward: float
    pair_charge: float = 0.0

    @property
    def noise_transfer_ratio(self):
        """k / (C_S / C_I2); 2 gives the (1 - z^-1)^2 noise transfer."""
        return self.feedforward / self.second_gain


def simulate(mu, coefficients, full_scale_current=1.2e-6, count=decimator.REPORT_EDGES):
    """Bits of one report for each mu, from reset.

    Each bit is decided at a falling clock edge on v2 + k (v1 - vcm) and steers I_PTAT (bit 0)
    or I_CTAT (bit 1) into C1 for one period. sc_int2 samples v1 at that edge and adds
    C_S / C_I2 of it to v2 during the half period that follows, after the decision.
    Returns the bits and the largest swing of v1 - vcm and v2 - vcm.
    """
    mu = numpy.atleast_1d(numpy.asarray(mu, dtype=float))
    step_ptat = mu * full_scale_current * CLOCK_PERIOD / coefficients.first_capacitance
    step_ctat = (1 - mu) * full_scale_current * CLOCK_PERIOD / coefficients.first_capacitance
    first = numpy.zeros_like(mu)
    second = numpy.zeros_like(mu)
    bits = numpy.zeros((len(mu), count), dtype=numpy.int8)
    swing = numpy.zeros((len(mu), 2))
    for edge in range(count):
        bit = (second + coefficients.feedforward * first) < 0
        bits[:, edge] = bit
        second = second + coefficients.second_gain * first
        first = first + numpy.where(bit, step_ctat, -step_ptat)
        swing = numpy.maximum(swing, numpy.abs(numpy.column_stack([first, second])))
    return bits, swing


DENSITY_STEP = 5e-4
DENSITY_SPAN = 0.002
DENSITY_BITS = 4096


@lru_cache(maxsize=8)
def density_curve(second_gain, feedforward):
    """Rising bit edges per cycle against mu, averaged over mu +- DENSITY_SPAN, since the bare
    curve is jagged at every rational mu and noise dithers it in the circuit."""
    grid = numpy.arange(DENSITY_STEP, 1, DENSITY_STEP)
    bits, _ = simulate(grid, Coefficients(1.0, second_gain, feedforward), count=DENSITY_BITS)
    settled = bits[:, decimator.SETTLING_BITS:].astype(bool)
    rising = numpy.mean(settled[:, 1:] & ~settled[:, :-1], axis=1)
    width = int(round(DENSITY_SPAN / DENSITY_STEP))
    kernel = numpy.ones(2 * width + 1) / (2 * width + 1)
    padded = numpy.pad(rising, width, mode="edge")
    return grid, numpy.convolve(padded, kernel, mode="valid")


def rising_density(mu, coefficients):
    grid, density = density_curve(coefficients.second_gain, coefficients.feedforward)
    return numpy.interp(mu, grid, density)


def effective_mu(mu, coefficients):
    """Bitstream mean with the transition charge: each rising bit edge adds pair_charge of the
    full-scale charge on the side of bit 0, which the loop returns with that much more of bit 1."""
    mu = numpy.asarray(mu, dtype=float)
    if coefficients.pair_charge == 0:
        return mu
    return mu + coefficients.pair_charge * rising_density(mu, coefficients)


REPORT_WEIGHTS = numpy.array([decimator.report_weight(n) for n in range(decimator.CONVERSION_BITS)])


def weighted_sum(bits):
    """The decimator's 2^16 full-scale sum of the 512 conversion bits."""
    return bits[:, decimator.SETTLING_BITS:decimator.REPORT_EDGES].astype(numpy.int64) @ REPORT_WEIGHTS


def decoded_mu(mu, coefficients):
    bits, _ = simulate(mu, coefficients)
    return weighted_sum(bits) / decimator.FULL_SCALE
