"""Independent check of the PTAT core: n from a .dc subthreshold slope predicts V_R1.

In weak inversion V_SG = n*Ut*ln(I/I0) + const, so n = (1/Ut) dV_SG/dln(I).
The pair's V_R1 is V_SG of the unit device at I_op minus V_SG at I_op/4
(MP1 is four units, bulk tied to source), i.e. the integral of n*Ut over
ln(I) from I_op/4 to I_op; n taken at the log-midpoint I_op/2 therefore
predicts V_R1 = n*Ut*ln4 without assuming deep weak inversion.
"""
from __future__ import annotations

import numpy as np

K_Q = 8.617333262e-5  # Boltzmann constant over electron charge, V/K


def thermal_voltage(temp_c: float) -> float:
    return K_Q * (temp_c + 273.15)


def slope_factor(vsg, idrain, i_at: float, temp_c: float) -> float:
    vsg, idrain = np.asarray(vsg), np.abs(np.asarray(idrain))
    order = np.argsort(vsg)
    vsg, lni = vsg[order], np.log(idrain[order])
    dv_dlni = np.gradient(vsg, lni)
    return float(np.interp(np.log(i_at), lni, dv_dlni)) / thermal_voltage(temp_c)


def operating_current(vsg, idrain, vsg_op: float) -> float:
    vsg, idrain = np.asarray(vsg), np.abs(np.asarray(idrain))
    order = np.argsort(vsg)
    return float(np.exp(np.interp(vsg_op, vsg[order], np.log(idrain[order]))))


def predicted_vr1(n: float, temp_c: float, ratio: float = 4.0) -> float:
    return n * thermal_voltage(temp_c) * np.log(ratio)
