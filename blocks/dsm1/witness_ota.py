"""dsm1 witnesses: the OTA's gain, bandwidth, phase margin, linear swing and offset.

plan() gives the witness decks' jobs (run beside the sign-off's benches, schematic view only);
measure() turns their runs into witness records (avocet.witness) against the figures already in
`out` (the dsm1 measure's results of this view).

Two decks a corner, at every corner the OTA's own benches run at:
  ota_dcsweep  open loop, the inverting input swept in DC: the gain is the slope dVout/dVin at the
               output level VCM (ota_gain.dc_slope), the linear swing is where the incremental gain
               stays within checks.ota.swing_drop_db of it (no_overflow.swing_dc, .states_dc)
  ota_loop     the unity-gain follower at its own operating point, the loop broken by a series
               source between output and inverting input: the loop gain's 0 dB crossing and phase
               margin (ota_ugbw.loop, ota_pm.loop); the operating point's own gm and gds of every
               device give the gain by hand (ota_gain.gm_gds) and, with the kit's mismatch
               coefficients, a Pelgrom offset (ota_offset.pelgrom)

Reading the runs (read_witness) and judging them (the *_record functions) are apart: the records are
worked out from the per-corner numbers alone, so a test can hold planted figures against a run's
committed numbers.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from avocet import bench, ngspice, witness
from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.mismatch import mismatch_coefficients
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
OTA_SUBCKT = "dsm1_ota"
# The folded cascode's output branch (dsm1_ota.sch): the inverting input's device MI2 folds into
# PMOS source MS2 and cascode MC2 on one side of the output, NMOS cascode MNC2 over sink MN2 on the
# other; MI1, MS1 and MN1 are their mirror images on the diode side (o1).
ROLES = {"in": "xmi2", "in_ref": "xmi1", "src": "xms2", "src_ref": "xms1", "pcas": "xmc2", "ncas": "xmnc2",
         "sink": "xmn2", "sink_ref": "xmn1"}
# each device's own operating-point values, as the kit's PSP103 model names them (ngspice `show`
# of a PSP instance lists ids, gm, gmb, gds, cgg, vth, vgs, vds, vdss)
OP_PARAMS = ("ids", "gm", "gmb", "gds", "cgg", "vth", "vgs", "vds", "vdss")
# The pairs whose mismatch offsets the OTA: the input pair itself, the PMOS sources at the fold
# nodes and the NMOS mirror sinks; a cascode's own mismatch moves its current by gds/gm of
# its VT step only (under 1/30 of a source's), left out.
PAIRS = (("in", "in_ref"), ("src", "src_ref"), ("sink", "sink_ref"))


# ---------------------------------------------------------------- the netlist's devices

def _um(value: str) -> float:
    """A netlist's w=/l= value in metres (xschem writes micrometres with a 'u')."""
    v = value.lower()
    return float(v[:-1]) * 1e-6 if v.endswith("u") else float(v)


def ota_devices(dut: Path) -> dict:
    """{instance: {"psp": PSP instance inside the kit's subcircuit, "type": n|p, "w", "l", "m"}} of
    the OTA subcircuit in the netlist; every role's device must be there."""
    dut = Path(dut)
    if not dut.is_file():
        raise AvocetError("netlist missing", dut)
    devs, inside = {}, False
    for line in dut.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == OTA_SUBCKT
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x"):
            m = re.search(r"\bsg13_lv_([np])mos\b", low)
            if not m:
                continue
            kv = dict(re.findall(r"\b(w|l|m)=(\S+)", low))
            try:
                devs[low.split()[0]] = {"psp": f"nsg13_lv_{m.group(1)}mos", "type": m.group(1),
                                        "w": _um(kv["w"]), "l": _um(kv["l"]), "m": float(kv.get("m", 1))}
            except (KeyError, ValueError):
                raise AvocetError(f"device {low.split()[0]} of {OTA_SUBCKT}: no readable w=, l=", dut) from None
    missing = [r for r in ROLES.values() if r not in devs]
    if missing:
        raise AvocetError(f"subcircuit {OTA_SUBCKT} lacks device(s) {', '.join(missing)} the witnesses read", dut)
    return devs


def _cfg(spec) -> dict:
    w = spec.checks.get("ota_witness")
    if not isinstance(w, dict) or not all(k in w for k in ("dc", "loop", "tol")):
        raise AvocetError("checks.ota_witness (dc, loop, tol) is missing: the OTA witnesses need their deck "
                          "settings and tolerances", spec.path)
    return w


