"""Matched-group geometry on synthetic layouts: centroid, unit sizes, end dummies, orientation.

Every limit is probed from both sides in a layout where only that one item is
off, so a verdict that passes or fails for the wrong reason shows up.
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.kits.ihp_sg13g2.primitives import pmos, rppd
from avocet.signoff import matching
from avocet.signoff.matching import Group, check_matching, summary_lines

TOP = "top"

# ---- a 1:4 pmos pair, common centroid D A A B A A D along x

UNIT_W, UNIT_L = 8.0, 4.0      # one finger per unit cell
MOS_PITCH = 6000               # nm, gate centre to gate centre: 2.0 um between gate edges
MOS_SLOTS = ["D_lo", "MP1_u0", "MP1_u1", "MP2_u0", "MP1_u2", "MP1_u3", "D_hi"]
IN_SUBCELL = "MP1_u1"          # drawn inside a sub-cell whose instance carries the mirror
ROW_ORIENT = kdb.Trans.M0      # the row is mirrored (gates and drains facing down)

# ---- a 1:2.5 rppd pair, horizontal strips stacked along y, R1 centred on row 3

RES_W, RES_L = 0.5, 150.0
RES_PITCH = 1600               # nm, strip centre to strip centre: 1.1 um between strips
RES_ROWS = ["RD_lo", "R2b", "R2c", "R1a", "R2a", "R1b", "R2d", "R2e", "RD_hi"]
RES_ORIENT = kdb.Trans.R90     # rppd draws vertical bodies; turned to run along x


def _new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(TOP)
    return layout


def _anchor(cell, *names):
    """Bounding box of (name0 AND name1 ...) in the cell's own coordinates."""
    ly = cell.layout()
    region = None
    for n in names:
        r = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[n])))
        region = r if region is None else region & r
    return region.bbox()


def _put(top, cell, anchor, orient, x, y, via_subcell=False):
    """Place cell with `orient` so that its anchor box is centred on (x, y) nm in top."""
    b = anchor.transformed(kdb.Trans(orient, 0, 0))
    t = kdb.Trans(orient, x - b.center().x, y - b.center().y)
    if not via_subcell:
        top.insert(kdb.CellInstArray(cell.cell_index(), t))
        return
    ly = top.layout()
    sub = ly.create_cell(ly.unique_cell_name(cell.name + "_holder"))
    inner = kdb.Trans(kdb.Trans.R0, 1000, 500)
    sub.insert(kdb.CellInstArray(cell.cell_index(), inner))
    top.insert(kdb.CellInstArray(sub.cell_index(), t * inner.inverted()))


def mos_group(layout, prefix="", y=0.0, omit=(), **changes):
    """Draw the pmos pair into layout's top cell; changes: cell -> dict(w, l, dx, dy, orient) in um."""
    top = layout.cell(TOP)
    for slot, name in enumerate(MOS_SLOTS):
        if name in omit:
            continue
        c = changes.get(name, {})
        cell = pmos(layout, c.get("w", UNIT_W), c.get("l", UNIT_L), nf=1, name=prefix + name).cell
        assert cell.name == prefix + name
        _put(top, cell, _anchor(cell, "GatPoly", "Activ"), c.get("orient", ROW_ORIENT),
             slot * MOS_PITCH + round(c.get("dx", 0) * 1000),
             round((y + c.get("dy", 0)) * 1000), via_subcell=name == IN_SUBCELL)
    members = {"MP1": tuple(prefix + n for n in MOS_SLOTS if n.startswith("MP1")),
               "MP2": (prefix + "MP2_u0",)}
    dummies = tuple(prefix + n for n in ("D_lo", "D_hi") if n not in omit)
    return Group(prefix + "pmos_pair", "mos", members, dummies, "x")


