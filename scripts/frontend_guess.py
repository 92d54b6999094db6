#!/usr/bin/env python3
"""Node guesses of a bench's front-end instances"""

import argparse
import csv
import re
import sys
from pathlib import Path

TABLE = "benches/frontend_guess.csv"
COLUMNS = ("group", "net", "cold", "typical", "hot")
GROUPS = ("frontend", "integrator")
FRONTEND_PORTS = ("vbp", "vcm", "vcm_sc", "vbe", "iptat", "ictat")
NPN = re.compile(r"^(X\S+)\s.*\snpn13G2\b", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^[0-9.+\-*/ ()vd]+$")


class GuessError(Exception):
    pass


def read_table(path):
    """Rows of (group, net, cold, typical, hot); lines starting with # are comments."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise GuessError(f"{path}: header must be {','.join(COLUMNS)}")
    rows, seen = [], set()
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[column] is None or not row[column].strip() for column in COLUMNS):
            raise GuessError(f"{path}: row {number} does not have five fields")
        group, net = row["group"].strip(), row["net"].strip().lower()
        if group not in GROUPS:
            raise GuessError(f"{path}: row {number} names unknown group {group}")
        if (group, net) in seen:
            raise GuessError(f"{path}: {group} net {net} is listed twice")
        seen.add((group, net))
        values = [row[column].strip() for column in ("cold", "typical", "hot")]
        for value in values:
            if not VALUE.match(value) or ("v" in value and "vdd" not in value):
                raise GuessError(f"{path}: row {number} has a value that is neither a number nor in vdd: {value}")
        rows.append((group, net, *values))
    return rows


def thermal_nodes(netlist_path, instance):
    """Thermal node of every npn13G2 in a cell's netlist, under the cell's instance name."""
    text = Path(netlist_path).read_text()
    names = NPN.findall(text)
    if not names:
        raise GuessError(f"{netlist_path} has no npn13G2")
    return [f"{instance}.{name.lower()}.t" for name in names]


def node_name(prefix, net, ports):
    """Net inside the frontend instance at prefix, or the bench's own net for a port."""
    if net in FRONTEND_PORTS:
        return ports.get(net, net)
    return prefix + net


def voltage_guesses(rows, prefixes, ports, aliases, with_integrator):
    entries = []
    for prefix in prefixes:
        for group, net, cold, typical, hot in rows:
            if group == "integrator":
                continue
            entries.append(f"v({node_name(prefix, net, ports)})={{cold ? {cold} : hot ? {hot} : {typical}}}")
    if with_integrator:
        entries += [f"v({net})={{cold ? {cold} : hot ? {hot} : {typical}}}"
                    for group, net, cold, typical, hot in rows if group == "integrator"]
    guessed = {row[1]: row for row in rows}
    for alias, net in aliases.items():
        if net not in guessed:
            raise GuessError(f"alias {alias} names {net}, which the table does not list")
        _, _, cold, typical, hot = guessed[net]
        entries.append(f"v({alias})={{cold ? {cold} : hot ? {hot} : {typical}}}")
    return entries


def pairs(values, what):
    found = {}
    for value in values:
        left, sep, right = value.partition("=")
        if not sep or not left or not right:
            raise GuessError(f"{what} must read NAME=NET, got {value}")
        found[left.lower()] = right.lower()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="include file to write")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--instance", action="append", default=[],
                        help="hierarchical prefix of a frontend instance, '' for cells at the top")
    parser.add_argument("--port", action="append", default=[],
                        help="bench net of a frontend port, PORT=NET")
    parser.add_argument("--alias", action="append", default=[],
                        help="bench net guessed like a table net, NET=TABLE_NET")
    parser.add_argument("--integrator", action="store_true", help="also guess the first integrator")
    parser.add_argument("--thermal-only", action="store_true",
                        help="only start every npn13G2 thermal node at zero rise")
    parser.add_argument("--core", default="build/spice/fe_core.spice")
    parser.add_argument("--bias", default="build/spice/fe_bias.spice")
    args = parser.parse_args(argv)
    if not args.instance:
        raise GuessError("give at least one --instance")

    # Read the guesses and the npn13G2 of the core and the bias cell
    rows = read_table(args.table)
    nodes = thermal_nodes(args.core, "xcore") + thermal_nodes(args.bias, "xbias")
    prefixes = [prefix + "." if prefix and not prefix.endswith(".") else prefix for prefix in args.instance]
    ports = pairs(args.port, "--port")
    unknown = set(ports) - set(FRONTEND_PORTS)
    if unknown:
        raise GuessError("not a frontend port: " + ", ".join(sorted(unknown)))
    aliases = pairs(args.alias, "--alias")

    # Write voltage guesses, then zero thermal rise
    voltages = [] if args.thermal_only else voltage_guesses(rows, prefixes, ports, aliases, args.integrator)
    thermals = [f"v({prefix}{node})=0" for prefix in prefixes for node in nodes]
    lines = [
        "* Node guesses of the running front end",
        f"* Generated by scripts/frontend_guess.py from {args.table}, {args.core} and {args.bias}.",
        "* Rerun make rather than edit. Each npn13G2 thermal node starts at zero rise, or its",
        "* self-heating model can return NaN at 110 C.",
        ".param cold = {vddd < 1.15}",
        ".param hot = {vddd > 1.25}",
    ]
    entries = voltages + thermals
    lines.append(".nodeset " + entries[0])
    lines += ["+ " + entry for entry in entries[1:]]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"frontend_guess: {len(voltages)} voltages and {len(thermals)} thermal nodes in {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, GuessError) as problem:
        print(f"frontend_guess: {problem}", file=sys.stderr)
        sys.exit(1)
