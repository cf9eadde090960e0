"""The datasheet plots on small synthetic tables: PNGs written, byte for byte repeatable,
bad tables refused by name, the error plot's limit and band lines and the start-up plot's
points and limit where they belong."""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from avocet import plots
from avocet.errors import AvocetError

PNG = b"\x89PNG"
TEMPS = np.arange(-40.0, 126.0, 15.0)
LIMITS = {"err_2pt": 0.5, "err_1pt": 1.5}
STARTUP_LIMIT = 20e-6


def make_mc(populations=("global", "local", "joint"), n=12) -> pd.DataFrame:
    rng = np.random.default_rng(7)
    rows = []
    for view in ("schematic", "extracted"):
        for pop in populations:
            for s in range(n):
                gain, off, bow = rng.normal(1, 0.01), rng.normal(0, 2e-3), rng.normal(0, 0.1)
                for t in TEMPS:
                    curv = bow * (1 - ((t - 42.5) / 82.5) ** 2)
                    rows.append(dict(view=view, population=pop, sample=s, seed=1000 + s, temp=t,
                                     vi=gain * (0.55 + 1e-3 * t) + off, vh=0.62 + off / 2,
                                     x=0.4 + 1e-3 * t * gain, mu=0.3, bs=0.1 + off,
                                     err_2pt=curv + off * 10, err_1pt=3 * curv + off * 100))
    return pd.DataFrame(rows)


def make_bands(mc: pd.DataFrame) -> dict[str, pd.DataFrame]:
    """Pooled global+local spread per temperature, as the caller would compute it."""
    gl = mc[(mc.view == "schematic") & mc.population.isin(["global", "local"])]
    return {k: gl.groupby("temp")[k].agg(mean="mean", sd="std").reset_index()
            for k in ("err_2pt", "err_1pt")}


def make_startup() -> pd.DataFrame:
    """One row per start-up run, as the sign-off writes it; the temperatures out of table order."""
    rows = []
    for view, slower in (("schematic", 1.0), ("extracted", 1.1)):
        for k, corner in enumerate(("tt_typ", "ff_wcs")):
            for temp in (27.0, -40.0, 125.0):
                t_vi = slower * (12e-6 + 2e-6 * k - 1e-8 * temp)
                t_vh = slower * (11e-6 + 1e-8 * temp)
                vi, vh = 0.55 + 1e-3 * temp, 0.62
                rows.append(dict(view=view, corner=corner, temp=temp, vdd=1.2, startup=max(t_vi, t_vh),
                                 t_vi=t_vi, t_vh=t_vh, vi_dc=vi, vh_dc=vh, vi_end=vi * 1.001, vh_end=vh))
    return pd.DataFrame(rows)


def make_corners(mos=("mos_tt", "mos_ff", "mos_ss", "mos_fs", "mos_sf"),
                 res=("res_typ", "res_bcs", "res_wcs")) -> pd.DataFrame:
    rows = []
    for i, m in enumerate(mos):
        for j, r in enumerate(res):
            for vdd in (1.2, 1.5):
                for t in TEMPS:
                    vi = 0.55 + 1e-3 * t + 0.01 * i - 0.005 * j
                    vh = 0.62 + 0.002 * j
                    rows.append(dict(view="schematic", corner=f"{m[4:]}_{r[4:]}", mos=m, res=r,
                                     cap="cap_typ", vdd=vdd, temp=t, vi=vi, vh=vh, vr1=vi / 2,
                                     idd=2e-6, margin=vh - vi))
    return pd.DataFrame(rows)


def _png(path) -> bytes:
    data = path.read_bytes()
    assert data.startswith(PNG)
    return data


def _same_twice(tmp_path, draw) -> None:
    a, b = draw(tmp_path / "a.png"), draw(tmp_path / "b.png")
    assert a == tmp_path / "a.png" and b == tmp_path / "b.png"
    assert _png(a) == _png(b)


