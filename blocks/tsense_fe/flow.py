"""tsense_fe benches and measures: corners, supply, start-up, Monte Carlo and the n check.

Every condition (corners, supplies, temperatures, calibration points, seeds)
comes from spec.yaml; this module only turns them into runs and figures.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from avocet import bench, calibration, measures, ngspice, nslope
from avocet.errors import AvocetError
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
# The spec conditions these benches and measures read; the spec may hold no other.
CONDITIONS = ("vdd", "vdd_range", "temp_nom", "temp_range", "temp_step", "startup_temps", "startup_ramp",
              "startup_settle", "cal_two_point", "cal_one_point", "master_order", "mc_seed")


def _deck(kit, template, run_dir, corner, **ctx):
    return bench.render(BENCHES / template, Path(run_dir) / template.replace(".j2", ""),
                        models=bench.model_lines(kit, corner), corner=corner, **ctx)


def device_geometry(netlist: Path, device: str) -> str:
    """`w=.. l=.. ng=..` of one device, read from the schematic netlist itself."""
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() in (f"X{device}".upper(), f"M{device}".upper()):
            return " ".join(t for t in tok if re.match(r"(w|l|ng|m)=", t))
    raise AvocetError(f"device {device} not in netlist", netlist)


def plan(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True):
    """All ngspice jobs for one netlist: each job in its own run folder."""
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
            ramp = c["startup_ramp"]
            d = _deck(kit, "startup.spice.j2", run_root / name, corner, dut=dut, vdd=c["vdd"], temp=t,
                      ramp=ramp, tstop=3 * spec.row("startup").limit, tstep=20e-9)
            jobs.append(ngspice.Job(name, d, ["startup.raw"]))
    if probe_internal:
        chk = spec.checks["nslope"]
        geom = device_geometry(dut, chk["device"])
        for cn in [x for x in chk["corners"] if x in corners]:
            name = f"nslope_{cn}"
            d = _deck(kit, "nslope.spice.j2", run_root / name, kit.corner(cn), vdd=c["vdd"],
                      temp=chk["temp"], geometry=geom)
            jobs.append(ngspice.Job(name, d, ["nslope.raw"]))
    for k in range(mc_samples):
        name = f"mc_{k:04d}"
        d = _deck(kit, "dc_temp.spice.j2", run_root / name, kit.mc_corner, dut=dut, vdd=c["vdd"],
                  tmin=t0, tmax=t1, tstep=c["temp_step"], probe_internal=False, seed=c["mc_seed"] + k)
        jobs.append(ngspice.Job(name, d, ["dc_temp.raw"]))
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


def measure(kit, spec, run_root: Path, mc_samples: int, corners, probe_internal=True) -> dict:
    c = spec.conditions
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    tn = c["temp_nom"]
    out = {"corners": {}, "figures": {}, "curves": {}}
    for cn in corners:
        per = {}
        curves = {v: _dc(run_root, f"dc_{cn}_{v:.2f}V")[1] for v in vdds}
        nom = curves[c["vdd"]]
        temps = nom["temp-sweep"]
        per["idd"] = float(np.interp(tn, temps, nom["idd"]))
        per["vr1"] = float(np.interp(tn, temps, nom["vr1"]))
        per["vi"] = float(np.interp(tn, temps, nom["v(vi)"]))
        per["vi_tmin"], per["vi_tmax"] = float(nom["v(vi)"][0]), float(nom["v(vi)"][-1])
        master = calibration.master_curve(temps, nom["v(vi)"], c["master_order"])
        per["supply_shift"] = calibration.supply_shift({v: curves[v]["v(vi)"] for v in vdds}, master)
        st = []
        for t in c["startup_temps"]:
            r = read_raw(Path(run_root) / f"startup_{cn}_{t}C" / "startup.raw")
            v_dc = float(np.interp(t, temps, nom["v(vi)"]))
            st.append(startup_time(r["time"], r["v(vi)"], v_dc, c["startup_settle"]))
        per["startup"] = max(st)
        out["corners"][cn] = per
        out["curves"][cn] = {"temp": temps.tolist(), "vr1": nom["vr1"].tolist(), "vi": nom["v(vi)"].tolist()}
    fig = out["figures"]
    fig.update(measures.over_corners(spec, out["corners"]))
    chk = spec.checks["vr1"]
    if chk["corner"] in out["corners"]:
        v = out["corners"][chk["corner"]]["vr1"]
        lo, hi = chk["range"]
        out["vr1_check"] = {"vr1": v, "range": [lo, hi], "pass": bool(lo <= v <= hi)}
    if probe_internal:
        out["nslope"] = nslope_check(spec, run_root, [x for x in spec.checks["nslope"]["corners"] if x in corners])
    if mc_samples:
        temps, typ = _dc(run_root, f"dc_tt_{c['vdd']:.2f}V")
        master = calibration.master_curve(temps, typ["v(vi)"], c["master_order"])
        parts = np.array([_dc(run_root, f"mc_{k:04d}")[1]["v(vi)"] for k in range(mc_samples)])
        two = np.array([calibration.two_point(temps, p, typ["v(vi)"], master, c["cal_two_point"]) for p in parts])
        one = np.array([calibration.one_point(temps, p, typ["v(vi)"], master, c["cal_one_point"]) for p in parts])
        fig["err_2pt"], mu2, sd2 = calibration.three_sigma_error(temps, two)
        fig["err_1pt"], mu1, sd1 = calibration.three_sigma_error(temps, one)
        out["mc"] = {"samples": mc_samples, "seed0": c["mc_seed"],
                     "vi_27_mean": float(np.mean([np.interp(tn, temps, p) for p in parts])),
                     "vi_27_sd": float(np.std([np.interp(tn, temps, p) for p in parts], ddof=1))}
    return out


def nslope_check(spec, run_root, corners) -> dict:
    chk = spec.checks["nslope"]
    t = chk["temp"]
    rows = {}
    for cn in corners:
        temps, dc = _dc(run_root, f"dc_{cn}_{spec.conditions['vdd']:.2f}V")
        vsg_op = float(np.interp(t, temps, dc["vsg"]))
        vr1_sim = float(np.interp(t, temps, dc["vr1"]))
        sw = read_raw(Path(run_root) / f"nslope_{cn}" / "nslope.raw")
        i_op = nslope.operating_current(sw["vsg"], sw["id"], vsg_op)
        n = nslope.slope_factor(sw["vsg"], sw["id"], i_op / 2, t)
        pred = nslope.predicted_vr1(n, t, chk["ratio"])
        rows[cn] = {"n": n, "i_op": i_op, "vr1_pred": pred, "vr1_sim": vr1_sim,
                    "ratio": pred / vr1_sim if vr1_sim else float("inf"),
                    "pass": bool(vr1_sim) and bool(abs(pred / vr1_sim - 1) <= chk["tolerance"])}
    return rows


def simulate(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True) -> dict:
    jobs = plan(kit, spec, dut, run_root, mc_samples, corners, probe_internal)
    ngspice.run_many(kit, jobs, label=spec.block)
    return measure(kit, spec, run_root, mc_samples, corners, probe_internal)
