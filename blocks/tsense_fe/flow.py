"""tsense_fe benches and measures: corners, supply, start-up, Monte Carlo, the n and VDACS_H checks.

Every condition (corners, supplies, temperatures, calibration points, seeds)
comes from spec.yaml; this module only turns them into runs, figures and tidy
tables (pandas, written as CSV beside results.json for the datasheet and plots).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd

from avocet import bench, calibration, measures, ngspice, nslope, yieldstats
from avocet.errors import AvocetError
from avocet.project import load_module, write_text
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
# the independent witnesses of this block's figures (their own readers, numpy recomputations and
# hand figures), apart from the measures that make the figures
WITNESSES = load_module(HERE / "witnesses.py", "tsense_fe_witnesses")
# the start-up transient's step: its settling time is read on this grid, so a second reader of the
# same waveform may differ from it by one step
STARTUP_TSTEP = 20e-9
# The spec conditions these benches and measures read; the spec may hold no other.
CONDITIONS = ("vdd", "vdd_range", "temp_nom", "temp_range", "temp_step", "startup_temps", "startup_ramp",
              "startup_settle", "cal_two_point", "cal_one_point", "master_order", "mc_seed",
              "mc_seed_global", "mc_seed_joint", "reading", "reading_a", "mc_samples_joint_min")
# Monte Carlo populations: (kit corner set, seed condition). Global and local are the
# two the rows are gated on; joint draws both at once and only witnesses their combination.
POPULATIONS = {"global": ("mc_global", "mc_seed_global"), "local": ("mc", "mc_seed"),
               "joint": ("mc_joint", "mc_seed_joint")}
ERROR_ROWS = ("err_2pt", "err_1pt")


def _deck(kit, template, run_dir, corner, **ctx):
    return bench.render(BENCHES / template, Path(run_dir) / template.replace(".j2", ""),
                        models=bench.model_lines(kit, corner, Path(run_dir)), corner=corner, **ctx)


def device_line(netlist: Path, device: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() in (f"X{device}".upper(), f"M{device}".upper()):
            return tok
    raise AvocetError(f"device {device} not in netlist", netlist)


def device_geometry(netlist: Path, device: str) -> str:
    """`w=.. l=.. ng=..` of one device, read from the schematic netlist itself."""
    return " ".join(t for t in device_line(netlist, device) if re.match(r"(w|l|ng|m)=", t))


def resistor_chain(netlist: Path, prefix: str) -> list[str]:
    """The strips of one resistor (X<prefix>a, X<prefix>b, ...) with its VSS end on `rb`
    (the witness's current sense) and its body on ground."""
    out = []
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and re.fullmatch(rf"X{prefix}[a-z]", tok[0], re.I):
            n1, n2 = ("rb" if t.upper() == "VSS" else t for t in tok[1:3])
            out.append(" ".join([tok[0], n1, n2, "0"] + tok[4:]))
    if not out:
        raise AvocetError(f"resistor {prefix} (strips X{prefix}a, X{prefix}b, ...) not in netlist", netlist)
    return out


def readings(vi, vh, a: float) -> dict:
    """What the sensor can be read as. x is what the modulator's count gives exactly
    (X = 5 bs/(1 + 4 bs)); mu flattens the denominator as a bandgap would; bs is the raw count."""
    vi, vh = np.asarray(vi), np.asarray(vh)
    return {"x": vi / vh, "mu": vi / (vh + a * vi), "bs": vi / (5 * vh - 4 * vi), "vi": vi}


def joint_samples(spec, mc_samples: int) -> int:
    """The joint population's count: at least mc_samples_joint_min in every mode. It gates no row;
    it witnesses the combination of the other two, and its own sampling error is half of that
    witness's tolerance (combine_check), so in CI it draws more than the gating populations."""
    # a run that draws no Monte Carlo (a planted fault's) draws no witness population either
    if not mc_samples:
        return 0
    return max(int(mc_samples), int(spec.conditions["mc_samples_joint_min"]))


def population_counts(spec, mc_samples: int, joint: bool) -> dict:
    """{population: sample count} of one view's Monte Carlo."""
    return {pop: joint_samples(spec, mc_samples) if pop == "joint" else mc_samples
            for pop in POPULATIONS if joint or pop != "joint"}


def mc_runs(spec, mc_samples: int, joint: bool):
    c = spec.conditions
    for pop, n in population_counts(spec, mc_samples, joint).items():
        cset, seed_key = POPULATIONS[pop]
        for k in range(n):
            yield pop, cset, k, c[seed_key] + k


def plan(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True,
         sweeps: Path | None = None):
    """The ngspice jobs that need no other run's result, each in its own run folder."""
    c = spec.conditions
    t0, t1 = c["temp_range"]
    jobs = []
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    for cn in corners:
        corner = kit.corner(cn)
        for v in vdds:
            name = f"dc_{cn}_{v:.2f}V"
            d = _deck(kit, "dc_temp.spice.j2", run_root / name, corner, dut=dut, vdd=v,
                      tmin=t0, tmax=t1, tstep=c["temp_step"], probe_internal=probe_internal)
            jobs.append(ngspice.Job(name, d, ["dc_temp.raw"]))
        for t in c["startup_temps"]:
            name = f"startup_{cn}_{t}C"
            d = _deck(kit, "startup.spice.j2", run_root / name, corner, dut=dut, vdd=c["vdd"], temp=t,
                      ramp=c["startup_ramp"], tstop=3 * spec.row("startup").limit, tstep=STARTUP_TSTEP)
            jobs.append(ngspice.Job(name, d, ["startup.raw"]))
    if probe_internal and sweeps is None:      # sweeps: the pair device's, run elsewhere already
        chk = spec.checks["nslope"]
        geom = device_geometry(dut, chk["device"])
        for cn in [x for x in chk["corners"] if x in corners]:
            name = f"nslope_{cn}"
            d = _deck(kit, "nslope.spice.j2", run_root / name, kit.corner(cn), vdd=c["vdd"],
                      temp=chk["temp"], geometry=geom)
            jobs.append(ngspice.Job(name, d, ["nslope.raw"]))
    for pop, cset, k, seed in mc_runs(spec, mc_samples, joint=probe_internal):
        name = f"mc_{pop}_{k:04d}"
        d = _deck(kit, "dc_temp.spice.j2", run_root / name, kit.corner(cset), dut=dut, vdd=c["vdd"],
                  tmin=t0, tmax=t1, tstep=c["temp_step"], probe_internal=False, seed=seed)
        jobs.append(ngspice.Job(name, d, ["dc_temp.raw"]))
    return jobs


def plan_witness(kit, spec, dut: Path, run_root: Path, corners):
    """VDACS_H witness decks: they need V_I from the corner runs, so they run second."""
    chk = spec.checks["vh_witness"]
    chain = resistor_chain(dut, chk["resistor"])
    jobs = []
    for cn in corners:
        temps, dc = _dc(run_root, f"dc_{cn}_{spec.conditions['vdd']:.2f}V")
        for t in chk["temps"]:
            name = f"vhwit_{cn}_{t}C"
            d = _deck(kit, "vh_witness.spice.j2", run_root / name, kit.corner(cn), temp=t,
                      vi=float(np.interp(t, temps, dc["v(vi)"])), r2_lines=chain,
                      geometry=chk["geometry"], imin=20e-9, imax=2e-6, istep=1e-9)
            jobs.append(ngspice.Job(name, d, ["witness_op.raw", "witness_dc.raw"]))
    return jobs


def _dc(run_root, name):
    r = read_raw(Path(run_root) / name / "dc_temp.raw")
    return r["temp-sweep"], r


def startup_time(t, vi, v_dc, settle):
    """Time after which V_I stays within `settle` of its DC value; inf if it never gets there."""
    bad = np.abs(vi - v_dc) > settle * abs(v_dc)
    if bad[-1]:
        return float("inf")
    idx = np.nonzero(bad)[0]
    return float(t[idx[-1] + 1]) if idx.size else float(t[0])


def _corner_rows(kit, cn, view, vdd, temps, r) -> pd.DataFrame:
    cs = kit.corner(cn)
    return pd.DataFrame({"view": view, "corner": cn, "mos": cs.mos, "res": cs.res, "cap": cs.cap,
                         "vdd": vdd, "temp": temps, "vi": r["v(vi)"], "vh": r["v(vdacs_h)"],
                         "vr1": r["vr1"], "idd": r["idd"], "margin": r["v(vdacs_h)"] - r["v(vi)"]})


def measure_corner(kit, spec, run_root, cn, view="schematic"):
    """Figures of one corner set and its rows of the tidy tables."""
    c = spec.conditions
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    tn, a = c["temp_nom"], c["reading_a"]
    curves = {v: _dc(run_root, f"dc_{cn}_{v:.2f}V")[1] for v in vdds}
    nom = curves[c["vdd"]]
    temps = nom["temp-sweep"]
    table = pd.concat([_corner_rows(kit, cn, view, v, temps, curves[v]) for v in vdds], ignore_index=True)
    per = {"idd": float(np.interp(tn, temps, nom["idd"])), "vr1": float(np.interp(tn, temps, nom["vr1"])),
           "vi": float(np.interp(tn, temps, nom["v(vi)"])), "vh": float(np.interp(tn, temps, nom["v(vdacs_h)"])),
           "vi_tmin": float(nom["v(vi)"][0]), "vi_tmax": float(nom["v(vi)"][-1]),
           "vh_tmin": float(nom["v(vdacs_h)"][0]), "vh_tmax": float(nom["v(vdacs_h)"][-1])}
    per["x_tmax"] = per["vi_tmax"] / per["vh_tmax"]
    worst_m = table.loc[table["margin"].idxmin()]
    per["margin"] = float(worst_m["margin"])
    at = {"idd": {"temp": tn, "vdd": c["vdd"]}, "margin": {"temp": float(worst_m["temp"]), "vdd": float(worst_m["vdd"])}}
    rd = {v: readings(curves[v]["v(vi)"], curves[v]["v(vdacs_h)"], a)[c["reading"]] for v in vdds}
    master = calibration.master_curve(temps, rd[c["vdd"]], c["master_order"])
    shift = calibration.supply_shift_curve(rd, master)
    per["supply_shift"] = float(shift.max())
    at["supply_shift"] = {"temp": float(temps[int(shift.argmax())]), "vdd": vdds}
    st, runs = [], []
    for t in c["startup_temps"]:
        r = read_raw(Path(run_root) / f"startup_{cn}_{t}C" / "startup.raw")
        dc = {sig: float(np.interp(t, temps, nom[sig])) for sig in ("v(vi)", "v(vdacs_h)")}
        ts = {sig: startup_time(r["time"], r[sig], dc[sig], c["startup_settle"]) for sig in dc}
        st.append(max(ts.values()))
        # the end-of-window values beside the DC targets show how far off a run that never settles is
        runs.append({"view": view, "corner": cn, "temp": t, "vdd": c["vdd"], "startup": st[-1],
                     "t_vi": ts["v(vi)"], "t_vh": ts["v(vdacs_h)"], "vi_dc": dc["v(vi)"], "vh_dc": dc["v(vdacs_h)"],
                     "vi_end": float(r["v(vi)"][-1]), "vh_end": float(r["v(vdacs_h)"][-1])})
    per["startup"] = max(st)
    at["startup"] = {"temp": c["startup_temps"][int(np.argmax(st))], "vdd": c["vdd"]}
    per["at"] = at
    curve = {"temp": temps.tolist(), "vr1": nom["vr1"].tolist(), "vi": nom["v(vi)"].tolist(),
             "vh": nom["v(vdacs_h)"].tolist()}
    return per, curve, table, pd.DataFrame(runs)


def _population(run_root, pop, n):
    temps = None
    vi, vh = [], []
    for k in range(n):
        temps, r = _dc(run_root, f"mc_{pop}_{k:04d}")
        vi.append(r["v(vi)"])
        vh.append(r["v(vdacs_h)"])
    return temps, np.array(vi), np.array(vh)


def _errors(temps, parts, master, nominal, c):
    """Two-point and one-point errors (samples x temps) of every part against `master`,
    trimmed onto the nominal curve `nominal` (the curve the master was fitted to)."""
    two = np.array([calibration.two_point(temps, p, nominal, master, c["cal_two_point"]) for p in parts])
    one = np.array([calibration.one_point(temps, p, nominal, master, c["cal_one_point"]) for p in parts])
    return {"err_2pt": two - temps[None, :], "err_1pt": one - temps[None, :]}


def mc_errors(spec, temps, pops: dict, tt_curve: dict, reading: str):
    """Per population and calibration: error arrays against the master fitted to that
    population's mean, and to the TT part (printed beside). pops: {pop: (vi, vh)}."""
    c = spec.conditions
    tt = readings(tt_curve["vi"], tt_curve["vh"], c["reading_a"])[reading]
    out = {}
    for master_of in ("mean", "tt"):
        for pop, (vi, vh) in pops.items():
            parts = readings(vi, vh, c["reading_a"])[reading]
            nominal = parts.mean(axis=0) if master_of == "mean" else tt
            master = calibration.master_curve(temps, nominal, c["master_order"])
            errs = _errors(temps, parts, master, nominal, c)
            # the TT part through the same master and trims: its error sits in every
            # population's mean once, and must count once when populations are combined
            tt_err = _errors(temps, tt[None, :], master, nominal, c)
            out[(master_of, pop)] = {k: (errs[k], tt_err[k][0]) for k in ERROR_ROWS}
    return out


def combined(errs: dict, master_of: str, key: str, limit: float) -> dict:
    """Global + local, measured apart, as one figure with its bounds (yieldstats.combined_bounds)."""
    eg, _ = errs[(master_of, "global")][key]
    el, tt_l = errs[(master_of, "local")][key]
    return yieldstats.combined_bounds(eg, el, tt_l, limit)


def measure_mc(spec, run_root, mc_samples, tt_curve, view, joint):
    c = spec.conditions
    pops = {}
    temps = None
    counts = population_counts(spec, mc_samples, joint)
    for pop, n in counts.items():
        temps, vi, vh = _population(run_root, pop, n)
        pops[pop] = (vi, vh)
    # "samples" is the gating populations' count; the joint witness's own is its "count" (it
    # differs in CI)
    out = {"samples": mc_samples, "reading": c["reading"], "populations": {}, "readings": {}}
    rows = []
    for pop, (vi, vh) in pops.items():
        seed0 = c[POPULATIONS[pop][1]]
        out["populations"][pop] = {"seed0": seed0, "corner_set": POPULATIONS[pop][0], "count": counts[pop]}
        rd = readings(vi, vh, c["reading_a"])
        for k in range(len(vi)):
            rows.append(pd.DataFrame({"view": view, "population": pop, "sample": k, "seed": seed0 + k,
                                      "temp": temps, "vi": vi[k], "vh": vh[k], "x": rd["x"][k],
                                      "mu": rd["mu"][k], "bs": rd["bs"][k]}))
    table = pd.concat(rows, ignore_index=True)
    # every reading, every population: the gating one is c["reading"]
    for reading in ("x", "mu", "bs", "vi"):
        errs = mc_errors(spec, temps, pops, tt_curve, reading)
        rr = {}
        for key in ERROR_ROWS:
            row = spec.row(key)
            per = {pop: yieldstats.three_sigma(errs[("mean", pop)][key][0], row.limit, "max") for pop in pops}
            entry = {pop: {k: per[pop][k] for k in ("figure", "figure_ucb", "cpk", "yield", "passes", "n",
                                                  "yield_lcb")} for pop in per}
            cmb = combined(errs, "mean", key, row.limit)
            entry["combined"] = {k: v for k, v in cmb.items() if k not in ("mean", "sd")}
            entry["combined_tt_master"] = {"figure": combined(errs, "tt", key, row.limit)["figure"]}
            rr[key] = entry
            if reading == c["reading"]:
                out.setdefault("bands", {})[key] = {"temp": temps.tolist(), "mean": cmb["mean"].tolist(),
                                                    "sd": cmb["sd"].tolist()}
                table[key] = np.concatenate([errs[("mean", pop)][key][0].ravel() for pop in pops])
        out["readings"][reading] = rr
    # the no-overflow margin over every sample at every temperature
    marg = {pop: (vh - vi).min(axis=1) for pop, (vi, vh) in pops.items()}
    out["margin"] = {pop: {**{k: v for k, v in yieldstats.three_sigma(m, spec.row("margin").limit, "min").items()
                              if k in ("figure", "figure_ucb", "yield", "passes", "n", "yield_lcb", "cpk",
                                       "cpk_sides")},
                           "min": float(m.min()), "min_sample": int(m.argmin())}
                     for pop, m in marg.items()}
    return out, table, temps


def combine_tolerance(spec, n: int, n_joint: int) -> float:
    """sigmas standard errors of the ratio of the joint population's 3-sigma figure to the
    combined one: each a sample sigma, relative standard error 1/sqrt(2(n-1)) (the combined sd
    of two populations of n has at most that of one), independent, so they add in quadrature.
    With n_joint = n it is sqrt(2)/sqrt(2(n-1)) per standard error."""
    return float(spec.checks["combine"]["sigmas"] * np.hypot(yieldstats.rel_sampling_error_sd(n),
                                                             yieldstats.rel_sampling_error_sd(n_joint)))


def combine_check(spec, mc: dict) -> dict:
    """The combination of global and local against the joint population, per error row."""
    rows = {}
    for key in ERROR_ROWS:
        e = mc["readings"][mc["reading"]][key]
        n = mc["samples"]
        n_joint = (mc.get("populations", {}).get("joint") or {}).get("count", n)
        tol = combine_tolerance(spec, n, n_joint)
        ratio = e["joint"]["figure"] / e["combined"]["figure"]
        rows[key] = {"combined": e["combined"]["figure"], "joint": e["joint"]["figure"], "ratio": float(ratio),
                     "tolerance": float(tol), "pass": within(ratio - 1, tol)}
    return rows


def measure(kit, spec, run_root: Path, mc_samples: int, corners, probe_internal=True,
            view="schematic", tables: Path | None = None, sweeps: Path | None = None) -> dict:
    c = spec.conditions
    out = {"corners": {}, "figures": {}, "curves": {}, "worst_at": {}}
    ctab, stab = [], []
    for cn in corners:
        per, curve, table, runs = measure_corner(kit, spec, run_root, cn, view)
        out["corners"][cn] = per
        out["curves"][cn] = curve
        ctab.append(table)
        stab.append(runs)
    fig = out["figures"]
    for row in spec.rows:
        cn, value = measures.worst_corner(row, out["corners"])
        if cn is not None:
            fig[row.id] = value
            out["worst_at"][row.id] = {"corner": cn, **out["corners"][cn]["at"][row.id]}
    chk = spec.checks["vr1"]
    if chk["corner"] in out["corners"]:
        v = out["corners"][chk["corner"]]["vr1"]
        lo, hi = chk["range"]
        out["vr1_check"] = {"vr1": v, "range": [lo, hi], "pass": bool(lo <= v <= hi)}
    if probe_internal:
        out["nslope"] = nslope_check(spec, run_root, [x for x in spec.checks["nslope"]["corners"] if x in corners],
                                     sweeps=sweeps)
        out["vh_witness"] = vh_witness(spec, run_root, out["curves"])
    mtab = None
    if mc_samples:
        tt_cn = "tt" if "tt" in out["corners"] else corners[0]
        tt = {"vi": np.array(out["curves"][tt_cn]["vi"]), "vh": np.array(out["curves"][tt_cn]["vh"])}
        mc, mtab, temps = measure_mc(spec, run_root, mc_samples, tt, view, joint=probe_internal)
        out["mc"] = mc
        g = mc["readings"][c["reading"]]
        for key in ERROR_ROWS:
            fig[key] = g[key]["combined"]["figure"]
            out["worst_at"][key] = {"population": "global + local",
                                    "temp": float(temps[g[key]["combined"]["worst_at"]]), "vdd": c["vdd"]}
        # the margin row holds at every sample too: the worst of the corners' and the samples'
        worst_pop = min(mc["margin"], key=lambda p: mc["margin"][p]["min"])
        mc_min = mc["margin"][worst_pop]["min"]
        fig["margin"] = measures.worst(spec.row("margin"), [fig["margin"], mc_min])
        if fig["margin"] is mc_min:
            out["worst_at"]["margin"] = {"population": worst_pop,
                                         "sample": mc["margin"][worst_pop]["min_sample"], "vdd": c["vdd"]}
        if probe_internal:
            out["combine_check"] = combine_check(spec, mc)
    ctab, stab = pd.concat(ctab, ignore_index=True), pd.concat(stab, ignore_index=True)
    # after every figure is in: each witness record holds the figure it is held against
    counts = population_counts(spec, mc_samples, probe_internal) if mc_samples else {}
    out["witnesses"] = WITNESSES.measure(spec, run_root, corners, out, ctab, stab, mtab, counts)
    if tables is not None:
        write_tables(tables, view, ctab, stab, mtab)
    return out


def layout_witnesses(spec, gds: Path, area: float) -> dict:
    """The layout area's witnesses: {name: record} of the GDS read again by a reader of its own
    (avocet.layout.gdsread, not KLayout) and of the hand estimate from the floorplan, against
    `area`, the figure KLayout gave (avocet.steps.area_mm2)."""
    return WITNESSES.layout(spec, Path(gds), area)


def write_tables(folder: Path, view: str, corners: pd.DataFrame, startup: pd.DataFrame, mc):
    """Tidy tables beside results.json, CSV, not committed: corners and mc one row per run and
    temperature, startup one row per start-up run (its settling times and DC targets)."""
    for name, df in (("corners", corners), ("startup", startup), ("mc", mc)):
        if df is not None:
            write_text(Path(folder) / f"{name}_{view}.csv", df.to_csv(index=False, float_format="%.9g"))


def nslope_check(spec, run_root, corners, sweeps: Path | None = None) -> dict:
    """n from the pair device's sweeps (under sweeps, default run_root) against V_R1 of run_root's DC runs."""
    chk = spec.checks["nslope"]
    t = chk["temp"]
    rows = {}
    for cn in corners:
        temps, dc = _dc(run_root, f"dc_{cn}_{spec.conditions['vdd']:.2f}V")
        vsg_op = float(np.interp(t, temps, dc["vsg"]))
        vr1_sim = float(np.interp(t, temps, dc["vr1"]))
        sw = read_raw(Path(sweeps or run_root) / f"nslope_{cn}" / "nslope.raw")
        i_op = nslope.operating_current(sw["vsg"], sw["id"], vsg_op)
        n = nslope.slope_factor(sw["vsg"], sw["id"], i_op / 2, t)
        pred = nslope.predicted_vr1(n, t, chk["ratio"])
        rows[cn] = {"n": n, "i_op": i_op, "vr1_pred": pred, "vr1_sim": vr1_sim,
                    "ratio": pred / vr1_sim if vr1_sim else float("inf"),
                    "pass": bool(vr1_sim) and bool(abs(pred / vr1_sim - 1) <= chk["tolerance"])}
    return rows


def vh_witness(spec, run_root, curves: dict) -> dict:
    """VDACS_H predicted by the designed diode alone at the mirrored current, per corner and
    temperature, against the simulated VDACS_H at nominal supply (curves: measure's)."""
    chk = spec.checks["vh_witness"]
    rows = {}
    for cn, cur in curves.items():
        for t in chk["temps"]:
            d = Path(run_root) / f"vhwit_{cn}_{t}C"
            i_mirror = float(read_raw(d / "witness_op.raw")["ir2"][0])
            sw = read_raw(d / "witness_dc.raw")
            pred = float(np.interp(i_mirror, sw["i(i-sweep)"], sw["v(g)"]))
            sim = float(np.interp(t, cur["temp"], cur["vh"]))
            rows[f"{cn}@{t}C"] = {"corner": cn, "temp": t, "i_mirror": i_mirror, "vh_pred": pred, "vh_sim": sim,
                                  "diff": sim - pred, "pass": within(sim - pred, chk["tolerance"])}
    return rows


def within(diff: float, tol: float) -> bool:
    """A witness agrees when |diff| <= tol; NaN never agrees."""
    return bool(abs(diff) <= tol)


def simulate(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True,
             view="schematic", tables: Path | None = None, sweeps: Path | None = None) -> dict:
    """sweeps: a run folder whose n-slope sweeps of the pair device this run reads instead of its own."""
    jobs = plan(kit, spec, dut, run_root, mc_samples, corners, probe_internal, sweeps)
    ngspice.run_many(kit, jobs, label=spec.block)
    if probe_internal:
        ngspice.run_many(kit, plan_witness(kit, spec, dut, run_root, corners), label=f"{spec.block} witness")
    return measure(kit, spec, run_root, mc_samples, corners, probe_internal, view=view, tables=tables, sweeps=sweeps)


def _f(v, fmt=".3f"):
    return "-" if v is None else format(v, fmt)


def report_lines(spec, res: dict) -> list[str]:
    """What CI prints for this block beyond the spec rows: corners, witnesses, Monte Carlo, yield."""
    out = []
    for view in ("schematic", "extracted"):
        r = res.get(view) or {}
        for cn, c in r.get("corners", {}).items():
            out.append(f"{view:10s} {cn:7s}: I_DD {c['idd'] * 1e6:.3f} uA, V_R1 {c['vr1'] * 1e3:.2f} mV, "
                       f"V_I {c['vi'] * 1e3:.2f} mV, VDACS_H {c['vh'] * 1e3:.2f} mV (27 C), "
                       f"X {c['x_tmax']:.3f} at {spec.conditions['temp_range'][1]} C, "
                       f"margin {c['margin'] * 1e3:.1f} mV, supply shift {c['supply_shift']:.3f} C, "
                       f"start-up {c['startup'] * 1e6:.2f} us")
    sch = res.get("schematic") or {}
    for k, w in (sch.get("vh_witness") or {}).items():
        out.append(f"VDACS_H witness {k}: diode alone at {w['i_mirror'] * 1e9:.1f} nA -> {w['vh_pred'] * 1e3:.2f} mV "
                   f"vs simulated {w['vh_sim'] * 1e3:.2f} mV ({w['diff'] * 1e3:+.3f} mV, "
                   f"{'pass' if w['pass'] else 'FAIL'})")
    for cn, c in (sch.get("nslope") or {}).items():
        out.append(f"n check {cn}: n {c['n']:.4f} -> n*kT/q*ln4 {c['vr1_pred'] * 1e3:.3f} mV vs V_R1 "
                   f"{c['vr1_sim'] * 1e3:.3f} mV ({'pass' if c['pass'] else 'FAIL'})")
    for view in ("schematic", "extracted"):
        mc = (res.get(view) or {}).get("mc")
        if not mc:
            continue
        pops = ", ".join(f"{p} seeds {v['seed0']}..{v['seed0'] + v.get('count', mc['samples']) - 1}"
                         for p, v in mc["populations"].items())
        out.append(f"Monte Carlo {view}: {mc['samples']} samples each in global and local ({pops}); rows gated "
                   f"on reading {mc['reading']} (combined global + local)")
        for reading, rr in mc["readings"].items():
            for key, e in rr.items():
                out.append(f"  {view} {key} on {reading:2s}: global {_f(e['global']['figure'])}, local "
                           f"{_f(e['local']['figure'])}, combined {_f(e['combined']['figure'])} C"
                           + (f", joint {_f(e['joint']['figure'])}" if "joint" in e else "")
                           + f" (TT master: combined {_f(e['combined_tt_master']['figure'])})"
                           + ("  <- gates" if reading == mc["reading"] else ""))
        g = mc["readings"][mc["reading"]]
        for key in ERROR_ROWS:
            cmb = g[key]["combined"]
            y = " ".join(f"{p} {e['passes']}/{e['n']} = {e['yield']:.3f} (95 % LCB {e['yield_lcb']:.3f})"
                         for p, e in g[key].items() if "yield" in e)
            out.append(f"  yield {view} {key} (limit {spec.row(key).limit} C): 3-sigma {cmb['figure']:.3f} C, "
                       f"95 % UCB {cmb['figure_ucb']:.3f} C, Cpk {cmb['cpk']:.2f}; {y}")
        for p, m in mc["margin"].items():
            out.append(f"  yield {view} margin {p}: min {m['min'] * 1e3:.1f} mV, mean-3sigma {m['figure'] * 1e3:.1f} mV "
                       f"(95 % LCB {m['figure_ucb'] * 1e3:.1f} mV), Cpk {m['cpk']:.2f}, "
                       f"{m['passes']}/{m['n']} (95 % LCB {m['yield_lcb']:.3f})")
    for key, c in (sch.get("combine_check") or {}).items():
        out.append(f"combination witness {key}: combined {c['combined']:.3f} C vs joint {c['joint']:.3f} C, ratio "
                   f"{c['ratio']:.3f} within 1 +- {c['tolerance']:.3f} ({'pass' if c['pass'] else 'FAIL'})")
    return out


def _table(folder: Path, name: str) -> pd.DataFrame:
    path = Path(folder) / name
    if not path.is_file():
        raise AvocetError("sign-off table missing: run the sign-off first (datasheet left as it was)", path)
    return pd.read_csv(path)


def datasheet_section(spec, kit, results: dict, tables: Path | None, out_dir: Path) -> str:
    """This block's part of the datasheet: the reading, yield, corners, witnesses and plots. The
    plots are drawn from the sign-off's tables (`tables`); with none, only their names go in the
    text (a check of the text renders it so: no figure printed comes from a table)."""
    from avocet import plots
    c = spec.conditions
    sch = results.get("schematic") or {}
    name = spec.block
    png = {k: f"{name}_{k}.png" for k in ("error", "hist", "vt", "startup")}
    if tables is not None:
        mc_t = _table(tables, "mc_schematic.csv")
        bands = {k: pd.DataFrame(v) for k, v in sch["mc"]["bands"].items()}
        limits = {k: spec.row(k).limit for k in ERROR_ROWS}
        plots.error_over_temperature(mc_t, bands, limits, out_dir / png["error"])
        plots.histograms(mc_t, c["temp_nom"], out_dir / png["hist"], reading=c["reading"])
        plots.over_temperature(_table(tables, "corners_schematic.csv"), c["vdd"], out_dir / png["vt"])
        plots.startup(_table(tables, "startup_schematic.csv"), spec.row("startup").limit,
                      out_dir / png["startup"], corners=list(sch.get("corners") or {}))
    reading_rows, yields, corners = [], [], []
    for view in ("schematic", "extracted"):
        r = results.get(view) or {}
        for cn, cc in r.get("corners", {}).items():
            cs = kit.corner(cn)
            corners.append(dict(name=cn, view=view, sets=f"{cs.mos} / {cs.res} / {cs.cap}", **cc))
        mc = r.get("mc")
        if not mc:
            continue
        for reading, rr in mc["readings"].items():
            for key, e in rr.items():
                reading_rows.append(dict(view=view, key=key, reading=reading, gates=reading == mc["reading"],
                                         g=_f(e["global"]["figure"]), l=_f(e["local"]["figure"]),
                                         c=_f(e["combined"]["figure"]),
                                         j=_f(e["joint"]["figure"]) if "joint" in e else "-",
                                         tt=_f(e["combined_tt_master"]["figure"])))
        g = mc["readings"][mc["reading"]]
        for key in ERROR_ROWS:
            cmb = g[key]["combined"]
            yields.append(dict(view=view, row=key, population="combined", n=f"{mc['samples']} + {mc['samples']}",
                               fig=_f(cmb["figure"]), ucb=_f(cmb["figure_ucb"]), cpk=_f(cmb["cpk"], ".2f"),
                               yld="-", lcb="-"))
            for pop, e in g[key].items():
                if "yield" in e:
                    yields.append(dict(view=view, row=key, population=pop, n=e["n"], fig=_f(e["figure"]),
                                       ucb=_f(e["figure_ucb"]), cpk=_f(e["cpk"], ".2f"), yld=f"{e['passes']}/{e['n']}",
                                       lcb=_f(e["yield_lcb"])))
        for pop, m in mc["margin"].items():
            yields.append(dict(view=view, row="margin (mV)", population=pop, n=m["n"], fig=_f(m["figure"] * 1e3, ".1f"),
                               ucb=_f(m["figure_ucb"] * 1e3, ".1f"), cpk=_f(m["cpk"], ".2f"),
                               yld=f"{m['passes']}/{m['n']}", lcb=_f(m["yield_lcb"])))
    import jinja2
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined)
    return env.get_template("datasheet_section.md.j2").render(
        reading=c["reading"], a=c["reading_a"], reading_rows=reading_rows, yields=yields, corners=corners,
        combine=sch.get("combine_check"), sigmas=spec.checks["combine"]["sigmas"],
        samples=(sch.get("mc") or {}).get("samples"),
        joint_n=((sch.get("mc") or {}).get("populations", {}).get("joint") or {}).get("count"), png=png, temp_nom=c["temp_nom"], vdd=c["vdd"],
        tmax=c["temp_range"][1], witness=sch.get("vh_witness"), wit=spec.checks["vh_witness"],
        nslope=sch.get("nslope"), ns=spec.checks["nslope"])


