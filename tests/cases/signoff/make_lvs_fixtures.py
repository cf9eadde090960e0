"""Remake the LVS fixtures of tests/test_signoff_gates.py with the kit's real runner.

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    $PYTHON_EXE tests/cases/signoff/make_lvs_fixtures.py      # or .venv/bin/python

Draws one two-finger nmos and a ptap strip with the project's own primitives,
writes the netlist it matches and two that it does not (a wrong W; a device
missing from the layout), runs run_lvs.py --run_mode=deep on each, and keeps
the .lvsdb of each run here as *.lvsdb.txt. The layout itself is not kept:
only the databases are test inputs.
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

CELL = "tiny"
SUB = "sub!"
# Each fault is one edit of the matching netlist, so one layout serves all three.
NMOS = f"M1 D G S {SUB} sg13_lv_nmos w=1u l=0.13u ng=2 m=1"
NETLISTS = {
    "match": [NMOS],
    "wrong_w": [NMOS.replace("w=1u", "w=1.5u")],
    # diode-connected, so that it is not in parallel with M1 (the deck would merge the two)
    "missing_device": [NMOS, f"M2 G G S {SUB} sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"],
}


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


def netlist_text(name: str) -> str:
    return "\n".join([f"* avocet LVS fixture '{name}', made by make_lvs_fixtures.py",
                      f".subckt {CELL} D G S {SUB}", *NETLISTS[name], ".ends", ""])


def main() -> int:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    runner = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        gds = tmp / f"{CELL}.gds"
        build(gds)
        for name in NETLISTS:
            spice = HERE / f"lvs_{CELL}_{name}.spice"
            spice.write_text(netlist_text(name))
            run_dir = tmp / name
            proc = subprocess.run([python, str(runner), f"--layout={gds}", f"--netlist={spice}",
                                   f"--topcell={CELL}", "--run_mode=deep", f"--run_dir={run_dir}"],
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
