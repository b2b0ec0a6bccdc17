# Crossings runner tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402
import crossings  # noqa: E402
import spice_output  # noqa: E402

WORK = ROOT / "build" / "tests" / "crossings"
RUN_DECK = ROOT / "benches" / "run_deck.sh"

LOOP = crossings.Row("loop_gain", "loop", "gain_fs", 3, None, (0.75, 1.0), ("1p",))
GROWTH = crossings.Row("crystal_growth_board", "modes", "crystal_sigma_per_s", 0, None, (0.75, 1.0),
                       ("0.5p", "1p", "2p"))
DECAY = crossings.Row("rc_modes_decay", "modes", "rc_decay_per_s", 0, None, (0.75, 1.0), ("0.5p", "1p", "2p"))
CURRENT = crossings.Row("supply_current", "steady", "idd_ua", None, 1.5, (1.0,), ("1p",))
PULLING = crossings.Row("pulling", "steady", "pull_ppm", -20, 20, (0.75, 1.0), ("1p",))
ROWS = [LOOP, GROWTH, DECAY]

CROSSING = """kit = "ihp-sg13g2"

[[corner]]
name = "sf_cold"
process = "sf"
temp = -40
params = {xtal_esr = 70e3}
supplies = [0.75, 1.0]
"""


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def write_crossings(name, text):
    path = fresh(name) / "crossings.toml"
    path.write_text(text)
    return path


def expect_refused(text, *words):
    path = write_crossings("refused", text)
    try:
        crossings.plan(crossings.read_crossings(path), crossings.read_rows())
    except bench_config.ConfigError as error:
        message = str(error)
        assert all(word in message for word in words), message
        print(f"    refused: {message}")
        return
    raise AssertionError(f"accepted {text!r}")


def job(bench="loop", board="1p", crossing="sf_cold", supply="0.75"):
    return crossings.Job(crossing, supply, bench, board)


def status_of(row, value):
    stdout = f"run_deck: figures\n{row.figure} = {value!r}\n"
    results = crossings.judge(job(row.bench, row.boards[0]), [row], 0, stdout, "")
    assert len(results) == 1, results
    return results[0].status


def result(row, value, crossing):
    return crossings.Result(job(row.bench, row.boards[0], crossing), row, value,
                            "met" if crossings.met(row, value) else "missed")


# Limits

def test_a_min_row_just_past_its_limit():
    assert status_of(LOOP, 3 - 1e-9) == "missed"
    assert status_of(LOOP, 3.0) == "met"
    assert status_of(LOOP, 3 + 1e-9) == "met"
    assert status_of(DECAY, -1e-9) == "missed" and status_of(DECAY, 1e-9) == "met"
    print("    min rows: 3 - 1e-9 missed, 3 and 3 + 1e-9 met")


def test_a_max_row_just_past_its_limit():
    assert status_of(CURRENT, 1.5 + 1e-9) == "missed"
    assert status_of(CURRENT, 1.5 - 1e-9) == "met"
    print("    max row: 1.5 + 1e-9 missed, 1.5 - 1e-9 met")


def test_a_row_with_two_limits_is_missed_past_either():
    assert status_of(PULLING, 20 + 1e-9) == "missed" and status_of(PULLING, -20 - 1e-9) == "missed"
    assert status_of(PULLING, 19.999) == "met" and status_of(PULLING, -19.999) == "met"
    assert crossings.limit_text(PULLING) == "-20 to 20" and crossings.limit_text(LOOP) == ">= 3"
    assert crossings.limit_text(CURRENT) == "<= 1.5"


# Worst value

def test_the_least_value_of_a_min_row_is_the_worst_in_both_orders():
    for values in ((3.5, 3.1), (3.1, 3.5)):
        results = [result(LOOP, value, f"crossing_{index}") for index, value in enumerate(values)]
        least = crossings.worst(results)
        assert least.value == 3.1, (values, least)
        print(f"    {values}: worst {least.value} at {least.job.crossing}")


def test_the_greatest_value_of_a_max_row_is_the_worst_in_both_orders():
    for values in ((1.2, 1.45), (1.45, 1.2)):
        least = crossings.worst([result(CURRENT, value, f"crossing_{index}") for index, value in enumerate(values)])
        assert least.value == 1.45, (values, least)


def test_the_nearer_limit_of_a_two_sided_row_gives_the_worst_in_both_orders():
    for values in ((-18.0, 12.0), (12.0, -18.0)):
        least = crossings.worst([result(PULLING, value, f"crossing_{index}") for index, value in enumerate(values)])
        assert least.value == -18.0, (values, least)


def test_a_missed_value_is_worse_than_every_met_one():
    results = [result(LOOP, 3.2, "met_crossing"), result(LOOP, 2.9, "missed_crossing")]
    for order in (results, results[::-1]):
        assert crossings.worst(order).job.crossing == "missed_crossing"


def test_failed_runs_give_no_worst_value():
    failed = crossings.Result(job(), LOOP, None, "failed", "no figure")
    assert crossings.worst([failed]) is None
    assert crossings.worst([failed, result(LOOP, 3.3, "other")]).value == 3.3