def ota_corners(spec, corners) -> list:
    """The corners the OTA's own benches run at: the sign-off's and checks.ota.also_at (as flow.ota_corners)."""
    return list(corners) + [cn for cn in spec.checks["ota"].get("also_at", []) if cn not in corners]


# ---------------------------------------------------------------- decks

def plan(kit, spec, dut: Path, run_root: Path, corners) -> list:
    c = spec.conditions
    w = _cfg(spec)
    devs = ota_devices(dut)
    jobs = []
    for cn in ota_corners(spec, corners):
        corner = kit.corner(cn)
        common = dict(corner=corner, dut=dut, vdd=c["vdd"], temp=c["temp_nom"], cload=spec.checks["ota"]["cload"])
        name = f"wota_loop_{cn}"
        d = Path(run_root) / name
        deck = bench.render(BENCHES / "ota_loop.spice.j2", d / "ota_loop.spice",
                            models=bench.model_lines(kit, corner, d), params=OP_PARAMS,
                            devices=[(r, devs[r]["psp"]) for r in ROLES.values()], **common, **w["loop"])
        jobs.append(ngspice.Job(name, deck, ["ota_wop.raw", "ota_loop.raw", "ota_loopi.raw"]))
        name = f"wota_dc_{cn}"
        d = Path(run_root) / name
        deck = bench.render(BENCHES / "ota_dcsweep.spice.j2", d / "ota_dcsweep.spice",
                            models=bench.model_lines(kit, corner, d), **common, **w["dc"])
        jobs.append(ngspice.Job(name, deck, ["ota_dcw.raw", "ota_dcf.raw"]))
    return jobs


# ---------------------------------------------------------------- reading the runs

def _vec(raw: dict, key: str, path: Path) -> np.ndarray:
    if key not in raw:
        raise AvocetError(f"waveform file lacks {key} (the witness deck writes it)", path)
    return raw[key]


def _op_value(raw: dict, inst: str, psp: str, param: str, path: Path) -> float:
    """A device's operating-point value: ngspice writes @n.xo.<inst>.<psp>[param], wrapped in i() or
    v() for currents and voltages."""
    tag = f"@n.xo.{inst}.{psp}[{param}]"
    for key in (tag, f"i({tag})", f"v({tag})"):
        if key in raw:
            return float(np.real(raw[key][0]))
    raise AvocetError(f"waveform file lacks {tag} (the witness deck saves it)", path)


def read_dc(run_dir: Path, drop_db: float) -> dict:
    """Open-loop DC transfer: the slope at the output level VCM (fine sweep) and the linear swing,
    the output range around VCM where the incremental gain stays within drop_db of its value there
    (wide sweep)."""
    out = {}
    for which in ("dcf", "dcw"):
        path = Path(run_dir) / f"ota_{which}.raw"
        raw = read_raw(path)
        vin = np.real(_vec(raw, "v(inn)", path) - _vec(raw, "v(vcm)", path))
        vout = np.real(_vec(raw, "v(out)", path))
        vcm = float(np.real(raw["v(vcm)"][0]))
        if vin.size < 5 or not np.all(np.diff(vin) > 0):
            raise AvocetError("DC sweep is not a rising input sweep of at least 5 points", path)
        if not (vout.min() < vcm < vout.max()):
            raise AvocetError(f"the output ({vout.min():.3f}..{vout.max():.3f} V) does not cross VCM "
                              f"({vcm:.3f} V) in this sweep", path)
        # the inverting input: the output falls as it rises, the gain is -dVout/dVin
        gain = -np.gradient(vout, vin)
        k = int(np.argmin(np.abs(vout - vcm)))
        # the slope at the output level VCM, between the two points around it
        j = k if (vout[k] - vcm) * (vout[min(k + 1, vout.size - 1)] - vcm) <= 0 else k - 1
        j = min(max(j, 0), vout.size - 2)
        slope = -(vout[j + 1] - vout[j]) / (vin[j + 1] - vin[j])
        if which == "dcf":
            if not slope > 0:
                raise AvocetError(f"the slope at VCM is {slope:.4g}: not an inverting input", path)
            out.update(gain=slope, gain_db=20 * math.log10(slope), vcm=vcm, x0=float(np.interp(
                vcm, vout[::-1], vin[::-1])))
        else:
            g_db = 20 * np.log10(np.maximum(gain, 1e-12))
            ref = float(np.interp(vcm, vout[::-1], g_db[::-1]))
            ok = g_db >= ref - drop_db
            lo = hi = k
            while lo > 0 and ok[lo - 1]:
                lo -= 1
            while hi < vout.size - 1 and ok[hi + 1]:
                hi += 1
            if lo == 0 or hi == vout.size - 1:
                raise AvocetError("the wide sweep does not take the output past its swing (the gain never "
                                  f"drops {drop_db} dB on one side): widen checks.ota_witness.dc.wide_span", path)
            # the input rises, the output falls: the upper end is at the low index
            out.update(swing=[float(np.interp(ref - drop_db, [g_db[hi + 1], g_db[hi]], [vout[hi + 1], vout[hi]])),
                              float(np.interp(ref - drop_db, [g_db[lo - 1], g_db[lo]], [vout[lo - 1], vout[lo]]))],
                       gain_at_vcm_wide_db=ref)
    return out


