"""The sensor's digital reading: dies' parameters -> counts (the bit-true model) -> calibrated
temperature -> error figures, the error budget and the no-overflow margins.

A die's parameters are what its transistor-level die deck measured: the front-end's V_I and VDACS_H
and the modulator's bias levels (VCM, VTH) and OTA offset at every temperature of the sweep, and
per die the capacitor groups, the OTA's gain and the comparator's offset. Arrays are dies x
temperatures (per-die scalars are dies x 1). Nothing here runs a simulator.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from avocet import calibration, dsm_model, yieldstats

# what varies along temperature (dies x temps) and what a die holds once (dies x 1)
PER_TEMP = ("vi", "vh", "vcm", "vth", "vos")
PER_DIE = ("c1", "c4", "cint", "gain", "vos_cmp")
# The error budget's sources: which parameters each one switches on (the rest at the typical part's).
SOURCES = {
    "front-end (process and mismatch)": ("vi", "vh"),
    "capacitor mismatch": ("c1", "c4", "cint"),
    "OTA offset, its drift and gain": ("vos", "gain"),
    "comparator offset and the bias levels (VCM, VTH)": ("vos_cmp", "vcm", "vth"),
}
QUANTISATION = "quantisation"
# Pairs of sources whose effects on the reading do not add: the OTA's offset is read through the
# die's own VDACS_H and ones density (5 Vos/(VDACS_H (1 + 4 bs)) of X), which the front-end sets, and
# one global draw moves both. Each pair is run on together; what it adds beyond the two alone and
# their covariance is the pair's interaction term of the budget.
INTERACTIONS = (("front-end (process and mismatch)", "OTA offset, its drift and gain"),)


@dataclass(frozen=True)
class Dies:
    """Parameters of a set of dies (or of one part at several supplies), dies x temps."""
    temps: np.ndarray
    vi: np.ndarray
    vh: np.ndarray
    vcm: np.ndarray
    vth: np.ndarray
    vos: np.ndarray
    c1: np.ndarray
    c4: np.ndarray
    cint: np.ndarray
    gain: np.ndarray
    vos_cmp: np.ndarray

    @property
    def n(self) -> int:
        return self.vi.shape[0]

    def with_typical(self, typ: "Dies", keep) -> "Dies":
        """These dies with every parameter but `keep` replaced by the typical part's (one die)."""
        out = {}
        for k in PER_TEMP + PER_DIE:
            src = getattr(self, k) if k in keep else np.broadcast_to(getattr(typ, k)[:1], getattr(self, k).shape)
            out[k] = np.array(src, dtype=float)
        return replace(self, **out)

    def with_(self, **kw) -> "Dies":
        """These dies with the parameters named set (broadcast to their shapes)."""
        return replace(self, **{k: np.broadcast_to(np.asarray(v, float), getattr(self, k).shape).copy()
                                for k, v in kw.items()})


def stack(temps, dies: list[dict]) -> Dies:
    """Dies from one dict each ({name: array over temps or scalar}), all on the same temperatures."""
    if not dies:
        raise ValueError("no dies")
    out = {"temps": np.asarray(temps, float)}
    for k in PER_TEMP:
        # a value given once holds at every temperature (one die's parameters at one temperature)
        out[k] = np.array([np.broadcast_to(np.asarray(d[k], float), out["temps"].shape) for d in dies])
    for k in PER_DIE:
        out[k] = np.array([[float(d[k])] for d in dies])
    return Dies(**out)


def convert(d: Dies, n: int) -> dsm_model.Batch:
    """Each die's conversion of n cycles at each temperature (the reset level VCM + the offset)."""
    return dsm_model.run_batch(d.vi, d.vh, n, c1=d.c1, c4=d.c4, cint=d.cint, vcm=d.vcm, vth=d.vth,
                               gain=d.gain, vos_ota=d.vos, vos_cmp=d.vos_cmp)


def reading(counts, n: int, kind: str = "x", ratio: float = 4) -> np.ndarray:
    """What the digital side reads from a count of n cycles: bs = count/n, or X = V_I/VDACS_H as
    the 4C/1C balance gives it, (ratio + 1) bs/(1 + ratio bs) (dsm_model.reading, elementwise)."""
    bs = np.asarray(counts, float) / n
    if kind == "bs":
        return bs
    if kind == "x":
        return (ratio + 1) * bs / (1 + ratio * bs)
    raise ValueError(f"a count is read as bs or x, not {kind!r}")


def errors(temps, reading, cal: dict, master_of=None) -> dict:
    """Two-point and one-point errors (dies x temps, C) of readings `reading` (from the count):
    each die trimmed on its own reading at the calibration temperatures onto the master curve's
    part (`master_of`, default the dies' mean), the master a polynomial of temperature in the
    reading. The trims act on the count as the product's digital side would: a gain and an offset
    (two points), a gain (one point)."""
    temps = np.asarray(temps, float)
    reading = np.asarray(reading, float)
    nominal = reading.mean(axis=0) if master_of is None else np.asarray(master_of, float)
    master = calibration.master_curve(temps, nominal, cal["master_order"])
    two = np.array([calibration.two_point(temps, r, nominal, master, cal["cal_two_point"]) for r in reading])
    one = np.array([calibration.one_point(temps, r, nominal, master, cal["cal_one_point"]) for r in reading])
    return {"err_2pt": two - temps[None, :], "err_1pt": one - temps[None, :]}


