"""Geometric check of a p+ guard ring: one closed loop, devices inside its hole.

DRC cannot say whether a ring is closed or whether a device escaped it: both
layouts are DRC-clean. A ring that is one loop has, once merged, exactly one
polygon with exactly one hole; anything guarded must lie inside that hole.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS

DEVICE_LAYERS = ("Activ", "GatPoly", "PolyRes")
MAX_REPORTED = 10


@dataclass
class GuardRingResult:
    closed: bool            # the p+ ring (Activ AND pSD) is one loop with one hole
    metal_closed: bool      # Metal1 over the ring is a closed loop too
    encloses: bool          # every guarded shape lies inside the ring's hole
    holes: int
    devices: int            # merged guarded shapes found
    outside: list = field(default_factory=list)  # bounding boxes (um) of what lies outside
    reason: str = ""

    @property
    def ok(self) -> bool:
        return self.closed and self.metal_closed and self.encloses


def _region(layout, cell, name: str, layers: dict):
    import klayout.db as kdb
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    # Flattened: the ring and the devices may sit in child cells.
    return kdb.Region(cell.begin_shapes_rec(index))


def _open(layout, cell):
    import klayout.db as kdb
    if not isinstance(layout, kdb.Layout):
        path = Path(layout)
        if not path.is_file():
            raise AvocetError("layout not found", path)
        layout_obj = kdb.Layout()
        layout_obj.read(str(path))
        layout = layout_obj
    if isinstance(cell, kdb.Cell):
        return layout, cell
    found = layout.cell(cell)
    if found is None:
        raise AvocetError(f"cell '{cell}' not in layout")
    return layout, found


def check_guard_ring(layout, cell, device_layers=DEVICE_LAYERS,
                     layers: dict | None = None) -> GuardRingResult:
    """Check the p+ guard ring of cell in layout (a klayout.db.Layout or a GDS path)."""
    import klayout.db as kdb

    layers = layers or LAYERS
    layout, cell = _open(layout, cell)
    dbu = layout.dbu
    p_active = (_region(layout, cell, "Activ", layers)
                & _region(layout, cell, "pSD", layers)).merged()
    if p_active.is_empty():
        return GuardRingResult(False, False, False, 0, 0,
                               reason=f"no p+ Activ (Activ AND pSD) in cell '{cell.name}'")
    # PMOS diffusions are p+ Activ too; the ring is the one that surrounds the
    # rest, so its outline is the largest.
    ring = max(p_active.each(), key=lambda p: p.bbox().area())
    ring_region = kdb.Region(ring)
    holes = ring.holes()
    closed = holes == 1
    reasons = []
    if holes == 0:
        reasons.append("p+ ring is open: its merged Activ AND pSD has no hole (a gap in the ring)")
    elif holes > 1:
        reasons.append(f"p+ ring has {holes} holes: it is not a single closed loop")

    metal = (ring_region & _region(layout, cell, "Metal1", layers)).merged()
    metal_closed = any(p.holes() == 1 for p in metal.each())
    if metal.is_empty():
        reasons.append("no Metal1 over the p+ ring")
    elif closed and not metal_closed:
        # (over an open ring the metal is cut by the ring's gap: nothing new to say)
        reasons.append("Metal1 over the p+ ring is not a closed loop")

    hull = kdb.Region(kdb.Polygon(list(ring.each_point_hull())))
    inside = hull - ring_region if closed else kdb.Region()
    guarded = kdb.Region()
    for name in device_layers:
        guarded += _region(layout, cell, name, layers)
    guarded = (guarded - ring_region).merged()
    outside = (guarded - inside).merged()
    encloses = closed and outside.is_empty()
    boxes = [(round(b.left * dbu, 4), round(b.bottom * dbu, 4),
              round(b.right * dbu, 4), round(b.top * dbu, 4))
             for b in (p.bbox() for p in outside.each())][:MAX_REPORTED]
    if closed and not outside.is_empty():
        reasons.append(f"{outside.count()} device shape(s) of {'/'.join(device_layers)} "
                       f"lie outside the ring's hole, first at {boxes[0]} um")
    elif not closed and not guarded.is_empty():
        reasons.append("devices cannot be enclosed by a ring that is not one closed loop")
    if not reasons:
        reasons.append(f"closed p+ ring with Metal1 over it encloses {guarded.count()} "
                       f"device shape(s)" + ("" if guarded.count() else " (none found)"))
    return GuardRingResult(closed=closed, metal_closed=metal_closed, encloses=encloses,
                           holes=holes, devices=guarded.count(), outside=boxes,
                           reason="; ".join(reasons))
