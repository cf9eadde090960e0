"""Planted faults: each must be caught by the check named for it."""
from __future__ import annotations

from avocet import steps


def test_pair_ratio_one_to_one_fails_vr1_and_n_check(campaign):
    r = campaign["ratio"]
    assert r["vr1_check"]["pass"] is False
    assert all(not v["pass"] for v in r["nslope"].values())


def test_r1_shorted_in_layout_fails_lvs(campaign):
    assert campaign["faults"]["r1_short"].match is False


def test_net_opened_in_layout_fails_lvs(campaign):
    assert campaign["faults"]["net_open"].match is False


def test_key_device_missized_fails_lvs(campaign):
    r = campaign["faults"]["missized"]
    assert r.match is False
    assert any("W" in m or "MP1" in m.upper() for m in r.mismatches), r.mismatches


def test_cut_spacing_fails_drc(campaign):
    r = campaign["faults"]["cut_spacing"]
    assert r.passed is False and r.count >= 1


def test_gap_in_guard_ring_fails_ring_check(campaign):
    assert campaign["faults"]["ring_gap"].ok is False


def test_signoff_problems_flag_failed_steps(tmp_path, monkeypatch):
    """The gate that turns sign-off results into CI failures, one failed step at a time."""
    from avocet import project
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    good = {"drc": {"passed": True, "count": 0}, "lvs": {"match": True}, "guard_ring": {"ok": True},
            "extracted": {}}
    for k, v in good.items():
        b.save(k, v)
    assert steps.signoff_problems(b) == []
    for key, bad, word in [("drc", {"passed": False, "count": 1, "rules": {"M1.b": 1}}, "DRC"),
                           ("lvs", {"match": False, "mismatches": ["net x"]}, "LVS"),
                           ("guard_ring", {"ok": False, "reason": "open"}, "guard ring")]:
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
