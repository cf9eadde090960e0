"""No bench runs twice in a CI campaign: every deck that ngspice ran (a log beside it) is unlike every
other, its own run folder's path aside, so a run that several rows or tests read is run once and read
by all of them. A retry of a stalled run is another deck (its time-step settings differ)."""
from __future__ import annotations

import hashlib
from collections import defaultdict

from avocet import project


def _ran_decks(block) -> dict:
    """{deck text with its folder's path taken out: [deck paths]} of every deck ngspice ran."""
    out = defaultdict(list)
    for log in block.build.rglob("*.log"):
        deck = log.with_suffix(".spice")
        if not deck.is_file():
            continue
        text = deck.read_text().replace(str(deck.parent), "<run>")
        out[hashlib.sha256(text.encode()).hexdigest()].append(deck)
    return out


def test_campaign_no_deck_ran_twice(campaign):
    for name in ("tsense_fe", "dsm1", "otp16"):
        runs = _ran_decks(project.block(name))
        assert len(runs) > 20, name
        twice = [sorted(str(p.relative_to(project.build_root())) for p in v) for v in runs.values() if len(v) > 1]
        assert not twice, f"{name}: the same deck ran in {twice[:3]}"


def test_the_check_finds_a_deck_run_twice(tmp_path, monkeypatch):
    """Two folders holding the same deck (each with its own path in it) and a log: found, once."""
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("otp16")
    for k, name in enumerate(("a", "b", "c")):
        d = b.build / "sim" / name
        d.mkdir(parents=True)
        body = f"* deck in {d}\n.include {d}/x.spice\n" + ("R1 1 0 1k\n" if name != "c" else "R1 1 0 2k\n")
        (d / "read.spice").write_text(body)
        (d / "read.log").write_text("")
    runs = _ran_decks(b)
    assert sorted(len(v) for v in runs.values()) == [1, 2]


def test_tsense_fe_faults_read_the_sign_off_s_sweeps(kit, tmp_path):
    """With the sign-off's n-slope sweeps given, the fault's plan holds no sweep of its own; without
    them it sweeps the pair device itself."""
    b = project.block("tsense_fe")
    flow, c = b.module("flow"), b.spec.conditions
    from avocet import steps
    nl, _ = steps.netlists(kit, b, out=tmp_path / "nl")
    own = {j.name for j in flow.plan(kit, b.spec, nl, tmp_path / "a", 0, c["corners"])}
    read = {j.name for j in flow.plan(kit, b.spec, nl, tmp_path / "b", 0, c["corners"], sweeps=tmp_path / "signoff")}
    sweeps = {f"nslope_{cn}" for cn in b.spec.checks["nslope"]["corners"] if cn in c["corners"]}
    assert sweeps and sweeps <= own and not sweeps & read and own - sweeps == read


def test_otp16_faults_read_the_sign_off_s_link_and_reference(kit, tmp_path, monkeypatch):
    """The faults' link and reference come from the sign-off's res_tt when it ran: no res run of
    their own; every fault still runs its reads and search on its own slice."""
    from avocet import faults, ngspice, steps
    b = project.block("otp16")
    flow = b.module("flow")
    nl, _ = steps.netlists(kit, b, out=tmp_path / "nl")
    ran = []
    monkeypatch.setattr(ngspice, "run_many", lambda kit, jobs, **kw: ran.extend(j.name for j in jobs))
    monkeypatch.setattr(flow, "read_res", lambda run_dir, temp: (ran.append(f"read {run_dir}"),
                                                                  {"r_link": 45.0, "r_ref": 995.0})[1])
    monkeypatch.setattr(flow, "check_reads", lambda *a, **k: {"reads": [], "ok": True})
    monkeypatch.setattr(flow, "judge_fault", lambda *a, **k: {"caught": True})
    signoff = tmp_path / "signoff"
    (signoff / "res_tt").mkdir(parents=True)
    (signoff / "res_tt" / "res.raw").write_text("")
    duts = {f.name: faults.apply(f, nl, tmp_path / "nl" / f"{f.name}.spice") for f in faults.listed("otp16")}
    flow.run_faults(kit, b.spec, nl, duts, tmp_path / "f1", signoff_runs=signoff)
    assert "res_tt" not in ran and f"read {signoff.resolve() / 'res_tt'}" in ran
    assert {n for n in ran if not n.startswith("read ")} == {f"fault_{f}_{k}" for f in duts for k in ("rd", "trip")}
    ran.clear()
    flow.run_faults(kit, b.spec, nl, duts, tmp_path / "f2", signoff_runs=tmp_path / "nothing_ran_here")
    assert "res_tt" in ran
