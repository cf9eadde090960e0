"""otp16's witnesses: every row's figure against a second way to it (avocet.witness records).

Most tests read tests/cases/witness/otp16_ci.json, written by otp16_write.py beside it from a CI-mode
sign-off of otp16 run in a folder of its own: the rows' figures, the witness records and the numbers each
witness read from the runs. Each witness is rebuilt from those numbers and shown to agree; then each of
three planted errors (twice and half the figure or, for verdicts and counts, a misread bit at each
position; the measure with its sense or edge swapped; the figure at the opposite extreme of the row's
items) is put into a copy and the witness must fail. The readers' missing or garbled inputs must raise
AvocetError naming the file. The tests named campaign read the CI sign-off of the campaign.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from avocet import steps, witness
from avocet.errors import AvocetError
from blockparts import block_fixtures

FIXTURE = Path(__file__).parent / "cases" / "witness" / "otp16_ci.json"
ROWS = ("bits_correct", "idle_leak", "window_margin", "trip_spread", "mc_misreads", "pattern_test",
        "stb_clk_spacing", "read_energy")
MASK = 0xFFFF


block, spec, flow = block_fixtures("otp16")


@pytest.fixture(scope="module")
def run():
    assert FIXTURE.is_file(), f"{FIXTURE} is missing: write it with otp16_write.py from a CI sign-off"
    return json.loads(FIXTURE.read_text())


def _recs(spec, flow, figures, data) -> dict:
    return {k.split(".")[0]: v for k, v in flow.witness_records(spec, figures, data).items()}


def _planted(rec: dict, figure) -> dict:
    r = copy.deepcopy(rec)
    r["figure"] = figure
    return witness.judge(r)


def _rebuilt(spec, flow, run, data=None, **figures) -> dict:
    """The records built again from (possibly planted) witness data, the figures as given."""
    return _recs(spec, flow, {**run["figures"], **figures}, data if data is not None else run["witness_data"])


# ---------------------------------------------------------------- the run the fixture holds

def test_the_fixture_is_a_ci_run_with_a_record_for_every_row(spec, run):
    assert run["mode"] == "ci"
    assert {k.split(".")[0] for k in run["witnesses"]} == set(ROWS) == {r.id for r in spec.rows}
    c = spec.conditions
    # every corner read of the CI corners, on the slice, and the slice witness's array reads
    assert {n for n, x in run["reads"].items() if x["on"] == "slice"} == {
        f"rd_{cn}_{t}C_{v:.2f}V" for cn in c["corners"] for t in c["temps"]
        for v in (c["vdd_range"][0], c["vdd"], c["vdd_range"][1])}


def test_every_record_rebuilt_from_its_data_agrees_and_holds_the_row_s_figure(spec, flow, run):
    recs = _rebuilt(spec, flow, run)
    assert set(recs) == set(ROWS)
    for row, rec in recs.items():
        assert rec["pass"] is True, witness.line(row, rec)
        assert rec["figure"] == run["figures"][row], row
        # the spacing is judged on the figure alone (flow.witness_records says why); its sweeps' pairs
        # stand in its note
        assert rec["what"] and (rec["items"] or (row == "stb_clk_spacing" and "swept" in rec["note"])), row
        stored = run["witnesses"][next(k for k in run["witnesses"] if k.startswith(row + "."))]
        assert stored["pass"] is True and stored["figure"] == rec["figure"], row
        assert stored["witness"] == pytest.approx(rec["witness"], rel=1e-12, abs=0) \
            if rec["kind"] != "same" else stored["witness"] == rec["witness"]
        # each item held to the record's tolerance too
        assert not rec["items_failing"], row


# ---------------------------------------------------------------- the slowest corner read

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_read_is_the_longest_decision_in_either_order(flow, order):
    reads = {"fast": {"decision": 0.8e-9}, "mid": {"decision": 1.2e-9}, "slow": {"decision": 1.9e-9}}
    reads = dict(list(reads.items())[::order])
    assert flow.slowest_read(reads) == "slow"
    # min and max changing places moves the choice
    assert flow.slowest_read({k: {"decision": 3e-9 - v["decision"]} for k, v in reads.items()}) == "fast"


def test_slowest_read_a_latch_that_never_decided_is_the_slowest(flow):
    assert flow.slowest_read({"a": {"decision": 1.9e-9}, "b": {"decision": math.inf},
                              "c": {"decision": math.nan}}) in ("b", "c")
    with pytest.raises(AvocetError):
        flow.slowest_read({})


def test_the_case_named_slowest_is_the_slowest_corner_read_of_the_run(run):
    """The fixture's run: its pattern's slow case and its spacing sweep sit at the corner read with the
    longest strobe to decision, and that read is slower than every other by its own numbers."""
    reads = run["reads"]
    slow = run["slowest"]
    d = {n: x["decision"] for n, x in reads.items()}
    assert slow["run"] == max(d, key=d.get) and slow["decision"] == max(d.values())
    assert min(d.values()) < slow["decision"]
    x = reads[slow["run"]]
    case = {"corner": x["corner"], "temp": x["temp"], "vdd": x["vdd"]}
    assert {k: slow[k] for k in case} == case
    for row in ("stb_clk_spacing", "pattern_test"):
        assert {k: run["worst_at"][row][k] for k in case} == case, row
    assert f"{x['corner']} {x['temp']} C {x['vdd']:.2f} V" in run["spacing_sweeps"]


def test_a_slower_read_elsewhere_adds_its_pattern_case_and_its_own_sweep(spec, flow):
    planned = flow.planned_slowest(spec)
    assert flow.spacing_runs(spec, planned)[0][1] == f"sp_{spec.checks['spacing']['values'][0] * 1e9:.2f}ns"
    other = ("ss_bcs", 80, 1.08)
    names = [n for _, n in flow.spacing_runs(spec, other)]
    assert names[0] == "sp_ss_bcs_80C_1.08V_0.50ns" and len(set(names)) == len(spec.checks["spacing"]["values"])
    pats = [n for n, *_ in flow.pattern_cases(spec, None, other)]
    assert pats[-1] == "pat_ss_bcs_80C_1.08V" and len(pats) == len(spec.checks["pattern"]["cases"]) + 1
    assert [n for n, *_ in flow.pattern_cases(spec, None, planned)] == \
        [n for n, *_ in flow.pattern_cases(spec, None)]
    assert flow.case_jobs(None, spec, None, None, Path("."), planned) == []


def test_read_energy_is_the_most_any_corner_read_draws(run):
    e = {n: x["energy"] for n, x in run["reads"].items()}
    assert run["figures"]["read_energy"] == max(e.values())
    assert min(e.values()) < 0.6 * max(e.values())
    hi = run["reads"][max(e, key=e.get)]
    assert {k: run["worst_at"]["read_energy"][k] for k in ("corner", "temp", "vdd")} == \
        {k: hi[k] for k in ("corner", "temp", "vdd")}


# ---------------------------------------------------------------- words read back: bits_correct

def _plant_word(x: dict, read: int, bit: int) -> None:
    x["latched"][read] ^= 1 << bit


@pytest.mark.parametrize("bit", [0, 1])
def test_bits_correct_a_misread_bit_at_each_position_fails(spec, flow, run, bit):
    data = copy.deepcopy(run["witness_data"])
    name = "rd_tt_27C_1.20V"
    assert bit in data["words"][name]["bits"]
    _plant_word(data["words"][name], 3, bit)
    rec = _rebuilt(spec, flow, run, data)["bits_correct"]
    assert rec["witness"] is False and rec["figure"] is True and rec["pass"] is False
    assert rec["items_failing"] == [name]
    # and the figure planted False on the clean runs fails too
    assert _planted(run["witnesses"]["bits_correct.words"], False)["pass"] is False


def test_bits_correct_q_read_at_the_wrong_clock_edge_fails(spec, flow, run):
    data = copy.deepcopy(run["witness_data"])
    for x in data["words"].values():
        x["latched"] = x["before"]             # q just before each rising edge: the previous word
    rec = _rebuilt(spec, flow, run, data)["bits_correct"]
    assert rec["witness"] is False and rec["pass"] is False
    assert len(rec["items_failing"]) == len(data["words"])


def test_bits_correct_the_best_run_for_the_worst_fails(spec, flow, run):
    """One run misreads: the row is all() of its runs; any() (the best run) would still say True."""
    data = copy.deepcopy(run["witness_data"])
    _plant_word(data["words"]["rd_ss_wcs_80C_1.08V"], 1, 0)
    data["words"]["rd_ss_wcs_80C_1.08V"]["figure"] = False
    assert any(x["figure"] for x in data["words"].values())
    best = _rebuilt(spec, flow, run, data, bits_correct=True)["bits_correct"]
    assert best["pass"] is False and best["witness"] is False and not best["items_failing"]
    assert _rebuilt(spec, flow, run, data, bits_correct=False)["bits_correct"]["pass"] is True


# ---------------------------------------------------------------- words read back: pattern_test

@pytest.mark.parametrize("bit", range(16))
def test_pattern_test_a_misread_bit_at_each_position_fails(spec, flow, run, bit):
    data = copy.deepcopy(run["witness_data"])
    name = sorted(data["pattern"])[bit % len(data["pattern"])]
    assert data["pattern"][name]["bits"] == list(range(16))
    _plant_word(data["pattern"][name], 4 + bit, bit)          # a walking-1 read, each bit in turn
    rec = _rebuilt(spec, flow, run, data)["pattern_test"]
    assert rec["pass"] is False and rec["items_failing"] == [name]


def test_pattern_test_q_read_at_the_wrong_clock_edge_fails(spec, flow, run):
    data = copy.deepcopy(run["witness_data"])
    for x in data["pattern"].values():
        x["latched"] = x["before"]
    rec = _rebuilt(spec, flow, run, data)["pattern_test"]
    assert rec["pass"] is False and len(rec["items_failing"]) == len(data["pattern"])


def test_pattern_test_the_best_case_for_the_worst_fails(spec, flow, run):
    data = copy.deepcopy(run["witness_data"])
    name = next(iter(sorted(data["pattern"])))
    _plant_word(data["pattern"][name], 0, 7)
    data["pattern"][name]["figure"] = False
    rec = _rebuilt(spec, flow, run, data, pattern_test=True)["pattern_test"]
    assert rec["pass"] is False and not rec["items_failing"]
    assert _planted(run["witnesses"]["pattern_test.words"], False)["pass"] is False


# ---------------------------------------------------------------- words read back: mc_misreads

@pytest.mark.parametrize("bit", [0, 1])
def test_mc_misreads_a_misread_bit_at_each_position_fails(spec, flow, run, bit):
    data = copy.deepcopy(run["witness_data"])
    name = sorted(data["mc"])[bit]
    _plant_word(data["mc"][name], bit, bit)
    rec = _rebuilt(spec, flow, run, data)["mc_misreads"]
    assert rec["witness"] == 1 and rec["figure"] == 0 and rec["pass"] is False and rec["items_failing"] == [name]
    # the trip search's reads after the edge reads are no misreads
    data = copy.deepcopy(run["witness_data"])
    _plant_word(data["mc"][name], flow.MC_EDGE_READS, bit)
    assert _rebuilt(spec, flow, run, data)["mc_misreads"]["pass"] is True


def test_mc_misreads_factor_two_of_a_count(run):
    rec = run["witnesses"]["mc_misreads.words"]
    assert rec["figure"] == 0           # twice and half of no misread are none: a count is planted instead
    for f in (1, 2):
        assert _planted(rec, f)["pass"] is False


def test_mc_misreads_q_read_at_the_wrong_clock_edge_fails(spec, flow, run):
    data = copy.deepcopy(run["witness_data"])
    for x in data["mc"].values():
        x["latched"] = x["before"]
    rec = _rebuilt(spec, flow, run, data)["mc_misreads"]
    assert rec["witness"] > 0 and rec["pass"] is False


def test_mc_misreads_the_least_population_for_the_sum_fails(spec, flow, run):
    """A misread in one population's sample: the row sums the populations; the population with the
    fewest (min for max) still says none."""
    data = copy.deepcopy(run["witness_data"])
    _plant_word(data["mc"]["mc_local_0003"], 1, 0)
    data["mc"]["mc_local_0003"]["figure"] = 1
    per_pop = {p: sum(x["figure"] for n, x in data["mc"].items() if n.startswith(f"mc_{p}_")) for p in ("local", "global")}
    assert per_pop == {"local": 1, "global": 0}
    rec = _rebuilt(spec, flow, run, data, mc_misreads=min(per_pop.values()))["mc_misreads"]
    assert rec["pass"] is False and not rec["items_failing"]
    assert _rebuilt(spec, flow, run, data, mc_misreads=sum(per_pop.values()))["mc_misreads"]["pass"] is True


# ---------------------------------------------------------------- read_energy.charge

def test_read_energy_twice_and_half_fail(run):
    rec = run["witnesses"]["read_energy.charge"]
    assert rec["pass"] is True
    for f in (2.0, 0.5):
        assert _planted(rec, rec["figure"] * f)["pass"] is False


def test_read_energy_vdd_current_with_its_sign_swapped_fails(run):
    rec = run["witnesses"]["read_energy.charge"]
    swapped = max(run["planted"]["energy_vdd_sign_swapped"].values())
    assert swapped < 0.5 * rec["figure"]
    assert _planted(rec, swapped)["pass"] is False


def test_read_energy_the_least_energetic_read_for_the_most_fails(run):
    rec = run["witnesses"]["read_energy.charge"]
    low = min(it["figure"] for it in rec["items"].values())
    assert low < rec["figure"]
    assert _planted(rec, low)["pass"] is False


# ---------------------------------------------------------------- stb_clk_spacing.timing

def test_stb_clk_spacing_twice_and_half_fail(spec, flow, run):
    rec = _rebuilt(spec, flow, run)["stb_clk_spacing"]
    for f in (2.0, 0.5):
        assert _planted(rec, rec["figure"] * f)["pass"] is False


def test_stb_clk_spacing_the_largest_failing_for_the_smallest_passing_fails(spec, flow, run):
    case = next(k for k in run["spacing_sweeps"] if k.startswith(run["slowest"]["corner"]))
    sweep = {float(s): v["ok"] for s, v in run["spacing_sweeps"][case]["sweep"].items()}
    failed = max(s for s, ok in sweep.items() if not ok)
    rec = _rebuilt(spec, flow, run)["stb_clk_spacing"]
    assert failed < rec["figure"]
    assert _planted(rec, failed)["pass"] is False


def test_stb_clk_spacing_the_fastest_corner_read_for_the_slowest_fails(spec, flow, run):
    """The spacing the fastest corner read needs by the flops' timing (the opposite extreme of the corner
    reads), on the sweep's grid."""
    t = run["witness_data"]["timing"]
    fastest = min(t.values(), key=lambda x: x["need"])
    fig = flow.grid_spacing(spec.checks["spacing"]["values"], fastest["need"])
    rec = _rebuilt(spec, flow, run)["stb_clk_spacing"]
    assert fig < rec["figure"]
    assert _planted(rec, fig)["pass"] is False


