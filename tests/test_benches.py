# Small-signal benches and their measurement code

import cmath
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
import roots  # noqa: E402
import small_signal  # noqa: E402
import spice_output  # noqa: E402
from negres import port_figures  # noqa: E402

WORK = ROOT / "build" / "tests" / "benches"
STANDIN = ROOT / "tests" / "cases" / "xtal32k_standin.spice"
RUN_DECK = ROOT / "benches" / "run_deck.sh"
BENCHES = ["loop", "negres", "roots"]
ALL_BENCHES = ["loop", "negres", "roots", "steady", "modes", "rcmode", "growth"]

FS = 32768.0
C1 = 3.5e-15
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)
R1 = 50e3
ARM = roots.Arm(R1, L1, C1)
SWEEP = FS * np.linspace(1 - 5000e-6, 1 + 5000e-6, 401)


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


def expect_failure(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except (spice_output.OutputError, ValueError) as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted bad input")


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance * abs(expected), f"{value} is not within {tolerance} of {expected}"


# In-phase gain

def test_in_phase_gain_at_plus_134_degrees_is_negative():
    gain = small_signal.in_phase_gain(4.95, 134.0)
    close(gain, 4.95 * math.cos(math.radians(134.0)), 1e-12)
    assert gain < 0


def test_in_phase_gain_at_minus_134_degrees_is_negative():
    gain = small_signal.in_phase_gain(4.95, -134.0)
    close(gain, -3.43859, 1e-5)
    assert gain < 0


def test_in_phase_gain_at_zero_degrees_is_the_magnitude():
    assert small_signal.in_phase_gain(4.95, 0.0) == 4.95


def test_in_phase_gain_changes_sign_at_90_degrees():
    assert small_signal.in_phase_gain(10.0, 89.9) > 0
    assert small_signal.in_phase_gain(10.0, 90.1) < 0
    assert small_signal.in_phase_gain(10.0, -89.9) > 0
    assert small_signal.in_phase_gain(10.0, -90.1) < 0


def test_loop_figures_wrap_the_phase():
    for angle, wrapped in ((226.0, -134.0), (-226.0, 134.0), (540.0, 180.0), (-180.0, 180.0)):
        figures = small_signal.loop_figures(4.95 * cmath.exp(1j * math.radians(angle)))
        close(figures["phase_fs_deg"], wrapped, 1e-9)
        close(figures["mag_fs"], 4.95, 1e-12)
        close(figures["gain_fs"], 4.95 * math.cos(math.radians(wrapped)), 1e-9)


# Tian probe

def probe_runs(admittance, injection_node):
    """Solve a probe between nodes 0 and 1 of a two-node network.

    The probe source has its positive terminal on the injection node, and the
    current source drives that node, as in the loop testbench.
    """
    other = 1 - injection_node
    runs = []
    for source_voltage, injected in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns: v0, v1, current through the source from + to -
        matrix = np.zeros((3, 3), complex)
        matrix[:2, :2] = admittance
        matrix[injection_node, 2] += 1
        matrix[other, 2] -= 1
        matrix[2, injection_node] = 1
        matrix[2, other] = -1
        right = np.zeros(3, complex)
        right[injection_node] = injected
        right[2] = source_voltage
        solution = np.linalg.solve(matrix, right)
        runs.append((solution[injection_node], solution[2]))
    return runs


def unilateral_loop(gain, input_impedance, output_impedance):
    """Node 0 is an amplifier input, node 1 its Thevenin output."""
    return np.array([[1 / input_impedance, 0], [-gain / output_impedance, 1 / output_impedance]])


def test_tian_gain_of_a_unilateral_loop():
    gain = 7.0 * cmath.exp(1j * math.radians(-50.0))
    input_impedance = 2e6 / (1 + 1j * 0.8)
    output_impedance = 150e3 - 40e3j
    expected = gain * input_impedance / (input_impedance + output_impedance)
    admittance = unilateral_loop(gain, input_impedance, output_impedance)
    for node in (0, 1):
        measured = small_signal.tian_loop_gain(*probe_runs(admittance, node))
        close(measured, expected, 1e-9)


def test_tian_gain_of_a_bilateral_loop_is_symmetric():
    admittance = np.array([[2e-6 + 3e-6j, -1.5e-6 + 0.2e-6j], [-9e-6 - 4e-6j, 1e-6 + 2.5e-6j]])
    expected = -(admittance[0, 1] + admittance[1, 0]) / (admittance[0, 0] + admittance[1, 1])
    for node in (0, 1):
        close(small_signal.tian_loop_gain(*probe_runs(admittance, node)), expected, 1e-9)


def test_tian_gain_rejects_a_degenerate_probe():
    expect_failure(small_signal.tian_loop_gain, (1.0, 0.0), (0.0, 0.0))
    expect_failure(small_signal.tian_loop_gain, (0.0, 0.0), (0.0, 0.0))


def bench_deck(bench):
    deck = ROOT / "build" / "netlist" / f"tb_{bench}.spice"
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), f"tb_{bench}"], env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return deck.read_text()


