"""Extraction gate at its edge: an extractor that exits non-zero, writes no netlist, or loses a
device is an error; one that exits 0 with every device passes. A stand-in kpex (a shell
script) plays each case."""
from __future__ import annotations

import stat

import pytest

from avocet.errors import AvocetError
from avocet.kits import get_kit
from avocet.signoff import pex

NETLIST = "* KLayout-PEX 9.9\\n.SUBCKT top A B\\nC1 A B 1f\\n.ENDS\\n"
# a transistor the LVS netlist below does not have
NETLIST_NMOS = "* KLayout-PEX 9.9\\n.SUBCKT top A B\\nX1 A B A B sg13_lv_nmos w=1u l=1u\\n.ENDS\\n"


def fake_kpex(tmp_path, code: int, write: bool, netlist: str = NETLIST, log: str = ""):
    script = tmp_path / "kpex"
    body = "#!/bin/sh\nout=''\nwhile [ $# -gt 0 ]; do [ \"$1\" = --out-netlist ] && out=$2; shift; done\n"
    if log:
        body += f"cat <<'LOG'\n{log}\nLOG\n"
    if write:
        body += f"printf '{netlist}' > \"$out\"\n"
    body += f"exit {code}\n"
    script.write_text(body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def gds(tmp_path):
    p = tmp_path / "x.gds"
    p.write_bytes(b"\0")
    return p


@pytest.fixture
def lvs_nl(tmp_path):
    """The LVS netlist of a layout without devices (a wire)."""
    p = tmp_path / "top_lvs.spice"
    p.write_text(".subckt top A B\n.ends\n")
    return p


def wire_gds(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 300))
    gds = tmp_path / "wire.gds"
    ly.write(str(gds))
    return gds


def test_exit_zero_with_netlist_passes(tmp_path, gds, monkeypatch):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True)))
    r = pex.kpex(get_kit("ihp-sg13g2"), gds, "top", None, tmp_path / "run")
    assert r.netlist.is_file() and r.extractor.startswith("kpex 9.9")


@pytest.mark.parametrize("code,write,msg", [(1, True, "exited 1; its netlist is not used"),
                                            (0, False, "wrote no netlist")])
def test_failed_extraction_is_an_error(tmp_path, gds, lvs_nl, monkeypatch, code, write, msg):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, code, write)))
    with pytest.raises(AvocetError, match=msg):
        pex.extract(get_kit("ihp-sg13g2"), gds, "top", lvs_nl, tmp_path / "run", fallback=False)


def test_fallback_is_recorded(tmp_path, lvs_nl, monkeypatch):
    """kpex fails -> Magic extracts a real (tiny) layout, and the result says why it fell back."""
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 1, True)))
    r = pex.extract(get_kit("ihp-sg13g2"), wire_gds(tmp_path), "top", lvs_nl, tmp_path / "run")
    assert r.extractor.startswith("magic") and "exited 1" in r.fallback_reason
    assert r.devices.ok and r.devices.devices == 0, r.devices.reason


def test_kpex_netlist_passing_the_device_check_is_used(tmp_path, gds, lvs_nl, monkeypatch):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True)))
    r = pex.extract(get_kit("ihp-sg13g2"), gds, "top", lvs_nl, tmp_path / "run", fallback=False)
    assert r.extractor.startswith("kpex") and r.fallback_reason is None
    assert r.devices.ok and r.devices.reason.startswith("extracted 0 devices (0 dummies)")


def test_kpex_netlist_failing_the_device_check_falls_back(tmp_path, lvs_nl, monkeypatch):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True, NETLIST_NMOS)))
    r = pex.extract(get_kit("ihp-sg13g2"), wire_gds(tmp_path), "top", lvs_nl, tmp_path / "run")
    assert r.extractor.startswith("magic") and r.devices.ok
    assert "top_kpex_CC.spice: kpex's netlist fails the device check" in r.fallback_reason
    assert "sg13_lv_nmos: 1 finger W 1 um W/L 1 extracted, none in the LVS netlist" in r.fallback_reason


def test_kpex_device_check_without_fallback_is_an_error(tmp_path, gds, lvs_nl, monkeypatch):
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True, NETLIST_NMOS)))
    with pytest.raises(AvocetError, match=r"top_kpex_CC.spice: kpex's netlist fails the device check"):
        pex.extract(get_kit("ihp-sg13g2"), gds, "top", lvs_nl, tmp_path / "run", fallback=False)


def test_magic_netlist_failing_the_device_check_is_an_error(tmp_path, monkeypatch):
    """The LVS netlist asks for a transistor the wire layout does not have."""
    lvs = tmp_path / "top_lvs.spice"
    lvs.write_text(".subckt top A B\nM1 A B A B sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n")
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 1, True)))
    with pytest.raises(AvocetError, match=r"top_magic.spice: magic's netlist fails the device check: "
                                          r"extracted 0 devices .* sg13_lv_nmos: none extracted"):
        pex.extract(get_kit("ihp-sg13g2"), wire_gds(tmp_path), "top", lvs, tmp_path / "run")


@pytest.mark.parametrize("name", [None, "missing.spice"])
def test_extraction_without_the_lvs_netlist_is_an_error(tmp_path, gds, monkeypatch, name):
    script = fake_kpex(tmp_path, 0, True)
    monkeypatch.setenv("AVOCET_KPEX", str(script))
    with pytest.raises(AvocetError, match="missing.spice: LVS netlist not found" if name else
                       "needs the LVS netlist"):
        pex.extract(get_kit("ihp-sg13g2"), gds, "top", name and tmp_path / name, tmp_path / "run")
    assert not (tmp_path / "run").exists()  # refused before kpex ran


def test_kpex_lvs_verdict_carries_why_it_is_not_the_sign_off(tmp_path, gds, lvs_nl, monkeypatch):
    log = "Selected COMBINE DEVICES option: false\nERROR : Netlists don't match"
    monkeypatch.setenv("AVOCET_KPEX", str(fake_kpex(tmp_path, 0, True, log=log)))
    r = pex.kpex(get_kit("ihp-sg13g2"), gds, "top", lvs_nl, tmp_path / "run")
    assert r.lvs_match is False
    assert "device combining off" in r.lvs_note and "sign-off LVS is the kit's runner" in r.lvs_note