def crossing(f, t) -> tuple[float, float]:
    """The 0 dB crossing of a loop gain t(f) (log-interpolated between the two points around its
    last descent through unity) and the phase margin there, 180 deg plus its unwrapped phase."""
    mag = np.abs(t)
    above = mag >= 1
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    if not k.size:
        return float("nan"), float("nan")
    k = int(k[-1])
    lf = float(np.interp(0.0, [np.log10(mag[k + 1]), np.log10(mag[k])], [np.log10(f[k + 1]), np.log10(f[k])]))
    ph = np.unwrap(np.angle(t))
    return 10 ** lf, 180.0 + math.degrees(float(np.interp(lf, np.log10(f), ph)))


def read_loop(run_dir: Path, devs: dict) -> dict:
    """The follower's loop gain from Middlebrook's voltage and current injections at the same point,
    and its operating point: every role device's own values and the output against VCM."""
    run_dir = Path(run_dir)
    pv, pi, po = run_dir / "ota_loop.raw", run_dir / "ota_loopi.raw", run_dir / "ota_wop.raw"
    rv, ri, ro = read_raw(pv), read_raw(pi), read_raw(po)
    f = np.real(_vec(rv, "frequency", pv))
    fi = np.real(_vec(ri, "frequency", pi))
    if f.size != fi.size or not np.allclose(f, fi):
        raise AvocetError(f"the current injection's frequencies differ from the voltage injection's ({pv})", pi)
    tv = -_vec(rv, "v(out)", pv) / _vec(rv, "v(inn)", pv)
    i_a = _vec(ri, "i(vinj)", pi)           # of the unit injected current, the part into the output
    ti = i_a / (1 - i_a)
    t = (tv * ti - 1) / (tv + ti + 2)
    # the output's impedance over the gate's: what the voltage injection alone would be off by
    zr = (1 + tv) / (1 + ti)
    ugbw, pm = crossing(f, t)
    ugbw_v, pm_v = crossing(f, tv)
    if not (math.isfinite(ugbw) and math.isfinite(pm)):
        raise AvocetError("the loop gain never crosses 0 dB in this sweep", pv)
    op = {role: {p: _op_value(ro, inst, devs[inst]["psp"], p, po) for p in OP_PARAMS}
          for role, inst in ROLES.items()}
    vout = float(np.real(_vec(ro, "v(out)", po)[0]))
    vcm = float(np.real(_vec(ro, "v(vcm)", po)[0]))
    z_at = float(np.interp(math.log10(ugbw), np.log10(f), np.abs(zr)))
    return {"ugbw": ugbw, "pm": pm, "ugbw_vinj": ugbw_v, "pm_vinj": pm_v, "t0_db": float(20 * np.log10(abs(t[0]))),
            "zout_over_zgate": z_at, "op": op, "offset": vout - vcm}


