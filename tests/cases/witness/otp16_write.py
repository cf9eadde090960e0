"""Writes otp16_ci.json, the otp16 witness tests' input, from a CI sign-off of otp16.

    python tests/cases/witness/otp16_write.py <build folder of otp16>

The build folder holds results.json and sim_schematic/ (e.g. the folder `avocet sim otp16 --mode ci`
wrote under AVOCET_BUILD). Kept: the rows' figures, the witness records and the numbers each witness
read (results' witness_data), the corner reads' summaries, the spacing sweeps, idle and header sweeps,
the trips, the Monte Carlo summary; and, read here from the runs' waveforms, what the planted errors
need beyond them: each corner read's energy with the vdd current's sign swapped.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from avocet.rawdata import read_raw  # noqa: E402


def swapped_sign_energy(run: Path) -> float:
    """The largest read energy after the first with i(vdd) taken with the wrong sign: each read's
    cycle from one strobe input rising edge's start to the next, V x charge of each supply."""
    deck = (run / "read.spice").read_text()
    vdd = float(re.search(r"^Vdd vdd 0 (\S+)$", deck, re.M).group(1))
    vpp = float(re.search(r"^Vpp vpp 0 (\S+)$", deck, re.M).group(1))
    r = {k: np.real(v) for k, v in read_raw(run / "read.raw").items()}
    t, stb = r["time"], r["v(stb)"]
    up = np.nonzero((stb[1:] > 0.5 * stb.max()) & (stb[:-1] <= 0.5 * stb.max()))[0]
    starts = []
    for i in up:
        j = i
        while j > 0 and stb[j] > 0.01 * stb.max():
            j -= 1
        starts.append(t[j])
    bounds = starts + [t[-1]]

    def charge(i):
        q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
        return np.diff(np.interp(bounds, t, q))
    e = vdd * charge(-r["idd"]) + vpp * charge(r["ipp"])
    return float(max(e[1:]))


def main(build: Path, out: Path) -> None:
    res = json.loads((build / "results.json").read_text())
    sch = res["schematic"]
    runs = build / "sim_schematic"
    keep = {k: sch[k] for k in ("figures", "worst_at", "witnesses", "witness_data", "reads", "slowest",
                                "spacing_sweeps", "idle", "header", "trips")}
    keep["mode"] = res.get("mode") or sch.get("mode")
    keep["mc"] = {"by_corner": sch["mc"]["by_corner"], "combined_at": sch["mc"]["combined_at"],
                  "populations": {p: {k: x[k] for k in ("samples", "misreads", "sigma", "mean", "r_ref", "corner")}
                                  for p, x in sch["mc"]["populations"].items()}}
    keep["array_mc"] = sch["array_mc"]
    keep["planted"] = {"energy_vdd_sign_swapped": {n: swapped_sign_energy(runs / n) for n in sch["reads"]}}
    out.write_text(json.dumps(keep, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    b = Path(sys.argv[1])
    main(b, Path(__file__).with_name("otp16_ci.json"))
