"""dsm1 witnesses: the comparator's offset, polarity and settling, the supply current and the modulator's other rows.

plan() gives the witness decks' jobs (run beside the sign-off's benches, schematic view only);
measure() turns their runs into witness records (avocet.witness) against the figures already in
`out` (the dsm1 measure's results of this view).

Each witness reads its own deck's output or re-reads the sign-off's waveforms with its own code;
none calls the flow's measures or avocet.measures. Tolerances, deck settings and the hand counts
are in spec.checks.comp_witness, each with why it is what it is.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from avocet import bench, dsm_model, ngspice, witness
from avocet.errors import AvocetError
from avocet.kits.ihp_sg13g2.mismatch import mismatch_coefficients
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
# the overdrive the comp_delay row is quoted at (its conditions: 10 mV past VTH)
OVERDRIVE = 10e-3
PREFIX = "wcmp_"


def _w(spec) -> dict:
    return spec.checks["comp_witness"]


def delay_cases(spec, corners):
    """(name, corner, temp, sign) of the settling witness's runs: the comparator row's corners that
    this sign-off runs, at its temperatures, each sign."""
    chk = spec.checks["comparator"]
    return [(f"{PREFIX}step_{cn}_{t}C_{'p' if s > 0 else 'n'}", cn, t, s)
            for cn in chk["delay_corners"] if cn in corners for t in chk["delay_temps"] for s in (+1, -1)]


def polarity_name(cn: str) -> str:
    return f"{PREFIX}pol_{cn}"


# ---------------------------------------------------------------- decks

def step_job(kit, spec, dut: Path, run_dir: Path, name: str, cn: str, temp, sign: int) -> ngspice.Job:
    """The settling deck at each setting of checks.comp_witness.step_ladder: the first is the job's
    deck, the rest its fallbacks when the kit's PSP models stall ngspice on the switching edge."""
    c = spec.conditions
    chk = spec.checks["comparator"]
    w = _w(spec)
    run_dir = Path(run_dir)
    models = bench.model_lines(kit, kit.corner(cn), run_dir)
    decks = []
    for k, (opts, tmax) in enumerate(w["step_ladder"]):
        stem = "comp_step" + (f"_retry{k}" if k else "")
        decks.append(bench.render(BENCHES / "comp_step.spice.j2", run_dir / f"{stem}.spice",
                                  models=models, corner=kit.corner(cn), dut=dut, vdd=c["vdd"], temp=temp,
                                  step_options=opts, tmax=tmax, v0=-sign * chk["delay_from"], v1=sign * OVERDRIVE,
                                  tstart=chk["delay_start"], edge=c["clk_edge"], tstep=w["step_tstep"],
                                  tstop=chk["delay_start"] + chk["delay_window"]))
    return ngspice.Job(name, decks[0], ["comp_step.meas"], fallbacks=decks[1:])


def polarity_job(kit, spec, dut: Path, run_dir: Path, name: str, cn: str) -> ngspice.Job:
    c = spec.conditions
    w = _w(spec)
    vi, vh = c["points"][0]
    d = bench.render(BENCHES / "comp_pol.spice.j2", Path(run_dir) / "comp_pol.spice",
                     models=bench.model_lines(kit, kit.corner(cn), Path(run_dir)), corner=kit.corner(cn), dut=dut,
                     vdd=c["vdd"], temp=c["temp_nom"], vi=vi, vh=vh, span=w["polarity_span"], step=w["polarity_step"])
    return ngspice.Job(name, d, ["comp_pol.raw", "comp_pol.op"])


def plan(kit, spec, dut: Path, run_root: Path, corners) -> list:
    run_root = Path(run_root)
    jobs = [step_job(kit, spec, dut, run_root / n, n, cn, t, s) for n, cn, t, s in delay_cases(spec, corners)]
    jobs += [polarity_job(kit, spec, dut, run_root / polarity_name(cn), polarity_name(cn), cn) for cn in corners]
    return jobs


# ---------------------------------------------------------------- readers