# ---------------------------------------------------------------- idle_leak.header

def test_idle_leak_twice_and_half_fail(run):
    rec = run["witnesses"]["idle_leak.header"]
    for f in (2.0, 0.5):
        assert _planted(rec, rec["figure"] * f)["pass"] is False


def test_idle_leak_the_cold_end_of_the_sweep_for_the_hot_fails(run):
    """The sweep's sense swapped: the block's leakage at the cold end of the temperature sweep."""
    cn = run["worst_at"]["idle_leak"]["corner"]
    x = run["idle"][cn]
    cold = x["leak"][int(np.argmin(x["temps"]))]
    rec = run["witnesses"]["idle_leak.header"]
    assert cold < rec["figure"]
    assert _planted(rec, cold)["pass"] is False


def test_idle_leak_the_least_leaking_corner_for_the_most_fails(run):
    rec = run["witnesses"]["idle_leak.header"]
    low = min(it["figure"] for it in rec["items"].values())
    assert _planted(rec, low)["pass"] is False


# ---------------------------------------------------------------- window_margin.reference

def test_window_margin_twice_and_half_fail(run):
    rec = run["witnesses"]["window_margin.reference"]
    for f in (2.0, 0.5):
        assert _planted(rec, rec["figure"] * f)["pass"] is False


