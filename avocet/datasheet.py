"""The generated Markdown datasheet of a block: spec rows, corners, checks, sign-off and one plot."""
from __future__ import annotations

from pathlib import Path

import jinja2

from avocet.unmet import fmt


def combine(row, sch, ext):
    """A row counts by the worse of the schematic and extracted figures."""
    vals = [v for v in (sch, ext) if v is not None]
    if not vals:
        return None
    if row.side == "max":
        return max(vals)
    if row.side == "min":
        return min(vals)
    if row.side == "true":
        return all(vals)
    return max(vals, key=lambda v: abs(v - sum(row.limit) / 2))


def plot(results: dict, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for view, style in (("schematic", "-"), ("extracted", "--")):
        for cn, cur in (results.get(view) or {}).get("curves", {}).items():
            ax.plot(cur["temp"], [v * 1e3 for v in cur["vi"]], style, label=f"V_I {cn} {view}")
            ax.plot(cur["temp"], [v * 1e3 for v in cur["vr1"]], style, label=f"V_R1 {cn} {view}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("mV")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=5, ncol=2)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def write(spec, kit, results: dict, out: Path, mode: str) -> Path:
    sch = (results.get("schematic") or {}).get("figures", {})
    ext = (results.get("extracted") or {}).get("figures", {})
    extra = results.get("figures", {})
    rows = []
    for r in spec.rows:
        s, e = sch.get(r.id, extra.get(r.id)), ext.get(r.id)
        v = combine(r, s, e)
        rows.append(dict(id=r.id, parameter=r.parameter, kind=r.kind, side=r.side,
                         limit=fmt(r.limit), brief=fmt(r.brief), unit=r.unit, conditions=r.conditions,
                         revised=r.revised, analysis=r.analysis, sch=fmt(s) if s is not None else "-",
                         ext=fmt(e) if e is not None else "-", status=r.check(v)))
    corners = []
    for view in ("schematic", "extracted"):
        for cn, c in (results.get(view) or {}).get("corners", {}).items():
            corners.append(dict(name=cn, view=view, **c))
    png = None
    if corners:
        png = plot(results, out.parent / f"{spec.block}_vt.png").name
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
                             undefined=jinja2.StrictUndefined, trim_blocks=False)
    text = env.get_template("datasheet.md.j2").render(
        spec=spec, rows=rows, corners=corners, mode=mode,
        corner_sets=[kit.corner(c) for c in spec.conditions.get("corners_full", spec.conditions.get("corners", []))],
        nslope=(results.get("schematic") or {}).get("nslope"),
        mc=(results.get("schematic") or {}).get("mc"), signoff=results.get("signoff"), plot=png)
    out.write_text(text)
    return out
