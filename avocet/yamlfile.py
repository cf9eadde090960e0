"""Read a YAML input file so that every later complaint can name the line it is about.

PyYAML's safe_load drops positions and silently keeps the last of two equal
keys; composing the node tree first keeps both facts: a duplicate key is an
error, and each value's line is looked up by its path, e.g. ("rows", 3, "limit").
"""
from __future__ import annotations

from pathlib import Path

import yaml

from avocet.errors import AvocetError


class Lines(dict):
    """path tuple -> 1-based line; `at(*path)` falls back to the nearest known parent."""

    def at(self, *path):
        while path:
            if path in self:
                return self[path]
            path = path[:-1]
        return self.get(())


def _walk(node, path: tuple, lines: Lines, file: Path) -> None:
    lines[path] = node.start_mark.line + 1
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key, value in node.value:
            k = key.value
            if k in seen:
                raise AvocetError(f"key '{k}' appears twice (first at line {seen[k]})", file,
                                  key.start_mark.line + 1)
            seen[k] = key.start_mark.line + 1
            _walk(value, path + (k,), lines, file)
            lines[path + (k,)] = key.start_mark.line + 1
    elif isinstance(node, yaml.SequenceNode):
        for i, item in enumerate(node.value):
            _walk(item, path + (i,), lines, file)


def load(path, what: str):
    """(data, Lines) of a YAML file; every failure is one AvocetError naming the file (and line)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AvocetError(f"{what} not found", path) from None
    except (OSError, UnicodeDecodeError) as e:
        raise AvocetError(f"{what} cannot be read: {getattr(e, 'strerror', None) or e}", path) from None
    try:
        node = yaml.compose(text, Loader=yaml.SafeLoader)
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None) or getattr(e, "context_mark", None)
        cause = " ".join(str(x) for x in (getattr(e, "context", None), getattr(e, "problem", None)) if x) \
            or str(e).splitlines()[0]
        raise AvocetError(f"{what} is not valid YAML: {cause}", path,
                          mark.line + 1 if mark is not None else None) from None
    lines = Lines()
    if node is not None:
        _walk(node, (), lines, path)
    return data, lines
