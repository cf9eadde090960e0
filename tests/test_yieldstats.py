"""Each yield figure against an independent calculation: brute force, tables, hand sums, simulation.

Tolerances are tight enough to catch a factor of 2, a swapped sign or side,
min taken for max, and a two-sided quantile used for a one-sided bound.
"""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy import stats

from avocet import yieldstats as ys

# Table values, typed in rather than computed, so the hand checks share no code
# with the module: t_{0.95, 2} and chi2_{0.05, 2}.
T95_DF2 = 2.919986
CHI2_05_DF2 = 0.102587


def brute_cp_lower(k, n, alpha=0.05):
    """Lower bound by inverting the binomial tail: P(X >= k | p) = alpha, bisection on p."""
    if k == 0:
        return 0.0
    lo, hi = 0.0, 1.0
    for _ in range(200):  # 200 halvings reach float resolution on [0, 1] many times over
        mid = 0.5 * (lo + hi)
        tail = 1.0 - stats.binom.cdf(k - 1, n, mid)  # rises with p
        if tail < alpha:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------- Clopper-Pearson

@pytest.mark.parametrize("k,n", [(0, 10), (1, 1), (10, 10), (3, 7), (50, 100),
                                 (95, 100), (199, 200), (1000, 1000), (1, 300)])
def test_cp_lower_matches_binomial_inversion(k, n):
    assert abs(ys.clopper_pearson_lower(k, n) - brute_cp_lower(k, n)) < 1e-7


def test_cp_lower_is_one_sided_by_hand():
    # All passes: P(X = n | p) = p^n = 0.05, so p = 0.05^(1/n).  The 59-sample rule:
    # 59 of 59 shows yield > 95 % at 95 %, 58 of 58 does not.
    assert abs(ys.clopper_pearson_lower(59, 59) - 0.05 ** (1 / 59)) < 1e-12
    assert ys.clopper_pearson_lower(59, 59) > 0.95 > ys.clopper_pearson_lower(58, 58)
    # Two-sided would put 0.025 in the tail and give the lower 0.025^(1/59).
    assert abs(ys.clopper_pearson_lower(59, 59) - 0.025 ** (1 / 59)) > 5e-3
    assert ys.clopper_pearson_lower(0, 25) == 0.0


def test_cp_lower_covers_true_yield():
    p0, n, trials = 0.9, 50, 20000
    k = np.random.default_rng(1).binomial(n, p0, size=trials)
    lcb = {int(kk): ys.clopper_pearson_lower(kk, n) for kk in np.unique(k)}
    covered = np.mean([lcb[int(kk)] <= p0 for kk in k])
    se = math.sqrt(0.95 * 0.05 / trials)
    assert covered >= 0.95 - 3 * se
    # The exact coverage, summed over the binomial, agrees with the simulation.
    exact = sum(stats.binom.pmf(kk, n, p0) for kk in range(n + 1)
                if ys.clopper_pearson_lower(kk, n) <= p0)
    assert exact >= 0.95
    assert abs(covered - exact) < 4 * se


# ---------------------------------------------------------------- sigma upper bound

def test_sigma_upper_table_value():
    # n = 40: chi2_{0.05, 39} = 25.695, sqrt(39 / 25.695) = 1.2320
    assert abs(ys.sigma_upper(1.0, 40) - math.sqrt(39 / 25.695)) < 2e-4
    assert abs(ys.sigma_upper(2.5, 40) - 2.5 * 1.2320) < 1e-3
    # n = 3 from the df = 2 table value
    assert abs(ys.sigma_upper(1.0, 3) - math.sqrt(2 / CHI2_05_DF2)) < 1e-4


def test_sigma_upper_coverage():
    sigma, n, trials = 2.0, 20, 20000
    s = np.random.default_rng(2).normal(3.0, sigma, size=(trials, n)).std(axis=1, ddof=1)
    covered = np.mean(np.array([ys.sigma_upper(si, n) for si in s]) >= sigma)
    se = math.sqrt(0.95 * 0.05 / trials)
    # Exact for normal data, so two-sided (0.975) or a lower bound (0.05) both fail.
    assert abs(covered - 0.95) < 4 * se


