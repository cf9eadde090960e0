"""A copy of the project (blocks/, the register and UNMET.yaml) with a previous sign-off in its build folder,
for tests that run the command line against inputs they break or results they plant."""
from __future__ import annotations

import json
import os
import shutil
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
GOOD_RESULTS = Path(__file__).parent / "cases" / "results" / "tsense_fe_full.json"
GOOD_TABLES = Path(__file__).parent / "cases" / "results" / "tsense_fe_full"   # its tidy tables
DSM_RESULTS = Path(__file__).parent / "cases" / "results" / "dsm1.json"        # dsm1's, passing
OTP_RESULTS = Path(__file__).parent / "cases" / "results" / "otp16.json"       # otp16's, passing
SENSOR_RESULTS = Path(__file__).parent / "cases" / "results" / "tsense.json"   # the sensor's, every term caught


def make_sandbox(root: Path, results: Path = GOOD_RESULTS, mode: str | None = None) -> Path:
    shutil.copytree(REPO / "blocks", root / "blocks", ignore=shutil.ignore_patterns("__pycache__"))
    # the planted faults a block's sign-off applies (avocet.faults)
    shutil.copytree(REPO / "tests" / "cases" / "faults", root / "tests" / "cases" / "faults")
    for f in ("UNMET.yaml", "requirements.yaml", "ci_timing.yaml"):
        if not (REPO / f).is_file():
            continue
        shutil.copy(REPO / f, root / f)
    b = root / "build" / "tsense_fe"
    b.mkdir(parents=True)
    data = json.loads(results.read_text())
    if mode:
        data["mode"] = mode
        for v in ("schematic", "extracted"):
            data[v]["mode"] = mode
    (b / "results.json").write_text(json.dumps(data, indent=1))
    for t in GOOD_TABLES.glob("*.csv"):
        shutil.copy(t, b / t.name)
    (b / "datasheet.md").write_text("# previous CI datasheet\n")
    for name, fixture in (("dsm1", DSM_RESULTS), ("otp16", OTP_RESULTS), ("tsense", SENSOR_RESULTS)):
        d = root / "build" / name
        d.mkdir(parents=True)
        shutil.copy(fixture, d / "results.json")
    return root


def use_sandbox(monkeypatch, root: Path) -> None:
    monkeypatch.setenv("AVOCET_ROOT", str(root))
    monkeypatch.setenv("AVOCET_BUILD", str(root / "build"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("AVOCET_JOBS", raising=False)


def snapshot(root: Path) -> dict:
    return {p.relative_to(root): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def assert_unchanged(root: Path, before: dict) -> None:
    for rel, data in before.items():
        p = root / rel
        assert p.is_file(), f"{rel} was removed"
        assert p.read_bytes() == data, f"{rel} was changed"


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"  # a zombie has stopped; only its parent's wait is missing


def procs_in(root: Path) -> list[tuple[int, str]]:
    """(pid, name) of every live process whose cwd is under root.

    ngspice's command line names only the deck, so the run folder (its cwd) is
    what ties a process to this test."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if (cwd == str(root) or cwd.startswith(str(root) + os.sep)) and alive(int(entry.name)):
            found.append((int(entry.name), name))
    return found


POLL = 0.02        # seconds between two looks; every wait in the tests is a count of looks
STOP_LOOKS = 100   # looks a process is given to obey SIGTERM before it is killed (a grace, not a verdict)
# A stop is judged by what it did (runs ended, none started after it, its counts), never by how long
# it took: the stopping process gets less of a CPU on a loaded machine, so a bound near the quiet
# figure fails with the load. The CLI's stop is mostly its interpreter tearing down the modules it
# loaded, about a second of CPU: hundreds of looks at a load of 40 to 70 on 8 cores. This bound
# only catches a stop that hangs: it is many times the most any stop took under such load.
HANG_LOOKS = 15000


def looks_until(done, looks: int):
    """Look up to `looks` times, POLL apart; how many looks it took for done() to hold, or None."""
    for n in range(looks + 1):
        if done():
            return n
        time.sleep(POLL)
    return None
