"""tsense benches and measures: the sensor's digital reading over dies, temperature and supply.

A die is one seed of the joint Monte Carlo set. Its die deck (benches/die.spice.j2) measures, on
the sensor's own netlist, everything the bit-true model needs: V_I, VDACS_H, VCM, VTH and the OTA's
offset over temperature, the capacitor groups, the OTA's gain and the comparator's offset. The model
(avocet.dsm_model, through avocet.sensor) turns them into the count at dsm1's design N; the count is
the reading, calibrated as the product would. Transistor-level chain runs of three dies at three
temperatures (benches/chain.spice.j2, the same circuit lines, so the same seed draws the same die)
witness the model fed those dies' parameters.

The modulator's timing, step ladder and model tolerances are dsm1's (its spec and flow): the sensor
is a sign-off over the two blocks, not a copy of them.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd

from avocet import bench, dsm_model, ngspice, project, sensor
from avocet.errors import AvocetError
from avocet.project import load_module, write_text
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
CONDITIONS = ("vdd", "vdd_range", "temp_nom", "temp_range", "temp_step", "cal_two_point", "cal_one_point",
              "master_order", "mc_seed", "fe_seed_global", "fe_seed_local", "reading")
ERROR_ROWS = ("err_2pt", "err_1pt")
# the witnesses of the reading's figures: the stored counts taken again by numpy alone
WITNESSES = load_module(HERE / "witnesses.py", "tsense_witnesses")
DIE_OUTPUTS = ["die.op", "die_cmp.raw", "die_dc.raw"]
# what die.op must hold, each once: the capacitor groups (F) and the OTA's open-loop gain (V/V)
DIE_OP_KEYS = ("c1", "c4", "cint", "gain")
# the modulator's capacitor groups by the nodes each joins inside dsm1 (its schematic's nets)
CAP_GROUPS = {("t", "b1"): "c1", ("t", "b4"): "c4", ("x", "vo"): "cint"}
# the die deck's follower: output and inverting input joined by the reset switch (no DC current):
# they differ by the solver's tolerance only (well under a microvolt seen)
FOLLOWER_GAP = 1.0e-5


# ---------------------------------------------------------------- the blocks it signs off over

def dsm1():
    """(dsm1's spec, dsm1's flow module): the modulator's timing, step ladder, design N, model checks."""
    b = project.block("dsm1")
    return b.spec, b.module("flow")


def front_end():
    b = project.block("tsense_fe")
    return b, b.module("flow")


def cap_groups(netlist: Path) -> dict:
    """{group: [instance, ...]} of the modulator's capacitors in the sensor's netlist (the cap_cmim
    instances of the dsm1 subcircuit, grouped by the two nets each joins). A group with no
    capacitor is an error naming the netlist: the die deck would read a capacitance of 0."""
    out = {g: [] for g in CAP_GROUPS.values()}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == "dsm1"
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][:1].upper() == "X" and "cap_cmim" in (t.lower() for t in tok):
            nets = tuple(t.lower() for t in tok[1:3])
            g = CAP_GROUPS.get(nets) or CAP_GROUPS.get(nets[::-1])
            if g:
                out[g].append(tok[0].lower())
    empty = [g for g, v in out.items() if not v]
    if empty:
        raise AvocetError(f"the dsm1 subcircuit has no cap_cmim for {', '.join(empty)} "
                          f"(nets {', '.join('/'.join(k) for k, v in CAP_GROUPS.items() if v in empty)})", netlist)
    return out


# ---------------------------------------------------------------- decks

def _vdds(c) -> list:
    return [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]


def die_job(kit, spec, dut: Path, run_dir: Path, name: str, corner, vdd: float, seed: int | None = None,
            what: str = "") -> ngspice.Job:
    c, chk = spec.conditions, spec.checks["die"]
    t0, t1 = c["temp_range"]
    ctx = dict(dut=dut, vdd=vdd, temp_nom=c["temp_nom"], caps=cap_groups(dut), cmp_span=chk["cmp_span"],
               cmp_step=chk["cmp_step"], gain_freq=chk["gain_freq"], tmin=t0, tmax=t1, tstep=c["temp_step"],
               what=what or name)
    if seed is not None:
        ctx["seed"] = seed
    d = bench.render(BENCHES / "die.spice.j2", Path(run_dir) / "die.spice",
                     models=bench.model_lines(kit, corner, Path(run_dir)), corner=corner, **ctx)
    return ngspice.Job(name, d, list(DIE_OUTPUTS))


