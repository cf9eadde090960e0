"""Ctrl-C (or SIGTERM) during a sign-off through the real entry point: it stops with one line
that says what it stopped, ends its ngspice runs and leaves the previous results where they were.

How long the stop takes is printed, not judged: most of it is the interpreter tearing down the
modules the CLI loaded (KLayout's, SciPy's), which a loaded machine stretches many times over.
The wait for it is a count of looks (HANG_LOOKS) that only a hung stop reaches."""
from __future__ import annotations

import os
import re
import signal
import subprocess

import pytest

from sandbox import HANG_LOOKS, REPO, assert_unchanged, looks_until, make_sandbox, procs_in, snapshot

AVOCET = REPO / ".venv" / "bin" / "avocet"
WORKERS = 2


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_interrupted_signoff_stops_cleanly(tmp_path, sig):
    root = make_sandbox(tmp_path / "proj")
    build = root / "build"
    before = snapshot(build)
    env = dict(os.environ, AVOCET_ROOT=str(root), AVOCET_BUILD=str(build), AVOCET_JOBS=str(WORKERS),
               PDK="ihp-sg13g2", HOME=str(tmp_path))
    proc = subprocess.Popen([str(AVOCET), "signoff", "tsense_fe", "--mode", "ci"], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = build / "tsense_fe" / "sim_schematic"
    started = looks_until(lambda: proc.poll() is not None or (runs.is_dir() and procs_in(runs)), 3000)
    assert started is not None and proc.poll() is None, "no ngspice run started"
    proc.send_signal(sig)
    took = looks_until(lambda: proc.poll() is not None, HANG_LOOKS)
    if took is None:
        proc.kill()
    out, err = proc.communicate()
    print(f"{sig.name}: stopped in {took} looks")
    assert took is not None, f"still running {HANG_LOOKS} looks after {sig.name} (hung):\n{err[-2000:]}"
    assert proc.returncode == 130, err
    assert "Traceback" not in err
    lines = [l for l in err.splitlines() if l.startswith("avocet: ")]
    assert len(lines) == 1 and lines[0].startswith("avocet: interrupted: "), err
    assert err.rstrip().splitlines()[-1] == lines[0]
    assert procs_in(runs) == [], "ngspice runs survived the interrupt"
    # What it stopped: every bench run counted once, at most one ngspice a worker ended.
    m = re.search(r"interrupted; (\d+) of (\d+) runs finished, (\d+) queued cancelled, (\d+) running ended;",
                  lines[0])
    assert m, f"the line does not say what was stopped: {lines[0]!r}"
    finished, total, cancelled, ended = map(int, m.groups())
    assert finished + cancelled + ended == total, lines[0]
    assert ended <= WORKERS, lines[0]
    # A run writes its log once its ngspice has ended on its own (tsense_fe's benches have
    # no fallback decks, so one log a run): the finished count is the folders with one.
    logged = {p.parent.name for p in runs.glob("*/*.log")}
    assert len(logged) == finished, (sorted(logged), lines[0])
    assert_unchanged(build, before)
