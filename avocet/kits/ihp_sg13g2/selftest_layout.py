"""Build a GDS of every primitive plus the xschem-LVS-style netlist it must match.

    python -m avocet.kits.ihp_sg13g2.selftest_layout OUTDIR [--extra]

writes OUTDIR/top.gds + top.spice (top cell `top`) and with --extra also
extra.gds + extra.spice (cell `extra`: minimum sizes, odd nf, shared NWell,
via stack, series rppd netlisted per segment). Then, with PDK=ihp-sg13g2:

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=OUTDIR/top.gds --topcell=top --run_dir=OUTDIR/drc --no_density --mp=1
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=OUTDIR/top.gds --netlist=OUTDIR/top.spice --topcell=top \
        --run_mode=deep --run_dir=OUTDIR/lvs

Clean means no <item> in OUTDIR/drc/*.lyrdb and "Netlists match" in the LVS
log (the LVS runner exits 0 on a mismatch too). The deck does not compare ng, so

    python -m avocet.kits.ihp_sg13g2.selftest_layout OUTDIR \
        --check-fingers OUTDIR/lvs/top.lvsdb OUTDIR/top.spice

compares extracted gate fingers with each MOS line's ng (exit 1 if not).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from avocet.kits.ihp_sg13g2 import primitives as P

SUB = "sub!"   # xschem's rppd body default; here also every nmos bulk and the ptap ring
RING_CLEARANCE = 1.0
DEVICE_GAP = 3.0


def _rppd_value(w: float, l: float, b: int = 0, m: int = 1) -> float:
    # xschem's rppd symbol expression; LVS ignores the value but the reader needs one.
    w, l = w * 1e-6, l * 1e-6
    return (70.0e-6 / w + 260.0 * ((b + 1) * l + (1.081 * (w + 6.0e-9) + 0.18e-6) * b) / (w + 6.0e-9)) / m


def _rppd_line(name: str, p: str, m: str, w: float, l: float) -> str:
    """An rppd in the kit's LVS (CDL) form, as xschem writes it with spiceprefix 0."""
    return f"{name} {p} {m} {_rppd_value(w, l):.6g} $SUB={SUB} $[rppd] w={w:g}u l={l:g}u b=0 m=1"


def build(outdir: Path) -> tuple[Path, Path]:
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")

    devs = [
        ("nmos", P.nmos(ly, 2, 1, nf=2), {"S": "nS", "G": "nG", "D": "nD"}),
        ("pmos", P.pmos(ly, 8, 2, nf=4), {"S": "pS", "G": "pG", "D": "pD", "B": "VDD"}),
        ("rppd", P.rppd(ly, 1, 20), {"P": "RP", "M": "RM"}),
        # 200 squares as 5 series segments, netlisted as one rppd of the total l.
        ("rser", P.rppd_series(ly, 0.5, 100, segments=5), {"P": "SP", "M": "SM"}),
    ]
    x = 0.0
    placed = []
    for key, dev, names in devs:
        ports = P.place(top, dev, x, 0.0)
        placed.append((key, dev, ports, names))
        x += dev.cell.bbox().width() / 1000 + DEVICE_GAP

    inner = top.bbox().enlarged(P.nm(RING_CLEARANCE), P.nm(RING_CLEARANCE))
    ring = P.ptap_ring(ly, inner)
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    P.pin(top, "Metal1", ring.ports["bottom"].box, SUB)

    pins = [SUB]
    for _, _, ports, names in placed:
        for term, net in names.items():
            P.pin(top, ports[term].layer, ports[term].box, net)
            pins.append(net)

    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / "top.gds"
    ly.write(str(gds))

    n, p, r, s = (d for _, d, _, _ in placed)
    lines = [
        "* avocet selftest_layout: reference netlist, xschem LVS style",
        f".subckt top {' '.join(sorted(set(pins), key=pins.index))}",
        f"M1 nD nG nS {SUB} sg13_lv_nmos w={n.params['w']:g}u l={n.params['l']:g}u ng={n.params['ng']} m=1",
        f"M2 pD pG pS VDD sg13_lv_pmos w={p.params['w']:g}u l={p.params['l']:g}u ng={p.params['ng']} m=1",
        _rppd_line("R1", "RP", "RM", r.params["w"], r.params["l"]),
        _rppd_line("R2", "SP", "SM", s.params["w"], s.params["l"]),
        ".ends",
        "",
    ]
    spice = outdir / "top.spice"
    spice.write_text("\n".join(lines))
    return gds, spice


def _port_pins(ports: dict, names: dict) -> list:
    return [(net, ports[t].layer, ports[t].box) for t, net in names.items()]


