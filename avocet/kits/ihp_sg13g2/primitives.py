"""SG13G2 device primitives drawn in klayout.db: MOS, rppd, taps, contacts, vias, pins.

Every primitive makes one new cell in the given Layout (dbu must be 0.001) and
returns a `Device`: the cell plus named `Port`s (layer name and Box in the
cell's dbu coordinates). `place` instances a device and returns its ports in
the parent's coordinates. Sizes are microns at the API, nm inside.

Conventions, as the kit's LVS deck reads them (lvs/rule_decks):

* MOS `w` is the TOTAL width of all `nf` fingers (w/nf per finger), as xschem
  writes it (`w=@w l=@l ng=@ng m=@m`) and as the model uses it
  (sg13g2_moslv_mod.lib: `nf=ng`, `w/ng` per finger). The deck extracts one
  device per finger and its simplify step merges the parallel fingers, so it
  compares total W (times m on the schematic side) and L. It has no ng
  parameter: ng is NOT compared (selftest_layout.finger_check compares the
  extracted finger count with ng instead).
* rppd `w`, `l` are the width and length of the body between the contact heads
  (PolyRes drawn exactly there). The deck measures w on the head/body
  boundary and l along the body, and compares w, l, b, ps and m.
* The rppd substrate terminal is the p-substrate net (the same net as every
  nmos bulk and every ptap); the xschem default name is `sub!`.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from avocet.kits.ihp_sg13g2 import rules as R
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.layout.geom import cut_grid, fit_cuts, nm, rect, snap_down


@dataclass(frozen=True)
class Port:
    layer: str
    box: kdb.Box

    def moved(self, t: kdb.Trans) -> "Port":
        return Port(self.layer, self.box.transformed(t))


@dataclass
class Device:
    cell: kdb.Cell
    ports: dict[str, Port]
    params: dict = field(default_factory=dict)


def draw(cell: kdb.Cell, name: str, shape) -> None:
    """Insert a Box/Region/Polygon/Text on the layer called `name` in layers.LAYERS (wires, wells)."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)



def _new_cell(layout: kdb.Layout, name: str) -> kdb.Cell:
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError("primitives draw in nm: layout.dbu must be 0.001")
    return layout.create_cell(layout.unique_cell_name(name))


def place(parent: kdb.Cell, dev: Device, x_um: float, y_um: float) -> dict[str, Port]:
    """Instance `dev` with its bounding box's lower-left corner at (x, y) um; ports in parent coordinates."""
    bb = dev.cell.bbox()
    t = kdb.Trans(nm(x_um) - bb.left, nm(y_um) - bb.bottom)
    parent.insert(kdb.CellInstArray(dev.cell.cell_index(), t))
    return {k: p.moved(t) for k, p in dev.ports.items()}


# ---------------------------------------------------------------- cuts, pins

def cont_cuts(area: kdb.Box) -> list[kdb.Box]:
    """Cont cuts filling `area`, which must already be shrunk by the base-layer enclosure."""
    return cut_grid(area, R.CNT, R.CNT_S, R.GRID, R.CNT_S_ARRAY, R.CNT_ARRAY_N)


def contact(cell: kdb.Cell, box: kdb.Box, base: str = "Activ") -> kdb.Box:
    """`base` (Activ or GatPoly) box with a Cont array and the same box in Metal1.

    Metal1 equal to the base keeps >= 0.07 around every cut, which meets the
    endcap rule on all sides without deciding which side is the end.
    """
    enc = R.CNT_ACT_ENC if base == "Activ" else R.CNT_GAT_ENC
    cuts = cont_cuts(box.enlarged(-enc, -enc))
    if not cuts:
        raise ValueError(f"{base} box {box} too small for one Cont")
    draw(cell, base, box)
    for c in cuts:
        draw(cell, "Cont", c)
    draw(cell, "Metal1", box)
    return box


_VIA = {  # via layer: (size, space, space in arrays larger than 3x3)
    "Via1": (R.V1, R.V1_S, R.V1_S_ARRAY),
    "Via2": (R.V2, R.V2_S, R.V2_S_ARRAY),
}
_METALS = ["Metal1", "Metal2", "Metal3"]
_METAL_AREA = {"Metal1": R.M1_AREA, "Metal2": R.M2_AREA, "Metal3": R.M3_AREA}


