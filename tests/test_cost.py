"""The cost ledger (avocet.cost): each tool run's own CPU and wall seconds, grouped by the folder it
ran in into block sign-offs, planted-fault sets and the rest; and `avocet cost`, which prints them."""
from __future__ import annotations

import json
import os
import threading

import pytest

from avocet import cli, cost, procs
from avocet.errors import AvocetError, Interrupted
from avocet.signoff._proc import run_logged

from sandbox import STOP_LOOKS, looks_until

# a shell loop that keeps one core busy for a moment (a count, not a time)
BUSY = "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"


@pytest.fixture
def ledger(tmp_path, monkeypatch):
    """A ledger of this test's own, in a build root of its own."""
    build = tmp_path / "build"
    path = build / "cost.jsonl"
    monkeypatch.setenv("AVOCET_COST_LEDGER", str(path))
    return path


def _line(d, start, end, user, sys_=0.0, tool="ngspice") -> str:
    return json.dumps({"tool": tool, "dir": str(d), "start": start, "end": end, "user": user, "sys": sys_})


def _planted(build, tmp):
    return [_line(build / "tsense_fe" / "faults" / "r1_short", 10, 40, 20, 1),
            _line(build / "tsense_fe" / "sim" / "tt_27", 5, 25, 15, 0.5),
            _line(build / "tsense_fe" / "faults" / "net_open" / "lvs", 30, 50, 12, 0),
            _line(build / "dsm1" / "sim" / "ss", 0, 8, 7, 0),
            _line(tmp / "pytest-7" / "test_x0" / "run", 100, 101, 0.5, 0.25),
            _line(build, 3, 4, 1, 0)]      # the build root itself is no block's


@pytest.mark.parametrize("order", ["as run", "reversed"])
def test_runs_are_grouped_by_their_folder(ledger, tmp_path, order):
    lines = _planted(ledger.parent, tmp_path)
    ledger.parent.mkdir(parents=True)
    ledger.write_text("\n".join(lines if order == "as run" else lines[::-1]) + "\n")
    runs = cost.read(ledger)
    got = {g.name: (g.runs, round(g.cpu, 3), round(g.wall, 3)) for g in cost.groups(runs, ledger.parent)}
    assert got == {"dsm1 sign-off": (1, 7.0, 8.0),
                   "tsense_fe sign-off": (1, 15.5, 20.0),
                   "tsense_fe planted faults": (2, 33.0, 40.0),
                   "other tests' tool runs": (2, 1.75, 98.0)}
    # each block's sign-off, then its planted faults; the rest last
    assert [g.name for g in cost.groups(runs, ledger.parent)] == [
        "dsm1 sign-off", "tsense_fe sign-off", "tsense_fe planted faults", "other tests' tool runs"]
    t = cost.total(runs)
    assert (t.runs, t.cpu, t.wall) == (6, 57.25, 101.0)


def test_the_wall_span_of_overlapping_runs(ledger):
    """Runs in parallel: the group's wall seconds run from the first start to the last end."""
    b = ledger.parent / "otp16" / "sim"
    runs = [cost.Run(b / "a", 0.0, 10.0, 9.0), cost.Run(b / "b", 2.0, 6.0, 4.0),
            cost.Run(b / "c", 5.0, 14.0, 9.0), cost.Run(b / "d", 1.0, 3.0, 2.0)]
    (g,) = cost.groups(runs, ledger.parent)
    assert (g.name, g.runs, g.cpu, g.wall) == ("otp16 sign-off", 4, 24.0, 14.0)


