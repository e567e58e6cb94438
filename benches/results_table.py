#!/usr/bin/env python3
"""Results table from signoff's spec/values.csv"""

import csv
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def read_values(path):
    """Rows of one values.csv, in file order, with each corner's value and netlist."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        rows = {}
        for record in reader:
            if not record["row"] or not record["where"]:
                raise TableError(f"{path}: incomplete line {record}")
            if not record["value"]:
                record["value"] = "not measured"
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "corners": {}})
            entry["corners"][record["where"]] = (record["value"], record["netlist"])
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def table(paths):
    """One markdown line for each row, with every corner's value and its netlist."""
    lines = ["| Row | Unit | Values by corner | Netlist |", "|---|---|---|---|"]
    for path in paths:
        for name, entry in read_values(path).items():
            values = ", ".join(f"{corner} {value}" for corner, (value, _) in entry["corners"].items())
            netlists = sorted({netlist for _, netlist in entry["corners"].values()})
            lines.append(f"| {name} | {entry['unit']} | {values} | {', '.join(netlists)} |")
    return "\n".join(lines)


def main(arguments):
    # Read each configuration's values in the order given
    if not arguments:
        print("usage: results_table.py VALUES.csv [VALUES.csv ...]", file=sys.stderr)
        return 2
    try:
        print(table([Path(argument) for argument in arguments]))
    except (OSError, ValueError, TableError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
