"""What a sign-off ran on: the project's commit, the date, the kit and the tools' versions.

A datasheet's figures belong to one run; this is what names it. Anything that cannot
be read is said as such ("unknown", "not found") rather than left out, and reading it
never stops a sign-off: it is a label, not a check.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from functools import lru_cache
from importlib.metadata import PackageNotFoundError, version
from pathlib import Path

# (name, command, pattern whose group is the version in what the command prints)
TOOLS = (
    ("ngspice", ("ngspice", "-v"), r"ngspice-(\S+)"),
    # batch mode, as the kit's DRC and LVS runners call it: no display needed
    ("KLayout", ("klayout", "-b", "-v"), r"KLayout\s+(\S+)"),
    ("xschem", ("xschem", "-v"), r"XSCHEM\s+V?(\S+)"),
    ("Magic", ("magic", "--version"), r"^\s*(\d[\w.\-]*)"),
    ("Netgen", ("netgen", "-batch", "quit"), r"Netgen\s+(\S+)"),
)


def identity(mode: str, kit) -> dict:
    """The identity of a sign-off run, for results.json and the datasheet."""
    from avocet import project
    commit, changed, why = _commit(project.root())
    run = {"mode": mode, "commit": commit}
    if why:
        run["commit_note"] = why
    # None: unknown (no git, no repository); [] : a clean tree
    run["uncommitted"] = changed
    run["date"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    run["kit"] = getattr(kit, "name", str(kit))
    run.update(kit_version(kit))
    run["tools"] = dict(tool_versions())
    return run


def _git(root: Path, *args) -> tuple[str | None, str]:
    """(output, '') or (None, why it could not be read)."""
    try:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return None, "git not found"
    except OSError as e:
        return None, f"git cannot run: {e}"
    if p.returncode != 0:
        first = next((l.strip() for l in p.stderr.splitlines() if l.strip()), f"exit {p.returncode}")
        # the message may name the folder; results (and the fixtures made from them) name no machine's paths
        return None, "git: " + first.replace(str(root), "the project folder")
    return p.stdout, ""


def _commit(root: Path) -> tuple[str, list | None, str]:
    """(commit or 'unknown', tracked files with uncommitted changes or None, why unknown)."""
    head, why = _git(root, "rev-parse", "HEAD")
    if head is None:
        return "unknown", None, why
    status, why = _git(root, "status", "--porcelain", "--untracked-files=no")
    if status is None:
        # the commit is known but not whether the tree matches it: say so rather than claim clean
        return head.strip(), None, f"uncommitted changes unknown ({why})"
    # porcelain lines are "XY path" (renames "XY old -> new"); untracked files are not listed
    changed = sorted(l[3:] for l in status.splitlines() if l.strip())
    return head.strip(), changed, ""


def kit_version(kit) -> dict:
    """The kit's version as the kit states it, and the file it was read from.

    IHP SG13G2 keeps no version file (its versions.txt lists the tools it was tested
    with); its CHANGELOG.md's first entry is the nearest statement, and the MOS model
    files carry the model's name and revision in their header."""
    root = Path(getattr(kit, "root", ""))
    out = {}
    nodeinfo = root / ".config" / "nodeinfo.json"   # open_pdks installs
    version_file = next((root / n for n in ("VERSION", "version", "VERSION.txt") if (root / n).is_file()), None)
    changelog = root / "CHANGELOG.md"
    try:
        if nodeinfo.is_file():
            info = json.loads(nodeinfo.read_text())
            stated = info.get("commit") or info.get("version") or info.get("reference")
            out["kit_version"] = json.dumps(stated) if isinstance(stated, dict) else str(stated)
            out["kit_version_from"] = ".config/nodeinfo.json"
        elif version_file:
            out["kit_version"] = version_file.read_text().strip().splitlines()[0]
            out["kit_version_from"] = version_file.name
        elif changelog.is_file():
            head = next((l[3:].strip() for l in changelog.read_text(errors="replace").splitlines()
                         if l.startswith("## ")), None)
            if head:
                out["kit_version"] = head
                out["kit_version_from"] = "CHANGELOG.md, first entry"
    except (OSError, ValueError, IndexError) as e:
        out["kit_version"] = "unknown"
        out["kit_version_from"] = f"unreadable: {e}"
    if "kit_version" not in out:
        out["kit_version"] = "not stated"
        out["kit_version_from"] = ("read: .config/nodeinfo.json, VERSION, CHANGELOG.md under the kit; "
                                   "none states a version")
    models = _model_header(Path(getattr(kit, "models", root / "libs.tech/ngspice/models")))
    if models:
        out["kit_models"] = models
    return out


def _model_header(models: Path) -> str | None:
    """'PSP 103.6, revision 200310 (sg13g2_moslv_mod.lib)' from the low-voltage MOS model's header."""
    lib = models / "sg13g2_moslv_mod.lib"
    try:
        with open(lib, errors="replace") as fh:
            head = [next(fh, "") for _ in range(40)]
    except OSError:
        return None
    model = rev = None
    for line in head:
        m = re.match(r"\*\s*Model:\s*(.*?)\s*\*?\s*$", line)
        model = model or (m and m.group(1))
        m = re.match(r"\*\s*Revision:\s*(.*?)\s*\*?\s*$", line)
        rev = rev or (m and m.group(1))
    if not model:
        return None
    return f"{model}" + (f", revision {rev}" if rev else "") + f" ({lib.name})"


def _version(cmd: tuple, pattern: str, cwd: str) -> str:
    if shutil.which(cmd[0]) is None:
        return "not found"
    try:
        p = subprocess.run(list(cmd), capture_output=True, text=True, errors="replace",
                           stdin=subprocess.DEVNULL, cwd=cwd)
    except OSError as e:
        return f"cannot run '{' '.join(cmd)}': {e.strerror or e}"
    text = p.stdout + "\n" + p.stderr
    m = re.search(pattern, text, re.M)
    if m:
        return m.group(1)
    # not in the form expected: what it printed, its first line, rather than a guess
    first = next((l.strip() for l in text.splitlines() if l.strip()), "")
    return f"unrecognised: '{first[:60]}' (exit {p.returncode})" if first else f"printed nothing (exit {p.returncode})"


@lru_cache(maxsize=1)
def tool_versions() -> tuple:
    """((tool, version), ...), each tool asked once a process, all at once (KLayout takes the
    longest, about a quarter of a second); a tool that is not installed is "not found"."""
    with tempfile.TemporaryDirectory(prefix="avocet-versions-") as cwd:   # nothing is left behind
        with ThreadPoolExecutor(max_workers=len(TOOLS)) as pool:
            futures = [(name, pool.submit(_version, cmd, pat, cwd)) for name, cmd, pat in TOOLS]
            found = [(name, f.result()) for name, f in futures]
    # the layouts, guard rings and matching are drawn and checked with the Python package,
    # the kit's decks run in the klayout program: the two may differ
    try:
        package = version("klayout")
    except PackageNotFoundError:
        package = "not found"
    found.insert(2, ("KLayout Python package", package))
    return tuple(found)
