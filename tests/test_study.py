#!/usr/bin/env python3
# Study runner tests

import sys
import tempfile
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))

import study_runner  # noqa: E402
from study_runner import StudyError  # noqa: E402

BASE = """.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2
XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP1 xout1 xin1 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMN2 xout2 xin2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP2 xout2 xin2 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMPT vtail vbp VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XROUT0 xout1 xout2 VSS rppd w=0.5u l=295.1u m=1 b=0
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


# Figure reader

def test_reads_named_figures():
    figures = study_runner.read_figures(figure_file("gain_fs = 3.5\nother = x\nmag_fs = -1e-3\n"), ["gain_fs", "mag_fs"])
    assert figures == {"gain_fs": 3.5, "mag_fs": -1e-3}, figures


def test_missing_file_fails():
    expect_error(study_runner.read_figures, Path(tempfile.mkdtemp()) / "post.log", ["gain_fs"])


def test_empty_file_fails():
    expect_error(study_runner.read_figures, figure_file(""), ["gain_fs"])


def test_garbled_number_fails():
    expect_error(study_runner.read_figures, figure_file("gain_fs = 3.5.1\n"), ["gain_fs"])


def test_infinite_figure_fails():
    expect_error(study_runner.read_figures, figure_file("gain_fs = inf\n"), ["gain_fs"])


def test_missing_figure_fails():
    expect_error(study_runner.read_figures, figure_file("gain_fs = 3.5\n"), ["gain_fs", "mag_fs"])


def test_figure_cut_in_its_exponent_fails():
    expect_error(study_runner.read_figures, figure_file("mag_fs = 4.25\ngain_fs = 3.500"), ["gain_fs"])
    assert study_runner.read_figures(figure_file("mag_fs = 4.25\ngain_fs = 3.500\n"), ["gain_fs"]) == {"gain_fs": 3.5}


# Netlist variants

def test_resize_changes_only_width_and_length():
    text = study_runner.resize_device(BASE, "ROUT0", 0.5, 590.2)
    assert "XROUT0 xout1 xout2 VSS rppd w=0.5u l=590.2u m=1 b=0" in text, text
    assert text.replace("l=590.2u", "l=295.1u") == BASE


def test_replaced_device_is_gone_and_others_stay():
    text = study_runner.replace_device(BASE, "MPT", "Itail VDD vtail dc 50n")
    assert "XMPT" not in text and "Itail VDD vtail dc 50n\n" in text and "XMP1 " in text


def test_variant_of_netlist_without_device_fails():
    expect_error(study_runner.resize_device, BASE.replace("XMPT", "XMPX"), "MPT", 1, 4)


def test_variant_of_netlist_with_doubled_device_fails():
    expect_error(study_runner.replace_device, BASE + BASE.splitlines()[1] + "\n", "MN1", "")


def test_nodeset_of_a_removed_net_is_dropped():
    guess = ".nodeset v(vtail)={0.65*vdd} v(vbp)={0.63*vdd} v(gone)=0.1\n.ends\n"
    text = study_runner.prune_nodeset(BASE.replace(".ends\n", guess))
    assert ".nodeset v(vtail)={0.65*vdd} v(vbp)={0.63*vdd}\n" in text, text
    assert ".nodeset" not in study_runner.prune_nodeset(BASE.replace(".ends\n", ".nodeset v(gone)=0.1\n.ends\n"))


# Tables of a study

def rows_in_scratch(text, name="scratch"):
    # Tables go to a scratch folder, never to the study's own
    kept = study_runner.OUT
    with tempfile.TemporaryDirectory() as folder:
        study_runner.OUT = Path(folder)
        try:
            if text is not None:
                (Path(folder) / f"{name}.csv").write_text(text)
            return study_runner.load_rows(name)
        finally:
            study_runner.OUT = kept


def test_rows_read_back_as_numbers_and_text():
    rows = rows_in_scratch("case,corner,vdd,gain_fs,error\nt16,typical,1.0,3.9,\nt18,fast_hot,0.75,,op failed\n")
    assert rows[0] == {"case": "t16", "corner": "typical", "vdd": 1.0, "gain_fs": 3.9, "error": ""}, rows
    assert rows[1]["gain_fs"] is None and rows[1]["error"] == "op failed"


def test_a_missing_empty_or_garbled_table_fails():
    expect_error(rows_in_scratch, None)
    expect_error(rows_in_scratch, "case,corner,vdd\n")
    expect_error(rows_in_scratch, "case,corner,vdd\nt16,typical,1.0.0\n")


def test_numbers_keep_three_digits():
    assert [study_runner.number(value) for value in (None, 0, 3.14159, 1234.5, -2.5e-4, 3.2e6)] == \
        ["--", "0", "3.14", "1234", "-2.50e-04", "3.20e+06"]


def test_table_names_its_command_and_pads_its_columns():
    text = study_runner.table("Title", "``make``", ["a", "long header"], [["1", "2"], ["333", "4"]])
    lines = text.splitlines()
    assert lines[:3] == ["Title", "", "Made by ``make``."], lines
    assert lines[4] == "===  ===========" and lines[5] == "a    long header" and lines[8] == "333  4"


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