def chain_job(kit, spec, dut: Path, run_dir: Path, name: str, corner, temp: float, seed: int | None = None,
              what: str = "") -> ngspice.Job:
    """A transistor-level conversion of dsm1's n_short cycles, the front-end driving the modulator,
    with dsm1's clock, reset timing and step ladder (a fallback deck a setting)."""
    mspec, mflow = dsm1()
    mc = mspec.conditions
    tm = mflow.timing(mspec, mc["n_short"])
    settle = mc["chain_settle"]
    decks = []
    for k, (opts, frac) in enumerate(mflow.STEP_LADDER):
        ctx = dict(dut=dut, vdd=spec.conditions["vdd"], temp=temp, n=mc["n_short"], what=what or name,
                   clock=mflow.clock_points(tm["per"], tm["edge"], spec.conditions["vdd"]), edge=tm["edge"],
                   t_rel=tm["t_rel"] + settle, tstop=tm["tstop"] + settle, tstep=tm["tstep"],
                   step_options=opts, tmax=frac * tm["per"])
        if seed is not None:
            ctx["seed"] = seed
        decks.append(bench.render(BENCHES / "chain.spice.j2", Path(run_dir) / f"chain{'_retry%d' % k if k else ''}.spice",
                                  models=bench.model_lines(kit, corner, Path(run_dir)), corner=corner, **ctx))
    return ngspice.Job(name, decks[0], ["op.raw", "chain.raw"], fallbacks=decks[1:])


def die_seed(spec, k: int) -> int:
    return spec.conditions["mc_seed"] + k


def witness_dies(spec, mc_samples: int) -> list:
    return [k for k in spec.checks["witness"]["dies"] if k < mc_samples]


def fe_populations(spec, mc_samples: int):
    """(population, corner set, k, seed) of the front-end-alone sweeps that split its share."""
    c = spec.conditions
    for pop, cset, key in (("global", "mc_global", "fe_seed_global"), ("local", "mc", "fe_seed_local")):
        for k in range(mc_samples):
            yield pop, cset, k, c[key] + k


def plan(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, fe_netlist: Path | None = None):
    c = spec.conditions
    run_root = Path(run_root)
    jobs = []
    for cn in corners:
        for v in _vdds(c):
            name = f"die_{cn}_{v:.2f}V"
            jobs.append(die_job(kit, spec, dut, run_root / name, name, kit.corner(cn), v,
                                what=f"the part at corner {cn}"))
    joint = kit.corner("mc_joint")
    for k in range(mc_samples):
        name = f"die_mc_{k:04d}"
        jobs.append(die_job(kit, spec, dut, run_root / name, name, joint, c["vdd"], seed=die_seed(spec, k),
                            what=f"die {k}"))
    if mc_samples and fe_netlist is not None:
        _, fflow = front_end()
        t0, t1 = c["temp_range"]
        for pop, cset, k, seed in fe_populations(spec, mc_samples):
            name = f"fe_{pop}_{k:04d}"
            d = fflow._deck(kit, "dc_temp.spice.j2", run_root / name, kit.corner(cset), dut=fe_netlist, vdd=c["vdd"],
                            tmin=t0, tmax=t1, tstep=c["temp_step"], probe_internal=False, seed=seed)
            jobs.append(ngspice.Job(name, d, ["dc_temp.raw"]))
    for k in witness_dies(spec, mc_samples):
        for t in spec.checks["witness"]["temps"]:
            name = f"chain_d{k:04d}_{t}C"
            jobs.append(chain_job(kit, spec, dut, run_root / name, name, joint, t, seed=die_seed(spec, k),
                                  what=f"die {k}"))
    # a chain run takes a minute of a core, a die deck seconds: the chains start first
    return sorted(jobs, key=lambda j: not j.name.startswith("chain_"))


# ---------------------------------------------------------------- readers