# Missing and garbled output

def modes_output(**figures):
    values = {"crystal_sigma_per_s": 40.0, "rc_decay_per_s": 2.5e4}
    values.update(figures)
    return "run_deck: figures\n" + "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_a_complete_output_is_judged():
    results = crossings.judge(job("modes", "2p"), ROWS, 0, modes_output(), "")
    assert [(item.row.name, item.status) for item in results] == [("crystal_growth_board", "met"),
                                                                  ("rc_modes_decay", "met")], results


def test_a_missing_figure_fails():
    results = crossings.judge(job("modes", "2p"), ROWS, 0, modes_output(rc_decay_per_s=None), "")
    assert all(item.status == "failed" for item in results), results
    assert "no figure rc_decay_per_s" in results[1].note, results[1].note
    print(f"    {results[1].note}")


def test_garbled_outputs_fail():
    cases = {
        "letters": modes_output(rc_decay_per_s="2.5e4x"),
        "not finite": modes_output(rc_decay_per_s="nan"),
        "empty": "",
        "cut": "run_deck: figures\ncrystal_sigma_per_s = 40\nrc_decay_per_s =\n",
        "twice": modes_output() + "rc_decay_per_s = 3e4\n",
    }
    for name, stdout in cases.items():
        results = crossings.judge(job("modes", "0.5p"), ROWS, 0, stdout, "")
        assert all(item.status == "failed" for item in results), (name, results)
        print(f"    {name}: failed")


def test_a_failed_run_fails_even_with_its_figures():
    results = crossings.judge(job("modes", "1p"), ROWS, 1, modes_output(), "run_deck: ngspice reported trouble\n")
    assert all(item.status == "failed" for item in results), results
    assert "ngspice reported trouble" in results[0].note


def test_a_job_without_a_row_is_refused():
    try:
        crossings.judge(job("loop", "2p"), ROWS, 0, "gain_fs = 3.5\n", "")
    except bench_config.ConfigError:
        return
    raise AssertionError("a loop run at 2p was judged against no row")


# Crossings files

def test_the_project_crossings_are_read_and_planned():
    found = crossings.read_crossings()
    jobs = crossings.plan(found, crossings.read_rows())
    points = sum(len(corner["supplies"]) for corner in found.values())
    assert len(jobs) == 4 * points, (len(jobs), points)
    print(f"    {len(found)} crossings, {points} supplies, {len(jobs)} runs")

    def has(process, temp, res="typ", cap="typ", supplies=(0.75, 1.0)):
        return any(corner["process"] == process and corner["temp"] == temp and corner["res"] == res
                   and corner["cap"] == cap and set(supplies) <= set(corner["supplies"]) for corner in found.values())

    assert has("ss", -40, "bcs", "bcs") and has("ss", -40, "wcs", "bcs") and has("ss", -40, "bcs", "wcs")
    assert has("ff", 85, supplies=(0.75,)) and has("ff", 85, "wcs", "wcs")
    for process in ("sf", "fs"):
        assert has(process, -40) and has(process, 85), process
    assert has("sf", 85, "bcs", "bcs", (1.0,)) and has("ss", 85, "bcs", "bcs")
    for name, corner in found.items():
        cold_and_slow = corner["temp"] == -40 and corner["process"] != "ff"
        assert corner["params"]["xtal_esr"] == (70e3 if cold_and_slow else 50e3), name


def test_a_crossing_with_a_process_the_kit_lacks_is_refused():
    expect_refused(CROSSING.replace('process = "sf"', 'process = "xx"'), "sf_cold", "'xx'")


def test_a_crossings_file_for_another_kit_is_refused():
    expect_refused(CROSSING.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "'nokit'")
    expect_refused(CROSSING.replace('kit = "ihp-sg13g2"\n', ""), "no kit")


def test_incomplete_crossings_are_refused():
    expect_refused(CROSSING.replace("params = {xtal_esr = 70e3}", "params = {}"), "xtal_esr")
    expect_refused(CROSSING.replace("supplies = [0.75, 1.0]\n", ""), "no supply")
    expect_refused(CROSSING.replace("[0.75, 1.0]", "[0.75, 0.75]"), "twice")
    expect_refused(CROSSING.replace("[0.75, 1.0]", '["0.75"]'), "no supply")
    expect_refused(CROSSING.replace("[0.75, 1.0]", "[0.75, 0.9]"), "0.9 V", "loop_gain")
    expect_refused(CROSSING.replace("temp = -40", 'temp = -40\nres = "slow"'), "'slow'")
    expect_refused(CROSSING.replace('name = "sf_cold"', 'name = "sf_cold'), "crossings.toml")


def run_runner(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), *arguments],
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    print(f"    {result.stderr.strip()}")
    return result


def test_the_runner_stops_on_a_bad_crossings_file_before_any_run():
    path = write_crossings("runner_refused", CROSSING.replace('process = "sf"', 'process = "xx"'))
    result = run_runner("--crossings", str(path))
    assert result.returncode == 1 and "'xx'" in result.stderr and "runs at" not in result.stdout, result


# Other rows and boards

