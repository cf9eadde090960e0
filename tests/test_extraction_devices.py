"""Device gate of an extraction: every device of the LVS netlist is in the extracted one.

The gate itself on hand-written netlists, each wrong in one item only; Magic's
extraction of a pmos whose NWell is drawn in a parent cell; Magic on tsense_fe."""
from __future__ import annotations

import stat
from pathlib import Path

import klayout.db as kdb
import pytest

from avocet import project, steps
from avocet.errors import AvocetError
from avocet.kits import get_kit
from avocet.kits.ihp_sg13g2 import primitives as P
from avocet.signoff import devicecount, pex

# An xschem LVS netlist: w is the total width over ng fingers, m parallel devices.
LVS = """\
** sch_path: amp.sch
.subckt amp VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
MMP1 OUT IN VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
MMP2 x IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=2
MMN1 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
MMN2 x x VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
RR1 OUT x 10k $SUB=VSS $[rppd] w=0.5e-6 l=20e-6 b=0 m=1
RR2 x VSS 10k $SUB=VSS $[rppd] w=0.5e-6 l=20e-6 b=0 m=1
.ends
"""

# As Magic writes it: one device per finger, the finger's own w, caps and their comments.
MAGIC = """\
* NGSPICE file created from amp.ext - technology: ihp-sg13g2

.subckt amp VDD VSS IN OUT
X0 OUT IN VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=2u
X1 VDD IN OUT VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=2u
X2 x IN VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=2u
X3 VDD IN x VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=2u
X4 OUT IN VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X5 x x VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X6 OUT x VSS rppd l=20u w=0.5u
X7 x VSS VSS rppd l=20u w=0.5u
C0 OUT VSS 1.5f
C1 x VSS 0.2f $ **FLOATING
.ends
"""

# As kpex writes it: SI numbers, '$' in net names, and (RC mode) parasitic R and C elements.
KPEX = """\
*** NGSPICE file created by KLayout-PEX 0.6.12
.SUBCKT amp OUT IN VDD VSS
X$1 OUT \\$5 VSS rppd w=5e-07 l=2e-05 ps=0 b=0 m=1
X$2 \\$5 VSS VSS rppd w=5e-07 l=2e-05 ps=0 b=0 m=1
X$3 OUT IN VSS VSS sg13_lv_nmos w=2e-06 l=1e-06 as=6.8e-13 ad=6.8e-13
X$4 \\$5 \\$5 VSS VSS sg13_lv_nmos w=1e-06 l=1e-06 as=3.4e-13 ad=3.4e-13
X$5 OUT IN VDD VDD sg13_lv_pmos w=4e-06 l=2e-06 as=1e-12 ad=1e-12
X$6 VDD IN OUT VDD sg13_lv_pmos w=4e-06
+ l=2e-06 as=1e-12 ad=1e-12
X$7 \\$5 IN VDD VDD sg13_lv_pmos w=4e-06 l=2e-06 as=1e-12 ad=1e-12
X$8 VDD IN \\$5 VDD sg13_lv_pmos w=4e-06 l=2e-06 as=1e-12 ad=1e-12
R1 OUT OUT.1 0.5
C1 OUT VSS 1.2e-15
.ENDS amp
"""

# Merged devices (ng, m on an instance) and one level of hierarchy.
MERGED = """\
.subckt half VDD A Y
X0 Y A VDD VDD sg13_lv_pmos w=4u l=2u ng=1
.ends
.subckt amp VDD VSS IN OUT
X0 OUT IN VDD VDD sg13_lv_pmos w=8u l=2u ng=2
Xh VDD IN x half m=2
X4 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u
X5 x x VSS VSS sg13_lv_nmos w=1u l=1u
X6 OUT x VSS rppd l=20u w=0.5u
X7 x VSS VSS rppd l=20u w=0.5u
.ends
"""


