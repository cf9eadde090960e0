"""The decks the benches render use exactly the spec table's corners, supplies, temperatures,
trip search, limits, seeds, Monte Carlo populations and the kit's corner-RC pairing."""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from avocet import project
from avocet.kits import get_kit


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    kit = get_kit("ihp-sg13g2")
    b = project.block("tsense_fe")
    spec = b.spec
    tmp = tmp_path_factory.mktemp("plan")
    dut = tmp / "dut.spice"
    dut.write_text(".subckt tsense_fe VDD VSS VI VS1 VDACS_H\nXMP2 vg vg VDD VDD sg13_lv_pmos w=32u l=4u ng=4 m=1\n.ends\n")
    flow = b.module("flow")
    jobs = flow.plan(kit, spec, dut, tmp, spec.conditions["mc_samples_ci"], spec.conditions["corners"])
    return kit, spec, {j.name: Path(j.deck).read_text() for j in jobs}


def _libs(text):
    return re.findall(r"^\.lib \S+/(corner\w+|joint_mc)\.lib (\S+)$", text, re.M)


def test_every_deck_loads_each_corner_library_once(decks):
    kit, spec, d = decks
    for name, text in d.items():
        libs = _libs(text)
        want = ["joint_mc"] * 3 if name.startswith("mc_joint") else ["cornerMOSlv", "cornerRES", "cornerCAP"]
        assert [l[0] for l in libs] == want, name
        assert [l[1].split("_")[0] for l in libs] == ["mos", "res", "cap"], name
        assert ".spiceinit" not in text  # copied beside the deck, not included


def _dc_corner(name):
    return re.fullmatch(r"dc_(\w+?)_\d\.\d\dV", name).group(1)


def test_corner_sets_are_the_spec_corners(decks):
    kit, spec, d = decks
    used = {_dc_corner(n) for n in d if n.startswith("dc_")}
    assert used == set(spec.conditions["corners"]) == {"tt", "ff_wcs", "ss_bcs"}
    for cn in used:
        c = kit.corner(cn)
        assert _libs(d[f"dc_{cn}_1.20V"]) == [("cornerMOSlv", c.mos), ("cornerRES", c.res), ("cornerCAP", c.cap)]
    # the CI picks are what the full run found worst: ff_wcs the supply shift and margin, ss_bcs start-up
    assert (kit.corner("ff_wcs").mos, kit.corner("ff_wcs").res) == ("mos_ff", "res_wcs")
    assert (kit.corner("ss_bcs").mos, kit.corner("ss_bcs").res) == ("mos_ss", "res_bcs")


def test_full_mode_crosses_every_mos_corner_with_every_res_corner():
    """5 MOS x 3 RES sections, each once, each named for its pair; CI's corners are among them."""
    kit = get_kit("ihp-sg13g2")
    spec = project.block("tsense_fe").spec
    full = spec.conditions["corners_full"]
    pairs = [(kit.corner(cn).mos, kit.corner(cn).res) for cn in full]
    want = {(f"mos_{m}", f"res_{r}") for m in ("tt", "ff", "ss", "sf", "fs") for r in ("typ", "bcs", "wcs")}
    assert len(pairs) == len(set(pairs)) == 15 and set(pairs) == want
    for cn in full:
        c = kit.corner(cn)
        assert c.cap == "cap_" + c.res.split("_")[1]        # CAP follows RES
    assert set(spec.conditions["corners"]) <= set(full)
    assert set(spec.checks["nslope"]["corners"]) <= set(spec.conditions["corners"])


def test_supplies_and_temperatures(decks):
    kit, spec, d = decks
    c = spec.conditions
    vdds = sorted({float(re.search(r"^Vdd vdd 0 (\S+)$", t, re.M).group(1))
                   for n, t in d.items() if n.startswith("dc_")})
    assert vdds == [c["vdd_range"][0], c["vdd"], c["vdd_range"][1]] == [1.08, 1.2, 1.32]
    for n, t in d.items():
        if n.startswith(("dc_", "mc_")):
            assert re.search(rf"^dc temp {c['temp_range'][0]} {c['temp_range'][1]} {c['temp_step']}$", t, re.M), n
    starts = {int(re.search(r"^\.temp (\S+)$", t, re.M).group(1)) for n, t in d.items() if n.startswith("startup")}
    assert sorted(starts) == c["startup_temps"] == [-20, 27, 80]


