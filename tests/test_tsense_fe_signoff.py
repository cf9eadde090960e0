"""tsense_fe from xschem to extracted re-simulation: every step ran on the real tools and passed."""
from __future__ import annotations

import numpy as np

from avocet import calibration, steps
from avocet.datasheet import write


def test_netlist_has_the_symbol_pins(campaign):
    b = campaign["block"]
    text = (b.build / "netlist" / "tsense_fe.spice").read_text()
    assert ".subckt tsense_fe VDD VSS VI VS1 VDACS_H" in text
    assert steps.symbol_pins(b) == ["VDD", "VSS", "VI", "VS1", "VDACS_H"]


def test_layout_dummies_are_netlisted_for_lvs_only(campaign):
    """The dummies (every terminal on one net) are in the LVS netlist for the deck to pair with
    the drawn ones, and out of the simulation netlist, where they would only add solver nodes."""
    b = campaign["block"]
    dummies = ("MDP1", "MDP2", "MDN1", "RDb", "RDt")
    sim = (b.build / "netlist" / "tsense_fe.spice").read_text().split()
    lvs = [l.split() for l in (b.build / "netlist" / "tsense_fe_lvs.spice").read_text().splitlines()]
    assert not any(t.endswith(d) for t in sim for d in dummies)
    for d in dummies:
        [line] = [f for f in lvs if f and f[0][1:] == d]
        nets = line[1:5] if line[0][0] == "M" else line[1:3]
        assert len(set(nets)) == 1, line


def test_figures_at_typical_and_two_extremes(campaign):
    res = campaign["results"]["schematic"]
    spec = campaign["block"].spec
    assert list(res["corners"]) == spec.conditions["corners"]
    assert "tt" in res["corners"] and len(res["corners"]) >= 3
    for c in res["corners"].values():
        assert 0.5e-6 < c["idd"] < 4e-6
        assert 0.039 < c["vr1"] < 0.054
        assert c["vi_tmin"] < c["vi"] < c["vi_tmax"]     # PTAT: rises with temperature


def test_vi_is_r2_over_r1_times_vr1(campaign):
    """V_I = (R2/R1) V_R1 with R2 = 2.5 R1 (five strips against two): an independent ratio check."""
    for c in campaign["results"]["schematic"]["corners"].values():
        assert abs(c["vi"] / c["vr1"] - 2.5) < 0.025


def test_supply_current_by_hand(campaign):
    """Seven branches of I = V_R1/R1 (core pair, V_I, VDACS_H, two cascode biases, regulation)
    plus the start-up pull-up: I_DD / (7 V_R1 / R1) within 10 %."""
    c = campaign["results"]["schematic"]["corners"]["tt"]
    r1 = 2 * (260.0 * 150e-6 / 0.506e-6 + 140.0)       # two rppd strips, sheet + heads
    assert abs(c["idd"] / (7 * c["vr1"] / r1) - 1) < 0.10


def test_independent_n_check(campaign):
    ns = campaign["results"]["schematic"]["nslope"]
    tol = campaign["block"].spec.checks["nslope"]["tolerance"]
    assert set(ns) == set(campaign["block"].spec.checks["nslope"]["corners"])
    for cn, r in ns.items():
        assert 1.1 < r["n"] < 1.5, cn
        assert abs(r["vr1_pred"] / r["vr1_sim"] - 1) <= tol, cn


def test_monte_carlo_is_the_fixed_seed_count(campaign):
    mc = campaign["results"]["schematic"]["mc"]
    c = campaign["block"].spec.conditions
    assert mc["samples"] == c["mc_samples_ci"] == 40 and mc["populations"]["local"]["seed0"] == c["mc_seed"]


def test_drc_clean(campaign):
    assert campaign["results"]["drc"] == {"count": 0, "rules": {}, "passed": True}


def test_lvs_match(campaign):
    assert campaign["results"]["lvs"]["match"] is True


