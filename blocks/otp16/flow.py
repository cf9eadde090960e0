"""otp16 benches and measures: the fuse window at every corner, the trip point, Monte Carlo, the pattern
test, idle leakage, read timing and energy.

Every condition (supplies, temperatures, corners, seeds, the window, the read timing) comes from
spec.yaml. A read bench is a sequence of reads in one transient: the read path wakes (sleep falls), is
reset, then each read raises the strobe, clocks the flops and drops the strobe; between reads every
fuse's programmed gap moves to the next word's state (the fuse's simulation view). Each read is checked
twice: q just before its clock edge must still be the previous word (so a flop that takes the wrong
edge, or a stuck bit, cannot pass) and q after it must be the word the fuses hold.

The sixteen bits are one repeated cell, so most reads run on a slice of the array (avocet.slice): bit 0
as drawn and bit 1 standing for the other fifteen (m = 15), so the strobe and clock drivers and the header
carry sixteen bits' load while ngspice solves two bits' devices. The whole array runs where bits can
couple (the pattern test) and where the slice is held against it: the corner read at typical and at a
slow case, the trip search there, and a short local-mismatch Monte Carlo (the slice witness).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from avocet import bench, measures, ngspice, witness, yieldstats
from avocet import slice as slicer
from avocet.errors import AvocetError
from avocet.project import write_text
from avocet.rawdata import read_raw

HERE = Path(__file__).parent
BENCHES = HERE / "benches"
FUSE_MODEL = HERE / "otp16_fuse.spice"
NB = 16
MASK = (1 << NB) - 1
MC_EDGE_READS = 2
# the instances of one bit in the block's netlist (sense cell, fuse, reference, program device and its
# twin, flop), each followed by the bit's number
BIT_CELLS = ("XS", "XF", "XR", "XMPG", "XMPD", "XFF")
# the bits a slice bench holds: bit 0 as drawn (its figures are the slice's) and bit 1, the lumped load
SLICE_BITS = (0, 1)
FIGURE_BIT = 0
CONDITIONS = ("vdd", "vdd_range", "temps", "temp_nom", "temp_range", "temp_step", "mc_seed", "mc_seed_global")
# Time-step settings a read bench is tried with, in order (the kit's PSP models can stall ngspice on a
# switching edge under one setting and pass it under another); a setting that passes but computes
# wrongly is caught by the read checks themselves.
# rshunt (1 Tohm from every node to ground, 1.2 pA at the supply) gives the latch's nodes a DC path
# while both sides of a near-balanced decision are off: without it the trip search's reads stall on a
# singular matrix there.
STEP_LADDER = (("method=gear rshunt=1e12", 0.5e-9), ("method=gear rshunt=1e12 trtol=3", 0.25e-9),
               ("method=gear rshunt=1e12 maxord=1", 0.1e-9), ("method=gear rshunt=1e12 vntol=1e-5 trtol=1", 0.05e-9))
# a programmed gap's log10 (ohm) for the link as drawn (0.1 ohm: no gap) and an open link (1 Gohm)
GAP_NONE, GAP_OPEN = -1.0, 9.0


# ---------------------------------------------------------------- the spec's checks, before any run

def check_spec(kit, spec) -> None:
    """What the benches read from spec.yaml's checks, checked before the first run: a slip names the
    file and line instead of surfacing as a failed read an hour later."""
    chk = spec.checks

    def need(ok, cause, *path):
        if not ok:
            raise AvocetError(cause, spec.path, spec.line("checks", *path))

    def number(*path):
        v = chk
        for k in path:
            need(isinstance(v, dict) and k in v, f"'{'.'.join(map(str, path))}' missing from checks", *path[:-1])
            v = v[k]
        need(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 and math.isfinite(v),
             f"'{'.'.join(map(str, path))}' must be a number > 0, not {v!r}", *path)
        return v

    def corner(name, *path):
        need(isinstance(name, str) and (name in kit.corners), f"unknown corner {name!r} (known: "
             f"{', '.join(kit.corners)})", *path)

    for k in ("w", "l"):
        number("fuse", k)
        number("reference", k)
    need(number("window", "intact_max") < number("window", "blown_min"),
         "the window's intact_max must lie below its blown_min", "window")
    w = chk.get("word")
    need(isinstance(w, int) and not isinstance(w, bool) and 0 < w < MASK, f"'word' must be a 16-bit word with "
         f"both states in it, not {w!r}", "word")
    tm = {k: number("timing", k) for k in ("edge", "t_wake", "t_rst", "t_cycle", "t_sc", "t_hold", "t_clk",
                                           "state_lead", "pin_step")}
    need(tm["t_wake"] < tm["t_rst"], "timing: the read path must wake (t_wake) before the reset ends (t_rst)",
         "timing", "t_rst")
    need(tm["t_sc"] + max(tm["t_hold"], tm["t_clk"]) + 2 * tm["edge"] < tm["t_cycle"] - tm["state_lead"],
         "timing: strobe and clock must be low again before the fuse states move for the next read",
         "timing", "t_cycle")
    rng = chk["trip"].get("sar_range")
    need(isinstance(rng, list) and len(rng) == 2 and all(isinstance(x, (int, float)) for x in rng)
         and 0 < rng[0] < 1 < rng[1], f"trip.sar_range must be [low < 1, high > 1] around the reference, not {rng!r}",
         "trip", "sar_range")
    n = chk["trip"].get("sar_reads")
    need(isinstance(n, int) and not isinstance(n, bool) and 2 <= n <= 12, f"trip.sar_reads must be a whole number "
         f"of reads, 2..12, not {n!r}", "trip", "sar_reads")
    sw = number("timing", "sar_window")
    need(sw > 2 * tm["edge"], "timing: the trip search's step window must be longer than its two edges",
         "timing", "sar_window")
    need(sw + tm["t_sc"] + tm["t_clk"] + 2 * tm["edge"] < tm["t_cycle"] - tm["state_lead"],
         "timing: the trip search's step must end before the next read's states move", "timing", "sar_window")
    number("trip", "tol")
    worst = chk.get("mc", {}).get("worst_corner")
    corner(worst, "mc", "worst_corner")
    c = spec.conditions
    # its Monte Carlo is combined around the corner's own trip, which the corner benches measure
    need(all(x in c.get(k, []) for x in (worst, "tt") for k in ("corners", "corners_full")),
         f"mc.worst_corner {worst} and tt must be among both corners and corners_full", "mc", "worst_corner")
    sl = chk.get("slice")
    need(isinstance(sl, dict), "checks.slice is missing: the slice benches need their witness cases", "slice")
    need(isinstance(sl.get("cases"), list) and sl["cases"], "slice.cases must list [corner, temperature, supply]",
         "slice")
    for i, case in enumerate(sl["cases"]):
        need(isinstance(case, list) and len(case) == 3, f"a slice case is [corner, temperature, supply], "
             f"not {case!r}", "slice", "cases", i)
        corner(case[0], "slice", "cases", i)
        # the slice's own read and trip search of the case must be in the plan, in CI and in `make` alike
        need(all(case[0] in c.get(k, []) for k in ("corners", "corners_full")) and case[1] in c.get("temps", [])
             and case[2] in (c.get("vdd"), *c.get("vdd_range", [])),
             f"slice case {case!r}: its corner must be among corners and corners_full, its temperature among "
             f"temps and its supply vdd or an end of vdd_range", "slice", "cases", i)
    number("slice", "tol")
    number("slice", "sigma_k")
    am = sl.get("array_mc")
    need(isinstance(am, int) and not isinstance(am, bool) and am >= 1, f"slice.array_mc must be a whole number "
         f"of samples >= 1, not {am!r}", "slice", "array_mc")
    cases = chk.get("pattern", {}).get("cases")
    need(isinstance(cases, list) and cases, "pattern.cases must list [corner, temperature, supply]", "pattern")
    for i, case in enumerate(cases):
        need(isinstance(case, list) and len(case) == 3, f"a pattern case is [corner, temperature, supply], "
             f"not {case!r}", "pattern", "cases", i)
        corner(case[0], "pattern", "cases", i)
    sp = chk.get("spacing", {})
    corner(sp.get("corner"), "spacing", "corner")
    need(isinstance(sp.get("values"), list) and sp["values"] and all(
        isinstance(x, (int, float)) and 0 < x < tm["t_cycle"] for x in sp["values"]),
        "spacing.values must list strobe-to-clock spacings inside a read cycle", "spacing", "values")
    need(any(x == [sp.get("corner"), sp.get("temp"), sp.get("vdd")] for x in cases),
         "the spacing sweep's case (corner, temp, vdd) must be one of pattern.cases: both are planned at the "
         "slowest corner read", "spacing")
    for k in ("liberty", "flop"):
        need(isinstance(sp.get(k), str) and sp[k], f"spacing.{k} must name the kit's Liberty file and its flop",
             "spacing")
    for k in ("energy_tol", "idle_tol", "margin_tol"):
        number("witness", k)
    for k in ("w", "l", "ng", "off_width"):
        number("header", k)
    band = chk.get("header", {}).get("band")
    need(isinstance(band, list) and len(band) == 2 and 0 < band[0] < 1 < band[1],
         f"header.band must be [low < 1, high > 1], not {band!r}", "header", "band")


# ---------------------------------------------------------------- the reads of a bench

@dataclass(frozen=True)
class Read:
    """One read: the word the fuses hold (bit k = 1: fuse k blown) and how they hold it:
    'edge' (intact at the window's highest resistance, blown at its lowest), 'nominal' (an intact
    link, an open one) or 'sar' (a step of the trip search: each fuse at its own ratio to the
    reference, set by the bench from the bit's earlier reads; the word is what the bits read)."""
    word: int | None
    kind: str = "edge"


def pwl(points) -> str:
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def timing(spec, t_sc: float | None = None) -> dict:
    t = dict(spec.checks["timing"])
    if t_sc is not None:
        t["t_sc"] = t_sc
    return t


def schedule(spec, reads, gap, vdd: float, t_sc: float | None = None) -> dict:
    """PWL sources of a read sequence. gap(k, read) -> log10 of fuse k's programmed gap for that read.

    The read path sleeps at t=0 (its operating point is the idle state), wakes at t_wake, is reset
    until t_rst, and read i starts (strobe rising) at starts[i]; its clock rises t_sc later."""
    tm = timing(spec, t_sc)
    e = tm["edge"]
    first = tm["t_rst"] + tm["t_cycle"]
    starts = [first + i * tm["t_cycle"] for i in range(len(reads))]
    sleep = [(0, vdd), (tm["t_wake"], vdd), (tm["t_wake"] + e, 0)]
    rst = [(0, 0), (tm["t_rst"], 0), (tm["t_rst"] + e, vdd)]
    stb, clk = [(0, 0)], [(0, 0)]
    for s in starts:
        hi = s + tm["t_sc"] + tm["t_hold"]
        # time points pinned on the strobe's flat top, through the latch's decision and the flops'
        # capture: a long step across a regenerating latch is where the kit's PSP models stall ngspice
        pins = np.arange(s + e + tm["pin_step"], hi - tm["pin_step"] / 2, tm["pin_step"])
        stb += [(s, 0), (s + e, vdd)] + [(x, vdd) for x in pins] + [(hi, vdd), (hi + e, 0)]
        clk += [(s + tm["t_sc"], 0), (s + tm["t_sc"] + e, vdd), (s + tm["t_sc"] + tm["t_clk"], vdd),
                (s + tm["t_sc"] + tm["t_clk"] + e, 0)]
    # the fixed states; a trip search's reads keep the last one here and take theirs from the bench
    fixed = [rd if rd.kind != "sar" else next((x for x in reversed(reads[:i]) if x.kind != "sar"), None)
             for i, rd in enumerate(reads)]
    states = []
    for k in range(NB):
        g = [gap(k, rd) if rd is not None else GAP_NONE for rd in fixed]
        pts = [(0, g[0])]
        for i in range(1, len(reads)):
            ts = starts[i] - tm["state_lead"]          # the strobe is low: the latch is precharging
            pts += [(ts - e, g[i - 1]), (ts, g[i])]
        states.append(pwl(pts))
    out = {"sleep": pwl(sleep), "rst": pwl(rst), "stb": pwl(stb), "clk": pwl(clk), "states": states,
           "starts": starts, "t_sc": tm["t_sc"], "tstop": starts[-1] + tm["t_cycle"], "t_cycle": tm["t_cycle"]}
    sar = [i for i, rd in enumerate(reads) if rd.kind == "sar"]
    if sar:
        out["sar"] = sar_schedule(spec, [starts[i] for i in sar], tm, vdd)
    return out


def sar_steps(spec) -> tuple[float, list[float]]:
    """The trip search: its first ratio (the middle of checks.trip.sar_range) and the step after each
    read (a quarter of the range, halved each time), so each read halves the interval the trip is in."""
    lo, hi = spec.checks["trip"]["sar_range"]
    n = spec.checks["trip"]["sar_reads"]
    return (lo + hi) / 2, [(hi - lo) / 4 / 2 ** j for j in range(n)]


def sar_schedule(spec, starts, tm, vdd) -> dict:
    """The bench's search: node x<k> (1 pF) holds bit k's ratio; after each read's clock edge, while
    the latch precharges, a current source moves it one step down if the bit read blown, up if
    intact. dx carries the step's rate during its window (its area is the step exactly)."""
    x0, steps = sar_steps(spec)
    e, tw = tm["edge"], tm["sar_window"]
    pts = [(0, 0)]
    for s, d in zip(starts, steps):
        t_u = s + tm["t_sc"] + tm["t_clk"] + 2 * e
        rate = d / (tw - e)
        pts += [(t_u, 0), (t_u + e, rate), (t_u + tw - e, rate), (t_u + tw, 0)]
    return {"x0": x0, "dx": pwl(pts), "t0": starts[0] - tm["state_lead"], "q_mid": vdd / 2}


def sar_trip(spec, reads_out: list, k: int) -> float:
    """Bit k's trip ratio from its search: the last interval's middle; a search whose every read went
    one way ended on an edge of the range: the trip is outside it (0: below, inf: above)."""
    x, steps = sar_steps(spec)
    qs = [(r["after"] >> k) & 1 for r in reads_out if r["kind"] == "sar"]
    if len(qs) != len(steps):
        raise AvocetError(f"a trip search of {len(steps)} reads found {len(qs)}", spec.path,
                          spec.line("checks", "trip", "sar_reads"))
    if all(qs):
        return 0.0
    if not any(qs):
        return math.inf
    for q, d in zip(qs, steps):
        x += -d if q else d
    return x


def edge_gaps(spec, res: dict):
    """gap(k, read) for a corner and temperature whose link and reference resistances are `res`
    ({'r_link', 'r_ref'}): a fuse's total resistance (link + gap) lands exactly where the read asks."""
    w = spec.checks["window"]
    rl, rr = res["r_link"], res["r_ref"]

    def gap(k, rd: Read) -> float:
        if rd.kind not in ("edge", "nominal"):
            # the trip search's states are the bench's own, not a gap of the schedule
            raise AvocetError(f"a read of kind '{rd.kind}' holds no fixed fuse state (edge or nominal)")
        blown = (rd.word >> k) & 1
        if rd.kind == "nominal":
            return GAP_OPEN if blown else GAP_NONE
        total = w["blown_min"] if blown else w["intact_max"]
        g = total - rl
        if g <= 0:
            raise AvocetError(f"a total fuse resistance of {total:.4g} ohm is below the link's own "
                              f"{rl:.4g} ohm: the window cannot be placed", spec.path, spec.line("checks", "window"))
        return math.log10(g)
    return gap


def alternating(word: int, kind: str, n: int = 3) -> list[Read]:
    """~W, W, ~W, ...: from the reset (all 0) every bit reads both states, each time from the other one."""
    return [Read(word ^ MASK if i % 2 == 0 else word, kind) for i in range(n)]


def corner_reads(spec) -> list[Read]:
    """At the window's edges, then with an intact and an open link: six reads, each flipping every bit."""
    w = spec.checks["word"]
    return alternating(w, "edge") + alternating(w ^ MASK, "nominal")


def pattern_words() -> list[tuple[str, int]]:
    """The pattern test: all-1, all-0, both checkerboards, walking 1, walking 0."""
    out = [("all-1", MASK), ("all-0", 0), ("checkerboard", 0x5555), ("checkerboard-inv", 0xAAAA)]
    out += [(f"walking-1 bit {k}", 1 << k) for k in range(NB)]
    out += [(f"walking-0 bit {k}", MASK ^ (1 << k)) for k in range(NB)]
    return out


def trip_reads(spec) -> list[Read]:
    """The trip search: checks.trip.sar_reads reads, each halving the interval each bit's trip is in."""
    return [Read(None, "sar")] * spec.checks["trip"]["sar_reads"]


# ---------------------------------------------------------------- decks and jobs

def _render(kit, template, run_dir, corner, name=None, **ctx) -> Path:
    return bench.render(BENCHES / template, Path(run_dir) / (name or template.replace(".j2", "")),
                        models=bench.model_lines(kit, corner, Path(run_dir), hv=True), corner=corner,
                        stdcells=kit.stdcells_spice, fuse_model=FUSE_MODEL, **ctx)


def res_job(kit, spec, run_root: Path, cn: str, name: str | None = None, seed: int | None = None):
    c, chk = spec.conditions, spec.checks
    name = name or f"res_{cn}"
    d = _render(kit, "res.spice.j2", run_root / name, kit.corner(cn), temp_range=c["temp_range"],
                fuse_w=chk["fuse"]["w"], fuse_l=chk["fuse"]["l"], ref_w=chk["reference"]["w"],
                ref_l=chk["reference"]["l"], seed=seed)
    return ngspice.Job(name, d, ["res.raw"])


def read_res(run_dir: Path, temp: float) -> dict:
    r = read_raw(Path(run_dir) / "res.raw")
    t = np.real(r[next(k for k in r if "sweep" in k or k == "temp")])
    return {"r_link": float(np.interp(temp, t, np.real(r["r_link"]))),
            "r_ref": float(np.interp(temp, t, np.real(r["r_ref"])))}


def read_job(kit, spec, dut, run_root: Path, name: str, corner, temp, vdd, reads, res: dict, bits=range(NB),
             t_sc=None, extra_load: str = "", what: str = "", seed: int | None = None):
    """A read sequence as a job: the first time-step setting, the rest of the ladder as fallbacks."""
    sch = schedule(spec, reads, edge_gaps(spec, res), vdd, t_sc)
    sar = dict(sch["sar"], r_ref=res["r_ref"], r_link=res["r_link"]) if "sar" in sch else None
    decks = []
    for i, (opts, tmax) in enumerate(STEP_LADDER):
        decks.append(_render(kit, "read.spice.j2", run_root / name, corner, name=f"read{'_retry%d' % i if i else ''}.spice",
                             dut=dut, temp=temp, vdd=vdd, what=what or name, extra_load=extra_load,
                             step_options=opts, tstep=tmax / 4, tmax=tmax, tstop=sch["tstop"], seed=seed, sar=sar, bits=list(bits),
                             **{k: sch[k] for k in ("sleep", "rst", "stb", "clk", "states")}))
    return ngspice.Job(name, decks[0], ["read.raw"], fallbacks=decks[1:])


# ---------------------------------------------------------------- measures

def _word(raw, t: float, vdd: float, bits=range(NB)) -> int:
    tt = raw["time"]
    return sum(int(np.interp(t, tt, raw[f"v(q{k})"]) > vdd / 2) << k for k in bits)


def _cross(t, y, level, after, rising=None):
    """First time after `after` at which y crosses level (rising, falling or either)."""
    m = t > after
    tt, yy = t[m], y[m]
    above = yy > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    for i in idx:
        if rising is None or bool(above[i + 1]) == rising:
            return float(np.interp(level, [yy[i], yy[i + 1]] if yy[i] < yy[i + 1] else [yy[i + 1], yy[i]],
                                   [tt[i], tt[i + 1]] if yy[i] < yy[i + 1] else [tt[i + 1], tt[i]]))
    return math.inf


def strobe_edge(t, sen, vddi, t_stb: float, lead: float) -> float:
    """10-90 % rise time of the latches' strobe (sen) after the strobe input rises at t_stb; its top is
    vddi just before the edge (the header's output, below the supply while the latches draw)."""
    top = float(np.interp(t_stb - lead, t, vddi))
    return _cross(t, sen, 0.9 * top, t_stb, rising=True) - _cross(t, sen, 0.1 * top, t_stb, rising=True)


def bits_mask(bits) -> int:
    return sum(1 << k for k in bits)


def check_reads(spec, run_dir: Path, reads, vdd: float, t_sc: float | None = None, bits=range(NB)) -> dict:
    """Every read of a run: q before its clock edge (the previous word), q after (the word held), the
    strobe-to-decision and clock-to-q times, the strobe's edge and the energy the read draws from the
    supplies. bits: the bits the run's netlist holds (a slice holds SLICE_BITS); the words are theirs."""
    bits = list(bits)
    mask = bits_mask(bits)
    tm = timing(spec, t_sc)
    sch = schedule(spec, reads, lambda k, r: 0.0, vdd, t_sc)
    raw = read_raw(Path(run_dir) / "read.raw")
    t = np.real(raw["time"])
    raw = {k: np.real(v) for k, v in raw.items()}
    out, prev = [], 0                          # the reset leaves every flop at 0
    for i, (rd, s) in enumerate(zip(reads, sch["starts"])):
        t_clk = s + tm["t_sc"] + tm["edge"] / 2
        before = _word(raw, t_clk - tm["edge"], vdd, bits)
        # q after the rising edge, read just before the falling one: a flop on the wrong edge has not moved
        after = _word(raw, s + tm["t_sc"] + tm["t_clk"] - tm["edge"], vdd, bits)
        t_stb = s + tm["edge"] / 2
        # the decision: the latch nodes a and b a full half supply apart
        dec = [_cross(t, np.abs(raw[f"v(x1.xs{k}.a)"] - raw[f"v(x1.xs{k}.b)"]), vdd / 2, t_stb) - t_stb
               for k in bits]
        word = after if rd.kind == "sar" else rd.word & mask      # a search step reads what the bit says
        flips = [k for k in bits if ((word ^ prev) >> k) & 1]
        c2q = [_cross(t, raw[f"v(q{k})"], vdd / 2, t_clk - tm["edge"]) - t_clk for k in flips]
        w = (t >= s) & (t <= s + tm["t_cycle"])
        energy = float(vdd * np.trapezoid(raw["idd"][w] + raw["ipp"][w], t[w]))
        out.append({"i": i, "kind": rd.kind, "word": word, "prev": prev,
                    "before": before, "after": after, "ok": before == prev and after == word,
                    "bad_bits": [k for k in bits if ((after ^ word) | (before ^ prev)) >> k & 1],
                    "decision": float(max(dec)), "clk_to_q": float(max(c2q)) if c2q else None,
                    "stb_edge": strobe_edge(t, raw["v(x1.sen)"], raw["v(x1.vddi)"], t_stb, tm["edge"]),
                    "energy": energy})
        prev = after
    res = {"reads": out, "ok": all(r["ok"] for r in out), "vddi_min": float(raw["v(x1.vddi)"][t > sch["starts"][0]].min())}
    if "sar" in sch:
        # the bench's search nodes against the search the decisions call for: a bench that stepped
        # wrongly would report a trip the bits never read
        x0, steps = sar_steps(spec)
        for k in bits:
            want = x0 + sum(-d if (r["after"] >> k) & 1 else d for r, d in zip([r for r in out if r["kind"] == "sar"], steps))
            if f"v(x{k})" not in raw:
                raise AvocetError(f"the trip search's node x{k} is not in the waveforms", Path(run_dir) / "read.raw")
            got = float(raw[f"v(x{k})"][-1])
            if abs(got - want) > steps[-1] / 4:
                raise AvocetError(f"the trip search of bit {k} ended at {got:.4f}, its reads call for {want:.4f}",
                                  Path(run_dir) / "read.raw")
    return res


def trip_witness(spec, trips: dict) -> dict:
    """The trip against the reference it compares with: |R_trip / R_ref - 1| within the latch's
    offset (checks.trip.tol) for every bit; a bit outside the search's range (0 or inf) fails."""
    tol = spec.checks["trip"]["tol"]
    bad = {k: r for k, r in trips.items() if not (abs(r - 1) <= tol)}
    return {"tol": tol, "pass": not bad, "bad": bad}


def margin(spec, r_trip: float) -> float:
    """How far the trip sits inside the window: the smaller of R_trip / intact_max and
    blown_min / R_trip (1: on an edge; below 1: outside the window)."""
    w = spec.checks["window"]
    if not (0 < r_trip < math.inf):
        return 0.0
    return min(r_trip / w["intact_max"], w["blown_min"] / r_trip)


def spacing_needed(results: dict) -> float:
    """The smallest strobe-to-clock spacing from which every larger one read right ({spacing: ok})."""
    need = math.inf
    for s in sorted(results, reverse=True):
        if not results[s]:
            break
        need = s
    return need


def read_idle(run_dir: Path) -> dict:
    r = read_raw(Path(run_dir) / "idle.raw")
    t = np.real(r[next(k for k in r if "sweep" in k or k == "temp")])
    i = np.real(r["idd"]) + np.real(r["ipp"])
    return {"temps": t.tolist(), "leak": i.tolist(), "worst": float(i.max()), "at": float(t[int(np.argmax(i))])}


def idle_witness(spec, idle: dict, header: dict) -> dict:
    """The block asleep against its thick-oxide pMOS off across the supply, scaled from the header
    alone by width (the header and the program devices with their twins: checks.header.off_width);
    within checks.header.band of it at the block's worst temperature."""
    h = spec.checks["header"]
    k = int(np.argmin(np.abs(np.array(header["temps"]) - idle["at"])))
    expect = header["leak"][k] * h["off_width"] / h["w"]
    ratio = idle["worst"] / expect if expect > 0 else math.inf
    lo, hi = h["band"]
    return {"block": idle["worst"], "expected": expect, "ratio": ratio, "temp": idle["at"], "pass": lo <= ratio <= hi}


def read_header(run_dir: Path) -> dict:
    r = read_raw(Path(run_dir) / "header.raw")
    t = np.real(r[next(k for k in r if "sweep" in k or k == "temp")])
    return {"temps": t.tolist(), "leak": np.real(r["ileak"]).tolist()}


# ---------------------------------------------------------------- the sign-off plan

def read_cases(spec, corners) -> list[tuple]:
    """(name, corner, temp, vdd) of every corner read on the slice: each supply, temperature and corner."""
    c = spec.conditions
    vdds = [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]]
    return [(f"rd_{cn}_{t}C_{v:.2f}V", cn, t, v) for cn in corners for t in c["temps"] for v in vdds]


