"""Process kits Avocet knows. A kit is one folder here; SKY130 later is one more folder.

An unknown kit name, or a known kit whose files are not installed, fails with
the word `nokit` so that CI logs say plainly what is missing.
"""
from __future__ import annotations

import importlib
import os
from pathlib import Path

from avocet.errors import AvocetError

KNOWN = {"ihp-sg13g2": "avocet.kits.ihp_sg13g2"}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _module(name: str, path=None, line=None):
    if name not in KNOWN:
        raise AvocetError(f"nokit: unknown kit '{name}' (known: {', '.join(sorted(KNOWN))})", path, line)
    return importlib.import_module(KNOWN[name])


def corner_names(name: str, path=None, line=None) -> list[str]:
    """Corner sets a kit defines (no installation needed): what a spec may name."""
    mod = _module(name, path, line)
    return list(mod.CORNERS) + list(mod.MC_CORNERS)


def get_kit(name: str, path=None, line=None):
    kit = _module(name, path, line).make_kit(pdk_root() / name)
    if not kit.root.is_dir():
        raise AvocetError(f"nokit: kit '{name}' is not installed", kit.root)
    return kit
