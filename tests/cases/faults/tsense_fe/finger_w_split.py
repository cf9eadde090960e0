# DELIBERATE TEST BUG: planted on a copy by the fault gate; never part of the design.
# Target: gds
# Breaks: MP1's first unit (cell MP1_u0) redrawn with fingers of 7.8 and 8.2 um instead of
#   8 and 8: the total width is kept, so LVS (which sums fingers) cannot see it. The copy is
#   not DRC-clean either (the kit deck flags Act.c, Cnt.g, NW.c, pSD.c and pSD.i): the well,
#   the implant and the contacts stay as drawn for two 8 um fingers.
# Caught by: matching
"""Edits the GDS given as the one argument in place (a copy in the fault's run folder)."""
import sys

import klayout.db as kdb

from avocet.kits.ihp_sg13g2.layers import LAYERS

DELTA = 200   # nm taken from finger 0 and given to finger 1

gds = sys.argv[1]
ly = kdb.Layout()
ly.read(gds)
cell = ly.cell("MP1_u0")
li = ly.layer(*LAYERS["Activ"])
poly = kdb.Region(cell.shapes(ly.layer(*LAYERS["GatPoly"])))
act = kdb.Region(cell.shapes(li)).merged().interacting(poly).bbox()     # the channel's Activ, not the ntap's
gates = sorted((g.bbox() for g in (poly & kdb.Region(act)).each()), key=lambda b: b.left)
if len(gates) != 2:
    sys.exit(f"finger_w_split needs a two-finger device, MP1_u0 has {len(gates)}")
mid = (gates[0].right + gates[1].left) // 2
new = (kdb.Region(cell.shapes(li)) - kdb.Region(kdb.Box(act.left, act.top - DELTA, mid, act.top))
       + kdb.Region(kdb.Box(mid, act.top, act.right, act.top + DELTA)))
cell.shapes(li).clear()
cell.shapes(li).insert(new.merged())
ly.write(gds)
