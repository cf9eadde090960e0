"""The witness record (avocet/witness.py) on its own inputs, and every witness of the CI sign-off.

The unit tests feed the record hand-made values on each side of its tolerance. The campaign tests
take every witness record of every block's CI sign-off and plant, in a copy of each, the figure
twice and half what was measured and the figure at the opposite extreme of its items: each must
turn the verdict to a disagreement (the swapped sense or edge of each witness is planted in the
block's own witness tests, where the witness's data says what the swap is).
"""
from __future__ import annotations

import copy
import math

import pytest

from avocet import project, witness


# ---------------------------------------------------------------- the record on its own

@pytest.mark.parametrize("kind,fig,wit,tol,ok", [
    ("ratio", 1.0, 1.0, 0.05, True),
    ("ratio", 1.049, 1.0, 0.05, True),
    ("ratio", 1.051, 1.0, 0.05, False),      # just past each side
    ("ratio", 0.949, 1.0, 0.05, False),
    ("diff", 60.9, 60.0, 1.0, True),
    ("diff", 61.01, 60.0, 1.0, False),
    ("diff", 58.99, 60.0, 1.0, False),
    ("same", True, True, None, True),
    ("same", True, False, None, False),
    ("same", 3, 3, None, True),
    ("same", 3, 4, None, False),
])
def test_record_each_side_of_its_tolerance(kind, fig, wit, tol, ok):
    assert witness.record("r", "w", fig, wit, tol, kind)["pass"] is ok


@pytest.mark.parametrize("fig,wit", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (None, 1.0),
                                     (1.0, None), ("1.0", 1.0), (True, 1.0), (1.0, 0.0)])
def test_a_value_that_is_no_number_never_agrees(fig, wit):
    for kind in ("ratio", "diff"):
        assert not witness.record("r", "w", fig, wit, 0.5, kind)["pass"]


@pytest.mark.parametrize("tol", [-0.1, math.nan, None, "0.1"])
def test_a_bad_tolerance_never_agrees(tol):
    assert not witness.record("r", "w", 1.0, 1.0, tol, "ratio")["pass"]


def test_an_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="kind"):
        witness.record("r", "w", 1.0, 1.0, 0.1, "percent")


def test_one_item_past_its_tolerance_fails_the_record_while_the_rest_agree():
    items = {"tt": (1.0, 1.0), "ff": (2.0, 2.01), "ss": (3.0, 3.0)}
    assert witness.record("r", "w", 3.0, 3.0, 0.01, "ratio", items=items)["pass"]
    items["ff"] = (2.0, 2.03)
    rec = witness.record("r", "w", 3.0, 3.0, 0.01, "ratio", items=items)
    assert not rec["pass"] and rec["items_failing"] == ["ff"]


def test_judge_works_the_verdict_out_again_from_the_values():
    rec = witness.record("r", "w", 1.0, 1.0, 0.1, "ratio")
    planted = copy.deepcopy(rec)
    planted["figure"] = 2.0
    assert rec["pass"] and not witness.judge(planted)["pass"]


def test_a_row_without_a_witness_is_no_pass_and_the_table_says_so():
    res = {"schematic": {"witnesses": {"a.x": witness.record("a", "w", 1.0, 1.0, 0.1)}}}
    v = witness.row_verdicts(["a", "b"], res)
    assert v["a"] == {"pass": True, "witnesses": 1} and v["b"] == {"pass": False, "witnesses": 0}
    tab = witness.table(["a", "b"], res)
    assert [t["verdict"] for t in tab] == ["agrees", "NONE"]
    res["schematic"]["witnesses"]["a.x"]["figure"] = 1.5     # a stored pass is not trusted
    assert witness.row_verdicts(["a"], res)["a"]["pass"] is False
    assert witness.failing(res) == ["schematic:a.x"]


