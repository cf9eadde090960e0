"""Rectangles and cut arrays in integer database units (1 dbu = 1 nm).

Everything is an integer so a sum of rule values stays exact and a grid check
is a modulo; microns appear only at the API edge (`nm`).
"""
from __future__ import annotations

import klayout.db as kdb

DBU_UM = 0.001


def nm(value_um: float, grid: int = 5) -> int:
    """Microns to nm, refusing values off the manufacturing grid rather than rounding them."""
    v = round(value_um * 1000)
    if abs(v - value_um * 1000) > 1e-6 or v % grid:
        raise ValueError(f"{value_um} um is not on the {grid} nm grid")
    return v


def snap_down(v: int, grid: int) -> int:
    return (v // grid) * grid


def rect(x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def fit_cuts(lo: int, hi: int, size: int, space: int, grid: int) -> list[int]:
    """Start coordinates of as many cuts of `size` as fit in [lo, hi] at `space`, centred.

    The centring offset is snapped down to the grid so cuts stay on grid even
    when the leftover is odd; an empty list means not even one cut fits.
    """
    room = hi - lo
    if room < size:
        return []
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + snap_down((room - used) // 2, grid)
    return [start + i * (size + space) for i in range(n)]


def cut_grid(b: kdb.Box, size: int, space: int, grid: int,
             big_space: int | None = None, big_n: int | None = None) -> list[kdb.Box]:
    """Square cuts filling box `b` (already shrunk by the enclosure).

    Arrays larger than big_n x big_n need big_space; it is applied in both
    directions then, which is stricter than the deck asks but keeps one rule.
    """
    xs = fit_cuts(b.left, b.right, size, space, grid)
    ys = fit_cuts(b.bottom, b.top, size, space, grid)
    if big_space is not None and big_n is not None and len(xs) > big_n and len(ys) > big_n:
        xs = fit_cuts(b.left, b.right, size, big_space, grid)
        ys = fit_cuts(b.bottom, b.top, size, big_space, grid)
    return [kdb.Box(x, y, x + size, y + size) for x in xs for y in ys]


def box_um(b: kdb.Box) -> tuple[float, float, float, float]:
    return (b.left * DBU_UM, b.bottom * DBU_UM, b.right * DBU_UM, b.top * DBU_UM)