def gm_gds_gain(op: dict) -> dict:
    """The gain by hand from the operating point: gm of the input device over the output's
    conductance, the PMOS cascode over its fold node (the source's and the input device's gds) in
    parallel with the NMOS cascode over its sink. A cascode with source conductance gs has output
    conductance gds gs / (gm + gmb + gds + gs)."""
    def cas(c, gs):
        return c["gds"] * gs / (c["gm"] + c["gmb"] + c["gds"] + gs)
    g_fold = op["in"]["gds"] + op["src"]["gds"]
    g_p = cas(op["pcas"], g_fold)
    g_n = cas(op["ncas"], op["sink"]["gds"])
    a = op["in"]["gm"] / (g_p + g_n)
    return {"gain": a, "gain_db": 20 * math.log10(a), "r_pmos_side": 1 / g_p, "r_nmos_side": 1 / g_n,
            "intrinsic": {r: op[r]["gm"] / op[r]["gds"] for r in ("in", "src", "pcas", "ncas", "sink")}}


def pelgrom(op: dict, devs: dict, coef: dict) -> dict:
    """The OTA's local-mismatch input offset sigma by hand: each device of the three pairs, its
    threshold step (delvto_mm / sqrt(W L)) and its current step (factuo_mm / sqrt(W L), dw/W, dl/L)
    referred to the input by its gm (threshold) or its current (current step) over the input
    device's gm, summed in power over both devices of each pair."""
    gm_in = op["in"]["gm"]
    parts = {}
    for pair in PAIRS:
        for role in pair:
            d = devs[ROLES[role]]
            k = coef[d["type"]]
            area_um2 = d["w"] * d["l"] * d["m"] * 1e12
            s_vt = k["delvto"] / math.sqrt(area_um2)
            s_i = math.sqrt((k["factuo"] / math.sqrt(area_um2)) ** 2 + (k["dw"] / d["w"]) ** 2 + (k["dl"] / d["l"]) ** 2)
            o = op[role]
            # the input device's own threshold step is an input step; a load's is its gm times it
            vt_in = s_vt * (1.0 if role in ("in", "in_ref") else o["gm"] / gm_in)
            parts[role] = math.hypot(vt_in, abs(o["ids"]) * s_i / gm_in)
    sigma = math.sqrt(sum(v ** 2 for v in parts.values()))
    return {"sigma": sigma, "parts": parts}


def read_witness(kit, spec, run_root: Path, corners, devs: dict) -> dict:
    """Every witness number of a sign-off's runs: per corner the DC deck's and the loop deck's, and
    the Pelgrom offset at typical (the local Monte Carlo is drawn around typical)."""
    drop = spec.checks["ota"]["swing_drop_db"]
    out = {"corners": {}}
    for cn in ota_corners(spec, corners):
        dc = read_dc(Path(run_root) / f"wota_dc_{cn}", drop)
        lp = read_loop(Path(run_root) / f"wota_loop_{cn}", devs)
        hand = gm_gds_gain(lp["op"])
        out["corners"][cn] = {"dc_gain_db": dc["gain_db"], "dc_swing": dc["swing"], "dc_x0": dc["x0"],
                              "gm_gds_db": hand["gain_db"], "r_pmos_side": hand["r_pmos_side"],
                              "r_nmos_side": hand["r_nmos_side"], "intrinsic": hand["intrinsic"],
                              "ugbw": lp["ugbw"], "pm": lp["pm"], "ugbw_vinj": lp["ugbw_vinj"],
                              "pm_vinj": lp["pm_vinj"], "zout_over_zgate": lp["zout_over_zgate"],
                              "offset": lp["offset"], "op": lp["op"]}
    if "tt" not in out["corners"]:
        raise AvocetError("the Pelgrom offset witness needs the typical corner (tt) among the OTA's corners",
                          spec.path)
    coef = mismatch_coefficients(kit.models)
    p = pelgrom(out["corners"]["tt"]["op"], devs, coef)
    out["pelgrom"] = {"sigma": p["sigma"], "parts": p["parts"], "systematic": out["corners"]["tt"]["offset"],
                      "coefficients": coef,
                      "areas_um2": {r: devs[ROLES[r]]["w"] * devs[ROLES[r]]["l"] * devs[ROLES[r]]["m"] * 1e12
                                    for pair in PAIRS for r in pair}}
    return out


# ---------------------------------------------------------------- the records

def _tol(spec) -> dict:
    return _cfg(spec)["tol"]


