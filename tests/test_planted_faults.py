"""Planted faults: each must be caught by the check named for it."""
from __future__ import annotations

import pytest

from avocet import steps


def test_pair_ratio_one_to_one_fails_vr1_and_n_check(campaign):
    r = campaign["ratio"]
    assert r["vr1_check"]["pass"] is False
    assert all(not v["pass"] for v in r["nslope"].values())


def test_r1_shorted_in_layout_fails_lvs(campaign):
    assert campaign["faults"]["r1_short"].match is False


def test_net_opened_in_layout_fails_lvs(campaign):
    assert campaign["faults"]["net_open"].match is False


def test_net_shorted_in_layout_fails_lvs(campaign):
    assert campaign["faults"]["net_short"].match is False


def test_key_device_missized_fails_lvs(campaign):
    r = campaign["faults"]["missized"]
    assert r.match is False
    assert any("W" in m or "MP1" in m.upper() for m in r.mismatches), r.mismatches


def test_cut_spacing_fails_drc(campaign):
    r = campaign["faults"]["cut_spacing"]
    # the cut space itself, and nothing that the extra cut's metal could have drawn
    assert r.passed is False and r.count >= 1
    assert set(r.rules) == {"V1.b"}, r.rules


def test_gap_in_guard_ring_fails_ring_check(campaign):
    assert campaign["faults"]["ring_gap"].ok is False


# each matching fault breaks the terms named of one group; every other group and term still
# passes (R1's longer strip also pulls R1's area-weighted centroid 0.77 um off R2's)
MATCHING_FAULTS = {"unit_off_centroid": ("core_pair", ["centroid_ok"]),
                   "finger_w_split": ("core_pair", ["size_ok"]),
                   "r1_strips_unequal": ("r1_r2", ["centroid_ok", "size_ok"]),
                   "dummy_removed": ("core_pair", ["dummies_ok"])}


@pytest.mark.parametrize("fault", sorted(MATCHING_FAULTS))
def test_matching_fault_fails_only_its_group_and_terms(campaign, fault):
    group, failing = MATCHING_FAULTS[fault]
    res = {g.name: g for g in campaign["faults"][fault]}
    assert [n for n, g in res.items() if not g.ok] == [group], {n: g.reason for n, g in res.items()}
    bad = res[group]
    terms = ("centroid_ok", "size_ok", "dummies_ok", "orientation_ok")
    assert [t for t in terms if not getattr(bad, t)] == failing, bad.reason


def test_matching_fault_figures(campaign):
    """The figures the matching check reports for the planted faults, against hand geometry."""
    f = {k: {g.name: g for g in v} for k, v in campaign["faults"].items() if k in MATCHING_FAULTS}
    # one of MP1's eight units moved 0.8 um: its centroid moves 0.1 um
    assert f["unit_off_centroid"]["core_pair"].centroid_offsets["MP2"] == pytest.approx(0.1, abs=1e-6)
    # fingers of 7.8 and 8.2 um in one unit: W spread 0.4 um, L untouched
    g = f["finger_w_split"]["core_pair"]
    assert g.w_spread == pytest.approx(0.4, abs=1e-6) and g.l_spread == 0
    # R1 strips of 165 and 135 um: l spread 30 um
    assert f["r1_strips_unequal"]["r1_r2"].l_spread == pytest.approx(30, abs=1e-6)
    assert f["dummy_removed"]["core_pair"].dummy_low is None


def test_signoff_problems_flag_failed_steps(tmp_path, monkeypatch):
    """The gate that turns sign-off results into CI failures, one failed step at a time."""
    from avocet import planted, project
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    good = {"drc": {"passed": True, "count": 0}, "lvs": {"match": True}, "guard_ring": {"ok": True},
            "matching": {"core_pair": {"ok": True, "reason": "ok"}}, "extracted": {},
            "faults": {f: {"check": c, "caught": True, "detail": ""} for f, c in planted.defined(b).items()}}
    for k, v in good.items():
        b.save(k, v)
    assert steps.signoff_problems(b) == []
    for key, bad, word in [("drc", {"passed": False, "count": 1, "rules": {"M1.b": 1}}, "DRC"),
                           ("lvs", {"match": False, "mismatches": ["net x"]}, "LVS"),
                           ("guard_ring", {"ok": False, "reason": "open"}, "guard ring"),
                           ("matching", {"core_pair": {"ok": False, "reason": "centroid"}}, "matching"),
                           ("faults", {f: v for f, v in good["faults"].items() if f != "net_short"},
                            "planted faults not run: net_short")]:
        b.save(key, bad)
        assert any(word in p for p in steps.signoff_problems(b))
        b.save(key, good[key])


def test_finger_count_is_compared(campaign, tmp_path):
    """The kit deck ignores ng; the LVS step compares drawn gate fingers with it, both ways."""
    from avocet.signoff.lvs import finger_mismatches
    b = campaign["block"]
    lvsdb = b.build / "lvs" / "tsense_fe.lvsdb"
    good = b.build / "netlist" / "tsense_fe_lvs.spice"
    assert finger_mismatches(lvsdb, good) == []
    for wrong in ("ng=15", "ng=17"):
        bad = tmp_path / f"{wrong}.spice"
        bad.write_text(good.read_text().replace("w=128u l=4u ng=16", f"w=128u l=4u {wrong}"))
        assert finger_mismatches(lvsdb, bad) == [f"device MMP1: {wrong} in the schematic, 16 gate fingers drawn"]


def test_every_fault_a_block_defines_is_planted_and_saved(tmp_path, monkeypatch):
    """planted.run_all, as `make` runs it: each fault through its own check, every outcome saved; one
    fault its check misses (the DRC deck clean on the via-spacing layout) is the one the gate names."""
    from types import SimpleNamespace as NS
    from avocet import planted, project
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    checks = planted.layout_faults(b)
    caught = {"lvs": NS(match=False, mismatches=["net VS1: in schematic only"]),
              "drc": NS(passed=False, rules={"V1.b": 1}), "guard_ring": NS(ok=False, reason="open"),
              "matching": [NS(name="core_pair", ok=False, reason="centroid")]}

    def fake_layout_fault(kit, block, root, fault, lvs_nl, check):
        assert check == checks[fault]
        if fault == "cut_spacing":
            return NS(passed=True, rules={})
        return caught[check]

    monkeypatch.setattr(planted, "run_layout_fault", fake_layout_fault)
    monkeypatch.setattr(planted, "run_bench_faults", lambda kit, block, root: {
        "pair_ratio_1to1": {"check": "V_R1 range + n check", "caught": True, "detail": "V_R1 12.6 mV"}})
    monkeypatch.setattr(steps, "netlists", lambda kit, block, schematic=None, out=None: (None, None))
    out = planted.run_all(None, b, workers=2)
    assert set(out) == set(planted.defined(b)) == set(checks) | {"pair_ratio_1to1"}
    assert b.results()["faults"] == out
    assert [f for f, r in out.items() if not r["caught"]] == ["cut_spacing"]
    assert out["cut_spacing"]["check"] == "drc" and out["net_short"]["check"] == "lvs"
    assert [p for p in steps.signoff_problems(b) if "planted" in p] == [
        "tsense_fe: planted fault cut_spacing not caught by drc"]
