"""dsm1 benches and measures: OTA, comparator, the modulator from sources, the chain, the model.

Every condition (clock, cycles, points, corners, temperatures, seeds, tolerances) comes from
spec.yaml. The transistor-level count of every run is held against the bit-true model
(avocet.dsm_model) fed the same inputs and the circuit's own static levels, cycle by cycle.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd

from avocet import bench, dsm_model, measures, ngspice, yieldstats
from avocet.errors import AvocetError
from avocet.project import load_module, write_text
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
# the independent witnesses of this block's figures: their own decks and readers, apart from the
# benches and measures that make the figures
WITNESSES = [load_module(HERE / f"{m}.py", f"dsm1_{m}") for m in ("witness_ota", "witness_comp")]
CONDITIONS = ("vdd", "temp_nom", "temps", "f_clk", "clk_edge", "n_short", "n_design", "points",
              "extremes", "mc_seed", "chain_corner", "chain_settle")
DELAY_OVERDRIVE = 10e-3      # comparator settling is quoted at 10 mV past VTH (beyond its own offset)
# The unbuffered inputs are read at three equally spaced moments before phase 1 ends (the last just
# before the clock falls): their settling is extrapolated from these (sampling_error).
SETTLE_PROBE = (1004e-9, 504e-9, 4e-9)
# Clock time points pinned before each edge and through the OTA's slewing after it (see clock_points);
# the settling probes are among them, so they are read at computed points, not interpolated.
CLOCK_PRE = (1004e-9, 504e-9, 64e-9, 16e-9, 4e-9)
CLOCK_POST = (32e-9, 128e-9, 256e-9, 512e-9, 1024e-9, 2048e-9)
# Time-step settings a transient bench is tried with, in order: (ngspice options, largest step as
# a fraction of the clock period). A stall at one clock edge under one setting passes under
# another; a setting that passed but computed wrongly is caught by the model's step check.
STEP_LADDER = (("method=gear vntol=1e-5 trtol=2", 1 / 8), ("method=gear vntol=1e-5 trtol=3", 1 / 8),
               ("method=gear vntol=1e-5 maxord=1", 1 / 8), ("method=gear vntol=1e-4 trtol=2", 1 / 8),
               ("method=gear vntol=1e-5 trtol=2 abstol=1e-10", 1 / 8), ("method=gear vntol=1e-5 trtol=2", 1 / 20),
               ("method=gear vntol=1e-5 trtol=3", 1 / 40), ("method=gear vntol=1e-5 trtol=1", 1 / 80),
               ("method=gear vntol=1e-5 maxord=1", 1 / 80), ("method=gear vntol=1e-4 trtol=1", 1 / 160),
               ("method=gear vntol=1e-5 trtol=1", 1 / 400))


# ---------------------------------------------------------------- decks

def _deck(kit, template, run_dir, corner, **ctx):
    return bench.render(BENCHES / template, Path(run_dir) / template.replace(".j2", ""),
                        models=bench.model_lines(kit, corner, Path(run_dir)), corner=corner, **ctx)


def clock_points(per: float, edge: float, vdd: float, pre=CLOCK_PRE, post=CLOCK_POST) -> str:
    """One period of the clock as PWL points (repeated by the source): high at 0, falling over
    `edge`, rising to high at per/2. The extra points before and after each edge only pin time
    points there: a long step landing on a clock edge, or striding over the OTA's first
    nanoseconds of slewing, is where the kit's PSP models stall ngspice."""
    pts = [(0.0, vdd), (edge, 0.0)] + [(edge + p, 0.0) for p in post]
    pts += [(per / 2 - edge - p, 0.0) for p in pre] + [(per / 2 - edge, 0.0), (per / 2, vdd)]
    pts += [(per / 2 + p, vdd) for p in post] + [(per - p, vdd) for p in pre] + [(per, vdd)]
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in pts)


def _laddered(kit, template, run_dir, corner, outputs, name, per, tmax=None, **ctx):
    """A transient job: the deck at the first step setting, the rest of the ladder as fallbacks.
    Each setting's largest step is its fraction of `per` (never above tmax)."""
    decks = []
    for k, (opts, frac) in enumerate(STEP_LADDER):
        stem = template.replace(".spice.j2", "") + (f"_retry{k}" if k else "")
        decks.append(bench.render(BENCHES / template, Path(run_dir) / f"{stem}.spice",
                                  models=bench.model_lines(kit, corner, Path(run_dir)), corner=corner,
                                  step_options=opts, tmax=min(tmax or per, frac * per), **ctx))
    return ngspice.Job(name, decks[0], outputs, fallbacks=decks[1:])