def res_group(layout, omit=(), **changes):
    top = layout.cell(TOP)
    for row, name in enumerate(RES_ROWS):
        if name in omit:
            continue
        c = changes.get(name, {})
        cell = rppd(layout, c.get("w", RES_W), c.get("l", RES_L), name=name).cell
        assert cell.name == name
        _put(top, cell, _anchor(cell, "PolyRes"), c.get("orient", RES_ORIENT),
             round(c.get("dx", 0) * 1000), row * RES_PITCH + round(c.get("dy", 0) * 1000))
    members = {"R1": ("R1a", "R1b"), "R2": ("R2b", "R2c", "R2a", "R2d", "R2e")}
    dummies = tuple(n for n in ("RD_lo", "RD_hi") if n not in omit)
    return Group("r_pair", "res", members, dummies, "y")


def check_mos(omit=(), **changes):
    layout = _new_layout()
    group = mos_group(layout, omit=omit, **changes)
    [res] = check_matching(layout, TOP, [group])
    return res


def check_res(omit=(), **changes):
    layout = _new_layout()
    group = res_group(layout, omit=omit, **changes)
    [res] = check_matching(layout, TOP, [group])
    return res


def only_failing(res, item):
    """res fails on `item` and on nothing else."""
    flags = {"centroid": res.centroid_ok, "size": res.size_ok,
             "dummies": res.dummies_ok, "orientation": res.orientation_ok}
    assert not res.ok, res.reason
    assert [k for k, v in flags.items() if not v] == [item], res.reason


# ---- good groups

def test_good_mos_group_passes():
    res = check_mos()
    assert res.ok, res.reason
    assert res.centroid_offsets == {"MP1": 0.0, "MP2": 0.0}
    assert res.centroids == {"MP1": (18.0, 0.0), "MP2": (18.0, 0.0)}
    assert (res.w_spread, res.l_spread) == (0.0, 0.0)
    assert res.w_range == (8.0, 8.0) and res.l_range == (4.0, 4.0)
    assert (res.dummy_low, res.dummy_high) == (2.0, 2.0)
    # the unit inside the sub-cell gets its mirror from the sub-cell's instance
    assert res.orientation == "M0" and set(res.orientations.values()) == {"M0"}
    assert res.reason == ("centroid offset MP2 0.000 um (tol 0.05); finger W spread 0.000, "
                          "L spread 0.000 um; dummies 2.00/2.00 um; same orientation (M0)")


def test_good_res_group_passes():
    res = check_res()
    assert res.ok, res.reason
    assert res.centroid_offsets == {"R1": 0.0, "R2": 0.0}
    assert res.centroids["R1"] == res.centroids["R2"] == (0.0, 6.4)
    assert res.w_range == (0.5, 0.5) and res.l_range == (150.0, 150.0)
    assert (res.dummy_low, res.dummy_high) == (1.1, 1.1)
    assert res.orientation == "R90"
    assert res.reason == ("centroid offset R2 0.000 um (tol 0.05); strip w spread 0.000, "
                          "l spread 0.000 um; dummies 1.10/1.10 um; same orientation (R90)")


def test_gds_path_gives_the_same_verdict(tmp_path):
    layout = _new_layout()
    group = mos_group(layout)
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    [res] = check_matching(str(gds), TOP, [group])
    assert res.ok, res.reason
    [res] = check_matching(gds, TOP, [group])
    assert res.ok, res.reason


# ---- centroid: 0.05 um

@pytest.mark.parametrize("cell, dy, offset, ok", [
    ("MP2_u0", 0.055, 0.055, False),
    ("MP2_u0", 0.045, 0.045, True),
    # one of MP1's four units moves its centroid a quarter as far
    ("MP1_u0", 0.22, 0.055, False),
    ("MP1_u0", 0.18, 0.045, True),
])
def test_centroid_offset_limit(cell, dy, offset, ok):
    res = check_mos(**{cell: {"dy": dy}})
    other = "MP2"
    assert res.centroid_offsets[other] == offset
    if ok:
        assert res.ok, res.reason
    else:
        only_failing(res, "centroid")
        assert f"centroid offset MP2 {offset:.3f} um > tol 0.05" in res.reason


def test_centroid_offset_exactly_at_the_limit_passes():
    res = check_mos(MP2_u0={"dx": 0.03, "dy": 0.04})
    assert res.centroid_offsets["MP2"] == 0.05
    assert res.centroid_dxdy["MP2"] == (0.03, 0.04)
    assert res.ok, res.reason