def array_cases(spec) -> list[tuple]:
    """(name, corner, temp, vdd) of the corner reads on the whole array: the slice witness's cases."""
    return [(f"arr_rd_{cn}_{t}C_{v:.2f}V", cn, t, v) for cn, t, v in spec.checks["slice"]["cases"]]


def array_trip_cases(spec) -> list[tuple]:
    """(name, corner, temp) of the trip searches on the whole array: each witness case's corner and
    temperature, at the nominal supply as every search."""
    seen = dict.fromkeys((cn, t) for cn, t, _ in spec.checks["slice"]["cases"])
    return [(f"arr_trip_{cn}_{t}C", cn, t) for cn, t in seen]


def pattern_cases(spec, corners, slow: tuple | None = None) -> list[tuple]:
    """(name, corner, temp, vdd) of the pattern test's runs: checks.pattern.cases, and the slowest corner
    read's case (slow: (corner, temp, vdd)) where the corner reads found it outside them."""
    cases = [tuple(x) for x in spec.checks["pattern"]["cases"]]
    if slow is not None and not any(_same_case(slow, x) for x in cases):
        cases.append(tuple(slow))
    return [(f"pat_{cn}_{t}C_{v:.2f}V", cn, t, v) for cn, t, v in cases]


def _same_case(a, b) -> bool:
    return a[0] == b[0] and float(a[1]) == float(b[1]) and abs(float(a[2]) - float(b[2])) < 1e-9


