"""Husotherm decimator reference"""

import re
from dataclasses import dataclass

SETTLING_BITS = 50
EARLY_BITS = 256
CONVERSION_BITS = 512
REPORT_EDGES = SETTLING_BITS + CONVERSION_BITS
EARLY_EDGE = SETTLING_BITS + EARLY_BITS
LAST_EDGE = REPORT_EDGES
MU_BITS = 16
FULL_SCALE = 1 << MU_BITS
MU_LOW = FULL_SCALE // 4
MU_HIGH = int(0.65 * FULL_SCALE)
TEMP_MAX = (1 << 13) - 1
TEMP_MIN = -(1 << 13)
TRIM_MAX = (1 << 11) - 1
TRIM_MIN = -(1 << 11)
CODES_PER_DEGREE = 64


@dataclass(frozen=True)
class Conversion:
    shift: int
    gain: int
    offset: int

    @property
    def gain_c(self):
        """A in C per unit of mu."""
        return self.gain / CODES_PER_DEGREE / 2 ** (self.shift - MU_BITS)


@dataclass(frozen=True)
class Result:
    edge: int
    final: int
    mu: int
    temp: int
    invalid: int


def read_conversion(path):
    """Read the localparams that scripts/fit_conversion.py writes."""
    with open(path) as handle:
        text = handle.read()
    found = dict(re.findall(r"localparam\s+int\s+CONVERSION_(\w+)\s*=\s*(-?\d+)\s*;", text))
    missing = [name for name in ("SHIFT", "GAIN", "OFFSET") if name not in found]
    if missing:
        raise ValueError(f"{path} does not define CONVERSION_{', CONVERSION_'.join(missing)}")
    return Conversion(int(found["SHIFT"]), int(found["GAIN"]), int(found["OFFSET"]))


def report_weight(n):
    return min(n, CONVERSION_BITS - n)


def early_weight(n):
    return min(n, EARLY_BITS - n)


def convert(mu, trim, conversion):
    """Temperature code of a weighted sum, saturated to 14 signed bits."""
    scaled = (conversion.gain * mu + (1 << (conversion.shift - 1))) >> conversion.shift
    return max(TEMP_MIN, min(TEMP_MAX, scaled - conversion.offset + trim))


def make_result(edge, final, mu, trim, conversion, window):
    constant = len(set(window)) < 2
    invalid = int(mu < MU_LOW or mu > MU_HIGH or constant)
    temp = TEMP_MAX if invalid else convert(mu, trim, conversion)
    return Result(edge, final, mu, temp, invalid)


def decimate(bits, trim, conversion):
    """Early and final results of one report. bits[k - 1] is the bit sampled at edge k."""
    if len(bits) != REPORT_EDGES:
        raise ValueError(f"a report takes {REPORT_EDGES} bits, got {len(bits)}")
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim {trim} is outside 12 signed bits")
    conversion_bits = [int(bool(bit)) for bit in bits[SETTLING_BITS:]]
    early_sum = sum(early_weight(n) * bit for n, bit in enumerate(conversion_bits[:EARLY_BITS]))
    report_sum = sum(report_weight(n) * bit for n, bit in enumerate(conversion_bits))
    early_mu = early_sum * (FULL_SCALE // (1 << 14))
    return [
        make_result(EARLY_EDGE, 0, early_mu, trim, conversion, conversion_bits[:EARLY_BITS]),
        make_result(LAST_EDGE, 1, report_sum, trim, conversion, conversion_bits),
    ]


def bitstream(mean, count=REPORT_EDGES, state=0.5):
    """Bits of a first-order delta-sigma loop with a constant input."""
    bits = []
    for _ in range(count):
        state += mean
        bit = int(state >= 1.0)
        state -= bit
        bits.append(bit)
    return bits


def temperature_code(celsius):
    return round(celsius * CODES_PER_DEGREE)
