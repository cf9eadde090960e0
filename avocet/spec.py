"""The specification table: one YAML file per block, the single source of truth for limits.

A row: id, parameter, limit, specified (the specification's own figure), unit, side
(max | min | range | true), conditions, kind (binding | stretch), optionally
corners (the corner sets the row is judged over; default every simulated one)
and, where a limit was revised at the first milestone, `revised` with the
reason. A revision keeps the limit's sign and moves it by a factor of 2 at most.

Every mistake in the file is one AvocetError naming the file, the line and the
cause: a spec that loads is one the benches can run on.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

from avocet import yamlfile
from avocet.errors import AvocetError

SIDES = ("max", "min", "range", "true")
KINDS = ("binding", "stretch")
# What a temperature sensor's front-end may be read as (the modulator's count gives x exactly).
READINGS = ("x", "mu", "bs", "vi")
REQUIRED = ("id", "parameter", "limit", "unit", "side", "conditions", "kind")


@dataclass
class Row:
    id: str
    parameter: str
    limit: object
    unit: str
    side: str
    conditions: str
    kind: str
    specified: object = None       # the specification's own figure
    revised: str | None = None
    analysis: str | None = None     # the milestone-1 hand analysis behind the limit
    corners: list | None = None     # corner sets this row is judged over (None: all simulated)
    waits_on: str | None = None     # what must be built before the row can be measured (a layout)

    def check(self, value) -> str:
        """'pass', 'fail' or 'unmeasured' for a measured value (None = not measured).

        Anything that is not a plain measured value of the row's kind fails: a NaN,
        a string from a hand-edited results file, a number on a true/false row.
        """
        if value is None:
            return "unmeasured"
        if self.side == "true":
            return "pass" if value is True else "fail"
        if not _is_number(value):
            return "fail"
        value = float(value)
        if math.isnan(value):
            return "fail"
        if self.side == "max":
            ok = value <= self.limit
        elif self.side == "min":
            ok = value >= self.limit
        else:
            lo, hi = self.limit
            ok = lo <= value <= hi
        return "pass" if ok else "fail"


@dataclass
class Spec:
    block: str
    path: Path
    kit: str
    conditions: dict
    rows: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)
    lines: yamlfile.Lines = field(default_factory=yamlfile.Lines, repr=False)

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise AvocetError(f"no row '{rid}' in spec", self.path)

    def line(self, *path):
        return self.lines.at(*path)


def _is_number(v) -> bool:
    # bool is an int to Python, but `limit: true` on a max row is a slip, not 1
    return isinstance(v, Real) and not isinstance(v, bool)


def _count(v, least: int) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= least


def _names(v) -> bool:
    return isinstance(v, list) and bool(v) and all(isinstance(x, str) for x in v)


def _pairs(v, inside: bool) -> bool:
    """A list of [V_I, VH] input points; inside: the modulator's range 0 < V_I < VH."""
    return (isinstance(v, list) and bool(v) and all(isinstance(p, list) and len(p) == 2 and all(_is_number(x) for x in p)
                                                   and (not inside or 0 < p[0] < p[1]) for p in v))


def _pair(v) -> bool:
    return isinstance(v, list) and len(v) == 2 and all(_is_number(x) for x in v) and v[0] < v[1]


