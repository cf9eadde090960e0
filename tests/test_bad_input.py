"""Bad input gives one clear error naming the file (and line) and keeps what was already written."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from avocet import ngspice, project
from avocet.errors import AvocetError
from avocet.kits import get_kit
from avocet.netlist import netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return get_kit("ihp-sg13g2")


def test_unknown_kit_is_nokit():
    with pytest.raises(AvocetError, match="nokit: unknown kit 'sky99'"):
        get_kit("sky99")


def test_kit_not_installed_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AvocetError, match="nokit: kit 'ihp-sg13g2' is not installed"):
        get_kit("ihp-sg13g2")


def test_unknown_corner(kit):
    with pytest.raises(AvocetError, match="unknown corner 'tx'"):
        kit.corner("tx")


def test_unknown_block():
    with pytest.raises(AvocetError, match="unknown block 'nope'"):
        project.block("nope")


@pytest.mark.parametrize("case,msg,line", [
    ("missing_symbol", "symbol not found: sg13g2_pr/no_such_device.sym", 13),
    ("duplicate_name", "duplicate instance name 'M1'", 13),
    ("unlabelled_net", "unlabelled net 'net1' on XM1", 8),
])
def test_broken_schematic(kit, tmp_path, case, msg, line):
    sch = CASES / f"{case}.sch"
    with pytest.raises(AvocetError) as e:
        netlist(kit, sch, tmp_path)
    assert msg in str(e.value)
    assert f"{sch}:{line}:" in str(e.value)


def test_missing_schematic(kit, tmp_path):
    with pytest.raises(AvocetError, match="schematic not found"):
        netlist(kit, tmp_path / "none.sch", tmp_path)


def _job(tmp_path, case, name=None):
    d = tmp_path / (name or case)
    d.mkdir()
    shutil.copy(CASES / "ngspice" / f"{case}.sp", d / f"{case}.sp")
    return ngspice.Job(name or case, d / f"{case}.sp")


@pytest.mark.parametrize("case,msg", [
    ("missing_model", "missing model file /nonexistent/cornerMOSlv.lib"),
    ("singular", "did not converge: singular matrix"),
    ("timestep", "did not converge: timestep too small"),
])
def test_failed_run_names_deck_and_cause(kit, tmp_path, case, msg):
    with pytest.raises(AvocetError) as e:
        ngspice.run(kit, _job(tmp_path, case))
    assert msg in str(e.value) and f"{case}.sp" in str(e.value)


def test_failed_run_keeps_the_other_results(kit, tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    (good / "good.sp").write_text("* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n"
                                  "wrdata good.txt v(a)\n.endc\n.end\n")
    jobs = [ngspice.Job("good", good / "good.sp", ["good.txt"]), _job(tmp_path, "singular")]
    with pytest.raises(AvocetError, match="singular"):
        ngspice.run_many(kit, jobs, workers=2)
    assert (good / "good.txt").is_file()


def test_results_file_keeps_earlier_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    b.save("schematic", {"figures": {"idd": 1e-6}})
    b.save("drc", {"count": 0})
    assert b.results()["schematic"]["figures"]["idd"] == 1e-6
