"""dsm1's OTA witnesses: the gain from a DC sweep and from gm/gds, the follower's loop gain, the DC
swing and the no-overflow verdict with it, the Pelgrom offset.

The records are held against one real CI sign-off's numbers (tests/cases/witness/dsm1_ota.json,
written by make_dsm1_ota.py beside it): they pass as run, and each planted error (a factor 2, a
swapped sense or edge, min for max) fails. The readers are tried on synthetic decks' files of known
answer, and on missing or damaged ones.
"""
from __future__ import annotations

import copy
import json
import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from avocet import project, witness
from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2 import mismatch
from avocet.kits import get_kit
from blockparts import block_fixtures

CASE = project.PACKAGE_ROOT / "tests" / "cases" / "witness" / "dsm1_ota.json"
NAMES = ("ota_gain.dc_slope", "ota_gain.gm_gds", "ota_ugbw.loop", "ota_pm.loop", "no_overflow.swing_dc",
         "no_overflow.states_dc", "ota_offset.pelgrom")


block, spec, w = block_fixtures("dsm1", module="witness_ota")


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


@pytest.fixture
def data(case):
    """A fresh copy of the real run's figures (out) and witness numbers (wit)."""
    return copy.deepcopy(case["out"]), copy.deepcopy(case["wit"])


def _fails(rec: dict, **planted) -> bool:
    """The record with planted values, judged again: True when it no longer passes."""
    r = copy.deepcopy(rec)
    r.update(planted)
    return not witness.judge(r)["pass"]


# ---------------------------------------------------------------- the real run

def test_the_case_is_a_ci_run_at_every_ota_corner(case, spec, w):
    assert case["mode"] == "ci"
    want = w.ota_corners(spec, spec.conditions["corners"])
    assert set(case["wit"]["corners"]) == set(want) == {"tt", "ff_bcs", "ss_wcs", "ss_bcs"}


def test_every_record_passes_on_the_real_run(spec, w, data):
    out, wit = data
    recs = w.records(spec, out, wit)
    assert set(recs) == set(NAMES)
    for name, rec in recs.items():
        assert rec["pass"], witness.line(name, rec)
        assert witness.judge(copy.deepcopy(rec))["pass"]
        if rec["items"] and name != "ota_offset.pelgrom":
            assert not rec["items_failing"], name


def test_each_record_holds_its_row_figure(spec, w, data):
    out, wit = data
    recs = w.records(spec, out, wit)
    for name in ("ota_gain.dc_slope", "ota_gain.gm_gds", "ota_ugbw.loop", "ota_pm.loop", "no_overflow.states_dc",
                 "ota_offset.pelgrom"):
        assert recs[name]["figure"] == out["figures"][name.split(".")[0]], name
    # the swing's record holds the bench's own ends, corner by corner
    for cn, o in out["ota"].items():
        assert recs["no_overflow.swing_dc"]["items"][f"{cn} low"]["figure"] == o["swing"][0]
        assert recs["no_overflow.swing_dc"]["items"][f"{cn} high"]["figure"] == o["swing"][1]


def test_witness_worst_is_its_own_min_over_corners(spec, w, data):
    out, wit = data
    recs = w.records(spec, out, wit)
    c = wit["corners"]
    assert recs["ota_gain.dc_slope"]["witness"] == min(v["dc_gain_db"] for v in c.values())
    assert recs["ota_gain.gm_gds"]["witness"] == min(v["gm_gds_db"] for v in c.values())
    assert recs["ota_ugbw.loop"]["witness"] == min(v["ugbw"] for v in c.values())
    assert recs["ota_pm.loop"]["witness"] == min(v["pm"] for v in c.values())
    for name in ("ota_gain.dc_slope", "ota_gain.gm_gds", "ota_ugbw.loop", "ota_pm.loop"):
        assert set(recs[name]["items"]) == set(c), name


# ---------------------------------------------------------------- planted errors: the gain

GAIN = ("gain_dc_record", "gain_gm_gds_record")