def test_the_table_has_each_group_and_a_total(ledger, tmp_path, capsys):
    ledger.parent.mkdir(parents=True)
    ledger.write_text("\n".join(_planted(ledger.parent, tmp_path)) + "\n")
    assert cli.main(["cost"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["group", "tool", "runs", "CPU", "s", "wall", "s"]
    rows = {name: nums for name, *nums in (l.rsplit(None, 3) for l in out[2:] if not l.startswith("-"))}
    assert rows["tsense_fe planted faults"] == ["2", "33.0", "40.0"]
    assert rows["other tests' tool runs"] == ["2", "1.8", "98.0"]
    assert rows["total"] == ["6", "57.2", "101.0"]


def test_a_real_run_records_its_own_cpu(ledger, tmp_path):
    """Through procs.run, as every tool run goes: one line, in the folder it ran in, CPU > 0."""
    run_dir = tmp_path / "build" / "tsense_fe" / "sim" / "tt"
    run_dir.mkdir(parents=True)
    assert procs.run(["sh", "-c", BUSY], cwd=run_dir).returncode == 0
    (r,) = cost.read(ledger)
    assert r.dir == run_dir.resolve()
    assert r.cpu > 0 and r.end > r.start
    (g,) = cost.groups([r], ledger.parent)
    assert g.name == "tsense_fe sign-off"


def test_a_grandchild_counts(ledger, tmp_path):
    """The CPU of a child's child (klayout under a kit runner's python) is the run's: the shell
    itself only waits. `; true` keeps the outer shell from exec-ing the inner one."""
    assert procs.run(["sh", "-c", BUSY], cwd=tmp_path).returncode == 0
    assert procs.run(["sh", "-c", f"sh -c '{BUSY}'; true"], cwd=tmp_path).returncode == 0
    alone, nested = cost.read(ledger)
    assert nested.cpu > 0.5 * alone.cpu > 0, (alone.cpu, nested.cpu)


def test_a_logged_run_without_cwd_counts_to_its_logs_folder(ledger, tmp_path):
    """The kit's DRC and LVS runners run in our folder; their cost is their run folder's."""
    log = tmp_path / "build" / "tsense_fe" / "faults" / "via_short" / "drc.log"
    code, _ = run_logged(["true"], log, dict(os.environ))
    assert code == 0
    (r,) = cost.read(ledger)
    assert r.dir == log.parent.resolve()
    assert cost.group_of(r.dir, ledger.parent.resolve()) == "tsense_fe planted faults"


def test_an_interrupted_run_still_counts(ledger, tmp_path):
    """end_all ends a tool in a worker thread; the seconds it ran are still in the ledger."""
    outcome = {}

    def worker():
        try:
            run_logged(["sleep", "30"], tmp_path / "lvs" / "lvs.log", dict(os.environ))
        except BaseException as e:  # noqa: BLE001 - the test inspects what came out
            outcome["error"] = e

    t = threading.Thread(target=worker)
    t.start()
    try:
        assert looks_until(procs.running, 500) is not None
        assert procs.end_all() == 1
        assert looks_until(lambda: not t.is_alive(), STOP_LOOKS) is not None
    finally:
        procs.reset()
    assert isinstance(outcome.get("error"), Interrupted), outcome
    (r,) = cost.read(ledger)
    assert r.dir == (tmp_path / "lvs").resolve()
    assert json.loads(ledger.read_text())["code"] == -15


@pytest.mark.parametrize("bad,cause", [
    ('{"tool": "ngspice", "dir": "/x", "sta', "is not one JSON record"),
    ('{"tool": "ngspice", "dir": "/x", "start": 1, "end": 2, "user": "a lot", "sys": 0}', "'user' must be a number"),
    ('{"tool": "ngspice", "start": 1, "end": 2, "user": 1, "sys": 0}', "names no run folder"),
    ('{"tool": "ngspice", "dir": "/x", "start": 5, "end": 2, "user": 1, "sys": 0}', "ends (2) before it starts (5)"),
    ("", "is not one JSON record"),
])
def test_a_garbled_line_is_one_error_naming_file_and_line(ledger, tmp_path, capsys, bad, cause):
    good = _planted(ledger.parent, tmp_path)
    ledger.parent.mkdir(parents=True)
    ledger.write_text("\n".join(good[:2] + [bad] + good[2:]) + "\n")
    with pytest.raises(AvocetError) as e:
        cost.read(ledger)
    assert str(e.value).startswith(f"{ledger}:3: cost ledger line") and cause in str(e.value)
    assert cli.main(["cost"]) == 2
    err = capsys.readouterr().err
    assert err.splitlines() == [f"avocet: error: {e.value}"], err


def test_no_ledger_is_an_error_not_an_empty_table(ledger, capsys):
    assert cli.main(["cost"]) == 2
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [f"avocet: error: {ledger}: no cost ledger: no tool run was recorded "
                                         "since it was last removed (run a step, a sign-off or the tests first)"]
    assert captured.out == ""


def test_a_ledger_that_cannot_be_written_costs_a_warning_not_the_run(tmp_path, monkeypatch, capsys):
    """Accounting never fails a tool run: the step itself says what is wrong with its folder."""
    blocker = tmp_path / "file"
    blocker.write_text("")
    monkeypatch.setenv("AVOCET_COST_LEDGER", str(blocker / "cost.jsonl"))   # under a file: cannot be made
    monkeypatch.setattr(cost, "_warned", False)
    assert procs.run(["true"], cwd=tmp_path).returncode == 0
    assert procs.run(["true"], cwd=tmp_path).returncode == 0
    err = capsys.readouterr().err
    assert err.count("cost ledger") == 1 and "not written" in err
