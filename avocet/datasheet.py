"""The generated Markdown datasheet of a block: spec rows with where each is worst, the block's
own section (its flow's tables and plots), and the layout sign-off."""
from __future__ import annotations

from pathlib import Path

import jinja2

from avocet.errors import AvocetError
from avocet.measures import row_figures
from avocet.project import VIEWS, write_text
from avocet.unmet import fmt


def results_mode(results: dict) -> str:
    """'full' only when every recorded run was full; CI-mode results are never labelled full."""
    modes = {results.get("mode")} | {(results.get(v) or {}).get("mode") for v in VIEWS if v in results}
    modes.discard(None)
    if not modes:
        return "unknown"
    return "full" if modes == {"full"} else "ci"


def signoff_summary(results: dict) -> dict:
    so = {}
    if "drc" in results:
        so["DRC (kit deck, no density)"] = f"{results['drc']['count']} violations"
    if "lvs" in results:
        so["LVS (kit deck, deep)"] = "match" if results["lvs"]["match"] else "MISMATCH"
    if "guard_ring" in results:
        gr = results["guard_ring"]
        # results from before the n+ ring carry one verdict for the p+ ring
        rings = gr.get("rings") or {"p+": {"reason": "closed, encloses devices" if gr["ok"] else gr["reason"]}}
        for name, r in rings.items():
            so[f"Guard ring {name}"] = r["reason"]
    for g, m in (results.get("matching") or {}).items():
        so[f"Matching, {g}"] = ("pass: " if m["ok"] else "FAIL: ") + m["reason"]
    if "pex" in results:
        p = results["pex"]
        so["Extraction"] = p["extractor"] + (f" (fallback: {p['fallback']})" if p.get("fallback") else "")
        if p.get("devices"):
            so["Extracted devices"] = p["devices"]["reason"]
        if p.get("kpex_lvs_note"):
            so["kpex's own LVS"] = p["kpex_lvs_note"]
    return so


def run_lines(results: dict) -> list[str]:
    """The datasheet's opening lines naming the run its figures come from (results' "run",
    avocet.runinfo.identity); results from before runs were recorded say so."""
    run = results.get("run")
    if not isinstance(run, dict):
        return ["Run: run not recorded in these results (no commit, date, kit version or tools)"]
    tools = run.get("tools") or {}
    kit = f"{run.get('kit', 'not recorded')} {run.get('kit_version', 'version not recorded')}"
    if run.get("kit_version_from"):
        kit += f" ({run['kit_version_from']})"
    if run.get("kit_models"):
        kit += f"; models {run['kit_models']}"
    return [f"Run: {run_label(run)}",
            f"Kit: {kit}",
            "Tools: " + (", ".join(f"{k} {v}" for k, v in tools.items()) if tools else "not recorded")]


def run_label(run: dict | None) -> str:
    """'full sign-off, commit 37a4480 with uncommitted changes (3 tracked files), 2025-01-31 12:00:00 UTC'."""
    if not isinstance(run, dict):
        return "run not recorded"
    commit = str(run.get("commit") or "unknown")
    if commit == "unknown":
        text = "commit unknown" + (f" ({run['commit_note']})" if run.get("commit_note") else "")
    else:
        text = f"commit {commit[:7]}"
        changed = run.get("uncommitted")
        if changed:
            text += f" with uncommitted changes ({len(changed)} tracked file{'s' if len(changed) != 1 else ''})"
        elif changed is None:
            text += f" ({run.get('commit_note') or 'uncommitted changes unknown'})"
    date = str(run.get("date") or "date not recorded").replace("T", " ").replace("Z", " UTC")
    return f"{run.get('mode', 'mode not recorded')} sign-off, {text}, {date}"


