"""The sign-off steps of a block, each a function of (kit, block) that saves its own results.

schematic -> netlist -> benches -> measures; layout script -> GDS -> DRC -> LVS ->
guard rings -> matching -> extraction -> the same benches. Every step reads what the one
before it wrote under build/<block>/ and adds its own results.
"""
from __future__ import annotations

import sys
from pathlib import Path

from avocet import netlist as netlistmod
from avocet import project, runinfo
from avocet.errors import AvocetError

PINS_FROM_SYM = "B 5"


def say(msg: str) -> None:
    print(f"[avocet] {msg}", file=sys.stderr, flush=True)


def symbol_pins(block) -> list[str]:
    """Pin order of the block's symbol (= the .subckt line)."""
    sym = block.symbol
    if not sym.is_file():
        raise AvocetError("block symbol not found: the extracted netlist is wrapped by its pins", sym)
    pins = []
    for line in sym.read_text(errors="replace").splitlines():
        if line.startswith(PINS_FROM_SYM) and "name=" in line:
            pins.append(line.split("name=")[1].split()[0].rstrip("}"))
    if not pins:
        raise AvocetError("block symbol has no pins", sym)
    return pins


def preflight(kit, block, layout: bool = True) -> None:
    """Check every input a sign-off will need before the first long run starts."""
    spec = block.spec
    if spec.kit != kit.name:
        raise AvocetError(f"spec is for kit '{spec.kit}' but the run is on '{kit.name}' "
                          f"(--kit / make PDK=... must agree with the spec)", spec.path, spec.line("kit"))
    for rc in spec.conditions.get("rc_corners", []):
        if rc not in kit.rc_corners:
            raise AvocetError(f"interconnect corner '{rc}' is not one of the kit's "
                              f"({', '.join(kit.rc_corners)})", spec.path, spec.line("conditions", "rc_corners"))
    if not block.schematic.is_file():
        raise AvocetError("schematic not found", block.schematic)
    project.check_writable(block.build)
    symbol_pins(block)
    if (block.dir / "flow.py").is_file():
        flow = block.module("flow")
        if hasattr(flow, "check_spec"):
            flow.check_spec(kit, spec)          # the checks its benches read, before the first run
    if layout and (block.dir / "layout.py").is_file():
        block.module("layout")


def netlists(kit, block, schematic: Path | None = None, out: Path | None = None):
    sch = schematic or block.schematic
    out = out or block.build / "netlist"
    say(f"{block.name}: netlisting {sch.name}")
    return netlistmod.netlist(kit, sch, out), netlistmod.netlist(kit, sch, out, lvs=True)


def simulate(kit, block, mode: str = "ci", dut: Path | None = None, view: str = "schematic",
             run_dir: Path | None = None):
    spec = block.spec
    c = spec.conditions
    flow = block.module("flow")
    if dut is None:
        dut, _ = netlists(kit, block)
    corners = c["corners"] if mode == "ci" else c["corners_full"]
    # the extracted view re-runs the Monte Carlo rows too: a layout can unbalance a matched pair
    mc = c["mc_samples_ci"] if mode == "ci" else c["mc_samples_full"]
    run_root = (run_dir or block.build / f"sim_{view}").resolve()
    say(f"{block.name}: {view} benches at corners {', '.join(corners)}, {mc} Monte Carlo samples")
    res = flow.simulate(kit, spec, Path(dut).resolve(), run_root, mc, corners, probe_internal=(view == "schematic"),
                        view=view, tables=block.build)
    res["mode"] = mode
    block.save(view, res)
    return res


def build_layout(kit, block, out: Path | None = None, script: Path | None = None) -> Path:
    """Run the block's layout script (or `script`, a copy of it, e.g. one a planted fault patched)
    and write its GDS to `out` (default build/<block>/<block>.gds)."""
    gds = out or block.build / f"{block.name}.gds"
    script = Path(script) if script else block.dir / "layout.py"
    say(f"{block.name}: drawing layout" + (f" from {script}" if script != block.dir / "layout.py" else ""))
    lay = project.load_module(script, f"avocet_layout_{block.name}_{abs(hash(str(script)))}")
    project.check_writable(Path(gds).parent)
    try:
        lay.build(kit, gds)
    except AvocetError:
        raise
    except OSError as e:
        raise AvocetError(f"cannot write the layout: {e.strerror}", e.filename or gds) from None
    except Exception as e:
        if isinstance(e, RuntimeError) and (str(gds) in str(e) or "errno=" in str(e)):
            # klayout's own write failure (full disk), not the script's
            raise AvocetError(f"cannot write the layout: {e}", gds) from None
        raise AvocetError(f"layout script failed: {type(e).__name__}: {e}", script,
                          project.exception_site(e, script)) from None
    area_mm2(gds, block.name, script)
    return gds