def timing(spec, n: int) -> dict:
    """Clock period, edge, reset release (middle of the third phase 1) and stop time for n cycles.

    Cycle k's phase 2 is the clock-low half of period 3 + k: the comparator decides at its
    falling edge and the integrator takes its charge in it."""
    c = spec.conditions
    per = 1.0 / c["f_clk"]
    return {"per": per, "edge": c["clk_edge"], "t_rel": 2.75 * per, "first": 3,
            "tstop": (3 + n + 0.5) * per, "tstep": per / 8}


def mod_cases(spec, corners):
    """(name, corner, temp, vi, vh, kind) of every modulator-from-sources run."""
    c = spec.conditions
    out = []
    for cn in corners:
        for t in c["temps"]:
            for i, (vi, vh) in enumerate(c["points"]):
                out.append((f"mod_{cn}_{t}C_p{i}", cn, t, vi, vh, "range"))
        for i, (vi, vh) in enumerate(c["extremes"]):
            out.append((f"ext_{cn}_p{i}", cn, c["temp_nom"], vi, vh, "extreme"))
    return out


def probe_cases(spec):
    """The overflow gate's own cases at typical: V_I just above VH (must trip) and just below (must not)."""
    p = spec.checks["overflow_probe"]
    t = spec.conditions["temp_nom"]
    return [(f"probe_{k}", "tt", t, vi, vh, k) for k, (vi, vh) in (("above", p["above"]), ("below", p["below"]))]


def ota_corners(spec, corners) -> list:
    """The corners the OTA's own benches run at: the sign-off's, and checks.ota.also_at (a corner that
    bounds one of its rows but no other bench's), each once."""
    return list(corners) + [cn for cn in spec.checks["ota"].get("also_at", []) if cn not in corners]


def plan(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, fe: Path | None = None):
    """Every bench job of a sign-off: OTA, comparator, the modulator from sources, the chain."""
    c = spec.conditions
    jobs = []
    cload = spec.checks["ota"]["cload"]
    for cn in ota_corners(spec, corners):
        for s in spec.checks["ota"]["levels"]:
            name = f"ota_{cn}_{s:+.3f}"
            d = _deck(kit, "ota.spice.j2", run_root / name, kit.corner(cn), dut=dut, vdd=c["vdd"],
                      temp=c["temp_nom"], shift=s, cload=cload, ac=True)
            jobs.append(ngspice.Job(name, d, ["ota_op.raw", "ota_ac.raw"]))
    for cn in corners:
        # the offset at each bench temperature: the model is fed the one its run saw
        for t in c["temps"]:
            name = f"otat_{cn}_{t}C"
            d = _deck(kit, "ota.spice.j2", run_root / name, kit.corner(cn), dut=dut, vdd=c["vdd"], temp=t,
                      shift=0.0, cload=cload, ac=False)
            jobs.append(ngspice.Job(name, d, ["ota_op.raw"]))
    for k in range(mc_samples):
        name = f"otamc_{k:04d}"
        d = _deck(kit, "ota.spice.j2", run_root / name, kit.mc_corner, dut=dut, vdd=c["vdd"], temp=c["temp_nom"],
                  shift=0.0, cload=cload, ac=False, seed=c["mc_seed"] + k)
        jobs.append(ngspice.Job(name, d, ["ota_op.raw"]))
        jobs.append(_comp_offset_job(kit, spec, dut, run_root, kit.mc_corner, c["temp_nom"], f"cmpmc_{k:04d}",
                                     seed=c["mc_seed"] + k))
    chk = spec.checks["comparator"]
    for cn in [x for x in chk["delay_corners"] if x in corners]:
        for t in chk["delay_temps"]:
            for sign in (+1, -1):
                name = f"cmpdly_{cn}_{t}C_{'p' if sign > 0 else 'n'}"
                jobs.append(_laddered(kit, "comp.spice.j2", run_root / name, kit.corner(cn), ["comp.raw"], name,
                                      chk["delay_window"], tmax=chk["delay_tstep"], dut=dut, vdd=c["vdd"], temp=t, mode="delay",
                                      what=f"settling to {sign * DELAY_OVERDRIVE * 1e3:+.0f} mV from the opposite side",
                                      v0=-sign * chk["delay_from"], v1=sign * DELAY_OVERDRIVE, tstart=chk["delay_start"],
                                      edge=c["clk_edge"], tstep=chk["delay_tstep"],
                                      tstop=chk["delay_start"] + chk["delay_window"]))
    for name, cn, t, vi, vh, _ in mod_cases(spec, corners) + probe_cases(spec):
        jobs.append(_mod_job(kit, spec, dut, run_root, name, cn, t, vi, vh, c["n_short"]))
    if fe is not None:
        for t in c["temps"]:
            jobs.append(_mod_job(kit, spec, dut, run_root, f"chain_{t}C", c["chain_corner"], t, None, None,
                                 c["n_short"], fe=fe))
        for w in WITNESSES:
            jobs += w.plan(kit, spec, dut, run_root, corners)
    # a modulator run takes a minute of a core, the other benches seconds: started first, the
    # modulator's runs do not leave the batch ending on a queue of them
    return sorted(jobs, key=lambda j: not j.name.startswith(("mod_", "ext_", "probe_", "chain_")))


