"""tsense's reading witnesses (blocks/tsense/witnesses.py) on synthetic counts, no simulator.

The counts are built the way the die decks and the model would leave them: 40 dies at the spec's 21
grid temperatures, each die's X = V_I/VDACS_H a gain, an offset and a curvature away from a typical
curve running from 0.30 at -20 C to 0.44 at 80 C, then bs = X/(5 - 4 X) and the count round(bs N).
The figures beside them are made by avocet.sensor exactly as flow.measure makes them (reading X,
errors, the 3-sigma figure, the rows' mean and sd; the supply shift of each corner's part through
the master at 1.2 V as flow._supply does). The witness must agree with those honest figures and
disagree with each planted error: a factor of 2, the best temperature or corner for the worst, a
trim with its gain inverted, a trim acting on bs instead of X, and one item moved by 1e-3 C.
"""
from __future__ import annotations

import copy
import dataclasses

import numpy as np
import pytest

from avocet import project, sensor, witness

N = 16384
RATIO = 4
NDIES = 40
VDDS = (1.08, 1.2, 1.32)
CORNERS = ("tt", "ff_wcs", "ss_bcs")
ROWS = ("err_2pt", "err_1pt")
# an item moved by this much must fail: a thousand times the witness's tolerance of 1e-6 C
NUDGE = 1.0e-3


# ---------------------------------------------------------------- the synthetic sign-off

@pytest.fixture(scope="module")
def W():
    return project.block("tsense").module("witnesses")


@pytest.fixture(scope="module")
def spec():
    return project.block("tsense").spec


def temps_of(spec) -> np.ndarray:
    c = spec.conditions
    t0, t1 = c["temp_range"]
    return np.arange(t0, t1 + c["temp_step"] / 2, c["temp_step"], dtype=float)


def typical_x(temps) -> np.ndarray:
    """0.30 at -20 C to 0.44 at 80 C, bowed by a few mC's worth of X in the middle."""
    u = (temps - temps[0]) / (temps[-1] - temps[0])
    return 0.30 + 0.14 * u - 0.004 * u * (1.0 - u)


def counts_of(x) -> np.ndarray:
    bs = x / (5.0 - 4.0 * x)
    return np.round(bs * N)


def dies_x(temps, rng) -> np.ndarray:
    """Dies x temps of X: each die's own gain, offset and curvature about the typical curve."""
    x0 = typical_x(temps)
    u = (temps - temps[0]) / (temps[-1] - temps[0])
    g = 1.0 + 0.01 * rng.standard_normal((NDIES, 1))
    o = 0.003 * rng.standard_normal((NDIES, 1))
    k = 0.001 * rng.standard_normal((NDIES, 1))
    return g * x0[None, :] + o + k * (u * (1.0 - u))[None, :]


def part_x(temps, corner_index: int, vdd: float) -> np.ndarray:
    """A corner's part at one supply: its own offset and gain, and a supply term that grows with
    temperature (so the shift over supplies is largest at one end)."""
    x0 = typical_x(temps)
    u = (temps - temps[0]) / (temps[-1] - temps[0])
    off = (-0.004, 0.002, 0.006)[corner_index]
    gain = (1.0, 1.012, 0.991)[corner_index]
    dv = vdd - 1.2
    supply = (0.002 + 0.001 * corner_index) * dv * (1.0 + 2.0 * u) + 0.0004 * corner_index * dv * dv
    return gain * x0 + off + supply


def cal(c) -> dict:
    return {k: c[k] for k in ("cal_two_point", "cal_one_point", "master_order")}


