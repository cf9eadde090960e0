"""The n extraction against an ideal weak-inversion device whose n is known."""
from __future__ import annotations

import numpy as np

from avocet import nslope


def ideal(n, temp):
    ut = nslope.thermal_voltage(temp)
    vsg = np.linspace(0.1, 0.6, 501)
    return vsg, 1e-12 * np.exp(vsg / (n * ut))


def test_recovers_n():
    vsg, i = ideal(1.31, 27)
    assert abs(nslope.slope_factor(vsg, i, 1e-8, 27) - 1.31) < 1e-3


def test_predicted_vr1_by_hand():
    # 1.3 * 25.865 mV * ln 4 = 46.61 mV
    assert abs(nslope.predicted_vr1(1.3, 27) - 0.04661) < 2e-5


def test_vr1_of_an_ideal_pair_matches_prediction():
    vsg, i = ideal(1.25, 27)
    i_op = 3e-7
    vr1 = np.interp(np.log(i_op), np.log(i), vsg) - np.interp(np.log(i_op / 4), np.log(i), vsg)
    n = nslope.slope_factor(vsg, i, i_op / 2, 27)
    assert abs(nslope.predicted_vr1(n, 27) / vr1 - 1) < 1e-3


def test_operating_current_reads_the_sweep():
    vsg, i = ideal(1.25, 27)
    assert abs(nslope.operating_current(vsg, i, 0.3) / (1e-12 * np.exp(0.3 / (1.25 * nslope.thermal_voltage(27)))) - 1) < 1e-3
