# Planted cases through the own layout checks

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "tests" / "cases"
MAKE_CASES = ROOT / "tests" / "cases" / "make_cases.py"
SCRIPTS = {
    "kit": ROOT / "checks" / "kit_rules.py",
    "ring": ROOT / "checks" / "guard_rings.py",
}
PROBES = ROOT / "build" / "tests" / "probes"
PROBE_SCRIPTS = {
    "exit_two": "import sys\nsys.exit(2)\n",
    "uncaught_error": "raise RuntimeError('probe')\n",
}
WORKERS = 2
TOLERANCE = 0.0015

VIOLATION = re.compile(r"^(\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: (.*)$")
WORST = re.compile(r"^\w+: (\S+) checked, \d+ violations?, worst ([\d.]+) um$")
NUMBER = re.compile(r"(\d+\.\d+) um")


class Expect:
    def __init__(self, name, script, case=None, exit=0, found=(), worst=None, at=(), top=None):
        self.name = name
        self.script = script
        self.case = case or name
        self.exit = exit
        self.found = list(found)
        self.worst = worst or {}
        self.at = list(at)
        self.top = top


def each(rules, value):
    return [(rule, value) for rule in rules]


UPPER_E = ("M2.e", "M3.e", "M4.e", "M5.e")
ALL_F = ("M1.f", "M2.f", "M3.f", "M4.f", "M5.f")

