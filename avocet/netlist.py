"""xschem schematic -> SPICE netlist (simulation or LVS form), with the checks xschem itself skips.

xschem exits 0 when a symbol is missing, so the netlist and stderr are read:
a missing symbol, an unlabelled net (net<N>) or a duplicated instance name is an
error that names the schematic file and the line of the offending element.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from avocet import procs
from avocet.errors import AvocetError
from avocet.project import make_dir


def _line_of(sch: Path, needle: str) -> int | None:
    for i, line in enumerate(sch.read_text(errors="replace").splitlines(), 1):
        if needle in line:
            return i
    return None


def check_schematic_text(sch: Path) -> None:
    """Checks that need only the .sch text: duplicate instance names."""
    seen: dict[str, int] = {}
    for i, line in enumerate(sch.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("C {"):
            continue
        m = re.search(r"\bname=([^\s}]+)", line)
        if not m or "lab_pin" in line or re.search(r"/?(ipin|opin|iopin)\.sym", line):
            continue
        name = m.group(1)
        if name in seen:
            raise AvocetError(f"duplicate instance name '{name}' (first at line {seen[name]})", sch, i)
        seen[name] = i


def check_netlist(netlist_text: str, stderr: str, sch: Path) -> None:
    m = re.search(r"Symbol not found:?\s*(\S+)", stderr)
    if m:
        sym = m.group(1)
        raise AvocetError(f"symbol not found: {sym}", sch, _line_of(sch, Path(sym).name))
    for line in netlist_text.splitlines():
        if "IS MISSING" in line:
            raise AvocetError(f"xschem reports: {line.strip()}", sch)
    for line in netlist_text.splitlines():
        if line.startswith(("*", ".")) or not line.strip():
            continue
        for tok in line.split()[1:]:
            if re.fullmatch(r"#?net\d+", tok):
                inst = line.split()[0]
                # the netlist adds a device prefix (X, M, R) to the schematic's name=
                at = _line_of(sch, f"name={inst} ") or _line_of(sch, f"name={inst[1:]} ")
                raise AvocetError(f"unlabelled net '{tok}' on {inst}: label every net", sch, at)


def block_folders(sch: Path) -> list[Path]:
    """Folders of the symbols `sch` instances by a relative path into another folder (a sensor's
    top instancing its blocks), each once, in the order they first appear."""
    out = []
    for line in Path(sch).read_text(errors="replace").splitlines():
        m = re.match(r"C \{(\.\.?/[^}]+\.sym)\}", line)
        if m:
            d = (Path(sch).parent / m.group(1)).resolve().parent
            if d.is_dir() and d not in out:
                out.append(d)
    return out


def netlist(kit, sch: Path, out_dir: Path, lvs: bool = False) -> Path:
    """Netlist `sch` with the kit's xschemrc; returns the .spice path in out_dir."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise AvocetError("schematic not found", sch)
    check_schematic_text(sch)
    out_dir = Path(out_dir).resolve()
    home = make_dir(out_dir / "home")
    name = sch.stem + ("_lvs" if lvs else "") + ".spice"
    tcl = "set top_is_subckt 1"
    if lvs:
        tcl += "; set spiceprefix 0; set lvs_netlist 1"
    env = dict(os.environ, HOME=str(home), **kit.env)
    # a hierarchical block's own symbols sit beside its schematic; the kit's xschemrc
    # adds this variable to its library path, and nothing else would find them. A schematic that
    # instances another block's symbol (../dsm1/dsm1.sym) needs that block's folder too: the
    # symbols inside the other block's schematic sit beside it.
    user_path = env.get("XSCHEM_USER_LIBRARY_PATH")
    folders = [str(sch.parent)] + [str(d) for d in block_folders(sch)]
    env["XSCHEM_USER_LIBRARY_PATH"] = ":".join(folders + ([user_path] if user_path else []))
    cmd = ["xschem", "-r", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc),
           "--tcl", tcl, "-o", str(out_dir), "-N", name, str(sch)]
    out = out_dir / name
    try:
        if out.is_file():
            out.unlink()  # a netlist left by an earlier run must not pass for this one
        proc = procs.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env, cwd=out_dir)
        (out_dir / (name + ".stderr.txt")).write_text(proc.stdout + proc.stderr)
    except OSError as e:
        raise AvocetError(f"cannot netlist into this folder: {e.strerror}", e.filename or out_dir) from None
    check_netlist(out.read_text() if out.is_file() else "", proc.stderr, sch)
    if proc.returncode != 0 or not out.is_file():
        raise AvocetError(f"xschem wrote no {'LVS ' if lvs else ''}netlist {out} (exit {proc.returncode}): "
                          f"{xschem_cause(proc.stdout + proc.stderr)}", sch)
    return out


# Lines xschem prints on every run; anything else it says is what went wrong.
_XSCHEM_CHATTER = re.compile(r"^(Created .* dir|Using run time directory|Sourcing |MODELS_\w+:|"
                             r"Netlisting|Info|\s*$)")


def xschem_cause(text: str) -> str:
    lines = [l.strip() for l in text.splitlines() if not _XSCHEM_CHATTER.match(l)]
    return "; ".join(lines[-3:])[-400:] or "xschem gave no reason"
