"""Planted faults: files under tests/cases/faults/<block>/, each applied to a copy in a run folder.

A fault is either a unified diff (NAME.patch) against a copy of one of the block's sources, or a
klayout.db script (NAME.py) that edits a copy of the block's GDS. The product itself carries no
fault: the layout script, the schematic and the flows draw and judge only the design, and the
gate takes its faults from these files, all of them, sorted by name, on every design.

Each file opens with comment lines that say what it is:

    # DELIBERATE TEST BUG: planted on a copy by the fault gate; never part of the design.
    # Target: layout | gds | netlist | lvs_netlist
    # Breaks: what the copy gets wrong (continuation lines start with '#   ')
    # Caught by: the check that must fail on it (CHECKS)

The targets: `layout` the block's layout script (layout.py), `gds` the GDS that script draws,
`netlist` the simulation netlist xschem writes (run through the block's own benches), and
`lvs_netlist` the LVS reference netlist (the GDS is the design's own, so only LVS may fail).
A patch is applied with GNU patch without fuzz: a patch that no longer applies, or applies and
changes nothing, is an error naming the patch, never a skipped fault.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from avocet import procs, project
from avocet.errors import AvocetError

MARK = "# DELIBERATE TEST BUG"
TARGETS = {
    "layout": ".patch",       # a diff against a copy of blocks/<block>/layout.py
    "gds": ".py",             # a klayout.db script run on a copy of the block's GDS
    "netlist": ".patch",      # a diff against a copy of the simulation netlist
    "lvs_netlist": ".patch",  # a diff against a copy of the LVS reference netlist
}
# the check that must fail on a fault: the block's benches (its flow judges them), one of the
# layout checks, or LVS alone (the design's own GDS, so DRC, rings and matching must still pass)
CHECKS = ("benches", "drc", "lvs", "lvs_alone", "guard_ring", "matching")
KEYS = ("target", "breaks", "caught by")


@dataclass(frozen=True)
class Fault:
    name: str           # the file name without its suffix
    path: Path
    target: str
    check: str
    breaks: str


def folder(block_name: str) -> Path:
    return project.root() / "tests" / "cases" / "faults" / block_name


def listed(block_name: str) -> list[Fault]:
    """Every fault file of the block, sorted by name; [] when it has none. A file of another
    suffix, or one whose header is wrong, is an error naming it."""
    d = folder(block_name)
    if not d.is_dir():
        return []
    out = []
    for p in sorted(d.iterdir()):
        if p.name.startswith(".") or p.name == "__pycache__":
            continue
        if p.suffix not in (".patch", ".py"):
            raise AvocetError("not a planted fault: a fault is a .patch (a unified diff) or a .py "
                              "(a klayout.db script editing a copy of the GDS)", p)
        out.append(read_header(p))
    return out


def read_header(path: Path) -> Fault:
    """The fault a file plants, from its opening comment lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise AvocetError(f"cannot read the planted fault: {e}", path) from None
    if not lines or not lines[0].startswith(MARK):
        raise AvocetError(f"a planted fault's first line must say '{MARK}: ...'", path, 1)
    found: dict[str, tuple[str, int]] = {}
    last = None
    for n, line in enumerate(lines[1:], start=2):
        if not line.startswith("#"):
            break
        body = line[1:].strip()
        if line.startswith("#   ") and last:
            found[last] = (found[last][0] + " " + body, found[last][1])
            continue
        key, sep, val = body.partition(":")
        key = key.strip().lower()
        if not sep or key not in KEYS:
            raise AvocetError(f"header line not understood (want one of: "
                              f"{', '.join(k.capitalize() + ':' for k in KEYS)})", path, n)
        if key in found:
            raise AvocetError(f"'{key}' given twice", path, n)
        found[key] = (val.strip(), n)
        last = key
    for k in KEYS:
        if not found.get(k, ("",))[0]:
            raise AvocetError(f"the header has no '{k.capitalize()}:' line", path)
    target, tline = found["target"]
    if target not in TARGETS:
        raise AvocetError(f"unknown target '{target}' (known: {', '.join(TARGETS)})", path, tline)
    if path.suffix != TARGETS[target]:
        raise AvocetError(f"a fault on the {target} is a {TARGETS[target]} file", path, tline)
    check, cline = found["caught by"]
    check = check.split()[0]
    if check not in CHECKS:
        raise AvocetError(f"unknown check '{check}' (known: {', '.join(CHECKS)})", path, cline)
    return Fault(path.stem, path, target, check, found["breaks"][0])


def apply(fault: Fault, source: Path, out: Path) -> Path:
    """Write a copy of `source` to `out` and plant `fault` in it; the copy, changed."""
    source, out = Path(source), Path(out)
    if not source.is_file():
        raise AvocetError(f"planted fault {fault.name}: nothing to plant it in", source)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, out)
    if fault.path.suffix == ".patch":
        _patch(fault, out)
    else:
        _script(fault, out)
    if out.read_bytes() == source.read_bytes():
        raise AvocetError(f"planted fault {fault.name}: the copy is unchanged", fault.path)
    return out


def _patch(fault: Fault, copy: Path) -> None:
    # --fuzz=0: every context line must be found as written; --forward: a patch that looks
    # applied already is refused, not reversed; no backup or reject files in the run folder
    cmd = ["patch", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-",
           "--quiet", str(copy), "-i", str(fault.path)]
    try:
        r = procs.run(cmd, where=copy.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise AvocetError("GNU patch is not installed (apt-get install patch): the planted faults "
                          "cannot be applied", fault.path) from None
    if r.returncode != 0:
        said = " ".join((r.stdout or "").split())[:300] or f"exit {r.returncode}"
        raise AvocetError(f"planted fault {fault.name} no longer applies to {copy.name}: {said}", fault.path)


def _script(fault: Fault, gds: Path) -> None:
    r = procs.run([sys.executable, str(fault.path), str(gds)], where=gds.parent,
                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        said = " ".join((r.stdout or "").split()[-40:])
        raise AvocetError(f"planted fault {fault.name} failed on {gds.name}: {said}", fault.path)
