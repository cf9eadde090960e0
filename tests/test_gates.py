"""The figure gates: worse view, worst corner, NaN on every side, and `avocet check` through its
command-line entry point (binding miss, unmet list, V_R1 range, uncaught planted fault, release).
Each test fails when the gate it names is broken."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import yaml

from avocet import measures, project, steps
from avocet.spec import Row

from sandbox import REPO, make_sandbox


def row(side, limit, corners=None):
    return Row("x", "x", limit, "u", side, "c", "binding", corners=corners)


# ---- the worse of the schematic and extracted figures ----

@pytest.mark.parametrize("side,limit,good,bad", [
    ("max", 4.0, 3.9, 4.1),
    ("min", 1.0, 1.1, 0.9),
    ("range", [1.0, 2.0], 1.5, 2.1),
    ("range", [1.0, 2.0], 1.9, 0.99),    # a miss just below, against a pass near the top
    ("true", True, True, False),
])
def test_worse_view_decides(side, limit, good, bad):
    r = row(side, limit)
    for sch, ext in ((good, bad), (bad, good)):
        assert r.check(measures.worst(r, (sch, ext))) == "fail", (sch, ext)
    assert r.check(measures.worst(r, (good, good))) == "pass"
    assert r.check(measures.worst(r, (good, None))) == "pass"
    assert measures.worst(r, (None, None)) is None


def test_worse_view_decides_through_the_results_file(tmp_path, monkeypatch):
    """steps.figures reads results.json: a passing schematic cannot hide a failing extraction."""
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    b.save("schematic", {"figures": {"supply_shift": 0.2, "startup": 30e-6}})
    b.save("extracted", {"figures": {"supply_shift": 0.6, "startup": 10e-6}})
    f = steps.figures(b)
    assert f["supply_shift"] == 0.6 and f["startup"] == 30e-6
    assert b.spec.row("supply_shift").check(f["supply_shift"]) == "fail"
    assert b.spec.row("startup").check(f["startup"]) == "fail"


# ---- per-corner rows take the worst corner ----

@pytest.mark.parametrize("side,limit,values,worst_corner", [
    ("max", 0.5, {"tt": 0.1, "ff": 0.6, "ss": 0.2}, "ff"),
    ("max", 20e-6, {"tt": 14e-6, "ff": 12e-6, "ss": 21e-6}, "ss"),
    ("min", 1.0, {"tt": 1.2, "ff": 0.8, "ss": 1.5}, "ff"),
    ("range", [1.0, 2.0], {"tt": 1.5, "ff": 1.9, "ss": 0.95}, "ss"),
])
def test_worst_corner_decides(side, limit, values, worst_corner):
    spec = type("S", (), {"rows": [row(side, limit)]})()
    got = measures.over_corners(spec, {c: {"x": v} for c, v in values.items()})["x"]
    assert got == values[worst_corner]
    assert spec.rows[0].check(got) == "fail"
    # the datasheet's "worst at" names the same corner
    assert measures.worst_corner(spec.rows[0], {c: {"x": v} for c, v in values.items()}) == (worst_corner, got)


def test_a_row_judged_at_named_corners_only():
    """idd is specified at TT: the ff current is reported, not judged; no tt -> unmeasured."""
    spec = type("S", (), {"rows": [row("max", 4e-6, corners=["tt"])]})()
    assert measures.over_corners(spec, {"tt": {"x": 2e-6}, "ff": {"x": 5e-6}})["x"] == 2e-6
    assert "x" not in measures.over_corners(spec, {"ff": {"x": 5e-6}})
    assert measures.worst_corner(spec.rows[0], {"tt": {"x": 2e-6}, "ff": {"x": 5e-6}}) == ("tt", 2e-6)
    assert measures.worst_corner(spec.rows[0], {"ff": {"x": 5e-6}}) == (None, None)


def test_worst_corner_true_rows():
    spec = type("S", (), {"rows": [row("true", True)]})()
    assert measures.over_corners(spec, {"tt": {"x": True}, "ss": {"x": False}})["x"] is False


def test_the_idd_row_is_judged_at_tt():
    assert project.block("tsense_fe").spec.row("idd").corners == ["tt"]


# ---- NaN fails on every side ----

@pytest.mark.parametrize("side,limit", [("max", 1.0), ("min", 1.0), ("range", [0.0, 2.0]), ("true", True)])
@pytest.mark.parametrize("nan", [float("nan"), np.float64("nan"), np.nan])
def test_nan_fails_every_side(side, limit, nan):
    r = row(side, limit)
    assert r.check(nan) == "fail"
    # a NaN among good values is the worst of them, across views and across corners
    good = {"max": 0.5, "min": 1.5, "range": 1.0, "true": True}[side]
    assert r.check(measures.worst(r, (good, nan))) == "fail"
    assert r.check(measures.worst(r, (nan, good))) == "fail"
    spec = type("S", (), {"rows": [r]})()
    assert r.check(measures.over_corners(spec, {"tt": {"x": good}, "ss": {"x": nan}})["x"]) == "fail"


@pytest.mark.parametrize("side,limit", [("max", 1.0), ("min", 1.0), ("range", [0.0, 2.0])])
@pytest.mark.parametrize("value", ["0.5", True, [1.0], {"v": 1.0}])
def test_a_value_of_the_wrong_kind_fails(side, limit, value):
    assert row(side, limit).check(value) == "fail"


def test_infinity_fails_max_and_passes_min():
    assert row("max", 20e-6).check(float("inf")) == "fail"     # a start-up that never settles
    assert row("min", 1.0).check(float("inf")) == "pass"


# ---- `avocet check` through its command-line entry point ----

AVOCET = REPO / ".venv" / "bin" / "avocet"


def _check(root: Path, *argv: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, AVOCET_ROOT=str(root), AVOCET_BUILD=str(root / "build"), PDK="ihp-sg13g2")
    return subprocess.run([str(AVOCET), *(argv or ("check",))], capture_output=True, text=True, env=env)


def _edit_results(root: Path, fn) -> None:
    p = root / "build" / "tsense_fe" / "results.json"
    data = json.loads(p.read_text())
    fn(data)
    p.write_text(json.dumps(data))


@pytest.fixture
def proj(tmp_path):
    return make_sandbox(tmp_path / "proj")


def test_check_passes_a_good_signoff(proj):
    p = _check(proj)
    assert p.returncode == 0, p.stderr
    n_open = len(yaml.safe_load((proj / "UNMET.yaml").read_text())["items"])
    assert f"UNMET LIST: {n_open} of " in p.stdout and "register items not yet built or met" in p.stdout
    assert "fe.err_1pt_x [stretch row tsense_fe.err_1pt, project] not met: " in p.stdout
    assert "== otp16 sign-off ==" in p.stdout and "row bits_correct: True" in p.stdout


@pytest.mark.parametrize("edit,words", [
    (lambda d: d["schematic"]["figures"].__setitem__("idd", 4.01e-6),
     "fe.idd: failing, 4.01e-06 A against max 4e-06 but not on the unmet list"),
    (lambda d: d["extracted"]["figures"].__setitem__("startup", 20.1e-6), "fe.startup: failing"),
    (lambda d: d["figures"].__setitem__("area", 0.0201), "fe.area: failing"),
    (lambda d: [d[v]["figures"].pop("err_2pt") for v in ("schematic", "extracted")],
     "fe.err_2pt_x: not run but not on the unmet list"),
    (lambda d: d["schematic"]["vr1_check"].update({"vr1": 0.0121, "pass": False}), "schematic V_R1 0.0121 V outside"),
    (lambda d: d["faults"]["r1_short"].update({"caught": False}), "planted fault r1_short not caught by lvs"),
    (lambda d: d["faults"]["pair_ratio_1to1"].update({"caught": False}), "planted fault pair_ratio_1to1 not caught"),
    (lambda d: d["faults"].pop("net_open"), "planted faults not run: net_open"),
    (lambda d: d["drc"].update({"passed": False, "count": 1, "rules": {"V1.b": 1}}), "DRC not clean"),
    (lambda d: d["lvs"].update({"match": False, "mismatches": ["net x"]}), "LVS does not match"),
    (lambda d: d["guard_ring"].update({"ok": False, "reason": "two holes"}), "guard ring: two holes"),
    (lambda d: d.pop("extracted"), "no extracted re-simulation"),
])
def test_check_fails_on_each_gate(proj, edit, words):
    _edit_results(proj, edit)
    p = _check(proj)
    assert p.returncode == 1, p.stdout + p.stderr
    assert words in p.stderr, p.stderr
    assert "Traceback" not in p.stderr


def test_a_stretch_row_is_listed_while_it_misses_and_taken_off_once_met(proj):
    _edit_results(proj, lambda d: d["schematic"]["figures"].__setitem__("err_1pt", 50.0))
    assert _check(proj).returncode == 0          # listed: gates nothing before a release
    for view in ("schematic", "extracted"):
        _edit_results(proj, lambda d: d[view]["figures"].__setitem__("err_1pt", 2.0))
    p = _check(proj)
    assert p.returncode == 1 and "fe.err_1pt_x: built and met now; take it off the unmet list" in p.stderr


def test_check_runs_the_unmet_list_gate(proj):
    """A listed item that is met, and a binding miss that is listed, both through the entry point."""
    listed = proj / "UNMET.yaml"
    data = yaml.safe_load(listed.read_text())
    data["items"].append({"id": "fe.idd", "why": "planted"})
    listed.write_text(yaml.safe_dump(data))
    p = _check(proj)
    assert p.returncode == 1 and "fe.idd: built and met now; take it off the unmet list" in p.stderr
    _edit_results(proj, lambda d: d["schematic"]["figures"].__setitem__("idd", 5e-6))
    assert _check(proj).returncode == 0          # the miss is on the list: allowed before a release


def _front_end_only(proj, err_1pt_attempts: int) -> None:
    """The project cut down to the front-end: a register of its items alone, and an unmet list that
    holds only the one-point row, out of reach with `err_1pt_attempts` attempts recorded."""
    for b in ("dsm1", "otp16", "tsense"):
        shutil.rmtree(proj / "blocks" / b, ignore_errors=True)
    reg = yaml.safe_load((proj / "requirements.yaml").read_text())
    reg["blocks"] = ["tsense_fe"]
    # the front-end's own items (the reading's rows are the sensor's, which this copy lacks)
    reg["items"] = [i for i in reg["items"] if (i["id"].startswith("fe.") and "tsense." not in str(i["proof"]))
                    or i["id"] in ("fault.pair_ratio", "fault.r1_short", "fault.net_open")]
    (proj / "requirements.yaml").write_text(yaml.safe_dump(reg, sort_keys=False))
    att = [{"commit": f"c{k}", "figure": 7.6, "tried": "t"} for k in range(err_1pt_attempts)]
    (proj / "UNMET.yaml").write_text(yaml.safe_dump({"released": None, "items": [
        {"id": "fe.err_1pt_x", "why": "w", "out_of_reach": {"analysis": "a", "attempts": att}}]}))


def test_release_refused_with_two_attempts_accepted_with_three(proj):
    _front_end_only(proj, 2)
    assert _check(proj).returncode == 0, _check(proj).stderr
    p = _check(proj, "release", "0.1")
    assert p.returncode == 2 and "not rows shown out of reach" in p.stderr
    _front_end_only(proj, 3)
    p = _check(proj, "release", "0.1")
    assert p.returncode == 0, p.stderr
    assert yaml.safe_load((proj / "UNMET.yaml").read_text())["released"] == "0.1"


def test_release_refused_while_the_register_has_an_unbuilt_item(proj):
    p = _check(proj, "release", "0.1")
    assert p.returncode == 2 and "no release while the unmet list holds" in p.stderr and "dsm1.cmim" in p.stderr


def test_after_release_a_binding_miss_fails(proj):
    _front_end_only(proj, 3)
    assert _check(proj, "release", "0.1").returncode == 0
    assert _check(proj).returncode == 0          # the out-of-reach row stays listed and printed
    _edit_results(proj, lambda d: d["schematic"]["figures"].__setitem__("supply_shift", 0.51))
    p = _check(proj)
    assert p.returncode == 1 and "fe.supply_shift_x: failing, 0.51 degC against max 0.5" in p.stderr
    assert "after release 0.1" in p.stderr


def test_release_refused_while_a_gate_fails(proj):
    _front_end_only(proj, 3)
    _edit_results(proj, lambda d: d["lvs"].update({"match": False, "mismatches": ["x"]}))
    p = _check(proj, "release", "0.1")
    assert p.returncode == 2 and "no release" in p.stderr and "fe.layout failing" in p.stderr
    assert yaml.safe_load((proj / "UNMET.yaml").read_text())["released"] is None


# ---- the mode default is the same on the command line and in make ----

def test_mode_default_agrees_with_make():
    import re
    from avocet import cli
    make = re.search(r"^MODE \?= (\w+)$", (REPO / "Makefile").read_text(), re.M).group(1)
    assert make == cli.DEFAULT_MODE
    for step in ("sim", "signoff", "pex"):
        assert cli._parser().parse_args([step]).mode == make


def test_help_explains_kit_mode_blocks_and_jobs():
    from avocet import cli
    text = cli._parser().format_help()
    sub = subprocess.run([str(AVOCET), "sim", "-h"], capture_output=True, text=True).stdout
    for t in (text, sub):
        for word in ("--kit", "ihp-sg13g2", "--mode", "full", "ci", "blocks", "AVOCET_JOBS"):
            assert word in t, word


# ---- the datasheet says which run it comes from ----

@pytest.mark.parametrize("mode", ["ci", "full"])
def test_datasheet_is_labelled_by_its_results(tmp_path, monkeypatch, mode):
    from sandbox import use_sandbox
    from avocet import cli
    root = make_sandbox(tmp_path / "proj", mode=mode)
    use_sandbox(monkeypatch, root)
    signed = root / "blocks" / "tsense_fe" / "datasheet.md"
    old = signed.read_bytes()
    assert cli.main(["datasheet", "tsense_fe"]) == 0
    out = signed if mode == "full" else root / "build" / "tsense_fe" / "datasheet.md"
    text = out.read_text()
    assert f"sign-off run ({mode})" in text
    if mode == "ci":
        assert "(full)" not in text and signed.read_bytes() == old   # the signed datasheet is kept


def test_datasheet_of_mixed_runs_is_not_full(tmp_path, monkeypatch):
    """A full sign-off with a later CI re-simulation merged in is no longer a full result."""
    from avocet.datasheet import results_mode
    assert results_mode({"mode": "full", "schematic": {"mode": "ci"}}) == "ci"
    assert results_mode({"mode": "full", "schematic": {"mode": "full"}}) == "full"
    assert results_mode({"schematic": {}}) == "unknown"