# ---- finger W and L: no spread at all

@pytest.mark.parametrize("changes, spread", [
    ({"MP1_u0": {"w": 8.005}, "MP1_u2": {"w": 7.995}}, 0.01),   # total W of MP1 kept
    ({"MP1_u0": {"w": 8.2}, "MP1_u1": {"w": 7.8}}, 0.4),        # same, at full size
    ({"D_hi": {"w": 8.005}}, 0.005),                            # a dummy counts too
])
def test_finger_w_spread_fails(changes, spread):
    res = check_mos(**changes)
    only_failing(res, "size")
    assert res.w_spread == spread and res.l_spread == 0.0
    assert f"finger W spread {spread:.3f} um > tol 0" in res.reason
    assert "off in " + ", ".join(changes) in res.reason


def test_fingers_8_2_and_7_8_um_weigh_the_centroid_by_area():
    res = check_mos(MP1_u0={"w": 8.2}, MP1_u1={"w": 7.8})
    # (8.2 * 6 + 7.8 * 12 + 8 * 24 + 8 * 30) / 32 = 17.9625 um: the wider unit pulls MP1 left
    assert res.centroids["MP1"] == (17.9625, 0.0)
    assert res.centroid_offsets["MP2"] == 0.0375 and res.centroid_ok
    assert not res.size_ok and res.w_range == (7.8, 8.2)


def test_finger_w_equal_passes():
    res = check_mos(MP1_u0={"w": 8.0}, MP1_u2={"w": 8.0})
    assert res.ok, res.reason
    assert res.w_spread == 0.0


def test_finger_l_five_nm_longer_fails():
    res = check_mos(MP1_u3={"l": 4.005})
    only_failing(res, "size")
    assert (res.w_spread, res.l_spread) == (0.0, 0.005)
    assert "finger L spread 0.005 um > tol 0 (L from 4.000 to 4.005 um, off in MP1_u3)" in res.reason


# ---- strip w and l: no spread at all

def test_strip_l_spread_fails():
    res = check_res(R1a={"l": 150.005}, R1b={"l": 149.995})   # total l of R1 kept
    only_failing(res, "size")
    assert res.l_spread == 0.01 and res.w_spread == 0.0
    assert "strip l spread 0.010 um > tol 0 (l from 149.995 to 150.005 um, off in R1a, R1b)" in res.reason


def test_strips_165_and_135_um_fail_though_the_total_is_kept():
    res = check_res(R1a={"l": 165.0}, R1b={"l": 135.0})
    assert not res.ok and not res.size_ok
    assert (res.l_spread, res.l_range) == (30.0, (135.0, 165.0))
    # the longer strip (row 3) outweighs the shorter (row 5): R1's centroid
    # drops to (165 * 4.8 + 135 * 8.0) / 300 = 6.24 um, 0.16 below R2's
    assert not res.centroid_ok and res.centroid_offsets["R2"] == 0.16
    assert res.dummies_ok and res.orientation_ok


def test_strip_w_five_nm_off_fails():
    res = check_res(R2a={"w": 0.505})
    only_failing(res, "size")
    assert (res.w_spread, res.l_spread) == (0.005, 0.0)
    assert "strip w spread 0.005 um > tol 0 (w from 0.500 to 0.505 um, off in R2a)" in res.reason


# ---- dummies: one at each end, within 3.0 um

@pytest.mark.parametrize("missing, end", [("D_lo", "low"), ("D_hi", "high")])
def test_missing_dummy_fails(missing, end):
    res = check_mos(omit=(missing,))
    only_failing(res, "dummies")
    assert getattr(res, f"dummy_{end}") is None
    assert f"no dummy beyond the {end} x end" in res.reason


@pytest.mark.parametrize("missing, end", [("RD_lo", "low"), ("RD_hi", "high")])
def test_missing_dummy_strip_fails(missing, end):
    res = check_res(omit=(missing,))
    only_failing(res, "dummies")
    assert getattr(res, f"dummy_{end}") is None
    assert f"no dummy beyond the {end} y end" in res.reason


