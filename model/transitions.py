"""Charge of bit transitions at the summing node"""

from dataclasses import dataclass

import numpy

PERIOD = 1e-6
# Window edges a quarter period after the bit edge, between it and the mid-cycle clock edge
WINDOW_PHASE = 0.25
MINIMUM_PAIRS = 8


class TransitionError(Exception):
    pass


@dataclass
class Transitions:
    """Charges against bits of exactly one period, each as a fraction of the charge it is compared to:
    a bit 0 in a run against I_PTAT T, a bit 1 in a run against I_CTAT T, and a pair of transitions
    (0 to 1 and back) against (I_PTAT + I_CTAT) T. Positive is charge into the summing node."""
    ptat_error: float
    ctat_error: float
    pair_charge: float
    pairs: int
    edge_phase: float


def bit_edges(time, bits, threshold):
    """Times at which the bit crosses the threshold either way."""
    high = bits > threshold
    crossing = numpy.flatnonzero(high[1:] != high[:-1])
    if len(crossing) == 0:
        raise TransitionError("the bit never changes")
    before, after = bits[crossing], bits[crossing + 1]
    fraction = (threshold - before) / (after - before)
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def measure(time, summing, ptat, ctat, bits, threshold, first_bit, last_bit, period=PERIOD):
    """Steered charge of every window from first_bit to last_bit against ideal bits that change at
    the bit's median edge phase. Windows are one period long, and each holds one bit edge."""
    arrays = [numpy.asarray(vector, dtype=float) for vector in (time, summing, ptat, ctat, bits)]
    time, summing, ptat, ctat, bits = arrays
    if len({len(vector) for vector in arrays}) != 1:
        raise TransitionError("the vectors differ in length")
    if not numpy.all(numpy.diff(time) > 0):
        raise TransitionError("time does not increase")
    if time[0] > (first_bit - 1) * period or time[-1] < (last_bit + 2) * period:
        raise TransitionError(f"the record does not span bits {first_bit} to {last_bit}")

    # Median phase of the bit edges within the period
    edges = bit_edges(time, bits, threshold)
    phase = float(numpy.median(numpy.mod(edges / period, 1.0)))
    if phase >= WINDOW_PHASE:
        raise TransitionError(f"the bit edges sit {phase:.3f} of a period after the clock edge, past the windows' start")

    # Mean currents over the windows
    start, stop = (first_bit + WINDOW_PHASE) * period, (last_bit + 1 + WINDOW_PHASE) * period
    span = (time >= start) & (time <= stop)
    mean_ptat = numpy.trapezoid(ptat[span], time[span]) / (stop - start)
    mean_ctat = numpy.trapezoid(ctat[span], time[span]) / (stop - start)
    if mean_ptat <= 0 or mean_ctat <= 0:
        raise TransitionError("a current output carries no current")

    # Ideal summing-node current, from the bit at the middle of each period
    def bit(index):
        return numpy.interp((index + phase + 0.5) * period, time, bits) > threshold

    index = numpy.floor(time / period - phase).astype(int)
    first_index = index.min()
    levels = numpy.array([bit(k) for k in range(first_index, index.max() + 1)])
    ideal = numpy.where(levels[index - first_index], -mean_ctat, mean_ptat)
    excess = summing - ideal

    # Sort each window by the bits on either side of its edge
    found = {(False, False): [], (False, True): [], (True, False): [], (True, True): []}
    for k in range(first_bit, last_bit + 1):
        low, high = (k + WINDOW_PHASE) * period, (k + 1 + WINDOW_PHASE) * period
        inside = (time >= low) & (time <= high)
        charge = numpy.trapezoid(excess[inside], time[inside])
        found[(bool(bit(k)), bool(bit(k + 1)))].append(charge)
    counts = {key: len(value) for key, value in found.items()}
    if min(counts.values()) == 0 or min(counts[(False, True)], counts[(True, False)]) < MINIMUM_PAIRS:
        raise TransitionError(f"too few windows of each kind: {counts}")

    # Fractions of the charge that each is compared to
    # The two edge windows together hold one bit of each kind, whose own excess is taken out.
    zeros, ones = numpy.mean(found[(False, False)]), numpy.mean(found[(True, True)])
    pair = numpy.mean(found[(False, True)]) + numpy.mean(found[(True, False)]) - zeros - ones
    return Transitions(float(zeros / (mean_ptat * period)), float(-ones / (mean_ctat * period)),
                       float(pair / ((mean_ptat + mean_ctat) * period)),
                       min(counts[(False, True)], counts[(True, False)]), phase)