@pytest.mark.parametrize("fn", GAIN)
def test_gain_twice_or_half_fails(spec, w, data, fn):
    out, wit = data
    rec = getattr(w, fn)(spec, out, wit)
    f2 = 20 * math.log10(2)
    assert _fails(rec, figure=rec["figure"] + f2) and _fails(rec, figure=rec["figure"] - f2)


@pytest.mark.parametrize("fn", GAIN)
def test_gain_read_at_the_wrong_output_level_or_inverted_fails(spec, w, data, fn):
    """The slope read at the bench's output level farthest from VCM (real levels of each corner), or
    read inverted (dVin/dVout: the input and output swapped)."""
    out, wit = data
    rec = getattr(w, fn)(spec, out, wit)
    far = min(max(o["levels"], key=lambda lv: abs(lv["vout"] - o["levels"][len(o["levels"]) // 2]["vout"]))["gain_db"]
              for o in out["ota"].values())
    assert _fails(rec, figure=far)
    assert _fails(rec, figure=-rec["figure"])


@pytest.mark.parametrize("fn", GAIN)
def test_gain_max_for_min_over_corners_fails(spec, w, data, fn):
    out, wit = data
    rec = getattr(w, fn)(spec, out, wit)
    best = max(o["gain_db"] for o in out["ota"].values())
    assert best - rec["figure"] > 1.0       # the CI corners differ by more than the noise
    assert _fails(rec, figure=best)


# ---------------------------------------------------------------- planted errors: UGBW and PM

def test_ugbw_twice_or_half_fails(spec, w, data):
    out, wit = data
    rec = w.ugbw_loop_record(spec, out, wit)
    assert _fails(rec, figure=2 * rec["figure"]) and _fails(rec, figure=rec["figure"] / 2)


def test_ugbw_read_on_the_wrong_edge_fails(spec, w, data, case):
    """The bandwidth read where the open-loop gain leaves its DC level (its -3 dB edge) instead of
    where it crosses 0 dB, from the bench's own AC files of the same run."""
    out, wit = data
    rec = w.ugbw_loop_record(spec, out, wit)
    assert _fails(rec, figure=min(r["f_3db"] for r in case["real"].values()))
    # the 0 dB crossing read at the first sample past it (up to a 20th of a decade high), at every
    # corner: the items where the crossing lies far into its interval fail
    o = copy.deepcopy(out)
    for cn, r in case["real"].items():
        o["ota"][cn]["ugbw"] = r["f_first_below_unity"]
    rec = w.ugbw_loop_record(spec, o, wit)
    assert not rec["pass"] and rec["items_failing"]


def test_ugbw_max_for_min_over_corners_fails(spec, w, data):
    out, wit = data
    rec = w.ugbw_loop_record(spec, out, wit)
    assert _fails(rec, figure=max(o["ugbw"] for o in out["ota"].values()))


def test_pm_twice_or_half_fails(spec, w, data):
    out, wit = data
    rec = w.pm_loop_record(spec, out, wit)
    assert _fails(rec, figure=2 * rec["figure"]) and _fails(rec, figure=rec["figure"] / 2)


def test_pm_as_the_phase_lag_fails(spec, w, data):
    """180 deg less the margin: the loop's phase lag at the crossing read in its place."""
    out, wit = data
    rec = w.pm_loop_record(spec, out, wit)
    assert _fails(rec, figure=180 - rec["figure"])


def test_pm_max_for_min_over_corners_fails(spec, w, data):
    out, wit = data
    rec = w.pm_loop_record(spec, out, wit)
    assert _fails(rec, figure=max(o["pm"] for o in out["ota"].values()))


def test_each_corner_is_an_item_held_to_the_tolerance(spec, w, data):
    """One corner's figure planted off (the next corner's) fails the item though the worst holds."""
    out, wit = data
    cns = list(out["ota"])
    for fn, key in (("gain_dc_record", "gain_db"), ("ugbw_loop_record", "ugbw"), ("pm_loop_record", "pm")):
        o = copy.deepcopy(out)
        o["ota"][cns[0]][key] = out["ota"][cns[1]][key]
        rec = getattr(w, fn)(spec, o, wit)
        assert not rec["pass"] and rec["items_failing"] == [cns[0]], fn


# ---------------------------------------------------------------- planted errors: the swing

def test_swing_twice_or_half_fails(spec, w, data):
    out, wit = data
    for k in (2.0, 0.5):
        o = copy.deepcopy(out)
        for v in o["ota"].values():
            v["swing"] = [k * x for x in v["swing"]]
        assert not w.swing_record(spec, o, wit)["pass"], k


def test_swing_ends_swapped_fails(spec, w, data):
    out, wit = data
    o = copy.deepcopy(out)
    for v in o["ota"].values():
        v["swing"] = v["swing"][::-1]
    rec = w.swing_record(spec, o, wit)
    assert not rec["pass"] and len(rec["items_failing"]) == len(rec["items"])


def test_swing_widest_for_narrowest_over_corners_fails(spec, w, data):
    """The band linear at every corner taken from the widest ends instead (max of the upper ends
    less min of the lower)."""
    out, wit = data
    rec = w.swing_record(spec, out, wit)
    s = [o["swing"] for o in out["ota"].values()]
    assert _fails(rec, figure=max(x[1] for x in s) - min(x[0] for x in s))


def test_swing_one_level_off_at_one_corner_fails(spec, w, data):
    """An end one bench level (0.05 V) inside at a single corner is a failing item."""
    out, wit = data
    o = copy.deepcopy(out)
    cn = next(iter(o["ota"]))
    o["ota"][cn]["swing"][0] += 0.05
    rec = w.swing_record(spec, o, wit)
    assert not rec["pass"] and f"{cn} low" in rec["items_failing"]


# ---------------------------------------------------------------- planted errors: the verdict

def _verdict_with(out: dict, swing_of) -> dict:
    """out with every run's verdict (and the row's) recomputed against swing_of(corner)."""
    o = copy.deepcopy(out)
    for r in o["runs"].values():
        lo, hi = swing_of(r["corner"])
        r["overflow"]["ok"] = bool(lo <= r["overflow"]["vmin"] and r["overflow"]["vmax"] <= hi)
    o["figures"]["no_overflow"] = all(r["overflow"]["ok"] for r in o["runs"].values()
                                      if r["kind"] in ("range", "extreme"))
    return o


def test_verdict_on_a_swing_twice_or_half_fails(spec, w, data):
    """A verdict is no number to double: the factor 2 goes into the swing it leans on."""
    out, wit = data
    assert isinstance(out["figures"]["no_overflow"], bool)
    for k in (2.0, 0.5):
        o = _verdict_with(out, lambda cn: [k * x for x in out["ota"][cn]["swing"]])
        assert not w.states_record(spec, o, wit)["pass"], k


def test_verdict_with_the_swing_ends_swapped_or_inverted_fails(spec, w, data):
    out, wit = data
    o = _verdict_with(out, lambda cn: out["ota"][cn]["swing"][::-1])
    assert not w.states_record(spec, o, wit)["pass"]
    rec = w.states_record(spec, out, wit)
    assert _fails(rec, figure=not rec["figure"])


def test_verdict_min_for_max_cannot_show_on_this_run(spec, w, data):
    """Min for max cannot apply to this verdict on this run: the row is true when the smallest
    swing margin over the runs is positive, and every run's margin is (20 mV or more), so the
    verdict read from the largest margin instead is the same verdict. What the witness does see
    is a single run's verdict gone wrong (below)."""
    out, wit = data
    margins = [r["overflow"]["margin"] for r in out["runs"].values() if r["kind"] in ("range", "extreme")]
    assert min(margins) > 0.015
    assert (min(margins) >= 0) == (max(margins) >= 0) == out["figures"]["no_overflow"] is True
    # one run's states planted past its corner's DC swing: the witness sees it
    o = copy.deepcopy(out)
    name = next(n for n, r in o["runs"].items() if r["kind"] == "range")
    o["runs"][name]["overflow"]["vmin"] = wit["corners"][o["runs"][name]["corner"]]["dc_swing"][0] - 0.01
    rec = w.states_record(spec, o, wit)
    assert not rec["pass"] and rec["items_failing"] == [name]


# ---------------------------------------------------------------- planted errors: the offset

def test_offset_twice_or_half_fails(spec, w, data):
    out, wit = data
    rec = w.offset_record(spec, out, wit)
    assert _fails(rec, figure=2 * rec["figure"]) and _fails(rec, figure=rec["figure"] / 2)


def test_offset_swapped_for_the_comparators_or_one_sigma_fails(spec, w, data):
    out, wit = data
    rec = w.offset_record(spec, out, wit)
    assert _fails(rec, figure=out["mc"]["comp_offset"]["figure"])
    x = np.array(out["mc"]["ota_offsets"])
    one_sigma = abs(x.mean()) + x.std(ddof=1)
    assert _fails(rec, figure=one_sigma)


def test_offset_least_sample_for_the_extreme_fails(spec, w, data):
    """The Monte Carlo's samples are the row's items: the least |offset| of them in place of the
    3-sigma extreme."""
    out, wit = data
    rec = w.offset_record(spec, out, wit)
    assert len(out["mc"]["ota_offsets"]) == out["mc"]["samples"] == 40
    assert _fails(rec, figure=float(np.min(np.abs(out["mc"]["ota_offsets"]))))


def test_offset_tolerance_follows_the_sample_count(spec, w):
    """3 standard errors of a sample sigma plus the hand model's allowance: wide enough for 40
    samples' spread, never as wide as a factor 2 (ratio 0.5 or 2)."""
    t40, t200 = w.offset_tol(spec, 40), w.offset_tol(spec, 200)
    assert t40 == pytest.approx(3 / math.sqrt(78) + 0.05)
    assert 0.3 < t40 < 0.5 and t200 < t40


# ---------------------------------------------------------------- the hand figures

def test_gm_gds_by_hand():
    """Known values: the input's gm over the two cascoded sides in parallel."""
    w = project.block("dsm1").module("witness_ota")
    op = {"in": {"gm": 18e-6, "gds": 0.5e-6}, "src": {"gm": 12e-6, "gds": 0.1e-6},
          "pcas": {"gm": 10e-6, "gmb": 2e-6, "gds": 0.04e-6}, "ncas": {"gm": 15e-6, "gmb": 1.5e-6, "gds": 0.5e-6},
          "sink": {"gm": 11e-6, "gds": 0.3e-6}}
    h = w.gm_gds_gain(op)
    r_p = (0.6e-6 + 0.04e-6 + 12e-6) / (0.04e-6 * 0.6e-6)
    r_n = (0.3e-6 + 0.5e-6 + 16.5e-6) / (0.5e-6 * 0.3e-6)
    assert h["r_pmos_side"] == pytest.approx(r_p) and h["r_nmos_side"] == pytest.approx(r_n)
    assert h["gain"] == pytest.approx(18e-6 * r_p * r_n / (r_p + r_n))


def test_pelgrom_coefficients_are_the_kits(case, w):
    kit = get_kit("ihp-sg13g2")
    coef = mismatch.mismatch_coefficients(kit.models)
    assert coef == case["wit"]["pelgrom"]["coefficients"]
    assert coef["n"]["delvto"] > coef["p"]["delvto"] > 0


def test_pelgrom_sigma_of_the_input_pair_by_hand(w):
    """Input pair alone (loads with no gm, no current): sqrt(2) delvto_mm / sqrt(W L)."""
    coef = {"n": {"delvto": 4e-3, "factuo": 0.0, "dw": 0.0, "dl": 0.0},
            "p": {"delvto": 2e-3, "factuo": 0.0, "dw": 0.0, "dl": 0.0}}
    devs = {inst: {"type": "n", "w": 10e-6, "l": 1e-6, "m": 1.0} for inst in w.ROLES.values()}
    op = {r: {"gm": 18e-6 if r.startswith("in") else 0.0, "ids": 0.6e-6} for r in w.ROLES}
    p = w.pelgrom(op, devs, coef)
    assert p["sigma"] == pytest.approx(math.sqrt(2) * 4e-3 / math.sqrt(10))


# ---------------------------------------------------------------- decks and readers

OTA_NETLIST = """* test netlist: the OTA's devices as xschem writes them
.subckt dsm1_ota inp inn out pb vdd vss
XMI1 f1 inp tail vss sg13_lv_nmos w=10u l=1u ng=1 m=1
XMI2 f2 inn tail vss sg13_lv_nmos w=10u l=1u ng=1 m=1
XMS1 f1 pb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XMS2 f2 pb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XMC1 o1 vcp f1 vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XMC2 out vcp f2 vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XMNC1 o1 vcn s1 vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XMNC2 out vcn s2 vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XMN1 s1 o1 vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XMN2 s2 o1 vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
.ends
"""


def _write_raw(path, plot: str, vecs: dict, cplx: bool = False):
    """An ngspice ASCII raw file (the reader takes it as it takes the binary ones)."""
    names = list(vecs)
    n = len(vecs[names[0]])
    lines = ["Title: synthetic", "Date: Thu Jan  1 00:00:00 2026", "Command: ngspice-45", f"Plotname: {plot}",
             f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {n}",
             "Variables:"]
    for i, nm in enumerate(names):
        kind = "frequency" if nm == "frequency" else ("current" if nm.startswith("i(") else "voltage")
        lines.append(f"\t{i}\t{nm}\t{kind}")
    lines.append("Values:")
    for p in range(n):
        for i, nm in enumerate(names):
            v = complex(vecs[nm][p])
            lines.append((f" {p}" if i == 0 else "") + (f"\t{v.real:.15e},{v.imag:.15e}" if cplx else f"\t{v.real:.15e}"))
    path.write_text("\n".join(lines) + "\n")


# the synthetic OTA: output vcm + VS tanh(-A (vin - X0) / VS), a loop gain of two poles
A, VS, VCM, X0 = 1500.0, 0.4, 0.5, -0.7e-3
P1, P2, R = 2.0e3, 12.0e6, 0.03          # poles (Hz) and the output's impedance over the gate's


def _synthetic_run(w, run_root, cn: str, dut):
    c = {"dcf": (1e-5, 5e-8), "dcw": (2e-3, 1e-6)}
    d = run_root / f"wota_dc_{cn}"
    d.mkdir(parents=True)
    for which, (span, step) in c.items():
        vin = X0 + np.arange(-span, span + step / 2, step)
        vout = VCM + VS * np.tanh(-A * (vin - X0) / VS)
        _write_raw(d / f"ota_{which}.raw", "DC transfer characteristic",
                   {"v(v-sweep)": vin, "v(out)": vout, "v(vcm)": np.full(vin.size, VCM), "v(inn)": VCM + vin})
    d = run_root / f"wota_loop_{cn}"
    d.mkdir(parents=True)
    (d / "ota_loop.spice").write_text(f"* synthetic\n.include {dut}\n")
    f = np.logspace(1, 9, 321)
    t = A / ((1 + 1j * f / P1) * (1 + 1j * f / P2))
    tv = t * (1 + R) + R                   # Middlebrook: Tv = A' + r, Ti = (1 + A')/r, with A' = T (1 + r)
    ti = (1 + t * (1 + R)) / R
    _write_raw(d / "ota_loop.raw", "AC Analysis", {"frequency": f, "v(out)": -tv, "v(inn)": np.ones(f.size)}, True)
    _write_raw(d / "ota_loopi.raw", "AC Analysis", {"frequency": f, "v(out)": np.ones(f.size),
                                                    "v(inn)": np.ones(f.size), "i(vinj)": ti / (1 + ti)}, True)
    ops = {"v(out)": [VCM - 0.7e-3], "v(vcm)": [VCM], "v(inn)": [VCM - 0.7e-3], "i(vinj)": [0.0]}
    for inst in w.ROLES.values():
        psp = "nsg13_lv_pmos" if inst in ("xms1", "xms2", "xmc1", "xmc2") else "nsg13_lv_nmos"
        for p in w.OP_PARAMS:
            tag = f"@n.xo.{inst}.{psp}[{p}]"
            key = f"i({tag})" if p == "ids" else (f"v({tag})" if p.startswith("v") else tag)
            ops[key] = [{"gm": 15e-6, "gmb": 1.5e-6, "gds": 0.3e-6, "ids": 0.6e-6, "cgg": 1e-14}.get(p, 0.3)]
    _write_raw(d / "ota_wop.raw", "Operating Point", ops)


@pytest.fixture
def synthetic(w, spec, tmp_path):
    dut = tmp_path / "dsm1.spice"
    dut.write_text(OTA_NETLIST)
    run_root = tmp_path / "runs"
    for cn in w.ota_corners(spec, ["tt"]):
        _synthetic_run(w, run_root, cn, dut)
    return run_root


def test_readers_give_the_synthetic_otas_answers(w, spec, synthetic):
    dc = w.read_dc(synthetic / "wota_dc_tt", 6.0)
    assert dc["gain"] == pytest.approx(A, rel=1e-4)
    # within 6 dB of A: sech^2 >= 1/2, the output within VS tanh(acosh(sqrt 2)) = VS/sqrt(2) of VCM
    assert dc["swing"] == pytest.approx([VCM - VS / math.sqrt(2), VCM + VS / math.sqrt(2)], abs=2e-3)
    devs = w.ota_devices(synthetic.parent / "dsm1.spice")
    lp = w.read_loop(synthetic / "wota_loop_tt", devs)
    f = np.logspace(5, 8, 200001)
    t = A / ((1 + 1j * f / P1) * (1 + 1j * f / P2))
    k = int(np.argmin(np.abs(np.abs(t) - 1)))
    assert lp["ugbw"] == pytest.approx(f[k], rel=2e-3)
    assert lp["pm"] == pytest.approx(180 + np.degrees(np.angle(t[k])), abs=0.05)
    assert lp["zout_over_zgate"] == pytest.approx(R, rel=1e-6)
    assert lp["op"]["in"]["gm"] == 15e-6 and lp["offset"] == pytest.approx(-0.7e-3)


def test_plan_renders_both_decks_at_every_ota_corner(w, spec, tmp_path):
    dut = tmp_path / "dsm1.spice"
    dut.write_text(OTA_NETLIST)
    jobs = w.plan(get_kit("ihp-sg13g2"), spec, dut, tmp_path / "runs", spec.conditions["corners"])
    cns = w.ota_corners(spec, spec.conditions["corners"])
    assert sorted(j.name for j in jobs) == sorted([f"wota_loop_{c}" for c in cns] + [f"wota_dc_{c}" for c in cns])
    for j in jobs:
        text = j.deck.read_text()
        assert "set num_threads=1" in text and f".include {dut}" in text
        assert f"Cl out 0 {spec.checks['ota']['cload']}" in text
        if j.name.startswith("wota_dc"):
            assert f"reltol={spec.checks['ota_witness']['dc']['reltol']}" in text
        else:
            assert "Lfb" not in text and "Cac" not in text
            assert "@n.xo.xmi2.nsg13_lv_nmos[gds]" in text and "@n.xo.xmc2.nsg13_lv_pmos[gmb]" in text


def test_a_netlist_without_the_otas_devices_is_an_error_naming_it(w, tmp_path):
    dut = tmp_path / "dsm1.spice"
    dut.write_text(OTA_NETLIST.replace("XMNC2", "XMNCX"))
    with pytest.raises(AvocetError, match="xmnc2") as e:
        w.ota_devices(dut)
    assert str(dut) in str(e.value)


# ---------------------------------------------------------------- missing or damaged inputs

def _measure(w, spec, run_root, kit=None):
    return w.measure(kit or get_kit("ihp-sg13g2"), spec, run_root, {}, ["tt"])


@pytest.mark.parametrize("deck,raw,witnesses", [
    ("wota_dc_tt", "ota_dcf.raw", "ota_gain.dc_slope"),
    ("wota_dc_tt", "ota_dcw.raw", "no_overflow.swing_dc, no_overflow.states_dc"),
    ("wota_loop_tt", "ota_loop.raw", "ota_ugbw.loop, ota_pm.loop"),
    ("wota_loop_tt", "ota_loopi.raw", "ota_ugbw.loop, ota_pm.loop"),
    ("wota_loop_ss_bcs", "ota_wop.raw", "ota_gain.gm_gds, ota_offset.pelgrom"),
])
@pytest.mark.parametrize("damage", ["missing", "cut", "garbled"])
def test_a_missing_or_damaged_raw_is_an_error_naming_it(w, spec, synthetic, deck, raw, witnesses, damage):
    path = synthetic / deck / raw
    data = path.read_bytes()
    if damage == "missing":
        path.unlink()
    elif damage == "cut":
        path.write_bytes(data[: len(data) * 2 // 3])
    else:
        path.write_bytes(data[:400] + b"\x00garbled\xff" * 40)
    with pytest.raises(AvocetError) as e:
        _measure(w, spec, synthetic)
    assert str(path) in str(e.value), witnesses


def test_a_dc_sweep_that_never_crosses_vcm_is_an_error_naming_it(w, spec, synthetic):
    d = synthetic / "wota_dc_tt"
    vin = np.arange(0, 1e-3, 1e-6)
    _write_raw(d / "ota_dcf.raw", "DC transfer characteristic",
               {"v(v-sweep)": vin, "v(out)": np.full(vin.size, 1.1) - vin, "v(vcm)": np.full(vin.size, VCM),
                "v(inn)": VCM + vin})
    with pytest.raises(AvocetError, match="does not cross VCM") as e:
        _measure(w, spec, synthetic)
    assert str(d / "ota_dcf.raw") in str(e.value)


def test_an_operating_point_without_a_devices_gds_is_an_error_naming_it(w, spec, synthetic):
    p = synthetic / "wota_loop_tt" / "ota_wop.raw"
    text = p.read_text().replace("@n.xo.xmnc2.nsg13_lv_nmos[gds]", "@n.xo.xmnc2.nsg13_lv_nmos[gdz]")
    p.write_text(text)
    with pytest.raises(AvocetError, match=r"xmnc2\.nsg13_lv_nmos\[gds\]") as e:
        _measure(w, spec, synthetic)
    assert str(p) in str(e.value)


def test_a_kit_without_its_mismatch_library_is_an_error_naming_it(w, spec, synthetic, tmp_path):
    """The Pelgrom witness reads the kit's coefficients: a kit folder without them is an error naming the file."""
    models = tmp_path / "models"
    shutil.copytree(get_kit("ihp-sg13g2").models, models,
                    ignore=lambda d, names: [n for n in names if n != mismatch.MISMATCH_MODELS])
    with pytest.raises(AvocetError, match="kit mismatch library missing") as e:
        _measure(w, spec, synthetic, kit=SimpleNamespace(models=models))
    assert str(models / mismatch.MISMATCH_FILE) in str(e.value)


def test_a_mismatch_library_of_another_form_is_an_error_naming_it(w, tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    src = get_kit("ihp-sg13g2").models
    shutil.copy(src / mismatch.MISMATCH_FILE, models)
    (models / mismatch.MISMATCH_MODELS).write_text((src / mismatch.MISMATCH_MODELS).read_text().replace("sqrt(m*l*w*1e12)", "(m*l*w)"))
    with pytest.raises(AvocetError, match="Pelgrom") as e:
        mismatch.mismatch_coefficients(models)
    assert str(models / mismatch.MISMATCH_MODELS) in str(e.value)


# ---------------------------------------------------------------- the CI sign-off

def test_ci_signoff_holds_the_ota_witnesses(campaign):
    """The campaign's dsm1 sign-off ran the witness decks: every record is there, passes when
    judged again, and holds the row's own figure."""
    sch = campaign["dsm1"]["results"]["schematic"]
    recs = sch["witnesses"]
    for name in NAMES:
        assert name in recs, name
        assert witness.judge(copy.deepcopy(recs[name]))["pass"], witness.line(name, recs[name])
        if name != "no_overflow.swing_dc":
            assert recs[name]["figure"] == sch["figures"][name.split(".")[0]], name
