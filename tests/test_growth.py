# Growth bench tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402
import crosscheck  # noqa: E402
import growth  # noqa: E402
import spice_output  # noqa: E402
from test_benches import environment  # noqa: E402

WORK = ROOT / "build" / "tests" / "growth"
RUN_DECK = ROOT / "benches" / "run_deck.sh"
TWO_MODES = ROOT / "tests" / "cases" / "growth_two_modes.spice"

FS = 32768.0
C1 = 3.5e-15
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)
R1 = 50e3
BOLTZMANN = 1.380649e-23

# the time grid that the deck writes, 0 to 2 ms at 0.25 us
TIME = np.arange(8001) * 0.25e-6


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "growth.py")], cwd=folder,
                            env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print("    " + result.stderr.strip().replace("\n", "\n    "))
    return result


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return spice_output.read_figures(result.stdout, growth.FIGURES)


def fails(result, words, case=""):
    assert result.returncode == 1, (case, result.stdout, result.stderr)
    assert not result.stdout.strip(), (case, result.stdout)
    assert words in result.stderr, (case, result.stderr)


# Post script on written waveforms

def arm_waves(sigma, share=0.0, frequency=FS, wobble=0.0):
    """Return the two arm currents of an antiphase mode and an in-phase part of the given share.

    Each period of the antiphase mode is a whole sine whose amplitude follows
    exp(sigma * t) at its middle, times 1 + wobble and 1 - wobble in turn, so
    that the logarithm of the envelope lies off the exponential by about
    wobble rms. The in-phase part runs 900 ppm higher.
    """
    period = 1 / frequency
    index = np.floor(TIME / period)
    amplitude = 1.4e-9 * np.exp(sigma * (index + 0.5) * period) * (1 + wobble * (1 - 2 * (index % 2)))
    antiphase = amplitude * np.sin(2 * math.pi * frequency * TIME)
    common = share * amplitude * np.sin(2 * math.pi * frequency * 1.0009 * TIME + 0.4)
    return antiphase + common, -antiphase + common