def read_values(path: Path, keys) -> dict:
    """`name value` lines an ngspice deck echoed; a missing file, key or number names the file."""
    path = Path(path)
    if not path.is_file():
        raise AvocetError("deck output missing", path)
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                out[parts[0]] = float(parts[1])
            except ValueError:
                pass
    missing = [k for k in keys if k not in out or not math.isfinite(out[k])]
    if missing:
        raise AvocetError(f"deck output unparsable: no number for {', '.join(missing)}", path)
    return {k: out[k] for k in keys}


def _trace(raw: dict, key: str, path: Path) -> np.ndarray:
    if key not in raw:
        raise AvocetError(f"waveform file has no trace {key}", path)
    return np.real(np.asarray(raw[key]))


def _raw(path: Path, keys) -> dict:
    r = read_raw(path)
    return {k: _trace(r, k, path) for k in keys}


# ---------------------------------------------------------------- comp_delay.step_deck

def delay_record(spec, run_root: Path, out: dict, corners) -> dict:
    """The slower sign at each temperature, by ngspice's .meas; items per (corner, temp, sign)."""
    w = _w(spec)
    items, slow = {}, {}
    for name, cn, t, s in delay_cases(spec, corners):
        d = read_values(Path(run_root) / name / "comp_step.meas", ["tdel"])["tdel"]
        key = f"{cn}@{t}C{'p' if s > 0 else 'n'}"
        items[key] = (out["comp_delay"].get(key), d)
        slow[(cn, t)] = max(slow.get((cn, t), -math.inf), d)
    if not items:
        raise AvocetError("no settling witness run: none of checks.comparator.delay_corners is a sign-off corner")
    return witness.record("comp_delay", "own deck per sign and temperature, ngspice .meas from the input crossing VTH "
                          "to the static stages' last mid-rail crossing; the slower sign", out["figures"]["comp_delay"],
                          max(slow.values()), w["delay_tol"], "ratio", "s", items)


# ---------------------------------------------------------------- comp_offset.pelgrom

def _mismatch_params(kit) -> dict:
    """The local-mismatch coefficients the kit's `mc` corner loads, {(nmos|pmos, delvto|factuo|dw|dl):
    value}: one sigma each, delvto and factuo scaled by 1/sqrt(m l w / um^2), w and l absolute."""
    coef = mismatch_coefficients(kit.models)
    return {(f"{t}mos", p): v for t, c in coef.items() for p, v in c.items()}


def pelgrom_sigma(mm: dict, op: dict) -> dict:
    """Input-referred 1-sigma offset of the first stage (NMOS pair, PMOS mirror load) from the
    kit's coefficients: the pair's VT mismatch, the load's referred by gm(load)/gm(pair), and each
    device's current-factor mismatch (mobility, W, L) referred by I/gm(pair)."""
    a_in = op["w_in"] * op["l_in"] * 1e12
    a_ld = op["w_load"] * op["l_load"] * 1e12
    s_vt_in = mm[("nmos", "delvto")] / math.sqrt(a_in)
    s_vt_ld = mm[("pmos", "delvto")] / math.sqrt(a_ld)
    s_b_in = math.sqrt((mm[("nmos", "factuo")] / math.sqrt(a_in)) ** 2 + (mm[("nmos", "dw")] / op["w_in"]) ** 2
                       + (mm[("nmos", "dl")] / op["l_in"]) ** 2)
    s_b_ld = math.sqrt((mm[("pmos", "factuo")] / math.sqrt(a_ld)) ** 2 + (mm[("pmos", "dw")] / op["w_load"]) ** 2
                       + (mm[("pmos", "dl")] / op["l_load"]) ** 2)
    g = op["gm_load"] / op["gm_in"]
    i_over_gm = op["id_in"] / op["gm_in"]
    # two devices each side of the pair: the difference has sqrt(2) of one device's sigma
    terms = {"vt_pair": 2 * s_vt_in ** 2, "vt_load": 2 * (g * s_vt_ld) ** 2,
             "beta_pair": 2 * (i_over_gm * s_b_in) ** 2, "beta_load": 2 * (i_over_gm * s_b_ld) ** 2}
    return {"sigma": math.sqrt(sum(terms.values())), "terms": {k: math.sqrt(v) for k, v in terms.items()},
            "gm_ratio": g, "i_over_gm": i_over_gm}