# ---------------------------------------------------------------- three_sigma

# Three samples per column, each column m + (-a, 0, +a): mean m and sample sd a exactly.
MAX_ROWS = np.array([[-0.10, -0.55, 0.20],
                     [0.10, -0.40, 0.30],
                     [0.30, -0.25, 0.40]])
# column means (0.1, -0.4, 0.3), sds (0.2, 0.15, 0.1)

MIN_ROWS = np.array([[58.0, 50.0, 64.0],
                     [60.0, 55.0, 65.0],
                     [62.0, 60.0, 66.0]])
# column means (60, 55, 65), sds (2, 5, 1)


def test_max_row_figure_by_hand():
    r = ys.three_sigma(MAX_ROWS, limit=1.0, side="max")
    # |mean| + 3 sd per column: 0.1+0.6=0.7, 0.4+0.45=0.85, 0.3+0.3=0.6.
    # (signed mean would give 0.05 for column 1; max|mean|+3 max sd would give 1.0)
    assert abs(r["figure"] - 0.85) < 1e-9
    assert r["worst_at"] == 1
    # Upper bound: |mean| + t s/sqrt(3) + 3 s sqrt(2/chi2); column 0 leads here.
    k = math.sqrt(2 / CHI2_05_DF2)
    ucb = [0.1 + T95_DF2 * 0.2 / math.sqrt(3) + 3 * 0.2 * k,
           0.4 + T95_DF2 * 0.15 / math.sqrt(3) + 3 * 0.15 * k,
           0.3 + T95_DF2 * 0.1 / math.sqrt(3) + 3 * 0.1 * k]
    assert abs(r["figure_ucb"] - max(ucb)) < 1e-4
    assert abs(max(ucb) - 3.0864) < 1e-3
    # Two-sided Cpk on +/- 1: min(0.9, 1.1)/0.6, min(1.4, 0.6)/0.45, min(0.7, 1.3)/0.3
    assert abs(r["cpk"] - 0.6 / 0.45) < 1e-9
    assert r["cpk_sides"] == 2
    assert r["n"] == 3 and r["passes"] == 3 and r["yield"] == 1.0


def test_max_row_yield_uses_worst_abs_error():
    # Worst |error| per sample: 0.55, 0.40, 0.40.  At limit 0.4 the two at the limit pass.
    r = ys.three_sigma(MAX_ROWS, limit=0.4, side="max")
    assert (r["passes"], r["n"]) == (2, 3)
    assert abs(r["yield"] - 2 / 3) < 1e-12
    assert r["yield_lcb"] == ys.clopper_pearson_lower(2, 3)
    assert ys.three_sigma(MAX_ROWS, limit=0.3999, side="max")["passes"] == 0
    assert ys.three_sigma(MAX_ROWS, limit=0.55, side="max")["passes"] == 3


def test_limit_edge_one_dimensional():
    x = np.array([0.5, 1.0, -1.0, 1.0 + 1e-9, -1.0 - 1e-9])
    r = ys.three_sigma(x, limit=1.0, side="max")
    assert (r["passes"], r["n"], r["worst_at"]) == (3, 5, 0)
    y = np.array([2.0, 1.0, 1.0 - 1e-9, 3.0])
    r = ys.three_sigma(y, limit=1.0, side="min")
    assert (r["passes"], r["n"]) == (3, 4)


