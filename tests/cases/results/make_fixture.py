"""Remake tsense_fe_full.json and tsense_fe_full/*.csv from a passing full sign-off (build/tsense_fe),
dsm1.json from a passing dsm1 sign-off (`make_fixture.py dsm1 [build/dsm1]`) and otp16.json from a
passing otp16 sign-off (`make_fixture.py otp16 [build/otp16]`) and tsense.json from a sensor
sign-off (`make_fixture.py tsense [build/tsense]`).

The sandbox tests seed a project copy with these as "the previous sign-off": they must be a
passing full sign-off of the committed design, trimmed to stay small (three corners, every
tenth temperature, five Monte Carlo samples a population in the tables; the start-up table keeps
every run of the three corners, one row a run).

    .venv/bin/python tests/cases/results/make_fixture.py [build/tsense_fe]
    .venv/bin/python tests/cases/results/make_fixture.py faults [build-test [BLOCK ...]]

The planted faults' outcomes come with each sign-off; `faults` takes them alone from the tests'
own sign-off (build-test/, written by `make test`), for a change of the faults that moves no figure.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pandas as pd

HERE = Path(__file__).parent
KEEP = ("tt", "ff_wcs", "ss_bcs")
STEP = 10       # every tenth temperature point
SAMPLES = 5     # Monte Carlo samples a population kept in the tables


def trim_curve(c: dict) -> dict:
    return {k: v[::STEP] if isinstance(v, list) else v for k, v in c.items()}


def trim_view(v: dict) -> dict:
    v = dict(v)
    v["corners"] = {k: c for k, c in v["corners"].items() if k in KEEP}
    v["curves"] = {k: trim_curve(c) for k, c in v["curves"].items() if k in KEEP}
    if "vh_witness" in v:
        v["vh_witness"] = {k: w for k, w in v["vh_witness"].items() if w["corner"] in KEEP}
    if "mc" in v:
        v["mc"] = dict(v["mc"])
        v["mc"]["bands"] = {k: trim_curve(b) for k, b in v["mc"]["bands"].items()}
    return v


def main(build: Path) -> None:
    data = json.loads((build / "results.json").read_text())
    assert data.get("mode") == "full", "the fixture is a full sign-off"
    assert data.get("faults") and all(f["caught"] for f in data["faults"].values()), "every planted fault caught"
    out = {"_about": "A passing full sign-off of tsense_fe, trimmed (3 corners, every 10th curve point; "
                     "the tables beside it keep 5 Monte Carlo samples a population): the previous results "
                     "the sandbox tests seed and must find unchanged. Remade by make_fixture.py."}
    for k, v in data.items():
        out[k] = trim_view(v) if k in ("schematic", "extracted") else v
    (HERE / "tsense_fe_full.json").write_text(json.dumps(out, indent=1) + "\n")
    tables = HERE / "tsense_fe_full"
    tables.mkdir(exist_ok=True)
    for f in sorted(build.glob("*.csv")):
        df = pd.read_csv(f)
        df = df[df["corner"].isin(KEEP)] if "corner" in df else df[df["sample"] < SAMPLES]
        if not f.name.startswith("startup_"):   # thinning its few temperatures would drop whole start-up runs
            temps = sorted(df["temp"].unique())[::STEP]
            df = df[df["temp"].isin(temps)]
        (tables / f.name).write_text(df.to_csv(index=False, float_format="%.6g"))


def dsm1(build: Path) -> None:
    """dsm1's previous sign-off for the sandbox: every row measured and passing (its runs kept)."""
    data = json.loads((build / "results.json").read_text())
    assert data["schematic"]["figures"]["model_agree"] is True, "a passing dsm1 sign-off"
    out = {"_about": "A passing sign-off of dsm1 (CI corners): the previous results the sandbox seeds. "
                     "Remade by make_fixture.py dsm1.", **data}
    (HERE / "dsm1.json").write_text(json.dumps(out, indent=1) + "\n")


OTP_KEEP = ("tt", "ff_bcs", "ss_wcs")


def otp16(build: Path) -> None:
    """otp16's previous sign-off for the sandbox: every row measured and passing, its per-corner
    tables trimmed to three corners (the figures are the whole sign-off's)."""
    data = json.loads((build / "results.json").read_text())
    sch = data["schematic"]
    figs = sch["figures"]
    assert all(r in figs for r in ("bits_correct", "idle_leak", "trip_spread")), "a whole otp16 sign-off"
    assert figs["bits_correct"] is True and figs["pattern_test"] is True, "a passing otp16 sign-off"
    for key in ("corners", "res", "idle", "header", "idle_witness"):
        sch[key] = {k: v for k, v in sch[key].items() if k in OTP_KEEP}
    for key in ("reads", "trips"):
        sch[key] = {k: v for k, v in sch[key].items() if v["corner"] in OTP_KEEP}
    out = {"_about": f"A passing sign-off of otp16 ({data.get('mode')} mode), its per-corner tables trimmed to "
                     f"{', '.join(OTP_KEEP)}: the previous results the sandbox seeds. Remade by make_fixture.py otp16.",
           **data}
    (HERE / "otp16.json").write_text(json.dumps(out, indent=1) + "\n")


def tsense(build: Path) -> None:
    """The sensor's previous sign-off for the sandbox: every row but the area measured, every planted
    term caught; the dies' counts and the corner parts' per-supply counts dropped (the figures and
    the witness records made from them are the whole run's)."""
    data = json.loads((build / "results.json").read_text())
    sch = data["schematic"]
    assert all(r in sch["figures"] for r in ("err_2pt", "err_1pt", "supply_shift", "no_overflow")), "a whole sign-off"
    assert data.get("faults") and all(f["caught"] for f in data["faults"].values()), "every planted term caught"
    for s in sch["supply"].values():
        s.pop("counts", None)
    sch["mc"].pop("counts", None)       # the witness records computed from them stay
    out = {"_about": f"A sign-off of tsense ({data.get('mode')} mode), its dies' and corner parts' counts dropped: the "
                     f"previous results the sandbox seeds. Remade by make_fixture.py tsense.", **data}
    (HERE / "tsense.json").write_text(json.dumps(out, indent=1) + "\n")


FIXTURES = {"tsense_fe": "tsense_fe_full.json", "dsm1": "dsm1.json", "otp16": "otp16.json", "tsense": "tsense.json"}


def faults(tests_build: Path, names=tuple(FIXTURES)) -> None:
    """Each fixture's planted-fault outcomes replaced by the tests' own sign-off's (build-test/), every
    one caught: for a change of the faults alone, which moves no figure."""
    for name in names:
        fixture = FIXTURES[name]
        got = json.loads((tests_build / name / "results.json").read_text())["faults"]
        assert all(f["caught"] for f in got.values()), f"every planted fault of {name} caught"
        path = HERE / fixture
        data = json.loads(path.read_text())
        data["faults"] = got
        path.write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    root = HERE.parents[2]
    if sys.argv[1:2] == ["faults"]:
        faults(Path(sys.argv[2]) if len(sys.argv) > 2 else root / "build-test", sys.argv[3:] or tuple(FIXTURES))
        sys.exit(0)
    if sys.argv[1:2] in (["dsm1"], ["otp16"], ["tsense"]):
        name = sys.argv[1]
        {"dsm1": dsm1, "otp16": otp16, "tsense": tsense}[name](Path(sys.argv[2]) if len(sys.argv) > 2 else root / "build" / name)
        sys.exit(0)
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "tsense_fe")
