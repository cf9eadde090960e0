"""The project's words: a limit is the specification's, and no file names a path of one machine."""
from __future__ import annotations

import re
import subprocess

from sandbox import REPO

# the licence's own text is copied verbatim and may not be changed
VERBATIM = {"COPYING"}
# spelt backwards so that this file does not say it
OLD_WORD = "feirb"[::-1]
# (character classes keep this file from matching itself)
MACHINE_PATHS = re.compile(r"/wor[k]/|/roo[t]/|/hom[e]/|\.pyen[v]/")


def tracked_text_files():
    names = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    for name in names:
        if name in VERBATIM:
            continue
        try:
            yield name, (REPO / name).read_text()
        except (UnicodeDecodeError, FileNotFoundError):
            continue       # pictures; a file deleted in the working tree


def test_the_specification_word_for_a_limit():
    hits = [n for n, text in tracked_text_files() if OLD_WORD in text.lower()]
    assert hits == [], f"say 'specified' (the specification's word): {hits}"


def test_no_path_of_this_machine():
    hits = [f"{n}: {m.group(0)}" for n, text in tracked_text_files() for m in MACHINE_PATHS.finditer(text)]
    assert hits == [], hits


def test_the_scan_sees_the_files():
    names = [n for n, _ in tracked_text_files()]
    assert "README.md" in names and "requirements.yaml" in names and len(names) > 50
