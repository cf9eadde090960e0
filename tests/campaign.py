"""The tests' sign-off campaign, run as a process of its own beside the rest of the tests.

Every block's CI sign-off plus every planted fault, side by side (each in its own run folder): DRC,
LVS and the transistor-level benches take most of the suite's time, so conftest starts this process
when the session starts and the tests that read its results run last, while the others run beside
it. A process rather than a thread: the tests that seed a sandbox change AVOCET_ROOT and
AVOCET_BUILD while they run, which a thread of the same process would follow.

    python tests/campaign.py OUT.pickle     writes what the `campaign` fixture returns (blocks by name)
"""
from __future__ import annotations

import os
import pickle
import signal
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TEST_BUILD = Path(__file__).resolve().parent.parent / "build-test"
os.environ["AVOCET_BUILD"] = str(TEST_BUILD)

from avocet import planted, procs, project, steps   # noqa: E402  (after AVOCET_BUILD: the modules read it)
from avocet.kits import get_kit               # noqa: E402

BLOCK, DSM, OTP, SENSOR = "tsense_fe", "dsm1", "otp16", "tsense"


def run() -> dict:
    kit = get_kit("ihp-sg13g2")
    block = project.block(BLOCK)
    dsm, otp, sensor = project.block(DSM), project.block(OTP), project.block(SENSOR)
    roots = {b.name: planted.fresh_root(b) for b in (block, dsm, otp, sensor)}

    def then_faults(b):
        # the faults read the benches no fault changes from the sign-off's runs (planted.run_bench_faults)
        steps.signoff(kit, b, "ci", faults=False)
        return planted.run_bench_faults(kit, b, roots[b.name])

    with ThreadPoolExecutor(max_workers=7) as pool:
        # dsm1's faults share no bench with its sign-off: they go beside it, off its long path
        mains = [pool.submit(steps.signoff, kit, dsm, "ci", faults=False)]
        bench = {dsm.name: pool.submit(planted.run_bench_faults, kit, dsm, roots[dsm.name])}
        # the sensor's planted terms run the design's own chain beside theirs: after its sign-off
        bench.update({b.name: pool.submit(then_faults, b) for b in (sensor, block, otp)})
        # the same fault files and runner as `make`'s sign-off (planted.run_all)
        lay = planted.LayoutFaults(kit, block, roots[BLOCK], pool)
        for m in mains:
            m.result()
        out = {"faults": lay.raw(), "design": lay.design_raw()}
        bench = {name: fu.result() for name, fu in bench.items()}
    out["ratio"] = bench[BLOCK]["pair_ratio_1to1"]
    block.save("faults", {**bench[BLOCK], **lay.outcomes()})
    out["results"] = block.results()
    for b in (dsm, otp, sensor):
        b.save("faults", bench[b.name])
        out[b.name] = {"faults": bench[b.name], "results": b.results()}
    return out


def _stop(signum, frame):
    """SIGTERM (the session ended before any reader waited, or was interrupted): end every tool run,
    each of which leads a session of its own, and go."""
    procs.end_all()
    os._exit(130)


def _orphaned(parent: int) -> None:
    """The test session that started this campaign is gone (killed, so its end hook never ran): stop
    too, rather than run on for nobody."""
    while os.getppid() == parent:
        time.sleep(1)
    _stop(signal.SIGTERM, None)


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, _stop)
    signal.signal(signal.SIGINT, _stop)
    threading.Thread(target=_orphaned, args=(os.getppid(),), daemon=True).start()
    res = run()
    target = Path(sys.argv[1])
    tmp = target.with_name(target.name + ".tmp")
    tmp.write_bytes(pickle.dumps(res))
    tmp.replace(target)
