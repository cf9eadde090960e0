"""One sign-off campaign per test session: the block's CI sign-off plus every planted fault.

They run side by side (each in its own run folder) because DRC and LVS take
minutes; the tests then read their results.
"""
from __future__ import annotations

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

# The tests sign off into their own folder, set before any avocet module reads it:
# a user's build/<block>/results.json is never touched by `make test`.
TEST_BUILD = Path(__file__).resolve().parent.parent / "build-test"
os.environ["AVOCET_BUILD"] = str(TEST_BUILD)

from avocet import project, steps
from avocet.kits import get_kit

BLOCK = "tsense_fe"
DSM = "dsm1"
OTP = "otp16"
# each planted layout fault and the check that must catch it, as the layout script names them
LAYOUT_FAULTS = project.block(BLOCK).module("layout").FAULT_CHECKS


@pytest.fixture(scope="session")
def kit():
    return get_kit("ihp-sg13g2")


def ratio_fault_schematic(block, out_dir: Path) -> Path:
    """The committed schematic with the pair ratio set to 1:1 (MP1 drawn as MP2)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    text = block.schematic.read_text()
    new, n = re.subn(r"(name=MP1 )w=128u l=4u ng=16", r"\1w=32u l=4u ng=4", text)
    assert n == 1, "MP1 line not found: the planted fault would not be planted"
    sch = out_dir / block.schematic.name
    sch.write_text(new)
    shutil.copy(block.dir / f"{block.name}.sym", out_dir)
    return sch


def _run_ratio_fault(kit, block, root):
    sim_nl, _ = steps.netlists(kit, block, ratio_fault_schematic(block, root / "ratio" / "sch"),
                               root / "ratio" / "netlist")
    flow = block.module("flow")
    return flow.simulate(kit, block.spec, sim_nl, (root / "ratio" / "sim").resolve(), 0, ["tt"])


def _run_layout_fault(kit, block, root, fault, lvs_nl):
    d = root / fault
    gds = steps.build_layout(kit, block, d / f"{block.name}.gds", fault=fault)
    check = LAYOUT_FAULTS[fault]
    if check == "lvs":
        return steps.lvs(kit, block, gds, lvs_nl, d / "lvs", save=False)
    if check == "drc":
        return steps.drc(kit, block, gds, d / "drc", save=False)
    if check == "matching":
        return steps.matching(kit, block, gds, save=False)
    return steps.guard_ring(kit, block, gds, save=False)


@pytest.fixture(scope="session")
def campaign(kit):
    block = project.block(BLOCK)
    root = block.build / "faults"
    if root.exists():
        shutil.rmtree(root)
    _, lvs_nl = steps.netlists(kit, block)
    dsm = project.block(DSM)
    dsm_root = dsm.build / "faults"
    if dsm_root.exists():
        shutil.rmtree(dsm_root)
    otp = project.block(OTP)
    otp_root = otp.build / "faults"
    if otp_root.exists():
        shutil.rmtree(otp_root)
    with ThreadPoolExecutor(max_workers=7) as pool:
        main = pool.submit(steps.signoff, kit, block, "ci")
        dsm_main = pool.submit(steps.signoff, kit, dsm, "ci")
        otp_main = pool.submit(steps.signoff, kit, otp, "ci")
        dsm_faults = pool.submit(_run_block_faults, kit, dsm, dsm_root)
        otp_faults = pool.submit(_run_block_faults, kit, otp, otp_root)
        ratio = pool.submit(_run_ratio_fault, kit, block, root)
        faults = {f: pool.submit(_run_layout_fault, kit, block, root, f, lvs_nl) for f in LAYOUT_FAULTS}
        main.result()
        dsm_main.result()
        otp_main.result()
        out = {"block": block, "results": block.results(), "ratio": ratio.result(),
               "faults": {f: fu.result() for f, fu in faults.items()},
               "dsm1": {"block": dsm, "faults": dsm_faults.result()},
               "otp16": {"block": otp, "faults": otp_faults.result()}}
    block.save("faults", fault_outcomes(out))
    for name in (DSM, OTP):
        out[name]["block"].save("faults", out[name]["faults"])
        out[name]["results"] = out[name]["block"].results()
    return out


def _run_block_faults(kit, block, root):
    """A block's planted faults, each an edit of its netlist run through its own benches
    (dsm1: comparator inputs swapped, groups swapped, feedback inverted; otp16: fuse and reference
    swapped, a reference of the wrong type, a latch node loaded, a flop clocked on the wrong edge)."""
    sim_nl, _ = steps.netlists(kit, block, out=root / "netlist")
    return block.module("flow").run_faults(kit, block.spec, sim_nl, root / "sim")




def fault_outcomes(out) -> dict:
    """What CI prints about each planted fault: the check that must catch it and whether it did."""
    r = out["ratio"]
    rows = {"pair_ratio_1to1": {"check": "V_R1 range + n check",
                                "caught": not r["vr1_check"]["pass"] and not any(v["pass"] for v in r["nslope"].values()),
                                "detail": f"V_R1 {r['vr1_check']['vr1'] * 1e3:.2f} mV"}}
    for f, res in out["faults"].items():
        kind = LAYOUT_FAULTS[f]
        caught = {"lvs": lambda x: not x.match, "drc": lambda x: not x.passed,
                  "guard_ring": lambda x: not x.ok,
                  "matching": lambda x: not all(g.ok for g in x)}[kind](res)
        detail = {"lvs": lambda x: "; ".join(x.mismatches[:2]), "drc": lambda x: str(x.rules),
                  "guard_ring": lambda x: x.reason,
                  "matching": lambda x: "; ".join(f"{g.name}: {g.reason}" for g in x if not g.ok)}[kind](res)
        rows[f] = {"check": kind, "caught": caught, "detail": detail[:160]}
    return rows
