"""tsense_fe's witnesses: a second way to each row's figure, and each one failing on planted errors.

The planted-error tests read records written from a real CI-mode schematic sign-off
(tests/cases/witness/tsense_fe/, make_fixture.py beside them says how): each plants a figure
twice and half what was measured, a figure read with its sense or edge swapped (computed from
the run's own data) and the figure at the opposite extreme of its items, and shows the witness
fail on each. The area's witnesses run here on a layout drawn by the block's own script. A
missing or garbled input of every witness is an AvocetError naming the file.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from avocet import steps, witness
from avocet.errors import AvocetError
from avocet.layout import gdsread
from avocet.rawdata import read_raw
from blockparts import block_fixtures

FIX = Path(__file__).parent / "cases" / "witness" / "tsense_fe"
REC = json.loads((FIX / "records.json").read_text())
NAMES = sorted(REC["witnesses"])
# no waveform is committed: the slowest start-up's waveforms are the CI sign-off's own run
# (the campaign), the run the committed records were written from at the same netlist and corner
STARTUP_RUN = "startup_ss_bcs_-20C"
# swaps the run's own data cannot show: every start-up here enters its band once and stays (first
# entry = last exit), and V_I is the slower of the two signals (V_I alone = both); the data shows
# VDACS_H alone, which differs, and that one is planted
SAME_ON_THIS_DATA = {("startup.last_exit", "first entry into the band"), ("startup.last_exit", "V_I alone")}


block, spec, flow = block_fixtures("tsense_fe")


@pytest.fixture(scope="module")
def wit(flow):
    return flow.WITNESSES


@pytest.fixture(scope="module")
def startup_raw(campaign):
    path = campaign["block"].build / "sim_schematic" / STARTUP_RUN / "startup.raw"
    assert path.is_file(), path
    return path


@pytest.fixture(scope="module")
def corners():
    return pd.read_csv(FIX / "corners.csv")


def planted(rec: dict, value) -> dict:
    r = copy.deepcopy(rec)
    r["figure"] = value
    return witness.judge(r)


# ---------------------------------------------------------------- the records of a real run

def test_fixture_records_pass_and_hold_the_row_figures():
    assert NAMES == sorted(["startup.last_exit", "supply_shift.numpy", "margin.numpy", "idd.hand", "err_2pt.numpy",
                            "err_1pt.numpy", "err_2pt.joint", "err_1pt.joint"])
    for name, rec in REC["witnesses"].items():
        assert witness.judge(copy.deepcopy(rec))["pass"], name
        assert rec["figure"] == REC["figures"][rec["row"]], name
    # items: per corner, temperature and signal; per corner; per corner and population
    assert len(REC["witnesses"]["startup.last_exit"]["items"]) == 3 * 3 * 2
    assert set(REC["witnesses"]["supply_shift.numpy"]["items"]) == {"tt", "ff_wcs", "ss_bcs"}
    assert set(REC["witnesses"]["margin.numpy"]["items"]) == {"tt", "ff_wcs", "ss_bcs", "global", "local", "joint"}
    assert set(REC["witnesses"]["err_1pt.numpy"]["items"]) == {"global", "local", "joint"}


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_figure_twice_or_half_fails(name, factor):
    rec = REC["witnesses"][name]
    assert witness.judge(copy.deepcopy(rec))["pass"]
    assert not planted(rec, rec["figure"] * factor)["pass"]


SWAPS = [(n, label) for n in NAMES for label in REC["planted"][n]["swapped"] if (n, label) not in SAME_ON_THIS_DATA]


@pytest.mark.parametrize("name, label", SWAPS)
def test_a_figure_with_its_sense_or_edge_swapped_fails(name, label):
    rec = REC["witnesses"][name]
    assert not planted(rec, REC["planted"][name]["swapped"][label])["pass"], label


def test_every_witness_has_a_swap_the_data_shows():
    assert {n for n, _ in SWAPS} == set(NAMES)


def test_the_swaps_this_data_cannot_show():
    rec = REC["witnesses"]["startup.last_exit"]
    sw = REC["planted"]["startup.last_exit"]["swapped"]
    for name, label in SAME_ON_THIS_DATA:
        assert sw[label] == pytest.approx(rec["figure"], abs=1e-15), label
    # The joint population witnesses the combination only to its sampling error (1 +- 0.37 at 40 + 40
    # against 200): standard deviations added in place of variances move the figure by about a
    # third, inside that; the numpy witnesses hold the combination's arithmetic exactly instead.
    for key in ("err_2pt", "err_1pt"):
        rec = REC["witnesses"][f"{key}.joint"]
        sd_sum = REC["planted"][f"{key}.joint"]["not_seen"]["standard deviations added, not variances"]
        assert planted(rec, sd_sum)["pass"]
        assert not planted(REC["witnesses"][f"{key}.numpy"], sd_sum)["pass"]
    # the two-point trim's points in the other order make the same line: not an error a witness can see
    e2 = REC["planted"]["err_2pt.numpy"]
    assert e2["points_reversed_same"] == pytest.approx(REC["figures"]["err_2pt"], rel=1e-4)


@pytest.mark.parametrize("name", NAMES)
def test_the_figure_at_the_opposite_extreme_fails(name, spec):
    rec = REC["witnesses"][name]
    value = REC["planted"][name]["min_for_max"]
    if name == "idd.hand":
        # the supply current is judged at one condition (TT, 27 C, 1.2 V): no opposite extreme
        row = spec.row("idd")
        assert row.corners == ["tt"] and row.conditions == "1.2 V, TT, 27 C" and value is None
        return
    assert not planted(rec, value)["pass"]


# ---------------------------------------------------------------- start-up: the second reader

def test_last_exit_by_hand(wit):
    t = np.arange(11.0)
    # leaves the 2 % band of 1.0 last between t = 6 (1.03) and 7 (1.01): over by 0.01, inside by 0.01
    v = np.array([0, 0.5, 0.99, 1.0, 1.05, 1.0, 1.03, 1.01, 1.0, 1.0, 1.0])
    assert wit.last_exit(t, v, 1.0, 0.02) == pytest.approx(6.5)
    assert wit.last_exit(t, np.ones(11), 1.0, 0.02) == 0.0
    assert wit.last_exit(t, np.r_[np.ones(10), 1.1], 1.0, 0.02) == float("inf")
    assert np.isnan(wit.last_exit(t, np.r_[np.nan, np.ones(10)], 1.0, 0.02))


def test_last_exit_on_the_slowest_run_against_the_figure(flow, wit, corners, spec, startup_raw):
    """The slowest start-up's waveforms (ss_bcs, -20 C): the second reader lies within one step
    before the figure's, and gives the record's values."""
    r = read_raw(startup_raw)
    dc = corners[(corners["corner"] == "ss_bcs") & np.isclose(corners["vdd"], spec.conditions["vdd"])
                 & (corners["temp"] == -20)]
    items = REC["witnesses"]["startup.last_exit"]["items"]
    for sig, trace, col in (("V_I", "v(vi)", "vi"), ("VDACS_H", "v(vdacs_h)", "vh")):
        target = float(dc[col].iloc[0])
        w = wit.last_exit(r["time"], r[trace], target, spec.conditions["startup_settle"])
        f = flow.startup_time(r["time"], r[trace], target, spec.conditions["startup_settle"])
        assert 0 <= f - w <= flow.STARTUP_TSTEP * (1 + 1e-9), sig
        assert f - w <= spec.checks["witnesses"]["startup"]["tolerance"]
        it = items[f"ss_bcs@-20C {sig}"]
        assert w == pytest.approx(it["witness"], abs=1e-13) and f == pytest.approx(it["figure"], abs=1e-13)


def _one_startup_run(tmp_path, spec, corners, raw_bytes):
    run = tmp_path / "runs"
    d = run / "startup_ss_bcs_-20C"
    d.mkdir(parents=True)
    if raw_bytes is not None:
        (d / "startup.raw").write_bytes(raw_bytes)
    sp = dataclasses.replace(spec, conditions={**spec.conditions, "startup_temps": [-20]})
    runs = pd.DataFrame([r for r in REC["startup"] if r["corner"] == "ss_bcs" and r["temp"] == -20])
    return sp, run, runs, d / "startup.raw"


def test_startup_witness_end_to_end_on_the_slowest_run(wit, spec, corners, tmp_path, startup_raw):
    sp, run, runs, _ = _one_startup_run(tmp_path, spec, corners, startup_raw.read_bytes())
    rec = wit.startup(sp, run, ["ss_bcs"], corners, runs, REC["figures"]["startup"])
    assert rec["pass"] and rec["witness"] == pytest.approx(REC["witnesses"]["startup.last_exit"]["witness"], abs=1e-13)


@pytest.mark.parametrize("how", ["missing", "cut short", "garbled"])
def test_startup_witness_names_a_missing_or_garbled_raw(wit, spec, corners, tmp_path, how, startup_raw):
    data = startup_raw.read_bytes()
    head = data.index(b"Binary:\n") + len(b"Binary:\n")
    raw = {"missing": None, "cut short": data[: len(data) // 2],
           "garbled": data[:head] + b"\xff" * 800 + data[head + 800:]}[how]
    sp, run, runs, path = _one_startup_run(tmp_path, spec, corners, raw)
    with pytest.raises(AvocetError) as e:
        wit.startup(sp, run, ["ss_bcs"], corners, runs, REC["figures"]["startup"])
    assert str(path) in str(e.value)


# ---------------------------------------------------------------- supply shift and margin: numpy

def test_supply_shift_and_corner_margins_recomputed_from_the_corner_table(wit, spec, corners):
    cs = spec.conditions["corners"]
    rec = wit.supply_shift(spec, Path("runs"), cs, corners, REC["corners"], REC["figures"]["supply_shift"])
    assert rec["pass"]
    for cn in cs:
        # the fixture's table holds 12 significant digits
        assert rec["items"][cn]["witness"] == pytest.approx(
            REC["witnesses"]["supply_shift.numpy"]["items"][cn]["witness"], abs=1e-7)
    out = {"corners": REC["corners"], "figures": {"margin": min(c["margin"] for c in REC["corners"].values())}}
    m = wit.margin(spec, Path("runs"), cs, corners, None, out, {})
    assert m["pass"] and set(m["items"]) == set(cs)
    for cn in cs:
        assert m["items"][cn]["witness"] == pytest.approx(REC["witnesses"]["margin.numpy"]["items"][cn]["witness"],
                                                          abs=1e-11)


@pytest.mark.parametrize("cut, names", [
    (lambda t: t[~((t["corner"] == "ff_wcs") & np.isclose(t["vdd"], 1.32))], "dc_ff_wcs_1.32V"),
    (lambda t: t[~((t["corner"] == "tt") & np.isclose(t["vdd"], 1.08) & (t["temp"] > 70))], "dc_tt_1.08V"),
])
def test_corner_witnesses_name_the_run_of_a_cut_table(wit, spec, corners, cut, names):
    table = cut(corners)
    cs = spec.conditions["corners"]
    want = str(Path("runs") / names / "dc_temp.raw")
    with pytest.raises(AvocetError, match=re.escape(want)):
        wit.supply_shift(spec, Path("runs"), cs, table, REC["corners"], REC["figures"]["supply_shift"])
    out = {"corners": REC["corners"], "figures": REC["figures"]}
    with pytest.raises(AvocetError, match=re.escape(want)):
        wit.margin(spec, Path("runs"), cs, table, None, out, {})


def _mc_table(corners, spec, n=3, cut_sample=None):
    """A small Monte Carlo table from the corner runs at the nominal supply (each run a sample)."""
    rows = []
    for k, (cn, v) in enumerate([(cn, v) for v in (1.08, 1.2, 1.32) for cn in spec.conditions["corners"]][:n]):
        for pop in ("global", "local"):
            d = corners[(corners["corner"] == cn) & np.isclose(corners["vdd"], v)].sort_values("temp")
            if k == cut_sample:
                d = d.iloc[: len(d) // 2]
            rows.append(d.assign(population=pop, sample=k))
    return pd.concat(rows, ignore_index=True)


def test_margin_and_error_witnesses_name_the_sample_of_a_cut_table(wit, spec, corners):
    mc = _mc_table(corners, spec, 3, cut_sample=1)
    out = {"corners": REC["corners"], "figures": REC["figures"],
           "mc": {"margin": {p: {"min": 0.1} for p in ("global", "local")}}}
    want = str(Path("runs") / "mc_global_0001" / "dc_temp.raw")
    with pytest.raises(AvocetError, match=re.escape(want)):
        wit.margin(spec, Path("runs"), spec.conditions["corners"], corners, mc, out, {"global": 3, "local": 3})
    with pytest.raises(AvocetError, match=re.escape(want)):
        wit.errors(spec, Path("runs"), corners, mc, out, {"global": 3, "local": 3})
    # a sample missing altogether
    whole = _mc_table(corners, spec, 3)
    with pytest.raises(AvocetError, match=re.escape(str(Path("runs") / "mc_local_0003" / "dc_temp.raw"))):
        wit.errors(spec, Path("runs"), corners, whole, out, {"global": 3, "local": 4})
    # no TT run to count the TT part's error once
    with pytest.raises(AvocetError, match=re.escape(str(Path("runs") / "dc_tt_1.20V" / "dc_temp.raw"))):
        wit.errors(spec, Path("runs"), corners[corners["corner"] != "tt"], whole, out, {"global": 3, "local": 3})


# ---------------------------------------------------------------- error rows: numpy against the flow

def test_error_witness_defines_the_rows_as_the_flow_does(flow, wit, spec, corners):
    """Nine real corner curves as two populations: the witness's numpy trims and combination give
    what the flow's calibration and statistics give (avocet.calibration, avocet.yieldstats)."""
    c = spec.conditions
    nom = corners[np.isclose(corners["vdd"], c["vdd"])]
    tt = nom[nom["corner"] == "tt"].sort_values("temp")
    temps = tt["temp"].to_numpy(float)
    curves = [corners[(corners["corner"] == cn) & np.isclose(corners["vdd"], v)].sort_values("temp")
              for cn in c["corners"] for v in (1.08, 1.2, 1.32)]
    vi = np.array([d["vi"].to_numpy(float) for d in curves])
    vh = np.array([d["vh"].to_numpy(float) for d in curves])
    pops = {"global": (vi[:6], vh[:6]), "local": (vi[3:], vh[3:])}
    ttc = {"vi": tt["vi"].to_numpy(float), "vh": tt["vh"].to_numpy(float)}
    errs = flow.mc_errors(spec, temps, pops, ttc, c["reading"])
    for key in ("err_2pt", "err_1pt"):
        st = wit.error_stats(spec, temps, pops, (ttc["vi"], ttc["vh"]), key)
        fig, _ = wit.combined_figure(st)
        assert fig == pytest.approx(flow.combined(errs, "mean", key, 1.0)["figure"], rel=1e-9), key
        for pop in pops:
            e = errs[("mean", pop)][key][0]
            assert st[pop]["figure"] == pytest.approx(float(np.max(np.abs(e.mean(0)) + 3 * e.std(0, ddof=1))),
                                                      rel=1e-9)


