# Cases of the design review of the bias at fast_hot

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
WORK = ROOT / "build" / "tests" / "bias_review"
NETLIST = ROOT / "build" / "netlist" / "xtal32k.spice"


def fast_hot_header(vdd, mos="ff", seed=1):
    models = KIT / "models"
    return "\n".join([
        f"* fast_hot at {vdd} V, mos_{mos}, seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_ff",
        f".lib {models}/cornerRES.lib res_bcs",
        f".lib {models}/cornerCAP.lib cap_bcs",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_ff",
        f".option seed={seed}",
        ".temp 85",
        f".param vdd = {vdd}",
        ".param xtal_esr = 50e3",
        f".include {ROOT}/models/crystal.spice",
        f".include {ROOT}/models/pin_load.spice",
        f".include {NETLIST}",
    ]) + "\n"


def run(name, deck):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-1500:]
    assert not re.search(r"singular matrix|gmin stepping|source stepping", log, re.IGNORECASE), log[-1500:]
    return folder, log


def netlists():
    for name in ("xtal32k", "tb_loop"):
        result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), name], capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        assert result.returncode == 0, result.stdout + result.stderr


def test_the_start_up_leaks_no_current_into_the_reference_at_fast_hot():
    netlists()
    deck = fast_hot_header(1.0) + """Vsupply vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Vboost boost 0 dc 0
Cclk clk 0 20f
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
op
let leak = abs(@n.xdut.xmst3.nsg13_lv_nmos[ids])
print leak
.endc
.end
"""
    _, log = run("mst3_leak", deck)
    leak = float(re.search(r"^leak = (\S+)", log, re.MULTILINE).group(1))
    assert leak < 0.1e-9, f"MST3 carries {leak * 1e9:.2f} nA into vbp at fast_hot 1.0 V"


def test_loop_gain_holds_at_fast_hot_in_20_kit_mismatch_samples():
    # The sample that a seed draws moves whenever a device is added to the
    # cell, so the finding is held over the 20 seeds of the locked mismatch row.
    netlists()
    gains = {}
    for seed in range(1, 21):
        deck = fast_hot_header(0.75, mos="ff_mismatch", seed=seed) + "* " + (ROOT / "build/netlist/tb_loop.spice").read_text()
        folder, _ = run(f"loop_mismatch_seed{seed}", deck)
        result = subprocess.run(["python3", str(ROOT / "benches" / "loop.py")], cwd=folder, capture_output=True,
                                text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        assert result.returncode == 0, result.stderr
        gains[seed] = float(re.search(r"^gain_fs = (\S+)", result.stdout, re.MULTILINE).group(1))
    least = min(gains, key=gains.get)
    print(f"    fast_hot 0.75 V over 20 seeds: least gain_fs {gains[least]:.3f} (seed {least}), "
          f"{sum(gain < 3 for gain in gains.values())} below 3")
    assert gains[least] >= 3, f"gain_fs {gains[least]:.3f} at fast_hot 0.75 V, seed {least}"
