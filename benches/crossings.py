#!/usr/bin/env python3
# Benches at the crossings

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402
from bench_config import ConfigError  # noqa: E402
from spice_output import collect_figures  # noqa: E402

CROSSINGS = ROOT / "benches" / "crossings.toml"
RUN_DECK = ROOT / "benches" / "run_deck.sh"
NETLIST = ROOT / "build" / "netlist" / "xtal32k.spice"
ROWS = ("loop_gain", "crystal_growth_board", "rc_modes_decay")
MOST_WORKERS = 3

# The pin load's own board, given explicitly to a row that names none
DEFAULT_BOARD = "1p"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    supplies: tuple
    boards: tuple


@dataclass(frozen=True)
class Job:
    crossing: str
    supply: str
    bench: str
    board: str


@dataclass(frozen=True)
class Result:
    job: Job
    row: Row
    value: float | None
    status: str
    note: str = ""


# Rows and crossings

def as_list(value):
    return list(value) if isinstance(value, (list, tuple)) else [value]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_rows(config=bench_config.CONFIG, names=ROWS):
    """Return the named rows of the sign-off configuration, in the order of names."""
    found = {}
    for path, data in bench_config.read_config(config):
        for row in data.get("spec", []):
            if row.get("name") in names:
                found[row["name"]] = check_row(row, path)
    missing = [name for name in names if name not in found]
    if missing:
        raise ConfigError(f"{config}: no row {', '.join(missing)}")
    return [found[name] for name in names]


def check_row(row, path):
    name = row["name"]
    bench, _, figure = str(row.get("figure", "")).partition(".")
    if bench not in bench_config.BENCHES or figure not in (bench_config.figures(bench)
                                                           + bench_config.optional_figures(bench)):
        raise ConfigError(f"{path}: row {name} has figure {row.get('figure')!r}, which no bench prints")
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise ConfigError(f"{path}: row {name} has no limit")
    for limit in (low, high):
        if limit is not None and not is_number(limit):
            raise ConfigError(f"{path}: row {name} has a limit {limit!r} that is not a number")
    at = row.get("at", {})
    supplies = as_list(at.get("vdd", []))
    if not supplies or not all(is_number(supply) and supply > 0 for supply in supplies):
        raise ConfigError(f"{path}: row {name} names no supply")
    boards = as_list(at.get("board", DEFAULT_BOARD))
    if not all(isinstance(board, str) and board for board in boards):
        raise ConfigError(f"{path}: row {name} has a board that is not a setting such as '1p'")
    return Row(name, bench, figure, low, high, tuple(supplies), tuple(boards))


def at_board(rows, board):
    """Return the rows with every one run at board (such as '2p') instead of its own boards."""
    if not isinstance(board, str) or not re.fullmatch(r"[0-9]*\.?[0-9]+[fpn]", board):
        raise ConfigError(f"board {board!r} is not a capacitance such as '2p'")
    return [replace(row, boards=(board,)) for row in rows]


def read_crossings(path=CROSSINGS):
    """Return {name: corner} with its supplies from a crossings file."""
    data = bench_config.read_toml(path)
    if "kit" not in data:
        raise ConfigError(f"{path}: the file names no kit")
    corners = bench_config.read_corners(path)
    raw = {corner["name"]: corner for corner in data.get("corner", [])}
    for name, corner in corners.items():
        if "xtal_esr" not in corner["params"]:
            raise ConfigError(f"{path}: crossing {name} gives no xtal_esr")
        supplies = as_list(raw[name].get("supplies", []))
        if not supplies or not all(is_number(supply) and supply > 0 for supply in supplies):
            raise ConfigError(f"{path}: crossing {name} names no supply")
        if len(set(supplies)) != len(supplies):
            raise ConfigError(f"{path}: crossing {name} names a supply twice")
        corner["supplies"] = supplies
    return corners


def plan(crossings, rows):
    """Return the runs, one for each crossing, supply, bench and board of the rows."""
    boards = {}
    for row in rows:
        boards.setdefault(row.bench, [])
        boards[row.bench] += [board for board in row.boards if board not in boards[row.bench]]
    jobs = []
    for name, corner in crossings.items():
        for supply in corner["supplies"]:
            for row in rows:
                if supply not in row.supplies:
                    raise ConfigError(f"crossing {name}: {supply} V is not a supply of row {row.name}")
            for bench, bench_boards in boards.items():
                jobs += [Job(name, str(supply), bench, board) for board in bench_boards]
    return jobs


# Judgement

