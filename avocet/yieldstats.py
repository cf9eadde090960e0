"""The yield numbers a designer signs for a Monte Carlo spec row.

A Monte Carlo row is n samples (one per process/mismatch draw), each evaluated
at one or more columns (temperatures).  Two kinds of row:

* ``side="max"``: an error row (e.g. temperature error after calibration,
  degC), spec ``|error| <= limit``; the 3-sigma figure is |mean| + 3 sd.
* ``side="min"``: a margin row (larger is better), spec ``value >= limit``;
  the 3-sigma figure is mean - 3 sd.

Every bound here is one-sided at ``conf`` (default 95 %): the designer's
question is "at least what yield" / "at most what error", never an interval.
Standard deviations are sample sds (ddof=1) throughout.
"""
from __future__ import annotations

import numpy as np
from scipy import stats


def clopper_pearson_lower(k: int, n: int, conf: float = 0.95) -> float:
    """One-sided lower confidence bound on a yield from k passes in n samples.

    Exact Clopper-Pearson: the smallest p for which seeing k or more passes
    still has probability 1 - conf, i.e. beta.ppf(1 - conf, k, n - k + 1).
    """
    k, n = int(k), int(n)
    if n < 1 or not 0 <= k <= n:
        raise ValueError(f"need 0 <= k <= n and n >= 1, got k={k}, n={n}")
    if not 0.0 < conf < 1.0:
        raise ValueError(f"conf must lie in (0, 1), got {conf}")
    # beta(0, ...) is undefined; with no passes nothing above 0 can be claimed.
    if k == 0:
        return 0.0
    # One-sided: all of 1 - conf goes to the low tail (two-sided would use (1-conf)/2
    # and understate the yield a signed spec row may claim).
    return float(stats.beta.ppf(1.0 - conf, k, n - k + 1))


def sigma_upper(s: float, n: int, conf: float = 0.95) -> float:
    """One-sided upper confidence bound on a standard deviation.

    From sample sd s of n normal samples: (n-1) s^2 / sigma^2 ~ chi2(n-1),
    so sigma <= s * sqrt((n-1) / chi2.ppf(1 - conf, n-1)) with probability conf.
    """
    n = int(n)
    if n < 2:
        raise ValueError(f"a sample sd needs n >= 2, got n={n}")
    if not 0.0 < conf < 1.0:
        raise ValueError(f"conf must lie in (0, 1), got {conf}")
    return float(s * np.sqrt((n - 1) / stats.chi2.ppf(1.0 - conf, n - 1)))


def three_sigma(errors, limit: float, side: str, conf: float = 0.95) -> dict:
    """3-sigma figure, its conservative bound, yield and Cpk of one spec row.

    errors: (samples x columns) array, or 1-D (samples) for a single column.
    side: "max" for an error row (|error| <= limit, error signed),
          "min" for a margin row (value >= limit).

    Returns a dict with keys
      figure      worst column of |mean| + 3 sd ("max") / mean - 3 sd ("min")
      figure_ucb  the same with the mean at its one-sided t bound and the sd at
                  sigma_upper, both pushed toward the limit: an upper bound of
                  the figure for "max", a lower bound for "min"
      worst_at    column index where ``figure`` occurs
      yield       passes / n, a sample passing when its worst column is in spec
      passes, n   counts behind ``yield``
      yield_lcb   Clopper-Pearson one-sided lower bound on the yield
      cpk         min over columns of min(limit - mean, mean + limit) / (3 sd)
                  for "max" (two-sided +/- limit on the signed error), of
                  (mean - limit) / (3 sd) for "min"
      cpk_sides   2 for "max", 1 for "min"
    NaN anywhere makes figure, figure_ucb and cpk NaN and the yield 0, with
    worst_at pointing at the first column that holds a NaN.
    """
    if side not in ("max", "min"):
        raise ValueError(f"side must be 'max' or 'min', got {side!r}")
    x = np.asarray(errors, dtype=float)
    if x.ndim == 1:
        x = x[:, None]
    if x.ndim != 2 or x.shape[1] < 1:
        raise ValueError(f"errors must be 1-D or (samples x columns), got shape {x.shape}")
    n = x.shape[0]
    if n < 2:
        raise ValueError(f"a 3-sigma figure needs at least 2 samples, got {n}")
    limit = float(limit)
    cpk_sides = 2 if side == "max" else 1

    nan_cols = np.flatnonzero(np.isnan(x).any(axis=0))
    if nan_cols.size:
        # A failed simulation is a failed sample of unknown value: report it as
        # unknown and claim no yield rather than quietly dropping it.
        return {"figure": float("nan"), "figure_ucb": float("nan"),
                "worst_at": int(nan_cols[0]), "yield": 0.0, "passes": 0, "n": n,
                "yield_lcb": 0.0, "cpk": float("nan"), "cpk_sides": cpk_sides}

    mean = x.mean(axis=0)
    sd = x.std(axis=0, ddof=1)
    # Both bounds at conf one-sided; each column's pair is pushed toward the limit,
    # so the bound holds whenever the worst column's own bounds both hold.
    mean_margin = stats.t.ppf(conf, n - 1) * sd / np.sqrt(n)
    sd_hi = sigma_upper(1.0, n, conf) * sd

    with np.errstate(divide="ignore", invalid="ignore"):
        if side == "max":
            per_col = np.abs(mean) + 3.0 * sd
            per_col_ucb = np.abs(mean) + mean_margin + 3.0 * sd_hi
            worst = int(np.argmax(per_col))
            figure_ucb = float(np.max(per_col_ucb))
            cpk = cpk_two_sided(mean, sd, limit)
            passes = int(np.count_nonzero(np.abs(x).max(axis=1) <= limit))
        else:
            per_col = mean - 3.0 * sd
            per_col_ucb = mean - mean_margin - 3.0 * sd_hi
            worst = int(np.argmin(per_col))
            figure_ucb = float(np.min(per_col_ucb))
            cpk = float(np.min((mean - limit) / (3.0 * sd)))
            passes = int(np.count_nonzero(x.min(axis=1) >= limit))

    return {"figure": float(per_col[worst]), "figure_ucb": figure_ucb,
            "worst_at": worst, "yield": passes / n, "passes": passes, "n": n,
            "yield_lcb": clopper_pearson_lower(passes, n, conf),
            "cpk": cpk, "cpk_sides": cpk_sides}


