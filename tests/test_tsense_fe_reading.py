"""tsense_fe as the modulator reads it: VDACS_H and its witness, the reading X, the no-overflow
margin, Monte Carlo of global process and local mismatch combined, yield, and the tidy tables."""
from __future__ import annotations

import math
import re
import shutil

import numpy as np
import pandas as pd
import pytest

from avocet import project, steps
from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2 import joint_library_text

POPS = ("global", "local", "joint")


@pytest.fixture(scope="module")
def flow():
    return project.block("tsense_fe").module("flow")


# ---------------------------------------------------------------- the reading

def test_x_is_what_the_count_gives(flow):
    """bs = V_I/(5 VH - 4 V_I) and X = 5 bs/(1 + 4 bs) = V_I/VH, by hand on three points."""
    vi, vh = np.array([0.09, 0.12, 0.14]), np.array([0.33, 0.32, 0.30])
    r = flow.readings(vi, vh, 0.19)
    assert np.allclose(r["bs"], [0.09 / (1.65 - 0.36), 0.12 / (1.6 - 0.48), 0.14 / (1.5 - 0.56)])
    assert np.allclose(5 * r["bs"] / (1 + 4 * r["bs"]), vi / vh)
    assert np.allclose(r["x"], vi / vh)
    assert np.allclose(r["mu"], vi / (vh + 0.19 * vi))


def test_the_gating_reading_is_the_spec_s(campaign):
    c = campaign["block"].spec.conditions
    mc = campaign["results"]["schematic"]["mc"]
    assert mc["reading"] == c["reading"] == "x"
    g = mc["readings"]["x"]
    assert campaign["results"]["schematic"]["figures"]["err_2pt"] == g["err_2pt"]["combined"]["figure"]
    # bs read directly is several times worse than X: the 4/5 feedback bends it
    assert mc["readings"]["bs"]["err_2pt"]["combined"]["figure"] > 2 * g["err_2pt"]["combined"]["figure"]


# ---------------------------------------------------------------- VDACS_H

def test_vdacs_h_is_an_output_and_below_it_v_i(campaign):
    for cn, c in campaign["results"]["schematic"]["corners"].items():
        assert 0.25 < c["vh"] < 0.40, cn             # MN3 at 0.3 uA: moderate inversion
        assert c["vh_tmin"] > c["vh_tmax"], cn         # CTAT, if only just
        assert 0.3 < c["x_tmax"] < 0.55, cn


def test_vdacs_h_witness_passes_at_every_corner_and_temperature(campaign):
    spec = campaign["block"].spec
    w = campaign["results"]["schematic"]["vh_witness"]
    chk = spec.checks["vh_witness"]
    assert len(w) == len(spec.conditions["corners"]) * len(chk["temps"])
    for k, r in w.items():
        assert r["pass"] and abs(r["diff"]) <= chk["tolerance"], k
        # the mirrored current is the PTAT current: V_R1/R1 within 15 % (heads and cascodes)
        assert 0.2e-6 < r["i_mirror"] < 0.45e-6, k


@pytest.mark.parametrize("diff, ok", [(0.005 - 1e-6, True), (-0.005 + 1e-6, True), (0.005 + 1e-6, False),
                                      (-0.005 - 1e-6, False), (float("nan"), False)])
def test_witness_tolerance_just_past_each_side(flow, diff, ok):
    assert flow.within(diff, 0.005) is ok


def _variant(src, dst, old, new):
    text = src.read_text()
    assert text.count(old) == 1, f"{old} not in netlist: the fault would not be planted"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text.replace(old, new))
    return dst


