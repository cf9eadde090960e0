# DELIBERATE TEST BUG: planted on a copy by the fault gate; never part of the design.
# Target: gds
# Breaks: a 1 um gap cut across the left side of the p+ guard ring (cell ptap_ring), on every
#   layer of the ring; pSD keeps 0.03 um past the cut Activ ends (pSD.c1), so the open ring is
#   still DRC-clean and only the guard-ring check can see the gap.
# Caught by: guard_ring
"""Edits the GDS given as the one argument in place (a copy in the fault's run folder)."""
import sys

import klayout.db as kdb

from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.kits.ihp_sg13g2.rules import PSD_ENC_PACT_PW

gds = sys.argv[1]
ly = kdb.Layout()
ly.read(gds)
ring = ly.cell("ptap_ring")
act = kdb.Region(ring.shapes(ly.layer(*LAYERS["Activ"])))
inner = next(act.holes().each()).bbox()
y = inner.center().y
gap = kdb.Box(inner.left - 1000, y - 500, inner.left + 100, y + 500)
for li in ly.layer_indexes():
    shapes = ring.shapes(li)
    if shapes.is_empty():
        continue
    info = ly.get_info(li)
    reg = kdb.Region(shapes)
    if (info.layer, info.datatype) == LAYERS["Cont"]:
        keep = reg.not_interacting(kdb.Region(gap))        # a cut touching the gap goes whole
    elif (info.layer, info.datatype) == LAYERS["pSD"]:
        keep = reg - kdb.Region(gap.enlarged(0, -PSD_ENC_PACT_PW))
    else:
        keep = reg - kdb.Region(gap)
    shapes.clear()
    shapes.insert(keep)
ly.write(gds)