def read_op(path: Path) -> dict:
    """die.op: one `name value` a line, every name of DIE_OP_KEYS once, each a finite number > 0."""
    path = Path(path)
    if not path.is_file():
        raise AvocetError("die deck wrote no die.op", path)
    out = {}
    for i, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok:
            continue
        if len(tok) != 2 or tok[0] not in DIE_OP_KEYS:
            raise AvocetError(f"unreadable line {line.strip()!r} (want one of {', '.join(DIE_OP_KEYS)} and a number)",
                              path, i)
        if tok[0] in out:
            raise AvocetError(f"'{tok[0]}' given twice", path, i)
        try:
            v = float(tok[1])
        except ValueError:
            raise AvocetError(f"'{tok[0]}' is not a number: {tok[1]!r}", path, i) from None
        if not (math.isfinite(v) and v > 0):
            raise AvocetError(f"'{tok[0]}' must be a finite number > 0, not {tok[1]}", path, i)
        out[tok[0]] = v
    missing = [k for k in DIE_OP_KEYS if k not in out]
    if missing:
        raise AvocetError(f"die.op lacks {', '.join(missing)}", path)
    return out


def comparator_offset(path: Path, vdd: float) -> float:
    """The forced state's distance from VTH where the comparator's static stages cross mid-rail
    (their output falls as the state rises): the offset the model's decision takes."""
    r = read_raw(path)
    c, vd = np.real(r["v(x0.xmod.xcmp.c)"]), np.real(r["v(vd)"])
    hi = c > vdd / 2
    if not hi[0] or hi[-1] or np.count_nonzero(hi[1:] != hi[:-1]) != 1:
        raise AvocetError(f"the comparator's output does not fall through {vdd / 2:g} V exactly once within the "
                          f"sweep {vd[0]:+.3f}..{vd[-1]:+.3f} V", path)
    k = int(np.nonzero(~hi)[0][0])
    return float(np.interp(vdd / 2, [c[k], c[k - 1]], [vd[k], vd[k - 1]]))


def read_die(run_dir: Path, vdd: float) -> dict:
    """One die's parameters from its die deck: arrays over the sweep's temperatures, scalars once."""
    run_dir = Path(run_dir)
    op = read_op(run_dir / "die.op")
    r = read_raw(run_dir / "die_dc.raw")
    vcm = np.real(r["v(x0.xmod.vcm)"])
    # the follower's loop is closed in DC (the reset switch and the inductor): an output apart from
    # its inverting input is no DC solution (a solver's fall-back to a transient operating point)
    gap = np.abs(np.real(r["v(x0.xmod.vo)"]) - np.real(r["v(x0.xmod.x)"]))
    if gap.max() > FOLLOWER_GAP:
        t = float(np.real(r["temp-sweep"])[int(gap.argmax())])
        raise AvocetError(f"the OTA follower's output is {gap.max() * 1e3:.3f} mV from its input at {t:g} C: "
                          f"not a DC solution (see die.log)", run_dir / "die_dc.raw")
    return {"temps": np.real(r["temp-sweep"]), "vi": np.real(r["v(x0.vi)"]), "vh": np.real(r["v(x0.vh)"]),
            "vcm": vcm, "vth": np.real(r["v(x0.xmod.vth)"]), "vos": np.real(r["v(x0.xmod.vo)"]) - vcm,
            "c1": op["c1"], "c4": op["c4"], "cint": op["cint"], "gain": op["gain"],
            "vos_cmp": comparator_offset(run_dir / "die_cmp.raw", vdd)}


def dies_of(run_root: Path, names, vdd: float) -> sensor.Dies:
    ds = [read_die(Path(run_root) / n, vdd) for n in names]
    temps = ds[0]["temps"]
    for n, d in zip(names, ds):
        if d["temps"].shape != temps.shape or not np.allclose(d["temps"], temps):
            raise AvocetError("die deck swept other temperatures than the first one", Path(run_root) / n / "die_dc.raw")
    return sensor.stack(temps, ds)


