"""tsense_fe witnesses: each row's figure reached a second way, as avocet.witness records.

measure() runs after the block's measure has made every figure of one view; it reads the same
start-up waveforms with a reader of its own and recomputes the DC and Monte Carlo rows from the
tables the measure built (corner runs: every corner, supply and temperature; Monte Carlo: every
sample of every population) with numpy alone: no avocet.calibration, avocet.yieldstats,
avocet.measures, nor the flow's own functions. layout() holds the layout's area against a GDS
reader of its own and a hand estimate from the floorplan. Tolerances and hand figures are the
spec's (checks.witnesses, checks.idd_hand, checks.area), each with why it is that size.

A table or waveform that is missing, cut short or holds too few runs is an AvocetError naming the
file it comes from: a witness that cannot run must never read as one that agrees.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from avocet import witness
from avocet.errors import AvocetError
from avocet.layout import gdsread
from avocet.rawdata import read_raw

# the two outputs the start-up row judges: record name -> trace in startup.raw, column of the table
STARTUP_SIGNALS = {"V_I": ("v(vi)", "t_vi", "vi"), "VDACS_H": ("v(vdacs_h)", "t_vh", "vh")}
ERROR_ROWS = ("err_2pt", "err_1pt")


def _check(spec, *keys):
    """A number of the spec's checks section; missing or not a number is an error naming the spec."""
    node = spec.checks
    for k in keys:
        if not isinstance(node, dict) or k not in node:
            raise AvocetError(f"checks.{'.'.join(keys)} missing: the witness needs it", spec.path,
                              spec.line("checks", keys[0]) if keys[0] in spec.checks else None)
        node = node[k]
    if isinstance(node, dict):
        return node
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not np.isfinite(node):
        raise AvocetError(f"checks.{'.'.join(keys)} must be a number, not {node!r}", spec.path,
                          spec.line("checks", keys[0]))
    return node


def _tol(spec, name):
    return _check(spec, "witnesses", name, "tolerance")


def _dc_raw(run_root, cn, v) -> Path:
    return Path(run_root) / f"dc_{cn}_{v:.2f}V" / "dc_temp.raw"


def _mc_raw(run_root, pop, k) -> Path:
    return Path(run_root) / f"mc_{pop}_{k:04d}" / "dc_temp.raw"


def _grid(spec) -> np.ndarray:
    c = spec.conditions
    t0, t1 = c["temp_range"]
    return np.linspace(t0, t1, int(round((t1 - t0) / c["temp_step"])) + 1)


def reading(vi, vh, which: str, a: float):
    """The sensor's reading, written out again: X = V_I/VDACS_H is what the modulator's count gives."""
    vi, vh = np.asarray(vi, float), np.asarray(vh, float)
    forms = {"x": lambda: vi / vh, "mu": lambda: vi / (vh + a * vi), "bs": lambda: vi / (5 * vh - 4 * vi),
             "vi": lambda: vi}
    return forms[which]()


def curve(table: pd.DataFrame, spec, cn: str, v: float, run_root) -> pd.DataFrame:
    """One corner run's rows (every temperature of the sweep), checked whole."""
    rows = table[(table["corner"] == cn) & np.isclose(table["vdd"], v)].sort_values("temp")
    grid = _grid(spec)
    if len(rows) != len(grid) or not np.allclose(rows["temp"].to_numpy(float), grid):
        raise AvocetError(f"corner table of {cn} at {v:.2f} V holds {len(rows)} temperatures, not the sweep's "
                          f"{len(grid)} (run cut short or missing)", _dc_raw(run_root, cn, v))
    return rows


# ---------------------------------------------------------------- start-up

