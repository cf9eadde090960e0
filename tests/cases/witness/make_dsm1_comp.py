"""Write tests/cases/witness/dsm1_comp.json from a dsm1 CI-mode schematic sign-off.

    PDK=ihp-sg13g2 .venv/bin/python tests/cases/witness/make_dsm1_comp.py BUILD

BUILD is the AVOCET_BUILD the sign-off ran in (its dsm1/results.json and dsm1/sim_schematic/ are
read). The fixture holds the comparator and modulator witness records of that run and the numbers
their planted-error tests compute the planted figures from: each run's count and model count, the
Monte Carlo offsets, the OTA's 3-sigma figure, each covered run's peak supply current, the chain's
DC levels, the sampling residual read 1 us early, and the settling decks' .meas outputs.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from avocet import project              # noqa: E402
from avocet.rawdata import read_raw     # noqa: E402

OUT = Path(__file__).with_name("dsm1_comp.json")
NAMES = ("comp_delay.step_deck", "comp_offset.pelgrom", "model_agree.comparator_polarity", "idd.charge", "idd.hand",
         "count_vs_model.recount", "c_per_count.numpy", "conv_time.hand", "chain_reading.recount",
         "sampling_error.dc_level")


def main(build: Path) -> None:
    block = project.block("dsm1")
    spec = block.spec
    wc = block.module("witness_comp")
    res = json.loads((build / "dsm1" / "results.json").read_text())["schematic"]
    runs = build / "dsm1" / "sim_schematic"
    recs = {k: res["witnesses"][k] for k in NAMES}
    covered = [k for k, r in res["runs"].items() if r["kind"] in ("range", "extreme")
               and r["temp"] == spec.conditions["temp_nom"]]
    peak = {k: float(np.real(read_raw(runs / k / "mod.raw")["idd"]).max()) for k in covered}
    early = {f"{t}C": wc.dc_level_residual(spec, runs / f"chain_{t}C", before=1004e-9) for t in spec.conditions["temps"]}
    meas = {n: (runs / n / "comp_step.meas").read_text() for n, *_ in wc.delay_cases(spec, spec.conditions["corners"])}
    fx = {"source": "dsm1 CI-mode schematic sign-off (avocet sim dsm1 --mode ci)", "records": recs,
          "figures": res["figures"], "comp_delay": res["comp_delay"],
          "runs": {k: {"corner": r["corner"], "temp": r["temp"], "kind": r["kind"], "idd": r["idd"],
                       "count": r["model"]["count"], "model": r["model"]["model"]} for k, r in res["runs"].items()},
          "n_short": res["n_short"], "n_design": res["n_design"], "f_clk": res["f_clk"],
          "mc": {"comp_offsets": res["mc"]["comp_offsets"], "ota_figure": res["mc"]["ota_offset"]["figure"],
                 "comp_figure": res["mc"]["comp_offset"]["figure"]},
          "idd_peak": peak, "corners_idd": {cn: v["idd"] for cn, v in res["corners"].items() if "idd" in v},
          "chain": {t: {k: v[k] for k in ("vi", "vh", "count", "x_true", "x_err_counts", "sampling_error")}
                    for t, v in res["chain"]["temps"].items()},
          "sampling_early": early, "step_meas": meas}
    OUT.write_text(json.dumps(fx, indent=1) + "\n")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
