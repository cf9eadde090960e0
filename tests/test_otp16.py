"""otp16: the read path's gates on inputs built by hand, the read check on a synthetic waveform, and the
sign-off's figures against independent calculations (the campaign's tests carry 'campaign' in their names)."""
from __future__ import annotations

import copy
import dataclasses
import math
import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from avocet import faults, steps
from avocet.errors import AvocetError
from blockparts import block_fixtures

NB = 16
MASK = 0xFFFF


block, spec, flow = block_fixtures("otp16")


def _pwl(text: str):
    a = np.array(text.split(), float).reshape(-1, 2)
    return a[:, 0], a[:, 1]


def _edges(text: str, vdd: float, rising: bool) -> list[float]:
    """Start times of the PWL's full-swing edges (0 -> vdd rising, vdd -> 0 falling)."""
    t, v = _pwl(text)
    lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
    return [float(t[i]) for i in range(len(t) - 1) if v[i] == lo and v[i + 1] == hi]


def _search(spec, trips: dict, default: float = 0.99) -> list[int]:
    """The words a trip search reads, bit k's trip at ratio trips[k] (default for the others): each bit
    starts at the middle of checks.trip.sar_range and reads blown iff its ratio lies above its trip,
    then steps down after a blown read and up after an intact one, the step halved each time. Written
    from the spec alone, not from flow's own search."""
    lo, hi = spec.checks["trip"]["sar_range"]
    n = spec.checks["trip"]["sar_reads"]
    x = [(lo + hi) / 2] * NB
    words = []
    for j in range(n):
        d = (hi - lo) / 4 / 2 ** j
        blown = [x[k] > trips.get(k, default) for k in range(NB)]
        words.append(sum(1 << k for k in range(NB) if blown[k]))
        x = [x[k] - d if blown[k] else x[k] + d for k in range(NB)]
    return words


def _search_out(spec, trips: dict, default: float = 0.99, ahead: list[int] = ()) -> list[dict]:
    """The search's reads as check_reads gives them (words read `ahead` of it are edge reads)."""
    return ([{"kind": "edge", "after": w} for w in ahead]
            + [{"kind": "sar", "after": w} for w in _search(spec, trips, default)])


def _bisect(spec, trip: float) -> float:
    """Where a search of the spec's range and reads ends for a trip inside it: the middle of the last
    interval of plain bisection."""
    lo, hi = spec.checks["trip"]["sar_range"]
    for _ in range(spec.checks["trip"]["sar_reads"]):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if mid > trip else (mid, hi)
    return (lo + hi) / 2


def _landings(spec) -> np.ndarray:
    """Every ratio a search can end at: the middles of the range cut in 2 ** sar_reads intervals."""
    lo, hi = spec.checks["trip"]["sar_range"]
    m = 2 ** spec.checks["trip"]["sar_reads"]
    return lo + (np.arange(m) + 0.5) * (hi - lo) / m


# ---------------------------------------------------------------- sar_trip

def test_the_search_s_steps_follow_the_spec(spec, flow):
    """The first ratio is the range's middle, the first step a quarter of the range, each next one half
    the last: n reads leave the trip within half the last interval, the range over 2 ** (n + 1)."""
    lo, hi = spec.checks["trip"]["sar_range"]
    n = spec.checks["trip"]["sar_reads"]
    assert 0 < lo < 1 < hi and 2 <= n <= 12
    x0, st = flow.sar_steps(spec)
    assert x0 == pytest.approx((lo + hi) / 2, abs=1e-15)
    assert len(st) == n and st == pytest.approx([(hi - lo) / 4 / 2 ** j for j in range(n)], rel=1e-15)
    assert st[-1] == pytest.approx((hi - lo) / 2 ** (n + 1), rel=1e-15)
    # the resolution is well inside the witness' tolerance
    assert 2 * st[-1] < spec.checks["trip"]["tol"] / 4
    # the search never leaves the range: every step one way ends half a last interval inside its edge
    assert x0 - sum(st) == pytest.approx(lo + st[-1]) and x0 + sum(st) == pytest.approx(hi - st[-1])


@pytest.mark.parametrize("trip", [0.45, 0.7391, 0.9, 0.99, 1.0, 1.004, 1.0625, 1.2, 1.5, 1.6])
def test_sar_trip_lands_on_a_bit_s_trip(spec, flow, trip):
    _, st = flow.sar_steps(spec)
    lo, hi = spec.checks["trip"]["sar_range"]
    assert lo + 2 * st[-1] < trip < hi - 2 * st[-1]                  # inside what the search reaches
    for k in (0, 6, 15):
        reads = _search_out(spec, {k: trip})
        got = flow.sar_trip(spec, reads, k)
        assert abs(got - trip) <= st[-1] * (1 + 1e-9), (k, got)       # half the last interval
        assert got == pytest.approx(_bisect(spec, trip), abs=1e-12)
        assert np.min(np.abs(_landings(spec) - got)) < 1e-12
        # the others stay where theirs is
        assert flow.sar_trip(spec, reads, (k + 1) % NB) == pytest.approx(_bisect(spec, 0.99), abs=1e-12)


def test_sar_trip_takes_the_search_s_reads_only(spec, flow):
    """Reads of another kind ahead of the search (the Monte Carlo's edge reads) do not count."""
    trips = {k: 0.5 + 0.06 * k for k in range(NB)}
    alone = _search_out(spec, trips)
    ahead = _search_out(spec, trips, ahead=[0xAAAA, 0x5555])
    assert len(ahead) == len(alone) + 2
    for k in range(NB):
        assert flow.sar_trip(spec, ahead, k) == flow.sar_trip(spec, alone, k) == pytest.approx(
            _bisect(spec, trips[k]), abs=1e-12)


def test_sar_trip_outside_the_range(spec, flow):
    """Every read blown: the trip lies below the range (0); every read intact: above it (inf). The
    search's lowest read is at x0 - (every step but the last): a trip just below it reads blown every
    time, just above it reads intact once and lands inside; likewise at the top."""
    x0, st = flow.sar_steps(spec)
    lo, hi = spec.checks["trip"]["sar_range"]
    low, high = x0 - sum(st[:-1]), x0 + sum(st[:-1])
    assert (low, high) == (pytest.approx(lo + 2 * st[-1]), pytest.approx(hi - 2 * st[-1]))
    n = len(st)
    assert flow.sar_trip(spec, [{"kind": "sar", "after": MASK}] * n, 4) == 0.0
    assert flow.sar_trip(spec, [{"kind": "sar", "after": 0}] * n, 4) == math.inf
    for trip, want in ((0.1, 0.0), (low - 1e-6, 0.0), (low + 1e-6, low + st[-1]),
                       (2.5, math.inf), (high + 1e-6, math.inf), (high - 1e-6, high - st[-1])):
        reads = _search_out(spec, {4: trip})
        assert flow.sar_trip(spec, reads, 4) == pytest.approx(want, abs=1e-12), trip
        assert flow.sar_trip(spec, reads, 5) == pytest.approx(_bisect(spec, 0.99), abs=1e-12)


@pytest.mark.parametrize("extra", [-1, 1])
def test_sar_trip_a_wrong_number_of_search_reads_names_the_spec(spec, flow, extra):
    n = spec.checks["trip"]["sar_reads"]
    reads = _search_out(spec, {})
    reads = reads[:n - 1] if extra < 0 else reads + [{"kind": "sar", "after": 0}]
    with pytest.raises(AvocetError, match=rf"spec\.yaml:\d+: a trip search of {n} reads found {n + extra}"):
        flow.sar_trip(spec, reads, 0)
    # n reads of the search with extra reads of another kind are fine
    ok = _search_out(spec, {}, ahead=[0x1234] * 3)
    assert flow.sar_trip(spec, ok, 0) == pytest.approx(_bisect(spec, 0.99), abs=1e-12)


def test_sar_trip_one_bit_s_decision_flipped_moves_that_bit_alone(spec, flow):
    """Bit 9's decision at read j flipped, each j in turn: its trip moves by twice that read's step
    (down when the flipped read says blown), every other bit stays."""
    _, st = flow.sar_steps(spec)
    trips = {k: 0.62 + 0.043 * k for k in range(NB)}
    trips[9] = 0.8123
    reads = _search_out(spec, trips)
    # at least two reads each way: one flipped read leaves the search inside the range
    assert 2 <= sum((r["after"] >> 9) & 1 for r in reads) <= len(st) - 2
    before = {k: flow.sar_trip(spec, reads, k) for k in range(NB)}
    for j in range(len(st)):
        flipped = [dict(r) for r in reads]
        flipped[j]["after"] ^= 1 << 9
        after = {k: flow.sar_trip(spec, flipped, k) for k in range(NB)}
        now_blown = (flipped[j]["after"] >> 9) & 1
        assert after[9] == pytest.approx(before[9] + (-2 if now_blown else 2) * st[j], abs=1e-12), j
        assert {k: v for k, v in after.items() if k != 9} == {k: v for k, v in before.items() if k != 9}, j


# ---------------------------------------------------------------- check_spec: the search's checks

def _edited(spec, *path_value):
    """The spec with checks edited: (path tuple, value) pairs; a value of ... removes the key."""
    chk = copy.deepcopy(spec.checks)
    for path, v in path_value:
        d = chk
        for p in path[:-1]:
            d = d[p]
        if v is ...:
            del d[path[-1]]
        else:
            d[path[-1]] = v
    return dataclasses.replace(spec, checks=chk)


def test_check_spec_passes_the_spec_as_written(kit, spec, flow):
    flow.check_spec(kit, spec)


@pytest.mark.parametrize("rng, ok", [
    ([0.999, 1.7], True), ([1.0, 1.7], False),               # the low end below the reference
    ([0.3, 1.001], True), ([0.3, 1.0], False),               # the high end above it
    ([1e-6, 1.7], True), ([0.0, 1.7], False),                # a ratio above 0
    ([0.3], False), ([0.3, 1.7, 2.0], False), ("0.3..1.7", False), ([0.3, "1.7"], False), (None, False),
])
def test_check_spec_sar_range(kit, spec, flow, rng, ok):
    bad = _edited(spec, (("trip", "sar_range"), rng))
    if ok:
        flow.check_spec(kit, bad)
    else:
        with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: trip\.sar_range must be \[low < 1, high > 1\]"):
            flow.check_spec(kit, bad)


@pytest.mark.parametrize("n, ok", [(2, True), (1, False), (12, True), (13, False), (True, False), (7.0, False),
                                   (None, False)])
def test_check_spec_sar_reads(kit, spec, flow, n, ok):
    bad = _edited(spec, (("trip", "sar_reads"), n))
    if ok:
        flow.check_spec(kit, bad)
        assert len(flow.trip_reads(bad)) == n == len(flow.sar_steps(bad)[1])
    else:
        with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: trip\.sar_reads must be a whole number"):
            flow.check_spec(kit, bad)