def via_stack(cell: kdb.Cell, box: kdb.Box, bottom: str = "Metal1", top: str = "Metal2") -> None:
    """Via arrays and metal plates from `bottom` to `top` over `box`.

    Cuts keep 0.05 from the box edge on every side: that is the endcap value
    of V1.c1/M2.c1/V2.c1/M3.c1 and so satisfies every enclosure rule at once.
    """
    lo, hi = _METALS.index(bottom), _METALS.index(top)
    if hi <= lo:
        raise ValueError(f"via_stack needs bottom below top, got {bottom}->{top}")
    for m in _METALS[lo:hi + 1]:
        if box.width() * box.height() < _METAL_AREA[m]:
            raise ValueError(f"via_stack box {box} is below the {m} minimum area")
        draw(cell, m, box)
    for via in ("Via1", "Via2")[lo:hi]:
        size, space, big = _VIA[via]
        cuts = cut_grid(box.enlarged(-R.M2_ENDCAP, -R.M2_ENDCAP), size, space, R.GRID, big, R.VIA_ARRAY_N)
        if not cuts:
            raise ValueError(f"via_stack box {box} too small for one {via}")
        for c in cuts:
            draw(cell, via, c)


def pin(cell: kdb.Cell, layer: str, box: kdb.Box, name: str) -> None:
    """Pin shape (datatype 2) and text label (datatype 25) that the LVS deck uses to name the net.

    The label sits at the box centre, which must lie on drawn `layer` metal
    of the net (Pin.* wants the pin inside the drawing); the deck names nets
    only from metal /25 texts. Labels for top-level nets belong in the top cell.
    """
    draw(cell, f"{layer}_pin", box)
    draw(cell, f"{layer}_label", kdb.Text(name, kdb.Trans(box.center())))


# ---------------------------------------------------------------- MOS

# Outer diffusion 0.34 and shared diffusion 0.38 are exactly the z1/z2 lengths
# the model assumes for AS/AD/PS/PD when the netlist gives none.
SD_OUT = R.CNT_ACT_ENC + R.CNT + R.CNT_ACT_GAT_S        # 340
SD_IN = 2 * R.CNT_ACT_GAT_S + R.CNT                     # 380
STRIP_HALF = 130       # S/D strip 0.26 wide: holds a 0.19 Via1 with room on both sides
GATE_BAR_GAP = R.PSD_ENC_PGATE   # poly bar starts where a pmos pSD ends: no pSD edge over gate contacts
BAR_H = R.CNT + 2 * R.CNT_GAT_ENC                       # 300
BUS_H = 260
S_BUS_TOP = -200       # S bus to the lowest drain strip end (0.02): 0.22 >= M1.e
D_BUS_GAP = 200        # Metal2 drain bus above the poly bar
TAP_W = R.CNT + 2 * R.CNT_ACT_ENC      # 0.30: narrowest tap Activ that holds a Cont
G_M1_MIN_W = 400       # gate Metal1 bar is 0.26 tall: 0.40 long clears M1.d (0.09 um2)
D_BUS_MIN_W = 600      # drain Metal2 bus is 0.26 tall: 0.60 long clears M2.d (0.144 um2)


def nmos(layout: kdb.Layout, w: float, l: float, nf: int = 1, name: str | None = None) -> Device:
    """sg13_lv_nmos, `w` total over `nf` fingers. Ports: S, G (Metal1), D (Metal2). Bulk is the substrate."""
    return _mos(layout, "nmos", w, l, nf, name, well=False, ntap=False)


def pmos(layout: kdb.Layout, w: float, l: float, nf: int = 1, name: str | None = None,
         well: bool = True, ntap: bool = True) -> Device:
    """sg13_lv_pmos. Ports: S, G (Metal1), D (Metal2), B (Metal1 ntap strip, if ntap).

    well=False leaves the NWell to the caller (pmos sharing one well); it must
    then enclose the Activ by >= 0.31 (NW.c) and any ntap by >= 0.24 (NW.e).
    """
    return _mos(layout, "pmos", w, l, nf, name, well=well, ntap=ntap)


