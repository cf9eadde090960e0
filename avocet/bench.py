"""Render a block's jinja2 bench template into an ngspice deck for one corner set."""
from __future__ import annotations

from pathlib import Path

import jinja2

from avocet.errors import AvocetError


def render(template: Path, out: Path, **ctx) -> Path:
    template = Path(template)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(template.parent)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = env.get_template(template.name).render(**ctx)
    except jinja2.TemplateSyntaxError as e:
        raise AvocetError(f"bench template: {e.message}", template, e.lineno) from e
    except jinja2.UndefinedError as e:
        raise AvocetError(f"bench template: {e.message}", template) from e
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def model_lines(kit, corner, run_dir: Path | None = None, hv: bool = False) -> str:
    """One .lib load of each corner library: the kit's way of selecting a corner.

    hv: the block uses thick-oxide devices, so cornerMOShv is loaded too, at the same MOS corner.

    A corner set that loads from a project library (the joint Monte Carlo witness)
    gets that library written into its run folder first.
    """
    if corner.library is not None:
        if run_dir is None:
            raise AvocetError(f"corner set '{corner.name}' loads a project library: it needs a run folder")
        if hv:
            raise AvocetError(f"corner set '{corner.name}' loads a project library without thick-oxide devices")
        lib = kit.write_library(corner, run_dir)
        return "\n".join(f".lib {lib} {sec}" for sec in (corner.mos, corner.res, corner.cap))
    m = kit.models
    return "\n".join([
        f".lib {m}/cornerMOSlv.lib {corner.mos}",
        f".lib {m}/cornerRES.lib {corner.res}",
        f".lib {m}/cornerCAP.lib {corner.cap}",
    ] + ([f".lib {m}/cornerMOShv.lib {corner.mos}"] if hv else []))