# ---------------------------------------------------------------- planted faults

def run_faults(kit, spec, netlist: Path, duts: dict, run_root: Path, signoff_runs: Path | None = None) -> dict:
    """Each planted netlist (duts: {fault: netlist}, avocet.planted) at the CI corners: a fault that
    breaks the core (the specification's: the pair ratio set to 1:1, so V_R1 = n kT/q ln 1 collapses)
    must fail both the V_R1 range check and the n check at every CI corner. The pair device swept
    alone (the n-slope bench) is read from the sign-off's runs (signoff_runs) when they ran there and
    the fault leaves that device as drawn in `netlist`, else run here."""
    run_root = Path(run_root).resolve()
    corners = spec.conditions["corners"]
    chk = spec.checks["nslope"]
    ns = [x for x in chk["corners"] if x in corners]
    have = signoff_runs is not None and all((Path(signoff_runs) / f"nslope_{cn}" / "nslope.raw").is_file() for cn in ns)
    out = {}
    for f, dut in duts.items():
        dut = Path(dut).resolve()
        same = have and device_geometry(dut, chk["device"]) == device_geometry(netlist, chk["device"])
        r = simulate(kit, spec, dut, run_root / f, 0, corners, sweeps=Path(signoff_runs).resolve() if same else None)
        out[f] = {"check": "V_R1 range + n check",
                  "caught": not r["vr1_check"]["pass"] and not any(v["pass"] for v in r["nslope"].values()),
                  "detail": f"V_R1 {r['vr1_check']['vr1'] * 1e3:.2f} mV; n check "
                            + ", ".join(f"{k} ratio {v['ratio']:.2f}" for k, v in r["nslope"].items()),
                  "vr1_check": r["vr1_check"], "nslope": r["nslope"]}
    return out