def build_out(spec) -> dict:
    """`out` as flow.measure leaves it for the witnesses: figures, mc (temps, counts, rows' mean and
    sd) and supply (per corner the counts at each supply and the shift)."""
    c = spec.conditions
    temps = temps_of(spec)
    rng = np.random.default_rng(7301)
    counts = counts_of(dies_x(temps, rng))
    out = {"figures": {}, "n_design": N, "corners": list(CORNERS)}
    fig = out["figures"]

    supply = {}
    for i, cn in enumerate(CORNERS):
        cts = {v: counts_of(part_x(temps, i, v)) for v in VDDS}
        vd = {v: sensor.reading(cts[v], N, "x", RATIO) for v in VDDS}
        shift = sensor.supply_shift(temps, vd, c["vdd"], c["master_order"])
        supply[cn] = {"shift": float(shift.max()), "temp": float(temps[int(shift.argmax())]),
                      "counts": {f"{v:.2f}": cts[v].tolist() for v in VDDS}}
    out["supply"] = supply
    fig["supply_shift"] = supply[max(supply, key=lambda cn: supply[cn]["shift"])]["shift"]

    errs = sensor.errors(temps, sensor.reading(counts, N, c["reading"], RATIO), cal(c))
    mc = {"samples": NDIES, "rows": {}}
    for key in ROWS:
        f = sensor.figure(errs[key], spec.row(key).limit)
        e = errs[key]
        mc["rows"][key] = {"figure": f["figure"], "temp": float(temps[f["worst_at"]]),
                           "mean": e.mean(axis=0).tolist(), "sd": e.std(axis=0, ddof=1).tolist()}
        fig[key] = f["figure"]
    mc["temps"] = temps.tolist()
    mc["counts"] = counts.tolist()
    out["mc"] = mc
    return out


@pytest.fixture(scope="module")
def out(spec):
    return build_out(spec)


@pytest.fixture(scope="module")
def recs(W, spec, out):
    return W.measure(spec, copy.deepcopy(out), N, RATIO)


def verdict(rec: dict) -> dict:
    return witness.judge(dict(rec))


def planted(rec: dict, value) -> dict:
    """The record with another figure in it, its verdict worked out again."""
    return verdict({**rec, "figure": value})


# ---------------------------------------------------------------- wrong figures, made by hand

def hand_errors(temps, r, c, invert_gain: bool = False) -> dict:
    """Two- and one-point errors of readings r (dies x temps) with numpy alone: np.polyfit master on
    the dies' mean, gain and offset by hand; invert_gain takes 1/gain in both trims."""
    nominal = r.mean(axis=0)
    coef = np.polyfit(nominal, temps, c["master_order"])
    i1, i2 = (int(np.flatnonzero(temps == t)[0]) for t in c["cal_two_point"])
    g = (nominal[i2] - nominal[i1]) / (r[:, i2] - r[:, i1])
    if invert_gain:
        g = 1.0 / g
    o = nominal[i1] - g * r[:, i1]
    e2 = np.polyval(coef, g[:, None] * r + o[:, None]) - temps
    j = int(np.flatnonzero(temps == c["cal_one_point"])[0])
    g1 = nominal[j] / r[:, j]
    if invert_gain:
        g1 = 1.0 / g1
    e1 = np.polyval(coef, g1[:, None] * r) - temps
    return {"err_2pt": e2, "err_1pt": e1}


def worst_3sigma(e) -> float:
    return float((np.abs(e.mean(axis=0)) + 3.0 * e.std(axis=0, ddof=1)).max())


def per_temp_from_rows(out, key) -> np.ndarray:
    row = out["mc"]["rows"][key]
    return np.abs(np.asarray(row["mean"])) + 3.0 * np.asarray(row["sd"])


def bs_supply_shift(out, c, corner) -> float:
    """A corner's supply shift with the readings taken as bs (count/N) instead of X."""
    temps = np.asarray(out["mc"]["temps"], dtype=float)
    cts = out["supply"][corner]["counts"]
    r = {k: np.asarray(v, dtype=float) / N for k, v in cts.items()}
    coef = np.polyfit(r[f"{c['vdd']:.2f}"], temps, c["master_order"])
    read = np.array([np.polyval(coef, v) for v in r.values()])
    return float((read.max(axis=0) - read.min(axis=0)).max())


# ---------------------------------------------------------------- 1. honest data agrees

