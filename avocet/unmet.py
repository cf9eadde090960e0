"""The one list of what is not yet built or met, and the gate that keeps it honest.

The register (requirements.yaml) names everything the specification asks; avocet.requirements
says where each item stands. UNMET.yaml is the committed list of the items that are not built
or not met, stretch rows included. CI prints it every run and fails when it and the evidence
disagree: an item not built or not met that is missing from it, or one built and met still on it.

`avocet release` refuses while the list holds any entry but a row that analysis and three recorded
attempts show out of reach; such a row stays on the list, printed as unmet with its best figure.
From the first release on, a binding item not met fails CI.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from avocet import yamlfile
from avocet.errors import AvocetError
from avocet.project import write_text

UNMET_FILE = "UNMET.yaml"
ATTEMPTS_NEEDED = 3


def load_list(root: Path) -> dict:
    path = Path(root, UNMET_FILE)
    data, lines = yamlfile.load(path, "unmet list")
    data = {} if data is None else data
    if not isinstance(data, dict):
        raise AvocetError("unmet list must be a mapping with 'released' and 'items'", path, lines.at())
    for key in data:
        if key not in ("released", "items"):
            raise AvocetError(f"unknown field '{key}' (known: released, items)", path, lines.at(key))
    data.setdefault("released", None)
    data["items"] = data.get("items") or []
    if not isinstance(data["items"], list):
        raise AvocetError("'items' must be a list of {id, why}", path, lines.at("items"))
    if data["released"] is not None and not isinstance(data["released"], str):
        raise AvocetError(f"'released' must be a version string or null, not {data['released']!r}",
                          path, lines.at("released"))
    seen = set()
    for i, e in enumerate(data["items"]):
        at = lines.at("items", i)
        if not isinstance(e, dict) or not isinstance(e.get("id"), str):
            raise AvocetError("each entry names its register item (id) and why it is open", path, at)
        if e["id"] in seen:
            raise AvocetError(f"item '{e['id']}' is listed twice", path, at)
        seen.add(e["id"])
        for key in e:
            if key not in ("id", "why", "out_of_reach"):
                raise AvocetError(f"unknown entry field '{key}' (known: id, why, out_of_reach)",
                                  path, lines.at("items", i, key))
        oor = e.get("out_of_reach")
        if oor is not None:
            _check_out_of_reach(oor, path, lines, i)
    data["path"] = path
    return data


def _check_out_of_reach(oor, path, lines, i) -> None:
    at = lines.at("items", i, "out_of_reach")
    if not isinstance(oor, dict) or not isinstance(oor.get("analysis"), str) or not oor["analysis"].strip():
        raise AvocetError("out_of_reach holds the analysis (text) and the attempts", path, at)
    atts = oor.get("attempts")
    if not isinstance(atts, list):
        raise AvocetError("out_of_reach: attempts is a list of {commit, figure, tried}", path, at)
    for j, a in enumerate(atts):
        if not (isinstance(a, dict) and isinstance(a.get("commit"), str) and a["commit"].strip()
                and isinstance(a.get("figure"), (int, float)) and not isinstance(a.get("figure"), bool)
                and isinstance(a.get("tried"), str) and a["tried"].strip()):
            raise AvocetError("each attempt names its commit, its figure (a number) and what was tried",
                              path, lines.at("items", i, "out_of_reach", "attempts", j))


def out_of_reach(entry: dict) -> bool:
    """An entry a release may stand with: analysis and at least three recorded attempts."""
    oor = entry.get("out_of_reach")
    return bool(oor) and len(oor.get("attempts") or []) >= ATTEMPTS_NEEDED


def gate(standings, listed: dict) -> list[str]:
    """Problems that fail CI; empty when the list and the evidence agree."""
    by = {s.item.id: s for s in standings}
    entries = {e["id"]: e for e in listed["items"]}
    released = listed.get("released")
    problems = []
    for s in standings:
        if s.met:
            if s.item.id in entries:
                problems.append(f"{s.item.id}: built and met now; take it off the unmet list")
            continue
        e = entries.get(s.item.id)
        if released and not s.stretch and not (e and out_of_reach(e)):
            problems.append(f"{s.item.id}: {s.state}{_fig(s)} after release {released}")
        elif e is None:
            problems.append(f"{s.item.id}: {s.state}{_fig(s)} but not on the unmet list")
    for iid, e in entries.items():
        s = by.get(iid)
        if s is None:
            problems.append(f"{iid}: on the unmet list but not in the register")
        elif e.get("out_of_reach") is not None and s.item.kind != "row":
            problems.append(f"{iid}: only a row can be out of reach, not {s.item.evidence()}")
    return problems


def _fig(s) -> str:
    if s.figure is None:
        return ""
    lim = f" against {s.detail}" if s.item.kind == "row" else ""
    return f", {fmt(s.figure)} {s.unit}{lim}".rstrip()


def render(listed: dict, standings) -> str:
    entries = {e["id"]: e for e in listed["items"]}
    open_ = [s for s in standings if not s.met]
    lines = [f"UNMET LIST: {len(open_)} of {len(standings)} register items not yet built or met"
             + (f" (released {listed['released']})" if listed.get("released") else "")]
    for s in open_:
        kind = ("stretch row" if s.stretch else "row") if s.item.kind == "row" else s.item.kind
        now = {"not built": "not built", "not run": "not run", "failing": "not met"}[s.state]
        fig = f": {fmt(s.figure)} {s.unit}".rstrip() if s.figure is not None else ""
        lim = f" (limit {s.detail})" if s.item.kind == "row" else (f" ({s.detail})" if s.detail else "")
        lines.append(f"  - {s.item.id} [{kind} {s.item.arg}{', project' if s.item.own else ''}] {now}{fig}{lim}")
        lines.append(f"      {s.item.what}")
        e = entries.get(s.item.id)
        if e and e.get("why"):
            lines.append(f"      why: {' '.join(str(e['why']).split())}")
        if e and e.get("out_of_reach"):
            oor = e["out_of_reach"]
            best = min((a["figure"] for a in oor["attempts"]), default=None)
            lines.append(f"      out of reach ({len(oor['attempts'])} of {ATTEMPTS_NEEDED} attempts recorded"
                         + (f", best {fmt(best)} {s.unit}".rstrip() if best is not None else "") + f"): {oor['analysis']}")
            for a in oor["attempts"]:
                lines.append(f"        attempt {a['commit']}: {fmt(a['figure'])} {s.unit} -- {a['tried']}")
    if not open_:
        lines.append("  (empty: every item of the register is built and met)")
    return "\n".join(lines)


def fmt(v):
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def release(root: Path, version: str, standings, problems: list[str]) -> None:
    """Cut a release: the list may hold only rows shown out of reach, and the evidence must bear it out,
    so a list emptied by hand while items are open is refused."""
    listed = load_list(root)
    path = listed["path"]
    blocking = [e["id"] for e in listed["items"] if not out_of_reach(e)]
    if blocking:
        raise AvocetError(f"no release while the unmet list holds {len(blocking)} entries that are not rows "
                          f"shown out of reach by analysis and {ATTEMPTS_NEEDED} recorded attempts "
                          f"({', '.join(blocking[:5])}{', ...' if len(blocking) > 5 else ''})", path)
    listed_ids = {e["id"] for e in listed["items"]}
    open_ = [f"{s.item.id} {s.state}" for s in standings if not s.met and s.item.id not in listed_ids]
    if open_:
        raise AvocetError(f"no release: {len(open_)} register items are not built or met "
                          f"({', '.join(open_[:5])}{', ...' if len(open_) > 5 else ''})", path)
    if problems:
        raise AvocetError(f"no release while the sign-off gate fails: {problems[0]}"
                          + (f" (+{len(problems) - 1} more)" if len(problems) > 1 else ""), path)
    if not isinstance(version, str) or not version.strip():
        raise AvocetError("a release needs a version (make release VERSION=x)", path)
    # only the released line changes: the entries' comments and analyses stay as written
    text = path.read_text()
    new, n = re.subn(r"(?m)^released:.*$", f"released: {yaml.safe_dump(version).splitlines()[0]}", text, count=1)
    write_text(path, new if n else f"released: {yaml.safe_dump(version).splitlines()[0]}\n" + text)
