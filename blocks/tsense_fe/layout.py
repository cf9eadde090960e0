"""Layout of tsense_fe (IHP SG13G2), drawn with klayout.db on avocet's own primitives.

    build(kit, gds_path) -> Path
    matched_groups() -> list[matching.Group]

writes top cell `tsense_fe` (dbu 0.001) that matches the xschem LVS netlist
of blocks/tsense_fe/tsense_fe.sch. Floorplan, bottom to top, all inside one
closed p+ guard ring (ptap, VSS):

* NMOS row. First the vn array: MN1, MN2 and MN5 (the pair that closes the
  PTAT loop and the copy that biases the cascodes), each two 0.5/10 um
  units, in common centroid D MN5 MN1 MN2 MN2 MN1 MN5 D, the D units dummies
  tied to VSS. Then the other nmos side by side (MS2, the start-up's sense of
  the vn current, in fingers of the same 0.5 um), MN3 on its own under MP66
  (a short VDACS_H route). VSS sources strapped down into the ring (Metal1),
  which is also the substrate tie for LU.b.
* channel C1: horizontal Metal2 tracks for the nets between the rows.
* PMOS row, mirrored (drain bus and gate facing C1, source bus and ntap
  facing up), inside a closed n+ ring (ntap in its own NWell band, VDD). Four
  NWells, each unit with its own ntap under a Metal1 rail:
    VS1 | D MP1 MP1 MP1 MP1 D                                  (bulk = source = VS1)
    VDD | D MP3 MP4 MP5 MP6 MP2 MP2 MP6 MP5 MP4 MP3 D           (the vg mirrors)
    VS1 | D MP1 MP1 MP1 MP1 D
    VDD | MP11 MP33 MP44 MPB1 MPB2 MP55 MP66 MS3               (cascodes, bias, start-up)
  Every vg unit is 16/4 um in two 8 um fingers: MP1 eight units, MP2 and each
  copy two, so MP1:MP2 is 4:1 and every vg device has its centroid at the
  array's centre (MP3 feeds R2, MP6 VDACS_H). MP1 keeps its bulk at its
  source, so its units sit in two VS1 wells of their own, NW.b1 apart from
  the VDD wells; the D units (one 8/4 um finger, tied off to the well's net)
  stand at both ends of every well, so no active unit sees a well edge or an
  empty side that another does not. The VDD rails are strapped to the n+ ring.
* channel C2: Metal2 tracks VDACS_H, VI, VS1, VDD (the signal pins, Metal2).
  MP66's source pad has a column into C1 as well: the only net that both
  channels carry, since MN3 below reaches it only through C1.
* nine horizontal 150 um rppd strips, bottom to top Db R2b R2c R1a R2a R1b
  R2d R2e Dt: R1 on rows 3 and 5, R2 on 1 2 4 6 7, both centred on row 4 so a
  linear gradient across the stack cancels in R2/R1; the dummy strips Db and
  Dt, shorted in Metal1 and tied to VSS (Db into the ring's left side, Dt up
  into its top), close the stack at both ends.
  Adjacent strips of one net are joined in Metal1 at their left ends, the
  rest in Metal2 columns at the right ends; VSS (R2e, right) joins Dt, which
  goes straight up into the ring.

Every connection from a device to a track is a via stack to Metal3 (a "pad")
and a vertical Metal3 column down/up to the track; gate pads and source pads
sit in the gaps between devices, drain pads on the drain bus. Columns are
kept >= COL_PITCH apart (checked), tracks are assigned left-edge per channel.
The matched groups (matched_groups) are checked on the GDS by
avocet.signoff.matching: centroids, finger and strip sizes, dummies at both ends.

The planted faults are files under tests/cases/faults/tsense_fe/, applied to copies of this
script or of its GDS (avocet.faults); this script draws the design alone.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2 import primitives as P
from avocet.layout.geom import rect
from avocet.signoff.matching import Group

TOP = "tsense_fe"
# both rings are checked: the p+ ring around the block and the n+ ring around the PMOS
GUARD_RINGS = ("p", "n")


# ------------------------------------------------------------------ netlist
@dataclass(frozen=True)
class Slot:
    """One drawn device cell: a whole schematic device, one unit of it, or a dummy (dev None)."""
    cell: str
    dev: str | None
    w: float            # total width of this cell's fingers (um)
    l: float
    nf: int
    d: str              # net on the drain bus (MOS is symmetric: which channel
    g: str              # net sits on the drain bus is a layout choice)
    s: str


P_UNIT = (16, 4, 2)     # one vg unit: two 8 um fingers
P_DUMMY = (8, 4, 1)     # one finger of the same size
N_UNIT = (0.5, 10, 1)   # half of a 1/10 um nmos
N_DUMMY = N_UNIT


def _pu(dev, k, d, s):
    return Slot(f"{dev}_u{k}", dev, *P_UNIT, d, "vg", s)


def _pd(k, net):
    return Slot(f"DP{k}", None, *P_DUMMY, net, net, net)


def _nu(dev, k, d):
    return Slot(f"{dev}_u{k}", dev, *N_UNIT, d, "vn", "VSS")


def _one(name, w, l, nf, d, g, s):
    return Slot(name, name, w, l, nf, d, g, s)


_MIRRORS = [("MP3", "d3"), ("MP4", "d4"), ("MP5", "d6"), ("MP6", "d7")]
# (bulk net, slots) left to right
P_WELLS = [
    ("VS1", [_pd(0, "VS1"), *(_pu("MP1", k, "d1", "VS1") for k in range(4)), _pd(1, "VS1")]),
    ("VDD", [_pd(2, "VDD"), *(_pu(m, 0, d, "VDD") for m, d in _MIRRORS),
             _pu("MP2", 0, "vg", "VDD"), _pu("MP2", 1, "vg", "VDD"),
             *(_pu(m, 1, d, "VDD") for m, d in reversed(_MIRRORS)), _pd(3, "VDD")]),
    ("VS1", [_pd(4, "VS1"), *(_pu("MP1", k, "d1", "VS1") for k in range(4, 8)), _pd(5, "VS1")]),
    ("VDD", [_one("MP11", 64, 4, 8, "d1", "vbp", "vn"),
             _one("MP33", 16, 4, 2, "d3", "vbp", "VI"),
             _one("MP44", 16, 4, 2, "d4", "vbp", "vbn"),
             _one("MPB1", 32, 4, 4, "b2", "b2", "VDD"),
             _one("MPB2", 16, 4, 2, "b2", "vbp", "vbp"),
             _one("MP55", 16, 4, 2, "d6", "vbp", "rg"),
             _one("MP66", 16, 4, 2, "d7", "vbp", "VDACS_H"),
             _one("MS3", 0.3, 10, 1, "sx", "vbn", "VDD")]),
]
# NMOS row: segments left to right; an array segment keeps its pitch when it
# slides clear of the P row's columns, so its centroids stay put
N_SEGMENTS = [
    [Slot("DN0", None, *N_DUMMY, "VSS", "VSS", "VSS"),
     _nu("MN5", 0, "d5"), _nu("MN1", 0, "vn"), _nu("MN2", 0, "d2"),
     _nu("MN2", 1, "d2"), _nu("MN1", 1, "vn"), _nu("MN5", 1, "d5"),
     Slot("DN1", None, *N_DUMMY, "VSS", "VSS", "VSS")],
    [_one("MN22", 4, 10, 1, "d2", "rg", "vg")],
    [_one("MA", 1, 10, 1, "rg", "d2", "VSS")],
    [_one("MNB1", 1, 10, 1, "b1", "b1", "VSS")],
    [_one("MNB2", 4, 10, 1, "vbn", "vbn", "b1")],
    [_one("MN55", 4, 10, 1, "vbp", "vbn", "d5")],
    [_one("MS2", 2, 10, 4, "sx", "vn", "VSS")],     # fingers of the vn unit's width
    [_one("MS1", 2, 1, 1, "vg", "sx", "vn")],
    [_one("MS4", 2, 1, 1, "vbp", "sx", "vn")],
    [_one("MN3", 1, 10, 1, "VDACS_H", "VDACS_H", "VSS")],
]
# nmos placed under a pmos instead of next in line: MN3 under MP66 keeps the
# VDACS_H route in C1 a few um long instead of half the block.
NMOS_UNDER = {"MN3": "MP66"}
# rppd strips bottom to top: name, left-end net, right-end net (None: dummy).
# Five R2 strips in series run VI (left) to VSS (right); two nets on one left
# end must be on adjacent strips (joined in Metal1 there), right ends join in
# Metal2 at any distance, VSS only on the strip under Dt.
RES_ROWS = [
    ("Db", None, None),
    ("R2b", "r2b", "r2a"),
    ("R2c", "r2b", "r2c"),
    ("R1a", "VDD", "r1m"),
    ("R2a", "VI", "r2a"),
    ("R1b", "VS1", "r1m"),
    ("R2d", "r2d", "r2c"),
    ("R2e", "r2d", "VSS"),
    ("Dt", None, None),
]
RES_W, RES_L = 0.5, 150
# Track order in C2, bottom to top. VDACS_H comes only from the P row below, so
# it takes the lowest track.
C2_NETS = ("VDACS_H", "VI", "VS1", "VDD")
PINS = ("VDD", "VSS", "VI", "VS1", "VDACS_H")
PIN_L = 1000          # Metal2 pin length along its track
# nets the N row uses: a pmos source on a C2 net also needs a column into C1 for them
N_NETS = {n for seg in N_SEGMENTS for s in seg for n in (s.d, s.g, s.s)}


def _cells(slots, dev):
    return tuple(s.cell for s in slots if s.dev == dev)


def matched_groups() -> list[Group]:
    """The matched groups the layout is checked on (avocet.signoff.matching)."""
    p = [s for _, slots in P_WELLS for s in slots]
    n = [s for seg in N_SEGMENTS for s in seg]
    p_dummies = tuple(s.cell for s in p if s.dev is None)
    mirrors = ("MP2", "MP3", "MP4", "MP5", "MP6")
    res = [r[0] for r in RES_ROWS]
    return [
        Group("core_pair", "mos", {"MP1": _cells(p, "MP1"), "MP2": _cells(p, "MP2")},
              p_dummies, "x"),
        Group("vg_mirrors", "mos", {m: _cells(p, m) for m in mirrors}, ("DP2", "DP3"), "x"),
        Group("vn_mirrors", "mos", {m: _cells(n, m) for m in ("MN1", "MN2", "MN5")},
              ("DN0", "DN1"), "x"),
        Group("r1_r2", "res", {"R1": tuple(r for r in res if r.startswith("R1")),
                               "R2": tuple(r for r in res if r.startswith("R2"))},
              ("Db", "Dt"), "y"),
    ]


# ------------------------------------------------------------------ geometry (nm)
PAD = 380             # via-stack pad: Metal2/3 area 0.1444 um2 >= 0.144
HP = PAD // 2
WIRE = PAD            # Metal2 tracks and Metal3 columns as wide as the pads: no jogs
COL_PITCH = 620       # Metal3 columns: 0.24 space between pads
TRACK_PITCH = 700     # Metal2 tracks: 0.32 space
TRACK_MARGIN = 400    # channel edge (last metal of a row) to the first track centre
GAP = 1600            # Activ to Activ between devices: gate column + source column
# between NWells of different nets: NW.b1 1.8 + 2 x NW.c 0.31 = 2.42, and the
# tie straps of the two dummies facing each other across it
WELL_GAP = 2450
NW_B1 = 1800          # NW.b1: NWell space, different nets
COL_OFF = 490         # column centre from the device's Activ edge
RING_CLEAR = 600      # content bbox to the p+ ring's inner edge
RING_W = 0.30
NRING_CLEAR = NW_B1 + P.R.NW_ENC_NTAP + 10   # VS1 wells to the n+ ring's own NWell band
ROW_X0 = 800
RES_PITCH = 1600      # strip to strip (SalBlock 0.9 tall, Sal.b 0.42)
RES_COL_X = {"VI": 300, "VDD": 1000, "VS1": 1700}   # left Metal3 columns
RES_HEAD_X = 2500     # left edge of the left head Metal1
RES_JOIN_DX = 800     # right head to first right Metal2 column
RES_JOIN_PITCH = 700
RES_CLEAR_NW = 1000   # n+ ring's NWell band to the lowest strip's doping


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
    slot: Slot
    dev: P.Device
    t: kdb.Trans
    act_r: int = 0
    wf: int = 0

    @property
    def name(self) -> str:
        return self.slot.cell

    @property
    def d_net(self) -> str:
        return self.slot.d

    @property
    def g_net(self) -> str:
        return self.slot.g

    @property
    def s_net(self) -> str:
        return self.slot.s

    @property
    def dummy(self) -> bool:
        return self.slot.dev is None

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
    def __init__(self):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(TOP)
        self.cell = self.top       # where d()/stack()/devices draw
        self.cols: list[Col] = []
        self.tracks: dict = {}     # (channel, net) -> y
        self.pmos: list[Dev] = []
        self.nmos: list[Dev] = []
        self.rails: list[tuple[str, kdb.Box]] = []   # (net, Metal1 rail) per P well

    # -------------------------------------------------------------- drawing
    def d(self, layer, box):
        P.draw(self.cell, layer, box)

    def stack(self, box, bottom, top):
        P.via_stack(self.cell, box, bottom, top)

    # -------------------------------------------------------------- devices
    def _mos(self, kind, slot: Slot):
        """Make the device cell (not yet placed)."""
        w, nf = slot.w, slot.nf
        if kind == "p":
            dev = P.pmos(self.ly, w, slot.l, nf, name=slot.cell, well=False, ntap=True)
        else:
            dev = P.nmos(self.ly, w, slot.l, nf, name=slot.cell)
        if dev.cell.name != slot.cell:
            raise AvocetError(f"tsense_fe layout: cell name {slot.cell} used twice")
        d = Dev(slot, dev, kdb.Trans())
        d.act_r = dev.ports["S"].box.right
        d.wf = round(dev.params["finger_w"] * 1000)
        return d

    def _put(self, d: Dev, t: kdb.Trans) -> Dev:
        d.t = t
        self.cell.insert(kdb.CellInstArray(d.dev.cell.cell_index(), t))
        return d

    def tie_off(self, d: Dev, side: str):
        """Dummy: gate and drain strapped to the source bus in Metal1 beside the device,
        on the side that faces away from the units, inside the device's own cell."""
        cell, ports = d.dev.cell, d.dev.ports
        s, g, db = ports["S"].box, ports["G"].box, ports["D"].box
        x0 = -COL_OFF - HP if side == "left" else d.act_r + COL_OFF - HP
        x1 = x0 + PAD
        P.draw(cell, "Metal1", _box(x0, s.bottom, x1, db.top))
        P.draw(cell, "Metal1", _box(min(x0, s.left), s.bottom, max(x1, s.right), s.top))
        P.draw(cell, "Metal1", _box(min(x0, g.left), g.bottom, max(x1, g.right), g.top))
        P.draw(cell, "Metal2", _box(min(x0, db.left), db.bottom, max(x1, db.right), db.top))
        P.via_stack(cell, _box(x0, db.top - PAD, x1, db.top), "Metal1", "Metal2")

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
        for seg in N_SEGMENTS:
            devs = [self._mos("n", s) for s in seg]
            offs, o = [], 0
            for d in devs:
                offs.append(o)
                o += d.act_r + GAP
            first = devs[0].name
            if first in NMOS_UNDER:
                x = max(x, p_x0[NMOS_UNDER[first]])

            def want(x0):
                out = []
                for d, off in zip(devs, offs):
                    if d.dummy:
                        continue
                    out.append(x0 + off + d.act_r + COL_OFF)
                    if d.s_net != "VSS":
                        out.append(x0 + off - COL_OFF)
                return out
            # slide the whole segment right until its gate and source columns clear the P row's
            while not all(free(c) for c in want(x)):
                x += 50
            taken += want(x)
            for d, off in zip(devs, offs):
                self.nmos.append(self._put(d, kdb.Trans(x + off, y_act)))
            if devs[0].dummy:
                self.tie_off(devs[0], "left")
            if devs[-1].dummy:
                self.tie_off(devs[-1], "right")
            x = devs[-1].x1 + GAP
        for d in self.nmos:
            if d.dummy:
                continue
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
        wells = []
        for wi, (bulk, slots) in enumerate(P_WELLS):
            if wi:
                x += WELL_GAP - GAP
            devs = []
            for slot in slots:
                d = self._mos("p", slot)
                devs.append(self._put(d, kdb.Trans(0, True, x, 0)))
                x = d.x1 + GAP
            wells.append((bulk, devs))
            self.pmos += devs
        for bulk, devs in wells:
            self.well(bulk, devs)
        n = len(self.pmos)
        for i, d in enumerate(self.pmos):
            left = self.pmos[i - 1] if i > 0 else None
            right = self.pmos[i + 1] if i + 1 < n else None
            if d.dummy:
                first = left is None or left.dummy or left.s_net != d.s_net or _well_of(wells, left) != _well_of(wells, d)
                self.tie_off(d, "left" if first else "right")
                self.bulk_fill(d)
                continue
            bulk = _well_net(wells, d)
            diode = d.d_net == d.g_net
            link_r = right is not None and not right.dummy and right.d_net == d.d_net
            link_l = left is not None and not left.dummy and left.d_net == d.d_net
            gp = self.gate_pad(d)
            if diode:
                self.diode_link(d)
            if diode and link_r:
                # the gate reaches its net through the drain link: pad only, kept in the column check
                self.col(d.g_net, gp, None, d.name + ".G", draw=False)
            else:
                self.col(d.g_net, gp, "C1", d.name + ".G")
            if link_r:
                a, b = d.port("D"), right.port("D")
                self.d("Metal2", _box(a.right - 10, a.bottom, b.left + 10, a.top))
            if not diode and not link_l:
                # the first of a chain of linked drains takes the chain to its track
                self.col(d.d_net, self.drain_pad(d, d.x1 - 150), "C1", d.name + ".D")
            if d.s_net == bulk:
                self.bulk_fill(d)
            else:
                pad = self.source_pad(d)
                if d.s_net in C2_NETS:
                    self.col(d.s_net, pad, "C2", d.name + ".S")
                if d.s_net not in C2_NETS or d.s_net in N_NETS:
                    self.col(d.s_net, pad, "C1", d.name + ".S")
        # each rail reaches C2 once, in the middle of its well
        for k, (net, r) in enumerate(self.rails):
            self.col(net, self.pad_on(r, r.center().x), "C2", f"prow.{net}.{k}")
        self.n_ring()
        self.cell = self.top

    def well(self, bulk, devs):
        """One NWell around devs and a Metal1 rail over their ntaps."""
        wf = max(d.wf for d in devs)
        tap = devs[0].dev.ports["B"].box
        enc = P.R.NW_ENC_PACT
        self.d("NWell", kdb.Box(devs[0].x0 - enc, -wf - enc, devs[-1].x1 + enc,
                                -tap.bottom + P.R.NW_ENC_NTAP))
        rail = _box(devs[0].x0, -tap.top, devs[-1].x1, -tap.bottom)
        self.d("Metal1", rail)
        self.rails.append((bulk, rail))

    def n_ring(self):
        """Closed n+ ring (VDD) around the PMOS row, in an NWell band of its own so that
        the VS1 wells inside stay NW.b1 away from it; the VDD rails are strapped up to it."""
        nw = kdb.Region(self.prow.begin_shapes_rec(self.ly.layer(*P.LAYERS["NWell"]))).bbox()
        m1 = kdb.Region(self.prow.begin_shapes_rec(self.ly.layer(*P.LAYERS["Metal1"]))).bbox()
        inner = nw.enlarged(NRING_CLEAR, NRING_CLEAR) + m1.enlarged(P.R.M1_S_WIDE + 80, P.R.M1_S_WIDE + 80)
        ring = P.ntap_ring(self.ly, inner, RING_W, name="ntap_ring", well=False)
        self.prow.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
        outer = ring.params["outer"]
        e = P.R.NW_ENC_NTAP
        band = kdb.Region(outer.enlarged(e, e)) - kdb.Region(inner.enlarged(-e, -e))
        P.draw(self.prow, "NWell", band)
        top = ring.ports["top"].box
        for net, r in self.rails:
            if net != "VDD":
                continue
            for x in (r.left, r.right - 600):
                self.d("Metal1", _box(x, r.bottom, x + 600, top.top))
        self.nring_box = outer.enlarged(e, e)

    def pad_on(self, r: kdb.Box, x: int) -> kdb.Box:
        """Metal1->Metal3 pad on a horizontal Metal1 strip r (source side: +y), at x."""
        pad = _box(x - HP, r.bottom, x + HP, r.bottom + PAD)
        self.stack(pad, "Metal1", "Metal3")
        return pad

    # -------------------------------------------------------------- resistors
    def resistors(self, y0):
        rows = []
        for i, (name, ln, rn) in enumerate(RES_ROWS):
            dev = P.rppd(self.ly, RES_W, RES_L, name=name)
            if dev.cell.name != name:
                raise AvocetError(f"tsense_fe layout: cell name {name} used twice")
            ml = dev.ports["M"].box      # top head -> left after R90
            dy = y0 + i * RES_PITCH
            # R90: (x, y) -> (-y + dx, x + dy); top head lands at x = dx - ml.top
            dx = RES_HEAD_X + ml.top
            t = kdb.Trans(1, False, dx, dy)
            self.top.insert(kdb.CellInstArray(dev.cell.cell_index(), t))
            heads = sorted((p.box.transformed(t) for p in dev.ports.values()), key=lambda b: b.left)
            rows.append((name, ln, rn, heads[0], heads[1]))
        self.res_rows = rows
        self.res_vss_heads = []
        dummies = [r for r in rows if r[1] is None]
        for name, _, _, hl, hr in dummies:
            # shorted over its body: both heads on one net, so LVS drops it as a dummy
            self.d("Metal1", _box(hl.left, hl.bottom, hr.right, hl.top))
        # the top dummy goes straight up into the ring; the bottom one left into it
        if rows[-1][1] is not None or rows[0][1] is not None:
            raise AvocetError("tsense_fe layout: the strip stack must end in a dummy at each end")
        self.res_vss_heads += [rows[-1][3], rows[-1][4]]
        self.res_vss_left = rows[0][3]
        for i, (name, ln, rn, hl, hr) in enumerate(rows):
            if ln == "VSS":
                raise AvocetError(f"tsense_fe layout: {name} ends on VSS at its left end")
            if rn == "VSS" and i != len(rows) - 2:
                raise AvocetError(f"tsense_fe layout: {name} ends on VSS but is not under the top dummy")
            if rn == "VSS":
                t = rows[i + 1][4]
                self.d("Metal1", _box(hr.left, hr.bottom, hr.right, t.top))
        right_x = max(r[4].right for r in rows)
        # right ends: Metal1 stubs to Metal2 columns
        joins = {}
        for name, ln, rn, hl, hr in rows:
            if rn not in (None, "VSS"):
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
            if ln is not None:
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
        max_wn = max(round(s.w * 1000) // s.nf for seg in N_SEGMENTS for s in seg)
        c1_bottom = max_wn + 800 + PAD       # top of the highest drain pad
        self.pmos_row()
        self.nmos_row(0)
        spans1, n1 = self.assign_tracks("C1", c1_bottom + TRACK_MARGIN)
        c1_top = c1_bottom + TRACK_MARGIN + (n1 - 1) * TRACK_PITCH + TRACK_MARGIN
        wp = max(d.wf for d in self.pmos)
        # the lowest drain pad ends at c1_top; the n+ ring's band may lie over C1's
        # Metal2 tracks, but its NWell stays clear of the N row's pads and Activ
        y_s = max(c1_top + wp + 800 + PAD, c1_bottom + 400 - self.nring_box.bottom)
        self.top.insert(kdb.CellInstArray(self.prow.cell_index(), kdb.Trans(0, y_s)))
        pnames = {d.name for d in self.pmos}
        for c in self.cols:
            if c.tag.split(".")[0] in pnames or c.tag.startswith("prow."):
                c.y += y_s
        self.rails = [(n, r.moved(0, y_s)) for n, r in self.rails]
        self.nring_box = self.nring_box.moved(0, y_s)
        self.draw_channel("C1", spans1)

        # C2 above the rails, then the resistors above the n+ ring
        rail_top = max(r.top for _, r in self.rails)
        c2_first = rail_top + 80 + TRACK_MARGIN
        r_y0 = max(c2_first + (len(C2_NETS) - 1) * TRACK_PITCH + TRACK_MARGIN + 100,
                   self.nring_box.top + RES_CLEAR_NW + 1000)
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

        self.ring()

    def ring(self):
        inner = self.top.bbox().enlarged(RING_CLEAR, RING_CLEAR)
        ring = P.ptap_ring(self.ly, inner, RING_W, name="ptap_ring")
        self.top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
        # VSS: nmos sources strapped down into the ring, the top dummy strip up into
        # its top side, the bottom dummy strip left into its left side
        for d in self.nmos:
            if d.s_net == "VSS":
                s = d.port("S")
                self.d("Metal1", _box(s.left, inner.bottom - 150, s.right, s.bottom + 10))
        for h in self.res_vss_heads:
            self.d("Metal1", _box(h.left, h.bottom, h.right, inner.top + 150))
        h = self.res_vss_left
        self.d("Metal1", _box(inner.left - 150, h.bottom, h.right, h.top))
        P.pin(self.top, "Metal1", ring.ports["bottom"].box, "VSS")


def _well_of(wells, d):
    return next(i for i, (_, devs) in enumerate(wells) if d in devs)


def _well_net(wells, d):
    return wells[_well_of(wells, d)][0]


def build(kit, gds_path) -> Path:
    """Draw tsense_fe and write it to gds_path."""
    b = Builder()
    b.build()
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(gds_path))
    return gds_path