# ---------------------------------------------------------------- error over temperature

def test_error_over_temperature_writes_a_repeatable_png(tmp_path):
    mc = make_mc()
    _same_twice(tmp_path, lambda p: plots.error_over_temperature(mc, make_bands(mc), LIMITS, p))


def test_error_over_temperature_without_a_joint_population(tmp_path):
    mc = make_mc(populations=("global", "local"))
    _png(plots.error_over_temperature(mc, make_bands(mc), LIMITS, tmp_path / "e.png", view="extracted"))


def _lines(ax, gid):
    hit = [ln for ln in ax.get_lines() if ln.get_gid() == gid]
    assert len(hit) == 1, gid
    return hit[0]


def test_error_figure_draws_limits_and_the_three_sd_band_where_they_belong(tmp_path):
    mc = make_mc()
    bands = make_bands(mc)
    rows = mc[mc.view == "schematic"]
    fig = plots._error_figure(rows, bands, LIMITS, "schematic", tmp_path / "x.png")
    for ax, key in zip(fig.axes, ("err_2pt", "err_1pt")):
        assert ax.get_title() == plots.CAL_TITLES[key]
        assert np.allclose(_lines(ax, "limit_upper").get_ydata(), LIMITS[key])
        assert np.allclose(_lines(ax, "limit_lower").get_ydata(), -LIMITS[key])
        band = bands[key].sort_values("temp")
        mean, sd = band["mean"].to_numpy(), band["sd"].to_numpy()
        assert np.all(sd > 0)   # else a slip in the factor could not show
        assert np.allclose(_lines(ax, "band_mean").get_ydata(), mean)
        assert np.allclose(_lines(ax, "band_upper").get_ydata(), mean + 3 * sd)
        assert np.allclose(_lines(ax, "band_lower").get_ydata(), mean - 3 * sd)
        # each population's samples are drawn, one curve per sample, joint included
        for pop in ("global", "local", "joint"):
            coll = [c for c in ax.collections if c.get_gid() == f"samples:{pop}"]
            assert len(coll) == 1 and len(coll[0].get_segments()) == 12


@pytest.mark.parametrize("drop", ["err_1pt", "population", "temp"])
def test_error_over_temperature_names_a_missing_column(tmp_path, drop):
    mc = make_mc()
    with pytest.raises(AvocetError, match=drop) as e:
        plots.error_over_temperature(mc.drop(columns=drop), make_bands(mc), LIMITS, tmp_path / "e.png")
    assert e.value.path == str(tmp_path / "e.png")
    assert not (tmp_path / "e.png").exists()


def test_error_over_temperature_names_an_absent_view_band_or_limit(tmp_path):
    mc = make_mc()
    out = tmp_path / "e.png"
    with pytest.raises(AvocetError, match="view 'extracted'"):
        plots.error_over_temperature(mc[mc.view == "schematic"], make_bands(mc), LIMITS, out,
                                     view="extracted")
    with pytest.raises(AvocetError, match="bands lack err_1pt"):
        plots.error_over_temperature(mc, {"err_2pt": make_bands(mc)["err_2pt"]}, LIMITS, out)
    with pytest.raises(AvocetError, match=r"bands\['err_2pt'\] lacks column\(s\): sd"):
        bands = make_bands(mc)
        bands["err_2pt"] = bands["err_2pt"].drop(columns="sd")
        plots.error_over_temperature(mc, bands, LIMITS, out)
    with pytest.raises(AvocetError, match="limits lack err_2pt"):
        plots.error_over_temperature(mc, make_bands(mc), {"err_1pt": 1.0}, out)
    assert not out.exists()


# ---------------------------------------------------------------- histograms

def test_histograms_write_a_repeatable_png(tmp_path):
    mc = make_mc()
    _same_twice(tmp_path, lambda p: plots.histograms(mc, 27.0, p))
    _png(plots.histograms(mc, 27.0, tmp_path / "mu.png", view="extracted", reading="mu"))