def gain_dc_record(spec, out: dict, wit: dict) -> dict:
    """ota_gain against the open-loop DC slope at VCM: the worst (lowest) corner, every corner an item."""
    items = {cn: (out["ota"][cn]["gain_db"], w["dc_gain_db"]) for cn, w in wit["corners"].items()}
    return witness.record("ota_gain", "open-loop DC sweep of the inverting input, slope dVout/dVin at the output "
                          "level VCM", out["figures"]["ota_gain"], min(w["dc_gain_db"] for w in wit["corners"].values()),
                          _tol(spec)["gain_dc_db"], kind="diff", unit="dB", items=items,
                          note="the AC bench reads |A| at 10 Hz at its follower's level (VCM + offset); the DC "
                               "deck differentiates the transfer at VCM")


def gain_gm_gds_record(spec, out: dict, wit: dict) -> dict:
    """ota_gain against gm/gout from the follower's operating point, every corner an item."""
    items = {cn: (out["ota"][cn]["gain_db"], w["gm_gds_db"]) for cn, w in wit["corners"].items()}
    tt = wit["corners"].get("tt") or next(iter(wit["corners"].values()))
    return witness.record("ota_gain", "gm of the input device over the cascoded output conductance, each device's "
                          "own operating-point gm, gmb and gds", out["figures"]["ota_gain"],
                          min(w["gm_gds_db"] for w in wit["corners"].values()), _tol(spec)["gain_gm_gds_db"],
                          kind="diff", unit="dB", items=items,
                          note=f"output resistance: PMOS side {tt['r_pmos_side'] / 1e6:.0f} Mohm, NMOS side "
                               f"{tt['r_nmos_side'] / 1e6:.0f} Mohm at typical; the hand figure takes the mirror "
                               "as ideal and leaves out the tail and the diode side")


def ugbw_loop_record(spec, out: dict, wit: dict) -> dict:
    items = {cn: (out["ota"][cn]["ugbw"], w["ugbw"]) for cn, w in wit["corners"].items()}
    zr = max(w["zout_over_zgate"] for w in wit["corners"].values())
    return witness.record("ota_ugbw", "unity-gain follower at its own operating point, Middlebrook voltage and "
                          "current injection between output and inverting input, 0 dB crossing of the loop gain",
                          out["figures"]["ota_ugbw"], min(w["ugbw"] for w in wit["corners"].values()),
                          _tol(spec)["ugbw_ratio"], kind="ratio", unit="Hz", items=items,
                          note=f"the gate's impedance is {1 / zr:.0f}x the output's at the crossing (at least): "
                               "voltage injection alone would be off by about the inverse; the loop gain also "
                               "carries the gate's own load on the output, which the open-loop bench leaves out")


def pm_loop_record(spec, out: dict, wit: dict) -> dict:
    items = {cn: (out["ota"][cn]["pm"], w["pm"]) for cn, w in wit["corners"].items()}
    return witness.record("ota_pm", "unity-gain follower at its own operating point, Middlebrook voltage and "
                          "current injection, 180 deg plus the loop gain's phase at its 0 dB crossing",
                          out["figures"]["ota_pm"], min(w["pm"] for w in wit["corners"].values()),
                          _tol(spec)["pm_deg"], kind="diff", unit="deg", items=items)


def snap_swing(dc_swing, levels) -> list:
    """The DC swing on the bench's own output levels: the lowest and highest of the levels the DC
    transfer puts inside its swing (the bench can only report one of its levels)."""
    inside = [lv["vout"] for lv in levels if dc_swing[0] <= lv["vout"] <= dc_swing[1]]
    return [min(inside), max(inside)] if inside else [float("nan"), float("nan")]


def common_swing(swings: dict) -> float:
    """The output band linear at every corner: the lowest upper end less the highest lower end."""
    return min(s[1] for s in swings.values()) - max(s[0] for s in swings.values())


def swing_record(spec, out: dict, wit: dict) -> dict:
    """The bench's swing at every corner, both ends, against the DC deck's. The bench reads the
    gain at its 15 output levels (0.05 V apart) and reports the outermost one inside: the DC swing
    is put on the same levels, so the two read the same grid and any disagreement is a whole level.
    The record's figure is the band linear at every corner (the states of every corner must fit it)."""
    bench = {cn: out["ota"][cn]["swing"] for cn in wit["corners"]}
    dc = {cn: snap_swing(w["dc_swing"], out["ota"][cn]["levels"]) for cn, w in wit["corners"].items()}
    items = {}
    for cn in wit["corners"]:
        items[f"{cn} low"] = (bench[cn][0], dc[cn][0])
        items[f"{cn} high"] = (bench[cn][1], dc[cn][1])
    cont = ", ".join(f"{cn} {w['dc_swing'][0]:.3f}..{w['dc_swing'][1]:.3f} V" for cn, w in wit["corners"].items())
    return witness.record("no_overflow", "open-loop DC transfer, incremental gain against output level, within "
                          f"{spec.checks['ota']['swing_drop_db']} dB of its value at VCM, on the bench's levels",
                          common_swing(bench), common_swing(dc), _tol(spec)["swing_v"], kind="diff", unit="V",
                          items=items, note=f"the DC swing between levels: {cont}",
                          of="the OTA's linear swing common to every corner")