def test_startup_ramp_and_window_follow_the_spec(decks):
    kit, spec, d = decks
    t = d["startup_tt_27C"]
    assert f"PWL(0 0 {spec.conditions['startup_ramp']} {spec.conditions['vdd']})" in t
    tstop = float(re.search(r"^tran \S+ (\S+)", t, re.M).group(1))
    assert tstop == pytest.approx(3 * spec.row("startup").limit)  # window 3x the limit: a miss is seen


@pytest.mark.parametrize("pop, seed_key, libs", [
    ("local", "mc_seed", [("cornerMOSlv", "mos_tt_mismatch"), ("cornerRES", "res_typ_mismatch"),
                          ("cornerCAP", "cap_typ_mismatch")]),
    ("global", "mc_seed_global", [("cornerMOSlv", "mos_tt_stat"), ("cornerRES", "res_typ_stat"),
                                  ("cornerCAP", "cap_typ_stat")]),
    ("joint", "mc_seed_joint", [("joint_mc", "mos_tt_joint"), ("joint_mc", "res_typ_joint"),
                                ("joint_mc", "cap_typ_joint")]),
])
def test_monte_carlo_populations_seeds_and_count(decks, pop, seed_key, libs):
    kit, spec, d = decks
    mc = sorted(n for n in d if n.startswith(f"mc_{pop}_"))
    # the gating populations draw the CI count; the joint one, only the witness of their
    # combination, at least mc_samples_joint_min (its sampling error is half that witness's tolerance)
    want = 200 if pop == "joint" else 40
    assert spec.conditions["mc_samples_ci"] == 40 and spec.conditions["mc_samples_joint_min"] == 200
    assert len(mc) == want
    seeds = [int(re.search(r"^\.option seed=(\d+)$", d[n], re.M).group(1)) for n in mc]
    assert seeds == list(range(spec.conditions[seed_key], spec.conditions[seed_key] + want))
    for n in mc:
        assert _libs(d[n]) == libs, n
        # the seed is set before the models are read: their gauss()/agauss() draw at parse time
        assert d[n].index(".option seed=") < d[n].index(".lib ")


def test_populations_draw_apart():
    """Global, local and joint seeds never overlap: three independent populations."""
    c = project.block("tsense_fe").spec.conditions
    n = c["mc_samples_full"]
    ranges = [set(range(c[k], c[k] + n)) for k in ("mc_seed", "mc_seed_global", "mc_seed_joint")]
    assert not (ranges[0] & ranges[1] or ranges[0] & ranges[2] or ranges[1] & ranges[2])


def test_one_thread_per_run(decks):
    for n, t in decks[2].items():
        assert "set num_threads=1" in t, n


REPO = Path(__file__).resolve().parent.parent
ANALYSES = {"op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto", "pss", "sp", "run"}


def test_every_deck_sets_one_thread_in_its_control_section():
    """Runs go in parallel, one core each. `set` is an interpreter command, read only inside
    .control, and it holds for the analyses that follow it: every bench template and every test
    deck sets one thread there before its first analysis."""
    templates = sorted(REPO.glob("blocks/*/benches/*.j2"))
    cases = sorted((REPO / "tests" / "cases" / "ngspice").glob("*.sp"))
    assert {p.parent.parent.name for p in templates} >= {"tsense_fe", "dsm1", "otp16"}
    assert {p.stem for p in cases} >= {"missing_model", "singular", "timestep"}
    for path in templates + cases:
        sections = re.findall(r"^\.control[ \t]*$(.*?)^\.endc[ \t]*$", path.read_text(), re.M | re.S | re.I)
        assert len(sections) == 1, f"{path}: {len(sections)} .control sections"
        lines = [ln.strip() for ln in sections[0].splitlines()]
        assert "set num_threads=1" in lines, path
        first = next((i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() in ANALYSES),
                     len(lines))
        assert lines.index("set num_threads=1") < first, path


def test_nslope_bench_uses_the_pair_device_and_check_temperature(decks):
    kit, spec, d = decks
    chk = spec.checks["nslope"]
    for cn in chk["corners"]:
        t = d[f"nslope_{cn}"]
        assert "XM1 g g s s sg13_lv_pmos w=32u l=4u ng=4 m=1" in t
        assert re.search(rf"^\.temp {chk['temp']}$", t, re.M)


