"""Sign-off parsers and geometry checks on tiny inputs: no tool is run."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import klayout.db as kdb

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.signoff.drc import category_name, parse_lyrdb
from avocet.signoff.guardring import check_guard_ring
from avocet.signoff.lvs import judge, log_verdict, lvsdb_mismatches, two_values, xref_errors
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


# A clean report is one without items: every other part of it must be there, or a report
# cut down to nothing would read as a clean run. Each garbling below starts from a clean report.
CLEAN_REPORTS = [CASES / "drc_zero_items.lyrdb.xml", CASES / "signoff" / "drc_tiny_clean.lyrdb.xml"]
GARBLED = {
    "no top cell": (lambda t: re.sub(r"\s*<top-cell>[^<]*</top-cell>", "", t), "no top cell"),
    "empty top cell": (lambda t: re.sub(r"<top-cell>[^<]*</top-cell>", "<top-cell></top-cell>", t),
                       "no top cell"),
    "no categories": (lambda t: re.sub(r"\n <categories>.*?\n </categories>", "", t, flags=re.S),
                      "no <categories> section"),
    "empty categories": (lambda t: re.sub(r"\n <categories>.*?\n </categories>",
                                          "\n <categories>\n </categories>", t, flags=re.S),
                         "empty <categories> section"),
    "no items": (lambda t: re.sub(r"\s*<items>\s*</items>", "", t), "no <items> section"),
}


@pytest.mark.parametrize("clean", CLEAN_REPORTS, ids=lambda p: p.name)
def test_clean_reports_have_every_part_a_verdict_needs(clean):
    rep = parse_lyrdb(clean)
    assert rep.count == 0 and rep.top_cell == "tiny"


@pytest.mark.parametrize("clean", CLEAN_REPORTS, ids=lambda p: p.name)
@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_clean_report_missing_a_part_is_an_error_naming_the_file(tmp_path, clean, garble):
    edit, says = GARBLED[garble]
    text = clean.read_text()
    garbled = edit(text)
    assert garbled != text, "the garbling found nothing to remove"
    bad = tmp_path / clean.name
    bad.write_text(garbled)
    with pytest.raises(AvocetError, match=re.escape(says)) as exc:
        parse_lyrdb(bad)
    assert exc.value.path == str(bad.resolve())


def test_report_missing_top_cell_and_categories_says_both(tmp_path):
    text = (CASES / "drc_zero_items.lyrdb.xml").read_text()
    bad = tmp_path / "bare.lyrdb"
    bad.write_text(GARBLED["no categories"][0](GARBLED["no top cell"][0](text)))
    with pytest.raises(AvocetError) as exc:
        parse_lyrdb(bad)
    assert "no top cell" in str(exc.value) and "no <categories> section" in str(exc.value)


@pytest.mark.parametrize("garble", ["no top cell", "no categories"])
def test_drc_gate_with_exit_0_does_not_pass_a_garbled_clean_report(tmp_path, monkeypatch, garble):
    """The whole gate, with the stand-in runner exiting 0 (a clean run) beside the garbled report."""
    from dataclasses import dataclass, field

    from avocet.signoff.drc import run_drc

    @dataclass(frozen=True)
    class StandInKit:
        drc_runner: Path = CASES / "signoff" / "standin_drc.py"
        env: dict = field(default_factory=dict)

    report = tmp_path / "garbled.lyrdb.xml"
    report.write_text(GARBLED[garble][0]((CASES / "signoff" / "drc_tiny_clean.lyrdb.xml").read_text()))
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"")   # the stand-in never opens it
    monkeypatch.setenv("AVOCET_STANDIN_LYRDB", str(report))
    monkeypatch.setenv("AVOCET_STANDIN_EXIT", "0")
    with pytest.raises(AvocetError, match=re.escape(GARBLED[garble][1])) as exc:
        run_drc(StandInKit(), gds, "tiny", tmp_path / "drc")
    assert exc.value.path == str(tmp_path / "drc" / "blk_tiny_full.lyrdb")


# ---- LVS log verdict ----

def test_lvs_log_verdict(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("...\nINFO : Congratulations! Netlists match.\n")
    assert log_verdict(log) is True
    log.write_text("...\nERROR : Netlists don't match\n")
    assert log_verdict(log) is False
    log.write_text("ERROR: 'source': Cell name x not found\n")
    assert log_verdict(log) is None


# ---- LVS mismatch lines ----

LVS_CASES = CASES / "signoff"
MISMATCH_LOG = "INFO : Starting SG13G2 LVS Comparison in strict port mode.\nERROR : Netlists don't match\n"


@pytest.mark.parametrize("a, b, want", [
    (16.0, 16.005, ("16", "16.005")),            # one 5 nm grid step
    (15.999999999999998, 16.005, ("16", "16.005")),  # a summed W's last-bit noise is not printed
    (1280.0, 1280.005, ("1280", "1280.005")),    # ':g' (6 digits) said 1280 vs 1280.01
    (12800.0, 12800.005, ("12800", "12800.005")),  # ':g' said 12800 vs 12800
    (1.0, 1.0000001, ("1", "1.0000001")),        # more digits only where the values need them
    (1.0, 1.0000000000001, ("1", "1.0000000000001")),  # past 12 digits when those say 1 and 1
    (0.13, 0.5, ("0.13", "0.5")),
    (77200.0, 77200.0, ("77200", "77200")),      # equal values: the shortest form of each
])
def test_two_values_print_enough_digits_to_differ(a, b, want):
    assert two_values(a, b) == want


def test_lvs_parameter_mismatch_line_shows_both_values_and_the_unit(tmp_path):
    """W 1.005u in the netlist for 1u drawn (make_lvs_fixtures.py, w_step): the deck pairs M1
    with a warning, and the line says both W, layout first, in the parameter's unit."""
    details = lvsdb_mismatches(LVS_CASES / "lvs_tiny_w_step.lvsdb.txt", "tiny")
    assert "  device $1 (sg13_lv_nmos) <-> 1 (sg13_lv_nmos): MatchWithWarning (W 1 vs 1.005 um)" in details
    log = tmp_path / "tiny.log"
    log.write_text(MISMATCH_LOG)
    match, judged = judge(log, LVS_CASES / "lvs_tiny_w_step.lvsdb.txt", "tiny",
                          LVS_CASES / "lvs_tiny_w_step.spice")
    assert not match and judged == details


