"""A GDSII stream reader of its own, for the layout area's witness: the top cell's bounding box
walked from the records, without KLayout.

    bbox(path, cell) -> Box        the cell's box in database units, with every reference in it
    cell_names(path) -> list[str]
    dbu_m(path) -> float           one database unit in metres

The stream is read record by record (GDSII Stream Format, release 6: a 2-byte length, a record
type and a data type, then the data). Boundaries, boxes, paths (with their width and end type)
and text anchors give each cell's own box; structure references (SREF) and arrays (AREF) place a
referenced cell's box through its reflection, magnification, rotation and offset. A record cut
short, an unknown top cell, a reference to a cell that is not there or a loop of references is an
AvocetError naming the file.
"""
from __future__ import annotations

import math
import struct
from dataclasses import dataclass
from pathlib import Path

from avocet.errors import AvocetError

# record types (GDSII Stream Format, release 6)
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB, BGNSTR, STRNAME, ENDSTR = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, LAYER, DATATYPE, WIDTH, XY, ENDEL = (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D,
                                                                      0x0E, 0x0F, 0x10, 0x11)
SNAME, COLROW, STRANS, MAG, ANGLE, PATHTYPE, BOX = 0x12, 0x13, 0x1A, 0x1B, 0x1C, 0x21, 0x2D
BGNEXTN, ENDEXTN = 0x30, 0x31
ELEMENTS = (BOUNDARY, PATH, SREF, AREF, TEXT, BOX, 0x15)     # 0x15: NODE


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self) -> float:
        return self.right - self.left

    @property
    def height(self) -> float:
        return self.top - self.bottom

    def corners(self):
        return ((self.left, self.bottom), (self.left, self.top), (self.right, self.bottom), (self.right, self.top))


def _union(boxes) -> Box | None:
    boxes = [b for b in boxes if b is not None]
    if not boxes:
        return None
    return Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
               max(b.right for b in boxes), max(b.top for b in boxes))


def _of_points(pts) -> Box | None:
    if not pts:
        return None
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return Box(min(xs), min(ys), max(xs), max(ys))


def real8(b: bytes) -> float:
    """GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big")
    return sign * mant / float(1 << 56) * 16.0 ** exp


def records(path: Path):
    """(record type, data) of every record of the stream, in order."""
    path = Path(path)
    if not path.is_file():
        raise AvocetError("layout file missing", path)
    data = path.read_bytes()
    i, n = 0, len(data)
    while i < n:
        if i + 4 > n:
            raise AvocetError(f"GDS stream cut short inside a record header at byte {i}", path)
        length, rtype = struct.unpack(">HB", data[i:i + 3])
        if length == 0 and rtype == 0:
            break                       # zero padding after ENDLIB
        if length < 4 or i + length > n:
            raise AvocetError(f"GDS stream cut short or garbled: record 0x{rtype:02x} of {length} bytes "
                              f"at byte {i} of {n}", path)
        yield rtype, data[i + 4:i + length]
        if rtype == ENDLIB:
            return
        i += length
    raise AvocetError("GDS stream ends without its ENDLIB record (cut short)", path)


def _ints(d: bytes, size: int) -> list[int]:
    fmt = ">h" if size == 2 else ">i"
    return [struct.unpack(fmt, d[k:k + size])[0] for k in range(0, len(d) - len(d) % size, size)]


def _xy(d: bytes) -> list[tuple[int, int]]:
    v = _ints(d, 4)
    return list(zip(v[0::2], v[1::2]))


def _name(d: bytes) -> str:
    return d.rstrip(b"\0").decode("ascii", "replace")


@dataclass
class _Ref:
    name: str
    xy: list
    reflect: bool = False
    mag: float = 1.0
    angle: float = 0.0
    cols: int = 1
    rows: int = 1


@dataclass
class _Cell:
    own: Box | None
    refs: list


def _path_box(pts, width: int, pathtype: int, ext=(0, 0)) -> Box | None:
    """A path's box: its centre line widened by half the width on each side, its ends extended
    by half the width for path types 1 and 2 (round, square ends: the same box) and by BGNEXTN /
    ENDEXTN for type 4, as the standard defines; a bend adds at most half a width past it."""
    if not pts:
        return None
    hw = abs(width) / 2.0
    out = []
    for k in range(len(pts) - 1):
        (x0, y0), (x1, y1) = pts[k], pts[k + 1]
        dx, dy = x1 - x0, y1 - y0
        ln = math.hypot(dx, dy)
        if ln == 0:
            continue
        ux, uy = dx / ln, dy / ln
        nx, ny = -uy * hw, ux * hw
        ends = (hw, hw) if pathtype in (1, 2) else tuple(ext) if pathtype == 4 else (0.0, 0.0)
        ex0 = hw if k > 0 else ends[0]
        ex1 = hw if k < len(pts) - 2 else ends[1]
        a = (x0 - ux * ex0, y0 - uy * ex0)
        b = (x1 + ux * ex1, y1 + uy * ex1)
        out.append(_of_points([(a[0] + nx, a[1] + ny), (a[0] - nx, a[1] - ny),
                               (b[0] + nx, b[1] + ny), (b[0] - nx, b[1] - ny)]))
    return _union(out) or _of_points(pts)


def read(path: Path) -> tuple[dict, float]:
    """{cell name: _Cell} and the database unit in metres."""
    path = Path(path)
    cells: dict[str, _Cell] = {}
    dbu = None
    cur = name = None
    el = None            # the element being read: dict of its records
    for rtype, d in records(path):
        if rtype == UNITS:
            if len(d) != 16:
                raise AvocetError("GDS UNITS record garbled", path)
            dbu = real8(d[8:16])
        elif rtype == BGNSTR:
            cur, name = [], None
        elif rtype == STRNAME:
            name = _name(d)
        elif rtype == ENDSTR:
            if name is None or cur is None:
                raise AvocetError("GDS structure without a name", path)
            own = _union([b for kind, b in cur if kind == "box"])
            cells[name] = _Cell(own, [b for kind, b in cur if kind == "ref"])
            cur = name = None
        elif rtype in ELEMENTS:
            if cur is None:
                raise AvocetError("GDS element outside a structure", path)
            el = {"type": rtype}
        elif rtype == ENDEL:
            if el is None:
                raise AvocetError("GDS ENDEL without an element", path)
            cur.append(_element(el, path))
            el = None
        elif el is not None:
            if rtype == XY:
                el["xy"] = _xy(d)
            elif rtype == SNAME:
                el["sname"] = _name(d)
            elif rtype == STRANS:
                el["reflect"] = bool(struct.unpack(">H", d[:2])[0] & 0x8000)
            elif rtype == MAG:
                el["mag"] = real8(d[:8])
            elif rtype == ANGLE:
                el["angle"] = real8(d[:8])
            elif rtype == COLROW:
                el["cols"], el["rows"] = _ints(d, 2)[:2]
            elif rtype == WIDTH:
                el["width"] = _ints(d, 4)[0]
            elif rtype == PATHTYPE:
                el["pathtype"] = _ints(d, 2)[0]
            elif rtype in (BGNEXTN, ENDEXTN):
                el["bgn" if rtype == BGNEXTN else "end"] = _ints(d, 4)[0]
    if dbu is None:
        raise AvocetError("GDS stream has no UNITS record", path)
    return cells, dbu


def _element(el: dict, path: Path):
    t = el["type"]
    pts = el.get("xy")
    if pts is None:
        raise AvocetError(f"GDS element 0x{t:02x} without its XY record", path)
    if t in (SREF, AREF):
        if "sname" not in el:
            raise AvocetError("GDS reference without the name of its cell", path)
        return "ref", _Ref(el["sname"], pts, el.get("reflect", False), el.get("mag", 1.0), el.get("angle", 0.0),
                           el.get("cols", 1), el.get("rows", 1))
    if t == PATH:
        return "box", _path_box(pts, el.get("width", 0), el.get("pathtype", 0), (el.get("bgn", 0), el.get("end", 0)))
    return "box", _of_points(pts)          # boundary, box, node, text anchor


def _place(b: Box, x0: float, y0: float, reflect: bool, mag: float, angle: float) -> Box:
    """The box of b's corners after reflection about x, magnification, rotation and offset."""
    c, s = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    # exact quarter turns: a rotation by 90 degrees must not leave 1e-17 on a coordinate
    c, s = round(c) if abs(c - round(c)) < 1e-12 else c, round(s) if abs(s - round(s)) < 1e-12 else s
    pts = []
    for x, y in b.corners():
        if reflect:
            y = -y
        x, y = x * mag, y * mag
        pts.append((x0 + c * x - s * y, y0 + s * x + c * y))
    return _of_points(pts)


