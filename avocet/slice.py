"""One slice of an array of identical bit cells, cut from the array's own netlist.

A bench of a slice simulates one bit as drawn (`keep`) and the array's other n - 1 bits as one more
copy of the same instances with the multiplier m = n - 1 (`lump`): the shared nets (a strobe, a clock,
a header's output) see the load of n bits, as they do in the array, while the simulator solves two
bits' devices instead of n. The lumped copy is real devices of the kit: it decides, draws current
and loads its drivers like the bits it stands for; only its own figures are not a bit's (its local
mismatch is one draw for n - 1 devices), so a slice's figures are the kept bit's.

Without `lump` the slice is bare: its shared nets carry one bit's load, which is what a slice
witness must be able to tell apart from the array.
"""
from __future__ import annotations

import re
from pathlib import Path

from avocet.errors import AvocetError
from avocet.project import write_text


def _subckt_span(lines: list[str], cell: str, netlist: Path) -> tuple[int, int]:
    start = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise AvocetError(f"no subcircuit {cell} to cut a slice from", netlist)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise AvocetError(f"subcircuit {cell} has no .ends", netlist, start + 1)
    return start, end


def cut(netlist: Path, cell: str, prefixes: tuple[str, ...], n: int, out: Path,
        keep: int = 0, lump: int | None = 1) -> Path:
    """Write the slice of subcircuit `cell` to `out`: the instances named <prefix><k> (each prefix,
    each bit k in 0..n-1, every one exactly once) are the bit cells; bit `keep`'s stay as drawn,
    bit `lump`'s stand for the other n - 1 bits (m = n - 1), every other bit's are left out.
    Every other line (drivers, header, the cells' own subcircuits) stays as drawn."""
    netlist = Path(netlist)
    lines = netlist.read_text().splitlines()
    start, end = _subckt_span(lines, cell, netlist)
    rx = re.compile(r"^(%s)(\d+)\s" % "|".join(re.escape(p) for p in prefixes))
    found: dict[tuple[str, int], int] = {}
    for i in range(start + 1, end):
        m = rx.match(lines[i])
        if not m:
            continue
        key = (m.group(1), int(m.group(2)))
        if key in found:
            raise AvocetError(f"slice of {cell}: instance {key[0]}{key[1]} stands twice", netlist, i + 1)
        if lines[i + 1].startswith("+") if i + 1 < end else False:
            # a continued instance line would lose its continuation when the multiplier is added
            raise AvocetError(f"slice of {cell}: instance {key[0]}{key[1]} continues on the next line", netlist, i + 2)
        found[key] = i
    missing = [f"{p}{k}" for p in prefixes for k in range(n) if (p, k) not in found]
    if missing:
        raise AvocetError(f"slice of {cell}: {len(missing)} bit-cell instances not found "
                          f"({', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''})", netlist, start + 1)
    extra = sorted({k for (_, k) in found} - set(range(n)))
    if extra:
        raise AvocetError(f"slice of {cell}: bit {extra[0]} is beyond the array's {n} bits", netlist,
                          found[next(key for key in found if key[1] == extra[0])] + 1)
    if keep == lump or not 0 <= keep < n or (lump is not None and not 0 <= lump < n):
        raise AvocetError(f"slice of {cell}: keep {keep} and lump {lump} must be two bits of 0..{n - 1}")
    drop = set()
    for (p, k), i in found.items():
        if k == lump:
            lines[i] = with_multiplier(lines[i], n - 1, netlist, i + 1)
        elif k != keep:
            drop.add(i)
    text = "\n".join(l for i, l in enumerate(lines) if i not in drop) + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    return write_text(out, text)


def with_multiplier(line: str, m: int, netlist: Path | None = None, lineno: int | None = None) -> str:
    """The instance line with m = `m`: a kit device's own m=1 is replaced, a subcircuit of the
    project's gets the instance multiplier added (ngspice multiplies every device inside)."""
    parts = line.split()
    ms = [i for i, p in enumerate(parts) if p.lower().startswith("m=")]
    if len(ms) > 1:
        raise AvocetError(f"instance {parts[0]} names m twice", netlist, lineno)
    if ms:
        if parts[ms[0]].lower() != "m=1":
            raise AvocetError(f"instance {parts[0]} is drawn with {parts[ms[0]]}, not m=1: a bit cell "
                              f"is one device, and its slice multiplies it", netlist, lineno)
        parts[ms[0]] = f"m={m}"
    else:
        parts.append(f"m={m}")
    return " ".join(parts)