def last_exit(t, v, target: float, settle: float) -> float:
    """The time v leaves the band |v - target| <= settle |target| for the last time, interpolated
    linearly between the last sample outside and the first inside; inf if the run ends outside."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    over = np.abs(v - target) - settle * abs(target)        # > 0 outside the band
    if not np.all(np.isfinite(over)):
        return float("nan")
    if over[-1] > 0:
        return float("inf")
    outside = np.flatnonzero(over > 0)
    if outside.size == 0:
        return float(t[0])
    k = int(outside[-1])
    return float(t[k] + (t[k + 1] - t[k]) * over[k] / (over[k] - over[k + 1]))


def startup(spec, run_root, corners, table: pd.DataFrame, runs: pd.DataFrame, figure) -> dict:
    """startup.last_exit: per corner, temperature and signal, the last exit read again from startup.raw."""
    c = spec.conditions
    items = {}
    for cn in corners:
        rows = curve(table, spec, cn, c["vdd"], run_root)
        for t in c["startup_temps"]:
            path = Path(run_root) / f"startup_{cn}_{t}C" / "startup.raw"
            r = read_raw(path)
            sel = runs[(runs["corner"] == cn) & (runs["temp"] == t)]
            if len(sel) != 1:
                raise AvocetError(f"start-up table has {len(sel)} rows for {cn} at {t} C", path)
            for sig, (trace, col, dc) in STARTUP_SIGNALS.items():
                if trace not in r or "time" not in r:
                    raise AvocetError(f"start-up waveform lacks {trace}", path)
                target = float(np.interp(t, rows["temp"], rows[dc]))
                w = last_exit(r["time"], r[trace], target, c["startup_settle"])
                items[f"{cn}@{t}C {sig}"] = (float(sel[col].iloc[0]), w)
    wit = max(w for _, w in items.values()) if items else float("nan")
    return witness.record("startup", "last exit of V_I and VDACS_H from the 2 % band, read again from each "
                          "start-up transient and interpolated between samples", figure, wit,
                          _tol(spec, "startup"), "diff", "s", items,
                          note="the figure is the first sample after the last one outside: later by up to one step")


# ---------------------------------------------------------------- supply shift

def supply_shift(spec, run_root, corners, table: pd.DataFrame, per_corner: dict, figure) -> dict:
    """supply_shift.numpy: every supply's reading through the master curve fitted at the nominal
    supply (np.polyfit), the spread across supplies at each temperature, its worst per corner."""
    c = spec.conditions
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    items = {}
    for cn in corners:
        x = {}
        for v in vdds:
            rows = curve(table, spec, cn, v, run_root)
            temps = rows["temp"].to_numpy(float)
            x[v] = reading(rows["vi"], rows["vh"], c["reading"], c["reading_a"])
        coef = np.polyfit(x[c["vdd"]], temps, c["master_order"])
        read_t = np.array([np.polyval(coef, x[v]) for v in vdds])
        spread = read_t.max(axis=0) - read_t.min(axis=0)
        items[cn] = (per_corner[cn]["supply_shift"], float(spread.max()))
    wit = max(w for _, w in items.values()) if items else float("nan")
    return witness.record("supply_shift", "reading at 1.08, 1.2 and 1.32 V through a 2nd-order np.polyfit master "
                          "of the 1.2 V curve, largest spread in degrees over the sweep", figure, wit,
                          _tol(spec, "supply_shift"), "diff", "degC", items)


# ---------------------------------------------------------------- margin

def margin(spec, run_root, corners, table: pd.DataFrame, mc_table, out: dict, counts: dict) -> dict:
    """margin.numpy: min(VDACS_H - V_I) over every corner, supply and temperature and every sample."""
    c = spec.conditions
    items = {}
    for cn in corners:
        least = []
        for v in (c["vdd_range"][0], c["vdd"], c["vdd_range"][1]):
            rows = curve(table, spec, cn, v, run_root)
            least.append(float((rows["vh"].to_numpy(float) - rows["vi"].to_numpy(float)).min()))
        items[cn] = (out["corners"][cn]["margin"], min(least))
    if mc_table is not None:
        for pop, n in counts.items():
            vi, vh = population(spec, run_root, mc_table, pop, n)
            items[pop] = (out["mc"]["margin"][pop]["min"], float((vh - vi).min()))
    wit = min(w for _, w in items.values()) if items else float("nan")
    return witness.record("margin", "least VDACS_H - V_I over the corner runs (3 supplies, every temperature) and "
                          "every Monte Carlo sample, from the tables with numpy", out["figures"]["margin"], wit,
                          _tol(spec, "margin"), "diff", "V", items)


# ---------------------------------------------------------------- Monte Carlo error rows

def population(spec, run_root, mc_table: pd.DataFrame, pop: str, n: int):
    """(V_I, VDACS_H) of one population, samples x temperatures, every sample checked whole."""
    grid = _grid(spec)
    rows = mc_table[mc_table["population"] == pop]
    vi, vh = [], []
    groups = dict(tuple(rows.groupby("sample")))
    for k in range(n):
        g = groups.get(k)
        if g is None or len(g) != len(grid) or not np.allclose(g.sort_values("temp")["temp"].to_numpy(float), grid):
            got = 0 if g is None else len(g)
            raise AvocetError(f"Monte Carlo table of {pop} sample {k} holds {got} temperatures, not the sweep's "
                              f"{len(grid)} (run cut short or missing)", _mc_raw(run_root, pop, k))
        g = g.sort_values("temp")
        vi.append(g["vi"].to_numpy(float))
        vh.append(g["vh"].to_numpy(float))
    return np.array(vi), np.array(vh)


def trimmed_errors(temps, parts, nominal, key: str, c: dict):
    """Errors (rows x temps) of `parts` after the row's trim onto `nominal`, read through the
    2nd-order master fitted to `nominal` (np.polyfit): two points remove gain and offset, one
    point (a ratio) the gain."""
    temps = np.asarray(temps, float)
    coef = np.polyfit(nominal, temps, c["master_order"])
    out = []
    for p in np.atleast_2d(parts):
        if key == "err_2pt":
            t1, t2 = c["cal_two_point"]
            p1, p2 = np.interp(t1, temps, p), np.interp(t2, temps, p)
            n1, n2 = np.interp(t1, temps, nominal), np.interp(t2, temps, nominal)
            gain = (n2 - n1) / (p2 - p1)
            trimmed = gain * p + (n1 - gain * p1)
        else:
            tc = c["cal_one_point"]
            trimmed = p * (np.interp(tc, temps, nominal) / np.interp(tc, temps, p))
        out.append(np.polyval(coef, trimmed) - temps)
    return np.array(out)


def error_stats(spec, temps, pops: dict, tt, key: str) -> dict:
    """Per population (master fitted to its own mean): mean and sd (ddof 1) of the error over
    the samples at each temperature, its 3-sigma figure, and the TT part's error through it."""
    c = spec.conditions
    out = {}
    for pop, (vi, vh) in pops.items():
        parts = reading(vi, vh, c["reading"], c["reading_a"])
        nominal = parts.mean(axis=0)
        e = trimmed_errors(temps, parts, nominal, key, c)
        e_tt = trimmed_errors(temps, reading(tt[0], tt[1], c["reading"], c["reading_a"]), nominal, key, c)[0]
        mean, sd = e.mean(axis=0), e.std(axis=0, ddof=1)
        out[pop] = {"mean": mean, "sd": sd, "tt": e_tt, "figure": float(np.max(np.abs(mean) + 3 * sd))}
    return out