def test_guard_ring(campaign):
    gr = campaign["results"]["guard_ring"]
    assert gr["ok"] is True
    # both rings: the p+ ring around the block, the n+ ring around the PMOS row
    assert set(gr["rings"]) == {"p+", "n+"} and all(r["ok"] and r["holes"] == 1 for r in gr["rings"].values())
    lay = campaign["block"].module("layout")
    n_pmos_active = sum(1 for _, slots in lay.P_WELLS for s in slots)
    assert gr["rings"]["n+"]["devices"] == n_pmos_active


def test_matching_groups_of_the_layout_script(campaign):
    """Every matched group the layout script names is measured and passes, with the figures
    the floorplan gives by construction: centroids coincide, one finger and one strip size."""
    m = campaign["results"]["matching"]
    lay = campaign["block"].module("layout")
    assert set(m) == {g.name for g in lay.matched_groups()}
    for name, g in m.items():
        assert g["ok"], (name, g["reason"])
        assert max(g["centroid_offsets"].values()) <= 0.001
        assert g["w_spread"] == 0 and g["l_spread"] == 0
        assert 0 < g["dummy_low"] <= 3 and 0 < g["dummy_high"] <= 3


def test_extraction_keeps_every_device(campaign):
    """Fingers, W and squares of the extraction equal the LVS netlist's, dummies apart."""
    d = campaign["results"]["pex"]["devices"]
    assert d["ok"], d["reason"]
    assert d["devices"] == d["reference_devices"] and d["dummies"] == d["reference_dummies"] > 0
    # the LVS netlist by hand: MOS fingers are the sum of ng over its M lines
    nl = campaign["block"].build / "netlist" / "tsense_fe_lvs.spice"
    ng = {"sg13_lv_pmos": 0, "sg13_lv_nmos": 0}
    for line in nl.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Mm" and len(set(f[1:4])) > 1:     # dummies (D = G = S) apart
            kv = dict(t.split("=", 1) for t in f if "=" in t)
            ng[f[5]] += int(kv["ng"]) * int(kv.get("m", 1))
    for model, n in ng.items():
        assert d["models"][model]["extracted"]["fingers"] == n


def test_floorplan_picture(campaign):
    png = campaign["block"].build / "tsense_fe_floorplan.png"
    assert png.is_file() and png.stat().st_size > 20_000


def test_extracted_resimulation(campaign):
    res = campaign["results"]
    assert res["pex"]["extractor"]
    ext, sch = res["extracted"], res["schematic"]
    assert set(ext["corners"]) == set(sch["corners"])
    for cn in sch["corners"]:
        # parasitic C cannot move DC figures much; a wrong pin mapping would
        assert abs(ext["corners"][cn]["idd"] / sch["corners"][cn]["idd"] - 1) < 0.05
        assert abs(ext["corners"][cn]["vi"] / sch["corners"][cn]["vi"] - 1) < 0.05


def test_area_within_its_row(campaign):
    assert 0 < campaign["results"]["figures"]["area"] <= campaign["block"].spec.row("area").limit


def test_spec_check_and_unmet_list_agree(campaign):
    """What CI prints: every binding miss is on the list, nothing listed passes."""
    report, probs = steps.check_all()
    print(report)
    assert probs == []


def test_datasheet_regenerates(campaign, kit, tmp_path):
    b = campaign["block"]
    out = write(b.spec, kit, b.results(), tmp_path / "datasheet.md")
    text = out.read_text()
    assert "sign-off run (ci)" in text and "(full)" not in text   # CI results are never labelled full
    for r in b.spec.rows:
        assert f"| {r.id} |" in text
    assert "Independent check: n" in text and "Independent check: VDACS_H" in text
    for png in ("vt", "error", "hist", "startup"):
        assert (tmp_path / f"tsense_fe_{png}.png").is_file() and f"tsense_fe_{png}.png" in text


