"""Model against transistors at 27 C"""

import argparse
import os
import re
import sys
import threading
from pathlib import Path

from model import bench, blocks, decimator, kit, mismatch
from model.netlist import NetlistError
from scripts.report_error import ReportError, pick, read_results

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def inline(text, root):
    """Write the project's own includes out, with $ROOT replaced, since d_cosim reads its
    arguments as they stand and ngspice lowers the case of anything it could expand."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(inline((root / match.group(1)).read_text(), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def report_deck(setup):
    """The report bench's deck on the netlist that signoff gives this bench."""
    deck = inline((setup.root / "benches" / "report.sp").read_text(), setup.root)
    title, rest = deck.split("\n", 1)
    return f"{title}\n{setup.header_text}\n.include {setup.netlist}\n.include {STANDARD_CELLS}\n{rest}"


def transistor_code(log_text):
    """Temperature code of the whole report (final result), as the logic registered it."""
    return pick(read_results(log_text), 1)["code"]


def model_code(model, conversion):
    """The model's code at 27 C: nominal mu through the modulator, the decimator and the conversion."""
    room = model.index(mismatch.ROOM_C)
    reading = model.readings(model.nominal_mu()[None, room:room + 1], conversion)[0, 0]
    return int(round(reading * decimator.CODES_PER_DEGREE))


def delta(model_value, transistor_value):
    """Model minus transistors in C, from two codes of 1/64 C."""
    return (model_value - transistor_value) / decimator.CODES_PER_DEGREE


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=bench.CONVERSION_HEADER, help="conversion header of the logic")
    parser.add_argument("--report-log", help="a report log to decode instead of simulating the report")
    args = parser.parse_args(argv)
    conversion = decimator.read_conversion(args.header)
    setup = blocks.Setup.from_environment()
    if abs(setup.temperature - mismatch.ROOM_C) > 1e-9:
        raise ValueError(f"the agreement is taken at 27 C, not {setup.temperature:g} C")

    # Start the whole report on one thread and the block runs one at a time beside it
    outcome = {}

    def simulate_report():
        try:
            outcome["log"] = blocks.run_deck(setup, "report", report_deck(setup))
        except blocks.SimulationError as problem:
            outcome["error"] = problem

    report = None
    if args.report_log:
        outcome["log"] = Path(args.report_log).read_text(errors="replace")
        print(f"agreement: decoding the report log {args.report_log}", flush=True)
    else:
        report = threading.Thread(target=simulate_report)
        report.start()
    blocks.WORKERS = 1
    model = bench.build(setup)
    if report is not None:
        report.join()
    if "error" in outcome:
        raise outcome["error"]

    # Decode both at trim 0
    transistors = transistor_code(outcome["log"])
    modelled = model_code(model, conversion)
    print(f"agreement: model code {modelled}, transistor code {transistors} (1/64 C, trim 0, whole report)")
    print(f"model_decoded_c = {modelled / decimator.CODES_PER_DEGREE:.6g}")
    print(f"transistor_decoded_c = {transistors / decimator.CODES_PER_DEGREE:.6g}")
    print(f"delta_c = {delta(modelled, transistors):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, NetlistError, kit.KitError, ReportError, ValueError, OSError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        sys.exit(1)