def wave_text(arms, time=TIME):
    lines = [" time arm1 arm2"]
    lines += [f" {t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, *arms)]
    return "\n".join(lines) + "\n"


def arm_text(temperature=27.0):
    return f"arm_r1 = {R1!r}\narm_l1 = {L1!r}\narm_c1 = {C1!r}\narm_temp = {temperature!r}\n"


def post(name, run=(50.0,), boost=(110.0,), text=None, temperature=27.0):
    """Write the bench's files for a run and a boost wave, replace any by text, run the post script."""
    folder = fresh(name)
    files = {"growth_arm.txt": arm_text(temperature),
             "growth_run.txt": wave_text(arm_waves(*run)),
             "growth_boost.txt": wave_text(arm_waves(*boost))}
    files.update(text or {})
    for file_name, content in files.items():
        if content is not None:
            (folder / file_name).write_text(content)
    return run_post(folder)


def test_written_waves_give_their_rates_and_start_up():
    figures = figures_of(post("written", run=(50.0,), boost=(110.0,)))
    assert abs(figures["sigma_run_per_s"] - 50) < 1e-3 and abs(figures["sigma_boost_per_s"] - 110) < 1e-3, figures
    assert abs(figures["tau_run_ms"] - 20) < 1e-4 and abs(figures["tau_boost_ms"] - 1e3 / 110) < 1e-4
    assert abs(figures["tau_ratio"] - 50 / 110) < 1e-6
    noise = 2 * math.pi * FS * math.sqrt(BOLTZMANN * 300.15 * C1)
    assert abs(figures["startup_s"] - math.log(0.44e-6 / noise) / 110) < 1e-5, figures
    assert figures["inphase_share"] < 1e-9


def test_start_up_follows_the_temperature_of_the_run():
    figures = figures_of(post("cold", temperature=-40.0))
    noise = 2 * math.pi * FS * math.sqrt(BOLTZMANN * 233.15 * C1)
    assert abs(figures["startup_s"] - math.log(0.44e-6 / noise) / 110) < 1e-5, figures


def test_rates_just_above_and_below_zero():
    for run, boost in ((0.2, 110.0), (50.0, 0.2)):
        figures = figures_of(post("rate_inside", run=(run,), boost=(boost,)))
        assert abs(figures["sigma_run_per_s"] - run) < 1e-3 and abs(figures["sigma_boost_per_s"] - boost) < 1e-3
    for mode, run, boost in (("run", -0.2, 110.0), ("boost", 50.0, -0.2)):
        fails(post("rate_past", run=(run,), boost=(boost,)), f"{mode} mode: the crystal envelope decays", mode)


def test_ratio_just_inside_and_past_the_boost_row():
    assert figures_of(post("ratio_inside", run=(50.0,), boost=(102.0,)))["tau_ratio"] < 0.5
    assert figures_of(post("ratio_past", run=(50.0,), boost=(98.0,)))["tau_ratio"] > 0.5


def test_decaying_modes_print_nothing():
    for run, boost in ((-30.0, 110.0), (50.0, -30.0), (-30.0, -20.0)):
        fails(post("decaying", run=(run,), boost=(boost,)), "decays", (run, boost))


def test_in_phase_share_just_inside_and_past_the_limit_in_each_mode():
    for share in (0.09, 0.11):
        for mode in ("run", "boost"):
            waves = {"run": (50.0,), "boost": (110.0,)}
            waves[mode] = (waves[mode][0], share)
            result = post(f"share_{mode}", **waves)
            if share < 0.1:
                figures = figures_of(result)
                assert abs(figures["inphase_share"] - share) < 0.002, figures
            else:
                fails(result, f"{mode} mode: in-phase share", mode)


def test_greatest_in_phase_share_of_the_two_modes_in_both_orders():
    for run, boost in ((0.08, 0.02), (0.02, 0.08)):
        figures = figures_of(post("share_order", run=(50.0, run), boost=(110.0, boost)))
        assert abs(figures["inphase_share"] - 0.08) < 0.002, (run, boost, figures)


def test_envelope_just_inside_and_past_the_exponential_limit():
    figures_of(post("wobble_inside", run=(50.0, 0.0, FS, 0.0095)))
    figures_of(post("wobble_inside", boost=(110.0, 0.0, FS, 0.0095)))
    fails(post("wobble_past", run=(50.0, 0.0, FS, 0.0105)), "run mode: the envelope departs")
    fails(post("wobble_past", boost=(110.0, 0.0, FS, 0.0105)), "boost mode: the envelope departs")


def test_frequency_just_inside_and_past_the_crystal_window_on_both_sides():
    window = growth.PERIOD_WINDOW_PPM
    for ppm in (0.95 * window, -0.95 * window):
        figures = figures_of(post("offset_inside", run=(50.0, 0.0, FS * (1 + ppm * 1e-6))))
        assert abs(figures["sigma_run_per_s"] - 50) < 1e-3
    for ppm in (1.05 * window, -1.05 * window):
        result = post("offset_past", boost=(110.0, 0.0, FS * (1 + ppm * 1e-6)))
        fails(result, "boost mode: a period runs at", ppm)
        found = float(re.search(r"a period runs at ([+-]\d+) ppm", result.stderr).group(1))
        assert abs(found - ppm) < 0.01 * window, (ppm, found)


def test_damaged_files_fail():
    whole = wave_text(arm_waves(50.0))
    lines = whole.splitlines(keepends=True)
    cases = {
        "garbled": {"growth_run.txt": whole.replace(lines[4000].split()[1], lines[4000].split()[1] + "x", 1)},
        "cut_mid_line": {"growth_boost.txt": whole[:-12]},
        "cut_between_lines": {"growth_run.txt": "".join(lines[:6000])},
        "no_arm2": {"growth_run.txt": "\n".join(line.rsplit(" ", 1)[0] for line in whole.splitlines()) + "\n"},
        "flat": {"growth_boost.txt": wave_text((0 * TIME, 0 * TIME))},
        "garbled_arm": {"growth_arm.txt": arm_text().replace("arm_c1 = ", "arm_c1 = x")},
        "short_arm": {"growth_arm.txt": arm_text().replace("arm_temp", "arm_tmp")},
        "empty": {"growth_run.txt": ""},
    }
    for name, files in cases.items():
        result = post(name, text=files)
        assert result.returncode == 1 and not result.stdout.strip(), (name, result.stdout)
        assert result.stderr.startswith("growth: "), (name, result.stderr)


def test_missing_files_fail():
    for missing in ("growth_arm.txt", "growth_run.txt", "growth_boost.txt"):
        fails(post(f"missing_{missing}", text={missing: None}), "file not found", missing)
    unset = environment()
    unset.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "growth.py")], cwd=WORK, env=unset,
                            capture_output=True, text=True)
    assert result.returncode == 1 and not result.stdout and "SIGNOFF_DIR" in result.stderr


