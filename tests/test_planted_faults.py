"""Planted faults: each must be caught by the check named for it."""
from __future__ import annotations

import re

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
    """planted.run_all, as `make` runs it: each fault file through its own check, every outcome saved
    with the file it applied; one fault its check misses (the DRC deck clean on the via-spacing
    layout) is the one the gate names, and a reference-netlist damage counts only while the design's
    own checks pass."""
    from types import SimpleNamespace as NS
    from avocet import faults, planted, project
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    listed = {f.name: f for f in faults.listed(b.name)}
    caught = {"lvs": NS(match=False, mismatches=["net VS1: in schematic only"]),
              "lvs_alone": NS(match=False, mismatches=["device MMP2: W 16 vs 16.005"]),
              "drc": NS(passed=False, rules={"V1.b": 1}), "guard_ring": NS(ok=False, reason="open"),
              "matching": [NS(name="core_pair", ok=False, reason="centroid")]}
    design = {"drc": NS(passed=True, rules={}), "guard_ring": NS(ok=True, reason="closed"),
              "matching": [NS(name="core_pair", ok=True, reason="ok")]}

    def fake_layout_fault(kit, block, root, f, lvs_nl, design_gds):
        assert f == listed[f.name] and design_gds == "design.gds"
        if f.name == "cut_spacing":
            return NS(passed=True, rules={})
        return caught[f.check]

    monkeypatch.setattr(planted, "run_layout_fault", fake_layout_fault)
    monkeypatch.setattr(planted, "run_check", lambda kit, block, check, gds, nl, d: design[check])
    monkeypatch.setattr(planted, "run_bench_faults", lambda kit, block, root: {
        "pair_ratio_1to1": {"check": "V_R1 range + n check", "caught": True, "detail": "V_R1 12.6 mV"}})
    monkeypatch.setattr(steps, "netlists", lambda kit, block, schematic=None, out=None: (None, None))
    monkeypatch.setattr(steps, "build_layout", lambda kit, block, out=None, script=None: "design.gds")
    out = planted.run_all(None, b, workers=2)
    assert set(out) == set(planted.defined(b)) == set(listed)
    assert b.results()["faults"] == out
    assert [f for f, r in out.items() if not r["caught"]] == ["cut_spacing"]
    assert out["cut_spacing"]["check"] == "drc" and out["net_short"]["check"] == "lvs"
    assert out["lvs_w_step"]["check"] == "lvs_alone" and out["lvs_w_step"]["caught"]
    assert out["net_short"]["patch"] == "tests/cases/faults/tsense_fe/net_short.patch"
    assert out["ring_gap"]["patch"] == "tests/cases/faults/tsense_fe/ring_gap.py"
    assert [p for p in steps.signoff_problems(b) if "planted" in p] == [
        "tsense_fe: planted fault cut_spacing not caught by drc"]
    # the design's own GDS failing a check too: the reference-netlist damages are no longer LVS's alone
    design["guard_ring"] = NS(ok=False, reason="open at x=3")
    out = planted.run_all(None, b, workers=2)
    alone = [f for f, x in listed.items() if x.check == "lvs_alone"]
    assert alone and all(not out[f]["caught"] and "guard_ring fails too: open at x=3" in out[f]["detail"]
                         for f in alone)


@pytest.mark.parametrize("lvs_match,failing,caught", [(False, None, True), (True, None, False),
                                                      (False, "drc", False), (False, "guard_ring", False),
                                                      (False, "matching", False), (True, "drc", False)])
def test_lvs_alone_needs_lvs_to_fail_and_each_design_check_to_pass(lvs_match, failing, caught):
    """Each term of the verdict alone: LVS must fail, and each of DRC, rings and matching, failing by
    itself while the others pass, takes the catch away."""
    from types import SimpleNamespace as NS
    from avocet import planted
    design = {c: {"caught": c == failing, "detail": f"{c} says no"} for c in planted.DESIGN_CHECKS}
    r = planted.outcome_alone(NS(match=lvs_match, mismatches=["device MMP2: W 16 vs 16.005 um"]), design)
    assert r["caught"] is caught and r["check"] == "lvs_alone"
    if failing:
        assert f"{failing} fails too: {failing} says no" in r["detail"]


# ---------------------------------------------------------------- LVS alone: the reference-netlist damages

LVS_ALONE = ("lvs_w_step", "lvs_l_step", "lvs_port_swap")


def test_the_design_gds_passes_drc_rings_and_matching(campaign):
    """The half of 'LVS alone' that the design's own GDS must pass, run once beside the damages."""
    d = campaign["design"]
    assert d["drc"].passed and d["drc"].count == 0
    assert d["guard_ring"].ok
    assert all(g.ok for g in d["matching"])


@pytest.mark.parametrize("fault", LVS_ALONE)
def test_reference_netlist_damage_fails_lvs_alone(campaign, fault):
    r = campaign["faults"][fault]
    assert r.match is False, fault
    saved = campaign["results"]["faults"][fault]
    assert saved["check"] == "lvs_alone" and saved["caught"], saved


@pytest.mark.parametrize("fault,param", [("lvs_w_step", "W"), ("lvs_l_step", "L")])
def test_a_one_step_size_damage_prints_both_values(campaign, fault, param):
    """One 5 nm grid step: the mismatch line shows the two values apart, not '16 vs 16'."""
    lines = [m for m in campaign["faults"][fault].mismatches if f"{param} " in m and " vs " in m]
    assert lines, campaign["faults"][fault].mismatches
    a, b = re.search(rf"{param} ([0-9.e+-]+)\S* vs ([0-9.e+-]+)", lines[0]).groups()
    assert abs(abs(float(a) - float(b)) - 0.005) < 1e-9, lines[0]
