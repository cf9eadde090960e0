"""The project's own device primitives, alone: DRC-clean on the kit's full deck and LVS-matched
with sizes (and finger counts) against a netlist written beside them."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from avocet.kits import get_kit
from avocet.kits.ihp_sg13g2 import selftest_layout
from avocet.signoff.drc import run_drc
from avocet.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit = get_kit("ihp-sg13g2")
    d = tmp_path_factory.mktemp("prims")
    cases = {"top": selftest_layout.build(d), "extra": selftest_layout.build_extra(d)}
    with ThreadPoolExecutor(max_workers=4) as pool:
        futs = {(name, kind): pool.submit(run_drc if kind == "drc" else run_lvs, kit, gds,
                                          name, *(() if kind == "drc" else (spice,)), d / f"{kind}_{name}")
                for name, (gds, spice) in cases.items() for kind in ("drc", "lvs")}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("name", ["top", "extra"])
def test_primitives_drc_clean(runs, name):
    r = runs[(name, "drc")]
    assert r.count == 0, r.rules


@pytest.mark.parametrize("name", ["top", "extra"])
def test_primitives_lvs_match(runs, name):
    r = runs[(name, "lvs")]
    assert r.match, r.mismatches