# ---------------------------------------------------------------- the combination witness

def test_joint_population_makes_a_ratio_of_one_and_a_half_fail(flow, spec):
    c = spec.conditions
    assert c["mc_samples_joint_min"] >= 100
    assert flow.population_counts(spec, c["mc_samples_ci"], True) == {
        "global": c["mc_samples_ci"], "local": c["mc_samples_ci"], "joint": c["mc_samples_joint_min"]}
    assert flow.population_counts(spec, c["mc_samples_full"], True)["joint"] == c["mc_samples_full"]
    assert "joint" not in flow.population_counts(spec, c["mc_samples_ci"], False)
    # a run that draws no Monte Carlo (a planted fault's) draws no joint witness population either
    assert flow.population_counts(spec, 0, True) == {"global": 0, "local": 0, "joint": 0}
    tol = flow.combine_tolerance(spec, c["mc_samples_ci"], c["mc_samples_joint_min"])
    assert tol <= 0.4          # 1.5 fails by a tenth or more
    for ratio, ok in ((1.5, False), (0.5, False), (1 + tol * 0.99, True), (1 + tol * 1.01, False)):
        e = {"combined": {"figure": 1.0}, "joint": {"figure": ratio}}
        mc = {"samples": c["mc_samples_ci"], "reading": "x", "readings": {"x": {"err_2pt": e, "err_1pt": e}},
              "populations": {"joint": {"count": c["mc_samples_joint_min"]}}}
        assert all(r["pass"] is ok for r in flow.combine_check(spec, mc).values()), ratio
    # the records hold the same tolerance
    for key in ("err_2pt", "err_1pt"):
        assert REC["witnesses"][f"{key}.joint"]["tolerance"] == pytest.approx(tol)


