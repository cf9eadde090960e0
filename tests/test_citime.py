"""The CI-time item (avocet.citime): the last timing of .ci/run against 60 minutes on two cores, each
term just either side of its limit, and a record that cannot be read."""
from __future__ import annotations

import pytest

from avocet import citime
from avocet.errors import AvocetError

GOOD = dict(commit="0123456789abcdef0123456789abcdef01234567", date="2026-12-18", cores=2, machine_cores=8,
            wall_s=3000, cpu_s=5900, passed=850, failed=0)


def _write(tmp_path, *runs, raw=None):
    p = tmp_path / citime.FILE
    if raw is not None:
        p.write_text(raw)
        return p
    lines = ["runs:"]
    for r in runs:
        lines.append("  - " + "\n    ".join(f"{k}: {v}" for k, v in r.items()))
    p.write_text("\n".join(lines) + "\n")
    return p


def test_a_good_run_is_met_and_says_what_it_measured(tmp_path):
    state, fig, detail = citime.judge(_write(tmp_path, GOOD), 60, 2)
    assert (state, fig) == ("met", 50.0)
    assert "0123456789 on 2026-12-18: 50.0 min wall, 1.64 CPU-h, 2 of 8 cores, 850 passed, 0 failed" == detail


@pytest.mark.parametrize("wall, state", [(3600, "met"), (3600.5, "failing")])
def test_wall_time_just_either_side_of_the_limit(tmp_path, wall, state):
    assert citime.judge(_write(tmp_path, dict(GOOD, wall_s=wall)), 60, 2)[0] == state


@pytest.mark.parametrize("cores, state", [(1, "met"), (2, "met"), (3, "failing")])
def test_cores_just_either_side_of_the_limit(tmp_path, cores, state):
    st, _, detail = citime.judge(_write(tmp_path, dict(GOOD, cores=cores)), 60, 2)
    assert st == state
    if state == "failing":
        assert "timed on 3 cores, not 2 or fewer" in detail


def test_a_failed_test_fails_the_item(tmp_path):
    assert citime.judge(_write(tmp_path, dict(GOOD, failed=1)), 60, 2)[0] == "failing"


@pytest.mark.parametrize("order", [0, 1])
def test_the_last_run_counts_in_either_order(tmp_path, order):
    slow, fast = dict(GOOD, wall_s=4000), dict(GOOD, wall_s=3000)
    runs = (slow, fast) if order == 0 else (fast, slow)
    state = citime.judge(_write(tmp_path, *runs), 60, 2)[0]
    assert state == ("met" if order == 0 else "failing")


def test_no_record_or_no_run_is_not_run(tmp_path):
    assert citime.judge(tmp_path / citime.FILE, 60, 2)[0] == "not run"
    assert citime.judge(_write(tmp_path, raw="runs: []\n"), 60, 2)[0] == "not run"


@pytest.mark.parametrize("raw, line, says", [
    ("runs:\n  - commit: abc\n", 2, "missing"),
    ("runs:\n  - " + "\n    ".join(f"{k}: {v}" for k, v in dict(GOOD, commit="xyz").items()) + "\n", 2,
     "full commit hash"),
    ("runs:\n  - " + "\n    ".join(f"{k}: {v}" for k, v in dict(GOOD, wall_s="long").items()) + "\n", 6,
     "'wall_s' must be"),
    ("runs:\n  - " + "\n    ".join(f"{k}: {v}" for k, v in dict(GOOD, cores=9).items()) + "\n", 4,
     "pinned to 9 cores on a machine of 8"),
    ("runs:\n  - " + "\n    ".join(f"{k}: {v}" for k, v in dict(GOOD, extra=1).items()) + "\n", 2, "unknown extra"),
    ("runs: [\n", None, ""),
    ("other: 1\n", 1, "one key, runs"),
])
def test_a_garbled_record_is_one_error_naming_its_line(tmp_path, raw, line, says):
    p = _write(tmp_path, raw=raw)
    with pytest.raises(AvocetError) as e:
        citime.judge(p, 60, 2)
    assert str(p) in str(e.value) and says in str(e.value)
    if line:
        assert f"{p}:{line}:" in str(e.value)
