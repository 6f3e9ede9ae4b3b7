#!/usr/bin/env python3
"""Write the results table of a signoff run into README.md."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
SOURCES = {"schematic": "schematic", "model": "model", "extracted": "extracted layout", "layout": "extracted layout"}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f"at least {low}"
    return f"at most {high}"


def worst(row, values):
    low, high = row.get("min"), row.get("max")

    def margin(value):
        edges = [value - low if low is not None else None, high - value if high is not None else None]
        return min(edge for edge in edges if edge is not None)

    return min(values, key=lambda item: margin(item[1]))


def pending_keys(path):
    keys = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def table(limits, values, pending, config="dilrelaxclock"):
    lines = ["| Row | Limit | Worst | Unit | Where | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        name = row["name"]
        found = [(item["where"], float(item["value"]), item["netlist"]) for item in values if item["row"] == name]
        open_row = f"{config}:spec:{name}" in pending
        if not found:
            status = "no figure, pending" if open_row else "no figure"
            lines.append(f"| {name} | {limit_text(row)} | none | {row.get('unit', '')} | | | {status} |")
            continue
        where, value, netlist = worst(row, found)
        source = SOURCES.get(netlist, netlist)
        low, high = row.get("min"), row.get("max")
        met = all((low is None or v >= low) and (high is None or v <= high) for _, v, _ in found)
        status = "met" if met else "not met"
        if row.get("stretch"):
            status += " (stretch)"
        elif open_row:
            status += ", pending"
        lines.append(f"| {name} | {limit_text(row)} | {value:.4g} | {row.get('unit', '')} | {where} | {source} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words naming the run, such as its commit and date")
    parser.add_argument("--values", default="build/signoff/dilrelaxclock/spec/values.csv")
    parser.add_argument("--limits", default="signoff/dilrelaxclock.limits.toml")
    parser.add_argument("--core-values", default="build/signoff/core/spec/values.csv")
    parser.add_argument("--core-limits", default="signoff/core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()

    pending = pending_keys(args.pending)
    tables = []
    for config, limits_path, values_path in [("dilrelaxclock", args.limits, args.values),
                                             ("core", args.core_limits, args.core_values)]:
        limits = tomllib.loads(Path(limits_path).read_text())
        with open(values_path, newline="") as handle:
            values = list(csv.DictReader(handle))
        if not values:
            print(f"no values in {values_path}", file=sys.stderr)
            return 1
        tables.append(table(limits, values, pending, config))

    text = f"Figures of {args.run}, worst case over the corners and conditions of each row.\n\n"
    text += tables[0]
    text += "\n\nThe drawn core's own rows (signoff/core.toml), on its extracted netlist:\n\n" + tables[1]
    readme = Path(args.readme).read_text()
    if BEGIN not in readme or END not in readme:
        print(f"{args.readme} has no results table markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(args.readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
