#!/usr/bin/env python3
# Study sweep tests

import sys
import tempfile
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))

import sweep  # noqa: E402
from sweep import StudyError  # noqa: E402

BASE = """.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2
XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMP1 xout1 xin1 vtail vtail sg13_lv_pmos w=1u l=2u ng=1 m=1
XMN2 xout2 xin2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMP2 xout2 xin2 vtail vtail sg13_lv_pmos w=1u l=2u ng=1 m=1
XMPT vtail vbp VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XMPB boost_src vbp VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XMPBS vtail boost_b boost_src VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends
"""


def expect_error(function, *arguments):
    try:
        function(*arguments)
    except StudyError:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def figure_file(text):
    folder = Path(tempfile.mkdtemp())
    path = folder / "post.log"
    path.write_text(text)
    return path


def row(case, gm, gain, ratio=None, sigma=None):
    return {"case": case, "gm_us": gm, "gain_fs": gain, "ratio_x3": ratio, "sigma_pred_per_s": sigma}


# Figure reader

def test_reads_named_figures():
    figures = sweep.read_figures(figure_file("gain_fs = 3.5\nother = x\nmag_fs = -1e-3\n"), ["gain_fs", "mag_fs"])
    assert figures == {"gain_fs": 3.5, "mag_fs": -1e-3}, figures


def test_missing_file_fails():
    expect_error(sweep.read_figures, Path(tempfile.mkdtemp()) / "post.log", ["gain_fs"])


def test_empty_file_fails():
    expect_error(sweep.read_figures, figure_file(""), ["gain_fs"])


def test_garbled_number_fails():
    expect_error(sweep.read_figures, figure_file("gain_fs = 3.5.1\n"), ["gain_fs"])


def test_infinite_figure_fails():
    expect_error(sweep.read_figures, figure_file("gain_fs = inf\n"), ["gain_fs"])


def test_missing_figure_fails():
    expect_error(sweep.read_figures, figure_file("gain_fs = 3.5\n"), ["gain_fs", "mag_fs"])


def test_figure_cut_in_its_exponent_fails():
    expect_error(sweep.read_figures, figure_file("mag_fs = 4.25\ngain_fs = 3.500"), ["gain_fs"])
    assert sweep.read_figures(figure_file("mag_fs = 4.25\ngain_fs = 3.500\n"), ["gain_fs"]) == {"gain_fs": 3.5}


# Boost ratio and tau floor

def test_boost_ratio_of_growing_modes():
    assert abs(sweep.boost_ratio(10.0, 40.0) - 0.25) < 1e-12


def test_boost_ratio_of_decaying_run_mode_is_none():
    assert sweep.boost_ratio(-1.0, 40.0) is None
    assert sweep.boost_ratio(10.0, 0.0) is None
    assert sweep.boost_ratio(None, 40.0) is None


def test_tau_floor_picks_fastest_in_both_orders():
    rows = [row("a", 1, 1, sigma=20.0), row("b", 2, 1, sigma=50.0)]
    assert sweep.tau_floor_ms(rows) == ("b", 20.0)
    assert sweep.tau_floor_ms(rows[::-1]) == ("b", 20.0)


def test_tau_floor_ignores_decaying_modes():
    assert sweep.tau_floor_ms([row("a", 1, 1, sigma=-5.0), row("b", 1, 1, sigma=None)]) == (None, None)


# Transconductance window

def test_window_just_inside_both_limits():
    assert sweep.gm_window([row("a", 1.5, 3.001, 0.499)], 3) == (1.5, 1.5)


def test_window_gain_just_below_limit_is_empty():
    assert sweep.gm_window([row("a", 1.5, 2.999, 0.3)], 3) is None


def test_window_ratio_just_above_limit_is_empty():
    assert sweep.gm_window([row("a", 1.5, 5.0, 0.501)], 3) is None


def test_window_without_ratio_is_empty():
    assert sweep.gm_window([row("a", 1.5, 5.0, None)], 3) is None


def test_window_bounds_in_both_orders():
    rows = [row("a", 1.2, 4.0, 0.4), row("b", 2.5, 6.0, 0.45), row("c", 9.0, 9.0, 0.9)]
    assert sweep.gm_window(rows, 3) == (1.2, 2.5)
    assert sweep.gm_window(rows[::-1], 3) == (1.2, 2.5)


def test_window_of_row_without_gm_fails():
    expect_error(sweep.gm_window, [row("a", None, 4.0, 0.4)], 3)


# Netlist variants