# ---------------------------------------------------------------- supply current by hand

def test_supply_current_hand_figure_from_the_kit_and_the_schematic(block, spec, wit, kit):
    h = spec.checks["idd_hand"]
    # R1's strips as the schematic draws them
    sch = block.schematic.read_text()
    strips = re.findall(r"\{name=R1[a-z] w=(\S+) l=(\S+) model=rppd", sch)
    assert len(strips) == h["strips"] == 2
    assert all(float(w) == h["w"] and float(l_) == h["l"] for w, l_ in strips)
    # the kit's typical sheet resistance, effective width and head resistance
    res_typ = re.search(r"^\.LIB res_typ$(.*?)^\.ENDL res_typ$", (kit.models / "cornerRES.lib").read_text(),
                        re.M | re.S).group(1)
    assert float(re.search(r"rsh_rppd\s*=\s*(\S+)", res_typ).group(1)) == h["rsh"]
    mod = (kit.models / "resistors_mod.lib").read_text()
    rppd = mod[mod.index(".subckt rppd"):mod.index(".ends rppd")]
    assert re.search(r"weff=w\+(\S+)", rppd).group(1) == "0.006e-6" and h["dw"] == 0.006e-6
    rz = float(re.search(r"rzspec=(\S+)", rppd).group(1))
    assert h["r_contact"] == pytest.approx(rz / h["w"])
    assert wit.idd_hand(spec) == pytest.approx(7 * 0.047 / (2 * (260 * 150 / 0.506 + 140)) + 0.1e-6)
    assert h["tolerance"] < 0.5          # a factor 2 either way fails


