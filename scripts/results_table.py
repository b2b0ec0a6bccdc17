#!/usr/bin/env python3
# Sign-off results table

import argparse
import csv
import dataclasses
import io
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT_FOLDER = ROOT / "build" / "signoff" / "xtal32k"
CONFIG = ROOT / "signoff" / "xtal32k.toml"
OUTPUT = ROOT / "doc" / "results.md"
GENERATOR = "scripts/results_table.py"

COLUMNS = ("row", "where", "value", "unit", "netlist")
DIGITS = 3
ROUND_TRIP_DIGITS = 17
CONDITION_UNITS = {"vdd": "V", "temp": "°C"}

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
WHERE = re.compile(r"^(?P<corner>\w[\w.+-]*)(?P<changes>(?: [A-Za-z_]\w*=\S+)*)(?: sample (?P<sample>[1-9]\d*))?$")
NETLIST = re.compile(r"^\w+$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>[\w.+-]+), (?P<text>.+)$")


class ResultsError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    minimum: float
    maximum: float
    unit: str
    stretch: bool
    own: bool
    corners: tuple


@dataclasses.dataclass
class Point:
    value: float
    changes: tuple
    sample: str
    netlist: str


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResultsError(f"{shown(path)}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{shown(path)}: {error}") from None


# Specification

def tables(config, key, path):
    entries = config.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ResultsError(f"{shown(path)}: {key} must be an array of tables, [[{key}]]")
    return entries


