"""avocet: command line. Each sub-command is one step of the flow (see `avocet -h`)."""
from __future__ import annotations

import argparse
import os
import signal
import sys
import threading
import traceback

from avocet import project, steps, unmet
from avocet.errors import AvocetError
from avocet.kits import KNOWN, get_kit

DEFAULT_MODE = "full"   # the Makefile's MODE ?= says the same (a test holds them together)

HELP = f"""\
Avocet: xschem designs -> ngspice benches at corners and Monte Carlo -> DRC, LVS,
extraction -> spec check and datasheet, block by block.

kits (--kit):   {', '.join(sorted(KNOWN))}; default: the kit named in each block's
                spec.yaml (`kit:`). --kit, make's PDK and the spec must agree.
modes (--mode): full (default, as in make) = every corner set of the spec
                (corners_full) and mc_samples_full Monte Carlo samples;
                ci = the spec's CI corners (typical and the extremes) and
                mc_samples_ci samples.
blocks:         the folders under blocks/ (each with spec.yaml); none named =
                every block with benches (flow.py).
AVOCET_JOBS:    parallel ngspice runs (a whole number >= 1); default: the CPUs
                this process may use (taskset limits it).
AVOCET_BUILD:   results folder (default build/); results in <block>/results.json.
AVOCET_COST_LEDGER: where each tool run's CPU and wall seconds are kept (default
                <build>/cost.jsonl); `avocet cost` prints them.
"""


COST_HELP = """\
The cost table: every external tool run (ngspice, xschem, KLayout, Magic, kpex) appends its
CPU seconds (user + system, its own and its children's) and its start and end to the ledger
<build>/cost.jsonl (AVOCET_BUILD; AVOCET_COST_LEDGER names another file). The table groups
the runs by the folder each ran in:

  <build>/<block>/faults/...   <block> planted faults
  <build>/<block>/...          <block> sign-off
  anything else                other tests' tool runs

with the number of runs, their CPU seconds and their wall seconds (first start to last end:
runs go in parallel), and a total line. The ledger grows with every run until it is removed
(.ci/run removes it before the tests). No ledger, or a line that is not one run's record, is an
error (exit 2).
"""


def _blocks(names, need="flow.py"):
    if names:
        return [project.block(n) for n in names]
    return project.blocks_with(need)


def _kit_for(a, block):
    """The block's kit: its spec names it; --kit (make's PDK) may only say the same."""
    spec = block.spec
    at = (spec.path, spec.line("kit"))
    if a.kit and a.kit != spec.kit:
        if a.kit not in KNOWN:
            raise AvocetError(f"nokit: unknown kit '{a.kit}' given by --kit / PDK (known: "
                              f"{', '.join(sorted(KNOWN))}; this spec names {spec.kit})", *at)
        raise AvocetError(f"--kit / PDK {a.kit} disagrees with the spec's kit '{spec.kit}'", *at)
    return get_kit(spec.kit, *at)


def _each(a, need="flow.py", layout=False):
    """(kit, block) for every selected block, every input checked before any long run."""
    from avocet.procs import default_workers
    default_workers()  # a bad AVOCET_JOBS is said now, not after the netlists
    pairs = []
    for b in _blocks(a.blocks, need):
        kit = _kit_for(a, b)
        steps.preflight(kit, b, layout=layout)
        pairs.append((kit, b))
    return pairs


def cmd_netlist(a):
    for kit, b in _each(a):
        for p in steps.netlists(kit, b):
            print(p)


def cmd_sim(a):
    for kit, b in _each(a):
        steps.simulate(kit, b, a.mode)


def cmd_mc(a):
    for kit, b in _each(a):
        steps.simulate(kit, b, "full")


def cmd_layout(a):
    for kit, b in _each(a, "layout.py", layout=True):
        gds = steps.build_layout(kit, b)
        area = steps.area_mm2(gds, b.name)
        b.save("figures", {"area": area})
        steps.layout_witnesses(b, gds, area)
        for g in steps.matching(kit, b, gds):
            print(f"matching {g.name}: {'ok' if g.ok else 'FAIL'} ({g.reason})")
        print(gds)
        print(steps.floorplan(b, gds))