def test_min_row_by_hand():
    r = ys.three_sigma(MIN_ROWS, limit=45.0, side="min")
    # mean - 3 sd per column: 54, 40, 62 -> the minimum, 40, at column 1.
    assert abs(r["figure"] - 40.0) < 1e-9
    assert r["worst_at"] == 1
    k = math.sqrt(2 / CHI2_05_DF2)
    lcb = [60 - T95_DF2 * 2 / math.sqrt(3) - 3 * 2 * k,
           55 - T95_DF2 * 5 / math.sqrt(3) - 3 * 5 * k,
           65 - T95_DF2 * 1 / math.sqrt(3) - 3 * 1 * k]
    assert abs(r["figure_ucb"] - min(lcb)) < 1e-3
    assert r["figure_ucb"] < r["figure"]
    # One-sided Cpk: (60-45)/6 = 2.5, (55-45)/15 = 0.667, (65-45)/3 = 6.67
    assert abs(r["cpk"] - 10 / 15) < 1e-9
    assert r["cpk_sides"] == 1
    # Worst (minimum) per sample: 50, 55, 60.  A sample at the limit passes.
    assert ys.three_sigma(MIN_ROWS, limit=50.0, side="min")["passes"] == 3
    assert ys.three_sigma(MIN_ROWS, limit=50.5, side="min")["passes"] == 2
    assert ys.three_sigma(MIN_ROWS, limit=60.0, side="min")["passes"] == 1


@pytest.mark.parametrize("side", ["max", "min"])
def test_nan_is_never_hidden(side):
    x = MAX_ROWS.copy()
    x[1, 2] = np.nan
    r = ys.three_sigma(x, limit=10.0, side=side)
    assert math.isnan(r["figure"]) and math.isnan(r["figure_ucb"]) and math.isnan(r["cpk"])
    assert r["yield"] == 0.0 and r["passes"] == 0 and r["yield_lcb"] == 0.0
    assert r["worst_at"] == 2 and r["n"] == 3


def test_figure_large_sample_and_ucb_coverage():
    rng = np.random.default_rng(3)
    # Large sample: figure -> |mu| + 3 sigma = 1 + 6 = 7 with a negative mean.
    big = rng.normal(-1.0, 2.0, size=(40000, 1))
    assert abs(ys.three_sigma(big, 100.0, "max")["figure"] - 7.0) < 0.05
    # Coverage of the bound for small n, on a max row and a min row.
    n, trials = 15, 4000
    draws = rng.normal(0.5, 1.0, size=(trials, n))
    hi = np.array([ys.three_sigma(d, 100.0, "max")["figure_ucb"] for d in draws])
    lo = np.array([ys.three_sigma(d, -100.0, "min")["figure_ucb"] for d in draws])
    se = math.sqrt(0.95 * 0.05 / trials)
    assert np.mean(hi >= 0.5 + 3.0) >= 0.95 - 3 * se
    assert np.mean(lo <= 0.5 - 3.0) >= 0.95 - 3 * se


def test_large_sample_cpk_and_yield():
    rng = np.random.default_rng(4)
    x = rng.normal(0.2, 0.1, size=(40000, 1))
    r = ys.three_sigma(x, limit=0.5, side="max")
    # Cpk = (0.5 - 0.2) / 0.3 = 1 on the near edge (the far edge would give 2.33).
    assert abs(r["cpk"] - 1.0) < 0.02
    p = stats.norm.cdf(0.5, 0.2, 0.1) - stats.norm.cdf(-0.5, 0.2, 0.1)
    assert abs(r["yield"] - p) < 4 * math.sqrt(p * (1 - p) / 40000)
    assert r["yield_lcb"] <= r["yield"]


# ---------------------------------------------------------------- combine

def test_combined_three_sigma_by_hand():
    # |mu| + 3 sd: 0.4, 0.8, 0.65
    fig, i = ys.combined_three_sigma([0.1, -0.5, 0.2], [0.1, 0.1, 0.15])
    assert abs(fig - 0.8) < 1e-12 and i == 1


def test_combine_by_hand():
    mu, sd = ys.combine([1.0, 2.0], [3.0, 0.5], [0.5, 1.5], [4.0, 1.2], [0.3, 1.0])
    assert np.allclose(mu, [1.2, 2.5]) and np.allclose(sd, [5.0, 1.3])


