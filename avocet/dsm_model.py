"""Bit-true model of the first-order incremental delta-sigma modulator (4C/1C trick).

This is the independent witness of the counts the transistor-level bench
reports, so it follows the circuit's charge equations rather than a
behavioural ``integrate the error`` shortcut: finite OTA gain, OTA and
comparator offsets, a parasitic on the summing node and injected charge all
enter exactly where they enter the switched-capacitor integrator.

Circuit: bottom-plate sampling onto a 1C group (c1) and a 4C group (c4) whose
top plates share node T; integrating capacitor cint from the OTA's inverting
input X to vout; parasitic cp from X to ground; OTA non-inverting input at vcm.

Cycle k:
  d_k = 1 if vout_k > vth + vos_cmp else 0   (decided at the start of phase 1)
  phase 1: T at vcm, both bottom plates at vi
  phase 2: T joins X; 1C bottom -> vh if d_k else 0; 4C bottom -> vh if d_k else vi
  OTA:     Vx = K - Vout/A,  K = vcm + vos_ota + vcm/A

Sign conventions (derived from the charge balance on X+T, checked in tests):
  * a 0 decision raises vout by c1*vi/cint, a 1 decision lowers it by
    (c1+c4)*(vh-vi)/cint, so the comparator (1 when vout is high) closes a
    negative loop;
  * a positive vos_ota behaves like extra input charge (c1+c4)*vos_ota per
    cycle: it raises vout and therefore raises the count; the balance is
    (1-bs)*c1*vi + bs*(c1+c4)*(vi-vh) = -(c1+c4)*vos_ota;
  * q_inj > 0 is charge added to X each cycle; it lowers vout by
    q_inj/(cint + (cs+cint+cp)/A), i.e. q_inj = (c1+c4)*v acts as vos_ota = -v;
  * finite gain leaks the state: the average error is an effective offset
    -(mean(vout) - vcm)/A, so a state that sits above vcm lowers the count;
  * with vi > vh both steps are positive and vout runs away upwards (vi < 0
    makes it run away downwards).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Params:
    c1: float
    c4: float
    cint: float
    vcm: float
    vth: float
    cp: float = 0.0
    gain: float = math.inf
    vos_ota: float = 0.0
    vos_cmp: float = 0.0
    v_reset: float | None = None
    q_inj: float = 0.0

    def __post_init__(self):
        for name in ("c1", "c4", "cint"):
            _require(getattr(self, name) > 0, f"{name} must be a positive capacitance in farads, got {getattr(self, name)!r}")
        _require(self.cp >= 0, f"cp must be a non-negative capacitance in farads, got {self.cp!r}")
        _require(self.gain > 0, f"gain must be > 0 (math.inf for an ideal OTA), got {self.gain!r}")
        for name in ("vcm", "vth", "vos_ota", "vos_cmp", "q_inj"):
            _require(math.isfinite(getattr(self, name)), f"{name} must be finite, got {getattr(self, name)!r}")
        _require(self.v_reset is None or math.isfinite(self.v_reset),
                 f"v_reset must be finite or None, got {self.v_reset!r}")

    @property
    def cs(self) -> float:
        return self.c1 + self.c4

    @property
    def v_start(self) -> float:
        # A reset that shorts cint leaves the output at the OTA's own offset point.
        return self.vcm + self.vos_ota if self.v_reset is None else self.v_reset


def _require(ok: bool, message: str) -> None:
    # Callers phrase checks as "ok" comparisons, which NaN fails, so NaN is rejected too.
    if not ok:
        raise ValueError(message)


@dataclass(frozen=True)
class Trace:
    bits: np.ndarray
    vout: np.ndarray

    @property
    def count(self) -> int:
        return int(self.bits.sum())

    @property
    def vmin(self) -> float:
        return float(self.vout.min())

    @property
    def vmax(self) -> float:
        return float(self.vout.max())


def decide(vout: float, p: Params) -> int:
    return 1 if vout > p.vth + p.vos_cmp else 0


def virtual_ground(vout: float, p: Params) -> float:
    # 1/inf is 0.0, so the ideal OTA needs no special case.
    return p.vcm + p.vos_ota + p.vcm / p.gain - vout / p.gain


def step(vout: float, d: int, vi: float, vh: float, p: Params) -> float:
    """vout after one cycle with decision d, from charge conservation on X+T.

    X is isolated during phase 1, so its charge there is what the previous
    phase 2 left; Vx at that time follows from vout through the OTA equation.
    """
    k = p.vcm + p.vos_ota + p.vcm / p.gain
    vx_prev = virtual_ground(vout, p)
    # written as arithmetic on d (0 or 1), exactly `vh if d else 0.0` and `vh if d else vi`, so
    # run_batch can step numpy arrays through the same equation
    v2_1c = d * vh
    v2_4c = d * vh + (1 - d) * vi
    lhs = (p.c1 * (p.vcm - vi + v2_1c) + p.c4 * (p.vcm - vi + v2_4c)
           + p.cint * (vx_prev - vout) + p.cp * vx_prev + p.q_inj)
    ctot = p.cs + p.cint + p.cp
    return (ctot * k - lhs) / (p.cint + ctot / p.gain)


def run(vi: float, vh: float, n: int, p: Params) -> Trace:
    if n < 0:
        raise ValueError(f"n must be >= 0 cycles, got {n!r}")
    vi, vh = float(vi), float(vh)
    bits = [0] * n
    vout = [0.0] * (n + 1)
    v = vout[0] = float(p.v_start)
    for k in range(n):
        d = decide(v, p)
        v = step(v, d, vi, vh, p)
        bits[k], vout[k + 1] = d, v
    return Trace(np.array(bits, dtype=np.int64), np.array(vout))


def ideal_bs(vi: float, vh: float, ratio: float = 4) -> float:
    """Ones density from (1-bs)*C*vi = bs*(ratio+1)*C*(vh-vi)."""
    if not 0 <= vi <= vh or vh <= 0:
        raise ValueError(f"ideal_bs needs 0 <= vi <= vh with vh > 0 (otherwise the loop runs away), got vi={vi!r}, vh={vh!r}")
    return vi / ((ratio + 1) * vh - ratio * vi)


def reading(bs: float, ratio: float = 4) -> float:
    """X = vi/vh recovered from the ones density; inverse of ideal_bs."""
    if not 0 <= bs <= 1:
        raise ValueError(f"bs must be in [0, 1], got {bs!r}")
    return (ratio + 1) * bs / (1 + ratio * bs)


def count_bound(n: int) -> int:
    """Worst |count - n*bs| of an ideal first-order incremental modulator: 2 counts.

    Summing the per-cycle charges, with a = c1*vi and b = cs*(vh-vi):
        count = n*bs - cint*(vout_n - vout_0)/(a + b),    bs = a/(a+b).
    The comparator keeps the state in the window (vth - b/cint, vth + a/cint],
    exactly one step span (a+b)/cint wide, once it is inside (below vth it can
    only rise by a/cint, above only fall by b/cint). vout_n lies in the window;
    the reset level vout_0 is taken within one span of that window (for the
    bench, vcm 46 mV below vth and spans >= 0.14 V per volt of vh, true for
    vh >= 0.33 V). Then |vout_n - vout_0| < 2 spans, so the error is below 2
    counts; it is below 1 when the reset level already lies in the window.
    The bound does not grow with n, which is why n sets the resolution.
    """
    if n < 0:
        raise ValueError(f"n must be >= 0 cycles, got {n!r}")
    return 2 if n else 0


def counts_per_degree(vi_lo: float, vh_lo: float, t_lo: float,
                      vi_hi: float, vh_hi: float, t_hi: float, n: int) -> float:
    if t_hi == t_lo:
        raise ValueError("counts_per_degree needs two different temperatures")
    return n * (ideal_bs(vi_hi, vh_hi) - ideal_bs(vi_lo, vh_lo)) / (t_hi - t_lo)


def gain_over_plain(x: float) -> float:
    """d bs/dX of this modulator relative to a plain bs = X modulator."""
    return 5 / (5 - 4 * x) ** 2


def first_difference(bits_a, bits_b) -> int | None:
    a, b = np.asarray(bits_a), np.asarray(bits_b)
    if a.shape != b.shape:
        raise ValueError(f"bitstreams differ in length: {a.shape} vs {b.shape}")
    diff = np.flatnonzero(a != b)
    return int(diff[0]) if diff.size else None


def swing_margin(trace: Trace, lo: float, hi: float) -> float:
    """Headroom to the nearer rail of the OTA's output swing; negative = overflow."""
    return min(trace.vmin - lo, hi - trace.vmax)


