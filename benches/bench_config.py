#!/usr/bin/env python3
# Corners and figures of the benches

import importlib
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "xtal32k.toml"
BENCHES = ("loop", "negres", "roots", "steady", "modes", "rcmode", "growth", "crosscheck")

# passive and bipolar sections default to the typical one, as in sign-off
DEFAULT_SECTION = "typ"
SECTIONS = ("typ", "bcs", "wcs")
KIT = "ihp-sg13g2"

# MOS corners of the kit's cornerMOSlv.lib and cornerMOShv.lib
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The kit's cornerDIO.lib has only dio_tt, dio_ss and dio_ff, so the mixed
# corners take dio_tt, as sign-off does.
DIODE_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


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


def read_config(config=CONFIG):
    """Return [(path, data)] of the configuration and every file it includes, in that order.

    Paths of included files are taken from the project's root, which is the
    folder above the configuration's own folder.
    """
    config = Path(config)
    root = config.resolve().parent.parent
    files = []
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            raise ConfigError(f"{path}: included twice")
        seen.add(path.resolve())
        data = read_toml(path)
        if data.get("kit", KIT) != KIT:
            raise ConfigError(f"{path}: kit {data['kit']!r}, the benches run only {KIT}")
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        files.append((path, data))
    return files


def read_corners(config=CONFIG):
    """Return {name: corner} from the configuration and every file it includes."""
    corners = {}
    for path, data in read_config(config):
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
    for kind in ("res", "cap", "hbt"):
        section = corner.get(kind, DEFAULT_SECTION)
        if section not in SECTIONS:
            raise ConfigError(f"{path}: corner {name} has {kind} {section!r}, expected one of {', '.join(SECTIONS)}")
    params = corner.get("params", {})
    if not isinstance(params, dict):
        raise ConfigError(f"{path}: corner {name} has params that are not a table")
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
        f".lib {models}/cornerDIO.lib dio_{DIODE_SECTIONS[corner['process']]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd = {vdd}",
    ]
    lines += [f".param {key} = {value:g}" for key, value in corner["params"].items()]
    return lines


IDENTIFIER = re.compile(r"(?<![\w.])[a-z_]\w*")
DEFINED = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)")
BRACED = re.compile(r"\{([^{}]*)\}")
# settings with an argument of their own in run_deck.sh
RESERVED = {"vdd": "give the supply as the VDD argument"}


def deck_cards(path, seen=None):
    """Return the cards of a deck and of every file it includes, lower case, continuations joined.

    .lib lines (the kit's models) are not read, and .control blocks are left out.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    cards = []
    control = False
    for line in path.read_text().splitlines():
        text = line.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith(".control"):
            control = True
        if control:
            control = not text.startswith(".endc")
            continue
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:]
        elif text.startswith(".include"):
            words = line.split()
            if len(words) < 2:
                raise ConfigError(f"{path}: '{line.strip()}' names no file")
            name = words[1].strip("\"'")
            cards += deck_cards(path.parent / name if not Path(name).is_absolute() else name, seen)
        else:
            cards.append(text)
    return cards


def used_parameters(cards):
    """Return the global parameters that reach the circuit, and the subcircuit parameters.

    A global parameter reaches the circuit when an expression at the top level,
    in a .param line or in a subcircuit that the top level places names it.
    """
    bodies = {"": []}
    local = {"": set()}
    current = ""
    for card in cards:
        words = card.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            bodies[current] = [card]
            local[current] = {word.split("=")[0] for word in words[2:] if "=" in word}
        elif words[0] == ".ends":
            current = ""
        else:
            bodies.setdefault(current, []).append(card)

    # Follow the instances down from the top level
    placed = {""}
    waiting = [""]
    while waiting:
        for card in bodies[waiting.pop()]:
            if card.startswith("x"):
                names = [word for word in card.split()[1:] if "=" not in word]
                if names and names[-1] in bodies and names[-1] not in placed:
                    placed.add(names[-1])
                    waiting.append(names[-1])

    # Inside a subcircuit its own parameters hide the global ones
    used = set()
    for name in placed:
        for card in bodies[name]:
            if card.startswith(".param"):
                # a name counts where it stands other than as the left side of its own assignment
                defined = DEFINED.findall(card)
                named = IDENTIFIER.findall(card)
                found = {word for word in named if named.count(word) > defined.count(word)}
            else:
                found = {word for expression in BRACED.findall(card) for word in IDENTIFIER.findall(expression)}
            used |= found - local[name]
    return used, set().union(*local.values())


def refused_settings(deck, names):
    """Return a message for each setting name that would not reach the simulation of deck."""
    used, local = used_parameters(deck_cards(deck))
    messages = []
    for name in names:
        if name in RESERVED:
            messages.append(f"setting {name} is refused: {RESERVED[name]}")
        elif name in local and name not in used:
            messages.append(f"setting {name} is a parameter of a subcircuit, which a global value does not reach")
        elif name not in used:
            messages.append(f"setting {name} reaches nothing in {Path(deck).name}")
    return messages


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
    usage = ("usage: bench_config.py header CORNER VDD MODELS [CORNERS_FILE] | corners [CORNERS_FILE]"
             " | figures BENCH | optional BENCH | settings DECK NAME...")
    try:
        if len(argv) in (5, 6) and argv[1] == "header":
            corners = read_corners(*argv[5:])
            if argv[2] not in corners:
                raise ConfigError(f"unknown corner '{argv[2]}' ({', '.join(corners)})")
            print("\n".join(header_lines(corners[argv[2]], argv[3], argv[4])))
        elif len(argv) in (2, 3) and argv[1] == "corners":
            print(" ".join(read_corners(*argv[2:])))
        elif len(argv) == 3 and argv[1] == "figures":
            print(" ".join(figures(argv[2])))
        elif len(argv) == 3 and argv[1] == "optional":
            print(" ".join(optional_figures(argv[2])))
        elif len(argv) >= 3 and argv[1] == "settings":
            messages = refused_settings(argv[2], argv[3:])
            for message in messages:
                print(f"bench_config: {message}", file=sys.stderr)
            return 1 if messages else 0
        else:
            print(usage, file=sys.stderr)
            return 2
    except ConfigError as error:
        print(f"bench_config: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
