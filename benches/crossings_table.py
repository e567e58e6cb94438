#!/usr/bin/env python3
"""Crossings record from the logs of make crossings"""

import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+): (.+)$")
ROW = re.compile(r"^row (\w+), (.+)$")
SOURCE = re.compile(r"^Not a sign-off\. (.+?); runs in")


class TableError(Exception):
    pass


def read_log(path, wanted):
    """Figures and row verdicts of one bench log, keyed by corner."""
    figures = {}
    rows = []
    source = None
    for line in Path(path).read_text().splitlines():
        match = FIGURES.match(line)
        if match and "=" in match.group(3):
            bench, corner, pairs = match.groups()
            values = {}
            for pair in pairs.split(", "):
                name, _, value = pair.partition("=")
                values[name] = value
            figures[(bench, corner)] = {name: values.get(name, "missing") for name in wanted}
            continue
        match = ROW.match(line)
        if match:
            rows.append(f"{match.group(1)}, {match.group(2)}")
            continue
        match = SOURCE.match(line)
        if match:
            source = match.group(1)
    if not figures:
        raise TableError(f"{path}: no figures")
    if source is None:
        raise TableError(f"{path}: no netlist source line")
    return figures, rows, source


def table(paths_and_figures):
    """Markdown sections, one a bench, of the chosen figures at each corner."""
    lines = []
    for path, wanted in paths_and_figures:
        figures, rows, source = read_log(path, wanted)
        bench = next(iter(figures))[0]
        lines += [f"## {bench}", "", f"{source}. Log: {path}.", ""]
        lines.append("| Corner | " + " | ".join(wanted) + " |")
        lines.append("|---" * (len(wanted) + 1) + "|")
        for (_, corner), values in figures.items():
            lines.append(f"| {corner} | " + " | ".join(values[name] for name in wanted) + " |")
        if rows:
            lines += [""] + [f"- row {row}" for row in rows]
        lines.append("")
    return "\n".join(lines)


def main(arguments):
    # Take pairs of LOG and comma-separated figure names
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: crossings_table.py LOG FIGURES [LOG FIGURES ...]", file=sys.stderr)
        return 2
    pairs = [(arguments[k], arguments[k + 1].split(",")) for k in range(0, len(arguments), 2)]
    try:
        print(table(pairs))
    except (OSError, TableError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