def read_chain(run_dir: Path, n: int) -> dict:
    """A chain run's decisions and states (dsm1's reading of the same waveforms: the decision in
    each phase 2, the state at the end of the phase 1 before it) and its operating point."""
    mspec, mflow = dsm1()
    mc = mspec.conditions
    tm = mflow.timing(mspec, n)
    per = tm["per"]
    op = read_raw(Path(run_dir) / "op.raw")
    r = read_raw(Path(run_dir) / "chain.raw")
    t = r["time"]
    starts = mc["chain_settle"] + (tm["first"] + np.arange(n)) * per
    bits = (np.interp(starts + 0.45 * per, t, r["v(bs)"]) > mc["vdd"] / 2).astype(int)
    vout = np.interp(np.concatenate([starts - 0.05 * per, [starts[-1] + 0.95 * per]]), t, r["v(x0.xmod.vo)"])
    return {"bits": bits, "vout": vout, "vi_op": float(np.real(op["v(x0.vi)"][0])),
            "vh_op": float(np.real(op["v(x0.vh)"][0]))}


def at_temp(d: sensor.Dies, k: int, temp: float) -> dict:
    """Die k's parameters at one temperature, interpolated linearly between the sweep's points
    (a temperature outside the sweep is an error)."""
    if not d.temps[0] <= temp <= d.temps[-1]:
        raise AvocetError(f"{temp} C is outside the die decks' sweep {d.temps[0]:g}..{d.temps[-1]:g} C")
    return {**{f: float(np.interp(temp, d.temps, getattr(d, f)[k])) for f in sensor.PER_TEMP},
            **{f: float(getattr(d, f)[k, 0]) for f in sensor.PER_DIE}}


def params_of(p: dict) -> dsm_model.Params:
    return dsm_model.Params(c1=p["c1"], c4=p["c4"], cint=p["cint"], vcm=p["vcm"], vth=p["vth"], gain=p["gain"],
                            vos_ota=p["vos"], vos_cmp=p["vos_cmp"])


def fine_count(tr: dict, p: dict) -> float:
    """A run's count with the residue its state carries added back (dsm_model.run_batch's fine)."""
    span = p["c1"] * p["vi"] + (p["c1"] + p["c4"]) * (p["vh"] - p["vi"])
    return float(tr["bits"].sum() + p["cint"] * (tr["vout"][-1] - tr["vout"][0]) / span)


# ---------------------------------------------------------------- measures

def _read(spec, counts, n: int):
    """The reading the trims act on, from counts of n cycles (spec condition `reading`)."""
    mspec, _ = dsm1()
    return sensor.reading(counts, n, spec.conditions["reading"], mspec.checks["model"]["ratio"])


def _cal(c) -> dict:
    return {k: c[k] for k in ("cal_two_point", "cal_one_point", "master_order")}


def chain_witness(spec, run_root: Path, dies: sensor.Dies, mc_samples: int) -> dict:
    """Each witness die at each temperature: its chain run against the model fed its die deck's
    parameters (dsm1's model check: count, decisions, every step, the first cycles), and the chain's
    operating point against the die deck's (the same die)."""
    mspec, mflow = dsm1()
    n = mspec.conditions["n_short"]
    w = spec.checks["witness"]
    out = {}
    for k in witness_dies(spec, mc_samples):
        for t in w["temps"]:
            name = f"chain_d{k:04d}_{t}C"
            tr = read_chain(Path(run_root) / name, n)
            p = at_temp(dies, k, t)
            chk = mflow.model_check(mspec, tr, p["vi"], p["vh"], params_of(p))
            dv = max(abs(tr["vi_op"] - p["vi"]), abs(tr["vh_op"] - p["vh"]))
            out[name] = {"die": k, "temp": t, **{x: chk[x] for x in ("count", "model", "diff", "first_diff",
                                                                    "bad_decisions", "step_err_max")},
                         "model_pass": chk["pass"], "same_die_dv": dv, "same_die": bool(dv <= w["same_die_v"]),
                         "fine": fine_count(tr, p), "pass": bool(chk["pass"] and dv <= w["same_die_v"])}
    return out


def swing_at(spec, corner: str) -> list:
    """The OTA's linear swing [low, high] at a corner (checks.ota_swing); a corner without one is an
    error naming the spec, never judged against another corner's."""
    sw = spec.checks["ota_swing"].get(corner)
    if not (isinstance(sw, list) and len(sw) == 2 and sw[0] < sw[1]):
        raise AvocetError(f"checks.ota_swing has no [low, high] for corner {corner}", spec.path,
                          spec.line("checks", "ota_swing"))
    return sw