def systematic_offset(raw: dict, vdd: float, path: Path) -> float:
    """Where the static stages' output crosses mid-rail in the polarity sweep (it falls as the state rises)."""
    vd = raw["v(x1.vo)"] - raw["v(x1.vth)"]
    c = raw["v(x1.xcmp.c)"]
    lo = np.nonzero(c < vdd / 2)[0]
    if not lo.size or lo[0] == 0:
        raise AvocetError("polarity sweep: the comparator's output does not cross mid-rail inside the sweep", path)
    k = int(lo[0])
    return float(np.interp(vdd / 2, [c[k], c[k - 1]], [vd[k], vd[k - 1]]))


def offset_record(kit, spec, run_root: Path, out: dict) -> dict:
    """3 sigma from the kit's Pelgrom coefficients plus the typical systematic offset (the row's
    figure is |mean| + 3 sd of the Monte Carlo population), against out["mc"]["comp_offset"]."""
    w = _w(spec)
    c = spec.conditions
    d = Path(run_root) / polarity_name("tt")
    op = read_values(d / "comp_pol.op", ["gm_in", "gm_load", "id_in", "w_in", "l_in", "w_load", "l_load"])
    raw = _raw(d / "comp_pol.raw", ["v(x1.vo)", "v(x1.vth)", "v(x1.xcmp.c)"])
    pg = pelgrom_sigma(_mismatch_params(kit), op)
    sys_off = systematic_offset(raw, c["vdd"], d / "comp_pol.raw")
    wit = abs(sys_off) + 3 * pg["sigma"]
    terms = ", ".join(f"{k} {v * 1e3:.2f} mV" for k, v in pg["terms"].items())
    return witness.record("comp_offset", "Pelgrom: kit mismatch coefficients (sg13g2_moslv_mismatch.lib) over the "
                          "pair's and load's areas, load referred by gm ratio; |typical offset| + 3 sigma",
                          out["mc"]["comp_offset"]["figure"], wit, w["offset_tol"], "ratio", "V",
                          note=f"sigma {pg['sigma'] * 1e3:.2f} mV ({terms}; gm(load)/gm(pair) {pg['gm_ratio']:.3f}), "
                               f"typical offset {sys_off * 1e3:+.2f} mV")


# ---------------------------------------------------------------- model_agree.comparator_polarity

def polarity(spec, run_dir: Path) -> dict:
    """bs at the sweep's two ends (the state past VTH by the full span each way) against the
    decision the bit-true model takes for the same states."""
    c = spec.conditions
    m = spec.checks["model"]
    d = Path(run_dir)
    op = read_values(d / "comp_pol.op", ["vth", "vcm"])
    raw = _raw(d / "comp_pol.raw", ["v(bs)", "v(x1.vo)", "v(x1.vth)"])
    vd = raw["v(x1.vo)"] - raw["v(x1.vth)"]
    bs = raw["v(bs)"] > c["vdd"] / 2
    i_lo, i_hi = int(np.argmin(vd)), int(np.argmax(vd))
    cu = m["c_unit"]
    p = dsm_model.Params(c1=cu, c4=m["ratio"] * cu, cint=m["cint_units"] * cu, vcm=op["vcm"], vth=op["vth"])
    want_hi = dsm_model.decide(op["vth"] + vd[i_hi], p)
    want_lo = dsm_model.decide(op["vth"] + vd[i_lo], p)
    return {"bs_above": int(bs[i_hi]), "bs_below": int(bs[i_lo]), "model_above": want_hi, "model_below": want_lo,
            "as_model": bool(int(bs[i_hi]) == want_hi and int(bs[i_lo]) == want_lo)}


def polarity_record(spec, run_root: Path, out: dict, corners) -> dict:
    items = {}
    for cn in corners:
        pol = polarity(spec, Path(run_root) / polarity_name(cn))
        items[cn] = (out["corners"][cn]["model_agree"], pol["as_model"])
    return witness.record("model_agree", "own DC deck: the modulator's state forced across VTH, capture window "
                          "open, bs against the bit-true model's decision either side", out["figures"]["model_agree"],
                          all(v[1] for v in items.values()), None, "same", "", items)


# ---------------------------------------------------------------- idd.charge and idd.hand