def _mod_job(kit, spec, dut, run_root, name, cn, temp, vi, vh, n, fe=None):
    c = spec.conditions
    tm = timing(spec, n)
    t_rel = tm["t_rel"] + (c["chain_settle"] if fe is not None else 0.0)
    tstop = tm["tstop"] + (c["chain_settle"] if fe is not None else 0.0)
    return _laddered(kit, "mod.spice.j2", run_root / name, kit.corner(cn), ["op.raw", "mod.raw"], name, tm["per"],
                     clock=clock_points(tm["per"], tm["edge"], c["vdd"]),
                     dut=dut, vdd=c["vdd"], temp=temp, vi=vi, vh=vh, n=n, edge=tm["edge"],
                     t_rel=t_rel, tstop=tstop, tstep=tm["tstep"], chain=fe is not None, fe=fe)


def _comp_offset_job(kit, spec, dut, run_root, corner, temp, name, seed=None):
    """The static stages swept in DC across VTH: the offset is where the output crosses mid-rail."""
    c = spec.conditions
    chk = spec.checks["comparator"]
    ctx = dict(dut=dut, vdd=c["vdd"], temp=temp, what="offset: input swept in DC across VTH", mode="offset",
               span=chk["offset_span"], step=chk["offset_step"])
    if seed is not None:
        ctx["seed"] = seed
    return ngspice.Job(name, _deck(kit, "comp.spice.j2", run_root / name, corner, **ctx), ["comp_dc.raw"])


# ---------------------------------------------------------------- measures

def _interp(t, y, at):
    return np.interp(at, t, y)


def follower_offset(run_dir: Path, shift: float = 0.0) -> float:
    """The OTA's input offset from an ota bench's operating point: the unity-gain follower's
    output against VCM, less the bench's own level shift."""
    op = read_raw(Path(run_dir) / "ota_op.raw")
    return float(np.real(op["v(out)"][0] - op["v(vcm)"][0])) - shift


def ota_figures(run_root: Path, cn: str, levels, drop_db: float) -> dict:
    """DC gain, unity-gain frequency, phase margin at VCM; the linear swing: the output range over
    which the open-loop gain stays within drop_db of its value at VCM."""
    rows = []
    for s in levels:
        d = Path(run_root) / f"ota_{cn}_{s:+.3f}"
        op = read_raw(d / "ota_op.raw")
        ac = read_raw(d / "ota_ac.raw")
        f = np.real(ac["frequency"])
        a = -ac["v(out)"] / ac["v(inn)"]
        rows.append({"shift": s, "vout": float(np.real(op["v(out)"][0])), "gain_db": float(20 * np.log10(abs(a[0]))),
                     "f": f, "a": a})
    mid = min(rows, key=lambda r: abs(r["shift"]))
    f, a = mid["f"], mid["a"]
    mag = np.abs(a)
    k = int(np.nonzero(mag < 1)[0][0])
    # log-interpolate the 0 dB crossing
    x = np.interp(0, [np.log10(mag[k]), np.log10(mag[k - 1])], [np.log10(f[k]), np.log10(f[k - 1])])
    ugbw = float(10 ** x)
    ph = np.unwrap(np.angle(a))
    pm = float(180 + np.degrees(np.interp(np.log10(ugbw), np.log10(f), ph)))
    good = [r["vout"] for r in rows if r["gain_db"] >= mid["gain_db"] - drop_db]
    return {"gain_db": mid["gain_db"], "ugbw": ugbw, "pm": pm,
            "swing": [min(good), max(good)] if good else [float("nan"), float("nan")],
            "offset": follower_offset(Path(run_root) / f"ota_{cn}_{mid['shift']:+.3f}", mid["shift"]),
            "levels": [{"vout": r["vout"], "gain_db": r["gain_db"]} for r in rows]}


