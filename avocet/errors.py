"""One error type that names the file (and line) at fault, so a bad input is never a traceback."""
from __future__ import annotations


class AvocetError(Exception):
    def __init__(self, message: str, path=None, line: int | None = None):
        self.path = str(path) if path is not None else None
        self.line = line
        where = ""
        if self.path:
            where = self.path + (f":{line}" if line else "") + ": "
        super().__init__(where + message)


class Interrupted(KeyboardInterrupt):
    """Ctrl-C or SIGTERM ended the runs; str() is one line saying what was stopped.

    A KeyboardInterrupt, so code that lets a Ctrl-C through lets this through too."""

    def __init__(self, message: str = "interrupted"):
        super().__init__(" ".join(str(message).split()))