def _supply(spec, run_root: Path, corners, n: int) -> dict:
    """Per corner: the part's reading at each supply, the shift over supplies, the states' margins."""
    c = spec.conditions
    out = {}
    for cn in corners:
        d = dies_of(run_root, [f"die_{cn}_{v:.2f}V" for v in _vdds(c)], c["vdd"])
        b = sensor.convert(d, n)
        vd = dict(zip(_vdds(c), _read(spec, b.counts, n)))
        vf = dict(zip(_vdds(c), _read(spec, b.fine, n)))
        shift = sensor.supply_shift(d.temps, vd, c["vdd"], c["master_order"])
        shift_fine = sensor.supply_shift(d.temps, vf, c["vdd"], c["master_order"])
        # the states at the nominal supply only: the OTA's swing was measured at 1.2 V (VCM and VTH
        # move with the supply, 0.65 and 0.70 V at 1.32 V, so a swing of 1.2 V says nothing there)
        m = sensor.margins(b, swing_at(spec, cn))[_vdds(c).index(c["vdd"])]
        j = int(np.argmin(m))
        out[cn] = {"swing": swing_at(spec, cn), "shift": float(shift.max()), "temp": float(d.temps[int(shift.argmax())]),
                   "shift_fine": float(shift_fine.max()), "margin": float(m.min()),
                   "margin_at": {"vdd": c["vdd"], "temp": float(d.temps[j])},
                   "counts": {f"{v:.2f}": b.counts[k].tolist() for k, v in enumerate(_vdds(c))},
                   "vos_27": {f"{v:.2f}": float(np.interp(c["temp_nom"], d.temps, d.vos[k]))
                              for k, v in enumerate(_vdds(c))}}
    return out


def _overflow(spec, dies: sensor.Dies, n: int, supply: dict) -> dict:
    """Every die's states at every temperature inside the OTA's swing: with each die's own offsets,
    and with the comparator's offset at checks.cmp_sigmas sigma either way; the corners' parts at
    every supply beside them."""
    swing = swing_at(spec, "tt")
    sd = float(dies.vos_cmp[:, 0].std(ddof=1))
    k = spec.checks["cmp_sigmas"]
    cases = {"own offsets": dies}
    for sign, word in ((+1, "+"), (-1, "-")):
        cases[f"comparator {word}{k} sigma ({sign * k * sd * 1e3:+.1f} mV)"] = dies.with_(vos_cmp=sign * k * sd)
    out = {}
    for case, d in cases.items():
        m = sensor.margins(sensor.convert(d, n), swing)
        i, j = np.unravel_index(int(np.argmin(m)), m.shape)
        out[case] = {"margin": float(m.min()), "die": int(i), "temp": float(d.temps[j]), "swing": list(swing),
                     "ok": bool(m.min() >= 0)}
    for cn, s in supply.items():
        out[f"corner {cn}"] = {"margin": s["margin"], "temp": s["margin_at"]["temp"], "vdd": s["margin_at"]["vdd"],
                               "swing": s["swing"], "ok": bool(s["margin"] >= 0)}
    return {"swing": list(swing), "cmp_sd": sd, "cases": out, "ok": all(v["ok"] for v in out.values())}


