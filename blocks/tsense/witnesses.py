"""Witnesses of the sensor's reading figures: the same counts taken again by code of its own.

The rows' figures come from avocet.sensor (avocet.calibration's scaled Polynomial.fit master, its
interpolating trims, avocet.yieldstats' 3-sigma). These recompute them from the stored counts with
numpy alone: X written out from the count, np.polyfit on unscaled X for the master, the trims'
gain and offset by hand at the calibration temperatures, the spread with np.std. They share no
function with the figures, so an error in either (a trim inverted, min for max, a factor of 2)
shows as a disagreement. Every temperature (or corner) is an item held to the same tolerance.
"""
from __future__ import annotations

import numpy as np

from avocet import witness
from avocet.errors import AvocetError

# the same arithmetic by another route: rounding only (about 1e-11 C seen); far under any planted error
TOL = 1.0e-6


def _x(counts, n: int, ratio: float, kind: str = "x"):
    """The reading the spec's trims act on (condition `reading`), written out here again."""
    bs = np.asarray(counts, dtype=float) / n
    if kind == "bs":
        return bs
    if kind != "x":
        raise AvocetError(f"the sensor's witness reads a count as x or bs, not {kind!r}")
    return (ratio + 1.0) * bs / (1.0 + ratio * bs)


def _shaped(counts, temps, what: str) -> np.ndarray:
    a = np.asarray(counts, dtype=float)
    if a.ndim != 2 or a.shape[1] != len(temps):
        raise AvocetError(f"{what}: counts of shape {a.shape} against {len(temps)} temperatures")
    return a


def _at(temps, curve, t):
    i = int(np.argmin(np.abs(temps - t)))
    if abs(temps[i] - t) > 1e-9:
        raise ValueError(f"{t} C is not on the witness's temperature grid")
    return curve[..., i]


def trimmed_errors(temps, x, order: int, two, one):
    """(two-point, one-point) errors, dies x temps, of readings x against the master fitted to their mean."""
    temps = np.asarray(temps, dtype=float)
    nominal = x.mean(axis=0)
    coef = np.polyfit(nominal, temps, order)
    a1, a2 = _at(temps, x, two[0]), _at(temps, x, two[1])
    b1, b2 = _at(temps, nominal, two[0]), _at(temps, nominal, two[1])
    g = (b2 - b1) / (a2 - a1)
    o = b1 - g * a1
    e2 = np.polyval(coef, g[:, None] * x + o[:, None]) - temps
    g1 = _at(temps, nominal, one) / _at(temps, x, one)
    e1 = np.polyval(coef, g1[:, None] * x) - temps
    return e2, e1


def per_temp_3sigma(e):
    return np.abs(e.mean(axis=0)) + 3.0 * e.std(axis=0, ddof=1)


def measure(spec, out: dict, n: int, ratio: float) -> dict:
    """{name: record} of the error rows' and the supply row's witnesses, from the stored counts."""
    c = spec.conditions
    recs = {}
    mc = out.get("mc")
    if mc and "counts" in mc:
        temps = np.asarray(mc["temps"], dtype=float)
        counts = _shaped(mc["counts"], temps, "the dies' counts")
        e2, e1 = trimmed_errors(temps, _x(counts, n, ratio, c["reading"]), c["master_order"], c["cal_two_point"],
                                c["cal_one_point"])
        for key, e in (("err_2pt", e2), ("err_1pt", e1)):
            w = per_temp_3sigma(e)
            fig_t = np.abs(np.asarray(mc["rows"][key]["mean"])) + 3.0 * np.asarray(mc["rows"][key]["sd"])
            recs[f"{key}.numpy"] = witness.record(
                key, "the dies' counts read as X and trimmed again with numpy (np.polyfit master, gain and offset "
                     "by hand), |mean| + 3 sd at each temperature", out["figures"][key], float(w.max()), TOL,
                kind="diff", unit="C", items={f"{t:g} C": (float(f), float(v)) for t, f, v in zip(temps, fig_t, w)})
    sup = out.get("supply") or {}
    if sup and all("counts" in s for s in sup.values()):
        items = {}
        for cn, s in sup.items():
            vs = sorted(s["counts"], key=float)
            nominal = f"{c['vdd']:.2f}"
            if nominal not in vs or len(vs) < 2:
                raise AvocetError(f"corner {cn}: counts at supplies {', '.join(vs)}, the nominal {nominal} V among two or more wanted")
            temps = np.asarray(mc["temps"] if mc else spec_temps(c), dtype=float)
            x = {v: _x(_shaped([s["counts"][v]], temps, f"corner {cn} at {v} V")[0], n, ratio, c["reading"]) for v in vs}
            coef = np.polyfit(x[nominal], temps, c["master_order"])
            read = np.array([np.polyval(coef, x[v]) for v in vs])
            items[cn] = (s["shift"], float((read.max(axis=0) - read.min(axis=0)).max()))
        worst = max(v for _, v in items.values())
        recs["supply_shift.numpy"] = witness.record(
            "supply_shift", "each corner part's counts at the three supplies read through np.polyfit's master at "
                            "1.2 V: the largest spread over supplies", out["figures"]["supply_shift"], worst, TOL,
            kind="diff", unit="C", items=items)
    return recs


def spec_temps(c) -> np.ndarray:
    t0, t1 = c["temp_range"]
    return np.arange(t0, t1 + c["temp_step"] / 2, c["temp_step"], dtype=float)