def bound(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{shown(path)}: {key} of the [[spec]] row {entry.get('name')!r} must be a finite number")
    return float(value)


def make_row(entry, path, own):
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise ResultsError(f"{shown(path)}: a [[spec]] row has no usable name ({name!r})")
    minimum = bound(entry, "min", path)
    maximum = bound(entry, "max", path)
    if minimum is None and maximum is None:
        raise ResultsError(f"{shown(path)}: the [[spec]] row {name} has neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise ResultsError(f"{shown(path)}: the [[spec]] row {name} has min above max")
    unit = entry.get("unit", "")
    stretch = entry.get("stretch", False)
    if not isinstance(unit, str) or not isinstance(stretch, bool):
        raise ResultsError(f"{shown(path)}: the [[spec]] row {name} needs unit as a string and stretch as true or false")
    corners = entry.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise ResultsError(f"{shown(path)}: corners of the [[spec]] row {name} must be a list of names")
    return Row(name, minimum, maximum, unit, stretch, own, tuple(corners))


def read_specification(config_path):
    """Return the corner names and the rows, binding rows first, then stretch rows, then the project's own."""
    corners = []
    rows = []
    seen = set()

    def visit(path, parents, own):
        resolved = path.resolve()
        if resolved in parents:
            raise ResultsError(f"{shown(path)} includes itself")
        if resolved in seen:
            return
        seen.add(resolved)
        try:
            config = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{shown(path)}: {error}") from None

        # Read included files first, resolving their names from the repository root as signoff does
        included = config.get("include", [])
        if isinstance(included, str):
            included = [included]
        if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
            raise ResultsError(f"{shown(path)}: include must name a file or a list of files")
        for name in included:
            visit(ROOT / name, parents | {resolved}, False)

        # Collect corners and rows
        for corner in tables(config, "corner", path):
            name = corner.get("name")
            if not isinstance(name, str) or not name:
                raise ResultsError(f"{shown(path)}: a [[corner]] has no name")
            if name not in corners:
                corners.append(name)
        for entry in tables(config, "spec", path):
            rows.append(make_row(entry, path, own))

    visit(Path(config_path), frozenset(), True)

    # Check corners and row names
    if not corners:
        raise ResultsError(f"{shown(config_path)}: no [[corner]] is given")
    for row in rows:
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise ResultsError(f"{shown(config_path)}: the [[spec]] row {row.name} names no known corner {', '.join(unknown)}")
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ResultsError(f"{shown(config_path)}: the [[spec]] row {', '.join(twice)} is given twice")
    if not rows:
        raise ResultsError(f"{shown(config_path)}: no [[spec]] row is given")
    rows.sort(key=lambda row: (row.own, row.stretch))
    return corners, rows


# Values

def parse_where(text, corners, place):
    match = WHERE.match(text)
    if not match:
        raise ResultsError(f"{place}: cannot read where '{text}'")
    if match["corner"] not in corners:
        raise ResultsError(f"{place}: where '{text}' names no known corner (known: {', '.join(corners)})")
    changes = tuple(tuple(change.split("=", 1)) for change in match["changes"].split())
    return match["corner"], changes, match["sample"] or ""


def parse_value(text, place):
    if not NUMBER.match(text.strip()):
        raise ResultsError(f"{place}: value '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ResultsError(f"{place}: value '{text}' is not finite")
    return value


def read_values(path, rows, corners):
    """Return {(row name, corner): [Point]} in file order."""
    known = {row.name: row for row in rows}
    found = {}
    netlists = {}
    reader = csv.DictReader(io.StringIO(read_text(path), newline=""))
    if reader.fieldnames is None:
        raise ResultsError(f"{shown(path)}: empty file")
    missing = [column for column in COLUMNS if column not in reader.fieldnames]
    if missing:
        raise ResultsError(f"{shown(path)}: no column {', '.join(missing)} (found {', '.join(reader.fieldnames)})")

    for record in reader:
        place = f"{shown(path)}:{reader.line_num}"
        if None in record or None in record.values():
            raise ResultsError(f"{place}: expected {len(reader.fieldnames)} fields")
        name = record["row"]
        row = known.get(name)
        if row is None:
            raise ResultsError(f"{place}: no [[spec]] row is named '{name}'")
        if record["unit"] != row.unit:
            raise ResultsError(f"{place}: unit '{record['unit']}' of {name} differs from the [[spec]] row's '{row.unit}'")
        netlist = record["netlist"]
        if not NETLIST.match(netlist):
            raise ResultsError(f"{place}: netlist '{netlist}' is not a single word")
        if netlists.setdefault(name, netlist) != netlist:
            raise ResultsError(f"{place}: {name} has values on both the {netlists[name]} and the {netlist} netlist")
        corner, changes, sample = parse_where(record["where"], corners, place)
        value = parse_value(record["value"], place)
        found.setdefault((name, corner), []).append(Point(value, changes, sample, netlist))
    return found, netlists


# Report

def read_report(path, rows):
    """Return the report and {row name: sign-off status text}."""
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultsError(f"{shown(path)}: invalid JSON, {error}") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{shown(path)}: the report is not a JSON object")
    for key in ("name", "version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise ResultsError(f"{shown(path)}: no {key} in the report")
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"{shown(path)}: the report has no spec check")

    # Take each binding row's own item, and note the rows simulated on some netlist
    statuses = {}
    simulated = set()
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise ResultsError(f"{shown(path)}: a spec item lacks its name, status or text")
        if "/" in item["name"]:
            simulated.add(item["name"].split("/")[0])
            continue
        if item["name"] in statuses:
            raise ResultsError(f"{shown(path)}: the spec item {item['name']} is given twice")
        statuses[item["name"]] = f"{item['status']}: {item['text']}" if item["text"] else item["status"]

    # Stretch rows are reported only as notes, in the form 'stretch row NAME, STATUS: TEXT'
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if match and match["name"] not in statuses:
            statuses[match["name"]] = match["text"]

    lacking = [row.name for row in rows if row.name not in statuses]
    if lacking:
        raise ResultsError(f"{shown(path)}: the spec check gives no status for {', '.join(lacking)}")
    return report, statuses, simulated


# Worst value and its text

def margin(row, value):
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    return min(distances)


def worst(row, points):
    return min(points, key=lambda point: margin(row, point.value))


def significant(value, digits):
    if value == 0:
        return "0"
    scientific = f"{value:.{digits - 1}e}"
    exponent = int(scientific.split("e")[1])
    if exponent < -3 or exponent > 5:
        return scientific
    return f"{float(scientific):.{max(0, digits - 1 - exponent)}f}"


def value_text(row, value):
    # Widen a rounded value that would land on the other side of a limit, so 2.9996 is never shown as 3.00.
    for digits in range(DIGITS, ROUND_TRIP_DIGITS + 1):
        text = significant(value, digits)
        if (margin(row, float(text)) < 0) == (margin(row, value) < 0):
            return text
    return repr(value)


def where_text(point):
    parts = [f"{value} {CONDITION_UNITS[name]}" if name in CONDITION_UNITS else f"{name}={value}" for name, value in point.changes]
    if point.sample:
        parts.append(f"sample {point.sample}")
    return f" ({', '.join(parts)})" if parts else ""


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:.7g} to {row.maximum:.7g}"
    if row.minimum is not None:
        return f"at least {row.minimum:.7g}"
    return f"at most {row.maximum:.7g}"


def cell(text):
    return " ".join(text.split()).replace("|", r"\|")


# Document

def netlist_clause(rows, netlists):
    groups = {}
    for row in rows:
        if row.name in netlists:
            groups.setdefault(netlists[row.name], []).append(row.name)
    if not groups:
        return "no row has a value yet"
    if len(groups) == 1:
        return f"every value was measured on the {next(iter(groups))} netlist"
    parts = [f"the {netlist} netlist ({', '.join(names)})" for netlist, names in groups.items()]
    return "the values were measured on " + ", ".join(parts[:-1]) + " and " + parts[-1]


def own_rows_sentence(rows, config_path):
    own = [row.name for row in rows if row.own]
    if not own:
        return ""
    return f"The rows from `{own[0]}` down are the project's own, from {shown(config_path)}. "


def document(report, statuses, simulated, corners, rows, values, netlists, config_path):
    lines = [
        f"# {report['name']} results",
        "",
        f"These results come from the sign-off run made with `make`, which runs `signoff run {shown(config_path)}`. "
        f"The report was written by signoff {report['version']} with the verdict {report['verdict']}, "
        f"and {netlist_clause(rows, netlists)}.",
        "",
        "Each corner cell holds the worst value at that corner over its supplies and mismatch samples. "
        "A row that was simulated but lacks a value at some run has no values at all in the report, "
        "and its cells read no value. "
        + own_rows_sentence(rows, config_path)
        + "The last column quotes the status that the sign-off gave the row.",
        "",
        f"This file is generated by {GENERATOR} and must not be edited by hand.",
        "",
        "| " + " | ".join(["Row", "Limit", "Unit", *corners, "Sign-off"]) + " |",
        "|" + "---|" * (len(corners) + 4),
    ]
    for row in rows:
        cells = [f"`{row.name}`" + " (stretch)" * row.stretch, limit_text(row), row.unit]
        for corner in corners:
            points = values.get((row.name, corner))
            if row.corners and corner not in row.corners:
                if points:
                    raise ResultsError(f"{row.name} has values at {corner}, which the row does not name")
                cells.append("not specified")
            elif points:
                chosen = worst(row, points)
                cells.append(value_text(row, chosen.value) + where_text(chosen))
            elif row.name in simulated:
                cells.append("no value")
            else:
                cells.append("not run")
        cells.append(statuses[row.name])
        lines.append("| " + " | ".join(cell(text) for text in cells) + " |")
    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv):
    parser = argparse.ArgumentParser(prog="results_table.py", description="Write the sign-off results against the specification as a Markdown table.")
    parser.add_argument("folder", nargs="?", type=Path, default=REPORT_FOLDER,
                        help="sign-off output folder with report.json and spec/values.csv (default build/signoff/xtal32k)")
    parser.add_argument("--report", type=Path, help="report.json (default FOLDER/report.json)")
    parser.add_argument("--values", type=Path, help="values.csv (default FOLDER/spec/values.csv)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration (default signoff/xtal32k.toml)")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="Markdown file to write (default doc/results.md)")
    args = parser.parse_args(argv)
    report_path = args.report or args.folder / "report.json"
    values_path = args.values or args.folder / "spec" / "values.csv"

    try:
        corners, rows = read_specification(args.config)
        report, statuses, simulated = read_report(report_path, rows)
        values, netlists = read_values(values_path, rows, corners)
        text = document(report, statuses, simulated, corners, rows, values, netlists, args.config)
        write_atomically(args.output, text)
    except (ResultsError, OSError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 2

    print(f"results_table: {len(rows)} rows, {len(corners)} corners, written {shown(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
