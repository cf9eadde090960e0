"""Bad input gives one clear error naming the file (and line) and the cause, never a traceback,
and what was already written survives. The table of cases is tests/cases/bad_input.yaml."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import yaml

from avocet import cli, ngspice, project
from avocet.errors import AvocetError
from avocet.kits import get_kit
from avocet.netlist import netlist
from avocet.rawdata import read_raw

from sandbox import REPO, assert_unchanged, make_sandbox, snapshot, use_sandbox

CASES = Path(__file__).parent / "cases"
TABLE = yaml.safe_load((CASES / "bad_input.yaml").read_text())


@pytest.fixture(scope="module")
def kit():
    return get_kit("ihp-sg13g2")


def run_cli(capsys, argv) -> tuple[int, str, list[str]]:
    code = cli.main(list(argv))
    err = capsys.readouterr().err
    errors = [l for l in err.splitlines() if l.startswith("avocet: ")]
    return code, err, errors


def _apply(root: Path, case: dict) -> None:
    p = root / case["file"]
    if "replace" in case:
        old, new = case["replace"]
        text = p.read_text()
        assert text.count(old) == 1, f"{case['id']}: edit target found {text.count(old)} times in {p}"
        p.write_text(text.replace(old, new))
    elif "write" in case:
        p.write_text(case["write"])
    elif case.get("delete"):
        p.unlink()
    elif case.get("mkdir"):
        p.mkdir(parents=True)
    elif "truncate" in case:
        data = p.read_bytes()
        p.write_bytes(data[:int(len(data) * case["truncate"])])


def _expected_line(root: Path, case: dict):
    if "at" in case or "at_last" in case:
        needle = case.get("at") or case.get("at_last")
        hits = [i for i, l in enumerate((root / case["file"]).read_text().splitlines(), 1) if needle in l]
        assert hits, f"{case['id']}: '{needle}' not in the edited file"
        return hits[-1] if "at_last" in case else hits[0]
    return case["line"]


@pytest.mark.parametrize("case", TABLE, ids=[c["id"] for c in TABLE])
def test_bad_input_case(case, tmp_path, monkeypatch, capsys):
    root = make_sandbox(tmp_path / "proj")
    use_sandbox(monkeypatch, root)
    _apply(root, case)
    before = snapshot(root)
    paths = set(root.rglob("*"))
    code, err, errors = run_cli(capsys, case["argv"])
    assert "Traceback" not in err
    assert code == 2, err
    assert len(errors) == 1 and err.rstrip().splitlines()[-1] == errors[0], err
    msg = errors[0]
    named = root / case.get("errfile", case["file"])
    line = _expected_line(root, case)
    prefix = f"avocet: error: {named}"
    if line == "any":
        assert msg.startswith(prefix + ":") and msg[len(prefix) + 1:].split(":")[0].isdigit(), msg
    elif line is None:
        assert msg.startswith(prefix + ": "), msg
    else:
        assert msg.startswith(f"{prefix}:{line}: "), msg
    assert case["cause"] in msg, msg
    assert_unchanged(root, before)
    if not case.get("after_work"):
        made = sorted(str(p.relative_to(root)) for p in set(root.rglob("*")) - paths)
        assert made == [], f"work started before the bad input was refused: {made}"


def test_the_table_holds_thirty_cases_or_more():
    assert len(TABLE) >= 30
    assert len({c["id"] for c in TABLE}) == len(TABLE)


# ---- errors without a file: the cause is named, nothing is lost ----

@pytest.mark.parametrize("jobs", ["two", "-3", "0", "2.5"])
def test_avocet_jobs_must_be_a_count(jobs, tmp_path, monkeypatch, capsys):
    root = make_sandbox(tmp_path / "proj")
    use_sandbox(monkeypatch, root)
    monkeypatch.setenv("AVOCET_JOBS", jobs)
    before = snapshot(root)
    code, err, errors = run_cli(capsys, ["sim", "tsense_fe", "--mode", "ci"])
    assert code == 2 and "Traceback" not in err
    assert errors == [f"avocet: error: AVOCET_JOBS must be a whole number of parallel runs >= 1, not '{jobs}'"]
    assert_unchanged(root, before)
    assert not (root / "build" / "tsense_fe" / "netlist").exists()  # refused before any work


def test_make_pdk_nokit_is_refused(tmp_path):
    """make's PDK reaches avocet as --kit: a wrong kit is never run under the spec's name."""
    root = make_sandbox(tmp_path / "proj")
    env = dict(os.environ, AVOCET_ROOT=str(root), AVOCET_BUILD=str(root / "build"))
    before = snapshot(root)
    p = subprocess.run(["make", "-s", "-C", str(REPO), "sim", "PDK=nokit", "BLOCKS=tsense_fe", "MODE=ci"],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0
    spec = root / "blocks" / "tsense_fe" / "spec.yaml"
    assert f"avocet: error: {spec}:4: nokit: unknown kit 'nokit' given by --kit / PDK" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr
    assert_unchanged(root, before)


def test_unknown_kit_is_nokit():
    with pytest.raises(AvocetError, match="nokit: unknown kit 'nokit'"):
        get_kit("nokit")


def test_kit_not_installed_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AvocetError, match="nokit: kit 'ihp-sg13g2' is not installed"):
        get_kit("ihp-sg13g2")


def test_unknown_corner(kit):
    with pytest.raises(AvocetError, match="unknown corner 'tx'"):
        kit.corner("tx")


# ---- a folder that cannot be written: read-only, or full ----

def _mount_tmpfs(where: Path, size: str) -> bool:
    where.mkdir(parents=True, exist_ok=True)
    return subprocess.run(["mount", "-t", "tmpfs", "-o", f"size={size}", "tmpfs", str(where)],
                          capture_output=True).returncode == 0


@pytest.fixture
def small_fs(tmp_path):
    """A tmpfs of 2 MiB at tmp_path/fs (unmounted after); the tests run as root, as CI does. It holds
    the sandbox's build folder (four blocks' previous results, about 1.1 MB) before a test fills it."""
    where = tmp_path / "fs"
    assert _mount_tmpfs(where, "2m"), "cannot mount a tmpfs (the tests need root, as CI has)"
    yield where
    subprocess.run(["umount", "-l", str(where)], capture_output=True)


def fill(fs: Path) -> None:
    """Fill a file system to the last byte (unbuffered, so closing the file cannot fail)."""
    with open(fs / "filler", "wb", buffering=0) as fh:
        try:
            while True:
                fh.write(b"\0" * 4096)
        except OSError:
            pass


def test_read_only_build_folder_is_named(tmp_path, small_fs, monkeypatch, capsys):
    root = make_sandbox(tmp_path / "proj")
    shutil.copytree(root / "build", small_fs / "build")
    use_sandbox(monkeypatch, root)
    monkeypatch.setenv("AVOCET_BUILD", str(small_fs / "build"))
    before = snapshot(small_fs)
    assert subprocess.run(["mount", "-o", "remount,ro", str(small_fs)]).returncode == 0
    code, err, errors = run_cli(capsys, ["layout", "tsense_fe"])
    assert code == 2 and "Traceback" not in err
    assert len(errors) == 1 and "Read-only file system" in errors[0], err
    assert str(small_fs / "build" / "tsense_fe") in errors[0]
    assert_unchanged(small_fs, before)


def test_full_disk_keeps_the_old_file_and_names_the_new(tmp_path, small_fs, monkeypatch, capsys):
    root = make_sandbox(tmp_path / "proj", mode="ci")   # CI results: the datasheet goes to build/
    shutil.copytree(root / "build", small_fs / "build")
    use_sandbox(monkeypatch, root)
    monkeypatch.setenv("AVOCET_BUILD", str(small_fs / "build"))
    fill(small_fs)
    before = snapshot(small_fs)
    code, err, errors = run_cli(capsys, ["datasheet", "tsense_fe"])
    assert code == 2 and "Traceback" not in err
    assert len(errors) == 1 and "No space left on device" in errors[0], err
    assert str(small_fs / "build" / "tsense_fe") in errors[0]
    assert_unchanged(small_fs, before)


def test_save_on_a_full_disk_keeps_the_previous_results(tmp_path, small_fs, monkeypatch):
    monkeypatch.setenv("AVOCET_BUILD", str(small_fs))
    b = project.block("tsense_fe")
    b.save("drc", {"count": 0, "passed": True})
    old = b.results_path.read_bytes()
    fill(small_fs)
    with pytest.raises(AvocetError) as e:
        b.save("lvs", {"match": True, "mismatches": ["x" * 8192]})
    assert str(b.results_path) in str(e.value) and "No space left" in str(e.value)
    assert b.results_path.read_bytes() == old


# ---- schematics and ngspice runs ----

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
    (good / "good.sp").write_text("* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\n"
                                  "wrdata good.txt v(a)\n.endc\n.end\n")
    jobs = [ngspice.Job("good", good / "good.sp", ["good.txt"]), _job(tmp_path, "singular")]
    with pytest.raises(AvocetError, match="singular"):
        ngspice.run_many(kit, jobs, workers=2)
    assert (good / "good.txt").is_file()


@pytest.fixture(scope="module")
def good_raw(kit, tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    (d / "t.sp").write_text("* dc\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\ndc V1 0 1 0.01\n"
                            "write t.raw v(a) i(V1)\n.endc\n.end\n")
    ngspice.run(kit, ngspice.Job("t", d / "t.sp", ["t.raw"]))
    return d / "t.raw"


def test_good_raw_reads(good_raw):
    r = read_raw(good_raw)
    assert r["v(a)"].size == 101 and np.all(np.isfinite(r["v(a)"]))


@pytest.mark.parametrize("damage,cause", [
    ("cut_data", "cut short"),
    ("header_only", "holds no traces"),
    ("garbled", "garbled: trace"),
    ("junk", "unreadable waveform file"),
])
def test_damaged_raw_is_one_error_naming_the_file(good_raw, tmp_path, damage, cause):
    data = good_raw.read_bytes()
    start = data.index(b"Binary:\n") + 8
    bad = {"cut_data": data[:-300], "header_only": data[:start - 8],
           "garbled": data[:start] + b"\xff" * 64 + data[start + 64:],
           "junk": bytes(range(256)) * 2}[damage]
    p = tmp_path / f"{damage}.raw"
    p.write_bytes(bad)
    with pytest.raises(AvocetError) as e:
        read_raw(p)
    assert str(p) in str(e.value) and cause in str(e.value)


def test_nan_figure_is_never_saved(tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    b.save("schematic", {"figures": {"idd": 1e-6}})
    old = b.results_path.read_bytes()
    with pytest.raises(AvocetError, match="figure 'idd' of the extracted results is NaN"):
        b.save("extracted", {"figures": {"idd": float("nan")}})
    with pytest.raises(AvocetError, match="figure 'area' of the figures results is NaN"):
        b.save("figures", {"area": np.float64("nan")})
    assert b.results_path.read_bytes() == old


def test_results_file_keeps_earlier_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.block("tsense_fe")
    b.save("schematic", {"figures": {"idd": 1e-6}})
    b.save("drc", {"count": 0})
    assert b.results()["schematic"]["figures"]["idd"] == 1e-6


def test_tests_run_in_their_own_build_folder():
    """`make test` leaves the user's build/<block>/results.json alone."""
    assert project.build_root() == REPO / "build-test"
    assert project.build_root() != project.root() / "build"