def area_mm2(gds: Path, cell: str, script: Path | None = None) -> float:
    """Bounding-box area of `cell`. An empty cell is an error naming the layout script: it
    would reach LVS as 'every device missing', which blames the schematic."""
    from avocet.layout.gds import open_cell
    _, c = open_cell(gds, cell, blame=script)
    if c.bbox().empty():
        raise AvocetError(f"layout is empty: cell '{cell}' has no shapes (the layout script drew nothing)",
                          script or gds)
    b = c.dbbox()
    return b.width() * b.height() * 1e-6


def drc(kit, block, gds: Path, run_dir: Path | None = None, save: bool = True):
    from avocet.signoff.drc import run_drc
    say(f"{block.name}: DRC (kit full deck, no density: not a finished tile)")
    r = run_drc(kit, gds, block.name, run_dir or block.build / "drc")
    if save:
        block.save("drc", {"count": r.count, "rules": r.rules, "passed": r.passed})
    return r


def lvs(kit, block, gds: Path, lvs_netlist: Path, run_dir: Path | None = None, save: bool = True):
    from avocet.signoff.lvs import run_lvs
    say(f"{block.name}: LVS (kit deck, deep mode, through a wrapper cell)")
    # through a wrapper cell that calls the block by position in its symbol's pin order, as a
    # parent would: a port order that differs from the layout's fails (avocet.signoff.lvs)
    r = run_lvs(kit, gds, block.name, lvs_netlist, run_dir or block.build / "lvs", pins=symbol_pins(block))
    if save:
        block.save("lvs", {"match": r.match, "mismatches": r.mismatches})
    return r


def guard_ring(kit, block, gds: Path, save: bool = True):
    from avocet.signoff.guardring import check_guard_ring
    rings = getattr(block.module("layout"), "GUARD_RINGS", ("p",))
    say(f"{block.name}: guard-ring check ({', '.join(r + '+' for r in rings)})")
    r = check_guard_ring(str(gds), block.name, n_ring="n" in rings)
    if save:
        block.save("guard_ring", {"ok": r.ok, "reason": r.reason,
                                  "rings": {x.name: {"ok": x.ok, "holes": x.holes, "devices": x.devices,
                                                     "reason": x.reason} for x in r.rings}})
    return r


def matching(kit, block, gds: Path, save: bool = True) -> list:
    """The layout script's matched groups held against the GDS (centroids, finger and
    strip sizes, dummies, orientation); a script without groups has nothing to check."""
    from avocet.signoff.matching import check_matching
    lay = block.module("layout")
    if not hasattr(lay, "matched_groups"):
        return []
    say(f"{block.name}: matching check")
    res = check_matching(str(gds), block.name, lay.matched_groups())
    if save:
        block.save("matching", {g.name: {"ok": g.ok, "reason": g.reason,
                                         "centroid_offsets": g.centroid_offsets,
                                         "w_spread": g.w_spread, "l_spread": g.l_spread,
                                         "dummy_low": g.dummy_low, "dummy_high": g.dummy_high,
                                         "orientation": g.orientation} for g in res})
    return res


def floorplan(block, gds: Path) -> Path:
    """The floorplan picture the datasheet shows, rendered from the GDS, each matched group
    of the layout script outlined."""
    from avocet.layout.render import render_floorplan
    lay = block.module("layout")
    groups = lay.matched_groups() if hasattr(lay, "matched_groups") else []
    return render_floorplan(gds, block.name, block.build / f"{block.name}_floorplan.png",
                            title=f"{block.name} floorplan", annotate=group_outlines(gds, block.name, groups))


def group_outlines(gds: Path, cell: str, groups) -> list:
    """(group name, bounding box in um) of each matched group's unit, strip and dummy cells."""
    import klayout.db as kdb

    from avocet.layout.gds import open_cell
    ly, top = open_cell(gds, cell)
    out = []
    for g in groups:
        names = {c for cells in g.members.values() for c in cells} | set(g.dummies)
        box = kdb.Box()
        it = top.begin_instances_rec()
        while not it.at_end():
            if it.inst_cell().name in names:
                box += it.inst_cell().bbox().transformed(it.trans() * it.inst_trans())
            it.next()
        if not box.empty():
            out.append((g.name, (box.left * ly.dbu, box.bottom * ly.dbu, box.right * ly.dbu, box.top * ly.dbu)))
    return out