def test_calibration_points_come_from_the_spec(campaign, kit, monkeypatch):
    """Re-measure the CI run with spies: the trims use the spec's temperatures and order."""
    b = campaign["block"]
    spec = b.spec
    seen = {}
    two, one, master = calibration.two_point, calibration.one_point, calibration.master_curve
    monkeypatch.setattr(calibration, "two_point", lambda *a, **k: seen.setdefault("two", a[4]) and two(*a, **k))
    monkeypatch.setattr(calibration, "one_point", lambda *a, **k: seen.setdefault("one", a[4]) and one(*a, **k))
    monkeypatch.setattr(calibration, "master_curve",
                        lambda t, v, order=2: seen.setdefault("order", order) and master(t, v, order))
    flow = b.module("flow")
    flow.measure(kit, spec, (b.build / "sim_schematic").resolve(), spec.conditions["mc_samples_ci"],
                 spec.conditions["corners"])
    assert list(seen["two"]) == spec.conditions["cal_two_point"] == [-10, 65]
    assert seen["one"] == spec.conditions["cal_one_point"] == 30
    assert seen["order"] == spec.conditions["master_order"] == 2


def test_monte_carlo_is_reproducible_by_seed(campaign, kit, tmp_path):
    """Same seed, same sample; another seed, another sample (the seed is set before parsing)."""
    from avocet import bench, ngspice
    from avocet.rawdata import read_raw
    b = campaign["block"]
    c = b.spec.conditions
    dut = (b.build / "netlist" / "tsense_fe.spice").resolve()
    jobs = []
    for name, seed in (("a", 1000), ("b", 1000), ("c", 1001)):
        d = bench.render(b.dir / "benches" / "dc_temp.spice.j2", tmp_path / name / "dc_temp.spice",
                         models=bench.model_lines(kit, kit.mc_corner), corner=kit.mc_corner, dut=dut,
                         vdd=c["vdd"], tmin=27, tmax=28, tstep=1, probe_internal=False, seed=seed)
        jobs.append(ngspice.Job(name, d, ["dc_temp.raw"]))
    ngspice.run_many(kit, jobs, workers=3)
    vi = {n: read_raw(tmp_path / n / "dc_temp.raw")["v(vi)"] for n in "abc"}
    assert np.array_equal(vi["a"], vi["b"])
    assert not np.allclose(vi["a"], vi["c"], rtol=1e-6, atol=0)


class Reads(dict):
    """A conditions table that remembers which fields were read."""
    def __init__(self, d):
        super().__init__(d)
        self.read = set()

    def __getitem__(self, k):
        self.read.add(k)
        return super().__getitem__(k)

    def get(self, k, default=None):
        self.read.add(k)
        return super().get(k, default)


def test_every_spec_condition_is_read(campaign, kit, tmp_path, monkeypatch):
    """No field of the spec's conditions is a silent no-op: the steps and the block's benches and
    measures read every one (the spec loader refuses any field the flow does not declare)."""
    from avocet import project
    b = project.block("tsense_fe")
    spec = b.spec
    spec.conditions = Reads(spec.conditions)
    steps.preflight(kit, b)
    flow = b.module("flow")
    run = (campaign["block"].build / "sim_schematic").resolve()
    dut = (campaign["block"].build / "netlist" / "tsense_fe.spice").resolve()
    flow.plan(kit, spec, dut, tmp_path, spec.conditions["mc_samples_ci"], spec.conditions["corners"])
    flow.measure(kit, spec, run, spec.conditions["mc_samples_ci"], spec.conditions["corners"])
    stub = type("Flow", (), {"simulate": staticmethod(lambda *a, **k: {})})
    monkeypatch.setattr(type(b), "module", lambda self, name: stub)
    monkeypatch.setattr(type(b), "save", lambda self, key, value: None)
    for mode in ("ci", "full"):
        steps.simulate(kit, b, mode, dut=dut)
    assert set(spec.conditions) - spec.conditions.read == set()


def test_figures_are_the_worst_corner(campaign):
    """The flow's per-corner rows are the worst corner of the per-corner table it printed."""
    res = campaign["results"]["schematic"]
    per = res["corners"]
    assert res["figures"]["supply_shift"] == max(c["supply_shift"] for c in per.values())
    assert res["figures"]["startup"] == max(c["startup"] for c in per.values())
    assert res["figures"]["idd"] == per["tt"]["idd"]
    assert res["figures"]["margin"] <= min(c["margin"] for c in per.values())
    for rid in ("supply_shift", "startup"):
        assert per[res["worst_at"][rid]["corner"]][rid] == res["figures"][rid]
