#!/usr/bin/env python3
# xtal32k tables of the core map

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core_map import BOARDS, FACTORS, NOMINAL, POINTS  # noqa: E402
from sweep import StudyError  # noqa: E402
from tables import load, number, table  # noqa: E402

DRAWN_FINGERS = 16
COMMAND = "benches/study/core_map.py, then benches/study/map_tables.py"


def board_worst(row):
    """Return the least crystal growth rate and the greatest other growth rate over the boards.

    The second value comes with the frequency of that root in kHz.
    """
    crystal = []
    other = []
    for board in BOARDS:
        sigma = row.get(f"crystal_sigma_per_s@{board}")
        rc = row.get(f"rc_sigma_max_per_s@{board}")
        freq = row.get(f"rc_freq_khz@{board}")
        if sigma is None or rc is None or freq is None:
            raise StudyError(f"{row.get('case')} {row.get('corner')} {row.get('vdd')}: no modes figures at {board}")
        crystal.append(sigma)
        other.append((rc, freq))
    return min(crystal), max(other, key=lambda pair: pair[0])


def settings_of(row):
    def ohm(value):
        return None if value in ("", None) else float(value)
    return {"rin": ohm(row.get("rin")), "rout": ohm(row.get("rout")), "cd": float(row["cd"])}


def same_settings(row, change):
    return settings_of(row) == dict(NOMINAL, **change)


def first_growing_gm(rows, drawn_fingers=DRAWN_FINGERS):
    """Return the least gm (S) at or above the drawn tail whose fastest other root grows, or None.

    Only rows with at least drawn_fingers tail fingers count, because the
    margin is the rise of gm from the drawn point. A failed one of them is an
    error, because it could hide the first growing root.
    """
    growing = []
    for row in rows:
        if row["tail_fingers"] < drawn_fingers:
            continue
        if row.get("error"):
            raise StudyError(f"{row['case']} {row['corner']} {row['vdd']}: {row['error']}")
        (_, (rc, _)) = board_worst(row)
        if rc > 0:
            growing.append(row["gm"])
    return min(growing) if growing else None


def gm_table(rows):
    headers = ["corner", "vdd", "tail fingers", "core uA", "gm uS", "head mV", "gain_fs", "crystal 1/s",
               "other 1/s", "other kHz", "f_pred ppm", "run"]
    lines = []
    for corner, vdd in POINTS:
        point = sorted([row for row in rows if row["corner"] == corner and row["vdd"] == vdd
                        and same_settings(row, {})], key=lambda row: row["tail_fingers"])
        for row in point:
            if row["error"]:
                lines.append([corner, vdd, f"{row['tail_fingers']:g}"] + ["--"] * 8 + ["failed"])
                continue
            crystal, (rc, freq) = board_worst(row)
            lines.append([corner, vdd, f"{row['tail_fingers']:g}", number(row["core"] * 1e6),
                          number(row["gm"] * 1e6), number(row["head"] * 1e3), number(row["gain_fs"]),
                          number(crystal), number(rc), number(freq), number(row["f_pred_ppm"]), ""])
    return headers, lines


def describe(change):
    if not change:
        return "drawn"
    key, value = next(iter(change.items()))
    if key == "cd":
        return f"damping {value:g} pF"
    name = {"rin": "input load", "rout": "output load"}[key]
    return f"{name} open" if value is None else f"{name} {value / 1e3:g} kOhm"


def factor_table(rows):
    headers = ["change", "corner", "vdd", "gain_fs", "crystal 1/s", "other 1/s", "other kHz", "f_pred ppm",
               "margin gm", "run"]
    lines = []
    for change in FACTORS:
        for corner, vdd in POINTS:
            family = [row for row in rows if row["corner"] == corner and row["vdd"] == vdd
                      and same_settings(row, change)]
            drawn = [row for row in family if row["tail_fingers"] == DRAWN_FINGERS]
            if len(drawn) != 1 or drawn[0]["error"]:
                lines.append([describe(change), corner, vdd] + ["--"] * 6 + ["failed"])
                continue
            row = drawn[0]
            crystal, (rc, freq) = board_worst(row)
            try:
                first = first_growing_gm(family)
                margin = "none grows" if first is None else number(first / row["gm"])
            except StudyError:
                margin = "failed"
            lines.append([describe(change), corner, vdd, number(row["gain_fs"]), number(crystal), number(rc),
                          number(freq), number(row["f_pred_ppm"]), margin, ""])
    return headers, lines


def main():
    try:
        rows = load(sys.argv[1] if len(sys.argv) > 1 else "core_map")
        print(table("Drawn loads and damping against the tail current", COMMAND, *gm_table(rows)))
        print(table("One change at a time from the drawn point", COMMAND, *factor_table(rows)))
    except StudyError as failure:
        print(f"map_tables: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
