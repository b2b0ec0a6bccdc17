# Steady bench tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_output  # noqa: E402
import steady  # noqa: E402

WORK = ROOT / "build" / "tests" / "steady"
FS = 32768.0
C1 = 3.5e-15
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)
R1 = 50e3


def environment(**extra):
    values = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    assert values.get("PDK_ROOT"), "PDK_ROOT is not set"
    values.update(extra)
    return values


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# Post script on written results

def run_values(**changes):
    """Return the run file of a clean 200-period window at fs, with a given change."""
    span = 200 / FS
    values = {"supply": 0.9, "clk_rises": 202, "reference_first": 1.25e-3, "reference_last": 1.25e-3 + span,
              "reference_rises": 201, "arm_r1": R1, "arm_l1": L1, "arm_c1": C1}
    values.update(changes)
    return values


def clock_values(**changes):
    span = 201 / FS
    values = {"clk_first": 1.23e-3, "clk_last": 1.23e-3 + span, "clk_periods": 201, "motional_rises": 201,
              "idd_avg": -0.8e-6, "clk_integral": 0.45 * span, "xin_max": 0.5, "xin_min": 0.3, "xout_max": 0.7,
              "xout_min": 0.1, "motional_head": 80e-9, "motional_tail": 80e-9}
    values.update(changes)
    return values


def write_values(folder, name, values):
    (folder / name).write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))


def pins_text(clock, tones=()):
    """Return a pin waveform file over the clock window, with (pin, hz, volts) tones added to the sines."""
    count = int((clock["clk_last"] + 2e-6 - 1.22e-3) / 0.2e-6)
    lines = [" time v(xin1) v(xout1)"]
    for k in range(count + 1):
        time = 1.22e-3 + k * 0.2e-6
        values = {"v(xin1)": 0.4 + 0.1 * math.sin(2 * math.pi * FS * time),
                  "v(xout1)": 0.4 - 0.3 * math.sin(2 * math.pi * FS * time)}
        for pin, hertz, volts in tones:
            values[pin] += volts * math.sin(2 * math.pi * hertz * time + 0.3)
        lines.append(f" {time!r} {values['v(xin1)']!r} {values['v(xout1)']!r}")
    return "\n".join(lines) + "\n"


def post(name, run=None, clock=None, text=None, search=None):
    folder = fresh(name)
    write_values(folder, "steady_search.txt", search or {"bracketed": 1, "steady_seed": 60.0})
    if run is not None:
        write_values(folder, "steady_run.txt", run)
    if clock is not None:
        write_values(folder, "steady_clock.txt", clock)
        if "steady_pins.txt" not in (text or {}):
            (folder / "steady_pins.txt").write_text(pins_text(clock))
    if text is not None:
        for file_name, content in text.items():
            (folder / file_name).write_text(content)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "steady.py")], cwd=folder,
                            env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    return result


def figures_of(result):
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines() if "=" in line]
    return spice_output.read_figures(result.stdout, names)


def test_steady_window_gives_every_figure():
    figures = figures_of(post("steady", run_values(), clock_values()))
    assert figures["mode_ok"] == 1
    assert abs(figures["pull_ppm"]) < 1e-6 and abs(figures["integration_ppm"]) < 1e-6
    assert abs(figures["idd_ua"] - 0.8) < 1e-9
    assert abs(figures["duty_pct"] - 50) < 1e-9
    assert abs(figures["amp_xin_v"] - 0.1) < 1e-9 and abs(figures["amp_xout_v"] - 0.3) < 1e-9


def test_clean_pins_give_no_fast_oscillation():
    assert figures_of(post("hf_clean", run_values(), clock_values()))["hf_amp_v"] < 1e-4


def hf_of(name, tones):
    clock = clock_values()
    return figures_of(post(name, run_values(), clock, text={"steady_pins.txt": pins_text(clock, tones)}))["hf_amp_v"]


def test_fast_oscillation_just_inside_and_outside_the_band():
    assert abs(hf_of("hf_inside", [("v(xout1)", 105e3, 0.01)]) - 0.01) < 5e-4
    assert abs(hf_of("hf_ride", [("v(xout1)", 280e3, 0.01)]) - 0.01) < 5e-4
    assert hf_of("hf_below", [("v(xout1)", 95e3, 0.01)]) < 5e-4


