"""`avocet signoff BLOCK` ends with that block's own verdict and exits on it alone: problems of
blocks it did not sign off are shown as not judged, and never fail it. The sign-off itself is
replaced by a no-op: the sandbox holds every block's fixture results, so no simulation runs."""
from __future__ import annotations

import json

import pytest

from avocet import cli, steps

from sandbox import make_sandbox, use_sandbox


@pytest.fixture
def proj(tmp_path, monkeypatch):
    root = make_sandbox(tmp_path / "proj")
    use_sandbox(monkeypatch, root)
    monkeypatch.setattr(steps, "signoff", lambda *a, **k: None)
    return root


def _edit(root, block, fn) -> None:
    p = root / "build" / block / "results.json"
    data = json.loads(p.read_text())
    fn(data)
    p.write_text(json.dumps(data))


def _signoff(capsys, *argv):
    code = cli.main(["signoff", *argv, "--mode", "ci"])
    out, err = capsys.readouterr()
    verdict = out[out.index("== verdict of this sign-off =="):]
    return code, verdict, err


def test_a_block_signed_off_and_met_passes_on_its_own_verdict(proj, capsys):
    code, verdict, err = _signoff(capsys, "tsense_fe")
    assert code == 0, verdict + err
    assert "tsense_fe: SIGNED OFF (full): every row met or on the unmet list" in verdict
    # the stretch row that misses is on the unmet list, and said so
    assert "not met: err_1pt " in verdict and "(on the unmet list)" in verdict
    assert ("not judged by this command (not signed off here; `avocet check` judges every block): "
            "dsm1, otp16") in verdict
    assert "GATE:" not in err and "Traceback" not in err


def test_a_failing_row_fails_its_block_and_is_named(proj, capsys):
    _edit(proj, "tsense_fe", lambda d: d["schematic"]["figures"].__setitem__("idd", 4.01e-6))
    code, verdict, err = _signoff(capsys, "tsense_fe")
    assert code == 1, verdict + err
    assert "not met: idd 4.01e-06 A against max 4e-06" in verdict
    assert "tsense_fe: problem: fe.idd: failing, 4.01e-06 A against max 4e-06 but not on the unmet list" in verdict
    assert "tsense_fe: NOT SIGNED OFF: 1 problem(s) of its own" in verdict
    assert "GATE: fe.idd: failing" in err


def test_another_block_failing_does_not_fail_this_one(proj, capsys):
    _edit(proj, "dsm1", lambda d: d["faults"]["groups_swapped"].update({"caught": False}))
    code, verdict, err = _signoff(capsys, "tsense_fe")
    assert code == 0, verdict + err
    assert "tsense_fe: SIGNED OFF" in verdict
    assert "dsm1, otp16" in verdict
    assert "  not judged: dsm1: planted fault groups_swapped not caught" in verdict
    assert "GATE:" not in err
    # the block's own command does fail on it
    code, verdict, err = _signoff(capsys, "dsm1")
    assert code == 1, verdict
    assert "dsm1: problem: dsm1: planted fault groups_swapped not caught" in verdict
    assert "GATE: dsm1: planted fault groups_swapped not caught" in err