def measure(kit, spec, run_root: Path, mc_samples: int, corners, tables: Path | None = None) -> dict:
    c = spec.conditions
    mspec, _ = dsm1()
    n = mspec.conditions["n_design"]
    run_root = Path(run_root)
    out = {"figures": {}, "worst_at": {}, "n_design": n, "corners": list(corners)}
    fig = out["figures"]
    supply = _supply(spec, run_root, corners, n)
    out["supply"] = supply
    worst = max(supply, key=lambda cn: supply[cn]["shift"])
    fig["supply_shift"] = supply[worst]["shift"]
    out["worst_at"]["supply_shift"] = {"corner": worst, "temp": supply[worst]["temp"], "vdd": _vdds(c)}
    typ_name = "tt" if "tt" in corners else corners[0]
    typ = dies_of(run_root, [f"die_{typ_name}_{c['vdd']:.2f}V"], c["vdd"])
    if mc_samples:
        dies = dies_of(run_root, [f"die_mc_{k:04d}" for k in range(mc_samples)], c["vdd"])
        b = sensor.convert(dies, n)
        errs = sensor.errors(dies.temps, _read(spec, b.counts, n), _cal(c))
        errs_fine = sensor.errors(dies.temps, _read(spec, b.fine, n), _cal(c))
        mc = {"samples": mc_samples, "seed0": c["mc_seed"], "corner_set": "mc_joint", "rows": {}}
        doubling = spec.checks["dark_doubling"]
        for key in ERROR_ROWS:
            f = sensor.figure(errs[key], spec.row(key).limit)
            ff = sensor.figure(errs_fine[key], spec.row(key).limit)
            e = errs[key]
            mc["rows"][key] = {**{x: f[x] for x in ("figure", "figure_ucb", "yield", "passes", "n", "yield_lcb", "cpk")},
                               "temp": float(dies.temps[f["worst_at"]]), "fine_figure": ff["figure"],
                               "dark": sensor.dark_current_error(f["figure"], doubling),
                               "dark_ucb": sensor.dark_current_error(f["figure_ucb"], doubling),
                               "mean": e.mean(axis=0).tolist(), "sd": e.std(axis=0, ddof=1).tolist()}
            fig[key] = f["figure"]
            out["worst_at"][key] = {"population": f"{mc_samples} dies", "temp": float(dies.temps[f["worst_at"]]),
                                    "vdd": c["vdd"]}
        mc["temps"] = dies.temps.tolist()
        mc["counts"] = b.counts.tolist()
        mc["dark_supply"] = sensor.dark_current_error(fig["supply_shift"], doubling)
        out["mc"] = mc
        out["overflow"] = _overflow(spec, dies, n, supply)
        fig["no_overflow"] = out["overflow"]["ok"]
        wc = min(out["overflow"]["cases"].items(), key=lambda kv: kv[1]["margin"])
        out["worst_at"]["no_overflow"] = {"population": wc[0], "temp": wc[1]["temp"], "vdd": wc[1].get("vdd", c["vdd"])}
        bud = sensor.budget(dies, typ, n, _cal(c), "err_2pt", spec.row("err_2pt").limit, spec.checks["budget"]["tolerance"],
                            kind=c["reading"])
        at = int(np.nonzero(np.isclose(dies.temps, bud["temp"]))[0][0])
        pops = {}
        fe_names = {}
        for pop, _, k, _ in fe_populations(spec, mc_samples):
            fe_names.setdefault(pop, []).append(f"fe_{pop}_{k:04d}")
        for pop, names in fe_names.items():
            rs = [read_raw(run_root / nm / "dc_temp.raw") for nm in names]
            pops[pop] = (np.array([np.interp(dies.temps, np.real(r["temp-sweep"]), np.real(r["v(vi)"])) for r in rs]),
                         np.array([np.interp(dies.temps, np.real(r["temp-sweep"]), np.real(r["v(vdacs_h)"])) for r in rs]))
        bud["front_end_split"] = sensor.split_front_end(pops, typ, n, _cal(c), "err_2pt", at, kind=c["reading"])
        out["budget"] = bud
        out["budget_check"] = {"err_2pt": {"ratio": bud["ratio"], "tolerance": bud["tolerance"], "pass": bud["pass"]}}
        out["die_chain"] = chain_witness(spec, run_root, dies, mc_samples)
        out["dies"] = {"vos_cmp": dies.vos_cmp[:, 0].tolist(), "gain": dies.gain[:, 0].tolist(),
                       "c4_over_c1": (dies.c4 / dies.c1)[:, 0].tolist(),
                       "cint_over_c1": (dies.cint / dies.c1)[:, 0].tolist(),
                       "vos_tmin": dies.vos[:, 0].tolist(), "vos_tmax": dies.vos[:, -1].tolist()}
        if tables is not None:
            rows = []
            for k in range(dies.n):
                rows.append(pd.DataFrame({"die": k, "seed": die_seed(spec, k), "temp": dies.temps, "vi": dies.vi[k],
                                          "vh": dies.vh[k], "vcm": dies.vcm[k], "vth": dies.vth[k], "vos": dies.vos[k],
                                          "count": b.counts[k], "fine": b.fine[k],
                                          "err_2pt": errs["err_2pt"][k], "err_1pt": errs["err_1pt"][k]}))
            write_text(Path(tables) / "dies_schematic.csv", pd.concat(rows).to_csv(index=False, float_format="%.9g"))
    # after every figure is in: each witness record holds the figure it is held against
    out["witnesses"] = WITNESSES.measure(spec, out, n, mspec.checks["model"]["ratio"])
    return out


