"""Datasheet plots drawn from the sign-off's tidy tables (read back with pandas.read_csv).

Each public function checks its table, builds a Figure in a private `_..._figure` (so tests can
read the drawn lines back) and writes a PNG whose bytes depend only on the data.
"""
from __future__ import annotations

import io
import math
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from avocet.errors import AvocetError
from avocet.project import write_text

DPI = 100
# Fixed colours so a population keeps its colour from one plot (and one run) to the next.
POP_COLOURS = {"global": "tab:blue", "local": "tab:orange", "joint": "tab:green"}
CYCLE = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple",
         "tab:brown", "tab:pink", "tab:gray", "tab:olive", "tab:cyan"]
CAL_TITLES = {"err_2pt": "after two-point calibration", "err_1pt": "after one-point calibration"}
ERR_KEYS = ("err_2pt", "err_1pt")
CORNER_MARKERS = ("o", "s", "D", "v", "P")
# Supplies are written from YAML floats; a looser match than == keeps 1.2 finding 1.2000000001.
VDD_TOL = 1e-6


# ---------------------------------------------------------------- checks

def _need(df, cols, table: str, out: Path) -> None:
    if not isinstance(df, pd.DataFrame):
        raise AvocetError(f"{table} is not a table (got {type(df).__name__})", out)
    missing = [c for c in cols if c not in df.columns]
    if missing:
        raise AvocetError(f"{table} lacks column(s): {', '.join(missing)}", out)


def _rows(df: pd.DataFrame, table: str, out: Path, **match) -> pd.DataFrame:
    """Rows equal to every key=value given; none is an error naming the first key that emptied it."""
    sel = df
    for col, want in match.items():
        hit = sel[sel[col].astype(str) == str(want)]
        if hit.empty:
            have = ", ".join(sorted(sel[col].astype(str).unique())) or "none"
            raise AvocetError(f"{table} has no rows for {col} {want!r} (has: {have})", out)
        sel = hit
    return sel


def _vdd_rows(df: pd.DataFrame, vdd: float, table: str, out: Path) -> pd.DataFrame:
    sel = df[np.isclose(df["vdd"].astype(float), float(vdd), rtol=0, atol=VDD_TOL)]
    if sel.empty:
        have = ", ".join(f"{v:g}" for v in sorted(df["vdd"].astype(float).unique()))
        raise AvocetError(f"{table} has no rows for vdd {vdd:g} V (has: {have})", out)
    return sel


def _finite_limit(limits: dict, key: str, out: Path) -> float:
    if key not in limits:
        raise AvocetError(f"limits lack {key}", out)
    lim = float(limits[key])
    if not math.isfinite(lim):
        raise AvocetError(f"limit {key} is not a number: {limits[key]!r}", out)
    return abs(lim)


# ---------------------------------------------------------------- drawing

def _save(fig: Figure, out: Path) -> Path:
    FigureCanvasAgg(fig)
    buf = io.BytesIO()
    # No Software tag: the PNG must not change with the matplotlib version when the data did not.
    fig.savefig(buf, format="png", dpi=DPI, metadata={"Software": None})
    return write_text(Path(out), buf.getvalue())


def _populations(values) -> list[str]:
    """global, local, joint first (in that order), anything else after, sorted."""
    present = {str(v) for v in values}
    known = [p for p in POP_COLOURS if p in present]
    return known + sorted(present - set(known))


def _colour_map(names: list[str], fixed: dict | None = None) -> dict[str, str]:
    fixed = fixed or {}
    spare = [c for c in CYCLE if c not in fixed.values()] or CYCLE
    out, i = {}, 0
    for n in names:
        if n in fixed:
            out[n] = fixed[n]
        else:
            out[n] = spare[i % len(spare)]
            i += 1
    return out


def _outside_legend(fig: Figure, handles: list, ncol: int | None = None) -> None:
    fig.legend(handles=handles, loc="outside lower center", ncol=ncol or len(handles),
               fontsize="small", frameon=False)


# ---------------------------------------------------------------- 1. error over temperature

def _sample_lines(ax, mc: pd.DataFrame, key: str, colours: dict) -> None:
    """One LineCollection per population: thousands of Line2D objects would be slow to draw."""
    for pop in _populations(mc["population"]):
        segs = []
        for _, curve in mc[mc["population"].astype(str) == pop].groupby("sample", sort=True):
            curve = curve.sort_values("temp")
            segs.append(np.column_stack([curve["temp"].to_numpy(float), curve[key].to_numpy(float)]))
        ax.add_collection(LineCollection(segs, colors=colours[pop], linewidths=0.6, alpha=0.3,
                                         label=pop, gid=f"samples:{pop}"))


