""".ci/run, run whole on a copy of the tree whose every tool is a stand-in: what it installs from
Debian (apt-get is a stand-in that records what it is asked and 'installs' a stand-in tool),
what it says the machine must bring (the kit, Magic), the version line of each tool, and the cost
table it prints at the end however the tests end. No real tool is removed or installed."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sandbox import REPO

# what the script calls besides the tools it checks for
UTILITIES = ("bash", "cat", "mktemp", "mkdir", "dirname", "rm", "grep", "sed")
VERSIONS = {"ngspice": "******\n** ngspice-44 : Circuit level simulation program (stand-in)",
            "xschem": "XSCHEM V3.4.4 (stand-in)", "klayout": "KLayout 0.30.0 (stand-in)",
            "magic": "8.3.999 (stand-in)", "patch": "GNU patch 2.8 (stand-in)"}


def _script(path: Path, body: str) -> None:
    path.write_text(f"#!{sys.executable}\n" + body)
    path.chmod(0o755)


def _tool(bin_: Path, name: str) -> None:
    """A stand-in tool that prints its version for any argument."""
    _script(bin_ / name, f"print({VERSIONS[name]!r})\n")


@pytest.fixture
def tree(tmp_path):
    """A copy of .ci/run and UNMET.yaml with a bin folder of stand-ins, a kit folder and venvs."""
    root = tmp_path / "tree"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "run", root / ".ci" / "run")
    shutil.copy(REPO / "UNMET.yaml", root / "UNMET.yaml")
    bin_ = root / "bin"
    bin_.mkdir()
    for u in UTILITIES:
        (bin_ / u).symlink_to(shutil.which(u))
    for name in VERSIONS:
        _tool(bin_, name)
    log = tmp_path / "calls.log"
    # root's id, so the script calls apt-get itself rather than through sudo
    _script(bin_ / "id", "print(0)\n")
    # apt-get: records its arguments; `install` puts a stand-in of each package's tool on PATH
    _script(bin_ / "apt-get", f"""import sys, os
open({str(log)!r}, "a").write("apt-get " + " ".join(sys.argv[1:]) + "\\n")
if sys.argv[1] == "install":
    for pkg in [a for a in sys.argv[2:] if not a.startswith("-")]:
        versions = {VERSIONS!r}
        if pkg in versions:
            p = os.path.join({str(bin_)!r}, pkg)
            open(p, "w").write("#!{sys.executable}\\nprint(" + repr(versions[pkg]) + ")\\n")
            os.chmod(p, 0o755)
""")
    for py in ("python3", "python3.13"):
        _script(bin_ / py, "import sys\nprint('Python 3 (stand-in)') if '--version' in sys.argv else None\n")
    # make: `make test` writes the ledger the way the tool runs would, and ends as asked
    runs = [("tsense_fe/faults/r1_short", 100.0, 160.0, 50.0), ("tsense_fe/sim/tt", 100.0, 130.0, 20.0),
            ("tsense_fe/sim/ss", 110.0, 150.0, 25.0)]
    _script(bin_ / "make", f"""import sys, os, json
open({str(log)!r}, "a").write("make " + " ".join(sys.argv[1:]) + "\\n")
if "--version" in sys.argv:
    print("GNU Make 4.4.1 (stand-in)")
elif "test" in sys.argv:
    ledger = os.environ["AVOCET_COST_LEDGER"]
    os.makedirs(os.path.dirname(ledger), exist_ok=True)
    with open(ledger, "a") as fh:
        for d, start, end, user in {runs!r}:
            fh.write(json.dumps({{"tool": "ngspice", "dir": os.path.join(os.path.dirname(ledger), d),
                                  "start": start, "end": end, "user": user, "sys": 0.5}}) + "\\n")
        fh.write(json.dumps({{"tool": "klayout", "dir": {str(tmp_path / "pytest-tmp")!r},
                              "start": 120.0, "end": 121.0, "user": 1.0, "sys": 0.0}}) + "\\n")
    sys.exit(int(os.environ.get("STAND_IN_TEST_EXIT", "0")))
""")
    venv = root / ".venv" / "bin"
    venv.mkdir(parents=True)
    # avocet: `check` stands in; `cost` is the real one, on the ledger .ci/run names
    _script(venv / "avocet", f"""import sys, os
if sys.argv[1] == "check":
    print("UNMET LIST: (stand-in)")
    sys.exit(0)
if sys.argv[1] == "datasheet-check":
    print("DATASHEETS: (stand-in)")
    sys.exit(int(os.environ.get("STAND_IN_DATASHEET_EXIT", "0")))