EXPECTED = [
    # LU.b
    Expect("lu_distance_19p9", "kit"),
    Expect("lu_distance_20p1", "kit", exit=1, found=[("LU.b", 20.1)]),
    Expect("lu_diagonal_19p8", "kit"),
    Expect("lu_diagonal_20p2", "kit", exit=1, found=[("LU.b", 20.223)]),
    Expect("lu_nearest_tie_first", "kit", exit=1, found=[("LU.b", 20.1)]),
    Expect("lu_nearest_tie_second", "kit", exit=1, found=[("LU.b", 20.1)]),
    Expect("lu_worst_first", "kit", exit=1, found=[("LU.b", 20.1), ("LU.b", 20.5)], worst={"LU.b": 20.5}),
    Expect("lu_worst_second", "kit", exit=1, found=[("LU.b", 20.1), ("LU.b", 20.5)], worst={"LU.b": 20.5}),
    Expect("lu_tie_without_contact", "kit", exit=1, found=[("LU.b", 45.0)]),
    Expect("lu_no_tie", "kit", exit=1, found=[("LU.b", None)]),
    Expect("lu_nwell_and_pplus_ignored", "kit"),
    Expect("lu_gate_at_far_end", "kit"),

    # M1.e
    Expect("m1e_space_0p22", "kit"),
    Expect("m1e_space_0p21", "kit", exit=1, found=[("M1.e", 0.21)]),
    Expect("m1e_run_0p99", "kit"),
    Expect("m1e_run_1p01", "kit", exit=1, found=[("M1.e", 0.21)]),
    Expect("m1e_width_0p30", "kit"),
    Expect("m1e_width_0p31", "kit", exit=1, found=[("M1.e", 0.21)]),
    Expect("m1e_both_wide_0p21", "kit", exit=1, found=[("M1.e", 0.21)]),
    Expect("m1e_two_gaps_worst_first", "kit", exit=1, found=[("M1.e", 0.20), ("M1.e", 0.21)], worst={"M1.e": 0.20}),
    Expect("m1e_two_gaps_worst_second", "kit", exit=1, found=[("M1.e", 0.20), ("M1.e", 0.21)], worst={"M1.e": 0.20}),
    Expect("m1e_step_worst_first", "kit", exit=1, found=[("M1.e", 0.20)], worst={"M1.e": 0.20}),
    Expect("m1e_step_worst_second", "kit", exit=1, found=[("M1.e", 0.20)], worst={"M1.e": 0.20}),

    # Mn.e
    Expect("mne_space_0p24", "kit"),
    Expect("mne_space_0p23", "kit", exit=1, found=each(UPPER_E, 0.23)),
    Expect("mne_width_0p39", "kit"),
    Expect("mne_width_0p40", "kit", exit=1, found=each(UPPER_E, 0.23)),
    Expect("mne_run_0p99", "kit"),
    Expect("mne_run_1p01", "kit", exit=1, found=each(UPPER_E, 0.23)),

    # Mn.f
    Expect("mnf_space_0p60", "kit"),
    Expect("mnf_space_0p59", "kit", exit=1, found=each(ALL_F, 0.59)),
    Expect("mnf_run_9p9", "kit"),
    Expect("mnf_width_9p9", "kit"),

    # TM2.bR
    Expect("tm2_space_5p0", "kit"),
    Expect("tm2_space_4p9", "kit", exit=1, found=[("TM2.bR", 4.9)]),
    Expect("tm2_run_49p9", "kit"),
    Expect("tm2_width_5p0", "kit"),

    # Input errors of kit_rules
    Expect("kit_missing_file", "kit", case="missing", exit=2),
    Expect("kit_empty_file", "kit", case="empty", exit=2),
    Expect("kit_garbled_file", "kit", case="garbled", exit=2),
    Expect("kit_not_gds", "kit", case="not_gds", exit=2),
    Expect("kit_two_top_cells", "kit", case="two_top_cells", exit=2),
    Expect("kit_top_given", "kit", case="two_top_cells", top="second_top"),
    Expect("kit_top_not_found", "kit", case="two_top_cells", exit=2, top="no_such_cell"),
    Expect("kit_nothing_to_check", "kit", case="nothing_to_check", exit=2),

    # Guard rings
    Expect("gr_nfet_ptap_ring", "ring"),
    Expect("gr_nfet_ring_gap", "ring", exit=1, found=[("GR.nmos", None)]),
    Expect("gr_nfet_ntap_ring", "ring", exit=1, found=[("GR.nmos", None)]),
    Expect("gr_pfet_ntap_ring", "ring"),
    Expect("gr_pfet_no_ring", "ring", exit=1, found=[("GR.pmos", None)]),
    Expect("gr_pfet_ptap_ring", "ring", exit=1, found=[("GR.pmos", None)]),
    Expect("gr_enclosed_first", "ring", exit=1, found=[("GR.nmos", None)], at=[(23.0, 2.5)]),
    Expect("gr_enclosed_second", "ring", exit=1, found=[("GR.nmos", None)], at=[(3.0, 2.5)]),
    Expect("gr_inverter_pair", "ring"),
    Expect("gr_inverter_pair_no_ptap", "ring", exit=1, found=[("GR.nmos", None)], at=[(3.0, 2.5)]),
    Expect("gr_gate_across_nwell", "ring", exit=1, found=[("GR.unknown", None)]),
    Expect("gr_no_device", "ring", exit=2),

    # Input errors of guard_rings
    Expect("gr_missing_file", "ring", case="missing", exit=2),
    Expect("gr_empty_file", "ring", case="empty", exit=2),
    Expect("gr_garbled_file", "ring", case="garbled", exit=2),
    Expect("gr_two_top_cells", "ring", case="two_top_cells", exit=2),
    Expect("gr_top_given", "ring", case="two_top_cells", top="two_top_cells"),
]

_commands = {}
_runs = {}
_setup_error = []
_pool = ThreadPoolExecutor(max_workers=WORKERS)


def check_command(expect, klayout):
    command = [klayout, "-zz", "-r", str(SCRIPTS[expect.script]),
               "-rd", f"gds={CASES / (expect.case + '.gds')}"]
    if expect.top:
        command += ["-rd", f"top={expect.top}"]
    return command