def met(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def margin(row, value):
    """Return the distance of value inside the nearer limit of the row, negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f">= {row.low:g}" if row.low is not None else f"<= {row.high:g}"


def judge(job, rows, returncode, stdout, stderr):
    """Return a Result for each row of the job's bench and board from the output of its run."""
    mine = [row for row in rows if row.bench == job.bench and job.board in row.boards]
    if not mine:
        raise ConfigError(f"no row for {job.bench} at board {job.board}")
    figures, problems = collect_figures(stdout, [row.figure for row in mine], f"{job.bench} at {job.crossing}")
    if returncode != 0:
        lines = [line for line in stderr.splitlines() if line.strip()]
        problems.insert(0, f"run_deck exited with {returncode}" + (f": {lines[-1]}" if lines else ""))
    results = []
    for row in mine:
        value = figures.get(row.figure)
        if problems:
            results.append(Result(job, row, value, "failed", "; ".join(problems)))
        else:
            results.append(Result(job, row, value, "met" if met(row, value) else "missed"))
    return results


def worst(results):
    """Return the judged result with the least margin, the first of equals, or None."""
    judged = [result for result in results if result.status in ("met", "missed")]
    if not judged:
        return None
    return min(judged, key=lambda result: margin(result.row, result.value))


# Runs

def environment(crossings_file):
    values = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", RUN_DECK_CORNERS=str(crossings_file))
    values.pop("RUN_DECK_TESTBENCH", None)
    return values


def run_job(job, crossings_file, netlist):
    command = [str(RUN_DECK), job.bench, job.crossing, job.supply, str(netlist), f"board={job.board}"]
    result = subprocess.run(command, env=environment(crossings_file), capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def check_inputs(netlist, benches):
    problems = []
    if not os.environ.get("PDK_ROOT"):
        problems.append("PDK_ROOT is not set")
    if not Path(netlist).is_file() or not Path(netlist).stat().st_size:
        problems.append(f"no cell netlist {netlist} (make netlists)")

    # Parallel runs must not netlist the same testbench at once
    for bench in benches:
        deck = ROOT / "build" / "netlist" / f"tb_{bench}.spice"
        schematic = ROOT / "xschem" / f"tb_{bench}.sch"
        if not schematic.is_file():
            problems.append(f"no testbench {schematic}")
        elif not deck.is_file() or deck.stat().st_mtime < schematic.stat().st_mtime:
            problems.append(f"testbench {deck} is missing or older than its schematic (make netlists)")
    return problems


def run_all(jobs, rows, crossings_file, netlist, workers):
    results = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, crossings_file, netlist): index for index, job in enumerate(jobs)}
        for count, future in enumerate(as_completed(futures), 1):
            job = jobs[futures[future]]
            try:
                returncode, stdout, stderr = future.result()
            except OSError as error:
                returncode, stdout, stderr = 127, "", str(error)
            judged = judge(job, rows, returncode, stdout, stderr)
            failed = [result.note for result in judged if result.status == "failed"]
            state = f"failed: {failed[0]}" if failed else "done"
            print(f"crossings: [{count}/{len(jobs)}] {job.bench} at {job.crossing} {job.supply} V "
                  f"board {job.board}: {state}", flush=True)
            results += [(futures[future], result) for result in judged]
    return [result for _, result in sorted(results, key=lambda pair: pair[0])]


# Table

COLUMNS = ("crossing", "supply V", "board", "figure", "value", "limit", "result")


def table_lines(results):
    cells = [[result.job.crossing, result.job.supply, result.job.board, f"{result.row.bench}.{result.row.figure}",
              "-" if result.value is None else f"{result.value:.4g}", limit_text(result.row), result.status]
             for result in results]
    widths = [max(len(row[column]) for row in [COLUMNS, *cells]) for column in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(name.ljust(width) for name, width in zip(COLUMNS, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return lines + [rule]


def summary_lines(results, rows):
    lines = []
    for row in rows:
        least = worst([result for result in results if result.row == row])
        if least is None:
            lines.append(f"crossings: {row.name}: no value")
        else:
            lines.append(f"crossings: {row.name}: worst {least.value:.4g} ({limit_text(row)}) at "
                         f"{least.job.crossing} {least.job.supply} V board {least.job.board}")
    counts = {status: sum(result.status == status for result in results) for status in ("met", "missed", "failed")}
    lines.append(f"crossings: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--crossings", default=str(CROSSINGS), help="crossings file")
    parser.add_argument("--netlist", default=str(NETLIST), help="cell netlist")
    parser.add_argument("--rows", default=",".join(ROWS), help="sign-off rows to judge, separated by commas")
    parser.add_argument("--board", help="run every row at this board, such as 2p, instead of its own")
    parser.add_argument("--workers", type=int, default=MOST_WORKERS, help=f"parallel runs, 1 to {MOST_WORKERS}")
    options = parser.parse_args(argv[1:])
    if not 1 <= options.workers <= MOST_WORKERS:
        print(f"crossings: --workers must be 1 to {MOST_WORKERS}", file=sys.stderr)
        return 2

    # Read the rows and the crossings
    crossings_file = Path(options.crossings).resolve()
    try:
        rows = read_rows(names=tuple(options.rows.split(",")))
        if options.board is not None:
            rows = at_board(rows, options.board)
        crossings = read_crossings(crossings_file)
        jobs = plan(crossings, rows)
    except ConfigError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    problems = check_inputs(options.netlist, sorted({job.bench for job in jobs}))
    if problems:
        for problem in problems:
            print(f"crossings: {problem}", file=sys.stderr)
        return 1
    print(f"crossings: {len(jobs)} runs at {len(crossings)} crossings on {options.workers} workers", flush=True)

    # Run every bench and print the table
    results = run_all(jobs, rows, crossings_file, options.netlist, options.workers)
    print("\n".join(table_lines(results)))
    for result in results:
        if result.status == "failed":
            print(f"crossings: failed {result.row.name} at {result.job.crossing} {result.job.supply} V "
                  f"board {result.job.board}: {result.note}")
    lines = summary_lines(results, rows)
    print("\n".join(lines))
    return 0 if results and all(result.status == "met" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