@pytest.mark.parametrize("f, ok", [(0.999, True), (1.001, False)])
def test_check_spec_sar_window_ends_before_the_next_states_move(kit, spec, flow, f, ok):
    """The search's window starts t_sc + t_clk + 2 edges after a strobe and must end before the next
    read's states move (t_cycle - state_lead): 7.6 ns at the spec's timing."""
    tm = spec.checks["timing"]
    room = tm["t_cycle"] - tm["state_lead"] - tm["t_sc"] - tm["t_clk"] - 2 * tm["edge"]
    assert room == pytest.approx(7.6e-9)
    bad = _edited(spec, (("timing", "sar_window"), room * f))
    if ok:
        flow.check_spec(kit, bad)
        sch = flow.schedule(bad, flow.trip_reads(bad), lambda k, r: 0.0, spec.conditions["vdd"])
        win = _windows(sch["sar"]["dx"])
        nxt = sch["starts"][1:] + [sch["tstop"]]
        assert all(b < n - tm["state_lead"] for (_, b), n in zip(win, nxt))
    else:
        with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: timing: the trip search's step must end"):
            flow.check_spec(kit, bad)


@pytest.mark.parametrize("v, says", [(..., "missing"), (0.0, "must be a number > 0"), (-1e-9, "must be a number > 0"),
                                     ("1n", "must be a number > 0")])
def test_check_spec_sar_window_missing_or_not_a_number(kit, spec, flow, v, says):
    with pytest.raises(AvocetError, match=rf"spec\.yaml:\d+: 'timing\.sar_window' {says}"):
        flow.check_spec(kit, _edited(spec, (("timing", "sar_window"), v)))


# ---------------------------------------------------------------- trip_witness

def test_trip_witness_one_bit_just_past_either_side_fails(spec, flow):
    tol = spec.checks["trip"]["tol"]
    assert tol == 0.10
    for k in (0, 9, 15):
        for r, ok in ((1 + tol * 1.001, False), (1 - tol * 1.001, False),
                      (1 + tol * 0.999, True), (1 - tol * 0.999, True)):
            trips = {b: 1.0 for b in range(NB)}
            trips[k] = r
            w = flow.trip_witness(spec, trips)
            assert w["pass"] is ok, (k, r)
            assert w["bad"] == ({} if ok else {k: r})
            assert w["tol"] == tol


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -math.inf])
def test_trip_witness_a_bit_outside_the_range_or_nan_fails(spec, flow, bad):
    trips = {b: 1.0 for b in range(NB)}
    trips[3] = bad
    w = flow.trip_witness(spec, trips)
    assert w["pass"] is False and list(w["bad"]) == [3]


# ---------------------------------------------------------------- margin

def test_margin_on_and_around_each_edge(spec, flow):
    w = spec.checks["window"]
    lo, hi = w["intact_max"], w["blown_min"]
    assert (lo, hi) == (200.0, 5000.0)
    assert flow.margin(spec, lo) == pytest.approx(1.0)
    assert flow.margin(spec, hi) == pytest.approx(1.0)
    assert flow.margin(spec, lo * 0.999) < 1 and flow.margin(spec, lo * 0.999) == pytest.approx(0.999)
    assert flow.margin(spec, hi * 1.001) < 1 and flow.margin(spec, hi * 1.001) == pytest.approx(1 / 1.001)
    assert flow.margin(spec, lo * 1.001) > 1 and flow.margin(spec, hi * 0.999) > 1
    # in the middle: sqrt(200 x 5000) = 1000 is 5x from each edge; 400 and 2500 are 2x from the nearer
    assert flow.margin(spec, 1000.0) == pytest.approx(5.0)
    assert flow.margin(spec, 400.0) == pytest.approx(2.0)
    assert flow.margin(spec, 2500.0) == pytest.approx(2.0)
    assert flow.margin(spec, 300.0) == pytest.approx(1.5)      # the intact side, not the blown one
    assert flow.margin(spec, 4000.0) == pytest.approx(1.25)    # the blown side, not the intact one


@pytest.mark.parametrize("r", [0.0, math.inf, -5.0, math.nan])
def test_margin_of_a_trip_outside_the_range_is_zero(spec, flow, r):
    assert flow.margin(spec, r) == 0.0


# ---------------------------------------------------------------- spacing_needed

def test_spacing_needed(flow):
    s = [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 3.0e-9]
    assert flow.spacing_needed(dict(zip(s, [False, False, True, True, True]))) == 1.5e-9
    assert flow.spacing_needed(dict(zip(s, [True] * 5))) == 0.5e-9
    # a failing value above a passing one resets it: 0.5 and 1.0 pass, 1.5 fails
    assert flow.spacing_needed(dict(zip(s, [True, True, False, True, True]))) == 2.0e-9
    # the largest failing: nothing reads right together with every larger one
    assert flow.spacing_needed(dict(zip(s, [True, True, True, True, False]))) == math.inf
    assert flow.spacing_needed(dict(zip(s, [False] * 5))) == math.inf
    # order of the table does not matter
    assert flow.spacing_needed(dict(zip(s[::-1], [True, True, True, False, False]))) == 1.5e-9


# ---------------------------------------------------------------- idle_witness

def _header(temps, scale=1e-12):
    return {"temps": [float(t) for t in temps], "leak": [scale * math.exp(0.08 * t) for t in temps]}


def test_idle_witness_band_edges(spec, flow):
    h = spec.checks["header"]
    lo, hi = h["band"]
    temps = list(range(-20, 81, 10))
    hdr = _header(temps)
    expect = hdr["leak"][-1] * h["off_width"] / h["w"]         # at 80 C, the idle's worst
    assert h["off_width"] / h["w"] == pytest.approx(1.64)
    for f, ok in ((lo * 1.001, True), (lo * 0.999, False), (hi * 0.999, True), (hi * 1.001, False)):
        r = flow.idle_witness(spec, {"worst": expect * f, "at": 80.0}, hdr)
        assert r["pass"] is ok, f
        assert r["expected"] == pytest.approx(expect, rel=1e-12, abs=0)
        assert r["ratio"] == pytest.approx(f, rel=1e-12)
        assert r["temp"] == 80.0


def test_idle_witness_takes_the_header_at_the_block_s_worst_temperature(spec, flow):
    h = spec.checks["header"]
    temps = list(range(-20, 81, 10))
    hdr = _header(temps)
    k = temps.index(30)
    r = flow.idle_witness(spec, {"worst": hdr["leak"][k] * 1.64, "at": 30.0}, hdr)
    assert r["pass"] and r["ratio"] == pytest.approx(1.0)
    # the same current against the header at 80 C would be far outside the band
    assert hdr["leak"][-1] * h["off_width"] / h["w"] > 1.4 * r["block"]
    zero = flow.idle_witness(spec, {"worst": 1e-12, "at": 80.0}, {"temps": [80.0], "leak": [0.0]})
    assert zero["pass"] is False


# ---------------------------------------------------------------- judge_fault

def _rd(ok=True, bad=()):
    reads = [{"ok": True, "bad_bits": []}, {"ok": ok, "bad_bits": list(bad)}, {"ok": True, "bad_bits": []}]
    return {"ok": ok, "reads": reads}