def simulate(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True,
             view="schematic", tables: Path | None = None) -> dict:
    from avocet import steps
    fe_block, _ = front_end()
    fe_nl = None
    if mc_samples:
        fe_nl, _ = steps.netlists(kit, fe_block, out=Path(run_root) / "fe_netlist")
    jobs = plan(kit, spec, Path(dut), Path(run_root), mc_samples, corners, fe_netlist=fe_nl)
    ngspice.run_many(kit, jobs, label=spec.block)
    return measure(kit, spec, run_root, mc_samples, corners, tables=tables)


# ---------------------------------------------------------------- planted terms

def term_verdict(model_move: float, chain_move: float, w: dict) -> tuple[bool, float]:
    """(caught, chain/model) of one planted term: the model says it moves the quantisation-free count
    by at least min_move, and the chain moves it the same way within the tolerance (a move of the
    other sign is a ratio below 0). NaN is never caught."""
    ratio = chain_move / model_move if model_move else float("inf")
    return bool(abs(model_move) >= w["min_move"] and abs(ratio - 1) <= w["tolerance"]), float(ratio)


def run_faults(kit, spec, netlist: Path, duts: dict, run_root: Path, signoff_runs: Path | None = None) -> dict:
    """Each planted term (a patch on a copy of the sensor's netlist: a 4C unit 1 % large, an OTA
    offset forced by one input device's width) against the design, at checks.terms' corner and
    temperature: the die deck of each netlist gives its parameters, the model the move of the
    quantisation-free count, the transistor-level chain the move it makes. Caught when the term
    moves the count by at least min_move, the chain's move has the model's sign and agrees with
    it within the tolerance."""
    run_root = Path(run_root).resolve()
    c, w = spec.conditions, spec.checks["terms"]
    mspec, _ = dsm1()
    n = mspec.conditions["n_short"]
    corner = kit.corner(w["corner"])
    nets = {"design": Path(netlist).resolve(), **{f: Path(d).resolve() for f, d in duts.items()}}
    jobs = []
    for f, dut in nets.items():
        jobs.append(die_job(kit, spec, dut, run_root / f"die_{f}", f"die_{f}", corner, c["vdd"], what=f"term {f}"))
        jobs.append(chain_job(kit, spec, dut, run_root / f"chain_{f}", f"chain_{f}", corner, w["temp"],
                              what=f"term {f}"))
    ngspice.run_many(kit, sorted(jobs, key=lambda j: not j.name.startswith("chain_")), label=f"{spec.block} terms")
    got = {}
    for f in nets:
        d = dies_of(run_root, [f"die_{f}"], c["vdd"])
        p = at_temp(d, 0, w["temp"])
        tr = read_chain(run_root / f"chain_{f}", n)
        one = sensor.stack([w["temp"]], [p])          # the model at the chain's own temperature
        got[f] = {"params": p, "model": float(sensor.convert(one, n).fine[0, 0]), "chain": fine_count(tr, p),
                  "count": int(tr["bits"].sum())}
    base = got["design"]
    out = {}
    for f in duts:
        g = got[f]
        dm, dc = g["model"] - base["model"], g["chain"] - base["chain"]
        caught, ratio = term_verdict(dm, dc, w)
        moved = {k: g["params"][k] - base["params"][k] for k in ("c4", "c1", "vos")}
        out[f] = {"check": "term against the model", "caught": caught, "model_move": dm, "chain_move": dc,
                  "ratio": ratio, "params_moved": moved,
                  "detail": (f"quantisation-free count moved {dc:+.3f} on the chain against {dm:+.3f} by the model "
                             f"(ratio {ratio:.3f}, tolerance 1 +- {w['tolerance']}); the die deck saw C4 "
                             f"{moved['c4'] / base['params']['c4'] * 100:+.2f} %, OTA offset {moved['vos'] * 1e3:+.2f} mV")}
    return out


# ---------------------------------------------------------------- report and datasheet

def _f(v, fmt=".3f"):
    return "-" if v is None else format(v, fmt)


