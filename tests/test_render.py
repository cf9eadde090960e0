"""Floorplan PNG of a cell: drawn from a GDS, bad input named."""
from __future__ import annotations

import struct

import klayout.db as kdb
import numpy as np
import pytest
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import PathPatch

from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.layout.render import _path, render_floorplan


def _box(cell, name, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(kdb.DBox(x0, y0, x1, y1))


def _gds(tmp_path, w=60.0, h=10.0, name="flat.gds"):
    """A wide, flat cell: a p+ ring, an NMOS, a PMOS in NWell, a resistor, metals and pins,
    with the devices in a child cell so the picture has to flatten."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    dev = layout.create_cell("dev")
    for box in ((0, 0, w, 0.5), (0, h - 0.5, w, h), (0, 0, 0.5, h), (w - 0.5, 0, w, h)):
        for layer in ("Activ", "pSD", "Metal1"):
            _box(top, layer, *box)
    _box(dev, "Activ", 2, 2, 6, 6)
    _box(dev, "GatPoly", 3.8, 1.5, 4.2, 6.5)
    _box(dev, "NWell", 9, 1, 15, 7)
    _box(dev, "Activ", 10, 2, 14, 6)
    _box(dev, "pSD", 9.8, 1.8, 14.2, 6.2)
    _box(dev, "GatPoly", 11.8, 1.5, 12.2, 6.5)
    _box(dev, "PolyRes", 20, 2, 40, 3)
    _box(dev, "GatPoly", 20, 2, 40, 3)
    top.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans()))
    _box(top, "Metal2", 1, 7, w - 1, 8)
    _box(top, "Metal3", 30, 1, 31, h - 1)
    _box(top, "Metal2_pin", 1, 7, 2, 8)
    top.shapes(layout.layer(*LAYERS["Metal2_label"])).insert(kdb.DText("VOUT", 1.5, 7.5))
    path = tmp_path / name
    layout.write(str(path))
    return path


def _png_size(png):
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_renders_a_wide_flat_cell(tmp_path):
    png = render_floorplan(_gds(tmp_path), "top", tmp_path / "out" / "top.png",
                           title="flat", annotate=[("PMOS group", (9, 1, 15, 7))])
    assert png == tmp_path / "out" / "top.png" and png.is_file()
    assert png.stat().st_size > 10_000
    width, height = _png_size(png)
    assert width == 1600
    assert 150 < height < width / 2


def test_same_layout_same_bytes(tmp_path):
    gds = _gds(tmp_path)
    a = render_floorplan(gds, "top", tmp_path / "a.png")
    b = render_floorplan(gds, "top", tmp_path / "b.png")
    assert a.read_bytes() == b.read_bytes()


def test_tall_cell_gets_a_narrower_picture_not_a_huge_one(tmp_path):
    png = render_floorplan(_gds(tmp_path, w=60.0, h=600.0), "top", tmp_path / "tall.png")
    width, height = _png_size(png)
    assert width < 1600 and height < 1600


def test_holes_stay_empty():
    # Drawn the way render_floorplan draws it: a ring filled on Agg must leave its hole blank.
    ring = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(1000, 1000, 9000, 9000))
    fig = Figure(figsize=(1, 1), dpi=100)
    canvas = FigureCanvasAgg(fig)
    ax = fig.add_axes((0, 0, 1, 1))
    ax.set_xlim(0, 10)
    ax.set_ylim(0, 10)
    ax.axis("off")
    ax.add_patch(PathPatch(_path(ring, 0.001), facecolor="black", edgecolor="none"))
    canvas.draw()
    img = np.asarray(canvas.buffer_rgba())
    assert tuple(img[50, 50, :3]) == (255, 255, 255)     # the hole
    assert tuple(img[50, 4, :3]) == (0, 0, 0)            # the ring's left bar


def test_missing_gds_is_an_error_naming_it(tmp_path):
    gds = tmp_path / "nosuch.gds"
    with pytest.raises(AvocetError, match="nosuch.gds"):
        render_floorplan(gds, "top", tmp_path / "x.png")


def test_unreadable_gds_is_an_error_naming_it(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(AvocetError, match="junk.gds.*cannot read"):
        render_floorplan(gds, "top", tmp_path / "x.png")


def test_missing_cell_is_an_error_naming_the_gds_and_its_cells(tmp_path):
    gds = _gds(tmp_path)
    with pytest.raises(AvocetError, match=r"flat.gds.*cell 'nosuch'.*top cells: top"):
        render_floorplan(gds, "nosuch", tmp_path / "x.png")
    assert not (tmp_path / "x.png").exists()


def test_cell_without_drawn_layers_is_an_error(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("empty")
    _box(top, "Cont", 0, 0, 1, 1)
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(AvocetError, match="empty.gds.*none of the drawn layers"):
        render_floorplan(gds, "empty", tmp_path / "x.png")


@pytest.mark.parametrize("bad", [[("g", (0, 0, 1))], [("g", (0, 0, "a", 1))], ["g"],
                                 [("g", (0, 0, float("nan"), 1))]])
def test_bad_annotation_is_an_error_naming_the_picture(tmp_path, bad):
    with pytest.raises(AvocetError, match="x.png.*annotation"):
        render_floorplan(_gds(tmp_path), "top", tmp_path / "x.png", annotate=bad)


def test_floorplan_outlines_each_matched_group(tmp_path, monkeypatch):
    """The sign-off's floorplan step on tsense_fe's own layout: one outline per group the layout
    script names, each around that group's units (the vn array sits in the NMOS row, at the
    bottom; the strips above the PMOS row)."""
    from avocet import project, steps
    from avocet.kits import get_kit
    monkeypatch.setenv("AVOCET_BUILD", str(tmp_path / "build"))
    b = project.block("tsense_fe")
    gds = steps.build_layout(get_kit("ihp-sg13g2"), b, tmp_path / "tsense_fe.gds")
    groups = b.module("layout").matched_groups()
    outlines = dict(steps.group_outlines(gds, "tsense_fe", groups))
    assert set(outlines) == {g.name for g in groups}
    vn, strips, pair = outlines["vn_mirrors"], outlines["r1_r2"], outlines["core_pair"]
    assert vn[3] < pair[1] < pair[3] < strips[1]
    # the vg mirrors lie inside the core pair's array, between its two VS1 wells
    mir = outlines["vg_mirrors"]
    assert pair[0] < mir[0] < mir[2] < pair[2]
    png = steps.floorplan(b, gds)
    assert png.is_file() and png.stat().st_size > 20_000