@pytest.mark.parametrize("fault, old, new", [
    ("double_current", "XMP6 d7 vg VDD VDD sg13_lv_pmos w=32u l=4u ng=4", "XMP6 d7 vg VDD VDD sg13_lv_pmos w=64u l=4u ng=8"),
    ("wrong_device", "XMN3 VDACS_H VDACS_H VSS VSS sg13_lv_nmos w=1u l=10u", "XMN3 VDACS_H VDACS_H VSS VSS sg13_lv_nmos w=2u l=10u"),
])
def test_witness_fails_on_a_factor_two_current_or_a_wrong_device(campaign, kit, flow, tmp_path, fault, old, new):
    b = campaign["block"]
    dut = _variant(b.build / "netlist" / "tsense_fe.spice", tmp_path / "dut.spice", old, new)
    res = flow.simulate(kit, b.spec, dut.resolve(), (tmp_path / "sim").resolve(), 0, ["tt"])
    w = res["vh_witness"]
    assert w and not any(r["pass"] for r in w.values()), {k: r["diff"] for k, r in w.items()}
    assert all(abs(r["diff"]) > 3 * b.spec.checks["vh_witness"]["tolerance"] for r in w.values())


@pytest.mark.parametrize("key, says", [("vh_witness", "VDACS_H witness"),
                                       ("combine_check", "global+local vs joint Monte Carlo")])
