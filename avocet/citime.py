"""The measured times of `.ci/run` (ci_timing.yaml): what the register's CI-time item is judged on.

Each run is one timing of `.ci/run` on a clean clone of a named commit with an empty HOME: the cores
it was pinned to (taskset and AVOCET_JOBS), the machine's own core count, its wall and CPU seconds
and its test counts. The last run is the one that counts.
"""
from __future__ import annotations

import datetime
import re
from dataclasses import dataclass
from pathlib import Path

from avocet import yamlfile
from avocet.errors import AvocetError

FILE = "ci_timing.yaml"
FIELDS = {"commit": str, "date": datetime.date, "cores": int, "machine_cores": int, "wall_s": (int, float),
          "cpu_s": (int, float), "passed": int, "failed": int}


@dataclass
class Run:
    commit: str
    date: datetime.date
    cores: int
    machine_cores: int
    wall_s: float
    cpu_s: float
    passed: int
    failed: int
    line: int


def load(path: Path) -> list[Run]:
    """Every run of the file, checked field by field; a slip names its line."""
    data, lines = yamlfile.load(path, "CI timing record")
    if not isinstance(data, dict) or set(data) != {"runs"} or not isinstance(data["runs"], list):
        raise AvocetError("the CI timing record is a mapping with one key, runs: a list", path, lines.at())
    out = []
    for i, raw in enumerate(data["runs"]):
        at = lines.at("runs", i)
        if not isinstance(raw, dict) or set(raw) != set(FIELDS):
            have = set(raw) if isinstance(raw, dict) else set()
            raise AvocetError(f"a run names exactly {', '.join(FIELDS)}"
                              + (f" (missing {', '.join(sorted(set(FIELDS) - have))})" if set(FIELDS) - have else "")
                              + (f" (unknown {', '.join(sorted(have - set(FIELDS)))})" if have - set(FIELDS) else ""),
                              path, at)
        for k, t in FIELDS.items():
            v = raw[k]
            if not isinstance(v, t) or isinstance(v, bool) or (isinstance(v, (int, float)) and v < 0):
                raise AvocetError(f"run field '{k}' must be {getattr(t, '__name__', 'a number')} >= 0, not {v!r}",
                                  path, lines.at("runs", i, k))
        if not re.fullmatch(r"[0-9a-f]{40}", raw["commit"]):
            raise AvocetError(f"run commit must be a full commit hash, not {raw['commit']!r}", path,
                              lines.at("runs", i, "commit"))
        if not 1 <= raw["cores"] <= raw["machine_cores"]:
            raise AvocetError(f"a run pinned to {raw['cores']} cores on a machine of {raw['machine_cores']}",
                              path, lines.at("runs", i, "cores"))
        out.append(Run(**raw, line=at))
    return out


def judge(path: Path, minutes: float, cores: int) -> tuple[str, object, str]:
    """(state, figure in minutes, detail) of the last run against `minutes` on at most `cores` cores."""
    if not path.is_file():
        return "not run", None, f"no {path.name}: .ci/run has not been timed"
    runs = load(path)
    if not runs:
        return "not run", None, f"{path.name} holds no run"
    r = runs[-1]
    fig = round(r.wall_s / 60, 1)
    said = (f"{r.commit[:10]} on {r.date}: {fig} min wall, {r.cpu_s / 3600:.2f} CPU-h, {r.cores} of "
            f"{r.machine_cores} cores, {r.passed} passed, {r.failed} failed")
    if r.cores > cores:
        return "failing", fig, f"timed on {r.cores} cores, not {cores} or fewer: {said}"
    if r.failed or r.wall_s > minutes * 60:
        return "failing", fig, said
    return "met", fig, said