def planned_slowest(spec) -> tuple:
    """The case the spacing sweep and the pattern's slow case are planned at (checks.spacing): the
    slowest corner read when the spec was written. The corner reads of each run decide again."""
    sp = spec.checks["spacing"]
    return (sp["corner"], sp["temp"], sp["vdd"])


def spacing_runs(spec, case: tuple) -> list[tuple[float, str]]:
    """(spacing, run name) of the sweep at case: the planned case's runs keep their short names."""
    tag = "" if _same_case(case, planned_slowest(spec)) else f"{case[0]}_{case[1]}C_{float(case[2]):.2f}V_"
    return [(s, f"sp_{tag}{s * 1e9:.2f}ns") for s in spec.checks["spacing"]["values"]]


def slowest_read(reads: dict) -> str:
    """The corner read run slowest by strobe to decision ({run: read_summary}): where the sense needs
    the most time between strobe and clock. A run without a finite decision time is the slowest (its
    latch never decided), so it cannot hide behind a faster one."""
    if not reads:
        raise AvocetError("no corner read to find the slowest of")
    key = {k: (x["decision"] if math.isfinite(x["decision"]) else math.inf) for k, x in reads.items()}
    return max(key, key=lambda k: key[k])


def case_jobs(kit, spec, dut, slice_dut, run_root: Path, case: tuple) -> list:
    """The pattern run and the spacing sweep at the slowest corner read's case, where the plan did not
    hold them already (the plan holds checks.pattern.cases and the sweep at checks.spacing's case)."""
    if _same_case(case, planned_slowest(spec)):
        return []
    cn, t, v = case
    chk = spec.checks
    jobs = [_job_res(kit, spec, dut, run_root, cn, name, cn, t, v, [Read(w) for _, w in pattern_words()])
            for name, *_ in pattern_cases(spec, None, case)[len(chk["pattern"]["cases"]):]]
    jobs += [_job_res(kit, spec, slice_dut, run_root, cn, name, cn, t, v, alternating(chk["word"], "edge"), t_sc=s,
                      bits=SLICE_BITS) for s, name in spacing_runs(spec, case)]
    return jobs


def slice_path(run_root: Path) -> Path:
    return Path(run_root) / "otp16_slice.spice"


def slice_netlist(dut: Path, out: Path, loaded: bool = True) -> Path:
    """The slice of the block's netlist the slice benches read: bit 0 as drawn, bit 1 standing for the
    other fifteen (loaded), or bit 0 alone (a bare slice: the witness must tell it from the array)."""
    return slicer.cut(dut, "otp16", BIT_CELLS, NB, out, keep=SLICE_BITS[0], lump=SLICE_BITS[1] if loaded else None)


def _job_res(kit, spec, dut, run_root, res, name, cn, temp, vdd, reads, **kw):
    return read_job(kit, spec, dut, run_root, name, kit.corner(cn), temp, vdd, reads,
                    read_res(run_root / f"res_{res}", temp), **kw)