def _band_lines(ax, band: pd.DataFrame) -> None:
    band = band.sort_values("temp")
    t = band["temp"].to_numpy(float)
    mean = band["mean"].to_numpy(float)
    sd = band["sd"].to_numpy(float)
    ax.plot(t, mean, color="black", lw=2.2, gid="band_mean")
    ax.plot(t, mean + 3 * sd, color="black", lw=1.8, ls="-.", gid="band_upper")
    ax.plot(t, mean - 3 * sd, color="black", lw=1.8, ls="-.", gid="band_lower")


def _limit_lines(ax, lim: float) -> None:
    ax.axhline(lim, color="tab:red", lw=1.4, ls="--", gid="limit_upper")
    ax.axhline(-lim, color="tab:red", lw=1.4, ls="--", gid="limit_lower")


def _error_figure(mc: pd.DataFrame, bands: dict, limits: dict, view: str, out: Path) -> Figure:
    pops = _populations(mc["population"])
    colours = _colour_map(pops, POP_COLOURS)
    fig = Figure(figsize=(10, 5), dpi=DPI, layout="constrained")
    axes = fig.subplots(1, 2)
    for ax, key in zip(axes, ERR_KEYS):
        _sample_lines(ax, mc, key, colours)
        _band_lines(ax, bands[key])
        _limit_lines(ax, _finite_limit(limits, key, out))
        ax.autoscale_view()
        ax.set_title(CAL_TITLES[key])
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("temperature error (C)")
        ax.grid(True, alpha=0.3)
    fig.suptitle(f"Temperature error over temperature, Monte Carlo ({view})")
    handles = [Line2D([], [], color=colours[p], lw=1.5, label=p) for p in pops]
    handles += [Line2D([], [], color="black", lw=2.2, label="mean (global+local)"),
                Line2D([], [], color="black", lw=1.8, ls="-.", label="mean ± 3 sd"),
                Line2D([], [], color="tab:red", lw=1.4, ls="--", label="± limit")]
    _outside_legend(fig, handles)
    return fig


def _check_bands(bands: dict, out: Path) -> None:
    if not isinstance(bands, dict):
        raise AvocetError(f"bands is not a dict of tables (got {type(bands).__name__})", out)
    for key in ERR_KEYS:
        if key not in bands:
            raise AvocetError(f"bands lack {key}", out)
        _need(bands[key], ("temp", "mean", "sd"), f"bands[{key!r}]", out)
        if bands[key].empty:
            raise AvocetError(f"bands[{key!r}] has no rows", out)


def error_over_temperature(mc: pd.DataFrame, bands: dict[str, pd.DataFrame], limits: dict[str, float],
                           out: Path, view: str = "schematic") -> Path:
    """Every sample's error over temperature after two- and one-point calibration, the combined
    mean and mean ± 3 sd, and the ± limit."""
    _need(mc, ("view", "population", "sample", "temp") + ERR_KEYS, "mc table", out)
    rows = _rows(mc, "mc table", out, view=view)
    _check_bands(bands, out)
    for key in ERR_KEYS:
        _finite_limit(limits, key, out)
    return _save(_error_figure(rows, bands, limits, view, out), out)


# ---------------------------------------------------------------- 2. histograms

def _nearest_temp(temps, temp: float) -> float:
    """The table's temperature closest to the one asked for; a tie goes to the lower."""
    uniq = np.unique(np.asarray(temps, dtype=float))
    return float(uniq[np.argmin(np.abs(uniq - float(temp)))])


def _stats_line(pop: str, v: np.ndarray, unit: str) -> str:
    sd = float(np.std(v, ddof=1)) if v.size > 1 else 0.0
    u = f" {unit}" if unit else ""
    return f"{pop}: mean {np.mean(v):.5g}{u}, sd {sd:.3g}{u} (n={v.size})"


