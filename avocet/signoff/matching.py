"""Geometric check of matched device groups: common centroid, equal unit sizes, end dummies, one orientation.

LVS compares a device's total W (or a resistor's w and l) and nothing about
how it is drawn, so a pair whose units are 7.8 and 8.2 um wide, whose
centroids sit apart, or whose end units see no dummy passes LVS and DRC yet
does not match. A block's layout script names its matched groups; this
reads the drawn GDS back and measures each group.

Each matched device is one or more unit cells (mos) or strip cells (res),
every one a distinct cell placed once anywhere under the top cell. All
geometry is taken in the top cell's coordinates, so a unit inside a
sub-cell, mirrored or rotated, is measured where it really lies.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

from avocet.errors import AvocetError
from avocet.layout.gds import open_cell
from avocet.kits.ihp_sg13g2.layers import LAYERS

CENTROID_TOL_UM = 0.05   # max distance of any member's centroid from the first member's
SIZE_TOL_UM = 0.0        # max spread of finger W, finger L, strip w, strip l over the group (members and dummies)
DUMMY_REACH_UM = 3.0     # a dummy must lie within this distance of the outermost member at each end

KINDS = ("mos", "res")
AXES = ("x", "y")
_ORIENT = {0: "R0", 1: "R90", 2: "R180", 3: "R270", 4: "M0", 5: "M45", 6: "M90", 7: "M135"}


@dataclass(frozen=True)
class Group:
    name: str                               # e.g. "pmos_pair"
    kind: str                               # "mos" or "res"
    members: dict[str, tuple[str, ...]]     # device name -> its unit cells (mos) or strip cells (res)
    dummies: tuple[str, ...]                # dummy unit/strip cells
    axis: str                               # "x" or "y": the direction the array runs


@dataclass
class GroupResult:
    name: str
    kind: str
    ok: bool
    reason: str
    # member -> distance (um) of its centroid from the first member's; the first is 0.0
    centroid_offsets: dict[str, float] = field(default_factory=dict)
    centroid_dxdy: dict[str, tuple[float, float]] = field(default_factory=dict)
    centroids: dict[str, tuple[float, float]] = field(default_factory=dict)   # um, top cell
    # finger W / L (mos) or strip w / l (res): max - min over members and dummies, um
    w_spread: float | None = None
    l_spread: float | None = None
    w_range: tuple[float, float] | None = None
    l_range: tuple[float, float] | None = None
    dummy_low: float | None = None     # um to the outermost member at the low end; None: no dummy
    dummy_high: float | None = None
    orientation: str | None = None     # the shared one, or the most common when they differ
    orientations: dict[str, str] = field(default_factory=dict)   # cell -> orientation
    centroid_ok: bool = False
    size_ok: bool = False
    dummies_ok: bool = False
    orientation_ok: bool = False


# ---------------------------------------------------------------- input



def _validate(groups) -> None:
    seen = set()
    for g in groups:
        if not isinstance(g, Group):
            raise AvocetError(f"matched group must be a Group, got {type(g).__name__}")
        where = f"matched group '{g.name}'"
        if g.name in seen:
            raise AvocetError(f"{where} is named twice")
        seen.add(g.name)
        if g.kind not in KINDS:
            raise AvocetError(f"{where}: kind must be one of {', '.join(KINDS)}, got {g.kind!r}")
        if g.axis not in AXES:
            raise AvocetError(f"{where}: axis must be one of {', '.join(AXES)}, got {g.axis!r}")
        if not isinstance(g.members, dict) or not g.members:
            raise AvocetError(f"{where} has no members")
        named = []
        for dev, cells in g.members.items():
            # a bare string would be read as one cell per character
            if isinstance(cells, str) or not cells:
                raise AvocetError(f"{where}: member '{dev}' needs a tuple of one or more cell names")
            named += list(cells)
        if isinstance(g.dummies, str):
            raise AvocetError(f"{where}: dummies must be a tuple of cell names, got a string")
        named += list(g.dummies)
        if not all(isinstance(c, str) and c for c in named):
            raise AvocetError(f"{where}: cell names must be non-empty strings")
        twice = sorted(c for c, n in Counter(named).items() if n > 1)
        if twice:
            raise AvocetError(f"{where} names cell(s) {', '.join(twice)} more than once")


def _layer_index(layout, layers: dict, name: str):
    if name not in layers:
        raise AvocetError(f"layer map has no '{name}'")
    layer, datatype = layers[name]
    return layout.find_layer(layer, datatype)


# ---------------------------------------------------------------- geometry

def _placements(layout, top, wanted: set[int]) -> dict[int, list]:
    """Every placement (as ICplxTrans into the top cell) of each wanted cell under top."""
    import klayout.db as kdb
    # Only descend into cells that lead to a wanted cell: a block's fill or
    # pcell hierarchy is never walked.
    leads = set()
    for ci in wanted:
        leads.update(layout.cell(ci).caller_cells())
    found: dict[int, list] = {ci: [] for ci in wanted}

    def walk(cell, t):
        for inst in cell.each_inst():
            ci = inst.cell_index
            if ci not in wanted and ci not in leads:
                continue
            for it in inst.cell_inst.each_cplx_trans():
                tt = t * it
                if ci in wanted:
                    found[ci].append(tt)
                if ci in leads:
                    walk(layout.cell(ci), tt)

    walk(top, kdb.ICplxTrans())
    return found


def _orientation(t) -> str:
    """KLayout's fixpoint names (R0 ... M135); off the axes, mirror at x then rotate; magnification as *m."""
    if t.is_ortho():
        base = _ORIENT[t.rot()]
    else:
        base = ("M0+" if t.is_mirror() else "") + f"R{t.angle:g}"
    return base if abs(t.mag - 1.0) < 1e-12 else f"{base}*{t.mag:g}"


