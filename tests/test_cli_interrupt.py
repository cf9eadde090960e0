"""Ctrl-C (or SIGTERM) during a sign-off through the real entry point: it stops within two
seconds with one line, ends its ngspice runs and leaves the previous results where they were."""
from __future__ import annotations

import os
import signal
import subprocess

import pytest

from sandbox import POLL, REPO, STOP_LOOKS, assert_unchanged, looks_until, make_sandbox, procs_in, snapshot

AVOCET = REPO / ".venv" / "bin" / "avocet"


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_interrupted_signoff_stops_cleanly(tmp_path, sig):
    root = make_sandbox(tmp_path / "proj")
    build = root / "build"
    before = snapshot(build)
    env = dict(os.environ, AVOCET_ROOT=str(root), AVOCET_BUILD=str(build), AVOCET_JOBS="2",
               PDK="ihp-sg13g2", HOME=str(tmp_path))
    proc = subprocess.Popen([str(AVOCET), "signoff", "tsense_fe", "--mode", "ci"], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = build / "tsense_fe" / "sim_schematic"
    started = looks_until(lambda: proc.poll() is not None or (runs.is_dir() and procs_in(runs)), 3000)
    assert started is not None and proc.poll() is None, "no ngspice run started"
    proc.send_signal(sig)
    took = looks_until(lambda: proc.poll() is not None, STOP_LOOKS)
    if took is None:
        proc.kill()
    out, err = proc.communicate()
    assert took is not None, f"still running {STOP_LOOKS} looks ({STOP_LOOKS * POLL:.0f} s) after {sig.name}"
    assert proc.returncode == 130, err
    assert "Traceback" not in err
    lines = [l for l in err.splitlines() if l.startswith("avocet: ")]
    assert len(lines) == 1 and lines[0].startswith("avocet: interrupted: "), err
    assert err.rstrip().splitlines()[-1] == lines[0]
    assert procs_in(runs) == [], "ngspice runs survived the interrupt"
    assert_unchanged(build, before)