def idd_runs(spec, out: dict) -> list:
    """The runs the idd row covers: the range points and the Monte Carlo extremes at 27 C."""
    t0 = spec.conditions["temp_nom"]
    return [k for k, r in out["runs"].items() if r["kind"] in ("range", "extreme") and r["temp"] == t0]


def charge_current(spec, run_dir: Path) -> float:
    """Supply charge over whole clock cycles divided by their time. The cycles run from one rising
    clock edge (phase 1 begins) to the next, the first after the reset's release to the last
    before the stop; the charge is the running integral of the supply current read at them."""
    c = spec.conditions
    p = Path(run_dir) / "mod.raw"
    r = _raw(p, ["time", "idd"])
    t, i = r["time"], r["idd"]
    per = 1.0 / c["f_clk"]
    # the bench's clock falls at each whole period and rises half a period later; the reset is
    # released at 2.75 periods
    rise = np.arange(3, 3 + c["n_short"]) * per + per / 2
    rise = rise[(rise > 2.75 * per) & (rise < t[-1])]
    if rise.size < 2:
        raise AvocetError("supply waveform shorter than two clock cycles", p)
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    qe = np.interp(rise, t, q)
    return float((qe[-1] - qe[0]) / (rise[-1] - rise[0]))


def idd_charge_record(spec, run_root: Path, out: dict) -> dict:
    w = _w(spec)
    items = {k: (out["runs"][k]["idd"], charge_current(spec, Path(run_root) / k)) for k in idd_runs(spec, out)}
    return witness.record("idd", "supply charge over whole clock cycles (rising edge to rising edge) over their "
                          "time, own integral of each run's mod.raw", out["figures"]["idd"],
                          max(v[1] for v in items.values()), w["idd_charge_tol"], "ratio", "A", items)


def rsh_rppd(kit, section: str) -> float:
    """rppd's sheet resistance in a section of the kit's cornerRES.lib."""
    path = Path(kit.models) / "cornerRES.lib"
    if not path.is_file():
        raise AvocetError("kit corner library missing", path)
    cur = None
    for line in path.read_text(errors="replace").splitlines():
        s = line.strip()
        if s.lower().startswith(".lib ") and len(s.split()) == 2:
            cur = s.split()[1]
        m = re.match(r"\.param\s+rsh_rppd\s*=\s*([-+0-9.eE]+)", s)
        if m and cur == section:
            return float(m.group(1))
    raise AvocetError(f"no rsh_rppd in section {section}", path)


def hand_current(kit, spec, cn: str, vth: float) -> dict:
    """The bias current (V(pb) across the rppd string) times each branch's mirror ratio and count,
    plus the clocked logic's C V f."""
    h = _w(spec)["idd_hand"]
    c = spec.conditions
    r_string = h["segments"] * rsh_rppd(kit, kit.corner(cn).res) * h["seg_l"] / h["seg_w"]
    v_pb = vth / h["vth_tap"]
    i_b = v_pb / r_string
    n = sum(ratio * count for _, ratio, count in h["branches"])
    logic = h["c_switched"] * c["vdd"] * c["f_clk"]
    return {"i_bias": i_b, "mirrors": n, "logic": logic, "total": i_b * n + logic, "v_pb": v_pb, "r_string": r_string}


def idd_hand_record(kit, spec, out: dict, corners) -> dict:
    w = _w(spec)
    t0 = spec.conditions["temp_nom"]
    items, notes = {}, []
    for cn in corners:
        vths = [r["vth"] for r in out["runs"].values() if r["corner"] == cn and r["temp"] == t0]
        h = hand_current(kit, spec, cn, float(np.mean(vths)))
        items[cn] = (out["corners"][cn]["idd"], h["total"])
        notes.append(f"{cn}: bias {h['i_bias'] * 1e6:.3f} uA x {h['mirrors']:.2f} + logic {h['logic'] * 1e9:.0f} nA")
    return witness.record("idd", "hand count: bias V(pb)/R(rppd string) times the branches' mirror ratios, plus "
                          "C V f of the clocked logic", out["figures"]["idd"], max(v[1] for v in items.values()),
                          w["idd_hand"]["tol"], "ratio", "A", items, note="; ".join(notes))