def _cell_region(layout, ci, index, t):
    import klayout.db as kdb
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(ci).begin_shapes_rec(index)).transformed(t).merged()


def _rect(poly):
    """The polygon's box if it is an axis-parallel rectangle, else None."""
    b = poly.bbox()
    if poly.holes() or poly.area() != b.area():
        return None
    return b


def _mos_fingers(layout, ci, t, idx) -> tuple[list, str | None]:
    """Fingers of one unit cell in top coordinates as (box, W, L) in dbu, or a reason there are none."""
    import klayout.db as kdb
    act = _cell_region(layout, ci, idx["Activ"], t)
    poly = _cell_region(layout, ci, idx["GatPoly"], t)
    gates = (act & poly).merged()
    if gates.is_empty():
        return [], "has no gate (GatPoly AND Activ)"
    diff = act - poly
    fingers = []
    for p in gates.each():
        b = _rect(p)
        if b is None:
            return [], f"has a gate that is not a rectangle at {_box_um(p.bbox(), layout.dbu)} um"
        # L runs from source to drain: the direction in which Activ goes on past both sides of the gate.
        along_x = _beside(diff, kdb.Box(b.left - 1, b.bottom, b.left, b.top)) and \
            _beside(diff, kdb.Box(b.right, b.bottom, b.right + 1, b.top))
        along_y = _beside(diff, kdb.Box(b.left, b.bottom - 1, b.right, b.bottom)) and \
            _beside(diff, kdb.Box(b.left, b.top, b.right, b.top + 1))
        if along_x == along_y:
            why = "on both axes" if along_x else "on neither axis"
            return [], (f"has a gate at {_box_um(b, layout.dbu)} um with Activ past both sides {why}: "
                        "its L direction is unknown")
        L, W = (b.width(), b.height()) if along_x else (b.height(), b.width())
        fingers.append((b, W, L))
    return fingers, None


def _beside(diff, probe) -> bool:
    import klayout.db as kdb
    return (kdb.Region(probe) & diff).area() > 0


def _res_strips(layout, ci, t, idx) -> tuple[list, str | None]:
    """PolyRes strips of one strip cell in top coordinates as (box, w, l) in dbu."""
    strips = []
    region = _cell_region(layout, ci, idx["PolyRes"], t)
    if region.is_empty():
        return [], "has no PolyRes strip"
    for p in region.each():
        b = _rect(p)
        if b is None:
            return [], f"has a PolyRes shape that is not a rectangle at {_box_um(p.bbox(), layout.dbu)} um"
        strips.append((b, min(b.width(), b.height()), max(b.width(), b.height())))
    return strips, None


def _box_um(b, dbu) -> tuple[float, ...]:
    return tuple(round(v * dbu, 4) for v in (b.left, b.bottom, b.right, b.top))


def _centroid2(shapes) -> tuple[Fraction, Fraction]:
    """Area-weighted centroid, doubled so that box centres stay integers."""
    area = sum(b.area() for b, _, _ in shapes)
    cx = sum(Fraction(b.area() * (b.left + b.right)) for b, _, _ in shapes) / area
    cy = sum(Fraction(b.area() * (b.bottom + b.top)) for b, _, _ in shapes) / area
    return cx, cy