def test_window_margin_to_the_far_edge_fails(spec, run):
    """The margin's sense swapped: the trip's distance to the far edge of the window, not the near one."""
    w = spec.checks["window"]
    worst = min(run["trips"].values(), key=lambda x: x["margin"])
    r = [x * worst["r_ref"] for x in worst["ratios"].values()]
    far = min(max(x / w["intact_max"], w["blown_min"] / x) for x in r)
    rec = run["witnesses"]["window_margin.reference"]
    assert far > rec["figure"]
    assert _planted(rec, far)["pass"] is False


def test_window_margin_the_widest_case_for_the_narrowest_fails(run):
    rec = run["witnesses"]["window_margin.reference"]
    hi = max(it["figure"] for it in rec["items"].values())
    assert hi > rec["figure"]
    assert _planted(rec, hi)["pass"] is False


# ---------------------------------------------------------------- trip_spread.array_mc

def test_trip_spread_twice_and_half_fail(run):
    rec = run["witnesses"]["trip_spread.array_mc"]
    for f in (2.0, 0.5):
        assert _planted(rec, rec["figure"] * f)["pass"] is False


def test_trip_spread_against_the_window_edge_instead_of_the_reference_fails(spec, run):
    """The ratio's sense swapped: the spread of R_trip over the window's intact edge, not over R_ref."""
    rec = run["witnesses"]["trip_spread.array_mc"]
    r_ref = run["mc"]["populations"]["local"]["r_ref"]
    assert _planted(rec, rec["figure"] * r_ref / spec.checks["window"]["intact_max"])["pass"] is False