def plan(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, slice_dut: Path | None = None) -> list:
    """Every read, trip, pattern, spacing, Monte Carlo and idle job (after the res jobs ran). dut is the
    whole array, slice_dut its slice (slice_netlist; by default where simulate writes it)."""
    c, chk = spec.conditions, spec.checks
    sl = slice_dut or slice_path(run_root)
    on_slice = {"bits": SLICE_BITS}
    jobs = []
    for name, cn, t, v in read_cases(spec, corners):
        jobs.append(_job_res(kit, spec, sl, run_root, cn, name, cn, t, v, corner_reads(spec), **on_slice))
    for name, cn, t, v in array_cases(spec):
        jobs.append(_job_res(kit, spec, dut, run_root, cn, name, cn, t, v, corner_reads(spec)))
    for cn in corners:
        for t in c["temps"]:
            jobs.append(_job_res(kit, spec, sl, run_root, cn, f"trip_{cn}_{t}C", cn, t, c["vdd"], trip_reads(spec),
                                 **on_slice))
        d = _render(kit, "idle.spice.j2", run_root / f"idle_{cn}", kit.corner(cn), dut=dut, vdd=c["vdd"],
                    temp_range=c["temp_range"], temp_step=c["temp_step"], state=GAP_NONE)
        jobs.append(ngspice.Job(f"idle_{cn}", d, ["idle.raw"]))
        d = _render(kit, "header.spice.j2", run_root / f"header_{cn}", kit.corner(cn), vdd=c["vdd"],
                    temp_range=c["temp_range"], temp_step=c["temp_step"],
                    **{k: chk["header"][k] for k in ("w", "l", "ng")})
        jobs.append(ngspice.Job(f"header_{cn}", d, ["header.raw"]))
    for name, cn, t in array_trip_cases(spec):
        jobs.append(_job_res(kit, spec, dut, run_root, cn, name, cn, t, c["vdd"], trip_reads(spec)))
    for name, cn, t, v in pattern_cases(spec, corners):
        jobs.append(_job_res(kit, spec, dut, run_root, cn, name, cn, t, v, [Read(w) for _, w in pattern_words()]))
    sp = chk["spacing"]
    for s, name in spacing_runs(spec, planned_slowest(spec)):
        jobs.append(_job_res(kit, spec, sl, run_root, sp["corner"], name, sp["corner"], sp["temp"],
                             sp["vdd"], alternating(chk["word"], "edge"), t_sc=s, **on_slice))
    for pop, cn, seed0, at in mc_populations(spec, full_run(spec, corners)):
        for k in range(mc_samples):
            jobs.append(_job_res(kit, spec, sl, run_root, at, f"mc_{pop}_{k:04d}", cn, c["temp_nom"], c["vdd"],
                                 mc_reads(spec), seed=seed0 + k, **on_slice))
    # the slice witness's Monte Carlo: local mismatch at typical on the whole array, the local
    # population's first seeds (every one of its sixteen bits is a draw)
    for k in range(chk["slice"]["array_mc"] if mc_samples else 0):
        jobs.append(_job_res(kit, spec, dut, run_root, "tt", f"arr_mc_local_{k:04d}", "mc", c["temp_nom"], c["vdd"],
                             mc_reads(spec), seed=c["mc_seed"] + k))
    # a run of the whole array costs several of the slice's: started first, they do not leave the
    # batch ending on a queue of them
    return sorted(jobs, key=lambda j: not j.name.startswith(("pat_", "arr_")))


def full_run(spec, corners) -> bool:
    return list(corners) == list(spec.conditions["corners_full"])


def mc_populations(spec, full: bool):
    """(name, corner set, first seed, the corner its window and search are placed at): local mismatch
    and global process at typical; with the full corner set also local mismatch around the corner the
    trip spreads most at (its cost would double the short form's Monte Carlo)."""
    c = spec.conditions
    worst = spec.checks["mc"]["worst_corner"]
    pops = [("local", "mc", c["mc_seed"], "tt"), ("global", "mc_global", c["mc_seed_global"], "tt")]
    return pops + ([(f"local_{worst}", f"mm_{worst}", c["mc_seed"], worst)] if full else [])


def mc_reads(spec) -> list[Read]:
    """A Monte Carlo sample: the word at the window's edges twice (~W from the reset, then W: every bit
    reads both states, misreads counted), then the trip search."""
    return alternating(spec.checks["word"], "edge", MC_EDGE_READS) + trip_reads(spec)


def simulate(kit, spec, dut: Path, run_root: Path, mc_samples: int, corners, probe_internal=True,
             view="schematic", tables: Path | None = None) -> dict:
    run_root = Path(run_root)
    need = sorted(set(corners) | {spec.checks["spacing"]["corner"], "tt", spec.checks["mc"]["worst_corner"]}
                  | {x[0] for x in spec.checks["pattern"]["cases"]} | {x[0] for x in spec.checks["slice"]["cases"]})
    sl = slice_netlist(dut, slice_path(run_root))
    ngspice.run_many(kit, [res_job(kit, spec, run_root, cn) for cn in need], label=f"{spec.block} link/reference")
    ngspice.run_many(kit, plan(kit, spec, dut, run_root, mc_samples, corners, slice_dut=sl), label=spec.block)
    # the pattern's slow case and the spacing sweep were planned where the spec found the slowest read;
    # where this run's corner reads find a slower one, both run again there
    reads = corner_read_results(spec, run_root, corners)[0]
    x = reads[slowest_read(reads)]
    extra = case_jobs(kit, spec, dut, sl, run_root, (x["corner"], x["temp"], x["vdd"]))
    if extra:
        ngspice.run_many(kit, extra, label=f"{spec.block} at the slowest corner read")
    return measure(kit, spec, run_root, mc_samples, corners, tables=tables, view=view)


def corner_read_results(spec, run_root: Path, corners) -> tuple[dict, list]:
    """{run: read_summary} of every corner read (the slice at every corner, temperature and supply, the
    whole array at the slice witness's cases), and the per-read table."""
    out, table = {}, []
    cases = [(x, SLICE_BITS, "slice") for x in read_cases(spec, corners)] + \
            [(x, range(NB), "array") for x in array_cases(spec)]
    for (name, cn, t, v), bits, on in cases:
        r = check_reads(spec, Path(run_root) / name, corner_reads(spec), v, bits=bits)
        out[name] = read_summary(cn, t, v, r, on)
        table += [{"run": name, "on": on, "corner": cn, "temp": t, "vdd": v, **{k: x[k] for k in (
            "i", "kind", "word", "prev", "before", "after", "ok", "decision", "clk_to_q", "stb_edge", "energy")}}
                  for x in r["reads"]]
    return out, table


# ---------------------------------------------------------------- measures of a sign-off

def read_summary(cn, t, v, r, on: str) -> dict:
    """What the results keep of a corner read run (check_reads' r) on the slice or the array (on)."""
    return {"corner": cn, "temp": t, "vdd": v, "on": on, "ok": r["ok"], "vddi_min": r["vddi_min"],
            "bad": [(x["i"], x["kind"], x["bad_bits"]) for x in r["reads"] if not x["ok"]],
            "decision": max(x["decision"] for x in r["reads"]),
            "clk_to_q": max(x["clk_to_q"] for x in r["reads"] if x["clk_to_q"] is not None),
            "stb_edge": max(x["stb_edge"] for x in r["reads"]),
            # the first read flips only the bits the reset left at 0: a read from the previous word is the
            # one a user makes
            "energy": max(x["energy"] for x in r["reads"][1:])}


def _trip_summary(spec, cn, t, rref, ratios: dict, on: str) -> dict:
    out = {"corner": cn, "temp": t, "on": on, "r_ref": rref, "ratios": ratios,
           "r_trip": {k: x * rref for k, x in ratios.items()},
           "margin": min(margin(spec, x * rref) for x in ratios.values()),
           "witness": trip_witness(spec, ratios)}
    out["witness_pass"] = out["witness"]["pass"]
    return out


