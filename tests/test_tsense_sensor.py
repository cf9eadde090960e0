"""The sensor's digital reading without a simulator: the batched bit-true model against the scalar
one, the 3-sigma figure, calibration on the reading, the no-overflow check, the error budget and the
tsense flow's readers, all on synthetic dies (numpy, fixed seeds)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from avocet import dsm_model, sensor, yieldstats
from avocet.errors import AvocetError

from blockparts import block_fixtures

SENSOR = "tsense"
# the sweep of the die decks (spec temp_range and temp_step): the trim points -10, 30, 65 lie on it
TEMPS = np.arange(-20.0, 81.0, 5.0)
C1, C4, CINT, GAIN = 200e-15, 800e-15, 2e-12, 1500.0
VCM = 0.53
VTH = VCM + 0.044


block, spec, flow = block_fixtures(SENSOR)


@pytest.fixture(scope="module")
def swing(spec, flow):
    """The OTA's swing the dies are judged on: tt's (checks.ota_swing per corner), or the one band
    when the spec holds a single [low, high]."""
    sw = spec.checks["ota_swing"]
    sw = flow.swing_at(spec, "tt") if isinstance(sw, dict) else sw
    lo, hi = sw
    assert 0.3 < lo < 0.45 and 0.6 < hi < 0.8
    return lo, hi


@pytest.fixture(scope="module")
def cal(spec):
    return {k: spec.conditions[k] for k in ("cal_two_point", "cal_one_point", "master_order")}


def typical_curves(temps):
    """V_I rising 0.10 -> 0.14 V and VDACS_H falling 0.38 -> 0.27 V over -20..80 C."""
    u = (np.asarray(temps, float) + 20.0) / 100.0
    return 0.10 + 0.04 * u, 0.38 - 0.11 * u


def make_dies(n, temps=TEMPS, seed=0, vos_sd=1e-3, vos_curve=0.5e-3, vi_sd=0.0, vos_cmp_sd=5e-3,
              vcm_sd=0.0, cap_sd=0.0) -> sensor.Dies:
    """n synthetic dies: per-die OTA offset (constant, a linear drift and a bow over temperature),
    per-die V_I (a bow of vi_sd V), comparator offset, bias levels and capacitor groups."""
    rng = np.random.default_rng(seed)
    temps = np.asarray(temps, float)
    u = (temps + 20.0) / 100.0
    vi0, vh0 = typical_curves(temps)
    shape = (n, len(temps))
    vi = vi0 + vi_sd * rng.standard_normal((n, 1)) * (u - 0.5) ** 2 * 4
    vos = (vos_sd * rng.standard_normal((n, 1)) + vos_curve * rng.standard_normal((n, 1)) * u
           + vos_curve * rng.standard_normal((n, 1)) * u ** 2)
    vcm = VCM + vcm_sd * rng.standard_normal((n, 1)) + np.zeros(shape)
    return sensor.Dies(
        temps=temps, vi=np.broadcast_to(vi, shape).copy(), vh=np.broadcast_to(vh0, shape).copy(),
        vcm=vcm, vth=vcm + 0.044, vos=np.broadcast_to(vos, shape).copy(),
        c1=C1 * (1 + cap_sd * rng.standard_normal((n, 1))), c4=C4 * (1 + cap_sd * rng.standard_normal((n, 1))),
        cint=CINT * (1 + cap_sd * rng.standard_normal((n, 1))), gain=np.full((n, 1), GAIN),
        vos_cmp=vos_cmp_sd * rng.standard_normal((n, 1)))


def typical_die(temps=TEMPS) -> sensor.Dies:
    return make_dies(1, temps, vos_sd=0.0, vos_curve=0.0, vos_cmp_sd=0.0)


# ---------------------------------------------------------------- 1. run_batch against run

def _random_sets(k, seed):
    rng = np.random.default_rng(seed)
    vcm = rng.uniform(0.52, 0.54, k)
    gain = rng.uniform(300.0, 3000.0, k)
    gain[0] = math.inf                      # the ideal OTA beside finite gains in one batch
    return dict(vi=rng.uniform(0.10, 0.14, k), vh=rng.uniform(0.27, 0.38, k),
                c1=C1 * (1 + 2e-3 * rng.standard_normal(k)), c4=C4 * (1 + 2e-3 * rng.standard_normal(k)),
                cint=CINT * (1 + 2e-3 * rng.standard_normal(k)), vcm=vcm, vth=vcm + 0.044, gain=gain,
                vos_ota=1e-3 * rng.standard_normal(k), vos_cmp=5e-3 * rng.standard_normal(k),
                cp=rng.uniform(0.0, 50e-15, k), q_inj=1e-17 * rng.standard_normal(k))


@pytest.mark.parametrize("reset", ["offset point", "given"])
def test_run_batch_equals_run_element_by_element(reset):
    k, n = 7, 300
    s = _random_sets(k, seed=11)
    v_reset = None if reset == "offset point" else np.random.default_rng(5).uniform(0.50, 0.60, k)
    b = dsm_model.run_batch(s["vi"], s["vh"], n, c1=s["c1"], c4=s["c4"], cint=s["cint"], vcm=s["vcm"],
                            vth=s["vth"], gain=s["gain"], vos_ota=s["vos_ota"], vos_cmp=s["vos_cmp"],
                            cp=s["cp"], q_inj=s["q_inj"], v_reset=v_reset)
    for i in range(k):
        p = dsm_model.Params(c1=s["c1"][i], c4=s["c4"][i], cint=s["cint"][i], vcm=s["vcm"][i], vth=s["vth"][i],
                             gain=s["gain"][i], vos_ota=s["vos_ota"][i], vos_cmp=s["vos_cmp"][i], cp=s["cp"][i],
                             q_inj=s["q_inj"][i], v_reset=None if v_reset is None else float(v_reset[i]))
        tr = dsm_model.run(s["vi"][i], s["vh"][i], n, p)
        assert b.counts[i] == tr.count, i
        # the same charge equation on the same floats: equal to the last bit, rounding aside
        assert b.vmin[i] == pytest.approx(tr.vmin, abs=1e-12), i
        assert b.vmax[i] == pytest.approx(tr.vmax, abs=1e-12), i
        span = p.c1 * s["vi"][i] + p.cs * (s["vh"][i] - s["vi"][i])
        assert b.fine[i] == pytest.approx(tr.count + p.cint * (tr.vout[-1] - tr.vout[0]) / span, abs=1e-9), i


def test_convert_broadcasts_dies_by_temperatures_like_run():
    d = make_dies(3, temps=[-20.0, 30.0, 80.0], seed=4, cap_sd=2e-3, vcm_sd=5e-3)
    n = 200
    b = sensor.convert(d, n)
    assert b.counts.shape == (3, 3)
    for i in range(3):
        for j in range(3):
            p = dsm_model.Params(c1=d.c1[i, 0], c4=d.c4[i, 0], cint=d.cint[i, 0], vcm=d.vcm[i, j], vth=d.vth[i, j],
                                 gain=d.gain[i, 0], vos_ota=d.vos[i, j], vos_cmp=d.vos_cmp[i, 0])
            tr = dsm_model.run(d.vi[i, j], d.vh[i, j], n, p)
            assert b.counts[i, j] == tr.count
            assert b.vmin[i, j] == pytest.approx(tr.vmin, abs=1e-12)
            assert b.vmax[i, j] == pytest.approx(tr.vmax, abs=1e-12)


def test_fine_count_is_n_times_ideal_bs_for_an_ideal_ota_and_within_1_over_a_for_a_finite_gain():
    n = 1024
    vi0, vh0 = typical_curves(TEMPS)
    ideal = np.array([dsm_model.ideal_bs(a, h) for a, h in zip(vi0, vh0)])
    b = dsm_model.run_batch(vi0, vh0, n, c1=C1, c4=C4, cint=CINT, vcm=VCM, vth=VTH)
    # exact: the residue added back is the whole of what quantisation took
    np.testing.assert_allclose(b.fine, n * ideal, rtol=0, atol=1e-9)
    # the count itself is within count_bound of it, and not equal to it (quantisation is there)
    assert np.all(np.abs(b.counts - n * ideal) <= dsm_model.count_bound(n))
    assert np.abs(b.counts - n * ideal).max() > 1e-3
    bf = dsm_model.run_batch(vi0, vh0, n, c1=C1, c4=C4, cint=CINT, vcm=VCM, vth=VTH, gain=GAIN)
    dev = np.abs(bf.fine / n - ideal)
    assert dev.max() < 1.0 / GAIN
    assert dev.max() > 1e-6           # a finite gain does move it


# ---------------------------------------------------------------- 2. the 3-sigma figure

def _hand_figure(err):
    """The spec's definition, written out: worst column of |mean| + 3 sample sd."""
    return float(np.max(np.abs(err.mean(axis=0)) + 3.0 * err.std(axis=0, ddof=1)))


