"""otp16: the read path's gates on inputs built by hand, the read check on a synthetic waveform, and the
sign-off's figures against independent calculations (the campaign's tests carry 'campaign' in their names)."""
from __future__ import annotations

import math
import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from avocet import project, steps
from avocet.errors import AvocetError

NB = 16
MASK = 0xFFFF


@pytest.fixture(scope="module")
def block():
    return project.block("otp16")


@pytest.fixture(scope="module")
def spec(block):
    return block.spec


@pytest.fixture(scope="module")
def flow(block):
    return block.module("flow")


def _pwl(text: str):
    a = np.array(text.split(), float).reshape(-1, 2)
    return a[:, 0], a[:, 1]


def _edges(text: str, vdd: float, rising: bool) -> list[float]:
    """Start times of the PWL's full-swing edges (0 -> vdd rising, vdd -> 0 falling)."""
    t, v = _pwl(text)
    lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
    return [float(t[i]) for i in range(len(t) - 1) if v[i] == lo and v[i + 1] == hi]


def _ramp_out(spec, thresholds: dict, default: float = 1.0) -> list[dict]:
    """A trip ramp's reads as check_reads gives them: bit k reads blown from ratio thresholds[k] up."""
    t = spec.checks["trip"]
    n = int(round((t["ratio_hi"] - t["ratio_lo"]) / t["ratio_step"])) + 1
    out = []
    for i in range(n):
        x = round(t["ratio_lo"] + i * t["ratio_step"], 6)
        word = sum(1 << k for k in range(NB) if x >= thresholds.get(k, default) - 1e-9)
        out.append({"ratio": x, "after": word})
    return out


# ---------------------------------------------------------------- trip_of

def test_trip_of_a_monotonic_ramp_is_the_geometric_middle(flow):
    ratios = [round(0.80 + 0.02 * i, 6) for i in range(21)]
    reads = [{"ratio": x, "after": (1 << 4) if x >= 1.04 - 1e-9 else 0} for x in ratios]
    assert flow.trip_of(reads, 4) == pytest.approx(math.sqrt(1.02 * 1.04), rel=1e-12)
    # a bit that never turns is intact over the whole ramp, whatever its neighbour does
    assert flow.trip_of(reads, 5) == math.inf


def test_trip_of_takes_the_last_intact_and_the_first_blown_above_it(flow):
    """A stray 1 low on the ramp (noise) does not move the trip: the last 0 and the first 1 above it."""
    ratios = [round(0.80 + 0.02 * i, 6) for i in range(21)]
    bit = {0.86: 1, 0.98: 1, 1.00: 1, 1.02: 1}
    reads = [{"ratio": x, "after": bit.get(x, 0) if x < 0.98 else 1} for x in ratios]
    assert flow.trip_of(reads, 0) == pytest.approx(math.sqrt(0.96 * 0.98), rel=1e-12)
    # the order of the reads does not matter (max of the zeros, min of the ones above it)
    assert flow.trip_of(reads[::-1], 0) == pytest.approx(math.sqrt(0.96 * 0.98), rel=1e-12)