def cmd_drc(a):
    for kit, b in _each(a, "layout.py", layout=True):
        r = steps.drc(kit, b, steps.build_layout(kit, b))
        print(r.summary())


def cmd_lvs(a):
    for kit, b in _each(a, "layout.py", layout=True):
        _, lvs_nl = steps.netlists(kit, b)
        r = steps.lvs(kit, b, steps.build_layout(kit, b), lvs_nl)
        g = steps.guard_ring(kit, b, b.build / f"{b.name}.gds")
        print(r.summary())
        print(f"guard ring: {'ok' if g.ok else 'FAIL'} {g.reason}")


def cmd_pex(a):
    for kit, b in _each(a, "layout.py", layout=True):
        _, lvs_nl = steps.netlists(kit, b)
        steps.pex(kit, b, steps.build_layout(kit, b), lvs_nl, a.mode)


def cmd_faults(a):
    from avocet import planted
    for kit, b in _each(a, layout=True):
        for f, r in planted.run_all(kit, b).items():
            print(planted.describe(f, r))


def cmd_signoff(a):
    pairs = _each(a, layout=True)
    for kit, b in pairs:
        steps.signoff(kit, b, a.mode)
    cmd_datasheet(a)
    # Named blocks: this command judges them alone. Every block signed off: the whole register.
    return _judge([b for _, b in pairs] if a.blocks else None)


def _judge(judged) -> int:
    """Print the check (every block's report and the unmet list), then the verdict of the blocks
    this command signed off; exit 1 only for problems of theirs or of the register itself.

    A problem of a block not signed off here (its old results, its register items) is shown as
    not judged: a user who signs off one block learns that block's verdict from the last lines,
    and `avocet check` still judges every block."""
    text, problems = steps.check_all()
    print(text)
    stands, listed, _ = steps.evaluate()
    existing = project.blocks_with("spec.yaml")
    judged_names = {b.name for b in existing} if judged is None else {b.name for b in judged}
    unjudged = sorted(b.name for b in existing if b.name not in judged_names)

    owners: dict[str, set] = {}     # problem -> the blocks it belongs to (none: the register's own)
    for b in existing:
        if b.results():
            for p in steps.signoff_problems(b):
                owners.setdefault(p, set()).add(b.name)
    for st in stands:
        it = st.item
        if it.block:
            blocks = {it.block}
        elif it.kind == "kit":      # met once every block on the kit is signed off
            blocks = {b.name for b in existing if b.spec.kit == it.arg}
        else:
            blocks = set()
        own = {**listed, "items": [e for e in listed["items"] if e["id"] == it.id]}
        for p in unmet.gate([st], own):
            owners.setdefault(p, set()).update(blocks)
    # excused: it belongs to a block that exists and was not signed off by this command (a block
    # the register names without a folder cannot be signed off, so its items still count)
    excused = [p for p in problems if owners.get(p) and owners[p] & set(unjudged)]
    counted = [p for p in problems if p not in excused]
    for b in judged or ():
        if not b.results():     # a sign-off that left nothing to judge never passes
            counted.append(f"{b.name}: no sign-off results")
            owners[counted[-1]] = {b.name}

    print()
    print("== verdict of this sign-off ==")
    for b in sorted(judged or existing, key=lambda b: b.name):
        _block_verdict(b, stands, listed, [p for p in counted if b.name in owners.get(p, ())])
    for p in counted:
        if not owners.get(p, set()) & judged_names:   # the register's own, or a block not yet built
            print(f"register: {p}")
    if unjudged:
        print(f"not judged by this command (not signed off here; `avocet check` judges every block): "
              f"{', '.join(unjudged)}" + (f"; {len(excused)} problem(s) of theirs not counted:" if excused else ""))
        for p in excused:
            print(f"  not judged: {p}")
    for p in counted:
        print(f"GATE: {p}", file=sys.stderr)
    return 1 if counted else 0