def figure(err, limit: float) -> dict:
    """The 3-sigma figure (worst temperature of |mean| + 3 sd) with its 95 % bound and yield."""
    return yieldstats.three_sigma(err, limit, "max")


def supply_shift(temps, readings_by_vdd: dict, nominal_vdd, order: int):
    """One part's reading at each supply through the master fitted at the nominal supply: the
    spread over supplies at each temperature (C)."""
    master = calibration.master_curve(temps, readings_by_vdd[nominal_vdd], order)
    return calibration.supply_shift_curve(readings_by_vdd, master)


def margins(batch: dsm_model.Batch, swing) -> np.ndarray:
    """Headroom of every conversion's states to the nearer end of the OTA's swing (V); < 0 overflows."""
    lo, hi = swing
    return np.minimum(batch.vmin - lo, hi - batch.vmax)


def dark_current_error(err_c: float, doubling: float) -> float:
    """The dark-current prediction error (fraction) a reading error of err_c C causes, when dark
    current doubles every `doubling` C."""
    return float(2.0 ** (abs(err_c) / doubling) - 1.0)


def budget(whole: Dies, typ: Dies, n: int, cal: dict, key: str, limit: float, tol: float,
           kind: str = "x") -> dict:
    """The share of the 3-sigma error from each source: the model run with that source alone on
    (the other parameters at the typical part's), quantisation-free (the residue added back);
    quantisation as the counted reading's error less the quantisation-free one, all sources on.

    At the whole's worst temperature, the whole's variance is held against the budget's sum: the
    sources' variances, twice their covariances (one global draw moves the front-end and the OTA
    together), and the interaction of each pair in INTERACTIONS (the pair run on together, less
    the two alone and their covariance). What the sum leaves out is the other sources'
    interactions, each second order in spreads far below the OTA's; `tol` bounds it."""
    temps = whole.temps
    full = convert(whole, n)
    e_count = errors(temps, reading(full.counts, n, kind), cal)[key]
    e_fine = errors(temps, reading(full.fine, n, kind), cal)[key]
    whole_fig = figure(e_count, limit)
    at = whole_fig["worst_at"]
    src = {}
    for name, keep in SOURCES.items():
        b = convert(whole.with_typical(typ, keep), n)
        src[name] = errors(temps, reading(b.fine, n, kind), cal)[key]
    src[QUANTISATION] = e_count - e_fine
    names = list(src)
    cols = np.array([src[k][:, at] for k in names])        # sources x dies at the worst temperature
    cov = np.atleast_2d(np.cov(cols, ddof=1))
    var_whole = float(e_count[:, at].var(ddof=1))
    var_sum = float(np.trace(cov))
    superposed = float(cov.sum())
    pairs = {f"{names[i]} x {names[j]}": float(2 * cov[i, j])
             for i in range(len(names)) for j in range(i + 1, len(names))}
    inter = {}
    for a, b in INTERACTIONS:
        keep = SOURCES[a] + SOURCES[b]
        bp = convert(whole.with_typical(typ, keep), n)
        e_pair = errors(temps, reading(bp.fine, n, kind), cal)[key][:, at]
        i, j = names.index(a), names.index(b)
        inter[f"{a} with {b}"] = float(e_pair.var(ddof=1) - cov[i, i] - cov[j, j] - 2 * cov[i, j])
    budget_sum = superposed + sum(inter.values())
    ratio = var_whole / budget_sum if budget_sum > 0 else float("nan")
    return {"key": key, "temp": float(temps[at]), "whole": {"figure": whole_fig["figure"],
                                                             "sd": float(np.sqrt(var_whole))},
            "sources": {k: {"figure": figure(src[k], limit)["figure"], "sd": float(np.sqrt(cov[i, i])),
                            "share": float(cov[i, i] / var_whole) if var_whole else float("nan")}
                        for i, k in enumerate(names)},
            "covariances": pairs, "interactions": inter, "var_sum": var_sum, "superposed": superposed,
            "budget_sum": budget_sum, "var_whole": var_whole,
            "ratio": float(ratio), "tolerance": float(tol), "pass": bool(abs(ratio - 1) <= tol)}


def split_front_end(pops: dict, typ: Dies, n: int, cal: dict, key: str, at: int, kind: str = "x") -> dict:
    """The front-end's share split by population (global process, local mismatch, each drawn
    apart): the model fed each population's V_I and VDACS_H, the modulator typical; sd at the
    whole's worst temperature index `at` and each one's own 3-sigma figure."""
    out = {}
    for pop, (vi, vh) in pops.items():
        b = convert(_fe_dies(typ, vi, vh), n)
        e = errors(typ.temps, reading(b.fine, n, kind), cal)[key]
        out[pop] = {"sd": float(e[:, at].std(ddof=1)), "figure": figure(e, 1.0)["figure"], "n": int(len(vi))}
    return out


def _fe_dies(typ: Dies, vi, vh) -> Dies:
    vi, vh = np.asarray(vi, float), np.asarray(vh, float)
    k = vi.shape[0]
    rep = {f: np.repeat(getattr(typ, f)[:1], k, axis=0) for f in PER_TEMP + PER_DIE}
    rep.update(vi=vi, vh=vh)
    return replace(typ, **rep)
