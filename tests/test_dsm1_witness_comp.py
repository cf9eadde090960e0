"""dsm1's comparator, supply-current and modulator witnesses (blocks/dsm1/witness_comp.py).

Each witness is shown to pass on a real CI-mode sign-off (tests/cases/witness/dsm1_comp.json,
written by make_dsm1_comp.py beside it; and the campaign's own sign-off), and to fail on each of
three planted errors in its figure: twice and half the figure, the figure with its sense or edge
swapped, and the figure taken at the opposite extreme of the row's items. A missing or garbled
input is an AvocetError naming the file.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from avocet import faults, ngspice, project, steps, witness
from avocet.errors import AvocetError
from blockparts import block_fixtures

FX = project.PACKAGE_ROOT / "tests" / "cases" / "witness" / "dsm1_comp.json"
NAMES = ("comp_delay.step_deck", "comp_offset.pelgrom", "model_agree.comparator_polarity", "idd.charge", "idd.hand",
         "count_vs_model.recount", "c_per_count.numpy", "conv_time.hand", "chain_reading.recount",
         "sampling_error.dc_level")


block, spec, wc = block_fixtures("dsm1", module="witness_comp")


@pytest.fixture(scope="module")
def fx():
    return json.loads(FX.read_text())


def _planted(rec: dict, figure) -> dict:
    """The record with the planted figure, its verdict worked out again."""
    r = copy.deepcopy(rec)
    r["figure"] = figure
    return witness.judge(r)


def _fails(rec: dict, *figures):
    for f in figures:
        assert not _planted(rec, f)["pass"], (rec["row"], f)


def _garble(path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"Title: cut\nNo. Points: 99\n\x00\x17garbled")
    return path


# ---------------------------------------------------------------- the fixture's own run

def test_fixture_records_pass_and_hold_the_rows_figures(fx):
    for name in NAMES:
        rec = fx["records"][name]
        assert witness.judge(copy.deepcopy(rec))["pass"], name
        assert rec["figure"] == fx["figures"][rec["row"]], name


# ---------------------------------------------------------------- comp_delay.step_deck

def _delay_out(fx):
    return {"comp_delay": fx["comp_delay"], "figures": fx["figures"]}


def test_delay_record_from_the_decks_meas_output(fx, spec, wc, tmp_path):
    for name, text in fx["step_meas"].items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "comp_step.meas").write_text(text)
    rec = wc.delay_record(spec, tmp_path, _delay_out(fx), spec.conditions["corners"])
    assert rec["pass"] and rec["witness"] == fx["records"]["comp_delay.step_deck"]["witness"]
    # the slower sign of each temperature: the negative step at both ends
    assert set(rec["items"]) == set(fx["comp_delay"])


def test_delay_planted_errors_fail(fx):
    rec = fx["records"]["comp_delay.step_deck"]
    d = fx["comp_delay"]
    temps = {k[:-1] for k in d}
    faster = max(min(d[t + "p"], d[t + "n"]) for t in temps)      # the faster sign taken at each temperature
    least = min(d.values())                                       # the least over temperatures and signs
    assert faster < rec["figure"] and least < rec["figure"]
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, faster, least)


def test_delay_meas_missing_or_garbled_names_the_file(fx, spec, wc, tmp_path):
    corners = spec.conditions["corners"]
    with pytest.raises(AvocetError, match="comp_step.meas"):
        wc.delay_record(spec, tmp_path, _delay_out(fx), corners)
    for name in fx["step_meas"]:
        (tmp_path / name).mkdir()
        (tmp_path / name / "comp_step.meas").write_text("tdel\ntq 1.2E-07\n")     # the .meas found no crossing
    with pytest.raises(AvocetError, match=r"comp_step\.meas.*unparsable"):
        wc.delay_record(spec, tmp_path, _delay_out(fx), corners)


def test_delay_jobs_carry_the_step_ladder(kit, spec, wc, tmp_path):
    jobs = wc.plan(kit, spec, tmp_path / "dut.spice", tmp_path, spec.conditions["corners"])
    steps_ = [j for j in jobs if j.name.startswith("wcmp_step_")]
    assert len(steps_) == 4       # ss_wcs, -20 and 80 C, each sign
    for j in steps_:
        assert len(j.fallbacks) == len(spec.checks["comp_witness"]["step_ladder"]) - 1
        text = Path(j.deck).read_text()
        assert "meas tran tdel trig v(vd) val=0 cross=1 targ v(xc.c)" in text and "num_threads=1" in text
    # a sign-off without the comparator row's corner runs no settling witness
    assert not [j for j in wc.plan(kit, spec, tmp_path / "dut.spice", tmp_path / "b", ["tt"]) if "step" in j.name]


# ---------------------------------------------------------------- comp_offset.pelgrom

def test_pelgrom_coefficients_are_the_kits(kit, wc):
    mm = wc._mismatch_params(kit)
    op = {"w_in": 2e-6, "l_in": 1e-6, "w_load": 2e-6, "l_load": 1e-6, "gm_in": 1.0, "gm_load": 0.0, "id_in": 0.0}
    pg = wc.pelgrom_sigma(mm, op)
    # the pair alone: sqrt(2) * A_VT / sqrt(2 um2) = A_VT of the kit's NMOS (mV um)
    assert pg["sigma"] == pytest.approx(mm[("nmos", "delvto")])
    assert 1e-3 < mm[("nmos", "delvto")] < 1e-2 and 1e-3 < mm[("pmos", "delvto")] < 1e-2


def test_offset_planted_errors_fail(fx):
    rec = fx["records"]["comp_offset.pelgrom"]
    x = np.array(fx["mc"]["comp_offsets"])
    assert rec["figure"] == pytest.approx(abs(x.mean()) + 3 * x.std(ddof=1), rel=1e-6)
    one_sigma = abs(x.mean()) + x.std(ddof=1)                      # 1 sigma for 3
    least = float(np.abs(x).min())                                 # the least sample where the row takes the worst
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, fx["mc"]["ota_figure"], one_sigma, least)


def test_offset_op_output_garbled_names_the_file(fx, kit, spec, wc, tmp_path):
    d = tmp_path / wc.polarity_name("tt")
    d.mkdir()
    (d / "comp_pol.op").write_text("gm_in 4.8E-06\ngm_load\n")
    out = {"mc": {"comp_offset": {"figure": fx["mc"]["comp_figure"]}}}
    with pytest.raises(AvocetError, match=r"comp_pol\.op.*unparsable"):
        wc.offset_record(kit, spec, tmp_path, out)


# ---------------------------------------------------------------- model_agree.comparator_polarity

@pytest.fixture(scope="module")
def polarity_runs(kit, block, spec, wc, tmp_path_factory):
    """The polarity deck at typical on the design's netlist and on a copy with the comparator's
    inputs swapped (the planted fault file)."""
    root = tmp_path_factory.mktemp("pol")
    dut, _ = steps.netlists(kit, block, out=root / "netlist")
    fault = next(f for f in faults.listed("dsm1") if f.name == "comparator_inputs_swapped")
    bad = faults.apply(fault, dut, root / "swapped" / "dsm1.spice")
    jobs = [wc.polarity_job(kit, spec, Path(d).resolve(), root / n, n, "tt")
            for n, d in (("good", dut), ("swapped", bad))]
    done = ngspice.run_many(kit, jobs, workers=2, label="polarity")
    assert set(done) == {"good", "swapped"}
    return {n: wc.polarity(spec, root / n) for n in ("good", "swapped")}


def test_polarity_of_the_design_is_the_models(polarity_runs):
    p = polarity_runs["good"]
    assert p["as_model"] and p["bs_above"] == 1 and p["bs_below"] == 0


def test_polarity_planted_errors_fail(fx, polarity_runs):
    rec = fx["records"]["model_agree.comparator_polarity"]
    # twice or half: the figure is a verdict, not a number; no factor applies to it
    assert rec["kind"] == "same" and rec["figure"] is True
    # swapped sense: the comparator's inputs swapped on a copy of the netlist; its polarity is the
    # model's opposite, and a record holding it fails
    sw = polarity_runs["swapped"]
    assert not sw["as_model"] and sw["bs_above"] == 0 and sw["bs_below"] == 1
    r = copy.deepcopy(rec)
    r["witness"] = sw["as_model"]
    r["items"]["tt"]["witness"] = sw["as_model"]
    assert not witness.judge(r)["pass"]
    # the best corner for the worst: the figure holds every corner, so one corner's swapped
    # polarity fails the record even where the others agree
    r = copy.deepcopy(rec)
    r["items"]["ss_wcs"]["witness"] = sw["as_model"]
    assert witness.judge(r)["pass"] is False and r["items_failing"] == ["ss_wcs"]


def test_polarity_raw_garbled_names_the_file(spec, wc, tmp_path):
    d = tmp_path / "pol"
    d.mkdir()
    (d / "comp_pol.op").write_text("vth 5.7E-01\nvcm 5.3E-01\n")
    _garble(d / "comp_pol.raw")
    with pytest.raises(AvocetError, match="comp_pol.raw"):
        wc.polarity(spec, d)


# ---------------------------------------------------------------- idd.charge, idd.hand

def test_idd_charge_planted_errors_fail(fx):
    rec = fx["records"]["idd.charge"]
    peak = max(fx["idd_peak"].values())                      # the peak instead of the average
    least = min(fx["corners_idd"].values())                  # the least corner
    assert peak > 2 * rec["figure"] and least < 0.9 * rec["figure"]
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, -rec["figure"], peak, least)
    # the items cover the Monte Carlo extremes at 27 C as well as the range points
    assert any(k.startswith("ext_") for k in rec["items"]) and any(k.startswith("mod_") for k in rec["items"])


def test_idd_charge_raw_missing_or_garbled_names_the_file(spec, wc, tmp_path):
    with pytest.raises(AvocetError, match="mod.raw"):
        wc.charge_current(spec, tmp_path / "mod_tt_27C_p0")
    _garble(tmp_path / "mod_tt_27C_p0" / "mod.raw")
    with pytest.raises(AvocetError, match="mod.raw"):
        wc.charge_current(spec, tmp_path / "mod_tt_27C_p0")


def test_idd_hand_count(kit, spec, wc):
    h = wc.hand_current(kit, spec, "tt", 0.5715)
    assert h["mirrors"] == pytest.approx(5.75)
    # V(pb) 0.703 V over 16 x 150 squares of 260 ohm
    assert h["i_bias"] == pytest.approx(0.5715 / 0.8125 / (16 * 260 * 150), rel=1e-9)
    # the low-R corner draws more for the same V(pb)
    assert wc.hand_current(kit, spec, "ff_bcs", 0.5715)["total"] > h["total"]


def test_idd_hand_planted_errors_fail(fx):
    rec = fx["records"]["idd.hand"]
    least = min(fx["corners_idd"].values())
    peak = max(fx["idd_peak"].values())
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, -rec["figure"], peak, least)


def test_idd_hand_kit_library_missing_names_the_file(kit, spec, wc, tmp_path):
    fake = SimpleNamespace(models=tmp_path, corner=kit.corner)
    with pytest.raises(AvocetError, match="cornerRES.lib"):
        wc.hand_current(fake, spec, "tt", 0.57)


# ---------------------------------------------------------------- count_vs_model.recount

def test_count_planted_errors_fail(fx):
    rec = fx["records"]["count_vs_model.recount"]
    n = fx["n_short"]
    runs = {k: r for k, r in fx["runs"].items() if r["kind"] in ("range", "extreme")}
    assert rec["figure"] == 0 and set(rec["items"]) == set(runs)
    # twice and half the count (the figure itself is 0, which no factor moves)
    twice = max(abs(2 * r["count"] - r["model"]) for r in runs.values())
    half = max(abs(r["count"] // 2 - r["model"]) for r in runs.values())
    complement = max(abs((n - r["count"]) - r["model"]) for r in runs.values())
    _fails(rec, twice, half, complement)
    # the least over runs for the greatest: every run agrees exactly, the two extremes are one value
    assert min(v["figure"] for v in rec["items"].values()) == max(v["figure"] for v in rec["items"].values()) == 0


def test_count_raw_garbled_names_the_file(spec, wc, tmp_path):
    _garble(tmp_path / "run" / "mod.raw")
    with pytest.raises(AvocetError, match="mod.raw"):
        wc.read_bits(spec, tmp_path / "run")


# ---------------------------------------------------------------- c_per_count.numpy, conv_time.hand

def test_c_per_count_planted_errors_fail(fx, spec, wc):
    rec = fx["records"]["c_per_count.numpy"]
    out = {"chain": {"temps": {int(t): v for t, v in fx["chain"].items()}}, "figures": fx["figures"]}
    assert wc.c_per_count_record(spec, out)["witness"] == pytest.approx(rec["witness"], rel=1e-12)
    ch = {int(t): v for t, v in fx["chain"].items()}
    lo, hi = min(ch), max(ch)
    bs = {t: v["vi"] / (5 * v["vh"] - 4 * v["vi"]) for t, v in ch.items()}
    swapped = (lo - hi) / (fx["n_design"] * (bs[hi] - bs[lo]))       # the temperature ends swapped
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, swapped)
    # the row is one figure from the two temperature ends of one corner: no items to take the least of
    assert rec["items"] == {}


def test_c_per_count_level_missing_never_passes(fx, spec, wc):
    ch = {int(t): dict(v) for t, v in fx["chain"].items()}
    ch[max(ch)]["vi"] = float("nan")
    assert not wc.c_per_count_record(spec, {"chain": {"temps": ch}, "figures": fx["figures"]})["pass"]


def test_conv_time_planted_errors_fail(fx):
    rec = fx["records"]["conv_time.hand"]
    swapped = fx["f_clk"] / fx["n_design"]        # cycles over the clock, inverted
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, swapped)
    # one condition (N at f_clk): no items to take the least of
    assert rec["items"] == {}


# ---------------------------------------------------------------- chain_reading.recount

def test_chain_reading_planted_errors_fail(fx):
    rec = fx["records"]["chain_reading.recount"]
    n = fx["n_short"]

    def x(count):
        bs = count / n
        return 5 * bs / (1 + 4 * bs)
    # the complement count read as the count
    comp = max(abs(x(n - v["count"]) - v["x_true"]) / (x(n - v["count"] + 1) - x(n - v["count"]))
               for v in fx["chain"].values())
    least = min(abs(v["x_err_counts"]) for v in fx["chain"].values())
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, comp, least)


def test_chain_reading_op_missing_names_the_file(fx, spec, wc, tmp_path):
    out = {"chain": {"temps": {}}, "figures": fx["figures"]}
    with pytest.raises(AvocetError, match="op.raw"):
        wc.chain_record(spec, tmp_path, out)


# ---------------------------------------------------------------- sampling_error.dc_level

def test_sampling_planted_errors_fail(fx):
    rec = fx["records"]["sampling_error.dc_level"]
    early = max(fx["sampling_early"].values())                 # the residual read 1 us before the phase ends
    least = min(v["sampling_error"] for v in fx["chain"].values())
    _fails(rec, 2 * rec["figure"], rec["figure"] / 2, early, least)


def test_sampling_raw_garbled_names_the_file(spec, wc, tmp_path):
    d = tmp_path / "chain_27C"
    _garble(d / "op.raw")
    with pytest.raises(AvocetError, match="op.raw"):
        wc.dc_level_residual(spec, d)


# ---------------------------------------------------------------- the campaign's sign-off

def test_signoff_holds_every_comparator_witness_passing(campaign):
    res = campaign["dsm1"]["results"]["schematic"]
    for name in NAMES:
        rec = res["witnesses"][name]
        assert witness.judge(copy.deepcopy(rec))["pass"], witness.line(name, rec)
        assert rec["figure"] == res["figures"][rec["row"]], name
        assert not (isinstance(rec["witness"], float) and math.isnan(rec["witness"])), name
