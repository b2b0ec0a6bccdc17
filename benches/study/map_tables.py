#!/usr/bin/env python3
# xtal32k tables of the core map

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core_map import BOARDS, DRAWN_FINGERS, FACTORS, NOMINAL, POINTS  # noqa: E402
from study_runner import StudyError, load_rows, number, table  # noqa: E402

COMMAND = "``python3 benches/study/core_map.py``, then ``python3 benches/study/map_tables.py``"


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
    """Return the gm (S) of the least tail at or above the drawn one whose fastest other root grows, or None.

    Only rows with at least drawn_fingers tail fingers count, because the
    margin is the rise of gm from the drawn point. A failed row below the
    first growing one is an error, because it could hide the first growing
    root; a failed row above it changes nothing.
    """
    for row in sorted((row for row in rows if row["tail_fingers"] >= drawn_fingers),
                      key=lambda row: row["tail_fingers"]):
        if row.get("error"):
            raise StudyError(f"{row['case']} {row['corner']} {row['vdd']}: {row['error']}")
        (_, (rc, _)) = board_worst(row)
        if rc > 0:
            return row["gm"]
    return None


def clean_gm(rows, drawn_fingers=DRAWN_FINGERS):
    """Return the greatest gm (S) run from the drawn tail upward before the first failed row."""
    greatest = None
    for row in sorted((row for row in rows if row["tail_fingers"] >= drawn_fingers),
                      key=lambda row: row["tail_fingers"]):
        if row.get("error"):
            break
        greatest = row["gm"]
    return greatest


def gm_at_gain(rows, gain_min=3.0):
    """Return the gm (S) at which the loop gain reaches gain_min, or None where no row reaches it.

    The gm is interpolated between the last tail below gain_min and the first
    that meets it. The least tail meeting it is returned as it is. A failed
    row below the first that meets it is an error, because it could be the
    crossing.
    """
    below = None
    for row in sorted(rows, key=lambda row: row["tail_fingers"]):
        if row.get("error"):
            raise StudyError(f"{row['case']} {row['corner']} {row['vdd']}: {row['error']}")
        if row["gain_fs"] < gain_min:
            below = row
            continue
        if below is None:
            return row["gm"]
        share = (gain_min - below["gain_fs"]) / (row["gain_fs"] - below["gain_fs"])
        return below["gm"] + share * (row["gm"] - below["gm"])
    return None


def drawn_row(family):
    drawn = [row for row in family if row["tail_fingers"] == DRAWN_FINGERS]
    if len(drawn) != 1:
        raise StudyError(f"{len(drawn)} rows at the drawn tail of {DRAWN_FINGERS} fingers, expected 1")
    if drawn[0]["error"]:
        raise StudyError(f"the drawn tail failed: {drawn[0]['error']}")
    return drawn[0]


def margin(family, row):
    """Return the gm of the first fast root over the drawn gm, as text."""
    try:
        first = first_growing_gm(family)
    except StudyError:
        reached = clean_gm(family)
        return "failed" if reached is None else f"none up to {number(reached / row['gm'])}, then failed"
    return "none grows" if first is None else number(first / row["gm"])


def gm_table(rows):
    """The drawn point of each corner and supply, and the gm span from a loop gain of 3 to the first fast root."""
    headers = ["corner", "vdd", "core uA", "gm uS", "head mV", "gain_fs", "crystal 1/s", "other 1/s", "f_pred ppm",
               "gain 3 at gm", "fast root at gm"]
    lines = []
    for corner, vdd in POINTS:
        family = [row for row in rows if row["corner"] == corner and row["vdd"] == vdd and same_settings(row, {})]
        try:
            row = drawn_row(family)
        except StudyError:
            lines.append([corner, vdd] + ["--"] * 8 + ["failed"])
            continue
        crystal, (rc, _) = board_worst(row)
        try:
            reached = gm_at_gain(family)
            gain = "none" if reached is None else number(reached / row["gm"])
        except StudyError:
            gain = "failed"
        fast = margin(family, row)
        lines.append([corner, vdd, number(row["core"] * 1e6), number(row["gm"] * 1e6), number(row["head"] * 1e3),
                      number(row["gain_fs"]), number(crystal), number(rc), number(row["f_pred_ppm"]), gain, fast])
    return headers, lines


def tail_table(rows):
    """Every tail of the drawn loads and damping."""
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


def span(values):
    """Return 'least to greatest' of numbers and words, the words after the numbers."""
    numbers = sorted(value for value in values if not isinstance(value, str))
    words = sorted({value for value in values if isinstance(value, str)})
    parts = []
    if numbers:
        parts.append(number(numbers[0]) if numbers[0] == numbers[-1] else f"{number(numbers[0])} to {number(numbers[-1])}")
    return ", ".join(parts + words)


def factor_table(rows):
    """One change at a time from the drawn point, each figure as its span over the corners and supplies."""
    headers = ["change", "gain_fs", "crystal 1/s", "other 1/s", "f_pred ppm", "fast root at gm"]
    lines = []
    for change in FACTORS:
        figures = {name: [] for name in headers[1:]}
        for corner, vdd in POINTS:
            family = [row for row in rows if row["corner"] == corner and row["vdd"] == vdd
                      and same_settings(row, change)]
            try:
                row = drawn_row(family)
            except StudyError:
                for values in figures.values():
                    values.append("failed")
                continue
            crystal, (rc, _) = board_worst(row)
            figures["gain_fs"].append(row["gain_fs"])
            figures["crystal 1/s"].append(crystal)
            figures["other 1/s"].append(rc)
            figures["f_pred ppm"].append(row["f_pred_ppm"])
            text = margin(family, row)
            try:
                figures["fast root at gm"].append(float(text))
            except ValueError:
                figures["fast root at gm"].append(text)
        lines.append([describe(change)] + [span(values) for values in figures.values()])
    return headers, lines


def main():
    names = sys.argv[1:] or ["core_map"]
    try:
        rows = [row for name in names for row in load_rows(name)]
        print(table("The drawn point and its window in gm", COMMAND, *gm_table(rows)))
        print(table("One change at a time from the drawn point", COMMAND, *factor_table(rows)))
        print(table("Every tail of the drawn loads and damping", COMMAND, *tail_table(rows)))
    except StudyError as failure:
        print(f"map_tables: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
