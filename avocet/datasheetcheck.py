"""Does a committed datasheet say what its results say? Render its text again and compare every figure.

A full sign-off publishes blocks/<block>/datasheet.md and, beside the tests, the results it was
rendered from (tests/cases/datasheets/<block>.json). The check renders the datasheet's text again
from those results in a scratch folder (no plot drawn: no printed figure comes from a plot's
tables) and compares the two texts line by line: every number to its printed digits, and the words
around it. A datasheet edited by hand, one left behind by a later sign-off, or results changed
since, each fails with the line at fault.
"""
from __future__ import annotations

import difflib
import json
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from avocet import project
from avocet.errors import AvocetError

FIXTURES = Path("tests") / "cases" / "datasheets"

# A figure: a number not glued to a word before it (so 'otp16', 'sg13g2', 'M1.a' hold none);
# a sign counts only where it cannot be a hyphen ('-20 C', not the '-90' of '10-90 %').
NUMBER = re.compile(r"(?<![A-Za-z0-9_])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
HOLE = "\x00"


def fixture_path(block) -> Path:
    return project.root() / FIXTURES / f"{block.name}.json"


def write_fixture(block, results_path: Path) -> Path:
    """Copy the results a datasheet was just rendered from to its fixture; the fixture's path."""
    dest = fixture_path(block)
    project.make_dir(dest.parent)
    shutil.copyfile(results_path, dest)
    return dest


def load_fixture(path: Path) -> dict:
    """The results a datasheet was rendered from."""
    path = Path(path)
    if not path.is_file():
        raise AvocetError("no datasheet fixture: a full sign-off (make) writes it with the datasheet", path)
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise AvocetError(f"fixture results are not valid JSON: {e.msg}", path, e.lineno) from None
    except (OSError, UnicodeDecodeError) as e:
        raise AvocetError(f"fixture results cannot be read: {getattr(e, 'strerror', None) or e}", path) from None
    if not isinstance(results, dict):
        raise AvocetError("fixture results do not hold a mapping", path, 1)
    return results


def render_fixture(block, kit, path: Path, out_dir: Path) -> str:
    """The datasheet text rendered from a fixture's results into out_dir, which may not be the
    block's folder (the committed datasheet and pictures stay as they are)."""
    from avocet.datasheet import write
    out_dir = Path(out_dir)
    if out_dir.resolve() == block.dir.resolve():
        raise AvocetError("a datasheet rendered for a check goes to a scratch folder, not this one", out_dir)
    results = load_fixture(path)
    project.make_dir(out_dir)
    try:
        return write(block.spec, kit, results, out_dir / "datasheet.md", block=block, pictures=False).read_text()
    except AvocetError:
        raise
    except Exception as e:  # noqa: BLE001 - results that load but miss what the datasheet prints
        raise AvocetError(f"datasheet cannot be rendered from these results: {type(e).__name__}: {e}",
                          path) from None


# ---------------------------------------------------------------- the comparison

def _short(line: str, n: int = 90) -> str:
    line = line.strip()
    return line if len(line) <= n else line[:n - 1] + "…"


def _around(x: str, y: str, n: int = 70) -> tuple[str, str]:
    """Both lines cut to the stretch where they first differ, so a long table row shows its change."""
    x, y = x.strip(), y.strip()
    if len(x) <= n and len(y) <= n:
        return x, y
    i = next((k for k, (cx, cy) in enumerate(zip(x, y)) if cx != cy), min(len(x), len(y)))
    start = max(0, i - n // 3)

    def cut(t: str) -> str:
        return ("…" if start else "") + t[start:start + n] + ("…" if start + n < len(t) else "")
    return cut(x), cut(y)


def compare(printed: str, rendered: str, name: str) -> tuple[int, list[str]]:
    """(figures that match, differences) of datasheet text `printed` (file `name`) against the text
    rendered from its results; each difference names the line of `name` and both figures or texts."""
    a, b = printed.splitlines(), rendered.splitlines()
    matched = 0
    diffs: list[str] = []

    def pair(i: int, j: int) -> None:
        nonlocal matched
        for mx, y in zip(NUMBER.finditer(a[i]), NUMBER.findall(b[j])):
            x = mx.group(0)
            if x == y:
                matched += 1
                continue
            # the words just before the figure say which it is (a table row's name, a column)
            start, end = max(0, mx.start() - 50), min(len(a[i]), mx.end() + 20)
            where = ("…" if start else "") + a[i][start:end].strip() + ("…" if end < len(a[i]) else "")
            diffs.append(f"{name}:{i + 1}: printed {x}, the results give {y} (in \"{where}\")")

    ops = difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes()
    for tag, i1, i2, j1, j2 in ops:
        if tag == "equal":
            matched += sum(len(NUMBER.findall(l)) for l in a[i1:i2])
            continue
        # within a changed stretch, lines whose words agree are the same line with other figures
        sa = [NUMBER.sub(HOLE, l) for l in a[i1:i2]]
        sb = [NUMBER.sub(HOLE, l) for l in b[j1:j2]]
        for t, x1, x2, y1, y2 in difflib.SequenceMatcher(None, sa, sb, autojunk=False).get_opcodes():
            if t == "equal":
                for k in range(x2 - x1):
                    pair(i1 + x1 + k, j1 + y1 + k)
                continue
            for k in range(x1, x2):
                i = i1 + k
                if t == "replace" and y1 + (k - x1) < y2:
                    x, y = _around(a[i], b[j1 + y1 + (k - x1)])
                    diffs.append(f"{name}:{i + 1}: printed \"{x}\", the results give \"{y}\"")
                else:
                    diffs.append(f"{name}:{i + 1}: printed \"{_short(a[i])}\", a line the results do not give")
            extra = range(y1 + (x2 - x1), y2) if t == "replace" else range(y1, y2) if t == "insert" else ()
            for k in extra:
                at = i1 + x2   # lines of `printed` before the missing one
                where = f"{name}:{at}: after this line" if at else f"{name}:1: before this line"
                diffs.append(f"{where}, missing \"{_short(b[j1 + k])}\", a line the results give")
    return matched, diffs


@dataclass
class Check:
    block: str
    datasheet: Path
    matched: int
    diffs: list = field(default_factory=list)
    run: str = "run not recorded"

    @property
    def ok(self) -> bool:
        return not self.diffs

    def lines(self) -> list[str]:
        if self.ok:
            return [f"{self.block}: {self.matched} figures match the results of run <{self.run}>"]
        return ([f"{self.block}: {len(self.diffs)} difference(s) from the results of run <{self.run}> "
                 f"({self.matched} figures match):"] + [f"  {d}" for d in self.diffs])


def _shown(path: Path) -> str:
    try:
        return Path(path).resolve().relative_to(project.root().resolve()).as_posix()
    except ValueError:
        return str(path)


def check(block, kit, datasheet: Path | None = None, fixture: Path | None = None) -> Check:
    """Hold `datasheet` (default blocks/<block>/datasheet.md) against the rendering of `fixture`
    (default tests/cases/datasheets/<block>.json), rendered in a scratch folder."""
    from avocet.datasheet import run_label
    datasheet = Path(datasheet or block.dir / "datasheet.md")
    fixture = Path(fixture or fixture_path(block))
    if not datasheet.is_file():
        raise AvocetError("datasheet not found", datasheet)
    printed = datasheet.read_text(errors="replace")
    with tempfile.TemporaryDirectory(prefix=f"avocet-datasheet-{block.name}-") as tmp:
        rendered = render_fixture(block, kit, fixture, Path(tmp))
    results = load_fixture(fixture)
    matched, diffs = compare(printed, rendered, _shown(datasheet))
    return Check(block.name, datasheet, matched, diffs, run_label(results.get("run")))


def verify(block, kit, datasheet: Path, fixture: Path) -> None:
    """A datasheet just published must render again from its fixture, figure for figure."""
    c = check(block, kit, datasheet, fixture)
    if not c.ok:
        raise AvocetError(f"the datasheet just written does not render again from its fixture "
                          f"({len(c.diffs)} difference(s), first: {c.diffs[0]})", fixture)
