#!/usr/bin/env python3
"""Markdown table of every row of a sign-off run at each corner, for the README.

usage: results_table.py RUN CONFIG [RUN CONFIG ...]
RUN is a run's folder (build/signoff/NAME), CONFIG the configuration it ran.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]


class TableError(RuntimeError):
    pass


def rows_of(config):
    """The configuration's rows in order, its includes first."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def values_of(run):
    path = Path(run) / "spec/values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header")
        for number, record in enumerate(reader, start=2):
            if len(record) != 5:
                raise TableError(f"{path}:{number}: {len(record)} fields")
            name, where, value, _, _ = record
            corner = where.split()[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: '{where}' names no corner")
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: '{value}' is not a number") from None
            values.setdefault(name, {}).setdefault(corner, []).append(number_value)
    return values


def shown(numbers):
    def text(value):
        return f"{value:.4g}"
    low, high = min(numbers), max(numbers)
    return text(low) if len(numbers) == 1 or text(low) == text(high) else f"{text(low)} to {text(high)}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return ""


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        raise TableError("give RUN CONFIG pairs")
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Bench |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for run, config in zip(arguments[::2], arguments[1::2]):
        values = values_of(run)
        for row in rows_of(config):
            found = values.get(row["name"], {})
            cells = [shown(found[corner]) if corner in found else "" for corner in CORNERS]
            bench = row["figure"].split(".")[0]
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {bench} |")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")
