# Pin load against the kit's diode cells

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402

WORK = ROOT / "build" / "tests" / "pin_load"
PIN_LOAD = ROOT / "models" / "pin_load.spice"

# The series resistance of the n area junction gives a pole near 800 MHz,
# so at the crystal frequency it moves the capacitance by less than 1e-8.
FREQUENCY = 32768.0
TOLERANCE = 0.01
REVERSE_BIAS = (0.0, 0.5, 1.0)
LEAKAGE_BIAS = 1.0

# project diode, kit cell and the rail of the cell's guard ring
SIDES = {
    "n": ("pin_ndiode", "sg13g2_DCNDiode", "vdd"),
    "p": ("pin_pdiode", "sg13g2_DCPDiode", "0"),
}


class CheckError(Exception):
    pass


def compare(project, kit, tolerance=TOLERANCE):
    """Return the relative difference of project from kit, failing beyond the tolerance."""
    for value in (project, kit):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{value!r} is not a finite number")
    if kit == 0:
        raise CheckError("the kit value is zero, so no relative difference exists")
    difference = (project - kit) / abs(kit)
    if abs(difference) > tolerance:
        raise CheckError(f"{project:.6g} differs from {kit:.6g} by {difference * 100:+.3f} %, "
                         f"more than {tolerance * 100:g} %")
    return difference


def read_values(text, names):
    """Return {name: value} from the 'name = value' lines that ngspice prints, each exactly once."""
    if not text or not text.strip():
        raise CheckError("no ngspice output")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"{name} is printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CheckError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def kit_path():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file(), f"no ihp-sg13g2 ngspice setup under {root}"
    return kit


def environment():
    kit_path()
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run_ngspice(name, deck):
    """Run one deck in a fresh folder under build/tests/pin_load and return its output."""
    assert shutil.which("ngspice"), "ngspice not found"
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spiceinit = (kit_path() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}"
    trouble = [line for line in output.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]
    assert not trouble, f"ngspice reported trouble, see {folder / 'ngspice.log'}: {trouble[:3]}"
    return output


# Comparison

def expect_check_error(function, *arguments):
    try:
        function(*arguments)
    except CheckError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def test_comparison_just_inside_and_just_outside_one_percent():
    kit = 58.5e-15
    for factor in (1.0099, 0.9901):
        assert abs(compare(kit * factor, kit)) < TOLERANCE
    for factor in (1.0101, 0.9899):
        expect_check_error(compare, kit * factor, kit)


def test_comparison_of_unequal_pairs_in_both_orders():
    for first, second in ((1.0e-10, 1.03e-10), (53.2e-15, 51.0e-15)):
        expect_check_error(compare, first, second)
        expect_check_error(compare, second, first)
    assert compare(2.0e-12, 2.0e-12) == 0


def test_comparison_rejects_what_is_not_a_number():
    for project, kit in ((float("nan"), 1.0), (1.0, float("inf")), (None, 1.0), ("1.0", 1.0), (1.0, 0.0)):
        expect_check_error(compare, project, kit)


def test_reader_fails_on_missing_output():
    expect_check_error(read_values, "", ["cap_n_project_0"])
    expect_check_error(read_values, None, ["cap_n_project_0"])
    expect_check_error(read_values, "cap_n_kit_0 = 5.85e-14\n", ["cap_n_project_0"])


def test_reader_fails_on_garbled_output():
    for line in ("cap_n_project_0 = 5.85e-14,0", "cap_n_project_0 = nan", "cap_n_project_0 =",
                 "cap_n_project_0 = 5.85e-14\ncap_n_project_0 = 5.85e-14"):
        expect_check_error(read_values, line + "\n", ["cap_n_project_0"])
    assert read_values(" cap_n_project_0 = 5.850000e-14\n", ["cap_n_project_0"]) == {"cap_n_project_0": 5.85e-14}


# Diodes against the kit cells