def test_trip_of_outside_the_ramp(flow):
    ratios = [0.8, 0.9, 1.0, 1.1, 1.2]
    assert flow.trip_of([{"ratio": x, "after": MASK} for x in ratios], 7) == 0.0
    assert flow.trip_of([{"ratio": x, "after": 0} for x in ratios], 7) == math.inf
    # blown only below the last intact read: no 1 above the last 0
    reads = [{"ratio": x, "after": 1 if x < 1.0 else 0} for x in ratios]
    assert flow.trip_of(reads, 0) == math.inf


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
def test_trip_witness_a_bit_outside_the_ramp_or_nan_fails(spec, flow, bad):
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
def test_margin_of_a_trip_outside_the_ramp_is_zero(spec, flow, r):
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
    r = flow.judge_fault(spec, _rd(), {"reads": _ramp_out(spec, {})}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is False
    assert "bits misread none" in r["detail"] and "none;" in r["detail"]


def test_judge_fault_a_misread_alone_is_caught(spec, flow):
    r = flow.judge_fault(spec, _rd(False, [3]), {"reads": _ramp_out(spec, {})}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is True and r["check"] == "read check"
    assert "bits misread [3]" in r["detail"]


@pytest.mark.parametrize("thr, caught", [(1.14, True), (0.88, True), (1.10, False), (0.92, False)])
def test_judge_fault_one_trip_outside_tol_alone_is_caught(spec, flow, thr, caught):
    """Bit 5's trip moved (1.14: sqrt(1.12 x 1.14) = 1.13; 0.88: sqrt(0.86 x 0.88) = 0.87, both past 10 %;
    1.10 and 0.92 give 1.09 and 0.91, inside); the margin stays far above its limit."""
    r = flow.judge_fault(spec, _rd(), {"reads": _ramp_out(spec, {5: thr})}, {"r_ref": 1000.0, "r_link": 45.0})
    assert r["caught"] is caught, r
    if caught:
        assert r["check"] == "trip witness" and "5:" in r["detail"]


@pytest.mark.parametrize("thr, edge, f, caught", [
    (1.06, 5000.0, 1.001, True), (1.06, 5000.0, 0.999, False),     # blown side: R_trip just above 2500
    (0.94, 200.0, 0.999, True), (0.94, 200.0, 1.001, False),       # intact side: R_trip just below 400
])
def test_judge_fault_one_bit_margin_below_the_row_limit_alone_is_caught(spec, flow, thr, edge, f, caught):
    """One bit's trip (within the witness' tolerance) sits just past the window margin's limit of 2 while
    the fifteen others are inside: R_ref is set so that bit's R_trip is 2500 or 400 ohm times f."""
    lim = spec.row("window_margin").limit
    assert lim == 2.0
    ramp = _ramp_out(spec, {11: thr})
    x = flow.trip_of(ramp, 11)
    target = (edge / lim if edge > 1000 else edge * lim) * f
    r_ref = target / x
    others = flow.trip_of(ramp, 0) * r_ref
    assert 2.0 < min(others / 200, 5000 / others)
    r = flow.judge_fault(spec, _rd(), {"reads": ramp}, {"r_ref": r_ref, "r_link": 45.0})
    assert r["caught"] is caught, r
    if caught:
        assert r["check"] == "window margin"
        assert f"margin {min(target / 200, 5000 / target):.2f}" in r["detail"]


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


def _subckt(text, name):
    lines = text.splitlines()
    i = next(j for j, l in enumerate(lines) if l.startswith(f".subckt {name} "))
    j = next(j for j in range(i, len(lines)) if lines[j].startswith(".ends"))
    return lines[i + 1:j]


def test_plant_fuse_ref_swapped(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = flow.plant(netlist, "fuse_ref_swapped", tmp_path / "f.spice").read_text()
    f3, r3 = _line(text, "XF3"), _line(text, "XR3")
    assert f3.split()[1:5] == ["f3", "vss", "fs3", "vss"] and r3.split()[1:4] == ["r3", "vss", "vss"]
    gone, new = _changed(text, out)
    assert gone == sorted([f3, r3])
    assert new == sorted([_retoken(f3, 1, "r3"), _retoken(r3, 1, "f3")])


def test_plant_ref_wrong_type(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = flow.plant(netlist, "ref_wrong_type", tmp_path / "f.spice").read_text()
    r5 = _line(text, "XR5")
    assert r5.split()[4] == "rppd"
    assert _changed(text, out) == ([r5], [_retoken(r5, 4, "rhigh")])


def test_plant_flop_clock_inverted(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = flow.plant(netlist, "flop_clock_inverted", tmp_path / "f.spice").read_text()
    ff7 = _line(text, "XFF7")
    assert ff7.split()[3] == "ck"
    assert _changed(text, out) == ([ff7], [_retoken(ff7, 3, "clkb")])
    # clkb is the clock buffer's inverted node, ck its output
    assert re.search(r"^XCK1 clk clkb ", text, re.M) and re.search(r"^XCK2 clkb ck ", text, re.M)


def test_plant_latch_node_loaded(flow, netlist, tmp_path):
    text = netlist.read_text()
    out = flow.plant(netlist, "latch_node_loaded", tmp_path / "f.spice").read_text()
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


def test_a_fault_that_finds_nothing_to_plant_is_an_error(flow, tmp_path):
    nl = tmp_path / "otp16.spice"
    nl.write_text("* a netlist without the fuses\n.subckt otp16 a b\n.ends\n")
    for f in flow.FAULTS:
        with pytest.raises(AvocetError, match="found 0 times"):
            flow.plant(nl, f, tmp_path / "out.spice")
    nl.write_text("XR5 r5 vss vss rppd w=1e-6 l=3.6e-6 m=1 b=0\nXR5 r5 vss vss rppd w=1e-6 l=3.6e-6 m=1 b=0\n")
    with pytest.raises(AvocetError, match="found 2 times"):
        flow.plant(nl, "ref_wrong_type", tmp_path / "out.spice")
    nl.write_text("XS0 sen d0 f0 r0 vddi vss otp16_sense\n")
    with pytest.raises(AvocetError, match="no subcircuit otp16_sense"):
        flow.plant(nl, "latch_node_loaded", tmp_path / "out.spice")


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


# ---------------------------------------------------------------- edge_gaps

def test_edge_gaps_land_on_the_window(spec, flow):
    res = {"r_link": 45.0, "r_ref": 1000.0}
    gap = flow.edge_gaps(spec, res)
    assert 45.0 + 10 ** gap(3, flow.Read(1 << 3)) == pytest.approx(5000.0, rel=1e-12)
    assert 45.0 + 10 ** gap(3, flow.Read(~(1 << 3) & MASK)) == pytest.approx(200.0, rel=1e-12)
    # an intact link adds (next to) nothing to the rsil link; an open one sits far above the window
    assert gap(0, flow.Read(1, "nominal")) == flow.GAP_OPEN
    assert gap(0, flow.Read(0, "nominal")) == flow.GAP_NONE
    assert 10 ** flow.GAP_NONE <= 0.01 * 45.0
    assert 10 ** flow.GAP_OPEN >= 1e4 * spec.checks["window"]["blown_min"]
    for x in (0.8, 1.0, 1.2):
        for w in (0, MASK):                                 # the ramp ignores the word's bits
            assert 45.0 + 10 ** gap(7, flow.Read(w, "ratio", x)) == pytest.approx(1000.0 * x, rel=1e-12)
    with pytest.raises(AvocetError, match="unknown read kind"):
        gap(0, flow.Read(0, "sideways"))


def test_edge_gaps_a_window_edge_below_the_link_names_the_spec(spec, flow):
    gap = flow.edge_gaps(spec, {"r_link": 250.0, "r_ref": 1000.0})
    with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: .*200 ohm is below the link"):
        gap(0, flow.Read(0))
    assert 250.0 + 10 ** gap(0, flow.Read(1)) == pytest.approx(5000.0)
    with pytest.raises(AvocetError, match=r"spec\.yaml"):
        flow.edge_gaps(spec, {"r_link": 900.0, "r_ref": 1000.0})(0, flow.Read(0, "ratio", 0.8))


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


def test_trip_and_mc_ramps_follow_the_spec(spec, flow):
    t = spec.checks["trip"]
    tr = flow.trip_reads(spec)
    assert [r.ratio for r in tr] == pytest.approx(list(np.arange(0.80, 1.2001, 0.02)))
    assert tr[0].ratio == t["ratio_lo"] and tr[-1].ratio == t["ratio_hi"] and len(tr) == 21
    assert all(r.kind == "ratio" and r.word == MASK for r in tr)
    mc = flow.mc_reads(spec)
    assert [r.word for r in mc[:3]] == [0xAAAA, 0x5555, 0xAAAA] and all(r.kind == "edge" for r in mc[:3])
    lo, hi, step = t["mc_ratio"]
    want = [lo + i * step for i in range(int(round((hi - lo) / step)) + 1)]
    assert [r.ratio for r in mc[3:]] == pytest.approx(want) and want[-1] == pytest.approx(hi)
    assert all(r.kind == "ratio" and r.word == MASK for r in mc[3:])
    # the Monte Carlo ramp spans the corner ramp and more
    assert lo <= t["ratio_lo"] and hi >= t["ratio_hi"]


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


def _tri(t, pulses):
    """Triangles (start, stop, peak) on t."""
    y = np.zeros_like(t)
    for a, b, p in pulses:
        y += np.interp(t, [a, (a + b) / 2, b], [0, p, 0], left=0, right=0)
    return y


def synth(spec, flow, reads, vdd, t_sc=None, q_at=None, stuck=None):
    """What read.raw holds for a read sequence done right: q of each flipped bit crosses vdd/2 C2Q after
    its clock edge's middle; one latch node of each bit falls to cross half the supply _dec(i, k) after the
    strobe edge's middle and is precharged again when the strobe falls. q_at(i, k) moves one q crossing;
    stuck {k: level} holds a q."""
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
        for i, (rd, s) in enumerate(zip(reads, starts)):
            new = stuck.get(k, (rd.word >> k) & 1)
            tq = (q_at(i, k) if q_at else None) or s + tm["t_sc"] + e / 2 + C2Q
            pt += [tq - 0.05e-9, tq + 0.05e-9]
            pv += [prev * vdd, new * vdd]
            prev = new
        raw[f"v(q{k})"] = np.interp(t, pt, pv)
        a, b = np.full_like(t, vdd), np.full_like(t, vdd)
        for i, (rd, s) in enumerate(zip(reads, starts)):
            t0 = s + e / 2 + _dec(i, k) - 0.5e-9
            hi = s + tm["t_sc"] + tm["t_hold"]
            fall = np.interp(t, [t0, t0 + 1e-9, hi, hi + 0.2e-9], [vdd, 0, 0, vdd], left=vdd, right=vdd)
            node = a if (rd.word >> k) & 1 else b
            node[:] = np.minimum(node, fall)
        raw[f"v(x1.xs{k}.a)"], raw[f"v(x1.xs{k}.b)"] = a, b
    raw["idd"] = BG + _tri(t, [(45e-9, 50e-9, 5e-3)] +             # the wake and reset, before any read
                           [(s + 0.5e-9, s + 2.5e-9, _q_dd(i) / 1e-9) for i, s in enumerate(starts)])
    raw["ipp"] = _tri(t, [(s + 9e-9, s + 10e-9, 2 * _q_pp(i) / 1e-9) for i, s in enumerate(starts)])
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
    want = {f"rd_{cn}_{t}C_{v:.2f}V" for cn in c["corners"] for t in c["temps"]
            for v in (c["vdd_range"][0], c["vdd"], c["vdd_range"][1])}
    assert set(sch["reads"]) == want
    assert set(sch["trips"]) == {f"trip_{cn}_{t}C" for cn in c["corners"] for t in c["temps"]}


def test_campaign_planted_faults_caught(campaign, flow):
    f = campaign["otp16"]["faults"]
    assert set(f) == set(flow.FAULTS)
    assert all(x["caught"] for x in f.values()), f
    assert campaign["otp16"]["results"]["faults"] == f
    # each caught for its own reason: the swapped bit and the wrong-edge flop misread, the others move the trip
    assert "read check" in f["fuse_ref_swapped"]["check"] and "bits misread [3]" in f["fuse_ref_swapped"]["detail"]
    assert "read check" in f["flop_clock_inverted"]["check"] and "bits misread [7]" in f["flop_clock_inverted"]["detail"]
    assert "trip witness" in f["ref_wrong_type"]["check"]
    assert "trip witness" in f["latch_node_loaded"]["check"]


def test_campaign_trip_witness_and_idle_witness_pass(campaign):
    sch = _sch(campaign)
    spec = campaign["otp16"]["block"].spec
    assert sch["trips"] and all(x["witness_pass"] is True for x in sch["trips"].values())
    for name, x in sch["trips"].items():
        assert len(x["ratios"]) == NB
        for k, r in x["ratios"].items():
            assert abs(r - 1) <= 0.10, (name, k, r)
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
        r = np.array([x["ratios"][str(k)] for k in range(NB)]) * rref
        with np.errstate(divide="ignore"):
            ms.append(np.min(np.minimum(r / 200.0, 5000.0 / r)))
    assert sch["figures"]["window_margin"] == pytest.approx(float(min(ms)), rel=1e-9)
    c = campaign["otp16"]["block"].spec.conditions
    assert {x["temp"] for x in sch["trips"].values()} == set(c["temps"])


def test_campaign_stb_clk_spacing_against_the_latch_decision(campaign):
    """The spacing needed against the strobe-to-decision time of the latch measured at that spacing: the
    clock path (two buffers and the flop's own clock stage) delays the flop's sampling by a few hundred ps,
    so the spacing can be shorter than the decision by that much (0.5 ns allowed); and it is never more than
    the decision plus the flop's setup (0.2 ns) and the sweep's widest step (0.5 ns)."""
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
    assert d - 0.5e-9 <= need <= d + 0.7e-9, (need, d)
    assert need <= max(v["decision"] for v in sp.values()) + 0.7e-9
    assert need <= 2 * max(v["decision"] for v in sp.values()) + 0.5e-9
    assert need < spec.checks["timing"]["t_sc"]                  # the benches read with room to spare


def test_campaign_read_energy_against_the_hand_estimate(campaign):
    sch = _sch(campaign)
    c = campaign["otp16"]["block"].spec.conditions
    e = sch["figures"]["read_energy"]
    assert e == sch["reads"][f"rd_tt_{c['temp_nom']}C_{c['vdd']:.2f}V"]["energy"]
    assert 0.6 * 2.4e-12 <= e <= 1.6 * 2.4e-12, e


def test_campaign_trip_spread_and_misreads_recomputed(campaign):
    """From the per-bit table the sign-off writes beside results.json (mc_schematic.csv): each
    population's sigma (ddof 1; a trip outside the ramp makes it unbounded), the variances added, x 3."""
    import pandas as pd
    b = campaign["otp16"]["block"]
    sch = _sch(campaign)
    c = b.spec.conditions
    mc = sch["mc"]
    n = c["mc_samples_ci"]
    table = pd.read_csv(b.build / "mc_schematic.csv")
    worst = f"local_{b.spec.checks['mc']['worst_corner']}"
    assert len(table) == 3 * n * NB
    var = {}
    for pop, seed0 in (("local", c["mc_seed"]), ("global", c["mc_seed_global"]), (worst, c["mc_seed"])):
        rows = table[table.population == pop]
        assert sorted(set(rows.seed)) == list(range(seed0, seed0 + n))
        assert sorted(set(rows.bit)) == list(range(NB))
        a = rows.trip_ratio.to_numpy(float)
        var[pop] = np.var(a, ddof=1) if np.all(np.isfinite(a) & (a > 0)) else math.inf
        per_sample = rows.groupby("sample").edge_misreads.first()
        assert mc["populations"][pop]["misreads"] == int(per_sample.sum())
        assert mc["populations"][pop]["outside_ramp"] == int((~(np.isfinite(a) & (a > 0))).sum())
    # the global population with each local one; the wider combination is the figure
    want = 3 * math.sqrt(var["global"] + max(var["local"], var[worst]))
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
    for part in ("## Corner reads", "## Trip point", "## Pattern test", "## Idle leakage", "## Planted faults"):
        assert part in text, part
    for f in campaign["otp16"]["faults"]:
        assert f"| {f} |" in text, f
