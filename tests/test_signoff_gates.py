"""Each sign-off gate's verdict, on inputs that tell a working gate from a broken one.

DRC and LVS run stand-in runners (tests/cases/signoff/standin_*.py) that leave a
chosen report and exit code, so the wrappers are judged without KLayout's decks;
the LVS databases there were written once by the kit's real runner
(make_lvs_fixtures.py). The real decks on the primitives are in test_primitives.py.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.signoff.drc import run_drc
from avocet.signoff.guardring import check_guard_ring
from avocet.signoff.lvs import MATCH_LINE, MISMATCH_LINE, finger_mismatches, judge, run_lvs

CASES = Path(__file__).parent / "cases" / "signoff"


@dataclass(frozen=True)
class StandInKit:
    drc_runner: Path = CASES / "standin_drc.py"
    lvs_runner: Path = CASES / "standin_lvs.py"
    env: dict = field(default_factory=dict)


KIT = StandInKit()


@pytest.fixture
def layout_file(tmp_path):
    # the stand-ins never open it; the wrappers only need it to exist
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"")
    return gds


# ---- DRC ----

def _drc(monkeypatch, gds, run_dir, report: str | None, code: int):
    monkeypatch.delenv("AVOCET_STANDIN_LYRDB", raising=False)
    if report:
        monkeypatch.setenv("AVOCET_STANDIN_LYRDB", str(CASES / report))
    monkeypatch.setenv("AVOCET_STANDIN_EXIT", str(code))
    return run_drc(KIT, gds, "tiny", run_dir)


def test_drc_clean_report_and_exit_0_passes(monkeypatch, layout_file, tmp_path):
    r = _drc(monkeypatch, layout_file, tmp_path / "drc", "drc_tiny_clean.lyrdb.xml", 0)
    assert r.passed and r.count == 0 and r.rules == {}
    assert r.report.name == "blk_tiny_full.lyrdb"
    assert r.summary() == "DRC clean"


@pytest.mark.parametrize("code", [1, 0])
def test_drc_items_fail_counted_per_rule(monkeypatch, layout_file, tmp_path, code):
    # exit 1 is what the runner gives for violations; exit 0 with items must fail all the same
    r = _drc(monkeypatch, layout_file, tmp_path / "drc", "drc_tiny_three_items.lyrdb.xml", code)
    assert not r.passed
    assert r.count == 3
    assert r.rules == {"Cnt.b": 1, "M1.a": 2}
    assert r.exit_code == code
    assert r.summary().startswith("DRC 3 violation(s): M1.a=2, Cnt.b=1")


@pytest.mark.parametrize("code", [1, 2])
def test_drc_failing_runner_with_an_empty_report_is_an_error(monkeypatch, layout_file, tmp_path, code):
    with pytest.raises(AvocetError, match="no items") as exc:
        _drc(monkeypatch, layout_file, tmp_path / "drc", "drc_tiny_clean.lyrdb.xml", code)
    assert exc.value.path == str(tmp_path / "drc" / "avocet_drc.log")
    assert "stand-in deck failed" in str(exc.value)


@pytest.mark.parametrize("code", [0, 1])
def test_drc_without_a_report_is_an_error_naming_the_log(monkeypatch, layout_file, tmp_path, code):
    with pytest.raises(AvocetError, match="no report") as exc:
        _drc(monkeypatch, layout_file, tmp_path / "drc", None, code)
    assert exc.value.path == str(tmp_path / "drc" / "avocet_drc.log")


@pytest.mark.parametrize("stale", ["blk_tiny_full.lyrdb", "blk_tiny_main.lyrdb"])
def test_drc_stale_report_of_an_earlier_run_is_not_read(monkeypatch, layout_file, tmp_path, stale):
    # a merged report and a lone deck part are both read when fresh, so neither may survive
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    (run_dir / stale).write_text((CASES / "drc_tiny_clean.lyrdb.xml").read_text())
    with pytest.raises(AvocetError, match="no report"):
        _drc(monkeypatch, layout_file, run_dir, None, 0)


def test_drc_report_of_another_cell_is_an_error(monkeypatch, layout_file, tmp_path):
    other = tmp_path / "other.lyrdb.xml"
    other.write_text((CASES / "drc_tiny_clean.lyrdb.xml").read_text()
                     .replace("<top-cell>tiny</top-cell>", "<top-cell>other</top-cell>"))
    monkeypatch.setenv("AVOCET_STANDIN_LYRDB", str(other))
    monkeypatch.setenv("AVOCET_STANDIN_EXIT", "0")
    with pytest.raises(AvocetError, match="'other'"):
        run_drc(KIT, layout_file, "tiny", tmp_path / "drc")


# ---- LVS ----

LOGS = {
    "match": f"INFO : Starting SG13G2 LVS Comparison in strict port mode.\nINFO : {MATCH_LINE}\n",
    "mismatch": f"INFO : Starting SG13G2 LVS Comparison in strict port mode.\nERROR : {MISMATCH_LINE}\n",
}
NO_VERDICT = "ERROR : In line 12 of netlist: unknown device\n"
DBS = ("match", "wrong_w", "missing_device")


def _lvsdb(db: str) -> Path:
    return CASES / f"lvs_tiny_{db}.lvsdb.txt"


def _netlist(db: str) -> Path:
    return CASES / f"lvs_tiny_{db}.spice"


def _klog(tmp_path, text: str) -> Path:
    log = tmp_path / "tiny.log"
    log.write_text(text)
    return log


@pytest.mark.parametrize("db", DBS)
@pytest.mark.parametrize("said", ["match", "mismatch"])
def test_lvs_needs_both_the_log_and_the_lvsdb_to_match(tmp_path, db, said):
    match, details = judge(_klog(tmp_path, LOGS[said]), _lvsdb(db), "tiny", _netlist(db))
    assert match is (db == "match" and said == "match"), details
    if match:
        assert details == []
    elif db == "match":
        # nothing differs in the cross-reference: only the log knows, and it is said so
        assert details == ["top-level ports differ (a pin label missing or misnamed in the layout); "
                           "see the log"]
    else:
        assert details[0] == "circuit tiny <-> TINY: NoMatch"


def test_lvs_details_name_what_differs(tmp_path):
    log = _klog(tmp_path, LOGS["match"])
    _, details = judge(log, _lvsdb("missing_device"), "tiny", _netlist("missing_device"))
    assert "  device 2 (sg13_lv_nmos): in schematic only" in details
    _, details = judge(log, _lvsdb("wrong_w"), "tiny", _netlist("wrong_w"))
    assert "  device 1 (sg13_lv_nmos): in schematic only" in details
    assert "  device $1 (sg13_lv_nmos): in layout only" in details


@pytest.mark.parametrize("db", DBS)
def test_lvs_log_without_a_verdict_is_an_error(tmp_path, db):
    log = _klog(tmp_path, NO_VERDICT)
    with pytest.raises(AvocetError, match="neither") as exc:
        judge(log, _lvsdb(db), "tiny", _netlist(db))
    assert exc.value.path == str(log)
    assert "unknown device" in str(exc.value)


def test_lvs_against_a_schematic_without_the_top_cell_fails(tmp_path):
    match, details = judge(_klog(tmp_path, LOGS["match"]), _lvsdb("match"), "other", _netlist("match"))
    assert not match
    assert "schematic netlist has no circuit named 'other'" in details


def test_lvs_lvsdb_that_did_not_compare_the_top_cell_fails(tmp_path):
    # the same database with the layout's top cell renamed: all it compared matched,
    # but not the cell asked for
    lvsdb = tmp_path / "renamed.lvsdb"
    text = _lvsdb("match").read_text()
    for old, new in (("W(tiny)", "W(tinz)"), ("X(tiny\n", "X(tinz\n"), ("X(tiny TINY", "X(tinz TINY")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    lvsdb.write_text(text)
    match, details = judge(_klog(tmp_path, LOGS["match"]), lvsdb, "tiny", _netlist("match"))
    assert not match
    assert details == ["layout circuit 'tiny' is not in the cross-reference (not compared)"]


def _with_ng(tmp_path, ng: int) -> Path:
    spice = tmp_path / f"ng{ng}.spice"
    spice.write_text(_netlist("match").read_text().replace("ng=2", f"ng={ng}"))
    return spice


def test_finger_count_is_compared_on_the_fixture(tmp_path):
    """Two fingers drawn: the deck matches any ng (it has none), the fingers check does not."""
    assert finger_mismatches(_lvsdb("match"), _netlist("match")) == []
    log = _klog(tmp_path, LOGS["match"])
    for ng in (1, 3):
        spice = _with_ng(tmp_path, ng)
        want = f"device M1: ng={ng} in the schematic, 2 gate fingers drawn"
        assert finger_mismatches(_lvsdb("match"), spice) == [want]
        match, details = judge(log, _lvsdb("match"), "tiny", spice)
        assert not match and details == [want]


def _lvs(monkeypatch, gds, run_dir, db: str | None, klog: str | None, netlist=None):
    for var in ("AVOCET_STANDIN_LVSDB", "AVOCET_STANDIN_KLOG", "AVOCET_STANDIN_EXIT"):
        monkeypatch.delenv(var, raising=False)
    if db:
        monkeypatch.setenv("AVOCET_STANDIN_LVSDB", str(_lvsdb(db)))
    if klog is not None:
        monkeypatch.setenv("AVOCET_STANDIN_KLOG", klog)
    return run_lvs(KIT, gds, "tiny", netlist or _netlist(db or "match"), run_dir)


@pytest.mark.parametrize("db", DBS)
@pytest.mark.parametrize("said", ["match", "mismatch"])
def test_run_lvs_match_comes_from_the_log_and_the_lvsdb_together(monkeypatch, layout_file,
                                                                  tmp_path, db, said):
    r = _lvs(monkeypatch, layout_file, tmp_path / "lvs", db, LOGS[said])
    assert r.match is (db == "match" and said == "match"), r.mismatches
    assert r.lvsdb == tmp_path / "lvs" / "blk.lvsdb"
    assert r.summary().startswith("LVS match" if r.match else "LVS mismatch: ")


def test_run_lvs_compares_fingers(monkeypatch, layout_file, tmp_path):
    r = _lvs(monkeypatch, layout_file, tmp_path / "lvs", "match", LOGS["match"],
             netlist=_with_ng(tmp_path, 3))
    assert not r.match
    assert r.mismatches == ["device M1: ng=3 in the schematic, 2 gate fingers drawn"]


@pytest.mark.parametrize("db, klog, what", [
    ("match", None, "no KLayout log"),
    (None, LOGS["match"], "did not finish"),
    ("match", NO_VERDICT, "did not finish"),
])
def test_run_lvs_without_its_outputs_is_an_error(monkeypatch, layout_file, tmp_path, db, klog, what):
    with pytest.raises(AvocetError, match=what):
        _lvs(monkeypatch, layout_file, tmp_path / "lvs", db, klog)


def test_run_lvs_does_not_read_outputs_of_an_earlier_run(monkeypatch, layout_file, tmp_path):
    run_dir = tmp_path / "lvs"
    run_dir.mkdir()
    (run_dir / "blk.lvsdb").write_bytes(_lvsdb("match").read_bytes())
    (run_dir / "blk.log").write_text(LOGS["match"])
    with pytest.raises(AvocetError, match="no KLayout log"):
        _lvs(monkeypatch, layout_file, run_dir, None, None)


# ---- guard ring ----

def _box(cell, name, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(kdb.DBox(x1, y1, x2, y2))


def _p_plus(cell, box, metal: bool = True):
    for name in ("Activ", "pSD") + (("Metal1",) if metal else ()):
        _box(cell, name, *box)


def _square_ring(cell, x0, y0, size=10.0, w=0.5, gap=0.0):
    """p+ ring with Metal1 over it; `gap` cuts the top bar."""
    _p_plus(cell, (x0, y0, x0 + size, y0 + w))
    _p_plus(cell, (x0, y0, x0 + w, y0 + size))
    _p_plus(cell, (x0 + size - w, y0, x0 + size, y0 + size))
    mid = x0 + size / 2
    _p_plus(cell, (x0, y0 + size - w, mid - gap / 2, y0 + size))
    _p_plus(cell, (mid + gap / 2, y0 + size - w, x0 + size, y0 + size))


def _guarded(shape: str):
    """A ring of the named shape with an NMOS-like device in its (left) hole."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guarded")
    _square_ring(top, 0, 0, gap=0.2 if shape == "gap" else 0.0)
    if shape in ("bar", "bar_no_metal"):
        # a p+ strip across the middle: two holes, though every outer edge is closed
        _p_plus(top, (4.75, 0, 5.25, 10), metal=shape == "bar")
    elif shape == "figure8":
        _square_ring(top, 12, 0)
        _p_plus(top, (9.5, 4.5, 12.5, 5.5))
    _box(top, "Activ", 1.5, 3, 3.5, 7)
    _box(top, "GatPoly", 2.3, 2.5, 2.7, 7.5)
    return layout


