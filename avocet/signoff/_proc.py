"""Running one external tool with its whole output kept in a log file."""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

from avocet import procs
from avocet.errors import AvocetError


def kit_python() -> str:
    # The kit's runner scripts import klayout.db; $PYTHON_EXE is the interpreter
    # the EDA install provides for them, and ours has klayout too when it is unset.
    return os.environ.get("PYTHON_EXE") or sys.executable


def tool_env(kit, extra: dict | None = None) -> dict:
    # The login shell may carry another kit's PDK; the kit's own values always win.
    env = dict(os.environ)
    env.update(kit.env)
    if extra:
        env.update(extra)
    return env


def run_logged(cmd: list, log: Path, env: dict, cwd: Path | None = None) -> tuple[int, float]:
    """Run cmd with stdout and stderr in log; return (exit code, seconds)."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as fh:
        fh.write("$ " + " ".join(str(c) for c in cmd) + "\n")
        fh.flush()
        try:
            # Through the registry, so an interrupt ends a DRC or LVS that takes minutes;
            # its cost is the log's folder's when it runs in ours (the kit's runners do).
            proc = procs.run(cmd, stdout=fh, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=env,
                             cwd=str(cwd) if cwd else None, where=cwd or log.parent)
        except FileNotFoundError as exc:
            raise AvocetError(f"cannot start {cmd[0]}: {exc.strerror}", log) from None
    return proc.returncode, time.monotonic() - start


def require_file(path, what: str) -> Path:
    path = Path(path)
    if not path.is_file():
        raise AvocetError(f"{what} not found", path)
    return path.resolve()


def first_error(*logs) -> str:
    """The first line that says ERROR in the given logs, to put in an exception."""
    for log in logs:
        try:
            with open(log, errors="replace") as fh:
                for line in fh:
                    if "ERROR" in line and "Netlists don't match" not in line:
                        return ": " + line.strip()[:300]
        except OSError:
            continue
    return ""
