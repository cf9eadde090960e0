"""Calibration maths against hand-made curves whose answers are known."""
from __future__ import annotations

import numpy as np

from avocet import calibration

T = np.arange(-20.0, 81.0, 1.0)
V_TYP = 0.0943 * (T + 273.15) / 300.15   # linear: the quadratic master curve fits it exactly


def test_master_curve_reads_the_typical_part_back():
    m = calibration.master_curve(T, V_TYP)
    assert np.max(np.abs(m(V_TYP) - T)) < 0.05


def test_two_point_removes_gain_and_offset_exactly():
    m = calibration.master_curve(T, V_TYP)
    part = 1.03 * V_TYP - 0.002
    err = calibration.two_point(T, part, V_TYP, m) - T
    assert np.max(np.abs(err)) < 0.05


def test_two_point_error_of_a_part_with_extra_curvature():
    """Curvature the trim cannot see shows up; its size is checked by hand: 0.3 mV bow ~ 1 C."""
    m = calibration.master_curve(T, V_TYP)
    bow = 0.3e-3 * (1 - ((T - 30) / 50) ** 2)
    err = calibration.two_point(T, V_TYP + bow, V_TYP, m) - T
    slope = (V_TYP[-1] - V_TYP[0]) / 100
    assert 0.4 < np.max(np.abs(err)) < 1.5 * 0.3e-3 / slope


def test_one_point_trims_gain_only():
    m = calibration.master_curve(T, V_TYP)
    assert np.max(np.abs(calibration.one_point(T, 0.97 * V_TYP, V_TYP, m) - T)) < 0.05
    # an offset is not removed by a gain trim: by hand, 1 mV * (1 - 253.15/303.15) / 0.3142 mV/K = 0.52 C at -20 C
    off = calibration.one_point(T, V_TYP + 1e-3, V_TYP, m) - T
    assert abs(np.max(np.abs(off)) - 0.524) < 0.02


def test_supply_shift_is_spread_of_readings():
    m = calibration.master_curve(T, V_TYP)
    slope = (V_TYP[-1] - V_TYP[0]) / 100
    shift = float(calibration.supply_shift_curve({1.08: V_TYP - slope * 0.2, 1.32: V_TYP + slope * 0.3}, m).max())
    assert abs(shift - 0.5) < 0.05
