#!/usr/bin/env python3
# ngspice output reader

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class OutputError(Exception):
    pass


def parse_number(text, where):
    if not NUMBER.match(text):
        raise OutputError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise OutputError(f"{where}: '{text}' is not finite")
    return value


def read_whole_file(path):
    """Return the text of a file that ngspice wrote, or raise when it is missing, empty or cut short.

    ngspice ends every line it writes, so a file whose last line has no
    newline was cut, and its last value may be cut inside its digits and still
    read as a number. A file cut between two lines is left to its reader: a
    figure goes missing, or a sweep or transient ends before its stop.
    """
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: file not found")
    text = path.read_text()
    if not text.strip():
        raise OutputError(f"{path}: empty file")
    if not text.endswith("\n"):
        last = text.splitlines()[-1].strip()
        raise OutputError(f"{path}: the last line '{last[-40:]}' has no newline, the file is cut short")
    return text


def check_scale_ends(path, scale, first, last, unit="", tolerance=1e-6):
    """Raise unless the scale of a wrdata file runs from first to last, as its analysis asked.

    A file cut between two lines reads as a shorter sweep or transient, so a
    post script names the ends it expects. Each end must lie within tolerance
    of its value, relative to that value or, for an end at zero, to the other.
    """
    for name, value, expected, other in (("starts", scale[0], first, last), ("ends", scale[-1], last, first)):
        slack = tolerance * abs(expected if expected else other)
        if abs(value - expected) > slack:
            raise OutputError(f"{path}: the {'sweep' if unit == 'Hz' else 'run'} {name} at {value:.7g} {unit}, "
                              f"expected {expected:.7g} {unit}; the file is cut short or from another run")


def read_wrdata(path, names, complex_values):
    """Return the scale and the named vectors of a wrdata file.

    The file must be written with wr_vecnames and wr_singlescale set, so that
    its first line names the scale and then every column. A complex vector
    takes two columns under the same name, real part first. A file whose last
    line lacks its newline fails; whether the scale reaches its end is left to
    the caller, through check_scale_ends.
    """
    path = Path(path)
    lines = [line for line in read_whole_file(path).splitlines() if line.strip()]

    # Name the columns
    header = lines[0].split()
    width = 2 if complex_values else 1
    columns = header[1:]
    if not columns or len(columns) % width:
        raise OutputError(f"{path}: header '{lines[0].strip()}' does not fit {width} columns a vector")
    vectors = columns[::width]
    if complex_values and columns[1::2] != vectors:
        raise OutputError(f"{path}: header '{lines[0].strip()}' does not pair real and imaginary columns")
    if len(set(vectors)) != len(vectors):
        raise OutputError(f"{path}: a vector is named twice in '{lines[0].strip()}'")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise OutputError(f"{path}: no vector {', '.join(missing)} (found {', '.join(vectors)})")

    # Read every row strictly
    rows = lines[1:]
    if not rows:
        raise OutputError(f"{path}: no data rows")
    table = []
    for number, line in enumerate(rows, 2):
        fields = line.split()
        if len(fields) != len(header):
            raise OutputError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        table.append([parse_number(field, f"{path}:{number}") for field in fields])
    data = np.array(table)

    # Pick the named vectors
    result = {}
    for name in names:
        column = 1 + vectors.index(name) * width
        if complex_values:
            result[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            result[name] = data[:, column]
    return data[:, 0], result


def collect_figures(text, names, where="output"):
    """Return the named `name = number` figures of text and a list of problems."""
    found = {}
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            problems.append(f"{where}:{number}: {name} is given twice")
            continue
        try:
            found[name] = parse_number(value, f"{where}:{number}: {name}")
        except OutputError as error:
            problems.append(str(error))
            found[name] = None
    missing = [name for name in names if name not in found]
    if missing:
        problems.append(f"{where}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names if found.get(name) is not None}, problems


def read_figures(text, names, where="output"):
    """Return {name: value} for every named figure, or raise on any problem."""
    figures, problems = collect_figures(text, names, where)
    if problems:
        raise OutputError("; ".join(problems))
    return figures


def read_figure_file(path, names):
    """Return {name: value} for every named figure that ngspice printed to a file, or raise."""
    path = Path(path)
    return read_figures(read_whole_file(path), names, str(path))


def run_folder():
    """Return the bench run folder named by SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise OutputError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise OutputError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    sys.stdout.flush()


def main(argv):
    if len(argv) < 3:
        print("usage: spice_output.py FILE FIGURE...", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        text = read_whole_file(path)
    except OutputError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    figures, problems = collect_figures(text, argv[2:], str(path))
    for problem in problems:
        print(f"figures: {problem}", file=sys.stderr)
    if problems:
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
