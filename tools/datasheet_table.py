#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py  results tables from a sign-off run
# ==============================================================================
"""Prints the datasheet's results tables from a run's spec/values.csv."""

import argparse
import csv
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dac.toml"
LIMITS = ROOT / "signoff" / "dac.limits.toml"
PENDING = ROOT / "signoff" / "pending"
HEADER = ["row", "where", "value", "unit", "netlist"]

EXTRACTED = {"calibrate", "step", "zout", "power", "bias_start", "bias_start_late",
             "bias_start_absent", "stack_op", "cell_switch", "trim_step"}
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed sequencer"}
LISTED = 2


class TableError(Exception):
    """An input that cannot be read."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None


def read_pending(path):
    """{row name: reason} of the dac:spec rows of the pending list."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    pending = {}
    for line in lines:
        fields = line.split(None, 1)
        if fields and fields[0].startswith("dac:spec:"):
            pending[fields[0][len("dac:spec:"):]] = fields[1].strip() if len(fields) > 1 else ""
    return pending


def parse_where(text, corners, path, number):
    """(corner, sample) of a where field such as 'tt sample 2 vdd=1.08'."""
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise TableError(f"{path}:{number}: unknown corner in '{text}'")
    sample = 0
    rest = tokens[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise TableError(f"{path}:{number}: unparsed sample in '{text}'")
        sample = int(rest[1])
        rest = rest[2:]
    if any("=" not in token for token in rest):
        raise TableError(f"{path}:{number}: unparsed where field '{text}'")
    return tokens[0], sample


def read_values(path, names, corners):
    """{row: {corner: {sample: [values]}}} from spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields for {len(HEADER)}")
        name, where, text = fields[0], fields[1], fields[2]
        if name not in names:
            raise TableError(f"{path}:{number}: row {name} is in no configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value '{text}' is not a number") from None
        corner, sample = parse_where(where, corners, path, number)
        values.setdefault(name, {}).setdefault(corner, {}).setdefault(sample, []).append(value)
    return values


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def number(value):
    """Three significant figures, whole numbers from 100 up."""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def badness(row, value):
    """Distance of a value towards failing its row, for picking the worst."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return abs(value - middle) / ((row["max"] - row["min"]) / 2)
    if "max" in row:
        return value
    return -value


def worst(row, values):
    return max(values, key=lambda value: badness(row, value))


def source(row):
    bench, _, figure = row["figure"].partition(".")
    if bench == "calibrate" and figure.startswith("model_"):
        return "model against extracted layout"
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted layout" if bench in EXTRACTED else "schematic"


def row_corners(row, corners):
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else corners


def cell(row, figures):
    """Text of one corner: every sample where there are few, else worst and median."""
    by_sample = {sample: worst(row, values) for sample, values in figures.items()}
    ordered = [by_sample[sample] for sample in sorted(by_sample)]
    if len(ordered) <= LISTED:
        return ", ".join(number(value) for value in ordered)
    return (f"worst {number(worst(row, ordered))}, median {number(statistics.median(ordered))}"
            f" ({len(ordered)} seeds)")


def table(rows, values, corners, pending):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source | Note |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    missing = []
    for row in rows:
        name = row["name"]
        wanted = row_corners(row, corners)
        cells = []
        for corner in corners:
            if corner not in wanted:
                cells.append("")
            elif corner in values.get(name, {}):
                cells.append(cell(row, values[name][corner]))
            else:
                cells.append("no figure")
                if name not in pending and not row.get("stretch"):
                    missing.append(f"{name} at {corner}")
        notes = []
        if row.get("stretch"):
            notes.append("stretch")
        if name in pending:
            notes.append("pending")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source(row)} | {', '.join(notes)} |")
    return lines, missing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet results tables from a sign-off run")
    parser.add_argument("run", nargs="?", type=pathlib.Path,
                        default=ROOT / "build" / "signoff" / "dac")
    parser.add_argument("--partial", action="store_true",
                        help="accept rows without a figure, as in a signoff sim folder")
    parser.add_argument("--pending", type=pathlib.Path, default=PENDING,
                        help="the pending list whose rows may lack a figure")
    args = parser.parse_args(argv)

    try:
        limits = read_toml(LIMITS)
        config = read_toml(CONFIG)
        corners = [corner["name"] for corner in limits["corner"]]
        specification = limits.get("spec", [])
        own = config.get("spec", [])
        names = {row["name"] for row in specification + own}
        pending = read_pending(args.pending)
        path = args.run / "spec" / "values.csv"
        values = read_values(path, names, corners)

        print(f"Figures from {path}.")
        print()
        print("The rows of the specification are given in the following table, with each "
              "sample's figure where a row draws mismatch.")
        print()
        lines, missing = table(specification, values, corners, pending)
        print("\n".join(lines))
        print()
        print("The project's own rows are given in the following table. A row with supply "
              "crossings shows the worst crossing at each corner.")
        print()
        lines, more = table(own, values, corners, pending)
        print("\n".join(lines))
        missing += more
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    if missing and not args.partial:
        print(f"datasheet_table: no figure for {', '.join(missing)}, and none of these rows is "
              f"pending", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