def measure(kit, spec, run_root: Path, mc_samples: int, corners, tables=None, view="schematic") -> dict:
    c, chk = spec.conditions, spec.checks
    run_root = Path(run_root)
    out = {"corners": {}, "figures": {}, "worst_at": {}, "reads": {}, "trips": {}, "idle": {}, "header": {},
           "res": {}, "pattern": {}, "spacing": {}}
    for cn in sorted(set(corners) | {"tt", chk["mc"]["worst_corner"]} | {x[0] for x in chk["slice"]["cases"]}):
        out["res"][cn] = {t: read_res(run_root / f"res_{cn}", t) for t in c["temps"]}
    out["reads"], table = corner_read_results(spec, run_root, corners)
    # where the sense is slowest: the pattern's slow case and the spacing sweep are judged there
    slow = slowest_read(out["reads"])
    sx = out["reads"][slow]
    case = (sx["corner"], sx["temp"], sx["vdd"])
    out["slowest"] = {"run": slow, "corner": case[0], "temp": case[1], "vdd": case[2], "decision": sx["decision"]}
    trips = [(f"trip_{cn}_{t}C", cn, t, SLICE_BITS, (FIGURE_BIT,), "slice") for cn in corners for t in c["temps"]]
    trips += [(name, cn, t, range(NB), range(NB), "array") for name, cn, t in array_trip_cases(spec)]
    for name, cn, t, bits, figure_bits, on in trips:
        r = check_reads(spec, run_root / name, trip_reads(spec), c["vdd"], bits=bits)
        out["trips"][name] = _trip_summary(spec, cn, t, out["res"][cn][t]["r_ref"],
                                           {k: sar_trip(spec, r["reads"], k) for k in figure_bits}, on)
    for cn in corners:
        out["idle"][cn] = read_idle(run_root / f"idle_{cn}")
        out["header"][cn] = read_header(run_root / f"header_{cn}")
    out["idle_witness"] = {cn: idle_witness(spec, out["idle"][cn], out["header"][cn]) for cn in corners}
    for cn in corners:
        rd = {k: r for k, r in out["reads"].items() if r["corner"] == cn}
        tr = {k: r for k, r in out["trips"].items() if r["corner"] == cn}
        worst_tr = min(tr, key=lambda k: tr[k]["margin"])
        per = {"bits_correct": all(r["ok"] for r in rd.values()), "idle_leak": out["idle"][cn]["worst"],
               "window_margin": tr[worst_tr]["margin"]}
        first_bad = next((r for r in rd.values() if not r["ok"]), None)
        # a read's energy is the whole array's: on the array where it ran there, on the slice (whose lumped
        # bit draws the other fifteen bits' share) everywhere else; the row takes the most any read drew
        hi_e = max(rd, key=lambda k: rd[k]["energy"])
        per["read_energy"] = rd[hi_e]["energy"]
        per["at"] = {"bits_correct": {"temp": first_bad["temp"], "vdd": first_bad["vdd"]} if first_bad else
                     {"temp": c["temps"], "vdd": [c["vdd_range"][0], c["vdd_range"][1]]},
                     "idle_leak": {"temp": out["idle"][cn]["at"], "vdd": c["vdd"]},
                     "window_margin": {"temp": tr[worst_tr]["temp"], "vdd": c["vdd"]},
                     "read_energy": {"temp": rd[hi_e]["temp"], "vdd": rd[hi_e]["vdd"]}}
        out["corners"][cn] = per
    # the pattern test of the specification, on all sixteen bits
    for name, cn, t, v in pattern_cases(spec, corners, case):
        r = check_reads(spec, run_root / name, [Read(w) for _, w in pattern_words()], v)
        out["pattern"][name] = {"corner": cn, "temp": t, "vdd": v, "ok": r["ok"],
                                "reads": [{"pattern": p, "word": x["word"], "after": x["after"], "ok": x["ok"]}
                                          for (p, _), x in zip(pattern_words(), r["reads"])]}
    # the sweep at the slowest corner read (the figure's), and at the planned case where it ran apart
    out["spacing_sweeps"] = {}
    for cs in [case] + ([planned_slowest(spec)] if not _same_case(case, planned_slowest(spec)) else []):
        sweep = {}
        for s, name in spacing_runs(spec, cs):
            r = check_reads(spec, run_root / name, alternating(chk["word"], "edge"), cs[2], t_sc=s, bits=SLICE_BITS)
            sweep[s] = {"ok": r["ok"], "decision": max(x["decision"] for x in r["reads"])}
        out["spacing_sweeps"][f"{cs[0]} {cs[1]} C {float(cs[2]):.2f} V"] = {
            "corner": cs[0], "temp": cs[1], "vdd": cs[2], "sweep": sweep,
            "needed": spacing_needed({s: v["ok"] for s, v in sweep.items()})}
    out["spacing"] = next(iter(out["spacing_sweeps"].values()))["sweep"]
    fig, at = out["figures"], out["worst_at"]
    for row in spec.rows:
        cn, value = measures.worst_corner(row, out["corners"])
        if cn is not None:
            fig[row.id] = value
            at[row.id] = {"corner": cn, **out["corners"][cn]["at"].get(row.id, {})}
    pw = [k for k, p in out["pattern"].items() if not p["ok"]]
    fig["pattern_test"] = bool(out["pattern"]) and not pw
    p0 = out["pattern"][pw[0] if pw else pattern_cases(spec, corners, case)[
        next(i for i, x in enumerate(pattern_cases(spec, corners, case)) if _same_case(x[1:], case))][0]]
    at["pattern_test"] = {"corner": p0["corner"], "temp": p0["temp"], "vdd": p0["vdd"]}
    # the most any sweep needs (the slowest read's sweep first: it holds a tie)
    sw = max(out["spacing_sweeps"].values(), key=lambda x: x["needed"])
    fig["stb_clk_spacing"] = sw["needed"]
    at["stb_clk_spacing"] = {"corner": sw["corner"], "temp": sw["temp"], "vdd": sw["vdd"]}
    mc_table = []
    if mc_samples:
        nominal = {x["corner"]: float(np.mean(list(x["ratios"].values()))) for x in out["trips"].values()
                   if x["temp"] == c["temp_nom"] and x["on"] == "slice"}
        out["mc"], mc_table = measure_mc(kit, spec, run_root, mc_samples, out["res"], nominal, full_run(spec, corners))
        out["array_mc"] = array_mc(spec, run_root, chk["slice"]["array_mc"])
        fig["mc_misreads"] = out["mc"]["misreads"]
        fig["trip_spread"] = out["mc"]["combined"]["three_sigma"]
        at["mc_misreads"] = {"population": "global + local", "temp": c["temp_nom"], "vdd": c["vdd"]}
        at["trip_spread"] = {"population": f"global + local at {out['mc']['combined_at']}", "temp": c["temp_nom"],
                             "vdd": c["vdd"]}
    out["slice_witness"] = slice_witnesses(spec, out)
    # after every figure is in: each witness record holds the figure it is held against
    out["witnesses"] = witnesses(kit, spec, run_root, out, corners, mc_samples, mc_table)
    if tables is not None:
        write_text(Path(tables) / f"reads_{view}.csv", pd.DataFrame(table).to_csv(index=False, float_format="%.6g"))
        if mc_table:
            write_text(Path(tables) / f"mc_{view}.csv", pd.DataFrame(mc_table).to_csv(index=False, float_format="%.6g"))
    return out


def mc_sample(spec, run_dir: Path, bits, figure_bits) -> tuple[int, dict]:
    """(misread bits at the window's edges, {bit: trip ratio}) of one Monte Carlo sample's run."""
    r = check_reads(spec, run_dir, mc_reads(spec), spec.conditions["vdd"], bits=bits)
    return (sum(len(x["bad_bits"]) for x in r["reads"][:MC_EDGE_READS]),
            {b: sar_trip(spec, r["reads"], b) for b in figure_bits})


def _spread(ratios: list) -> tuple[float, np.ndarray]:
    """(sigma, finite mask) of trip ratios; a trip outside the search's range has no value, so a
    population holding one has an unbounded spread."""
    a = np.array(ratios, dtype=float)
    finite = np.isfinite(a) & (a > 0)
    return (float(a[finite].std(ddof=1)) if finite.all() and len(a) > 1 else math.inf), finite


def measure_mc(kit, spec, run_root: Path, mc_samples: int, res: dict, nominal: dict, full: bool) -> dict:
    """Misreads at the window's edges (both bits of the slice) and the trip ratio of the slice's own bit
    (to the reference of the population's corner) of every sample, per population; the global population
    combines with each local one (at typical, and around the worst corner) and the wider of the two is
    the figure. nominal: the trip ratio without variation at each corner (the corner trips at temp_nom).
    Returns the summary and the per-sample table."""
    rows, pops = [], {}
    for pop, cn, seed0, at in mc_populations(spec, full):
        ratios, misreads = [], 0
        for k in range(mc_samples):
            bad, trips = mc_sample(spec, run_root / f"mc_{pop}_{k:04d}", SLICE_BITS, (FIGURE_BIT,))
            misreads += bad
            for b, x in trips.items():
                ratios.append(x)
                rows.append({"population": pop, "sample": k, "seed": seed0 + k, "bit": b, "trip_ratio": x,
                             "edge_misreads": bad})
        a = np.array(ratios)
        sigma, finite = _spread(ratios)
        n_read = mc_samples * len(SLICE_BITS) * MC_EDGE_READS
        pops[pop] = {"samples": mc_samples, "seed0": seed0, "misreads": misreads, "corner": at, "set": cn,
                     "r_ref": res[at][spec.conditions["temp_nom"]]["r_ref"], "nominal": nominal[at],
                     "mean": float(a[finite].mean()) if finite.any() else math.nan, "sigma": sigma,
                     "sigma_ucb": yieldstats.sigma_upper(sigma, mc_samples) if math.isfinite(sigma) else math.inf,
                     "edge_yield_lcb": yieldstats.clopper_pearson_lower(n_read - misreads, n_read),
                     "min": float(a.min()), "max": float(a.max()), "outside_ramp": int((~finite).sum())}
    comb = {at: combine(spec, pops["global"], pops[pop]) for pop, _, _, at in mc_populations(spec, full)
            if pop.startswith("local")}
    at = max(comb, key=lambda k: comb[k]["three_sigma"])
    return {"populations": pops, "misreads": sum(p["misreads"] for p in pops.values()),
            "combined": comb[at], "combined_at": at, "by_corner": comb,
            "r_ref": pops["local"]["r_ref"]}, rows


def array_mc(spec, run_root: Path, samples: int) -> dict:
    """The whole array's local mismatch at typical: every bit of every sample is a draw."""
    ratios, misreads = [], 0
    for k in range(samples):
        bad, trips = mc_sample(spec, Path(run_root) / f"arr_mc_local_{k:04d}", range(NB), range(NB))
        misreads += bad
        ratios += list(trips.values())
    sigma, finite = _spread(ratios)
    return {"samples": samples, "draws": len(ratios), "misreads": misreads, "sigma": sigma,
            "mean": float(np.mean(np.array(ratios)[finite])) if finite.any() else math.nan}


# ---------------------------------------------------------------- the slice against the array

def slice_case(spec, rd_slice: dict, rd_array: dict, tr_slice: dict, tr_array: dict) -> dict:
    """One case of the slice against the whole array, each term within its tolerance: the strobe's
    edge, strobe to decision, clock to q and the energy of a read (per bit: over sixteen) within
    checks.slice.tol of the array's; the slice's trip within one step of the search's grid of the
    array's bits' mean."""
    tol = spec.checks["slice"]["tol"]
    terms = {}
    for k in ("stb_edge", "decision", "clk_to_q", "energy"):
        a, b = rd_slice[k], rd_array[k]
        ratio = a / b if b > 0 else math.inf
        terms[k] = {"slice": a / NB if k == "energy" else a, "array": b / NB if k == "energy" else b,
                    "ratio": ratio, "tol": tol, "pass": bool(abs(ratio - 1) <= tol)}
    grid = 2 * sar_steps(spec)[1][-1]
    ts, ta = tr_slice["ratios"][FIGURE_BIT], float(np.mean(list(tr_array["ratios"].values())))
    terms["trip"] = {"slice": ts, "array": ta, "diff": ts - ta, "tol": grid,
                     "pass": bool(abs(ts - ta) <= grid * (1 + 1e-9))}
    return {"terms": terms, "pass": all(x["pass"] for x in terms.values())}


def sigma_term(spec, slice_sigma: float, n_slice: int, array_sigma: float, n_array: int) -> dict:
    """The slice's local-mismatch trip sigma against the array's: |ln(ratio)| within k standard errors
    of a sigma ratio estimated from n_slice and n_array draws (k: checks.slice.sigma_k)."""
    k = spec.checks["slice"]["sigma_k"]
    se = math.sqrt(1 / (2 * (n_slice - 1)) + 1 / (2 * (n_array - 1)))
    ok = all(math.isfinite(x) and x > 0 for x in (slice_sigma, array_sigma))
    ratio = slice_sigma / array_sigma if ok else math.nan
    return {"slice": slice_sigma, "array": array_sigma, "n_slice": n_slice, "n_array": n_array, "ratio": ratio,
            "tol": k * se, "pass": bool(ok and abs(math.log(ratio)) <= k * se)}


def slice_witnesses(spec, out: dict) -> dict:
    """Every case of checks.slice with its own verdict, and the Monte Carlo sigma at typical."""
    c = spec.conditions
    res = {}
    for (name, cn, t, v) in array_cases(spec):
        key = f"{cn} {t} C {v:.2f} V"
        res[key] = {"corner": cn, "temp": t, "vdd": v, **slice_case(
            spec, out["reads"][name[len("arr_"):]], out["reads"][name],
            out["trips"][f"trip_{cn}_{t}C"], out["trips"][f"arr_trip_{cn}_{t}C"])}
    if "mc" in out:
        loc, arr = out["mc"]["populations"]["local"], out["array_mc"]
        res["mc_local"] = {"corner": "tt", "temp": c["temp_nom"], "vdd": c["vdd"],
                           "terms": {"sigma": sigma_term(spec, loc["sigma"], loc["samples"], arr["sigma"], arr["draws"])}}
        res["mc_local"]["pass"] = res["mc_local"]["terms"]["sigma"]["pass"]
    return res


