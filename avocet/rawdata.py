"""Read ngspice .raw files with spicelib into plain numpy arrays keyed by lower-case name."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from avocet.errors import AvocetError


def read_raw(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise AvocetError("waveform file missing", path)
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as e:  # spicelib raises bare exceptions on truncated files
        raise AvocetError(f"unreadable waveform file: {e}", path) from e
    out = {}
    for name in raw.get_trace_names():
        key = name.lower()
        # spicelib labels current-typed `let` vectors i(name); the bench named them plainly
        m = re.fullmatch(r"i\((\w+)\)", key)
        if m and not key.startswith("i(v"):
            key = m.group(1)
        out[key] = np.real(np.asarray(raw.get_trace(name).get_wave(0), dtype=complex))
    return out