def test_every_record_agrees_on_honest_data(recs, out):
    assert set(recs) == {"err_2pt.numpy", "err_1pt.numpy", "supply_shift.numpy"}
    for name, rec in recs.items():
        row = name.split(".", 1)[0]
        assert rec["row"] == row
        assert rec["figure"] == out["figures"][row]
        v = verdict(rec)
        assert v["pass"], (name, v["agreement"], v["items_failing"])
        assert v["items_failing"] == []
    # every grid temperature is an item of each error row, every corner one of the supply row
    assert len(recs["err_2pt.numpy"]["items"]) == len(out["mc"]["temps"])
    assert set(recs["supply_shift.numpy"]["items"]) == set(CORNERS)


def test_synthetic_figures_are_plausible(out):
    """The data is not degenerate: the errors and shifts are of a sensor's size, not zero."""
    f = out["figures"]
    assert 0.01 < f["err_2pt"] < 5.0
    assert 0.01 < f["err_1pt"] < 10.0
    assert 0.01 < f["supply_shift"] < 5.0
    shifts = [s["shift"] for s in out["supply"].values()]
    assert max(shifts) - min(shifts) > 0.01


# ---------------------------------------------------------------- 2. planted figures fail

@pytest.mark.parametrize("row", ROWS + ("supply_shift",))
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_figure_scaled_fails(recs, out, row, factor):
    rec = recs[f"{row}.numpy"]
    assert not planted(rec, out["figures"][row] * factor)["pass"]


@pytest.mark.parametrize("row", ROWS)
def test_error_figure_at_best_temperature_fails(recs, out, row):
    per_t = per_temp_from_rows(out, row)
    # the stored rows give back the figure at their worst temperature
    assert per_t.max() == pytest.approx(out["figures"][row], abs=1e-12)
    assert not planted(recs[f"{row}.numpy"], float(per_t.min()))["pass"]


def test_supply_figure_at_least_corner_fails(recs, out):
    least = min(s["shift"] for s in out["supply"].values())
    assert not planted(recs["supply_shift.numpy"], least)["pass"]


@pytest.mark.parametrize("row", ROWS)
def test_error_figure_with_trim_gain_inverted_fails(recs, out, spec, row):
    c = spec.conditions
    temps = np.asarray(out["mc"]["temps"], dtype=float)
    x = sensor.reading(out["mc"]["counts"], N, "x", RATIO)
    # the hand route with the gain right reproduces the figure: the inverted one differs only by 1/gain
    assert worst_3sigma(hand_errors(temps, x, c)[row]) == pytest.approx(out["figures"][row], abs=1e-8)
    wrong = worst_3sigma(hand_errors(temps, x, c, invert_gain=True)[row])
    assert not planted(recs[f"{row}.numpy"], wrong)["pass"]


@pytest.mark.parametrize("row", ROWS)
def test_error_figure_read_as_bs_fails(recs, out, spec, row):
    c = spec.conditions
    temps = np.asarray(out["mc"]["temps"], dtype=float)
    bs = np.asarray(out["mc"]["counts"], dtype=float) / N
    wrong = worst_3sigma(hand_errors(temps, bs, c)[row])
    assert not planted(recs[f"{row}.numpy"], wrong)["pass"]


def test_supply_figure_read_as_bs_fails(recs, out, spec):
    wrong = max(bs_supply_shift(out, spec.conditions, cn) for cn in out["supply"])
    assert not planted(recs["supply_shift.numpy"], wrong)["pass"]


# ---------------------------------------------------------------- 3. one item moved