def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def prepare():
    """Build the cases and the command of every run, once."""
    if _commands or _setup_error:
        return
    klayout = shutil.which("klayout")
    if klayout is None:
        _setup_error.append("klayout not found on PATH")
        return

    # Write planted cases
    built = subprocess.run([sys.executable, str(MAKE_CASES), str(CASES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        _setup_error.append(f"make_cases.py exit {built.returncode}: {built.stdout}{built.stderr}")
        return
    print(f"  {built.stdout.strip()}")

    # Write the exit code probes
    PROBES.mkdir(parents=True, exist_ok=True)
    for name, text in PROBE_SCRIPTS.items():
        (PROBES / f"{name}.py").write_text(text)
        _commands[name] = [klayout, "-zz", "-r", str(PROBES / f"{name}.py")]
    for expect in EXPECTED:
        _commands[expect.name] = check_command(expect, klayout)


def result(name):
    """Run one job and start the next, so that two KLayout jobs are in flight."""
    prepare()
    assert not _setup_error, _setup_error[0]
    names = list(_commands)
    following = names[names.index(name) + 1:names.index(name) + WORKERS]
    for job in [name] + following:
        if job not in _runs:
            _runs[job] = _pool.submit(run, _commands[job])
    return _runs[name].result()


def judge(expect):
    code, output = result(expect.name)
    assert code is not None, output
    shown = "\n".join(output.strip().splitlines()[-8:])
    assert code == expect.exit, f"exit {code}, expected {expect.exit}\n{shown}"

    # Compare reported violations
    lines = output.splitlines()
    found = []
    for line in lines:
        match = VIOLATION.match(line)
        if match:
            number = NUMBER.search(match.group(4))
            value = float(number.group(1)) if number else None
            found.append((match.group(1), float(match.group(2)), float(match.group(3)), value))
    assert sorted(rule for rule, *_ in found) == sorted(rule for rule, _ in expect.found), \
        f"rules {[rule for rule, *_ in found]}, expected {[rule for rule, _ in expect.found]}\n{shown}"
    for rule in {rule for rule, _ in expect.found}:
        wanted = sorted(value for name, value in expect.found if name == rule and value is not None)
        if wanted:
            measured = sorted(value for name, _, _, value in found if name == rule)
            assert len(measured) == len(wanted) and all(
                abs(a - b) <= TOLERANCE for a, b in zip(measured, wanted)), \
                f"{rule} measured {measured}, expected {wanted}"
    for x, y in expect.at:
        assert any(abs(x - fx) < 0.01 and abs(y - fy) < 0.01 for _, fx, fy, _ in found), \
            f"no violation at ({x}, {y}) um\n{shown}"

    # Compare the worst value of each rule
    worst = {}
    for line in lines:
        match = WORST.match(line)
        if match:
            worst[match.group(1)] = float(match.group(2))
    for rule, value in expect.worst.items():
        assert rule in worst and abs(worst[rule] - value) <= TOLERANCE, \
            f"worst {rule} {worst.get(rule)}, expected {value}"

    # Check the verdict line
    verdict = {0: ": PASS,", 1: ": FAIL,", 2: ": error:"}[expect.exit]
    assert any(verdict in line for line in lines), f"no line with '{verdict}'\n{shown}"


# KLayout must hand sys.exit(2) through, because the checks rely on it.
def test_klayout_passes_exit_code():
    code, output = result("exit_two")
    assert code == 2, f"sys.exit(2) gave exit {code}\n{output}"


# An uncaught exception gives 1, the code of a violation, so the checks map it to 2.
def test_klayout_uncaught_exception_fails():
    code, output = result("uncaught_error")
    assert code not in (None, 0), f"uncaught exception gave exit {code}\n{output}"


def define(expect):
    def test():
        judge(expect)
    test.__name__ = f"test_{expect.name}"
    test.__qualname__ = test.__name__
    return test


for _expect in EXPECTED:
    globals()[f"test_{_expect.name}"] = define(_expect)