def test_trip_spread_the_narrowest_population_for_the_widest_fails(run):
    """The Monte Carlo's items are its populations: the global one (the narrowest) in place of the local."""
    pops = run["mc"]["populations"]
    assert pops["global"]["sigma"] < pops["local"]["sigma"]
    rec = run["witnesses"]["trip_spread.array_mc"]
    assert _planted(rec, 3 * math.sqrt(2) * pops["global"]["sigma"])["pass"] is False
    # CI's combination is at typical alone: the corners' opposite extreme is the same condition
    assert set(run["mc"]["by_corner"]) == {"tt"}


def test_trip_spread_tolerance_from_the_sigma_ratio_s_standard_errors(spec, flow, run):
    s = run["witness_data"]["spread"]
    tol = flow.spread_tol(spec, s)
    assert tol == run["witnesses"]["trip_spread.array_mc"]["tolerance"]
    k = spec.checks["slice"]["sigma_k"]
    se = math.sqrt(1 / (2 * (s["local_samples"] - 1)) + 1 / (2 * (s["array_draws"] - 1)))
    assert 0 < tol < 1 - math.exp(-k * se) < 0.5


# ---------------------------------------------------------------- garbled and missing inputs

NG_HEAD = ("Title: * otp16 read bench\nDate: Fri Dec 18 08:31:24  2026\nCommand: ngspice-45\n"
           "Plotname: Transient Analysis\nFlags: real\nNo. Variables: {n}\nNo. Points: {p}\nVariables:\n")


