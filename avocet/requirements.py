"""The register of what the specification asks (requirements.yaml) and where each item stands.

Every item names the paragraph of the specification that asks for it (by its opening words) and
one piece of evidence that proves it built and met:

  row: BLOCK.ROW            a row of the block's spec table, judged on its sign-off figure
  block: BLOCK              a block folder with schematic, symbol, spec table and benches;
                            met once signed off (its rows are items of their own)
  layout: BLOCK             the block's layout: kit DRC 0, LVS match, guard rings, matching
  extraction: BLOCK         extraction that lost no device, and every row re-simulated on it met
  check: BLOCK.CHECK        one of CHECKS, run by the sign-off, with its own verdict
  fault: BLOCK.FAULT        a planted fault, caught by the check named for it
  view: BLOCK.VIEW          a view file beside the schematic (VIEWS), its check in the results
  primitive: KIT.NAME       a device primitive of the project's own drawing in the kit's folder
  kit: KIT                  the benches on that kit: a block whose spec names it, signed off
  mc: BLOCK                 Monte Carlo counts: `ci` samples in CI, more in `make mc`
  conditions: BLOCK         the block's spec conditions hold the values given (`values:`)
  test: FILE::NAME          a test of the kit's own suite (its verdict is the suite's)
  ci_time: FILE             the last timing of .ci/run in FILE (avocet.citime): at most `minutes` of
                            wall time, pinned to at most `cores` cores, no test failed

The register also names every block it speaks of (`blocks:`): a block named there without a
folder is not built yet; a block named in evidence but not there is a slip and an error.
"""
from __future__ import annotations

import ast
import re
from dataclasses import dataclass, field
from pathlib import Path

from avocet import project, yamlfile
from avocet.errors import AvocetError

REGISTER_FILE = "requirements.yaml"
KINDS = ("row", "block", "layout", "extraction", "check", "fault", "view", "primitive", "kit", "mc",
         "conditions", "test", "ci_time")
# a check's entries in the results (path from the top), the key of each entry's own verdict, and
# what the gate calls it; a single entry (guard ring, V_R1 range) carries the verdict itself
CHECKS = {
    "nslope": (("schematic", "nslope"), "pass", "n-slope check"),
    "vh_witness": (("schematic", "vh_witness"), "pass", "VDACS_H witness"),
    "combine_check": (("schematic", "combine_check"), "pass", "global+local vs joint Monte Carlo"),
    "vr1_check": (("schematic", "vr1_check"), "pass", "V_R1 range"),
    "matching": (("matching",), "ok", "matching check"),
    "guard_ring": (("guard_ring",), "ok", "guard ring"),
    "overflow_probe": (("schematic", "overflow_probe"), "pass",
                       "overflow gate's own case (V_I above VH must trip, below must not)"),
    "chain_model": (("schematic", "chain", "temps"), "model_pass", "chain count against the bit-true model"),
    "trip_witness": (("schematic", "trips"), "witness_pass", "trip point against its reference"),
    "idle_witness": (("schematic", "idle_witness"), "pass", "idle leakage against the thick-oxide off current"),
    "slice_witness": (("schematic", "slice_witness"), "pass", "bit slice against the whole array"),
    "trim_word": (("schematic", "trim_word"), "pass", "calibration word"),
    "die_chain": (("schematic", "die_chain"), "pass", "chain runs of dies against the model fed their parameters"),
    "error_budget": (("schematic", "budget_check"), "pass",
                     "error budget's summed variances against the whole's"),
    # one entry a spec row: at least one independent witness, every one agreeing (avocet.witness)
    "witnesses": ((), "pass", "independent witness of every figure"),
}
SINGLE = {"guard_ring", "vr1_check"}
VIEWS = {"liberty": ".lib", "sdc": ".sdc"}
ID = re.compile(r"[a-z][a-z0-9_]*(\.[a-z0-9_]+)*$")


@dataclass
class Item:
    id: str
    what: str
    asks: str
    kind: str
    arg: str
    extra: dict = field(default_factory=dict)
    own: bool = False
    line: int | None = None

    @property
    def block(self) -> str | None:
        if self.kind in ("row", "block", "layout", "extraction", "check", "fault", "view", "mc", "conditions"):
            return self.arg.split(".")[0]
        return None

    @property
    def name(self) -> str:
        return self.arg.split(".", 1)[1] if "." in self.arg else ""

    def evidence(self) -> str:
        return f"{self.kind} {self.arg}"