def states_record(spec, out: dict, wit: dict) -> dict:
    """The no_overflow verdict again with the DC deck's own swing: every run's settled states
    inside its corner's DC swing."""
    items = {}
    for name, r in out["runs"].items():
        if r.get("kind") not in ("range", "extreme"):
            continue
        lo, hi = wit["corners"][r["corner"]]["dc_swing"]
        ov = r["overflow"]
        items[name] = (ov["ok"], bool(lo <= ov["vmin"] and ov["vmax"] <= hi))
    return witness.record("no_overflow", "every run's settled integrator states inside its corner's swing from the "
                          "open-loop DC transfer", out["figures"]["no_overflow"],
                          bool(items) and all(w for _, w in items.values()), None, kind="same", items=items)


def offset_tol(spec, n: int) -> float:
    """Ratio tolerance of the Pelgrom figure against an n-sample 3-sigma: k standard errors of a
    sample sigma (1/sqrt(2(n-1)) relative) plus the hand model's own allowance."""
    t = _tol(spec)
    return t["offset_sd_k"] / math.sqrt(2 * (n - 1)) + t["offset_model"]


def offset_record(spec, out: dict, wit: dict) -> dict:
    p = wit["pelgrom"]
    n = int(out["mc"]["samples"])
    return witness.record("ota_offset", "Pelgrom: the kit's local-mismatch coefficients over the input pair's, the "
                          "PMOS sources' and the NMOS mirror's areas, loads referred by their gm over the input's, "
                          "3 sigma plus the systematic offset", out["figures"]["ota_offset"],
                          abs(p["systematic"]) + 3 * p["sigma"], offset_tol(spec, n), kind="ratio", unit="V",
                          note=f"sigma {p['sigma'] * 1e3:.2f} mV (input pair {math.hypot(p['parts']['in'], p['parts']['in_ref']) * 1e3:.2f}, "
                               f"sources {math.hypot(p['parts']['src'], p['parts']['src_ref']) * 1e3:.2f}, mirror "
                               f"{math.hypot(p['parts']['sink'], p['parts']['sink_ref']) * 1e3:.2f} mV), systematic "
                               f"{p['systematic'] * 1e3:+.2f} mV; against {n} Monte Carlo samples")


def records(spec, out: dict, wit: dict) -> dict:
    recs = {"ota_gain.dc_slope": gain_dc_record(spec, out, wit),
            "ota_gain.gm_gds": gain_gm_gds_record(spec, out, wit),
            "ota_ugbw.loop": ugbw_loop_record(spec, out, wit),
            "ota_pm.loop": pm_loop_record(spec, out, wit),
            "no_overflow.swing_dc": swing_record(spec, out, wit),
            "no_overflow.states_dc": states_record(spec, out, wit)}
    # the offset's figure exists where the sign-off drew its local Monte Carlo
    if "ota_offset" in out["figures"] and "mc" in out:
        recs["ota_offset.pelgrom"] = offset_record(spec, out, wit)
    return recs


def measure(kit, spec, run_root: Path, out: dict, corners) -> dict:
    devs = ota_devices(_dut_of(run_root, spec, corners))
    return records(spec, out, read_witness(kit, spec, run_root, corners, devs))


def _dut_of(run_root: Path, spec, corners) -> Path:
    """The netlist a witness deck ran on, read back from its own deck (its .include line)."""
    cn = ota_corners(spec, corners)[0]
    deck = Path(run_root) / f"wota_loop_{cn}" / "ota_loop.spice"
    if not deck.is_file():
        raise AvocetError("witness deck missing", deck)
    m = re.search(r"^\.include\s+(\S+)", deck.read_text(), re.M)
    if not m:
        raise AvocetError("witness deck has no .include of the netlist", deck)
    return Path(m.group(1))
