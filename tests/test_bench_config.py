# Corner and figure lookup tests

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402

WORK = ROOT / "build" / "tests" / "bench_config"

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.9
temp = 27
params = {xtal_esr = 50e3}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.75
temp = -40
res = "wcs"
cap = "wcs"
params = {xtal_esr = 70e3}
"""


def project(name, limits=LIMITS, config='include = "signoff/limits.toml"\n'):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "limits.toml").write_text(limits)
    (folder / "signoff" / "top.toml").write_text(config)
    return folder / "signoff" / "top.toml"


def expect_error(function, *arguments):
    try:
        function(*arguments)
    except bench_config.ConfigError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def test_corners_come_through_the_include():
    corners = bench_config.read_corners(project("good"))
    assert list(corners) == ["typical", "slow_cold"]
    assert corners["slow_cold"]["res"] == "wcs" and corners["typical"]["res"] == "typ"
    assert corners["slow_cold"]["params"] == {"xtal_esr": 70e3}


def test_header_of_a_corner():
    corners = bench_config.read_corners(project("header"))
    lines = bench_config.header_lines(corners["slow_cold"], "0.75", "MODELS")
    assert ".lib MODELS/cornerMOSlv.lib mos_ss" in lines
    assert ".lib MODELS/cornerRES.lib res_wcs" in lines and ".lib MODELS/cornerCAP.lib cap_wcs" in lines
    assert ".lib MODELS/cornerDIO.lib dio_ss" in lines
    assert ".temp -40" in lines and ".param vdd = 0.75" in lines and ".param xtal_esr = 70000" in lines


def test_project_corners_are_the_locked_ones():
    corners = bench_config.read_corners()
    assert list(corners) == ["typical", "slow_cold", "fast_hot"], list(corners)
    assert [corners[name]["temp"] for name in corners] == [27, -40, 85]


def test_missing_and_garbled_configurations_fail():
    expect_error(bench_config.read_corners, WORK / "absent" / "top.toml")
    expect_error(bench_config.read_corners, project("garbled", LIMITS.replace('name = "typical"', 'name = "typical')))
    expect_error(bench_config.read_corners, project("no_include", config='include = "signoff/other.toml"\n'))
    expect_error(bench_config.read_corners, project("no_corner", LIMITS.split("[[corner]]")[0]))


def test_bad_corners_fail():
    message = expect_error(bench_config.read_corners, project("no_temp", LIMITS.replace("temp = 27\n", "")))
    assert "typical" in message and "temp" in message
    expect_error(bench_config.read_corners, project("text_temp", LIMITS.replace("temp = 27", 'temp = "27"')))
    expect_error(bench_config.read_corners, project("process", LIMITS.replace('process = "tt"', 'process = "nokit"')))
    expect_error(bench_config.read_corners, project("twice", LIMITS.replace('"slow_cold"', '"typical"')))
    expect_error(bench_config.read_corners, project("param", LIMITS.replace("xtal_esr = 50e3", 'xtal_esr = "50k"')))


def test_command_line_fails_on_an_unknown_corner_or_bench():
    script = str(ROOT / "benches" / "bench_config.py")
    for arguments in (["header", "lukewarm", "0.9", "MODELS"], ["figures", "steadyish"]):
        result = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
        assert result.returncode == 1 and not result.stdout and "bench_config:" in result.stderr, result
    result = subprocess.run([sys.executable, script, "header", "typical"], capture_output=True, text=True)
    assert result.returncode == 2 and not result.stdout


def test_every_row_figure_is_printed_by_its_bench():
    import tomllib
    rows = []
    for name in ("xtal32k.toml", "xtal32k.limits.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    checked = 0
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench in bench_config.BENCHES:
            printed = bench_config.figures(bench) + bench_config.optional_figures(bench)
            assert figure in printed, f"{row['name']}: {bench} does not print {figure}"
            checked += 1
    assert checked >= 4, f"only {checked} rows on the small-signal benches"


def test_mixed_corners_take_their_mos_sections_and_the_typical_diodes():
    limits = LIMITS + "".join(f"""
[[corner]]
name = "{process}_hot"
process = "{process}"
temp = 85
params = {{xtal_esr = 50e3}}
""" for process in ("sf", "fs"))
    corners = bench_config.read_corners(project("mixed", limits))
    for process in ("sf", "fs"):
        lines = bench_config.header_lines(corners[f"{process}_hot"], "1.0", "MODELS")
        assert f".lib MODELS/cornerMOSlv.lib mos_{process}" in lines, lines
        assert f".lib MODELS/cornerMOShv.lib mos_{process}" in lines, lines
        assert ".lib MODELS/cornerDIO.lib dio_tt" in lines, lines
        print(f"    {process}: mos_{process}, dio_tt")


def test_a_process_that_the_kit_lacks_is_refused():
    for process in ("xx", "SF", "s"):
        message = expect_error(bench_config.read_corners, project("xx", LIMITS.replace('process = "tt"', f'process = "{process}"')))
        assert "typical" in message and repr(process) in message, message
        print(f"    {process}: {message}")


def test_another_kit_and_unknown_sections_are_refused():
    message = expect_error(bench_config.read_corners, project("nokit", LIMITS.replace('kit = "ihp-sg13g2"', 'kit = "nokit"')))
    assert "nokit" in message
    expect_error(bench_config.read_corners, project("res", LIMITS.replace('res = "wcs"', 'res = "worst"')))
    expect_error(bench_config.read_corners, project("cap", LIMITS.replace('cap = "wcs"', 'cap = "bcs_mismatch"')))


def test_processes_are_the_mos_corners_of_the_kit():
    import os
    import re
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    section = re.compile(r"^\.lib\s+(\w+)\s*$", re.IGNORECASE | re.MULTILINE)
    for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        names = section.findall((models / library).read_text())
        corners = sorted(name[4:] for name in names if re.fullmatch(r"mos_[a-z]{2}", name))
        assert corners == sorted(bench_config.PROCESSES), (library, corners)
    names = section.findall((models / "cornerDIO.lib").read_text())
    for process, diode in bench_config.DIODE_SECTIONS.items():
        assert f"dio_{diode}" in names, (process, names)
    print(f"    {', '.join(bench_config.PROCESSES)} in both MOS libraries")


def test_command_line_reads_a_corners_file():
    script = str(ROOT / "benches" / "bench_config.py")
    crossings = str(ROOT / "benches" / "crossings.toml")
    result = subprocess.run([sys.executable, script, "header", "sf_cold", "0.75", "MODELS", crossings],
                            capture_output=True, text=True)
    assert result.returncode == 0 and ".lib MODELS/cornerMOSlv.lib mos_sf\n" in result.stdout, result
    result = subprocess.run([sys.executable, script, "header", "typical", "0.75", "MODELS", crossings],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "unknown corner 'typical'" in result.stderr and not result.stdout, result
    result = subprocess.run([sys.executable, script, "header", "sf_cold", "0.75", "MODELS", crossings + ".absent"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "file not found" in result.stderr, result
