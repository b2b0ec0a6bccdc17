# Post scripts on damaged ngspice output files

import functools
import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_output  # noqa: E402
from test_benches import environment  # noqa: E402

WORK = ROOT / "build" / "tests" / "damaged"
RUN_DECK = ROOT / "benches" / "run_deck.sh"
STANDIN = ROOT / "tests" / "cases" / "xtal32k_standin.spice"
CAPACITIVE = ROOT / "tests" / "cases" / "xtal32k_capacitive_nodes.spice"

# Each bench runs once, at a supply no other test uses, so that its run folder is its own
RUNS = {
    "loop": [STANDIN],
    "negres": [STANDIN],
    "roots": [STANDIN],
    "modes": [CAPACITIVE, "board=1p"],
    "rcmode": [CAPACITIVE, "board=1p"],
}
VDD = "0.95"

FS = 32768.0
C1 = 3.5e-15
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)
R1 = 50e3


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@functools.lru_cache(maxsize=None)
def real_files(bench):
    """Return {name: text} of the output files of one run of the bench."""
    netlist, *settings = RUNS[bench]
    result = subprocess.run([str(RUN_DECK), bench, "typical", VDD, str(netlist), *settings], env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-1000:] + result.stderr[-2000:]
    line = next(line for line in result.stdout.splitlines() if line.startswith("run_deck: run folder "))
    folder = Path(line.removeprefix("run_deck: run folder "))
    files = {path.name: path.read_text() for path in sorted(folder.glob(f"{bench}_*.txt"))}
    assert files, f"no output file of {bench} in {folder}"
    return files


def post(bench, files, name):
    """Run the bench's post script on the files in a fresh folder and return its result."""
    folder = fresh(name)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=folder,
                          env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def passes(result):
    assert result.returncode == 0, result.stderr[-2000:]
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines() if " = " in line]
    return spice_output.read_figures(result.stdout, names)


def fails_naming(result, file_name, case):
    assert result.returncode != 0, f"{case}: the post script passed and printed {result.stdout.strip()!r}"
    assert not result.stdout.strip(), f"{case}: figures printed although it failed: {result.stdout.strip()!r}"
    assert file_name in result.stderr, f"{case}: the message does not name {file_name}: {result.stderr.strip()!r}"
    return result.stderr


def cut_half(text):
    """Return the first half of the characters, as a copy stopped halfway leaves it."""
    return text[:len(text) // 2]


def cut_rows(text, share=0.5):
    """Return the header and the first share of the rows, whole lines with their newlines."""
    lines = text.splitlines(True)
    return "".join(lines[:max(2, int(len(lines) * share))])


def check_cuts(bench, file_names, cuts):
    """Cut each named file in each way, one at a time, and expect the post script to fail naming it."""
    files = real_files(bench)
    messages = {}
    for file_name in file_names:
        for cut_name, cut in cuts.items():
            damaged = dict(files, **{file_name: cut(files[file_name])})
            assert damaged[file_name] != files[file_name], (file_name, cut_name)
            case = f"{file_name} {cut_name}"
            result = post(bench, damaged, f"{bench}_{file_name.removesuffix('.txt')}_{cut_name}")
            messages[case] = fails_naming(result, file_name, case)
    return messages


# The readers

def test_readers_fail_on_a_last_line_without_its_newline():
    folder = fresh("reader")
    figure = folder / "arm.txt"
    figure.write_text("arm_c1 = 3.500")
    try:
        spice_output.read_figure_file(figure, ["arm_c1"])
    except spice_output.OutputError as error:
        assert "arm.txt" in str(error) and "cut short" in str(error), error
    else:
        raise AssertionError("read_figure_file read a value cut short")
    table = folder / "table.txt"
    table.write_text(" time                v(a)               \n 0.000000000000e+00  1.000000000000e+00 \n"
                     " 1.000000000000e-09  1.0000000")
    try:
        spice_output.read_wrdata(table, ["v(a)"], complex_values=False)
    except spice_output.OutputError as error:
        assert "table.txt" in str(error) and "cut short" in str(error), error
    else:
        raise AssertionError("read_wrdata read a row cut short")
    table.write_text(table.read_text() + "00000e+00 \n")
    time, vectors = spice_output.read_wrdata(table, ["v(a)"], complex_values=False)
    assert list(time) == [0.0, 1e-9] and list(vectors["v(a)"]) == [1.0, 1.0]


def test_figure_printer_fails_on_a_log_cut_short():
    path = fresh("printer") / "figures.log"
    for text, code in (("gain_fs = 3.5\nmag_fs = 4.25\n", 0), ("gain_fs = 3.5\nmag_fs = 4.2", 1)):
        path.write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "spice_output.py"), str(path), "gain_fs",
                                 "mag_fs"], capture_output=True, text=True)
        assert result.returncode == code, (text, result.stdout, result.stderr)
        if code:
            assert not result.stdout.strip() and "figures.log" in result.stderr, result.stderr