@dataclass
class Register:
    path: Path
    paragraphs: list
    blocks: list
    kits: list
    items: list
    lines: object

    def item(self, iid: str) -> Item | None:
        return next((i for i in self.items if i.id == iid), None)


@dataclass
class Standing:
    """Where one item stands now: met, failing, not run or not built, with its figure and limit."""
    item: Item
    state: str
    figure: object = None
    limit: object = None
    unit: str = ""
    detail: str = ""
    stretch: bool = False

    @property
    def met(self) -> bool:
        return self.state == "met"


def load(root: Path | None = None) -> Register:
    path = Path(root or project.root(), REGISTER_FILE)
    data, lines = yamlfile.load(path, "requirements register")
    if not isinstance(data, dict):
        raise AvocetError("the register is a mapping with paragraphs, blocks, kits and items", path, lines.at())
    for key in data:
        if key not in ("paragraphs", "blocks", "kits", "items"):
            raise AvocetError(f"unknown field '{key}' (known: paragraphs, blocks, kits, items)", path, lines.at(key))
    for key in ("paragraphs", "blocks", "kits", "items"):
        v = data.get(key)
        if not isinstance(v, list) or not v or not all(isinstance(x, (str, dict) if key == "items" else str) for x in v):
            raise AvocetError(f"'{key}' must be a non-empty list", path, lines.at(key))
    items, seen = [], {}
    for i, raw in enumerate(data["items"]):
        at = lines.at("items", i)
        if not isinstance(raw, dict):
            raise AvocetError("each item is a mapping with id, what, asks and proof", path, at)
        for key in raw:
            if key not in ("id", "what", "asks", "proof", "own"):
                raise AvocetError(f"unknown item field '{key}' (known: id, what, asks, proof, own)",
                                  path, lines.at("items", i, key))
        iid = raw.get("id")
        if not isinstance(iid, str) or not ID.match(iid):
            raise AvocetError(f"item id {iid!r} must be lower-case words joined by '.' or '_'", path, at)
        if iid in seen:
            raise AvocetError(f"item id '{iid}' appears twice (first at line {seen[iid]})", path, at)
        seen[iid] = at
        for key in ("what", "asks"):
            if not isinstance(raw.get(key), str) or not raw[key].strip():
                raise AvocetError(f"item '{iid}' needs '{key}' (a line of text)", path, at)
        if raw["asks"] not in data["paragraphs"]:
            raise AvocetError(f"item '{iid}': asks '{raw['asks']}' opens no paragraph the register names "
                              f"under 'paragraphs'", path, lines.at("items", i, "asks"))
        proof = raw.get("proof")
        kinds = [k for k in (proof or {}) if k in KINDS] if isinstance(proof, dict) else []
        if len(kinds) != 1:
            raise AvocetError(f"item '{iid}': proof names one kind of evidence (one of {', '.join(KINDS)})",
                              path, lines.at("items", i, "proof"))
        kind = kinds[0]
        arg = proof[kind]
        extra = {k: v for k, v in proof.items() if k != kind}
        allowed = {"mc": {"ci"}, "conditions": {"values"}, "ci_time": {"minutes", "cores"}}.get(kind, set())
        if set(extra) - allowed or not isinstance(arg, str):
            raise AvocetError(f"item '{iid}': proof {kind} takes a name"
                              + (f" and {', '.join(sorted(allowed))}" if allowed else "")
                              + f", not {', '.join(sorted(set(extra) - allowed)) or repr(arg)}",
                              path, lines.at("items", i, "proof"))
        own = raw.get("own", False)
        if not isinstance(own, bool):
            raise AvocetError(f"item '{iid}': own is true or false", path, lines.at("items", i, "own"))
        items.append(Item(iid, raw["what"], raw["asks"], kind, arg, extra, own, at))
    return Register(path, data["paragraphs"], data["blocks"], data["kits"], items, lines)


# ------------------------------------------------------------------ evidence that must exist

_BLOCKS: dict = {}   # one Block (its spec and modules read once) per judging pass


def _block(name: str):
    key = (project.blocks_dir(), name)
    if key not in _BLOCKS:
        d = project.blocks_dir() / name
        _BLOCKS[key] = project.block(name) if (d / "spec.yaml").is_file() else None
    return _BLOCKS[key]


def _tests_defined(path: Path) -> set[str]:
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError):
        return set()
    return {n.name for n in tree.body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}


