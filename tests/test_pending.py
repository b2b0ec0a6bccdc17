# Pending list tests

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"

FIGURE = re.compile(r"(?<![\w.])[-+]?\d[\d,]*\.\d+(?![\w.])|\b\d[\d,]*\s*(?:ppm|1/s|deg|nA|uA|kHz|mV|V|ms)(?!\w)")
RUN = {
    "bench": re.compile(r"\b(?:loop|negres|roots|steady|growth|takeover|rcmode|modes|enable|supply|crosscheck) bench\b"
                        r"|\brest transient\b"),
    "corner": re.compile(r"\b(?:typical|slow_cold|fast_hot)\b"),
    "supply": re.compile(r"\b\d\.\d+ V\b"),
    "make target": re.compile(r"`make(?: [a-z-]+)?`"),
}


def unnamed_runs(text):
    """Return (key, what is missing) for each row that quotes a figure without naming its run."""
    missing = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not FIGURE.search(reason):
            continue
        lacking = [name for name, pattern in RUN.items() if not pattern.search(reason)]
        if lacking:
            missing.append((key, ", ".join(lacking)))
    return missing


def test_row_with_a_named_run_passes():
    row = "xtal32k:spec:loop_gain  met on the schematic, gain_fs of the loop bench 9.55 at slow_cold 1.0 V, from `make`\n"
    assert unnamed_runs(row) == []


def test_row_without_a_figure_needs_no_run():
    assert unnamed_runs("todo:cell:sram16x8  the 16-word by 8-bit SRAM array is not built yet\n") == []


def test_row_lacking_each_part_of_the_run_fails():
    row = "xtal32k:spec:loop_gain  gain_fs of the loop bench 9.55 at slow_cold 1.0 V, from `make`"
    for part, text in (("bench", "loop bench"), ("corner", "slow_cold"), ("supply", "1.0 V"), ("make target", "`make`")):
        found = unnamed_runs(row.replace(text, "somewhere"))
        assert found and part in found[0][1], (part, found)


def test_figures_with_units_and_decimals_are_found():
    for text in ("9.5 to 24.0", "1,270 ppm", "23.4 1/s", "770 nA", "22 kHz", "178 deg"):
        assert FIGURE.search(text), text
    for text in ("16-word by 8-bit", "xtal32k", "sg13g2", "finding 21"):
        assert not FIGURE.search(text), text


def test_every_quoted_figure_names_its_run():
    missing = unnamed_runs(PENDING.read_text())
    assert not missing, "\n".join(f"{key}: no {what}" for key, what in missing)
