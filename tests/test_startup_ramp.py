# Start-up of the reference from a supply ramp: the judgement and a cell without its start-up

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import startup_ramp  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "xtal32k.spice"
WORK = ROOT / "build" / "tests" / "startup_ramp"


def row(vbn, idd, op=1e-6):
    return {"vbn_end": vbn, "idd_end": idd, "idd_op": op, "t_on": 1e-6}


def test_a_running_reference_is_started():
    assert startup_ramp.judge(row(0.17, 1.0e-6)) == "started"


def test_vbn_just_below_and_above_its_level():
    assert startup_ramp.judge(row(0.049, 1.0e-6)).startswith("not started")
    assert startup_ramp.judge(row(0.051, 1.0e-6)) == "started"


def test_a_current_just_past_the_tolerance_either_way_is_not_settled():
    assert startup_ramp.judge(row(0.17, 1.09e-6)) == "started"
    assert startup_ramp.judge(row(0.17, 0.91e-6)) == "started"
    assert startup_ramp.judge(row(0.17, 1.11e-6)).startswith("not settled")
    assert startup_ramp.judge(row(0.17, 0.89e-6)).startswith("not settled")


def cell_variant(name, pattern, replacement):
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "xtal32k"], capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    text, count = re.subn(pattern, replacement, NETLIST.read_text(), flags=re.MULTILINE)
    assert count == 1
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.spice"
    path.write_text(text)
    return path


def test_a_reference_held_off_is_reported_and_the_drawn_one_starts():
    # MPOFF on VSS holds vbp at VDD, so the reference cannot run
    held = cell_variant("xtal32k_held_off", r"^XMPOFF vbp EN ", "XMPOFF vbp VSS ")
    off = startup_ramp.run_point(("typical", 1.0, 10, held))
    assert off["result"].startswith("not started"), off
    on = startup_ramp.run_point(("typical", 1.0, 10, NETLIST))
    assert on["result"] == "started", on


def test_a_cell_without_its_start_up_device_stays_off():
    bare = cell_variant("xtal32k_no_startup", r"^XMST3 .*\n", "")
    off = startup_ramp.run_point(("typical", 1.0, 10, bare))
    assert off["result"] != "started", off
