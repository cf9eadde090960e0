"""tsense_fe's LVS through the wrapper cell tsense_fe_lvs_wrap, on the kit's real deck.

The design's LVS and the netlist's planted faults (tests/cases/faults/tsense_fe/lvs_*.patch)
are read from the tests' sign-off campaign, which runs them through the wrapper as `make`
does; one GDS and one LVS netlist of the design are made here for the wrapper's own checks and
the one LVS run of this file: the port-swapped copy on the direct path. The wrapper's own
refusals (a pin the layout lacks, a netlist without the block) run no LVS.
"""
from __future__ import annotations

from types import SimpleNamespace
from pathlib import Path

import klayout.db as kdb
import pytest

from avocet import faults, project, steps
from avocet.errors import AvocetError
from avocet.signoff.lvs import run_lvs, wrap_layout, wrap_netlist, wrapper_name

BLOCK = "tsense_fe"
WRAP = wrapper_name(BLOCK)
FAULTS = Path(__file__).parent / "cases" / "faults" / BLOCK
PATCHES = ("lvs_w_step", "lvs_l_step", "lvs_port_swap")
HEADER = ["# DELIBERATE TEST BUG: planted on a copy by the fault gate; never part of the design.",
          "# Target: lvs_netlist"]
# how each fault's mismatch lines must end: the device and both values, or the ports (the
# layout's device numbers are the extractor's, so only the schematic side is named here)
CAUGHT = {
    "lvs_w_step": ["<-> MP33 (sg13_lv_pmos): MatchWithWarning (W 16 vs 16.005 um)"],
    "lvs_l_step": ["<-> MA (sg13_lv_nmos): MatchWithWarning (L 10 vs 10.005 um)"],
    "lvs_port_swap": [f"circuit {WRAP}: Port mismatch 'VI' vs. 'VS1' (layout vs. schematic)",
                      f"circuit {WRAP}: Port mismatch 'VS1' vs. 'VI' (layout vs. schematic)"],
}


def plant(netlist: Path, patch: Path, copy: Path) -> Path:
    """The fault applied to a copy as the fault gate applies it (avocet.faults)."""
    return faults.apply(faults.read_header(patch), netlist, copy)


@pytest.fixture(scope="module")
def design(kit, tmp_path_factory):
    """(GDS, LVS netlist, symbol pins, run folder) of the design as it stands."""
    block = project.block(BLOCK)
    d = tmp_path_factory.mktemp("lvs_wrapper")
    _, lvs_nl = steps.netlists(kit, block, out=d / "netlist")
    gds = steps.build_layout(kit, block, d / f"{BLOCK}.gds")
    return gds, lvs_nl, steps.symbol_pins(block), d


@pytest.fixture(scope="module")
def runs(kit, design, campaign):
    """{case: LvsResult}: the design's netlist and each planted copy through the wrapper, as the
    tests' sign-off campaign ran them (its LVS and its planted faults: not run again here), and
    the port-swapped copy on the direct path, the one run of this file's own."""
    gds, lvs_nl, _, d = design
    swapped = plant(lvs_nl, FAULTS / "lvs_port_swap.patch", d / "lvs_port_swap.spice")
    build = campaign["block"].build / "lvs"
    signed = SimpleNamespace(match=campaign["results"]["lvs"]["match"],
                             mismatches=campaign["results"]["lvs"]["mismatches"],
                             lvsdb=build / f"{BLOCK}.lvsdb", log=build / f"{BLOCK}.log")
    return {"design": signed, **{n: campaign["faults"][n] for n in PATCHES},
            "lvs_port_swap_direct": run_lvs(kit, gds, BLOCK, swapped, d / "lvs" / "direct")}


def test_the_design_matches_through_the_wrapper(runs):
    r = runs["design"]
    assert r.match, r.mismatches
    assert r.mismatches == []
    # the runner names its outputs after the layout file: the wrapped copy keeps the block's name
    assert r.lvsdb.is_file() and r.log.is_file()


