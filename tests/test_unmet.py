"""The unmet list gate: every binding miss is listed, nothing listed passes, no release while rows remain."""
from __future__ import annotations

import pytest
import yaml

from avocet import unmet
from avocet.errors import AvocetError
from avocet.spec import Row, Spec


def spec():
    return [Spec("blk", "x", "ihp-sg13g2", {}, [
        Row("a", "a", 1.0, "u", "max", "c", "binding"),
        Row("s", "s", 1.0, "u", "max", "c", "stretch"),
    ])]


def listed(rows=(), released=None):
    return {"released": released, "rows": [{"block": "blk", "id": r, "why": "w"} for r in rows]}


def test_miss_not_on_list_fails():
    st = unmet.statuses(spec(), {"blk": {"a": 1.01}})
    assert any("not on the unmet list" in p for p in unmet.gate(st, listed()))


def test_miss_on_list_passes_the_gate():
    st = unmet.statuses(spec(), {"blk": {"a": 1.01}})
    assert unmet.gate(st, listed(["a"])) == []


def test_unmeasured_binding_row_must_be_listed():
    st = unmet.statuses(spec(), {})
    assert unmet.gate(st, listed()) and unmet.gate(st, listed(["a"])) == []


def test_met_row_still_on_list_fails():
    st = unmet.statuses(spec(), {"blk": {"a": 0.99}})
    assert any("take it off" in p for p in unmet.gate(st, listed(["a"])))


def test_stretch_row_gates_nothing():
    st = unmet.statuses(spec(), {"blk": {"a": 0.5, "s": 100.0}})
    assert unmet.gate(st, listed()) == []
    assert "stretch" in unmet.render(listed(), st)


def test_after_release_any_miss_fails():
    st = unmet.statuses(spec(), {"blk": {"a": 1.01}})
    assert any("after release" in p for p in unmet.gate(st, listed(["a"], released="0.1")))


def test_release_refused_while_list_holds_rows(tmp_path):
    (tmp_path / unmet.UNMET_FILE).write_text(yaml.safe_dump(listed(["a"])))
    st = unmet.statuses(spec(), {"blk": {"a": 1.01}})
    with pytest.raises(AvocetError, match="no release while the unmet list holds 1 rows"):
        unmet.release(tmp_path, "0.1", st, [])


def test_release_refused_when_the_list_was_emptied_by_hand(tmp_path):
    """The measurements are re-checked: an empty list does not make a miss a pass."""
    (tmp_path / unmet.UNMET_FILE).write_text(yaml.safe_dump(listed()))
    for figs in ({"blk": {"a": 1.01}}, {}):
        with pytest.raises(AvocetError, match="no release: 1 binding rows are not met"):
            unmet.release(tmp_path, "0.1", unmet.statuses(spec(), figs), [])
    assert unmet.load_list(tmp_path)["released"] is None


def test_release_refused_while_a_signoff_gate_fails(tmp_path):
    (tmp_path / unmet.UNMET_FILE).write_text(yaml.safe_dump(listed()))
    st = unmet.statuses(spec(), {"blk": {"a": 0.5}})
    with pytest.raises(AvocetError, match="sign-off gate fails: blk: LVS"):
        unmet.release(tmp_path, "0.1", st, ["blk: LVS does not match"])


def test_release_with_empty_list_and_every_row_met(tmp_path):
    (tmp_path / unmet.UNMET_FILE).write_text(yaml.safe_dump(listed()))
    unmet.release(tmp_path, "0.1", unmet.statuses(spec(), {"blk": {"a": 1.0}}), [])
    assert unmet.load_list(tmp_path)["released"] == "0.1"


def test_listed_row_unknown_to_any_spec_fails():
    st = unmet.statuses(spec(), {"blk": {"a": 0.5}})
    bad = {"released": None, "rows": [{"block": "blk", "id": "ghost"}]}
    assert any("in no spec table" in p for p in unmet.gate(st, bad))
