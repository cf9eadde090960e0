"""The sensor's CI sign-off (tests/campaign.py): the digital reading over dies, the chain runs of three
dies against the model fed their parameters, the error budget and the planted terms."""
from __future__ import annotations

import copy
import math

import numpy as np
import pytest

from avocet import project, requirements, steps, witness

SENSOR = "tsense"


@pytest.fixture(scope="module")
def flow():
    return project.block(SENSOR).module("flow")


def _sch(campaign):
    return campaign[SENSOR]["results"]["schematic"]


def test_every_row_but_the_area_is_measured_and_the_area_waits_on_the_layout(campaign):
    b = campaign[SENSOR]["block"]
    figs = steps.figures(b)
    for row in b.spec.rows:
        if row.waits_on:
            assert figs[row.id] is None, row.id
        else:
            assert figs[row.id] is not None, row.id
    state, why = requirements._signed_off(b)
    assert state == "met" and "area (waits on the dsm1 layout)" in why


def test_the_ci_sign_off_draws_its_dies_with_fixed_seeds(campaign):
    b = campaign[SENSOR]["block"]
    c = b.spec.conditions
    mc = _sch(campaign)["mc"]
    assert mc["samples"] == c["mc_samples_ci"] == 40
    assert mc["seed0"] == c["mc_seed"]
    for key in ("err_2pt", "err_1pt"):
        assert mc["rows"][key]["n"] == 40


def test_the_reading_errors_hold_their_own_tables(campaign):
    """The 3-sigma figure is the worst temperature of |mean| + 3 sd of the stored curves, its bound
    above it, and the dark-current figure 2^(e/11) - 1 of it."""
    sch = _sch(campaign)
    for key, e in sch["mc"]["rows"].items():
        per_t = np.abs(np.array(e["mean"])) + 3 * np.array(e["sd"])
        assert e["figure"] == pytest.approx(per_t.max(), rel=1e-9)
        assert sch["mc"]["temps"][int(per_t.argmax())] == e["temp"]
        assert e["figure_ucb"] > e["figure"]
        assert e["dark"] == pytest.approx(2 ** (e["figure"] / 11.0) - 1, rel=1e-9)
        assert sch["figures"][key] == e["figure"]


def test_the_chain_runs_agree_with_the_model_fed_each_dies_parameters(campaign):
    b = campaign[SENSOR]["block"]
    w = b.spec.checks["witness"]
    chain = _sch(campaign)["die_chain"]
    assert len(chain) == len(w["dies"]) * len(w["temps"])
    for name, e in chain.items():
        assert e["pass"] and e["same_die"], name
        assert abs(e["diff"]) <= 3 and (e["first_diff"] is None or e["first_diff"] >= 2), name


def test_a_chain_read_against_another_dies_parameters_fails(campaign, flow):
    """The witness's input garbled: die k's runs held against die k+1's deck must fail every entry
    (a different draw moves the operating point by millivolts), so the check tells dies apart."""
    b = campaign[SENSOR]["block"]
    spec = b.spec
    run_root = b.build / "sim_schematic"
    n = spec.conditions["mc_samples_ci"]
    dies = flow.dies_of(run_root, [f"die_mc_{(k + 1) % n:04d}" for k in range(n)], spec.conditions["vdd"])
    out = flow.chain_witness(spec, run_root, dies, n)
    assert out and not any(e["pass"] for e in out.values())
    assert not any(e["same_die"] for e in out.values())


def test_one_chain_entry_failing_alone_fails_the_check(campaign):
    """One die at one temperature one count past the count tolerance, the rest as run: the register's
    check names that entry alone; and the same on the other side (a count below the model's)."""
    res = copy.deepcopy(campaign[SENSOR]["results"])
    first = next(iter(res["schematic"]["die_chain"]))
    for sign in (+1, -1):
        r = copy.deepcopy(res)
        e = r["schematic"]["die_chain"][first]
        e["diff"] = sign * 4
        e["pass"] = False
        bad, n = requirements.failing_entries(r, "die_chain")
        assert bad == [first] and n == len(res["schematic"]["die_chain"])
    assert requirements.failing_entries(res, "die_chain")[0] == []


def test_the_error_budget_sums_to_the_whole(campaign):
    bud = _sch(campaign)["budget"]
    assert bud["budget_sum"] == pytest.approx(bud["var_sum"] + sum(bud["covariances"].values())
                                              + sum(bud["interactions"].values()), rel=1e-12)
    assert bud["pass"] and abs(bud["ratio"] - 1) <= bud["tolerance"]
    assert set(bud["front_end_split"]) == {"global", "local"}
    assert _sch(campaign)["budget_check"]["err_2pt"]["pass"]


def test_the_planted_terms_move_the_count_as_the_model_says(campaign):
    f = campaign[SENSOR]["faults"]
    assert set(f) == {"cap_unit_large", "ota_offset_wide_input"}
    for name, r in f.items():
        assert r["caught"], (name, r["detail"])
        assert np.sign(r["model_move"]) == np.sign(r["chain_move"]) != 0
    # the 4C unit moved the 4C group by about 1 % / 4 and nothing else much; the input device forced
    # an offset of millivolts
    cap, ota = f["cap_unit_large"]["params_moved"], f["ota_offset_wide_input"]["params_moved"]
    assert 0.001 < cap["c4"] / 8.0e-13 < 0.004 and abs(cap["vos"]) < 0.2e-3
    assert 2e-3 < abs(ota["vos"]) < 10e-3


@pytest.mark.parametrize("model, chain, caught", [
    (1.0, 1.0, True), (1.0, 1.24, True), (1.0, 0.76, True),
    (1.0, 1.26, False), (1.0, 0.74, False),            # just past the tolerance, each side
    (-1.0, 1.0, False), (1.0, -1.0, False),            # the term's sign swapped
    (1.0, 2.0, False), (1.0, 0.5, False),              # twice or half
    (0.0049, 0.0049, False), (0.0051, 0.0051, True),   # a move under min_move is no term
    (1.0, float("nan"), False),
])
def test_the_term_verdict_at_its_edges(flow, model, chain, caught):
    w = project.block(SENSOR).spec.checks["terms"]
    assert w["tolerance"] == 0.25 and w["min_move"] == 0.005
    assert flow.term_verdict(model, chain, w)[0] is caught


def test_ci_prints_the_reading_budget_chains_and_terms(campaign, flow):
    b = campaign[SENSOR]["block"]
    text = "\n".join(flow.report_lines(b.spec, campaign[SENSOR]["results"]))
    for what in ("err_2pt: 3-sigma", "95 % bound", "err_1pt: 3-sigma", "dark current misstated",
                 "error budget of err_2pt", "quantisation", "budget's sum", "interaction of", "supply tt: shift",
                 "no overflow", "chain die 0 at -20 C", "chain die 2 at 80 C"):
        assert what in text, what
    report = steps.report(b)
    assert "planted fault cap_unit_large" in report and "planted fault ota_offset_wide_input" in report


def test_no_witness_of_the_sensor_disagrees(campaign):
    assert witness.failing(campaign[SENSOR]["results"]) == []


def test_the_sensor_sign_off_has_no_problem_but_its_unmet_rows(campaign):
    b = campaign[SENSOR]["block"]
    assert steps.signoff_problems(b) == []
    res = campaign[SENSOR]["results"]
    assert math.isfinite(res["schematic"]["figures"]["supply_shift"])