def report_lines(spec, res: dict) -> list[str]:
    """What CI prints for the sensor beyond its rows: the reading's error with its bound and where,
    its dark-current equivalent, the budget, the supply shift per corner, the overflow margins, the
    chain runs against the model."""
    out = []
    sch = res.get("schematic") or {}
    mc = sch.get("mc")
    if mc:
        out.append(f"digital reading: {mc['samples']} dies (joint set, seeds {mc['seed0']}..{mc['seed0'] + mc['samples'] - 1}), "
                   f"count at N = {sch.get('n_design')}")
        for key, e in mc["rows"].items():
            out.append(f"  {key}: 3-sigma {e['figure']:.3f} C (95 % bound {e['figure_ucb']:.3f} C) at {e['temp']:g} C, "
                       f"{e['passes']}/{e['n']} dies within {spec.row(key).limit} C (95 % LCB {e['yield_lcb']:.3f}); "
                       f"without quantisation {e['fine_figure']:.3f} C; dark current misstated by "
                       f"{e['dark'] * 100:.1f} % (bound {e['dark_ucb'] * 100:.1f} %)")
        out.append(f"  supply_shift: dark current misstated by {mc['dark_supply'] * 100:.1f} %")
    for cn, s in (sch.get("supply") or {}).items():
        out.append(f"supply {cn}: shift {s['shift']:.3f} C at {s['temp']:g} C (without quantisation {s['shift_fine']:.3f} C); "
                   f"OTA offset at 27 C " + ", ".join(f"{v} V {o * 1e3:+.3f} mV" for v, o in s["vos_27"].items()))
    b = sch.get("budget")
    if b:
        out.append(f"error budget of {b['key']} at {b['temp']:g} C (sd over dies; variance as a share of the whole's):")
        for name, s in b["sources"].items():
            out.append(f"  {name}: sd {s['sd']:.4f} C, {s['share'] * 100:.1f} % of the whole's variance, alone 3-sigma "
                       f"{s['figure']:.3f} C")
        for pop, s in (b.get("front_end_split") or {}).items():
            out.append(f"    front-end {pop} alone ({s['n']} samples): sd {s['sd']:.4f} C, 3-sigma {s['figure']:.3f} C")
        for pair, v in b["covariances"].items():
            if abs(v) >= 0.001 * b["var_whole"]:
                out.append(f"  covariance {pair}: {v:+.5f} C2")
        for pair, v in b["interactions"].items():
            out.append(f"  interaction of {pair}: {v:+.5f} C2")
        out.append(f"  budget's sum {b['budget_sum']:.5f} C2 (variances {b['var_sum']:.5f}) against the whole's "
                   f"{b['var_whole']:.5f} C2: ratio {b['ratio']:.4f} within 1 +- {b['tolerance']} "
                   f"({'pass' if b['pass'] else 'FAIL'})")
    ov = sch.get("overflow")
    if ov:
        out.append(f"no overflow: states against the OTA's swing at each corner (the dies at tt's, {ov['swing'][0]}.."
                   f"{ov['swing'][1]} V), comparator offset sd {ov['cmp_sd'] * 1e3:.2f} mV")
        for case, v in ov["cases"].items():
            where = f"die {v['die']}" if "die" in v else f"{v.get('vdd')} V"
            out.append(f"  {case}: least margin {v['margin'] * 1e3:+.1f} mV ({where}, {v['temp']:g} C) "
                       f"{'ok' if v['ok'] else 'OVERFLOW'}")
    for name, w in (sch.get("die_chain") or {}).items():
        out.append(f"chain die {w['die']} at {w['temp']} C: count {w['count']} vs model {w['model']} ({w['diff']:+d}), "
                   f"first difference at {w['first_diff']}, {w['bad_decisions']} wrong decisions, largest step error "
                   f"{w['step_err_max'] * 1e3:.2f} mV, operating point {w['same_die_dv'] * 1e6:.2f} uV from the die deck's "
                   f"({'agrees' if w['pass'] else 'DISAGREES'})")
    return out


def datasheet_section(spec, kit, results: dict, tables, out_dir: Path) -> str:
    from avocet.datasheet import render_section
    sch = results.get("schematic") or {}
    return render_section(HERE, r=sch, c=spec.conditions, chk=spec.checks, spec=spec)