def test_dummy_beside_the_array_is_no_end_dummy():
    # D_lo lifted clear of the gates' band: it no longer terminates the row
    res = check_mos(D_lo={"dy": 12.0})
    only_failing(res, "dummies")
    assert res.dummy_low is None and res.dummy_high == 2.0


def test_dummy_reaching_into_the_array_is_no_end_dummy():
    # its gate spans 1..5 um, across the outermost member's edge at 4 um
    res = check_mos(D_lo={"dx": 3.0})
    only_failing(res, "dummies")
    assert res.dummy_low is None


def test_both_dummies_at_one_end_leave_the_other_bare():
    res = check_mos(D_lo={"dx": 42.0})
    only_failing(res, "dummies")
    assert res.dummy_low is None


@pytest.mark.parametrize("cell, dx, dist, ok", [
    ("D_lo", -0.95, 2.95, True),
    ("D_lo", -1.05, 3.05, False),
    ("D_hi", 0.95, 2.95, True),
    ("D_hi", 1.05, 3.05, False),
])
def test_dummy_reach_limit(cell, dx, dist, ok):
    res = check_mos(**{cell: {"dx": dx}})
    end = "low" if cell == "D_lo" else "high"
    assert getattr(res, f"dummy_{end}") == dist
    if ok:
        assert res.ok, res.reason
    else:
        only_failing(res, "dummies")
        assert f"{end} x end dummy {dist:.2f} um > reach 3" in res.reason


def test_dummy_strip_reach_limit():
    assert check_res(RD_hi={"dy": 1.85}).ok            # 2.95 um
    res = check_res(RD_hi={"dy": 1.95})                 # 3.05 um
    only_failing(res, "dummies")
    assert res.dummy_high == 3.05


# ---- orientation

@pytest.mark.parametrize("orient, name", [(kdb.Trans.R0, "R0"), (kdb.Trans.M90, "M90"),
                                          (kdb.Trans.R180, "R180"), (kdb.Trans.R90, "R90")])
def test_one_unit_oriented_differently_fails(orient, name):
    res = check_mos(MP1_u2={"orient": orient})
    only_failing(res, "orientation")
    assert res.orientation == "M0" and res.orientations["MP1_u2"] == name
    assert f"orientation differs: MP1_u2 {name} (the rest M0)" in res.reason
    # turned by 90 degrees its gate still measures W 8 and L 4: L is read from the Activ around it
    assert (res.w_spread, res.l_spread) == (0.0, 0.0)


def test_one_strip_turned_fails():
    res = check_res(R1a={"orient": kdb.Trans.R270})
    only_failing(res, "orientation")
    assert res.orientations["R1a"] == "R270"


