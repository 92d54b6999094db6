#!/usr/bin/env python3
"""Front-end error after a one-point trim at 27 C"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOM_C, COLD_C, HOT_C = 27.0, -20.0, 110.0
CODES_PER_DEGREE = 64
MU_BITS = 16
HEADER = "rtl/husotherm_conversion.svh"
FIGURE = re.compile(r"^(mu_room|mu_cold|mu_hot) = (\S+)\s*$", re.MULTILINE)
PARAMETER = re.compile(r"localparam int (CONVERSION_SHIFT|CONVERSION_GAIN) = (-?\d+);")


class TrimError(Exception):
    pass


def conversion_gain(header_text):
    """A in C per unit of mu, as the logic applies it."""
    values = dict(PARAMETER.findall(header_text))
    if set(values) != {"CONVERSION_SHIFT", "CONVERSION_GAIN"}:
        raise TrimError("the conversion header lacks CONVERSION_SHIFT or CONVERSION_GAIN")
    shift = int(values["CONVERSION_SHIFT"])
    return int(values["CONVERSION_GAIN"]) / CODES_PER_DEGREE / 2 ** (shift - MU_BITS)


def read_mus(log_text):
    found = {}
    for name, value in FIGURE.findall(log_text):
        if name in found:
            raise TrimError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise TrimError(f"{name} = {value} is not a number") from None
    missing = {"mu_room", "mu_cold", "mu_hot"} - set(found)
    if missing:
        raise TrimError("the log lacks " + ", ".join(sorted(missing)))
    for name, mu in found.items():
        if not 0.0 < mu < 1.0:
            raise TrimError(f"{name} = {mu} lies outside 0 to 1")
    return found


def trimmed_errors(mus, gain):
    """Error at the range ends after the offset trim that zeroes the reading at 27 C."""
    return {
        "trim_cold_c": gain * (mus["mu_cold"] - mus["mu_room"]) - (COLD_C - ROOM_C),
        "trim_hot_c": gain * (mus["mu_hot"] - mus["mu_room"]) - (HOT_C - ROOM_C),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="simulator log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--header", default=HEADER, help="conversion header with A")
    args = parser.parse_args(argv)

    # Read A and the three bitstream means
    log = Path(args.log or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    for path in (log, Path(args.header)):
        if not path.is_file():
            raise TrimError(f"no file at {path}")
    gain = conversion_gain(Path(args.header).read_text())
    mus = read_mus(log.read_text(errors="replace"))

    # Print the errors after trim
    print(f"conversion_gain_c = {gain:.6g}")
    for name, value in trimmed_errors(mus, gain).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as problem:
        print(f"trim_error: {problem}", file=sys.stderr)
        sys.exit(1)
