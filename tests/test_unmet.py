"""The unmet list gate: every item not built or met is listed, nothing listed is met, no release while
it holds an entry other than a row shown out of reach by analysis and three recorded attempts."""
from __future__ import annotations

import pytest
import yaml

from avocet import unmet
from avocet.errors import AvocetError
from avocet.requirements import Item, Standing


def item(iid, kind="row", arg="blk.a"):
    return Item(iid, f"what {iid}", "Prove it first on one real block", kind, arg)


def stands(**states):
    """Standings by id: a value 'met', 'failing', 'not built', 'not run' (rows) or
    ('failing', stretch) for a stretch row."""
    out = []
    for iid, st in states.items():
        stretch = isinstance(st, tuple)
        st = st[0] if stretch else st
        kind = "primitive" if iid.startswith("cell") else "row"
        out.append(Standing(item(iid, kind), st, 1.01 if st == "failing" else None, 1.0, "u", "max 1.0",
                            stretch=stretch))
    return out


def attempts(n):
    return [{"commit": f"c{k}", "figure": 7.6 + k, "tried": f"attempt {k}"} for k in range(n)]


def listed(*ids, released=None, oor=None):
    items = [{"id": i, "why": "w"} for i in ids]
    for e in items:
        if oor and e["id"] in oor:
            e["out_of_reach"] = {"analysis": "why it cannot be met", "attempts": attempts(oor[e["id"]])}
    return {"released": released, "items": items}


def write(tmp_path, data):
    (tmp_path / unmet.UNMET_FILE).write_text(yaml.safe_dump(data, sort_keys=False))


def test_the_committed_list_loads():
    from avocet import project
    assert unmet.load_list(project.root())["released"] is None


def test_an_unbuilt_cell_must_be_listed():
    st = stands(a="met", cell_sense="not built")
    assert unmet.gate(st, listed()) == ["cell_sense: not built but not on the unmet list"]
    assert unmet.gate(st, listed("cell_sense")) == []


def test_an_uncaught_fault_must_be_listed():
    st = [Standing(item("fault.x", "fault", "blk.x"), "failing", "not caught", "caught", detail="by lvs")]
    assert unmet.gate(st, listed()) == ["fault.x: failing, not caught but not on the unmet list"]
    assert unmet.gate(st, listed("fault.x")) == []


def test_a_stretch_row_just_past_its_limit_must_be_listed_while_the_rest_pass():
    st = stands(a="met", b="met", s=("failing", True))
    assert unmet.gate(st, listed()) == ["s: failing, 1.01 u against max 1.0 but not on the unmet list"]
    assert unmet.gate(st, listed("s")) == []
    assert "s [stretch row blk.a] not met: 1.01 u (limit max 1.0)" in unmet.render(listed("s"), st)


def test_unmeasured_item_must_be_listed():
    st = stands(a="not run")
    assert unmet.gate(st, listed()) and unmet.gate(st, listed("a")) == []


def test_met_item_still_on_list_fails():
    assert unmet.gate(stands(a="met"), listed("a")) == ["a: built and met now; take it off the unmet list"]


def test_listed_item_unknown_to_the_register_fails():
    assert unmet.gate(stands(a="met"), listed("ghost")) == ["ghost: on the unmet list but not in the register"]


def test_only_a_row_can_be_out_of_reach():
    st = stands(cell_x="not built")
    assert unmet.gate(st, listed("cell_x", oor={"cell_x": 3})) == [
        "cell_x: only a row can be out of reach, not primitive blk.a"]


def test_after_release_a_binding_miss_fails_but_not_a_stretch_row_or_one_out_of_reach():
    st = stands(a="failing", s=("failing", True), r="failing")
    got = unmet.gate(st, listed("a", "s", "r", released="0.1", oor={"r": 3}))
    assert got == ["a: failing, 1.01 u against max 1.0 after release 0.1"]
    # two attempts do not make a row out of reach
    got = unmet.gate(st, listed("a", "s", "r", released="0.1", oor={"r": 2}))
    assert got == ["a: failing, 1.01 u against max 1.0 after release 0.1",
                   "r: failing, 1.01 u against max 1.0 after release 0.1"]


def test_release_refused_while_the_list_holds_an_entry_not_out_of_reach(tmp_path):
    write(tmp_path, listed("a"))
    with pytest.raises(AvocetError, match="no release while the unmet list holds 1 entries .* \\(a\\)"):
        unmet.release(tmp_path, "0.1", stands(a="failing"), [])


def test_release_refused_with_two_attempts_and_accepted_with_three(tmp_path):
    st = stands(a="met", r="failing")
    write(tmp_path, listed("r", oor={"r": 2}))
    with pytest.raises(AvocetError, match="not rows shown out of reach by analysis and 3 recorded attempts"):
        unmet.release(tmp_path, "0.1", st, [])
    assert unmet.load_list(tmp_path)["released"] is None
    write(tmp_path, listed("r", oor={"r": 3}))
    unmet.release(tmp_path, "0.1", st, [])
    after = unmet.load_list(tmp_path)
    assert after["released"] == "0.1" and after["items"][0]["out_of_reach"]["attempts"] == attempts(3)
    text = unmet.render(after, st)
    assert "out of reach (3 of 3 attempts recorded, best 7.6 u)" in text and "attempt c2: 9.6 u" in text


def test_release_refused_when_the_list_was_emptied_by_hand(tmp_path):
    """The evidence is re-read: an empty list does not make an open item met."""
    write(tmp_path, listed())
    for st in (stands(a="failing"), stands(a="not run"), stands(cell_y="not built")):
        with pytest.raises(AvocetError, match="no release: 1 register items are not built or met"):
            unmet.release(tmp_path, "0.1", st, [])
    assert unmet.load_list(tmp_path)["released"] is None


def test_release_refused_while_a_signoff_gate_fails(tmp_path):
    write(tmp_path, listed())
    with pytest.raises(AvocetError, match="sign-off gate fails: blk: LVS"):
        unmet.release(tmp_path, "0.1", stands(a="met"), ["blk: LVS does not match"])


def test_release_keeps_the_list_as_written(tmp_path):
    (tmp_path / unmet.UNMET_FILE).write_text("# a comment that stays\nreleased: null\nitems: []\n")
    unmet.release(tmp_path, "0.2", stands(a="met"), [])
    assert (tmp_path / unmet.UNMET_FILE).read_text() == "# a comment that stays\nreleased: '0.2'\nitems: []\n"


@pytest.mark.parametrize("text,words", [
    ("released: null\nrows: []\n", "unknown field 'rows'"),
    ("released: 1\nitems: []\n", "'released' must be a version string"),
    ("items:\n  - why: x\n", "names its register item"),
    ("items:\n  - id: a\n  - id: a\n", "item 'a' is listed twice"),
    ("items:\n  - id: a\n    out_of_reach: {analysis: x, attempts: [{commit: c1, tried: t}]}\n",
     "each attempt names its commit, its figure"),
    ("items:\n  - id: a\n    out_of_reach: {attempts: []}\n", "out_of_reach holds the analysis"),
])
def test_a_broken_list_is_one_clear_error(tmp_path, text, words):
    (tmp_path / unmet.UNMET_FILE).write_text(text)
    with pytest.raises(AvocetError, match=words) as e:
        unmet.load_list(tmp_path)
    assert e.value.path.endswith(unmet.UNMET_FILE)
