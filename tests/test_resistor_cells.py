# Resistor cells: the serpentine procedure's checks, the GDS step's resistor
# layers, and each cell's extracted resistance and capacitance against a hand
# calculation

import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "xschem"))

import resistor_cells_sch  # noqa: E402
import resistor_layers  # noqa: E402
from test_resistors import resistances  # noqa: E402

WORK = ROOT / "build" / "tests" / "resistor_cells"
LIBRARY = ROOT / "lib" / "xtal_lib.tcl"
EXTRACTED = ROOT / "build" / "extracted"
RESISTANCE_TOLERANCE = 0.02
# The hand figure counts the full fringe on every edge of every leg; Magic
# shields the facing edges of legs 0.36 um apart, so its figure is lower. The
# tolerance still catches a factor of two.
CAPACITANCE_TOLERANCE = 0.25

# Hand values from the kit's ngspice cards (resistors_mod.lib): sheet
# resistance in ohm a square, effective width of a 0.5 um line in um, and the
# end resistance rzspec / w of each end in ohm
SHEET = {"rhigh": (1360.0, 0.42, 80e-6 / 0.5e-6), "rppd": (260.0, 0.512, 35e-6 / 0.5e-6)}
# Magic's poly capacitance to the substrate in the kit's extraction rules:
# area in aF a um2 and fringe in aF a um of edge
POLY_AREA_AF = 87.433
POLY_FRINGE_AF = 44.537
# poly beyond each end of a leg's body, from the procedure (0.20 + 0.16 + 0.07)
END_UM = 0.43
DUMMIES = 1


class CellError(Exception):
    pass


# The procedure's checks, run in tclsh with the kit's rule values that they read

RULESET = "namespace eval sg13g2 { variable ruleset [dict create poly_spacing 0.18 contact_size 0.16 " \
          "poly_surround 0.07 metal_surround 0.05] }"


