"""A block's planted faults, each applied to a copy and run through the check that must catch it.

The faults are the files under tests/cases/faults/<block>/ (avocet.faults), all of them on every
design. Each runs in a run folder of its own under <build>/<block>/faults/<fault>/, so the DRC
and LVS runs of the layout faults go side by side:

- netlist: the planted copies of the simulation netlist go through the block's own benches
  (flow.run_faults judges them);
- layout: a planted copy of the layout script draws the GDS, which the named check must fail;
- gds: a klayout.db script edits a copy of the design's GDS, which the named check must fail;
- lvs_netlist: LVS of the design's GDS against a planted copy of the reference netlist must fail
  while DRC, the guard rings and matching pass on that same GDS (`lvs_alone`): the damage is
  one only LVS can see.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from avocet import faults, project, steps

# what each layout check's result says when it caught a fault, and the words CI prints about it
_CAUGHT = {"lvs": lambda x: not x.match, "drc": lambda x: not x.passed, "guard_ring": lambda x: not x.ok,
           "matching": lambda x: not all(g.ok for g in x)}
# LVS: the lines naming a device's two sizes first (what a size damage changed), then the rest
_DETAIL = {"lvs": lambda x: "; ".join(m.strip() for m in
                                     sorted(x.mismatches, key=lambda m: " vs " not in m)[:2]),
           "drc": lambda x: str(x.rules),
           "guard_ring": lambda x: x.reason,
           "matching": lambda x: "; ".join(f"{g.name}: {g.reason}" for g in x if not g.ok)}
# the checks the design's own GDS must pass for a damage of the reference netlist to be LVS's alone
DESIGN_CHECKS = ("drc", "guard_ring", "matching")


def defined(block) -> dict[str, str]:
    """{fault: the check that must catch it} of every fault planted in the block."""
    return {f.name: f.check for f in faults.listed(block.name)}


def _where(f: faults.Fault) -> str:
    try:
        return str(f.path.relative_to(project.root()))
    except ValueError:
        return str(f.path)


def _kept(f: faults.Fault, out: dict) -> dict:
    """What the results keep of a fault: the file planted and what it breaks, beside the verdict."""
    return {**out, "patch": _where(f), "target": f.target, "breaks": f.breaks}


def describe(name: str, r: dict) -> str:
    """The line CI prints for one planted fault: the file applied, the check, the verdict."""
    where = f" ({r['patch']}, on the {r['target'].replace('_', ' ')})" if r.get("patch") else ""
    return (f"planted fault {name}{where}: {'caught' if r['caught'] else 'NOT CAUGHT'} by {r['check']}"
            f" ({r['detail']})")


def outcome(check: str, result) -> dict:
    """A layout check's verdict on a planted copy: the check, whether it caught the fault, and why."""
    return {"check": check, "caught": bool(_CAUGHT[check](result)), "detail": _DETAIL[check](result)[:160]}


def outcome_alone(lvs_result, design: dict) -> dict:
    """LVS alone: caught when LVS fails and DRC, the rings and matching pass on the same GDS."""
    lvs = outcome("lvs", lvs_result)
    others = [c for c in DESIGN_CHECKS if design[c]["caught"]]
    said = "; ".join(f"{c} fails too: {design[c]['detail']}" for c in others)
    ok = ", ".join(c for c in DESIGN_CHECKS if c not in others)
    return {"check": "lvs_alone", "caught": lvs["caught"] and not others,
            "detail": ((f"LVS fails: {lvs['detail']}" if lvs["caught"] else "LVS matches")
                       + (f"; {said}" if said else "") + (f"; {ok} pass on the same GDS" if ok else ""))[:240]}


def run_check(kit, block, check: str, gds: Path, lvs_netlist: Path, run_dir: Path):
    """One layout check on a GDS, in its own run folder; the check's own result."""
    if check in ("lvs", "lvs_alone"):
        return steps.lvs(kit, block, gds, lvs_netlist, run_dir / "lvs", save=False)
    if check == "drc":
        return steps.drc(kit, block, gds, run_dir / "drc", save=False)
    if check == "matching":
        return steps.matching(kit, block, gds, save=False)
    return steps.guard_ring(kit, block, gds, save=False)