@pytest.mark.parametrize("garble", [lambda h: h.pop("v_r1"), lambda h: h.update(rsh="260 ohm")])
def test_supply_current_hand_figure_names_the_spec_when_garbled(spec, wit, garble):
    checks = copy.deepcopy(spec.checks)
    garble(checks["idd_hand"])
    sp = dataclasses.replace(spec, checks=checks)
    with pytest.raises(AvocetError) as e:
        wit.idd(sp, REC["figures"]["idd"])
    assert str(spec.path) in str(e.value)


# ---------------------------------------------------------------- layout area

@pytest.fixture(scope="module")
def drawn(block, kit, tmp_path_factory):
    """The block's layout drawn by its own script, and the area KLayout gives (avocet.steps)."""
    gds = tmp_path_factory.mktemp("fe_layout") / "tsense_fe.gds"
    block.module("layout").build(kit, gds)
    return gds, steps.area_mm2(gds, "tsense_fe")


def _kbox(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly.cell(cell).dbbox()


def test_layout_witnesses_pass_on_the_drawn_layout(flow, spec, drawn):
    gds, area = drawn
    recs = flow.layout_witnesses(spec, gds, area)
    assert set(recs) == {"area.gds_reader", "area.hand"}
    for name, rec in recs.items():
        assert rec["pass"] and rec["figure"] == area, name
    # the hand estimate was written from the floorplan: 360.11 x 43.79 um
    assert recs["area.hand"]["witness"] == pytest.approx(360.11 * 43.79e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["area.gds_reader", "area.hand"])
def test_layout_witnesses_fail_each_planted_error(flow, spec, drawn, name):
    gds, area = drawn
    rec = flow.layout_witnesses(spec, gds, area)[name]
    b = _kbox(gds, "tsense_fe")
    prow = _kbox(gds, "prow")
    assert b.width() > 5 * b.height()       # the height for the width is far off
    for value in (2 * area, area / 2, b.height() * b.height() * 1e-6, prow.width() * prow.height() * 1e-6):
        assert not planted(rec, value)["pass"], value
    # one figure: the bounding box of one cell of one layout, no corners or temperatures to take
    # it at the opposite extreme of
    row = spec.row("area")
    assert row.corners is None and row.conditions == "bounding box of the signed-off layout"


@pytest.mark.parametrize("how", ["missing", "cut short", "no such cell"])
def test_gds_reader_names_a_missing_or_garbled_file(flow, spec, drawn, tmp_path, how):
    gds, area = drawn
    bad = tmp_path / "bad.gds"
    if how == "cut short":
        bad.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    elif how == "no such cell":
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.create_cell("other").shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, 100, 100))
        ly.write(str(bad))
    with pytest.raises(AvocetError) as e:
        flow.layout_witnesses(spec, bad, area)
    assert str(bad) in str(e.value)


