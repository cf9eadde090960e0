"""Temperature read-out calibration: second-order master curve, two-point and one-point trims.

The master curve maps the typical sensor voltage to temperature with a
second-order polynomial. Each part is trimmed onto the master curve:
two points (gain and offset, at -10 and 65 C as the specification sets them) or one point
(gain only, at 30 C).
"""
from __future__ import annotations

import numpy as np


def master_curve(temps, v_typ, order: int = 2):
    """Polynomial T = p(V) fitted to the typical part."""
    return np.polynomial.Polynomial.fit(np.asarray(v_typ), np.asarray(temps), order)


def _at(temps, v, t):
    return float(np.interp(t, temps, v))


def two_point(temps, v_part, v_typ, master, t_cal=(-10.0, 65.0)):
    """Reading of one part after a two-point trim, over `temps`."""
    a1, a2 = _at(temps, v_part, t_cal[0]), _at(temps, v_part, t_cal[1])
    b1, b2 = _at(temps, v_typ, t_cal[0]), _at(temps, v_typ, t_cal[1])
    gain = (b2 - b1) / (a2 - a1)
    offset = b1 - gain * a1
    return master(gain * np.asarray(v_part) + offset)


def one_point(temps, v_part, v_typ, master, t_cal=30.0):
    gain = _at(temps, v_typ, t_cal) / _at(temps, v_part, t_cal)
    return master(gain * np.asarray(v_part))


def supply_shift_curve(v_by_supply: dict, master):
    """Spread of the reading across supplies at each temperature.

    Every supply's reading goes through the same master curve, fitted to the
    part at nominal supply, so the spread is what a user would see.
    """
    readings = np.array([master(np.asarray(v)) for v in v_by_supply.values()])
    return readings.max(axis=0) - readings.min(axis=0)