def combined_figure(st: dict) -> tuple[float, np.ndarray]:
    """Global and local run apart, combined: each mean holds the TT part's error once, so it is
    counted once (mean_g + mean_l - e_tt); independent draws, so the variances add."""
    mean = st["global"]["mean"] + st["local"]["mean"] - st["local"]["tt"]
    sd = np.hypot(st["global"]["sd"], st["local"]["sd"])
    per_t = np.abs(mean) + 3 * sd
    return float(per_t.max()), per_t


def errors(spec, run_root, table: pd.DataFrame, mc_table: pd.DataFrame, out: dict, counts: dict) -> dict:
    """err_2pt.numpy, err_1pt.numpy and, where the joint population ran, err_*.joint."""
    c = spec.conditions
    if "tt" not in set(table["corner"]):
        raise AvocetError("corner table holds no TT run: the combination counts the TT part's error once",
                          _dc_raw(run_root, "tt", c["vdd"]))
    rows = curve(table, spec, "tt", c["vdd"], run_root)
    temps = rows["temp"].to_numpy(float)
    tt = (rows["vi"].to_numpy(float), rows["vh"].to_numpy(float))
    pops = {pop: population(spec, run_root, mc_table, pop, n) for pop, n in counts.items()}
    g = out["mc"]["readings"][c["reading"]]
    recs = {}
    for key in ERROR_ROWS:
        st = error_stats(spec, temps, pops, tt, key)
        fig, _ = combined_figure(st)
        items = {pop: (g[key][pop]["figure"], st[pop]["figure"]) for pop in st}
        recs[f"{key}.numpy"] = witness.record(
            key, f"{'two-point (-10, 65 C)' if key == 'err_2pt' else 'one-point (30 C)'} trim onto a 2nd-order "
            "np.polyfit master of each population's mean, global and local combined (means add, variances add), "
            "from the Monte Carlo table with numpy", out["figures"][key], fig, _tol(spec, "errors"), "diff", "degC",
            items)
        if "joint" in st:
            n, nj = counts["global"], counts["joint"]
            # sigmas standard errors of the ratio of two sample sigmas, 1/sqrt(2(n-1)) each
            tol = _check(spec, "combine", "sigmas") * float(np.hypot(1 / np.sqrt(2 * (n - 1)),
                                                                      1 / np.sqrt(2 * (nj - 1))))
            recs[f"{key}.joint"] = witness.record(
                key, f"global and local drawn together ({nj} joint samples), the same trim and 3-sigma figure, "
                "against the two drawn apart and combined", out["figures"][key], st["joint"]["figure"], tol,
                "ratio", "degC", note=f"{spec.checks['combine']['sigmas']} standard errors of the ratio of two sample "
                f"sigmas, {n} + {n} against {nj}")
    return recs