def test_greatest_fast_oscillation_of_the_two_pins_in_both_orders():
    for big, small in (("v(xin1)", "v(xout1)"), ("v(xout1)", "v(xin1)")):
        # 350 kHz lies between the tenth and the eleventh harmonic of the clock
        amplitude = hf_of("hf_order", [(big, 350e3, 0.02), (small, 350e3, 0.005)])
        assert abs(amplitude - 0.02) < 1e-3, (big, amplitude)


def test_fast_oscillation_at_a_clock_harmonic_is_seen():
    # A known weakness, listed in tests/misses: the bins next to each harmonic
    # of the clock are left out, so a fast mode locked to one is not seen.
    assert hf_of("hf_harmonic", [("v(xout1)", 9 * FS, 0.01)]) > 5e-3


def test_missing_short_or_garbled_pin_waveforms_fail():
    clock = clock_values()
    whole_text = pins_text(clock)
    cases = {
        "hf_missing": None,
        "hf_short": "\n".join(whole_text.splitlines()[:1000]) + "\n",
        "hf_garbled": whole_text.replace("\n 0.00122 ", "\n 0.00122x ", 1),
        "hf_no_xout": "\n".join(line.rsplit(" ", 1)[0] for line in whole_text.splitlines()) + "\n",
    }
    for name, content in cases.items():
        folder_text = {} if content is None else {"steady_pins.txt": content}
        result = post(name, run_values(), clock, text=folder_text)
        if content is None:
            (WORK / name / "steady_pins.txt").unlink()
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "steady.py")], cwd=WORK / name,
                                    env=environment(SIGNOFF_DIR=str(WORK / name)), capture_output=True, text=True)
        assert result.returncode == 1 and not result.stdout.strip(), (name, result.stdout)


def test_unequal_period_counts_fail_the_mode_in_both_orders():
    for motional in (200, 202):
        result = post("counts", run_values(), clock_values(motional_rises=motional))
        assert result.stdout == "mode_ok = 0\n", result.stdout


def pulled(ppm):
    span = 201 / (FS * (1 + ppm * 1e-6))
    return clock_values(clk_last=1.23e-3 + span)


def test_frequency_just_inside_and_past_the_mode_window():
    for ppm in (1990, -1990):
        assert figures_of(post("pull_inside", run_values(), pulled(ppm)))["mode_ok"] == 1
    for ppm in (2010, -2010):
        assert post("pull_past", run_values(), pulled(ppm)).stdout == "mode_ok = 0\n"


def test_pull_has_the_sign_of_the_frequency():
    assert abs(figures_of(post("pull_sign", run_values(), pulled(12.5)))["pull_ppm"] - 12.5) < 1e-6
    assert abs(figures_of(post("pull_sign", run_values(), pulled(-12.5)))["pull_ppm"] + 12.5) < 1e-6


def envelope(share):
    span = 201 / FS
    separation = span * (1 - 10 / 201)
    limit = 0.2 * (1 - math.exp(-R1 * separation / (2 * L1)))
    return clock_values(motional_tail=80e-9 * (1 + share * limit))


def test_envelope_just_inside_and_past_a_fifth_of_a_ring_down():
    for share in (0.95, -0.95):
        assert figures_of(post("envelope_inside", run_values(), envelope(share)))["mode_ok"] == 1
    for share in (1.05, -1.05):
        assert post("envelope_past", run_values(), envelope(share)).stdout == "mode_ok = 0\n"


def reference_off_by(ppm):
    span = 200 / (FS * (1 + ppm * 1e-6))
    return run_values(reference_last=1.25e-3 + span)


def test_integration_error_just_inside_and_past_the_limit():
    for ppm in (0.45, -0.45):
        figures = figures_of(post("integration_inside", reference_off_by(ppm), clock_values()))
        assert abs(figures["integration_ppm"] - ppm) < 1e-6
    for ppm in (0.55, -0.55):
        result = post("integration_past", reference_off_by(ppm), clock_values())
        assert result.returncode == 1 and not result.stdout.strip() and "integration error" in result.stderr


def test_dead_clock_prints_only_the_mode():
    result = post("dead", run_values(clk_rises=0))
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout + result.stderr