def test_rc_corners_match_the_kit(decks):
    kit, spec, d = decks
    # the kit has one typical interconnect stack: every corner set pairs with it
    assert list(kit.rc_corners) == spec.conditions["rc_corners"] == ["typical"]


# ---------------------------------------------------------------- otp16: thick-oxide devices, kit flops, fuses

OTP_RES = {"r_link": 45.0, "r_ref": 1000.0}


def _pwl_of(text, src):
    m = re.search(rf"^{src} \S+ 0 pwl\(([^)]*)\)$", text, re.M)
    a = [float(x) for x in m.group(1).split()]
    return a[0::2], a[1::2]


def _ups(text, src, vdd):
    t, v = _pwl_of(text, src)
    return [t[i] for i in range(len(t) - 1) if v[i] == 0 and v[i + 1] == vdd]


def _kit_sections(path):
    return set(re.findall(r"^\.LIB (\S+)\s*$", Path(path).read_text(), re.M | re.I))


@pytest.fixture(scope="module")
def otp(tmp_path_factory):
    kit = get_kit("ihp-sg13g2")
    b = project.block("otp16")
    return kit, b.spec, b.module("flow"), tmp_path_factory.mktemp("otp16")


def test_otp16_read_deck_loads_each_library_once_at_its_corner(otp):
    """A read deck of flow.read_job: the four corner libraries once each (cornerMOShv at the MOS corner,
    a section the kit has), the kit's flops, the fuse's simulation view, one thread, the spec's supply."""
    kit, spec, flow, tmp = otp
    c = spec.conditions
    dut = tmp / "no_such_dut.spice"
    hv = _kit_sections(kit.models / "cornerMOShv.lib")
    for cn in c["corners"]:
        cs = kit.corner(cn)
        assert cs.mos in hv, cn
        job = flow.read_job(kit, spec, dut, tmp, f"rd_{cn}", cs, c["temp_nom"], c["vdd"], flow.corner_reads(spec),
                            OTP_RES)
        decks = [job.deck] + list(job.fallbacks)
        assert len(decks) == len(flow.STEP_LADDER)
        for deck in decks:
            text = Path(deck).read_text()
            assert _libs(text) == [("cornerMOSlv", cs.mos), ("cornerRES", cs.res), ("cornerCAP", cs.cap),
                                   ("cornerMOShv", cs.mos)], (cn, deck)
            assert re.findall(r"^\.include (\S+)$", text, re.M) == [str(kit.stdcells_spice), str(flow.FUSE_MODEL),
                                                                     str(dut)]
            assert Path(kit.stdcells_spice).is_file() and flow.FUSE_MODEL.is_file()
            assert "set num_threads=1" in text
            assert float(re.search(r"^Vdd vdd 0 (\S+)$", text, re.M).group(1)) == c["vdd"] == 1.2
            assert float(re.search(r"^Vpp vpp 0 (\S+)$", text, re.M).group(1)) == c["vdd"]
            assert float(re.search(r"^\.temp (\S+)$", text, re.M).group(1)) == c["temp_nom"]
            assert ".spiceinit" not in text


@pytest.fixture(scope="module")
def otp_plan(otp):
    """Every otp16 deck of a CI sign-off, with the link and the reference read as OTP_RES everywhere."""
    kit, spec, flow, tmp = otp
    dut = tmp / "no_such_dut.spice"
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(flow, "read_res", lambda run_dir, temp: dict(OTP_RES))
        jobs = flow.plan(kit, spec, dut, tmp / "plan", spec.conditions["mc_samples_ci"], spec.conditions["corners"])
    return {j.name: Path(j.deck).read_text() for j in jobs}