def comp_offset(raw: dict, vdd: float) -> float:
    """Input offset: inp - inn where the static stages' output crosses mid-rail (it falls as inp rises)."""
    vd = raw["v(inp)"] - raw["v(vth)"]
    c = raw["v(xc.c)"]
    hi = c > vdd / 2
    if hi.all() or not hi.any():
        return float("nan")
    k = int(np.nonzero(~hi)[0][0])
    return float(np.interp(vdd / 2, [c[k], c[k - 1]], [vd[k], vd[k - 1]]))


def comp_delay(raw: dict, t_step: float, vdd: float) -> float:
    """Time from the input step to the static stages' output crossing mid-rail."""
    t = raw["time"]
    c = raw["v(xc.c)"]
    start = _interp(t, c, t_step) > vdd / 2
    cross = np.nonzero(((c > vdd / 2) != start) & (t > t_step))[0]
    return float(t[cross[0]] - t_step) if cross.size else float("inf")


def read_trace(run_dir: Path, spec, n: int, chain: bool = False) -> dict:
    """The bitstream (bs in each phase 2), the integrator state after each cycle, levels and supply."""
    c = spec.conditions
    tm = timing(spec, n)
    per = tm["per"]
    off = c["chain_settle"] if chain else 0.0
    op = read_raw(Path(run_dir) / "op.raw")
    r = read_raw(Path(run_dir) / "mod.raw")
    t = r["time"]
    k0 = tm["first"]
    starts = off + (k0 + np.arange(n)) * per                  # clock falls: phase 2 of cycle k begins
    bits = (_interp(t, r["v(bs)"], starts + 0.45 * per) > c["vdd"] / 2).astype(int)
    # the state each decision reads: vo at the end of the phase 1 before it (held since its phase 2)
    vout = _interp(t, r["v(x1.vo)"], np.concatenate([starts - 0.05 * per, [starts[-1] + 0.95 * per]]))
    win = (t >= starts[0]) & (t <= starts[-1] + per)
    idd = float(np.trapezoid(r["idd"][win], t[win]) / (t[win][-1] - t[win][0]))
    # the inputs at the settling probes before each clock fall (the last: held on the array)
    probes = [starts[1:] - p for p in SETTLE_PROBE]
    out = {"bits": bits, "vout": vout, "idd": idd, "vmin": float(r["v(x1.vo)"][win].min()),
           "vmax": float(r["v(x1.vo)"][win].max()), "vcm": float(np.real(op["v(x1.vcm)"][0])),
           "vth": float(np.real(op["v(x1.vth)"][0])), "vi_dc": float(np.real(op["v(vi)"][0])),
           "vh_dc": float(np.real(op["v(vh)"][0]))}
    out["vi_p"] = [_interp(t, r["v(vi)"], p) for p in probes]
    out["vh_p"] = [_interp(t, r["v(vh)"], p) for p in probes]
    out["vi_s"], out["vh_s"] = out["vi_p"][-1], out["vh_p"][-1]
    return out


def model_params(spec, tr: dict, ota: dict | None, vos: float | None = None) -> dsm_model.Params:
    """The model fed the run's own levels (VCM, VTH, reset) and the OTA's gain and offset."""
    m = spec.checks["model"]
    cu = m["c_unit"]
    gain = 10 ** (ota["gain_db"] / 20) if ota else math.inf
    if vos is None:
        vos = ota["offset"] if ota else 0.0
    return dsm_model.Params(c1=cu, c4=m["ratio"] * cu, cint=m["cint_units"] * cu, vcm=tr["vcm"], vth=tr["vth"],
                            gain=gain, vos_ota=vos, v_reset=float(tr["vout"][0]))


