"""A floorplan picture of a cell: each layer of interest merged, filled in its own colour.

Meant for a person looking at placement (which group sits where, is a ring
closed, where the pins are), not for sign-off: nothing here is checked.
Drawn with matplotlib's Agg canvas alone, so it runs without a display.
"""
from __future__ import annotations

import io
import math
from pathlib import Path

import klayout.db as kdb
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, PathPatch, Rectangle
from matplotlib.path import Path as MplPath

from avocet.errors import AvocetError
from avocet.layout.gds import open_cell
from avocet.kits.ihp_sg13g2.layers import LAYERS
from avocet.project import write_text

DPI = 100
WIDTH_IN = 16.0             # 1600 px: what a wide, flat block needs to show its devices
MAX_AXES_H_IN = 12.0        # a tall cell gets a narrower figure rather than a taller one
MIN_AXES_H_IN = 1.5
MARGIN_IN = {"left": 0.8, "right": 0.3, "top": 0.45, "xlabel": 0.5, "legend_row": 0.3}
LEGEND_ENTRY_IN = (0.6, 0.065)  # marker and gap, then per character at the legend's 9 pt
PAD = 0.02                  # of the larger side, around the cell's box

# (legend label, colour, fill alpha, hatch), bottom to top. Metals are the most
# transparent because they cover the devices a floorplan is about.
STYLES = {
    "NWell": ("NWell", "#d4b000", 0.18, None),
    "n+": ("Activ n+", "#2ca02c", 0.6, None),
    "p+": ("Activ p+", "#ff7f0e", 0.6, None),
    "PolyRes": ("PolyRes (rppd)", "#9467bd", 0.45, "////"),
    # Long-channel gates cover nearly all their Activ: see-through, or p+ and n+ vanish.
    "GatPoly": ("GatPoly", "#d62728", 0.45, None),
    "Metal1": ("Metal1", "#1f77b4", 0.28, None),
    "Metal2": ("Metal2", "#e377c2", 0.28, None),
    "Metal3": ("Metal3", "#17becf", 0.28, None),
}
PIN_COLOUR = "black"
LABEL_PT = 8
ANNOTATE_COLOUR = "#333333"




def _region(layout, cell, name: str) -> kdb.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _regions(layout, cell) -> dict[str, kdb.Region]:
    activ = _region(layout, cell, "Activ")
    psd = _region(layout, cell, "pSD")
    out = {"n+": activ - psd, "p+": activ & psd}
    for name in STYLES:
        if name not in out:
            out[name] = _region(layout, cell, name)
    return {k: r.merged() for k, r in out.items()}


def _path(region: kdb.Region, dbu: float) -> MplPath | None:
    """One compound path for a whole merged region.

    KLayout keeps hulls and holes in opposite orientations, which is what the
    non-zero fill rule needs to leave the holes empty.
    """
    verts, codes = [], []
    for poly in region.each():
        loops = [poly.each_point_hull()] + [poly.each_point_hole(i) for i in range(poly.holes())]
        for loop in loops:
            pts = [(p.x * dbu, p.y * dbu) for p in loop]
            if len(pts) < 3:
                continue
            verts.extend(pts)
            verts.append(pts[0])
            codes.extend([MplPath.MOVETO] + [MplPath.LINETO] * (len(pts) - 1) + [MplPath.CLOSEPOLY])
    if not verts:
        return None
    return MplPath(np.asarray(verts, dtype=float), np.asarray(codes, dtype=np.uint8))


def _pins(layout, cell) -> tuple[kdb.Region, list[tuple[str, float, float]]]:
    """Pin boxes (every *_pin layer) and labels (text on any layer), in the top cell's frame."""
    dbu = layout.dbu
    boxes = kdb.Region()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pin_layer = any((info.layer, info.datatype) == LAYERS[n] for n in LAYERS if n.endswith("_pin"))
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                key = (text.string, round(text.x * dbu, 3), round(text.y * dbu, 3))
                labels[key] = key
            elif pin_layer and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                boxes.insert(shape.polygon.transformed(it.trans()))
            it.next()
    return boxes.merged(), sorted(labels.values())


