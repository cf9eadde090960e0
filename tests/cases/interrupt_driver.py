"""A process for tests/test_interrupt.py to interrupt, as a user would with Ctrl-C.

  interrupt_driver.py batch ROOT   16 slow ngspice runs under ROOT (ROOT/rcNN) through
                                   run_many, handling Interrupted and SIGTERM as the CLI
                                   does; each run leaves ROOT/rcNN/started as it begins
                                   and ROOT/rcNN/done.txt when it ends on its own
  interrupt_driver.py logged ROOT  one long tool run through run_logged in the main
                                   thread, with no handling at all
"""
from __future__ import annotations

import os
import signal
import sys
from pathlib import Path

from avocet import ngspice
from avocet.errors import Interrupted
from avocet.kits import get_kit
from avocet.signoff._proc import run_logged

RUNS = 16

# One RC with its step forced to 1 ns over 2 ms: about 5 s of ngspice at one
# thread, long enough to be caught running, and only one vector kept in memory.
# Its first command leaves STARTED in its run folder (ngspice's own echo, no shell
# under the folder): the test counts the runs that began, before and after the
# interrupt, against the counts the last line gives.
STARTED = "started"
DECK = """* slow RC {n}
V1 in 0 PULSE(0 1 0 1n 1n 5u 10u)
R1 in out 1k
C1 out 0 1n
.control
echo started > """ + STARTED + """
set num_threads=1
save v(out)
tran 1n 2m 0 1n
meas tran vavg avg v(out)
print vavg > done.txt
.endc
.end
"""


def _sigterm(signum, frame):
    raise KeyboardInterrupt


def batch(root: Path) -> int:
    kit = get_kit("ihp-sg13g2")
    jobs = []
    for n in range(RUNS):
        d = root / f"rc{n:02d}"
        d.mkdir(parents=True)
        (d / "rc.sp").write_text(DECK.format(n=n))
        jobs.append(ngspice.Job(f"rc{n:02d}", d / "rc.sp", ["done.txt"]))
    # Python leaves SIGINT ignored when started from a shell's background job or
    # nohup; the test must interrupt it however pytest itself was started.
    signal.signal(signal.SIGINT, signal.default_int_handler)
    signal.signal(signal.SIGTERM, _sigterm)
    try:
        ngspice.run_many(kit, jobs, label="slow_rc")
    except Interrupted as e:
        print(e, file=sys.stderr, flush=True)
        return 130
    return 0


def logged(root: Path) -> int:
    signal.signal(signal.SIGINT, signal.default_int_handler)
    # A sleep stands in for a DRC; its cwd marks it as this test's.
    root.mkdir(parents=True)
    code, _ = run_logged(["sleep", "30"], root / "tool.log", dict(os.environ), cwd=root)
    return code


if __name__ == "__main__":
    mode, root = sys.argv[1], Path(sys.argv[2])
    sys.exit({"batch": batch, "logged": logged}[mode](root))
