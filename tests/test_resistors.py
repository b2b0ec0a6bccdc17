# Resistor value tests: each netlisted resistor of xtal32k against its value

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import xtal32k_sch  # noqa: E402

WORK = ROOT / "build" / "tests" / "resistors"
NETLIST = ROOT / "build" / "netlist" / "xtal32k.spice"
TOLERANCE = 0.01
KINDS = ("rhigh", "rppd")
LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (rhigh|rppd) (.*)$")


class ResistorError(Exception):
    pass


def parse_resistors(text):
    """Return {name: (kind, w_um, l_um)} of every rhigh and rppd line of a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 5 or not line.startswith("X") or not any(word in KINDS for word in words):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ResistorError(f"unparsed resistor line '{line}'")
        name, kind, rest = match.group(1), match.group(5), match.group(6)
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", rest))
        if set(sizes) != {"w", "l"}:
            raise ResistorError(f"resistor line '{line}' has no w and l in um")
        if name in found:
            raise ResistorError(f"resistor {name} appears twice")
        found[name] = (kind, float(sizes["w"]), float(sizes["l"]))
    if not found:
        raise ResistorError("no rhigh or rppd line in the netlist")
    return found


def compare(measured, targets, tolerance=TOLERANCE):
    """Return the faults of measured {name: ohm} against targets {name: ohm}; both must name the same set."""
    faults = []
    for name in sorted(set(targets) | set(measured)):
        if name not in measured:
            faults.append(f"{name}: not in the netlist")
        elif name not in targets:
            faults.append(f"{name}: no value in the schematic table")
        elif not targets[name] > 0:
            faults.append(f"{name}: value {targets[name]} is not positive")
        elif abs(measured[name] / targets[name] - 1) > tolerance:
            faults.append(f"{name}: {measured[name]:.6g} ohm against {targets[name]:.6g} ohm")
    return faults


def resistances(calls, work, includes=()):
    """Return {name: ohm} at res_typ and 27 C of each call, the text after its plus, minus and bulk nodes."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    work.mkdir(parents=True, exist_ok=True)
    names = sorted(calls)
    lines = ["* resistor values at res_typ and 27 C", f".lib {models / 'models' / 'cornerRES.lib'} res_typ",
             ".temp 27", "Vtest a 0 dc 0.1"] + [f".include {path}" for path in includes]
    for k, name in enumerate(names):
        lines += [f"V{k} a n{k} dc 0", f"X{k} n{k} 0 0 {calls[name]}"]
    lines += [".control", "op"] + [f"print 0.1/i(v{k})" for k in range(len(names))] + [".endc", ".end", ""]
    (work / "deck.spice").write_text("\n".join(lines))
    (work / ".spiceinit").write_text((models / ".spiceinit").read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    values = re.findall(r"^0\.1/i\(v(\d+)\) = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(values) != len(names):
        raise ResistorError(f"ngspice gave {len(values)} of {len(names)} values:\n{result.stdout[-1500:]}")
    return {names[int(k)]: float(value) for k, value in values}


def simulate(resistors):
    """Return {name: ohm} of each resistor at res_typ and 27 C, from the kit's models in ngspice."""
    calls = {name: f"{kind} w={width}u l={length}u m=1 b=0" for name, (kind, width, length) in resistors.items()}
    return resistances(calls, WORK)


def table_targets():
    return {name: ohm for name, _, _, _, _, _, ohm in xtal32k_sch.RES}


def test_each_netlisted_resistor_has_its_value_at_res_typ():
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    resistors = parse_resistors(NETLIST.read_text())
    faults = compare(simulate(resistors), table_targets())
    assert not faults, "\n".join(faults)


def test_the_sheet_values_give_a_factor_two_check():
    # 16 MOhm of rhigh is about 4.9 mm of 0.5 um line at 1,360 ohm a square on
    # 0.42 um of effective width; 150 kOhm of rppd about 295 um at 260 ohm a
    # square on 0.512 um. A hand figure within 2 % of each leg of the table.
    assert abs(xtal32k_sch.FEEDBACK_LEG_UM * 1360 / 0.42 / xtal32k_sch.FEEDBACK_LEG_OHM - 1) < 0.02
    assert abs(xtal32k_sch.LOAD_LEG_UM * 260 / 0.512 / xtal32k_sch.LOAD_LEG_OHM - 1) < 0.02


def test_a_leg_just_past_the_tolerance_fails_in_both_senses():
    targets = {"RA": 150e3, "RB": 4e6}
    assert compare({"RA": 150e3 * 1.009, "RB": 4e6 * 0.991}, targets) == []
    assert len(compare({"RA": 150e3 * 1.011, "RB": 4e6}, targets)) == 1
    assert len(compare({"RA": 150e3, "RB": 4e6 * 0.989}, targets)) == 1


def test_a_resistor_missing_on_either_side_fails():
    assert compare({"RA": 1.0}, {"RA": 1.0, "RB": 2.0}) == ["RB: not in the netlist"]
    assert compare({"RA": 1.0, "RB": 2.0}, {"RA": 1.0}) == ["RB: no value in the schematic table"]


def test_garbled_or_empty_netlists_fail():
    for text in ("XR1 a b VSS rppd w=0.5u\n", "XR1 a b VSS rppd w=0.5u l=1u\nXR1 a b VSS rppd w=0.5u l=1u\n",
                 "* nothing here\n", "XR1 a b rppd w=0.5u l=1u\n"):
        try:
            parse_resistors(text)
        except ResistorError:
            continue
        raise AssertionError(f"parsed '{text.strip()}'")


def test_a_netlisted_line_is_read():
    parsed = parse_resistors("XRIN0 xin1 rin_1 VSS rppd w=0.5u l=295.1u m=1 b=0\n")
    assert parsed == {"RIN0": ("rppd", 0.5, 295.1)}