def test_a_failing_witness_fails_the_check(campaign, monkeypatch, key, says):
    b = campaign["block"]
    res = b.results()
    assert not [p for p in steps.signoff_problems(b) if says in p]
    k = next(iter(res["schematic"][key]))
    res["schematic"][key][k]["pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    assert [p for p in steps.signoff_problems(b) if says in p and k in p]


# ---------------------------------------------------------------- the margin row

def test_margin_row_just_past_its_limit():
    row = project.block("tsense_fe").spec.row("margin")
    assert (row.side, row.kind) == ("min", "binding")
    assert row.check(row.limit) == "pass"
    assert row.check(row.limit * (1 - 1e-6)) == "fail"
    assert row.check(float("nan")) == "fail"


def test_margin_is_the_least_over_corners_supplies_temperatures_and_samples(campaign):
    """Recomputed from the tidy tables: min(VDACS_H - V_I) over every run and temperature."""
    b = campaign["block"]
    res = campaign["results"]["schematic"]
    corners = pd.read_csv(b.build / "corners_schematic.csv")
    mc = pd.read_csv(b.build / "mc_schematic.csv")
    least = min((corners["vh"] - corners["vi"]).min(), (mc["vh"] - mc["vi"]).min())
    assert res["figures"]["margin"] == pytest.approx(least, abs=1e-9)
    assert set(corners["vdd"]) == {1.08, 1.2, 1.32}
    for cn, c in res["corners"].items():                # each corner's own least, over supply too
        rows = corners[corners["corner"] == cn]
        assert c["margin"] == pytest.approx((rows["vh"] - rows["vi"]).min(), abs=1e-9), cn


# ---------------------------------------------------------------- Monte Carlo

def test_three_populations_with_their_seeds(campaign):
    c = campaign["block"].spec.conditions
    mc = campaign["results"]["schematic"]["mc"]
    assert mc["samples"] == c["mc_samples_ci"] == 40
    assert {p: v["seed0"] for p, v in mc["populations"].items()} == {
        "global": c["mc_seed_global"], "local": c["mc_seed"], "joint": c["mc_seed_joint"]}


def _independent_two_point(temps, parts, nominal, c):
    """Two-point trim (offset and gain at the two calibration points) onto the master, written again
    with numpy alone."""
    coef = np.polyfit(nominal, temps, c["master_order"])
    i1, i2 = (int(np.argmin(np.abs(temps - t))) for t in c["cal_two_point"])
    out = []
    for p in parts:
        gain = (nominal[i2] - nominal[i1]) / (p[i2] - p[i1])
        out.append(np.polyval(coef, gain * p + nominal[i1] - gain * p[i1]) - temps)
    return np.array(out)


def _independent_one_point(temps, parts, nominal, c):
    """One-point trim (gain at the calibration point) onto the master, written again with numpy alone."""
    coef = np.polyfit(nominal, temps, c["master_order"])
    i = int(np.argmin(np.abs(temps - c["cal_one_point"])))
    return np.array([np.polyval(coef, p * nominal[i] / p[i]) - temps for p in parts])


@pytest.mark.parametrize("row, trim", [("err_2pt", _independent_two_point), ("err_1pt", _independent_one_point)])
def test_error_rows_recomputed_from_the_tables(campaign, row, trim):
    """Each error row = max over T of |mu_g + mu_l - e_tt| + 3 sqrt(sd_g^2 + sd_l^2), recomputed from
    the CSV tables with numpy alone (not the flow's calibration or statistics code)."""
    b = campaign["block"]
    c = b.spec.conditions
    mc = pd.read_csv(b.build / "mc_schematic.csv")
    cor = pd.read_csv(b.build / "corners_schematic.csv")
    tt = cor[(cor["corner"] == "tt") & np.isclose(cor["vdd"], c["vdd"])].sort_values("temp")
    temps = tt["temp"].to_numpy(float)
    x_tt = (tt["vi"] / tt["vh"]).to_numpy()
    stats = {}
    for pop in ("global", "local"):
        parts = np.array([g.sort_values("temp")["x"].to_numpy()
                          for _, g in mc[mc["population"] == pop].groupby("sample")])
        nominal = parts.mean(axis=0)
        e = trim(temps, parts, nominal, c)
        stats[pop] = (e.mean(0), e.std(0, ddof=1), trim(temps, x_tt[None, :], nominal, c)[0])
    mu = stats["global"][0] + stats["local"][0] - stats["local"][2]
    sd = np.hypot(stats["global"][1], stats["local"][1])
    want = float(np.max(np.abs(mu) + 3 * sd))
    # the tables hold 9 significant digits: that rounding alone moves the figure by a few 1e-6
    assert campaign["results"]["schematic"]["figures"][row] == pytest.approx(want, rel=1e-5)


def test_combination_held_against_the_joint_population(campaign):
    """Global and local drawn apart and combined must agree with both drawn together, within the
    stated sampling error: 3 standard errors of the ratio of two sample sigmas, the combined one's
    from the gating count, the joint one's from the joint population's own (larger) count."""
    spec = campaign["block"].spec
    chk = campaign["results"]["schematic"]["combine_check"]
    n = spec.conditions["mc_samples_ci"]
    nj = campaign["results"]["schematic"]["mc"]["populations"]["joint"]["count"]
    assert nj == spec.conditions["mc_samples_joint_min"] > n
    tol = spec.checks["combine"]["sigmas"] * math.sqrt(1 / (2 * (n - 1)) + 1 / (2 * (nj - 1)))
    assert tol < 0.4         # a joint/combined ratio of 1.5 fails
    for key, r in chk.items():
        assert r["tolerance"] == pytest.approx(tol)
        assert abs(r["joint"] / r["combined"] - 1) <= tol, key
        assert r["pass"]


@pytest.mark.parametrize("ratio, ok", [(1.2, True), (0.8, True), (1.2 + 1e-6, False), (0.8 - 1e-6, False)])
def test_combination_witness_just_past_each_side(flow, ratio, ok):
    spec = project.block("tsense_fe").spec
    n = 1 + round(0.5 * (spec.checks["combine"]["sigmas"] * math.sqrt(2) / 0.2) ** 2)   # tol ~ 0.2
    tol = spec.checks["combine"]["sigmas"] * math.sqrt(2) / math.sqrt(2 * (n - 1))
    ratio = 1 + (ratio - 1) * tol / 0.2
    e = {"combined": {"figure": 1.0}, "joint": {"figure": ratio}}
    mc = {"samples": n, "reading": "x", "readings": {"x": {"err_2pt": e, "err_1pt": e}}}
    assert all(r["pass"] is ok for r in flow.combine_check(spec, mc).values())


def test_yield_and_bounds_printed_for_every_monte_carlo_row(campaign):
    mc = campaign["results"]["schematic"]["mc"]
    for key in ("err_2pt", "err_1pt"):
        e = mc["readings"]["x"][key]
        assert e["combined"]["figure_ucb"] > e["combined"]["figure"]
        assert e["combined"]["cpk_sides"] == 2
        for pop in POPS:
            assert 0 <= e[pop]["yield_lcb"] <= e[pop]["yield"] <= 1
    for pop in POPS:
        m = mc["margin"][pop]
        assert m["cpk_sides"] == 1 and m["figure_ucb"] < m["figure"]


def test_extracted_view_reruns_the_monte_carlo(campaign):
    res = campaign["results"]
    ext, sch = res["extracted"]["mc"], res["schematic"]["mc"]
    assert ext["samples"] == sch["samples"] == campaign["block"].spec.conditions["mc_samples_ci"]
    assert set(ext["populations"]) == {"global", "local"}
    # Global process is drawn per model parameter: the same draws in both views, and parasitic C
    # cannot move a DC figure, so they agree closely. Local mismatch is drawn per device, and the
    # extraction writes every finger as a device of its own: another realization of the same
    # statistics, so the two agree within the sampling error of two independent 3-sigma figures
    # (3 standard errors of the ratio of two sample sigmas, sqrt(2)/sqrt(2(n-1)) each).
    n = ext["samples"]
    tol_local = 3 * math.sqrt(2) / math.sqrt(2 * (n - 1))
    for key in ("err_2pt", "err_1pt"):
        e, s = ext["readings"][ext["reading"]][key], sch["readings"][sch["reading"]][key]
        assert e["global"]["figure"] == pytest.approx(s["global"]["figure"], rel=0.02), key
        assert abs(e["local"]["figure"] / s["local"]["figure"] - 1) <= tol_local, key
    assert ext["margin"]["global"]["figure"] == pytest.approx(sch["margin"]["global"]["figure"], rel=0.02)
    # the local margin is its mean less 3 sd: a small spread on a large mean
    assert ext["margin"]["local"]["figure"] == pytest.approx(sch["margin"]["local"]["figure"], rel=0.05)


# ---------------------------------------------------------------- tables and the joint library

def test_tidy_tables_one_row_per_run_and_temperature(campaign):
    b = campaign["block"]
    c = b.spec.conditions
    nt = int((c["temp_range"][1] - c["temp_range"][0]) / c["temp_step"]) + 1
    # the joint population (schematic only) draws its own count: the combination witness's
    for view, samples in (("schematic", 2 * c["mc_samples_ci"] + c["mc_samples_joint_min"]),
                          ("extracted", 2 * c["mc_samples_ci"])):
        cor = pd.read_csv(b.build / f"corners_{view}.csv")
        assert list(cor.columns) == ["view", "corner", "mos", "res", "cap", "vdd", "temp", "vi", "vh", "vr1",
                                     "idd", "margin"]
        assert len(cor) == len(c["corners"]) * 3 * nt and set(cor["view"]) == {view}
        mc = pd.read_csv(b.build / f"mc_{view}.csv")
        assert len(mc) == samples * nt
        assert {"population", "sample", "seed", "x", "mu", "bs", "err_2pt", "err_1pt"} <= set(mc.columns)


def test_joint_library_is_derived_from_the_kit(kit):
    text = joint_library_text(kit.models)
    for base in ("mos_tt", "res_typ", "cap_typ"):
        sec = re.search(rf"^\.LIB {base}_joint$(.*?)^\.ENDL {base}_joint$", text, re.M | re.S).group(1)
        inc = re.findall(r"^\s*\.include (\S+)$", sec, re.M)
        assert any(i.endswith("_stat.lib") for i in inc), base            # the global draw
        assert any(i.endswith("_mismatch.lib") for i in inc), base        # the per-device draw
        assert not any(re.search(r"_mod\.lib$", i) for i in inc), base    # not the plain models
        assert all(i.startswith(str(kit.models)) for i in inc)


def test_joint_library_from_a_changed_kit_is_one_clear_error(kit, tmp_path):
    for f in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        shutil.copy(kit.models / f, tmp_path / f)
    lib = tmp_path / "cornerRES.lib"
    lib.write_text(lib.read_text().replace(".LIB res_typ_stat", ".LIB res_typ_statx"))
    with pytest.raises(AvocetError, match="lacks section.*res_typ_stat") as e:
        joint_library_text(tmp_path)
    assert str(lib) in str(e.value)