def floorplan_png(block, out_dir: Path, pictures: bool = True) -> str:
    """The floorplan's file name, the same whether pictures are made or not (the text must not
    depend on them); with pictures, the one the layout step rendered is copied beside the datasheet."""
    import shutil
    name = f"{block.name}_floorplan.png"
    src = block.build / name
    if pictures and src.is_file():
        dst = Path(out_dir) / name
        if dst.resolve() != src.resolve():
            shutil.copyfile(src, dst)
    return name


def publish(block, kit) -> Path:
    """Write the block's datasheet from its last results; refuse rather than print a gap.

    Full sign-off results go to blocks/<block>/datasheet.md (committed), with the files it
    was rendered from in tests/cases/datasheets/<block>.json (avocet.datasheetcheck); anything
    else to build/<block>/datasheet.md, so a CI run never replaces the signed one.
    """
    results = block.results()
    src = block.results_path
    if not results:
        raise AvocetError("no results to write a datasheet from: run the sign-off first "
                          "(datasheet left as it was)", src)
    # a row that waits on something not built (a layout) is printed as not built, not refused
    unmeasured = [r.id for r in block.spec.rows if row_figures(r, results)[2] is None and not r.waits_on]
    if unmeasured:
        raise AvocetError(f"rows unmeasured in these results: {', '.join(unmeasured)}; run the whole "
                          f"sign-off (datasheet left as it was)", src)
    if results_mode(results) != "full":
        return write(block.spec, kit, results, block.build / "datasheet.md", block=block)
    from avocet import datasheetcheck
    out = write(block.spec, kit, results, block.dir / "datasheet.md", block=block)
    # The committed datasheet is tested against the results it was rendered from
    # (tests/test_datasheet_check.py renders its text again from them and compares every
    # figure), so those results are committed beside the tests.
    fixture = datasheetcheck.write_fixture(block, src)
    datasheetcheck.verify(block, kit, out, fixture)
    return out


def render_section(folder: Path, **ctx) -> str:
    """A block's own part of its datasheet: the folder's datasheet_section.md.j2 rendered with ctx."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined)
    return env.get_template("datasheet_section.md.j2").render(**ctx)


def write(spec, kit, results: dict, out: Path, block=None, pictures: bool = True) -> Path:
    """The datasheet of `spec`'s block from `results`; the block's flow adds its own section,
    drawing its plots beside `out` from the tidy tables its sign-off wrote beside results.json.
    pictures=False writes the text alone (the plots' names, no plot drawn), as a check of the
    text renders it from the results."""
    from avocet import project, witness
    from avocet.measures import worst_at_text
    block = block or project.block(spec.block)
    mode = results_mode(results)
    rows = []
    for r in spec.rows:
        s, e, v = row_figures(r, results)
        rows.append(dict(id=r.id, parameter=r.parameter, kind=r.kind, side=r.side,
                         limit=fmt(r.limit), specified=fmt(r.specified), unit=r.unit, conditions=r.conditions,
                         revised=r.revised, analysis=r.analysis, sch=fmt(s) if s is not None else "-",
                         ext=fmt(e) if e is not None else "-",
                         status=f"not built (waits on the {r.waits_on})" if v is None and r.waits_on else r.check(v),
                         at=worst_at_text(r, results) or "-"))
    section = ""
    if (block.dir / "flow.py").is_file():
        flow = block.module("flow")
        if hasattr(flow, "datasheet_section"):
            section = flow.datasheet_section(spec, kit, results, block.build if pictures else None,
                                             Path(out).parent)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
                             undefined=jinja2.StrictUndefined, trim_blocks=False)
    floorplan = floorplan_png(block, Path(out).parent, pictures) if "drc" in results else None
    text = env.get_template("datasheet.md.j2").render(
        spec=spec, rows=rows, mode=mode, run=run_lines(results), section=section,
        witnesses=witness.table([r.id for r in spec.rows], results),
        signoff=signoff_summary(results), floorplan=floorplan,
        # results from before the faults were files keep no file, target or what it breaks
        faults={f: {"patch": None, "target": None, "breaks": None, **x}
                for f, x in (results.get("faults") or {}).items()})
    return write_text(out, text)
