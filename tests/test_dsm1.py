"""dsm1: the modulator at transistor level against the bit-true model, its gates and planted faults."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from avocet import dsm_model, project, steps
from avocet.errors import AvocetError

FIXTURE = project.PACKAGE_ROOT / "tests" / "cases" / "results" / "tsense_fe_full"


@pytest.fixture(scope="module")
def block():
    return project.block("dsm1")


@pytest.fixture(scope="module")
def flow(block):
    return block.module("flow")


def _params(block, vi=0.117, vh=0.33, **kw):
    m = block.spec.checks["model"]
    cu = m["c_unit"]
    base = dict(c1=cu, c4=m["ratio"] * cu, cint=m["cint_units"] * cu, vcm=0.5276, vth=0.5715)
    base.update(kw)
    return dsm_model.Params(**base)


def _trace(p, vi, vh, n=256):
    """A trace as read_trace gives it, made by the model itself: the check must pass it."""
    tr = dsm_model.run(vi, vh, n, p)
    return {"bits": tr.bits.copy(), "vout": tr.vout.copy()}


# ---------------------------------------------------------------- the model check, its limits

def test_model_check_passes_the_model_itself(block, flow):
    p = _params(block)
    r = flow.model_check(block.spec, _trace(p, 0.117, 0.33), 0.117, 0.33, p)
    assert r["pass"] and r["diff"] == 0 and r["bad_decisions"] == 0 and r["step_err_max"] < 1e-12


def test_step_error_just_past_its_tolerance_fails(block, flow):
    p = _params(block)
    tol = block.spec.checks["model"]["step_tol"]
    for frac, ok in ((0.9, True), (1.1, False)):
        tr = _trace(p, 0.117, 0.33)
        tr["vout"][100:] += frac * tol          # one cycle's step off by frac * tol
        assert flow.model_check(block.spec, tr, 0.117, 0.33, p)["pass"] is ok, frac


def test_a_wrong_decision_away_from_the_threshold_fails(block, flow):
    p = _params(block)
    tr = _trace(p, 0.117, 0.33)
    band = block.spec.checks["model"]["decision_band"]
    far = np.nonzero(np.abs(tr["vout"][:-1] - p.vth) > 1.5 * band)[0]
    k = int(far[far > 10][0])
    tr["bits"][k] ^= 1
    r = flow.model_check(block.spec, tr, 0.117, 0.33, p)
    assert not r["pass"] and r["first_bad"] == k


def test_count_just_past_its_tolerance_fails(block, flow, monkeypatch):
    """The free-running model's count moved alone: the count tolerance is then the only gate."""
    p = _params(block)
    tol = block.spec.checks["model"]["count_tol"]
    tr = _trace(p, 0.117, 0.33)
    free = dsm_model.run(0.117, 0.33, 256, p)
    for shift, ok in ((tol, True), (tol + 1, False), (-tol - 1, False)):
        moved = SimpleNamespace(count=free.count - shift, bits=free.bits, vout=free.vout)
        monkeypatch.setattr(dsm_model, "run", lambda *a, t=moved, **k: t)
        r = flow.model_check(block.spec, tr, 0.117, 0.33, p)
        assert (abs(r["diff"]) <= tol) is ok and r["pass"] is ok, (shift, r)


@pytest.mark.parametrize("fault", ["sense", "groups", "feedback"])
def test_model_check_sees_each_fault_kind(block, flow, fault):
    """The three planted faults, made in the model: a swapped comparator decides against the state,
    swapped groups take 4 C V_I/Cint on a 0, an inverted feedback steps the wrong way."""
    p = _params(block)
    vi, vh = 0.117, 0.33
    n = 64
    v = p.v_start
    bits, vout = [], [v]
    for _ in range(n):
        d = dsm_model.decide(v, p)
        if fault == "sense":
            d = 1 - d
        q = dsm_model.Params(**{**p.__dict__, "c1": p.c4, "c4": p.c1}) if fault == "groups" else p
        v = dsm_model.step(v, 1 - d if fault == "feedback" else d, vi, vh, q)
        bits.append(d)
        vout.append(v)
    tr = {"bits": np.array(bits), "vout": np.array(vout)}
    assert not flow.model_check(block.spec, tr, vi, vh, p)["pass"]


# ---------------------------------------------------------------- the overflow gate

