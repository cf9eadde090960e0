"""A layout and one of its cells, for the checks that measure a GDS.

Every caller gets the same three errors, each naming the file: no such file, a file
KLayout cannot read, a cell the layout does not hold (with the top cells it does).
"""
from __future__ import annotations

from pathlib import Path

from avocet.errors import AvocetError


def open_cell(layout, cell, blame=None):
    """(klayout.db.Layout, Cell) from a Layout or a GDS path and a Cell or a cell name.

    `blame`: the file a missing cell is the fault of (a layout script), if not the GDS.
    """
    import klayout.db as kdb
    path = None
    if not isinstance(layout, kdb.Layout):
        path = Path(layout)
        if not path.is_file():
            raise AvocetError("layout not found", path)
        read = kdb.Layout()
        try:
            read.read(str(path))
        except RuntimeError as e:
            raise AvocetError(f"cannot read layout: {str(e).splitlines()[0]}", path) from None
        layout = read
    if isinstance(cell, kdb.Cell):
        return layout, cell
    found = layout.cell(cell)
    if found is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        where = f" {path.name}" if path is not None and blame is not None else ""
        raise AvocetError(f"cell '{cell}' not in layout{where} (top cells: {tops})", blame or path)
    return layout, found