# Linear two-mode deck through the bench's own control script

def bench_deck():
    built = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "tb_growth"], env=environment(),
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return (ROOT / "build" / "netlist" / "tb_growth.spice").read_text()


def control_block():
    text = bench_deck()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def antiphase_rate(rneg):
    return (rneg - R1) / (2 * L1)


def inphase_rate(rneg, rcommon):
    return (rneg - R1 - 2 * rcommon) / (2 * L1)


def resistance_for(rate):
    return R1 + 2 * L1 * rate


def two_mode_run(name, control=None, **settings):
    """Run the linear two-mode deck with the bench's control script and settings, return the post result."""
    folder = fresh(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "set num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join([
        f"* {name}", ".param vdd = 0.9", f".param xtal_esr = {R1:g}",
        f".include {ROOT / 'models' / 'crystal.spice'}", f".include {TWO_MODES}",
        *[f".param {key} = {value!r}" for key, value in settings.items()],
        control or control_block(), ".end", ""]))
    log = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment(), capture_output=True,
                         text=True)
    assert log.returncode == 0 and "error" not in log.stdout.lower(), log.stdout[-2000:]
    return run_post(folder)


def test_fit_finds_the_known_roots_of_the_two_mode_deck():
    rneg_run, rneg_boost, rcommon = 724.1e3, 1.533e6, 539.3e3
    figures = figures_of(two_mode_run("two_modes", rneg_run=rneg_run, rneg_boost=rneg_boost, rcommon=rcommon))
    for name, rneg in (("sigma_run_per_s", rneg_run), ("sigma_boost_per_s", rneg_boost)):
        expected = antiphase_rate(rneg)
        print(f"    {name} {figures[name]:.5f} 1/s against {expected:.5f} 1/s by hand")
        assert abs(figures[name] / expected - 1) < 1e-3, (name, figures[name], expected)
    assert abs(figures["tau_ratio"] - antiphase_rate(rneg_run) / antiphase_rate(rneg_boost)) < 1e-3
    assert inphase_rate(rneg_run, rcommon) < 0 < inphase_rate(rneg_boost, rcommon)
    assert figures["inphase_share"] < 1e-6


def test_two_mode_deck_with_a_decaying_mode_prints_nothing():
    fails(two_mode_run("two_modes_run_decays", rneg_run=resistance_for(-5.0)), "run mode: the crystal envelope decays")
    fails(two_mode_run("two_modes_boost_decays", rneg_boost=resistance_for(-5.0)),
          "boost mode: the crystal envelope decays")


def test_two_mode_deck_rates_just_above_and_below_zero():
    figures = figures_of(two_mode_run("two_modes_slow", rneg_run=resistance_for(1.0), rneg_boost=resistance_for(1.0)))
    assert abs(figures["sigma_run_per_s"] - 1) < 0.01 and abs(figures["sigma_boost_per_s"] - 1) < 0.01, figures
    fails(two_mode_run("two_modes_below", rneg_run=resistance_for(-1.0)), "run mode: the crystal envelope decays")


def expected_share(epsilon, rneg, rcommon, ccommon=3.9e-12):
    """Return the in-phase share, by hand, in the middle of the last eight periods of a 2 ms run.

    The seeds put epsilon of the antiphase charge into the in-phase mode. Each
    released mode starts as (charge / C1) / (L1 * w) * sin(w * t).
    """
    middle = 2e-3 - 4.5 / FS
    w_antiphase = math.sqrt(1 / (L1 * C1) - antiphase_rate(rneg) ** 2)
    w_inphase = math.sqrt((1 / C1 + 2 / ccommon) / L1 - inphase_rate(rneg, rcommon) ** 2)
    growth_apart = inphase_rate(rneg, rcommon) - antiphase_rate(rneg)
    return epsilon * w_antiphase / w_inphase * math.exp(growth_apart * middle)


