"""The one list of binding figures not yet met, and the gate that keeps it honest.

CI prints the list every run. A binding row that does not pass must be on the
list; a listed row that now passes must come off it; once a release has been
cut the list must be empty and any miss fails.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from avocet import yamlfile
from avocet.errors import AvocetError
from avocet.project import write_text

UNMET_FILE = "UNMET.yaml"


@dataclass
class Status:
    block: str
    id: str
    kind: str
    status: str        # pass | fail | unmeasured
    value: object
    limit: object
    unit: str


def load_list(root: Path) -> dict:
    path = Path(root, UNMET_FILE)
    data, lines = yamlfile.load(path, "unmet list")
    data = {} if data is None else data
    if not isinstance(data, dict):
        raise AvocetError("unmet list must be a mapping with 'released' and 'rows'", path, lines.at())
    for key in data:
        if key not in ("released", "rows"):
            raise AvocetError(f"unknown field '{key}' (known: released, rows)", path, lines.at(key))
    data.setdefault("rows", [])
    data.setdefault("released", None)
    if data["rows"] is None:
        data["rows"] = []
    if not isinstance(data["rows"], list):
        raise AvocetError("'rows' must be a list of {block, id, why}", path, lines.at("rows"))
    if data["released"] is not None and not isinstance(data["released"], str):
        raise AvocetError(f"'released' must be a version string or null, not {data['released']!r}",
                          path, lines.at("released"))
    for i, r in enumerate(data["rows"]):
        if not isinstance(r, dict) or not isinstance(r.get("block"), str) or not isinstance(r.get("id"), str):
            raise AvocetError("each row names its block and id (and why)", path, lines.at("rows", i))
    return data


def statuses(specs, figures: dict) -> list[Status]:
    """figures: {block: {row_id: value}}; a value missing means unmeasured."""
    out = []
    for spec in specs:
        got = figures.get(spec.block, {})
        for row in spec.rows:
            v = got.get(row.id)
            out.append(Status(spec.block, row.id, row.kind, row.check(v), v, row.limit, row.unit))
    return out


def gate(stats: list[Status], listed: dict) -> list[str]:
    """Problems that fail CI; empty when the list and the measurements agree."""
    on_list = {(r["block"], r["id"]) for r in listed["rows"]}
    problems = []
    released = bool(listed.get("released"))
    for s in stats:
        if s.kind != "binding":
            continue
        key = (s.block, s.id)
        if s.status != "pass":
            if released:
                problems.append(f"{s.block}.{s.id}: {s.status} after release {listed['released']}")
            elif key not in on_list:
                problems.append(f"{s.block}.{s.id}: {s.status} but not on the unmet list")
        elif key in on_list:
            problems.append(f"{s.block}.{s.id}: passes now; take it off the unmet list")
    known = {(s.block, s.id) for s in stats}
    for key in sorted(on_list - known):
        problems.append(f"{key[0]}.{key[1]}: on the unmet list but in no spec table")
    return problems


def render(listed: dict, stats: list[Status]) -> str:
    by = {(s.block, s.id): s for s in stats}
    lines = [f"UNMET LIST ({len(listed['rows'])} binding rows not yet met)"]
    for r in listed["rows"]:
        s = by.get((r["block"], r["id"]))
        now = f"{s.status}, measured {fmt(s.value)} vs limit {fmt(s.limit)} {s.unit}" if s else "unknown row"
        lines.append(f"  - {r['block']}.{r['id']}: {now} -- {r.get('why', '')}")
    stretch = [s for s in stats if s.kind == "stretch"]
    for s in stretch:
        lines.append(f"  (stretch, gates nothing) {s.block}.{s.id}: {s.status}, "
                     f"measured {fmt(s.value)} vs {fmt(s.limit)} {s.unit}")
    return "\n".join(lines)


def fmt(v):
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def release(root: Path, version: str, stats: list[Status], problems: list[str]) -> None:
    """Cut a release: the list must be empty AND the measurements must bear it out, so a list
    emptied by hand while rows are unmeasured or failing is refused."""
    path = Path(root, UNMET_FILE)
    listed = load_list(root)
    if listed["rows"]:
        raise AvocetError(f"no release while the unmet list holds {len(listed['rows'])} rows", path)
    open_rows = [f"{s.block}.{s.id} {s.status}" for s in stats if s.kind == "binding" and s.status != "pass"]
    if open_rows:
        raise AvocetError(f"no release: {len(open_rows)} binding rows are not met by the measurements "
                          f"({', '.join(open_rows[:5])}{', ...' if len(open_rows) > 5 else ''})", path)
    if problems:
        raise AvocetError(f"no release while the sign-off gate fails: {problems[0]}"
                          + (f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""), path)
    if not isinstance(version, str) or not version.strip():
        raise AvocetError("a release needs a version (make release VERSION=x)", path)
    listed["released"] = version
    write_text(path, yaml.safe_dump(listed, sort_keys=False))