def test_histograms_take_the_nearest_tabled_temperature():
    assert plots._nearest_temp(TEMPS, 27.0) == 20.0
    assert plots._nearest_temp(TEMPS, 31.0) == 35.0
    assert plots._nearest_temp(TEMPS, 500.0) == 125.0


def test_histograms_annotate_each_population(tmp_path):
    mc = make_mc(populations=("global", "local"))
    rows = mc[(mc.view == "schematic") & (mc.temp == 20.0)]
    fig = plots._histogram_figure(rows, 20.0, "schematic", "x")
    texts = [t.get_text() for t in fig.axes[0].texts]
    assert [t.split(":")[0] for t in texts] == ["global", "local"]
    vi = rows[rows.population == "global"].vi.to_numpy() * 1e3
    assert f"mean {vi.mean():.5g} mV" in texts[0] and f"sd {vi.std(ddof=1):.3g} mV" in texts[0]


@pytest.mark.parametrize("drop", ["vh", "population"])
def test_histograms_name_a_missing_column(tmp_path, drop):
    with pytest.raises(AvocetError, match=drop):
        plots.histograms(make_mc().drop(columns=drop), 27.0, tmp_path / "h.png")


def test_histograms_name_an_absent_reading_or_view(tmp_path):
    mc = make_mc()
    with pytest.raises(AvocetError, match="nslope"):
        plots.histograms(mc, 27.0, tmp_path / "h.png", reading="nslope")
    with pytest.raises(AvocetError, match="view 'layout'"):
        plots.histograms(mc, 27.0, tmp_path / "h.png", view="layout")


# ---------------------------------------------------------------- start-up

def test_startup_writes_a_repeatable_png(tmp_path):
    st = make_startup()
    _same_twice(tmp_path, lambda p: plots.startup(st, STARTUP_LIMIT, p))
    _png(plots.startup(st, STARTUP_LIMIT, tmp_path / "x.png", view="extracted", corners=["ff_wcs"]))


def test_startup_plots_each_runs_figure_in_microseconds_against_the_limit():
    st = make_startup()
    st.loc[(st.view == "schematic") & (st.corner == "ff_wcs") & (st.temp == 125.0), "startup"] = np.inf
    rows = st[st.view == "schematic"]
    fig = plots._startup_figure(rows, ["tt_typ", "ff_wcs"], STARTUP_LIMIT, "schematic")
    [ax] = fig.axes
    assert "schematic" in fig._suptitle.get_text()
    for cn in ("tt_typ", "ff_wcs"):
        runs = rows[rows.corner == cn].sort_values("temp")
        settled = runs[np.isfinite(runs.startup)]
        line = _lines(ax, f"startup:{cn}")
        assert np.array_equal(line.get_xdata(), settled.temp.to_numpy())
        assert np.allclose(line.get_ydata(), settled.startup.to_numpy() * 1e6, rtol=1e-12, atol=0)
    assert _lines(ax, "startup:tt_typ").get_color() != _lines(ax, "startup:ff_wcs").get_color()
    # the run that never settled is marked at its temperature, not dropped
    assert list(_lines(ax, "unsettled:ff_wcs").get_xdata()) == [125.0]
    assert not [ln for ln in ax.get_lines() if ln.get_gid() == "unsettled:tt_typ"]
    assert np.allclose(_lines(ax, "limit").get_ydata(), STARTUP_LIMIT * 1e6, rtol=1e-12, atol=0)
    lo, hi = ax.get_ylim()
    assert lo == 0 and hi > STARTUP_LIMIT * 1e6