def test_search_without_a_bracket_prints_only_the_mode():
    result = post("no_bracket", search={"bracketed": 0, "steady_seed": 0.0})
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout + result.stderr
    assert "no stable amplitude" in result.stderr


def test_search_results_that_disagree_fail():
    cases = {
        "run_without_bracket": post("run_without_bracket", run_values(), clock_values(),
                                    search={"bracketed": 0, "steady_seed": 0.0}),
        "half_bracket": post("half_bracket", run_values(), clock_values(), search={"bracketed": 0.5, "steady_seed": 60.0}),
        "no_search": post("no_search", run_values(), clock_values(), text={"steady_search.txt": ""}),
    }
    for name, result in cases.items():
        assert result.returncode == 1 and not result.stdout.strip(), (name, result.stdout)


def test_missing_or_garbled_results_fail():
    cases = {
        "no_run": post("no_run", clock=clock_values()),
        "no_clock": post("no_clock", run_values()),
        "clock_without_edges": post("clock_without_edges", run_values(clk_rises=3), clock_values()),
        "garbled": post("garbled", text={"steady_run.txt": "supply = 0.9\nclk_rises = 2x\n"}),
        "short_clock": post("short_clock", run_values(), {k: v for k, v in clock_values().items() if k != "idd_avg"}),
        "half_count": post("half_count", run_values(), clock_values(motional_rises=200.5)),
        "no_swing": post("no_swing", run_values(), clock_values(motional_head=0.0)),
    }
    for name, result in cases.items():
        assert result.returncode == 1 and not result.stdout.strip(), (name, result.stdout)
        assert result.stderr.strip(), name


# Decks around the bench's own control script

def control_block():
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "tb_steady"], env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "build" / "netlist" / "tb_steady.spice").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def simulate_and_post(folder):
    """Run deck.spice in folder and the bench's post script on it, return the post script's result."""
    log = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment(), capture_output=True,
                         text=True)
    assert log.returncode == 0 and "error" not in log.stdout.lower(), log.stdout[-2000:]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "steady.py")], cwd=folder,
                            env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print("    " + result.stderr.strip().replace("\n", "\n    "))
    return result


def run_control_deck(name, circuit, control=None):
    """Run circuit lines with the bench's control script and its post script, return the result."""
    folder = fresh(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "set num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join([
        f"* {name}", ".param vdd = 0.9", f".param xtal_esr = {R1:g}", ".param steady_v0 = 60",
        f".include {ROOT / 'models' / 'crystal.spice'}", *circuit,
        "Xintegration 0 0 crystal_seeded v0=60", control or control_block(), ".end", ""]))
    return simulate_and_post(folder)


# A fake crystal whose motional current settles, from the seed, to the amplitude
# of 50 V on C1 at 300 /s, at the given frequency
SETTLED_V = 50.0


def sine_arm(frequency):
    omega = 2 * math.pi * frequency
    drive = (f"Bdrive inner b I = {omega * C1!r} * ({SETTLED_V} + ({{steady_v0}} - {SETTLED_V}) * exp(-300 * time))"
             f" * sin({omega!r} * time)")
    return [".subckt settling_arm a b", "Vseed a inner 0", drive, ".ends settling_arm",
            "Xcrystal1 arm 0 settling_arm", "Rarm_node arm 0 1"]


def test_deck_measures_a_known_sine_current_and_frequency():
    ppm = 12.5
    frequency = FS * (1 + ppm * 1e-6)
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg", f"Vclk clk 0 sin(0.45 0.4 {frequency!r})",
               "Vxin xin1 0 sin(0.4 0.1 32768)", "Vxout xout1 0 sin(0.4 0.3 32768)", *sine_arm(frequency)]
    result = run_control_deck("known_sine", circuit)
    figures = figures_of(result)
    seed = float(result.stderr.split("long run seeded at ")[1].split()[0])
    assert abs(seed / SETTLED_V - 1) < 0.005, seed
    assert figures["mode_ok"] == 1
    assert abs(figures["pull_ppm"] - ppm) < 0.5, figures
    assert abs(figures["idd_ua"] - 0.9) < 0.9e-4, figures
    assert abs(figures["amp_xin_v"] - 0.1) < 1e-3 and abs(figures["amp_xout_v"] - 0.3) < 1e-3, figures
    assert figures["hf_amp_v"] < 1e-4, figures
    assert abs(figures["integration_ppm"]) < 0.5


