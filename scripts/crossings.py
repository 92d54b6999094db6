#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/husotherm_crossings.toml"
CORNERS = ("fast_hot_low", "slow_cold_high", "slow_mos_fast_passives", "fast_mos_slow_passives",
           "fast_mos_slow_passives_cold")
BENCHES = ("startup", "recovery", "loop", "ctat", "ota1", "ota2", "dumper", "powerdown")
OUT = Path("build/crossings")


def run_one(bench, corner):
    """Run one bench at one corner; return its table rows, or the reason it failed."""
    out = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    return read_run(bench, corner, out, result.stdout, result.returncode)


def read_run(bench, corner, out, printed, returncode):
    """Table rows of a finished run. A missed row still has its table, a crashed run has none."""
    table = out / "spec" / "table.md"
    if not table.is_file():
        lines = [line for line in printed.splitlines() if line.strip()]
        reason = lines[-1] if lines else f"no table, signoff exited {returncode}"
        return bench, corner, None, reason
    rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if not rows:
        return bench, corner, None, "the run judged no row"
    return bench, corner, rows, None


def table_cells(row):
    return [cell.strip() for cell in row.strip().strip("|").split("|")]


def write_report(path, results):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once by `make crossings` (scripts/crossings.py) at the",
        "corners where the specification's ranges cross. Every figure comes from the extracted fe_core",
        "with every other cell as its schematic; the status column is signoff's, which says 'on the",
        "schematic' while any cell of the bench is a schematic.",
        "The file is generated; rerun the target rather than edit it.",
        "",
        "| Bench | Corner | Row | Limit | Worst | Unit | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    misses = 0
    for bench, corner, rows, reason in results:
        if rows is None:
            misses += 1
            lines.append(f"| {bench} | {corner} | | | | | run failed: {reason.replace('|', '/')} |")
            continue
        for row in rows:
            name, limit, worst, unit, _, _, _, status = table_cells(row)
            if not status.startswith("met"):
                misses += 1
            lines.append(f"| {bench} | {corner} | {name} | {limit} | {worst} | {unit} | {status} |")
    lines += ["", f"{misses} of {len(results)} runs or rows failed or missed their limit.", ""]
    Path(path).write_text("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="Markdown table to write")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--collect", action="store_true",
                        help="only read the run folders that the last run left in build/crossings")
    args = parser.parse_args(argv)

    # Run every bench at every crossing, or read the last runs
    pairs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    if args.collect:
        print(f"crossings: reading {len(pairs)} runs from {OUT}", flush=True)
        results = [read_run(bench, corner, OUT / f"{bench}.{corner}", "", 0) for bench, corner in pairs]
    else:
        print(f"crossings: {len(pairs)} runs, {args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda pair: run_one(*pair), pairs))
    for bench, corner, rows, reason in results:
        print(f"crossings: {bench} at {corner}: {reason or 'ran'}", flush=True)

    # Write the table, misses included
    misses = write_report(args.output, results)
    print(f"crossings: wrote {args.output}, {misses} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