def test_startup_names_an_absent_corner_column_view_or_limit(tmp_path):
    st = make_startup()
    out = tmp_path / "s.png"
    with pytest.raises(AvocetError, match="corner 'ss_bcs'.*ff_wcs, tt_typ"):
        plots.startup(st, STARTUP_LIMIT, out, corners=["tt_typ", "ss_bcs"])
    with pytest.raises(AvocetError, match=r"lacks column\(s\): startup"):
        plots.startup(st.drop(columns="startup"), STARTUP_LIMIT, out)
    with pytest.raises(AvocetError, match="view 'layout'.*extracted, schematic"):
        plots.startup(st, STARTUP_LIMIT, out, view="layout")
    with pytest.raises(AvocetError, match="limit startup is not a number"):
        plots.startup(st, float("nan"), out)
    assert not out.exists()


# ---------------------------------------------------------------- over temperature

def test_over_temperature_writes_a_repeatable_png(tmp_path):
    corners = make_corners()
    _same_twice(tmp_path, lambda p: plots.over_temperature(corners, 1.5, p))


def test_over_temperature_panels_per_mos_and_colours_per_res():
    corners = make_corners()
    rows = corners[corners.vdd == 1.2]
    fig = plots._over_temperature_figure(rows, 1.2, "schematic")
    shown = [ax for ax in fig.axes if ax.get_visible()]
    assert sorted(ax.get_title() for ax in shown) == sorted(corners.mos.unique())
    ax = next(a for a in shown if a.get_title() == "mos_ff")
    vi = {ln.get_gid(): ln for ln in ax.get_lines() if ln.get_gid().startswith("vi:")}
    assert len(vi) == 3
    assert len({ln.get_color() for ln in vi.values()}) == 3
    want = rows[(rows.mos == "mos_ff") & (rows.res == "res_wcs")].sort_values("temp").vi * 1e3
    assert np.allclose(vi["vi:mos_ff:res_wcs"].get_ydata(), want)
    assert all(ln.get_linestyle() == "--" for ln in ax.get_lines() if ln.get_gid().startswith("vh:"))


def test_over_temperature_with_a_single_corner(tmp_path):
    one = make_corners(mos=("mos_tt",), res=("res_typ",))
    _png(plots.over_temperature(one, 1.2, tmp_path / "one.png"))


def test_over_temperature_names_an_absent_supply_view_or_column(tmp_path):
    corners = make_corners()
    out = tmp_path / "o.png"
    with pytest.raises(AvocetError, match="vdd 1.8 V.*1.2, 1.5"):
        plots.over_temperature(corners, 1.8, out)
    with pytest.raises(AvocetError, match="view 'extracted'"):
        plots.over_temperature(corners, 1.5, out, view="extracted")
    with pytest.raises(AvocetError, match="res"):
        plots.over_temperature(corners.drop(columns="res"), 1.5, out)
    assert not out.exists()


def test_tables_read_back_from_csv_plot_the_same(tmp_path):
    """The caller passes what pandas.read_csv gives back, not the frames the sign-off built."""
    mc, corners = make_mc(), make_corners()
    mc.to_csv(tmp_path / "mc.csv", index=False)
    corners.to_csv(tmp_path / "corners.csv", index=False)
    mc_csv, corners_csv = pd.read_csv(tmp_path / "mc.csv"), pd.read_csv(tmp_path / "corners.csv")
    a = plots.error_over_temperature(mc, make_bands(mc), LIMITS, tmp_path / "a.png")
    b = plots.error_over_temperature(mc_csv, make_bands(mc_csv), LIMITS, tmp_path / "b.png")
    assert _png(a) == _png(b)
    _png(plots.over_temperature(corners_csv, 1.2, tmp_path / "o.png"))
    st = make_startup()
    st.loc[0, "startup"] = np.inf   # a run that never settled: written "inf", read back as a float
    st.to_csv(tmp_path / "st.csv", index=False)
    a = plots.startup(st, STARTUP_LIMIT, tmp_path / "sa.png")
    b = plots.startup(pd.read_csv(tmp_path / "st.csv"), STARTUP_LIMIT, tmp_path / "sb.png")
    assert _png(a) == _png(b)