def test_the_wrapper_connects_each_pin_label_to_the_block(runs, design):
    """The extracted layout: the block has one pin per symbol pin, and each of the wrapper's nets
    is a pin of the wrapper joined to the block's pin of the same name, and to nothing else."""
    pins = design[2]
    db = kdb.LayoutVsSchematic()
    db.read(str(runs["design"].lvsdb))
    nl = db.netlist()
    child, wrap = nl.circuit_by_name(BLOCK), nl.circuit_by_name(WRAP)
    assert sorted(child.net_for_pin(p).name for p in child.each_pin()) == sorted(pins)
    assert sorted(wrap.net_for_pin(p).name for p in wrap.each_pin()) == sorted(pins)
    [sub] = list(wrap.each_subcircuit())
    assert sub.circuit_ref().name == BLOCK
    for net in wrap.each_net():
        refs = [(r.subcircuit().circuit_ref().name, child.net_for_pin(r.pin()).name)
                for r in net.each_subcircuit_pin()]
        assert refs == [(BLOCK, net.name)], net.name
    xref = db.xref()
    paired = {(cp.first().name, cp.second().name): str(cp.status()).split(".")[-1]
              for cp in xref.each_circuit_pair() if cp.first() and cp.second()}
    # the block is compared as a circuit of its own, not flattened into the wrapper
    assert paired[(BLOCK, BLOCK.upper())] == "Match" and paired[(WRAP, WRAP.upper())] == "Match"


@pytest.mark.parametrize("name", PATCHES)
def test_each_planted_netlist_fault_fails_through_the_wrapper(runs, name):
    r = runs[name]
    assert not r.match
    for end in CAUGHT[name]:
        assert any(line.endswith(end) for line in r.mismatches), r.mismatches


def test_the_port_swap_passes_the_direct_path(runs):
    """Why the wrapper: with the block as the top cell the deck pairs its pins through their nets
    and checks their names, never their order, and the swapped .subckt line matches."""
    r = runs["lvs_port_swap_direct"]
    assert r.match, r.mismatches


@pytest.mark.parametrize("name", PATCHES)
def test_planted_fault_files_say_what_they_are(name):
    lines = (FAULTS / f"{name}.patch").read_text().splitlines()
    assert lines[:2] == HEADER
    assert lines[2].startswith("# Breaks: ")
    end = lines.index(f"--- a/{BLOCK}.spice")
    assert all(l.startswith("#   ") for l in lines[3:end - 1])
    assert lines[end - 1] == "# Caught by: lvs_alone"
    assert lines[end + 1] == f"+++ b/{BLOCK}.spice"
    # no hunk reaches the first line, which holds the schematic's absolute path
    hunks = [l for l in lines if l.startswith("@@ ")]
    assert hunks and all(int(h.split()[1][1:].split(",")[0]) >= 2 for h in hunks)


def test_the_wrapper_calls_the_block_in_the_symbols_order(design, tmp_path):
    """The port-swapped copy's own .subckt line is not where the call's order comes from."""
    _, lvs_nl, pins, _ = design
    swapped = plant(lvs_nl, FAULTS / "lvs_port_swap.patch", tmp_path / "swapped.spice")
    out = wrap_netlist(swapped, BLOCK, pins, tmp_path / "wrapped.spice")
    tail = out.read_text().splitlines()[-3:]
    assert tail == [f".subckt {WRAP} {' '.join(pins)}", f"X{BLOCK} {' '.join(pins)} {BLOCK}", f".ends {WRAP}"]


def test_a_pin_missing_from_the_layout_is_an_error(kit, design, tmp_path):
    gds, lvs_nl, pins, _ = design
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(BLOCK)
    gone = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each(kdb.Shapes.STexts)):
            if s.text_string == "VDACS_H":
                s.delete()
                gone += 1
    assert gone == 1
    bad = tmp_path / "no_vdacs_h.gds"
    ly.write(str(bad))
    with pytest.raises(AvocetError, match="no pin label for VDACS_H") as exc:
        run_lvs(kit, bad, BLOCK, lvs_nl, tmp_path / "lvs", pins)
    assert Path(exc.value.path) == bad.resolve()
    # a pin the symbol has and the layout never labelled, the same
    with pytest.raises(AvocetError, match="no pin label for EXTRA") as exc:
        wrap_layout(gds, BLOCK, pins + ["EXTRA"], tmp_path / "extra.gds")
    assert Path(exc.value.path) == gds.resolve()


def test_a_netlist_the_wrapper_cannot_call_is_an_error(design, tmp_path):
    _, lvs_nl, pins, _ = design
    with pytest.raises(AvocetError, match="has 5 ports, the symbol 4 pins") as exc:
        wrap_netlist(lvs_nl, BLOCK, pins[:4], tmp_path / "short.spice")
    assert Path(exc.value.path) == lvs_nl.resolve() and exc.value.line == 2
    other = tmp_path / "other.spice"
    other.write_text(lvs_nl.read_text().replace(f".subckt {BLOCK} ", ".subckt other "))
    with pytest.raises(AvocetError, match=f"no '.subckt {BLOCK}'") as exc:
        wrap_netlist(other, BLOCK, pins, tmp_path / "none.spice")
    assert Path(exc.value.path) == other.resolve()