def test_otp16_decks_use_the_spec_corners_temperatures_and_supplies(otp, otp_plan):
    kit, spec, flow, _ = otp
    c, d = spec.conditions, otp_plan
    rd = {n: t for n, t in d.items() if n.startswith("rd_")}
    seen = set()
    for n, text in rd.items():
        cn, temp, vdd = re.fullmatch(r"rd_(\w+?)_(-?\d+)C_(\d\.\d\d)V", n).groups()
        cs = kit.corner(cn)
        assert _libs(text) == [("cornerMOSlv", cs.mos), ("cornerRES", cs.res), ("cornerCAP", cs.cap),
                               ("cornerMOShv", cs.mos)], n
        t_deck = float(re.search(r"^\.temp (\S+)$", text, re.M).group(1))
        v_deck = float(re.search(r"^Vdd vdd 0 (\S+)$", text, re.M).group(1))
        assert t_deck == float(temp) and f"{v_deck:.2f}" == vdd, n
        seen.add((cn, t_deck, v_deck))
    assert seen == {(cn, t, v) for cn in c["corners"] for t in c["temps"]
                    for v in (c["vdd_range"][0], c["vdd"], c["vdd_range"][1])}
    assert c["corners"] == ["tt", "ff_bcs", "ss_wcs"] and c["temps"] == [-20, 27, 80]
    assert c["vdd_range"] == [1.08, 1.32]
    # trip searches at every corner and temperature at the nominal supply
    trips = {n for n in d if n.startswith("trip_")}
    assert trips == {f"trip_{cn}_{t}C" for cn in c["corners"] for t in c["temps"]}
    for n in trips:
        assert float(re.search(r"^Vdd vdd 0 (\S+)$", d[n], re.M).group(1)) == c["vdd"]
    # idle and header alone: every corner over the spec's temperature sweep
    for cn in c["corners"]:
        for kind in ("idle", "header"):
            text = d[f"{kind}_{cn}"]
            assert re.search(rf"^dc temp {c['temp_range'][0]} {c['temp_range'][1]} {c['temp_step']}$", text, re.M)
            assert float(re.search(r"^Vdd vdd 0 (\S+)$", text, re.M).group(1)) == c["vdd"]
            assert _libs(text)[-1] == ("cornerMOShv", kit.corner(cn).mos)
    h = spec.checks["header"]
    m = re.search(r"^XMH vddi vdd vdd vdd sg13_hv_pmos w=(\S+) l=(\S+) ng=(\d+) ", d["header_tt"], re.M)
    assert (float(m.group(1)), float(m.group(2)), int(m.group(3))) == (h["w"], h["l"], h["ng"])
    # the pattern cases and the spacing sweep at the spec's corner, temperature and supply
    pats = {(re.search(r"^\* otp16 read bench: (\w+),", t, re.M).group(1),
             float(re.search(r"^\.temp (\S+)$", t, re.M).group(1)),
             float(re.search(r"^Vdd vdd 0 (\S+)$", t, re.M).group(1))) for n, t in d.items() if n.startswith("pat_")}
    assert pats == {(cn, float(t), float(v)) for cn, t, v in spec.checks["pattern"]["cases"]}
    sp = spec.checks["spacing"]
    for n, t in d.items():
        if n.startswith("sp_"):
            assert _libs(t)[0] == ("cornerMOSlv", kit.corner(sp["corner"]).mos)
            assert float(re.search(r"^\.temp (\S+)$", t, re.M).group(1)) == sp["temp"]
            assert float(re.search(r"^Vdd vdd 0 (\S+)$", t, re.M).group(1)) == sp["vdd"]


def test_otp16_slice_runs_read_the_slice_and_array_runs_the_array(otp, otp_plan):
    """The corner reads, trip searches, spacing sweep and Monte Carlo include the slice (bits 0 and 1
    written); the pattern test, the witness's reads, searches and Monte Carlo the whole array (16 bits)."""
    kit, spec, flow, tmp = otp
    slice_nl, dut = tmp / "plan" / "otp16_slice.spice", tmp / "no_such_dut.spice"
    on = {}
    for n, text in otp_plan.items():
        if n.startswith(("idle_", "header_")):
            continue
        inc = re.findall(r"^\.include (\S+)$", text, re.M)[-1]
        bits = sorted({int(b) for b in re.findall(r"v\(x1\.xs(\d+)\.a\)", text)})
        on[n] = "slice" if inc == str(slice_nl) else "array" if inc == str(dut) else inc
        assert bits == ([0, 1] if on[n] == "slice" else list(range(16))), n
    assert {n for n, v in on.items() if v == "array"} == (
        {n for n in on if n.startswith(("pat_", "arr_rd_", "arr_trip_", "arr_mc_local_"))})
    assert {n for n, v in on.items() if v == "slice"} == (
        {n for n in on if n.startswith(("rd_", "trip_", "sp_", "mc_"))})
    assert sum(n.startswith("arr_mc_local_") for n in on) == spec.checks["slice"]["array_mc"] == 6
    # the array's witness Monte Carlo: the local population's corner set and first seeds
    for k in range(6):
        text = otp_plan[f"arr_mc_local_{k:04d}"]
        assert re.search(r"^\.option seed=(\d+)$", text, re.M).group(1) == str(spec.conditions["mc_seed"] + k)
        assert re.search(r"^\* otp16 read bench: (\S+),", text, re.M).group(1) == "mc"