def test_failed_signoff_leaves_the_previous_results(tmp_path, monkeypatch, capsys):
    """A sign-off that fails half-way (here its layout script, after the benches ran) leaves
    results.json and the datasheet as they were; its partial results stay apart."""
    root = make_sandbox(tmp_path / "proj")
    use_sandbox(monkeypatch, root)
    lay = root / "blocks" / "tsense_fe" / "layout.py"
    lay.write_text(lay.read_text().replace("    b.build()\n", "    b.build()\n    raise KeyError('planted')\n"))
    from avocet import steps

    def fake_simulate(kit, block, mode="ci", dut=None, view="schematic", run_dir=None):
        block.save(view, {"figures": {"idd": 1.0}, "mode": mode})   # a miss, were it kept

    monkeypatch.setattr(steps, "simulate", fake_simulate)
    before = snapshot(root)
    code, err, errors = run_cli(capsys, ["signoff", "tsense_fe", "--mode", "ci"])
    assert code == 2 and len(errors) == 1 and "layout script failed: KeyError" in errors[0], err
    assert_unchanged(root, before)
    partial = json.loads((root / "build" / "tsense_fe" / "results.partial.json").read_text())
    assert partial["mode"] == "ci" and partial["schematic"]["figures"]["idd"] == 1.0
    code, err, _ = run_cli(capsys, ["check"])
    assert code == 0, err            # the gate still reads the previous, complete sign-off
