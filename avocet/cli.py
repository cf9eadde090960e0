"""avocet: command line. Each sub-command is one step of the flow (see `avocet -h`)."""
from __future__ import annotations

import argparse
import sys

from avocet import project, steps, unmet
from avocet.errors import AvocetError
from avocet.kits import get_kit


def _blocks(names):
    if names:
        return [project.block(n) for n in names]
    return project.blocks_with("flow.py")


def cmd_netlist(a, kit):
    for b in _blocks(a.blocks):
        for p in steps.netlists(kit, b):
            print(p)


def cmd_sim(a, kit):
    for b in _blocks(a.blocks):
        steps.simulate(kit, b, a.mode)


def cmd_mc(a, kit):
    for b in _blocks(a.blocks):
        steps.simulate(kit, b, "full")


def _layout_blocks(names):
    return [b for b in _blocks(names) if (b.dir / "layout.py").is_file()]


def cmd_layout(a, kit):
    for b in _layout_blocks(a.blocks):
        gds = steps.build_layout(kit, b)
        b.save("figures", {"area": steps.area_mm2(gds, b.name)})
        print(gds)


def cmd_drc(a, kit):
    for b in _layout_blocks(a.blocks):
        r = steps.drc(kit, b, steps.build_layout(kit, b))
        print(r.summary())


def cmd_lvs(a, kit):
    for b in _layout_blocks(a.blocks):
        _, lvs_nl = steps.netlists(kit, b)
        r = steps.lvs(kit, b, steps.build_layout(kit, b), lvs_nl)
        g = steps.guard_ring(kit, b, b.build / f"{b.name}.gds")
        print(r.summary())
        print(f"guard ring: {'ok' if g.ok else 'FAIL'} {g.reason}")


def cmd_pex(a, kit):
    for b in _layout_blocks(a.blocks):
        _, lvs_nl = steps.netlists(kit, b)
        steps.pex(kit, b, steps.build_layout(kit, b), lvs_nl, a.mode)


def cmd_signoff(a, kit):
    for b in _blocks(a.blocks):
        steps.signoff(kit, b, a.mode)
    cmd_datasheet(a, kit)
    return cmd_check(a, kit)


def cmd_datasheet(a, kit):
    from avocet.datasheet import write
    for b in _blocks(a.blocks):
        res = b.results()
        res.setdefault("figures", {})
        so = {}
        if "drc" in res:
            so["DRC (kit deck, no density)"] = f"{res['drc']['count']} violations"
        if "lvs" in res:
            so["LVS (kit deck, deep)"] = "match" if res["lvs"]["match"] else "MISMATCH"
        if "guard_ring" in res:
            so["Guard ring"] = "closed, encloses devices" if res["guard_ring"]["ok"] else res["guard_ring"]["reason"]
        if "pex" in res:
            so["Extraction"] = res["pex"]["extractor"]
        res["signoff"] = so
        out = write(b.spec, kit, res, b.dir / "datasheet.md", a.mode)
        print(out)


def cmd_check(a, kit):
    from avocet.spec import all_specs
    specs = all_specs(project.ROOT)
    figs = {}
    problems = []
    for b in project.blocks_with("spec.yaml"):
        if b.results():
            print(steps.report(b))
            figs[b.name] = steps.figures(b)
            problems += steps.signoff_problems(b)
    stats = unmet.statuses(specs, figs)
    listed = unmet.load_list(project.ROOT)
    print(unmet.render(listed, stats))
    problems += unmet.gate(stats, listed)
    for p in problems:
        print(f"GATE: {p}", file=sys.stderr)
    return 1 if problems else 0


def cmd_release(a, kit):
    unmet.release(project.ROOT, a.version)
    print(f"released {a.version}")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="avocet", description=__doc__)
    p.add_argument("--kit", default="ihp-sg13g2")
    sub = p.add_subparsers(dest="cmd", required=True)
    for name, fn, hlp in [
        ("netlist", cmd_netlist, "xschem -> simulation and LVS netlists"),
        ("sim", cmd_sim, "schematic benches at the spec's corners + short Monte Carlo"),
        ("mc", cmd_mc, "all corners and the full Monte Carlo count"),
        ("layout", cmd_layout, "run the block's layout script"),
        ("drc", cmd_drc, "kit DRC deck"),
        ("lvs", cmd_lvs, "kit LVS deck and the guard-ring check"),
        ("pex", cmd_pex, "extraction and extracted re-simulation"),
        ("signoff", cmd_signoff, "every step, the datasheet and the spec check"),
        ("datasheet", cmd_datasheet, "regenerate datasheet.md from the last results"),
        ("check", cmd_check, "hold figures against the spec; print the unmet list"),
    ]:
        s = sub.add_parser(name, help=hlp)
        s.add_argument("blocks", nargs="*")
        s.add_argument("--mode", choices=["ci", "full"], default="ci")
        s.set_defaults(fn=fn)
    r = sub.add_parser("release", help="cut a release (refused while the unmet list holds a row)")
    r.add_argument("version")
    r.set_defaults(fn=cmd_release)
    a = p.parse_args(argv)
    try:
        kit = get_kit(a.kit)
        return a.fn(a, kit) or 0
    except AvocetError as e:
        print(f"avocet: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
