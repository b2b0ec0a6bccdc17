# Results table generator

import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "scripts" / "results_table.py"
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_report"
CONFIG = ROOT / "signoff" / "xtal32k.toml"
COMMITTED = ROOT / "doc" / "results.md"
WORK = ROOT / "build" / "tests" / "results_table"
PREVIOUS = "previous results\n"

LIMITS = """\
[[corner]]
name = "typical"

[[corner]]
name = "slow_cold"

[[spec]]
name = "gain"
min = 3
unit = "V/V"

[[spec]]
name = "current"
max = 1.5
unit = "uA"

[[spec]]
name = "pulling"
min = -20
max = 20
unit = "ppm"
"""
UNITS = {"gain": "V/V", "current": "uA", "pulling": "ppm", "spare": "V", "growth": "1/s"}
ROWS = ("gain", "current", "pulling")


def report(rows=ROWS):
    items = [{"name": name, "status": "pass", "text": f"{name} met"} for name in rows]
    return {"version": "1.6c", "name": "xtal32k", "verdict": "PASS", "figures": {},
            "checks": {"spec": {"status": "pass", "items": items, "notes": []}}}


def make_case(name, values, limits=LIMITS, contents=None, header="row,where,value,unit,netlist", own=""):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spec").mkdir(parents=True)

    # Write the specification and configuration
    (folder / "limits.toml").write_text(limits)
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n' + own)

    # Write the sign-off output
    (folder / "report.json").write_text(contents if contents is not None else json.dumps(report()))
    lines = [header] + [f"{row},{where},{value},{UNITS.get(row, '')},schematic" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def generate(folder, config=None, output=None):
    command = [sys.executable, str(GENERATOR), str(folder),
               "--config", str(config or folder / "config.toml"),
               "--output", str(output or folder / "results.md")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def table(folder):
    done = generate(folder)
    assert done.returncode == 0, done.stderr
    lines = [line for line in (folder / "results.md").read_text().splitlines() if line.startswith("| ")]
    header = [text.strip() for text in lines[0].strip("|").split("|")]
    cells = {}
    for line in lines[1:]:
        row = dict(zip(header, [text.strip() for text in line.strip("|").split("|")]))
        cells[row["Row"].replace("`", "")] = row
    return cells


def worst_in_both_orders(values, row, corner):
    picks = [table(make_case("order", order))[row][corner] for order in (values, values[::-1])]
    assert picks[0] == picks[1], f"the pick depends on the order: {picks}"
    return picks[0]


def expect_failure(folder, words, config=None):
    output = folder / "results.md"
    output.write_text(PREVIOUS)
    done = generate(folder, config=config)
    assert done.returncode != 0, f"exit 0 for {folder.name}"
    assert words in done.stderr, f"expected '{words}' on stderr, got '{done.stderr.strip()}'"
    assert output.read_text() == PREVIOUS, f"{folder.name} overwrote the previous output"
    assert not list(folder.glob(".results.md.*")), f"{folder.name} left a temporary file"


GOOD = [("gain", "typical vdd=1.0", "4.5"), ("current", "typical vdd=1.0", "1.0"), ("pulling", "typical vdd=1.0", "5")]


# Worst pick

def test_min_row_takes_the_least_value():
    values = [("gain", "typical vdd=0.75", "5.5"), ("gain", "typical vdd=1.0", "4.25")]
    assert worst_in_both_orders(values, "gain", "typical") == "4.25 (1.0 V)"


def test_max_row_takes_the_greatest_value():
    values = [("current", "typical vdd=0.75", "0.8"), ("current", "typical vdd=1.0", "1.2")]
    assert worst_in_both_orders(values, "current", "typical") == "1.20 (1.0 V)"


def test_two_sided_row_takes_the_least_margin_above():
    values = [("pulling", "typical vdd=0.75", "-12"), ("pulling", "typical vdd=1.0", "17"), ("pulling", "typical vdd=0.9", "5")]
    assert worst_in_both_orders(values, "pulling", "typical") == "17.0 (1.0 V)"


def test_two_sided_row_takes_the_least_margin_below():
    values = [("pulling", "typical vdd=0.75", "-19"), ("pulling", "typical vdd=1.0", "17")]
    assert worst_in_both_orders(values, "pulling", "typical") == "-19.0 (0.75 V)"


# Values at the limits

def test_values_just_past_each_limit():
    values = [("gain", "typical vdd=0.75", "3.01"), ("gain", "typical vdd=1.0", "2.99"),
              ("current", "typical vdd=0.75", "1.49"), ("current", "typical vdd=1.0", "1.51"),
              ("pulling", "typical vdd=0.75", "19.9"), ("pulling", "typical vdd=1.0", "20.1"),
              ("pulling", "slow_cold vdd=0.75", "-20.1"), ("pulling", "slow_cold vdd=1.0", "-19.9")]
    assert worst_in_both_orders(values, "gain", "typical") == "2.99 (1.0 V)"
    assert worst_in_both_orders(values, "current", "typical") == "1.51 (1.0 V)"
    assert worst_in_both_orders(values, "pulling", "typical") == "20.1 (1.0 V)"
    assert worst_in_both_orders(values, "pulling", "slow_cold") == "-20.1 (0.75 V)"


def test_values_just_inside_each_limit():
    values = [("gain", "typical vdd=0.75", "3.5"), ("gain", "typical vdd=1.0", "3.01"),
              ("current", "typical vdd=0.75", "1.0"), ("current", "typical vdd=1.0", "1.49"),
              ("pulling", "typical vdd=0.75", "-19.8"), ("pulling", "typical vdd=1.0", "19.9"),
              ("pulling", "slow_cold vdd=0.75", "-19.9"), ("pulling", "slow_cold vdd=1.0", "19.8")]
    assert worst_in_both_orders(values, "gain", "typical") == "3.01 (1.0 V)"
    assert worst_in_both_orders(values, "current", "typical") == "1.49 (1.0 V)"
    assert worst_in_both_orders(values, "pulling", "typical") == "19.9 (1.0 V)"
    assert worst_in_both_orders(values, "pulling", "slow_cold") == "-19.9 (0.75 V)"


def test_rounding_never_moves_a_value_onto_its_limit():
    cells = table(make_case("rounding", [("gain", "typical vdd=1.0", "2.9996"), ("current", "typical vdd=1.0", "1.50004"),
                                         ("pulling", "typical vdd=1.0", "20.0001"), ("gain", "slow_cold vdd=1.0", "3.0004")]))
    assert cells["gain"]["typical"] == "2.9996 (1.0 V)", cells["gain"]
    assert cells["current"]["typical"] == "1.50004 (1.0 V)", cells["current"]
    assert cells["pulling"]["typical"] == "20.0001 (1.0 V)", cells["pulling"]
    assert cells["gain"]["slow_cold"] == "3.00 (1.0 V)", cells["gain"]


# Cells and columns

def test_samples_missing_corners_and_status():
    values = [("gain", "typical vdd=0.75 sample 7", "19.256"), ("gain", "typical vdd=0.75 sample 2", "19.5")]
    cells = table(make_case("cells", values))
    assert cells["gain"]["typical"] == "19.3 (0.75 V, sample 7)", cells["gain"]
    assert cells["gain"]["slow_cold"] == "not run", cells["gain"]
    assert cells["current"]["typical"] == "not run", cells["current"]
    assert cells["gain"]["Limit"] == "at least 3" and cells["current"]["Limit"] == "at most 1.5"
    assert cells["pulling"]["Limit"] == "-20 to 20", cells["pulling"]
    assert cells["gain"]["Sign-off"] == "pass: gain met", cells["gain"]


def test_rows_in_order_with_stretch_status_from_the_notes():
    limits = LIMITS.replace('[[spec]]\nname = "current"', '[[spec]]\nname = "spare"\nmax = 0.3\nunit = "V"\nstretch = true\n\n[[spec]]\nname = "current"')
    own = '\n[[spec]]\nname = "growth"\nmin = 0\nunit = "1/s"\n'
    contents = report(rows=ROWS + ("growth",))
    contents["checks"]["spec"]["notes"] = ["stretch row spare, not measured: there is no [[bench]] named spare yet"]
    cells = table(make_case("stretch", GOOD, limits=limits, contents=json.dumps(contents), own=own))
    assert list(cells) == ["gain", "current", "pulling", "spare (stretch)", "growth"], list(cells)
    assert cells["spare (stretch)"]["Sign-off"] == "not measured: there is no [[bench]] named spare yet"


# Bad inputs

def test_missing_report_fails():
    folder = make_case("no_report", GOOD)
    (folder / "report.json").unlink()
    expect_failure(folder, "file not found")


def test_failure_writes_no_output():
    folder = make_case("no_output", [("gain", "typical vdd=1.0", "nan")])
    done = generate(folder)
    assert done.returncode != 0 and done.stderr, done.stdout
    assert not list(folder.glob("*.md")) and not list(folder.glob(".results.md.*")), list(folder.iterdir())


def test_missing_values_fails():
    folder = make_case("no_values", GOOD)
    (folder / "spec" / "values.csv").unlink()
    expect_failure(folder, "file not found")


def test_invalid_json_fails():
    expect_failure(make_case("bad_json", GOOD, contents='{"version": "1.6c",'), "invalid JSON")


def test_report_without_spec_check_fails():
    contents = report()
    del contents["checks"]["spec"]
    expect_failure(make_case("no_spec_check", GOOD, contents=json.dumps(contents)), "no spec check")


def test_report_without_row_status_fails():
    contents = json.dumps(report(rows=("gain", "current")))
    expect_failure(make_case("no_status", GOOD, contents=contents), "no status for pulling")


def test_missing_column_fails():
    values = [("gain", "typical vdd=1.0", "4.5")]
    expect_failure(make_case("no_column", values, header="row,where,value,unit,corner"), "no column netlist")


def test_unparsed_where_fails():
    expect_failure(make_case("bad_where", [("gain", "typical at vdd 1.0", "4.5")]), "cannot read where")


def test_unknown_corner_fails():
    expect_failure(make_case("bad_corner", [("gain", "hot_wet vdd=1.0", "4.5")]), "no known corner")


def test_value_not_a_number_fails():
    expect_failure(make_case("not_number", [("gain", "typical vdd=1.0", "high")]), "not a number")


def test_value_not_finite_fails():
    for text in ("nan", "inf", "-inf", "1e999"):
        expect_failure(make_case("not_finite", [("gain", "typical vdd=1.0", text)]), "value")


def test_row_without_spec_fails():
    expect_failure(make_case("unknown_row", GOOD + [("spare", "typical vdd=1.0", "0.1")]), "no [[spec]] row is named 'spare'")


def test_spec_row_without_limit_fails():
    limits = LIMITS + '\n[[spec]]\nname = "spare"\nunit = "V"\n'
    expect_failure(make_case("no_limit", GOOD, limits=limits), "neither min nor max")


# Committed table

def test_committed_table_matches_the_fixture():
    folder = WORK / "committed"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    done = generate(FIXTURE, config=CONFIG, output=folder / "results.md")
    assert done.returncode == 0, done.stderr
    assert (folder / "results.md").read_text() == COMMITTED.read_text(), \
        "doc/results.md differs from the generator's output, run python3 scripts/results_table.py tests/fixtures/signoff_report"


# Rows specified at fewer corners

TYPICAL_ONLY = LIMITS.replace('name = "gain"\n', 'name = "gain"\ncorners = ["typical"]\n')


def test_corner_that_a_row_leaves_out_is_not_specified():
    cells = table(make_case("typical_only", GOOD, limits=TYPICAL_ONLY))
    assert cells["gain"]["typical"] == "4.50 (1.0 V)" and cells["gain"]["slow_cold"] == "not specified"
    assert cells["current"]["slow_cold"] == "not run"


def test_value_at_a_corner_that_the_row_leaves_out_fails():
    values = GOOD + [("gain", "slow_cold vdd=0.75", "5")]
    expect_failure(make_case("typical_only_value", values, limits=TYPICAL_ONLY), "does not name")


def test_row_naming_an_unknown_corner_fails():
    limits = LIMITS.replace('name = "gain"\n', 'name = "gain"\ncorners = ["lukewarm"]\n')
    expect_failure(make_case("unknown_row_corner", GOOD, limits=limits), "no known corner")


def test_row_simulated_without_a_value_reads_no_value():
    contents = report()
    contents["checks"]["spec"]["items"].append({"name": "current/schematic", "status": "fail",
                                                  "text": "2 of 3 runs gave no value"})
    values = [row for row in GOOD if row[0] != "current"]
    cells = table(make_case("no_value", values, contents=json.dumps(contents)))
    assert cells["current"]["typical"] == "no value" and cells["current"]["slow_cold"] == "no value"
    assert cells["pulling"]["slow_cold"] == "not run"