def dangling(reg: Register) -> list[str]:
    """Evidence that names what nothing defines, and spec rows no item names: each a slip."""
    _BLOCKS.clear()
    out = []
    named_rows = set()
    faults_of = {}
    for it in reg.items:
        where = f"{reg.path.name}:{it.line}: item '{it.id}'"
        blk = it.block
        if blk is not None:
            if blk not in reg.blocks:
                out.append(f"{where}: block '{blk}' is not among the register's blocks")
                continue
            if it.kind in ("row", "check", "fault", "view") and not it.name:
                out.append(f"{where}: {it.kind} evidence is BLOCK.NAME, not '{it.arg}'")
                continue
            b = _block(blk)
            if b is None:
                continue   # a block not built yet: the item stands as not built
            if it.kind == "row":
                named_rows.add((blk, it.name))
                if it.name not in {r.id for r in b.spec.rows}:
                    out.append(f"{where}: row '{it.name}' is not in {blk}'s spec table")
            elif it.kind == "check" and it.name not in CHECKS:
                out.append(f"{where}: check '{it.name}' is none of {', '.join(sorted(CHECKS))}")
            elif it.kind == "fault":
                from avocet import planted
                if b.name not in faults_of:
                    faults_of[b.name] = planted.defined(b)
                if it.name not in faults_of[b.name]:
                    out.append(f"{where}: fault '{it.name}' is planted by neither {blk}'s flow nor its layout")
            elif it.kind == "view" and it.name not in VIEWS:
                out.append(f"{where}: view '{it.name}' is none of {', '.join(sorted(VIEWS))}")
            elif it.kind == "conditions":
                vals = it.extra.get("values")
                if not isinstance(vals, dict) or not vals:
                    out.append(f"{where}: conditions evidence needs values: {{name: value}}")
                else:
                    for k in vals:
                        if k not in b.spec.conditions:
                            out.append(f"{where}: condition '{k}' is not in {blk}'s spec")
            elif it.kind == "mc" and not isinstance(it.extra.get("ci"), int):
                out.append(f"{where}: mc evidence needs ci: the CI sample count")
        elif it.kind in ("kit", "primitive"):
            kit = it.arg.split(".")[0]
            if kit not in reg.kits:
                out.append(f"{where}: kit '{kit}' is not among the register's kits")
            elif it.kind == "primitive" and "." not in it.arg:
                out.append(f"{where}: primitive evidence is KIT.NAME, not '{it.arg}'")
        elif it.kind == "ci_time":
            if not all(isinstance(it.extra.get(k), int) and it.extra[k] > 0 for k in ("minutes", "cores")):
                out.append(f"{where}: ci_time evidence needs minutes and cores, whole numbers > 0")
        elif it.kind == "test":
            file, _, name = it.arg.partition("::")
            if name not in _tests_defined(project.PACKAGE_ROOT / file):
                out.append(f"{where}: no test {name} in {file}")
    for name in reg.blocks:
        b = _block(name)
        for r in (b.spec.rows if b else []):
            if (name, r.id) not in named_rows:
                out.append(f"{reg.path.name}: row {name}.{r.id} of the spec tables is named by no item")
    return out


# ------------------------------------------------------------------ where each item stands

def _dig(res: dict, path: tuple):
    for k in path:
        res = (res or {}).get(k)
    return res


def _results(name: str) -> dict:
    b = _block(name)
    return b.results() if b else {}


def _row(it: Item) -> Standing:
    from avocet import steps
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no block {it.block}")
    row = b.spec.row(it.name)
    fig = steps.figures(b).get(row.id) if b.results() else None
    state = {"pass": "met", "fail": "failing", "unmeasured": "not run"}[row.check(fig)]
    limit = "true" if row.side == "true" else f"{row.side} {row.limit}"
    if fig is None and row.waits_on:
        return Standing(it, "not built", None, row.limit, row.unit, f"{limit}; waits on the {row.waits_on}",
                        stretch=row.kind == "stretch")
    return Standing(it, state, fig, row.limit, row.unit, limit, stretch=row.kind == "stretch")


def _missing_parts(b) -> list[str]:
    want = [b.schematic, b.symbol, b.dir / "spec.yaml", b.dir / "flow.py"]
    out = [p.name for p in want if not p.is_file()]
    if not list((b.dir / "benches").glob("*.j2")):
        out.append("benches/")
    return out


