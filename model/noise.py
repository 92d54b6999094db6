"""Noise of a 512-cycle conversion"""

import numpy

from model import decimator
from model.modulator import CLOCK_PERIOD

FLICKER_MARKS = ("flicker", "1/f", "1overf")
LOWEST_FREQUENCY = 1.0


def conversion_response(frequency, period=CLOCK_PERIOD, half_length=decimator.CONVERSION_BITS // 2):
    """|H(f)|^2 of a 512-cycle sinc2 conversion of a continuously integrated input: the weights
    min(n, 512 - n) are two 256-cycle boxes in series, and each bit integrates over one period."""
    x = numpy.asarray(frequency, dtype=float) * period
    box = numpy.ones_like(x)
    inside = numpy.abs(numpy.sin(numpy.pi * x)) > 1e-12
    box[inside] = numpy.sin(half_length * numpy.pi * x[inside]) / (half_length * numpy.sin(numpy.pi * x[inside]))
    return numpy.sinc(x) ** 2 * box ** 4


def integrate(frequency, density, low=LOWEST_FREQUENCY, points=400000):
    """rms of a noise density (per root hertz) after the conversion, from low up to the last frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the noise frequencies must rise")
    if numpy.any(~numpy.isfinite(density)) or numpy.any(density < 0):
        raise ValueError("the noise density holds a negative or non-finite value")
    grid = numpy.geomspace(max(low, frequency[0]), frequency[-1], points)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(density, 1e-300) ** 2)))
    return float(numpy.sqrt(numpy.trapezoid(power * conversion_response(grid), grid)))


def split_contributions(vectors):
    """Per-mechanism densities of a noise run, grouped as flicker or white, keyed by device."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if any(other.startswith(name + "_") for other in names if other != name)]
    mechanisms = {}
    for name in names:
        if name in devices:
            continue
        owner = max((device for device in devices if name.startswith(device + "_")), key=len, default=None)
        if owner is None:
            continue
        kind = "flicker" if any(mark in name[len(owner):].lower() for mark in FLICKER_MARKS) else "white"
        mechanisms[name] = (owner[len("onoise_"):], kind)
    return mechanisms


def noise_figures(vectors):
    """rms of mu after the conversion: total, flicker and white, and the rppd instances that make noise."""
    frequency = vectors["frequency"]
    total = integrate(frequency, vectors["onoise_spectrum"])
    power = {"flicker": numpy.zeros_like(frequency), "white": numpy.zeros_like(frequency)}
    resistors = {}
    for name, (device, kind) in split_contributions(vectors).items():
        power[kind] += vectors[name] ** 2
        if device.endswith(".nr1"):
            resistors[device] = resistors.get(device, 0.0) + float(numpy.max(vectors[name]))
    parts = {kind: integrate(frequency, numpy.sqrt(values)) for kind, values in power.items()}
    return total, parts, resistors
