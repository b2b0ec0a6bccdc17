# Boost leg and load switches of xtal32k at slow_cold 0.75 V

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "xschem"))

import test_enable_low  # noqa: E402
import xtal32k_sch  # noqa: E402

WORK = ROOT / "build" / "tests" / "boost"

# each switch at most a tenth of the branch it closes
INPUT_BRANCH_OHM = xtal32k_sch.INPUT_LOAD_LEGS * xtal32k_sch.LOAD_LEG_OHM
BOOST_BRANCH_OHM = 2 * xtal32k_sch.BOOST_LEG_OHM
LEAST_HEADROOM_V = 0.1
FIGURES = {
    "mnri_gds": "@n.xdut.xmnri.nsg13_lv_nmos[gds]",
    "mnrd_gds": "@n.xdut.xmnrd.nsg13_lv_nmos[gds]",
    "tail": "@n.xdut.xmpt.nsg13_lv_pmos[ids]",
    "boost_tail": "@n.xdut.xmptb.nsg13_lv_pmos[ids]",
    "vtail": "v(xdut.vtail)",
}


def operating_point(boost, corner="slow_cold", vdd="0.75"):
    """Return the switch conductances, tail currents and tail node of the running cell, from Newton alone."""
    folder = WORK / f"{corner}-{vdd}-boost{boost}"
    values = test_enable_low.operating_point(folder, test_enable_low.netlist(), corner, vdd, 1, boost,
                                             list(FIGURES.values()))
    values = {name: values[expression] for name, expression in FIGURES.items()}
    values["headroom"] = float(vdd) - values["vtail"]
    return values


def test_each_load_switch_is_a_tenth_of_its_branch_where_it_is_on():
    run = operating_point(0)
    boost = operating_point(1)
    input_switch = 1 / run["mnri_gds"]
    boost_switch = 1 / boost["mnrd_gds"]
    print(f"    slow_cold 0.75 V: MNRI {input_switch / 1e3:.1f} kOhm in run mode against {INPUT_BRANCH_OHM / 1e3:.0f} kOhm, "
          f"MNRD {boost_switch / 1e3:.1f} kOhm in boost mode against {BOOST_BRANCH_OHM / 1e3:.0f} kOhm")
    assert input_switch <= INPUT_BRANCH_OHM / 10
    assert boost_switch <= BOOST_BRANCH_OHM / 10

    # Each is open in the other mode
    assert 1 / run["mnrd_gds"] > 100 * BOOST_BRANCH_OHM and 1 / boost["mnri_gds"] > 100 * INPUT_BRANCH_OHM


def test_the_tail_keeps_its_headroom_at_the_boosted_current():
    run = operating_point(0)
    boost = operating_point(1)
    ratio = (boost["tail"] + boost["boost_tail"]) / run["tail"]
    print(f"    slow_cold 0.75 V: headroom {run['headroom'] * 1e3:.1f} mV in run mode, {boost['headroom'] * 1e3:.1f} mV "
          f"in boost mode at {ratio:.3f} times the tail current")
    assert boost["headroom"] >= LEAST_HEADROOM_V
    assert run["boost_tail"] < 1e-3 * run["tail"]


def test_the_boost_halves_the_growth_time_constant_at_a_2pf_board():
    # The boost_growth row is judged at the default board of 1 pF; the stated board range reaches 2 pF
    result = subprocess.run([str(ROOT / "benches" / "run_deck.sh"), "growth", "slow_cold", "0.75", "board=2p"],
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-1500:]
    ratio = float(re.search(r"^tau_ratio = (\S+)$", result.stdout, re.MULTILINE).group(1))
    print(f"    slow_cold 0.75 V, 2 pF: tau_ratio {ratio:.3f}")
    assert ratio <= 0.5
