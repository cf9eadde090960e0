"""A slice of an array of bit cells (avocet.slice): what stays, what is multiplied, what goes, and
the netlists it refuses, on the otp16 netlist and on small ones written here."""
from __future__ import annotations

from collections import Counter

import pytest

from avocet import project, slice as slicer, steps
from avocet.errors import AvocetError

NB = 16


@pytest.fixture(scope="module")
def otp(kit, tmp_path_factory):
    b = project.block("otp16")
    nl, _ = steps.netlists(kit, b, out=tmp_path_factory.mktemp("otp16_nl"))
    return b.module("flow"), nl


def _inst(text: str) -> dict:
    """{instance name: its line} of every X line."""
    return {l.split()[0]: l for l in text.splitlines() if l.startswith("X")}


@pytest.mark.parametrize("loaded", [True, False])
def test_otp16_slice_keeps_bit_0_multiplies_bit_1_and_drops_the_rest(otp, tmp_path, loaded):
    flow, nl = otp
    text = nl.read_text()
    out = flow.slice_netlist(nl, tmp_path / "s.spice", loaded=loaded).read_text()
    before, after = _inst(text), _inst(out)
    per_bit = {f"{p}{k}": k for p in flow.BIT_CELLS for k in range(NB)}
    assert set(per_bit) <= set(before)
    # the drivers, the header and every line outside the bit cells stay as drawn
    shared = {n: l for n, l in before.items() if n not in per_bit}
    assert shared and all(after[n] == l for n, l in shared.items())
    assert {"XMH", "XSB1", "XSB2", "XCK1", "XCK2", "XRS1", "XRS2"} <= set(shared)
    for name, k in per_bit.items():
        if k == 0:
            assert after[name] == before[name]
        elif k == 1 and loaded:
            toks = after[name].split()
            assert toks.count("m=15") == 1 and "m=1" not in toks
            assert [t for t in toks if t != "m=15"] == [t for t in before[name].split() if t != "m=1"]
        else:
            assert name not in after
    # nothing else changed: the cells' own subcircuits are all there
    rest = lambda t: Counter(l for l in t.splitlines() if not l.startswith("X"))   # noqa: E731
    assert rest(out) == rest(text)


def test_a_slice_of_a_netlist_missing_a_bit_cell_is_an_error(otp, tmp_path):
    flow, nl = otp
    lines = [l for l in nl.read_text().splitlines() if not l.startswith("XMPD9 ")]
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(AvocetError, match=r"1 bit-cell instances not found \(XMPD9\)") as e:
        flow.slice_netlist(bad, tmp_path / "s.spice")
    assert str(bad) in str(e.value)


def _tiny(tmp_path, body: str):
    p = tmp_path / "tiny.spice"
    p.write_text(f"* tiny array\n.subckt arr a b\n{body}.ends\n")
    return p


@pytest.mark.parametrize("body, says", [
    ("XA0 a b cell\nXA1 a b cell\nXA1 a b cell\n", r"tiny\.spice:5: .*XA1 stands twice"),
    ("XA0 a b cell\nXA1 a b cell\nXA2 a b cell\n", r"tiny\.spice:5: .*bit 2 is beyond the array's 2 bits"),
    ("XA0 a b res m=1\nXA1 a b res m=2\n", r"tiny\.spice:4: .*drawn with m=2"),
    ("XA0 a b cell\nXA1 a b\n+ cell\n", r"tiny\.spice:5: .*XA1 continues on the next line"),
], ids=["twice", "beyond", "multiplied", "continued"])
def test_a_netlist_the_slice_cannot_cut_is_an_error_naming_its_line(tmp_path, body, says):
    with pytest.raises(AvocetError, match=says):
        slicer.cut(_tiny(tmp_path, body), "arr", ("XA",), 2, tmp_path / "s.spice")


def test_no_such_subcircuit_is_an_error(tmp_path):
    p = _tiny(tmp_path, "XA0 a b cell\n")
    with pytest.raises(AvocetError, match="no subcircuit other to cut a slice from"):
        slicer.cut(p, "other", ("XA",), 1, tmp_path / "s.spice")


def test_a_prefix_does_not_take_a_longer_name(tmp_path):
    """XS takes XS0 and XS1, not XSB1 (a driver) nor XS1B."""
    p = _tiny(tmp_path, "XSB1 a b drv\nXS0 a b cell\nXS1 a b cell\nXS2 a b cell\n")
    out = slicer.cut(p, "arr", ("XS",), 3, tmp_path / "s.spice").read_text()
    assert "XSB1 a b drv" in out and "XS0 a b cell" in out and "XS1 a b cell m=2" in out and "XS2" not in out


@pytest.mark.parametrize("keep, lump", [(0, 0), (2, 1), (0, 2)])
def test_keep_and_lump_must_be_two_bits_of_the_array(tmp_path, keep, lump):
    p = _tiny(tmp_path, "XA0 a b cell\nXA1 a b cell\n")
    with pytest.raises(AvocetError, match="must be two bits of 0..1"):
        slicer.cut(p, "arr", ("XA",), 2, tmp_path / "s.spice", keep=keep, lump=lump)