def plant_layout(kit, block, root: Path, f: faults.Fault, lvs_netlist: Path, design_gds: Path | None):
    """(GDS, LVS reference netlist) with `f` planted, in the fault's own run folder."""
    d = Path(root) / f.name
    if f.target == "layout":
        script = faults.apply(f, block.dir / "layout.py", d / "layout.py")
        return steps.build_layout(kit, block, d / f"{block.name}.gds", script=script), lvs_netlist
    if f.target == "gds":
        return faults.apply(f, design_gds, d / f"{block.name}.gds"), lvs_netlist
    return design_gds, faults.apply(f, lvs_netlist, d / Path(lvs_netlist).name)


def run_layout_fault(kit, block, root: Path, f: faults.Fault, lvs_netlist: Path, design_gds: Path | None):
    gds, netlist = plant_layout(kit, block, root, f, lvs_netlist, design_gds)
    return run_check(kit, block, f.check, gds, netlist, Path(root) / f.name)


class LayoutFaults:
    """Every fault of a block but its netlist faults, submitted to `pool` side by side; outcomes()
    waits for them. The design's own GDS (for the GDS edits and the reference-netlist damages) is
    drawn once in <root>/design, and the checks it must pass for LVS to be alone run there once."""

    def __init__(self, kit, block, root: Path, pool):
        self.block = block
        self.faults = [f for f in faults.listed(block.name) if f.target != "netlist"]
        self.futures, self.design = {}, {}
        if not self.faults:
            return
        root = Path(root)
        _, lvs_nl = steps.netlists(kit, block, out=root / "lvs_netlist")
        design_gds = None
        if any(f.target != "layout" for f in self.faults):
            design_gds = steps.build_layout(kit, block, root / "design" / f"{block.name}.gds")
        if any(f.check == "lvs_alone" for f in self.faults):
            self.design = {c: pool.submit(run_check, kit, block, c, design_gds, lvs_nl, root / "design")
                           for c in DESIGN_CHECKS}
        self.futures = {f.name: pool.submit(run_layout_fault, kit, block, root, f, lvs_nl, design_gds)
                        for f in self.faults}

    def raw(self) -> dict:
        """{fault: its check's own result} (an LvsResult, a DrcResult, ...), once each has run."""
        return {name: fu.result() for name, fu in self.futures.items()}

    def design_raw(self) -> dict:
        """{check: its result on the design's own GDS} of the checks LVS-alone faults need."""
        return {c: fu.result() for c, fu in self.design.items()}

    def outcomes(self) -> dict:
        design = {c: outcome(c, fu.result()) for c, fu in self.design.items()}
        out = {}
        for f in self.faults:
            r = self.futures[f.name].result()
            out[f.name] = _kept(f, outcome_alone(r, design) if f.check == "lvs_alone" else outcome(f.check, r))
        return out


def run_bench_faults(kit, block, root: Path) -> dict:
    """The block's netlist faults through its benches (flow.run_faults); {} if it plants none. The
    sign-off's own run folder goes with them: a bench that no fault changes (a device swept alone, a
    resistor alone) is read from there when it ran, not run again."""
    fs = [f for f in faults.listed(block.name) if f.target == "netlist"]
    if not fs:
        return {}
    root = Path(root)
    sim_nl, _ = steps.netlists(kit, block, out=root / "netlist")
    duts = {f.name: faults.apply(f, sim_nl, root / "sim" / "netlists" / f"{f.name}.spice") for f in fs}
    out = block.module("flow").run_faults(kit, block.spec, sim_nl, duts, root / "sim",
                                          signoff_runs=block.build / "sim_schematic")
    return {f.name: _kept(f, out[f.name]) for f in fs}


def fresh_root(block) -> Path:
    root = block.build / "faults"
    if root.exists():
        shutil.rmtree(root)
    return root


def run_all(kit, block, workers: int = 4) -> dict:
    """Every fault of the block, side by side; the outcomes are saved under the results' `faults`."""
    root = fresh_root(block)
    steps.say(f"{block.name}: planting {len(defined(block))} faults")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench = pool.submit(run_bench_faults, kit, block, root)
        lay = LayoutFaults(kit, block, root, pool)
        out = {**bench.result(), **lay.outcomes()}
    block.save("faults", out)
    return out