def _signed_off(b) -> tuple[str, str]:
    """A built block stands met once a sign-off has measured every row (the rows' own items judge
    them); a sign-off that left rows unmeasured has not run whole. A row that waits on something
    not built yet (a layout) is left out here: its own item stands not built."""
    from avocet import steps
    if not b.results():
        return "not run", "no sign-off results"
    figs = steps.figures(b)
    missing = [r.id for r in b.spec.rows if figs.get(r.id) is None and not r.waits_on]
    if missing:
        return "not run", "rows not measured: " + ", ".join(missing)
    waiting = [f"{r.id} (waits on the {r.waits_on})" for r in b.spec.rows if figs.get(r.id) is None and r.waits_on]
    return "met", (f"signed off, {len(b.spec.rows) - len(waiting)} rows measured"
                   + (f"; not built: {', '.join(waiting)}" if waiting else ""))


def _block_item(it: Item) -> Standing:
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no folder blocks/{it.block}")
    missing = _missing_parts(b)
    if missing:
        return Standing(it, "not built", detail="missing " + ", ".join(missing))
    state, why = _signed_off(b)
    return Standing(it, state, detail=why)


def _layout(it: Item) -> Standing:
    b = _block(it.block)
    if b is None or not (b.dir / "layout.py").is_file():
        return Standing(it, "not built", detail=f"no layout script blocks/{it.block}/layout.py")
    res = b.results()
    if "drc" not in res or "lvs" not in res:
        return Standing(it, "not run", detail="no DRC and LVS results")
    from avocet import steps
    bad = steps.layout_problems(b, res)
    fig = f"DRC {res['drc'].get('count')}, LVS {'match' if res['lvs'].get('match') else 'mismatch'}"
    return Standing(it, "failing" if bad else "met", fig, "DRC 0, LVS match", detail="; ".join(bad))


def _extraction(it: Item) -> Standing:
    from avocet.measures import row_figures
    b = _block(it.block)
    if b is None or not (b.dir / "layout.py").is_file():
        return Standing(it, "not built", detail=f"no layout of {it.block} to extract")
    res = b.results()
    if "extracted" not in res:
        return Standing(it, "not run", detail="no extracted re-simulation")
    bad = []
    dev = (res.get("pex") or {}).get("devices")
    if not dev or not dev.get("ok"):
        bad.append("devices: " + str((dev or {}).get("reason", "not counted")))
    for r in b.spec.rows:
        sch, ext, _ = row_figures(r, res)
        if ext is None and sch is not None and r.id in ((res.get("schematic") or {}).get("figures") or {}):
            bad.append(f"{r.id} not re-simulated")
        elif ext is not None and r.check(ext) != "pass" and r.kind == "binding":
            bad.append(f"{r.id} {r.check(ext)} extracted")
    return Standing(it, "failing" if bad else "met", res["pex"].get("extractor") if res.get("pex") else None,
                    detail="; ".join(bad))


def _witness_entries(b):
    """(rows without an agreeing witness, rows) of a block; None before its first sign-off."""
    from avocet import witness
    res = b.results()
    if not res:
        return None
    v = witness.row_verdicts([r.id for r in b.spec.rows], res)
    return [r for r, x in v.items() if not x["pass"]], len(v)


def failing_entries(res: dict, name: str):
    """The entries of check `name` in a block's results that fail their own verdict; None when the
    results hold no such check."""
    path, verdict, _ = CHECKS[name]
    if not path:        # a check worked out from the spec's rows too (witnesses): _witness_entries
        raise ValueError(f"check '{name}' is judged per block, not from the results alone")
    entries = _dig(res, path)
    if not entries:
        return None
    if name in SINGLE:
        entries = {name: entries}
    return [str(k) for k, v in entries.items() if not v.get(verdict)], len(entries)


def _check(it: Item) -> Standing:
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no block {it.block}")
    if it.name == "witnesses":
        got = _witness_entries(b)
    else:
        got = failing_entries(b.results(), it.name)
    if got is None:
        return Standing(it, "not run", detail=f"no {it.name} in the results")
    bad, n = got
    return Standing(it, "failing" if bad else "met", f"{n - len(bad)}/{n} pass",
                    detail=("fails at " + ", ".join(bad)) if bad else "")


def _fault(it: Item) -> Standing:
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no block {it.block}")
    r = (b.results().get("faults") or {}).get(it.name)
    if r is None:
        return Standing(it, "not run", detail="not planted in the last sign-off")
    return Standing(it, "met" if r.get("caught") else "failing", "caught" if r.get("caught") else "not caught",
                    "caught", detail=f"by {r.get('check')}: {r.get('detail', '')}"[:120])


