"""Run ngspice decks: one run folder per job, one thread per run, many runs in parallel."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from avocet import procs
from avocet.errors import AvocetError, Interrupted

# Causes of a failed run, read from its log to name what went wrong.
FATAL = [
    (re.compile(r"Could not find (?:library|include) file\s+(\S+)", re.I), "missing model file {0}"),
    (re.compile(r"(?:Error opening|can't find) .*?(\S+\.(?:lib|osdi|spice|cir))", re.I), "missing file {0}"),
    (re.compile(r"singular matrix:?\s*check node (\S+)", re.I), "did not converge: singular matrix at node {0}"),
    (re.compile(r"timestep too small", re.I), "did not converge: timestep too small"),
    (re.compile(r"(?:iteration limit reached|gmin stepping failed|source stepping failed)", re.I),
     "did not converge"),
    (re.compile(r"unknown subckt:?\s*(.*)", re.I), "unknown subcircuit {0}"),
    (re.compile(r"Error on line (\d+)", re.I), "deck error on line {0}"),
    (re.compile(r"fatal error", re.I), "fatal error"),
]


@dataclass
class Job:
    name: str
    deck: Path          # rendered deck, already inside its own run folder
    outputs: list = field(default_factory=list)
    # decks of the same bench with other time-step settings, tried in order when a run stalls
    # ("timestep too small", a singular matrix): the kit's PSP models stall at scattered clock
    # edges under any one setting, and another step pattern passes the same edge
    fallbacks: list = field(default_factory=list)


@dataclass
class Result:
    job: Job
    log: Path
    attempt: int = 0    # 0: the deck itself; k: its k-th fallback


def _scan(log_text: str, deck: Path, log: Path):
    for rx, msg in FATAL:
        m = rx.search(log_text)
        if m:
            line = None
            if "line" in msg and m.groups():
                line = int(m.group(1))
            raise AvocetError(f"ngspice: {msg.format(*m.groups())} (log: {log})", deck, line)


def run(kit, job: Job) -> Result:
    """Run the job's deck; on a convergence stall, each of its fallbacks in turn (a fixed count)."""
    decks = [Path(job.deck)] + [Path(d) for d in job.fallbacks]
    for k, deck in enumerate(decks):
        try:
            return Result(job, _run_deck(kit, deck, job.outputs), k)
        except AvocetError as e:
            if k == len(decks) - 1 or "did not converge" not in str(e):
                raise


def _run_deck(kit, deck: Path, outputs) -> Path:
    run_dir = deck.parent
    shutil.copy(kit.spiceinit, run_dir / ".spiceinit")
    log = run_dir / (deck.stem + ".log")
    for o in outputs:  # a stale output must not pass for this run's
        (run_dir / o).unlink(missing_ok=True)
    env = dict(os.environ, **kit.env, OMP_NUM_THREADS="1")
    proc = procs.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    text = proc.stdout + "\n" + proc.stderr
    log.write_text(text)
    missing = [o for o in outputs if not (run_dir / o).is_file()]
    # ngspice prints convergence warnings on runs it then recovers; only a run that
    # failed (exit code or missing output) is void, and its log says why.
    if proc.returncode != 0 or missing:
        _scan(text, deck, log)
        if proc.returncode != 0:
            raise AvocetError(f"ngspice exited {proc.returncode} (log: {log})", deck)
        raise AvocetError(f"ngspice wrote no {missing[0]} (log: {log})", deck)
    return log


def run_many(kit, jobs: list[Job], workers: int | None = None, label: str = "runs") -> dict:
    """Runs jobs in parallel; every finished result is kept even if another job fails.

    A KeyboardInterrupt (Ctrl-C, or SIGTERM turned into one) while waiting cancels the
    queued jobs, ends the running ngspice processes and raises Interrupted saying so: every
    job counted once, as finished (its run ended on its own, passed or failed), queued
    cancelled (no ngspice started for it) or running ended."""
    from concurrent.futures import wait
    from tqdm import tqdm
    workers = workers or max(1, min(len(jobs), procs.default_workers()))
    results, errors = {}, []
    # redrawn every 5 % of the runs (by count): a CI log gets twenty lines, not one a run
    bar = tqdm(total=len(jobs), desc=label, unit="run", file=sys.stderr, mininterval=0,
               miniters=max(1, len(jobs) // 20), disable=not jobs)
    pool = ThreadPoolExecutor(max_workers=workers)
    futs = {}
    done = 0
    interrupted = False
    try:
        # One at a time, so an interrupt among the submissions still knows what was queued.
        for j in jobs:
            futs[pool.submit(run, kit, j)] = j
        for f in as_completed(futs):
            j = futs[f]
            try:
                results[j.name] = f.result()
                state = "ok"
            except AvocetError as e:
                errors.append(e)
                state = "FAILED"
            done += 1
            bar.update(1)
            if state != "ok":
                bar.write(f"  {label}: {j.name} {state}: {errors[-1]}", file=sys.stderr)
    except KeyboardInterrupt:
        interrupted = True
        pool.shutdown(wait=False, cancel_futures=True)
        ended = procs.end_all()
        # The counts are read once every worker has returned, not at the interrupt: a run
        # whose ngspice ended on its own just before it, or a job a worker had taken but
        # not yet started, is otherwise in no count. end_all has ended every ngspice and
        # refuses new ones, so a worker returns after a few looks; the interpreter would
        # join them at exit all the same. The count of looks only guards against a hang,
        # and a second Ctrl-C ends the wait (no traceback); what is left is then named.
        settle_looks = 1500    # looks, procs.POLL apart at most
        try:
            for _ in range(settle_looks):
                # done() alone: wait() never counts a future that shutdown cancelled as done
                pending = [f for f in futs if not f.done()]
                if not pending:
                    break
                wait(pending, timeout=procs.POLL)
        except KeyboardInterrupt:
            pass
        finished = stopped = 0
        for f in futs:
            if f.done() and not f.cancelled():
                if isinstance(f.exception(), KeyboardInterrupt):
                    stopped += 1     # its ngspice ended, or refused to start after end_all
                else:
                    finished += 1    # a result or a failed run: it ran to its end
        unsettled = sum(not f.done() for f in futs)
        # Of this batch's stopped jobs, as many as end_all ended ran; the rest a worker had
        # taken but end_all refused to start, so they count as cancelled, as those still in
        # the queue (the jobs never submitted too). end_all also ends tools that ran beside
        # this batch (another step of the same sign-off), so its count is capped at this
        # batch's: every job is counted once.
        ran = min(stopped, ended)
        cancelled = (len(jobs) - len(futs)) + sum(f.cancelled() for f in futs) + (stopped - ran)
        raise Interrupted(f"{label}: interrupted; {finished} of {len(jobs)} runs finished, "
                          f"{cancelled} queued cancelled, {ran} running ended"
                          + (f", {unsettled} still stopping" if unsettled else "")) from None
    finally:
        bar.close()
        # After an interrupt, no join here: the workers have returned (above) or the
        # interpreter joins them on exit; a second Ctrl-C during a join would end in a
        # traceback.
        if not interrupted:
            pool.shutdown(wait=True)
    if errors:
        raise AvocetError("; ".join(str(e) for e in errors[:3]) +
                          (f" (+{len(errors) - 3} more)" if len(errors) > 3 else ""))
    return results