def model_check(spec, tr: dict, vi: float, vh: float, p: dsm_model.Params) -> dict:
    """The run against the model fed the same inputs: count, bitstream from reset, and every cycle.

    Cycle by cycle: each decision must be the one the simulated state calls for (away from the
    threshold by more than the comparator band) and each step the one the model's charge equation
    gives from the simulated state and decision. A swapped comparator, swapped groups or an
    inverted feedback fails at the first cycle it touches."""
    m = spec.checks["model"]
    bits, vout = tr["bits"], tr["vout"]
    n = len(bits)
    free = dsm_model.run(vi, vh, n, p)
    want = (vout[:-1] > p.vth).astype(int)
    clear = np.abs(vout[:-1] - p.vth) > m["decision_band"]
    bad_dec = np.nonzero((bits != want) & clear)[0]
    steps = np.array([dsm_model.step(vout[k], int(bits[k]), vi, vh, p) for k in range(n)])
    step_err = vout[1:] - steps
    first = dsm_model.first_difference(bits, free.bits)
    ideal = n * dsm_model.ideal_bs(vi, vh) if 0 <= vi <= vh else float("nan")
    dc = int(bits.sum()) - free.count
    agree = (abs(dc) <= m["count_tol"] and bad_dec.size == 0 and float(np.abs(step_err).max()) <= m["step_tol"]
             and (first is None or first >= m["first_cycles"]))
    return {"count": int(bits.sum()), "model": int(free.count), "ideal": float(ideal), "diff": dc,
            "first_diff": first, "bad_decisions": int(bad_dec.size),
            "first_bad": int(bad_dec[0]) if bad_dec.size else None,
            "step_err_max": float(np.abs(step_err).max()), "step_err_mean": float(step_err.mean()),
            "pass": bool(agree)}


def overflow(tr: dict, swing) -> dict:
    """The integrator's settled states (each cycle's end) against the OTA's linear swing; the
    slewing inside a phase is not the state and leaves no charge error once the loop closes."""
    states = dsm_model.Trace(np.zeros(0), np.asarray(tr["vout"], float))
    margin = dsm_model.swing_margin(states, *swing)
    return {"vmin": states.vmin, "vmax": states.vmax, "swing": list(swing), "margin": float(margin),
            "ok": bool(margin >= 0)}


def settling_residual(v1, v2, v3) -> np.ndarray:
    """What an exponentially settling node, read at three equally spaced moments, still lacks at
    the last: v3 - v_inf with v_inf from Aitken's extrapolation. A node that is not settling (its
    last move no smaller than the one before) is charged its whole last move."""
    v1, v2, v3 = (np.asarray(v, float) for v in (v1, v2, v3))
    d1, d2 = v2 - v1, v3 - v2
    den = d2 - d1
    settling = np.abs(d2) < 0.999 * np.abs(d1)
    out = np.abs(d2)
    out[settling] = d2[settling] ** 2 / den[settling]
    return out


def sampling_error(tr: dict) -> float:
    """Largest settling error of V_I or VH held on the array at the end of a phase 1."""
    return float(max(np.abs(settling_residual(*tr["vi_p"])).max(), np.abs(settling_residual(*tr["vh_p"])).max()))


def loading_shift(tr: dict) -> dict:
    """The mean shift of V_I and VH under sampling against their unclocked DC values: the array's
    average charge drawn through the front-end's output resistance (a near-constant, trimmed)."""
    return {"vi": float(tr["vi_s"].mean() - tr["vi_dc"]), "vh": float(tr["vh_s"].mean() - tr["vh_dc"])}


def reading_x(count: int, n: int) -> float:
    return dsm_model.reading(count / n)