def _label_offsets(labels, pt_per_um: float) -> list[float]:
    """Upward offsets (points) so that labels of pins close together do not print over each other."""
    placed, out = [], []
    for text, x, y in labels:
        w = 0.65 * LABEL_PT * len(text) + 6
        x_pt, y_pt, dy = x * pt_per_um, y * pt_per_um, 0.0
        while any(abs(x_pt - px) < max(w, pw) and abs(y_pt + dy - py) < LABEL_PT + 3
                  for px, py, pw in placed):
            dy += LABEL_PT + 3
        placed.append((x_pt, y_pt + dy, w))
        out.append(dy)
    return out


def _check_annotations(annotate, png: Path) -> list[tuple[str, tuple[float, float, float, float]]]:
    out = []
    for item in annotate or ():
        try:
            label, box = item
            x0, y0, x1, y1 = (float(v) for v in box)
        except (TypeError, ValueError):
            raise AvocetError(f"annotation {item!r} is not (label, (x0, y0, x1, y1)) in um",
                              png) from None
        if not all(map(math.isfinite, (x0, y0, x1, y1))):
            raise AvocetError(f"annotation '{label}' has a box that is not finite: {box!r}", png)
        out.append((str(label), (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    return out


def _figure_size(w_um: float, h_um: float, legend_rows: int) -> tuple[float, float, dict]:
    m = MARGIN_IN
    bottom = m["xlabel"] + legend_rows * m["legend_row"] + 0.15
    axes_w = WIDTH_IN - m["left"] - m["right"]
    aspect = h_um / w_um if w_um > 0 else 1.0
    axes_h = axes_w * aspect
    if axes_h > MAX_AXES_H_IN:
        axes_h = MAX_AXES_H_IN
        # Not narrower than the legend needs: equal aspect then widens the x range instead.
        axes_w = max(axes_h / aspect, 6.0)
    axes_h = max(axes_h, MIN_AXES_H_IN)
    fig_w = axes_w + m["left"] + m["right"]
    fig_h = axes_h + m["top"] + bottom
    frame = {"left": m["left"] / fig_w, "right": 1 - m["right"] / fig_w,
             "bottom": bottom / fig_h, "top": 1 - m["top"] / fig_h}
    return fig_w, fig_h, frame


def render_floorplan(gds, cell: str, png, title: str | None = None,
                     annotate=None) -> Path:
    """Draw cell of the GDS file as a PNG floorplan (axes in um) and return the PNG's path.

    `annotate`: (label, (x0, y0, x1, y1)) boxes in um, drawn as labelled
    outlines, e.g. to mark matched device groups.
    """
    png = Path(png)
    layout, top = open_cell(gds, cell)
    boxes = _check_annotations(annotate, png)
    dbu = layout.dbu
    regions = _regions(layout, top)
    pin_boxes, labels = _pins(layout, top)

    drawn = [k for k in STYLES if not regions[k].is_empty()]
    bbox = kdb.Box()
    for k in drawn:
        bbox += regions[k].bbox()
    if bbox.empty():
        raise AvocetError(f"cell '{cell}' has none of the drawn layers "
                          f"({', '.join(v[0] for v in STYLES.values())})", Path(gds))
    x0, y0, x1, y1 = (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)
    size = f"{bbox.width() * dbu:.1f} x {bbox.height() * dbu:.1f} um"
    for _, (a0, b0, a1, b1) in boxes:
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    pad = PAD * max(x1 - x0, y1 - y0)
    x0, y0, x1, y1 = x0 - pad, y0 - pad, x1 + pad, y1 + pad
    w_um, h_um = x1 - x0, y1 - y0

    handles = []
    for k in drawn:
        label, colour, alpha, hatch = STYLES[k]
        handles.append(Patch(facecolor=colour, alpha=alpha, edgecolor=colour, hatch=hatch,
                             label=label))
    if not pin_boxes.is_empty() or labels:
        handles.append(Line2D([], [], color=PIN_COLOUR, marker="s", markerfacecolor="none",
                              linestyle="none", label="pin"))
    if boxes:
        handles.append(Patch(facecolor="none", edgecolor=ANNOTATE_COLOUR, linestyle="--",
                             label="group"))

    entry_in = LEGEND_ENTRY_IN[0] + LEGEND_ENTRY_IN[1] * max(len(h.get_label()) for h in handles)
    ncol = max(1, min(len(handles), int((WIDTH_IN - 0.4) // entry_in)))
    fig_w, fig_h, frame = _figure_size(w_um, h_um, math.ceil(len(handles) / ncol))
    if fig_w < WIDTH_IN:
        ncol = max(1, min(len(handles), int((fig_w - 0.4) // entry_in)))
        fig_w, fig_h, frame = _figure_size(w_um, h_um, math.ceil(len(handles) / ncol))
    fig = Figure(figsize=(fig_w, fig_h), dpi=DPI)
    FigureCanvasAgg(fig)
    fig.subplots_adjust(**frame)
    ax = fig.add_subplot(1, 1, 1)

    for k in drawn:
        path = _path(regions[k], dbu)
        _, colour, alpha, hatch = STYLES[k]
        # Fill and outline apart: the outline stays opaque so abutting shapes stay told apart.
        ax.add_patch(PathPatch(path, facecolor=colour, alpha=alpha, edgecolor="none",
                               hatch=hatch, linewidth=0))
        ax.add_patch(PathPatch(path, facecolor="none", edgecolor=colour, linewidth=0.4))
    pin_path = _path(pin_boxes, dbu)
    if pin_path is not None:
        ax.add_patch(PathPatch(pin_path, facecolor="none", edgecolor=PIN_COLOUR, linewidth=0.9))
    for label, (a0, b0, a1, b1) in boxes:
        ax.add_patch(Rectangle((a0, b0), a1 - a0, b1 - b0, fill=False, edgecolor=ANNOTATE_COLOUR,
                               linestyle="--", linewidth=1.2))
        ax.annotate(label, (a0, b1), xytext=(2, 2), textcoords="offset points", fontsize=8,
                    color=ANNOTATE_COLOUR, va="bottom",
                    bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8,
                          "edgecolor": "none"})

    # Widen the short side of the view to the axes' own proportions, so equal
    # aspect has nothing left to adjust (and the cell stays centred).
    box_ratio = (frame["top"] - frame["bottom"]) * fig_h / ((frame["right"] - frame["left"]) * fig_w)
    if h_um / w_um < box_ratio:
        grow = (w_um * box_ratio - h_um) / 2
        y0, y1 = y0 - grow, y1 + grow
    else:
        grow = (h_um / box_ratio - w_um) / 2
        x0, x1 = x0 - grow, x1 + grow
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal", adjustable="box")
    pt_per_um = (frame["right"] - frame["left"]) * fig_w * 72 / (x1 - x0)
    for (text, x, y), dy in zip(labels, _label_offsets(labels, pt_per_um)):
        ax.plot([x], [y], marker="+", color=PIN_COLOUR, markersize=5, linewidth=0)
        ax.annotate(text, (x, y), xytext=(3, 3 + dy), textcoords="offset points",
                    fontsize=LABEL_PT, fontweight="bold", color=PIN_COLOUR,
                    arrowprops={"arrowstyle": "-", "color": PIN_COLOUR, "linewidth": 0.4}
                    if dy else None,
                    bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8,
                          "edgecolor": "none"})
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.tick_params(labelsize=8)
    ax.grid(True, linewidth=0.3, alpha=0.5)
    ax.set_axisbelow(True)
    ax.set_title(title if title is not None else f"{cell}: {size}",
                 fontsize=11)
    fig.legend(handles=handles, loc="lower center", ncol=ncol,
               frameon=False, fontsize=9, bbox_to_anchor=(0.5, 0.0))

    buf = io.BytesIO()
    # No Software tag: the PNG must not change with the matplotlib version when the layout did not.
    fig.savefig(buf, format="png", dpi=DPI, metadata={"Software": None})
    try:
        png.parent.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise AvocetError(f"cannot create folder: {e.strerror}", png.parent) from None
    return write_text(png, buf.getvalue())