def test_combine_against_joint_population():
    rng = np.random.default_rng(5)
    n = 20000
    mu_nom = np.array([0.8, -0.2, 0.1, 0.6])      # nominal part's residual, degC
    sd_g = np.array([0.30, 0.15, 0.10, 0.25])     # global process spread
    sd_l = np.array([0.20, 0.15, 0.25, 0.05])     # local mismatch spread
    dg, dl = np.array([0.1, 0.0, -0.05, 0.2]), np.array([-0.05, 0.02, 0.0, 0.1])

    def curves(sd, d, size):
        # one shared draw per sample scaled per temperature: a fully correlated curve
        return mu_nom + d + np.outer(rng.standard_normal(size), sd)

    glob, loc = curves(sd_g, dg, n), curves(sd_l, dl, n)
    mu, sd = ys.combine(glob.mean(0), glob.std(0, ddof=1), loc.mean(0), loc.std(0, ddof=1), mu_nom)
    # The joint population: each sample gets its own global and local deviation.
    joint = mu_nom + dg + dl + np.outer(rng.standard_normal(n), sd_g) \
        + np.outer(rng.standard_normal(n), sd_l)
    # Two independent sd estimates: the ratio's relative sd is ~sqrt(2) x rel_sampling_error_sd.
    tol = 4.5 * math.sqrt(2) * ys.rel_sampling_error_sd(n)
    assert np.all(np.abs(sd / joint.std(0, ddof=1) - 1) < tol)
    # three independent sample means: the two separate ones together carry the joint variance
    se_mean = joint.std(0, ddof=1) * math.sqrt(2.0 / n)
    assert np.all(np.abs(mu - joint.mean(0)) < 4.5 * se_mean)
    fig, i = ys.combined_three_sigma(mu, sd)
    jf = ys.three_sigma(joint, limit=100.0, side="max")
    assert i == jf["worst_at"]
    assert abs(fig / jf["figure"] - 1) < tol


# ---------------------------------------------------------------- sampling error of an sd

def test_rel_sampling_error_sd():
    assert ys.rel_sampling_error_sd(51) == pytest.approx(0.1, abs=1e-15)
    n, trials = 50, 20000
    s = np.random.default_rng(6).normal(0.0, 1.0, size=(trials, n)).std(axis=1, ddof=1)
    assert abs(s.std(ddof=1) / ys.rel_sampling_error_sd(n) - 1) < 0.05


def test_combined_bounds_by_hand():
    """Two populations with known columns: figure, its bound and Cpk written out again here."""
    from scipy import stats as st
    e_g = np.array([[0.0, 0.1], [0.2, -0.1], [0.4, 0.3]])      # means 0.2, 0.1; sds 0.2, 0.2
    e_l = np.array([[0.1, 0.0], [-0.1, 0.0], [0.0, 0.3], [0.0, -0.3]])
    e_nom = np.array([0.05, 0.0])
    r = ys.combined_bounds(e_g, e_l, e_nom, limit=1.0)
    sd_l = e_l.std(axis=0, ddof=1)
    mean = np.array([0.2, 0.1]) + e_l.mean(axis=0) - e_nom
    sd = np.sqrt(0.2 ** 2 + sd_l ** 2)
    assert np.allclose(r["mean"], mean) and np.allclose(r["sd"], sd)
    per = np.abs(mean) + 3 * sd
    assert r["figure"] == pytest.approx(per.max()) and r["worst_at"] == int(per.argmax())
    k = lambda n: np.sqrt((n - 1) / st.chi2.ppf(0.05, n - 1))
    ucb = (np.abs(mean) + st.t.ppf(0.95, 2) * np.sqrt(0.04 / 3 + sd_l ** 2 / 4)
           + 3 * np.sqrt((k(3) * 0.2) ** 2 + (k(4) * sd_l) ** 2))
    assert r["figure_ucb"] == pytest.approx(ucb.max())
    assert r["cpk"] == pytest.approx(np.min(np.minimum(1 - mean, mean + 1) / (3 * sd)))
    assert r["cpk_sides"] == 2 and r["figure_ucb"] > r["figure"]