def comparison_deck(corner):
    kit = kit_path()
    models = kit / "libs.tech" / "ngspice" / "models"
    cells = kit / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    lines = [
        f"* pin load diodes against the kit cells at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerDIO.lib dio_{bench_config.DIODE_SECTIONS[corner['process']]}",
        f".include {cells}",
        f".include {PIN_LOAD}",
        f".temp {corner['temp']:g}",
        "Vvdd vdd 0 dc 1.0",
    ]

    # Lower gmin so that the leakage is the junctions' own. The default 1 pS on
    # each of the six junctions would carry 6 pA at 1 V, far more than the p pair leaks.
    lines.append(".option gmin=1e-18")

    # Place each pair of diodes and each kit cell on its own source
    for side, (diode, cell, guard) in SIDES.items():
        for index, bias in enumerate(REVERSE_BIAS):
            project = f"{side}_project_{index}"
            kit_node = f"{side}_kit_{index}"
            lines += [
                f"V{project} {project} 0 dc {bias} ac 1",
                f"X{project}_0 0 {project} {diode}",
                f"X{project}_1 0 {project} {diode}",
                f"V{kit_node} {kit_node} 0 dc {bias} ac 1",
                f"X{kit_node} 0 {kit_node} {guard} {cell}",
            ]

    # Print the leakage, then the capacitance
    leakage = REVERSE_BIAS.index(LEAKAGE_BIAS)
    control = [".control", "set numdgt=12", "op"]
    for side in SIDES:
        for source in ("project", "kit"):
            control += [f"let leak_{side}_{source} = -i(v{side}_{source}_{leakage})", f"print leak_{side}_{source}"]
    control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for side in SIDES:
        for source in ("project", "kit"):
            for index in range(len(REVERSE_BIAS)):
                name = f"cap_{side}_{source}_{index}"
                control += [f"let {name} = -imag(i(v{side}_{source}_{index})) / (2 * pi * {FREQUENCY:g})",
                            f"print {name}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def check_against_kit(corner_name):
    corner = bench_config.read_corners()[corner_name]
    print(f"    {corner_name}: diodes {corner['process']}, {corner['temp']:g} C")
    output = run_ngspice(corner_name, comparison_deck(corner))
    names = [f"leak_{side}_{source}" for side in SIDES for source in ("project", "kit")]
    names += [f"cap_{side}_{source}_{index}" for side in SIDES for source in ("project", "kit")
              for index in range(len(REVERSE_BIAS))]
    values = read_values(output, names)

    # Compare each half at each bias, and report every miss
    misses = []
    rows = [(f"{side} capacitance at {bias:g} V", f"cap_{side}_project_{index}", f"cap_{side}_kit_{index}", 1e15, "fF")
            for side in SIDES for index, bias in enumerate(REVERSE_BIAS)]
    rows += [(f"{side} leakage at {LEAKAGE_BIAS:g} V", f"leak_{side}_project", f"leak_{side}_kit", 1e12, "pA")
             for side in SIDES]
    for label, project, kit, scale, unit in rows:
        try:
            difference = compare(values[project], values[kit])
        except CheckError as error:
            misses.append(f"{label}: {error}")
            continue
        print(f"    {label}: {values[project] * scale:.6g} {unit} against {values[kit] * scale:.6g} {unit} "
              f"({difference * 100:+.4f} %)")
    assert not misses, "\n".join(misses)


def test_diodes_match_the_kit_cells_at_typical():
    check_against_kit("typical")


def test_diodes_match_the_kit_cells_at_fast_hot():
    check_against_kit("fast_hot")


# Board capacitance

def test_board_capacitance_adds_exactly_the_parameter():
    lines = [
        "* pin load board capacitance",
        f".include {PIN_LOAD}",
        "Vvdd vdd 0 dc 1.0",
        "Vdiodes diodes 0 dc 0.5 ac 1",
        "Xdiodes_n0 0 diodes pin_ndiode",
        "Xdiodes_n1 0 diodes pin_ndiode",
        "Xdiodes_p0 diodes vdd pin_pdiode",
        "Xdiodes_p1 diodes vdd pin_pdiode",
    ]
    loads = {"default": "", "small": " cboard=0.5p", "large": " cboard=2.0p"}
    for name, parameter in loads.items():
        lines += [f"V{name} {name} 0 dc 0.5 ac 1", f"X{name} {name} vdd 0 pin_load{parameter}"]
    control = [".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in ("diodes", *loads):
        control += [f"let cap_{name} = -imag(i(v{name})) / (2 * pi * {FREQUENCY:g})", f"print cap_{name}"]
    output = run_ngspice("cboard", "\n".join(lines + control + [".endc", ".end", ""]))
    values = read_values(output, [f"cap_{name}" for name in ("diodes", *loads)])

    # Check each step against the parameter and the pad
    steps = [
        ("pad and default board", values["cap_default"] - values["cap_diodes"], 1.05e-12),
        ("cboard 0.5p", values["cap_small"] - values["cap_default"], -0.5e-12),
        ("cboard 2.0p", values["cap_large"] - values["cap_default"], 1.0e-12),
    ]
    for label, step, expected in steps:
        print(f"    {label}: {step * 1e12:+.9f} pF, expected {expected * 1e12:+.9f} pF")
        assert abs(step - expected) <= 1e-6 * abs(expected), f"{label} adds {step:.9g} F, expected {expected:g} F"


# Kit cell names

def kit_names(text):
    """Return (line number, name) for every sg13g2_ name outside a comment."""
    hits = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split(";", 1)[0].strip()
        if not code or code.startswith("*"):
            continue
        hits += [(number, name) for name in re.findall(r"sg13g2_\w*", code, re.IGNORECASE)]
    return hits


def kit_names_in_files(bench_netlists, model_files):
    if len(bench_netlists) < 3:
        raise CheckError(f"only {len(bench_netlists)} bench netlists found, expected at least 3")
    if not model_files:
        raise CheckError("no model files found")
    hits = []
    for path in [*bench_netlists, *model_files]:
        hits += [f"{path.relative_to(ROOT)}:{number}: {name}" for number, name in kit_names(path.read_text())]
    return hits


def test_kit_names_outside_comments_are_found():
    assert kit_names("Xa 0 pin vdd sg13g2_DCNDiode\n") == [(1, "sg13g2_DCNDiode")]
    assert kit_names("* as in sg13g2_DCNDiode\n  * sg13g2_DCPDiode\nR1 a b 1k ; sg13g2_x\n") == []
    assert kit_names("R1 a b 1k\nXb a b SG13G2_DCPDIODE\n") == [(2, "SG13G2_DCPDIODE")]


def test_kit_names_fail_with_fewer_than_three_benches():
    models = sorted((ROOT / "models").glob("*.spice"))
    benches = sorted((ROOT / "build" / "netlist").glob("tb_*.spice"))
    for count in range(3):
        expect_check_error(kit_names_in_files, benches[:count], models)


def test_bench_netlists_and_models_name_no_kit_cell():
    schematics = sorted((ROOT / "xschem").glob("tb_*.sch"))
    assert len(schematics) >= 3, f"only {len(schematics)} testbenches in xschem"
    for schematic in schematics:
        print(f"    netlisting {schematic.stem}")
        result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), schematic.stem], env=environment(),
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    benches = sorted((ROOT / "build" / "netlist").glob("tb_*.spice"))
    models = sorted((ROOT / "models").glob("*.spice"))
    print(f"    searching {len(benches)} bench netlists and {len(models)} model files")
    try:
        hits = kit_names_in_files(benches, models)
    except CheckError as error:
        raise AssertionError(str(error)) from None
    assert not hits, "kit cell names outside comments:\n" + "\n".join(hits)
