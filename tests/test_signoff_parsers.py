"""Sign-off parsers and geometry checks on tiny inputs: no tool is run."""
from __future__ import annotations

from pathlib import Path

import pytest

import klayout.db as kdb

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.signoff.drc import category_name, parse_lyrdb
from avocet.signoff.guardring import check_guard_ring
from avocet.signoff.lvs import log_verdict
from avocet.signoff.pex import extracted_subckt

CASES = Path(__file__).parent / "cases"


# ---- DRC report ----

def test_lyrdb_with_no_items_is_clean():
    rep = parse_lyrdb(CASES / "drc_zero_items.lyrdb.xml")
    assert rep.count == 0
    assert rep.rules == {}
    assert rep.top_cell == "tiny"


def test_lyrdb_with_one_item_counts_it_under_its_rule():
    rep = parse_lyrdb(CASES / "drc_one_item.lyrdb.xml")
    assert rep.count == 1
    assert rep.rules == {"M1.a": 1}
    assert "Metal1 width" in rep.descriptions["M1.a"]


def test_category_references_keep_dotted_rule_names():
    assert category_name("'M1.a'") == "M1.a"
    assert category_name("'group'.'M1.a'") == "group.M1.a"
    assert category_name("plain") == "plain"


def test_lyrdb_missing_or_not_a_report_is_an_avocet_error(tmp_path):
    with pytest.raises(AvocetError):
        parse_lyrdb(tmp_path / "none.lyrdb")
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<other/>")
    with pytest.raises(AvocetError, match="not a KLayout report"):
        parse_lyrdb(bad)
    cut = tmp_path / "cut.lyrdb"
    cut.write_text("<report-database><items><item>")
    with pytest.raises(AvocetError, match="unreadable"):
        parse_lyrdb(cut)


# ---- LVS log verdict ----

def test_lvs_log_verdict(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("...\nINFO : Congratulations! Netlists match.\n")
    assert log_verdict(log) is True
    log.write_text("...\nERROR : Netlists don't match\n")
    assert log_verdict(log) is False
    log.write_text("ERROR: 'source': Cell name x not found\n")
    assert log_verdict(log) is None


# ---- guard ring ----

RING_OUT = 10.0   # um, outer edge of the square ring
RING_W = 0.5      # um, ring width


def _box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.DBox(x1, y1, x2, y2))


def _ring(cell, layout, gap: float = 0.0, metal_gap: float = 0.0):
    """Square p+ ring of four bars; `gap` cuts the top bar of the p+ Activ."""
    o, w = RING_OUT, RING_W
    bars = [(0, 0, o, w), (0, 0, w, o), (o - w, 0, o, o)]
    top = (0, o - w, o, o)
    for name in ("Activ", "pSD", "Metal1"):
        cut = gap if name == "Activ" else metal_gap if name == "Metal1" else 0.0
        for bar in bars:
            _box(cell, layout, name, *bar)
        if cut:
            mid = o / 2
            _box(cell, layout, name, top[0], top[1], mid - cut / 2, top[3])
            _box(cell, layout, name, mid + cut / 2, top[1], top[2], top[3])
        else:
            _box(cell, layout, name, *top)


def _layout(gap=0.0, metal_gap=0.0, device=(3.0, 3.0, 7.0, 7.0), poly_top=8.0):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guarded")
    _ring(top, layout, gap=gap, metal_gap=metal_gap)
    # an NMOS: Activ with a gate across it, and a p+ diffusion (PMOS-like) beside it
    _box(top, layout, "Activ", *device)
    _box(top, layout, "GatPoly", 4.8, 2.5, 5.2, poly_top)
    _box(top, layout, "Activ", 1.5, 1.5, 2.5, 2.5)
    _box(top, layout, "pSD", 1.3, 1.3, 2.7, 2.7)
    return layout


def test_closed_ring_around_devices_passes():
    res = check_guard_ring(_layout(), "guarded")
    assert res.closed and res.metal_closed and res.encloses, res.reason
    assert res.ok
    assert res.holes == 1
    assert res.devices >= 2