def test_scale_ends_just_inside_and_outside_the_tolerance():
    spice_output.check_scale_ends("sweep.txt", [1.0, 1e9 * (1 - 0.9e-6)], 1.0, 1e9, "Hz")
    spice_output.check_scale_ends("run.txt", [0.0, 200e-6 * (1 + 0.9e-6)], 0.0, 200e-6, "s")
    for scale, first, last in (([1.0, 1e9 * (1 - 1.1e-6)], 1.0, 1e9), ([1.0 + 1.1e-6, 1e9], 1.0, 1e9),
                               ([0.0, 199.98e-6], 0.0, 200e-6), ([1e-9, 200e-6], 0.0, 200e-6)):
        try:
            spice_output.check_scale_ends("cut.txt", scale, first, last, "Hz")
        except spice_output.OutputError as error:
            assert "cut.txt" in str(error)
        else:
            raise AssertionError(f"{scale} passed as {first} to {last}")


# negres

def test_negres_passes_on_its_own_files():
    figures = passes(post("negres", real_files("negres"), "negres_whole"))
    assert set(figures) >= {"rneg_x1_kohm", "pull_est_ppm"}
    assert abs(figures["pull_est_ppm"]) < 1e4, figures


def test_negres_fails_on_an_arm_value_cut_short():
    arm = real_files("negres")["negres_arm.txt"]
    assert arm == "arm_c1 = 3.500000000000e-15\n", arm
    # Cut to half, inside the exponent, and with only the newline lost
    assert cut_half(arm) == "arm_c1 = 3.500"
    check_cuts("negres", ["negres_arm.txt"], {"half": cut_half, "exponent": lambda text: text[:-3],
                                              "newline": lambda text: text[:-1]})


def test_negres_fails_on_a_port_file_cut_short():
    check_cuts("negres", ["negres_ports.txt"], {"half": cut_half, "header": lambda text: text.splitlines(True)[0]})


# loop

def test_loop_passes_on_its_own_files():
    assert "gain_fs" in passes(post("loop", real_files("loop"), "loop_whole"))


def test_loop_fails_on_a_probe_file_cut_short():
    check_cuts("loop", sorted(real_files("loop")), {"half": cut_half, "last_digit": lambda text: text[:-4]})


# roots

def test_roots_passes_on_its_own_files():
    assert "sigma_pred_per_s" in passes(post("roots", real_files("roots"), "roots_whole"))


def test_roots_fails_on_a_sweep_cut_short():
    files = sorted(name for name in real_files("roots") if "_port" in name)
    assert len(files) == 4, files
    messages = check_cuts("roots", files, {"half": cut_half, "rows": cut_rows,
                                           "last_row": lambda text: cut_rows(text, 1 - 1e-9)})
    assert all("sweep ends" in message for case, message in messages.items() if "row" in case), messages


def test_roots_fails_on_an_arm_file_cut_short():
    check_cuts("roots", ["roots_arm.txt"], {"half": cut_half, "last_value": lambda text: text[:-5]})


# modes

def test_modes_passes_on_its_own_files():
    figures = passes(post("modes", real_files("modes"), "modes_whole"))
    assert "rc_sigma_max_per_s" in figures


