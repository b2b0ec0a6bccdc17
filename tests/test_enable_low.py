# Operating point of xtal32k with EN low

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402
import spice_output  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
WORK = ROOT / "build" / "tests" / "enable_low"
NETLIST = ROOT / "build" / "netlist" / "xtal32k.spice"
HOLD_AT_VDD = ROOT / "tests" / "cases" / "tail_hold_at_vdd.patch"

# With EN low the cell draws leakage only. No limit of the specification
# covers this state yet, so the test holds the present figure (43.7 nA at
# fast_hot 1.0 V) below 45 nA, far below the microamps of a node that fights
# a pull-down.
LEAKAGE_A = 45e-9
LOW_V = 10e-3
NODES = ["xout1", "xout2", "xin1", "xin2", "clk", "xdut.vtail", "xdut.cmp_tail"]


def netlist():
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST


def operating_point(folder, cell, corner, vdd, enable, boost, expressions, pins_low=False):
    """Return {expression: value} of the cell's operating point at EN and BOOST given as fractions of VDD.

    The operating point must be solved by Newton alone. With pins_low the
    crystal pins start at VSS, where EN low holds them.
    """
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = bench_config.header_lines(bench_config.read_corners()[corner], vdd, KIT / "models")
    deck = "\n".join(header + [
        f".include {ROOT}/models/crystal.spice",
        f".include {ROOT}/models/pin_load.spice",
        f".include {cell}",
        "Vsupply vdd 0 dc {vdd}",
        f"Ven en 0 dc {{{enable}*vdd}}",
        f"Vboost boost 0 dc {{{boost}*vdd}}",
        "Cclk clk 0 20f",
        "Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k",
        *[f"Xload_{pin} {pin} vdd 0 pin_load" for pin in ("xin1", "xout1", "xin2", "xout2")],
        *([".nodeset v(xin1)=0 v(xout1)=0 v(xin2)=0 v(xout2)=0"] if pins_low else []),
        ".control",
        "op",
        *[f"print {expression}" for expression in expressions],
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-1500:]
    assert not re.search(r"singular matrix|gmin stepping|source stepping", log, re.IGNORECASE), log[-1500:]
    values = {}
    for expression in expressions:
        match = re.search(rf"^{re.escape(expression)} = (\S+)$", log, re.MULTILINE)
        assert match, f"{expression} not printed: {log[-800:]}"
        values[expression] = float(match.group(1))
    return values


def disabled_point(cell, corner, vdd, name):
    """Return the supply current and node voltages of the cell with EN low."""
    values = operating_point(WORK / name, cell, corner, vdd, 0, 0,
                             ["-i(vsupply)"] + [f"v({node})" for node in NODES], pins_low=True)
    return values["-i(vsupply)"], {node: values[f"v({node})"] for node in NODES}


def test_every_node_is_held_and_only_leakage_flows_at_every_corner():
    cell = netlist()
    for corner in bench_config.read_corners():
        for vdd in ("0.75", "1.0"):
            current, levels = disabled_point(cell, corner, vdd, f"{corner}-{vdd}")
            print(f"    {corner} {vdd} V: {current * 1e9:.3g} nA, vtail {levels['xdut.vtail'] * 1e3:.3g} mV, "
                  f"cmp_tail {levels['xdut.cmp_tail'] * 1e3:.3g} mV")
            assert current < LEAKAGE_A, f"{corner} {vdd} V: {current * 1e9:.4g} nA with EN low"
            high = {node: level for node, level in levels.items() if abs(level) > LOW_V}
            assert not high, f"{corner} {vdd} V: nodes not held at VSS: {high}"


def test_tails_held_at_vdd_draw_more_than_leakage():
    folder = WORK / "hold_at_vdd"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(netlist(), folder / "xtal32k.spice")
    result = subprocess.run(["patch", "--fuzz=0", "-p1", "-i", str(HOLD_AT_VDD)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    current, levels = disabled_point(folder / "xtal32k.spice", "typical", "1.0", "hold_at_vdd_run")
    print(f"    tails held at VDD, typical 1.0 V: {current * 1e6:.3g} uA, xout1 {levels['xout1'] * 1e3:.3g} mV")
    assert current > LEAKAGE_A


def loop_gain(cell):
    result = subprocess.run([str(ROOT / "benches" / "run_deck.sh"), "loop", "fast_hot", "0.75", str(cell)],
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-1500:]
    return spice_output.read_figures(result.stdout, ["gain_fs"])["gain_fs"]


def test_the_holds_leave_the_loop_gain_at_fast_hot():
    # The holds leak out of the tails while the cell runs, and at fast_hot
    # 0.75 V the loop gain has the least margin
    folder = WORK / "without_holds"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = netlist().read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("XMNTOFF ", "XMNCTOFF "))]
    assert len(lines) - len(kept) == 2, "the netlist no longer holds MNTOFF and MNCTOFF"
    (folder / "xtal32k_without_holds.spice").write_text("\n".join(kept) + "\n")
    drawn = loop_gain(NETLIST)
    bare = loop_gain(folder / "xtal32k_without_holds.spice")
    print(f"    fast_hot 0.75 V: gain_fs {drawn:.4f} with the holds, {bare:.4f} without")
    assert abs(drawn / bare - 1) < 1e-3
