"""Where things live: the repository root, block folders, the build folder and results files."""
from __future__ import annotations

import importlib.util
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from avocet import spec as specmod
from avocet.errors import AvocetError

ROOT = Path(os.environ.get("AVOCET_ROOT", Path(__file__).resolve().parent.parent))


def build_root() -> Path:
    return Path(os.environ.get("AVOCET_BUILD", ROOT / "build"))


@dataclass
class Block:
    name: str
    dir: Path

    @property
    def spec(self):
        return specmod.load(self.dir / "spec.yaml")

    @property
    def schematic(self) -> Path:
        return self.dir / f"{self.name}.sch"

    @property
    def build(self) -> Path:
        p = build_root() / self.name
        p.mkdir(parents=True, exist_ok=True)
        return p

    def module(self, name: str):
        path = self.dir / f"{name}.py"
        if not path.is_file():
            raise AvocetError(f"block {self.name} has no {name}.py", path)
        spec = importlib.util.spec_from_file_location(f"avocet_block_{self.name}_{name}", path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[spec.name] = mod  # dataclasses look their module up while the class is built
        spec.loader.exec_module(mod)
        return mod

    @property
    def results_path(self) -> Path:
        return self.build / "results.json"

    def results(self) -> dict:
        p = self.results_path
        return json.loads(p.read_text()) if p.is_file() else {}

    def start_run(self) -> None:
        """A new sign-off starts from no results; the last run's are kept as results.prev.json."""
        if self.results_path.is_file():
            self.results_path.replace(self.results_path.with_name("results.prev.json"))

    def save(self, key: str, value) -> None:
        """Merge one step's results; earlier steps' results stay."""
        data = self.results()
        data[key] = value
        tmp = self.results_path.with_suffix(".tmp")
        tmp.write_text(json.dumps(data, indent=1, default=_jsonable))
        tmp.replace(self.results_path)


def _jsonable(o):
    if hasattr(o, "tolist"):
        return o.tolist()
    if isinstance(o, Path):
        return str(o)
    return str(o)


def block(name: str) -> Block:
    d = ROOT / "blocks" / name
    if not (d / "spec.yaml").is_file():
        known = sorted(p.name for p in (ROOT / "blocks").iterdir() if (p / "spec.yaml").is_file())
        raise AvocetError(f"unknown block '{name}' (known: {', '.join(known)})", d)
    return Block(name, d)


def blocks_with(file: str) -> list[Block]:
    return [Block(p.name, p) for p in sorted((ROOT / "blocks").iterdir()) if (p / file).is_file()]
