"""Extraction gate at its edge: an extractor that exits non-zero, or writes no netlist, is an error;
one that exits 0 with a netlist passes. A stand-in kpex (a shell script) plays each case."""
from __future__ import annotations

import stat

import pytest

from avocet.errors import AvocetError
from avocet.kits import get_kit
from avocet.signoff import pex

NETLIST = "* KLayout-PEX 9.9\\n.SUBCKT top A B\\nC1 A B 1f\\n.ENDS\\n"


def fake_kpex(tmp_path, code: int, write: bool):
    script = tmp_path / "kpex"
    body = "#!/bin/sh\nout=''\nwhile [ $# -gt 0 ]; do [ \"$1\" = --out-netlist ] && out=$2; shift; done\n"
    if write:
        body += f"printf '{NETLIST}' > \"$out\"\n"
    body += f"exit {code}\n"
    script.write_text(body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def gds(tmp_path):
    p = tmp_path / "x.gds"
    p.write_bytes(b"\0")
    return p


def test_exit_zero_with_netlist_passes(tmp_path, gds, monkeypatch):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True)))
    r = pex.kpex(get_kit("ihp-sg13g2"), gds, "top", None, tmp_path / "run")
    assert r.netlist.is_file() and r.extractor.startswith("kpex 9.9")


@pytest.mark.parametrize("code,write,msg", [(1, True, "exited 1; its netlist is not used"),
                                            (0, False, "wrote no netlist")])
def test_failed_extraction_is_an_error(tmp_path, gds, monkeypatch, code, write, msg):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, code, write)))
    with pytest.raises(AvocetError, match=msg):
        pex.extract(get_kit("ihp-sg13g2"), gds, "top", None, tmp_path / "run", fallback=False)


def test_fallback_is_recorded(tmp_path, monkeypatch):
    """kpex fails -> Magic extracts a real (tiny) layout, and the result says why it fell back."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 300))
    gds = tmp_path / "wire.gds"
    ly.write(str(gds))
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 1, True)))
    r = pex.extract(get_kit("ihp-sg13g2"), gds, "top", None, tmp_path / "run")
    assert r.extractor.startswith("magic") and "exited 1" in r.fallback_reason