def combine(spec, glob: dict, local: dict) -> dict:
    """Global process (at typical) and local mismatch (around its corner) of one die: the global
    population's shift from typical's nominal trip is added once, the variances add. The margin is the
    window's to the 3-sigma trip, in ohms of the local population's reference."""
    mean, sig = (float(x) for x in yieldstats.combine(glob["mean"], glob["sigma"], local["mean"], local["sigma"],
                                                      glob["nominal"]))
    ucb = math.sqrt(glob["sigma_ucb"] ** 2 + local["sigma_ucb"] ** 2)
    lo, hi = mean - 3 * sig, mean + 3 * sig
    r_ref = local["r_ref"]
    return {"mean": mean, "sigma": sig, "three_sigma": 3 * sig, "three_sigma_ucb": 3 * ucb, "lo": lo, "hi": hi,
            "margin": min(margin(spec, lo * r_ref), margin(spec, hi * r_ref)) if math.isfinite(sig) else 0.0}


# ---------------------------------------------------------------- independent witnesses of the rows
#
# Each row's figure against a second way to it (avocet.witness records): separate readers of the runs'
# own waveforms (the words the flops latched, the charge the supplies gave, the flops' timing against the
# kit's Liberty), the header alone off (idle), the reference alone (window margin) and the whole array's
# Monte Carlo (trip spread). A reader takes the edges and windows from the waveforms themselves, never
# from the bench's schedule, and none calls check_reads or the measures above. witness_data gathers what
# each witness reads (plain numbers, kept beside the records); witness_records builds the records from it.

# the kit's flop latches q a clock-to-q after its edge, 0.30 ns at the fastest corner read: q read this
# long before an edge is still the word the previous edge latched
Q_AHEAD = 0.2e-9


def _crossings(t, y, level) -> list[tuple[float, bool]]:
    """Every crossing of y through level as (time, rising), linear between samples."""
    a = y > level
    idx = np.nonzero(a[1:] != a[:-1])[0]
    return [(float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])), bool(a[i + 1])) for i in idx]


def _waves(run_dir: Path, need: tuple, raw_name: str = "read.raw") -> tuple[dict, Path]:
    path = Path(run_dir) / raw_name
    r = {k: np.real(v) for k, v in read_raw(path).items()}
    miss = [k for k in need if k not in r]
    if miss:
        raise AvocetError(f"the waveforms lack {', '.join(miss)}", path)
    return r, path


def read_latched(run_dir: Path) -> dict:
    """The words a run's flops latched, read by the run's own clock: each rising edge of the clock input
    (through half its swing), q of every bit the run holds sampled halfway to the next edge (to the run's
    end after the last), each against half the flops' supply there; and q Q_AHEAD before each edge (the
    word the previous edge latched)."""
    r, path = _waves(run_dir, ("time", "v(clk)", "v(x1.vddi)"))
    bits = sorted(int(m.group(1)) for k in r for m in [re.fullmatch(r"v\(q(\d+)\)", k)] if m)
    if not bits:
        raise AvocetError("the waveforms hold no flop output q<k>", path)
    t, clk = r["time"], r["v(clk)"]
    edges = [x for x, up in _crossings(t, clk, 0.5 * float(clk.max())) if up]
    if not edges:
        raise AvocetError("no rising clock edge in the waveforms", path)
    ends = edges[1:] + [float(t[-1])]

    def word(at: float) -> int:
        half = 0.5 * float(np.interp(at, t, r["v(x1.vddi)"]))
        return sum(int(float(np.interp(at, t, r[f"v(q{k})"])) > half) << k for k in bits)
    return {"bits": bits, "edges": edges, "latched": [word((a + b) / 2) for a, b in zip(edges, ends)],
            "before": [word(a - Q_AHEAD) for a in edges]}


def written_corner(spec) -> list[int]:
    """The words a corner read's fuses hold, one a read: ~W from the reset, then W and ~W in turn."""
    w = spec.checks["word"]
    return [w ^ MASK if i % 2 == 0 else w for i in range(len(corner_reads(spec)))]


def written_mc(spec) -> list[int]:
    """The words a Monte Carlo sample's reads at the window's edges hold (its trip search follows)."""
    w = spec.checks["word"]
    return [w ^ MASK if i % 2 == 0 else w for i in range(MC_EDGE_READS)]


def misread_bits(x: dict, words: str = "latched", upto: int | None = None) -> int:
    """Bits read otherwise than written ({'bits', 'written', <words>}), over the first `upto` reads; a
    run that latched a different number of words than were written counts every bit of the missing ones."""
    mask = bits_mask(x["bits"])
    got, want = x[words][:upto], x["written"][:upto]
    bad = sum(bin((a ^ b) & mask).count("1") for a, b in zip(got, want))
    return bad + abs(len(got) - len(want)) * len(x["bits"])


def read_charge(run_dir: Path) -> dict:
    """The energy of each read from the run's supply currents: each read's cycle from the strobe input's
    own rising edges (the last sample at its low level before each edge to the next one; the run's end
    after the last), each supply's charge over it (its own trapezoid sum) times that supply's voltage as
    the deck sets it."""
    deck = Path(run_dir) / "read.spice"
    if not deck.is_file():
        raise AvocetError("the read deck is missing", deck)
    text = deck.read_text()
    volts = {}
    for src, node in (("Vdd", "vdd"), ("Vpp", "vpp")):
        m = re.search(rf"^{src} {node} 0 (\S+)$", text, re.M)
        if not m:
            raise AvocetError(f"the deck sets no {src} {node} 0 <volts> source", deck)
        volts[node] = float(m.group(1))
    r, path = _waves(run_dir, ("time", "v(stb)", "idd", "ipp"))
    t, stb = r["time"], r["v(stb)"]
    low = 0.01 * float(stb.max())
    starts = []
    for x, up in _crossings(t, stb, 0.5 * float(stb.max())):
        if up:
            j = int(np.searchsorted(t, x)) - 1
            while j > 0 and stb[j] > low:
                j -= 1
            starts.append(float(t[j]))
    if not starts:
        raise AvocetError("no rising strobe edge in the waveforms", path)
    bounds = starts + [float(t[-1])]
    energy = []
    for node, i in (("vdd", r["idd"]), ("vpp", r["ipp"])):
        q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
        qb = np.interp(bounds, t, q)
        e = volts[node] * np.diff(qb)
        energy = e if len(energy) == 0 else energy + e
    return {"vdd": volts["vdd"], "vpp": volts["vpp"], "energies": [float(x) for x in energy]}


def read_setup(path: Path, cell: str, pin: str = "D") -> dict:
    """The setup_rising tables of a flop's data pin in a Liberty file (ns): {'rise'|'fall': (index_1:
    the data pin's transition, index_2: the clock's transition, values)}."""
    path = Path(path)
    if not path.is_file():
        raise AvocetError("the Liberty file is missing", path)
    text = path.read_text(errors="replace")
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not m:
        raise AvocetError(f"no cell {cell} in the Liberty file", path)
    body = text[m.end():]
    nxt = re.search(r"\n\s*cell\s*\(", body)
    body = body[:nxt.start()] if nxt else body
    p = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)", body)
    s = re.search(r"timing_type\s*:\s*\"?setup_rising\"?", body[p.end():]) if p else None
    if not s:
        raise AvocetError(f"no setup_rising timing on pin {pin} of {cell} in the Liberty file", path)
    block = body[p.end() + s.end():]
    out = {}
    for kind, key in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        k = re.search(rf"{key}\s*\([^)]*\)\s*\{{(.*?)\}}", block, re.S)
        try:
            i1 = [float(v) for v in re.search(r'index_1\s*\(\s*"([^"]+)"', k.group(1)).group(1).split(",")]
            i2 = [float(v) for v in re.search(r'index_2\s*\(\s*"([^"]+)"', k.group(1)).group(1).split(",")]
            vals = re.search(r"values\s*\((.*?)\)\s*;", k.group(1), re.S).group(1)
            rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', vals)]
        except (AttributeError, ValueError):
            raise AvocetError(f"the setup_rising {key} table of {cell} pin {pin} is unreadable", path) from None
        if len(rows) != len(i1) or any(len(row) != len(i2) for row in rows):
            raise AvocetError(f"the setup_rising {key} table of {cell} pin {pin} is not {len(i1)} x {len(i2)}", path)
        out[kind] = (i1, i2, rows)
    return out


def setup_at(table, d_slew: float, ck_slew: float) -> float:
    """A setup table (ns) at the data and clock transitions (s), bilinear and held at the table's edges."""
    i1, i2, rows = table
    x, y = np.clip(d_slew * 1e9, i1[0], i1[-1]), np.clip(ck_slew * 1e9, i2[0], i2[-1])
    return float(np.interp(x, i1, [np.interp(y, i2, row) for row in rows])) * 1e-9


def _slew(t, y, at: float, swing: float) -> float:
    """20-80 % transition time of a ramp with y's slope at `at` (a few samples either side)."""
    i = int(np.searchsorted(t, at))
    a, b = max(i - 2, 0), min(i + 2, len(t) - 1)
    slope = abs((y[b] - y[a]) / (t[b] - t[a]))
    return 0.6 * swing / slope if slope > 0 else math.inf