def _cell_box(cells: dict, name: str, path: Path, memo: dict, stack: tuple) -> Box | None:
    if name in memo:
        return memo[name]
    if name in stack:
        raise AvocetError(f"GDS cells reference each other in a loop: {' -> '.join(stack + (name,))}", path)
    if name not in cells:
        raise AvocetError(f"GDS reference to cell '{name}', which the file does not hold", path)
    cell = cells[name]
    boxes = [cell.own]
    for r in cell.refs:
        child = _cell_box(cells, r.name, path, memo, stack + (name,))
        if child is None:
            continue
        if r.cols == 1 and r.rows == 1 and len(r.xy) == 1:
            places = [r.xy[0]]
        else:
            if len(r.xy) < 3:
                raise AvocetError(f"GDS array of '{r.name}' without its three lattice points", path)
            (ox, oy), (cx, cy), (rx, ry) = r.xy[:3]
            ncol, nrow = max(r.cols, 1), max(r.rows, 1)
            # the lattice: column step (c - o)/cols, row step (r - o)/rows; the extreme placements
            # hold the array's box
            places = [(ox + i * (cx - ox) / ncol + j * (rx - ox) / nrow,
                       oy + i * (cy - oy) / ncol + j * (ry - oy) / nrow)
                      for i in (0, ncol - 1) for j in (0, nrow - 1)]
        boxes += [_place(child, x, y, r.reflect, r.mag, r.angle) for x, y in places]
    memo[name] = _union(boxes)
    return memo[name]


def cell_names(path: Path) -> list[str]:
    return list(read(path)[0])


def dbu_m(path: Path) -> float:
    return read(path)[1]


def _placed_box(path: Path, cell: str) -> tuple[Box, float]:
    """(`cell`'s bounding box in database units, every reference placed; the database unit in m)."""
    cells, dbu = read(path)
    if cell not in cells:
        raise AvocetError(f"GDS has no cell '{cell}' (it holds {', '.join(sorted(cells)[:8])})", path)
    b = _cell_box(cells, cell, Path(path), {}, ())
    if b is None:
        raise AvocetError(f"GDS cell '{cell}' holds no shapes", path)
    return b, dbu


def bbox(path: Path, cell: str) -> Box:
    """`cell`'s bounding box in database units, every reference placed."""
    return _placed_box(path, cell)[0]


def area_mm2(path: Path, cell: str) -> tuple[float, Box, float]:
    """(bounding-box area in mm2, the box in database units, the database unit in metres)."""
    b, dbu = _placed_box(path, cell)
    return b.width * dbu * b.height * dbu * 1e6, b, dbu