def build_extra(outdir: Path) -> tuple[Path, Path]:
    """Edge cases: minimum sizes, odd nf, pmos sharing a caller's NWell (ntap ring),
    an ntap strip inside that well, a ptap strip, a via stack to a Metal3 pin, and a
    series rppd netlisted segment by segment."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("extra")
    x = 0.0

    def put(dev):
        nonlocal x
        ports = P.place(top, dev, x, 0.0)
        x += dev.cell.bbox().width() / 1000 + DEVICE_GAP
        return ports

    n_min = P.nmos(ly, 0.3, 0.13)
    n3 = P.nmos(ly, 3, 0.13, nf=3)
    ps1 = P.pmos(ly, 1.5, 0.5, nf=3, well=False, ntap=False)
    ps2 = P.pmos(ly, 0.3, 0.13, well=False, ntap=False)
    r_min = P.rppd(ly, 0.5, 0.5)
    r4 = P.rppd_series(ly, 1, 40, segments=4)
    pt = P.ptap_strip(ly, 2)

    pins = []     # (net, layer, box); a net may be labelled more than once
    q = put(n_min)
    # Gate taken sideways in Metal1 to a via stack and pinned on Metal3.
    g = q["G"].box
    stack = kdb.Box(g.left - 1500, g.bottom, g.left - 1100, g.bottom + 400)
    P.draw(top, "Metal1", kdb.Box(stack.left, g.bottom, g.right, g.top))
    P.via_stack(top, stack, "Metal1", "Metal3")
    pins.append(("aG", "Metal3", stack))
    pins += _port_pins(q, {"S": "aS", "D": "aD"})
    q = put(n3)
    pins += _port_pins(q, {"S": "bS", "G": "bG", "D": "bD"})

    # Two pmos in one NWell drawn by an ntap ring, plus an extra ntap strip in it.
    x0 = x
    qa = put(ps1)
    qb = put(ps2)
    inner = kdb.Box(P.nm(x0) - 1500, -1500, P.nm(x - DEVICE_GAP) + 1500, 0)
    inner = kdb.Box(inner.left, inner.bottom, inner.right,
                    max(ps1.cell.bbox().height(), ps2.cell.bbox().height()) + 1500)
    tap = P.ntap_strip(ly, 2, well=False)
    tq = P.place(top, tap, (inner.left + 400) / 1000, (inner.bottom + 400) / 1000)
    ring = P.ntap_ring(ly, inner, name="nw_ring")
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    x = ring.ports["right"].box.right / 1000 + DEVICE_GAP
    pins.append(("VDD2", "Metal1", ring.ports["bottom"].box))
    pins += _port_pins(tq, {"B": "VDD2"})
    for k, q in (("c", qa), ("d", qb)):
        pins += _port_pins(q, {"S": k + "S", "G": k + "G", "D": k + "D"})

    pins += _port_pins(put(r_min), {"P": "eP", "M": "eM"})
    pins += _port_pins(put(r4), {"P": "fP", "M": "fM"})
    q = put(pt)

    inner = top.bbox().enlarged(P.nm(RING_CLEARANCE), P.nm(RING_CLEARANCE))
    pring = P.ptap_ring(ly, inner)
    top.insert(kdb.CellInstArray(pring.cell.cell_index(), kdb.Trans()))
    pins.append((SUB, "Metal1", pring.ports["top"].box))
    pins += _port_pins(q, {"B": SUB})
    for net, layer, box in pins:
        P.pin(top, layer, box, net)

    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / "extra.gds"
    ly.write(str(gds))
    nets = list(dict.fromkeys(net for net, _, _ in pins))
    lines = [
        "* avocet selftest_layout: edge cases",
        f".subckt extra {' '.join(nets)}",
        f"M1 aD aG aS {SUB} sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
        f"M2 bD bG bS {SUB} sg13_lv_nmos w=3u l=0.13u ng=3 m=1",
        "M3 cD cG cS VDD2 sg13_lv_pmos w=1.5u l=0.5u ng=3 m=1",
        "M4 dD dG dS VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        _rppd_line("R1", "eP", "eM", 0.5, 0.5),
        # r4 segment by segment: the form a schematic drawn with four rppd takes.
        *(_rppd_line(f"R{k + 2}", a, b, 1, 10) for k, (a, b) in
          enumerate([("fP", "f1"), ("f1", "f2"), ("f2", "f3"), ("f3", "fM")])),
        ".ends",
        "",
    ]
    spice = outdir / "extra.spice"
    spice.write_text("\n".join(lines))
    return gds, spice


def finger_check(lvsdb: Path, spice: Path) -> list[tuple[str, int, int]]:
    """(schematic device, ng in the netlist, gate fingers extracted) for each matched MOS."""
    from avocet.signoff.lvs import finger_counts
    return finger_counts(lvsdb, spice)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", type=Path)
    ap.add_argument("--extra", action="store_true", help="also write extra.gds/extra.spice (edge cases)")
    ap.add_argument("--check-fingers", nargs=2, type=Path, metavar=("LVSDB", "SPICE"),
                    help="compare extracted gate fingers with ng (the deck does not)")
    a = ap.parse_args(argv)
    if not a.check_fingers:
        for fn in (build, build_extra) if a.extra else (build,):
            gds, spice = fn(a.outdir)
            print(f"wrote {gds}\nwrote {spice}")
        return 0
    rows = finger_check(*a.check_fingers)
    for name, want, got in rows:
        print(f"{name}: ng={want} fingers={got} {'ok' if want == got else 'MISMATCH'}")
    if not rows:
        print("no matched MOS in the LVS database")
    return 0 if rows and all(w == g for _, w, g in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