def within_swing(trace: Trace, lo: float, hi: float) -> bool:
    return swing_margin(trace, lo, hi) >= 0


@dataclass(frozen=True)
class Batch:
    """Many conversions at once (dies x temperatures): each one's count, its quantisation-free
    count, and the least and greatest state it passed through."""
    counts: np.ndarray
    fine: np.ndarray
    vmin: np.ndarray
    vmax: np.ndarray


class _Arrays:
    """Params' fields as numpy arrays broadcast to one shape, so step() and virtual_ground()
    serve a batch unchanged (they are arithmetic only)."""

    def __init__(self, shape, **fields):
        for k, v in fields.items():
            setattr(self, k, np.broadcast_to(np.asarray(v, dtype=float), shape))
        self.cs = self.c1 + self.c4


def run_batch(vi, vh, n: int, *, c1, c4, cint, vcm, vth, gain=math.inf, vos_ota=0.0, vos_cmp=0.0,
              cp=0.0, q_inj=0.0, v_reset=None) -> Batch:
    """`run` for every element of the broadcast arrays at once (numpy, n steps of the same charge
    equation): the sensor's dies and temperatures in one pass. v_reset None: the reset level is
    vcm + vos_ota, as in Params.

    fine = count + cint (vout_n - vout_0) / (c1 vi + cs (vh - vi)): the state's residue added
    back (count_bound's sum of the per-cycle charges), so what quantisation takes from the
    count is not in it; exact for an ideal OTA, within the residue's 1/A for a finite gain."""
    if n < 0:
        raise ValueError(f"n must be >= 0 cycles, got {n!r}")
    fields = dict(vi=vi, vh=vh, c1=c1, c4=c4, cint=cint, vcm=vcm, vth=vth, gain=gain, vos_ota=vos_ota,
                  vos_cmp=vos_cmp, cp=cp, q_inj=q_inj)
    shape = np.broadcast_shapes(*(np.shape(v) for v in fields.values()),
                                () if v_reset is None else np.shape(v_reset))
    p = _Arrays(shape, **fields)
    for name in ("c1", "c4", "cint"):
        if not (getattr(p, name) > 0).all():
            raise ValueError(f"{name} must be positive capacitances in farads")
    for name in ("vi", "vh", "vcm", "vth", "vos_ota", "vos_cmp"):
        if not np.isfinite(getattr(p, name)).all():
            raise ValueError(f"{name} must be finite")
    if not (p.gain > 0).all():
        raise ValueError("gain must be > 0 (math.inf for an ideal OTA)")
    if not (p.cp >= 0).all():
        raise ValueError("cp must be non-negative capacitances in farads")
    if not np.isfinite(p.q_inj).all():
        raise ValueError("q_inj must be finite")
    # an ndarray even for scalar inputs (a 0-d sum is a numpy scalar, which out= refuses)
    v0 = np.array(p.vcm + p.vos_ota if v_reset is None else np.broadcast_to(np.asarray(v_reset, float), shape),
                  dtype=float)
    if not np.isfinite(v0).all():
        raise ValueError("v_reset must be finite")
    v = v0.copy()
    counts = np.zeros(shape, dtype=np.int64)
    vmin, vmax = v.copy(), v.copy()
    for _ in range(n):
        d = (v > p.vth + p.vos_cmp).astype(np.int64)      # decide(), elementwise
        v = step(v, d, p.vi, p.vh, p)
        counts += d
        np.minimum(vmin, v, out=vmin)
        np.maximum(vmax, v, out=vmax)
    span = p.c1 * p.vi + p.cs * (p.vh - p.vi)
    fine = counts + p.cint * (v - v0) / span
    return Batch(counts, fine, vmin, vmax)