def _histogram_panel(ax, rows: pd.DataFrame, col: str, scale: float, unit: str,
                     pops: list[str], colours: dict) -> None:
    data = {p: rows.loc[rows["population"].astype(str) == p, col].to_numpy(float) * scale
            for p in pops}
    data = {p: v[np.isfinite(v)] for p, v in data.items()}
    pooled = np.concatenate([v for v in data.values()] or [np.zeros(0)])
    if pooled.size == 0:
        ax.text(0.5, 0.5, "no finite values", transform=ax.transAxes, ha="center")
        return
    # Shared bins, so the populations' widths compare bar for bar.
    bins = np.histogram_bin_edges(pooled, bins=int(min(40, max(8, math.sqrt(pooled.size)))))
    lines = []
    for p in pops:
        if data[p].size:
            ax.hist(data[p], bins=bins, color=colours[p], alpha=0.45, label=p)
            lines.append((_stats_line(p, data[p], unit), colours[p]))
    # Room above the tallest bar for the statistics text, so it never hides a bar.
    ax.set_ylim(0, ax.get_ylim()[1] * (1.08 + 0.11 * len(lines)))
    for i, (text, c) in enumerate(lines):
        ax.text(0.02, 0.97 - 0.075 * i, text, transform=ax.transAxes, va="top", fontsize=7, color=c)


def _histogram_figure(rows: pd.DataFrame, t: float, view: str, reading: str) -> Figure:
    pops = _populations(rows["population"])
    colours = _colour_map(pops, POP_COLOURS)
    fig = Figure(figsize=(13, 4.8), dpi=DPI, layout="constrained")
    axes = fig.subplots(1, 3)
    panels = (("vi", 1e3, "mV", "V_I", "V_I (mV)"),
              ("vh", 1e3, "mV", "VDACS_H", "VDACS_H (mV)"),
              (reading, 1.0, "", f"reading {reading}", f"{reading} (dimensionless)"))
    for ax, (col, scale, unit, name, xlabel) in zip(axes, panels):
        _histogram_panel(ax, rows, col, scale, unit, pops, colours)
        ax.set_title(f"{name} at {t:g} C")
        ax.set_xlabel(xlabel)
        ax.set_ylabel("samples")
        ax.grid(True, alpha=0.3)
    fig.suptitle(f"Monte Carlo spread at {t:g} C ({view})")
    _outside_legend(fig, [Line2D([], [], color=colours[p], lw=6, alpha=0.45, label=p) for p in pops])
    return fig


def histograms(mc: pd.DataFrame, temp: float, out: Path, view: str = "schematic",
               reading: str = "x") -> Path:
    """V_I, VDACS_H and the reading at the table's temperature nearest `temp`, per population."""
    _need(mc, ("view", "population", "temp", "vi", "vh", reading), "mc table", out)
    rows = _rows(mc, "mc table", out, view=view)
    t = _nearest_temp(rows["temp"], temp)
    rows = rows[np.isclose(rows["temp"].astype(float), t)]
    return _save(_histogram_figure(rows, t, view, reading), out)


# ---------------------------------------------------------------- 3. start-up