def _block_verdict(b, stands, listed, probs) -> None:
    from avocet.unmet import fmt
    res = b.results()
    if not res:
        print(f"{b.name}: NOT SIGNED OFF: no sign-off results")
        return
    figs = steps.figures(b)
    on_list = {e["id"] for e in listed["items"]}
    item_of = {st.item.name: st.item.id for st in stands if st.item.kind == "row" and st.item.block == b.name}
    misses = []
    for row in b.spec.rows:
        state = row.check(figs.get(row.id))
        if state == "pass":
            continue
        what = "unmeasured" if state == "unmeasured" else \
            " ".join(str(w) for w in (fmt(figs[row.id]), row.unit, "against", row.side, fmt(row.limit)) if w != "")
        listed_ = " (on the unmet list)" if item_of.get(row.id) in on_list else ""
        misses.append(f"{row.id} {what}{listed_}")
    n = len(b.spec.rows)
    print(f"{b.name}: {n - len(misses)} of {n} rows met" + (f"; not met: {'; '.join(misses)}" if misses else ""))
    for p in probs:
        print(f"{b.name}: problem: {p}")
    if probs:
        print(f"{b.name}: NOT SIGNED OFF: {len(probs)} problem(s) of its own (above)")
    else:
        mode = res.get("mode") or (res.get("schematic") or {}).get("mode")
        print(f"{b.name}: SIGNED OFF{f' ({mode})' if mode else ''}: every row met or on the unmet list, "
              f"its checks and planted faults pass")


def cmd_cost(a):
    from avocet import cost
    print(cost.table())


def cmd_datasheet(a):
    from avocet.datasheet import publish
    for b in _blocks(a.blocks):
        print(publish(b, _kit_for(a, b)))