def test_ring_with_one_hole_passes():
    res = check_guard_ring(_guarded("one"), "guarded")
    assert res.holes == 1 and res.closed and res.ok, res.reason


def test_ring_with_no_hole_fails():
    res = check_guard_ring(_guarded("gap"), "guarded")
    assert res.holes == 0 and not res.closed and not res.ok
    assert "open" in res.reason


@pytest.mark.parametrize("shape", ["bar", "bar_no_metal", "figure8"])
def test_ring_with_more_than_one_hole_is_not_closed(shape):
    res = check_guard_ring(_guarded(shape), "guarded")
    assert res.holes == 2
    assert not res.closed
    assert not res.encloses
    assert not res.ok
    assert "2 holes" in res.reason
    assert "open ring" not in res.reason


# ---- p+ ring around an n+ ring ----
# p+ ring 0..30 x 0..20; inside it an NMOS on the left and an n+ ring 12..26 x 3..17
# in NWell with a PMOS in its hole.

P_RING = (0.0, 0.0, 30.0, 20.0)
N_RING = (12.0, 3.0, 26.0, 17.0)
RING_W = 0.5


def _n_plus(cell, box, metal: bool = True):
    for name in ("Activ",) + (("Metal1",) if metal else ()):
        _box(cell, name, *box)