def read_timing(run_dir: Path, n_reads: int, setup: dict) -> dict:
    """Strobe to clock spacing each read of a run needs by the flops' own timing: for every bit the time
    its flop input d settles (its last crossing of half the flops' supply between the strobe input's
    edge and the flops' clock), less the clock's delay to the flops (the clock input's edge to ck's
    crossing), plus the flop's setup time from the kit's Liberty table at both transitions. The run's
    need is the largest over its first n_reads reads and its bits."""
    r, path = _waves(run_dir, ("time", "v(stb)", "v(clk)", "v(x1.ck)", "v(x1.vddi)"))
    bits = sorted(int(m.group(1)) for k in r for m in [re.fullmatch(r"v\(x1\.d(\d+)\)", k)] if m)
    if not bits:
        raise AvocetError("the waveforms hold no flop input x1.d<k>", path)
    t = r["time"]
    stb = [x for x, up in _crossings(t, r["v(stb)"], 0.5 * float(r["v(stb)"].max())) if up]
    clk = [x for x, up in _crossings(t, r["v(clk)"], 0.5 * float(r["v(clk)"].max())) if up]
    if len(stb) < n_reads or len(clk) < n_reads:
        raise AvocetError(f"{min(len(stb), len(clk))} strobe and clock edges in the waveforms, "
                          f"{n_reads} reads wanted", path)
    worst, at = -math.inf, None
    for i in range(n_reads):
        s, c = stb[i], clk[i]
        vi = float(np.interp(c, t, r["v(x1.vddi)"]))
        ck = next((x for x, up in _crossings(t, r["v(x1.ck)"], vi / 2) if up and x > c), None)
        if ck is None:
            raise AvocetError(f"the flops' clock ck never rises after clock edge {i}", path)
        ck_slew = _slew(t, r["v(x1.ck)"], ck, vi)
        for k in bits:
            d = r[f"v(x1.d{k})"]
            moves = [(x, up) for x, up in _crossings(t, d, vi / 2) if s < x < ck]
            if not moves:
                continue                       # d held its level through the read: nothing to set up
            x, up = moves[-1]
            need = (x - s) - (ck - c) + setup_at(setup["rise" if up else "fall"], _slew(t, d, x, vi), ck_slew)
            if need > worst:
                worst, at = need, {"read": i, "bit": k, "d_settles": x - s, "clock_delay": ck - c}
    return {"need": worst, "at": at}


def grid_spacing(values, need: float) -> float:
    """The smallest swept spacing that covers a need (inf where none does)."""
    return min((s for s in values if s >= need), default=math.inf)


def witness_data(kit, spec, run_root: Path, out: dict, corners, mc_table: list) -> dict:
    """What each witness reads from the runs, as plain numbers (kept with the records)."""
    run_root = Path(run_root)
    chk = spec.checks
    data = {"words": {}, "pattern": {}, "mc": {}, "charge": {}, "timing": {}}
    for n, x in out["reads"].items():
        data["words"][n] = {"figure": x["ok"], "written": written_corner(spec), **read_latched(run_root / n)}
        data["charge"][n] = {"figure": x["energy"], "corner": x["corner"], "temp": x["temp"], "vdd": x["vdd"],
                             **read_charge(run_root / n)}
    for n, x in out["pattern"].items():
        data["pattern"][n] = {"figure": x["ok"], "written": [w for _, w in pattern_words()],
                              **read_latched(run_root / n)}
    per_run = {f"mc_{x['population']}_{x['sample']:04d}": x["edge_misreads"] for x in mc_table}
    for n, bad in per_run.items():
        data["mc"][n] = {"figure": bad, "written": written_mc(spec), **read_latched(run_root / n)}
    lib = Path(kit.stdcells_spice).parent.parent / "lib" / chk["spacing"]["liberty"]
    setup = read_setup(lib, chk["spacing"]["flop"])
    edge_reads = sum(1 for r in corner_reads(spec) if r.kind == "edge")
    for n, x in out["reads"].items():
        if x["on"] == "slice":
            data["timing"][n] = {"corner": x["corner"], "temp": x["temp"], "vdd": x["vdd"],
                                 **read_timing(run_root / n, edge_reads, setup)}
    data["sweeps"] = {k: {"corner": x["corner"], "temp": x["temp"], "vdd": x["vdd"], "needed": x["needed"],
                          "run": f"rd_{x['corner']}_{x['temp']}C_{float(x['vdd']):.2f}V"}
                      for k, x in out["spacing_sweeps"].items()}
    data["spacing_values"] = list(chk["spacing"]["values"])
    data["liberty"] = str(lib)
    data["idle"] = {cn: {"figure": out["idle"][cn]["worst"], "at": out["idle"][cn]["at"],
                         "header_temps": out["header"][cn]["temps"], "header_leak": out["header"][cn]["leak"]}
                    for cn in out["idle"]}
    data["trips"] = {n: {"figure": x["margin"], "corner": x["corner"], "temp": x["temp"], "r_ref": x["r_ref"]}
                     for n, x in out["trips"].items()}
    if "mc" in out:
        mc = out["mc"]
        data["spread"] = {"by_corner": {k: v["three_sigma"] for k, v in mc["by_corner"].items()},
                          "global_sigma": mc["populations"]["global"]["sigma"],
                          "local_samples": mc["populations"]["local"]["samples"],
                          "array_sigma": out["array_mc"]["sigma"], "array_draws": out["array_mc"]["draws"]}
    return data


def witness_records(spec, fig: dict, data: dict) -> dict:
    """Every row's witness record from witness_data's numbers and the rows' figures."""
    wc = spec.checks["witness"]
    w = spec.checks["window"]
    out = {}
    # the read checks' verdicts against the words read back by the run's own clock, run by run
    items = {n: (x["figure"], misread_bits(x) == 0) for n, x in data["words"].items()}
    out["bits_correct"] = witness.record(
        "bits_correct", "q of every bit read halfway between the clock input's rising edges in every corner "
        "read run, against the words the fuses held", fig["bits_correct"],
        all(v for _, v in items.values()) if items else None, 0, kind="same", items=items)
    items = {n: (x["figure"], misread_bits(x) == 0) for n, x in data["pattern"].items()}
    out["pattern_test"] = witness.record(
        "pattern_test", "q of all sixteen bits read halfway between the clock input's rising edges in every "
        "pattern run, against the 36 patterns written", fig["pattern_test"],
        all(v for _, v in items.values()) if items else None, 0, kind="same", items=items)
    if "mc_misreads" in fig:
        items = {n: (x["figure"], misread_bits(x, upto=MC_EDGE_READS)) for n, x in data["mc"].items()}
        out["mc_misreads"] = witness.record(
            "mc_misreads", f"bits latched otherwise than written in the {MC_EDGE_READS} reads at the window's "
            "edges of every Monte Carlo sample, q read halfway between the clock input's rising edges",
            fig["mc_misreads"], sum(v for _, v in items.values()), 0, kind="diff", unit="bits", items=items)
    # the most a read drew (after the first: a read from the previous word), per corner read
    items = {n: (x["figure"], max(x["energies"][1:])) for n, x in data["charge"].items()}
    out["read_energy"] = witness.record(
        "read_energy", "each supply's charge over each read cycle (strobe input edge to the next) times the "
        "deck's supply voltage, every corner read, the largest read after the first",
        fig["read_energy"], max(v for _, v in items.values()), wc["energy_tol"], kind="ratio", unit="J",
        items=items)
    # the sweep's result against the flops' own timing at the sweep's case: the swept spacing that covers
    # d's settling less the clock's delay plus the Liberty setup
    # Judged on the figure, not sweep by sweep: both sides sit on the sweep's 0.25 ns grid, and where a
    # case's timing need lies within the timing's own error of a grid point the two land one step
    # apart (the full sign-off of 1ecd9ef: ss_bcs 80 C 1.08 V read right at 1.25 ns with a need of
    # 1.2508 ns). Each sweep's pair is kept in the note.
    vals = data["spacing_values"]
    per = {k: (x["needed"], data["timing"][x["run"]]["need"]) for k, x in data["sweeps"].items()}
    hi = max(data["timing"].values(), key=lambda x: x["need"])
    pairs = "; ".join(f"{k}: swept {f * 1e9:.2f} ns, timing need {n * 1e9:.3f} ns" for k, (f, n) in per.items())
    out["stb_clk_spacing"] = witness.record(
        "stb_clk_spacing", "flop input d settled after the strobe, less the clock's delay to the flops, plus the "
        "Liberty setup (kit's slow table), in the corner reads at the sweeps' cases; the smallest swept spacing "
        "covering the largest", fig["stb_clk_spacing"], grid_spacing(vals, max(n for _, n in per.values())), 0,
        kind="diff", unit="s",
        note=f"{pairs}. Timing need over every corner read on the slice, swept or not: largest "
        f"{hi['need'] * 1e9:.3f} ns at {hi['corner']} {hi['temp']} C {float(hi['vdd']):.2f} V")
    # the block asleep against the header alone, scaled by the width of thick-oxide pMOS off
    h = spec.checks["header"]
    items = {}
    for cn, x in data["idle"].items():
        k = int(np.argmin(np.abs(np.array(x["header_temps"]) - x["at"])))
        items[cn] = (x["figure"], x["header_leak"][k] * h["off_width"] / h["w"])
    out["idle_leak"] = witness.record(
        "idle_leak", "the thick-oxide header alone off (its own deck, swept over temperature) at the block's "
        "worst temperature, scaled by the off thick-oxide pMOS width", fig["idle_leak"],
        max(v for _, v in items.values()), wc["idle_tol"], kind="ratio", unit="A", items=items)
    # the trip sits at the reference: the window's margin to the reference alone
    items = {n: (x["figure"], min(x["r_ref"] / w["intact_max"], w["blown_min"] / x["r_ref"]))
             for n, x in data["trips"].items()}
    out["window_margin"] = witness.record(
        "window_margin", "the window's margin to the reference resistor alone (its own deck at each corner "
        "and temperature), every trip search's case", fig["window_margin"],
        min(v for _, v in items.values()), wc["margin_tol"], kind="ratio", unit="x", items=items)
    if "trip_spread" in fig and "spread" in data:
        s = data["spread"]
        sig = math.sqrt(s["global_sigma"] ** 2 + s["array_sigma"] ** 2)
        out["trip_spread"] = witness.record(
            "trip_spread", "the whole array's local mismatch (every bit of its samples a draw) combined with the "
            "global population, 3 sigma", fig["trip_spread"], 3 * sig, spread_tol(spec, s), kind="ratio",
            unit="R_ref", items={"tt": (s["by_corner"]["tt"], 3 * sig)})
    return {f"{row}.{name}": out[row] for row, name in WITNESS_NAMES if row in out}


# each row's witness, by the way it reaches the figure
WITNESS_NAMES = (("bits_correct", "words"), ("pattern_test", "words"), ("mc_misreads", "words"),
                 ("read_energy", "charge"), ("stb_clk_spacing", "timing"), ("idle_leak", "header"),
                 ("window_margin", "reference"), ("trip_spread", "array_mc"))


def spread_tol(spec, s: dict) -> float:
    """How far the array's local sigma may honestly lie from the slice's (checks.slice.sigma_k standard
    errors of a sigma ratio at both draw counts), carried into the combined spread by the local part's
    share of its variance; the narrower side of the ratio's band."""
    k = spec.checks["slice"]["sigma_k"]
    se = math.sqrt(1 / (2 * (s["local_samples"] - 1)) + 1 / (2 * (s["array_draws"] - 1)))
    share = s["array_sigma"] ** 2 / (s["global_sigma"] ** 2 + s["array_sigma"] ** 2)
    return 1 - math.exp(-k * se * share)


