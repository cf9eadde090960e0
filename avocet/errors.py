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
