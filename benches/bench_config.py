#!/usr/bin/env python3
# Corners and figures of the benches

import importlib
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "xtal32k.toml"
BENCHES = ("loop", "negres", "roots", "steady", "modes", "rcmode")

# passive and bipolar sections default to the typical one, as in sign-off
DEFAULT_SECTION = "typ"
PROCESSES = ("tt", "ss", "ff")


class ConfigError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def read_corners(config=CONFIG):
    """Return {name: corner} from the configuration and every file it includes.

    Paths of included files are taken from the project's root, which is the
    folder above the configuration's own folder.
    """
    config = Path(config)
    root = config.resolve().parent.parent
    corners = {}
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            raise ConfigError(f"{path}: included twice")
        seen.add(path.resolve())
        data = read_toml(path)
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        for corner in data.get("corner", []):
            name = corner.get("name")
            if not name:
                raise ConfigError(f"{path}: a [[corner]] has no name")
            if name in corners:
                raise ConfigError(f"{path}: corner {name} is defined twice")
            corners[name] = check_corner(corner, path)
    if not corners:
        raise ConfigError(f"{config}: no [[corner]] in it or in its includes")
    return corners


def check_corner(corner, path):
    name = corner["name"]
    process = corner.get("process")
    if process not in PROCESSES:
        raise ConfigError(f"{path}: corner {name} has process {process!r}, expected one of {', '.join(PROCESSES)}")
    temp = corner.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ConfigError(f"{path}: corner {name} has no numeric temp")
    params = corner.get("params", {})
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ConfigError(f"{path}: corner {name} parameter {key} is not a number")
    return {
        "name": name,
        "process": process,
        "res": corner.get("res", DEFAULT_SECTION),
        "cap": corner.get("cap", DEFAULT_SECTION),
        "hbt": corner.get("hbt", DEFAULT_SECTION),
        "temp": temp,
        "params": dict(params),
    }


def header_lines(corner, vdd, models):
    """Return the model, temperature and parameter lines that sign-off writes for a run."""
    lines = [
        f"* run at {corner['process']}, {vdd} V, {corner['temp']} C, corner {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd = {vdd}",
    ]
    lines += [f".param {key} = {value:g}" for key, value in corner["params"].items()]
    return lines


def bench_module(bench):
    if bench not in BENCHES:
        raise ConfigError(f"no bench '{bench}' (one of {', '.join(BENCHES)})")
    sys.path.insert(0, str(ROOT / "benches"))
    return importlib.import_module(bench)


def figures(bench):
    """Return the figures that every run of the bench must print."""
    return list(bench_module(bench).FIGURES)


def optional_figures(bench):
    """Return the figures that a run prints only where they exist."""
    return list(getattr(bench_module(bench), "OPTIONAL_FIGURES", []))


def main(argv):
    usage = "usage: bench_config.py header CORNER VDD MODELS | corners | figures BENCH | optional BENCH"
    try:
        if len(argv) == 5 and argv[1] == "header":
            corners = read_corners()
            if argv[2] not in corners:
                raise ConfigError(f"unknown corner '{argv[2]}' ({', '.join(corners)})")
            print("\n".join(header_lines(corners[argv[2]], argv[3], argv[4])))
        elif len(argv) == 2 and argv[1] == "corners":
            print(" ".join(read_corners()))
        elif len(argv) == 3 and argv[1] == "figures":
            print(" ".join(figures(argv[2])))
        elif len(argv) == 3 and argv[1] == "optional":
            print(" ".join(optional_figures(argv[2])))
        else:
            print(usage, file=sys.stderr)
            return 2
    except ConfigError as error:
        print(f"bench_config: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
