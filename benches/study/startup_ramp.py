#!/usr/bin/env python3
# Start-up of the bias reference from a supply ramp
#
# VDD ramps from 0 V to the supply in RAMP_US with EN tied to VDD and BOOST
# low, the stated crystals and pin loads on the pins. The reference has
# started when, at the end of the run, vbn is above STARTED_VBN and the
# average supply current over the last 50 us is within 10 % of the
# operating-point current of the cell. t_on is the time from the start of the
# ramp at which vbn crosses 90 % of its final value for the last time.
#
#   python3 benches/study/startup_ramp.py [--netlist PATH] [--workers N]

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study_runner  # noqa: E402  (puts benches/ on the path too)
import bench_config  # noqa: E402
from study_runner import OUT, ROOT, StudyError  # noqa: E402

POINTS = [(corner, vdd) for corner in ("typical", "slow_cold", "fast_hot") for vdd in (0.75, 1.0)]
RAMPS_US = [10, 200]
SETTLE_US = 300
STARTED_VBN = 0.05
CURRENT_TOLERANCE = 0.10


def deck(corner, vdd, ramp_us, netlist):
    corners = bench_config.read_corners()
    if corner not in corners:
        raise StudyError(f"unknown corner '{corner}'")
    header = "\n".join(bench_config.header_lines(corners[corner], vdd, study_runner.MODELS))
    end = ramp_us + SETTLE_US
    return f"""* supply ramp of {netlist.stem} at {corner}, {vdd} V in {ramp_us} us
{header}
.include {ROOT}/models/crystal.spice
.include {ROOT}/models/pin_load.spice
.include {netlist}
Vsupply vdd 0 pwl(0 0 {ramp_us}u {vdd})
Vboost boost 0 dc 0
Cclk clk 0 20f
Xdut vdd 0 vdd boost clk xin1 xout1 xin2 xout2 xtal32k
Xcrystal1 xout1 xin2 crystal
Xcrystal2 xout2 xin1 crystal
Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
tran 50n {end}u 0 50n uic
meas tran idd_avg avg i(vsupply) from={end - 50}u to={end}u
meas tran vbn_end find v(xdut.vbn) at={end}u
meas tran vbp_end find v(xdut.vbp) at={end}u
let level = vbn_end * 0.9
meas tran t_on when v(xdut.vbn)=$&level cross=last
let idd_end = -idd_avg
print idd_end vbn_end vbp_end t_on
.endc
.end
"""


def op_current(corner, vdd, netlist):
    """Return the operating-point supply current of the cell with the supply steady."""
    row = study_runner.run_op(corner, vdd, netlist)
    if row.get("error"):
        raise StudyError(row["error"])
    return row["idd"]


def judge(row):
    """Return 'started' or the reason why the reference did not start."""
    if row["vbn_end"] < STARTED_VBN:
        return f"not started: vbn {row['vbn_end'] * 1e3:.1f} mV at the end"
    if abs(row["idd_end"] / row["idd_op"] - 1) > CURRENT_TOLERANCE:
        return f"not settled: {row['idd_end'] * 1e9:.1f} nA against {row['idd_op'] * 1e9:.1f} nA at the operating point"
    return "started"


def run_point(case):
    corner, vdd, ramp_us, netlist = case
    row = {"corner": corner, "vdd": vdd, "ramp_us": ramp_us}
    folder = OUT / "startup_ramp" / f"{netlist.stem}-{corner}-{vdd}-{ramp_us}us"
    try:
        row["idd_op"] = op_current(corner, vdd, netlist)
        code, text = study_runner.run_ngspice(folder, deck(corner, vdd, ramp_us, netlist))
        if code != 0:
            raise StudyError(f"ngspice exited with {code}, see {folder / 'ngspice.log'}")
        row.update(study_runner.read_figures(folder / "ngspice.log", ["idd_end", "vbn_end", "vbp_end"]))
        # vbn may never cross the level when the reference stays off
        match = re.search(r"^t_on\s*=\s*(\S+)", text, re.MULTILINE)
        row["t_on"] = float(match.group(1)) if match else float("nan")
        row["result"] = judge(row)
    except StudyError as failure:
        row["result"] = f"failed: {failure}"
    return row


def main():
    parser = argparse.ArgumentParser(description="start-up of the reference from a supply ramp")
    parser.add_argument("--netlist", type=Path, default=study_runner.BASE_NETLIST)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("startup_ramp: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    if not arguments.netlist.is_file():
        print(f"startup_ramp: no {arguments.netlist}", file=sys.stderr)
        return 1
    netlist = arguments.netlist.resolve()
    cases = [(corner, vdd, ramp, netlist) for corner, vdd in POINTS for ramp in RAMPS_US]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_point, cases))
    print(f"{'corner':10} {'vdd':>5} {'ramp us':>8} {'t_on us':>8} {'idd nA':>8} {'op nA':>8} {'vbn mV':>7}  result")
    for row in rows:
        if "t_on" in row:
            print(f"{row['corner']:10} {row['vdd']:5.2f} {row['ramp_us']:8} {row['t_on'] * 1e6:8.2f} "
                  f"{row['idd_end'] * 1e9:8.1f} {row['idd_op'] * 1e9:8.1f} {row['vbn_end'] * 1e3:7.1f}  {row['result']}")
        else:
            print(f"{row['corner']:10} {row['vdd']:5.2f} {row['ramp_us']:8} {'--':>8} {'--':>8} {'--':>8} {'--':>7}  "
                  f"{row['result']}")
    bad = [row for row in rows if row["result"] != "started"]
    print(f"startup_ramp: {len(rows) - len(bad)} of {len(rows)} ramps started the reference")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