def measure(kit, spec, run_root: Path, mc_samples: int, corners, chain: bool, tables=None) -> dict:
    c = spec.conditions
    chk = spec.checks
    n = c["n_short"]
    out = {"corners": {}, "figures": {}, "worst_at": {}, "ota": {}, "runs": {}, "n_short": n,
           "n_design": c["n_design"], "f_clk": c["f_clk"]}
    for cn in ota_corners(spec, corners):
        out["ota"][cn] = ota_figures(run_root, cn, chk["ota"]["levels"], chk["ota"]["swing_drop_db"])
    for cn in corners:
        # the offset each bench temperature saw: the model of a run is fed its own
        out["ota"][cn]["offset_at"] = {t: follower_offset(run_root / f"otat_{cn}_{t}C") for t in c["temps"]}
    table = []
    for name, cn, t, vi, vh, kind in mod_cases(spec, corners) + probe_cases(spec):
        tr = read_trace(run_root / name, spec, n)
        ota = out["ota"][cn]
        p = model_params(spec, tr, ota, ota["offset_at"][t])
        mc = model_check(spec, tr, vi, vh, p)
        ov = overflow(tr, ota["swing"])
        out["runs"][name] = {"corner": cn, "temp": t, "vi": vi, "vh": vh, "kind": kind, "model": mc, "overflow": ov,
                             "idd": tr["idd"], "vcm": tr["vcm"], "vth": tr["vth"]}
        table.append({"run": name, "corner": cn, "temp": t, "vi": vi, "vh": vh, "kind": kind, **{
            k: mc[k] for k in ("count", "model", "ideal", "diff", "first_diff", "bad_decisions", "step_err_max")},
            "vmin": ov["vmin"], "vmax": ov["vmax"], "margin": ov["margin"], "idd": tr["idd"]})
    for cn in corners:
        runs = {k: r for k, r in out["runs"].items() if r["corner"] == cn and r["kind"] in ("range", "extreme")}
        o = out["ota"][cn]
        per = {"ota_gain": o["gain_db"], "ota_ugbw": o["ugbw"], "ota_pm": o["pm"],
               "no_overflow": all(r["overflow"]["ok"] for r in runs.values()),
               "count_vs_model": max(abs(r["model"]["diff"]) for r in runs.values()),
               "model_agree": all(r["model"]["pass"] for r in runs.values()),
               "idd": max(r["idd"] for r in runs.values() if r["temp"] == c["temp_nom"])}
        worst_m = min(runs, key=lambda k: runs[k]["overflow"]["margin"])
        worst_c = max(runs, key=lambda k: abs(runs[k]["model"]["diff"]))
        per["at"] = {"no_overflow": {"temp": runs[worst_m]["temp"], "vdd": c["vdd"]},
                     "count_vs_model": {"temp": runs[worst_c]["temp"], "vdd": c["vdd"]},
                     "model_agree": {"temp": c["temp_nom"], "vdd": c["vdd"]},
                     "idd": {"temp": c["temp_nom"], "vdd": c["vdd"]},
                     **{k: {"temp": c["temp_nom"], "vdd": c["vdd"]} for k in ("ota_gain", "ota_ugbw", "ota_pm")}}
        out["corners"][cn] = per
    # a corner of the OTA's benches alone carries the OTA's rows alone
    for cn in ota_corners(spec, corners)[len(corners):]:
        o = out["ota"][cn]
        out["corners"][cn] = {"ota_gain": o["gain_db"], "ota_ugbw": o["ugbw"], "ota_pm": o["pm"],
                              "at": {k: {"temp": c["temp_nom"], "vdd": c["vdd"]} for k in ("ota_gain", "ota_ugbw", "ota_pm")}}
    # comparator: decision time at the slowest corner, both temperature ends, both signs
    dl, slowest = {}, None
    for cn in [x for x in chk["comparator"]["delay_corners"] if x in corners]:
        for t in chk["comparator"]["delay_temps"]:
            for s in ("p", "n"):
                d = comp_delay(read_raw(run_root / f"cmpdly_{cn}_{t}C_{s}" / "comp.raw"),
                               chk["comparator"]["delay_start"], c["vdd"])
                dl[f"{cn}@{t}C{s}"] = d
                if slowest is None or d > slowest[0]:
                    slowest = (d, cn, t)
    out["comp_delay"] = dl
    if mc_samples:
        offs = np.array([comp_offset(read_raw(run_root / f"cmpmc_{k:04d}" / "comp_dc.raw"), c["vdd"])
                         for k in range(mc_samples)])
        ota_off = np.array([follower_offset(run_root / f"otamc_{k:04d}") for k in range(mc_samples)])
        out["mc"] = {"samples": mc_samples, "seed0": c["mc_seed"],
                     "comp_offset": yieldstats.three_sigma(offs, spec.row("comp_offset").limit, "max"),
                     "ota_offset": yieldstats.three_sigma(ota_off, spec.row("ota_offset").limit, "max"),
                     "comp_offsets": offs.tolist(), "ota_offsets": ota_off.tolist()}
    fig = out["figures"]
    for row in spec.rows:
        cn, value = measures.worst_corner(row, out["corners"])
        if cn is not None:
            fig[row.id] = value
            out["worst_at"][row.id] = {"corner": cn, **out["corners"][cn]["at"].get(row.id, {})}
    if slowest is not None:
        fig["comp_delay"] = slowest[0]
        out["worst_at"]["comp_delay"] = {"corner": slowest[1], "temp": float(slowest[2]), "vdd": c["vdd"]}
    if "mc" in out:
        for key in ("comp_offset", "ota_offset"):
            fig[key] = out["mc"][key]["figure"]
            out["worst_at"][key] = {"population": "local mismatch", "temp": c["temp_nom"], "vdd": c["vdd"]}
    # the gate's own cases: above must trip, below must not
    pr = {k.split("_", 1)[1]: r for k, r in out["runs"].items() if r["kind"] in ("above", "below")}
    out["overflow_probe"] = {k: {"vi": r["vi"], "vh": r["vh"], "margin": r["overflow"]["margin"],
                                 "tripped": not r["overflow"]["ok"],
                                 "pass": (not r["overflow"]["ok"]) if k == "above" else r["overflow"]["ok"]}
                             for k, r in pr.items()}
    if chain:
        out["chain"] = measure_chain(spec, run_root, out["ota"].get(c["chain_corner"]))
        cx = out["chain"]
        fig["sampling_error"] = max(v["sampling_error"] for v in cx["temps"].values())
        fig["chain_reading"] = max(abs(v["x_err_counts"]) for v in cx["temps"].values())
        fig["c_per_count"] = cx["c_per_count"]
        tw = max(cx["temps"], key=lambda k: cx["temps"][k]["sampling_error"])
        out["worst_at"]["sampling_error"] = {"corner": c["chain_corner"], "temp": float(tw), "vdd": c["vdd"]}
        out["worst_at"]["chain_reading"] = {"corner": c["chain_corner"], "vdd": c["vdd"]}
        out["worst_at"]["c_per_count"] = {"corner": c["chain_corner"], "vdd": c["vdd"]}
    fig["conv_time"] = c["n_design"] / c["f_clk"]
    if chain:
        # after every figure is in: each witness record holds the figure it is held against
        out["witnesses"] = {}
        for w in WITNESSES:
            out["witnesses"].update(w.measure(kit, spec, run_root, out, corners))
    if tables is not None and table:
        write_text(Path(tables) / "runs_schematic.csv", pd.DataFrame(table).to_csv(index=False, float_format="%.6g"))
    return out