def test_a_row_of_an_optional_figure_is_read():
    rows = crossings.read_rows(names=("pulling",))
    assert [(row.bench, row.figure, row.low, row.high) for row in rows] == [("steady", "pull_ppm", -20, 20)], rows


def test_an_unknown_row_is_refused():
    try:
        crossings.read_rows(names=("pulling", "nopull"))
    except bench_config.ConfigError as error:
        assert "nopull" in str(error), error
        return
    raise AssertionError("an unknown row was read")


def test_every_row_runs_at_a_given_board():
    rows = crossings.at_board([LOOP, GROWTH], "2p")
    assert [row.boards for row in rows] == [("2p",), ("2p",)] and rows[0].name == "loop_gain"
    assert crossings.at_board([PULLING], "0.5p")[0].boards == ("0.5p",)


def test_a_board_that_is_no_capacitance_is_refused():
    for board in ("2x", "", "p", "2", "2pf", "-2p", None):
        try:
            crossings.at_board([PULLING], board)
        except bench_config.ConfigError:
            continue
        raise AssertionError(f"board {board!r} was accepted")


def test_the_runner_stops_on_a_bad_board_before_any_run():
    result = run_runner("--rows", "pulling", "--board", "2x", "--crossings",
                        str(ROOT / "benches" / "pulling_corners.toml"))
    assert result.returncode == 1 and "'2x'" in result.stderr and "runs at" not in result.stdout, result


# Runner on a stand-in for run_deck.sh

STAND_IN = """#!/usr/bin/env bash
# a loop run at sf_cold 1.0 V fails, every other run prints its figures
[ "$1 $2 $3" = "loop sf_cold 1.0" ] && { echo "run_deck: stand-in failure" >&2; exit 1; }
echo "run_deck: figures"
case $1 in
loop) echo "gain_fs = 3.4" ;;
modes) echo "crystal_sigma_per_s = 41"; echo "rc_decay_per_s = 2.2e4" ;;
esac
"""


def test_the_runner_keeps_the_order_and_fails_a_failed_run():
    folder = fresh("stand_in")
    stand_in = folder / "run_deck.sh"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    path = folder / "crossings.toml"
    path.write_text(CROSSING)
    jobs = crossings.plan(crossings.read_crossings(path), ROWS)
    saved = crossings.RUN_DECK
    crossings.RUN_DECK = stand_in
    try:
        results = crossings.run_all(jobs, ROWS, path, folder / "cell.spice", 3)
    finally:
        crossings.RUN_DECK = saved
    assert [(item.job, item.row.name) for item in results] == [
        (job, row.name) for job in jobs for row in ROWS if row.bench == job.bench and job.board in row.boards]
    failed = [item for item in results if item.status == "failed"]
    assert [(item.job.bench, item.job.supply) for item in failed] == [("loop", "1.0")], failed
    assert "stand-in failure" in failed[0].note
    summary = crossings.summary_lines(results, ROWS)
    print("\n".join(f"    {line}" for line in summary))
    assert summary[-1] == f"crossings: {len(results) - 1} met, 0 missed, 1 failed", summary


# One bench at a mixed corner

def test_a_mixed_corner_runs_through_run_deck():
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       RUN_DECK_CORNERS=str(crossings.CROSSINGS))
    assert environment.get("PDK_ROOT"), "PDK_ROOT is not set"
    environment.pop("RUN_DECK_TESTBENCH", None)
    outcome = subprocess.run([str(RUN_DECK), "loop", "sf_hot", "1.0"], env=environment, capture_output=True,
                             text=True)
    assert outcome.returncode == 0, outcome.stderr[-1500:]
    gain = spice_output.read_figures(outcome.stdout, ["gain_fs"])["gain_fs"]
    print(f"    loop at sf_hot 1.0 V: gain_fs {gain:.4g}")
    deck = (ROOT / "build" / "runs" / "loop-sf_hot-1.0-xtal32k" / "deck.spice").read_text()
    assert "cornerMOSlv.lib mos_sf\n" in deck and "cornerDIO.lib dio_tt\n" in deck and ".temp 85\n" in deck
    assert gain > 0


def test_run_deck_refuses_a_corner_that_its_file_lacks():
    environment = dict(os.environ, PDK="ihp-sg13g2", RUN_DECK_CORNERS=str(crossings.CROSSINGS))
    environment.pop("RUN_DECK_TESTBENCH", None)
    for corner, variables in (("typical", environment), ("sf_hot", dict(environment, RUN_DECK_CORNERS=""))):
        outcome = subprocess.run([str(RUN_DECK), "loop", corner, "1.0"], env=variables, capture_output=True, text=True)
        assert outcome.returncode == 1 and "no header for corner" in outcome.stderr, outcome
        assert "figures" not in outcome.stdout
        print(f"    {corner}: {outcome.stderr.strip().splitlines()[-1]}")
    missing = dict(environment, RUN_DECK_CORNERS=str(WORK / "nofile.toml"))
    outcome = subprocess.run([str(RUN_DECK), "loop", "sf_hot", "1.0"], env=missing, capture_output=True, text=True)
    assert outcome.returncode == 1 and "no corners file" in outcome.stderr, outcome
