"""Ctrl-C or SIGTERM stops a run: no queued run starts after it, every running tool is
ended (none is left behind), and the last line says what was stopped, in counts that
agree with what the runs left in their folders.

How long a stop takes is printed, not judged: a bound on it would fail with the
machine's load. Each wait for a stop is a count of looks (HANG_LOOKS) that only a
hung stop reaches."""
from __future__ import annotations

import os
import re
import signal
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from avocet import ngspice, procs
from avocet.errors import Interrupted
from avocet.signoff._proc import run_logged

from sandbox import HANG_LOOKS, alive, looks_until, procs_in

DRIVER = Path(__file__).parent / "cases" / "interrupt_driver.py"
# as the driver's batch writes them: its run count, and what each run folder gets
# when its run begins (the deck's first command) and when it ends on its own
RUNS, STARTED, DONE = 16, "started", "done.txt"
WORKERS = 2


@pytest.fixture(autouse=True)
def _fresh_registry():
    procs.reset()
    yield
    procs.end_all()
    procs.reset()


def _kill_leftovers(root: Path):
    for pid, _ in procs_in(root):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _start_driver(mode: str, root: Path, tmp_path: Path) -> subprocess.Popen:
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
               AVOCET_JOBS=str(WORKERS), PYTHONUNBUFFERED="1")
    # Its own process group, as a shell gives a foreground command, so a signal to
    # the group is what a terminal's Ctrl-C sends, and does not reach pytest.
    return subprocess.Popen([sys.executable, str(DRIVER), mode, str(root)], cwd=tmp_path, env=env,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True)


def _wait_for_tool(driver: subprocess.Popen, root: Path, name: str, looks: int = 3000):
    seen = looks_until(lambda: driver.poll() is not None or any(n == name for _, n in procs_in(root)), looks)
    if driver.poll() is not None:
        out, err = driver.communicate()
        pytest.fail(f"driver exited {driver.returncode} before any {name} started:\n{out}\n{err}")
    if seen is None:
        driver.kill()
        pytest.fail(f"no {name} started under {root} within {looks} looks")


def _runs_with(root: Path, name: str) -> set:
    """The run folders under root that hold name."""
    return {p.parent.name for p in root.glob(f"*/{name}")}


def _wait_for_runs(driver: subprocess.Popen, root: Path, n: int, looks: int = 3000):
    """Until n runs have begun (their deck's first command ran): the runs under way at the
    signal are then known by their markers, and the interrupt finds them inside their decks."""
    seen = looks_until(lambda: driver.poll() is not None or len(_runs_with(root, STARTED)) >= n, looks)
    if driver.poll() is not None:
        out, err = driver.communicate()
        pytest.fail(f"driver exited {driver.returncode} before {n} runs began:\n{out}\n{err}")
    if seen is None:
        driver.kill()
        pytest.fail(f"{n} runs did not begin under {root} within {looks} looks")


def _interrupt(driver: subprocess.Popen, sig, root: Path, group: bool = False):
    """Send sig to the driver (or its whole group, as a terminal does); return
    (looks until the driver exited, or None for a hung stop; stdout, stderr)."""
    if group:
        os.killpg(driver.pid, sig)
    else:
        os.kill(driver.pid, sig)
    took = looks_until(lambda: driver.poll() is not None, HANG_LOOKS)
    if took is None:
        driver.kill()
        _kill_leftovers(root)
    out, err = driver.communicate()
    return took, out, err


@pytest.mark.parametrize("sig,group", [(signal.SIGINT, False), (signal.SIGINT, True), (signal.SIGTERM, False)],
                         ids=["sigint", "ctrl-c-to-group", "sigterm"])