# What each condition a bench may read must look like: (test, what it must be).
CONDITION_TYPES = {
    "vdd": (lambda v: _is_number(v) and v > 0, "a supply voltage > 0"),
    "vdd_range": (_pair, "two supply voltages [low, high], low < high"),
    "temp_nom": (_is_number, "a temperature in C"),
    "temp_range": (_pair, "two temperatures [low, high] in C, low < high"),
    "temp_step": (lambda v: _is_number(v) and v > 0, "a temperature step > 0 C"),
    "corners": (_names, "a list of corner-set names"),
    "corners_full": (_names, "a list of corner-set names"),
    "startup_temps": (lambda v: isinstance(v, list) and v and all(_is_number(x) for x in v),
                      "a list of temperatures in C"),
    "startup_ramp": (lambda v: _is_number(v) and v > 0, "a ramp time > 0 s"),
    "startup_settle": (lambda v: _is_number(v) and 0 < v < 1, "a fraction between 0 and 1"),
    "cal_two_point": (_pair, "two calibration temperatures [low, high] in C"),
    "cal_one_point": (_is_number, "a calibration temperature in C"),
    "master_order": (lambda v: _count(v, 1), "a polynomial order >= 1"),
    "mc_samples_ci": (lambda v: _count(v, 2), "a whole number of samples >= 2 (a sigma needs two)"),
    "mc_samples_full": (lambda v: _count(v, 2), "a whole number of samples >= 2 (a sigma needs two)"),
    "mc_seed": (lambda v: _count(v, 0), "a whole number >= 0"),
    "mc_seed_global": (lambda v: _count(v, 0), "a whole number >= 0"),
    "mc_seed_joint": (lambda v: _count(v, 0), "a whole number >= 0"),
    "reading": (lambda v: v in READINGS, f"one of the readings {', '.join(READINGS)}"),
    "reading_a": (lambda v: _is_number(v) and -1 < v < 10, "a number (the mu reading's a, about 0..3)"),
    "rc_corners": (_names, "a list of interconnect corner names"),
    "temps": (lambda v: isinstance(v, list) and v and all(_is_number(x) for x in v), "a list of temperatures in C"),
    "f_clk": (lambda v: _is_number(v) and v > 0, "a clock frequency > 0 Hz"),
    "clk_edge": (lambda v: _is_number(v) and v > 0, "a clock edge time > 0 s"),
    "n_short": (lambda v: _count(v, 16), "a whole number of cycles >= 16"),
    "n_design": (lambda v: _count(v, 16), "a whole number of cycles >= 16"),
    "points": (lambda v: _pairs(v, inside=True), "a list of [V_I, VH] pairs with 0 < V_I < VH"),
    "extremes": (lambda v: _pairs(v, inside=True), "a list of [V_I, VH] pairs with 0 < V_I < VH"),
    "chain_corner": (lambda v: isinstance(v, str) and bool(v), "a corner-set name"),
    "chain_settle": (lambda v: _is_number(v) and v >= 0, "a settling time >= 0 s before the reset is released"),
}


def load(path: Path, known_conditions=None, required=None) -> Spec:
    """Load and check a spec table. known_conditions: the condition names the block's
    benches read; any other name is an error (a field nothing reads is a silent no-op).
    required: the names that must be there (default: every known one)."""
    path = Path(path)
    data, lines = yamlfile.load(path, "spec")
    if data is None:
        raise AvocetError("spec is empty: it needs block, kit, conditions and rows", path)
    if not isinstance(data, dict):
        raise AvocetError("spec must be a mapping with block, kit, conditions and rows", path, lines.at())
    for key in data:
        if key not in ("block", "kit", "conditions", "checks", "rows"):
            raise AvocetError(f"unknown top-level field '{key}' (known: block, kit, conditions, checks, rows)",
                              path, lines.at(key))
    for key in ("block", "kit"):
        if key not in data:
            raise AvocetError(f"'{key}:' missing: the spec names its {key}", path)
        if not isinstance(data[key], str) or not data[key]:
            raise AvocetError(f"'{key}' must name the {key}, not {data[key]!r}", path, lines.at(key))
    from avocet.kits import corner_names
    corners = corner_names(data["kit"], path, lines.at("kit"))
    conditions = data.get("conditions") or {}
    if not isinstance(conditions, dict):
        raise AvocetError("'conditions' must be a mapping", path, lines.at("conditions"))
    _check_conditions(conditions, known_conditions, corners, path, lines,
                      known_conditions if required is None else required)
    raw_rows = data.get("rows")
    if not isinstance(raw_rows, list) or not raw_rows:
        raise AvocetError("'rows' must be a list of spec rows", path, lines.at("rows") if "rows" in data else None)
    rows, seen = [], {}
    for i, raw in enumerate(raw_rows):
        at = lines.at("rows", i)
        row = _row(raw, path, lines, i, corners)
        if row.id in seen:
            raise AvocetError(f"row id '{row.id}' appears twice (first at line {seen[row.id]})",
                              path, lines.at("rows", i, "id"))
        seen[row.id] = at
        rows.append(row)
    checks = data.get("checks") or {}
    if not isinstance(checks, dict):
        raise AvocetError("'checks' must be a mapping", path, lines.at("checks"))
    return Spec(data["block"], path, data["kit"], conditions, rows, checks, lines)


def _check_conditions(cond: dict, known, corners, path, lines, required=None):
    for key, value in cond.items():
        at = lines.at("conditions", key)
        if known is not None and key not in known:
            raise AvocetError(f"condition '{key}' is read by no bench of this block "
                              f"(they read: {', '.join(sorted(known))})", path, at)
        if key in CONDITION_TYPES:
            test, want = CONDITION_TYPES[key]
            if not test(value):
                raise AvocetError(f"condition '{key}' must be {want}, not {value!r}", path, at)
        if key in ("corners", "corners_full", "chain_corner"):
            for cn in ([value] if isinstance(value, str) else value):
                if cn not in corners:
                    raise AvocetError(f"unknown corner '{cn}' in '{key}' (known: {', '.join(corners)})",
                                      path, at)
    for key in (required or ()):
        if key not in cond:
            raise AvocetError(f"condition '{key}' missing: the block's benches read it", path,
                              lines.at("conditions"))


