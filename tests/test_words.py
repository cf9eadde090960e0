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


def test_ci_names_each_missing_tool_and_still_prints_the_unmet_list(tmp_path):
    """.ci/run on a machine without the EDA tools: one line a tool, no tests, the committed list."""
    import shutil
    (tmp_path / ".ci").mkdir()
    shutil.copy(REPO / ".ci" / "run", tmp_path / ".ci" / "run")
    shutil.copy(REPO / "UNMET.yaml", tmp_path / "UNMET.yaml")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for tool in ("bash", "cat", "mktemp", "mkdir", "dirname", "id"):
        (bin_ / tool).symlink_to(shutil.which(tool))
    p = subprocess.run([str(bin_ / "bash"), str(tmp_path / ".ci" / "run")], capture_output=True, text=True,
                       env={"PATH": str(bin_), "HOME": str(tmp_path / "home"), "PDK_ROOT": str(tmp_path / "nopdk")})
    out = p.stdout + p.stderr
    assert p.returncode == 1, out
    for tool in ("ngspice", "xschem", "klayout", "magic", "make"):
        assert f"CI: tool {tool}: NOT FOUND" in out
    assert "CI: kit ihp-sg13g2: NOT FOUND" in out and "the tests were not run" in out
    assert "the committed UNMET.yaml says" in out and "id: fe.err_1pt" in out