def measure_chain(spec, run_root: Path, ota: dict | None) -> dict:
    """tsense_fe driving dsm1: the count against the model fed the front-end's DC outputs, the
    reading X = 5 bs/(1 + 4 bs) against V_I/VDACS_H, and the sampling error of the unbuffered inputs."""
    c = spec.conditions
    n = c["n_short"]
    temps = {}
    for t in c["temps"]:
        tr = read_trace(run_root / f"chain_{t}C", spec, n, chain=True)
        p = model_params(spec, tr, ota, ota["offset_at"][t] if ota else None)
        mc = model_check(spec, tr, tr["vi_dc"], tr["vh_dc"], p)
        x = reading_x(mc["count"], n)
        x_true = tr["vi_dc"] / tr["vh_dc"]
        # one count moves X by dX/dbs / n
        dx = (dsm_model.reading(min(1.0, (mc["count"] + 1) / n)) - x)
        temps[t] = {"vi": tr["vi_dc"], "vh": tr["vh_dc"], "x_true": x_true, "x_count": x, "count": mc["count"],
                    "model": mc["model"], "model_pass": mc["pass"], "x_err_counts": (x - x_true) / dx,
                    "sampling_error": sampling_error(tr), "loading": loading_shift(tr),
                    "bs_ideal": dsm_model.ideal_bs(tr["vi_dc"], tr["vh_dc"])}
    lo, hi = min(temps), max(temps)
    cpd = dsm_model.counts_per_degree(temps[lo]["vi"], temps[lo]["vh"], lo, temps[hi]["vi"], temps[hi]["vh"], hi,
                                      c["n_design"])
    return {"temps": temps, "counts_per_degree": cpd, "c_per_count": 1.0 / cpd}


def simulate(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True,
             view="schematic", tables: Path | None = None) -> dict:
    from avocet import project
    fe = None
    if probe_internal:
        fe_block = project.block("tsense_fe")
        from avocet import steps
        fe, _ = steps.netlists(kit, fe_block, out=Path(run_root) / "fe_netlist")
    jobs = plan(kit, spec, dut, run_root, mc_samples, corners, fe=fe)
    ngspice.run_many(kit, jobs, label=spec.block)
    return measure(kit, spec, run_root, mc_samples, corners, chain=fe is not None, tables=tables)


# ---------------------------------------------------------------- planted faults