def _view(it: Item) -> Standing:
    f = project.blocks_dir() / it.block / f"{it.block}{VIEWS[it.name]}"
    if not f.is_file():
        return Standing(it, "not built", detail=f"no {f.name}")
    v = (_results(it.block).get("views") or {}).get(it.name)
    if v is None:
        return Standing(it, "not run", detail=f"{f.name} not checked by the sign-off")
    return Standing(it, "met" if v.get("ok") else "failing", detail=v.get("reason", ""))


def _primitive(it: Item) -> Standing:
    import importlib
    from avocet.kits import KNOWN
    kit, _, name = it.arg.partition(".")
    try:
        prims = importlib.import_module(KNOWN[kit] + ".primitives") if kit in KNOWN else None
    except ImportError:
        prims = None
    if prims is None or not callable(getattr(prims, name, None)):
        return Standing(it, "not built", detail=f"no primitive {name} in {kit}'s folder")
    return Standing(it, "met", detail=f"{kit} primitives.{name}")


def _kit(it: Item) -> Standing:
    from avocet.kits import KNOWN
    if it.arg not in KNOWN:
        return Standing(it, "not built", detail=f"no kit folder for {it.arg}")
    blocks = [b for b in project.blocks_with("spec.yaml") if b.spec.kit == it.arg]
    if not blocks:
        return Standing(it, "not built", detail=f"no block's spec names {it.arg}")
    states = [_signed_off(b) for b in blocks]
    bad = [f"{b.name}: {w}" for b, (st, w) in zip(blocks, states) if st != "met"]
    return Standing(it, "not run" if bad else "met", detail="; ".join(bad) or ", ".join(b.name for b in blocks))


def _samples(node) -> list[int]:
    """Every Monte Carlo population's sample count in a block's results."""
    if isinstance(node, dict):
        own = [node["samples"]] if isinstance(node.get("samples"), int) else []
        return own + [n for k, v in node.items() if k != "samples" for n in _samples(v)]
    return []


def _mc(it: Item) -> Standing:
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no block {it.block}")
    c, want = b.spec.conditions, it.extra["ci"]
    if c.get("mc_samples_ci") != want or not c.get("mc_samples_full", 0) > want:
        return Standing(it, "failing", c.get("mc_samples_ci"), want, "samples",
                        f"spec: {c.get('mc_samples_ci')} in CI, {c.get('mc_samples_full')} in make mc")
    res = b.results()
    mc = _dig(res, ("schematic", "mc"))
    if not mc:
        return Standing(it, "not run", detail="no Monte Carlo in the results")
    mode = res.get("mode") or (res.get("schematic") or {}).get("mode")
    count = c["mc_samples_ci"] if mode == "ci" else c["mc_samples_full"]
    got = sorted(set(_samples(mc)))
    ok = got == [count]
    return Standing(it, "met" if ok else "failing", got[0] if len(got) == 1 else got, count, "samples",
                    f"{mode} sign-off")


def _conditions(it: Item) -> Standing:
    b = _block(it.block)
    if b is None:
        return Standing(it, "not built", detail=f"no block {it.block}")
    bad = [f"{k} is {b.spec.conditions.get(k)!r}, asked {v!r}" for k, v in it.extra["values"].items()
           if b.spec.conditions.get(k) != v]
    return Standing(it, "failing" if bad else "met", detail="; ".join(bad))


def _test(it: Item) -> Standing:
    file, _, name = it.arg.partition("::")
    ok = name in _tests_defined(project.PACKAGE_ROOT / file)
    return Standing(it, "met" if ok else "not built", detail=it.arg)


def _ci_time(it: Item) -> Standing:
    from avocet import citime
    state, fig, detail = citime.judge(project.root() / it.arg, it.extra["minutes"], it.extra["cores"])
    return Standing(it, state, fig, it.extra["minutes"], "min", detail)


JUDGES = {"row": _row, "block": _block_item, "layout": _layout, "extraction": _extraction, "check": _check,
          "fault": _fault, "view": _view, "primitive": _primitive, "kit": _kit, "mc": _mc,
          "conditions": _conditions, "test": _test, "ci_time": _ci_time}


def standings(reg: Register) -> list[Standing]:
    """Where every item of the register stands, from the blocks' folders and their last sign-off."""
    _BLOCKS.clear()
    return [JUDGES[it.kind](it) for it in reg.items]
