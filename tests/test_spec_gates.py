"""Every kind of spec gate, just inside (passes) and just past its limit on each side (fails)."""
from __future__ import annotations

import pytest

from avocet.errors import AvocetError
from avocet.spec import Row, load
from avocet import project


def row(side, limit, brief=None, revised=None):
    return Row("x", "x", limit, "u", side, "c", "binding", brief=brief, revised=revised)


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


def test_nan_is_a_fail_not_a_pass():
    assert row("max", 1.0).check(float("nan")) == "fail"
    assert row("max", 1.0).check(float("inf")) == "fail"


def _spec_file(tmp_path, limit, brief, revised=None):
    text = f"""block: b
rows:
  - id: r
    parameter: p
    limit: {limit}
    brief: {brief}
    unit: A
    side: max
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


def test_bad_spec_names_file_and_line(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("block: b\nrows:\n  - id: r\n    side: sideways\n")
    with pytest.raises(AvocetError) as e:
        load(p)
    assert str(p) in str(e.value) and ":3" in str(e.value)


def test_every_brief_row_is_in_a_spec_table():
    """The brief's binding and stretch rows, block by block; none may be dropped."""
    want = {
        "tsense_fe": {"idd": ("max", 4e-6, "binding"), "err_2pt": ("max", 1.0, "binding"),
                      "supply_shift": ("max", 0.5, "binding"), "startup": ("max", 20e-6, "binding"),
                      "area": ("max", 0.02, "binding"), "err_1pt": ("max", 2.0, "stretch")},
        "dsm1": {"no_overflow": ("true", True, "binding")},
        "otp16": {"bits_correct": ("true", True, "binding"), "idle_leak": ("max", 10e-9, "binding")},
    }
    for name, rows in want.items():
        spec = project.block(name).spec
        for rid, (side, brief, kind) in rows.items():
            r = spec.row(rid)
            assert (r.side, r.brief, r.kind) == (side, brief, kind), rid