def test_batch_stops_cleanly(tmp_path, sig, group):
    root = tmp_path / "runs"
    driver = _start_driver("batch", root, tmp_path)
    try:
        _wait_for_tool(driver, root, "ngspice")
        _wait_for_runs(driver, root, WORKERS)
        began = _runs_with(root, STARTED)     # the runs under way when the signal goes
        took, out, err = _interrupt(driver, sig, root, group)
        survivors = procs_in(root)
    finally:
        _kill_leftovers(root)
    started, finished_runs = _runs_with(root, STARTED), _runs_with(root, DONE)
    print(f"{sig.name}{' to the group' if group else ''}: stopped in {took} looks")
    assert not survivors, f"still running after {sig.name}: {survivors}"
    assert took is not None, f"still running {HANG_LOOKS} looks after {sig.name} (hung):\n{err[-2000:]}"
    assert driver.returncode == 130, err
    assert "Traceback" not in out + err, err
    # A run ended by us is not a failed run: a worker must not report it as one.
    assert "FAILED" not in err, err
    last = err.strip().splitlines()[-1]
    m = re.search(r"interrupted; (\d+) of (\d+) runs finished, (\d+) queued cancelled, (\d+) running ended$", last)
    assert m, f"last line does not say what was stopped: {last!r}"
    finished, total, cancelled, ended = map(int, m.groups())
    # 16 runs on 2 workers, stopped while the first ones run.
    assert total == RUNS and cancelled >= 12 and 1 <= ended <= 2, last
    # Every job is counted once, and the counts are what the runs left behind.
    assert cancelled + finished + ended == RUNS, last
    assert len(finished_runs) == finished, (sorted(finished_runs), last)
    assert len(started) == finished + ended, (sorted(started), last)
    # No queued run started after the signal: a run that began after the look above can
    # only have taken the place of one that had finished by then.
    assert len(started - began) <= finished, (sorted(began), sorted(started), last)


def test_ctrl_c_during_a_logged_tool_ends_it(tmp_path):
    """A sign-off tool waited on in the main thread (no CLI around it) does not
    outlive the Ctrl-C: it sits in its own session, so nothing else would end it."""
    root = tmp_path / "tool"
    driver = _start_driver("logged", root, tmp_path)
    try:
        _wait_for_tool(driver, root, "sleep")
        took, _, err = _interrupt(driver, signal.SIGINT, root)
        survivors = procs_in(root)
    finally:
        _kill_leftovers(root)
    print(f"SIGINT: stopped in {took} looks")
    assert not survivors, f"tool still running after SIGINT: {survivors}"
    assert took is not None, f"still running {HANG_LOOKS} looks after SIGINT (hung)"
    assert "KeyboardInterrupt" in err  # nothing caught it: the driver has no handler


def test_ctrl_c_while_popen_waits_for_the_exec_ends_the_child(tmp_path, monkeypatch):
    """The interrupt lands after the fork, while Popen still reads the exec's pipe (CI saw a sleep
    outlive its Ctrl-C this way once): the child is already running in a session of its own, so
    start() must end it before the KeyboardInterrupt leaves."""
    real = procs._Run._execute_child
    seen = []

    def fork_then_interrupt(self, *a, **k):
        real(self, *a, **k)
        seen.append(self.pid)
        raise KeyboardInterrupt

    monkeypatch.setattr(procs._Run, "_execute_child", fork_then_interrupt)
    with pytest.raises(KeyboardInterrupt):
        procs.run(["sleep", "30"], cwd=tmp_path)
    assert seen and not alive(seen[0])
    assert procs.running() == 0


def test_each_run_has_its_own_session(tmp_path):
    """So a terminal's Ctrl-C reaches only us, and we end the runs ourselves."""
    proc = procs.start(["sleep", "30"], cwd=tmp_path)
    assert os.getsid(proc.pid) == proc.pid != os.getsid(0)
    assert os.getpgid(proc.pid) == proc.pid


def test_end_all_ends_a_registered_process(tmp_path):
    proc = procs.start(["sleep", "30"], cwd=tmp_path)
    assert alive(proc.pid)
    assert procs.end_all() == 1
    assert looks_until(lambda: proc.poll() is not None, HANG_LOOKS) is not None
    assert proc.returncode == -signal.SIGTERM
    with pytest.raises(Interrupted):
        procs.start(["sleep", "30"])
    procs.reset()
    assert procs.running() == 0
    assert procs.run(["true"]).returncode == 0


def test_end_all_kills_a_group_that_ignores_sigterm(tmp_path):
    # The shell and its child both ignore SIGTERM, as a stuck tool might.
    proc = procs.start(["sh", "-c", "trap '' TERM; sleep 30 & echo $!; wait"],
                       stdout=subprocess.PIPE, text=True, cwd=tmp_path)
    child = int(proc.stdout.readline())
    try:
        # end_all waits a count of looks for SIGTERM, then as many after SIGKILL: a second on a quiet machine
        assert 2 * procs.GRACE_LOOKS * procs.POLL <= 2
        assert procs.end_all() == 1
        assert looks_until(lambda: proc.poll() is not None, HANG_LOOKS) is not None
        assert proc.returncode == -signal.SIGKILL
        assert looks_until(lambda: not alive(child), HANG_LOOKS) is not None, "the group's other member survived"
    finally:
        # Should end_all fail, nothing else would stop a group deaf to SIGTERM.
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        proc.wait()
        proc.stdout.close()


