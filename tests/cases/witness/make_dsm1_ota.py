"""Write dsm1_ota.json: the OTA witnesses' per-corner numbers and the figures they are held against,
from one real dsm1 sign-off (schematic view, its run folders kept):

    .venv/bin/python tests/cases/witness/make_dsm1_ota.py [BUILD/dsm1]

BUILD/dsm1 holds results.json and sim_schematic/ (default: the project's build folder). Kept:
  out   the parts of the sign-off's results the records read: the figures, the OTA's per-corner
        figures with their output levels, each modulator run's corner, kind and settled states,
        the local Monte Carlo's OTA offsets and its 3-sigma figures
  wit   witness_ota.read_witness of the same run folders (without the devices' full operating points)
  real  numbers for the planted errors, read from the same run's bench files: the open-loop gain's
        -3 dB frequency and the 0 dB crossing's sample on the far side (ota bench, output at VCM)
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(ROOT))

from avocet import project                      # noqa: E402
from avocet.kits import get_kit                 # noqa: E402
from avocet.rawdata import read_raw             # noqa: E402


def bench_edges(run_dir: Path) -> dict:
    """From the OTA bench's AC file at VCM: where |A| is 3 dB below its value at the sweep's start,
    and the first sample below unity (the crossing read on the far edge of its interval)."""
    ac = read_raw(run_dir / "ota_ac.raw")
    f = np.real(ac["frequency"])
    a = np.abs(-ac["v(out)"] / ac["v(inn)"])
    k3 = int(np.nonzero(a < a[0] / math.sqrt(2))[0][0])
    k0 = int(np.nonzero(a < 1)[0][0])
    return {"f_3db": float(np.interp(-3.0, [20 * np.log10(a[k3] / a[0]), 20 * np.log10(a[k3 - 1] / a[0])],
                                     [f[k3], f[k3 - 1]])),
            "f_first_below_unity": float(f[k0])}


def main(build: Path) -> Path:
    b = project.block("dsm1")
    spec = b.spec
    kit = get_kit("ihp-sg13g2")
    res = json.loads((build / "results.json").read_text())
    sch = res["schematic"]
    runs = build / "sim_schematic"
    w = b.module("witness_ota")
    mode = res.get("mode") or sch.get("mode")
    corners = spec.conditions["corners_full" if mode == "full" else "corners"]
    corners = [cn for cn in corners if cn in sch["ota"]]
    dut = w._dut_of(runs, spec, corners)
    wit = w.read_witness(kit, spec, runs, corners, w.ota_devices(dut))
    for c in wit["corners"].values():
        c.pop("op")
    out = {"figures": sch["figures"],
           "ota": {cn: {k: o[k] for k in ("gain_db", "ugbw", "pm", "swing", "offset", "levels")}
                   for cn, o in sch["ota"].items()},
           "runs": {n: {"corner": r["corner"], "kind": r["kind"], "overflow": r["overflow"]}
                    for n, r in sch["runs"].items()},
           "mc": {"samples": sch["mc"]["samples"], "ota_offset": sch["mc"]["ota_offset"],
                  "comp_offset": sch["mc"]["comp_offset"], "ota_offsets": sch["mc"]["ota_offsets"]}}
    real = {cn: bench_edges(runs / f"ota_{cn}_{0.0:+.3f}") for cn in wit["corners"]}
    data = {"about": "dsm1 OTA witnesses from one real sign-off (tests/cases/witness/make_dsm1_ota.py)",
            "mode": mode, "corners": corners, "out": out, "wit": wit, "real": real}
    dest = HERE / "dsm1_ota.json"
    dest.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return dest


if __name__ == "__main__":
    print(main(Path(sys.argv[1]) if len(sys.argv) > 1 else project.build_root() / "dsm1"))