def _frame(cell, draw, outline, gap=0.0, metal_gap=0.0):
    """A rectangular ring of `draw` strips; `gap` cuts the top bar, `metal_gap` only its Metal1."""
    x0, y0, x1, y1 = outline
    w = RING_W
    draw(cell, (x0, y0, x1, y0 + w))
    draw(cell, (x0, y0, x0 + w, y1))
    draw(cell, (x1 - w, y0, x1, y1))
    mid = (x0 + x1) / 2
    cut = max(gap, metal_gap) / 2
    draw(cell, (x0, y1 - w, mid - cut, y1))
    draw(cell, (mid + cut, y1 - w, x1, y1))
    if metal_gap and not gap:
        draw(cell, (mid - cut, y1 - w, mid + cut, y1), metal=False)


def _mos(top, box, p: bool, well: bool):
    _box(top, "Activ", *box)
    x0, y0, x1, y1 = box
    _box(top, "GatPoly", (x0 + x1) / 2 - 0.2, y0 - 0.5, (x0 + x1) / 2 + 0.2, y1 + 0.5)
    if p:
        _box(top, "pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    if well:
        _box(top, "NWell", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)


def _two_rings(fault: str = "", well: str = "cover"):
    """Both rings good, except the one `fault` names; `well` is how NWell lies under the n+ ring."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_rings")
    _frame(top, _p_plus, P_RING, gap=0.2 if fault == "p_gap" else 0.0)
    _frame(top, _n_plus, N_RING, gap=0.2 if fault == "n_gap" else 0.0,
           metal_gap=0.4 if fault == "n_metal" else 0.0)
    x0, y0, x1, y1 = N_RING
    if well == "cover":
        _box(top, "NWell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    else:
        # a band under the ring only; the PMOS brings its own well
        for box in ((x0, y0, x1, y0 + RING_W), (x0, y0, x0 + RING_W, y1),
                    (x1 - RING_W, y0, x1, y1), (x0, y1 - RING_W, x1, y1)):
            x_lo, y_lo, x_hi, y_hi = box
            _box(top, "NWell", x_lo - 0.5, y_lo - 0.5, x_hi + 0.5, y_hi + 0.5)
    if fault == "n_two_holes":
        _n_plus(top, (22.0, y0, 22.5, y1))
    _mos(top, (2.0, 5.0, 5.0, 10.0), p=False, well=False)
    if fault == "pmos_out":
        _mos(top, (6.0, 13.0, 9.0, 16.0), p=True, well=True)
    else:
        _mos(top, (16.0, 8.0, 19.0, 12.0), p=True, well=well == "band")
    return layout


@pytest.mark.parametrize("well", ["cover", "band"])
def test_p_ring_around_n_ring_passes(well):
    res = check_guard_ring(_two_rings(well=well), "two_rings", n_ring=True)
    assert res.ok, res.reason
    for ring in (res.p, res.n):
        assert ring.closed and ring.metal_closed and ring.encloses and ring.holes == 1
    assert res.p.devices == 3          # NMOS, PMOS, the n+ ring
    assert res.n.devices == 1          # the PMOS
    assert res.reason == ("p+ ring: closed, encloses 3 device shapes; "
                          "n+ ring: closed, encloses 1 PMOS shape")


def test_n_ring_is_checked_only_when_asked_for():
    res = check_guard_ring(_two_rings("n_gap"), "two_rings")
    assert res.ok and res.n is None
    assert "n+" not in res.reason


def test_gap_in_the_n_ring_fails_while_the_p_ring_stays_closed():
    res = check_guard_ring(_two_rings("n_gap"), "two_rings", n_ring=True)
    assert not res.ok
    assert res.p.ok and res.p.closed
    assert not res.n.closed and res.n.holes == 0 and not res.n.encloses
    assert "n+ ring: open" in res.reason
    assert res.reason.startswith("p+ ring: closed, encloses")


def test_gap_in_the_p_ring_fails_while_the_n_ring_stays_closed():
    res = check_guard_ring(_two_rings("p_gap"), "two_rings", n_ring=True)
    assert not res.ok
    assert not res.p.closed and res.p.holes == 0
    assert res.n.ok and res.n.closed
    assert "p+ ring: open" in res.reason
    assert "n+ ring: closed, encloses 1 PMOS shape" in res.reason


def test_broken_metal1_over_the_n_ring_fails():
    res = check_guard_ring(_two_rings("n_metal"), "two_rings", n_ring=True)
    assert not res.ok
    assert res.p.ok
    assert res.n.closed and res.n.encloses and not res.n.metal_closed
    assert "n+ ring: Metal1 over it is not a closed loop" in res.reason


def test_pmos_outside_the_n_ring_fails_though_inside_the_p_ring():
    res = check_guard_ring(_two_rings("pmos_out"), "two_rings", n_ring=True)
    assert not res.ok
    assert res.p.ok
    assert res.n.closed and res.n.metal_closed and not res.n.encloses
    assert res.n.outside == [(6.0, 13.0, 9.0, 16.0)]
    assert "n+ ring: 1 PMOS shape lies outside its hole" in res.reason


def test_n_ring_with_two_holes_fails():
    res = check_guard_ring(_two_rings("n_two_holes"), "two_rings", n_ring=True)
    assert not res.ok
    assert res.p.ok
    assert res.n.holes == 2 and not res.n.closed and not res.n.encloses
    assert "n+ ring: 2 holes" in res.reason


def test_asking_for_an_n_ring_where_there_is_none_fails():
    res = check_guard_ring(_guarded("one"), "guarded", n_ring=True)
    assert res.p.ok and not res.ok
    assert "n+ ring: no n+ Activ" in res.reason
