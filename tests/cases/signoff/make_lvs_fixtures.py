"""Remake the LVS fixtures of tests/test_signoff_gates.py and test_signoff_parsers.py with the kit's runner.

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    $PYTHON_EXE tests/cases/signoff/make_lvs_fixtures.py [NAME ...]   # or .venv/bin/python

Draws one two-finger nmos and a ptap strip with the project's own primitives,
writes the netlist it matches and those it does not (a wrong W; a device missing
from the layout; G and D swapped on the .subckt line), runs run_lvs.py
--run_mode=deep on each, and keeps the .lvsdb of each run here as *.lvsdb.txt.
The port swap runs through avocet's LVS wrapper (avocet.signoff.lvs.wrap_layout,
wrap_netlist) with the pins in their true order, as the sign-off runs a block.

The W one 5 nm grid step off (w_step) has a layout of its own, a second nmos beside
the first that shares its gate and source: with every net of M1 paired through M2,
the deck pairs M1 with a warning and its W values are in the database; a lone
device whose W differs is left unpaired, in layout only and in schematic only.

The names given (all when none) are remade. The layouts are not kept: only the
databases are test inputs.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from avocet.kits.ihp_sg13g2 import primitives as P  # noqa: E402
from avocet.signoff.lvs import wrap_layout, wrap_netlist, wrapper_name  # noqa: E402

CELL = "tiny"
SUB = "sub!"
# Each fault but w_step is one edit of the matching netlist, so one layout serves them.
NMOS = f"M1 D G S {SUB} sg13_lv_nmos w=1u l=0.13u ng=2 m=1"
PINS = ["D", "G", "S", SUB]
NETLISTS = {
    "match": [NMOS],
    "wrong_w": [NMOS.replace("w=1u", "w=1.5u")],
    "w_step": [NMOS.replace("w=1u", "w=1.005u"), f"M2 D2 G S {SUB} sg13_lv_nmos w=1u l=0.13u ng=2 m=1"],
    # diode-connected, so that it is not in parallel with M1 (the deck would merge the two)
    "missing_device": [NMOS, f"M2 G G S {SUB} sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"],
    # G and D, not D and S: the deck may exchange a MOS's source and drain
    "port_swap": [NMOS],
}
# the .subckt line's ports where they are not PINS
PORTS = {"port_swap": ["G", "D", "S", SUB], "w_step": ["D", "G", "S", "D2", SUB]}
PAIRED = ("w_step",)    # drawn by build_pair
WRAPPED = ("port_swap",)


def build(gds: Path) -> None:
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    mos = P.nmos(ly, 1, 0.13, nf=2)
    q = P.place(top, mos, 0.0, 0.0)
    # the strip ties the substrate, which is the nmos bulk: without it the bulk has no net name
    tap = P.ptap_strip(ly, 1)
    t = P.place(top, tap, mos.cell.bbox().width() / 1000 + 1.0, 0.0)
    for term, net in (("S", "S"), ("G", "G"), ("D", "D")):
        P.pin(top, q[term].layer, q[term].box, net)
    P.pin(top, t["B"].layer, t["B"].box, SUB)
    ly.write(str(gds))


def build_pair(gds: Path) -> None:
    """M1 as in build() and M2, its copy placed to the right at the same height, joined to M1's
    gate and source by a Metal1 strap over each port pair's common height (M1 and M2 matched
    the netlist with both at w=1u when this was written)."""
    from avocet.kits.ihp_sg13g2.layers import LAYERS
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    mos = P.nmos(ly, 1, 0.13, nf=2)
    w = mos.cell.bbox().width() / 1000
    q1 = P.place(top, mos, 0.0, 0.0)
    q2 = P.place(top, mos, w + 1.0, 0.0)
    for term in ("G", "S"):
        a, b = q1[term].box, q2[term].box
        top.shapes(ly.layer(*LAYERS[q1[term].layer])).insert(
            kdb.Box(a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top)))
    tap = P.ptap_strip(ly, 1)
    t = P.place(top, tap, 2 * w + 2.0, 0.0)
    for term in ("S", "G", "D"):
        P.pin(top, q1[term].layer, q1[term].box, term)
    P.pin(top, q2["D"].layer, q2["D"].box, "D2")
    P.pin(top, t["B"].layer, t["B"].box, SUB)
    ly.write(str(gds))


def netlist_text(name: str) -> str:
    return "\n".join([f"* avocet LVS fixture '{name}', made by make_lvs_fixtures.py",
                      f".subckt {CELL} {' '.join(PORTS.get(name, PINS))}", *NETLISTS[name], ".ends", ""])


def main() -> int:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    runner = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        gds = tmp / f"{CELL}.gds"
        build(gds)
        pair = tmp / "pair" / f"{CELL}.gds"
        pair.parent.mkdir()
        build_pair(pair)
        names = sys.argv[1:] or list(NETLISTS)
        unknown = [n for n in names if n not in NETLISTS]
        if unknown:
            sys.exit(f"unknown fixture(s) {', '.join(unknown)} (known: {', '.join(NETLISTS)})")
        for name in names:
            spice = HERE / f"lvs_{CELL}_{name}.spice"
            spice.write_text(netlist_text(name))
            run_dir = tmp / name
            run_dir.mkdir()
            layout, schematic, top = (pair if name in PAIRED else gds), spice, CELL
            if name in WRAPPED:
                layout = wrap_layout(gds, CELL, PINS, run_dir / f"{CELL}.lvs_wrap.gds")
                schematic = wrap_netlist(spice, CELL, PINS, run_dir / f"{CELL}.lvs_wrap.spice")
                top = wrapper_name(CELL)
            proc = subprocess.run([python, str(runner), f"--layout={layout}", f"--netlist={schematic}",
                                   f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
                                  env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if proc.returncode:
                sys.exit(proc.stdout + f"\nrun_lvs.py failed on '{name}' (exit {proc.returncode})")
            log = (run_dir / f"{CELL}.log").read_text()
            said = ("match" if "Netlists match" in log else
                    "mismatch" if "Netlists don't match" in log else "no verdict")
            shutil.copy(run_dir / f"{CELL}.lvsdb", HERE / f"lvs_{CELL}_{name}.lvsdb.txt")
            print(f"{name}: the deck's log says {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