sys.path.insert(0, {str(REPO)!r})
from avocet import cli
sys.exit(cli.main(sys.argv[1:]))
""")
    _script(venv / "python", "print('Python 3.11 (stand-in)')\n")
    pex = root / ".venv-pex" / "bin"
    pex.mkdir(parents=True)
    _script(pex / "python", "print('Python 3.13 (stand-in)')\n")
    _script(pex / "kpex", "print('kpex 0.0 (stand-in)')\n")
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    (kit / "CHANGELOG.md").write_text("# Changelog\n\n## [1.2.3] - 2024-10-14\n")
    return {"root": root, "bin": bin_, "log": log, "pdk": tmp_path / "pdk"}


def _run(tree, **env) -> tuple[int, str, list[str]]:
    base = {"PATH": str(tree["bin"]), "HOME": str(tree["root"] / "home"), "PDK_ROOT": str(tree["pdk"])}
    p = subprocess.run([str(tree["bin"] / "bash"), str(tree["root"] / ".ci" / "run")],
                       capture_output=True, text=True, env={**base, **env}, stdin=subprocess.DEVNULL)
    calls = tree["log"].read_text().splitlines() if tree["log"].is_file() else []
    return p.returncode, p.stdout + p.stderr, calls


def test_a_missing_tool_is_installed_from_debian_and_every_version_is_said(tree):
    (tree["bin"] / "ngspice").unlink()
    code, out, calls = _run(tree)
    assert code == 0, out
    apt = [c for c in calls if c.startswith("apt-get")]
    assert apt == ["apt-get update -qq", "apt-get install -y -qq ngspice"], calls
    assert "CI: apt-get install ngspice" in out
    assert f"CI: tool ngspice: {tree['bin'] / 'ngspice'} (installed from Debian's package ngspice)" in out
    for tool in ("xschem", "klayout", "magic", "make", "patch"):        # there already: not installed
        assert f"CI: tool {tool}: {tree['bin'] / tool}\n" in out, out
    for line in ("CI: version ngspice: ngspice-44 : Circuit level simulation program (stand-in)",
                 "CI: version klayout: KLayout 0.30.0 (stand-in)", "CI: version magic: 8.3.999 (stand-in)",
                 "CI: version xschem: XSCHEM V3.4.4 (stand-in)", "CI: version make: GNU Make 4.4.1 (stand-in)",
                 "CI: version patch: GNU patch 2.8 (stand-in)", "CI: version python3: Python 3 (stand-in)",
                 "CI: version kit ihp-sg13g2: no version file; CHANGELOG.md's latest entry: [1.2.3] - 2024-10-14",
                 "CI: version .venv: Python 3.11 (stand-in)", "CI: version .venv-pex: Python 3.13 (stand-in), kpex"):
        assert line in out, out
    assert calls[-2:] == ["make setup", "make test"]


def test_magic_is_said_to_come_with_the_machine(tree):
    """Debian 13 serves no Magic: nothing is asked of apt-get for it, and the run fails plainly."""
    (tree["bin"] / "magic").unlink()
    code, out, calls = _run(tree)
    assert code == 1, out
    assert "CI: tool magic: NOT FOUND (Debian 13 serves no package of it: the machine must bring it)" in out
    assert not [c for c in calls if c.startswith("apt-get")], calls
    assert "make test" not in calls and "the tests were not run" in out
    assert "UNMET LIST" in out and "no cost table" in out     # both still printed


def test_a_missing_kit_is_said_and_nothing_is_installed(tree):
    shutil.rmtree(tree["pdk"] / "ihp-sg13g2")
    (tree["bin"] / "xschem").unlink()
    code, out, calls = _run(tree)
    assert code == 1, out
    assert (f"CI: kit ihp-sg13g2: NOT FOUND under {tree['pdk']} (PDK_ROOT): the machine must bring it; "
            "no package serves it, so CI cannot install it") in out
    assert "CI: tool xschem: NOT FOUND (Debian's package xschem would bring it; not installed" in out
    assert calls == [], calls
    assert "the tests were not run" in out


def _table(out: str) -> dict:
    at = out.index("== Cost of this run")
    rows = {}
    for line in out[at:].splitlines():
        for name in ("tsense_fe sign-off", "tsense_fe planted faults", "other tests' tool runs", "total"):
            if line.startswith(name + " "):
                rows[name] = line[len(name):].split()
    return rows


@pytest.mark.parametrize("test_exit", [0, 1])
def test_the_cost_table_ends_the_run_however_the_tests_end(tree, test_exit):
    """A stale ledger of an earlier run is removed first (its garbled line would fail the table)."""
    stale = tree["root"] / "build-test" / "cost.jsonl"
    stale.parent.mkdir()
    stale.write_text('{"tool": "ngspice", "dir": "cut sh\n')
    code, out, _ = _run(tree, STAND_IN_TEST_EXIT=str(test_exit))
    assert code == test_exit, out
    rows = _table(out)
    # runs: 2 sign-off runs over 100..150 s, 1 planted run over 100..160 s, 1 elsewhere
    assert rows["tsense_fe sign-off"] == ["2", "46.0", "50.0"], out
    assert rows["tsense_fe planted faults"] == ["1", "50.5", "60.0"], out
    assert rows["other tests' tool runs"] == ["1", "1.0", "1.0"], out
    assert rows["total"] == ["4", "97.5", "60.0"], out
    assert "whole run (.ci/run, bash's times):" in out and "the tests (make test):" in out
    assert "the rest of the tests (Python itself and what is not a tool run):" in out
    assert "- 97.5 =" in out
    assert out.index("UNMET LIST") < out.index("== Cost of this run")


def test_a_table_that_cannot_be_made_fails_the_run(tree):
    """The tests ran but no run was recorded: CI says so and fails, never passes silently."""
    (tree["bin"] / "make").write_text(f"#!{sys.executable}\nimport sys\nprint('GNU Make (stand-in)')\n")
    code, out, _ = _run(tree)
    assert code == 1, out
    assert "no cost ledger" in out and "the tool runs' cost table could not be made" in out


def test_the_datasheet_comparison_is_printed_and_a_difference_fails_the_run(tree):
    code, out, _ = _run(tree)
    assert code == 0, out
    assert "== Committed datasheets against the results they were rendered from ==\nDATASHEETS: (stand-in)" in out
    code, out, _ = _run(tree, STAND_IN_DATASHEET_EXIT="1")
    assert code == 1 and "DATASHEETS: (stand-in)" in out