def _startup_figure(rows: pd.DataFrame, corners: list[str], limit: float, view: str) -> Figure:
    colours = _colour_map(corners)
    # the full run has more corners than CYCLE has colours: the marker tells a repeated colour apart
    markers = {cn: CORNER_MARKERS[(i // len(CYCLE)) % len(CORNER_MARKERS)] for i, cn in enumerate(corners)}
    fig = Figure(figsize=(8, 5), dpi=DPI, layout="constrained")
    ax = fig.subplots()
    for cn in corners:
        run = rows[rows["corner"].astype(str) == cn].sort_values("temp")
        t = run["temp"].to_numpy(float)
        us = run["startup"].to_numpy(float) * 1e6
        ok = np.isfinite(us)
        ax.plot(t[ok], us[ok], color=colours[cn], lw=1.5, marker=markers[cn], gid=f"startup:{cn}")
        if not ok.all():
            # a run that never settled has no time to plot: mark it on the top edge
            ax.plot(t[~ok], np.ones(int((~ok).sum())), color=colours[cn], ls="none", marker="^", ms=9,
                    transform=ax.get_xaxis_transform(), clip_on=False, gid=f"unsettled:{cn}")
    ax.axhline(limit * 1e6, color="tab:red", lw=1.4, ls="--", gid="limit")
    ax.set_ylim(bottom=0)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("start-up time (us)")
    ax.grid(True, alpha=0.3)
    fig.suptitle(f"Start-up time after the supply ramp, every corner ({view})")
    handles = [Line2D([], [], color=colours[cn], lw=1.5, marker=markers[cn], label=cn) for cn in corners]
    handles += [Line2D([], [], color="tab:red", lw=1.4, ls="--", label=f"limit {limit * 1e6:g} us")]
    if not np.isfinite(rows["startup"].to_numpy(float)).all():
        handles += [Line2D([], [], color="black", ls="none", marker="^", ms=9, label="never settled")]
    _outside_legend(fig, handles, ncol=min(len(handles), 6))
    return fig


def startup(st: pd.DataFrame, limit: float, out: Path, view: str = "schematic",
            corners: list[str] | None = None) -> Path:
    """Start-up time (the later of V_I's and VDACS_H's settling) against temperature, one line per
    corner of the view (those given, each required, or all in table order), with the row's limit."""
    _need(st, ("view", "corner", "temp", "startup"), "startup table", out)
    rows = _rows(st, "startup table", out, view=view)
    lim = _finite_limit({"startup": limit}, "startup", out)
    if not corners:
        corners = list(pd.unique(rows["corner"].astype(str)))
    corners = [str(cn) for cn in corners]
    picked = pd.concat([_rows(rows, "startup table", out, corner=cn) for cn in corners])
    return _save(_startup_figure(picked, corners, lim, view), out)


# ---------------------------------------------------------------- 4. over temperature, by corner

def _grid(n: int) -> tuple[int, int]:
    """Up to three panels in a row, then rows of three: five MOS sections make a 2x3 grid."""
    ncols = min(n, 3)
    return math.ceil(n / ncols), ncols


def _corner_curves(panel: pd.DataFrame):
    """(res, curve) per run; a run repeated at one temperature is averaged, not drawn as a zigzag."""
    key = ["res", "corner"] if "corner" in panel.columns else ["res"]
    for k, run in panel.groupby(key, sort=True):
        res = str(k[0])
        yield res, run.groupby("temp", sort=True)[["vi", "vh"]].mean()


def _label_bottom_edge(axes, used: int, ncols: int) -> None:
    """Temperature ticks and label under each column's lowest panel; with a shared x axis
    matplotlib would hide them on a panel whose neighbour below is an empty slot."""
    for ax in axes[used:]:
        ax.set_visible(False)
    for i, ax in enumerate(axes[:used]):
        if i + ncols >= used:
            ax.xaxis.set_tick_params(labelbottom=True)
            ax.set_xlabel("temperature (C)")


def _over_temperature_figure(rows: pd.DataFrame, vdd: float, view: str) -> Figure:
    # Table order, not alphabetical: the sign-off lists the typical section first.
    mos = list(pd.unique(rows["mos"].astype(str)))
    res_names = list(pd.unique(rows["res"].astype(str)))
    colours = _colour_map(res_names)
    nrows, ncols = _grid(len(mos))
    fig = Figure(figsize=(max(5.5, 4 * ncols), 1.2 + 3.4 * nrows), dpi=DPI, layout="constrained")
    axes = np.atleast_1d(fig.subplots(nrows, ncols, sharex=True, sharey=True, squeeze=False)).ravel()
    for ax, m in zip(axes, mos):
        panel = rows[rows["mos"].astype(str) == m]
        for res, curve in _corner_curves(panel):
            t = curve.index.to_numpy(float)
            ax.plot(t, curve["vi"].to_numpy(float) * 1e3, color=colours[res], lw=1.5, gid=f"vi:{m}:{res}")
            ax.plot(t, curve["vh"].to_numpy(float) * 1e3, color=colours[res], lw=1.5, ls="--",
                    gid=f"vh:{m}:{res}")
        ax.set_title(m)
        ax.set_ylabel("voltage (mV)")
        ax.grid(True, alpha=0.3)
    _label_bottom_edge(axes, len(mos), ncols)
    fig.suptitle(f"V_I and VDACS_H over temperature, VDD = {vdd:g} V ({view})")
    handles = [Line2D([], [], color=colours[r], lw=1.5, label=r) for r in res_names]
    handles += [Line2D([], [], color="black", lw=1.5, label="V_I"),
                Line2D([], [], color="black", lw=1.5, ls="--", label="VDACS_H")]
    _outside_legend(fig, handles)
    return fig


def over_temperature(corners: pd.DataFrame, vdd: float, out: Path, view: str = "schematic") -> Path:
    """V_I (solid) and VDACS_H (dashed) over temperature at one supply, a panel per MOS section
    and a colour per RES section."""
    _need(corners, ("view", "mos", "res", "vdd", "temp", "vi", "vh"), "corners table", out)
    rows = _vdd_rows(_rows(corners, "corners table", out, view=view), vdd, "corners table", out)
    return _save(_over_temperature_figure(rows, vdd, view), out)