def cpk_two_sided(mean, sd, limit: float) -> float:
    """min over columns of min(limit - mean, mean + limit) / (3 sd): the nearer edge of a
    signed +/- limit sets the capability. A column with sd 0 (a trim point, where every
    sample reads true) has infinite Cpk and is never the minimum."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(np.min(np.minimum(limit - mean, mean + limit) / (3.0 * sd)))


def combine(mu_g, sd_g, mu_l, sd_l, mu_nom):
    """Mean and sd over columns of global-process and local-mismatch populations.

    Each population was run apart and each is an error curve against the same
    reference, so each mean already holds the nominal part's residual mu_nom:
    counted once, mean = mu_g + mu_l - mu_nom.  The two are independent, so
    their variances add: sd = sqrt(sd_g^2 + sd_l^2).  Returns (mean, sd) arrays.
    """
    mu_g, sd_g, mu_l, sd_l, mu_nom = (np.asarray(a, dtype=float)
                                      for a in (mu_g, sd_g, mu_l, sd_l, mu_nom))
    return mu_g + mu_l - mu_nom, np.sqrt(sd_g ** 2 + sd_l ** 2)


def combined_three_sigma(mu, sd):
    """Worst column of |mu| + 3 sd, and its index, as (figure, index)."""
    per_col = np.abs(np.asarray(mu, dtype=float)) + 3.0 * np.asarray(sd, dtype=float)
    per_col = np.atleast_1d(per_col)
    if np.isnan(per_col).any():
        # Same rule as three_sigma: an unknown column makes the figure unknown.
        i = int(np.flatnonzero(np.isnan(per_col))[0])
        return float("nan"), i
    i = int(np.argmax(per_col))
    return float(per_col[i]), i


def combined_bounds(e_g, e_l, e_nom, limit: float, conf: float = 0.95) -> dict:
    """The 3-sigma figure of an error row from a global and a local population run apart.

    e_g, e_l: (samples x columns) signed errors of each population; e_nom: the nominal
    part's error through the same calibration (see combine). Returns mean and sd over
    the columns, the figure (worst |mean| + 3 sd) and where it is (worst_at), Cpk
    (two-sided) and figure_ucb: the mean at its one-sided t bound and each population's
    sd at its chi-square bound before they are added. Both at conf at once is more
    than conf confidence: the bound is conservative.
    """
    e_g, e_l = np.asarray(e_g, dtype=float), np.asarray(e_l, dtype=float)
    ng, nl = len(e_g), len(e_l)
    sd_g, sd_l = e_g.std(axis=0, ddof=1), e_l.std(axis=0, ddof=1)
    mean, sd = combine(e_g.mean(axis=0), sd_g, e_l.mean(axis=0), sd_l, e_nom)
    figure, worst = combined_three_sigma(mean, sd)
    se_mean = np.sqrt(sd_g ** 2 / ng + sd_l ** 2 / nl)
    sd_hi = np.hypot(sigma_upper(1.0, ng, conf) * sd_g, sigma_upper(1.0, nl, conf) * sd_l)
    ucb = np.abs(mean) + stats.t.ppf(conf, min(ng, nl) - 1) * se_mean + 3.0 * sd_hi
    return {"mean": mean, "sd": sd, "figure": figure, "worst_at": worst, "figure_ucb": float(np.max(ucb)),
            "cpk": cpk_two_sided(mean, sd, limit), "cpk_sides": 2}


def rel_sampling_error_sd(n: int) -> float:
    """Relative standard error of a sample sd from n normal samples, 1/sqrt(2(n-1)).

    Two 3-sigma estimates from independent populations of n samples each
    differ, relative to their size, by about sqrt(2) times this per standard
    error (sd-dominated figures), which is how closely they must agree.
    """
    n = int(n)
    if n < 2:
        raise ValueError(f"a sample sd needs n >= 2, got n={n}")
    return float(1.0 / np.sqrt(2.0 * (n - 1)))
