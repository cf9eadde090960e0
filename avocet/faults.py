"""Planted faults in a netlist: each fault is one or more line edits, found by what the line says.

An edit that finds its line other than exactly once is an error, so a renamed net can never leave a
fault unplanted; the edit is made on the line with its spacing normalised, and must show in the text.
"""
from __future__ import annotations

from pathlib import Path

from avocet.errors import AvocetError
from avocet.project import write_text


def plant(netlist: Path, fault: str, edits: tuple[str, str], out: Path) -> Path:
    """Write `netlist` with `fault` planted to `out`. edits: (the lines as drawn, as planted), '|'
    between lines, each the start of a line."""
    text = Path(netlist).read_text()
    drawn, planted = edits
    for a, b in zip(drawn.split("|"), planted.split("|")):
        hits = [l for l in text.splitlines() if " ".join(l.split()).startswith(a)]
        if len(hits) != 1:
            raise AvocetError(f"planted fault {fault}: '{a}' found {len(hits)} times (want 1)", netlist)
        text = text.replace(hits[0], " ".join(hits[0].split()).replace(a, b, 1))
        if b not in text:
            raise AvocetError(f"planted fault {fault}: '{a}' was not replaced", netlist)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    return write_text(out, text)


def cell_copy(netlist: Path, cell: str, copy: str, extra_line: str) -> str:
    """A copy of subcircuit `cell` of `netlist` named `copy`, with one more line before its .ends."""
    text = Path(netlist).read_text()
    i = text.find(f".subckt {cell} ")
    if i < 0:
        raise AvocetError(f"no subcircuit {cell} to copy", netlist)
    j = text.index(".ends", i)
    return "\n" + text[i:j].replace(f".subckt {cell} ", f".subckt {copy} ", 1) + extra_line + "\n.ends\n"
