"""The register of what the specification asks: no item may go missing, every item's evidence names
something the project defines (or a block not built yet), and each kind of evidence is judged right."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
import yaml

from avocet import project, requirements
from avocet.errors import AvocetError

from sandbox import REPO, make_sandbox, use_sandbox

CASES = Path(__file__).parent / "cases"


def test_no_required_item_is_removed():
    req = yaml.safe_load((CASES / "required_ids.yaml").read_text())
    have = {i.id for i in requirements.load(REPO).items}
    for group in ("specification", "project"):
        missing = [i for i in req[group] if i not in have]
        assert not missing, f"register items removed: {missing}"


def test_own_items_are_marked_and_the_specifications_are_not():
    req = yaml.safe_load((CASES / "required_ids.yaml").read_text())
    reg = requirements.load(REPO)
    assert {i.id for i in reg.items if i.own} == set(req["project"])


def test_every_item_names_evidence_that_exists():
    assert requirements.dangling(requirements.load(REPO)) == []


def test_the_specification_rows_faults_and_views_are_all_there():
    """The items the specification names, by their evidence (a few of each kind)."""
    ev = {(i.kind, i.arg) for i in requirements.load(REPO).items}
    for e in [("row", f"tsense_fe.{r}") for r in ("idd", "err_2pt", "supply_shift", "startup", "area", "err_1pt")] + \
             [("row", "dsm1.no_overflow"), ("row", "otp16.bits_correct"), ("row", "otp16.idle_leak"),
              ("row", "otp16.pattern_test"), ("layout", "tsense_fe"), ("layout", "otp16"),
              ("extraction", "tsense_fe"), ("extraction", "otp16"), ("check", "tsense_fe.matching"),
              ("check", "tsense_fe.guard_ring"), ("check", "tsense_fe.nslope"), ("view", "otp16.liberty"),
              ("view", "otp16.sdc"), ("block", "tsense_px"), ("block", "dsm2"), ("kit", "sky130A"),
              ("mc", "tsense_fe")] + \
             [("fault", f) for f in ("tsense_fe.pair_ratio_1to1", "tsense_fe.r1_short", "otp16.fuse_ref_swapped",
                                     "tsense_fe.cut_spacing", "tsense_fe.missized", "tsense_fe.net_short",
                                     "tsense_fe.net_open")]:
        assert e in ev, e


def _edited(tmp_path, fn) -> Path:
    data = yaml.safe_load((REPO / requirements.REGISTER_FILE).read_text())
    fn(data)
    (tmp_path / requirements.REGISTER_FILE).write_text(yaml.safe_dump(data, sort_keys=False))
    return tmp_path


def _set_proof(iid, proof):
    def fn(d):
        next(i for i in d["items"] if i["id"] == iid)["proof"] = proof
    return fn


@pytest.mark.parametrize("fn,words", [
    (_set_proof("fe.idd", {"row": "tsense_fe.idd_typo"}), "row 'idd_typo' is not in tsense_fe's spec table"),
    (_set_proof("fault.net_open", {"fault": "tsense_fe.net_opne"}), "fault 'net_opne' is planted by neither"),
    (_set_proof("fe.nslope", {"check": "tsense_fe.nslop"}), "check 'nslop' is none of"),
    (_set_proof("otp16.sdc", {"view": "otp16.sdf"}), "view 'sdf' is none of"),
    (_set_proof("later.dsm2", {"block": "dsm3"}), "block 'dsm3' is not among the register's blocks"),
    (_set_proof("later.sky130", {"kit": "nokit"}), "kit 'nokit' is not among the register's kits"),
    (_set_proof("kit.models", {"test": "tests/test_bench_conditions.py::test_gone"}), "no test test_gone"),
    (_set_proof("fe.calibration", {"conditions": "tsense_fe", "values": {"cal_three_point": 1}}),
     "condition 'cal_three_point' is not in tsense_fe's spec"),
    (lambda d: d["items"].remove(next(i for i in d["items"] if i["id"] == "fe.startup")),
     "row tsense_fe.startup of the spec tables is named by no item"),
])
def test_evidence_nothing_defines_is_a_slip(tmp_path, fn, words):
    reg = requirements.load(_edited(tmp_path, fn))
    got = requirements.dangling(reg)
    assert any(words in g for g in got), got


@pytest.mark.parametrize("fn,words", [
    (lambda d: d["items"][0].__setitem__("asks", "Prove it later"), "opens no paragraph"),
    (lambda d: d["items"][0].__setitem__("proof", {"row": "tsense_fe.idd", "block": "tsense_fe"}),
     "proof names one kind of evidence"),
    (lambda d: d["items"][0].__setitem__("proof", {"rows": "tsense_fe.idd"}), "proof names one kind"),
    (lambda d: d["items"].append(dict(d["items"][0])), "appears twice"),
    (lambda d: d["items"][0].pop("what"), "needs 'what'"),
    (lambda d: d["items"][0].__setitem__("id", "Fe Block"), "must be lower-case words"),
    (lambda d: d["items"][0].__setitem__("own", "yes"), "own is true or false"),
    (lambda d: d.__setitem__("items", []), "'items' must be a non-empty list"),
])
def test_a_broken_register_is_one_clear_error(tmp_path, fn, words):
    with pytest.raises(AvocetError, match=words) as e:
        requirements.load(_edited(tmp_path, fn))
    assert e.value.path.endswith(requirements.REGISTER_FILE) and e.value.line


# ---- each kind of evidence, judged from a project copy with a passing sign-off in its build folder ----

@pytest.fixture
def proj(tmp_path, monkeypatch):
    root = make_sandbox(tmp_path / "proj")
    use_sandbox(monkeypatch, root)
    return root


def _standing(iid):
    reg = requirements.load()
    return next(s for s in requirements.standings(reg) if s.item.id == iid)


def _edit(root, block, fn):
    p = root / "build" / block / "results.json"
    d = json.loads(p.read_text())
    fn(d)
    p.write_text(json.dumps(d))


def test_the_passing_signoff_stands_as_the_committed_list_says(proj):
    from avocet import unmet
    stands = requirements.standings(requirements.load())
    assert unmet.gate(stands, unmet.load_list(proj)) == []
    assert [s.item.id for s in stands if not s.met] == [e["id"] for e in unmet.load_list(proj)["items"]]


@pytest.mark.parametrize("iid,edit,state", [
    ("fe.layout", lambda d: d["drc"].update({"passed": False, "count": 1}), "failing"),
    ("fe.layout", lambda d: d["lvs"].update({"match": False}), "failing"),
    ("fe.layout", lambda d: d["guard_ring"].update({"ok": False}), "failing"),
    ("fe.layout", lambda d: d.pop("matching"), "failing"),
    ("fe.layout", lambda d: d.pop("drc"), "not run"),
    ("fe.extraction", lambda d: d["pex"]["devices"].update({"ok": False}), "failing"),
    ("fe.extraction", lambda d: d["extracted"]["figures"].__setitem__("supply_shift", 0.51), "failing"),
    ("fe.extraction", lambda d: d["extracted"]["figures"].pop("startup"), "failing"),
    ("fe.extraction", lambda d: d.pop("extracted"), "not run"),
    ("fe.matching", lambda d: d["matching"]["core_pair"].update({"ok": False}), "failing"),
    ("fe.nslope", lambda d: d["schematic"]["nslope"]["ss_bcs"].update({"pass": False}), "failing"),
    ("fe.guard_ring", lambda d: d["guard_ring"].update({"ok": False}), "failing"),
    ("fault.r1_short", lambda d: d["faults"]["r1_short"].update({"caught": False}), "failing"),
    ("fault.r1_short", lambda d: d["faults"].pop("r1_short"), "not run"),
    ("fe.mc", lambda d: d["schematic"]["mc"].update({"samples": 199}), "failing"),
    ("fe.idd", lambda d: d["schematic"]["figures"].__setitem__("idd", 4.01e-6), "failing"),
    ("fe.block", lambda d: d["schematic"]["figures"].__setitem__("idd", 4.01e-6), "met"),
    ("fe.block", lambda d: [d[v]["figures"].pop("idd", None) for v in ("schematic", "extracted")], "not run"),
    ("fe.err_1pt_x", lambda d: d["schematic"]["figures"].__setitem__("err_1pt", 2.0), "met"),
])
def test_each_kind_of_evidence_is_judged_from_the_results(proj, iid, edit, state):
    assert _standing(iid).state == ("failing" if iid == "fe.err_1pt_x" else "met")
    _edit(proj, "tsense_fe", edit)
    if iid == "fe.err_1pt_x":
        _edit(proj, "tsense_fe", lambda d: d["extracted"]["figures"].__setitem__("err_1pt", 1.99))
    assert _standing(iid).state == state


def test_stretch_row_just_past_its_limit(proj):
    for v, state in ((2.0, "met"), (2.0001, "failing")):
        for view in ("schematic", "extracted"):
            _edit(proj, "tsense_fe", lambda d: d[view]["figures"].__setitem__("err_1pt", v))
        s = _standing("fe.err_1pt_x")
        assert (s.state, s.stretch) == (state, True)


def test_unbuilt_cells_views_and_blocks_stand_as_not_built(proj):
    for iid in ("otp16.rsil", "otp16.layout", "otp16.liberty", "later.in_pixel", "later.sky130"):
        assert _standing(iid).state == "not built", iid
    # a view file alone is built, not yet met: the sign-off has not checked it
    (proj / "blocks" / "otp16" / "otp16.sdc").write_text("create_clock -period 20 clk\n")
    assert _standing("otp16.sdc").state == "not run"
    _edit(proj, "otp16", lambda d: d.__setitem__("views", {"sdc": {"ok": True}}))
    assert _standing("otp16.sdc").state == "met"


def test_a_block_folder_without_benches_is_not_built(proj):
    import shutil
    shutil.rmtree(proj / "blocks" / "otp16" / "benches")
    s = _standing("otp16.block")
    assert s.state == "not built" and "benches/" in s.detail


def test_conditions_evidence_holds_the_spec_to_the_asked_values(proj):
    spec = proj / "blocks" / "tsense_fe" / "spec.yaml"
    assert _standing("fe.calibration").state == "met"
    spec.write_text(spec.read_text().replace("cal_one_point: 30", "cal_one_point: 31"))
    s = _standing("fe.calibration")
    assert s.state == "failing" and "cal_one_point is 31, asked 30" in s.detail
