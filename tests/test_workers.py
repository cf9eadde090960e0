"""How many ngspice runs go in parallel: the CPUs we may use, or AVOCET_JOBS.

An empty AVOCET_JOBS counts as unset (`AVOCET_JOBS= make` gives the default back);
anything else that is not a whole number >= 1 is one clear error naming it."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from avocet import ngspice, procs
from avocet.errors import AvocetError
from avocet.kits import get_kit


@pytest.fixture(scope="module")
def kit():
    return get_kit("ihp-sg13g2")


def test_default_is_the_cpus_we_may_use(monkeypatch):
    monkeypatch.delenv("AVOCET_JOBS", raising=False)
    assert procs.default_workers() == len(os.sched_getaffinity(0))


def test_empty_counts_as_unset(monkeypatch):
    monkeypatch.setenv("AVOCET_JOBS", "")
    assert procs.default_workers() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("take", [1, 2])
def test_taskset_gives_the_cpus_we_may_use(take):
    # Pinned to fewer CPUs than the machine has, cpu_count() and affinity differ, so a
    # return to cpu_count() fails here (the smallest machine has 2 CPUs: take=1 always bites).
    mine = sorted(os.sched_getaffinity(0))
    cpus = mine[:min(take, len(mine) - 1)]
    assert cpus and len(cpus) < (os.cpu_count() or 0), f"machine has {os.cpu_count()} CPUs"
    env = {k: v for k, v in os.environ.items() if k != "AVOCET_JOBS"}
    out = subprocess.run(["taskset", "-c", ",".join(map(str, cpus)), sys.executable, "-c",
                          "from avocet.procs import default_workers; print(default_workers())"],
                         env=env, capture_output=True, text=True, check=True).stdout
    assert out.strip() == str(len(cpus))


def test_avocet_jobs_wins(monkeypatch):
    monkeypatch.setenv("AVOCET_JOBS", "3")
    assert procs.default_workers() == 3


@pytest.mark.parametrize("bad", ["two", "-3", "0", "2.5", "3x", "+"])
def test_bad_avocet_jobs_is_one_clear_error(monkeypatch, bad):
    monkeypatch.setenv("AVOCET_JOBS", bad)
    with pytest.raises(AvocetError) as e:
        procs.default_workers()
    assert str(e.value) == f"AVOCET_JOBS must be a whole number of parallel runs >= 1, not {bad!r}"


def _trivial_jobs(tmp_path, n):
    jobs = []
    for i in range(n):
        d = tmp_path / f"op{i}"
        d.mkdir()
        (d / "op.sp").write_text("* op\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n"
                                 "print v(a) > op.txt\n.endc\n.end\n")
        jobs.append(ngspice.Job(f"op{i}", d / "op.sp", ["op.txt"]))
    return jobs


@pytest.fixture
def pool_sizes(monkeypatch):
    sizes = []

    class Recording(ngspice.ThreadPoolExecutor):
        def __init__(self, max_workers=None, *a, **kw):
            sizes.append(max_workers)
            super().__init__(max_workers, *a, **kw)

    monkeypatch.setattr(ngspice, "ThreadPoolExecutor", Recording)
    return sizes


@pytest.mark.parametrize("jobs_env,n_jobs", [
    ("2", 3),     # AVOCET_JOBS caps the pool
    ("8", 3),     # never more workers than runs
    (None, 3),    # the CPUs we may use
])
def test_run_many_pool_size(kit, tmp_path, monkeypatch, pool_sizes, jobs_env, n_jobs):
    if jobs_env is None:
        monkeypatch.delenv("AVOCET_JOBS", raising=False)
        expect = min(n_jobs, len(os.sched_getaffinity(0)))
    else:
        monkeypatch.setenv("AVOCET_JOBS", jobs_env)
        expect = min(n_jobs, int(jobs_env))
    results = ngspice.run_many(kit, _trivial_jobs(tmp_path, n_jobs))
    assert len(results) == n_jobs
    assert pool_sizes == [expect]


def test_run_many_checks_avocet_jobs_before_running(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_JOBS", "two")
    jobs = _trivial_jobs(tmp_path, 2)
    with pytest.raises(AvocetError, match="AVOCET_JOBS .* not 'two'"):
        ngspice.run_many(kit, jobs)
    assert not any((j.deck.parent / "op.txt").exists() for j in jobs)


def test_a_stalled_run_falls_back_and_says_which_deck_ran(tmp_path, monkeypatch):
    """A convergence stall moves on to the job's next deck (a fixed count of them); any other
    failure, and a stall of the last deck, is the error itself."""
    decks = [tmp_path / f"d{k}.spice" for k in range(3)]
    tried = []

    def fake(kit, deck, outputs, stall=(0, 1)):
        tried.append(deck.name)
        if decks.index(deck) in stall:
            raise AvocetError("ngspice: did not converge: timestep too small", deck)
        return tmp_path / "log"
    monkeypatch.setattr(ngspice, "_run_deck", fake)
    job = ngspice.Job("j", decks[0], [], fallbacks=decks[1:])
    r = ngspice.run(None, job)
    assert r.attempt == 2 and tried == ["d0.spice", "d1.spice", "d2.spice"]
    tried.clear()
    monkeypatch.setattr(ngspice, "_run_deck", lambda kit, deck, outputs: fake(kit, deck, outputs, stall=(0, 1, 2)))
    with pytest.raises(AvocetError, match="did not converge") as e:
        ngspice.run(None, job)
    assert "d2.spice" in str(e.value)
    tried.clear()

    def missing(kit, deck, outputs):
        tried.append(deck.name)
        raise AvocetError("ngspice: missing model file x.lib", deck)
    monkeypatch.setattr(ngspice, "_run_deck", missing)
    with pytest.raises(AvocetError, match="missing model"):
        ngspice.run(None, job)
    assert tried == ["d0.spice"]