def test_tail_variant_replaces_mirror_and_boost_leg():
    text = sweep.tail_variant(BASE, 50, 3)
    assert "Itail VDD vtail dc 50n\nRtail VDD vtail 1g\n" in text
    boost = [line for line in text.splitlines() if line.startswith("Gboost VDD vtail BOOST VSS {")]
    assert len(boost) == 1, text
    assert abs(float(boost[0].split("{")[1].split("/")[0]) - 100e-9) < 1e-15, boost[0]
    assert "XMPT" not in text and "XMPB " not in text and "XMPBS" not in text


def test_tail_variant_sets_core_sizes():
    text = sweep.tail_variant(BASE, 50, 3, (1, 8, 1))
    assert "XMP2 xout2 xin2 vtail vtail sg13_lv_pmos w=8u l=1u" in text, text
    assert "XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=1u l=1u" in text, text


def test_nodeset_of_a_removed_net_is_dropped():
    guess = ".nodeset v(vtail)={0.65*vdd} v(vbp)={0.63*vdd} v(gone)=0.1\n.ends\n"
    text = sweep.prune_nodeset(BASE.replace(".ends\n", guess))
    assert ".nodeset v(vtail)={0.65*vdd} v(vbp)={0.63*vdd}\n" in text, text
    plain = sweep.prune_nodeset(sweep.plain_variant(BASE.replace(".ends\n", guess), 2.5, 0.13))
    assert ".nodeset" not in plain, plain
    assert ".nodeset" not in sweep.prune_nodeset(BASE.replace(".ends\n", ".nodeset v(gone)=0.1\n.ends\n"))


def test_plain_variant_moves_sources_to_supply():
    text = sweep.plain_variant(BASE, 2.5, 0.13)
    assert "XMP1 xout1 xin1 VDD VDD sg13_lv_pmos w=5.0u l=0.13u" in text, text
    assert "XMN2 xout2 xin2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u" in text, text
    assert "vtail" not in text


def test_variant_of_netlist_without_device_fails():
    expect_error(sweep.tail_variant, BASE.replace("XMPT", "XMPX"), 50, 3)


def test_variant_of_netlist_with_doubled_device_fails():
    expect_error(sweep.plain_variant, BASE + BASE.splitlines()[1] + "\n", 1, 0.5)


PRESENT = """.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2
XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP1 xout1 xin1 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMN2 xout2 xin2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP2 xout2 xin2 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMPT vtail vbp VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XMNRD rdb_1 BOOST rdb_2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XRDA xout1 xout2 VSS rhigh w=0.5u l=1352u m=1 b=0
XRDB1 xout1 rdb_1 VSS rhigh w=0.5u l=150u m=1 b=0
XRDB2 rdb_2 xout2 VSS rhigh w=0.5u l=150u m=1 b=0
.ends
"""


def test_tail_variant_of_present_netlist_opens_the_load_switch():
    text = sweep.tail_variant(PRESENT, 80, 2)
    assert "XMNRD" not in text and "XMPT" not in text
    assert text.count("Gboost VDD vtail BOOST VSS {") == 1
    assert text.index("Gboost") < text.index(".ends")


def test_plain_variant_of_present_netlist():
    text = sweep.plain_variant(PRESENT, 1, 0.5)
    assert "XMPT" not in text and "XMNRD" in text


def load_cases_in_scratch(text):
    # Variants go to a scratch folder, never to the study's own netlists
    kept = sweep.OUT
    with tempfile.TemporaryDirectory() as folder:
        sweep.OUT = Path(folder)
        try:
            return sweep.load_cases(text)
        finally:
            sweep.OUT = kept


def test_load_cases_resize_the_loads():
    cases = load_cases_in_scratch(PRESENT)
    assert len(cases) == (len(sweep.RUN_LOAD_UM) + len(sweep.BOOST_LOAD_UM) * len(sweep.SWITCH_W)) * len(sweep.POINTS)
    labels = sorted({label for label, _, _, _ in cases})
    assert "RDA 338 um" in labels and "RDB 300 um MNRD 2 um" in labels


def test_load_variant_lengths():
    text = sweep.resize_device(PRESENT, "RDA", 0.5, 338)
    assert "XRDA xout1 xout2 VSS rhigh w=0.5u l=338u m=1 b=0" in text
    text = sweep.resize_device(PRESENT, "MNRD", 2, 0.13)
    assert "XMNRD rdb_1 BOOST rdb_2 VSS sg13_lv_nmos w=2u l=0.13u" in text


def test_load_cases_of_netlist_without_switch_fail():
    expect_error(load_cases_in_scratch, PRESENT.replace("XMNRD", "XMNXX"))


def main():
    tests = [(name, item) for name, item in globals().items() if name.startswith("test_") and callable(item)]
    failed = 0
    for name, test in tests:
        try:
            test()
            print(f"test_study: {name} passed", flush=True)
        except Exception:
            failed += 1
            print(f"test_study: {name} FAILED", flush=True)
            traceback.print_exc()
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