def _search_lines(text, k):
    """Bit k's search in a deck: its fixed state's source, node capacitor, stepping and state sources."""
    fe = re.search(rf"^Vfe{k} fe{k} 0 pwl\(([^)]*)\)$", text, re.M)
    cx = re.search(rf"^Cx{k} x{k} 0 (\S+)$", text, re.M)
    bx = re.search(rf"^Bx{k} 0 x{k} I = (\S+) \* v\(dx\) \* \(v\(q{k}\) > (\S+) \? -1 : 1\)$", text, re.M)
    bfs = re.search(rf"^Bfs{k} fs{k} 0 V = time < (\S+) \? v\(fe{k}\) : "
                    rf"log10\(max\(v\(x{k}\) \* (\S+) - (\S+), 0\.1\)\)$", text, re.M)
    assert fe and cx and bx and bfs, k
    return fe, cx, bx, bfs


def _deck_bits(text):
    """The bits a deck's netlist holds: those whose latch nodes it writes (a slice: 0 and 1)."""
    return sorted({int(b) for b in re.findall(r"v\(x1\.xs(\d+)\.a\)", text)})


def _check_search(spec, flow, text, reads, res):
    """The search of a deck against the spec: every fuse of the deck's bits follows its node x<k> from
    the first search read's state_lead on (total resistance x R_ref, of the res values the deck was made
    with), x<k> starts at the range's middle and is stepped by the dx of sar_schedule; the state nodes
    of bits outside a slice keep a fixed source."""
    tm, vdd = spec.checks["timing"], spec.conditions["vdd"]
    starts = [tm["t_rst"] + (i + 1) * tm["t_cycle"] for i in range(len(reads))]
    first = next(i for i, r in enumerate(reads) if r.kind == "sar")
    sar = flow.sar_schedule(spec, starts[first:], flow.timing(spec), vdd)
    x0, _ = flow.sar_steps(spec)
    lo, hi = spec.checks["trip"]["sar_range"]
    assert sar["x0"] == (lo + hi) / 2 == x0
    bits = _deck_bits(text)
    assert bits in ([0, 1], list(range(16)))
    # no fixed state drives a fuse of the deck's bits
    assert sorted(int(k) for k in re.findall(r"^Vfs(\d+) ", text, re.M)) == sorted(set(range(16)) - set(bits))
    for k in bits:
        _, cx, bx, bfs = _search_lines(text, k)
        # 1 pF and a current of 1e-12 x dx: the node moves at dx volts a second, down when q reads blown
        assert float(bx.group(1)) * 1e12 == pytest.approx(1.0) and cx.group(1) == "1p"
        assert float(bx.group(2)) == pytest.approx(vdd / 2)
        t0, r_ref, r_link = (float(x) for x in bfs.groups())
        assert t0 == pytest.approx(starts[first] - tm["state_lead"], rel=1e-9, abs=0)
        # the fuse's total (link + gap) is x R_ref, of the link and reference the deck was made with
        assert (r_ref, r_link) == (res["r_ref"], res["r_link"])
    ic = re.findall(r"v\(x(\d+)\)=(\S+)", re.search(r"^\.ic (.*)$", text, re.M).group(1))
    assert [int(k) for k, _ in ic] == bits and all(float(v) == pytest.approx(x0) for _, v in ic)
    td, vd = _pwl_of(text, "Vdx")
    tw, vw = np.array(sar["dx"].split(), float).reshape(-1, 2).T
    assert td == pytest.approx(list(tw), rel=1e-9, abs=0) and vd == pytest.approx(list(vw), rel=1e-9, abs=0)
    # every node is written to the raw file, where the read check holds it against the decisions
    write = re.search(r"^write read\.raw (.*)$", text, re.M).group(1).split()
    assert all(f"v(x{k})" in write for k in bits)


