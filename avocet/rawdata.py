"""Read ngspice .raw files with spicelib into plain numpy arrays keyed by lower-case name.

A raw file cut short or garbled must never turn into a figure: spicelib reads a
header-only file as no traces and garbled bytes as NaN without complaint, so the
point count and every value are checked here.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from avocet.errors import AvocetError


def _header_points(path: Path):
    with open(path, "rb") as fh:
        head = fh.read(4096).decode("latin-1")
    m = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    return int(m.group(1)) if m else None


def read_raw(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise AvocetError("waveform file missing", path)
    try:
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()
        waves = {name: raw.get_trace(name).get_wave(0) for name in names}
    except Exception as e:  # spicelib raises bare exceptions on truncated files, some of them lazily
        raise AvocetError(f"unreadable waveform file (cut short or garbled): {e}", path) from None
    if not names:
        raise AvocetError("waveform file holds no traces (cut short after its header?)", path)
    want = _header_points(path)
    out = {}
    for name in names:
        key = name.lower()
        # spicelib labels current-typed `let` vectors i(name); the bench named them plainly
        m = re.fullmatch(r"i\((\w+)\)", key)
        if m and not key.startswith("i(v"):
            key = m.group(1)
        wave = np.asarray(waves[name], dtype=complex)
        # an AC analysis keeps its phase; everything else is a plain real trace
        wave = wave if np.any(wave.imag) else wave.real
        if want is not None and wave.size != want:
            raise AvocetError(f"waveform file is cut short: trace {name} has {wave.size} of {want} points",
                              path)
        bad = ~np.isfinite(wave)
        if bad.any():
            raise AvocetError(f"waveform file is garbled: trace {name} has {int(bad.sum())} non-finite "
                              f"value(s), first at point {int(np.argmax(bad))}", path)
        out[key] = wave
    return out