# ---------------------------------------------------------------- supply current by hand

def idd_hand(spec) -> float:
    """Seven branches of n kT/q ln4 / R1 and the start-up pull-up (spec checks.idd_hand)."""
    h = {k: _check(spec, "idd_hand", k) for k in ("rsh", "l", "w", "dw", "r_contact", "branches", "v_r1",
                                                   "strips", "pullup")}
    strip = h["rsh"] * h["l"] / (h["w"] + h["dw"]) + 2 * h["r_contact"]
    return h["branches"] * h["v_r1"] / (h["strips"] * strip) + h["pullup"]


def idd(spec, figure) -> dict:
    return witness.record("idd", "seven branches of n kT/q ln4 / R1 (R1 two rppd strips of the schematic at the "
                          "kit's typical sheet resistance) plus the start-up pull-up, by hand", figure,
                          idd_hand(spec), _check(spec, "idd_hand", "tolerance"), "ratio", "A")


# ---------------------------------------------------------------- layout

def area_hand(spec) -> tuple[float, float, float]:
    """(area mm2, width um, height um) of the floorplan's sums (spec checks.area)."""
    w, h = (float(sum(_check(spec, "area", part, k) for k in _check(spec, "area", part)))
            for part in ("width_um", "height_um"))
    return w * h * 1e-6, w, h


def layout(spec, gds: Path, area: float) -> dict:
    """area.gds_reader and area.hand against the area KLayout gave."""
    got, box, dbu = gdsread.area_mm2(gds, spec.block)
    hand, w, h = area_hand(spec)
    return {
        "area.gds_reader": witness.record(
            "area", "top cell's bounding box read again from the GDS stream (own reader, every reference "
            "placed)", area, got, _tol(spec, "area_gds"), "ratio", "mm2",
            note=f"{box.width * dbu * 1e6:.3f} x {box.height * dbu * 1e6:.3f} um"),
        "area.hand": witness.record(
            "area", "hand estimate from the floorplan: device rows, gaps, wells, channels and rings summed",
            area, hand, _check(spec, "area", "tolerance"), "ratio", "mm2", note=f"{w:.2f} x {h:.2f} um by hand"),
    }


# ---------------------------------------------------------------- one view

def measure(spec, run_root, corners, out: dict, table: pd.DataFrame, runs: pd.DataFrame, mc_table,
            counts: dict) -> dict:
    """Every witness of one view's measure that its runs allow."""
    fig = out["figures"]
    recs = {"startup.last_exit": startup(spec, run_root, corners, table, runs, fig["startup"]),
            "supply_shift.numpy": supply_shift(spec, run_root, corners, table, out["corners"], fig["supply_shift"]),
            "margin.numpy": margin(spec, run_root, corners, table, mc_table, out, counts)}
    if "idd" in fig:
        recs["idd.hand"] = idd(spec, fig["idd"])
    if mc_table is not None:
        recs.update(errors(spec, run_root, table, mc_table, out, counts))
    return recs