def test_otp16_decks_place_the_window_and_the_search_from_the_spec(otp, otp_plan):
    """Each fuse's state (log10 of its gap) during each read: link + gap on the window's edges in the
    corner reads, an intact and an open link in the nominal ones; in the trip and Monte Carlo decks
    the search drives every fuse from its own node."""
    kit, spec, flow, _ = otp
    d = otp_plan
    tm, w = spec.checks["timing"], spec.checks["window"]
    rl = OTP_RES["r_link"]

    def totals(text, n_reads, src="Vfs"):
        starts = [tm["t_rst"] + (i + 1) * tm["t_cycle"] for i in range(n_reads)]
        out = []
        for k in (range(16) if src == "Vfs" else _deck_bits(text)):
            t, v = _pwl_of(text, f"{src}{k}")
            out.append([float(np.interp(s + tm["t_sc"], t, v)) for s in starts])
        return out                                # out[k][i]: fuse k's state in read i

    text = d["rd_tt_27C_1.20V"]
    st = totals(text, 6)
    word = spec.checks["word"]
    for k in range(16):
        for i in range(3):                        # ~W, W, ~W at the window's edges
            blown = ((word ^ 0xFFFF if i % 2 == 0 else word) >> k) & 1
            assert rl + 10 ** st[k][i] == pytest.approx(w["blown_min"] if blown else w["intact_max"], rel=1e-6)
        for i in range(3, 6):                     # W, ~W, W with an intact and an open link
            blown = ((word if i % 2 == 1 else word ^ 0xFFFF) >> k) & 1
            assert st[k][i] == (flow.GAP_OPEN if blown else flow.GAP_NONE)
    assert (w["intact_max"], w["blown_min"]) == (200.0, 5000.0)
    # no search in a corner read
    assert not re.search(r"^(Vdx|Bfs\d+|Bx\d+|Cx\d+|\.ic) ", text, re.M) and "v(x0)" not in text
    # the trip decks: the search alone, every fuse intact until it starts
    trips = [n for n in d if n.startswith(("trip_", "arr_trip_"))]
    assert trips
    for n in trips:
        _check_search(spec, flow, d[n], flow.trip_reads(spec), OTP_RES)
    for n in ("trip_tt_27C", "arr_trip_tt_27C"):
        fe = totals(d[n], len(flow.trip_reads(spec)), "Vfe")
        assert len(fe) == (16 if n.startswith("arr_") else 2)
        assert all(x == flow.GAP_NONE for k in range(len(fe)) for x in fe[k])
    # the Monte Carlo decks: two reads at the window's edges (~W, W), then the search
    mc = [n for n in d if n.startswith(("mc_", "arr_mc_"))]
    assert mc
    reads = flow.mc_reads(spec)
    for n in mc:
        _check_search(spec, flow, d[n], reads, OTP_RES)
    fe = totals(d["mc_local_0000"], flow.MC_EDGE_READS, "Vfe")
    assert len(fe) == 2
    for k in range(2):
        for i in range(flow.MC_EDGE_READS):
            blown = ((word ^ 0xFFFF if i % 2 == 0 else word) >> k) & 1
            assert rl + 10 ** fe[k][i] == pytest.approx(w["blown_min"] if blown else w["intact_max"], rel=1e-6)