def test_end_all_ends_a_logged_tool_in_a_worker_thread(tmp_path):
    """A DRC running in a worker thread is ended, and the thread reports an
    interrupt, not a tool that failed."""
    outcome = {}

    def worker():
        try:
            outcome["result"] = run_logged(["sleep", "30"], tmp_path / "drc.log", dict(os.environ))
        except BaseException as e:  # noqa: BLE001 - the test inspects what came out
            outcome["error"] = e

    t = threading.Thread(target=worker)
    t.start()
    assert looks_until(procs.running, 500) is not None
    assert procs.end_all() == 1
    assert looks_until(lambda: not t.is_alive(), HANG_LOOKS) is not None
    assert isinstance(outcome.get("error"), Interrupted), outcome
    assert (tmp_path / "drc.log").read_text().startswith("$ sleep 30")


def test_a_taken_job_refused_by_the_stop_counts_as_cancelled(tmp_path, monkeypatch):
    """A job a worker took from the queue but had not started when the interrupt came is
    refused by end_all; the line still counts every job once (in-process, with two
    stand-in jobs: one whose tool is ended, one refused)."""
    def fake_run(kit, job):
        if job.name == "a":     # a tool under way: end_all ends it
            procs.run(["sleep", "30"], cwd=tmp_path)
        elif job.name == "b":   # taken before the stop, started after it: refused
            assert looks_until(procs.running, 3000) is not None
            os.kill(os.getpid(), signal.SIGINT)
            assert looks_until(procs.stopping, HANG_LOOKS) is not None
            procs.run(["true"], cwd=tmp_path)
        return "ran"

    monkeypatch.setattr(ngspice, "run", fake_run)
    # as the CLI does: SIGINT is ignored when pytest itself runs as a shell's background job
    old = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        jobs = [ngspice.Job(n, tmp_path / f"{n}.sp") for n in "abcdef"]
        with pytest.raises(Interrupted) as caught:
            ngspice.run_many(None, jobs, workers=2, label="stand-in")
    finally:
        signal.signal(signal.SIGINT, old)
    assert str(caught.value) == "stand-in: interrupted; 0 of 6 runs finished, 5 queued cancelled, 1 running ended"


def test_a_tool_ended_beside_the_batch_is_not_counted_as_one_of_its_runs(tmp_path, monkeypatch):
    """end_all also ends a tool another step runs beside the batch (here a thread's own run):
    the line counts this batch's jobs only, each once (one ended, the rest cancelled)."""
    def fake_run(kit, job):
        procs.run(["sleep", "30"], cwd=tmp_path)
        return "ran"

    beside = threading.Thread(target=lambda: _quietly(lambda: procs.run(["sleep", "30"], cwd=tmp_path)))
    beside.start()

    def interrupt():
        # both tools under way (the batch's first job and the one beside), then Ctrl-C
        assert looks_until(lambda: procs.running() >= 2, HANG_LOOKS) is not None
        os.kill(os.getpid(), signal.SIGINT)

    monkeypatch.setattr(ngspice, "run", fake_run)
    old = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        jobs = [ngspice.Job(n, tmp_path / f"{n}.sp") for n in "abcd"]
        threading.Thread(target=interrupt, daemon=True).start()
        with pytest.raises(Interrupted) as caught:
            ngspice.run_many(None, jobs, workers=1, label="stand-in")
    finally:
        signal.signal(signal.SIGINT, old)
        beside.join()
    assert str(caught.value) == "stand-in: interrupted; 0 of 4 runs finished, 3 queued cancelled, 1 running ended"


def _quietly(fn):
    try:
        fn()
    except BaseException:   # noqa: BLE001 - the run beside is ended by the stop: that is the point
        pass


def test_interrupted_is_one_line():
    e = Interrupted("slow_rc: interrupted;\n 3 runs finished")
    assert isinstance(e, KeyboardInterrupt)
    assert str(e) == "slow_rc: interrupted; 3 runs finished"
    assert "\n" not in str(Interrupted())
