# Settings of run_deck.sh

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402
import spice_output  # noqa: E402
from test_benches import environment  # noqa: E402

WORK = ROOT / "build" / "tests" / "settings"
STANDIN = ROOT / "tests" / "cases" / "xtal32k_standin.spice"
RUN_DECK = ROOT / "benches" / "run_deck.sh"

# Each bench with one changed crystal value, the figure that must move and
# the ratio expected of it. L1 follows C1, so a doubled C1 halves L1 and
# doubles every growth rate and pull that the motional arm sets, while the
# circuit at fs stays the same. None asks only for a move of more than 1e-4.
CHANGES = [
    ("loop", "xtal_c0=2.6p", "phase_fs_deg", None),
    ("negres", "xtal_c1=7e-15", "pull_est_ppm", 2.0),
    ("roots", "xtal_c1=7e-15", "sigma_pred_per_s", 2.0),
    ("modes", "xtal_c1=7e-15", "crystal_sigma_per_s", 2.0),
    ("rcmode", "xtal_c0=1.1p", "rc_sigma_per_s", None),
    ("steady", "xtal_c1=7e-15", "pull_ppm", 2.0),
]
BOARD = ("loop", "board=2p", "gain_fs")


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_deck(*arguments):
    result = subprocess.run([str(RUN_DECK), *arguments], env=environment(), capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figure(bench, name, *settings):
    code, out, err = run_deck(bench, "typical", "0.9", *settings)
    assert code == 0, f"{bench} {' '.join(settings)}: {err[-1500:]}"
    return spice_output.read_figures(out, [name])[name]


# Check of a deck's parameters

DECK = """* settings case
.param used_top = 1
.param used_chain = {used_top * 2}
.param unused_top = 3
.param only_hidden = 1
.param only_unplaced = 1
.subckt placed a b hidden=2
R1 a b {used_chain * hidden}
C1 a b {only_hidden * 0 + hidden}
.ends placed
.subckt unplaced a b
R1 a b {only_unplaced}
.ends unplaced
X1 1 0 placed
V1 1 0 1
.control
let only_control = 1
.endc
.end
"""


def settings_case(text=DECK):
    path = fresh("case") / "deck.spice"
    path.write_text(text)
    return path


def test_a_parameter_that_an_expression_names_is_accepted():
    assert bench_config.refused_settings(settings_case(), ["used_top", "used_chain"]) == []


def test_a_parameter_that_nothing_names_is_refused():
    messages = bench_config.refused_settings(settings_case(), ["unused_top"])
    assert len(messages) == 1 and "unused_top" in messages[0], messages


def test_a_parameter_of_an_unplaced_subcircuit_is_refused():
    messages = bench_config.refused_settings(settings_case(), ["only_unplaced"])
    assert len(messages) == 1 and "only_unplaced" in messages[0], messages


def test_a_subcircuit_parameter_is_refused_as_a_global_setting():
    messages = bench_config.refused_settings(settings_case(), ["hidden"])
    assert len(messages) == 1 and "subcircuit" in messages[0], messages


def test_a_global_hidden_by_a_subcircuit_parameter_is_refused():
    text = DECK.replace("{only_hidden * 0 + hidden}", "{only_hidden}").replace("hidden=2", "hidden=2 only_hidden=1")
    messages = bench_config.refused_settings(settings_case(text), ["only_hidden"])
    assert len(messages) == 1 and "only_hidden" in messages[0], messages


def test_the_supply_is_refused_as_a_setting():
    messages = bench_config.refused_settings(settings_case(), ["vdd"])
    assert len(messages) == 1 and "VDD argument" in messages[0], messages


def test_each_refused_setting_is_named_in_either_order():
    for names in (["unused_top", "used_top", "hidden"], ["hidden", "used_top", "unused_top"]):
        messages = bench_config.refused_settings(settings_case(), names)
        assert len(messages) == 2, messages
        assert any("unused_top" in message for message in messages) and any("hidden" in message for message in messages)


def test_a_missing_deck_or_include_fails():
    for text in (None, DECK.replace("X1 1 0 placed", ".include absent.spice\nX1 1 0 placed"),
                 DECK.replace("X1 1 0 placed", ".include\nX1 1 0 placed")):
        path = WORK / "case" / "absent_deck.spice" if text is None else settings_case(text)
        try:
            bench_config.refused_settings(path, ["used_top"])
        except bench_config.ConfigError as error:
            print(f"    {error}")
            continue
        raise AssertionError(f"a deck with a missing file was read: {text and text[:40]}")


# Settings through run_deck.sh

def test_run_deck_refuses_a_setting_that_reaches_nothing():
    for setting, words in (("bogus=1", "bogus"), ("cboard=1p", "cboard"), ("vdd=1", "vdd")):
        code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), setting)
        assert code != 0 and words in err and "gain_fs" not in out, (setting, err)
    code, out, err = run_deck("steady", "typical", "0.9", str(STANDIN), "v0=5")
    assert code != 0 and "v0" in err and "mode_ok" not in out, err


def test_run_deck_refuses_a_garbled_setting():
    for setting in ("board=2 p", "board=", "=2p", "Board=2p", "board=2p;x"):
        code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), setting)
        assert code != 0 and "gain_fs" not in out, (setting, out)


def test_the_settings_stand_after_every_default():
    code, out, err = run_deck("loop", "typical", "0.9", str(STANDIN), "xtal_c0=1.1p", "board=2p")
    assert code == 0, err
    deck = (ROOT / "build" / "runs" / "loop-typical-0.9-xtal32k_standin-xtal_c01.1p-board2p" / "deck.spice")
    lines = [line.strip() for line in deck.read_text().splitlines()]
    assert lines[-1] == ".end" and lines.count(".end") == 1
    settings = [lines.index(".param xtal_c0 = 1.1p"), lines.index(".param board = 2p")]
    includes = [number for number, line in enumerate(lines) if line.startswith(".include")]
    assert min(settings) > max(includes), "a setting stands ahead of an include"


def test_a_changed_crystal_value_moves_each_bench():
    """Run each bench with and without its change, two runs at a time."""
    cases = [(bench, setting, name) for bench, setting, name, _ in CHANGES] + [(*BOARD[:2], BOARD[2])]
    runs = [(bench, name, ()) for bench, _, name in cases] + [(bench, name, (setting,)) for bench, setting, name in cases]
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(lambda run: figure(run[0], run[1], *run[2]), runs))
    half = len(cases)
    ratios = dict(zip([(bench, setting) for bench, setting, _ in cases], [None] * half))
    for k, (bench, setting, name) in enumerate(cases):
        before, after = values[k], values[half + k]
        print(f"    {bench} {setting}: {name} {before:.6g} -> {after:.6g}")
        assert abs(after - before) > 1e-4 * abs(before), f"{bench}: {setting} left {name} at {before:.6g}"
        ratios[(bench, setting)] = after / before
    for bench, setting, name, expected in CHANGES:
        if expected is not None:
            ratio = ratios[(bench, setting)]
            assert abs(ratio / expected - 1) < 0.05, f"{bench}: {name} moved {ratio:.4g} times, expected {expected}"
