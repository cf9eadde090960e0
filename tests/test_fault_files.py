"""The planted faults are files applied to copies (avocet.faults): each parses, each applies to the
design as it is now, a file that no longer applies or says too little is an error naming it, and
the product itself carries no fault switch."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from avocet import faults, project, steps
from avocet.errors import AvocetError
from avocet.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted(p.parent.name for p in (ROOT / "blocks").glob("*/spec.yaml"))
ALL = [(b, f) for b in BLOCKS for f in faults.listed(b)]


@pytest.fixture(scope="module")
def kit():
    return get_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def sources(kit, tmp_path_factory):
    """Each block's sources as the faults find them: its netlists, its layout script, its GDS."""
    out = {}
    for b in BLOCKS:
        blk = project.block(b)
        d = tmp_path_factory.mktemp(b)
        sim, lvs = steps.netlists(kit, blk, out=d / "netlist")
        out[b] = {"netlist": sim, "lvs_netlist": lvs}
        if (blk.dir / "layout.py").is_file():
            out[b]["layout"] = blk.dir / "layout.py"
            if any(f.target == "gds" for f in faults.listed(b)):
                out[b]["gds"] = steps.build_layout(kit, blk, d / f"{b}.gds")
    return out


def test_every_block_with_benches_plants_faults():
    """The specification's faults stand in each block's folder; a layout brings its own and the two
    reference-netlist damages LVS alone must fail."""
    names = {b: {f.name for f in faults.listed(b)} for b in BLOCKS}
    assert names["tsense_fe"] >= {"pair_ratio_1to1", "r1_short", "net_open", "missized", "cut_spacing",
                                  "net_short", "ring_gap", "unit_off_centroid", "finger_w_split",
                                  "r1_strips_unequal", "dummy_removed",
                                  "lvs_w_step", "lvs_l_step", "lvs_port_swap"}
    assert names["dsm1"] == {"comparator_inputs_swapped", "groups_swapped", "feedback_inverted"}
    assert names["otp16"] == {"fuse_ref_swapped", "ref_wrong_type", "latch_node_loaded", "flop_clock_inverted"}
    for b in BLOCKS:
        if (ROOT / "blocks" / b / "layout.py").is_file():
            checks = {f.check for f in faults.listed(b)}
            assert checks >= {"lvs", "drc", "guard_ring", "matching", "lvs_alone"}, (b, checks)


@pytest.mark.parametrize("block,fault", ALL, ids=[f"{b}-{f.name}" for b, f in ALL])
def test_each_fault_applies_to_the_design_as_it_is(sources, tmp_path, block, fault):
    """A fault file that no longer applies fails here, before any sign-off spends its runs."""
    src = sources[block][fault.target]
    out = faults.apply(fault, src, tmp_path / ("copy" + src.suffix))
    assert out.read_bytes() != src.read_bytes()
    assert fault.breaks and fault.path.read_text().startswith(faults.MARK)


def _layout_patch():
    return next(f for b, f in ALL if f.target == "layout")


def test_a_patch_that_no_longer_applies_is_an_error_naming_it(tmp_path):
    f = _layout_patch()
    src = ROOT / "blocks" / "tsense_fe" / "layout.py"
    # every line the patch reads as context or removes, changed in the copy
    hunk = [l[1:] for l in f.path.read_text().splitlines() if l[:1] in (" ", "-") and not l.startswith("---")]
    text = src.read_text()
    for line in hunk:
        if line.strip():
            text = text.replace(line + "\n", line + "  # moved\n", 1)
    moved = tmp_path / "layout.py"
    moved.write_text(text)
    with pytest.raises(AvocetError, match=rf"{f.name} no longer applies") as e:
        faults.apply(f, moved, tmp_path / "out.py")
    assert str(f.path) in str(e.value)


def test_a_patch_applied_twice_is_refused(tmp_path):
    f = _layout_patch()
    once = faults.apply(f, ROOT / "blocks" / "tsense_fe" / "layout.py", tmp_path / "once.py")
    with pytest.raises(AvocetError, match="no longer applies"):
        faults.apply(f, once, tmp_path / "twice.py")


def test_a_patch_that_changes_nothing_is_an_error(tmp_path):
    src = tmp_path / "a.spice"
    src.write_text("x1 a b c\nx2 b c d\nx3 c d e\n")
    p = tmp_path / "same.patch"
    p.write_text(f"{faults.MARK}: a copy.\n# Target: netlist\n# Breaks: nothing\n# Caught by: benches\n"
                 "--- a/a.spice\n+++ b/a.spice\n@@ -1,3 +1,3 @@\n x1 a b c\n-x2 b c d\n+x2 b c d\n x3 c d e\n")
    with pytest.raises(AvocetError, match="the copy is unchanged"):
        faults.apply(faults.read_header(p), src, tmp_path / "out.spice")