def test_deck_measures_a_fast_oscillation_riding_on_an_output():
    # 20 mV at 280 kHz rides on xout1, as the fast RC mode of a resistive-node
    # core would, while the crystal mode holds
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg", f"Vclk clk 0 sin(0.45 0.4 {FS!r})",
               "Vxin xin1 0 sin(0.4 0.1 32768)", "Vxout xout1 ride sin(0.4 0.3 32768)",
               "Vride ride 0 sin(0 0.02 280k)", *sine_arm(FS)]
    figures = figures_of(run_control_deck("fast_ride", circuit))
    assert figures["mode_ok"] == 1 and abs(figures["hf_amp_v"] - 0.02) < 1e-3, figures


def test_deck_measures_a_known_duty():
    period = 1 / FS
    rise = 1e-9
    width = 0.35 * period - rise
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg",
               f"Vclk clk 0 pulse(0 0.9 0 {rise!r} {rise!r} {width!r} {period!r})",
               "Vxin xin1 0 0.4", "Vxout xout1 0 0.4", *sine_arm(FS)]
    figures = figures_of(run_control_deck("known_pulse", circuit))
    assert figures["mode_ok"] == 1 and abs(figures["duty_pct"] - 35) < 0.01, figures


def test_deck_fails_the_mode_on_a_free_ring_down():
    # CLK follows a crystal that rings down with nothing to sustain it
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg", "Xcrystal1 0 0 crystal_seeded v0=60",
               "Bclk clk 0 V = 0.45 * (1 + tanh(1e9 * i(v.xcrystal1.vseed)))",
               "Vxin xin1 0 0.4", "Vxout xout1 0 0.4"]
    result = run_control_deck("ring_down", circuit)
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout
    assert "no stable amplitude" in result.stderr


def test_deck_fails_the_mode_on_a_relaxation_clock():
    # CLK runs at 24 kHz while the crystal holds its amplitude at fs
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg", "Vclk clk 0 pulse(0 0.9 0 1n 1n 20u 41.6u)",
               "Vxin xin1 0 0.4", "Vxout xout1 0 0.4", *sine_arm(FS)]
    result = run_control_deck("relaxation", circuit)
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout
    assert "CLK periods equal motional periods: no" in result.stderr


def test_deck_fails_on_a_coarse_time_step():
    control = control_block()
    assert control.count(" 10n\n") == 1
    circuit = ["Vsupply vdd 0 dc {vdd}", "Rload vdd 0 1meg", "Vclk clk 0 sin(0.45 0.4 32768)",
               "Vxin xin1 0 0.4", "Vxout xout1 0 0.4", *sine_arm(FS)]
    result = run_control_deck("coarse_step", circuit, control.replace(" 10n\n", " 20n\n"))
    assert result.returncode == 1 and not result.stdout.strip() and "integration error" in result.stderr


def run_cell_deck(name, netlist, corner, vdd, edit=lambda text: text):
    """Run the steady bench on a cell netlist at one corner, return the post script's result."""
    import bench_config
    control_block()
    bench = edit((ROOT / "build" / "netlist" / "tb_steady.spice").read_text())
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    header = bench_config.header_lines(bench_config.read_corners()[corner], vdd, models / "models")
    folder = fresh(name)
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "set num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join([
        *header, f".include {ROOT / 'models' / 'crystal.spice'}", f".include {ROOT / 'models' / 'pin_load.spice'}",
        f".include {netlist}", "* " + bench]))
    return simulate_and_post(folder)


def test_cell_with_en_low_rings_down_without_the_mode():
    built = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], env=environment(),
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    def enable_low(text):
        assert text.count("Ven en 0 dc {vdd}\n") == 1
        return text.replace("Ven en 0 dc {vdd}\n", "Ven en 0 dc 0\n")

    result = run_cell_deck("en_low", ROOT / "build" / "netlist" / "xtal32k.spice", "typical", "1.0", enable_low)
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout


def test_relaxing_first_schematic_has_no_crystal_mode():
    netlist = ROOT / "tests" / "cases" / "xtal32k_first_schematic.spice"
    result = run_cell_deck("relaxing_cell", netlist, "typical", "1.0")
    assert result.returncode == 0 and result.stdout == "mode_ok = 0\n", result.stdout