def _raw(path: Path, names: list[str], points: int, written: int) -> Path:
    """An ngspice binary raw file of `points` points with only `written` of them in it."""
    head = NG_HEAD.format(n=len(names), p=points)
    head += "".join(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n" for i, n in enumerate(names)) + "Binary:\n"
    data = np.zeros((written, len(names)))
    data[:, 0] = np.arange(written) * 1e-9
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(head.encode() + data.astype("<f8").tobytes())
    return path


READ_TRACES = ["time", "v(stb)", "v(clk)", "v(x1.ck)", "v(x1.vddi)", "idd", "ipp", "v(q0)", "v(x1.d0)"]


def _reader(flow, kind):
    return {"words": flow.read_latched, "charge": flow.read_charge,
            "timing": lambda d: flow.read_timing(d, 3, {"rise": ([0, 1], [0, 1], [[0, 0], [0, 0]]),
                                                        "fall": ([0, 1], [0, 1], [[0, 0], [0, 0]])})}[kind]


def _deck(d: Path) -> None:
    d.mkdir(parents=True, exist_ok=True)
    (d / "read.spice").write_text("Vdd vdd 0 1.2\nVpp vpp 0 1.2\n")


@pytest.mark.parametrize("kind", ["words", "charge", "timing"])
def test_a_reader_s_missing_raw_names_the_file(flow, tmp_path, kind):
    """words: bits_correct, pattern_test, mc_misreads; charge: read_energy; timing: stb_clk_spacing."""
    _deck(tmp_path)
    with pytest.raises(AvocetError, match=r"read\.raw.*missing"):
        _reader(flow, kind)(tmp_path)


@pytest.mark.parametrize("kind", ["words", "charge", "timing"])
def test_a_reader_s_truncated_raw_names_the_file(flow, tmp_path, kind):
    _deck(tmp_path)
    _raw(tmp_path / "read.raw", READ_TRACES, 50, 20)
    with pytest.raises(AvocetError, match=r"read\.raw.*cut short"):
        _reader(flow, kind)(tmp_path)


@pytest.mark.parametrize("kind", ["words", "charge", "timing"])
def test_a_reader_s_raw_without_its_traces_names_the_file(flow, tmp_path, kind):
    _deck(tmp_path)
    _raw(tmp_path / "read.raw", ["time", "v(x1.sen)"], 20, 20)
    with pytest.raises(AvocetError, match=r"read\.raw"):
        _reader(flow, kind)(tmp_path)


@pytest.mark.parametrize("line", ["Vdd vdd 0 1.2\n", "Vpp vpp 0 1.2\n", ""])
def test_read_charge_a_deck_without_its_supply_names_the_deck(flow, tmp_path, line):
    _raw(tmp_path / "read.raw", READ_TRACES, 20, 20)
    (tmp_path / "read.spice").write_text(line)
    with pytest.raises(AvocetError, match=r"read\.spice"):
        flow.read_charge(tmp_path)
    (tmp_path / "read.spice").unlink()
    with pytest.raises(AvocetError, match=r"read\.spice.*missing"):
        flow.read_charge(tmp_path)


def test_the_liberty_missing_or_its_table_cut_names_the_file(spec, kit, flow, tmp_path):
    lib = Path(kit.stdcells_spice).parent.parent / "lib" / spec.checks["spacing"]["liberty"]
    cell = spec.checks["spacing"]["flop"]
    setup = flow.read_setup(lib, cell)
    assert set(setup) == {"rise", "fall"} and all(len(v[2]) == len(v[0]) for v in setup.values())
    with pytest.raises(AvocetError, match="missing"):
        flow.read_setup(tmp_path / "none.lib", cell)
    text = lib.read_text()
    cut = text[:text.index("setup_rising", text.index(f"cell ({cell})")) + 400]
    (tmp_path / "cut.lib").write_text(cut)
    with pytest.raises(AvocetError, match=r"cut\.lib"):
        flow.read_setup(tmp_path / "cut.lib", cell)
    with pytest.raises(AvocetError, match=r"no cell"):
        flow.read_setup(lib, "sg13g2_no_such_flop")


@pytest.mark.parametrize("what", ["missing", "truncated"])
def test_idle_witness_inputs_missing_or_truncated_name_the_file(flow, tmp_path, what):
    """idle_leak: the block's idle sweep and the header's own."""
    for reader, name, traces in ((flow.read_idle, "idle.raw", ["temp-sweep", "i(idd)", "i(ipp)"]),
                                 (flow.read_header, "header.raw", ["temp-sweep", "i(ileak)"])):
        d = tmp_path / name.split(".")[0]
        if what == "truncated":
            _raw(d / name, traces, 11, 4)
        with pytest.raises(AvocetError, match=rf"{name}"):
            reader(d)


@pytest.mark.parametrize("what", ["missing", "truncated"])
def test_window_margin_witness_input_missing_or_truncated_names_the_file(flow, tmp_path, what):
    """window_margin: the link and reference deck's sweep."""
    if what == "truncated":
        _raw(tmp_path / "res.raw", ["temp-sweep", "r_link", "r_ref"], 11, 3)
    with pytest.raises(AvocetError, match=r"res\.raw"):
        flow.read_res(tmp_path, 27)


@pytest.mark.parametrize("what", ["missing", "truncated"])
def test_trip_spread_witness_input_missing_or_truncated_names_the_file(spec, flow, tmp_path, what):
    """trip_spread: the whole array's Monte Carlo samples."""
    if what == "truncated":
        _raw(tmp_path / "arr_mc_local_0000" / "read.raw", READ_TRACES, 40, 10)
    with pytest.raises(AvocetError, match=r"arr_mc_local_0000/read\.raw"):
        flow.array_mc(spec, tmp_path, 1)


# ---------------------------------------------------------------- the campaign's CI sign-off

def test_campaign_otp16_every_row_s_witness_agrees_and_holds_the_figure(campaign):
    sch = campaign["otp16"]["results"]["schematic"]
    recs = sch["witnesses"]
    assert {k.split(".")[0] for k in recs} == set(ROWS)
    for name, rec in recs.items():
        row = name.split(".")[0]
        assert rec["figure"] == sch["figures"][row], name
        assert witness.judge(copy.deepcopy(rec))["pass"] is True, witness.line(name, rec)
    assert not witness.failing(campaign["otp16"]["results"])
    assert not [p for p in steps.signoff_problems(campaign["otp16"]["block"]) if "witness" in p]


def test_campaign_otp16_slowest_read_holds_the_spacing_and_the_pattern_s_slow_case(campaign):
    sch = campaign["otp16"]["results"]["schematic"]
    d = {n: x["decision"] for n, x in sch["reads"].items()}
    slow = sch["reads"][max(d, key=d.get)]
    case = {k: slow[k] for k in ("corner", "temp", "vdd")}
    assert sch["slowest"]["run"] == max(d, key=d.get)
    for row in ("stb_clk_spacing", "pattern_test"):
        assert {k: sch["worst_at"][row][k] for k in case} == case, row
    assert sch["figures"]["read_energy"] == max(x["energy"] for x in sch["reads"].values())


# ---------------------------------------------------------------- the spec's witness entries

def _edited(spec, *edits):
    import dataclasses
    chk = copy.deepcopy(spec.checks)
    for path, v in edits:
        d = chk
        for k in path[:-1]:
            d = d[k]
        if v is None:
            d.pop(path[-1], None)
        else:
            d[path[-1]] = v
    return dataclasses.replace(spec, checks=chk)


@pytest.mark.parametrize("key", ["energy_tol", "idle_tol", "margin_tol"])
@pytest.mark.parametrize("v", [None, 0, -0.1, "0.1", math.nan])
def test_check_spec_a_witness_tolerance_missing_or_not_a_number(kit, spec, flow, key, v):
    with pytest.raises(AvocetError, match=rf"spec\.yaml:\d+: 'witness\.{key}'"):
        flow.check_spec(kit, _edited(spec, (("witness", key), v)))


def test_check_spec_the_spacing_case_must_be_a_pattern_case(kit, spec, flow):
    flow.check_spec(kit, spec)
    with pytest.raises(AvocetError, match=r"spec\.yaml:\d+: the spacing sweep's case"):
        flow.check_spec(kit, _edited(spec, (("spacing", "temp"), 27)))
    for k in ("liberty", "flop"):
        with pytest.raises(AvocetError, match=rf"spacing\.{k} must name"):
            flow.check_spec(kit, _edited(spec, (("spacing", k), None)))