def _mos(layout, kind, w, l, nf, name, well, ntap) -> Device:
    W, L = nm(w), nm(l)
    if nf < 1:
        raise ValueError("nf must be >= 1")
    if W % nf or (W // nf) % R.GRID:
        raise ValueError(f"w={w} um does not split into {nf} equal fingers on the 5 nm grid")
    wf = W // nf
    if wf < 2 * R.CNT_ACT_ENC + R.CNT:
        raise ValueError(f"finger width {wf / 1000} um < 0.30 um: too narrow for a Cont (no dog-bone drawn)")
    if L < R.GAT_W:
        raise ValueError(f"l={l} um below Gat.a 0.13 um")
    cell = _new_cell(layout, name or f"{kind}_w{W}_l{L}_nf{nf}")

    gates, x = [], SD_OUT
    for _ in range(nf):
        gates.append((x, x + L))
        x += L + SD_IN
    act_r = gates[-1][1] + SD_OUT
    draw(cell, "Activ", rect(0, 0, act_r, wf))

    # S/D: one Cont column per diffusion, a 0.26 Metal1 strip over it.
    cont_x = [R.CNT_ACT_ENC] + [g[1] + R.CNT_ACT_GAT_S for g in gates]
    ys = fit_cuts(R.CNT_ACT_ENC, wf - R.CNT_ACT_ENC, R.CNT, R.CNT_S, R.GRID)
    strips = []
    for cx in cont_x:
        for y in ys:
            draw(cell, "Cont", kdb.Box(cx, y, cx + R.CNT, y + R.CNT))
        mid = cx + R.CNT // 2
        strips.append(rect(mid - STRIP_HALF, ys[0] - R.M1_ENDCAP, mid + STRIP_HALF, ys[-1] + R.CNT + R.M1_ENDCAP))
    s_strips, d_strips = strips[0::2], strips[1::2]

    # Gate fingers joined by a poly bar above the Activ, contacted along its length.
    bar_y0 = wf + GATE_BAR_GAP
    for gx0, gx1 in gates:
        draw(cell, "GatPoly", rect(gx0, -R.GAT_ENDCAP, gx1, bar_y0))
    bar = _centre_widen(rect(gates[0][0], bar_y0, gates[-1][1], bar_y0 + BAR_H), BAR_H)
    draw(cell, "GatPoly", bar)
    gxs = fit_cuts(bar.left + R.CNT_GAT_ENC, bar.right - R.CNT_GAT_ENC, R.CNT, R.CNT_S, R.GRID)
    gy = bar_y0 + R.CNT_GAT_ENC
    for gx in gxs:
        draw(cell, "Cont", kdb.Box(gx, gy, gx + R.CNT, gy + R.CNT))
    g_m1 = _centre_widen(rect(gxs[0] - R.M1_ENDCAP, gy - R.M1_ENDCAP, gxs[-1] + R.CNT + R.M1_ENDCAP,
                              gy + R.CNT + R.M1_ENDCAP), G_M1_MIN_W)
    draw(cell, "Metal1", g_m1)

    # Sources: strips run down into a Metal1 bus below the gate end caps.
    s_bus = rect(min(s_strips[0].left, 0), S_BUS_TOP - BUS_H, max(s_strips[-1].right, act_r), S_BUS_TOP)
    draw(cell, "Metal1", s_bus)
    for s in s_strips:
        draw(cell, "Metal1", rect(s.left, s_bus.top, s.right, s.top))

    # Drains: Via1 column on each strip, Metal2 strips up to a Metal2 bus above the poly bar.
    d_bus = _centre_widen(rect(d_strips[0].left, bar.top + D_BUS_GAP, d_strips[-1].right,
                               bar.top + D_BUS_GAP + BUS_H), D_BUS_MIN_W)
    # A drain strip stands alone in Metal1, so it must hold a Via1 and meet M1.d
    # area; on narrow fingers it is lengthened upwards, where the gate bar is 0.34 away.
    need = max(R.V1 + 2 * R.V1_M1_ENDCAP, -(-R.M1_AREA // (2 * STRIP_HALF * R.GRID)) * R.GRID)
    for d in d_strips:
        if d.height() < need:
            d = rect(d.left, d.bottom, d.right, d.bottom + need)
        draw(cell, "Metal1", d)
        vx = d.center().x - R.V1 // 2
        vys = fit_cuts(d.bottom + R.V1_M1_ENDCAP, d.top - R.V1_M1_ENDCAP, R.V1, R.V1_S, R.GRID)
        for vy in vys:
            draw(cell, "Via1", kdb.Box(vx, vy, vx + R.V1, vy + R.V1))
        draw(cell, "Metal2", rect(d.left, d.bottom, d.right, d_bus.top))
    draw(cell, "Metal2", d_bus)

    ports = {"S": Port("Metal1", s_bus), "G": Port("Metal1", g_m1), "D": Port("Metal2", d_bus)}
    if kind == "pmos":
        draw(cell, "pSD", rect(-R.PSD_ENC_PACT_NW, -R.PSD_ENC_PGATE, act_r + R.PSD_ENC_PACT_NW, bar_y0))
        nw_bottom = -R.NW_ENC_PACT
        if ntap:
            # Below the S bus with M1.e space; Activ 0.30 = Cont + 2 x Cnt.c.
            t_top = s_bus.bottom - R.M1_S_WIDE
            tap = contact(cell, rect(0, t_top - TAP_W, act_r, t_top))
            ports["B"] = Port("Metal1", tap)
            nw_bottom = tap.bottom - R.NW_ENC_NTAP
        if well:
            draw(cell, "NWell", rect(-R.NW_ENC_PACT, nw_bottom, act_r + R.NW_ENC_PACT, wf + R.NW_ENC_PACT))
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return Device(cell, ports, {"model": model, "w": W / 1000, "l": L / 1000, "ng": nf,
                                "finger_w": wf / 1000})


def _centre_widen(b: kdb.Box, min_w: int) -> kdb.Box:
    if b.width() >= min_w:
        return b
    extra = min_w - b.width()
    left = snap_down(extra // 2, R.GRID)
    return kdb.Box(b.left - left, b.bottom, b.left - left + min_w, b.top)


# ---------------------------------------------------------------- rppd

HEAD = R.SAL_CNT_S + R.CNT + R.CNT_GAT_ENC     # 0.43: body edge -> far end of the contact head


def _rppd_body(cell: kdb.Cell, x0: int, W: int, L: int) -> tuple[kdb.Box, kdb.Box]:
    """One straight rppd with its body at x0..x0+W, 0..L; returns (bottom, top) head Metal1."""
    draw(cell, "PolyRes", rect(x0, 0, x0 + W, L))
    # Heads are plain (silicided) GatPoly abutting the body; the deck's rppd
    # ports are the head edges on the body boundary, which is where w is measured.
    draw(cell, "GatPoly", rect(x0, -HEAD, x0 + W, 0))
    draw(cell, "GatPoly", rect(x0, L, x0 + W, L + HEAD))
    # SalBlock exactly over the body length: Rppd.c wants the Cont exactly 0.20 from it.
    draw(cell, "SalBlock", rect(x0 - R.SAL_EXT, 0, x0 + W + R.SAL_EXT, L))
    # pSD and EXTBlock as one identical box: no EXTB.c space to check between them.
    dop = rect(x0 - R.SAL_EXT, -HEAD - R.RPPD_EXTB_ENC, x0 + W + R.SAL_EXT, L + HEAD + R.RPPD_EXTB_ENC)
    draw(cell, "pSD", dop)
    draw(cell, "EXTBlock", dop)
    xs = fit_cuts(x0 + R.CNT_GAT_ENC, x0 + W - R.CNT_GAT_ENC, R.CNT, R.CNT_S, R.GRID)
    heads = []
    for yc in (-R.SAL_CNT_S - R.CNT, L + R.SAL_CNT_S):
        for x in xs:
            draw(cell, "Cont", kdb.Box(x, yc, x + R.CNT, yc + R.CNT))
        m1 = rect(x0, yc - R.M1_ENDCAP, x0 + W, yc + R.CNT + R.M1_ENDCAP)
        draw(cell, "Metal1", m1)
        heads.append(m1)
    return heads[0], heads[1]


def _rppd_check(W: int, L: int) -> None:
    if W < R.RPPD_W:
        raise ValueError(f"rppd w={W / 1000} um below Rppd.a 0.5 um")
    if L < R.RPPD_L:
        raise ValueError(f"rppd l={L / 1000} um below Rppd.e 0.5 um")


def rppd(layout: kdb.Layout, w: float, l: float, name: str | None = None) -> Device:
    """Straight rppd, body w x l um, vertical. Ports P (bottom head) and M (top head), Metal1.

    The deck numbers the two ports by position (lower x, then lower y first),
    so P here is the schematic's first pin. Netlist (LVS):
    `R1 P M <value> $SUB=sub! $[rppd] w=<w>u l=<l>u b=0 m=1`.
    """
    W, L = nm(w), nm(l)
    _rppd_check(W, L)
    cell = _new_cell(layout, name or f"rppd_w{W}_l{L}")
    bot, top = _rppd_body(cell, 0, W, L)
    return Device(cell, {"P": Port("Metal1", bot), "M": Port("Metal1", top)},
                  {"model": "rppd", "w": W / 1000, "l": L / 1000, "segments": 1})


def rppd_series(layout: kdb.Layout, w: float, l: float, segments: int, name: str | None = None,
                gap: float = 0.82) -> Device:
    """rppd of total length `l` as `segments` equal straight bodies in series, joined in Metal1.

    Why not a serpentine: the deck extracts bends (b>0) with a measured ps
    and an l that adds one w per bend, and compares ps and b, but xschem's
    rppd lvs_format never writes ps, so a bent rppd cannot match an xschem
    netlist. Series segments extract as `segments` rppd of l/segments each;
    with the deck's default series reduction (no --no_series_res) they merge
    into one rppd of the total l, so the schematic may use either one
    `rppd w l` or `segments` of `l/segments` in series. For simulation,
    the one-device form leaves out segments-1 head resistances.
    `gap` (um) is body-to-body space: 0.82 = 2 x Sal.c + Sal.b.
    """
    W, L, G = nm(w), nm(l), nm(gap)
    if segments < 1 or L % segments or (L // segments) % R.GRID:
        raise ValueError(f"l={l} um does not split into {segments} segments on the 5 nm grid")
    if G < 2 * R.SAL_EXT + R.SAL_S:
        raise ValueError(f"gap {gap} um < 0.82 um (SalBlock space)")
    Ls = L // segments
    _rppd_check(W, Ls)
    cell = _new_cell(layout, name or f"rppd_w{W}_l{L}_s{segments}")
    heads = [_rppd_body(cell, i * (W + G), W, Ls) for i in range(segments)]
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0          # tops join after even segments, bottoms after odd
        a, b = heads[i][end], heads[i + 1][end]
        draw(cell, "Metal1", rect(a.left, a.bottom, b.right, a.top))
    last = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
    return Device(cell, {"P": Port("Metal1", heads[0][0]), "M": Port("Metal1", last)},
                  {"model": "rppd", "w": W / 1000, "l": L / 1000, "segments": segments,
                   "segment_l": Ls / 1000})


# ---------------------------------------------------------------- taps

def _ring_cuts(cell: kdb.Cell, inner: kdb.Box, outer: kdb.Box) -> None:
    """Cont rows along the full top/bottom sides, columns on the sides kept Cnt.b off the rows."""
    t = (outer.height() - inner.height()) // 2
    off = snap_down((t - R.CNT) // 2, R.GRID)
    xs = fit_cuts(outer.left + R.CNT_ACT_ENC, outer.right - R.CNT_ACT_ENC, R.CNT, R.CNT_S, R.GRID)
    for y in (outer.bottom + off, outer.top - off - R.CNT):
        for x in xs:
            draw(cell, "Cont", kdb.Box(x, y, x + R.CNT, y + R.CNT))
    ys = fit_cuts(outer.bottom + off + R.CNT + R.CNT_S, outer.top - off - R.CNT - R.CNT_S, R.CNT, R.CNT_S, R.GRID)
    for x in (outer.left + off, outer.right - off - R.CNT):
        for y in ys:
            draw(cell, "Cont", kdb.Box(x, y, x + R.CNT, y + R.CNT))


def _ring(layout, inner: kdb.Box, width: float, name: str, p_type: bool, well: bool) -> Device:
    T = nm(width)
    if T < TAP_W:
        raise ValueError(f"tap ring width {width} um < 0.30 um")
    cell = _new_cell(layout, name)
    outer = inner.enlarged(T, T)
    act = kdb.Region(outer) - kdb.Region(inner)
    draw(cell, "Activ", act)
    draw(cell, "Metal1", act)
    _ring_cuts(cell, inner, outer)
    if p_type:
        e = R.PSD_ENC_PACT_PW
        draw(cell, "pSD", kdb.Region(outer.enlarged(e, e)) - kdb.Region(inner.enlarged(-e, -e)))
    if well:
        draw(cell, "NWell", outer.enlarged(R.NW_ENC_NTAP, R.NW_ENC_NTAP))
    sides = {"bottom": rect(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": rect(outer.left, inner.top, outer.right, outer.top),
             "left": rect(outer.left, outer.bottom, inner.left, outer.top),
             "right": rect(inner.right, outer.bottom, outer.right, outer.top)}
    ports = {k: Port("Metal1", b) for k, b in sides.items()}
    return Device(cell, ports, {"inner": inner, "outer": outer})


def ptap_ring(layout: kdb.Layout, inner: kdb.Box, width: float = 0.30, name: str = "ptap_ring") -> Device:
    """Closed p+ substrate-tie ring (Activ, pSD, Cont, Metal1) whose inner edge is `inner` (dbu).

    Its pSD reaches 0.03 inside `inner`, so keep N+ Activ >= 0.21 inside it
    (pSD.d, Act.b), nmos gates >= 0.33 (pSD.j), EXTBlock >= 0.34 (EXTB.c)
    and NWell >= 0.24 (NW.f); no N+ Activ may be more than 20 um from a
    substrate tie (LU.b). Ports bottom/top/left/right: Metal1 sides.
    """
    return _ring(layout, inner, width, name, p_type=True, well=False)


def ntap_ring(layout: kdb.Layout, inner: kdb.Box, width: float = 0.30, name: str = "ntap_ring",
              well: bool = True) -> Device:
    """Closed n+ NWell-tie ring around `inner` (dbu); with well=True an NWell covering ring and inside.

    Contents then share that NWell: P+ Activ needs >= 0.21 from the ring
    Activ (Act.b) and >= 0.03 of pSD space (pSD.d1).
    """
    return _ring(layout, inner, width, name, p_type=False, well=well)


def ntap_strip(layout: kdb.Layout, length: float, name: str = "ntap", well: bool = True) -> Device:
    """Straight n+ NWell tie, 0.30 x `length` um, Cont along it; port B (Metal1)."""
    Lt = nm(length)
    cell = _new_cell(layout, name)
    tap = contact(cell, rect(0, 0, Lt, TAP_W))
    if well:
        draw(cell, "NWell", tap.enlarged(R.NW_ENC_NTAP, R.NW_ENC_NTAP))  # 0.78 wide >= NW.a
    return Device(cell, {"B": Port("Metal1", tap)})


def ptap_strip(layout: kdb.Layout, length: float, name: str = "ptap") -> Device:
    """Straight p+ substrate tie, 0.30 x `length` um, pSD 0.03 around it; port B (Metal1)."""
    Lt = nm(length)
    cell = _new_cell(layout, name)
    tap = contact(cell, rect(0, 0, Lt, TAP_W))
    # pSD.a wants 0.31 width: 0.30 Activ + 2 x 0.03 is 0.36.
    draw(cell, "pSD", tap.enlarged(R.PSD_ENC_PACT_PW, R.PSD_ENC_PACT_PW))
    return Device(cell, {"B": Port("Metal1", tap)})