def cmd_datasheet_check(a):
    """Exit 1 when a datasheet differs from its results, 2 when one cannot be checked (its fixture
    missing or damaged); every block is checked either way."""
    from avocet import datasheetcheck
    bad = failed = 0
    for b in _blocks(a.blocks, "datasheet.md"):
        try:
            c = datasheetcheck.check(b, _kit_for(a, b))
        except AvocetError as e:
            print(f"avocet: error: {b.name}: {e}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(c.lines()))
        bad += not c.ok
    return 2 if failed else 1 if bad else 0


def cmd_check(a):
    report, problems = steps.check_all()
    print(report)
    for p in problems:
        print(f"GATE: {p}", file=sys.stderr)
    return 1 if problems else 0


def cmd_release(a):
    stats, _, problems = steps.evaluate()
    unmet.release(project.root(), a.version, stats, problems)
    print(f"released {a.version}")


def _parser() -> argparse.ArgumentParser:
    # --kit goes before or after the step; SUPPRESS keeps a sub-parser from resetting
    # a value given before the step to its own default
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--kit", default=argparse.SUPPRESS, metavar="KIT",
                        help=f"process kit ({', '.join(sorted(KNOWN))}); default: the spec's `kit:`")
    p = argparse.ArgumentParser(prog="avocet", description=HELP, parents=[common],
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True, metavar="STEP")
    steps_table = [
        ("netlist", cmd_netlist, "xschem -> simulation and LVS netlists"),
        ("sim", cmd_sim, "schematic benches at the mode's corners and Monte Carlo count"),
        ("mc", cmd_mc, "every corner set and the full Monte Carlo count (= sim --mode full)"),
        ("layout", cmd_layout, "run the block's layout script"),
        ("drc", cmd_drc, "kit DRC deck"),
        ("lvs", cmd_lvs, "kit LVS deck and the guard-ring check"),
        ("pex", cmd_pex, "extraction and extracted re-simulation"),
        ("faults", cmd_faults, "plant each of the block's faults and run the check that must catch it"),
        ("signoff", cmd_signoff, "every step (planted faults too), the datasheet and the spec check; "
                                 "named blocks end on their own verdict (others are not judged)"),
        ("datasheet", cmd_datasheet, "datasheet.md from the last results (refused if rows are unmeasured)"),
    ]
    for name, fn, hlp in steps_table:
        s = sub.add_parser(name, help=hlp, description=f"{hlp}\n\n{HELP}", parents=[common],
                           formatter_class=argparse.RawDescriptionHelpFormatter)
        s.add_argument("blocks", nargs="*", metavar="BLOCK",
                       help="block folder names under blocks/ (default: every block with benches)")
        if name not in ("mc", "netlist", "layout", "drc", "lvs", "datasheet", "faults"):
            s.add_argument("--mode", choices=["ci", "full"], default=DEFAULT_MODE,
                           help=f"full: corners_full and mc_samples_full; ci: corners and mc_samples_ci "
                                f"(default {DEFAULT_MODE})")
        s.set_defaults(fn=fn)
    c = sub.add_parser("check", help="hold every figure against its spec; print the unmet list",
                       description=HELP, parents=[common], formatter_class=argparse.RawDescriptionHelpFormatter)
    c.set_defaults(fn=cmd_check, blocks=[])
    r = sub.add_parser("release", help="cut a release (refused while a binding row is unmet)",
                       description=HELP, parents=[common], formatter_class=argparse.RawDescriptionHelpFormatter)
    r.add_argument("version")
    r.set_defaults(fn=cmd_release, blocks=[])
    c = sub.add_parser("cost", help="CPU and wall seconds of the recorded tool runs, per block sign-off, "
                                    "per planted-fault set and for the rest",
                       description=COST_HELP, parents=[common], formatter_class=argparse.RawDescriptionHelpFormatter)
    c.set_defaults(fn=cmd_cost, blocks=[])
    d = sub.add_parser("datasheet-check", help="render each committed datasheet again from the results "
                                               "committed beside the tests and compare every figure",
                       description=f"blocks/<block>/datasheet.md against tests/cases/datasheets/<block>.json "
                                   f"(written with it by a full sign-off): exit 1 on a difference\n\n{HELP}",
                       parents=[common], formatter_class=argparse.RawDescriptionHelpFormatter)
    d.add_argument("blocks", nargs="*", metavar="BLOCK",
                   help="block folder names under blocks/ (default: every block with a datasheet.md)")
    d.set_defaults(fn=cmd_datasheet_check)
    return p


def _on_sigterm(signum, frame):
    raise KeyboardInterrupt("terminated")


def _internal(e: Exception) -> str:
    """One line for an error no check foresaw: what and where, without a traceback."""
    tb = traceback.extract_tb(e.__traceback__)
    where = f" at {tb[-1].filename}:{tb[-1].lineno}" if tb else ""
    return f"avocet: internal error: {type(e).__name__}: {e}{where} (AVOCET_DEBUG=1 shows the traceback)"


def main(argv=None) -> int:
    a = _parser().parse_args(argv)
    a.kit = getattr(a, "kit", None)
    if threading.current_thread() is threading.main_thread():
        signal.signal(signal.SIGTERM, _on_sigterm)
        # a shell starts background jobs with SIGINT ignored; Ctrl-C / kill -INT must still stop us
        signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        return a.fn(a) or 0
    except AvocetError as e:
        print(f"avocet: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as e:
        from avocet import procs
        ended = procs.end_all()
        why = str(e) or "stopped"
        print(f"avocet: interrupted: {why}"
              + (f"; {ended} running tool(s) ended" if ended else "")
              + "; finished results files were left as they were", file=sys.stderr)
        return 130
    except OSError as e:
        where = f"{e.filename}: " if e.filename else ""
        print(f"avocet: error: {where}{e.strerror or e}", file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - the last line of defence against a traceback
        if os.environ.get("AVOCET_DEBUG"):
            raise
        print(_internal(e), file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