def test_ring_with_a_gap_fails_as_open():
    res = check_guard_ring(_layout(gap=0.1), "guarded")
    assert not res.closed
    assert not res.ok
    assert res.holes == 0
    assert "open" in res.reason


def test_device_sticking_out_of_the_ring_fails():
    res = check_guard_ring(_layout(poly_top=RING_OUT + 1.0), "guarded")
    assert res.closed
    assert not res.encloses
    assert not res.ok
    assert res.outside and res.outside[0][3] == pytest.approx(RING_OUT + 1.0)
    assert "outside" in res.reason


def test_device_wholly_outside_the_ring_fails():
    res = check_guard_ring(_layout(device=(12.0, 3.0, 14.0, 5.0)), "guarded")
    assert res.closed and not res.encloses


def test_gap_in_the_metal1_over_the_ring_fails():
    res = check_guard_ring(_layout(metal_gap=0.3), "guarded")
    assert res.closed and res.encloses
    assert not res.metal_closed and not res.ok
    assert "Metal1" in res.reason


def test_ring_in_a_child_cell_and_gds_input(tmp_path):
    layout = _layout()
    parent = layout.create_cell("parent")
    parent.insert(kdb.CellInstArray(layout.cell("guarded").cell_index(), kdb.Trans()))
    gds = tmp_path / "ring.gds"
    layout.write(str(gds))
    assert check_guard_ring(gds, "parent").ok
    with pytest.raises(AvocetError):
        check_guard_ring(gds, "nosuch")


def test_no_ring_at_all():
    layout = kdb.Layout()
    top = layout.create_cell("empty")
    _box(top, layout, "Activ", 0, 0, 1, 1)
    res = check_guard_ring(layout, top)
    assert not res.ok and "no p+ Activ" in res.reason


# ---- extracted netlist pins by name ----

KPEX_LIKE = """\
*** NGSPICE file created by KLayout-PEX 0.6.12
.SUBCKT amp VDD OUT
+ IN VSS sub!
X$1 OUT IN VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07
Cext_1 IN OUT 0.05f
Cext_2 OUT sub! 0.1f
.ENDS amp
"""


def _wrapper(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    start = lines.index(next(l for l in lines if l.lower().startswith(f".subckt {name} ")))
    return lines[start:start + 3]


def test_reordered_pins_are_mapped_by_name(tmp_path):
    net = tmp_path / "amp.spice"
    net.write_text(KPEX_LIKE)
    text = extracted_subckt(net, "amp", ["in", "OUT", "VDD", "VSS"], ties={"sub!": "VSS"})
    header, inst, ends = _wrapper(text, "amp")
    assert header.split()[2:] == ["in", "OUT", "VDD", "VSS"]
    # extracted port order VDD OUT IN VSS sub!, each connected to the pin of that name
    assert inst.split() == ["Xpex", "VDD", "OUT", "in", "VSS", "VSS", "amp__pex"]
    assert ends.lower() == ".ends amp"
    # the extracted body is kept whole under the inner name
    assert ".SUBCKT amp__pex VDD OUT IN VSS sub!" in text
    assert "Cext_2 OUT sub! 0.1f" in text and ".ends amp__pex" in text
    assert "kpex 0.6.12" in text.splitlines()[0]


def test_missing_pin_raises(tmp_path):
    net = tmp_path / "amp.spice"
    net.write_text(KPEX_LIKE)
    with pytest.raises(AvocetError, match="BIAS"):
        extracted_subckt(net, "amp", ["IN", "OUT", "VDD", "VSS", "BIAS"], ties={"sub!": "VSS"})


def test_untied_extra_port_raises(tmp_path):
    net = tmp_path / "amp.spice"
    net.write_text(KPEX_LIKE)
    with pytest.raises(AvocetError, match="sub!"):
        extracted_subckt(net, "amp", ["IN", "OUT", "VDD", "VSS"])


def test_missing_subckt_raises(tmp_path):
    net = tmp_path / "amp.spice"
    net.write_text(KPEX_LIKE)
    with pytest.raises(AvocetError, match="no .subckt other"):
        extracted_subckt(net, "other", ["IN"])