def test_modes_fails_on_a_sweep_cut_short():
    files = sorted(name for name in real_files("modes") if "_port" in name)
    assert len(files) == 4, files
    rows = real_files("modes")[files[0]].splitlines()
    assert float(rows[len(rows) // 2].split()[0]) < 1e6, "half the rows reach 1 MHz"
    messages = check_cuts("modes", files, {"half": cut_half, "rows": cut_rows})
    assert all("sweep ends" in message for case, message in messages.items() if "rows" in case), messages


def test_modes_fails_on_an_arm_file_cut_short():
    check_cuts("modes", ["modes_arm.txt"], {"half": cut_half, "last_value": lambda text: text[:-5]})


# rcmode

def test_rcmode_passes_on_its_own_files():
    assert passes(post("rcmode", real_files("rcmode"), "rcmode_whole"))["rc_grows"] == 1


def test_rcmode_fails_on_a_transient_cut_short():
    messages = check_cuts("rcmode", ["rcmode_run.txt", "rcmode_boost.txt"],
                          {"half": cut_half, "rows": cut_rows, "last_row": lambda text: cut_rows(text, 1 - 1e-9)})
    assert all("run ends" in message for case, message in messages.items() if "row" in case), messages


def late_growth_text():
    """Return a difference that rings down and then grows from 100 us, with a settled bias, in ngspice's wrdata form."""
    lines = [" time                difference          bias               \n"]
    for k in range(10001):
        time = k * 20e-9
        ring = 1e-4 * math.exp(-time / 20e-6) * math.cos(2 * math.pi * 50e3 * time)
        growth = min(1e-7 * math.exp(2e5 * max(time - 100e-6, 0.0)), 0.4)
        bias = 0.61 + 0.39 * math.exp(-time / 2e-6)
        lines.append(f" {time:.12e} {ring + growth: .12e} {bias: .12e} \n")
    return "".join(lines)


def test_rcmode_mode_growing_after_the_cut_fails():
    text = late_growth_text()
    whole = {"rcmode_run.txt": text, "rcmode_boost.txt": text}
    figures = passes(post("rcmode", whole, "rcmode_late"))
    assert figures["rc_grows"] == 1 and abs(figures["rc_sigma_per_s"] / 2e5 - 1) < 0.01, figures
    for file_name in whole:
        result = post("rcmode", dict(whole, **{file_name: cut_rows(text)}), "rcmode_late_cut")
        fails_naming(result, file_name, f"{file_name} cut at 100 us")



def test_rcmode_fails_without_the_bias_or_with_a_bias_that_never_settles():
    text = late_growth_text()
    rows = text.splitlines(True)
    without = "".join(" ".join(line.split()[:2]) + "\n" for line in rows)
    result = post("rcmode", {"rcmode_run.txt": without, "rcmode_boost.txt": text}, "rcmode_no_bias")
    assert "bias" in fails_naming(result, "rcmode_run.txt", "no bias column")
    drifting = [rows[0]] + [f" {line.split()[0]} {line.split()[1]} {0.5 + 1e3 * float(line.split()[0]): .12e} \n"
                            for line in rows[1:]]
    result = post("rcmode", {"rcmode_run.txt": text, "rcmode_boost.txt": "".join(drifting)}, "rcmode_drift")
    assert "settles" in fails_naming(result, "rcmode_boost.txt", "bias drifting to the end")


# steady

def figure_text(values):
    return "".join(f"{name} = {value:.12e}\n" for name, value in values.items())


def steady_files():
    """Return the files of a clean steady run of 101 CLK periods at fs, as ngspice prints them."""
    span = 101 / FS
    search = {"bracketed": 1, "steady_seed": 60.0}
    run = {"supply": 0.9, "clk_rises": 102, "reference_first": 1.25e-3, "reference_last": 1.25e-3 + 100 / FS,
           "reference_rises": 101, "arm_r1": R1, "arm_l1": L1, "arm_c1": C1}
    clock = {"clk_first": 1.23e-3, "clk_last": 1.23e-3 + span, "clk_periods": 101, "motional_rises": 101,
             "idd_avg": -0.8e-6, "clk_integral": 0.45 * span, "xin_max": 0.5, "xin_min": 0.3, "xout_max": 0.7,
             "xout_min": 0.1, "motional_head": 80e-9, "motional_tail": 80e-9}
    pins = [" time                v(xin1)             v(xout1)           \n"]
    for k in range(int((4.36e-3 - 1.22e-3) / 0.2e-6) + 1):
        time = 1.22e-3 + k * 0.2e-6
        phase = math.sin(2 * math.pi * FS * time)
        pins.append(f" {time:.12e} {0.4 + 0.1 * phase: .12e} {0.4 - 0.3 * phase: .12e} \n")
    return {"steady_search.txt": figure_text(search), "steady_run.txt": figure_text(run),
            "steady_clock.txt": figure_text(clock), "steady_pins.txt": "".join(pins)}


def test_steady_passes_on_whole_files():
    figures = passes(post("steady", steady_files(), "steady_whole"))
    assert figures["mode_ok"] == 1 and "hf_amp_v" in figures, figures


def test_steady_fails_on_a_clock_value_cut_short():
    files = steady_files()
    clock = files["steady_clock.txt"]
    assert clock.endswith("motional_tail = 8.000000000000e-08\n"), clock[-60:]
    for cut_name, cut in {"mantissa": clock[:-12], "exponent": clock[:-3], "half": cut_half(clock)}.items():
        result = post("steady", dict(files, **{"steady_clock.txt": cut}), f"steady_clock_{cut_name}")
        fails_naming(result, "steady_clock.txt", f"steady_clock.txt cut in its {cut_name}")


def test_steady_fails_on_any_file_cut_short():
    files = steady_files()
    for file_name, text in files.items():
        for cut_name, cut in {"half": cut_half(text), "last_value": text[:-4]}.items():
            result = post("steady", dict(files, **{file_name: cut}), f"steady_{cut_name}")
            fails_naming(result, file_name, f"{file_name} {cut_name}")


def test_steady_fails_on_pins_that_end_inside_the_clock_window():
    # The pins are written to 4.36 ms and the CLK window ends at 4.31 ms, so
    # whole rows up to 3.4 ms leave a file that ends cleanly inside the window
    files = steady_files()
    rows = files["steady_pins.txt"].splitlines(True)
    pins = "".join([rows[0]] + [row for row in rows[1:] if float(row.split()[0]) <= 3.4e-3])
    result = post("steady", dict(files, **{"steady_pins.txt": pins}), "steady_pins_window")
    message = fails_naming(result, "steady_pins.txt", "steady_pins.txt ending at 3.4 ms")
    assert "does not cover" in message, message