def _planted(limit, sign, target, die=17, col=8, n=40, seed=3):
    """Errors (n dies x the sweep) well inside `limit` but for one die at one temperature, whose
    value is set so that the column's |mean| + 3 sd is `target`."""
    rng = np.random.default_rng(seed)
    base = 0.02 * limit + 0.08 * limit * rng.standard_normal((n, len(TEMPS)))
    assert _hand_figure(base) < 0.5 * limit

    def fig(e):
        x = base.copy()
        x[die, col] = sign * e
        return _hand_figure(x) - target

    e = brentq(fig, 0.0, 10.0 * limit, xtol=1e-12)
    x = base.copy()
    x[die, col] = sign * e
    return x, base


@pytest.mark.parametrize("key", ["err_2pt", "err_1pt"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_die_at_one_temperature_just_past_the_limit_fails_the_row(spec, key, sign):
    row = spec.row(key)
    assert row.side == "max"
    limit = row.limit
    assert limit == {"err_2pt": 1.0, "err_1pt": 2.0}[key]
    x, base = _planted(limit, sign, limit + 1e-3)
    f = sensor.figure(x, limit)
    assert f["figure"] == pytest.approx(limit + 1e-3, abs=1e-9)
    assert f["worst_at"] == 8
    assert row.check(f["figure"]) == "fail"
    # the planted die is the only one out: every other die and every other temperature pass
    assert f["passes"] == f["n"] - 1 and f["yield"] < 1.0
    assert row.check(sensor.figure(base, limit)["figure"]) == "pass"
    assert yieldstats.three_sigma(x, limit, "max")["figure"] == f["figure"]


@pytest.mark.parametrize("key", ["err_2pt", "err_1pt"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_die_at_one_temperature_just_inside_the_limit_passes_the_row(spec, key, sign):
    row = spec.row(key)
    x, _ = _planted(row.limit, sign, row.limit - 1e-3)
    f = sensor.figure(x, row.limit)
    assert f["figure"] == pytest.approx(row.limit - 1e-3, abs=1e-9)
    assert row.check(f["figure"]) == "pass"


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_die_just_past_the_limit_costs_yield_and_one_just_inside_does_not(spec, sign):
    limit = spec.row("err_2pt").limit
    rng = np.random.default_rng(8)
    base = 0.1 * rng.standard_normal((30, len(TEMPS)))
    for e, passes in ((limit + 1e-3, 29), (limit - 1e-3, 30)):
        x = base.copy()
        x[4, 13] = sign * e
        f = sensor.figure(x, limit)
        assert f["passes"] == passes and f["n"] == 30


# ---------------------------------------------------------------- 3. min and max in their places

def test_supply_shift_is_the_same_for_supplies_in_either_order():
    # X linear in temperature: the 2nd-order master maps it back exactly, 1 C per 0.0026 of X
    x_nom = 0.26 + 0.0026 * (TEMPS + 20.0)
    # the low supply reads high at the cold end and low at the hot end, the high supply the reverse
    d_lo = 0.0026 * np.linspace(+0.10, -0.20, len(TEMPS))
    d_hi = 0.0026 * np.linspace(-0.25, +0.15, len(TEMPS))
    want = np.max([np.zeros_like(d_lo), d_lo, d_hi], axis=0) - np.min([np.zeros_like(d_lo), d_lo, d_hi], axis=0)
    want /= 0.0026
    by = {1.08: x_nom + d_lo, 1.2: x_nom, 1.32: x_nom + d_hi}
    fwd = sensor.supply_shift(TEMPS, by, 1.2, 2)
    rev = sensor.supply_shift(TEMPS, dict(reversed(list(by.items()))), 1.2, 2)
    np.testing.assert_allclose(fwd, want, atol=1e-9)
    np.testing.assert_allclose(rev, want, atol=1e-9)
    assert np.all(fwd > 0)


def test_margins_take_the_nearer_end_of_the_swing_in_either_order(swing):
    lo, hi = swing
    mid = (lo + hi) / 2
    near_floor = (lo + 0.012, mid)      # 12 mV over the floor, far under the ceiling
    near_ceiling = (mid, hi - 0.014)    # far over the floor, 14 mV under the ceiling
    for first, second, want in ((near_floor, near_ceiling, [0.012, 0.014]),
                                (near_ceiling, near_floor, [0.014, 0.012])):
        b = dsm_model.Batch(counts=np.zeros(2), fine=np.zeros(2), vmin=np.array([first[0], second[0]]),
                            vmax=np.array([first[1], second[1]]))
        np.testing.assert_allclose(sensor.margins(b, (lo, hi)), want, atol=1e-12)
    # a state past either end is a negative margin
    b = dsm_model.Batch(counts=np.zeros(2), fine=np.zeros(2), vmin=np.array([lo - 0.003, mid]),
                        vmax=np.array([mid, hi + 0.002]))
    np.testing.assert_allclose(sensor.margins(b, (lo, hi)), [-0.003, -0.002], atol=1e-12)


@pytest.mark.parametrize("where", ["first", "last"])
def test_figure_takes_the_worst_temperature(where):
    rng = np.random.default_rng(21)
    z = rng.standard_normal((50, 5))
    z = (z - z.mean(axis=0)) / z.std(axis=0, ddof=1)      # each column exactly mean 0, sd 1
    means = np.array([-0.30, 0.10, 0.05, -0.02, 0.15])    # worst: |-0.30| + 3 * 0.20 = 0.90
    sds = np.array([0.20, 0.15, 0.10, 0.12, 0.18])
    order = np.arange(5) if where == "first" else np.r_[1:5, 0]
    err = (means + sds * z)[:, order]
    f = sensor.figure(err, 1.0)
    assert f["worst_at"] == (0 if where == "first" else 4)
    assert f["figure"] == pytest.approx(0.90, abs=1e-12)


# ---------------------------------------------------------------- 4. no overflow

def _swing_margins(d, n, swing):
    return sensor.margins(sensor.convert(d, n), swing)


def _plant_vth(d, die, swing, n, sign):
    """d with die's VTH stepped (down: sign -1, up: +1) until its states just leave the swing."""
    lo, hi = swing
    for mv in np.arange(0.0, 250.0, 0.25):
        vth = d.vth.copy()
        vth[die] += sign * mv * 1e-3
        p = d.with_(vth=vth)
        b = sensor.convert(p, n)
        out = (b.vmin[die] - lo).min() if sign < 0 else (hi - b.vmax[die]).min()
        if out < 0:
            return p, float(out)
    raise AssertionError("no VTH step took the die out of the swing")


@pytest.mark.parametrize("end", ["floor", "ceiling"])
def test_one_die_just_out_of_the_swing_is_an_overflow(spec, flow, swing, end):
    n, planted = 64, 6
    d = make_dies(20, seed=1)
    base = flow._overflow(spec, d, n, {})
    assert base["ok"] is True and all(v["ok"] for v in base["cases"].values())
    assert _swing_margins(d, n, swing).min() > 0.01
    p, out = _plant_vth(d, planted, swing, n, -1 if end == "floor" else +1)
    assert -5e-3 < out < 0                                   # just out, not far out
    m = _swing_margins(p, n, swing)
    assert np.all(np.delete(m, planted, axis=0) >= 0)        # every other die passes
    res = flow._overflow(spec, p, n, {})
    assert res["ok"] is False
    own = res["cases"]["own offsets"]
    assert own["ok"] is False and own["die"] == planted and own["margin"] == pytest.approx(out, abs=1e-15)
    lo, hi = swing
    b = sensor.convert(p, n)
    if end == "floor":
        assert (b.vmin[planted] - lo).min() < 0 and (hi - b.vmax[planted]).min() > 0
    else:
        assert (hi - b.vmax[planted]).min() < 0 and (b.vmin[planted] - lo).min() > 0


def test_overflow_runs_the_comparator_offset_at_3_sigma_both_ways_and_reads_the_corners(spec, flow, swing):
    d = make_dies(20, seed=1)
    corner = {"margin": -1e-3, "margin_at": {"temp": 80.0, "vdd": 1.2}, "swing": list(swing)}
    res = flow._overflow(spec, d, 64, {"tt": corner})
    sd = float(d.vos_cmp[:, 0].std(ddof=1))
    assert res["cmp_sd"] == pytest.approx(sd)
    assert len(res["cases"]) == 4 and res["cases"]["corner tt"]["ok"] is False and res["ok"] is False
    k = spec.checks["cmp_sigmas"]
    for sign in (+1, -1):
        m = _swing_margins(d.with_(vos_cmp=sign * k * sd), 64, swing)
        case = [v for c, v in res["cases"].items() if c.startswith("comparator " + ("+" if sign > 0 else "-"))]
        assert len(case) == 1 and case[0]["margin"] == pytest.approx(m.min(), abs=1e-15)


# ---------------------------------------------------------------- 5. calibration on the reading

def test_a_die_that_is_the_typical_reading_times_a_gain_plus_an_offset_has_no_two_point_error(cal):
    for bow in (0.0, 2e-6):             # a straight reading (the master exact) and a bowed one
        x_typ = 0.26 + 0.0026 * (TEMPS + 20.0) + bow * (TEMPS - 30.0) ** 2
        for g, o in ((1.03, 0.004), (0.97, -0.006), (1.02, 0.0)):
            x_die = g * x_typ + o
            e = sensor.errors(TEMPS, np.vstack([x_typ, x_die]), cal, master_of=x_typ)
            # the trim takes the die onto the typical part: its error is the typical part's (0 if straight)
            np.testing.assert_allclose(e["err_2pt"][1], e["err_2pt"][0], atol=1e-9)
            if bow == 0.0:
                np.testing.assert_allclose(e["err_2pt"][1], 0.0, atol=1e-9)
            one = e["err_1pt"][1] - e["err_1pt"][0]
            i30 = int(np.flatnonzero(TEMPS == cal["cal_one_point"])[0])
            assert abs(one[i30]) < 1e-9
            if o == 0.0:
                np.testing.assert_allclose(one, 0.0, atol=1e-9)
            else:
                assert np.abs(one).max() > 0.1          # a gain trim leaves an offset's error


def test_reading_is_bs_or_x():
    n = 16384
    counts = np.array([[0, 1000, 4096], [8192, 12000, 16384]])
    bs = counts / n
    np.testing.assert_array_equal(sensor.reading(counts, n, "bs"), bs)
    x = sensor.reading(counts, n, "x")
    np.testing.assert_allclose(x, 5 * bs / (1 + 4 * bs), rtol=1e-15)
    np.testing.assert_allclose(x, np.vectorize(dsm_model.reading)(bs), rtol=1e-15)
    np.testing.assert_allclose(sensor.reading(counts, n), x, rtol=0)       # x by default
    np.testing.assert_allclose(sensor.reading(counts, n, "x", ratio=3), 4 * bs / (1 + 3 * bs), rtol=1e-15)
    # X inverts ideal_bs: the count of an ideal conversion reads back V_I / VDACS_H
    assert sensor.reading(n * dsm_model.ideal_bs(0.12, 0.33), n) == pytest.approx(0.12 / 0.33, rel=1e-12)
    for kind in ("X", "count", "", None):
        with pytest.raises(ValueError):
            sensor.reading(counts, n, kind)


# ---------------------------------------------------------------- 6. the error budget

BUDGET_TEMPS = [-20.0, -10.0, 10.0, 30.0, 65.0, 80.0]


@pytest.fixture(scope="module")
def budget_runs(spec, cal):
    n, lim, sig = 4096, spec.row("err_2pt").limit, spec.checks["budget"]["tolerance"]
    typ = typical_die(BUDGET_TEMPS)
    both = make_dies(40, BUDGET_TEMPS, seed=2, vi_sd=3e-4, vos_cmp_sd=0.0)
    vos_only = make_dies(40, BUDGET_TEMPS, seed=2, vos_cmp_sd=0.0)
    return {"both": sensor.budget(both, typ, n, cal, "err_2pt", lim, sig),
            "vos only": sensor.budget(vos_only, typ, n, cal, "err_2pt", lim, sig)}


@pytest.mark.parametrize("case", ["both", "vos only"])
def test_budget_terms_add_up_to_its_sum_and_the_sum_holds_against_the_whole(budget_runs, case):
    b = budget_runs[case]
    assert set(b["sources"]) == set(sensor.SOURCES) | {sensor.QUANTISATION}
    assert b["var_sum"] == pytest.approx(sum(s["sd"] ** 2 for s in b["sources"].values()))
    assert b["budget_sum"] == pytest.approx(b["var_sum"] + sum(b["covariances"].values())
                                            + sum(b["interactions"].values()), rel=1e-12)
    for s in b["sources"].values():                     # a share of the whole's variance, not of sd
        assert s["share"] == pytest.approx(s["sd"] ** 2 / b["var_whole"], rel=1e-12, abs=1e-15)
    assert b["ratio"] == pytest.approx(b["var_whole"] / b["budget_sum"], rel=1e-12)
    assert b["pass"] is True and abs(b["ratio"] - 1) <= b["tolerance"]
    assert b["whole"]["sd"] ** 2 == pytest.approx(b["var_whole"])
    assert b["temp"] in BUDGET_TEMPS and b["key"] == "err_2pt"


def test_budget_verdict_just_past_its_tolerance_each_side(spec, cal):
    """The same dies judged with the tolerance just under and just over the ratio's distance from 1."""
    n, lim = 4096, spec.row("err_2pt").limit
    typ = typical_die(BUDGET_TEMPS)
    dies = make_dies(40, BUDGET_TEMPS, seed=2, vi_sd=3e-4, vos_cmp_sd=0.0)
    d = abs(sensor.budget(dies, typ, n, cal, "err_2pt", lim, 1.0)["ratio"] - 1)
    assert sensor.budget(dies, typ, n, cal, "err_2pt", lim, d * 1.001 + 1e-12)["pass"] is True
    assert sensor.budget(dies, typ, n, cal, "err_2pt", lim, d * 0.999)["pass"] is False


def test_a_source_counted_twice_or_left_out_is_outside_the_tolerance(budget_runs):
    """The tolerance is tight enough to tell: the OTA source's variance doubled or dropped from the sum."""
    b = budget_runs["both"]
    ota = b["sources"]["OTA offset, its drift and gain"]["sd"] ** 2
    for bad in (b["budget_sum"] + ota, b["budget_sum"] - ota):
        assert abs(b["var_whole"] / bad - 1) > b["tolerance"]


def test_budget_with_only_the_ota_offset_varying_is_the_ota_offsets(budget_runs):
    s = budget_runs["vos only"]["sources"]
    ota = "OTA offset, its drift and gain"
    assert max(s, key=lambda k: s[k]["share"]) == ota and s[ota]["share"] > 0.5
    for name in ("front-end (process and mismatch)", "capacitor mismatch",
                 "comparator offset and the bias levels (VCM, VTH)"):
        assert s[name]["sd"] < 1e-9, name
    # with V_I varying too, the front-end has a share of its own
    assert budget_runs["both"]["sources"]["front-end (process and mismatch)"]["share"] > 0.05


def test_budget_holds_what_the_report_and_the_datasheet_read(spec, flow, budget_runs):
    b = dict(budget_runs["both"])
    for k in ("key", "temp", "whole", "sources", "var_sum", "covariances", "interactions", "budget_sum",
              "var_whole", "ratio", "tolerance", "pass"):
        assert k in b, k
    assert {"figure", "sd"} <= set(b["whole"])
    for s in b["sources"].values():
        assert {"figure", "sd", "share"} <= set(s)
    b["front_end_split"] = {}
    lines = flow.report_lines(spec, {"schematic": {"budget": b}})
    text = "\n".join(lines)
    for name in b["sources"]:
        assert name in text
    assert "pass" in lines[-1]


def test_split_front_end_runs_each_population_alone(cal):
    typ = typical_die(BUDGET_TEMPS)
    vi0, vh0 = typical_curves(BUDGET_TEMPS)
    rng = np.random.default_rng(9)
    u = (np.asarray(BUDGET_TEMPS) + 20) / 100
    vi_local = vi0 + 3e-4 * rng.standard_normal((12, 1)) * (u - 0.5) ** 2 * 4
    flat = np.broadcast_to(vi0, (8, len(BUDGET_TEMPS)))
    out = sensor.split_front_end({"global": (flat, np.broadcast_to(vh0, flat.shape)),
                                  "local": (vi_local, np.broadcast_to(vh0, vi_local.shape))},
                                 typ, 1024, cal, "err_2pt", 0)
    assert out["global"]["n"] == 8 and out["local"]["n"] == 12
    assert out["global"]["sd"] < 1e-9 < out["local"]["sd"]


# ---------------------------------------------------------------- 7. bad input to the readers

GOOD_OP = "c1 2.0e-13\nc4 8.0e-13\ncint 2.0e-12\ngain 1500\n"


def test_read_op_reads_a_good_file(flow, tmp_path):
    p = tmp_path / "die.op"
    p.write_text("\n" + GOOD_OP + "\n")                      # blank lines are allowed
    assert flow.read_op(p) == {"c1": 2.0e-13, "c4": 8.0e-13, "cint": 2.0e-12, "gain": 1500.0}


@pytest.mark.parametrize("text, line", [
    ("c1 2.0e-13\nc4 8.0e-13 extra\ncint 2.0e-12\ngain 1500\n", 2),      # garbled: three fields
    ("c1 2.0e-13\nc4\ncint 2.0e-12\ngain 1500\n", 2),                    # garbled: one field
    ("c1 2.0e-13\nc5 8.0e-13\ncint 2.0e-12\ngain 1500\n", 2),            # a name it does not know
    ("c1 2.0e-13\nc4 8.0e-13\ncint 2.0e-12\ngain 1500\nc1 2.1e-13\n", 5),  # a name twice
    ("c1 2.0e-13\nc4 -8.0e-13\ncint 2.0e-12\ngain 1500\n", 2),           # negative
    ("c1 2.0e-13\nc4 8.0e-13\ncint 0\ngain 1500\n", 3),                  # zero
    ("c1 2.0e-13\nc4 8.0e-13\ncint 2.0e-12\ngain nan\n", 4),             # not finite
    ("c1 2.0e-13\nc4 8.0e-13\ncint 2.0e-12\ngain inf\n", 4),
    ("c1 2.0e-13\nc4 8.0e-13\ncint 2.0e-12\ngain big\n", 4),             # not a number
    ("c1 2.0e-13\nc4 8.0e-13\ncint 2,0e-12\ngain 1500\n", 3),
])
def test_read_op_rejects_a_bad_line_naming_the_file_and_line(flow, tmp_path, text, line):
    p = tmp_path / "die.op"
    p.write_text(text)
    with pytest.raises(AvocetError) as e:
        flow.read_op(p)
    assert f"{p}:{line}:" in str(e.value)
    assert e.value.line == line


def test_read_op_rejects_a_missing_file_or_name(flow, tmp_path):
    with pytest.raises(AvocetError) as e:
        flow.read_op(tmp_path / "die.op")
    assert str(tmp_path / "die.op") in str(e.value)
    p = tmp_path / "short.op"
    p.write_text("c1 2.0e-13\ncint 2.0e-12\n")
    with pytest.raises(AvocetError) as e:
        flow.read_op(p)
    assert str(p) in str(e.value) and "c4" in str(e.value) and "gain" in str(e.value)
    p.write_text("")
    with pytest.raises(AvocetError) as e:
        flow.read_op(p)
    assert str(p) in str(e.value)


NETLIST = """* the sensor
.subckt tsense vdd vss bs
XC9 t b1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
x0 vdd vss bs dsm1
.ends
.subckt dsm1 vdd vss vi vh bs
XC1 t b1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XC4a t b4 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XC4b b4 t cap_cmim w=11.5e-6 l=11.5e-6 m=1
XCI x vo cap_cmim w=11.5e-6 l=11.5e-6 m=1
XCI2 vo x cap_cmim w=11.5e-6 l=11.5e-6 m=1
XM1 vo x vss vss sg13_lv_nmos w=1e-6 l=1e-6
.ends
"""


def test_cap_groups_reads_the_groups_of_dsm1_only(flow, tmp_path):
    p = tmp_path / "tsense.spice"
    p.write_text(NETLIST)
    assert flow.cap_groups(p) == {"c1": ["xc1"], "c4": ["xc4a", "xc4b"], "cint": ["xci", "xci2"]}


@pytest.mark.parametrize("drop, group", [("XC1 ", "c1"), ("XC4", "c4"), ("XCI", "cint")])
def test_cap_groups_with_a_group_missing_names_the_netlist(flow, tmp_path, drop, group):
    p = tmp_path / "tsense.spice"
    p.write_text("\n".join(l for l in NETLIST.splitlines() if not l.startswith(drop)) + "\n")
    with pytest.raises(AvocetError) as e:
        flow.cap_groups(p)
    assert str(p) in str(e.value) and group in str(e.value)


def _write_ascii_raw(path: Path, names, columns):
    """An ngspice ASCII raw file (what `set filetype=ascii` writes)."""
    npts = len(columns[0])
    lines = ["Title: comparator", "Date: Thu Jan  1 00:00:00  2026", "Command: ngspice-42",
             "Plotname: DC transfer characteristic", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {npts}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines.append("Values:")
    for k in range(npts):
        lines.append(f" {k}\t{columns[0][k]:.15e}")
        lines += [f"\t{c[k]:.15e}" for c in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_comparator_offset_is_where_the_output_falls_through_mid_rail(flow, tmp_path):
    vdd, off = 1.2, 4.7e-3
    vd = np.arange(-0.02, 0.02 + 1e-9, 2e-4)
    c = np.clip(vdd / 2 - 80.0 * (vd - off), 0.0, vdd)
    p = tmp_path / "die_cmp.raw"
    _write_ascii_raw(p, ["v(v-sweep)", "v(vd)", "v(x0.xmod.xcmp.c)"], [vd, vd, c])
    assert flow.comparator_offset(p, vdd) == pytest.approx(off, abs=1e-9)
    # an output that never falls through mid-rail is an error naming the file
    _write_ascii_raw(p, ["v(v-sweep)", "v(vd)", "v(x0.xmod.xcmp.c)"], [vd, vd, np.full_like(vd, vdd)])
    with pytest.raises(AvocetError) as e:
        flow.comparator_offset(p, vdd)
    assert str(p) in str(e.value)


def test_at_temp_interpolates_inside_the_sweep_and_refuses_outside(flow):
    d = make_dies(3, seed=5)
    p = flow.at_temp(d, 1, 27.0)
    assert p["vi"] == pytest.approx(0.6 * d.vi[1, 9] + 0.4 * d.vi[1, 10], rel=1e-12)   # 25 and 30 C
    assert p["vos_cmp"] == d.vos_cmp[1, 0] and p["c4"] == d.c4[1, 0]
    assert set(p) == set(sensor.PER_TEMP) | set(sensor.PER_DIE)
    assert flow.at_temp(d, 2, 80.0)["vi"] == d.vi[2, -1]
    for t in (-20.5, 80.5):
        with pytest.raises(AvocetError):
            flow.at_temp(d, 0, t)


def test_fine_count_of_a_run_is_run_batchs_fine(flow):
    d = make_dies(2, temps=[-20.0, 27.0, 80.0], seed=6)
    one = sensor.stack([27.0], [flow.at_temp(d, 1, 27.0)])
    p = flow.at_temp(d, 1, 27.0)
    tr = dsm_model.run(p["vi"], p["vh"], 64, flow.params_of(p))
    got = flow.fine_count({"bits": tr.bits, "vout": tr.vout}, p)
    assert got == pytest.approx(float(sensor.convert(one, 64).fine[0, 0]), abs=1e-9)


def test_stack_shapes_dies_by_temperatures():
    d = make_dies(2, temps=[-20.0, 30.0, 80.0], seed=7)
    parts = [{**{f: getattr(d, f)[k] for f in sensor.PER_TEMP}, **{f: getattr(d, f)[k, 0] for f in sensor.PER_DIE}}
             for k in range(2)]
    s = sensor.stack(d.temps, parts)
    assert s.n == 2 and s.vi.shape == (2, 3) and s.c1.shape == (2, 1)
    for f in sensor.PER_TEMP + sensor.PER_DIE:
        np.testing.assert_array_equal(getattr(s, f), getattr(d, f))
    np.testing.assert_array_equal(sensor.convert(s, 64).counts, sensor.convert(d, 64).counts)
    with pytest.raises(ValueError):
        sensor.stack([0.0], [])


# ---------------------------------------------------------------- 8. dark current

def test_dark_current_error_is_6_5_percent_a_degree_either_sign(spec):
    doubling = spec.checks["dark_doubling"]
    assert doubling == 11.0
    assert sensor.dark_current_error(1.0, doubling) == pytest.approx(0.065, abs=5e-4)
    assert sensor.dark_current_error(1.0, doubling) == pytest.approx(2 ** (1 / 11) - 1, rel=1e-12)
    for e in (0.3, 1.0, 2.5):
        assert sensor.dark_current_error(-e, doubling) == sensor.dark_current_error(e, doubling)
    assert sensor.dark_current_error(0.0, doubling) == 0.0
    assert sensor.dark_current_error(11.0, doubling) == pytest.approx(1.0)
