"""One sign-off campaign per test session: every block's CI sign-off plus every planted fault.

The campaign (tests/campaign.py) runs as a process of its own, started when the session starts; the
tests that read its results run last, so the rest of the suite runs beside it and both share the
cores. The campaign's own runs go side by side (each in its own run folder).
"""
from __future__ import annotations

import os
import pickle
import signal
import subprocess
import sys
from pathlib import Path

import pytest

# The tests sign off into their own folder, set before any avocet module reads it:
# a user's build/<block>/results.json is never touched by `make test`.
TEST_BUILD = Path(__file__).resolve().parent.parent / "build-test"
os.environ["AVOCET_BUILD"] = str(TEST_BUILD)

from avocet import project   # noqa: E402
from avocet.kits import get_kit        # noqa: E402

from sandbox import STOP_LOOKS, looks_until   # noqa: E402

BLOCK = "tsense_fe"
DSM = "dsm1"
OTP = "otp16"
SENSOR = "tsense"
CAMPAIGN = Path(__file__).parent / "campaign.py"
_started: dict = {}


@pytest.hookimpl(trylast=True)      # after -k and -m have deselected: their items need no campaign
def pytest_collection_modifyitems(session, config, items):
    """The campaign's readers last, in their order; the campaign starts once collection is done."""
    items.sort(key=lambda it: "campaign" in getattr(it, "fixturenames", ()))
    if any("campaign" in getattr(it, "fixturenames", ()) for it in items) and not config.option.collectonly:
        TEST_BUILD.mkdir(exist_ok=True)
        out, log = TEST_BUILD / "campaign.pickle", TEST_BUILD / "campaign.log"
        out.unlink(missing_ok=True)
        fh = open(log, "w")
        proc = subprocess.Popen([sys.executable, str(CAMPAIGN), str(out)], stdout=fh, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, start_new_session=True)
        _started.update(proc=proc, out=out, log=log, fh=fh)


def pytest_sessionfinish(session, exitstatus):
    """A campaign still running when the session ends (no reader reached it, or an interrupt) is
    ended with its runs: it leads its own session, so its process group holds them all."""
    proc = _started.get("proc")
    if proc is not None and proc.poll() is None:
        # the campaign ends its tool runs on SIGTERM (tests/campaign.py); a count of looks, then SIGKILL
        os.killpg(proc.pid, signal.SIGTERM)
        if looks_until(lambda: proc.poll() is not None, STOP_LOOKS * 10) is None:
            os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()
    if "fh" in _started:
        _started["fh"].close()


@pytest.fixture(scope="session")
def kit():
    return get_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def campaign(kit):
    """Each block's CI sign-off, with its planted faults run beside it (tests/campaign.py): waits for
    the campaign process, then reads what it wrote. A campaign that failed fails every reader, with
    the end of its log."""
    proc = _started.get("proc")
    if proc is None:
        pytest.fail("the campaign was not started: no test that reads it was collected")
    code = proc.wait()
    if code != 0 or not _started["out"].is_file():
        tail = _started["log"].read_text(errors="replace")[-4000:]
        pytest.fail(f"the campaign exited {code} (log {_started['log']}):\n{tail}")
    out = pickle.loads(_started["out"].read_bytes())
    out["block"] = project.block(BLOCK)
    for name in (DSM, OTP, SENSOR):
        out[name]["block"] = project.block(name)
    return out