# ---------------------------------------------------------------- counts: count_vs_model, chain_reading

def read_bits(spec, run_dir: Path, chain: bool = False) -> dict:
    """The bitstream re-read from mod.raw: bs averaged over the middle of each cycle (from a fifth
    to nine tenths of the period after the clock falls: the capture is long done, the next not
    begun), and the state the first decision reads (the end of the phase 1 before it)."""
    c = spec.conditions
    p = Path(run_dir) / "mod.raw"
    r = _raw(p, ["time", "v(bs)", "v(x1.vo)"])
    t = r["time"]
    per = 1.0 / c["f_clk"]
    off = c["chain_settle"] if chain else 0.0
    falls = off + (3 + np.arange(c["n_short"])) * per
    if falls[-1] + per > t[-1]:
        raise AvocetError(f"waveform ends at {t[-1]:.4g} s, before the last cycle's end", p)
    bits = []
    for f in falls:
        a, b = f + 0.2 * per, f + 0.9 * per
        m = (t > a) & (t < b)
        tt = np.concatenate([[a], t[m], [b]])
        vv = np.concatenate([[np.interp(a, t, r["v(bs)"])], r["v(bs)"][m], [np.interp(b, t, r["v(bs)"])]])
        mean = np.sum(np.diff(tt) * (vv[1:] + vv[:-1]) / 2) / (b - a)
        bits.append(int(mean > c["vdd"] / 2))
    return {"bits": np.array(bits), "v_reset": float(np.interp(falls[0] - 0.05 * per, t, r["v(x1.vo)"]))}


def free_model_count(spec, run: dict, ota: dict, v_reset: float) -> int:
    """The free-running bit-true model from the same reset, fed the run's levels and the OTA's
    gain and offset at its corner and temperature."""
    m = spec.checks["model"]
    c = spec.conditions
    cu = m["c_unit"]
    p = dsm_model.Params(c1=cu, c4=m["ratio"] * cu, cint=m["cint_units"] * cu, vcm=run["vcm"], vth=run["vth"],
                         gain=10 ** (ota["gain_db"] / 20), vos_ota=ota["offset_at"][run["temp"]], v_reset=v_reset)
    return dsm_model.run(run["vi"], run["vh"], c["n_short"], p).count


def count_record(spec, run_root: Path, out: dict) -> dict:
    items = {}
    for k, r in out["runs"].items():
        if r["kind"] not in ("range", "extreme"):
            continue
        rb = read_bits(spec, Path(run_root) / k)
        model = free_model_count(spec, r, out["ota"][r["corner"]], rb["v_reset"])
        items[k] = (abs(r["model"]["diff"]), abs(int(rb["bits"].sum()) - model))
    return witness.record("count_vs_model", "bitstream re-read from each run's mod.raw (bs averaged over each "
                          "cycle), against the free-running model", out["figures"]["count_vs_model"],
                          max(v[1] for v in items.values()), _w(spec)["count_tol"], "diff", "counts", items)


def x_reading(count: int, n: int) -> float:
    bs = count / n
    return 5 * bs / (1 + 4 * bs)


def chain_record(spec, run_root: Path, out: dict) -> dict:
    """X from the re-read count against V_I/VDACS_H from the chain's operating point, in counts of X."""
    c = spec.conditions
    n = c["n_short"]
    items = {}
    for t in c["temps"]:
        d = Path(run_root) / f"chain_{t}C"
        op = _raw(d / "op.raw", ["v(vi)", "v(vh)"])
        count = int(read_bits(spec, d, chain=True)["bits"].sum())
        x, x_true = x_reading(count, n), float(op["v(vi)"][0] / op["v(vh)"][0])
        one = x_reading(min(count + 1, n), n) - x
        items[f"{t}C"] = (abs(out["chain"]["temps"][t]["x_err_counts"]), abs(x - x_true) / one)
    return witness.record("chain_reading", "count re-read from each chain run's mod.raw, X = 5 bs/(1 + 4 bs) "
                          "against V_I/VDACS_H of its operating point", out["figures"]["chain_reading"],
                          max(v[1] for v in items.values()), _w(spec)["chain_tol"], "diff", "counts", items)


