"""Layout of tsense_fe (IHP SG13G2), drawn with klayout.db on avocet's own primitives.

    build(kit, gds_path, fault=None) -> Path

writes top cell `tsense_fe` (dbu 0.001) that matches the xschem LVS netlist
of blocks/tsense_fe/tsense_fe.sch. Floorplan, bottom to top, all inside one
closed p+ guard ring (ptap, VSS):

* NMOS row: eleven nmos side by side, then MN3 on its own under MP66 (a short
  VDACS_H route); VSS sources strapped down into the ring (Metal1), which is
  also the substrate tie for LU.b.
* channel C1: horizontal Metal2 tracks for the nets between the rows.
* PMOS row, mirrored (drain bus and gate facing C1, source bus and ntap
  facing up): MP1 in its own NWell (bulk = source = VS1), then the bulk-VDD
  pmos in one shared NWell with a continuous Metal1 VDD rail over their ntaps;
  MP6/MP66 (the VDACS_H branch) sit after MP5/MP55, MS3 stays last.
* channel C2: Metal2 tracks VDACS_H, VI, VS1, VDD (the signal pins, Metal2).
  MP66's source pad has a column into C1 as well: the only net that both
  channels carry, since MN3 below reaches it only through C1.
* seven horizontal 150 um rppd strips, bottom to top R2b R2c R1a R2a R1b R2d
  R2e: R1 on rows 2 and 4, R2 on 0 1 3 5 6, both centred on row 3 so a
  linear gradient across the stack cancels in R2/R1. Adjacent strips of one
  net are joined in Metal1 at their left ends, the rest in Metal2 columns at
  the right ends; VSS (R2e, top right) goes straight up into the ring.

Every connection from a device to a track is a via stack to Metal3 (a "pad")
and a vertical Metal3 column down/up to the track; gate pads and source pads
sit in the gaps between devices, drain pads on the drain bus. Columns are
kept >= COL_PITCH apart (checked), tracks are assigned left-edge per channel.

Faults (each still writes a GDS): r1_short, net_open, missized, cut_spacing,
ring_gap; see FAULTS.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2 import primitives as P
from avocet.layout.geom import rect

TOP = "tsense_fe"
FAULTS = {
    None: "no fault",
    "r1_short": "Metal2 strap from the VDD track to the VS1 track: R1a+R1b shorted",
    "net_open": "MP3 gate pad left without its Metal3 column to the vg track",
    "missized": "MP1 drawn w=64u ng=8 instead of w=128u ng=16",
    "cut_spacing": "extra Metal1 box 0.10 um from the VDD rail (M1.b)",
    "ring_gap": "1 um gap cut across the left side of the guard ring",
}

# ------------------------------------------------------------------ netlist
# name, w, l, nf, D-bus net, gate net, S-bus net (MOS is symmetric: which of the
# two channel nets sits on the drain bus is a layout choice).
PMOS_ROW = [
    ("MP1", 128, 4, 16, "d1", "vg", "VS1"),     # own NWell, bulk VS1
    ("MP11", 64, 4, 8, "d1", "vbp", "vn"),
    ("MP2", 32, 4, 4, "vg", "vg", "VDD"),
    ("MP3", 32, 4, 4, "d3", "vg", "VDD"),
    ("MP33", 16, 4, 2, "d3", "vbp", "VI"),
    ("MP4", 32, 4, 4, "d4", "vg", "VDD"),
    ("MP44", 16, 4, 2, "d4", "vbp", "vbn"),
    ("MPB1", 32, 4, 4, "b2", "b2", "VDD"),
    ("MPB2", 16, 4, 2, "b2", "vbp", "vbp"),
    ("MP5", 32, 4, 4, "d6", "vg", "VDD"),
    ("MP55", 16, 4, 2, "d6", "vbp", "rg"),
    ("MP6", 32, 4, 4, "d7", "vg", "VDD"),
    ("MP66", 16, 4, 2, "d7", "vbp", "VDACS_H"),
    ("MS3", 0.3, 10, 1, "sx", "vbn", "VDD"),
]
OWN_WELL = {"MP1": "VS1"}
NMOS_ROW = [
    ("MN1", 1, 10, 1, "vn", "vn", "VSS"),
    ("MN2", 1, 10, 1, "d2", "vn", "VSS"),
    ("MN22", 4, 10, 1, "d2", "rg", "vg"),
    ("MA", 1, 10, 1, "rg", "d2", "VSS"),
    ("MNB1", 1, 10, 1, "b1", "b1", "VSS"),
    ("MNB2", 4, 10, 1, "vbn", "vbn", "b1"),
    ("MN5", 1, 10, 1, "d5", "vn", "VSS"),
    ("MN55", 4, 10, 1, "d5", "vbn", "vbp"),
    ("MS2", 2, 10, 1, "sx", "vn", "VSS"),
    ("MS1", 2, 1, 1, "vg", "sx", "vn"),
    ("MS4", 2, 1, 1, "vbp", "sx", "vn"),
    ("MN3", 1, 10, 1, "VDACS_H", "VDACS_H", "VSS"),
]
# nmos placed under a pmos instead of next in line: MN3 under MP66 keeps the
# VDACS_H route in C1 a few um long instead of half the block.
NMOS_UNDER = {"MN3": "MP66"}
# rppd strips bottom to top: name, left-end net, right-end net. Five R2 strips
# in series run VI (left) to VSS (right); two nets on one left end must be on
# adjacent strips (joined in Metal1 there), right ends join in Metal2 at any distance.
RES_ROWS = [
    ("R2b", "r2b", "r2a"),
    ("R2c", "r2b", "r2c"),
    ("R1a", "VDD", "r1m"),
    ("R2a", "VI", "r2a"),
    ("R1b", "VS1", "r1m"),
    ("R2d", "r2d", "r2c"),
    ("R2e", "r2d", "VSS"),
]
RES_W, RES_L = 0.5, 150
# Track order in C2, bottom to top. VDACS_H comes only from the P row below, so
# it takes the lowest track; VS1 and VDD stay adjacent (the r1_short fault bridges them).
C2_NETS = ("VDACS_H", "VI", "VS1", "VDD")
PINS = ("VDD", "VSS", "VI", "VS1", "VDACS_H")
PIN_L = 1000          # Metal2 pin length along its track
# nets the N row uses: a pmos source on a C2 net also needs a column into C1 for them
N_NETS = {n for spec in NMOS_ROW for n in spec[4:]}

# ------------------------------------------------------------------ geometry (nm)
PAD = 380             # via-stack pad: Metal2/3 area 0.1444 um2 >= 0.144
HP = PAD // 2
WIRE = PAD            # Metal2 tracks and Metal3 columns as wide as the pads: no jogs
COL_PITCH = 620       # Metal3 columns: 0.24 space between pads
TRACK_PITCH = 700     # Metal2 tracks: 0.32 space
TRACK_MARGIN = 400    # channel edge (last metal of a row) to the first track centre
GAP = 1600            # Activ to Activ between devices: gate column + source column
WELL_GAP = 3000       # between NWells of different nets: NW.b1 1.8 + 2 x NW.c 0.31
COL_OFF = 490         # column centre from the device's Activ edge
RING_CLEAR = 600      # content bbox to the ring's inner edge
RING_W = 0.30
ROW_X0 = 800
RES_PITCH = 1600      # strip to strip (SalBlock 0.9 tall, Sal.b 0.42)
RES_COL_X = {"VI": 300, "VDD": 1000, "VS1": 1700}   # left Metal3 columns
RES_HEAD_X = 2500     # left edge of the left head Metal1
RES_JOIN_DX = 800     # right head to first right Metal2 column
RES_JOIN_PITCH = 700


def _box(x0, y0, x1, y1):
    return rect(int(x0), int(y0), int(x1), int(y1))


def _pad(x, y):
    return _box(x - HP, y - HP, x + HP, y + HP)


@dataclass
class Col:
    net: str
    x: int
    y: int            # pad centre
    channel: str | None  # None: a pad that needs no column (still an obstacle)
    tag: str
    draw: bool = True    # False: pad without its column


@dataclass
class Dev:
    name: str
    dev: P.Device
    t: kdb.Trans
    d_net: str
    g_net: str
    s_net: str
    act_r: int = 0
    wf: int = 0
    cols: list = field(default_factory=list)

    def box(self, b: kdb.Box) -> kdb.Box:
        return b.transformed(self.t)

    def port(self, k: str) -> kdb.Box:
        return self.dev.ports[k].box.transformed(self.t)

    @property
    def x0(self) -> int:
        return self.t.disp.x

    @property
    def x1(self) -> int:
        return self.t.disp.x + self.act_r


class Builder:
    def __init__(self, fault):
        self.fault = fault
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(TOP)
        self.cell = self.top       # where d()/stack()/devices draw
        self.cols: list[Col] = []
        self.tracks: dict = {}     # (channel, net) -> y
        self.pmos: list[Dev] = []
        self.nmos: list[Dev] = []

    # -------------------------------------------------------------- drawing
    def d(self, layer, box):
        P.draw(self.cell, layer, box)

    def stack(self, box, bottom, top):
        P.via_stack(self.cell, box, bottom, top)

    # -------------------------------------------------------------- devices
    def _mos(self, kind, spec):
        """Make the device cell (not yet placed)."""
        name, w, l, nf, dn, gn, sn = spec
        if self.fault == "missized" and name == "MP1":
            w, nf = 64, 8
        if kind == "p":
            dev = P.pmos(self.ly, w, l, nf, name=name, well=name in OWN_WELL, ntap=True)
        else:
            dev = P.nmos(self.ly, w, l, nf, name=name)
        d = Dev(name, dev, kdb.Trans(), dn, gn, sn)
        d.act_r = dev.ports["S"].box.right
        d.wf = round(dev.params["finger_w"] * 1000)
        return d

    def _put(self, d: Dev, t: kdb.Trans) -> Dev:
        d.t = t
        self.cell.insert(kdb.CellInstArray(d.dev.cell.cell_index(), t))
        return d

    # Pads, in the device's own (unmirrored) coordinates, then transformed.
    def gate_pad(self, d: Dev):
        g = d.dev.ports["G"].box
        gx = d.act_r + COL_OFF
        self.d("Metal1", d.box(_box(g.left, g.bottom, gx + HP, g.top)))
        pad = d.box(_box(gx - HP, d.wf + 80, gx + HP, d.wf + 80 + PAD))
        self.stack(pad, "Metal1", "Metal3")
        return pad

    def source_pad(self, d: Dev):
        s = d.dev.ports["S"].box
        sx = -COL_OFF
        self.d("Metal1", d.box(_box(sx - HP, s.bottom, s.left + 10, s.top)))
        pad = d.box(_box(sx - HP, s.bottom, sx + HP, s.bottom + PAD))
        self.stack(pad, "Metal1", "Metal3")
        return pad

    def drain_pad(self, d: Dev, x_abs: int):
        b = d.dev.ports["D"].box
        x = x_abs - d.x0
        self.d("Metal2", d.box(_box(min(x - HP, b.left), b.bottom, max(x + HP, b.right), b.top)))
        pad = d.box(_box(x - HP, b.bottom, x + HP, b.bottom + PAD))
        self.stack(pad, "Metal2", "Metal3")
        return pad

    def diode_link(self, d: Dev):
        """Drain bus carried right to the gate pad (gate = drain)."""
        b = d.dev.ports["D"].box
        gx = d.act_r + COL_OFF
        self.d("Metal2", d.box(_box(b.left, b.bottom, gx + HP, b.top)))
        self.d("Metal2", d.box(_box(gx - HP, d.wf + 80, gx + HP, b.top)))

    def bulk_fill(self, d: Dev):
        """Source bus, ntap and the Metal1 between them as one plate (source = bulk)."""
        self.d("Metal1", d.box(_box(0, d.dev.ports["B"].box.bottom, d.act_r, d.dev.ports["S"].box.top)))

    def col(self, net, pad: kdb.Box, channel, tag, draw=True):
        c = Col(net, pad.center().x, pad.center().y, channel, tag, draw)
        self.cols.append(c)
        return c

    # -------------------------------------------------------------- rows
    def nmos_row(self, y_act):
        taken = [c.x for c in self.cols if c.channel == "C1"]

        def free(x):
            return all(abs(x - t) >= COL_PITCH for t in taken)

        x = ROW_X0
        p_x0 = {d.name: d.x0 for d in self.pmos}
        for spec in NMOS_ROW:
            d = self._mos("n", spec)
            if d.name in NMOS_UNDER:
                x = max(x, p_x0[NMOS_UNDER[d.name]])
            # slide right until the gate column (and source column) clear the P row's
            while True:
                want = [x + d.act_r + COL_OFF] + ([x - COL_OFF] if d.s_net != "VSS" else [])
                if all(free(c) for c in want):
                    break
                x += 50
            taken += want
            self.nmos.append(self._put(d, kdb.Trans(x, y_act)))
            x = d.x1 + GAP
        for d in self.nmos:
            gp = self.gate_pad(d)
            self.col(d.g_net, gp, "C1", d.name + ".G")
            if d.d_net == d.g_net:
                self.diode_link(d)
            else:
                # drain column: anywhere over the device, from the drain strip leftwards
                xs = range(d.x1 - 150, d.x0 + 200, -50)
                xd = next(x for x in xs if free(x))
                taken.append(xd)
                self.col(d.d_net, self.drain_pad(d, xd), "C1", d.name + ".D")
            if d.s_net == "VSS":
                continue
            self.col(d.s_net, self.source_pad(d), "C1", d.name + ".S")

    def pmos_row(self):
        """Mirrored row in its own cell: local y=0 (Activ edge on the source side) at y=0,
        drains below. The caller instances the cell once channel C1 is sized."""
        self.prow = self.ly.create_cell("prow")
        self.cell = self.prow
        x = ROW_X0
        for spec in PMOS_ROW:
            d = self._put(self._mos("p", spec), kdb.Trans(0, True, x, 0))
            self.pmos.append(d)
            x = d.x1 + (WELL_GAP if d.name in OWN_WELL else GAP)
        shared = [d for d in self.pmos if d.name not in OWN_WELL]
        # one NWell for the bulk-VDD pmos, one Metal1 rail over their ntaps
        wf = max(d.wf for d in shared)
        tap = shared[0].dev.ports["B"].box
        self.d("NWell", kdb.Box(shared[0].x0 - P.R.NW_ENC_PACT, -wf - P.R.NW_ENC_PACT,
                                shared[-1].x1 + P.R.NW_ENC_PACT, -tap.bottom + P.R.NW_ENC_NTAP))
        self.rail = _box(shared[0].x0, -tap.top, shared[-1].x1, -tap.bottom)
        self.d("Metal1", self.rail)
        n = len(self.pmos)
        for i, d in enumerate(self.pmos):
            left = self.pmos[i - 1] if i > 0 else None
            right = self.pmos[i + 1] if i + 1 < n else None
            bulk = OWN_WELL.get(d.name, "VDD")
            diode = d.d_net == d.g_net
            link_r = right is not None and right.d_net == d.d_net
            link_l = left is not None and left.d_net == d.d_net
            gp = self.gate_pad(d)
            if diode:
                self.diode_link(d)
            if diode and link_r:
                # the gate reaches its net through the drain link: pad only, kept in the column check
                self.col(d.g_net, gp, None, d.name + ".G", draw=False)
            else:
                draw = not (self.fault == "net_open" and d.name == "MP3")
                self.col(d.g_net, gp, "C1", d.name + ".G", draw)
            if link_r:
                a, b = d.port("D"), right.port("D")
                self.d("Metal2", _box(a.right - 10, a.bottom, b.left + 10, a.top))
            elif not diode and not link_l:
                self.col(d.d_net, self.drain_pad(d, d.x1 - 150), "C1", d.name + ".D")
            if d.s_net == bulk:
                self.bulk_fill(d)
            else:
                pad = self.source_pad(d)
                if d.s_net in C2_NETS:
                    self.col(d.s_net, pad, "C2", d.name + ".S")
                if d.s_net not in C2_NETS or d.s_net in N_NETS:
                    self.col(d.s_net, pad, "C1", d.name + ".S")
        for net, where in (("VDD", shared[1].x0 + 2000), ("VS1", self.pmos[0].x0 + 3000)):
            r = self.rail if net == "VDD" else self.pmos[0].port("B")
            self.col(net, self.pad_on(r, where), "C2", "prow." + net)
        self.cell = self.top

    def pad_on(self, r: kdb.Box, x: int) -> kdb.Box:
        """Metal1->Metal3 pad on a horizontal Metal1 strip r (source side: +y), at x."""
        pad = _box(x - HP, r.bottom, x + HP, r.bottom + PAD)
        self.stack(pad, "Metal1", "Metal3")
        return pad

    # -------------------------------------------------------------- resistors
    def resistors(self, y0):
        dev = P.rppd(self.ly, RES_W, RES_L, name="rppd_w500_l150000")
        ml = dev.ports["M"].box      # top head -> left after R90
        rows = []
        for i, (name, ln, rn) in enumerate(RES_ROWS):
            dy = y0 + i * RES_PITCH
            # R90: (x, y) -> (-y + dx, x + dy); top head lands at x = dx - ml.top
            dx = RES_HEAD_X + ml.top
            t = kdb.Trans(1, False, dx, dy)
            self.top.insert(kdb.CellInstArray(dev.cell.cell_index(), t))
            heads = sorted((p.box.transformed(t) for p in dev.ports.values()), key=lambda b: b.left)
            rows.append((name, ln, rn, heads[0], heads[1]))
        self.res_rows = rows
        # VSS is strapped straight up into the ring (see ring()): only the top
        # strip has nothing between its heads and the ring.
        self.res_vss_heads = []
        for i, (name, ln, rn, hl, hr) in enumerate(rows):
            for net, h in ((ln, hl), (rn, hr)):
                if net != "VSS":
                    continue
                if i != len(rows) - 1:
                    raise AvocetError(f"tsense_fe layout: {name} ends on VSS but is not the top strip")
                self.res_vss_heads.append(h)
        right_x = rows[0][4].right
        # right ends: Metal1 stubs to Metal2 columns
        joins = {}
        for name, ln, rn, hl, hr in rows:
            if rn != "VSS":
                joins.setdefault(rn, []).append(hr)
        for k, (net, hs) in enumerate(joins.items()):
            x = right_x + RES_JOIN_DX + k * RES_JOIN_PITCH
            for h in hs:
                self.d("Metal1", _box(h.left, h.bottom, x + HP, h.top))
                self.stack(_pad(x, h.center().y), "Metal1", "Metal2")
            ys = [h.center().y for h in hs]
            self.d("Metal2", _box(x - HP, min(ys) - HP, x + HP, max(ys) + HP))
        # left ends
        left = {}
        for i, (name, ln, rn, hl, hr) in enumerate(rows):
            if ln != "VSS":
                left.setdefault(ln, []).append((i, hl))
        for net, hs in left.items():
            if len(hs) == 2:      # adjacent strips joined in Metal1
                (i, a), (j, b) = hs
                if j != i + 1:
                    # one Metal1 plate over a strip in between would short its head
                    raise AvocetError(f"tsense_fe layout: left ends of net {net} are on strips "
                                      f"{i} and {j}, not adjacent")
                self.d("Metal1", _box(a.left - 600, a.bottom, a.right, b.top))
            elif net in RES_COL_X:
                h = hs[0][1]
                x = RES_COL_X[net]
                self.d("Metal1", _box(x - HP, h.bottom, h.right, h.top))
                pad = _pad(x, h.center().y)
                self.stack(pad, "Metal1", "Metal3")
                self.col(net, pad, "C2", "res." + net)

    # -------------------------------------------------------------- routing
    def assign_tracks(self, channel, y_first, nets_order=None):
        cols = [c for c in self.cols if c.channel == channel]
        spans = {}
        for c in cols:
            lo, hi = spans.get(c.net, (c.x, c.x))
            spans[c.net] = (min(lo, c.x), max(hi, c.x))
        if nets_order:
            order = [n for n in nets_order if n in spans]
            index = {n: i for i, n in enumerate(order)}
        else:
            # left-edge: nets sorted by left end share a track when they do not overlap
            index, ends = {}, []
            for net in sorted(spans, key=lambda n: spans[n]):
                lo, hi = spans[net]
                for i, e in enumerate(ends):
                    if lo - HP > e + HP + TRACK_PITCH:
                        ends[i] = hi
                        index[net] = i
                        break
                else:
                    ends.append(hi)
                    index[net] = len(ends) - 1
        for net, i in index.items():
            self.tracks[(channel, net)] = y_first + i * TRACK_PITCH
        return spans, (max(index.values()) + 1 if index else 0)

    def draw_channel(self, channel, spans):
        for net, (lo, hi) in spans.items():
            y = self.tracks[(channel, net)]
            self.d("Metal2", _box(lo - HP, y - WIRE // 2, hi + HP, y + WIRE // 2))
        for c in self.cols:
            if c.channel != channel or not c.draw:
                continue
            y = self.tracks[(channel, c.net)]
            self.stack(_pad(c.x, y), "Metal2", "Metal3")
            self.d("Metal3", _box(c.x - WIRE // 2, min(y, c.y) - HP, c.x + WIRE // 2, max(y, c.y) + HP))

    def check_columns(self):
        """No two Metal3 columns of different nets (or offset ones of one net) closer than COL_PITCH."""
        spans = []
        for c in self.cols:
            y = self.tracks.get((c.channel, c.net), c.y) if c.draw else c.y
            spans.append((c, min(y, c.y) - HP, max(y, c.y) + HP))
        bad = []
        for i, (a, a0, a1) in enumerate(spans):
            for b, b0, b1 in spans[i + 1:]:
                if a.net == b.net and a.x == b.x:
                    continue
                if abs(a.x - b.x) < COL_PITCH and a0 < b1 + 300 and b0 < a1 + 300:
                    bad.append(f"{a.tag}({a.net}) x={a.x} vs {b.tag}({b.net}) x={b.x}")
        if bad:
            raise AvocetError("tsense_fe layout: Metal3 column conflicts: " + "; ".join(bad))

    # -------------------------------------------------------------- whole block
    def build(self):
        # The P row's C1 columns are fixed by its device widths: it is drawn first
        # in its own cell, the N row (y=0, Activ bottom) avoids its columns, and the
        # P row cell is instanced above C1 once C1's track count is known.
        max_wn = max(round(s[1] * 1000) // s[3] for s in NMOS_ROW)
        c1_bottom = max_wn + 800 + PAD       # top of the highest drain pad
        self.pmos_row()
        self.nmos_row(0)
        spans1, n1 = self.assign_tracks("C1", c1_bottom + TRACK_MARGIN)
        c1_top = c1_bottom + TRACK_MARGIN + (n1 - 1) * TRACK_PITCH + TRACK_MARGIN
        wp = max(d.wf for d in self.pmos)
        y_s = c1_top + wp + 800 + 260              # lowest drain bus bottom at c1_top
        self.top.insert(kdb.CellInstArray(self.prow.cell_index(), kdb.Trans(0, y_s)))
        for c in self.cols:
            if c.tag.split(".")[0] in {d.name for d in self.pmos} or c.tag.startswith("prow."):
                c.y += y_s
        self.rail = self.rail.moved(0, y_s)
        self.draw_channel("C1", spans1)

        # C2 above the ntap rail, then the resistors
        c2_first = self.rail.top + 80 + TRACK_MARGIN
        r_y0 = c2_first + (len(C2_NETS) - 1) * TRACK_PITCH + TRACK_MARGIN + 100
        self.resistors(r_y0)
        spans2, _ = self.assign_tracks("C2", c2_first, C2_NETS)
        # a pin must lie on its metal: a track with one column (VDACS_H) is
        # lengthened to the right to hold it
        for net in PINS:
            if ("C2", net) in self.tracks:
                lo, hi = spans2[net]
                spans2[net] = (lo, max(hi, lo - HP + PIN_L - HP))
        self.draw_channel("C2", spans2)
        self.check_columns()

        # pins on the C2 tracks (Metal2), at their left ends; VSS is the ring
        for net in PINS:
            if net == "VSS":
                continue
            lo, _ = spans2[net]
            y = self.tracks[("C2", net)]
            P.pin(self.top, "Metal2", _box(lo - HP, y - WIRE // 2, lo - HP + PIN_L, y + WIRE // 2), net)

        self.faults_before_ring(spans2)
        self.ring()

    def faults_before_ring(self, spans2):
        if self.fault == "r1_short":
            lo = max(spans2["VDD"][0], spans2["VS1"][0])
            hi = min(spans2["VDD"][1], spans2["VS1"][1])
            x = (lo + hi) // 2
            y0, y1 = sorted((self.tracks[("C2", "VDD")], self.tracks[("C2", "VS1")]))
            self.d("Metal2", _box(x - HP, y0, x + HP, y1))
        elif self.fault == "cut_spacing":
            r = self.rail
            x = r.left + 3000
            self.d("Metal1", _box(x, r.top + 100, x + 500, r.top + 600))

    def ring(self):
        inner = self.top.bbox().enlarged(RING_CLEAR, RING_CLEAR)
        ring = P.ptap_ring(self.ly, inner, RING_W, name="ptap_ring")
        self.top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
        # VSS: nmos sources strapped down into the ring, R2e's right head up into its top side
        for d in self.nmos:
            if d.s_net == "VSS":
                s = d.port("S")
                self.d("Metal1", _box(s.left, inner.bottom - 150, s.right, s.bottom + 10))
        for h in self.res_vss_heads:
            self.d("Metal1", _box(h.left, h.bottom, h.right, inner.top + 150))
        P.pin(self.top, "Metal1", ring.ports["bottom"].box, "VSS")
        if self.fault == "ring_gap":
            y = inner.center().y
            gap = _box(inner.left - 1000, y - 500, inner.left + 100, y + 500)
            _cut(ring.cell, gap)


def _cut(cell: kdb.Cell, box: kdb.Box) -> None:
    """Cut a horizontal gap `box` across every layer of `cell` (cuts touching it go whole).

    pSD keeps 0.03 past the cut Activ ends (pSD.c1), so the open ring stays DRC-clean:
    only the guard-ring check can see the gap.
    """
    ly = cell.layout()
    enc = P.R.PSD_ENC_PACT_PW
    for li in ly.layer_indexes():
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        reg = kdb.Region(shapes)
        if key == P.LAYERS["Cont"]:
            keep = reg.not_interacting(kdb.Region(box))
        elif key == P.LAYERS["pSD"]:
            keep = reg - kdb.Region(box.enlarged(0, -enc))
        else:
            keep = reg - kdb.Region(box)
        shapes.clear()
        shapes.insert(keep)


def build(kit, gds_path, fault=None) -> Path:
    """Draw tsense_fe and write it to gds_path; `fault` draws one known defect (see FAULTS)."""
    if fault not in FAULTS:
        raise AvocetError(f"unknown tsense_fe layout fault '{fault}' (known: "
                          f"{', '.join(k for k in FAULTS if k)})")
    b = Builder(fault)
    b.build()
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(gds_path))
    return gds_path