def write(tmp_path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.fixture
def lvs(tmp_path):
    return write(tmp_path, "amp_lvs.spice", LVS)


def check(tmp_path, lvs, text: str):
    return devicecount.compare(write(tmp_path, "amp_ext.spice", text), lvs, "amp")


def row(result, model):
    return next(r for r in result.models if r.model == model)


def changed(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} is not one line of the netlist"
    return text.replace(old, new)


# ---- the gate on hand-written netlists ----

@pytest.mark.parametrize("text", [MAGIC, KPEX, MERGED], ids=["magic", "kpex", "merged"])
def test_equal_netlists_pass(tmp_path, lvs, text):
    r = check(tmp_path, lvs, text)
    assert r.ok, r.reason
    assert r.devices == r.reference_devices == 8  # 4 pmos and 2 nmos fingers, 2 rppd strips
    assert (row(r, "sg13_lv_pmos").extracted.fingers, row(r, "sg13_lv_nmos").extracted.fingers) == (4, 2)
    assert row(r, "sg13_lv_pmos").extracted.w_um == pytest.approx(16.0)
    assert row(r, "rppd").extracted.squares == pytest.approx(80.0)
    assert r.dummies == 0
    assert r.reason.startswith("extracted 8 devices (0 dummies): rppd")
    assert "sg13_lv_pmos 4 fingers W 16 um W/L 8" in r.reason and "equal to the LVS netlist" in r.reason


def test_one_device_missing_fails(tmp_path, lvs):
    r = check(tmp_path, lvs, changed(MAGIC, "X5 x x VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n", ""))
    assert not r.ok
    assert [x.model for x in r.models if not x.ok] == ["sg13_lv_nmos"]
    assert "sg13_lv_nmos: fingers 1 extracted, 2 in the LVS netlist" in r.reason
    assert "W 2 um extracted, 3 um in the LVS netlist" in r.reason


def test_one_resistor_strip_missing_fails(tmp_path, lvs):
    r = check(tmp_path, lvs, changed(MAGIC, "X7 x VSS VSS rppd l=20u w=0.5u\n", ""))
    assert not r.ok
    assert [x.model for x in r.models if not x.ok] == ["rppd"]
    assert "rppd: squares 40 extracted, 80 in the LVS netlist" in r.reason


def test_one_finger_missing_fails(tmp_path, lvs):
    r = check(tmp_path, lvs, changed(MAGIC, "X3 VDD IN x VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=2u\n", ""))
    assert not r.ok
    assert [x.model for x in r.models if not x.ok] == ["sg13_lv_pmos"]
    assert "fingers 3 extracted, 4 in the LVS netlist" in r.reason


def test_merged_device_with_a_finger_too_few_fails(tmp_path, lvs):
    """Same total W, one gate finger fewer: only the finger count is wrong."""
    r = check(tmp_path, lvs, changed(MERGED, "w=8u l=2u ng=2", "w=8u l=2u ng=1"))
    assert not r.ok
    bad = row(r, "sg13_lv_pmos")
    assert bad.differences == ["fingers 3 extracted, 4 in the LVS netlist"]


@pytest.mark.parametrize("w,ok", [("4.008u", True), ("4.032u", False)], ids=["W+0.05%", "W+0.2%"])
def test_summed_w_within_the_tolerance(tmp_path, lvs, w, ok):
    """One 4 um finger of 16 um pmos in total made wider: 0.05 % passes, 0.2 % fails."""
    text = changed(MAGIC, "X2 x IN VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u",
                   f"X2 x IN VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w={w}")
    r = check(tmp_path, lvs, text)
    assert r.ok is ok, r.reason
    assert devicecount.TOLERANCE == 1e-3
    if not ok:
        assert "sg13_lv_pmos: W 16.032 um extracted, 16 um in the LVS netlist" in r.reason
        assert all(x.ok for x in r.models if x.model != "sg13_lv_pmos")


def test_dummies_are_left_out_and_counted(tmp_path, lvs):
    """A pmos with drain, gate and source on VDD (bulk on another well) and an rppd with
    both ends on VSS are dummies; a diode-connected nmos (X5) is not."""
    text = changed(MAGIC, "C0 OUT VSS 1.5f\n",
                   "X8 VDD VDD VDD NW2 sg13_lv_pmos w=4u l=2u\n"
                   "X9 VSS VSS VSS rppd l=20u w=0.5u\nC0 OUT VSS 1.5f\n")
    r = check(tmp_path, lvs, text)
    assert r.ok, r.reason
    assert (r.dummies, r.devices, r.reference_devices, r.reference_dummies) == (2, 8, 8, 0)
    assert r.reason.startswith("extracted 10 devices (2 dummies):")


def test_a_dummy_is_judged_on_top_level_nets(tmp_path, lvs):
    """A cell's device whose nets the instance ties together is a dummy."""
    text = changed(MAGIC, ".subckt amp", ".subckt cap A B C\nX0 A B C VDD sg13_lv_pmos w=4u l=2u\n.ends\n"
                   ".subckt amp")
    text = changed(text, "C0 OUT VSS 1.5f\n", "Xd VDD VDD VDD cap\nC0 OUT VSS 1.5f\n")
    r = check(tmp_path, lvs, text)
    assert r.ok and r.dummies == 1, r.reason


def test_wrong_model_fails(tmp_path, lvs):
    r = check(tmp_path, lvs, changed(MAGIC, "X4 OUT IN VSS VSS sg13_lv_nmos", "X4 OUT IN VSS VSS sg13_hv_nmos"))
    assert not r.ok
    assert {x.model for x in r.models if not x.ok} == {"sg13_hv_nmos", "sg13_lv_nmos"}
    assert "sg13_hv_nmos: 1 finger W 2 um W/L 2 extracted, none in the LVS netlist" in r.reason
    assert row(r, "sg13_lv_pmos").ok and row(r, "rppd").ok


def test_missing_model_fails(tmp_path, lvs):
    text = changed(MAGIC, "X6 OUT x VSS rppd l=20u w=0.5u\n", "")
    text = changed(text, "X7 x VSS VSS rppd l=20u w=0.5u\n", "")
    r = check(tmp_path, lvs, text)
    assert not r.ok and "rppd: none extracted, 2 strips 80 squares in the LVS netlist" in r.reason


def test_series_strips_compare_by_squares(tmp_path, lvs):
    """R1 and R2 drawn as one 40 um strip: the same squares, one strip fewer."""
    text = changed(MAGIC, "X6 OUT x VSS rppd l=20u w=0.5u\nX7 x VSS VSS rppd l=20u w=0.5u\n",
                   "X6 OUT VSS VSS rppd l=40u w=0.5u\n")
    r = check(tmp_path, lvs, text)
    assert r.ok, r.reason
    assert (row(r, "rppd").extracted.devices, row(r, "rppd").reference.devices) == (1, 2)


def test_table_lists_every_figure(tmp_path, lvs):
    r = check(tmp_path, lvs, changed(MAGIC, "X5 x x VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n", ""))
    table = r.table()
    assert "sg13_lv_nmos     mos   fingers" in table and "<- differs" in table
    assert r.as_dict()["models"]["sg13_lv_nmos"]["reference"]["fingers"] == 2


# ---- bad input: one error naming the file (and line) ----

def test_missing_netlist_is_an_error(tmp_path, lvs):
    with pytest.raises(AvocetError, match="nope.spice: netlist not found"):
        devicecount.compare(tmp_path / "nope.spice", lvs, "amp")


def test_unreadable_value_names_file_and_line(tmp_path, lvs):
    bad = changed(MAGIC, "w=2u l=1u", "w=two l=1u")
    with pytest.raises(AvocetError, match=r"amp_ext.spice:8: w=two is not a number"):
        check(tmp_path, lvs, bad)


def test_mos_without_w_names_file_and_line(tmp_path, lvs):
    with pytest.raises(AvocetError, match=r"amp_ext.spice:8: device without w="):
        check(tmp_path, lvs, changed(MAGIC, "ps=4u w=2u l=1u", "ps=4u l=1u"))


def test_missing_top_subcircuit_is_an_error(tmp_path, lvs):
    with pytest.raises(AvocetError, match="amp_ext.spice: no .subckt amp"):
        check(tmp_path, lvs, MAGIC.replace("amp", "other"))


def test_unclosed_subcircuit_names_its_line(tmp_path, lvs):
    with pytest.raises(AvocetError, match=r"amp_ext.spice:3: .subckt amp has no .ends"):
        check(tmp_path, lvs, MAGIC.replace(".ends", ""))


# ---- Magic reads every cell below the top flat ----

def test_magic_keeps_a_pmos_whose_well_is_in_the_parent(tmp_path):
    """Three 2-finger pmos cells (names with '$' and '[' that Magic's glob must take
    literally) in a row cell that draws their one NWell, the row in the top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, row_cell = layout.create_cell("top"), layout.create_cell("row")
    devices = [P.pmos(layout, 2, 1, nf=2, name=n, well=False) for n in ("pm", "pm", "pm[0]")]
    assert [d.cell.name for d in devices] == ["pm", "pm$1", "pm[0]"]
    for i, d in enumerate(devices):
        P.place(row_cell, d, i * 6.0, 0)
    P.draw(row_cell, "NWell", row_cell.bbox().enlarged(400))
    top.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans()))
    gds = tmp_path / "row.gds"
    layout.write(str(gds))
    lvs = write(tmp_path, "row_lvs.spice", ".subckt top\nM1 d g s b sg13_lv_pmos w=2u l=1u ng=2 m=3\n.ends\n")
    r = pex.magic(get_kit("ihp-sg13g2"), gds, "top", tmp_path / "run")
    c = devicecount.compare(r.netlist, lvs, "top")
    assert c.ok and c.devices == 6, c.reason


def test_magic_on_an_unreadable_layout_is_an_error(tmp_path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    with pytest.raises(AvocetError, match="x.gds: cannot read layout"):
        pex.magic(get_kit("ihp-sg13g2"), gds, "top", tmp_path / "run")


def test_magic_without_the_top_cell_is_an_error(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    with pytest.raises(AvocetError, match="other.gds: cell 'top' not in layout"):
        pex.magic(get_kit("ihp-sg13g2"), gds, "top", tmp_path / "run")


# ---- Magic, as extract()'s fallback, on tsense_fe ----

def failing_kpex(tmp_path) -> Path:
    script = tmp_path / "kpex"
    script.write_text("#!/bin/sh\nexit 1\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_magic_fallback_keeps_every_tsense_fe_device(tmp_path, monkeypatch):
    kit, block = get_kit("ihp-sg13g2"), project.block("tsense_fe")
    gds = steps.build_layout(kit, block, tmp_path / "tsense_fe.gds")
    _, lvs_nl = steps.netlists(kit, block, out=tmp_path / "netlist")
    monkeypatch.setenv("AVOCET_KPEX", str(failing_kpex(tmp_path)))
    r = pex.extract(kit, gds, "tsense_fe", lvs_nl, tmp_path / "pex")
    assert r.extractor.startswith("magic") and "exited 1" in r.fallback_reason
    assert r.devices.ok, r.devices.reason
    assert r.devices.devices == r.devices.reference_devices > 0
    assert {m.model for m in r.devices.models} >= {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
    assert r.seconds < 120, f"Magic took {r.seconds:.0f} s"