@pytest.mark.parametrize("garble", [lambda a: a["width_um"].update(gap_1="2.45 um"), lambda a: a.pop("height_um"),
                                    lambda a: a.pop("tolerance")])
def test_hand_area_names_the_spec_when_garbled(flow, spec, drawn, garble):
    gds, area = drawn
    checks = copy.deepcopy(spec.checks)
    garble(checks["area"])
    with pytest.raises(AvocetError) as e:
        flow.layout_witnesses(dataclasses.replace(spec, checks=checks), gds, area)
    assert str(spec.path) in str(e.value)


def test_gds_reader_places_references_as_klayout_does(tmp_path):
    """Rotations, a mirror, a magnification and an array, written by KLayout and read back."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, leaf, mid = ly.create_cell("top"), ly.create_cell("leaf"), ly.create_cell("mid")
    leaf.shapes(ly.layer(1, 0)).insert(kdb.Box(100, 200, 1300, 700))
    leaf.shapes(ly.layer(2, 0)).insert(kdb.Path([kdb.Point(0, 0), kdb.Point(0, 3000), kdb.Point(2000, 3000)], 400))
    # a path with its own end extensions (written as path type 4)
    leaf.shapes(ly.layer(2, 0)).insert(kdb.Path([kdb.Point(-500, -900), kdb.Point(-500, -2000)], 300, 50, 700))
    mid.shapes(ly.layer(3, 0)).insert(kdb.Text("pin", kdb.Trans(-6000, 4000)))     # a label counts as its anchor
    mid.insert(kdb.CellInstArray(leaf.cell_index(), kdb.Trans(1, True, 5000, -300)))
    mid.insert(kdb.CellInstArray(leaf.cell_index(), kdb.CplxTrans(2.0, 90, False, -4000, 1000)))
    top.insert(kdb.CellInstArray(mid.cell_index(), kdb.Trans(3, False, 20000, 0), kdb.Vector(9000, 0),
                                 kdb.Vector(0, 7000), 3, 2))
    top.insert(kdb.CellInstArray(leaf.cell_index(), kdb.Trans(2, True, -8000, -9000)))
    gds = tmp_path / "refs.gds"
    ly.write(str(gds))
    for cell in ("top", "mid", "leaf"):
        b = gdsread.bbox(gds, cell)
        k = ly.cell(cell).bbox()
        assert (b.left, b.bottom, b.right, b.top) == pytest.approx((k.left, k.bottom, k.right, k.top), abs=1e-6), cell
    assert gdsread.dbu_m(gds) == pytest.approx(1e-9)


# ---------------------------------------------------------------- the sign-off's own records

VIEW_WITNESSES = {"schematic": set(NAMES),
                  "extracted": set(NAMES) - {"err_2pt.joint", "err_1pt.joint"}}


def test_signoff_witnesses_pass_and_hold_the_figures(campaign):
    res = campaign["results"]
    for view, names in VIEW_WITNESSES.items():
        w = res[view]["witnesses"]
        assert set(w) == names, view
        for name, rec in w.items():
            assert witness.judge(copy.deepcopy(rec))["pass"], (view, name)
            assert rec["figure"] == res[view]["figures"][rec["row"]], (view, name)


def test_signoff_layout_witnesses_pass(campaign, flow):
    b = campaign["block"]
    area = campaign["results"]["figures"]["area"]
    for name, rec in flow.layout_witnesses(b.spec, b.build / "tsense_fe.gds", area).items():
        assert rec["pass"], name