def test_a_figure_the_row_leans_on_is_said_so_beside_it():
    rec = witness.record("no_overflow", "DC transfer", 0.28, 0.28, 0.025, "diff", "V", of="the OTA's swing")
    assert "0.28 V (the OTA's swing, which the row leans on)" in witness.line("x", rec)
    assert witness.table(["no_overflow"], {"schematic": {"witnesses": {"x": rec}}})[0]["figure"] == \
        "0.28 V (the OTA's swing)"


def test_layout_witnesses_are_read_beside_the_views():
    res = {"witnesses": {"area.hand": witness.record("area", "w", 1.0, 1.0, 0.1)},
           "extracted": {"witnesses": {"b.x": witness.record("b", "w", 1.0, 1.0, 0.1)}}}
    assert [(v, n) for v, n, _ in witness.of_results(res)] == [("layout", "area.hand"), ("extracted", "b.x")]


# ---------------------------------------------------------------- every witness of the CI sign-off

BLOCKS = ("tsense_fe", "dsm1", "otp16")


def _results(campaign, name):
    return campaign["results"] if name == "tsense_fe" else campaign[name]["results"]


def _view_figure(res, view, row):
    if view == "layout":
        return (res.get("figures") or {}).get(row)
    return ((res.get(view) or {}).get("figures") or {}).get(row)


def _records(campaign):
    for name in BLOCKS:
        res = _results(campaign, name)
        for view, wname, rec in witness.of_results(res):
            yield name, view, wname, rec


def test_every_figure_has_a_witness_that_agrees(campaign):
    for name in BLOCKS:
        b = project.block(name)
        res = _results(campaign, name)
        v = witness.row_verdicts([r.id for r in b.spec.rows], res)
        assert all(x["pass"] for x in v.values()), (name, {r: x for r, x in v.items() if not x["pass"]})


def test_each_witness_holds_the_figure_the_row_is_judged_by(campaign):
    n = 0
    for name, view, wname, rec in _records(campaign):
        if rec.get("of"):
            # a figure the row leans on (the OTA's swing under the no-overflow verdict): its row has a
            # witness of its own figure too
            assert any(r["row"] == rec["row"] and not r.get("of") for _, _, _, r in _records(campaign)), wname
            continue
        n += 1
        assert rec["figure"] == _view_figure(_results(campaign, name), view, rec["row"]), (name, view, wname)
    assert n >= 29


def test_a_figure_twice_or_half_what_was_measured_fails_every_witness(campaign):
    for name, view, wname, rec in _records(campaign):
        for planted in _factor_two(rec):
            assert not witness.judge(planted)["pass"], (name, view, wname, planted["figure"])


def _factor_two(rec):
    """The figure twice and half (a verdict: the other verdict; a count: one more and one less)."""
    f = rec["figure"]
    values = ([not f] if isinstance(f, bool) else
              [f + 1, f - 1] if rec["kind"] == "same" else [2 * f, f / 2] if f else [1.0, -1.0])
    for v in values:
        p = copy.deepcopy(rec)
        p["figure"] = v
        yield p


def test_the_figure_at_the_opposite_extreme_of_its_items_fails_every_witness(campaign):
    """Where a row takes the greatest (least) over its items, the least (greatest) in its place must
    disagree with the witness's worst. A witness of verdicts (kind 'same') or of fewer than two
    distinct item figures has no opposite extreme here: its block's witness tests say why on the data."""
    planted = 0
    for name, view, wname, rec in _records(campaign):
        figs = [it["figure"] for it in rec["items"].values()]
        nums = [f for f in figs if isinstance(f, (int, float)) and not isinstance(f, bool)]
        if rec.get("of"):
            continue        # a figure the row leans on: its block's witness tests plant its extremes
        if rec["kind"] == "same" or len(set(nums)) < 2:
            continue
        side = project.block(name).spec.row(rec["row"]).side
        opposite = min(nums) if side == "max" else max(nums)
        assert opposite != rec["figure"], (name, wname, "its items' opposite extreme is the figure itself")
        p = copy.deepcopy(rec)
        p["figure"] = opposite
        assert not witness.judge(p)["pass"], (name, view, wname, rec["figure"], opposite)
        planted += 1
    assert planted >= 10, planted

