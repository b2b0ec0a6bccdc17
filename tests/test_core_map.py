# Core map and board study tests

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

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


def test_tail_fingers_keep_the_drawn_finger_width():
    text = core_map.tail_fingers(CELL, 2 * core_map.DRAWN_FINGERS)
    width = 2 * core_map.DRAWN_FINGERS * core_map.FINGER_UM
    assert f"XMPT vtail vbp VDD VDD sg13_lv_pmos w={width:g}u l=4u ng={2 * core_map.DRAWN_FINGERS} m=1" in text, text
    expect_error(core_map.tail_fingers, CELL.replace(" ng=16", ""), 22)


# The drawn tail

def drawn_symbol(name):
    """Return the w in um and ng of a device in the committed schematic xschem/xtal32k.sch."""
    text = (ROOT / "xschem" / "xtal32k.sch").read_text()
    match = re.search(rf"\{{name={name}\nl=\S+\nw=(\S+)u\nng=(\d+)\n", text)
    assert match, f"no {name} in xschem/xtal32k.sch"
    return float(match.group(1)), int(match.group(2))


def test_the_maps_drawn_tail_is_the_schematics_tail():
    width, fingers = drawn_symbol("MPT")
    assert core_map.DRAWN_FINGERS == fingers, (core_map.DRAWN_FINGERS, fingers)
    assert abs(core_map.DRAWN_FINGERS * core_map.FINGER_UM - width) < 1e-9, (core_map.FINGER_UM, width)
    line = f"XMPT vtail vbp VDD VDD sg13_lv_pmos w={width:g}u l=4u ng={fingers} m=1"
    assert core_map.tail_fingers(CELL.replace(CELL.splitlines()[1], line), core_map.DRAWN_FINGERS).splitlines()[1] == line


def test_the_drawn_tail_is_on_the_maps_axis():
    assert core_map.DRAWN_FINGERS in core_map.TAIL_FINGERS


def test_drawn_tail_of_a_changed_table():
    mos = [("MPT", "p", "vtail", "vbp", "VDD", "VDD", 120, 4)]
    assert core_map.drawn_tail(mos, {"MPT": 12}) == (12, 10.0)
    assert core_map.drawn_tail(mos, {"MPT": 15}) == (15, 8.0)


def test_drawn_tail_of_a_table_without_it_fails():
    mos = [("MPT", "p", "vtail", "vbp", "VDD", "VDD", 150, 4)]
    expect_error(core_map.drawn_tail, [], {"MPT": 16})
    expect_error(core_map.drawn_tail, mos + mos, {"MPT": 16})
    expect_error(core_map.drawn_tail, mos, {})
    expect_error(core_map.drawn_tail, mos, {"MPT": 0})
    expect_error(core_map.drawn_tail, mos, {"MPT": "16"})
    expect_error(core_map.drawn_tail, [("MPT", "p", "vtail", "vbp", "VDD", "VDD", 0, 4)], {"MPT": 16})


def test_case_names_tell_the_settings():
    assert core_map.case_name(16, 600e3, None, 0.6) == "t16_rin600k_routopen_cd0.6p"


# Map tables

def modes_row(crystal, other, tail=16, gm=36e-6, error="", gain=4.0):
    """A row of the map whose boards give the crystal rates and other (rate, kHz) pairs."""
    row = {"case": f"t{tail}", "corner": "typical", "vdd": 1.0, "tail_fingers": tail, "gm": gm, "error": error,
           "rin": 600e3, "rout": 300e3, "cd": 0.6, "gain_fs": gain}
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



def test_a_failed_row_above_the_first_growing_one_changes_nothing():
    rows = [modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 16, 36e-6), modes_row([1.0] * 3, [(1e4, 300.0)] * 3, 19, 42e-6),
            modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 22, 48e-6, error="op")]
    assert map_tables.first_growing_gm(rows) == 42e-6
    assert map_tables.first_growing_gm(rows[::-1]) == 42e-6


def test_margin_up_to_a_failed_row():
    drawn = modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 16, 40e-6)
    rows = [drawn, modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 19, 50e-6),
            modes_row([1.0] * 3, [(-1e4, 0.0)] * 3, 22, 60e-6, error="op")]
    assert map_tables.margin(rows, drawn) == "none up to 1.25, then failed"
    assert map_tables.margin(rows[:2], drawn) == "none grows"
    assert map_tables.margin(rows[:1] + [modes_row([1.0] * 3, [(1.0, 300.0)] * 3, 19, 50e-6)], drawn) == "1.25"


def test_gain_3_is_interpolated_between_the_tails_that_bracket_it_in_both_orders():
    rows = [modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 11, 24e-6, gain=2.5),
            modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 13, 28e-6, gain=3.5),
            modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 16, 36e-6, gain=4.0)]
    assert abs(map_tables.gm_at_gain(rows) - 26e-6) < 1e-15
    assert abs(map_tables.gm_at_gain(rows[::-1]) - 26e-6) < 1e-15


def test_gain_just_below_and_above_3_at_the_least_tail():
    below = modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 13, 29e-6, gain=2.999)
    above = modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 13, 29e-6, gain=3.001)
    assert map_tables.gm_at_gain([below]) is None
    assert map_tables.gm_at_gain([above]) == 29e-6


def test_gain_3_with_a_failed_row_below_it_fails_and_above_it_does_not():
    meeting = modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 13, 29e-6, gain=3.5)
    expect_error(map_tables.gm_at_gain, [meeting, modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 11, 24e-6, error="op")])
    assert map_tables.gm_at_gain([meeting, modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, 16, 36e-6, error="op")]) == 29e-6


def test_drawn_row_must_be_there_once_and_run():
    rows = [modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, core_map.DRAWN_FINGERS)]
    assert map_tables.drawn_row(rows) is rows[0]
    expect_error(map_tables.drawn_row, [])
    expect_error(map_tables.drawn_row, rows + rows)
    expect_error(map_tables.drawn_row, [modes_row([1.0] * 3, [(-1.0, 0.0)] * 3, core_map.DRAWN_FINGERS, error="op")])


def test_span_of_numbers_and_words():
    assert map_tables.span([3.5, 2.25, 4.0]) == "2.25 to 4"
    assert map_tables.span([1.5, 1.5]) == "1.5"
    assert map_tables.span(["none grows", 1.3, "none grows"]) == "1.3, none grows"
    assert map_tables.span(["failed"]) == "failed"
