"""Full-deck DRC with the kit's runner, judged from the report it writes.

run_drc.py exits 1 both for violations and for a crashed KLayout, and 0 for a
clean run; only the .lyrdb tells these apart, so the verdict comes from it.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError
from avocet.signoff._proc import first_error, kit_python, require_file, run_logged, tool_env


@dataclass
class LyrdbReport:
    path: Path
    top_cell: str | None
    count: int
    rules: dict = field(default_factory=dict)         # category -> items, only categories with items
    descriptions: dict = field(default_factory=dict)  # category -> rule text, for those same categories


@dataclass
class DrcResult:
    passed: bool
    count: int
    rules: dict
    descriptions: dict
    report: Path
    log: Path
    exit_code: int
    seconds: float

    def summary(self) -> str:
        if self.passed:
            return "DRC clean"
        worst = sorted(self.rules.items(), key=lambda kv: (-kv[1], kv[0]))
        return f"DRC {self.count} violation(s): " + ", ".join(f"{k}={v}" for k, v in worst)


_SEGMENT = re.compile(r"'((?:[^'\\]|\\.)*)'|([^.']+)")


def category_name(raw: str) -> str:
    """Turn an item's category reference into the rule name.

    Items refer to categories by a dotted path whose segments are quoted when the
    rule name itself has dots ('M1.a'), so the quotes are what separate levels.
    """
    raw = (raw or "").strip()
    parts = [m.group(1) if m.group(1) is not None else m.group(2)
             for m in _SEGMENT.finditer(raw)]
    return ".".join(p.replace("\\'", "'") for p in parts)


def _collect_descriptions(category, prefix: str, out: dict) -> None:
    name = (category.findtext("name") or "").strip()
    path = f"{prefix}.{name}" if prefix else name
    out[path] = (category.findtext("description") or "").strip()
    for sub in category.findall("categories/category"):
        _collect_descriptions(sub, path, out)


def parse_lyrdb(path) -> LyrdbReport:
    """Count the items of a KLayout report database, per category.

    A report without items only means a clean run when it also says which cell was
    checked and against which rules: KLayout writes <top-cell>, a <categories> section
    with every rule of the deck and an <items> section (empty when clean) in each deck
    part, and the kit's merge keeps them (it refuses a first part without <categories>
    or <items>); all 35 reports the kit's runner wrote on this project's layouts, merged
    and single-part, clean and not, have the three. A report lacking any of them is not
    a verdict, and is said to be so.
    """
    path = require_file(path, "DRC report (.lyrdb)")
    rules: dict = {}
    descriptions: dict = {}
    top_cell = None
    stack: list[str] = []
    seen_root = False
    sections: set = set()   # top-level sections the report has
    categories = 0          # rules (top-level categories) it was checked against
    try:
        # iterparse: a bad layout can produce hundreds of thousands of items.
        for event, elem in ET.iterparse(path, events=("start", "end")):
            tag = elem.tag
            if event == "start":
                if not seen_root:
                    if tag != "report-database":
                        raise AvocetError(f"not a KLayout report database (root <{tag}>)", path)
                    seen_root = True
                stack.append(tag)
                continue
            stack.pop()
            if stack == ["report-database"]:
                sections.add(tag)
            if tag == "top-cell" and stack == ["report-database"]:
                top_cell = (elem.text or "").strip() or None
            elif tag == "category" and stack == ["report-database", "categories"]:
                # a top-level category is complete here, sub-categories included
                _collect_descriptions(elem, "", descriptions)
                categories += 1
                elem.clear()
            elif tag == "item":
                name = category_name(elem.findtext("category") or "")
                rules[name] = rules.get(name, 0) + 1
                elem.clear()
    except ET.ParseError as exc:
        raise AvocetError(f"unreadable DRC report: {exc}", path, exc.position[0]) from None
    if not seen_root:
        raise AvocetError("empty DRC report", path)
    missing = []
    if top_cell is None:
        missing.append("no top cell (<top-cell> missing or empty): the report does not say which cell was checked")
    if "categories" not in sections:
        missing.append("no <categories> section: the report does not say which rules were checked")
    elif categories == 0:
        missing.append("an empty <categories> section: no rule was checked")
    if "items" not in sections:
        missing.append("no <items> section: the report does not list violations, not even none")
    if missing:
        raise AvocetError("DRC report is not a verdict: it has " + "; ".join(missing), path)
    return LyrdbReport(path=path, top_cell=top_cell, count=sum(rules.values()),
                       rules=dict(sorted(rules.items())),
                       descriptions={k: descriptions.get(k, "") for k in sorted(rules)})


def run_drc(kit, gds, topcell: str, run_dir, mp: int = 1, threads: int = 1,
            extra_args: tuple = ()) -> DrcResult:
    """Run the kit's full DRC deck (no density) on topcell of gds."""
    gds = require_file(gds, "layout")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The runner names its reports <layout>_<cell>_<tables>.lyrdb and merges the
    # parts into ..._full.lyrdb; reports left by an earlier run must not be read
    # as this run's verdict.
    pattern = f"{gds.stem}_{topcell}_*.lyrdb"
    for stale in run_dir.glob(pattern):
        stale.unlink()
    log = run_dir / "avocet_drc.log"
    cmd = [kit_python(), kit.drc_runner, f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--mp={mp}",
           # --density_thr also sets the thread count of the main decks, which
           # otherwise take every core of the machine.
           f"--density_thr={threads}", *extra_args]
    code, seconds = run_logged(cmd, log, tool_env(kit))
    report = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
    found = sorted(run_dir.glob(pattern))
    if not report.is_file() and len(found) == 1:
        report = found[0]  # a single deck part (--table) is not merged
    if not report.is_file():
        raise AvocetError(f"DRC produced no report {report.name} (exit {code})" + first_error(log),
                          log)
    parsed = parse_lyrdb(report)
    if parsed.top_cell != topcell:
        raise AvocetError(f"DRC report is for cell '{parsed.top_cell}', not '{topcell}'", report)
    if code != 0 and parsed.count == 0:
        # A clean report with a failing runner means a deck part crashed after
        # the merge: the report cannot be trusted to be complete.
        raise AvocetError(f"DRC runner failed (exit {code}) but its report has no items"
                          + first_error(log), log)
    return DrcResult(passed=parsed.count == 0, count=parsed.count, rules=parsed.rules,
                     descriptions=parsed.descriptions, report=report, log=log,
                     exit_code=code, seconds=seconds)