def run_faults(kit, spec, netlist: Path, duts: dict, run_root: Path, signoff_runs: Path | None = None) -> dict:
    """Each planted netlist (duts: {fault: netlist}, avocet.planted) at typical, the first range
    point, 27 C: each must fail the model check. Every run reads a faulted netlist, so none is the
    sign-off's (signoff_runs is not read)."""
    run_root = Path(run_root).resolve()
    c = spec.conditions
    vi, vh = c["points"][0]
    jobs = [_mod_job(kit, spec, Path(d).resolve(), run_root, f"fault_{f}", "tt", c["temp_nom"], vi, vh, c["n_short"])
            for f, d in duts.items()]
    ngspice.run_many(kit, jobs, label=f"{spec.block} faults")
    out = {}
    for f in duts:
        tr = read_trace(run_root / f"fault_{f}", spec, c["n_short"])
        mc = model_check(spec, tr, vi, vh, model_params(spec, tr, None))
        out[f] = {"check": "model comparison", "caught": not mc["pass"],
                  "detail": f"count {mc['count']} vs model {mc['model']}, {mc['bad_decisions']} wrong decisions, "
                            f"largest step error {mc['step_err_max'] * 1e3:.1f} mV, first bit differs at {mc['first_diff']}"}
    return out


# ---------------------------------------------------------------- report and datasheet

def _f(v, fmt=".3g"):
    return "-" if v is None else format(v, fmt)


def report_lines(spec, res: dict) -> list[str]:
    """What CI prints for this block beyond the spec rows."""
    out = []
    sch = res.get("schematic") or {}
    for cn, o in (sch.get("ota") or {}).items():
        out.append(f"OTA {cn:7s}: gain {o['gain_db']:.1f} dB, UGBW {o['ugbw'] / 1e6:.2f} MHz, PM {o['pm']:.1f} deg, "
                   f"linear swing {o['swing'][0]:.3f}..{o['swing'][1]:.3f} V, offset {o['offset'] * 1e3:+.2f} mV")
    for k, d in (sch.get("comp_delay") or {}).items():
        out.append(f"comparator settling {k} ({DELAY_OVERDRIVE * 1e3:.0f} mV past VTH): {d * 1e9:.0f} ns")
    mc = sch.get("mc")
    if mc:
        for key in ("ota_offset", "comp_offset"):
            e = mc[key]
            out.append(f"Monte Carlo {key} ({mc['samples']} samples, seeds {mc['seed0']}..): 3-sigma "
                       f"{e['figure'] * 1e3:.1f} mV (95 % UCB {e['figure_ucb'] * 1e3:.1f} mV), {e['passes']}/{e['n']} pass")
    out.append(f"count vs model ({sch.get('n_short')} cycles):  run | corner | T | V_I | VH | count | model | "
               f"ideal | wrong decisions | step err | state min..max | swing margin")
    for name, r in (sch.get("runs") or {}).items():
        m, o = r["model"], r["overflow"]
        out.append(f"  {name:18s} {r['corner']:7s} {r['temp']:>4} C  {r['vi']:.4f} {r['vh']:.4f}  {m['count']:4d} "
                   f"{m['model']:4d} {m['ideal']:7.2f}  {m['bad_decisions']}  {m['step_err_max'] * 1e3:.2f} mV  "
                   f"{o['vmin']:.3f}..{o['vmax']:.3f} V  {o['margin'] * 1e3:+.0f} mV  "
                   f"{'agrees' if m['pass'] else 'DISAGREES'}")
    for k, p in (sch.get("overflow_probe") or {}).items():
        out.append(f"overflow gate, V_I {k} VH (V_I {p['vi']} V, VH {p['vh']} V): swing margin {p['margin'] * 1e3:+.0f} mV, "
                   f"{'tripped' if p['tripped'] else 'not tripped'} ({'as it must' if p['pass'] else 'WRONG'})")
    ch = sch.get("chain")
    if ch:
        for t, v in ch["temps"].items():
            out.append(f"chain {t} C: V_I {v['vi'] * 1e3:.2f} mV, VDACS_H {v['vh'] * 1e3:.2f} mV, count {v['count']} "
                       f"(model {v['model']}), X {v['x_count']:.4f} vs V_I/VDACS_H {v['x_true']:.4f} "
                       f"({v['x_err_counts']:+.2f} counts), sampling error {v['sampling_error'] * 1e3:.3f} mV, "
                       f"loading shift V_I {v['loading']['vi'] * 1e3:+.3f} mV")
        out.append(f"design N {sch.get('n_design')}: {ch['counts_per_degree']:.2f} counts/C, "
                   f"{ch['c_per_count']:.3f} C a count, conversion {sch.get('n_design') / sch.get('f_clk') * 1e3:.1f} ms")
    return out


def datasheet_section(spec, kit, results: dict, tables: Path, out_dir: Path) -> str:
    from avocet.datasheet import render_section
    sch = results.get("schematic") or {}
    return render_section(HERE, r=sch, c=spec.conditions, chk=spec.checks,
                          sets={cn: kit.corner(cn) for cn in (sch.get("ota") or {})})
