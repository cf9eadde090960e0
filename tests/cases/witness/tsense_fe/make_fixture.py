"""Write the tsense_fe witness fixtures of tests/test_tsense_fe_witness.py from a real run.

    PDK=ihp-sg13g2 AVOCET_JOBS=2 AVOCET_BUILD=<build> avocet sim tsense_fe --mode ci
    python tests/cases/witness/tsense_fe/make_fixture.py <build>/tsense_fe

reads that CI-mode schematic sign-off (results.json, corners_schematic.csv, mc_schematic.csv and
the start-up runs under sim_schematic/) and writes beside this script:

    records.json            the view's figures, per-corner figures and witness records, and for
                            each witness the figures its planted errors put in the record: the
                            figure read with its sense or edge swapped and at the opposite
                            extreme of its items, each computed here from the run's own data
    corners.csv             the corner table (corner, supply, temperature, V_I, VDACS_H) read
                            from the corner runs' raw files at full precision

No waveform is written: the tests read the slowest start-up's raw from the CI sign-off's own run.

Run again whenever the design or the witnesses change.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np
import pandas as pd

HERE = Path(__file__).parent
REPO = HERE.parents[3]
sys.path.insert(0, str(REPO))

from avocet import project  # noqa: E402
from avocet.rawdata import read_raw  # noqa: E402

def band_times(t, v, target, settle):
    """(first sample inside the band, first sample after the last one outside) of one waveform."""
    inside = np.abs(v - target) <= settle * abs(target)
    first = float(t[int(np.argmax(inside))]) if inside.any() else float("inf")
    out = np.flatnonzero(~inside)
    last = float(t[out[-1] + 1]) if out.size and out[-1] + 1 < len(t) else float("inf")
    return first, last


def main(build: Path):
    spec = project.block("tsense_fe").spec
    c = spec.conditions
    res = json.loads((build / "results.json").read_text())["schematic"]
    fig = res["figures"]
    cor = pd.read_csv(build / "corners_schematic.csv")
    mc = pd.read_csv(build / "mc_schematic.csv")
    su = pd.read_csv(build / "startup_schematic.csv")
    runs = build / "sim_schematic"
    planted = {}

    # start-up: the first entry into the band instead of the last exit; V_I alone or VDACS_H alone
    # (one signal only); the least of the corners and temperatures instead of the worst
    first, last, per_sig = [], [], {"V_I": [], "VDACS_H": []}
    for _, r in su.iterrows():
        w = read_raw(runs / f"startup_{r['corner']}_{int(r['temp'])}C" / "startup.raw")
        for sig, trace, dc in (("V_I", "v(vi)", "vi_dc"), ("VDACS_H", "v(vdacs_h)", "vh_dc")):
            f, l_ = band_times(w["time"], w[trace], r[dc], c["startup_settle"])
            first.append(f)
            last.append(l_)
            per_sig[sig].append(l_)
    assert max(last) == fig["startup"], "the last-exit reading here must be the figure's"
    planted["startup.last_exit"] = {
        "swapped": {"first entry into the band": max(first), "V_I alone": max(per_sig["V_I"]),
                    "VDACS_H alone": max(per_sig["VDACS_H"])},
        "min_for_max": float(su["startup"].min())}

    # supply shift: the signed shift's least (1.32 V reading less the 1.08 V one) for the largest
    # spread; the spread in X instead of degrees; the least corner's
    signed, in_x = [], []
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    for cn in c["corners"]:
        x = {v: cor[(cor["corner"] == cn) & np.isclose(cor["vdd"], v)].sort_values("temp") for v in vdds}
        temps = x[c["vdd"]]["temp"].to_numpy(float)
        xv = {v: (d["vi"] / d["vh"]).to_numpy() for v, d in x.items()}
        coef = np.polyfit(xv[c["vdd"]], temps, c["master_order"])
        signed.append(float((np.polyval(coef, xv[vdds[2]]) - np.polyval(coef, xv[vdds[0]])).min()))
        arr = np.array(list(xv.values()))
        in_x.append(float((arr.max(0) - arr.min(0)).max()))
    planted["supply_shift.numpy"] = {
        "swapped": {"signed shift's least": min(signed), "spread in X, not degrees": max(in_x)},
        "min_for_max": min(res["corners"][cn]["supply_shift"] for cn in c["corners"])}

    # margin: V_I - VDACS_H; the most of the items' least margins
    vi_minus = min(float((cor["vi"] - cor["vh"]).min()), float((mc["vi"] - mc["vh"]).min()))
    items = res["witnesses"]["margin.numpy"]["items"]
    planted["margin.numpy"] = {"swapped": {"V_I - VDACS_H": vi_minus},
                               "min_for_max": max(it["figure"] for it in items.values())}

    # error rows: the trim inverted (the nominal trimmed onto the part: the sense of the trim
    # swapped), the other row's trim; the least temperature of the combined curve
    tt = cor[(cor["corner"] == "tt") & np.isclose(cor["vdd"], c["vdd"])].sort_values("temp")
    temps = tt["temp"].to_numpy(float)
    x_tt = (tt["vi"] / tt["vh"]).to_numpy()

    def parts(pop):
        return np.array([g.sort_values("temp")["x"].to_numpy() for _, g in mc[mc["population"] == pop].groupby("sample")])

    def trim(p, nominal, key, inverted=False, points=None):
        coef = np.polyfit(nominal, temps, c["master_order"])
        a, b = (nominal, p) if inverted else (p, nominal)
        if key == "err_2pt":
            t1, t2 = points or c["cal_two_point"]
            a1, a2 = np.interp(t1, temps, a), np.interp(t2, temps, a)
            b1, b2 = np.interp(t1, temps, b), np.interp(t2, temps, b)
            g = (b2 - b1) / (a2 - a1)
            return np.polyval(coef, g * p + (b1 - g * a1)) - temps
        g = np.interp(c["cal_one_point"], temps, b) / np.interp(c["cal_one_point"], temps, a)
        return np.polyval(coef, g * p) - temps

    def combined(key, **kw):
        st = {}
        for pop in ("global", "local"):
            P = parts(pop)
            nom = P.mean(0)
            e = np.array([trim(p, nom, key, **kw) for p in P])
            st[pop] = (e.mean(0), e.std(0, ddof=1), trim(x_tt, nom, key, **kw))
        mu = st["global"][0] + st["local"][0] - st["local"][2]
        return mu, st["global"][1], st["local"][1]

    for key, other in (("err_2pt", "err_1pt"), ("err_1pt", "err_2pt")):
        mu, sg, sl = combined(key)
        per_t = np.abs(mu) + 3 * np.hypot(sg, sl)
        # the table holds 9 significant digits: that rounding alone moves the figure by a few 1e-6
        assert abs(per_t.max() / fig[key] - 1) < 1e-4, key
        mu_i, sg_i, sl_i = combined(key, inverted=True)
        planted[f"{key}.numpy"] = {
            "swapped": {"trim inverted (nominal onto the part)": float(np.max(np.abs(mu_i) + 3 * np.hypot(sg_i, sl_i))),
                        f"the {other} trim": fig[other]},
            "min_for_max": float(per_t.min())}
        # the joint population is a sampling witness (1 +- 0.37): it sees the other row's trim, not
        # standard deviations added in place of variances (a third more here); that one is kept to
        # show the limit
        planted[f"{key}.joint"] = {
            "swapped": {f"the {other} trim": fig[other]},
            "not_seen": {"standard deviations added, not variances": float(np.max(np.abs(mu) + 3 * (sg + sl)))},
            "min_for_max": float(per_t.min())}
        if key == "err_2pt":
            # the two trim points in the other order give the same line: that swap cannot show
            mu_s, sg_s, sl_s = combined(key, points=tuple(reversed(c["cal_two_point"])))
            planted[f"{key}.numpy"]["points_reversed_same"] = float(np.max(np.abs(mu_s) + 3 * np.hypot(sg_s, sl_s)))

    # supply current: the source's current in its own sense (ngspice's i(vdd) is negative)
    planted["idd.hand"] = {"swapped": {"i(vdd), the source's sign": -fig["idd"]}, "min_for_max": None}

    out = {"source": "CI-mode schematic sign-off of tsense_fe (avocet sim tsense_fe --mode ci)",
           "figures": fig, "corners": {cn: {k: v for k, v in r.items() if k != "at"} for cn, r in res["corners"].items()},
           "witnesses": res["witnesses"], "startup": su.to_dict(orient="records"),
           "mc_margin_min": {p: m["min"] for p, m in res["mc"]["margin"].items()}, "planted": planted}
    (HERE / "records.json").write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")

    # the sign-off's CSV holds 9 significant digits: the raw files' doubles, for the witnesses' own tolerances
    full = []
    for cn in c["corners"]:
        for v in vdds:
            r = read_raw(runs / f"dc_{cn}_{v:.2f}V" / "dc_temp.raw")
            full.append(pd.DataFrame({"corner": cn, "vdd": v, "temp": r["temp-sweep"], "vi": r["v(vi)"],
                                      "vh": r["v(vdacs_h)"]}))
    pd.concat(full).to_csv(HERE / "corners.csv", index=False, float_format="%.17g")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(Path(sys.argv[1]))