def test_judge_fault_nothing_wrong_is_not_caught(spec, flow):
    r = flow.judge_fault(spec, _rd(), {"reads": _search_out(spec, {})}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is False
    assert "bits misread none" in r["detail"] and "none;" in r["detail"]


def test_judge_fault_a_misread_alone_is_caught(spec, flow):
    r = flow.judge_fault(spec, _rd(False, [3]), {"reads": _search_out(spec, {})}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is True and r["check"] == "read check"
    assert "bits misread [3]" in r["detail"]


def test_judge_fault_takes_the_trip_from_the_search_reads(spec, flow):
    """The trip reads of a fault as check_reads gives them: edge reads ahead of the search are not
    decisions of it (all blown there would put every trip below the range)."""
    reads = _search_out(spec, {}, ahead=[MASK, MASK])
    r = flow.judge_fault(spec, _rd(), {"reads": reads}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is False, r
    short = [x for x in reads if x["kind"] == "sar"][1:]
    with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: a trip search"):
        flow.judge_fault(spec, _rd(), {"reads": short}, {"r_ref": 1000.0, "r_link": 45.0})


def _next_to(spec, limit: float, above: bool, past: bool) -> float:
    """The ratio a search can end at next to limit: the first past it or the last inside, on the side
    above (past: > limit) or below (past: < limit)."""
    g = _landings(spec)
    if above:
        return float(g[g > limit].min() if past else g[g <= limit].max())
    return float(g[g < limit].max() if past else g[g >= limit].min())


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("caught", [True, False])
def test_judge_fault_one_trip_outside_tol_alone_is_caught(spec, flow, above, caught):
    """Bit 5's search ends at the ratio next to 1 +- tol that a search can end at: the first past it
    is caught, the last inside is not (one last interval apart); the margin stays far above its limit."""
    tol = spec.checks["trip"]["tol"]
    _, st = flow.sar_steps(spec)
    limit = 1 + tol if above else 1 - tol
    want = _next_to(spec, limit, above, caught)
    other = _next_to(spec, limit, above, not caught)
    assert abs(want - other) == pytest.approx(2 * st[-1], rel=1e-9)
    assert abs(want - 1) > tol if caught else abs(want - 1) <= tol
    reads = _search_out(spec, {5: want})
    assert flow.sar_trip(spec, reads, 5) == pytest.approx(want, abs=1e-12)
    r = flow.judge_fault(spec, _rd(), {"reads": reads}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is caught, r
    if caught:
        assert r["check"] == "trip witness" and "{5: " in r["detail"]
    else:
        assert "trips off the reference at none" in r["detail"]


@pytest.mark.parametrize("thr, edge, f, caught", [
    (1.06, 5000.0, 1.001, True), (1.06, 5000.0, 0.999, False),     # blown side: R_trip just above 2500
    (0.94, 200.0, 0.999, True), (0.94, 200.0, 1.001, False),       # intact side: R_trip just below 400
])
def test_judge_fault_one_bit_margin_below_the_row_limit_alone_is_caught(spec, flow, thr, edge, f, caught):
    """One bit's trip (within the witness' tolerance) sits just past the window margin's limit of 2 while
    the fifteen others are inside: R_ref is set so that bit's R_trip (its search's end x R_ref) is 2500
    or 400 ohm times f."""
    lim = spec.row("window_margin").limit
    assert lim == 2.0
    reads = _search_out(spec, {11: thr})
    x = flow.sar_trip(spec, reads, 11)
    assert x == pytest.approx(_bisect(spec, thr), abs=1e-12) and abs(x - 1) < spec.checks["trip"]["tol"]
    target = (edge / lim if edge > 1000 else edge * lim) * f
    r_ref = target / x
    others = flow.sar_trip(spec, reads, 0) * r_ref
    assert 2.0 < min(others / 200, 5000 / others)
    r = flow.judge_fault(spec, _rd(), {"reads": reads}, {"r_ref": r_ref, "r_link": 45.0})
    assert r["caught"] is caught, r
    if caught:
        assert r["check"] == "window margin"
        assert f"margin {min(target / 200, 5000 / target):.2f}" in r["detail"]


# ---------------------------------------------------------------- measure_mc

MC_SIGMA = {"local": 0.05, "global": 0.03, "local_ss_wcs": 0.08}
MC_RES = {"tt": {27: {"r_ref": 1000.0, "r_link": 45.0}}, "ss_wcs": {27: {"r_ref": 1090.0, "r_link": 52.0}}}
MC_NOMINAL = {"tt": 1.002, "ss_wcs": 0.995}


def _mc_runs(spec, flow, n, full, misread=None, outside=None):
    """check_reads of every Monte Carlo run: bit b of sample k trips at a draw of its population's
    sigma; misread (population, sample, read, bits) plants misread bits in one read; outside
    (population, sample, bit) puts one bit's trip below the search's range."""
    rng = np.random.default_rng(7)
    runs, trips = {}, {}
    for pop, *_ in flow.mc_populations(spec, full):
        for k in range(n):
            t = {b: float(np.clip(1 + MC_SIGMA[pop] * rng.standard_normal(), 0.5, 1.5)) for b in range(NB)}
            if outside and outside[:2] == (pop, k):
                t[outside[2]] = 0.1
            reads = [{"kind": "edge", "after": w, "ok": True, "bad_bits": []} for w in (0xAAAA, 0x5555)]
            reads += [dict(x, ok=True, bad_bits=[]) for x in _search_out(spec, t)]
            if misread and misread[:2] == (pop, k):
                reads[misread[2]] = dict(reads[misread[2]], ok=False, bad_bits=list(misread[3]))
            runs[f"mc_{pop}_{k:04d}"] = {"reads": reads, "ok": True}
            trips[(pop, k)] = t
    return runs, trips


def _measure_mc(spec, flow, monkeypatch, n, full, **plant):
    runs, trips = _mc_runs(spec, flow, n, full, **plant)
    monkeypatch.setattr(flow, "check_reads", lambda spec, run_dir, reads, vdd, t_sc=None, bits=None: runs[Path(run_dir).name])
    nokit = None                                   # measure_mc reads results, it runs nothing
    mc, rows = flow.measure_mc(nokit, spec, Path("/nonexistent/mc"), n, MC_RES, MC_NOMINAL, full)
    return mc, rows, trips


@pytest.mark.parametrize("full", [False, True])
def test_measure_mc_populations_and_combinations(spec, flow, monkeypatch, full):
    """CI: local and global at typical, one combination; the full sign-off adds local mismatch around
    the worst corner (its own reference and nominal trip), combined with the global one too, and the
    wider combination is the figure. A sample is one draw of the slice's own bit (bit 0)."""
    from avocet import yieldstats
    n = 5
    worst = spec.checks["mc"]["worst_corner"]
    assert worst == "ss_wcs"
    mc, rows, trips = _measure_mc(spec, flow, monkeypatch, n, full)
    pops = mc["populations"]
    want = {"local": ("tt", "mc"), "global": ("tt", "mc_global")}
    if full:
        want[f"local_{worst}"] = (worst, f"mm_{worst}")
    assert {p: (x["corner"], x["set"]) for p, x in pops.items()} == want
    assert set(mc["by_corner"]) == ({"tt", worst} if full else {"tt"})
    assert len(rows) == len(want) * n and {r["bit"] for r in rows} == {flow.FIGURE_BIT} == {0}
    c = spec.conditions
    sig = {}
    for pop, x in pops.items():
        seed0 = c["mc_seed_global"] if pop == "global" else c["mc_seed"]
        assert x["seed0"] == seed0 and x["samples"] == n and x["misreads"] == 0
        assert x["r_ref"] == MC_RES[x["corner"]][27]["r_ref"] and x["nominal"] == MC_NOMINAL[x["corner"]]
        a = np.array([_bisect(spec, trips[(pop, k)][0]) for k in range(n)])
        assert [r["trip_ratio"] for r in rows if r["population"] == pop] == pytest.approx(list(a), abs=1e-12)
        assert x["mean"] == pytest.approx(a.mean(), rel=1e-12) and x["outside_ramp"] == 0
        sig[pop] = np.std(a, ddof=1)
        assert x["sigma"] == pytest.approx(sig[pop], rel=1e-12)
        assert x["sigma_ucb"] == pytest.approx(yieldstats.sigma_upper(sig[pop], n), rel=1e-12)
        n_read = n * len(flow.SLICE_BITS) * flow.MC_EDGE_READS
        assert x["edge_yield_lcb"] == pytest.approx(yieldstats.clopper_pearson_lower(n_read, n_read), rel=1e-12)
    for at, cb in mc["by_corner"].items():
        local = "local" if at == "tt" else f"local_{at}"
        assert cb["three_sigma"] == pytest.approx(3 * math.sqrt(sig["global"] ** 2 + sig[local] ** 2), rel=1e-9)
        assert cb["mean"] == pytest.approx(pops["global"]["mean"] + pops[local]["mean"] - MC_NOMINAL["tt"], rel=1e-12)
    at = max(mc["by_corner"], key=lambda k: mc["by_corner"][k]["three_sigma"])
    assert mc["combined_at"] == at == (worst if full else "tt")
    assert mc["combined"] == mc["by_corner"][at] and mc["r_ref"] == 1000.0


@pytest.mark.parametrize("read, counted", [(0, True), (1, True), (2, False), (3, False)])
def test_measure_mc_counts_misreads_in_the_edge_reads_alone(spec, flow, monkeypatch, read, counted):
    """Misread bits in one of the MC_EDGE_READS edge reads of one sample count (that population, that
    sample); in a search read they do not (a search read has no word of its own). Both bits of the
    slice are read, so the bound counts two bits a read."""
    from avocet import yieldstats
    n = 4
    mc, rows, _ = _measure_mc(spec, flow, monkeypatch, n, False, misread=("global", 2, read, (3, 11)))
    bad = 2 if counted else 0
    assert mc["populations"]["global"]["misreads"] == bad and mc["populations"]["local"]["misreads"] == 0
    assert mc["misreads"] == bad
    assert {r["edge_misreads"] for r in rows if (r["population"], r["sample"]) == ("global", 2)} == {bad}
    assert {r["edge_misreads"] for r in rows if (r["population"], r["sample"]) != ("global", 2)} == {0}
    n_read = n * 2 * flow.MC_EDGE_READS
    assert mc["populations"]["global"]["edge_yield_lcb"] == pytest.approx(
        yieldstats.clopper_pearson_lower(n_read - bad, n_read), rel=1e-12)


def test_measure_mc_one_trip_outside_the_range_leaves_that_population_unbounded(spec, flow, monkeypatch):
    mc, _, _ = _measure_mc(spec, flow, monkeypatch, 4, False, outside=("local", 1, 0))
    loc, glob = mc["populations"]["local"], mc["populations"]["global"]
    assert loc["outside_ramp"] == 1 and loc["sigma"] == math.inf and loc["min"] == 0.0
    assert glob["outside_ramp"] == 0 and math.isfinite(glob["sigma"])
    assert mc["combined"]["sigma"] == math.inf and mc["combined"]["margin"] == 0.0


# ---------------------------------------------------------------- plant

@pytest.fixture(scope="module")
def netlist(kit, block, tmp_path_factory):
    sim_nl, _ = steps.netlists(kit, block, out=tmp_path_factory.mktemp("otp16_netlist"))
    return sim_nl


def _line(text, inst):
    hits = [l for l in text.splitlines() if l.split()[:1] == [inst]]
    assert len(hits) == 1, inst
    return hits[0]


def _retoken(line, i, new):
    t = line.split()
    t[i] = new
    return " ".join(t)


def _changed(before: str, after: str):
    a, b = Counter(before.splitlines()), Counter(after.splitlines())
    return sorted((a - b).elements()), sorted((b - a).elements())


_FAULTS = {f.name: f for f in faults.listed("otp16")}


def _plant(netlist, name, out):
    """The block's netlist with one of its fault files applied (avocet.faults)."""
    return faults.apply(_FAULTS[name], netlist, out)


def _subckt(text, name):
    lines = text.splitlines()
    i = next(j for j, l in enumerate(lines) if l.startswith(f".subckt {name} "))
    j = next(j for j in range(i, len(lines)) if lines[j].startswith(".ends"))
    return lines[i + 1:j]


def test_plant_fuse_ref_swapped(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = _plant(netlist, "fuse_ref_swapped", tmp_path / "f.spice").read_text()
    f0, r0 = _line(text, "XF0"), _line(text, "XR0")
    assert f0.split()[1:5] == ["f0", "vss", "fs0", "vss"] and r0.split()[1:4] == ["r0", "vss", "vss"]
    gone, new = _changed(text, out)
    assert gone == sorted([f0, r0])
    assert new == sorted([_retoken(f0, 1, "r0"), _retoken(r0, 1, "f0")])


def test_plant_ref_wrong_type(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = _plant(netlist, "ref_wrong_type", tmp_path / "f.spice").read_text()
    r0 = _line(text, "XR0")
    assert r0.split()[4] == "rppd"
    assert _changed(text, out) == ([r0], [_retoken(r0, 4, "rhigh")])


def test_plant_flop_clock_inverted(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = _plant(netlist, "flop_clock_inverted", tmp_path / "f.spice").read_text()
    ff0 = _line(text, "XFF0")
    assert ff0.split()[3] == "ck"
    assert _changed(text, out) == ([ff0], [_retoken(ff0, 3, "clkb")])
    # clkb is the clock buffer's inverted node, ck its output
    assert re.search(r"^XCK1 clk clkb ", text, re.M) and re.search(r"^XCK2 clkb ck ", text, re.M)


def test_plant_latch_node_loaded(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = _plant(netlist, "latch_node_loaded", tmp_path / "f.spice").read_text()
    s0 = _line(text, "XS0")
    gone, new = _changed(text, out)
    assert gone == [s0]
    body = _subckt(text, "otp16_sense")
    # the one instance line, a copy of the sense cell under its new name with one capacitor on node a
    assert _retoken(s0, -1, "otp16_sense_loaded") in new
    assert _subckt(out, "otp16_sense_loaded") == body + ["Cfault a vss 2f"]
    assert _subckt(out, "otp16_sense") == body
    assert any(l.split()[:3] == ["XMN1", "a", "b"] for l in body)          # a is the latch node
    assert sum(1 for l in out.splitlines() if l.split()[-1:] == ["otp16_sense_loaded"]) == 1
    assert sum(1 for l in out.splitlines() if l.split()[-1:] == ["otp16_sense"]) == NB - 1


@pytest.mark.parametrize("fault", ["fuse_ref_swapped", "ref_wrong_type", "latch_node_loaded", "flop_clock_inverted"])
def test_every_fault_is_in_the_slice_s_own_bit(flow, netlist, tmp_path, fault):
    """The faults run on the slice: each changes the slice cut from the planted netlist, and only in
    bit 0's lines (bit 1 stands for fifteen bits; the others are not in the slice at all)."""
    assert fault in _FAULTS and len(_FAULTS) == 4
    good = flow.slice_netlist(netlist, tmp_path / "good.spice").read_text()
    bad = flow.slice_netlist(_plant(netlist, fault, tmp_path / "f.spice"), tmp_path / "bad.spice").read_text()
    # in the block's own subcircuit (a loaded latch is a copy of the sense cell beside it)
    gone, new = _changed("\n".join(_subckt(good, "otp16")), "\n".join(_subckt(bad, "otp16")))
    bit0 = {f"{p}0" for p in flow.BIT_CELLS}
    assert gone and new and all(l.split()[0] in bit0 for l in gone + new), (gone, new)


def test_a_fault_that_finds_nothing_to_plant_is_an_error(tmp_path):
    """Each fault file names the lines it changes; a netlist without them is an error naming the file."""
    nl = tmp_path / "otp16.spice"
    nl.write_text("* a netlist without the fuses\n.subckt otp16 a b\n.ends\n")
    for f in _FAULTS.values():
        with pytest.raises(AvocetError, match=f"{f.name} no longer applies") as e:
            faults.apply(f, nl, tmp_path / "out.spice")
        assert str(f.path) in str(e.value)


# ---------------------------------------------------------------- schedule

@pytest.mark.parametrize("t_sc", [None, 1.0e-9, 3.0e-9])
def test_schedule_orders_every_edge(spec, flow, t_sc):
    tm = spec.checks["timing"]
    vdd = spec.conditions["vdd"]
    reads = flow.corner_reads(spec)
    gaps = {(k, i): 0.1 * i + 0.01 * k for k in range(NB) for i in range(len(reads))}
    idx = {id(r): i for i, r in enumerate(reads)}
    sch = flow.schedule(spec, reads, lambda k, r: gaps[(k, idx[id(r)])], vdd, t_sc)
    sc = tm["t_sc"] if t_sc is None else t_sc
    e = tm["edge"]
    starts = [tm["t_rst"] + (i + 1) * tm["t_cycle"] for i in range(len(reads))]
    assert sch["starts"] == pytest.approx(starts, rel=1e-9, abs=0) and sch["t_sc"] == sc
    assert sch["tstop"] == pytest.approx(starts[-1] + tm["t_cycle"], rel=1e-9, abs=0)
    for i, src in enumerate([sch["sleep"], sch["rst"], sch["stb"], sch["clk"]] + sch["states"]):
        t, _ = _pwl(src)
        assert np.all(np.diff(t) > 0), i                    # a PWL's times only go forward
    stb_up, stb_dn = _edges(sch["stb"], vdd, True), _edges(sch["stb"], vdd, False)
    clk_up, clk_dn = _edges(sch["clk"], vdd, True), _edges(sch["clk"], vdd, False)
    assert stb_up == pytest.approx(starts, rel=1e-9, abs=0)
    assert clk_up == pytest.approx([s + sc for s in starts], rel=1e-9, abs=0)             # t_sc after each strobe
    assert stb_dn == pytest.approx([s + sc + tm["t_hold"] for s in starts], rel=1e-9, abs=0)
    assert clk_dn == pytest.approx([s + sc + tm["t_clk"] for s in starts], rel=1e-9, abs=0)
    for u, d in zip(clk_up, stb_dn):
        assert d > u + e                                    # the strobe falls after the clock edge
    # wake, then reset released, then the first strobe
    sleep_dn, rst_up = _edges(sch["sleep"], vdd, False), _edges(sch["rst"], vdd, True)
    assert sleep_dn == [tm["t_wake"]] and rst_up == [tm["t_rst"]]
    assert _pwl(sch["sleep"])[1][0] == vdd and _pwl(sch["rst"])[1][0] == 0
    assert tm["t_wake"] + e < tm["t_rst"] and tm["t_rst"] + e < starts[0]
    ts, vs = _pwl(sch["stb"])
    for k in range(NB):
        t, v = _pwl(sch["states"][k])
        moving = [(t[i], t[i + 1]) for i in range(len(t) - 1) if v[i] != v[i + 1]]
        assert len(moving) == len(reads) - 1
        for a, b in moving:                                 # the strobe is low while a state moves
            assert np.interp(a, ts, vs) == 0 and np.interp(b, ts, vs) == 0
            assert np.all(vs[(ts >= a) & (ts <= b)] == 0)
        for i, s in enumerate(starts):                      # each read sees its own state
            for at in (s, s + sc, s + sc + tm["t_hold"]):
                assert np.interp(at, t, v) == pytest.approx(gaps[(k, i)]), (k, i)


# ---------------------------------------------------------------- sar_schedule

def _windows(dx: str) -> list[tuple[float, float]]:
    """(start, end) of each stretch where the dx PWL is not 0."""
    t, v = _pwl(dx)
    out, start = [], None
    for i in range(len(t) - 1):
        if v[i] == 0 and v[i + 1] != 0:
            start = t[i]
        if v[i] != 0 and v[i + 1] == 0:
            out.append((start, t[i + 1]))
    return out


@pytest.mark.parametrize("which", ["trip", "mc"])
def test_sar_schedule_steps_each_search_read_in_its_window(spec, flow, which):
    """The dx source of the bench's search: one window a search read, starting after that read's clock
    has fallen (t_sc + t_clk + 2 edges from its strobe) and lasting sar_window, while strobe and clock
    are low, ending before the next read's states move; the area over each window is that read's step
    (the node's capacitance turns the rate into volts per second)."""
    tm = spec.checks["timing"]
    vdd = spec.conditions["vdd"]
    e, tw = tm["edge"], tm["sar_window"]
    reads = flow.trip_reads(spec) if which == "trip" else flow.mc_reads(spec)
    first = 0 if which == "trip" else flow.MC_EDGE_READS
    sch = flow.schedule(spec, reads, flow.edge_gaps(spec, {"r_link": 45.0, "r_ref": 1000.0}), vdd)
    starts = sch["starts"]
    s_sar = starts[first:]
    x0, st = flow.sar_steps(spec)
    sar = sch["sar"]
    assert sar == flow.sar_schedule(spec, s_sar, flow.timing(spec), vdd)
    lo, hi = spec.checks["trip"]["sar_range"]
    assert sar["x0"] == pytest.approx((lo + hi) / 2, abs=1e-15) == x0
    assert sar["q_mid"] == vdd / 2
    assert sar["t0"] == pytest.approx(s_sar[0] - tm["state_lead"], rel=1e-12, abs=0)
    t, v = _pwl(sar["dx"])
    assert np.all(np.diff(t) > 0) and np.all(v >= 0) and v[0] == 0 and v[-1] == 0
    assert t[-1] < sch["tstop"]
    win = _windows(sar["dx"])
    assert len(win) == len(st) == len(reads) - first
    ts, vs = _pwl(sch["stb"])
    tc, vc = _pwl(sch["clk"])
    nxt = starts[first + 1:] + [sch["tstop"]]
    for j, ((a, b), s) in enumerate(zip(win, s_sar)):
        assert a == pytest.approx(s + tm["t_sc"] + tm["t_clk"] + 2 * e, rel=1e-12, abs=0), j
        assert b == pytest.approx(a + tw, rel=1e-12, abs=0), j
        assert a > s + tm["t_sc"] + tm["t_clk"] + e                 # the clock's fall has ended
        assert b < nxt[j] - tm["state_lead"] - e, j                   # before the next states move
        m = (t >= a) & (t <= b)
        assert np.trapezoid(v[m], t[m]) == pytest.approx(st[j], rel=1e-9), j
        # strobe and clock low all through the window (the latch precharging, q held)
        grid = np.linspace(a, b, 101)
        assert np.all(np.interp(grid, ts, vs) == 0) and np.all(np.interp(grid, tc, vc) == 0), j
    # all of dx's area lies in the windows: the search moves by the steps alone
    assert np.trapezoid(v, t) == pytest.approx(sum(st), rel=1e-9)
    # the fixed states (the bench's fuse states before the search takes over) hold the last fixed read's
    # through the search
    for k in range(NB):
        tk, vk = _pwl(sch["states"][k])
        held = vk[np.searchsorted(tk, sar["t0"], side="right") - 1]
        assert np.all(vk[tk >= sar["t0"]] == held), k
        if which == "trip":
            assert np.all(vk == flow.GAP_NONE), k


def test_a_schedule_without_a_search_has_no_sar(spec, flow):
    vdd = spec.conditions["vdd"]
    for reads in (flow.corner_reads(spec), [flow.Read(w) for _, w in flow.pattern_words()]):
        assert "sar" not in flow.schedule(spec, reads, lambda k, r: 0.0, vdd)


# ---------------------------------------------------------------- edge_gaps

def test_edge_gaps_land_on_the_window(spec, flow):
    res = {"r_link": 45.0, "r_ref": 1000.0}
    gap = flow.edge_gaps(spec, res)
    assert 45.0 + 10 ** gap(3, flow.Read(1 << 3)) == pytest.approx(5000.0, rel=1e-12)
    assert 45.0 + 10 ** gap(3, flow.Read(~(1 << 3) & MASK)) == pytest.approx(200.0, rel=1e-12)
    assert 45.0 + 10 ** gap(3, flow.Read(1 << 3, "edge")) == pytest.approx(5000.0, rel=1e-12)
    # an intact link adds (next to) nothing to the rsil link; an open one sits far above the window
    assert gap(0, flow.Read(1, "nominal")) == flow.GAP_OPEN
    assert gap(0, flow.Read(0, "nominal")) == flow.GAP_NONE
    assert 10 ** flow.GAP_NONE <= 0.01 * 45.0
    assert 10 ** flow.GAP_OPEN >= 1e4 * spec.checks["window"]["blown_min"]
    # the reference does not place the window's edges
    other = flow.edge_gaps(spec, {"r_link": 45.0, "r_ref": 700.0})
    assert other(3, flow.Read(1 << 3)) == gap(3, flow.Read(1 << 3))
    # the search's states are the bench's, not a gap of the schedule; any other kind is one error
    for kind in ("sar", "ratio", "sideways"):
        with pytest.raises(AvocetError, match=f"a read of kind '{kind}' holds no fixed fuse state"):
            gap(0, flow.Read(0 if kind != "sar" else None, kind))


@pytest.mark.parametrize("r_link, bit, ok", [
    (199.9, 0, True), (200.0, 0, False), (200.1, 0, False),              # the intact edge, 200 ohm
    (4999.0, 1, True), (5000.0, 1, False), (5001.0, 1, False),           # the blown edge, 5 kohm
])
def test_edge_gaps_a_window_edge_at_or_below_the_link_names_the_spec(spec, flow, r_link, bit, ok):
    gap = flow.edge_gaps(spec, {"r_link": r_link, "r_ref": 1000.0})
    edge = 5000.0 if bit else 200.0
    if ok:
        assert r_link + 10 ** gap(0, flow.Read(bit)) == pytest.approx(edge, rel=1e-12)
    else:
        with pytest.raises(AvocetError, match=rf"spec\.yaml:\d+: .*{edge:.4g} ohm is below the link"):
            gap(0, flow.Read(bit))


# ---------------------------------------------------------------- the words read

def test_corner_reads_flip_every_bit_each_read(spec, flow):
    reads = flow.corner_reads(spec)
    assert [r.kind for r in reads] == ["edge"] * 3 + ["nominal"] * 3
    for a, b in zip(reads, reads[1:]):
        assert a.word ^ b.word == MASK
    for kind in ("edge", "nominal"):
        ws = [r.word for r in reads if r.kind == kind]
        assert all(any(w >> k & 1 for w in ws) and any(not w >> k & 1 for w in ws) for k in range(NB))
    assert {r.word for r in reads} == {spec.checks["word"], spec.checks["word"] ^ MASK} == {0x5555, 0xAAAA}


def test_pattern_words(flow):
    p = flow.pattern_words()
    words = [w for _, w in p]
    assert len(p) == 36 and len({n for n, _ in p}) == 36
    assert words[:4] == [0xFFFF, 0x0000, 0x5555, 0xAAAA]
    assert sorted(w for w in words if bin(w).count("1") == 1) == [2 ** k for k in range(NB)]
    assert sorted(w for w in words if bin(w).count("1") == NB - 1) == sorted(0xFFFF - 2 ** k for k in range(NB))
    for k in range(NB):
        assert dict(p)[f"walking-1 bit {k}"] == 2 ** k and dict(p)[f"walking-0 bit {k}"] == 0xFFFF - 2 ** k


def test_trip_and_mc_searches_follow_the_spec(spec, flow):
    n = spec.checks["trip"]["sar_reads"]
    tr = flow.trip_reads(spec)
    assert len(tr) == n and all(r.kind == "sar" and r.word is None for r in tr)
    mc = flow.mc_reads(spec)
    assert flow.MC_EDGE_READS == 2 and len(mc) == 2 + n
    # ~W from the reset, then W: every bit reads both states at the window's edges
    assert [r.word for r in mc[:2]] == [0xAAAA, 0x5555] and all(r.kind == "edge" for r in mc[:2])
    assert mc[2:] == tr
    # the corner search and the Monte Carlo's are one search: the same range, the same reads
    x0, st = flow.sar_steps(spec)
    lo, hi = spec.checks["trip"]["sar_range"]
    assert x0 == (lo + hi) / 2 and len(st) == n


# ---------------------------------------------------------------- the read check on a synthetic waveform

STEP = 5e-12
C2Q = 0.4e-9
BG = 1e-6


def _dec(i, k):
    """The synthetic strobe-to-decision time of bit k in read i."""
    return 0.8e-9 + 0.01e-9 * k + 0.02e-9 * i


def _q_dd(i):
    return 1e-12 * (1 + 0.1 * i)        # charge of read i's vdd pulse (C)


def _q_pp(i):
    return 0.1e-12 * (1 + 0.3 * i)      # and of its vpp pulse


def _dip(i):
    return 0.03 + 0.01 * i              # vddi's dip in read i (V)


def _rise(i):
    return 1.0e-9 + 0.1e-9 * i          # the strobe's 10-90 % time in read i


def _tri(t, pulses):
    """Triangles (start, stop, peak) on t."""
    y = np.zeros_like(t)
    for a, b, p in pulses:
        y += np.interp(t, [a, (a + b) / 2, b], [0, p, 0], left=0, right=0)
    return y


def synth(spec, flow, reads, vdd, t_sc=None, q_at=None, stuck=None, words=None):
    """What read.raw holds for a read sequence done right: q of each flipped bit crosses vdd/2 C2Q after
    its clock edge's middle; one latch node of each bit falls to cross half the supply _dec(i, k) after the
    strobe edge's middle and is precharged again when the strobe falls. q_at(i, k) moves one q crossing;
    stuck {k: level} holds a q; words: what each read reads (default: each read's word; a search's reads
    have none of their own)."""
    words = words or [rd.word for rd in reads]
    tm = flow.timing(spec, t_sc)
    e = tm["edge"]
    sch = flow.schedule(spec, reads, lambda k, r: 0.0, vdd, t_sc)
    starts = sch["starts"]
    t = np.linspace(0, sch["tstop"], int(round(sch["tstop"] / STEP)) + 1)
    raw = {"time": t}
    stuck = stuck or {}
    for k in range(NB):
        prev = stuck.get(k, 0)
        pt, pv = [0.0], [prev * vdd]
        for i, (w, s) in enumerate(zip(words, starts)):
            new = stuck.get(k, (w >> k) & 1)
            tq = (q_at(i, k) if q_at else None) or s + tm["t_sc"] + e / 2 + C2Q
            pt += [tq - 0.05e-9, tq + 0.05e-9]
            pv += [prev * vdd, new * vdd]
            prev = new
        raw[f"v(q{k})"] = np.interp(t, pt, pv)
        a, b = np.full_like(t, vdd), np.full_like(t, vdd)
        for i, (w, s) in enumerate(zip(words, starts)):
            t0 = s + e / 2 + _dec(i, k) - 0.5e-9
            hi = s + tm["t_sc"] + tm["t_hold"]
            fall = np.interp(t, [t0, t0 + 1e-9, hi, hi + 0.2e-9], [vdd, 0, 0, vdd], left=vdd, right=vdd)
            node = a if (w >> k) & 1 else b
            node[:] = np.minimum(node, fall)
        raw[f"v(x1.xs{k}.a)"], raw[f"v(x1.xs{k}.b)"] = a, b
    raw["idd"] = BG + _tri(t, [(45e-9, 50e-9, 5e-3)] +             # the wake and reset, before any read
                           [(s + 0.5e-9, s + 2.5e-9, _q_dd(i) / 1e-9) for i, s in enumerate(starts)])
    raw["ipp"] = _tri(t, [(s + 9e-9, s + 10e-9, 2 * _q_pp(i) / 1e-9) for i, s in enumerate(starts)])
    # the latches' strobe: a straight ramp from the strobe edge's middle to the supply over
    # _rise(i) / 0.8 (so its 10-90 % time is _rise(i)), low again when the strobe falls
    sen = np.zeros_like(t)
    for i, s in enumerate(starts):
        t0, hi = s + e / 2, s + tm["t_sc"] + tm["t_hold"]
        sen = np.maximum(sen, np.interp(t, [t0, t0 + _rise(i) / 0.8, hi, hi + e], [0, vdd, vdd, 0], left=0, right=0))
    raw["v(x1.sen)"] = sen
    raw["v(x1.vddi)"] = vdd - _tri(t, [(s + 0.5e-9, s + 1.5e-9, _dip(i)) for i, s in enumerate(starts)])
    raw["v(x1.vddi)"] = np.minimum(raw["v(x1.vddi)"], np.interp(t, [0, 10e-9], [0, vdd]))   # asleep at 0
    return raw


def _check(spec, flow, monkeypatch, reads, raw, vdd, t_sc=None):
    monkeypatch.setattr(flow, "read_raw", lambda path: raw)
    return flow.check_reads(spec, Path("/nonexistent/run"), reads, vdd, t_sc)


@pytest.mark.parametrize("t_sc", [None, 1.5e-9])
def test_check_reads_passes_a_right_read_and_measures_it(spec, flow, monkeypatch, t_sc):
    vdd = 1.2
    reads = flow.corner_reads(spec)
    r = _check(spec, flow, monkeypatch, reads, synth(spec, flow, reads, vdd, t_sc), vdd, t_sc)
    assert r["ok"] is True
    prev = 0
    for i, (x, rd) in enumerate(zip(r["reads"], reads)):
        assert x["ok"] and x["bad_bits"] == [] and x["word"] == rd.word
        assert x["before"] == prev and x["after"] == rd.word and x["prev"] == prev
        assert x["decision"] == pytest.approx(_dec(i, NB - 1), abs=2e-12)
        assert x["clk_to_q"] == pytest.approx(C2Q, abs=2e-12)
        assert x["stb_edge"] == pytest.approx(_rise(i), abs=2 * STEP)
        # the read's energy: vdd x the charge from vdd and vpp over its cycle
        tc = spec.checks["timing"]["t_cycle"]
        assert x["energy"] == pytest.approx(vdd * (BG * tc + _q_dd(i) + _q_pp(i)), rel=1e-4, abs=0), i
        prev = rd.word
    assert r["vddi_min"] == pytest.approx(vdd - _dip(len(reads) - 1), abs=1e-6)


def test_check_reads_q_moving_before_its_clock_edge_fails(spec, flow, monkeypatch):
    """Bit 9 of read 2 moves on the strobe instead of the clock edge: that read alone fails, on that bit."""
    vdd = 1.2
    reads = flow.corner_reads(spec)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    raw = synth(spec, flow, reads, vdd, q_at=lambda i, k: starts[i] + 1e-9 if (i, k) == (2, 9) else None)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["ok"] is False
    assert [x["ok"] for x in r["reads"]] == [True, True, False, True, True, True]
    assert r["reads"][2]["bad_bits"] == [9] and r["reads"][2]["after"] == reads[2].word


@pytest.mark.parametrize("dt, ok", [(-0.02e-9, False), (0.02e-9, True)])
def test_check_reads_the_before_sample_just_either_side(spec, flow, monkeypatch, dt, ok):
    """q sampled edge/2 before the clock starts rising: crossing just before that fails, just after passes."""
    vdd = 1.2
    tm = spec.checks["timing"]
    reads = flow.corner_reads(spec)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    t_before = lambda i: starts[i] + tm["t_sc"] - tm["edge"] / 2          # noqa: E731
    raw = synth(spec, flow, reads, vdd, q_at=lambda i, k: t_before(i) + dt if (i, k) == (4, 14) else None)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["ok"] is ok
    assert r["reads"][4]["bad_bits"] == ([] if ok else [14])
    assert all(x["ok"] for j, x in enumerate(r["reads"]) if j != 4)


@pytest.mark.parametrize("dt, ok", [(0.02e-9, False), (-0.02e-9, True)])
def test_check_reads_the_after_sample_just_either_side(spec, flow, monkeypatch, dt, ok):
    """q sampled 2 edges before the fuse states move for the next read: settling just after fails."""
    vdd = 1.2
    tm = spec.checks["timing"]
    reads = flow.corner_reads(spec)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    t_after = lambda i: starts[i] + tm["t_sc"] + tm["t_clk"] - tm["edge"]   # noqa: E731
    raw = synth(spec, flow, reads, vdd, q_at=lambda i, k: t_after(i) + dt if (i, k) == (1, 0) else None)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["reads"][1]["ok"] is ok
    assert r["reads"][1]["bad_bits"] == ([] if ok else [0])
    assert r["reads"][0]["ok"] is True
    if ok:
        assert r["ok"] is True


@pytest.mark.parametrize("bit, level", [(5, 0), (12, 1)])
def test_check_reads_a_stuck_bit_fails(spec, flow, monkeypatch, bit, level):
    vdd = 1.2
    reads = flow.corner_reads(spec)
    r = _check(spec, flow, monkeypatch, reads, synth(spec, flow, reads, vdd, stuck={bit: level}), vdd)
    assert r["ok"] is False
    for x, rd in zip(r["reads"], reads):
        wrong = ((rd.word >> bit) & 1) != level
        assert x["ok"] is not wrong and x["bad_bits"] == ([bit] if wrong else [])


def test_check_reads_fails_a_flop_on_the_falling_edge(spec, flow, monkeypatch):
    """A q that follows the falling clock edge has not moved when q is read after the rising one:
    every read of that bit fails, whatever the strobe does after the clock."""
    vdd = 1.2
    tm = spec.checks["timing"]
    reads = flow.corner_reads(spec)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    raw = synth(spec, flow, reads, vdd,
                q_at=lambda i, k: starts[i] + tm["t_sc"] + tm["t_clk"] + tm["edge"] / 2 + C2Q if k == 7 else None)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["ok"] is False
    assert all(7 in x["bad_bits"] and not x["ok"] for x in r["reads"])


@pytest.mark.parametrize("bit, fails", [(0, True), (1, True), (5, False)])
def test_check_reads_of_a_slice_judges_its_two_bits_alone(spec, flow, monkeypatch, bit, fails):
    """A slice holds bits 0 and 1: a stuck bit 0 or 1 fails its reads, bit 5 is not in the slice; the
    words are the slice's bits of the fuses' word, the decision the slower of its two bits."""
    vdd = 1.2
    reads = flow.corner_reads(spec)
    raw = synth(spec, flow, reads, vdd, stuck={bit: 0})
    monkeypatch.setattr(flow, "read_raw", lambda path: raw)
    r = flow.check_reads(spec, Path("/nonexistent/run"), reads, vdd, bits=flow.SLICE_BITS)
    assert flow.SLICE_BITS == (0, 1)
    assert r["ok"] is not fails
    for i, (x, rd) in enumerate(zip(r["reads"], reads)):
        assert x["word"] == rd.word & 0b11
        wrong = fails and (rd.word >> bit) & 1 == 1
        assert x["ok"] is not wrong and x["bad_bits"] == ([bit] if wrong else [])
        assert x["decision"] == pytest.approx(_dec(i, 1), abs=2e-12)


# ---------------------------------------------------------------- the slice against the array

ARR = {"stb_edge": 1.30e-9, "decision": 1.00e-9, "clk_to_q": 0.40e-9, "energy": 2.80e-12}
TRIP = 0.967


def _case(flow, scale=None, trip=0.0):
    """A slice case's inputs: the array's reads and trips, the slice's scaled term by term, its trip moved."""
    scale = scale or {}
    slc = {k: v * scale.get(k, 1.0) for k, v in ARR.items()}
    return slc, dict(ARR), {"ratios": {0: TRIP + trip}}, {"ratios": {k: TRIP for k in range(NB)}}


@pytest.mark.parametrize("order", [1, -1])
def test_read_summary_takes_the_slowest_and_the_largest_in_either_order(flow, order):
    """The run's worst read: the longest decision, clock to q and strobe edge, the largest energy of the
    reads after the first (which starts from the reset); min in their place fails."""
    vals = [1.0, 3.0, 2.0, 5.0, 4.0][::order]
    reads = [{"i": i, "kind": "edge", "ok": True, "bad_bits": [], "decision": v * 1e-9, "clk_to_q": v * 0.1e-9,
              "stb_edge": v * 0.2e-9, "energy": (9.0 if i == 0 else v) * 1e-12} for i, v in enumerate(vals)]
    r = flow.read_summary("tt", 27, 1.2, {"reads": reads, "ok": True, "vddi_min": 1.0}, "slice")
    assert r["decision"] == pytest.approx(5e-9) and r["clk_to_q"] == pytest.approx(0.5e-9)
    assert r["stb_edge"] == pytest.approx(1e-9)
    assert r["energy"] == pytest.approx(max(vals[1:]) * 1e-12)      # not the first read's 9 pJ


def test_slice_case_every_term_on_the_array_passes(spec, flow):
    r = flow.slice_case(spec, *_case(flow))
    assert r["pass"] is True and set(r["terms"]) == {"stb_edge", "decision", "clk_to_q", "energy", "trip"}
    assert r["terms"]["energy"]["slice"] == pytest.approx(ARR["energy"] / NB)      # per bit


@pytest.mark.parametrize("term", ["stb_edge", "decision", "clk_to_q", "energy"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("f, ok", [(1.001, False), (0.999, True)])
def test_slice_case_one_term_just_either_side_of_its_tolerance(spec, flow, term, side, f, ok):
    tol = spec.checks["slice"]["tol"]
    assert tol == 0.10
    r = flow.slice_case(spec, *_case(flow, {term: 1 + side * f * tol}))
    assert r["terms"][term]["pass"] is ok and r["pass"] is ok
    assert all(x["pass"] for k, x in r["terms"].items() if k != term)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("f, ok", [(1.001, False), (0.999, True)])
def test_slice_case_trip_just_either_side_of_one_grid_step(spec, flow, side, f, ok):
    """One step of the search's grid: two of its last steps (the ratios a search can end at)."""
    grid = 2 * flow.sar_steps(spec)[1][-1]
    assert grid == pytest.approx(np.diff(_landings(spec))[0])
    r = flow.slice_case(spec, *_case(flow, trip=side * f * grid))
    assert r["terms"]["trip"]["pass"] is ok and r["pass"] is ok
    assert r["terms"]["trip"]["diff"] == pytest.approx(side * f * grid)


def test_slice_case_takes_the_array_s_mean_trip(spec, flow):
    slc, arr, ts, ta = _case(flow)
    ta = {"ratios": {k: TRIP + (0.05 if k < 8 else -0.05) for k in range(NB)}}
    assert flow.slice_case(spec, slc, arr, ts, ta)["terms"]["trip"]["array"] == pytest.approx(TRIP)


def test_a_bare_slice_s_reads_fail_the_case(spec, flow):
    """What a bare slice measured at typical (strobe edge 0.10 against 1.31 ns, a ninth of the energy)."""
    r = flow.slice_case(spec, *_case(flow, {"stb_edge": 0.101 / 1.309, "energy": 1.9 / 17.2}))
    assert r["pass"] is False
    assert {k for k, x in r["terms"].items() if not x["pass"]} == {"stb_edge", "energy"}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("f, ok", [(1.001, False), (0.999, True)])
def test_sigma_term_just_either_side_of_k_standard_errors(spec, flow, side, f, ok):
    k = spec.checks["slice"]["sigma_k"]
    tol = k * math.sqrt(1 / (2 * 39) + 1 / (2 * 95))
    r = flow.sigma_term(spec, 0.1 * math.exp(side * f * tol), 40, 0.1, 96)
    assert r["tol"] == pytest.approx(tol) and r["pass"] is ok


@pytest.mark.parametrize("bad", [(math.inf, 0.1), (0.1, math.inf), (0.0, 0.1), (math.nan, 0.1)])
def test_sigma_term_an_unbounded_or_empty_sigma_fails(spec, flow, bad):
    assert flow.sigma_term(spec, bad[0], 40, bad[1], 96)["pass"] is False


def _witness_out(spec, flow, off=None):
    """Sign-off results for slice_witnesses: each witness case's slice and array reads and trips, and the
    Monte Carlo sigmas; off (case index, term, scale) moves one term of one case."""
    out = {"reads": {}, "trips": {}}
    for i, (name, cn, t, v) in enumerate(flow.array_cases(spec)):
        scale = {off[1]: off[2]} if off and off[0] == i else {}
        slc, arr, ts, ta = _case(flow, scale)
        out["reads"][name], out["reads"][name[len("arr_"):]] = arr, slc
        out["trips"][f"trip_{cn}_{t}C"], out["trips"][f"arr_trip_{cn}_{t}C"] = ts, ta
    sig = 0.05 if off and off[0] == "mc" else 0.1
    out["mc"] = {"populations": {"local": {"sigma": sig, "samples": 40}}}
    out["array_mc"] = {"sigma": 0.1, "draws": 96}
    return out


@pytest.mark.parametrize("off", [None, (0, "decision", 1.2), (1, "stb_edge", 0.5), ("mc", None, None)])
def test_slice_witnesses_one_case_off_while_the_rest_pass(spec, flow, off):
    w = flow.slice_witnesses(spec, _witness_out(spec, flow, off))
    cases = [f"{cn} {t} C {v:.2f} V" for _, cn, t, v in flow.array_cases(spec)]
    assert list(w) == cases + ["mc_local"] and len(cases) == 2
    bad = {k for k, x in w.items() if not x["pass"]}
    assert bad == (set() if off is None else {"mc_local" if off[0] == "mc" else cases[off[0]]})


# ---------------------------------------------------------------- the read check on a search

def _with_search(spec, flow, reads, words, raw, vdd, off=None):
    """The bench's search nodes v(x<k>) added to a synthetic raw: from the range's middle, each search
    read's step taken down (blown) or up (intact) across its window; off {k: dx} moves bit k's node
    by dx across the last window (a bench that stepped wrongly)."""
    tm = spec.checks["timing"]
    t = raw["time"]
    x0, st = flow.sar_steps(spec)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    s_sar = [s for rd, s in zip(reads, starts) if rd.kind == "sar"]
    w_sar = [w for rd, w in zip(reads, words) if rd.kind == "sar"]
    assert len(s_sar) == len(st)
    for k in range(NB):
        x = np.full_like(t, x0)
        for s, w, d in zip(s_sar, w_sar, st):
            a = s + tm["t_sc"] + tm["t_clk"] + 2 * tm["edge"]
            x += (-d if (w >> k) & 1 else d) * np.clip((t - a) / tm["sar_window"], 0, 1)
        x += (off or {}).get(k, 0.0) * np.clip((t - a) / tm["sar_window"], 0, 1)
        raw[f"v(x{k})"] = x
    return raw


def _mc_search(spec, flow, vdd, off=None, q_at=None):
    """A Monte Carlo sample's reads done right: the two edge reads, then a search whose bits trip at
    0.55 + 0.055 k of R_ref."""
    reads = flow.mc_reads(spec)
    trips = {k: 0.55 + 0.055 * k for k in range(NB)}
    words = [r.word for r in reads[:flow.MC_EDGE_READS]] + _search(spec, trips)
    raw = synth(spec, flow, reads, vdd, words=words, q_at=q_at)
    return reads, words, trips, _with_search(spec, flow, reads, words, raw, vdd, off)


def test_check_reads_a_search_read_takes_what_the_bits_read(spec, flow, monkeypatch):
    """A search read is right when q before its clock edge is the last read's word: what it reads
    after is its word; the node the bench searched on agrees with the decisions; the trips follow."""
    vdd = 1.2
    reads, words, trips, raw = _mc_search(spec, flow, vdd)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["ok"] is True
    prev = 0
    for x, rd, w in zip(r["reads"], reads, words):
        assert x["kind"] == rd.kind and x["word"] == x["after"] == w and x["before"] == x["prev"] == prev
        assert x["ok"] and x["bad_bits"] == []
        prev = w
    for k in range(NB):
        assert flow.sar_trip(spec, r["reads"], k) == pytest.approx(_bisect(spec, trips[k]), abs=1e-12)
    # no node of a search in a run without one: nothing of it is read
    cr = flow.corner_reads(spec)
    assert _check(spec, flow, monkeypatch, cr, synth(spec, flow, cr, vdd), vdd)["ok"] is True


def test_check_reads_a_search_read_moving_before_its_clock_edge_fails(spec, flow, monkeypatch):
    """The search's reads still hold q before the clock to the last read's word: bit 2 moving on the
    strobe of a search read that flips it fails that read alone, on that bit."""
    vdd = 1.2
    reads, words, _, _ = _mc_search(spec, flow, vdd)
    first = flow.MC_EDGE_READS
    i = next(j for j in range(first + 1, len(reads)) if ((words[j] ^ words[j - 1]) >> 2) & 1)
    starts = flow.schedule(spec, reads, lambda k, r: 0.0, vdd)["starts"]
    *_, raw = _mc_search(spec, flow, vdd, q_at=lambda j, k: starts[j] + 1e-9 if (j, k) == (i, 2) else None)
    r = _check(spec, flow, monkeypatch, reads, raw, vdd)
    assert r["ok"] is False
    assert [x["ok"] for x in r["reads"]] == [j != i for j in range(len(reads))]
    assert r["reads"][i]["bad_bits"] == [2] and r["reads"][i]["after"] == words[i]


@pytest.mark.parametrize("f, ok", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_check_reads_a_search_node_off_its_decisions(spec, flow, monkeypatch, f, ok):
    """Bit 5's node ends a quarter of the last step (times f) off the search its decisions call for:
    just past either side is an error naming the run's raw file, just inside passes."""
    vdd = 1.2
    _, st = flow.sar_steps(spec)
    reads, words, trips, raw = _mc_search(spec, flow, vdd, off={5: f * st[-1] / 4})
    if ok:
        r = _check(spec, flow, monkeypatch, reads, raw, vdd)
        assert r["ok"] is True
        assert flow.sar_trip(spec, r["reads"], 5) == pytest.approx(_bisect(spec, trips[5]), abs=1e-12)
    else:
        with pytest.raises(AvocetError, match=r"read\.raw: the trip search of bit 5 ended at"):
            _check(spec, flow, monkeypatch, reads, raw, vdd)


# ---------------------------------------------------------------- the sign-off (campaign)

def _sch(campaign):
    return campaign["otp16"]["results"]["schematic"]


def test_campaign_every_row_measured_and_the_binary_rows_met(campaign):
    b = campaign["otp16"]["block"]
    figs = steps.figures(b)
    assert set(figs) == {r.id for r in b.spec.rows}
    assert all(v is not None for v in figs.values()), figs
    assert figs["bits_correct"] is True and figs["pattern_test"] is True
    assert figs["idle_leak"] <= 10e-9
    sch = _sch(campaign)
    assert all(r["ok"] for r in sch["reads"].values())
    assert all(p["ok"] and len(p["reads"]) == 36 for p in sch["pattern"].values())
    assert campaign["otp16"]["results"]["mode"] == "ci"


def test_campaign_every_corner_read_ran(campaign):
    sch = _sch(campaign)
    c = campaign["otp16"]["block"].spec.conditions
    chk = campaign["otp16"]["block"].spec.checks
    want = {f"rd_{cn}_{t}C_{v:.2f}V" for cn in c["corners"] for t in c["temps"]
            for v in (c["vdd_range"][0], c["vdd"], c["vdd_range"][1])}
    # the slice at every corner, temperature and supply; the whole array at the witness's cases
    arr = {f"arr_rd_{cn}_{t}C_{v:.2f}V" for cn, t, v in chk["slice"]["cases"]}
    assert arr == {"arr_rd_tt_27C_1.20V", "arr_rd_ss_wcs_80C_1.08V"}
    assert set(sch["reads"]) == want | arr
    assert {n for n, x in sch["reads"].items() if x["on"] == "array"} == arr
    assert set(sch["trips"]) == {f"trip_{cn}_{t}C" for cn in c["corners"] for t in c["temps"]} | \
        {"arr_trip_tt_27C", "arr_trip_ss_wcs_80C"}


def test_campaign_planted_faults_caught(campaign, flow):
    f = campaign["otp16"]["faults"]
    assert set(f) == set(_FAULTS)
    assert all(x["caught"] for x in f.values()), f
    assert campaign["otp16"]["results"]["faults"] == f
    # each caught for its own reason: the swapped bit and the wrong-edge flop misread, the others move the trip
    assert "read check" in f["fuse_ref_swapped"]["check"] and "bits misread [0]" in f["fuse_ref_swapped"]["detail"]
    assert "read check" in f["flop_clock_inverted"]["check"] and "bits misread [0]" in f["flop_clock_inverted"]["detail"]
    assert "trip witness" in f["ref_wrong_type"]["check"]
    assert "trip witness" in f["latch_node_loaded"]["check"]


def test_campaign_trip_witness_and_idle_witness_pass(campaign):
    sch = _sch(campaign)
    spec = campaign["otp16"]["block"].spec
    assert sch["trips"] and all(x["witness_pass"] is True for x in sch["trips"].values())
    ends = _landings(spec)
    for name, x in sch["trips"].items():
        # the slice's trip is its own bit's; the array's, every bit's
        assert len(x["ratios"]) == (NB if x["on"] == "array" else 1) and name.startswith("arr_") == (x["on"] == "array")
        for k, r in x["ratios"].items():
            assert abs(r - 1) <= 0.10, (name, k, r)
            # found by the search: the middle of one of its last intervals
            assert np.min(np.abs(ends - r)) < 1e-9, (name, k, r)
    iw = sch["idle_witness"]
    assert set(iw) == set(spec.conditions["corners"])
    h = spec.checks["header"]
    for cn, x in iw.items():
        assert x["pass"] is True, (cn, x)
        hdr, idle = sch["header"][cn], sch["idle"][cn]
        k = int(np.argmin(np.abs(np.array(hdr["temps"]) - idle["at"])))
        assert x["expected"] == pytest.approx(hdr["leak"][k] * h["off_width"] / h["w"], rel=1e-9, abs=0)
        assert x["block"] == pytest.approx(max(idle["leak"]), rel=1e-12, abs=0)
    assert sch["figures"]["idle_leak"] == pytest.approx(max(max(i["leak"]) for i in sch["idle"].values()), rel=1e-12, abs=0)


# the kit's corner libraries (cornerRES.lib): the sheet resistances of rppd and rsil at each RES section
SHEET = {"res_typ": (260.0, 7.0), "res_bcs": (234.0, 6.02), "res_wcs": (286.0, 7.98)}
RSIL_TC = 3.1e-3      # rsil's temperature coefficient (1/K), about 27 C


def test_campaign_link_and_reference_against_the_kit_formula(campaign, kit):
    """The kit symbols' value at b=0: rppd 70e-6/w + 260 l/w, rsil 9e-6/w + 7 l/w, with each RES
    section's sheet resistance; rsil's +3100 ppm/K moves the link 15 % over -20..80 C."""
    sch = _sch(campaign)
    chk = campaign["otp16"]["block"].spec.checks
    fw, fl, rw, rl = chk["fuse"]["w"], chk["fuse"]["l"], chk["reference"]["w"], chk["reference"]["l"]
    assert set(sch["res"]) >= set(campaign["otp16"]["block"].spec.conditions["corners"])
    for cn, temps in sch["res"].items():
        rsh_ppd, rsh_sil = SHEET[kit.corner(cn).res]
        for t, x in temps.items():
            ref = 70e-6 / rw + rsh_ppd * rl / rw
            link = (9e-6 / fw + rsh_sil * fl / fw) * (1 + RSIL_TC * (float(t) - 27))
            assert x["r_ref"] == pytest.approx(ref, rel=0.10), (cn, t, x)
            assert x["r_link"] == pytest.approx(link, rel=0.10), (cn, t, x)
    tt = sch["res"]["tt"]["27"]
    assert tt["r_ref"] == pytest.approx(70 + 260 * 3.6, rel=0.15)
    assert tt["r_link"] == pytest.approx(7 * 4 + 18, rel=0.15)


def test_campaign_window_margin_recomputed(campaign):
    sch = _sch(campaign)
    ms = []
    for x in sch["trips"].values():
        rref = sch["res"][x["corner"]][str(x["temp"])]["r_ref"]
        r = np.array([x["ratios"][str(k)] for k in (range(NB) if x["on"] == "array" else [0])]) * rref
        with np.errstate(divide="ignore"):
            ms.append(np.min(np.minimum(r / 200.0, 5000.0 / r)))
    assert sch["figures"]["window_margin"] == pytest.approx(float(min(ms)), rel=1e-9)
    c = campaign["otp16"]["block"].spec.conditions
    assert {x["temp"] for x in sch["trips"].values()} == set(c["temps"])


def test_campaign_stb_clk_spacing_against_the_latch_decision(campaign):
    """The spacing needed against the strobe-to-decision time of the latch (its nodes half a supply
    apart) measured at that spacing: the flop samples its D input (an inverter on the latch node, which
    crosses mid-rail before the nodes are half a supply apart) after the clock buffers and its own clock
    stage (up to about 0.7 ns at the slow corner), so the spacing may be shorter than the decision by up
    to 1 ns; it is never more than the decision plus the flop's setup (0.2 ns) and the sweep's widest
    step (0.5 ns). Half or twice the true spacing falls outside."""
    sch = _sch(campaign)
    sp = {float(s): v for s, v in sch["spacing"].items()}
    spec = campaign["otp16"]["block"].spec
    assert sorted(sp) == sorted(spec.checks["spacing"]["values"])
    need = sch["figures"]["stb_clk_spacing"]
    assert need in sp
    assert all(sp[s]["ok"] for s in sp if s >= need)
    below = [s for s in sp if s < need]
    assert not below or sp[max(below)]["ok"] is False
    d = sp[need]["decision"]
    assert d - 1.0e-9 <= need <= d + 0.7e-9, (need, d)
    assert need <= max(v["decision"] for v in sp.values()) + 0.7e-9
    assert need <= 2 * max(v["decision"] for v in sp.values()) + 0.5e-9
    assert need < spec.checks["timing"]["t_sc"]                  # the benches read with room to spare


def test_campaign_read_energy_against_the_hand_estimate(campaign):
    sch = _sch(campaign)
    c = campaign["otp16"]["block"].spec.conditions
    e = sch["figures"]["read_energy"]
    # the row takes the most any corner read draws
    assert e == max(x["energy"] for x in sch["reads"].values())
    # the whole array's read at typical; the slice's read there draws the same within the witness's tolerance
    typ = sch["reads"][f"arr_rd_tt_{c['temp_nom']}C_{c['vdd']:.2f}V"]["energy"]
    assert sch["reads"][f"rd_tt_{c['temp_nom']}C_{c['vdd']:.2f}V"]["energy"] == pytest.approx(typ, rel=0.10)
    assert 0.6 * 2.4e-12 <= typ <= 1.6 * 2.4e-12, typ
    # the worst read against the estimate at its own supply (the swing's energy goes with V squared)
    v = sch["worst_at"]["read_energy"]["vdd"]
    assert 0.6 * 2.4e-12 * (v / c["vdd"]) ** 2 <= e <= 1.6 * 2.4e-12 * (v / c["vdd"]) ** 2, (e, v)


def test_campaign_trip_spread_and_misreads_recomputed(campaign, flow):
    """From the per-bit table the sign-off writes beside results.json (mc_schematic.csv): CI's two
    populations (local mismatch and global process at typical; the worst corner's mismatch is the full
    sign-off's), each trip where a search ends, each population's sigma (ddof 1; a trip outside the
    search's range makes it unbounded), the variances added, x 3; misreads from the MC_EDGE_READS edge
    reads of each sample, and the edge yield's bound from them."""
    import pandas as pd
    from avocet import yieldstats
    b = campaign["otp16"]["block"]
    sch = _sch(campaign)
    c = b.spec.conditions
    mc = sch["mc"]
    n = c["mc_samples_ci"]
    table = pd.read_csv(b.build / "mc_schematic.csv")
    assert set(table.population) == set(mc["populations"]) == {"local", "global"}
    assert len(table) == 2 * n
    assert set(mc["by_corner"]) == {"tt"} and mc["combined_at"] == "tt"
    ends = _landings(b.spec)
    var = {}
    for pop, seed0 in (("local", c["mc_seed"]), ("global", c["mc_seed_global"])):
        rows = table[table.population == pop]
        assert sorted(set(rows.seed)) == list(range(seed0, seed0 + n))
        assert sorted(set(rows.bit)) == [0]                 # the slice's own bit
        a = rows.trip_ratio.to_numpy(float)
        inside = np.isfinite(a) & (a > 0)
        assert all(np.min(np.abs(ends - x)) < 1e-5 for x in a[inside])     # 6 significant digits
        var[pop] = np.var(a, ddof=1) if np.all(inside) else math.inf
        per_sample = rows.groupby("sample").edge_misreads.first()
        p = mc["populations"][pop]
        assert p["misreads"] == int(per_sample.sum())
        assert p["outside_ramp"] == int((~inside).sum())
        n_read = n * len(flow.SLICE_BITS) * flow.MC_EDGE_READS
        assert p["edge_yield_lcb"] == pytest.approx(
            yieldstats.clopper_pearson_lower(n_read - p["misreads"], n_read), rel=1e-12)
    want = 3 * math.sqrt(var["global"] + var["local"])
    fig = sch["figures"]["trip_spread"]
    if math.isinf(want):
        assert fig == math.inf
    else:
        assert fig == pytest.approx(want, rel=1e-4)      # the table holds 6 significant digits
    assert sch["figures"]["mc_misreads"] == sum(p["misreads"] for p in mc["populations"].values())
    assert sch["figures"]["mc_misreads"] == mc["misreads"]


def test_campaign_a_trip_witness_that_failed_is_a_signoff_problem(campaign, monkeypatch):
    b = campaign["otp16"]["block"]
    res = b.results()
    says = "trip point against its reference"
    assert not [p for p in steps.signoff_problems(b) if says in p]
    name = sorted(res["schematic"]["trips"])[1]
    res["schematic"]["trips"][name]["witness_pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    probs = [p for p in steps.signoff_problems(b) if says in p]
    assert len(probs) == 1 and name in probs[0]
    assert not any(n in probs[0] for n in res["schematic"]["trips"] if n != name and n not in name)


def test_campaign_an_idle_witness_that_failed_is_a_signoff_problem(campaign, monkeypatch):
    b = campaign["otp16"]["block"]
    res = b.results()
    says = "idle leakage against the thick-oxide off current"
    assert not [p for p in steps.signoff_problems(b) if says in p]
    cn = sorted(res["schematic"]["idle_witness"])[-1]
    res["schematic"]["idle_witness"][cn]["pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    assert [p for p in steps.signoff_problems(b) if says in p and cn in p]


def test_campaign_otp16_datasheet_is_generated(campaign, kit):
    from avocet.datasheet import publish
    b = campaign["otp16"]["block"]
    out = publish(b, kit)
    assert out == b.build / "datasheet.md"
    assert out.parent.parent.name == "build-test" and out.parent.name == "otp16"
    text = out.read_text()
    for row in b.spec.rows:
        assert f"| {row.id} |" in text, row.id
    for part in ("## The bit slice and its witness", "## Corner reads", "## Trip point", "## Pattern test",
                 "## Idle leakage", "## Planted faults"):
        assert part in text, part
    for f in campaign["otp16"]["faults"]:
        assert f"| {f} |" in text, f


def test_campaign_the_slice_agrees_with_the_array(campaign, flow):
    """Every witness case and the Monte Carlo sigma within tolerance, the terms recomputed from the reads
    and trips the sign-off saved."""
    sch = _sch(campaign)
    spec = campaign["otp16"]["block"].spec
    w = sch["slice_witness"]
    assert set(w) == {"tt 27 C 1.20 V", "ss_wcs 80 C 1.08 V", "mc_local"}
    assert all(x["pass"] for x in w.values()), w
    for name, cn, t, v in flow.array_cases(spec):
        x = w[f"{cn} {t} C {v:.2f} V"]["terms"]
        a, s_ = sch["reads"][name], sch["reads"][name[len("arr_"):]]
        for k in ("stb_edge", "decision", "clk_to_q"):
            assert x[k]["ratio"] == pytest.approx(s_[k] / a[k], rel=1e-9)
        assert x["energy"]["slice"] == pytest.approx(s_["energy"] / NB, rel=1e-9)
        # the array's strobe carries sixteen bits: over a nanosecond at either case, as the slice's
        assert a["stb_edge"] > 0.8e-9 and s_["stb_edge"] > 0.8e-9
    mc = w["mc_local"]["terms"]["sigma"]
    assert mc["slice"] == sch["mc"]["populations"]["local"]["sigma"]
    assert mc["n_array"] == NB * spec.checks["slice"]["array_mc"] == sch["array_mc"]["draws"]
    assert sch["array_mc"]["misreads"] == 0


def test_campaign_a_bare_slice_fails_the_witness(campaign, flow, kit, tmp_path):
    """A slice whose strobe and clock drivers and header carry one bit (no lumped bit): its read and its
    trip search at typical, held against the array's from the sign-off, fail the witness."""
    b = campaign["otp16"]["block"]
    spec, sch = b.spec, _sch(campaign)
    c = spec.conditions
    from avocet import ngspice
    nl, _ = steps.netlists(kit, b, out=tmp_path / "nl")
    bare = flow.slice_netlist(nl, tmp_path / "bare.spice", loaded=False)
    ngspice.run_many(kit, [flow.res_job(kit, spec, tmp_path, "tt")])
    res = flow.read_res(tmp_path / "res_tt", c["temp_nom"])
    jobs = [flow.read_job(kit, spec, bare, tmp_path, f"bare_{k}", kit.corner("tt"), c["temp_nom"], c["vdd"], reads, res,
                          bits=[0]) for k, reads in (("rd", flow.corner_reads(spec)), ("trip", flow.trip_reads(spec)))]
    ngspice.run_many(kit, jobs)
    rd = flow.check_reads(spec, tmp_path / "bare_rd", flow.corner_reads(spec), c["vdd"], bits=[0])
    assert rd["ok"] is True                            # it reads right: only its loads are wrong
    tr = flow.check_reads(spec, tmp_path / "bare_trip", flow.trip_reads(spec), c["vdd"], bits=[0])
    summary = flow.read_summary("tt", c["temp_nom"], c["vdd"], rd, "slice")
    trip = {"ratios": {0: flow.sar_trip(spec, tr["reads"], 0)}}
    r = flow.slice_case(spec, summary, sch["reads"]["arr_rd_tt_27C_1.20V"], trip, sch["trips"]["arr_trip_tt_27C"])
    assert r["pass"] is False
    assert not r["terms"]["stb_edge"]["pass"] and r["terms"]["stb_edge"]["ratio"] < 0.5
    assert not r["terms"]["energy"]["pass"] and r["terms"]["energy"]["ratio"] < 0.5


def test_campaign_a_slice_witness_that_failed_is_a_signoff_problem(campaign, monkeypatch):
    b = campaign["otp16"]["block"]
    res = b.results()
    says = "bit slice against the whole array"
    assert not [p for p in steps.signoff_problems(b) if says in p]
    res["schematic"]["slice_witness"]["ss_wcs 80 C 1.08 V"]["pass"] = False
    monkeypatch.setattr(type(b), "results", lambda self: res)
    probs = [p for p in steps.signoff_problems(b) if says in p]
    assert len(probs) == 1 and "ss_wcs 80 C 1.08 V" in probs[0] and "tt 27 C" not in probs[0]