def witnesses(kit, spec, run_root: Path, out: dict, corners, mc_samples: int, mc_table: list) -> dict:
    """The witness record of every row (avocet.witness), from the runs of this sign-off."""
    data = witness_data(kit, spec, run_root, out, corners, mc_table)
    out["witness_data"] = data
    return witness_records(spec, out["figures"], data)


# ---------------------------------------------------------------- planted faults

def run_faults(kit, spec, netlist: Path, duts: dict, run_root: Path, signoff_runs: Path | None = None) -> dict:
    """Each planted netlist (duts: {fault: netlist}, avocet.planted; every fault is planted in bit 0,
    the bit a slice keeps as drawn) at typical, 27 C, 1.2 V on the slice cut from it: the corner
    reads and the trip search, judged by the read check (bits_correct), the trip witness and the
    window margin. The link and the reference alone are no fault's: read from the sign-off's run
    at typical (signoff_runs) when it ran, else run here."""
    run_root = Path(run_root).resolve()
    c = spec.conditions
    res_root = Path(signoff_runs).resolve() if signoff_runs and (Path(signoff_runs) / "res_tt" / "res.raw").is_file() \
        else run_root
    if res_root == run_root:
        ngspice.run_many(kit, [res_job(kit, spec, run_root, "tt")], label=f"{spec.block} faults link/reference")
    res = read_res(res_root / "res_tt", c["temp_nom"])
    jobs = []
    for f, dut in duts.items():
        sl = slice_netlist(Path(dut).resolve(), run_root / "netlists" / f"{f}_slice.spice")
        for kind, reads in (("rd", corner_reads(spec)), ("trip", trip_reads(spec))):
            jobs.append(read_job(kit, spec, sl, run_root, f"fault_{f}_{kind}", kit.corner("tt"), c["temp_nom"],
                                 c["vdd"], reads, res, bits=SLICE_BITS))
    ngspice.run_many(kit, jobs, label=f"{spec.block} faults")
    out = {}
    for f in duts:
        out[f] = judge_fault(spec, check_reads(spec, run_root / f"fault_{f}_rd", corner_reads(spec), c["vdd"],
                                               bits=SLICE_BITS),
                             check_reads(spec, run_root / f"fault_{f}_trip", trip_reads(spec), c["vdd"],
                                         bits=SLICE_BITS), res, figure_bits=(FIGURE_BIT,))
    return out


def judge_fault(spec, rd: dict, tr: dict, res: dict, figure_bits=range(NB)) -> dict:
    """A fault is caught when the reads go wrong, a trip (of figure_bits) leaves the reference's
    tolerance or the window margin falls below its limit."""
    ratios = {k: sar_trip(spec, tr["reads"], k) for k in figure_bits}
    wit = trip_witness(spec, ratios)
    m = min(margin(spec, x * res["r_ref"]) for x in ratios.values())
    lim = spec.row("window_margin").limit
    bad = sorted({b for x in rd["reads"] if not x["ok"] for b in x["bad_bits"]})
    checks = [n for n, hit in (("read check", not rd["ok"]), ("trip witness", not wit["pass"]),
                               ("window margin", m < lim)) if hit]
    return {"check": ", ".join(checks) or "read check, trip witness, window margin", "caught": bool(checks),
            "detail": f"bits misread {bad or 'none'}; trips off the reference at "
                      f"{ {k: round(v, 3) for k, v in wit['bad'].items()} or 'none'}; margin {m:.2f}"}


# ---------------------------------------------------------------- report and datasheet



def _header_at(sch: dict, cn: str, temp: float) -> float | None:
    """The header's own off current at corner cn and temperature temp (None if it was not run)."""
    h = (sch.get("header") or {}).get(cn)
    if not h:
        return None
    return float(np.interp(temp, h["temps"], h["leak"]))


def report_lines(spec, res: dict) -> list[str]:
    """What CI prints for this block beyond the spec rows: the corner reads, the trip point and its
    witness, Monte Carlo, the pattern test, idle leakage and the strobe-to-clock sweep."""
    out = []
    sch = res.get("schematic") or {}
    reads = sch.get("reads") or {}
    if reads:
        out.append("corner reads:  run | on | corner | T | VDD | reads | strobe to decision | clock to q | energy | vddi min")
    for name, x in reads.items():
        out.append(f"  {name:22s} {x.get('on', 'array'):5s} {x['corner']:7s} {x['temp']:>4} C {x['vdd']:.2f} V  "
                   f"{'right' if x['ok'] else 'WRONG'}  {x['decision'] * 1e9:.2f} ns  {x['clk_to_q'] * 1e9:.2f} ns  "
                   f"{x['energy'] * 1e12:.2f} pJ  {x['vddi_min']:.3f} V")
        for i, kind, bits in x.get("bad") or []:
            out.append(f"    read {i} ({kind}) misread bits {bits}")
    for name, x in (sch.get("trips") or {}).items():
        ratios, rt, wit = list(x["ratios"].values()), list(x["r_trip"].values()), x["witness"]
        bad = ", ".join(f"bit {k} {v:.3f}" for k, v in sorted(wit["bad"].items(), key=lambda kv: int(kv[0])))
        out.append(f"trip {x['corner']:7s} {x['temp']:>4} C: R_ref {x['r_ref']:.0f} ohm, ratio "
                   f"{min(ratios):.3f}..{max(ratios):.3f}, R_trip {min(rt):.0f}..{max(rt):.0f} ohm, margin "
                   f"{x['margin']:.2f}x, witness {'pass' if wit['pass'] else 'FAIL'} (|R_trip/R_ref - 1| <= "
                   f"{wit['tol']:.2f}{'; ' + bad if bad else ''})")
    for case, x in (sch.get("slice_witness") or {}).items():
        terms = "; ".join(f"{k} {'ok' if y['pass'] else 'OFF'} "
                          + (f"{y['diff']:+.4f} (tol {y['tol']:.4f})" if k == "trip" else
                             f"ln ratio {math.log(y['ratio']) if y['ratio'] > 0 else math.nan:+.3f} (tol {y['tol']:.3f})"
                             if k == "sigma" else f"ratio {y['ratio']:.3f}")
                          for k, y in x["terms"].items())
        out.append(f"slice against array, {case}: {'pass' if x['pass'] else 'FAIL'} ({terms})")
    mc = sch.get("mc")
    if mc:
        for pop, p in mc["populations"].items():
            out.append(f"Monte Carlo {pop} at {p['corner']} ({p['samples']} samples, seeds {p['seed0']}..{p['seed0'] + p['samples'] - 1}): "
                       f"{p['misreads']} misread bits at the window's edges, trip ratio mean {p['mean']:.3f} sigma "
                       f"{p['sigma']:.3f}, {p['min']:.3f}..{p['max']:.3f}"
                       + (f", {p['outside_ramp']} bits outside the search's range" if p["outside_ramp"] else "")
                       + f"; bits read right at the edges: yield >= {p['edge_yield_lcb'] * 100:.2f} % (95 % CP)")
        for at, cb in mc["by_corner"].items():
            tag = f"global + local at {at}" + (" (the figure)" if at == mc["combined_at"] else "")
            if math.isfinite(cb["sigma"]):
                out.append(f"Monte Carlo {tag}: trip 3-sigma {cb['three_sigma']:.3f} R_ref (95 % UCB "
                           f"{cb['three_sigma_ucb']:.3f}; mean {cb['mean']:.3f}, {cb['lo']:.3f}..{cb['hi']:.3f} of R_ref), "
                           f"window margin {cb['margin']:.2f}x")
            else:
                out.append(f"Monte Carlo {tag}: trip spread unbounded (a bit's trip outside the search's range)")
        out.append(f"Monte Carlo misread bits at the window's edges, every population: {mc['misreads']}")
    for name, p in (sch.get("pattern") or {}).items():
        wrong = [x["pattern"] for x in p["reads"] if not x["ok"]]
        out.append(f"pattern {p['corner']} {p['temp']} C {p['vdd']:.2f} V: "
                   f"{len(p['reads']) - len(wrong)}/{len(p['reads'])} reads right"
                   + (f"; WRONG: {', '.join(wrong)}" if wrong else ""))
    idle = sch.get("idle") or {}
    for cn, x in idle.items():
        h = _header_at(sch, cn, x["at"])
        out.append(f"idle {cn:7s}: worst {x['worst'] * 1e9:.3f} nA at {x['at']:.0f} C"
                   + (f" (header alone {h * 1e9:.3f} nA there)" if h is not None else ""))
    if idle:
        cn = max(idle, key=lambda k: idle[k]["worst"])
        out.append(f"idle worst: {cn}, {idle[cn]['worst'] * 1e9:.3f} nA at {idle[cn]['at']:.0f} C")
    slow = sch.get("slowest")
    if slow:
        out.append(f"slowest corner read: {slow['run']} ({slow['corner']}, {slow['temp']} C, {slow['vdd']:.2f} V), "
                   f"strobe to decision {slow['decision'] * 1e9:.2f} ns: the pattern's slow case and the spacing sweep")
    sweeps = sch.get("spacing_sweeps") or {}
    if not sweeps and sch.get("spacing"):
        s = spec.checks["spacing"]
        sweeps = {f"{s['corner']} {s['temp']} C {s['vdd']:.2f} V": {
            "sweep": sch["spacing"], "needed": (sch.get("figures") or {}).get("stb_clk_spacing", math.inf)}}
    for case, x in sweeps.items():
        need = x["needed"]
        out.append(f"strobe-to-clock spacing ({case}): "
                   + (f"needs {need * 1e9:.2f} ns" if math.isfinite(need) else
                      "no spacing tried reads right together with every larger one"))
        for k, v in x["sweep"].items():
            out.append(f"  {float(k) * 1e9:5.2f} ns  {'right' if v['ok'] else 'WRONG'}  decision {v['decision'] * 1e9:.2f} ns")
    # beside the sweep: what every corner read needs by the flops' own timing (the spacing witness)
    tim = (sch.get("witness_data") or {}).get("timing") or {}
    if tim:
        hi = max(tim, key=lambda k: tim[k]["need"])
        vals = spec.checks["spacing"]["values"]
        out.append(f"flops' timing over the corner reads: largest need {tim[hi]['need'] * 1e9:.2f} ns at {hi} "
                   f"({grid_spacing(vals, tim[hi]['need']) * 1e9:.2f} ns on the sweep's grid)")
    return out


def datasheet_section(spec, kit, results: dict, tables: Path, out_dir: Path) -> str:
    from avocet.datasheet import render_section
    sch = results.get("schematic") or {}
    return render_section(HERE, r=sch, c=spec.conditions, chk=spec.checks,
                          hdr={cn: _header_at(sch, cn, x["at"]) for cn, x in (sch.get("idle") or {}).items()})
