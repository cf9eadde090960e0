"""Each committed datasheet says what the results it was rendered from say, figure for figure.

A full sign-off publishes blocks/<block>/datasheet.md with the results it was rendered from in
tests/cases/datasheets/<block>.json; the first test renders every committed datasheet's text again
from those and compares. The others plant faults in a datasheet and in its fixture, which the check
must catch, on datasheets rendered here: from otp16's committed datasheet results and from the
tsense_fe results and tables the sandbox tests use (tests/cases/results).
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from avocet import datasheetcheck as dc
from avocet import project, runinfo
from avocet.datasheet import run_label, run_lines, write
from avocet.errors import AvocetError
from sandbox import GOOD_RESULTS, GOOD_TABLES, REPO, make_sandbox, use_sandbox

SIGNED = sorted(p.parent.name for p in (REPO / "blocks").glob("*/datasheet.md"))


# ---- every committed datasheet against its fixture ----

@pytest.mark.parametrize("name", SIGNED)
def test_committed_datasheet_matches_the_results_it_was_rendered_from(name, kit):
    b = project.Block(name, REPO / "blocks" / name)
    c = dc.check(b, kit, fixture=REPO / dc.FIXTURES / f"{name}.json")
    assert c.ok, "\n".join(c.lines())
    assert c.matched > 0


# ---- planted faults, on datasheets rendered here ----

SOURCES = {
    # otp16's section reads no table: its committed results alone render it
    "otp16 from tests/cases/datasheets": ("otp16", REPO / dc.FIXTURES / "otp16.json", None),
    "tsense_fe from tests/cases/results": ("tsense_fe", GOOD_RESULTS, GOOD_TABLES),
}


@pytest.fixture(scope="module", params=sorted(SOURCES))
def published(request, tmp_path_factory, kit, monkeypatch_module):
    """A datasheet rendered as publish() renders it (plots drawn from the tables), and its fixture
    (the results alone), in a scratch folder."""
    name, results_path, tables = SOURCES[request.param]
    root = tmp_path_factory.mktemp(name)
    b = project.Block(name, REPO / "blocks" / name)
    results = json.loads(results_path.read_text())
    out = root / "published" / "datasheet.md"
    out.parent.mkdir()
    # the sign-off's tables where publish() finds them: <build>/<block>/
    build = root / "build"
    (build / name).mkdir(parents=True)
    for f in sorted(tables.glob("*.csv")) if tables else ():
        shutil.copy(f, build / name / f.name)
    monkeypatch_module.setenv("AVOCET_BUILD", str(build))
    write(b.spec, kit, results, out, block=b)
    monkeypatch_module.undo()
    shutil.copyfile(results_path, root / "fixture.json")
    return dict(block=b, datasheet=out, fixture=root / "fixture.json", root=root)


@pytest.fixture(scope="module")
def monkeypatch_module():
    mp = pytest.MonkeyPatch()
    yield mp
    mp.undo()


def _copy_fixture(published, tmp_path) -> Path:
    dst = tmp_path / "fixture.json"
    shutil.copyfile(published["fixture"], dst)
    return dst


def test_a_datasheet_rendered_from_its_fixture_matches(published, kit):
    c = dc.check(published["block"], kit, published["datasheet"], published["fixture"])
    assert c.ok, "\n".join(c.lines())
    assert c.matched > 100
    run = run_label(json.loads(published["fixture"].read_text()).get("run"))
    assert c.lines() == [f"{published['block'].name}: {c.matched} figures match the results of run <{run}>"]


def _first_figure_row(lines: list[str]) -> tuple[int, str]:
    """(index, figure) of the first specification row whose schematic figure has a digit after the point."""
    for i, line in enumerate(lines):
        cells = [c.strip() for c in line.split("|")]
        if len(cells) > 8 and re.fullmatch(r"-?\d+\.\d+(e[-+]\d+)?", cells[7]):
            return i, cells[7]
    raise AssertionError("no specification row with a figure")


def test_a_figure_changed_in_its_last_digit_fails_naming_the_line(published, kit, tmp_path):
    lines = published["datasheet"].read_text().splitlines(keepends=True)
    i, fig = _first_figure_row(lines)
    mant, _, exp = fig.partition("e")
    changed = mant[:-1] + str((int(mant[-1]) + 1) % 10) + (f"e{exp}" if exp else "")
    lines[i] = lines[i].replace(f"| {fig} |", f"| {changed} |", 1)
    edited = tmp_path / "datasheet.md"
    edited.write_text("".join(lines))
    c = dc.check(published["block"], kit, edited, published["fixture"])
    assert not c.ok
    assert c.diffs == [c.diffs[0]] and c.diffs[0].startswith(f"{edited}:{i + 1}: printed {changed}, "
                                                             f"the results give {fig} ")
    assert c.lines()[0].startswith(f"{published['block'].name}: 1 difference(s) from the results of run")


def test_a_removed_row_fails_naming_where_it_is_missing(published, kit, tmp_path):
    lines = published["datasheet"].read_text().splitlines(keepends=True)
    i, _ = _first_figure_row(lines)
    row = lines.pop(i + 1)      # the row after it: any table row will do
    assert row.startswith("| ")
    edited = tmp_path / "datasheet.md"
    edited.write_text("".join(lines))
    c = dc.check(published["block"], kit, edited, published["fixture"])
    assert len(c.diffs) == 1
    assert c.diffs[0].startswith(f"{edited}:{i + 1}: after this line, missing \"{row.strip()[:40]}")


def test_a_changed_word_fails_too(published, kit, tmp_path):
    text = published["datasheet"].read_text()
    edited = tmp_path / "datasheet.md"
    edited.write_text(text.replace("| pass |", "| PASS |", 1))
    c = dc.check(published["block"], kit, edited, published["fixture"])
    assert len(c.diffs) == 1 and "PASS" in c.diffs[0] and "the results give" in c.diffs[0]


def test_missing_results_is_an_error_naming_the_file(published, kit, tmp_path):
    with pytest.raises(AvocetError, match="no datasheet fixture") as exc:
        dc.check(published["block"], kit, published["datasheet"], tmp_path / "none.json")
    assert exc.value.path == str(tmp_path / "none.json")


def test_invalid_json_is_an_error_naming_the_file_and_line(published, kit, tmp_path):
    fx = _copy_fixture(published, tmp_path)
    text = fx.read_text()
    fx.write_text(text[:len(text) // 2])     # cut short
    with pytest.raises(AvocetError, match="not valid JSON") as exc:
        dc.check(published["block"], kit, published["datasheet"], fx)
    assert exc.value.path == str(fx) and exc.value.line > 1


def test_results_without_a_view_never_pass(published, kit, tmp_path):
    """The schematic view removed: an error naming the fixture, or differences; never a pass."""
    fx = _copy_fixture(published, tmp_path)
    data = json.loads(fx.read_text())
    del data["schematic"]
    fx.write_text(json.dumps(data))
    try:
        c = dc.check(published["block"], kit, published["datasheet"], fx)
    except AvocetError as e:
        assert e.path == str(fx)
    else:
        assert not c.ok and len(c.diffs) > 3, c.diffs


def test_edited_results_fail_the_check(published, kit, tmp_path):
    """Results that still render but are not those the datasheet was rendered from."""
    fx = _copy_fixture(published, tmp_path)
    data = json.loads(fx.read_text())
    data["mode"] = "ci"
    for v in ("schematic", "extracted"):
        if v in data:
            data[v]["mode"] = "ci"
    fx.write_text(json.dumps(data, indent=1))
    c = dc.check(published["block"], kit, published["datasheet"], fx)
    assert not c.ok and any("(ci)" in d for d in c.diffs), c.diffs


def _digest(folder: Path) -> dict:
    return {p.name: (hashlib.sha256(p.read_bytes()).hexdigest(), p.stat().st_mtime_ns)
            for p in sorted(folder.glob("*")) if p.suffix in (".png", ".md")}


def test_rendering_a_fixture_leaves_the_blocks_pictures_and_datasheet_alone(published, kit):
    b = published["block"]
    before = _digest(b.dir)
    c = dc.check(b, kit, published["datasheet"], published["fixture"])
    assert c.ok
    assert _digest(b.dir) == before
    with pytest.raises(AvocetError, match="scratch folder"):
        dc.render_fixture(b, kit, published["fixture"], b.dir)
    assert _digest(b.dir) == before


# ---- the comparison itself ----

def test_compare_counts_figures_and_ignores_digits_inside_names():
    printed = "otp16 on sg13g2: M1.a 2 violations, -20..80 C, 1e-08 A\n"
    assert dc.NUMBER.findall(printed) == ["2", "-20", "80", "1e-08"]
    assert dc.compare(printed, printed, "d.md") == (4, [])


def test_compare_names_a_figure_with_more_digits():
    matched, diffs = dc.compare("| a | 1.25 |\n", "| a | 1.250 |\n", "d.md")
    assert diffs == ['d.md:1: printed 1.25, the results give 1.250 (in "| a | 1.25 |")']


# ---- the run a datasheet names ----

def test_datasheet_names_its_run(kit):
    run = runinfo.identity("full", kit)
    lines = run_lines({"run": run})
    assert lines[0].startswith("Run: full sign-off, commit ")
    assert run["date"][:10] in lines[0] and "UTC" in lines[0]
    if run["commit"] != "unknown":
        assert run["commit"][:7] in lines[0]
        assert ("with uncommitted changes" in lines[0]) == bool(run["uncommitted"])
    assert lines[1].startswith(f"Kit: ihp-sg13g2 {run['kit_version']}")
    for tool in ("ngspice", "KLayout", "xschem", "Magic", "Netgen"):
        assert f"{tool} {run['tools'][tool]}" in lines[2]
    assert run_lines({"mode": "full"})[0].startswith("Run: run not recorded")


def test_uncommitted_changes_are_said():
    run = {"mode": "ci", "commit": "0123456789abcdef", "uncommitted": ["a.py", "b.py"],
           "date": "2025-01-31T12:00:00Z", "kit": "ihp-sg13g2", "kit_version": "v1", "tools": {"ngspice": "45"}}
    assert run_lines({"run": run})[0] == ("Run: ci sign-off, commit 0123456 with uncommitted changes "
                                          "(2 tracked files), 2025-01-31 12:00:00 UTC")
    run["uncommitted"] = []
    assert run_lines({"run": run})[0] == "Run: ci sign-off, commit 0123456, 2025-01-31 12:00:00 UTC"


def test_identity_without_git_or_tools_says_unknown_and_not_found(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("AVOCET_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    runinfo.tool_versions.cache_clear()
    try:
        run = runinfo.identity("ci", kit)
    finally:
        runinfo.tool_versions.cache_clear()
    assert run["commit"] == "unknown" and run["commit_note"] == "git not found" and run["uncommitted"] is None
    assert set(run["tools"].values()) - {run["tools"]["KLayout Python package"]} == {"not found"}
    assert "commit unknown (git not found)" in run_lines({"run": run})[0]


def test_identity_outside_a_repository_says_why(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("AVOCET_ROOT", str(tmp_path))
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    run = runinfo.identity("ci", kit)
    assert run["commit"] == "unknown" and "not a git repository" in run["commit_note"]


def test_kit_version_is_read_from_the_kit(kit):
    v = runinfo.kit_version(kit)
    assert v["kit_version"] and v["kit_version_from"]
    assert v["kit_version"] != "not stated", v


def test_start_run_keeps_the_run_in_the_partial_results(tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.Block("otp16", REPO / "blocks" / "otp16")
    run = {"mode": "full", "commit": "unknown"}
    b.start_run("full", run)
    assert json.loads((tmp_path / "otp16" / "results.partial.json").read_text()) == {"mode": "full", "run": run}
    b.start_run("ci")
    assert json.loads((tmp_path / "otp16" / "results.partial.json").read_text()) == {"mode": "ci"}


# ---- publish writes the fixture, and the command line checks it ----

def test_publish_writes_a_fixture_the_check_passes(tmp_path, monkeypatch, capsys):
    from avocet import cli
    root = make_sandbox(tmp_path / "proj", mode="full")
    use_sandbox(monkeypatch, root)
    assert cli.main(["datasheet", "tsense_fe"]) == 0
    fx = root / "tests" / "cases" / "datasheets" / "tsense_fe.json"
    assert json.loads(fx.read_text()) == json.loads((root / "build" / "tsense_fe" / "results.json").read_text())
    capsys.readouterr()
    assert cli.main(["datasheet-check", "tsense_fe"]) == 0
    out = capsys.readouterr().out
    # the run the sandbox's results name (the committed fixture's: tests/cases/results/)
    from avocet.datasheet import run_label
    label = run_label(json.loads(fx.read_text()).get("run"))
    assert re.fullmatch(rf"tsense_fe: \d+ figures match the results of run <{re.escape(label)}>\n", out), out
    ds = root / "blocks" / "tsense_fe" / "datasheet.md"
    ds.write_text(ds.read_text().replace("| pass |", "| fail |", 1))
    assert cli.main(["datasheet-check", "tsense_fe"]) == 1
    out = capsys.readouterr().out
    assert "1 difference(s)" in out and "blocks/tsense_fe/datasheet.md:" in out
    fx.unlink()
    assert cli.main(["datasheet-check", "tsense_fe"]) == 2
    assert "no datasheet fixture" in capsys.readouterr().err


def test_a_step_saved_outside_a_sign_off_drops_the_run(tmp_path, monkeypatch):
    """Results a step changed after the sign-off no longer all come from the run they named."""
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path))
    b = project.Block("otp16", REPO / "blocks" / "otp16")
    b.start_run("full", {"mode": "full", "commit": "abc"})
    b.save("drc", {"passed": True})
    b.finish_run()
    assert b.results()["run"] == {"mode": "full", "commit": "abc"}
    b.save("drc", {"passed": False})
    assert "run" not in b.results()
    assert run_lines(b.results())[0].startswith("Run: run not recorded")