def test_two_mode_deck_in_phase_share_just_inside_and_past_the_limit():
    rneg_run, rcommon = 724.1e3, 539.3e3
    unit = expected_share(1.0, rneg_run, rcommon)
    for share in (0.09, 0.11):
        epsilon = share / unit
        result = two_mode_run(f"two_modes_share_{share}", seed1=1 + epsilon, seed2=-(1 - epsilon))
        print(f"    seeds {1 + epsilon:.4f} V and {-(1 - epsilon):.4f} V, in-phase share {share} by hand")
        if share < 0.1:
            figures = figures_of(result)
            assert abs(figures["inphase_share"] / share - 1) < 0.01, figures
            assert abs(figures["sigma_run_per_s"] / antiphase_rate(rneg_run) - 1) < 1e-3, figures
        else:
            fails(result, "mode: in-phase share")


def test_two_mode_deck_cut_before_its_stop_fails():
    control = control_block()
    assert control.count("tran 0.25u 2m 0 0.1u\n") == 2
    result = two_mode_run("two_modes_cut", control.replace("tran 0.25u 2m 0 0.1u\n", "tran 0.25u 1.9m 0 0.1u\n", 1))
    fails(result, "the run ends at 0.0019 s, expected 0.002 s")


# The bench deck

def test_deck_runs_as_long_as_the_post_script_reads():
    control = control_block()
    assert growth.STOP_S == 2e-3 and control.count("tran 0.25u 2m 0 0.1u\n") == 2
    assert growth.FIT_START_S < growth.STOP_S / 4


def test_bench_deck_is_a_plain_top_level_deck_seeded_in_antiphase():
    text = bench_deck()
    lines = text.splitlines()
    assert lines[0].startswith("*"), f"first line '{lines[0]}' is not a title comment"
    active = [line.strip().lower() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    assert not [line for line in active if line.startswith((".subckt", ".ends", ".lib", ".include", ".temp"))]
    supplied = {"vdd", *[name for corner in bench_config.read_corners().values() for name in corner["params"]]}
    parameters = {line.split()[1].split("=")[0] for line in active if line.startswith(".param")}
    assert not supplied & parameters, f"tb_growth sets {supplied & parameters}, which sign-off supplies"
    assert any(re.match(r"^x\S*( \S+){9} xtal32k$", line) for line in active), "no xtal32k"
    assert "xcrystal1 xout1 xin2 crystal_seeded v0={growth_v0}" in active
    assert "xcrystal2 xout2 xin1 crystal_seeded v0={-growth_v0}" in active
    for pin in ("xin1", "xout1", "xin2", "xout2"):
        assert f"xload_{pin} {pin} vdd 0 pin_load cboard={{board}}" in active, pin
    assert "cclk clk 0 20f m=1" in active
    assert "sg13g2_" not in text.lower()
    assert not [line for line in active if line.startswith(".ic") or re.search(r"\buic\b", line)]
    print("    tb_growth: xtal32k, both crystals seeded in antiphase, board on every pin, no .ic or uic")


def test_growth_is_a_bench_of_the_runner():
    assert "growth" in bench_config.BENCHES
    assert bench_config.figures("growth") == growth.FIGURES


# Present schematic against its loop's prediction

def test_crosscheck_of_the_schematic_at_typical_1v():
    built = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], env=environment(),
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run([str(RUN_DECK), "crosscheck", "typical", "1.0"], env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-1000:] + result.stderr[-2000:]
    ratio = spice_output.read_figures(result.stdout, ["tau_ratio"])["tau_ratio"]
    print(f"    typical 1.0 V: tau_ratio {ratio:.4f}")
    assert abs(ratio - 1) < 0.05, ratio


# Cross-check of the time constants

def test_crosscheck_ratio_in_both_orders():
    assert crosscheck.tau_ratio(50.0, 52.5) == 1.05
    assert crosscheck.tau_ratio(52.5, 50.0) == 50.0 / 52.5


def test_crosscheck_fails_without_growth_or_prediction():
    for measured, predicted in ((0.0, 50.0), (-3.0, 50.0), (50.0, 0.0), (50.0, -3.0)):
        try:
            crosscheck.tau_ratio(measured, predicted)
        except spice_output.OutputError as error:
            print(f"    {measured} against {predicted}: {error}")
            continue
        raise AssertionError(f"tau_ratio accepted {measured} against {predicted}")


def test_crosscheck_fails_in_a_folder_without_its_files():
    folder = fresh("crosscheck_empty")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "crosscheck.py")], cwd=folder,
                            env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    assert result.returncode == 1 and not result.stdout and "roots_arm.txt" in result.stderr, result.stderr