def pex(kit, block, gds: Path, lvs_netlist: Path, mode: str = "ci"):
    from avocet.signoff.pex import extract, extracted_subckt
    pins = symbol_pins(block)
    rc = block.spec.conditions["rc_corners"]
    say(f"{block.name}: parasitic extraction (interconnect corner {', '.join(rc)})")
    r = extract(kit, gds, block.name, lvs_netlist, block.build / "pex", mode="CC")
    say(f"{block.name}: {r.extractor}: {r.devices.reason}")
    text = extracted_subckt(r.netlist, block.name, pins, ties={"sub!": "VSS"})
    wrapped = project.write_text(block.build / "pex" / f"{block.name}_extracted.spice", text)
    block.save("pex", {"extractor": r.extractor, "mode": r.mode, "fallback": r.fallback_reason,
                       "rc_corners": rc, "devices": r.devices.as_dict(),
                       "kpex_lvs_match": r.lvs_match, "kpex_lvs_note": r.lvs_note})
    simulate(kit, block, mode, dut=wrapped, view="extracted")
    return r


def signoff(kit, block, mode: str = "ci", faults: bool = True):
    """Every step for one block; the figures that need a layout are added to `figures`, and
    every planted fault is run through the check that must catch it (faults=False leaves them
    to the caller, who may run them beside the sign-off: avocet.planted).

    The results are gathered apart and replace results.json only when every step has
    run: a failed or interrupted sign-off leaves the previous results where they were.
    The caller checks the inputs first (preflight), for every block before the first runs.
    """
    block.start_run(mode, runinfo.identity(mode, kit))
    sim_nl, lvs_nl = netlists(kit, block)
    simulate(kit, block, mode, dut=sim_nl)
    if (block.dir / "layout.py").is_file():
        gds = build_layout(kit, block)
        area = area_mm2(gds, block.name)
        block.save("figures", {"area": area})
        layout_witnesses(block, gds, area)
        drc(kit, block, gds)
        lvs(kit, block, gds, lvs_nl)
        guard_ring(kit, block, gds)
        matching(kit, block, gds)
        floorplan(block, gds)
        pex(kit, block, gds, lvs_nl, mode)
    if faults:
        from avocet import planted
        planted.run_all(kit, block)
    block.finish_run()


def layout_witnesses(block, gds: Path, area: float) -> dict:
    """The witnesses of the layout's figures (the area), from the block's flow, saved beside them."""
    flow = block.module("flow") if (block.dir / "flow.py").is_file() else None
    if not hasattr(flow, "layout_witnesses"):
        return {}
    recs = flow.layout_witnesses(block.spec, Path(gds), area)
    block.save("witnesses", recs)
    return recs


def figures(block) -> dict:
    """The figure each spec row is judged by: the worse of schematic and extracted."""
    from avocet.measures import row_figures
    res = block.results()
    return {row.id: row_figures(row, res)[2] for row in block.spec.rows}


def layout_problems(block, res: dict) -> list[str]:
    """What keeps a block's layout from being signed off: DRC, LVS, guard rings, matching."""
    from avocet.requirements import failing_entries
    probs = []
    drc = res.get("drc") or {}
    if not drc.get("passed") or drc.get("count"):
        probs.append(f"DRC not clean: {drc.get('rules')}")
    if not (res.get("lvs") or {}).get("match"):
        probs.append(f"LVS does not match: {(res.get('lvs') or {}).get('mismatches')}")
    if not (res.get("guard_ring") or {}).get("ok"):
        probs.append(f"guard ring: {(res.get('guard_ring') or {}).get('reason')}")
    if hasattr(block.module("layout"), "matched_groups") and "matching" not in res:
        probs.append("no matching check of the layout's matched groups")
    bad, _ = failing_entries(res, "matching") or ([], 0)
    if bad:
        probs.append("matching check fails for " + "; ".join(f"{g}: {res['matching'][g]['reason']}" for g in bad))
    return probs


# the independent witnesses and gate self-checks a flow may run, each entry with its own verdict
# (the n-slope and V_R1 checks are said apart, with their figures)
WITNESSES = ("vh_witness", "combine_check", "overflow_probe", "chain_model", "trip_witness", "idle_witness",
             "slice_witness", "die_chain", "error_budget")


