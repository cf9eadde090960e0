"""The cost ledger: CPU and wall seconds of every external tool run, and the table that groups them.

avocet.procs reaps each tool run with wait4, whose rusage holds the CPU time of the run and of
every child it waited for (a kit runner's klayout under its python wrapper counts). Each finished
run appends one JSON line to <build>/cost.jsonl; `avocet cost` groups the lines by the folder each
run ran in, relative to the ledger's own folder (the build root it accounts for):

  <build>/<block>/faults/...   "<block> planted faults"
  <build>/<block>/...          "<block> sign-off"
  anything else                "other tests' tool runs" (pytest's tmp folders, sandboxes)

A group's wall seconds run from its first run's start to its last run's end: its runs go in
parallel, so their own wall seconds do not add up to the time it took.

AVOCET_COST_LEDGER names another ledger file. .ci/run sets it to the tests' build root, so runs of
tests that point AVOCET_BUILD at a folder of their own are counted in the same table.
"""
from __future__ import annotations

import errno
import fcntl
import json
import math
import os
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from avocet.errors import AvocetError

LEDGER = "cost.jsonl"
OTHER = "other tests' tool runs"
FIELDS = ("start", "end", "user", "sys")   # the numbers every line must hold, besides its folder

_lock = threading.Lock()
_warned = False


def ledger_path() -> Path:
    override = os.environ.get("AVOCET_COST_LEDGER", "").strip()
    if override:
        return Path(override)
    from avocet import project   # here, so procs (which imports us) stays light to import
    return project.build_root() / LEDGER


def record(tool: str, folder, start: float, end: float, user: float, system: float,
           code: int | None = None) -> None:
    """Append one finished tool run to the ledger, whole or not at all.

    The ledger is accounting: a ledger that cannot be written (a read-only or full build folder,
    which the run's own step reports) costs one warning, not the run's result."""
    global _warned
    entry = {"tool": tool, "dir": str(Path(folder).resolve()), "start": round(start, 3),
             "end": round(end, 3), "user": round(user, 4), "sys": round(system, 4), "code": code}
    line = (json.dumps(entry) + "\n").encode()
    path = ledger_path()
    with _lock:   # threads of this process; flock below keeps other processes' lines apart
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX)
                size = os.fstat(fd).st_size
                try:
                    if os.write(fd, line) != len(line):
                        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
                except OSError:
                    # a half line would make the whole ledger unreadable: take it back
                    try:
                        os.ftruncate(fd, size)
                    except OSError:
                        pass
                    raise
            finally:
                os.close(fd)   # releases the flock
        except OSError as e:
            if not _warned:
                _warned = True
                print(f"cost ledger {path} not written ({e.strerror or e}): the cost table will miss "
                      f"this process's tool runs", file=sys.stderr)


@dataclass
class Run:
    dir: Path
    start: float
    end: float
    cpu: float


@dataclass
class Group:
    name: str
    runs: int
    cpu: float
    start: float
    end: float

    @property
    def wall(self) -> float:
        return self.end - self.start


def read(path=None) -> list[Run]:
    """Every run in the ledger; a line that is not one run's record is an error naming it."""
    path = Path(path or ledger_path())
    if not path.is_file():
        raise AvocetError("no cost ledger: no tool run was recorded since it was last removed "
                          "(run a step, a sign-off or the tests first)", path)
    try:
        raw = path.read_bytes()
    except OSError as e:
        raise AvocetError(f"cost ledger cannot be read: {e.strerror}", path) from None
    lines = raw.split(b"\n")
    if lines[-1] == b"":
        lines.pop()   # the newline that ends the last line
    runs = [_parse(line, path, n) for n, line in enumerate(lines, 1)]
    if not runs:
        raise AvocetError("cost ledger holds no tool run", path)
    return runs


def _parse(line: bytes, path: Path, n: int) -> Run:
    try:
        e = json.loads(line.decode())
    except UnicodeDecodeError:
        raise AvocetError("cost ledger line is not text (cut short or edited?)", path, n) from None
    except json.JSONDecodeError as x:
        raise AvocetError(f"cost ledger line is not one JSON record (cut short or edited?): {x.msg}",
                          path, n) from None
    if not isinstance(e, dict) or not isinstance(e.get("dir"), str) or not e["dir"]:
        raise AvocetError("cost ledger line names no run folder ('dir')", path, n)
    for k in FIELDS:
        v = e.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise AvocetError(f"cost ledger line: '{k}' must be a number of seconds >= 0, not {v!r}", path, n)
    if e["end"] < e["start"]:
        raise AvocetError(f"cost ledger line: the run ends ({e['end']}) before it starts ({e['start']})", path, n)
    return Run(Path(e["dir"]), float(e["start"]), float(e["end"]), float(e["user"]) + float(e["sys"]))


def group_of(folder: Path, build: Path) -> str:
    try:
        parts = Path(folder).relative_to(build).parts
    except ValueError:
        return OTHER
    if not parts:
        return OTHER
    if len(parts) >= 2 and parts[1] == "faults":
        return f"{parts[0]} planted faults"
    return f"{parts[0]} sign-off"


def _order(name: str):
    # each block's sign-off, then its planted faults; the other tests' runs last
    if name == OTHER:
        return (1, "", 0)
    block, _, what = name.partition(" ")
    return (0, block, 0 if what == "sign-off" else 1)


def groups(runs: list[Run], build: Path) -> list[Group]:
    build = Path(build).resolve()
    out: dict[str, Group] = {}
    for r in runs:
        name = group_of(r.dir, build)
        g = out.get(name)
        if g is None:
            out[name] = Group(name, 1, r.cpu, r.start, r.end)
        else:
            g.runs += 1
            g.cpu += r.cpu
            g.start = min(g.start, r.start)
            g.end = max(g.end, r.end)
    return [out[k] for k in sorted(out, key=_order)]


def total(runs: list[Run]) -> Group:
    return Group("total", len(runs), sum(r.cpu for r in runs), min(r.start for r in runs),
                 max(r.end for r in runs))


def table(path=None) -> str:
    """The cost table of the ledger: group | tool runs | CPU s | wall s, and a total line."""
    path = Path(path or ledger_path())
    runs = read(path)
    rows = groups(runs, path.parent) + [total(runs)]
    w = max(len("group"), *(len(g.name) for g in rows))
    lines = [f"cost of the tool runs (from {path})",
             f"{'group':<{w}}  {'tool runs':>9}  {'CPU s':>10}  {'wall s':>9}"]
    for g in rows:
        if g.name == "total":
            lines.append("-" * (w + 36))
        lines.append(f"{g.name:<{w}}  {g.runs:>9d}  {g.cpu:>10.1f}  {g.wall:>9.1f}")
    return "\n".join(lines)
