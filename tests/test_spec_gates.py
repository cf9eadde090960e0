"""Every kind of spec gate, just inside (passes) and just past its limit on each side (fails)."""
from __future__ import annotations

import pytest

from avocet.errors import AvocetError
from avocet.spec import Row, load
from avocet import project


def row(side, limit, specified=None, revised=None):
    return Row("x", "x", limit, "u", side, "c", "binding", specified=specified, revised=revised)


@pytest.mark.parametrize("value,expect", [(3.999e-6, "pass"), (4.0e-6, "pass"), (4.001e-6, "fail")])
def test_max_row(value, expect):
    assert row("max", 4.0e-6).check(value) == expect


@pytest.mark.parametrize("value,expect", [(0.999, "fail"), (1.0, "pass"), (1.001, "pass")])
def test_min_row(value, expect):
    assert row("min", 1.0).check(value) == expect


@pytest.mark.parametrize("value,expect", [(0.0389, "fail"), (0.0391, "pass"), (0.0539, "pass"), (0.0541, "fail")])
def test_range_row_both_sides(value, expect):
    assert row("range", [0.039, 0.054]).check(value) == expect


@pytest.mark.parametrize("value,expect", [(True, "pass"), (False, "fail"), (None, "unmeasured")])
def test_true_row(value, expect):
    assert row("true", True).check(value) == expect


def _spec_file(tmp_path, limit, specified, revised=None, side="max"):
    text = f"""block: b
kit: ihp-sg13g2
rows:
  - id: r
    parameter: p
    limit: {limit}
    specified: {specified}
    unit: A
    side: {side}
    conditions: c
    kind: binding
"""
    if revised:
        text += f"    revised: {revised}\n"
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    return p


def test_revision_needs_a_reason(tmp_path):
    with pytest.raises(AvocetError, match="without a reason"):
        load(_spec_file(tmp_path, 8.0, 4.0))


def test_revision_within_factor_two_is_accepted(tmp_path):
    assert load(_spec_file(tmp_path, 8.0, 4.0, "hand analysis")).rows[0].limit == 8.0


def test_revision_past_factor_two_is_refused(tmp_path):
    with pytest.raises(AvocetError, match="factor 2"):
        load(_spec_file(tmp_path, 8.1, 4.0, "hand analysis"))


def test_revision_at_exactly_factor_two_both_ways(tmp_path):
    assert load(_spec_file(tmp_path, 8.0, 4.0, "hand analysis")).rows[0].limit == 8.0
    assert load(_spec_file(tmp_path, 2.0, 4.0, "hand analysis")).rows[0].limit == 2.0
    with pytest.raises(AvocetError, match="factor 2"):
        load(_spec_file(tmp_path, 1.99, 4.0, "hand analysis"))


@pytest.mark.parametrize("limit,specified,ok", [
    ([-2.0, 3.0], [-1.5, 3.0], True),      # same sign, ratio 1.33
    ([-2.0, 3.0], [2.0, 3.0], False),      # sign flipped: ratio -1, not "within 2x"
    ([1.0, 3.0], [-1.0, 3.0], False),
    ([0.0, 3.0], [0.0, 3.0], True),
    ([0.1, 3.0], [0.0, 3.0], False),       # nothing is within 2x of zero
])
def test_a_revision_keeps_the_sign(tmp_path, limit, specified, ok):
    p = _spec_file(tmp_path, limit, specified, "hand analysis", side="range")
    if ok:
        assert load(p).rows[0].limit == limit
    else:
        with pytest.raises(AvocetError, match="same sign"):
            load(p)


def test_negative_limit_on_a_max_row_is_refused(tmp_path):
    with pytest.raises(AvocetError, match="negative"):
        load(_spec_file(tmp_path, -4.0, 4.0, "hand analysis"))


def test_bad_spec_names_file_and_line(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("block: b\nkit: ihp-sg13g2\nrows:\n  - id: r\n    side: sideways\n")
    with pytest.raises(AvocetError) as e:
        load(p)
    assert str(p) in str(e.value) and ":4:" in str(e.value)


def test_every_specified_row_is_in_a_spec_table():
    """The specification's binding and stretch rows, block by block; none may be dropped."""
    want = {
        "tsense_fe": {"idd": ("max", 4e-6, "binding"), "err_2pt": ("max", 1.0, "binding"),
                      "supply_shift": ("max", 0.5, "binding"), "startup": ("max", 20e-6, "binding"),
                      "area": ("max", 0.02, "binding"), "err_1pt": ("max", 2.0, "stretch")},
        "dsm1": {"no_overflow": ("true", True, "binding")},
        "otp16": {"bits_correct": ("true", True, "binding"), "idle_leak": ("max", 10e-9, "binding")},
    }
    for name, rows in want.items():
        spec = project.block(name).spec
        for rid, (side, specified, kind) in rows.items():
            r = spec.row(rid)
            assert (r.side, r.specified, r.kind) == (side, specified, kind), rid
