# The resistor cells' schematics and the study of the core with its extracted cells

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
sys.path.insert(0, str(ROOT / "benches" / "study"))

import extracted_resistors  # noqa: E402
import resistor_cells_sch  # noqa: E402
from test_study import expect_error  # noqa: E402

SCHEMATIC = """.subckt xtal32k VDD VSS xin1 xout1 xin2 xout2
XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XRF10 xout1 rf1_1 VSS rhigh w=0.5u l=1235u m=1 b=0
XRF11 rf1_1 xin1 VSS rhigh w=0.5u l=1235u m=1 b=0
XRF20 xout2 rf2_1 VSS rhigh w=0.5u l=1235u m=1 b=0
XRF21 rf2_1 xin2 VSS rhigh w=0.5u l=1235u m=1 b=0
XRIN0 xin1 xin2 VSS rppd w=0.5u l=295.1u m=1 b=0
XROUT0 xout1 xout2 VSS rppd w=0.5u l=295.1u m=1 b=0
.ends
"""
EXTRACTED = """.subckt load_out plus minus vss
X0 plus a vss rppd l=65.37u w=0.5u postsim=1
Cw0 a vss 1e-15
Cw1 net_0_0 vss 3e-15
Cw2 net_0_0 net_0_86_0 2e-15
Cw3 net_0_86_0 vss 4e-15
Rfloat0 net_0_0 0 1e15
Rfloat1 net_0_86_0 0 1e15
.ends
"""


def test_committed_cell_schematics_are_current():
    with tempfile.TemporaryDirectory() as folder:
        resistor_cells_sch.main(folder)
        for name, *_ in resistor_cells_sch.CELLS:
            written = (Path(folder) / f"{name}.sch").read_text()
            assert written == (ROOT / "xschem" / f"{name}.sch").read_text(), f"xschem/{name}.sch is not current"


def test_body_capacitance_counts_each_capacitor_on_a_body_once():
    # 3 fF and 4 fF to vss, 2 fF between the two bodies; the 1 fF on a terminal is not a body's
    assert abs(extracted_resistors.body_capacitance(EXTRACTED) - 9e-15) < 1e-24


def test_a_cell_without_floating_bodies_fails():
    expect_error(extracted_resistors.body_capacitance, ".subckt x a b vss\nCw0 a vss 1e-15\n.ends\n")


def test_cells_variant_replaces_every_leg_by_its_cell():
    text = extracted_resistors.cells_variant(SCHEMATIC)
    assert "XRF10" not in text and "XRIN0" not in text and "XROUT0" not in text
    assert "XRF1 xout1 xin1 VSS rhigh_serpentine" in text and "XROUT xout1 xout2 VSS load_out" in text
    assert text.count(".include") == 3 and "XMN1" in text


def test_a_series_resistor_with_other_ends_or_no_legs_fails():
    expect_error(extracted_resistors.cells_variant, SCHEMATIC.replace("XRIN0 xin1 xin2", "XRIN0 xin2 xin1"))
    expect_error(extracted_resistors.cells_variant, SCHEMATIC.replace("XROUT0 xout1 xout2 VSS rppd w=0.5u l=295.1u m=1 b=0\n", ""))


def test_bodies_variant_spreads_each_cell_over_the_ends_of_its_legs():
    bodies = {"rhigh_serpentine": 400e-15, "load_in": 100e-15, "load_out": 60e-15}
    text = extracted_resistors.bodies_variant(SCHEMATIC, bodies)
    added = [line.split() for line in text.splitlines() if line.startswith("Cbody_")]
    # two legs of RF1 and of RF2, one of RIN and of ROUT, two capacitors a leg
    assert len(added) == 12
    total = {}
    for name, _, _, value in added:
        series = name.split("_")[1]
        total[series] = total.get(series, 0.0) + float(value)
    assert abs(total["RF1"] - 400e-15) < 1e-20 and abs(total["RIN"] - 100e-15) < 1e-20
    assert abs(total["ROUT"] - 60e-15) < 1e-20