def test_unit_turned_off_the_axes_is_a_failed_verdict():
    layout = _new_layout()
    g = mos_group(layout)
    cell = pmos(layout, UNIT_W, UNIT_L, name="MP3_u0").cell
    layout.cell(TOP).insert(kdb.CellInstArray(cell.cell_index(), kdb.ICplxTrans(1.0, 45.0, False, 0, 50000)))
    g = Group(g.name, g.kind, {**g.members, "MP3": ("MP3_u0",)}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert res.reason.startswith("cell 'MP3_u0' (MP3) has a gate that is not a rectangle at ")


# ---- several groups

def test_a_fault_in_the_second_group_fails_only_the_second():
    layout = _new_layout()
    groups = [mos_group(layout, prefix="a_"),
              mos_group(layout, prefix="b_", y=40.0, MP2_u0={"dy": 0.1})]
    a, b = check_matching(layout, TOP, groups)
    assert a.name == "a_pmos_pair" and a.ok, a.reason
    assert b.name == "b_pmos_pair"
    only_failing(b, "centroid")
    assert b.centroid_offsets == {"MP1": 0.0, "MP2": 0.1}


def test_mos_and_res_groups_in_one_layout():
    layout = _new_layout()
    groups = [mos_group(layout, y=-30.0), res_group(layout, R1b={"l": 150.005})]
    m, r = check_matching(layout, TOP, groups)
    assert m.ok, m.reason
    only_failing(r, "size")


# ---- the exact numbers on a known layout

def test_exact_numbers_on_a_known_layout():
    res = check_mos(MP2_u0={"dx": 0.03, "dy": 0.04},
                    MP1_u1={"w": 8.01}, MP1_u2={"w": 8.01},   # symmetric: MP1's centroid stays put
                    D_hi={"dx": 0.5})
    assert res.centroids == {"MP1": (18.0, 0.0), "MP2": (18.03, 0.04)}
    assert res.centroid_offsets == {"MP1": 0.0, "MP2": 0.05}
    assert res.centroid_dxdy == {"MP1": (0.0, 0.0), "MP2": (0.03, 0.04)}
    assert (res.w_spread, res.l_spread) == (0.01, 0.0)
    assert res.w_range == (8.0, 8.01)
    assert (res.dummy_low, res.dummy_high) == (2.0, 2.5)
    assert res.orientation == "M0" and res.orientation_ok
    assert (res.centroid_ok, res.size_ok, res.dummies_ok, res.ok) == (True, False, True, False)
    assert res.reason == ("centroid offset MP2 0.050 um (tol 0.05); finger W spread 0.010 um > tol 0 "
                          "(W from 8.000 to 8.010 um, off in MP1_u1, MP1_u2); finger L spread 0.000 um; "
                          "dummies 2.00/2.50 um; same orientation (M0)")
    assert summary_lines([res]) == ["matching pmos_pair (mos): FAIL: " + res.reason]


def test_summary_lines_one_per_group():
    layout = _new_layout()
    groups = [mos_group(layout, y=-30.0), res_group(layout)]
    lines = summary_lines(check_matching(layout, TOP, groups))
    assert lines == [
        "matching pmos_pair (mos): PASS: centroid offset MP2 0.000 um (tol 0.05); finger W spread 0.000, "
        "L spread 0.000 um; dummies 2.00/2.00 um; same orientation (M0)",
        "matching r_pair (res): PASS: centroid offset R2 0.000 um (tol 0.05); strip w spread 0.000, "
        "l spread 0.000 um; dummies 1.10/1.10 um; same orientation (R90)",
    ]


def test_limits_are_read_when_checking(monkeypatch):
    monkeypatch.setattr(matching, "DUMMY_REACH_UM", 1.5)
    res = check_mos()
    only_failing(res, "dummies")
    assert "> reach 1.5" in res.reason


# ---- cells that are not there, or hold no device: a failed verdict

def test_missing_cell_is_a_failed_verdict():
    layout = _new_layout()
    g = mos_group(layout)
    g = Group(g.name, g.kind, {**g.members, "MP3": ("MP3_u0",)}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert res.reason == "cell 'MP3_u0' (MP3) not in layout"


@pytest.mark.parametrize("missing, end", [("D_lo", "low"), ("D_hi", "high")])
def test_named_dummy_not_drawn_fails_the_dummy_term_only(missing, end):
    """A dummy the group names but the layout left out is judged by the dummy check: the
    other terms are still measured on what is drawn."""
    layout = _new_layout()
    g = mos_group(layout, omit=(missing,))
    g = Group(g.name, g.kind, g.members, ("D_lo", "D_hi"), g.axis)
    [res] = check_matching(layout, TOP, [g])
    only_failing(res, "dummies")
    assert getattr(res, f"dummy_{end}") is None
    assert f"dummy cell(s) {missing} not drawn" in res.reason


def test_cell_without_a_gate_is_a_failed_verdict():
    layout = _new_layout()
    g = mos_group(layout)
    empty = layout.create_cell("MP3_u0")
    empty.shapes(layout.layer(*LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    layout.cell(TOP).insert(kdb.CellInstArray(empty.cell_index(), kdb.Trans()))
    g = Group(g.name, g.kind, {**g.members, "MP3": ("MP3_u0",)}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert res.reason == "cell 'MP3_u0' (MP3) has no gate (GatPoly AND Activ)"


def test_gate_without_source_and_drain_is_a_failed_verdict():
    layout = _new_layout()
    g = mos_group(layout)
    bare = layout.create_cell("MP3_u0")
    for name in ("Activ", "GatPoly"):
        bare.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(0, 0, 1000, 1000))
    layout.cell(TOP).insert(kdb.CellInstArray(bare.cell_index(), kdb.Trans(0, 50000)))
    g = Group(g.name, g.kind, {**g.members, "MP3": ("MP3_u0",)}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert "cell 'MP3_u0' (MP3) has a gate" in res.reason and "L direction is unknown" in res.reason


def test_strip_cell_without_polyres_is_a_failed_verdict():
    layout = _new_layout()
    g = res_group(layout)
    empty = layout.create_cell("R3")
    empty.shapes(layout.layer(*LAYERS["GatPoly"])).insert(kdb.Box(0, 0, 500, 5000))
    layout.cell(TOP).insert(kdb.CellInstArray(empty.cell_index(), kdb.Trans(0, 50000)))
    g = Group(g.name, g.kind, {**g.members, "R3": ("R3",)}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert res.reason == "cell 'R3' (R3) has no PolyRes strip"


def test_unplaced_and_twice_placed_cells_are_failed_verdicts():
    layout = _new_layout()
    g = mos_group(layout)
    pmos(layout, UNIT_W, UNIT_L, name="MP3_u0")                      # drawn, never placed
    twice = pmos(layout, UNIT_W, UNIT_L, name="MP3_u1").cell
    for x in (60000, 70000):
        layout.cell(TOP).insert(kdb.CellInstArray(twice.cell_index(), kdb.Trans(x, 0)))
    g = Group(g.name, g.kind, {**g.members, "MP3": ("MP3_u0", "MP3_u1")}, g.dummies, g.axis)
    [res] = check_matching(layout, TOP, [g])
    assert not res.ok
    assert res.reason == ("cell 'MP3_u0' (MP3) not placed under 'top'; cell 'MP3_u1' (MP3) placed 2 "
                          "times under 'top': a unit is one instance")


# ---- bad input: one AvocetError

@pytest.mark.parametrize("kw, message", [
    ({"kind": "bjt"}, "kind must be one of mos, res, got 'bjt'"),
    ({"axis": "z"}, "axis must be one of x, y, got 'z'"),
    ({"members": {}}, "has no members"),
    ({"members": {"MP1": "MP1_u0"}}, "member 'MP1' needs a tuple"),
    ({"members": {"MP1": ()}}, "member 'MP1' needs a tuple"),
    ({"dummies": "D_lo"}, "dummies must be a tuple"),
    ({"members": {"MP1": ("MP1_u0",), "MP2": ("MP1_u0",)}}, "names cell(s) MP1_u0 more than once"),
])
def test_malformed_group_is_an_avocet_error(kw, message):
    layout = _new_layout()
    g = mos_group(layout)
    fields = {"name": g.name, "kind": g.kind, "members": g.members, "dummies": g.dummies, "axis": g.axis}
    fields.update(kw)
    with pytest.raises(AvocetError, match="matched group 'pmos_pair'") as e:
        check_matching(layout, TOP, [Group(**fields)])
    assert message in str(e.value)


def test_missing_file_or_top_cell_names_the_file(tmp_path):
    layout = _new_layout()
    g = mos_group(layout)
    with pytest.raises(AvocetError, match="none.gds: layout not found"):
        check_matching(tmp_path / "none.gds", TOP, [g])
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    with pytest.raises(AvocetError, match=r"pair.gds: cell 'other' not in layout"):
        check_matching(gds, "other", [g])
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout\n")
    with pytest.raises(AvocetError, match="junk.gds: cannot read layout"):
        check_matching(junk, TOP, [g])


def test_layer_map_without_a_needed_layer_is_an_avocet_error():
    layout = _new_layout()
    g = mos_group(layout)
    layers = {k: v for k, v in LAYERS.items() if k != "GatPoly"}
    with pytest.raises(AvocetError, match="layer map has no 'GatPoly'"):
        check_matching(layout, TOP, [g], layers=layers)
