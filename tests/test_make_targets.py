# Make targets named in the documents

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CITED = re.compile(r"`+make(?: ([a-z][a-z-]*))?`+")


def cited_targets(text):
    return {match.group(1) or "all" for match in CITED.finditer(text)}


def test_cited_targets_are_found():
    assert cited_targets("run ``make characterise`` and `make`, then `make test`") == {"characterise", "all", "test"}
    assert cited_targets("a makefile and make test without quotes") == set()


def test_every_cited_target_is_defined():
    documents = [ROOT / "README.md", *sorted((ROOT / "doc").glob("*.rst")), *sorted((ROOT / "doc").glob("*.md")),
                 ROOT / "signoff" / "pending"]
    targets = set()
    for path in documents:
        targets |= cited_targets(path.read_text())
    assert {"all", "test", "characterise"} <= targets, targets
    for target in sorted(targets):
        result = subprocess.run(["make", "-n", target], cwd=ROOT, env=dict(os.environ), capture_output=True,
                                text=True)
        assert result.returncode == 0, f"make {target}: {result.stderr.strip()}"
        print(f"    make {target}: defined")


def test_an_undefined_target_fails_the_dry_run():
    result = subprocess.run(["make", "-n", "characterize-nokit"], cwd=ROOT, env=dict(os.environ),
                            capture_output=True, text=True)
    assert result.returncode != 0