def _row(raw, path, lines, i, corners) -> Row:
    at = lines.at("rows", i)
    if not isinstance(raw, dict):
        raise AvocetError("a row must be a mapping of id, parameter, limit, ...", path, at)
    rid = raw.get("id", f"#{i + 1}")
    missing = [k for k in REQUIRED if k not in raw]
    if missing:
        raise AvocetError(f"row '{rid}' lacks {', '.join(missing)}", path, at)
    for k in raw:
        if k not in Row.__dataclass_fields__:
            raise AvocetError(f"row '{rid}': unknown field '{k}' (known: {', '.join(Row.__dataclass_fields__)})",
                              path, lines.at("rows", i, k))
    if not isinstance(rid, str) or not rid:
        raise AvocetError("row id must be a name", path, lines.at("rows", i, "id"))
    if raw["side"] not in SIDES:
        raise AvocetError(f"row '{rid}': side must be one of {', '.join(SIDES)}, not {raw['side']!r}",
                          path, lines.at("rows", i, "side"))
    if raw["kind"] not in KINDS:
        raise AvocetError(f"row '{rid}': kind must be one of {', '.join(KINDS)}, not {raw['kind']!r}",
                          path, lines.at("rows", i, "kind"))
    for k in ("limit", "specified"):
        if k in raw and raw[k] is not None:
            _check_limit(rid, k, raw[k], raw["side"], path, lines.at("rows", i, k))
    if raw.get("corners") is not None:
        cs = raw["corners"]
        if not isinstance(cs, list) or not cs or any(c not in corners for c in cs):
            raise AvocetError(f"row '{rid}': corners must be a list of corner sets out of "
                              f"{', '.join(corners)}, not {cs!r}", path, lines.at("rows", i, "corners"))
    if raw.get("waits_on") is not None and not (isinstance(raw["waits_on"], str) and raw["waits_on"].strip()):
        raise AvocetError(f"row '{rid}': waits_on names what is not built yet, not {raw['waits_on']!r}",
                          path, lines.at("rows", i, "waits_on"))
    row = Row(**{k: raw[k] for k in raw})
    _check_revision(row, path, lines.at("rows", i, "limit"))
    return row


def _check_limit(rid, key, v, side, path, at):
    if side == "true":
        if v is not True:
            raise AvocetError(f"row '{rid}': a true row's {key} is true, not {v!r}", path, at)
        return
    if side == "range":
        if not _pair(v):
            raise AvocetError(f"row '{rid}': a range row's {key} is two numbers [low, high] with "
                              f"low < high, not {v!r}", path, at)
        vals = v
    else:
        if not _is_number(v):
            raise AvocetError(f"row '{rid}': {key} must be a number in the row's unit (SI, e.g. 4.0e-6), "
                              f"not {v!r}", path, at)
        vals = [v]
        if v < 0:
            # max/min rows here hold magnitudes (current, error, time, area); a signed figure
            # is a range row, so a minus sign is a slip that would turn the check inside out
            raise AvocetError(f"row '{rid}': {key} {v} is negative; a {side} row holds a magnitude "
                              f"(write a signed figure as a range row)", path, at)
    if any(math.isnan(x) or math.isinf(x) for x in map(float, vals)):
        raise AvocetError(f"row '{rid}': {key} must be finite, not {v!r}", path, at)


def _check_revision(row: Row, path: Path, at):
    """A changed limit needs a written reason, keeps its sign and stays within a factor of 2."""
    if row.specified is None or row.side == "true" or row.limit == row.specified:
        return
    if not row.revised:
        raise AvocetError(f"row '{row.id}': limit {row.limit} differs from the specification's {row.specified} "
                          f"without a reason (field 'revised')", path, at)
    pairs = zip(row.limit, row.specified) if row.side == "range" else [(row.limit, row.specified)]
    for lim, spc in pairs:
        if lim == spc:
            continue
        # the ratio, not its magnitude: -4 against 4 is a flipped sign, not "within 2x"
        if spc == 0 or not (0.5 <= lim / spc <= 2.0):
            raise AvocetError(f"row '{row.id}': revised limit {lim} is not within a factor 2 of the "
                              f"specification's {spc} with the same sign", path, at)