def _box_gap2(a, b) -> int:
    """Squared distance between two boxes (0 if they touch or overlap)."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def _span(b, axis):
    return (b.left, b.right) if axis == "x" else (b.bottom, b.top)


def _to_dbu(um: float, dbu: float) -> Fraction:
    return Fraction(repr(um)) / Fraction(repr(dbu))


# ---------------------------------------------------------------- check

def check_matching(layout, topcell, groups, layers: dict | None = None) -> list[GroupResult]:
    """Measure every Group in the top cell of layout (a klayout.db.Layout or a GDS path)."""
    groups = list(groups)
    _validate(groups)
    layers = layers or LAYERS
    layout, top = open_cell(layout, topcell)
    idx = {name: _layer_index(layout, layers, name) for name in ("Activ", "GatPoly", "PolyRes")}
    wanted = {}
    for g in groups:
        for c in [c for cells in g.members.values() for c in cells] + list(g.dummies):
            cell = layout.cell(c)
            if cell is not None:
                wanted[c] = cell.cell_index()
    places = _placements(layout, top, set(wanted.values()))
    return [_check_group(layout, top, g, idx, wanted, places) for g in groups]


def _check_group(layout, top, g: Group, idx, wanted, places) -> GroupResult:
    dbu = layout.dbu
    role = {c: dev for dev, cells in g.members.items() for c in cells}
    role.update({c: "dummy" for c in g.dummies})
    shapes, trans, problems, absent = {}, {}, [], []
    for c, who in role.items():
        if c not in wanted:
            if who == "dummy":
                # a dummy left out is what the dummy check is there to find: judged there
                absent.append(c)
                continue
            problems.append(f"cell '{c}' ({who}) not in layout")
            continue
        where = places[wanted[c]]
        if not where:
            problems.append(f"cell '{c}' ({who}) not placed under '{top.name}'")
            continue
        if len(where) > 1:
            problems.append(f"cell '{c}' ({who}) placed {len(where)} times under '{top.name}': "
                            "a unit is one instance")
            continue
        measure = _mos_fingers if g.kind == "mos" else _res_strips
        got, why = measure(layout, wanted[c], where[0], idx)
        if why:
            problems.append(f"cell '{c}' ({who}) {why}")
            continue
        shapes[c], trans[c] = got, where[0]
    if problems:
        return GroupResult(g.name, g.kind, False, "; ".join(problems))

    res = GroupResult(g.name, g.kind, False, "")
    parts = [_centroids(res, g, shapes, dbu), _sizes(res, g, shapes, dbu),
             _dummies(res, g, shapes, dbu, absent), _orientations(res, g, trans)]
    res.ok = res.centroid_ok and res.size_ok and res.dummies_ok and res.orientation_ok
    res.reason = "; ".join(parts)
    return res


def _centroids(res: GroupResult, g: Group, shapes, dbu) -> str:
    tol = _to_dbu(CENTROID_TOL_UM, dbu)
    cents = {}
    for dev, cells in g.members.items():
        cx2, cy2 = _centroid2([s for c in cells for s in shapes[c]])
        cents[dev] = (cx2 / 2, cy2 / 2)
        res.centroids[dev] = (round(float(cx2 / 2) * dbu, 6), round(float(cy2 / 2) * dbu, 6))
    first = next(iter(g.members))
    fx, fy = cents[first]
    bad = []
    worst, worst_d2 = None, Fraction(-1)
    for dev, (x, y) in cents.items():
        dx, dy = x - fx, y - fy
        d2 = dx * dx + dy * dy
        res.centroid_offsets[dev] = round(math.hypot(float(dx), float(dy)) * dbu, 6)
        res.centroid_dxdy[dev] = (round(float(dx) * dbu, 6), round(float(dy) * dbu, 6))
        if dev != first and d2 > worst_d2:
            worst, worst_d2 = dev, d2
        # compared squared and exact: the centroids are rationals in dbu
        if d2 > tol * tol:
            bad.append(dev)
    res.centroid_ok = not bad
    if bad:
        return ", ".join(f"centroid offset {d} {res.centroid_offsets[d]:.3f} um > tol {CENTROID_TOL_UM:g} "
                         f"(dx {res.centroid_dxdy[d][0]:+.3f}, dy {res.centroid_dxdy[d][1]:+.3f} um "
                         f"from {first})" for d in bad)
    if worst is None:
        return "one member: no centroid to compare"
    return f"centroid offset {worst} {res.centroid_offsets[worst]:.3f} um (tol {CENTROID_TOL_UM:g})"


def _sizes(res: GroupResult, g: Group, shapes, dbu) -> str:
    tol = _to_dbu(SIZE_TOL_UM, dbu)
    ws = [w for got in shapes.values() for _, w, _ in got]
    ls = [l for got in shapes.values() for _, _, l in got]
    res.w_spread = round((max(ws) - min(ws)) * dbu, 6)
    res.l_spread = round((max(ls) - min(ls)) * dbu, 6)
    res.w_range = (round(min(ws) * dbu, 6), round(max(ws) * dbu, 6))
    res.l_range = (round(min(ls) * dbu, 6), round(max(ls) * dbu, 6))
    w_ok = max(ws) - min(ws) <= tol
    l_ok = max(ls) - min(ls) <= tol
    res.size_ok = w_ok and l_ok
    what, W, L = ("finger", "W", "L") if g.kind == "mos" else ("strip", "w", "l")
    if res.size_ok:
        return f"{what} {W} spread {res.w_spread:.3f}, {L} spread {res.l_spread:.3f} um"
    out = []
    for name, ok, spread, (lo, hi), vals in ((W, w_ok, res.w_spread, res.w_range, ws),
                                             (L, l_ok, res.l_spread, res.l_range, ls)):
        if ok:
            out.append(f"{what} {name} spread {spread:.3f} um")
        else:
            out.append(f"{what} {name} spread {spread:.3f} um > tol {SIZE_TOL_UM:g} "
                       f"({name} from {lo:.3f} to {hi:.3f} um, {_odd_cells(shapes, name in ('W', 'w'))})")
    return "; ".join(out)


def _odd_cells(shapes, width: bool) -> str:
    """Which cells hold sizes other than the most common one."""
    key = 1 if width else 2
    common = Counter(s[key] for got in shapes.values() for s in got).most_common(1)[0][0]
    odd = [c for c, got in shapes.items() if any(s[key] != common for s in got)]
    return "off in " + ", ".join(odd[:6]) + (" ..." if len(odd) > 6 else "")


def _dummies(res: GroupResult, g: Group, shapes, dbu, absent=()) -> str:
    ax = g.axis
    other = "y" if ax == "x" else "x"
    reach = _to_dbu(DUMMY_REACH_UM, dbu)
    boxes = [b for cells in g.members.values() for c in cells for b, _, _ in shapes[c]]
    lo = min(_span(b, ax)[0] for b in boxes)
    hi = max(_span(b, ax)[1] for b in boxes)
    band = (min(_span(b, other)[0] for b in boxes), max(_span(b, other)[1] for b in boxes))
    ends = {"low": [b for b in boxes if _span(b, ax)[0] == lo],
            "high": [b for b in boxes if _span(b, ax)[1] == hi]}
    best = {"low": None, "high": None}
    for c in g.dummies:
        if c in absent:
            continue
        dboxes = [b for b, _, _ in shapes[c]]
        a0 = min(_span(b, ax)[0] for b in dboxes)
        a1 = max(_span(b, ax)[1] for b in dboxes)
        o0 = min(_span(b, other)[0] for b in dboxes)
        o1 = max(_span(b, other)[1] for b in dboxes)
        if min(o1, band[1]) <= max(o0, band[0]):
            continue          # beside the array, not at an end of it
        for end, beyond in (("low", a1 <= lo), ("high", a0 >= hi)):
            if beyond:
                d2 = min(_box_gap2(d, m) for d in dboxes for m in ends[end])
                if best[end] is None or d2 < best[end]:
                    best[end] = d2
    dist = {e: (None if d2 is None else round(math.sqrt(d2) * dbu, 6)) for e, d2 in best.items()}
    res.dummy_low, res.dummy_high = dist["low"], dist["high"]
    ok = {e: d2 is not None and d2 <= reach * reach for e, d2 in best.items()}
    res.dummies_ok = ok["low"] and ok["high"] and not absent
    if res.dummies_ok:
        return f"dummies {dist['low']:.2f}/{dist['high']:.2f} um"
    out = [f"dummy cell(s) {', '.join(absent)} not drawn"] if absent else []
    for e in ("low", "high"):
        if dist[e] is None:
            out.append(f"no dummy beyond the {e} {ax} end")
        elif not ok[e]:
            out.append(f"{e} {ax} end dummy {dist[e]:.2f} um > reach {DUMMY_REACH_UM:g}")
        else:
            out.append(f"{e} {ax} end dummy {dist[e]:.2f} um")
    return ", ".join(out)


def _orientations(res: GroupResult, g: Group, trans) -> str:
    res.orientations = {c: _orientation(t) for c, t in trans.items()}
    counts = Counter(res.orientations.values())
    res.orientation = counts.most_common(1)[0][0]
    res.orientation_ok = len(counts) == 1
    if res.orientation_ok:
        return f"same orientation ({res.orientation})"
    odd = [f"{c} {o}" for c, o in res.orientations.items() if o != res.orientation]
    return f"orientation differs: {', '.join(odd)} (the rest {res.orientation})"


def summary_lines(results) -> list[str]:
    """One line per group for a printed report."""
    return [f"matching {r.name} ({r.kind}): {'PASS' if r.ok else 'FAIL'}: {r.reason}" for r in results]