def test_lvs_port_mismatch_of_the_wrapper_is_named(tmp_path):
    """G and D swapped on the .subckt line, run through the wrapper: every circuit pairs, and
    only the strict port check's entries in the .lvsdb say which ports; they decide."""
    lvsdb = LVS_CASES / "lvs_tiny_port_swap.lvsdb.txt"
    want = ["circuit tiny_lvs_wrap: Port mismatch 'D' vs. 'G' (layout vs. schematic)",
            "circuit tiny_lvs_wrap: Port mismatch 'G' vs. 'D' (layout vs. schematic)"]
    assert lvsdb_mismatches(lvsdb, "tiny_lvs_wrap") == want
    log = tmp_path / "tiny.log"
    log.write_text(MISMATCH_LOG)
    assert judge(log, lvsdb, "tiny_lvs_wrap", LVS_CASES / "lvs_tiny_port_swap.spice") == (False, want)


def test_lvs_errors_of_an_unpaired_circuit_are_not_repeated():
    """The compare logs one error per unmatched net; the cross-reference lines say those already."""
    lvsdb = LVS_CASES / "lvs_tiny_wrong_w.lvsdb.txt"
    assert "Net S is not matching any net from reference netlist" in xref_errors(lvsdb)["tiny"]
    assert not any("not matching any net" in d for d in lvsdb_mismatches(lvsdb, "tiny"))
    assert xref_errors(LVS_CASES / "lvs_tiny_match.lvsdb.txt") == {}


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