def test_loop_deck_and_post_script_on_a_linear_loop():
    text = bench_deck("loop")
    probe = [line for line in text.splitlines() if re.match(r"^[VI]probe ", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    assert len(probe) == 2, probe

    # Build a two-node loop of known gain around the bench's own probe
    gm, load_resistance, load_capacitance = 10e-6, 1e6, 5e-12
    series, input_resistance, input_capacitance = 50e3, 2e6, 2e-12
    omega = 2 * math.pi * FS
    load = 1 / (1 / load_resistance + 1j * omega * load_capacitance)
    pin = 1 / (1 / input_resistance + 1j * omega * input_capacitance)
    expected = gm * load * pin / (load + series + pin)
    folder = fresh("tian_linear")
    (folder / "deck.spice").write_text("\n".join([
        "* linear loop through the loop bench probe",
        "Vsupply supply 0 dc 1",
        "Vboost boost 0 dc 0",
        f"Gamplifier 0 drain xin1 0 {gm}",
        f"Rload drain 0 {load_resistance}",
        f"Cload drain 0 {load_capacitance}",
        f"Rseries drain probe {series}",
        f"Rinput xin1 0 {input_resistance}",
        f"Cinput xin1 0 {input_capacitance}",
        *probe, control, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stdout.lower(), result.stdout[-2000:]

    # Read the runs back through the post script
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=folder,
                            env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = spice_output.read_figures(result.stdout, ["gain_fs", "mag_fs", "phase_fs_deg", "gain_fs_boost"])
    close(figures["mag_fs"], abs(expected), 1e-6)
    close(figures["phase_fs_deg"], math.degrees(cmath.phase(expected)), 1e-6)
    close(figures["gain_fs"], expected.real, 1e-6)
    close(figures["gain_fs_boost"], expected.real, 1e-6)


# Pulling estimate

def test_pulling_of_a_capacitive_port_is_positive():
    close(small_signal.pulling_ppm(-57e3, FS, C1), 20.53, 1e-3)
    close(small_signal.pulling_ppm(57e3, FS, C1), -20.53, 1e-3)


def test_pulling_takes_the_mean_of_unequal_ports_in_both_orders():
    first = port_figures([-20e3 - 100e3j, 10e3 - 20e3j], C1, FS)
    second = port_figures([10e3 - 20e3j, -20e3 - 100e3j], C1, FS)
    close(first["pull_est_ppm"], small_signal.pulling_ppm(-60e3, FS, C1), 1e-12)
    close(second["pull_est_ppm"], first["pull_est_ppm"], 1e-12)
    assert first["rneg_x1_kohm"] == -20 and first["xneg_x2_kohm"] == -20
    assert second["rneg_x2_kohm"] == -20 and second["xneg_x1_kohm"] == -20


# Root finder

IN1, OUT1, IN2, OUT2 = range(4)
PORTS = [(OUT1, IN2), (OUT2, IN1)]


def linear_network(gm, output_conductance=0.2e-6, input_capacitance=1.25e-12, output_capacitance=1.2e-12,
                   shunt_capacitance=1.3e-12, feedback_resistance=16e6, miller_capacitance=5e-15):
    """Return G and C of two transconductors in the xtal32k loop, crystal arms removed."""
    conductance = np.zeros((4, 4))
    capacitance = np.zeros((4, 4))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    for node, value in ((IN1, input_capacitance), (IN2, input_capacitance),
                        (OUT1, output_capacitance), (OUT2, output_capacitance)):
        capacitance[node, node] += value
    for out, into in PORTS:
        branch(capacitance, out, into, shunt_capacitance)
    for into, out, transconductance in ((IN1, OUT1, gm[0]), (IN2, OUT2, gm[1])):
        branch(conductance, into, out, 1 / feedback_resistance)
        branch(capacitance, into, out, miller_capacitance)
        conductance[out, into] += transconductance
        conductance[out, out] += output_conductance
    return conductance, capacitance


def port_incidence():
    incidence = np.zeros((4, 2))
    for k, (out, into) in enumerate(PORTS):
        incidence[out, k] = 1
        incidence[into, k] = -1
    return incidence


def port_impedance(network, frequency):
    conductance, capacitance = network
    incidence = port_incidence()
    return np.array([incidence.T @ np.linalg.solve(conductance + 2j * math.pi * f * capacitance, incidence)
                     for f in frequency])


def loop_eigenvalues(network):
    """Return every root of the loop with both arms, from its state equations."""
    conductance, capacitance = network
    incidence = port_incidence()
    size = 8
    mass = np.zeros((size, size))
    stiffness = np.zeros((size, size))
    mass[:4, :4] = capacitance
    stiffness[:4, :4] = -conductance
    for k in range(2):
        current, charge = 4 + k, 6 + k
        stiffness[:4, current] -= incidence[:, k]
        mass[current, current] = L1
        stiffness[current, :4] += incidence[:, k]
        stiffness[current, current] -= R1
        stiffness[current, charge] -= 1 / C1
        mass[charge, charge] = 1
        stiffness[charge, current] = 1
    return np.linalg.eigvals(np.linalg.solve(mass, stiffness))


def exact_crystal_roots(network):
    """Return the two roots near +j*ws of the loop with both arms."""
    values = loop_eigenvalues(network)
    omega = 2 * math.pi * FS
    near = [value for value in values if abs(value.imag - omega) < 0.01 * omega]
    assert len(near) == 2, near
    return sorted(near, key=lambda value: -value.real)


def check_against_state_space(gm):
    network = linear_network((gm, gm))
    exact = exact_crystal_roots(network)
    modes = roots.crystal_modes(SWEEP, port_impedance(network, SWEEP), ARM)
    for mode, root in zip(modes, exact):
        print(f"    gm {gm * 1e6:g} uS: {mode.sigma:+.4f} 1/s against {root.real:+.4f} 1/s, "
              f"{(mode.frequency / FS - 1) * 1e6:+.4f} ppm against {(root.imag / 2 / math.pi / FS - 1) * 1e6:+.4f} ppm")
        close(mode.sigma, root.real, 0.01)
        assert abs(mode.frequency - root.imag / (2 * math.pi)) < 1e-6 * FS
    return modes


def test_root_finder_matches_the_state_space_model_growing():
    modes = check_against_state_space(5e-6)
    assert modes[0].sigma > 0 > modes[1].sigma
    assert abs(modes[0].current_phase - 180) < 1


def test_root_finder_matches_the_state_space_model_decaying():
    modes = check_against_state_space(1e-6)
    assert modes[0].sigma < 0 and modes[1].sigma < 0


def test_root_finder_matches_an_unequal_loop_in_both_port_orders():
    network = linear_network((3e-6, 6e-6))
    exact = exact_crystal_roots(network)
    impedance = port_impedance(network, SWEEP)
    for order in ([0, 1], [1, 0]):
        swapped = impedance[:, order][:, :, order]
        fastest = roots.fastest_mode(roots.crystal_modes(SWEEP, swapped, ARM))
        close(fastest.sigma, exact[0].real, 0.01)
        assert abs(fastest.frequency - exact[0].imag / (2 * math.pi)) < 1e-6 * FS


def constant_modes(first, second):
    """Return a flat sweep whose in-phase mode has load first and antiphase mode second."""
    vectors = np.array([[1.0, 1.0], [1.0, -1.0]])
    matrix = vectors @ np.diag([first, second]) @ np.linalg.inv(vectors)
    return np.repeat(matrix[None, :, :], len(SWEEP), axis=0)


def test_fastest_mode_picked_in_both_orders():
    faster, slower = -100e3 - 1.0e6j, -80e3 - 1.5e6j
    expected = roots.arm_root(ARM, faster)
    for loads, phase in (((faster, slower), 0.0), ((slower, faster), 180.0)):
        modes = roots.crystal_modes(SWEEP, constant_modes(*loads), ARM)
        fastest = roots.fastest_mode(modes)
        close(fastest.sigma, expected.real, 1e-9)
        close(fastest.frequency, expected.imag / (2 * math.pi), 1e-12)
        assert abs(fastest.current_phase - phase) < 1e-6
        assert fastest.sigma > 0 and min(mode.sigma for mode in modes) < fastest.sigma


def test_fastest_mode_of_mode_lists_in_both_orders():
    slow = roots.Mode(-3.0, FS, 0.0)
    fast = roots.Mode(2.0, FS, 180.0)
    assert roots.fastest_mode([slow, fast]) is fast
    assert roots.fastest_mode([fast, slow]) is fast
    expect_failure(roots.fastest_mode, [])


def test_root_just_inside_and_just_outside_the_sweep():
    load = -100e3 - 1.0e6j
    edge = roots.arm_root(ARM, load).imag / (2 * math.pi)
    impedance = constant_modes(load, load + 500e3j)
    inside = np.linspace(FS * 0.999, edge + 1e-3, 401)
    outside = np.linspace(FS * 0.999, edge - 1e-3, 401)
    roots.crystal_modes(inside, impedance, ARM)
    message = expect_failure(roots.crystal_modes, outside, impedance, ARM)
    assert "outside the sweep" in message


def test_root_finder_rejects_a_bad_sweep():
    impedance = constant_modes(-100e3 - 1.0e6j, -80e3 - 1.5e6j)
    expect_failure(roots.crystal_modes, SWEEP[::-1], impedance, ARM)
    expect_failure(roots.crystal_modes, SWEEP[:3], impedance[:3], ARM)
    broken = impedance.copy()
    broken[200, 0, 1] = complex("nan")
    expect_failure(roots.crystal_modes, SWEEP, broken, ARM)


# Reader of ngspice output

GOOD_AC = """ frequency           v(a)                v(a)                i(vb)               i(vb)
 3.276800000000e+04  1.5e-02            -2.5e-01             3.0e-09             -4.0e-09
 3.276900000000e+04  1.6e-02            -2.4e-01             3.1e-09             -4.1e-09
"""


def write(name, text):
    path = fresh("reader") / name
    path.write_text(text)
    return path


def test_reader_reads_complex_vectors():
    scale, vectors = spice_output.read_wrdata(write("good.txt", GOOD_AC), ["i(vb)", "v(a)"], complex_values=True)
    assert list(scale) == [32768.0, 32769.0]
    assert vectors["v(a)"][1] == 1.6e-02 - 0.24j
    assert vectors["i(vb)"][0] == 3.0e-09 - 4.0e-09j


def test_reader_fails_on_a_missing_file():
    expect_failure(spice_output.read_wrdata, WORK / "reader" / "absent.txt", ["v(a)"], True)


def test_reader_fails_on_an_empty_file():
    expect_failure(spice_output.read_wrdata, write("empty.txt", "\n\n"), ["v(a)"], True)


def test_reader_fails_on_a_header_alone():
    expect_failure(spice_output.read_wrdata, write("header.txt", GOOD_AC.splitlines()[0] + "\n"), ["v(a)"], True)


def test_reader_fails_on_a_garbled_field():
    expect_failure(spice_output.read_wrdata, write("garbled.txt", GOOD_AC.replace("-2.4e-01", "-2.4e-0x")),
                   ["v(a)"], True)


def test_reader_fails_on_nan():
    expect_failure(spice_output.read_wrdata, write("nan.txt", GOOD_AC.replace("-2.4e-01", "nan")), ["v(a)"], True)


def test_reader_fails_on_a_short_row():
    expect_failure(spice_output.read_wrdata, write("short.txt", GOOD_AC.replace("-4.1e-09", "")), ["v(a)"], True)


def test_reader_fails_on_a_missing_vector():
    message = expect_failure(spice_output.read_wrdata, write("vector.txt", GOOD_AC), ["v(b)"], True)
    assert "v(b)" in message


def test_reader_fails_on_unpaired_complex_columns():
    header = " frequency v(a) v(b) i(vb) i(vb)\n"
    text = header + "".join(GOOD_AC.splitlines(True)[1:])
    expect_failure(spice_output.read_wrdata, write("unpaired.txt", text), ["i(vb)"], True)


def test_figures_are_read_strictly():
    text = "noise line\ngain_fs = 3.5\nmag_fs = 4\n"
    assert spice_output.read_figures(text, ["gain_fs", "mag_fs"]) == {"gain_fs": 3.5, "mag_fs": 4.0}
    expect_failure(spice_output.read_figures, text, ["gain_fs", "phase_fs_deg"])
    expect_failure(spice_output.read_figures, text.replace("3.5", "3.5x"), ["gain_fs"])
    expect_failure(spice_output.read_figures, text.replace("3.5", "nan"), ["gain_fs"])
    expect_failure(spice_output.read_figures, text + "gain_fs = 3.6\n", ["gain_fs"])


def test_post_script_fails_without_its_data():
    folder = fresh("post_without_data")
    for bench in ALL_BENCHES:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=folder,
                                env=environment(SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
        assert result.returncode != 0 and not result.stdout.strip(), (bench, result.stdout)
    unset = environment()
    unset.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=folder, env=unset,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Decks and run_deck.sh

def test_bench_decks_are_plain_top_level_decks():
    for bench in ALL_BENCHES:
        text = bench_deck(bench)
        lines = text.splitlines()
        assert lines[0].startswith("*"), f"tb_{bench}: first line '{lines[0]}' is not a title comment"
        active = [line.strip().lower() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
        assert not [line for line in active if line.startswith((".subckt", ".ends"))], f"tb_{bench} is wrapped"
        assert not [line for line in active if line.startswith((".lib", ".include", ".temp"))]
        supplied = {"vdd", *[name for corner in bench_config.read_corners().values() for name in corner["params"]]}
        parameters = [line.split()[1].split("=")[0] for line in active if line.startswith(".param")]
        assert not supplied & set(parameters), f"tb_{bench} sets {supplied & set(parameters)}, which sign-off supplies"
        assert any(re.match(r"^x\S*( \S+){9} xtal32k$", line) for line in active), f"tb_{bench}: no xtal32k"
        assert "sg13g2_" not in text.lower(), f"tb_{bench} names a kit cell"
        assert not [line for line in active if line.startswith(".ic") or re.search(r"\buic\b", line)]


def run_deck(*arguments, path=None):
    extra = {"PATH": path} if path else {}
    result = subprocess.run([str(RUN_DECK), *arguments], env=environment(**extra), capture_output=True,
                            text=True)
    return result.returncode, result.stdout, result.stderr


def check_standin_run(bench, names):
    code, out, err = run_deck(bench, "typical", "0.9", str(STANDIN))
    assert code == 0, out + err
    figures = spice_output.read_figures(out, names)
    print("    " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


def test_run_deck_loop_on_the_standin():
    figures = check_standin_run("loop", ["gain_fs", "mag_fs", "phase_fs_deg", "gain_fs_boost"])
    close(figures["gain_fs"], small_signal.in_phase_gain(figures["mag_fs"], figures["phase_fs_deg"]), 1e-6)


def test_run_deck_negres_on_the_standin():
    figures = check_standin_run("negres", ["rneg_x1_kohm", "xneg_x1_kohm", "rneg_x2_kohm", "xneg_x2_kohm",
                                           "pull_est_ppm"])
    reactance = (figures["xneg_x1_kohm"] + figures["xneg_x2_kohm"]) / 2 * 1e3
    close(figures["pull_est_ppm"], small_signal.pulling_ppm(reactance, FS, C1), 1e-6)


def test_run_deck_roots_on_the_standin():
    figures = check_standin_run("roots", ["sigma_pred_per_s", "f_pred_ppm", "sigma_pred_boost_per_s",
                                          "f_pred_boost_ppm", "tau_pred_ms", "tau_pred_boost_ms",
                                          "mode_phase_deg"])
    close(figures["tau_pred_ms"], 1e3 / figures["sigma_pred_per_s"], 1e-6)
    close(figures["tau_pred_boost_ms"], 1e3 / figures["sigma_pred_boost_per_s"], 1e-6)


def test_run_deck_prints_a_decaying_mode():
    # At 0.5 V the stand-in's crystal modes decay, so the rate is negative and no time constant exists
    code, out, err = run_deck("roots", "typical", "0.5", str(STANDIN))
    assert code == 0, err
    rate = float(out.split("sigma_pred_per_s = ")[1].split()[0])
    assert rate < 0
    assert "tau_pred_ms" not in out
    assert "no tau_pred_ms" in err


def test_run_deck_fails_on_a_missing_netlist():
    code, out, err = run_deck("loop", "typical", "0.9", str(WORK / "absent.spice"))
    assert code != 0 and "no cell netlist" in err


def test_run_deck_fails_on_an_ngspice_error():
    broken = fresh("broken") / "xtal32k_broken.spice"
    broken.write_text(STANDIN.read_text().replace(".ends xtal32k", "Xmissing xin1 VSS missing_cell\n.ends xtal32k"))
    code, out, err = run_deck("loop", "typical", "0.9", str(broken))
    assert code != 0, out


def test_run_deck_fails_on_an_operating_point_not_solved_at_dc():
    floating = fresh("floating") / "xtal32k_floating.spice"
    floating.write_text(STANDIN.read_text().replace(".ends xtal32k", "Cfloating floating VSS 1p\n.ends xtal32k"))
    code, out, err = run_deck("loop", "typical", "0.9", str(floating))
    assert code != 0 and "gain_fs" not in out, out


def test_run_deck_fails_on_an_unknown_corner_or_bench():
    assert run_deck("loop", "lukewarm", "0.9", str(STANDIN))[0] != 0
    assert run_deck("steadyish", "typical", "0.9", str(STANDIN))[0] != 0
    assert run_deck("loop", "typical", "0.9V", str(STANDIN))[0] != 0


def test_run_deck_runs_a_named_variant_of_a_testbench():
    variant = fresh("variant") / "tb_loop_copy.spice"
    variant.write_text(bench_deck("loop"))
    result = subprocess.run([str(RUN_DECK), "loop", "typical", "0.9", str(STANDIN)],
                            env=environment(RUN_DECK_TESTBENCH=str(variant)), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "runs" / "loop-tb_loop_copy-typical-0.9-xtal32k_standin" / "post.log").is_file()
    spice_output.read_figures(result.stdout, ["gain_fs"])


def test_run_deck_fails_on_a_missing_variant_testbench():
    result = subprocess.run([str(RUN_DECK), "loop", "typical", "0.9", str(STANDIN)],
                            env=environment(RUN_DECK_TESTBENCH=str(WORK / "absent_tb.spice")),
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no testbench" in result.stderr


def test_run_deck_fails_without_ngspice():
    code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), path="/usr/bin:/bin")
    assert code != 0 and "ngspice not found" in err


# Operating point of the real cell

def real_netlist():
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "netlist" / "xtal32k.spice"


def check_direct_operating_point(netlist, corner, vdd):
    for bench in BENCHES:
        code, out, err = run_deck(bench, corner, vdd, str(netlist))
        assert code == 0, f"{bench} at {corner} {vdd} V: {err[-1500:]}"
        log = (ROOT / "build" / "runs" / f"{bench}-{corner}-{vdd}-xtal32k" / "ngspice.log").read_text().lower()
        for trouble in ("gmin stepping", "source stepping", "singular matrix", "transient op"):
            assert trouble not in log, f"{bench} at {corner} {vdd} V: ngspice log mentions {trouble}"
    print(f"    {corner} {vdd} V: every operating point solved by Newton alone")


def test_run_deck_solves_the_operating_point_directly_at_0p9_volt():
    check_direct_operating_point(real_netlist(), "typical", "0.9")


def test_run_deck_solves_the_operating_point_directly_at_every_corner():
    netlist = real_netlist()
    for corner in bench_config.read_corners():
        for vdd in ("0.75", "0.9", "1.0"):
            check_direct_operating_point(netlist, corner, vdd)


def test_run_deck_rejects_gmin_stepping():
    # The stand-in without its operating-point guess needs gmin stepping at the first Newton step
    bare = fresh("bare") / "xtal32k_bare.spice"
    bare.write_text("\n".join(line for line in STANDIN.read_text().splitlines() if not line.startswith(".nodeset")))
    code, out, err = run_deck("loop", "typical", "0.9", str(bare))
    assert code != 0 and "gmin stepping" in err and "gain_fs" not in out, out + err


# Run folder, kit and figures

def test_run_deck_keeps_the_run_folder_on_a_wrong_kit():
    folder = ROOT / "build" / "runs" / "loop-typical-0.9-xtal32k_standin"
    folder.mkdir(parents=True, exist_ok=True)
    marker = folder / "earlier_run.txt"
    marker.write_text("kept\n")
    nokit = fresh("nokit")
    result = subprocess.run([str(RUN_DECK), "loop", "typical", "0.9", str(STANDIN)],
                            env=environment(PDK_ROOT=str(nokit)), capture_output=True, text=True)
    assert result.returncode != 0 and "holds no ihp-sg13g2" in result.stderr, result.stderr
    assert marker.is_file(), "a wrong PDK_ROOT removed the earlier run folder"


def test_netlist_keeps_the_netlist_on_a_wrong_kit():
    bench_deck("loop")
    deck = ROOT / "build" / "netlist" / "tb_loop.spice"
    before = deck.read_text()
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "tb_loop"],
                            env=environment(PDK_ROOT=str(fresh("nokit_netlist"))), capture_output=True, text=True)
    assert result.returncode != 0 and "holds no ihp-sg13g2" in result.stderr, result.stderr
    assert deck.is_file() and deck.read_text() == before, "a wrong PDK_ROOT removed the netlist"


def spice_output_cli(text, names):
    path = fresh("figures_cli") / "figures.log"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "spice_output.py"), str(path), *names],
                          capture_output=True, text=True)


def test_figure_printer_prints_nothing_on_a_bad_log():
    good = "gain_fs = 3.5\nmag_fs = 4\n"
    result = spice_output_cli(good, ["gain_fs", "mag_fs"])
    assert result.returncode == 0 and "gain_fs = 3.5" in result.stdout
    for text in (good.replace("mag_fs = 4\n", ""), good.replace("4", "4x"), good + "gain_fs = 3.6\n"):
        result = spice_output_cli(text, ["gain_fs", "mag_fs"])
        assert result.returncode == 1 and not result.stdout.strip(), result.stdout
        assert result.stderr.strip()


def tree_copy(name):
    """Return a copy of the parts of the project that run_deck reads."""
    tree = fresh(name)
    for folder in ("benches", "scripts", "xschem", "models", "signoff"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tree


def run_tree_deck(tree, *arguments):
    result = subprocess.run([str(tree / "benches" / "run_deck.sh"), *arguments], env=environment(),
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_run_deck_prints_nothing_when_the_post_script_fails():
    tree = tree_copy("post_fails")
    patch = ROOT / "tests" / "cases" / "post_fails_after_figures.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, out, err = run_tree_deck(tree, "loop", "typical", "0.9", str(STANDIN))
    assert code != 0 and "post script exited with 1" in err, err
    assert "gain_fs" not in out, out


def test_run_deck_follows_the_corner_temperature_of_the_limits():
    tree = tree_copy("corner_copy")
    limits = tree / "signoff" / "xtal32k.limits.toml"
    text = limits.read_text()
    assert text.count("temp = 27\n") == 1
    limits.write_text(text.replace("temp = 27\n", "temp = 35\n"))
    code, out, err = run_tree_deck(tree, "loop", "typical", "0.9", str(STANDIN))
    assert code == 0, err
    run = tree / "build" / "runs" / "loop-typical-0.9-xtal32k_standin"
    assert ".temp 35\n" in (run / "deck.spice").read_text()
    assert "TEMP = 35.000000" in (run / "ngspice.log").read_text()
    code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN))
    assert code == 0, err
    assert ".temp 27\n" in (ROOT / "build" / "runs" / "loop-typical-0.9-xtal32k_standin" / "deck.spice").read_text()


def test_run_deck_fails_on_a_corner_without_a_temperature():
    tree = tree_copy("corner_broken")
    limits = tree / "signoff" / "xtal32k.limits.toml"
    limits.write_text(limits.read_text().replace("temp = 27\n", ""))
    code, out, err = run_tree_deck(tree, "loop", "typical", "0.9", str(STANDIN))
    assert code != 0 and "no numeric temp" in err and "gain_fs" not in out, err


def test_run_deck_passes_and_checks_parameters():
    code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), "board=2p")
    assert code == 0, err
    deck = ROOT / "build" / "runs" / "loop-typical-0.9-xtal32k_standin-board2p" / "deck.spice"
    assert ".param board = 2p\n" in deck.read_text()
    for setting in ("board=2 p", "2p=board", "board=", "Board=2p"):
        code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), setting)
        assert code != 0 and "NAME=NUMBER" in err and "gain_fs" not in out, setting
