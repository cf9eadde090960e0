"""How a row's figure is chosen from many measurements: always the worst one.

The same rule serves every place a row is measured more than once: over corner
sets (supply shift, start-up, current, ...) and over views (schematic and
extracted). "Worst" follows the row's side; a NaN or a value of the wrong kind
is worse than any number, so it can never hide behind a good one.
"""
from __future__ import annotations

import math
from numbers import Real


def _bad(v) -> bool:
    if isinstance(v, bool):
        return False
    return not isinstance(v, Real) or math.isnan(v)


def worst(row, values):
    """The value of `values` (None = not measured) that is worst for `row`; None if none measured."""
    vals = [v for v in values if v is not None]
    if not vals:
        return None
    if row.side == "true":
        return all(v is True for v in vals)
    for v in vals:
        if _bad(v):
            return v
    if row.side == "max":
        return max(vals)
    if row.side == "min":
        return min(vals)
    lo, hi = row.limit
    mid = (lo + hi) / 2
    # outside the range is always farther from its middle than anything inside
    return max(vals, key=lambda v: abs(v - mid))


def worst_corner(row, per_corner: dict):
    """(corner, figure) of the row's worst corner set, from {corner: {row id: value}}.

    A row that names its corners (`corners: [tt]`) is judged at those only; if none
    of them was simulated the row is unmeasured here, never judged at another corner:
    (None, None).
    """
    cs = row.corners if row.corners else list(per_corner)
    vals = {c: per_corner[c][row.id] for c in cs if c in per_corner and row.id in per_corner[c]}
    if not vals:
        return None, None
    fig = worst(row, list(vals.values()))
    # the first corner holding the worst value (`is` first, so a NaN finds itself); a true
    # row's verdict is all(...), which no corner holds: its worst is the first not True
    at = [c for c, v in vals.items() if v is fig or v == fig] or [c for c, v in vals.items() if v is not True]
    return at[0], fig


def over_corners(spec, per_corner: dict) -> dict:
    """{row id: worst figure over the row's corner sets} from {corner: {row id: value}}."""
    out = {}
    for row in spec.rows:
        _, fig = worst_corner(row, per_corner)
        if fig is not None:
            out[row.id] = fig
    return out


def row_figures(row, results: dict):
    """(schematic, extracted, judged) figures of one row from a block's results.

    Layout-only figures (area) sit under results['figures'] and count as schematic.
    The judged figure is the worse of the two views.
    """
    sch = (results.get("schematic") or {}).get("figures", {}).get(row.id,
                                                                  (results.get("figures") or {}).get(row.id))
    ext = (results.get("extracted") or {}).get("figures", {}).get(row.id)
    return sch, ext, worst(row, (sch, ext))


def worst_at_text(row, results: dict) -> str:
    """Where the row's judged figure occurs: view, corner or population, temperature, supply."""
    sch, ext, judged = row_figures(row, results)
    view = "extracted" if ext is not None and ext == judged and ext != sch else "schematic"
    at = ((results.get(view) or {}).get("worst_at") or {}).get(row.id)
    if not at:
        return ""
    parts = [view]
    for k in ("corner", "population"):
        if k in at:
            parts.append(str(at[k]))
    if "sample" in at:
        parts.append(f"sample {at['sample']}")
    t = at.get("temp")
    if isinstance(t, list):
        parts.append(f"{min(t):g}..{max(t):g} C")
    elif t is not None:
        parts.append(f"{t:g} C")
    v = at.get("vdd")
    if isinstance(v, list):
        parts.append(f"{min(v):g}..{max(v):g} V")
    elif v is not None:
        parts.append(f"{v:g} V")
    return ", ".join(parts)