def signoff_problems(block) -> list[str]:
    from avocet import planted
    from avocet.requirements import CHECKS, failing_entries
    res = block.results()
    probs = []
    if (block.dir / "layout.py").is_file():
        probs += [f"{block.name}: {p}" for p in layout_problems(block, res)]
        if "extracted" not in res:
            probs.append(f"{block.name}: no extracted re-simulation")
        dev = (res.get("pex") or {}).get("devices")
        if dev is not None and not dev["ok"]:
            probs.append(f"{block.name}: extraction lost devices: {dev['reason']}")
    for view in ("schematic", "extracted"):
        vc = (res.get(view) or {}).get("vr1_check")
        if vc is not None and not vc["pass"]:
            probs.append(f"{block.name}: {view} V_R1 {vc['vr1']:.4g} V outside {vc['range']}")
    unplanted = [f for f in planted.defined(block) if f not in (res.get("faults") or {})]
    if unplanted:
        probs.append(f"{block.name}: planted faults not run: {', '.join(unplanted)}")
    for f, r in (res.get("faults") or {}).items():
        if not r["caught"]:
            probs.append(f"{block.name}: planted fault {f} not caught by {r['check']}")
    ns = (res.get("schematic") or {}).get("nslope")
    if ns is not None and not all(v["pass"] for v in ns.values()):
        probs.append(f"{block.name}: n-slope check fails: " +
                     ", ".join(f"{k} ratio {v['ratio']:.3f}" for k, v in ns.items()))
    for name in WITNESSES:
        bad, _ = failing_entries(res, name) or ([], 0)
        if bad:
            probs.append(f"{block.name}: {CHECKS[name][2]} fails at {', '.join(bad)}")
    from avocet import witness
    bad = witness.failing(res)
    if bad:
        probs.append(f"{block.name}: independent witness disagrees with its figure: {', '.join(bad)}")
    return probs


def report(block) -> str:
    """The sign-off summary CI prints for a block: the block's own lines, then the layout's."""
    from avocet.unmet import fmt
    res = block.results()
    if not res:
        return f"{block.name}: no results"
    out = [f"== {block.name} sign-off =="]
    nl = block.build / "netlist" / f"{block.name}.spice"
    if nl.is_file():
        out.append(f"netlist: {nl} ({sum(1 for l in nl.read_text().splitlines() if l[:1] in 'XMR')} devices)")
    from avocet import witness
    from avocet.measures import worst_at_text
    figs = figures(block)
    for row in block.spec.rows:
        at = worst_at_text(row, res)
        out.append(f"row {row.id}: {fmt(figs[row.id])} {row.unit} (limit {row.side} {fmt(row.limit)})"
                   + (f" worst at {at}" if at else ""))
        # each row's witnesses beside it; a row with none says so
        recs = witness.for_row(res, row.id)
        out += [witness.line(f"{view}:{name}", rec) for view, name, rec in recs]
        if not recs:
            out.append(f"  witness: none yet for {row.id}")
    flow = block.module("flow") if (block.dir / "flow.py").is_file() else None
    if hasattr(flow, "report_lines"):
        out += flow.report_lines(block.spec, res)
    if "drc" in res:
        out.append(f"DRC: {res['drc']['count']} violations {res['drc']['rules'] or ''}")
    if "lvs" in res:
        out.append(f"LVS: {'match' if res['lvs']['match'] else 'MISMATCH ' + str(res['lvs']['mismatches'][:3])}")
    if "guard_ring" in res:
        out.append(f"guard ring: {'ok' if res['guard_ring']['ok'] else 'FAIL'} ({res['guard_ring']['reason']})")
    for g, m in (res.get("matching") or {}).items():
        out.append(f"matching {g}: {'ok' if m['ok'] else 'FAIL'} ({m['reason']})")
    if "pex" in res:
        out.append(f"extraction: {res['pex']['extractor']}"
                   + (f" (fallback: {res['pex']['fallback']})" if res['pex'].get('fallback') else ""))
        if res["pex"].get("devices"):
            out.append(f"extracted devices: {res['pex']['devices']['reason']}")
        if res["pex"].get("kpex_lvs_note"):
            out.append(f"kpex's own LVS: {res['pex']['kpex_lvs_match']} ({res['pex']['kpex_lvs_note']})")
    if "area" in res.get("figures", {}):
        out.append(f"area: {res['figures']['area']:.5f} mm2")
    from avocet.planted import describe
    out += [describe(f, r) for f, r in (res.get("faults") or {}).items()]
    return "\n".join(out)


def evaluate():
    """(where every register item stands, the unmet list, gate problems) from the blocks and their results."""
    from avocet import requirements, unmet
    reg = requirements.load()
    problems = requirements.dangling(reg)
    for b in project.blocks_with("spec.yaml"):
        if b.results():
            problems += signoff_problems(b)
    stands = requirements.standings(reg)
    listed = unmet.load_list(project.root())
    problems += unmet.gate(stands, listed)
    return stands, listed, problems


def check_all():
    """What `avocet check` prints (each block's sign-off report and the unmet list) and its problems."""
    from avocet import unmet
    stands, listed, problems = evaluate()
    out = [report(b) for b in project.blocks_with("spec.yaml") if b.results()]
    out.append(unmet.render(listed, stands))
    return "\n".join(out), problems
