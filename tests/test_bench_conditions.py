"""The decks the benches render use exactly the spec table's corners, supplies, temperatures,
ramp, limits, seeds, Monte Carlo populations and the kit's corner-RC pairing."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from avocet import project
from avocet.kits import get_kit


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    kit = get_kit("ihp-sg13g2")
    b = project.block("tsense_fe")
    spec = b.spec
    tmp = tmp_path_factory.mktemp("plan")
    dut = tmp / "dut.spice"
    dut.write_text(".subckt tsense_fe VDD VSS VI VS1 VDACS_H\nXMP2 vg vg VDD VDD sg13_lv_pmos w=32u l=4u ng=4 m=1\n.ends\n")
    flow = b.module("flow")
    jobs = flow.plan(kit, spec, dut, tmp, spec.conditions["mc_samples_ci"], spec.conditions["corners"])
    return kit, spec, {j.name: Path(j.deck).read_text() for j in jobs}


def _libs(text):
    return re.findall(r"^\.lib \S+/(corner\w+|joint_mc)\.lib (\S+)$", text, re.M)


def test_every_deck_loads_each_corner_library_once(decks):
    kit, spec, d = decks
    for name, text in d.items():
        libs = _libs(text)
        want = ["joint_mc"] * 3 if name.startswith("mc_joint") else ["cornerMOSlv", "cornerRES", "cornerCAP"]
        assert [l[0] for l in libs] == want, name
        assert [l[1].split("_")[0] for l in libs] == ["mos", "res", "cap"], name
        assert ".spiceinit" not in text  # copied beside the deck, not included


def _dc_corner(name):
    return re.fullmatch(r"dc_(\w+?)_\d\.\d\dV", name).group(1)


def test_corner_sets_are_the_spec_corners(decks):
    kit, spec, d = decks
    used = {_dc_corner(n) for n in d if n.startswith("dc_")}
    assert used == set(spec.conditions["corners"]) == {"tt", "ff_wcs", "ss_bcs"}
    for cn in used:
        c = kit.corner(cn)
        assert _libs(d[f"dc_{cn}_1.20V"]) == [("cornerMOSlv", c.mos), ("cornerRES", c.res), ("cornerCAP", c.cap)]
    # the CI picks are what the full run found worst: ff_wcs the supply shift and margin, ss_bcs start-up
    assert (kit.corner("ff_wcs").mos, kit.corner("ff_wcs").res) == ("mos_ff", "res_wcs")
    assert (kit.corner("ss_bcs").mos, kit.corner("ss_bcs").res) == ("mos_ss", "res_bcs")


def test_full_mode_crosses_every_mos_corner_with_every_res_corner():
    """5 MOS x 3 RES sections, each once, each named for its pair; CI's corners are among them."""
    kit = get_kit("ihp-sg13g2")
    spec = project.block("tsense_fe").spec
    full = spec.conditions["corners_full"]
    pairs = [(kit.corner(cn).mos, kit.corner(cn).res) for cn in full]
    want = {(f"mos_{m}", f"res_{r}") for m in ("tt", "ff", "ss", "sf", "fs") for r in ("typ", "bcs", "wcs")}
    assert len(pairs) == len(set(pairs)) == 15 and set(pairs) == want
    for cn in full:
        c = kit.corner(cn)
        assert c.cap == "cap_" + c.res.split("_")[1]        # CAP follows RES
    assert set(spec.conditions["corners"]) <= set(full)
    assert set(spec.checks["nslope"]["corners"]) <= set(spec.conditions["corners"])


def test_supplies_and_temperatures(decks):
    kit, spec, d = decks
    c = spec.conditions
    vdds = sorted({float(re.search(r"^Vdd vdd 0 (\S+)$", t, re.M).group(1))
                   for n, t in d.items() if n.startswith("dc_")})
    assert vdds == [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]] == [1.08, 1.2, 1.32]
    for n, t in d.items():
        if n.startswith(("dc_", "mc_")):
            assert re.search(rf"^dc temp {c['temp_range'][0]} {c['temp_range'][1]} {c['temp_step']}$", t, re.M), n
    starts = {int(re.search(r"^\.temp (\S+)$", t, re.M).group(1)) for n, t in d.items() if n.startswith("startup")}
    assert sorted(starts) == c["startup_temps"] == [-20, 27, 80]


def test_startup_ramp_and_window_follow_the_spec(decks):
    kit, spec, d = decks
    t = d["startup_tt_27C"]
    assert f"PWL(0 0 {spec.conditions['startup_ramp']} {spec.conditions['vdd']})" in t
    tstop = float(re.search(r"^tran \S+ (\S+)", t, re.M).group(1))
    assert tstop == pytest.approx(3 * spec.row("startup").limit)  # window 3x the limit: a miss is seen


@pytest.mark.parametrize("pop, seed_key, libs", [
    ("local", "mc_seed", [("cornerMOSlv", "mos_tt_mismatch"), ("cornerRES", "res_typ_mismatch"),
                          ("cornerCAP", "cap_typ_mismatch")]),
    ("global", "mc_seed_global", [("cornerMOSlv", "mos_tt_stat"), ("cornerRES", "res_typ_stat"),
                                  ("cornerCAP", "cap_typ_stat")]),
    ("joint", "mc_seed_joint", [("joint_mc", "mos_tt_joint"), ("joint_mc", "res_typ_joint"),
                                ("joint_mc", "cap_typ_joint")]),
])
def test_monte_carlo_populations_seeds_and_count(decks, pop, seed_key, libs):
    kit, spec, d = decks
    mc = sorted(n for n in d if n.startswith(f"mc_{pop}_"))
    assert len(mc) == spec.conditions["mc_samples_ci"] == 40
    seeds = [int(re.search(r"^\.option seed=(\d+)$", d[n], re.M).group(1)) for n in mc]
    assert seeds == list(range(spec.conditions[seed_key], spec.conditions[seed_key] + 40))
    for n in mc:
        assert _libs(d[n]) == libs, n
        # the seed is set before the models are read: their gauss()/agauss() draw at parse time
        assert d[n].index(".option seed=") < d[n].index(".lib ")


def test_populations_draw_apart():
    """Global, local and joint seeds never overlap: three independent populations."""
    c = project.block("tsense_fe").spec.conditions
    n = c["mc_samples_full"]
    ranges = [set(range(c[k], c[k] + n)) for k in ("mc_seed", "mc_seed_global", "mc_seed_joint")]
    assert not (ranges[0] & ranges[1] or ranges[0] & ranges[2] or ranges[1] & ranges[2])


def test_one_thread_per_run(decks):
    for n, t in decks[2].items():
        assert "set num_threads=1" in t, n


def test_nslope_bench_uses_the_pair_device_and_check_temperature(decks):
    kit, spec, d = decks
    chk = spec.checks["nslope"]
    for cn in chk["corners"]:
        t = d[f"nslope_{cn}"]
        assert "XM1 g g s s sg13_lv_pmos w=32u l=4u ng=4 m=1" in t
        assert re.search(rf"^\.temp {chk['temp']}$", t, re.M)


def test_rc_corners_match_the_kit(decks):
    kit, spec, d = decks
    # the kit has one typical interconnect stack: every corner set pairs with it
    assert list(kit.rc_corners) == spec.conditions["rc_corners"] == ["typical"]
