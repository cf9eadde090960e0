"""Where things live: the repository root, block folders, the build folder and results files.

A block's results live in build/<block>/results.json. A sign-off writes into
results.partial.json and puts it in place only when every step has finished,
so an error or an interrupt leaves the previous results readable where they were.
"""
from __future__ import annotations

import importlib.util
import json
import math
import os
import sys
import traceback
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from avocet import spec as specmod
from avocet.errors import AvocetError

PACKAGE_ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("schematic", "extracted")


def root() -> Path:
    return Path(os.environ.get("AVOCET_ROOT", PACKAGE_ROOT))


def build_root() -> Path:
    return Path(os.environ.get("AVOCET_BUILD", root() / "build"))


def make_dir(p: Path) -> Path:
    try:
        p.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise AvocetError(f"cannot create folder: {e.strerror}", e.filename or p) from None
    return p


def check_writable(d: Path) -> Path:
    """Say now, naming the folder, if results cannot be written there (read-only, gone)."""
    make_dir(d)
    probe = d / ".avocet-write-probe"
    try:
        probe.write_text("")
        probe.unlink()
    except OSError as e:
        raise AvocetError(f"folder is not writable: {e.strerror}", d) from None
    return d


def write_text(path: Path, text: str | bytes) -> Path:
    """Write whole or not at all: a full disk or a read-only folder leaves the old file as it was."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    try:
        if isinstance(text, bytes):
            tmp.write_bytes(text)
        else:
            tmp.write_text(text)
        tmp.replace(path)
    except OSError as e:
        try:
            tmp.unlink(missing_ok=True)
        except OSError:
            pass
        raise AvocetError(f"cannot write: {e.strerror}", path) from None
    return path


def exception_site(exc: BaseException, file: Path):
    """Line of `file` where exc was raised (innermost frame in that file), for the error message."""
    if isinstance(exc, SyntaxError) and exc.filename and Path(exc.filename).resolve() == Path(file).resolve():
        return exc.lineno
    line = None
    for fr in traceback.extract_tb(exc.__traceback__):
        if Path(fr.filename).resolve() == Path(file).resolve():
            line = fr.lineno
    return line


@dataclass
class Block:
    name: str
    dir: Path
    _staging: Path | None = field(default=None, repr=False)

    @cached_property
    def spec(self):
        known = required = None
        if (self.dir / "flow.py").is_file():
            flow = self.module("flow")
            known = set(getattr(flow, "CONDITIONS", ())) | STEP_CONDITIONS
            # the interconnect corners are read by extraction, which only a block with a layout has
            required = known - (set() if (self.dir / "layout.py").is_file() else {"rc_corners"})
        s = specmod.load(self.dir / "spec.yaml", known, required)
        if s.block != self.name:
            raise AvocetError(f"spec names block '{s.block}' but lives in blocks/{self.name}",
                              s.path, s.line("block"))
        return s

    @property
    def schematic(self) -> Path:
        return self.dir / f"{self.name}.sch"

    @property
    def symbol(self) -> Path:
        return self.dir / f"{self.name}.sym"

    @property
    def build(self) -> Path:
        return make_dir(build_root() / self.name)

    def module(self, name: str):
        """Import blocks/<block>/<name>.py; an error in it names that file and line."""
        path = self.dir / f"{name}.py"
        if not path.is_file():
            raise AvocetError(f"block {self.name} has no {name}.py", path)
        return load_module(path, f"avocet_block_{self.name}_{name}")

    @property
    def results_path(self) -> Path:
        # no mkdir: reading a block's results must not create its build folder
        return build_root() / self.name / "results.json"

    def _target(self) -> Path:
        return self._staging or self.results_path

    def results(self) -> dict:
        return read_results(self._target())

    def start_run(self, mode: str, run: dict | None = None) -> None:
        """A sign-off gathers its results apart; results.json stays until finish_run().

        `run` names the run (avocet.runinfo.identity: commit, date, kit, tools), kept under
        "run" so the datasheet rendered from these results can say which run made them."""
        self._staging = self.build / "results.partial.json"
        data = {"mode": mode}
        if run is not None:
            data["run"] = run
        write_text(self._staging, json.dumps(data, indent=1))

    def finish_run(self) -> None:
        """Put the finished sign-off in place; the previous one is kept as results.prev.json."""
        if self._staging is None:
            return
        try:
            if self.results_path.is_file():
                self.results_path.replace(self.results_path.with_name("results.prev.json"))
            self._staging.replace(self.results_path)
        except OSError as e:
            raise AvocetError(f"cannot put results in place: {e.strerror}", self.results_path) from None
        self._staging = None

    def save(self, key: str, value) -> None:
        """Merge one step's results; earlier steps' results stay. A NaN figure is never saved."""
        target = self._target()
        make_dir(target.parent)
        figs = value if key == "figures" else (value.get("figures") if isinstance(value, dict) else None)
        for fid, v in (figs or {}).items():
            if isinstance(v, float) and math.isnan(v):
                raise AvocetError(f"{self.name}: figure '{fid}' of the {key} results is NaN; nothing saved",
                                  target)
        data = read_results(target)
        data[key] = value
        if self._staging is None:
            # a step run on its own, outside a sign-off: the results no longer all come from
            # the run they name, so they name none (a datasheet then says so)
            data.pop("run", None)
        write_text(target, json.dumps(data, indent=1, default=_jsonable))


# Conditions read by the flow steps themselves (steps.py), whatever the block.
STEP_CONDITIONS = {"corners", "corners_full", "mc_samples_ci", "mc_samples_full", "rc_corners"}


def read_results(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise AvocetError(f"results file is not valid JSON (cut short or edited?): {e.msg}; "
                          f"re-run the sign-off", path, e.lineno) from None
    except (OSError, UnicodeDecodeError) as e:
        raise AvocetError(f"results file cannot be read: {getattr(e, 'strerror', None) or e}", path) from None
    if not isinstance(data, dict):
        raise AvocetError("results file does not hold a mapping; re-run the sign-off", path, 1)
    return data


def _jsonable(o):
    if hasattr(o, "tolist"):
        return o.tolist()
    return str(o)


def blocks_dir() -> Path:
    return root() / "blocks"


def load_module(path: Path, name: str):
    """Import the Python file `path` as module `name`; an error in it names that file and line."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod  # dataclasses look their module up while the class is built
    # no bytecode beside a block's sources: a run leaves the block folder (or a copy of it) as it was
    was, sys.dont_write_bytecode = sys.dont_write_bytecode, True
    try:
        spec.loader.exec_module(mod)
    except AvocetError:
        raise
    except Exception as e:
        raise AvocetError(f"{path.name} failed to load: {type(e).__name__}: {e}", path,
                          exception_site(e, path)) from None
    finally:
        sys.dont_write_bytecode = was
    return mod


def block(name: str) -> Block:
    d = blocks_dir() / name
    if not d.is_dir():
        known = sorted(p.name for p in blocks_dir().iterdir() if (p / "spec.yaml").is_file())
        raise AvocetError(f"unknown block '{name}' (known: {', '.join(known)})", d)
    if not (d / "spec.yaml").is_file():
        raise AvocetError(f"block folder has no spec.yaml: every block needs its spec table", d / "spec.yaml")
    return Block(name, d)


def blocks_with(file: str) -> list[Block]:
    """Every block folder holding `file`; a folder under blocks/ without a spec is an error."""
    return [block(p.name) for p in sorted(blocks_dir().iterdir())
            if p.is_dir() and not p.name.startswith(".") and (p / file).is_file()]
