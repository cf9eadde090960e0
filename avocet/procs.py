"""Every external tool run starts here, so one interrupt can end all of them.

Each run gets its own session (start_new_session): a terminal Ctrl-C then reaches
only our Python process, which ends the runs itself and can say what it stopped,
instead of ngspice or KLayout dying mid-write on their own and the worker threads
reporting those deaths as tool failures.

Each run is reaped with wait4 and its CPU and wall seconds go to the cost ledger
(avocet.cost), tied to the folder it ran in, so CI can say where its time went.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
import threading
import time

from avocet import cost
from avocet.errors import AvocetError, Interrupted

POLL = 0.02       # seconds between two looks at a process
GRACE_LOOKS = 25  # looks a tool gets after SIGTERM before SIGKILL (about half a second)

# An RLock, because the CLI may call end_all from a signal handler that lands
# while the main thread itself is inside start().
_lock = threading.RLock()
_running: set = set()
_ended: set = set()
_stopping = False


def default_workers() -> int:
    """Parallel runs: $AVOCET_JOBS, else the CPUs this process may run on.

    Affinity, not os.cpu_count(): under taskset, a cgroup-pinned CI runner or
    `make -j` slots, cpu_count() names CPUs we are not given and oversubscribes them.
    An empty AVOCET_JOBS counts as unset, so `AVOCET_JOBS= make` restores the default.
    """
    raw = os.environ.get("AVOCET_JOBS", "")
    if not raw.strip():
        return len(os.sched_getaffinity(0))
    m = re.fullmatch(r"\s*(\d+)\s*", raw, re.ASCII)
    if not m or int(m.group(1)) < 1:
        raise AvocetError(f"AVOCET_JOBS must be a whole number of parallel runs >= 1, not {raw!r}")
    return int(m.group(1))


def stopping() -> bool:
    """True once end_all has run: no new tool run will start."""
    return _stopping


def running() -> int:
    """How many registered tool runs are still running."""
    with _lock:
        return sum(p.poll() is None for p in _running)


def reset() -> None:
    """Allow runs again after end_all (for tests; a CLI process simply exits)."""
    global _stopping
    with _lock:
        _stopping = False
        _ended.clear()
        _running.difference_update([p for p in _running if p.poll() is not None])


class _Run(subprocess.Popen):
    """A Popen that reaps its process with wait4 and keeps the rusage: the CPU time of the
    run and of every child it waited for (a kit runner's klayout under its python wrapper).

    CPython's Popen reaps in _try_wait (wait() and communicate() end there) and in poll();
    waitpid, which they use, drops the rusage."""
    usage = None      # os.wait4's rusage, once reaped
    started = None    # time.time() before the fork
    ended = None      # time.time() at the reaping
    where = None      # the folder the run is accounted to
    accounted = False

    def _try_wait(self, wait_flags):
        try:
            pid, sts, usage = os.wait4(self.pid, wait_flags)
        except ChildProcessError:
            return self.pid, 0   # as Popen does: reaped elsewhere, its status is lost
        if pid == self.pid:
            self.usage, self.ended = usage, time.time()
        return pid, sts

    def poll(self):
        # end_all, running() and _wait_exit look with poll(); whichever call reaps keeps the rusage
        if self.returncode is None and self._waitpid_lock.acquire(False):
            try:
                if self.returncode is None:
                    pid, sts = self._try_wait(os.WNOHANG)
                    if pid == self.pid:
                        self._handle_exitstatus(sts)
            finally:
                self._waitpid_lock.release()
        return self.returncode


def start(cmd: list, *, where=None, **popen_kwargs) -> subprocess.Popen:
    """Popen cmd in its own session and register it; raises Interrupted after end_all.

    `where` is the folder its cost is accounted to (default: its cwd, else ours)."""
    with _lock:
        if _stopping:
            raise Interrupted(f"interrupted: {cmd[0]} not started")
        began = time.time()
        # Built in two steps, so that a Ctrl-C landing while Popen still waits for the exec (the
        # child already running in its own session, where no terminal signal reaches it) finds
        # the child's pid on the object and ends it, instead of losing it with the exception.
        proc = _Run.__new__(_Run)
        try:
            proc.__init__([str(c) for c in cmd], start_new_session=True, **popen_kwargs)
            proc.started = began
            proc.where = where or popen_kwargs.get("cwd") or os.getcwd()
            _running.add(proc)
        except BaseException:
            if getattr(proc, "pid", None):
                _signal_group(proc, signal.SIGKILL)
                try:        # the child may not lead its session yet
                    os.kill(proc.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                proc.wait()
            _running.discard(proc)
            raise
        if _stopping:  # end_all ran from a signal handler while Popen was forking
            _end([proc])
            _ended.add(proc)
    return proc


def finish(proc: subprocess.Popen) -> None:
    """Unregister proc; raises Interrupted if end_all ended it, so a caller does not
    report a killed tool as a failed check."""
    with _lock:
        _running.discard(proc)
        ended = proc in _ended
        _ended.discard(proc)
    _account(proc)
    if ended:
        raise Interrupted(f"interrupted: {os.path.basename(str(proc.args[0]))} ended")


def _account(proc) -> None:
    """A reaped run's CPU and wall seconds into the cost ledger, once; the CPU it spent
    counts even when an interrupt ended it."""
    if getattr(proc, "usage", None) is None or proc.accounted:
        return
    proc.accounted = True
    cost.record(os.path.basename(str(proc.args[0])), proc.where, proc.started, proc.ended,
                proc.usage.ru_utime, proc.usage.ru_stime, proc.returncode)


def run(cmd: list, *, where=None, **popen_kwargs) -> subprocess.CompletedProcess:
    """subprocess.run through the registry (pass stdout=PIPE etc. as for Popen);
    `where` as for start()."""
    proc = None
    try:
        proc = start(cmd, where=where, **popen_kwargs)
        out, err = proc.communicate()
    except BaseException:
        if proc is None:    # start() ended its own child, if it had one
            raise
        # A KeyboardInterrupt in this very thread: the tool is in its own
        # session, so nobody else would stop it.
        _end([proc])
        with _lock:
            _running.discard(proc)
            _ended.discard(proc)
        _account(proc)
        raise
    finish(proc)
    return subprocess.CompletedProcess(proc.args, proc.returncode, out, err)


def end_all() -> int:
    """End every registered tool run (its whole process group), refuse new ones;
    return how many were still running."""
    global _stopping
    with _lock:
        _stopping = True
        live = [p for p in _running if p.poll() is None]
        _ended.update(live)
    _end(live)
    return len(live)


def _signal_group(proc, sig) -> None:
    try:
        os.killpg(proc.pid, sig)  # pgid == pid: each run leads its own session
    except (ProcessLookupError, PermissionError):
        pass


def _end(procs: list) -> None:
    for p in procs:
        _signal_group(p, signal.SIGTERM)
    _wait_exit(procs, GRACE_LOOKS)
    # The whole group, even when its leader obeyed: a kit runner's children
    # (klayout under a python wrapper) may outlive it.
    for p in procs:
        _signal_group(p, signal.SIGKILL)
    _wait_exit(procs, GRACE_LOOKS)


def _wait_exit(procs: list, looks: int) -> None:
    # poll() reaps a process nobody waits on; with a thread in wait() it reads None
    # until that thread has reaped, which it does at once.
    for _ in range(looks):
        if all(p.poll() is not None for p in procs):
            return
        time.sleep(POLL)
