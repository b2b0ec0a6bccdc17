# Bias study: netlist variants

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import bias  # noqa: E402
from study_runner import StudyError  # noqa: E402

CELL = """.subckt xtal32k VDD VSS EN
XMPT vtail vbp VDD VDD sg13_lv_pmos w=160u l=4u ng=16 m=1
XMPK1 clk_b cmp_out VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
.nodeset v(vbp)={vdd-0.38}
.ends
"""


def test_a_resize_changes_only_what_it_names():
    text = bias.variant_text(CELL, {"MPT": (150, None, None)})
    assert "XMPT vtail vbp VDD VDD sg13_lv_pmos w=150u l=4u ng=16 m=1" in text
    text = bias.variant_text(CELL, {"MPT": (None, 8, 20)})
    assert "w=160u l=8u ng=20" in text


def test_lines_are_replaced_added_and_the_guess_renewed():
    text = bias.variant_text(CELL, {"=MPK1": "XMPK1 clk_b cmp_out kp VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1",
                                    "+": ["XMPKS kp vbp VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1"],
                                    "nodeset": "v(vbp)={vdd-0.3} v(clk_b)={vdd}"})
    assert "XMPK1 clk_b cmp_out kp VDD" in text
    assert text.index("XMPKS") < text.index(".ends")
    assert ".nodeset v(vbp)={vdd-0.3} v(clk_b)={vdd}" in text and "vdd-0.38" not in text


def test_a_device_that_is_not_there_fails():
    for changes in ({"MPX": (1, 1, None)}, {"=MPX": "XMPX a b c d sg13_lv_pmos w=1u l=1u ng=1 m=1"}):
        try:
            bias.variant_text(CELL, changes)
        except StudyError:
            continue
        raise AssertionError(f"accepted {changes}")


def test_every_variant_names_devices_of_the_schematic():
    sys.path.insert(0, str(ROOT / "xschem"))
    import xtal32k_sch

    names = {row[0] for row in xtal32k_sch.MOS}
    for variant, changes in bias.VARIANTS.items():
        for key in changes:
            if key in ("+", "nodeset"):
                continue
            assert key.lstrip("=") in names, (variant, key)