def test_otp16_decks_follow_the_spec_timing(otp, otp_plan):
    kit, spec, flow, _ = otp
    d = otp_plan
    tm = spec.checks["timing"]
    vdd = spec.conditions["vdd"]
    text = d["rd_tt_27C_1.20V"]
    starts = [tm["t_rst"] + (i + 1) * tm["t_cycle"] for i in range(6)]
    assert _ups(text, "Vstb", vdd) == pytest.approx(starts, rel=1e-9, abs=0)
    assert _ups(text, "Vclk", vdd) == pytest.approx([s + tm["t_sc"] for s in starts], rel=1e-9, abs=0)
    assert _ups(text, "Vrst", vdd) == pytest.approx([tm["t_rst"]], rel=1e-9, abs=0)
    ts, vs = _pwl_of(text, "Vsleep")
    assert vs[0] == vdd and ts[vs.index(0)] == pytest.approx(tm["t_wake"] + tm["edge"], rel=1e-9, abs=0)
    tstop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", text, re.M).group(1))
    assert tstop == pytest.approx(starts[-1] + tm["t_cycle"], rel=1e-9, abs=0)
    sp = spec.checks["spacing"]
    assert {n for n in d if n.startswith("sp_")} == {f"sp_{s * 1e9:.2f}ns" for s in sp["values"]}
    for s in sp["values"]:
        t = d[f"sp_{s * 1e9:.2f}ns"]
        up_s, up_c = _ups(t, "Vstb", sp["vdd"]), _ups(t, "Vclk", sp["vdd"])
        assert len(up_s) == len(up_c) == 3
        assert [c - a for a, c in zip(up_s, up_c)] == pytest.approx([s] * 3, rel=1e-6, abs=0)


def _check_mc_decks(spec, d, pop, seed_key, libs, n, kit):
    c = spec.conditions
    mc = sorted(x for x in d if re.fullmatch(rf"mc_{pop}_\d{{4}}", x))
    assert len(mc) == n
    seeds = [int(re.search(r"^\.option seed=(\d+)$", d[x], re.M).group(1)) for x in mc]
    assert seeds == list(range(c[seed_key], c[seed_key] + n))
    hv = _kit_sections(kit.models / "cornerMOShv.lib")
    for x in mc:
        assert _libs(d[x]) == libs, x
        assert libs[-1][1] in hv
        assert d[x].index(".option seed=") < d[x].index(".lib ")
        assert float(re.search(r"^\.temp (\S+)$", d[x], re.M).group(1)) == c["temp_nom"]
        assert float(re.search(r"^Vdd vdd 0 (\S+)$", d[x], re.M).group(1)) == c["vdd"]


MC_LIBS = {
    "local": ("mc_seed", [("cornerMOSlv", "mos_tt_mismatch"), ("cornerRES", "res_typ_mismatch"),
                          ("cornerCAP", "cap_typ_mismatch"), ("cornerMOShv", "mos_tt_mismatch")]),
    "global": ("mc_seed_global", [("cornerMOSlv", "mos_tt_stat"), ("cornerRES", "res_typ_stat"),
                                  ("cornerCAP", "cap_typ_stat"), ("cornerMOShv", "mos_tt_stat")]),
    # local mismatch around the worst corner the spec names (ss_wcs): every library's own _mismatch section
    "local_ss_wcs": ("mc_seed", [("cornerMOSlv", "mos_ss_mismatch"), ("cornerRES", "res_wcs_mismatch"),
                                 ("cornerCAP", "cap_wcs_mismatch"), ("cornerMOShv", "mos_ss_mismatch")]),
}


@pytest.mark.parametrize("pop", ["local", "global"])
def test_otp16_monte_carlo_populations_seeds_and_count(otp, otp_plan, pop):
    """The CI plan: global process and local mismatch at typical, mc_samples_ci each."""
    kit, spec, flow, _ = otp
    assert spec.conditions["mc_samples_ci"] == 40
    _check_mc_decks(spec, otp_plan, pop, *MC_LIBS[pop], 40, kit)


def test_otp16_ci_plan_has_no_worst_corner_mismatch(otp, otp_plan):
    """Local mismatch around the worst corner is the full sign-off's: not one run of it in CI."""
    kit, spec, flow, _ = otp
    c = spec.conditions
    assert not flow.full_run(spec, c["corners"])
    assert [p for p, *_ in flow.mc_populations(spec, False)] == ["local", "global"]
    worst = spec.checks["mc"]["worst_corner"]
    assert not [n for n in otp_plan if n.startswith(f"mc_local_{worst}")]
    assert {re.fullmatch(r"mc_(\w+)_\d{4}", n).group(1) for n in otp_plan if n.startswith("mc_")} == {"local", "global"}


# the worst corner's link and reference, apart from typical's: its population must take these
OTP_RES_AT = {"res_ss_wcs": {"r_link": 52.0, "r_ref": 1090.0}}