def test_a_gds_script_that_fails_is_an_error_naming_it(tmp_path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"not a gds")
    p = tmp_path / "bad.py"
    p.write_text(f"{faults.MARK}: a copy.\n# Target: gds\n# Breaks: x\n# Caught by: drc\nimport sys\n"
                 "raise SystemExit('cell ptap_ring not found')\n")
    with pytest.raises(AvocetError, match="planted fault bad failed on out.gds.*ptap_ring") as e:
        faults.apply(faults.read_header(p), gds, tmp_path / "out.gds")
    assert str(p) in str(e.value)


GOOD = [faults.MARK + ": planted on a copy.", "# Target: layout", "# Breaks: one unit drawn short,",
        "#   in two lines", "# Caught by: lvs", "--- a/layout.py"]
GARBLED = [
    ("no mark", lambda h: h[1:], "first line must say", 1),
    ("mark not first", lambda h: ["# x"] + h, "first line must say", 1),
    ("unknown key", lambda h: h[:2] + ["# Because: x"] + h[2:], "header line not understood", 3),
    ("no caught by", lambda h: h[:4] + h[5:], "no 'Caught by:' line", None),
    ("no breaks", lambda h: h[:2] + h[4:], "no 'Breaks:' line", None),
    ("empty breaks", lambda h: h[:2] + ["# Breaks:"] + h[4:], "no 'Breaks:' line", None),
    ("unknown target", lambda h: h[:1] + ["# Target: schematic"] + h[2:], "unknown target 'schematic'", 2),
    ("unknown check", lambda h: h[:4] + ["# Caught by: sight"] + h[5:], "unknown check 'sight'", 5),
    ("target twice", lambda h: h[:2] + ["# Target: gds"] + h[2:], "'target' given twice", 3),
    ("gds target in a patch", lambda h: h[:1] + ["# Target: gds"] + h[2:], "a fault on the gds is a .py file", 2),
]


@pytest.mark.parametrize("why,garble,said,line", GARBLED, ids=[g[0] for g in GARBLED])
def test_a_fault_file_that_says_too_little_is_an_error_naming_file_and_line(tmp_path, why, garble, said, line):
    p = tmp_path / "f.patch"
    p.write_text("\n".join(GOOD) + "\n")
    assert faults.read_header(p).check == "lvs"
    p.write_text("\n".join(garble(list(GOOD))) + "\n")
    with pytest.raises(AvocetError, match=said) as e:
        faults.read_header(p)
    assert e.value.path == str(p) and e.value.line == line


def test_a_stray_file_among_the_faults_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("AVOCET_ROOT", str(tmp_path))
    d = tmp_path / "tests" / "cases" / "faults" / "blk"
    d.mkdir(parents=True)
    (d / "a.patch").write_text("\n".join(GOOD) + "\n")
    assert [f.name for f in faults.listed("blk")] == ["a"]
    (d / "b.diff").write_text("x")
    with pytest.raises(AvocetError, match="not a planted fault") as e:
        faults.listed("blk")
    assert e.value.path == str(d / "b.diff")


# ---------------------------------------------------------------- no fault switch in the product

SWITCHES = [r"\bfault\s*=", r"\bFAULTS\b", r"\bFAULT_CHECKS\b", r"\bself\.fault\b", r"\bfault\s*(==|!=|in)\s",
            r"def \w+\([^)]*\bfault\s*([,)=]|:\s*str)"]


def _product_files():
    for top in ("avocet", "blocks"):
        for p in sorted((ROOT / top).rglob("*")):
            if p.is_file() and p.suffix in (".py", ".sch", ".sym", ".spice", ".j2", ".yaml", ".tcl", ".lyrdb"):
                yield p


def switches_in(text: str, names: set[str]) -> list[str]:
    """Lines of a product file that look like a fault switch: a fault parameter, table or branch,
    or a planted fault's name written as a string."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0]
        if any(re.search(s, code) for s in SWITCHES) or any(f'"{x}"' in code or f"'{x}'" in code for x in names):
            out.append(f"{n}: {line.strip()}")
    return out


def test_no_fault_switch_in_the_product():
    names = {f.name for _, f in ALL}
    found = {str(p.relative_to(ROOT)): hits for p in _product_files()
             if (hits := switches_in(p.read_text(errors="replace"), names))}
    assert found == {}


@pytest.mark.parametrize("line", [
    'def build(kit, gds_path, fault=None):', 'if self.fault == "missized":', "FAULTS = {", "if fault == x:",
    'dx = -800 if slot.cell == "MP1_u0" and name == "unit_off_centroid" else 0', "FAULT_CHECKS = {}",
    "def plant(netlist, fault):"])
def test_the_switch_search_finds_each_kind(line):
    assert switches_in(line, {"unit_off_centroid"}), line


def test_the_switch_search_passes_words_about_faults():
    assert switches_in('# the planted faults are files (avocet.faults)\nsay(f"planting {n} faults")', {"x"}) == []
