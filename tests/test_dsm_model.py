"""The bit-true DSM model against hand charge balances, not against its own formulas."""
from __future__ import annotations

import dataclasses
import math
import sys

import numpy as np
import pytest

from avocet import dsm_model as dsm

C1, C4, CINT, VCM, VTH = 200e-15, 800e-15, 2e-12, 0.6, 0.6 + 0.046
CS = C1 + C4


def params(**kw):
    base = dict(c1=C1, c4=C4, cint=CINT, vcm=VCM, vth=VTH)
    return dsm.Params(**{**base, **kw})


def hand_bs(vi, vh, vos=0.0, c1=C1, cs=CS):
    # Zero net charge per cycle on average, with a positive OTA offset
    # adding cs*vos per cycle (top plates sample at vcm, integrate at vcm+vos):
    # (1-bs)*c1*vi - bs*cs*(vh-vi) + cs*vos = 0
    return (c1 * vi + cs * vos) / (c1 * vi + cs * (vh - vi))


@pytest.mark.parametrize("n", [256, 4096])
@pytest.mark.parametrize("vh", [0.5, 0.9, 1.2])
@pytest.mark.parametrize("x", [0.2, 0.35, 0.5, 0.65, 0.8, 0.9])
def test_ideal_count_within_quantisation_bound(x, vh, n):
    vi = x * vh
    # bs*5C*(vh-vi) = (1-bs)*C*vi
    bs = vi / (vi + 5 * (vh - vi))
    tr = dsm.run(vi, vh, n, params())
    assert abs(tr.count - n * bs) <= dsm.count_bound(n)
    assert tr.bits.shape == (n,) and tr.vout.shape == (n + 1,)
    assert set(np.unique(tr.bits)) <= {0, 1}


def test_count_bound_is_two_counts_at_any_length():
    assert dsm.count_bound(4096) == 2
    assert dsm.count_bound(0) == 0


def test_zero_decision_raises_vout_by_c1_vi():
    vi, vh = 0.4, 1.0
    tr = dsm.run(vi, vh, 1, params(v_reset=VCM))
    assert tr.bits[0] == 0
    assert tr.vout[1] - tr.vout[0] == pytest.approx(C1 * vi / CINT, rel=1e-12)


def test_one_decision_lowers_vout_by_cs_vh_minus_vi():
    vi, vh = 0.4, 1.0
    tr = dsm.run(vi, vh, 1, params(v_reset=0.7))
    assert tr.bits[0] == 1
    assert tr.vout[1] - tr.vout[0] == pytest.approx(-(C1 + C4) * (vh - vi) / CINT, rel=1e-12)


def test_parasitic_is_invisible_with_ideal_ota():
    a = dsm.run(0.437, 0.913, 512, params())
    b = dsm.run(0.437, 0.913, 512, params(cp=500e-15))
    assert np.array_equal(a.bits, b.bits)
    assert np.allclose(a.vout, b.vout, atol=1e-12)


def test_finite_gain_first_step_by_hand():
    # From reset at vcm, X sits at vcm, so the first step only sees the
    # loaded feedback factor: c1*vi over cint + (cs + cint + cp)/A.
    vi, cp, a = 0.4, 300e-15, 50.0
    tr = dsm.run(vi, 1.0, 1, params(cp=cp, gain=a, v_reset=VCM))
    assert tr.vout[1] - VCM == pytest.approx(C1 * vi / (CINT + (CS + CINT + cp) / a), rel=1e-12)


@pytest.mark.parametrize("vi,vh", [(0.9, 1.0), (0.5, 1.0), (0.3, 0.6)])
@pytest.mark.parametrize("dv", [0.25, -0.25])
def test_finite_gain_leak_moves_count_as_estimated(vi, vh, dv):
    # Leak per cycle: the caps see X at vcm - u/A (u = vout - vcm), so the
    # average balance gains cs*(-mean u/A), an offset of -mean(u)/A.  The state
    # spreads over (vth - b', vth + a'], so mean u ~ vth - vcm + (a' - b')/2.
    # vth is set 250 mV off vcm so the leak is many counts, not lost in the bound.
    n, gain = 16384, 1000.0
    ideal = dsm.run(vi, vh, n, params(vth=VCM + dv))
    leaky = dsm.run(vi, vh, n, params(vth=VCM + dv, gain=gain))
    a, b = C1 * vi, CS * (vh - vi)
    mean_u = dv + (a - b) / CINT / 2
    predicted = -n * CS * mean_u / gain / (a + b)
    assert abs(predicted) > 4
    assert abs((leaky.count - ideal.count) - predicted) <= 2