def _far_temp(out, key) -> int:
    """The grid temperature where |mean| is largest: well above the nudge there, so |mean +- nudge|
    moves by the whole nudge (near 0 a nudge could cross the sign and move |mean| by less)."""
    mean = np.asarray(out["mc"]["rows"][key]["mean"])
    return int(np.argmax(np.abs(mean)))


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("sign", (+1, -1))
def test_one_temperature_mean_moved_fails_there_alone(W, spec, out, row, sign):
    o = copy.deepcopy(out)
    i = _far_temp(o, row)
    assert abs(o["mc"]["rows"][row]["mean"][i]) > 10 * NUDGE
    o["mc"]["rows"][row]["mean"][i] += sign * NUDGE
    recs = W.measure(spec, o, N, RATIO)
    v = verdict(recs[f"{row}.numpy"])
    assert not v["pass"]
    assert v["items_failing"] == [f"{o['mc']['temps'][i]:g} C"]
    # the other row and the supply row are untouched
    for other in set(recs) - {f"{row}.numpy"}:
        assert verdict(recs[other])["pass"], other


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", (+1, -1))
def test_one_corner_shift_moved_fails_there_alone(W, spec, out, corner, sign):
    o = copy.deepcopy(out)
    o["supply"][corner]["shift"] += sign * NUDGE
    v = verdict(W.measure(spec, o, N, RATIO)["supply_shift.numpy"])
    assert not v["pass"]
    assert v["items_failing"] == [corner]


# ---------------------------------------------------------------- 4. order does not matter

def _reordered(out, vdds_reversed: bool, corners_reversed: bool) -> dict:
    o = copy.deepcopy(out)
    sup = {}
    names = list(o["supply"])[::-1] if corners_reversed else list(o["supply"])
    for cn in names:
        s = dict(o["supply"][cn])
        keys = list(s["counts"])[::-1] if vdds_reversed else list(s["counts"])
        s["counts"] = {k: s["counts"][k] for k in keys}
        sup[cn] = s
    o["supply"] = sup
    return o


@pytest.mark.parametrize("vdds_reversed,corners_reversed", [(True, False), (False, True), (True, True)])
def test_supply_record_is_the_same_in_either_order(W, spec, out, recs, vdds_reversed, corners_reversed):
    o = _reordered(out, vdds_reversed, corners_reversed)
    if vdds_reversed:
        assert list(o["supply"]["tt"]["counts"]) == ["1.32", "1.20", "1.08"]
    if corners_reversed:
        assert list(o["supply"]) == list(CORNERS)[::-1]
    rec = W.measure(spec, o, N, RATIO)["supply_shift.numpy"]
    assert rec == recs["supply_shift.numpy"]
    assert verdict(rec)["pass"]


# ---------------------------------------------------------------- 5. garbled input

def test_no_counts_gives_no_error_row_witness(W, spec, out):
    o = copy.deepcopy(out)
    del o["mc"]["counts"]
    recs = W.measure(spec, o, N, RATIO)
    assert "err_2pt.numpy" not in recs
    assert "err_1pt.numpy" not in recs
    # the supply row keeps its own witness; the error rows then show none, which is no pass
    assert verdict(recs["supply_shift.numpy"])["pass"]
    v = witness.row_verdicts(list(ROWS) + ["supply_shift"], {"schematic": {"witnesses": recs}})
    assert v["err_2pt"] == {"pass": False, "witnesses": 0}
    assert v["err_1pt"] == {"pass": False, "witnesses": 0}
    assert v["supply_shift"] == {"pass": True, "witnesses": 1}


def test_counts_of_the_wrong_width_raise(W, spec, out):
    o = copy.deepcopy(out)
    o["mc"]["counts"] = [row[:-1] for row in o["mc"]["counts"]]   # the last temperature dropped
    with pytest.raises(Exception):
        W.measure(spec, o, N, RATIO)


@pytest.mark.parametrize("cond,value", [("cal_two_point", [-12, 65]), ("cal_two_point", [-10, 66]),
                                        ("cal_one_point", 31)])
def test_calibration_temperature_off_the_grid_raises(W, spec, out, cond, value):
    bad = dataclasses.replace(spec, conditions={**spec.conditions, cond: value})
    with pytest.raises(ValueError, match="not on the witness's temperature grid"):
        W.measure(bad, copy.deepcopy(out), N, RATIO)
