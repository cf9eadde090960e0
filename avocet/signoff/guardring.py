"""Geometric check of guard rings: each one closed loop, what it guards inside its hole.

DRC cannot say whether a ring is closed or whether a device escaped it: both
layouts are DRC-clean. A ring that is one loop has, once merged, exactly one
polygon with exactly one hole; anything guarded must lie inside that hole.

Two rings are known: the outer p+ ring (Activ AND pSD) around every device,
and, when asked for, an n+ ring (Activ NOT pSD, inside NWell) around the PMOS
group only.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from avocet.layout.gds import open_cell
from avocet.kits.ihp_sg13g2.layers import LAYERS

DEVICE_LAYERS = ("Activ", "GatPoly", "PolyRes")
MAX_REPORTED = 10


@dataclass
class RingResult:
    name: str               # "p+" or "n+"
    closed: bool            # the ring's merged diffusion is one loop with one hole
    metal_closed: bool      # Metal1 over the ring is a closed loop too
    encloses: bool          # every guarded shape lies inside the ring's hole
    holes: int
    devices: int            # merged guarded shapes found
    outside: list = field(default_factory=list)  # bounding boxes (um) of what lies outside
    reason: str = ""        # without the ring's name; GuardRingResult.reason adds it

    @property
    def ok(self) -> bool:
        return self.closed and self.metal_closed and self.encloses


@dataclass
class GuardRingResult:
    p: RingResult
    n: RingResult | None = None     # None when the n+ ring was not asked for

    @property
    def rings(self) -> list[RingResult]:
        return [r for r in (self.p, self.n) if r is not None]

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.rings)

    @property
    def reason(self) -> str:
        return "; ".join(f"{r.name} ring: {r.reason}" for r in self.rings)

    # The p+ ring's figures under their old names: callers written for one ring keep working.
    @property
    def closed(self) -> bool:
        return self.p.closed

    @property
    def metal_closed(self) -> bool:
        return self.p.metal_closed

    @property
    def encloses(self) -> bool:
        return self.p.encloses

    @property
    def holes(self) -> int:
        return self.p.holes

    @property
    def devices(self) -> int:
        return self.p.devices

    @property
    def outside(self) -> list:
        return self.p.outside


def _region(layout, cell, name: str, layers: dict):
    import klayout.db as kdb
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    # Flattened: the ring and the devices may sit in child cells.
    return kdb.Region(cell.begin_shapes_rec(index))




def _plural(n: int, what: str) -> str:
    return f"{n} {what}" + ("" if n == 1 else "s")


def _check_ring(name: str, diffusion, metal1, guarded, what: str, material: str, dbu: float,
                cell_name: str) -> RingResult:
    """Judge the largest polygon of `diffusion` as a ring around every shape of `guarded`.

    `guarded` must already exclude the ring's own shapes; `what` names the guarded
    shapes in the reason, `material` the diffusion the ring is made of.
    """
    import klayout.db as kdb

    if diffusion.is_empty():
        return RingResult(name, False, False, False, 0, guarded.merged().count(),
                          reason=f"no {name} Activ ({material}) in cell '{cell_name}'")
    ring = _largest(diffusion)
    ring_region = kdb.Region(ring)
    holes = ring.holes()
    closed = holes == 1
    reasons = []
    if holes == 0:
        reasons.append(f"open: its merged {material} has no hole (a gap in the ring)")
    elif holes > 1:
        reasons.append(f"{holes} holes: it is not a single closed loop")

    metal = (ring_region & metal1).merged()
    metal_closed = any(p.holes() == 1 for p in metal.each())
    if metal.is_empty():
        reasons.append("no Metal1 over it")
    elif closed and not metal_closed:
        # (over an open ring the metal is cut by the ring's gap: nothing new to say)
        reasons.append("Metal1 over it is not a closed loop")

    guarded = (guarded - ring_region).merged()
    hull = kdb.Region(kdb.Polygon(list(ring.each_point_hull())))
    inside = hull - ring_region if closed else kdb.Region()
    outside = (guarded - inside).merged()
    encloses = closed and outside.is_empty()
    boxes = [(round(b.left * dbu, 4), round(b.bottom * dbu, 4),
              round(b.right * dbu, 4), round(b.top * dbu, 4))
             for b in (p.bbox() for p in outside.each())][:MAX_REPORTED]
    if closed and not outside.is_empty():
        verb = "lies" if outside.count() == 1 else "lie"
        reasons.append(f"{_plural(outside.count(), what)} {verb} outside its hole, "
                       f"first at {boxes[0]} um")
    elif not closed and not guarded.is_empty():
        reasons.append(f"cannot enclose its {_plural(guarded.count(), what)} "
                       "without being one closed loop")
    if not reasons:
        reasons.append(f"closed, encloses {_plural(guarded.count(), what)}"
                       + ("" if guarded.count() else " (none found)"))
    return RingResult(name, closed=closed, metal_closed=metal_closed, encloses=encloses,
                      holes=holes, devices=guarded.count(), outside=boxes,
                      reason=", ".join(reasons))


def check_guard_ring(layout, cell, device_layers=DEVICE_LAYERS,
                     layers: dict | None = None, n_ring: bool = False) -> GuardRingResult:
    """Check the guard rings of cell in layout (a klayout.db.Layout or a GDS path).

    Always the outer p+ ring around every shape of `device_layers`; with
    `n_ring`, also the n+ ring around every PMOS diffusion (p+ Activ in NWell
    other than the p+ ring).
    """
    import klayout.db as kdb

    layers = layers or LAYERS
    layout, cell = open_cell(layout, cell)
    dbu = layout.dbu
    activ = _region(layout, cell, "Activ", layers)
    psd = _region(layout, cell, "pSD", layers)
    metal1 = _region(layout, cell, "Metal1", layers)
    p_active = (activ & psd).merged()

    guarded = kdb.Region()
    for name in device_layers:
        guarded += _region(layout, cell, name, layers)
    p = _check_ring("p+", p_active, metal1, guarded, "device shape", "Activ AND pSD",
                    dbu, cell.name)
    if not n_ring:
        return GuardRingResult(p)

    nwell = _region(layout, cell, "NWell", layers).merged()
    # Clipped to NWell rather than selected by it: n+ outside NWell is an NMOS
    # diffusion, and a ring whose well is cut shows up as a ring with a gap.
    n_tap = ((activ - psd) & nwell).merged()
    p_ring = kdb.Region(_largest(p_active)) if not p_active.is_empty() else kdb.Region()
    pmos = (p_active - p_ring).interacting(nwell)
    n = _check_ring("n+", n_tap, metal1, pmos, "PMOS shape", "Activ NOT pSD inside NWell",
                    dbu, cell.name)
    return GuardRingResult(p, n)


def _largest(region):
    # Other diffusions of a ring's kind (PMOS inside the p+ ring, n+ taps inside
    # the n+ ring) lie inside it, so the ring's outline is the largest.
    return max(region.each(), key=lambda p: p.bbox().area())