@pytest.mark.parametrize("vi,vh", [(0.5, 1.0), (0.437, 0.913), (0.2, 0.9), (0.8, 0.9)])
def test_huge_gain_matches_ideal_bit_for_bit(vi, vh):
    a = dsm.run(vi, vh, 4096, params())
    b = dsm.run(vi, vh, 4096, params(gain=1e9))
    assert dsm.first_difference(a.bits, b.bits) is None


@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_ota_offset_shifts_count_per_charge_balance(vos):
    n, vi, vh = 16384, 0.5, 1.0
    tr = dsm.run(vi, vh, n, params(vos_ota=vos))
    assert abs(tr.count - n * hand_bs(vi, vh, vos)) <= 2
    # A positive offset acts as extra input charge: more ones.
    base = dsm.run(vi, vh, n, params())
    assert np.sign(tr.count - base.count) == np.sign(vos)
    assert abs(tr.count - base.count) > 20


@pytest.mark.parametrize("vos", [5e-3, -5e-3])
def test_comparator_offset_moves_swing_not_count(vos):
    n, vi, vh = 4096, 0.437, 0.913
    base = dsm.run(vi, vh, n, params())
    tr = dsm.run(vi, vh, n, params(vos_cmp=vos))
    assert abs(tr.count - base.count) <= 2
    assert tr.vmax - base.vmax == pytest.approx(vos, abs=1e-3)
    assert tr.vmin - base.vmin == pytest.approx(vos, abs=1e-3)


def test_input_above_reference_runs_away():
    # Both steps are upward once vi > vh (a 1 no longer removes charge), so
    # the state climbs without bound; a negative input runs it downwards.
    up = dsm.run(1.1, 1.0, 1000, params())
    assert up.vmax > VCM + 1.0
    assert not dsm.within_swing(up, 0.3, 0.9)
    down = dsm.run(-0.1, 1.0, 1000, params())
    assert down.vmin < VCM - 1.0


def test_input_just_below_reference_stays_in_swing():
    tr = dsm.run(0.99, 1.0, 4096, params())
    assert dsm.within_swing(tr, 0.3, 0.9)
    assert dsm.swing_margin(tr, 0.3, 0.9) == pytest.approx(min(tr.vmin - 0.3, 0.9 - tr.vmax))


def test_swapped_groups_are_visible():
    n, vi, vh = 4096, 0.5, 1.0
    tr = dsm.run(vi, vh, n, params(c1=C4, c4=C1))
    # Swapped: 4C on the input-only group -> (1-bs)*4C*vi = bs*5C*(vh-vi)
    assert abs(tr.count - n * 4 * vi / (5 * vh - vi)) <= dsm.count_bound(n)
    assert abs(tr.count - n * hand_bs(vi, vh)) > 50 * dsm.count_bound(n)


def run_inverted_sense(vi, vh, n, p):
    v, bits = p.v_start, []
    for _ in range(n):
        d = 0 if v > p.vth else 1
        bits.append(d)
        v = dsm.step(v, d, vi, vh, p)
    return np.array(bits)


def test_inverted_comparator_sense_is_visible():
    n, vi, vh = 4096, 0.5, 1.0
    bits = run_inverted_sense(vi, vh, n, params())
    assert abs(bits.sum() - n * hand_bs(vi, vh)) > 50 * dsm.count_bound(n)


def test_first_difference_finds_flipped_cycle():
    bits = dsm.run(0.437, 0.913, 64, params()).bits
    flipped = bits.copy()
    flipped[7] ^= 1
    assert dsm.first_difference(bits, flipped) == 7
    assert dsm.first_difference(bits, bits.copy()) is None
    with pytest.raises(ValueError, match="length"):
        dsm.first_difference(bits, bits[:-1])


def test_injected_charge_acts_as_negative_ota_offset():
    n, vi, vh = 4096, 0.5, 1.0
    q = dsm.run(vi, vh, n, params(q_inj=CS * 1e-3))
    v = dsm.run(vi, vh, n, params(vos_ota=-1e-3))
    assert abs(q.count - v.count) <= 1
    assert abs(q.count - dsm.run(vi, vh, n, params()).count) > 5


@pytest.mark.parametrize("field,value,message", [
    ("c1", 0.0, "c1 must be a positive capacitance"),
    ("c4", -1e-15, "c4 must be a positive capacitance"),
    ("cint", math.nan, "cint must be a positive capacitance"),
    ("cp", -1e-15, "cp must be a non-negative capacitance"),
    ("gain", 0.0, r"gain must be > 0"),
    ("gain", math.nan, r"gain must be > 0"),
    ("vth", math.inf, "vth must be finite"),
    ("v_reset", math.nan, "v_reset must be finite or None"),
])
def test_params_validation_messages(field, value, message):
    with pytest.raises(ValueError, match=message):
        params(**{field: value})


