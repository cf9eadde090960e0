"""One sign-off campaign per test session: every block's CI sign-off plus every planted fault.

They run side by side (each in its own run folder) because DRC and LVS take
minutes; the tests then read their results.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

# The tests sign off into their own folder, set before any avocet module reads it:
# a user's build/<block>/results.json is never touched by `make test`.
TEST_BUILD = Path(__file__).resolve().parent.parent / "build-test"
os.environ["AVOCET_BUILD"] = str(TEST_BUILD)

from avocet import planted, project, steps
from avocet.kits import get_kit

BLOCK = "tsense_fe"
DSM = "dsm1"
OTP = "otp16"
# each planted layout fault and the check that must catch it, as the layout script names them
LAYOUT_FAULTS = planted.layout_faults(project.block(BLOCK))


@pytest.fixture(scope="session")
def kit():
    return get_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def campaign(kit):
    """Each block's CI sign-off, with its planted faults run beside it (avocet.planted) rather
    than after it: the layout faults' DRC and LVS runs take minutes each."""
    block = project.block(BLOCK)
    dsm, otp = project.block(DSM), project.block(OTP)
    roots = {b.name: planted.fresh_root(b) for b in (block, dsm, otp)}
    _, lvs_nl = steps.netlists(kit, block, out=roots[BLOCK] / "lvs_netlist")
    with ThreadPoolExecutor(max_workers=7) as pool:
        mains = [pool.submit(steps.signoff, kit, b, "ci", faults=False) for b in (block, dsm, otp)]
        bench = {b.name: pool.submit(planted.run_bench_faults, kit, b, roots[b.name]) for b in (block, dsm, otp)}
        lay = {f: pool.submit(planted.run_layout_fault, kit, block, roots[BLOCK], f, lvs_nl) for f in LAYOUT_FAULTS}
        for m in mains:
            m.result()
        out = {"block": block, "faults": {f: fu.result() for f, fu in lay.items()}}
        bench = {name: fu.result() for name, fu in bench.items()}
    out["ratio"] = bench[BLOCK]["pair_ratio_1to1"]
    block.save("faults", {**bench[BLOCK], **{f: planted.outcome(LAYOUT_FAULTS[f], r) for f, r in out["faults"].items()}})
    out["results"] = block.results()
    for b in (dsm, otp):
        b.save("faults", bench[b.name])
        out[b.name] = {"block": b, "faults": bench[b.name], "results": b.results()}
    return out