def check_faults(options):
    """Return the faults that xtal::serpentine_check gives for an option list merged over the defaults."""
    script = (f"{RULESET}\nsource {{{LIBRARY}}}\n"
              f"set options [dict merge [xtal::serpentine_defaults] {{{options}}}]\n"
              "puts [join [xtal::serpentine_check $options] \\n]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise CellError(f"tclsh failed: {result.stderr}")
    return [line for line in result.stdout.splitlines() if line.strip()]


def test_the_defaults_and_the_least_values_pass():
    assert check_faults("") == []
    assert check_faults("w 0.5 l 0.5 space 0.18 legs 1 ends opposite dummies 0") == []
    assert check_faults("type rppd legs 4 ends top") == []


def test_values_just_below_each_least_fail():
    for options, word in (("w 0.495", "w is"), ("l 0.495", "l is"), ("space 0.175", "space is"),
                          ("legs 0 ends bottom", "legs is"), ("dummies -1", "dummies is")):
        faults = check_faults(options)
        assert len(faults) == 1 and faults[0].startswith(word), (options, faults)


def test_the_count_of_legs_must_fit_the_ends():
    assert "odd number" in check_faults("legs 4 ends opposite")[0]
    assert "even number" in check_faults("legs 3 ends bottom")[0]
    assert "even number" in check_faults("legs 5 ends top")[0]


def test_garbled_options_fail():
    for options in ("type rsil", "w wide", "legs 2.5", "ends left legs 3", "width 0.5"):
        assert check_faults(options), options


# The GDS step


def write_case(path, cells, psd=True):
    """Write a GDS of cells {name: [(x, y, w, l) of a body]}, each body with poly ends, and pSD over it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, bodies in cells.items():
        cell = layout.create_cell(name)
        for x, y, w, l in bodies:
            box = db.DBox(x, y, x + w, y + l)
            cell.shapes(layout.layer(128, 0)).insert(box)
            cell.shapes(layout.layer(5, 0)).insert(db.DBox(x, y - END_UM, x + w, y))
            cell.shapes(layout.layer(5, 0)).insert(db.DBox(x, y + l, x + w, y + l + END_UM))
            if psd:
                cell.shapes(layout.layer(14, 0)).insert(db.DBox(x - 0.18, y - END_UM - 0.18, x + w + 0.18,
                                                                 y + l + END_UM + 0.18))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))


def run_step(cells, listing, psd=True, name="case"):
    WORK.mkdir(parents=True, exist_ok=True)
    gds = WORK / f"{name}.gds"
    write_case(gds, cells, psd)
    resistors = WORK / f"{name}.resistors"
    resistors.write_text(listing)
    return resistor_layers.main(str(gds), str(resistors)), gds


def shapes(gds, cell, pair):
    layout = db.Layout()
    layout.read(str(gds))
    return db.Region(layout.cell(cell).shapes(layout.layer(*pair))).merged()


def test_rhigh_gets_nsd_equal_to_its_psd_and_extblock():
    status, gds = run_step({"rh": [(0, 0, 0.5, 10), (0.86, 0, 0.5, 10)]}, "rh rhigh\n")
    assert status == 0
    nsd, psd, ext = shapes(gds, "rh", (7, 0)), shapes(gds, "rh", (14, 0)), shapes(gds, "rh", (111, 0))
    assert (nsd ^ psd).is_empty()
    assert ext.count() == 1
    assert ext.bbox() == db.Box(-200, -630, 1560, 10630)


def test_rppd_gets_extblock_and_no_nsd():
    status, gds = run_step({"rp": [(0, 0, 0.5, 10)]}, "rp rppd\n")
    assert status == 0
    assert shapes(gds, "rp", (7, 0)).is_empty()
    assert shapes(gds, "rp", (111, 0)).count() == 1


def test_extblock_merges_just_inside_its_space_and_not_past_it():
    # bodies 0.70 um apart leave 0.30 um between their EXTBlock, below the
    # 0.31 um space, and are merged; 0.72 um apart leave 0.32 um and are not
    status, gds = run_step({"rp": [(0, 0, 0.5, 10), (1.2, 0, 0.5, 10)]}, "rp rppd\n", name="near")
    assert status == 0 and shapes(gds, "rp", (111, 0)).count() == 1
    status, gds = run_step({"rp": [(0, 0, 0.5, 10), (1.22, 0, 0.5, 10)]}, "rp rppd\n", name="far")
    assert status == 0 and shapes(gds, "rp", (111, 0)).count() == 2


def test_a_type_only_from_the_list_so_one_gds_holds_both():
    status, gds = run_step({"rh": [(0, 0, 0.5, 10)], "rp": [(0, 0, 0.5, 10)]}, "rp rppd\nrh rhigh\n", name="both")
    assert status == 0
    assert not shapes(gds, "rh", (7, 0)).is_empty()
    assert shapes(gds, "rp", (7, 0)).is_empty()


def test_bad_lists_and_cells_fail():
    body = {"rh": [(0, 0, 0.5, 10)]}
    for listing in ("", "rh\n", "rh nokit\n", "rh rhigh\nrh rhigh\n", "rh rhigh extra\n", "other rhigh\nrh rhigh\n"):
        status, _ = run_step(body, listing, name="bad")
        assert status == 1, listing
    status, _ = run_step({"rh": [], "x": [(0, 0, 0.5, 10)]}, "rh rhigh\nx rhigh\n", name="empty")
    assert status == 1
    status, _ = run_step(body, "rh rhigh\n", psd=False, name="bare")
    assert status == 1
    assert resistor_layers.main(str(WORK / "missing.gds"), str(WORK / "missing.resistors")) == 1


# Extracted cells against the hand calculation


def hand_resistance(kind, legs, length):
    sheet, width, end = SHEET[kind]
    return legs * (sheet * length / width + 2 * end)


def hand_capacitance(legs, length):
    """Poly area and full fringe of every leg, the dummies with them, in F."""
    count = legs + 2 * DUMMIES
    poly = length + 2 * END_UM
    area = count * 0.5 * poly
    edge = count * 2 * (poly + 0.5)
    return (area * POLY_AREA_AF + edge * POLY_FRINGE_AF) * 1e-18


def extracted_capacitance(text):
    """Return the sum of every capacitor of an extracted netlist in F."""
    total = 0.0
    count = 0
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = re.match(r"^C\S* \S+ \S+ ([0-9.eE+-]+)$", line.strip())
        if not match:
            raise CellError(f"unparsed capacitor line '{line}'")
        total += float(match.group(1))
        count += 1
    if count == 0:
        raise CellError("no capacitor in the extracted netlist")
    return total


def within(measured, expected, tolerance):
    return abs(measured / expected - 1) <= tolerance


@functools.lru_cache(maxsize=1)
def extract_cells():
    names = [name for name, *_ in resistor_cells_sch.CELLS]
    targets = [f"build/gds/{name}.gds" for name in names] + [f"build/netlist/{name}.spice" for name in names]
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise CellError(f"make failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    result = subprocess.run(["signoff", "extract", "signoff/xtal32k.toml"] + names, cwd=ROOT, capture_output=True,
                            text=True, env=env)
    if result.returncode != 0:
        raise CellError(f"signoff extract failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return {name: (EXTRACTED / f"{name}.spice").read_text() for name in names}


def simulate_resistance(cells):
    """Return {cell: ohm from plus to minus} of the extracted netlists at res_typ and 27 C."""
    return resistances({name: name for name in cells}, WORK, [EXTRACTED / f"{name}.spice" for name in sorted(cells)])


def test_each_cell_has_its_hand_resistance_within_two_percent():
    measured = simulate_resistance(extract_cells())
    faults = []
    for name, kind, legs, length, _ in resistor_cells_sch.CELLS:
        hand = hand_resistance(kind, legs, length)
        if not within(measured[name], hand, RESISTANCE_TOLERANCE):
            faults.append(f"{name}: {measured[name]:.6g} ohm extracted against {hand:.6g} ohm by hand")
    assert not faults, "\n".join(faults)


def test_each_cell_has_its_hand_capacitance_within_a_quarter():
    cells = extract_cells()
    faults = []
    for name, _, legs, length, _ in resistor_cells_sch.CELLS:
        hand = hand_capacitance(legs, length)
        measured = extracted_capacitance(cells[name])
        if not within(measured, hand, CAPACITANCE_TOLERANCE):
            faults.append(f"{name}: {measured * 1e15:.4g} fF extracted against {hand * 1e15:.4g} fF by hand")
    assert not faults, "\n".join(faults)


def test_the_hand_figures_are_the_core_values():
    # 16 MOhm, 600 kOhm and 300 kOhm, the feedback resistor and loads of the core
    values = {name: hand_resistance(kind, legs, length) for name, kind, legs, length, _ in resistor_cells_sch.CELLS}
    assert within(values["rhigh_serpentine"], 16e6, 0.005)
    assert within(values["load_in"], 600e3, 0.005)
    assert within(values["load_out"], 300e3, 0.005)


def test_the_comparison_fails_just_past_each_tolerance_in_both_senses():
    assert within(1.019, 1.0, RESISTANCE_TOLERANCE) and within(0.981, 1.0, RESISTANCE_TOLERANCE)
    assert not within(1.021, 1.0, RESISTANCE_TOLERANCE) and not within(0.979, 1.0, RESISTANCE_TOLERANCE)
    assert within(1.24, 1.0, CAPACITANCE_TOLERANCE) and within(0.76, 1.0, CAPACITANCE_TOLERANCE)
    assert not within(1.26, 1.0, CAPACITANCE_TOLERANCE) and not within(0.74, 1.0, CAPACITANCE_TOLERANCE)


def test_garbled_or_empty_extractions_fail():
    for text in ("* nothing\n", "C1 a b\n", "C1 a vss 1f\n"):
        try:
            extracted_capacitance(text)
        except CellError:
            continue
        raise AssertionError(f"read '{text.strip()}'")
    assert abs(extracted_capacitance("Cw0 a vss 1e-15\nCw1 a b 2e-15\n") - 3e-15) < 1e-24


def test_each_cell_has_the_value_of_its_part_of_the_core():
    # The core's schematic keeps its resistors in a few long legs, which
    # simulate faster; each cell must give the same value within 1 %. The
    # input load is drawn whole, while the schematic splits it around MNRI.
    import xtal32k_sch

    parts = {"rhigh_serpentine": [("RF1",), ("RF2",)], "load_in": [("RINA", "RINB")], "load_out": [("ROUT",)]}
    for cell, kind, legs, length, _ in resistor_cells_sch.CELLS:
        for group in parts[cell]:
            core = sum(ohm for name, _, _, _, _, _, ohm in xtal32k_sch.RES
                       for series in group if re.fullmatch(rf"{series}\d", name))
            assert within(hand_resistance(kind, legs, length), core, 0.01), (cell, group, core)


# The build of a cell: scripts/magic_cell.sh with the resistor step

MAGIC_CASES = ROOT / "tests" / "cases" / "magic_cells"


def build_case(name):
    """Build tests/cases/magic_cells/NAME.tcl in a copy of the project's scripts and library; return (status, gds)."""
    project = WORK / "project"
    for folder in ("scripts", "lib", "cells"):
        (project / folder).mkdir(parents=True, exist_ok=True)
    for source in ("scripts/magic_cell.sh", "scripts/resistor_layers.py", "lib/xtal_lib.tcl"):
        (project / source).write_text((ROOT / source).read_text())
    (project / "scripts" / "magic_cell.sh").chmod(0o755)
    (project / "cells" / f"{name}.tcl").write_text((MAGIC_CASES / f"{name}.tcl").read_text())
    result = subprocess.run([str(project / "scripts" / "magic_cell.sh"), name], capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    return result.returncode, project / "build" / "gds" / f"{name}.gds"


def test_a_clean_rppd_cell_is_built_with_extblock_and_no_nsd():
    status, gds = build_case("small_rppd")
    assert status == 0 and gds.is_file()
    assert not shapes(gds, "small_rppd", (111, 0)).is_empty()
    assert shapes(gds, "small_rppd", (7, 0)).is_empty()


def test_a_cell_without_its_resistor_list_is_not_built():
    status, gds = build_case("no_list")
    assert status == 1 and not gds.exists()


def test_a_cell_with_a_magic_drc_count_stops_the_build_but_keeps_its_layers():
    status, gds = build_case("poly_too_close")
    assert status == 1 and gds.is_file()
    assert not shapes(gds, "poly_too_close", (7, 0)).is_empty()