def test_params_are_frozen_and_reset_defaults_to_ota_offset_point():
    p = params(vos_ota=3e-3)
    assert p.v_start == pytest.approx(VCM + 3e-3)
    with pytest.raises(dataclasses.FrozenInstanceError):
        p.c1 = 1e-15


def test_ideal_bs_and_reading_by_hand():
    assert dsm.ideal_bs(0.5, 1.0) == pytest.approx(1 / 6)
    assert dsm.ideal_bs(0.3, 1.0) == pytest.approx(3 / 38)
    assert dsm.reading(1 / 6) == pytest.approx(0.5)
    for x in (0.0, 0.2, 0.73, 0.95):
        assert dsm.reading(dsm.ideal_bs(x * 0.8, 0.8)) == pytest.approx(x)
    with pytest.raises(ValueError):
        dsm.ideal_bs(1.1, 1.0)
    with pytest.raises(ValueError):
        dsm.reading(1.5)


def test_counts_per_degree_by_hand():
    # bs 3/38 at -40 C, 1/6 at 85 C: 4096 * (5/57) / 125 = 4096/1425
    assert dsm.counts_per_degree(0.3, 1.0, -40, 0.5, 1.0, 85, 4096) == pytest.approx(4096 / 1425)
    with pytest.raises(ValueError):
        dsm.counts_per_degree(0.3, 1.0, 27, 0.5, 1.0, 27, 4096)


@pytest.mark.parametrize("x", [0.1, 0.5, 0.9])
def test_gain_over_plain_is_slope_of_hand_bs(x):
    h = 1e-6
    slope = ((x + h) / (5 - 4 * (x + h)) - (x - h) / (5 - 4 * (x - h))) / (2 * h)
    assert dsm.gain_over_plain(x) == pytest.approx(slope, rel=1e-6)


# A cycle is a decision and a few charge equations, about 20 traced lines: room for more non-idealities.
LINES_PER_CYCLE = 50
# A run converts its bits and states to arrays once: a handful of numpy or builtin calls in all.
OUTSIDE_CALLS = 100


class _OverBudget(Exception):
    pass


def _work(n, p, max_lines, max_outside):
    """One run of n cycles and what it executed: lines of the model's own code (inner loops and
    generators included) and calls to anything outside it (numpy, builtins). The run is stopped
    once either count passes its budget, so a quadratic model fails at once instead of running on."""
    count = {"lines": 0, "outside": 0, "over": False}

    def lines(frame, event, arg):
        if frame.f_code.co_filename != dsm.__file__:
            return None
        if event == "line":
            count["lines"] += 1
            if count["lines"] > max_lines or count["outside"] > max_outside:
                raise _OverBudget
        return lines

    def calls(frame, event, arg):
        if event == "c_call" or (event == "call" and frame.f_code.co_filename != dsm.__file__):
            count["outside"] += 1

    old_trace, old_profile = sys.gettrace(), sys.getprofile()
    sys.settrace(lines)
    sys.setprofile(calls)
    try:
        tr = dsm.run(0.5, 1.0, n, p)
    except _OverBudget:
        tr, count["over"] = None, True
    finally:
        sys.setprofile(old_profile)
        sys.settrace(old_trace)
    return tr, count


def test_long_run_costs_the_same_few_lines_every_cycle():
    """A run's work grows with its cycles only: the same few lines of the model each cycle and a
    fixed number of numpy or builtin calls in all. A loop over the cycles so far inside the cycle
    loop, or an append, sum or conversion called each cycle, makes a long run quadratic; these
    counts show it where a stopwatch would depend on the machine."""
    p = params(gain=1000.0, cp=100e-15, vos_ota=1e-3, vos_cmp=2e-3, q_inj=1e-17)
    _, short = _work(1024, p, LINES_PER_CYCLE * 1024, OUTSIDE_CALLS)
    assert not short["over"], short
    assert short["lines"] >= 1024                          # the counter saw the cycles
    # 16 times the cycles: at most 16 times the lines (a quarter more for data-dependent branches)
    # and not one more call outside the model
    tr, long = _work(16384, p, 1.25 * 16 * short["lines"], short["outside"])
    assert not long["over"], (short, long)
    assert tr.bits.size == 16384
