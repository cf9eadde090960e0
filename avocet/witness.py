"""Independent witnesses of the datasheet figures: one record shape for every block.

A witness is a second way to a row's figure: a separate deck, a separate reader of the same
waveforms, or a hand calculation. Its record holds the figure as the sign-off measured it, the
witness's own value (its worst over its own items, taken by the row's side), how the two are
compared and the tolerance; where the row ranges over corners, temperatures or signals, each item's
pair is held to the same tolerance too. The verdict is recomputed from the record by `judge`, so a
test can plant an error in the figure (twice the value, the opposite extreme of its items, a
swapped sense) and see the witness fail.

    ratio   agreement = figure / witness, agrees when |agreement - 1| <= tolerance
    diff    agreement = figure - witness, agrees when |agreement| <= tolerance
    same    agreement = figure == witness (verdicts, counts)

A NaN, an infinity, a missing value or a value of the wrong kind never agrees.
"""
from __future__ import annotations

import math
from numbers import Real

KINDS = ("ratio", "diff", "same")


def _num(v) -> bool:
    return isinstance(v, Real) and not isinstance(v, bool) and math.isfinite(v)


def agreement(figure, witness, kind: str):
    """figure/witness, figure - witness or figure == witness; None where it cannot be formed."""
    if kind == "same":
        return figure == witness if figure is not None and witness is not None else None
    if not (_num(figure) and _num(witness)):
        return None
    if kind == "ratio":
        return figure / witness if witness else None
    if kind == "diff":
        return figure - witness
    raise ValueError(f"witness kind '{kind}' is not one of {KINDS}")


def agrees(figure, witness, kind: str, tol) -> bool:
    a = agreement(figure, witness, kind)
    if a is None:
        return False
    if kind == "same":
        return bool(a)
    if not _num(tol) or tol < 0:
        return False
    return bool(abs(a - 1) <= tol) if kind == "ratio" else bool(abs(a) <= tol)


def record(row: str, what: str, figure, witness, tol, kind: str = "ratio", unit: str = "",
           items: dict | None = None, note: str = "", of: str = "") -> dict:
    """One witness of one row's figure. items: {item: (figure at the item, witness at the item)}.
    of: where the record holds not the row's figure but a figure the row leans on (a verdict row's
    bench quantity, such as the OTA's swing under the no-overflow verdict), what that figure is."""
    if kind not in KINDS:
        raise ValueError(f"witness kind '{kind}' is not one of {KINDS}")
    rec = {"row": row, "what": what, "figure": _plain(figure), "witness": _plain(witness), "kind": kind,
           "tolerance": tol, "unit": unit, "note": note, "of": of,
           "items": {str(k): {"figure": _plain(f), "witness": _plain(w)} for k, (f, w) in (items or {}).items()}}
    return judge(rec)


def judge(rec: dict) -> dict:
    """The record with its agreement, worst item and verdict worked out again from its values."""
    kind, tol = rec["kind"], rec["tolerance"]
    a = agreement(rec["figure"], rec["witness"], kind)
    rec["agreement"] = a
    bad = [k for k, it in rec.get("items", {}).items() if not agrees(it["figure"], it["witness"], kind, tol)]
    rec["items_failing"] = bad
    rec["pass"] = agrees(rec["figure"], rec["witness"], kind, tol) and not bad
    return rec


def _plain(v):
    """numpy scalars as Python numbers (results are JSON)."""
    if hasattr(v, "item") and not isinstance(v, (list, dict)):
        return v.item()
    return v


def agreement_text(rec: dict) -> str:
    a = rec.get("agreement")
    if a is None:
        return "none"
    if rec["kind"] == "same":
        return "same" if a else "differ"
    if rec["kind"] == "ratio":
        return f"{a:.4g}"
    return f"{a:+.4g} {rec['unit']}".rstrip()


def tolerance_text(rec: dict) -> str:
    if rec["kind"] == "same":
        return "equal"
    if rec["kind"] == "ratio":
        return f"1 +- {rec['tolerance']:.3g}"
    return f"+- {rec['tolerance']:.3g} {rec['unit']}".rstrip()


def value_text(v, unit: str = "") -> str:
    if isinstance(v, bool) or v is None:
        return str(v)
    if isinstance(v, Real):
        return f"{v:.4g} {unit}".rstrip()
    return str(v)


def line(name: str, rec: dict) -> str:
    """One line of CI's report: the witness beside its figure."""
    items = rec.get("items") or {}
    bad = rec.get("items_failing") or []
    of = f" ({rec['of']}, which the row leans on)" if rec.get("of") else ""
    return (f"  witness {name}: {rec['what']}: {value_text(rec['witness'], rec['unit'])} against the figure "
            f"{value_text(rec['figure'], rec['unit'])}{of} (agreement {agreement_text(rec)}, tolerance "
            f"{tolerance_text(rec)}" + (f", {len(items) - len(bad)}/{len(items)} items agree" if items else "")
            + f") {'pass' if rec['pass'] else 'FAIL'}" + (f" at {', '.join(bad[:4])}" if bad else ""))


def of_results(res: dict) -> list[tuple[str, str, dict]]:
    """(view, name, record) of every witness in a block's results: the layout's (results["witnesses"],
    the area), then the schematic's and the extracted view's."""
    out = [("layout", name, rec) for name, rec in (res.get("witnesses") or {}).items()]
    for view in ("schematic", "extracted"):
        for name, rec in ((res.get(view) or {}).get("witnesses") or {}).items():
            out.append((view, name, rec))
    return out


def failing(res: dict) -> list[str]:
    """Names (view:name) of the witnesses whose verdict, worked out again, is not a pass."""
    return [f"{view}:{name}" for view, name, rec in of_results(res) if not judge(dict(rec))["pass"]]


def for_row(res: dict, row: str) -> list[tuple[str, str, dict]]:
    """(view, name, record) of the witnesses of one row."""
    return [(v, n, r) for v, n, r in of_results(res) if r.get("row") == row]


def row_verdicts(row_ids, res: dict) -> dict:
    """{row: {"pass": every witness of the row agrees and there is at least one, "witnesses": count}}:
    a figure with no witness is not a pass."""
    out = {}
    for rid in row_ids:
        recs = for_row(res, rid)
        out[rid] = {"pass": bool(recs) and all(judge(dict(r))["pass"] for _, _, r in recs),
                    "witnesses": len(recs)}
    return out


def table(row_ids, res: dict) -> list[dict]:
    """The datasheet's witness table: every row in the spec's order, each witness a line; a row
    with none gets a line that says so."""
    out = []
    for rid in row_ids:
        recs = for_row(res, rid)
        if not recs:
            out.append({"row": rid, "view": "-", "name": "-", "what": "no independent witness yet",
                        "figure": "-", "witness": "-", "agreement": "-", "tolerance": "-", "agreeing": "-",
                        "verdict": "NONE", "note": ""})
        for view, name, rec in recs:
            items = rec.get("items") or {}
            bad = rec.get("items_failing") or []
            out.append({"row": rid, "view": view, "name": name.split(".", 1)[-1], "what": rec["what"],
                        "figure": value_text(rec["figure"], rec["unit"]) + (f" ({rec['of']})" if rec.get("of") else ""),
                        "witness": value_text(rec["witness"], rec["unit"]),
                        "agreement": agreement_text(rec), "tolerance": tolerance_text(rec),
                        "agreeing": f"{len(items) - len(bad)}/{len(items)}" if items else "-",
                        "verdict": "agrees" if judge(dict(rec))["pass"] else "DISAGREES",
                        "note": rec.get("note") or ""})
    return out