def test_overflow_gate_just_past_each_side(flow):
    tr = {"vout": np.array([0.45, 0.50, 0.55])}
    assert flow.overflow(tr, (0.44, 0.56))["ok"] is True
    assert flow.overflow(tr, (0.451, 0.56))["ok"] is False      # floor just above the lowest state
    assert flow.overflow(tr, (0.44, 0.549))["ok"] is False      # ceiling just below the highest
    assert flow.overflow(tr, (0.45, 0.55))["ok"] is True        # exactly on both edges
    assert flow.overflow(tr, (float("nan"), 0.56))["ok"] is False


def test_overflow_gate_cases_ran_and_came_out_right(campaign):
    pr = campaign["dsm1"]["results"]["schematic"]["overflow_probe"]
    assert pr["above"]["tripped"] is True and pr["above"]["pass"] is True
    assert pr["below"]["tripped"] is False and pr["below"]["pass"] is True


def test_a_gate_case_that_came_out_wrong_fails_the_check(campaign, monkeypatch):
    b = campaign["dsm1"]["block"]
    res = b.results()
    says = "overflow gate's own case"
    assert not [p for p in steps.signoff_problems(b) if says in p]
    res["schematic"]["overflow_probe"]["above"]["pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    assert [p for p in steps.signoff_problems(b) if says in p and "above" in p]


def test_broken_overflow_code_is_caught_by_its_own_case(campaign, flow, monkeypatch):
    """The gate's code broken by hand (it never trips), the sign-off's runs measured again: the
    V_I-above-VH case then comes out wrong, and the check says so."""
    from avocet.kits import get_kit
    b = campaign["dsm1"]["block"]
    c = b.spec.conditions
    monkeypatch.setattr(flow, "overflow", lambda tr, swing: {"vmin": 0.0, "vmax": 0.0, "swing": list(swing),
                                                             "margin": 1.0, "ok": True})
    res = flow.measure(get_kit("ihp-sg13g2"), b.spec, b.build / "sim_schematic", c["mc_samples_ci"],
                       c["corners"], chain=False)
    assert res["overflow_probe"]["above"]["pass"] is False
    monkeypatch.setattr(type(b), "results", lambda self: {"schematic": res})
    assert [p for p in steps.signoff_problems(b) if "overflow gate's own case" in p and "above" in p]


# ---------------------------------------------------------------- the sign-off results

def test_dsm1_rows_measured_and_no_overflow_met(campaign):
    res = campaign["dsm1"]["results"]
    figs = steps.figures(campaign["dsm1"]["block"])
    assert all(v is not None for v in figs.values()), figs
    assert figs["no_overflow"] is True
    assert figs["model_agree"] is True


def test_every_run_agrees_with_the_model(campaign):
    runs = campaign["dsm1"]["results"]["schematic"]["runs"]
    spec = campaign["dsm1"]["block"].spec
    corners = spec.conditions["corners"]
    want = {f"mod_{cn}_{t}C_p{i}" for cn in corners for t in spec.conditions["temps"]
            for i in range(len(spec.conditions["points"]))}
    assert want <= set(runs)
    for name in want:
        m = runs[name]["model"]
        assert m["pass"], (name, m)
        # the count against bs = V_I/(5 VH - 4 V_I) within quantisation and the offset budget
        assert abs(m["count"] - m["ideal"]) <= spec.checks["model"]["count_tol"] + 1, (name, m)


def test_chain_at_three_temperatures(campaign):
    ch = campaign["dsm1"]["results"]["schematic"]["chain"]["temps"]
    assert sorted(map(float, ch)) == [-20.0, 27.0, 80.0]
    for t, v in ch.items():
        assert v["model_pass"], (t, v)
        # the reading from the count against V_I/VDACS_H, by hand
        bs = v["count"] / campaign["dsm1"]["results"]["schematic"]["n_short"]
        assert v["x_count"] == pytest.approx(5 * bs / (1 + 4 * bs))
        assert v["x_true"] == pytest.approx(v["vi"] / v["vh"])


def test_planted_faults_caught(campaign):
    f = campaign["dsm1"]["faults"]
    assert set(f) == {"comparator_inputs_swapped", "groups_swapped", "feedback_inverted"}
    assert all(x["caught"] for x in f.values()), f


def test_a_fault_that_finds_nothing_to_plant_is_an_error(tmp_path):
    """Each fault file names the lines it changes; a netlist without them is an error naming the file."""
    from avocet import faults
    nl = tmp_path / "dsm1.spice"
    nl.write_text("* a netlist without the comparator\n")
    for f in faults.listed("dsm1"):
        with pytest.raises(AvocetError, match=f"{f.name} no longer applies"):
            faults.apply(f, nl, tmp_path / "out.spice")


# ---------------------------------------------------------------- hand witnesses of the figures

def test_resolution_and_conversion_time_by_hand(campaign):
    sch = campaign["dsm1"]["results"]["schematic"]
    ch = sch["chain"]["temps"]
    lo, hi = ch[min(ch, key=float)], ch[max(ch, key=float)]
    n = sch["n_design"]
    bs = lambda v: v["vi"] / (5 * v["vh"] - 4 * v["vi"])  # noqa: E731
    cpd = n * (bs(hi) - bs(lo)) / 100.0
    assert sch["figures"]["c_per_count"] == pytest.approx(1 / cpd, rel=1e-6)
    assert sch["figures"]["conv_time"] == pytest.approx(16384 / 125e3)


def test_ota_bandwidth_against_gm_over_c(campaign):
    """UGBW against gm/(2 pi C): the input pair in weak inversion at half the tail current
    (gm = I/(n Ut), n 1.2..1.6) into the bench's load; a factor 2 would fall outside."""
    sch = campaign["dsm1"]["results"]["schematic"]
    c = campaign["dsm1"]["block"].spec.checks["ota"]["cload"]
    for cn, o in sch["ota"].items():
        i_half = 0.6e-6
        lo, hi = [i_half / (n * 0.02585) / (2 * np.pi * c) for n in (1.9, 1.1)]
        assert lo <= o["ugbw"] <= hi, (cn, o["ugbw"], lo, hi)


# ---------------------------------------------------------------- spec and benches agree

def test_points_span_the_front_end_range(block):
    """The range points are the front-end's corner extremes of X and the extremes its Monte Carlo
    ones, read from the front-end's sign-off tables (fixture)."""
    c = block.spec.conditions
    cor = pd.read_csv(FIXTURE / "corners_schematic.csv")
    cor = cor[(cor.view == "schematic") & (cor.vdd == 1.2)]
    x = cor.vi / cor.vh
    xs = [vi / vh for vi, vh in c["points"]]
    assert min(xs) <= x.min() * 1.02 and max(xs) >= x.max() * 0.98
    mc = pd.read_csv(FIXTURE / "mc_schematic.csv")
    d = mc.vh - mc.vi
    ext = [vh - vi for vi, vh in c["extremes"]]
    assert max(ext) >= d.max() * 0.98 and min(ext) <= d.min() * 1.02


def test_bench_timing_follows_the_spec(block, flow):
    c = block.spec.conditions
    tm = flow.timing(block.spec, 256)
    assert tm["per"] == pytest.approx(1 / c["f_clk"]) and tm["edge"] == c["clk_edge"]
    # the reset is released inside a phase 1 (clock high: the second half of a period)
    assert 0.5 < (tm["t_rel"] / tm["per"]) % 1 < 1
    cases = flow.mod_cases(block.spec, c["corners"])
    assert {x[2] for x in cases if x[5] == "range"} == set(c["temps"])
    assert {(x[3], x[4]) for x in cases if x[5] == "extreme"} == {tuple(p) for p in c["extremes"]}


def test_probe_cases_sit_either_side_of_vh(block, flow):
    p = {k: (vi, vh) for _, _, _, vi, vh, k in flow.probe_cases(block.spec)}
    assert p["above"][0] > p["above"][1] and p["below"][0] < p["below"][1]


def test_dsm1_datasheet_is_generated(campaign):
    """CI's results (mode ci) give build-test/dsm1/datasheet.md: every row, the count-vs-model table,
    the chain, the overflow gate's cases and the planted faults."""
    from avocet.datasheet import publish
    from avocet.kits import get_kit
    b = campaign["dsm1"]["block"]
    out = publish(b, get_kit("ihp-sg13g2"))
    assert out == b.build / "datasheet.md"
    text = out.read_text()
    for row in b.spec.rows:
        assert f"| {row.id} |" in text, row.id
    for part in ("## Counts against the bit-true model", "## The chain", "## Planted faults",
                 "Overflow gate's own cases", "as it must"):
        assert part in text, part


def test_clock_is_the_spec_s_clock(block, flow):
    """The PWL clock: one period of 1/f_clk, high at 0, low after the edge, high again from per/2;
    the extra points only pin time steps (they lie on flat parts)."""
    c = block.spec.conditions
    per = 1 / c["f_clk"]
    pts = np.array(flow.clock_points(per, c["clk_edge"], c["vdd"]).split(), float).reshape(-1, 2)
    t, v = pts[:, 0], pts[:, 1]
    assert np.all(np.diff(t) > 0) and t[0] == 0 and t[-1] == pytest.approx(per)
    assert v[0] == v[-1] == c["vdd"]
    low = v == 0
    assert t[low].min() == pytest.approx(c["clk_edge"]) and t[low].max() == pytest.approx(per / 2 - c["clk_edge"])
    assert np.all(v[(t > c["clk_edge"]) & (t < per / 2 - c["clk_edge"])] == 0)
    assert np.all(v[t >= per / 2] == c["vdd"])


def test_settling_residual_of_an_exponential(flow):
    """Aitken's extrapolation from three equally spaced reads gives an exponential's remaining step
    exactly (a factor-2 tau or a missed sign would not); a node still moving is charged its move."""
    t = np.array([0.0, 0.5e-6, 1.0e-6])
    for tau, a in ((0.4e-6, 0.02), (0.2e-6, -0.05)):
        v = 0.117 + a * np.exp(-t / tau)
        r = flow.settling_residual([v[0]], [v[1]], [v[2]])[0]
        assert r == pytest.approx(a * np.exp(-1e-6 / tau), rel=1e-6)
    ramp = flow.settling_residual([0.100], [0.101], [0.102])[0]
    assert ramp == pytest.approx(0.001)


def test_a_chain_that_disagrees_with_the_model_fails_the_check(campaign, monkeypatch):
    b = campaign["dsm1"]["block"]
    res = b.results()
    says = "chain count against the bit-true model"
    assert not [p for p in steps.signoff_problems(b) if says in p]
    t = next(iter(res["schematic"]["chain"]["temps"]))
    res["schematic"]["chain"]["temps"][t]["model_pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    assert [p for p in steps.signoff_problems(b) if says in p and str(t) in p]


# ---------------------------------------------------------------- the OTA's own extra corner

def test_ota_benches_also_run_where_the_gain_is_lowest(kit, block, flow, tmp_path):
    """checks.ota.also_at adds corners to the OTA's own benches alone: its AC levels run there, its
    per-temperature offsets (read by the modulator's model) and every other bench only at the
    sign-off's corners; a corner already in the sign-off is not run twice."""
    spec = block.spec
    c = spec.conditions
    assert spec.checks["ota"]["also_at"] == ["ss_bcs"] and "ss_bcs" not in c["corners"]
    assert flow.ota_corners(spec, c["corners"]) == c["corners"] + ["ss_bcs"]
    assert flow.ota_corners(spec, c["corners_full"]) == c["corners_full"]
    jobs = {j.name for j in flow.plan(kit, spec, tmp_path / "no_such_dut.spice", tmp_path, 0, c["corners"])}
    levels = spec.checks["ota"]["levels"]
    for cn in c["corners"] + ["ss_bcs"]:
        assert {f"ota_{cn}_{s:+.3f}" for s in levels} <= jobs
    assert not [n for n in jobs if "ss_bcs" in n and not n.startswith("ota_ss_bcs_")]


def test_campaign_ota_rows_take_the_extra_corner(campaign):
    """The OTA's rows are the worst over the sign-off's corners and its own extra one; the extra corner
    carries the OTA's rows alone."""
    sch = campaign["dsm1"]["results"]["schematic"]
    per = sch["corners"]
    assert set(per["ss_bcs"]) == {"ota_gain", "ota_ugbw", "ota_pm", "at"}
    assert sch["figures"]["ota_gain"] == min(x["ota_gain"] for x in per.values())
    assert sch["figures"]["ota_ugbw"] == min(x["ota_ugbw"] for x in per.values())
    assert sch["figures"]["ota_pm"] == min(x["ota_pm"] for x in per.values())
    assert sch["ota"]["ss_bcs"]["gain_db"] == per["ss_bcs"]["ota_gain"]
