"""A block's planted faults, each run through the check that must catch it.

Two kinds: a netlist edit run through the block's own benches (flow.FAULTS, judged by the flow's
run_faults) and a defect drawn by the layout script (layout.FAULT_CHECKS names the check: DRC,
LVS, the guard-ring or the matching check). Each fault runs in a run folder of its own under
<build>/<block>/faults/, so the DRC and LVS runs of the layout faults go side by side.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from avocet import steps

# what each layout check's result says when it caught a fault, and the words CI prints about it
_CAUGHT = {"lvs": lambda x: not x.match, "drc": lambda x: not x.passed, "guard_ring": lambda x: not x.ok,
           "matching": lambda x: not all(g.ok for g in x)}
_DETAIL = {"lvs": lambda x: "; ".join(x.mismatches[:2]), "drc": lambda x: str(x.rules),
           "guard_ring": lambda x: x.reason,
           "matching": lambda x: "; ".join(f"{g.name}: {g.reason}" for g in x if not g.ok)}


def defined(block) -> dict[str, str]:
    """{fault: the check that must catch it} of every fault the block plants."""
    out = {}
    if (block.dir / "flow.py").is_file():
        out.update({f: "benches" for f in getattr(block.module("flow"), "FAULTS", {})})
    out.update(layout_faults(block))
    return out


def layout_faults(block) -> dict[str, str]:
    if not (block.dir / "layout.py").is_file():
        return {}
    return dict(getattr(block.module("layout"), "FAULT_CHECKS", {}))


def run_layout_fault(kit, block, root: Path, fault: str, lvs_netlist: Path, check: str | None = None):
    """Draw the layout with `fault` and run the check named for it (read from the layout script when
    not given); the check's own result."""
    d = Path(root) / fault
    gds = steps.build_layout(kit, block, d / f"{block.name}.gds", fault=fault)
    check = check or layout_faults(block)[fault]
    if check == "lvs":
        return steps.lvs(kit, block, gds, lvs_netlist, d / "lvs", save=False)
    if check == "drc":
        return steps.drc(kit, block, gds, d / "drc", save=False)
    if check == "matching":
        return steps.matching(kit, block, gds, save=False)
    return steps.guard_ring(kit, block, gds, save=False)


def outcome(check: str, result) -> dict:
    """What the results keep of a layout fault: the check, whether it caught it, and why."""
    return {"check": check, "caught": bool(_CAUGHT[check](result)), "detail": _DETAIL[check](result)[:160]}


def run_bench_faults(kit, block, root: Path) -> dict:
    """The block's netlist faults through its benches (flow.run_faults); {} if it plants none. The
    sign-off's own run folder goes with them: a bench that no fault changes (a device swept alone, a
    resistor alone) is read from there when it ran, not run again."""
    flow = block.module("flow")
    if not getattr(flow, "FAULTS", None):
        return {}
    sim_nl, _ = steps.netlists(kit, block, out=Path(root) / "netlist")
    return flow.run_faults(kit, block.spec, sim_nl, Path(root) / "sim", signoff_runs=block.build / "sim_schematic")


def fresh_root(block) -> Path:
    root = block.build / "faults"
    if root.exists():
        shutil.rmtree(root)
    return root


def run_all(kit, block, workers: int = 4) -> dict:
    """Every fault of the block, side by side; the outcomes are saved under the results' `faults`."""
    root = fresh_root(block)
    checks = layout_faults(block)
    steps.say(f"{block.name}: planting {len(defined(block))} faults")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench = pool.submit(run_bench_faults, kit, block, root)
        lay = {}
        if checks:
            _, lvs_nl = steps.netlists(kit, block, out=root / "lvs_netlist")
            lay = {f: pool.submit(run_layout_fault, kit, block, root, f, lvs_nl, c) for f, c in checks.items()}
        out = dict(bench.result())
        for f, fu in lay.items():
            out[f] = outcome(checks[f], fu.result())
    block.save("faults", out)
    return out
