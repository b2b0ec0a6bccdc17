# Core map and board study tests

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))

import core_map  # noqa: E402
import map_tables  # noqa: E402
from test_study import expect_error  # noqa: E402

CELL = """.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2
XMPT vtail vbp VDD VDD sg13_lv_pmos w=160u l=4u ng=16 m=1
XRIN0 xin1 rin_1 VSS rppd w=0.5u l=295.1u m=1 b=0
XRIN1 rin_1 xin2 VSS rppd w=0.5u l=295.1u m=1 b=0
XROUT0 xout1 xout2 VSS rppd w=0.5u l=295.1u m=1 b=0
XCD1 xin1 xout1 cap_cmim w=19.95u l=19.95u m=1
XCD2 xin2 xout2 cap_cmim w=19.95u l=19.95u m=1
.ends
"""


def lengths(text, prefix):
    return [float(line.split("l=")[1].split("u")[0]) for line in text.splitlines() if line.startswith(f"X{prefix}")]


# Variants of the cell

def test_loads_scale_with_their_legs():
    text = core_map.scale_load(CELL, "RIN", 600e3)
    assert all(abs(length / (295.1 * 2) - 1) < 1e-3 for length in lengths(text, "RIN")), lengths(text, "RIN")
    text = core_map.scale_load(CELL, "ROUT", 150e3)
    assert abs(lengths(text, "ROUT")[0] / 295.1 - 1) < 1e-3


def test_an_open_load_removes_every_leg():
    text = core_map.scale_load(CELL, "RIN", None)
    assert "XRIN" not in text and "XROUT0" in text


def test_a_load_without_legs_fails():
    expect_error(core_map.scale_load, CELL.replace("XROUT0", "XRX0"), "ROUT", 300e3)


def test_mim_side_matches_the_kit_area_and_edge():
    side = core_map.cmim_side_um(0.6)
    assert abs(1.5 * side ** 2 + 0.16 * side - 600) < 1e-6
    assert 19.9 < side < 20.0
    expect_error(core_map.cmim_side_um, 0.0)


def test_damping_is_resized_or_removed():
    text = core_map.scale_damping(CELL, 0.3)
    assert "w=14.09u" in text or "w=14.1u" in text, text
    assert "XCD" not in core_map.scale_damping(CELL, 0)


def test_tail_fingers_keep_10_um_a_finger():
    text = core_map.tail_fingers(CELL, 22)
    assert "XMPT vtail vbp VDD VDD sg13_lv_pmos w=220u l=4u ng=22 m=1" in text
    expect_error(core_map.tail_fingers, CELL.replace(" ng=16", ""), 22)


def test_case_names_tell_the_settings():
    assert core_map.case_name(16, 600e3, None, 0.6) == "t16_rin600k_routopen_cd0.6p"


# Map tables

def modes_row(crystal, other, tail=16, gm=36e-6, error=""):
    """A row of the map whose boards give the crystal rates and other (rate, kHz) pairs."""
    row = {"case": f"t{tail}", "corner": "typical", "vdd": 1.0, "tail_fingers": tail, "gm": gm, "error": error,
           "rin": 600e3, "rout": 300e3, "cd": 0.6}
    for board, sigma, (rate, freq) in zip(core_map.BOARDS, crystal, other):
        row[f"crystal_sigma_per_s@{board}"] = sigma
        row[f"rc_sigma_max_per_s@{board}"] = rate
        row[f"rc_freq_khz@{board}"] = freq
    return row


def test_board_worst_picks_least_crystal_and_greatest_other_in_both_orders():
    crystal = [50.0, 40.0, 60.0]
    other = [(-3e4, 0.0), (2e5, 300.0), (-1e4, 0.0)]
    assert map_tables.board_worst(modes_row(crystal, other)) == (40.0, (2e5, 300.0))
    assert map_tables.board_worst(modes_row(crystal[::-1], other[::-1])) == (40.0, (2e5, 300.0))


def test_board_worst_fails_on_a_missing_board():
    row = modes_row([1.0, 2.0, 3.0], [(-1.0, 0.0)] * 3)
    del row["rc_freq_khz@2p"]
    expect_error(map_tables.board_worst, row)


def test_first_growing_gm_is_the_least_at_or_above_the_drawn_tail_in_both_orders():
    decaying = [(-1e4, 0.0)] * 3
    growing = [(1e4, 300.0)] * 3
    rows = [modes_row([1.0] * 3, decaying, 16, 36e-6), modes_row([1.0] * 3, growing, 22, 48e-6),
            modes_row([1.0] * 3, growing, 26, 55e-6), modes_row([1.0] * 3, growing, 8, 18e-6)]
    assert map_tables.first_growing_gm(rows) == 48e-6
    assert map_tables.first_growing_gm(rows[::-1]) == 48e-6
    assert map_tables.first_growing_gm(rows[:1]) is None


def test_a_root_growing_just_above_zero_counts():
    rows = [modes_row([1.0] * 3, [(1e-3, 300.0)] * 3, 19, 42e-6)]
    assert map_tables.first_growing_gm(rows) == 42e-6


def test_a_failed_row_at_or_above_the_drawn_tail_fails_the_margin():
    rows = [modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 16), modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 19, error="op")]
    expect_error(map_tables.first_growing_gm, rows)