@pytest.fixture(scope="module")
def otp_full_plan(otp):
    """The full sign-off's plan (corners_full) with two Monte Carlo samples a population: every job is
    planned, only the Monte Carlo decks are rendered."""
    kit, spec, flow, tmp = otp
    dut = tmp / "no_such_dut.spice"
    real = flow.read_job
    names = []

    def read_job(kit, spec, dut, run_root, name, *a, **kw):
        names.append(name)
        # the rest planned by name alone (the plan orders its jobs by name)
        return real(kit, spec, dut, run_root, name, *a, **kw) if name.startswith("mc_") else SimpleNamespace(name=name)

    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(flow, "read_res", lambda run_dir, temp: dict(OTP_RES_AT.get(Path(run_dir).name, OTP_RES)))
        mp.setattr(flow, "read_job", read_job)
        jobs = flow.plan(kit, spec, dut, tmp / "plan_full", 2, spec.conditions["corners_full"])
    return names, {j.name: Path(j.deck).read_text() for j in jobs if j.name.startswith("mc_")}


@pytest.mark.parametrize("pop", ["local", "global", "local_ss_wcs"])
def test_otp16_full_plan_adds_the_worst_corner_mismatch(otp, otp_full_plan, pop):
    kit, spec, flow, _ = otp
    c = spec.conditions
    names, d = otp_full_plan
    assert flow.full_run(spec, c["corners_full"])
    worst = spec.checks["mc"]["worst_corner"]
    assert worst == "ss_wcs"
    assert [p for p, *_ in flow.mc_populations(spec, True)] == ["local", "global", f"local_{worst}"]
    assert sorted(d) == sorted(f"mc_{p}_{k:04d}" for p in MC_LIBS for k in range(2))
    # the rest of the full plan was planned too: a search at every corner and temperature
    assert set(d) <= set(names)
    assert {f"trip_{cn}_{t}C" for cn in c["corners_full"] for t in c["temps"]} <= set(names)
    _check_mc_decks(spec, d, pop, *MC_LIBS[pop], 2, kit)
    # the worst corner's population places the window and runs the search at that corner's link and
    # reference; the typical ones at typical's
    text = d[f"mc_{pop}_0000"]
    assert re.search(r"^\* otp16 read bench: (\S+),", text, re.M).group(1) == \
        {"local": "mc", "global": "mc_global", "local_ss_wcs": f"mm_{worst}"}[pop]
    res = OTP_RES_AT[f"res_{worst}"] if pop == f"local_{worst}" else OTP_RES
    for k in (0, 1):                               # the slice's two bits
        bfs = re.search(rf"^Bfs{k} fs{k} 0 V = .* log10\(max\(v\(x{k}\) \* (\S+) - (\S+), 0\.1\)\)$", text, re.M)
        assert (float(bfs.group(1)), float(bfs.group(2))) == (res["r_ref"], res["r_link"]), k


def test_otp16_one_thread_per_run(otp_plan):
    for n, t in otp_plan.items():
        assert "set num_threads=1" in t, n


def test_mismatch_around_every_corner_loads_sections_the_kit_has():
    """Kit.mismatch_at: each library's own _mismatch section of the corner's MOS, RES and CAP sections
    (thick-oxide devices too); a name outside the kit is one error naming the known corners."""
    from avocet import bench
    from avocet.errors import AvocetError
    kit = get_kit("ihp-sg13g2")
    have = {f: _kit_sections(kit.models / f"{f}.lib") for f in ("cornerMOSlv", "cornerRES", "cornerCAP", "cornerMOShv")}
    for cn, c in kit.corners.items():
        mm = kit.corner(f"mm_{cn}")
        assert (mm.mos, mm.res, mm.cap) == (f"{c.mos}_mismatch", f"{c.res}_mismatch", f"{c.cap}_mismatch")
        libs = _libs(bench.model_lines(kit, mm, hv=True))
        assert [l for l, _ in libs] == ["cornerMOSlv", "cornerRES", "cornerCAP", "cornerMOShv"]
        assert all(sec in have[lib] for lib, sec in libs), (cn, libs)
    with pytest.raises(AvocetError, match="unknown corner 'mm_xx_typ'"):
        kit.corner("mm_xx_typ")
    with pytest.raises(AvocetError, match="without thick-oxide devices"):
        bench.model_lines(kit, kit.corner("mc_joint"), Path("."), hv=True)
