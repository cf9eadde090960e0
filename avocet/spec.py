"""The specification table: one YAML file per block, the single source of truth for limits.

A row: id, parameter, limit, brief (the brief's own figure), unit, side
(max | min | range | true), conditions, kind (binding | stretch) and, where a
limit was revised at the first milestone, `revised` with the reason. A
revision may move a limit by a factor of 2 at most (6 dB).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from avocet.errors import AvocetError

SIDES = ("max", "min", "range", "true")
KINDS = ("binding", "stretch")


@dataclass
class Row:
    id: str
    parameter: str
    limit: object
    unit: str
    side: str
    conditions: str
    kind: str
    brief: object = None
    revised: str | None = None
    analysis: str | None = None     # the milestone-1 hand analysis behind the limit

    def check(self, value) -> str:
        """'pass', 'fail' or 'unmeasured' for a measured value (None = not measured)."""
        if value is None:
            return "unmeasured"
        if self.side == "true":
            return "pass" if value is True else "fail"
        if isinstance(value, float) and math.isnan(value):
            return "fail"
        if self.side == "max":
            return "pass" if value <= self.limit else "fail"
        if self.side == "min":
            return "pass" if value >= self.limit else "fail"
        lo, hi = self.limit
        return "pass" if lo <= value <= hi else "fail"


@dataclass
class Spec:
    block: str
    path: Path
    kit: str
    conditions: dict
    rows: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise AvocetError(f"no row '{rid}' in spec", self.path)


def _line_of(path: Path, needle: str):
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if needle in line:
            return i
    return None


def load(path: Path) -> Spec:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        line = getattr(getattr(e, "problem_mark", None), "line", None)
        raise AvocetError(f"spec is not valid YAML: {e}", path, line + 1 if line is not None else None) from e
    except FileNotFoundError as e:
        raise AvocetError("spec file not found", path) from e
    rows = []
    for raw in data.get("rows", []):
        rid = raw.get("id", "?")
        at = _line_of(path, f"id: {rid}")
        missing = [k for k in ("id", "parameter", "limit", "unit", "side", "conditions", "kind") if k not in raw]
        if missing:
            raise AvocetError(f"row '{rid}' lacks {', '.join(missing)}", path, at)
        if raw["side"] not in SIDES:
            raise AvocetError(f"row '{rid}': side must be one of {SIDES}", path, at)
        if raw["kind"] not in KINDS:
            raise AvocetError(f"row '{rid}': kind must be one of {KINDS}", path, at)
        row = Row(**{k: raw.get(k) for k in Row.__dataclass_fields__ if k in raw})
        _check_revision(row, path, at)
        rows.append(row)
    return Spec(data["block"], path, data.get("kit", "ihp-sg13g2"), data.get("conditions", {}),
                rows, data.get("checks", {}))


def _check_revision(row: Row, path: Path, at):
    """A changed limit needs a written reason and stays within a factor of 2 of the brief."""
    if row.brief is None or row.side == "true" or row.limit == row.brief:
        return
    if not row.revised:
        raise AvocetError(f"row '{row.id}': limit differs from the brief's figure without a reason", path, at)
    pairs = zip(row.limit, row.brief) if row.side == "range" else [(row.limit, row.brief)]
    for lim, brf in pairs:
        if brf == 0 or lim == 0 or not (0.5 <= abs(lim / brf) <= 2.0):
            raise AvocetError(f"row '{row.id}': revised limit {lim} is more than a factor 2 from the brief's {brf}",
                              path, at)


def all_specs(root: Path) -> list[Spec]:
    return [load(p) for p in sorted(Path(root, "blocks").glob("*/spec.yaml"))]