# ---------------------------------------------------------------- c_per_count, conv_time

def c_per_count_record(spec, out: dict) -> dict:
    c = spec.conditions
    temps = out["chain"]["temps"]
    tt = np.array(sorted(temps, key=float), dtype=float)
    keys = sorted(temps, key=float)
    vi = np.array([temps[k]["vi"] for k in keys])
    vh = np.array([temps[k]["vh"] for k in keys])
    bs = vi / (5 * vh - 4 * vi)
    wit = float((tt[-1] - tt[0]) / (c["n_design"] * (bs[-1] - bs[0])))
    return witness.record("c_per_count", "numpy: (T_hi - T_lo)/(N (bs_hi - bs_lo)), bs = V_I/(5 VH - 4 V_I) from "
                          "the chain's DC levels", out["figures"]["c_per_count"], wit, _w(spec)["exact_tol"],
                          "ratio", "C")


def conv_time_record(spec, out: dict) -> dict:
    c = spec.conditions
    return witness.record("conv_time", "hand: N cycles at f_clk", out["figures"]["conv_time"],
                          c["n_design"] * (1.0 / c["f_clk"]), _w(spec)["exact_tol"], "ratio", "s")


# ---------------------------------------------------------------- sampling_error.dc_level

def dc_level_residual(spec, run_dir: Path, before: float | None = None) -> float:
    """Largest distance of V_I or VDACS_H, held on the array as each phase 1 ends, from the same
    node's unclocked level (the chain's operating point): what the node still lacks of the level
    it settles to, read without extrapolating. The array's average load moves that level by
    about 1 uV (the loading shift), under 1 % of the residual."""
    c = spec.conditions
    before = _w(spec)["settle_dc"]["before"] if before is None else before
    d = Path(run_dir)
    op = _raw(d / "op.raw", ["v(vi)", "v(vh)"])
    r = _raw(d / "mod.raw", ["time", "v(vi)", "v(vh)"])
    t = r["time"]
    per = 1.0 / c["f_clk"]
    # phase 1 (clock high) ends as the clock falls, at whole periods; the first after the reset's
    # release holds cycle 0's inputs
    ends = c["chain_settle"] + (4 + np.arange(c["n_short"] - 1)) * per
    if ends[-1] > t[-1]:
        raise AvocetError(f"waveform ends at {t[-1]:.4g} s, before the last phase 1 ends", d / "mod.raw")
    return float(max(np.abs(np.interp(ends - before, t, r[k]) - op[k][0]).max() for k in ("v(vi)", "v(vh)")))


def sampling_record(spec, run_root: Path, out: dict) -> dict:
    c = spec.conditions
    items = {f"{t}C": (out["chain"]["temps"][t]["sampling_error"],
                       dc_level_residual(spec, Path(run_root) / f"chain_{t}C")) for t in c["temps"]}
    return witness.record("sampling_error", "V_I and VDACS_H at each phase 1's end against their unclocked "
                          "levels (the chain's operating point), read from the chain runs' raw",
                          out["figures"]["sampling_error"], max(v[1] for v in items.values()),
                          _w(spec)["settle_dc"]["tol"], "ratio", "V", items)


# ---------------------------------------------------------------- all of them

def measure(kit, spec, run_root: Path, out: dict, corners) -> dict:
    run_root = Path(run_root)
    recs = {}
    if delay_cases(spec, corners):
        recs["comp_delay.step_deck"] = delay_record(spec, run_root, out, corners)
    recs.update({"model_agree.comparator_polarity": polarity_record(spec, run_root, out, corners),
            "idd.charge": idd_charge_record(spec, run_root, out),
            "idd.hand": idd_hand_record(kit, spec, out, corners),
            "count_vs_model.recount": count_record(spec, run_root, out),
            "conv_time.hand": conv_time_record(spec, out)})
    if "mc" in out and "tt" in corners:
        recs["comp_offset.pelgrom"] = offset_record(kit, spec, run_root, out)
    if "chain" in out:
        recs["c_per_count.numpy"] = c_per_count_record(spec, out)
        recs["chain_reading.recount"] = chain_record(spec, run_root, out)
        recs["sampling_error.dc_level"] = sampling_record(spec, run_root, out)
    return recs
