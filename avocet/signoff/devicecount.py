"""Device gate of an extraction: the extracted netlist keeps every device of the LVS netlist.

An extractor can lose devices without failing (Magic drops a pmos whose NWell is
drawn in a parent cell), and the parasitic view then simulates a different
circuit. This gate compares, per device model, what the extracted netlist holds
with what the LVS netlist asks for:

* MOS: gate fingers (sum of ng*m; nf is read as ng), summed W in um and summed
  W/L, both weighted by m. In this kit's models w is the total width over all
  ng fingers, so one line with w=32u ng=4 and four lines with w=8u describe the
  same transistor. Magic and kpex both write one device per finger; a merged
  device with ng or m is counted the same way.
* resistors: summed squares m*l/w. The schematic may draw one device for
  several series strips, or several for one: a strip count would call that a
  mismatch, the squares do not, and a missing or resized strip still changes
  them. The strips are reported, not compared.
* any other device: count (sum of m).

Counts (fingers, strips) must be equal; W, W/L and squares equal within
TOLERANCE. A device whose terminals are all on one net (drain, gate and source
of a MOS, both ends of a resistor; the bulk is not looked at) is a dummy: it is
left out of the comparison and counted on its own.

A device's kind (MOS, resistor) is taken from the LVS netlist's own device
letters (M, R); a model only the extracted netlist has is judged by its name.
Plain R and C elements without a model are parasitics and are not devices.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError

# Loose enough for the writers' round-off (5e-07 against 0.5u, Magic's half-grid),
# tight enough that one 5 nm grid step on a 4 um finger width shows.
TOLERANCE = 1e-3

MOS, RES, OTHER = "mos", "res", "other"
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
# element letters that name a device in a netlist; sources and controlled sources do not
_DEVICE_LETTERS = set("mrcdqjxl")


def spice_number(text: str) -> float | None:
    m = _NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: list[str]        # terminals that decide a dummy (no bulk), resolved to top-level nets
    params: dict
    line: int
    m: float = 1.0


@dataclass
class Figures:
    """What one netlist holds of one model; dummies are not in it."""
    devices: float = 0.0   # sum of m over the lines (strips for a resistor)
    fingers: float = 0.0   # MOS: sum of ng*m
    w_um: float = 0.0      # MOS: sum of w*m
    w_over_l: float = 0.0  # MOS: sum of m*w/l
    squares: float = 0.0   # resistor: sum of m*l/w

    def text(self, kind: str) -> str:
        if kind == MOS:
            return f"{_count(self.fingers, 'finger')} W {self.w_um:.4g} um W/L {self.w_over_l:.4g}"
        if kind == RES:
            return f"{_count(self.devices, 'strip')} {self.squares:.5g} squares"
        return _count(self.devices, "device")


@dataclass
class ModelRow:
    model: str
    kind: str
    extracted: Figures
    reference: Figures
    ok: bool
    differences: list[str] = field(default_factory=list)  # each names both figures

    def text(self) -> str:
        if self.ok:
            return f"{self.model} {self.extracted.text(self.kind)}"
        return f"{self.model}: " + ", ".join(self.differences)


@dataclass
class DeviceCount:
    """The devices of one subcircuit of a netlist, its instances expanded."""
    path: Path
    top: str
    devices: list[Device]

    def kinds(self) -> dict[str, str]:
        return {d.model: d.kind for d in self.devices}


@dataclass
class DeviceCheck:
    ok: bool
    reason: str                 # one line with the figures
    models: list[ModelRow]      # per model, sorted by name
    devices: int                # extracted devices compared: a MOS counts its fingers
    dummies: int                # extracted devices left out as dummies (same counting)
    reference_devices: int      # the same two counts in the LVS netlist
    reference_dummies: int
    tolerance: float
    extracted: Path
    reference: Path

    def table(self) -> str:
        head = f"{'model':<16} {'kind':<5} {'figure':<9} {'extracted':>12} {'LVS netlist':>12}"
        rows = [head]
        for r in self.models:
            for label, attr, unit in _FIGURES[r.kind]:
                a, b = getattr(r.extracted, attr), getattr(r.reference, attr)
                rows.append(f"{r.model:<16} {r.kind:<5} {label + unit:<9} {a:>12.6g} {b:>12.6g}"
                            + ("" if _equal(attr, a, b, self.tolerance) else "  <- differs"))
        rows.append(f"dummies: {self.dummies} extracted, {self.reference_dummies} in the LVS netlist")
        return "\n".join(rows)

    def as_dict(self) -> dict:
        return {"ok": self.ok, "reason": self.reason, "devices": self.devices,
                "dummies": self.dummies, "reference_devices": self.reference_devices,
                "reference_dummies": self.reference_dummies, "tolerance": self.tolerance,
                # file names only: they sit in the block's build folder, and results name no machine path
                "extracted": Path(self.extracted).name, "reference": Path(self.reference).name,
                "models": {r.model: {"kind": r.kind, "ok": r.ok,
                                     "extracted": {a: getattr(r.extracted, a) for _, a, _ in _FIGURES[r.kind]},
                                     "reference": {a: getattr(r.reference, a) for _, a, _ in _FIGURES[r.kind]}}
                           for r in self.models}}


# (label, attribute, unit) reported per kind; _COMPARED are held equal, counts exactly,
# the rest within the tolerance
_FIGURES = {MOS: [("fingers", "fingers", ""), ("W", "w_um", " um"), ("W/L", "w_over_l", "")],
            RES: [("squares", "squares", ""), ("strips", "devices", "")],
            OTHER: [("devices", "devices", "")]}
_COMPARED = {MOS: ("fingers", "w_um", "w_over_l"), RES: ("squares",), OTHER: ("devices",)}
_COUNTS = {"fingers", "devices"}


def _n(x: float) -> str:
    return str(int(round(x))) if abs(x - round(x)) < 1e-9 else f"{x:.4g}"


def _count(x: float, noun: str) -> str:
    return f"{_n(x)} {noun}" + ("" if _n(x) == "1" else "s")


def _with_dummies(counted: float, dummies: float) -> str:
    return (f"{_count(counted + dummies, 'device')} "
            f"({_n(dummies)} dumm{'y' if _n(dummies) == '1' else 'ies'})")


def _equal(attr: str, a: float, b: float, tol: float) -> bool:
    if attr in _COUNTS:
        return abs(a - b) < 1e-6
    return abs(a - b) <= tol * max(abs(a), abs(b))


# ---- reading a netlist ----

def logical_lines(text: str) -> list[tuple[int, str, list[str]]]:
    """(first line number, joined text, raw lines) for each SPICE statement."""
    out: list[tuple[int, str, list[str]]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and out:
            first, joined, raws = out[-1]
            out[-1] = (first, joined + " " + raw[1:].strip(), raws + [raw])
        else:
            out.append((number, raw.strip(), [raw]))
    return out


def _statements(path: Path) -> list[tuple[int, str]]:
    """(line number, text) of each statement that is not a comment or blank."""
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise AvocetError(f"cannot read the netlist: {exc.strerror}", path) from None
    return [(n, t) for n, t, _ in logical_lines(text) if t and not t.startswith("*")]


def _split(line: str) -> tuple[list[str], dict, str | None]:
    """(positional tokens, parameters, model named by a CDL '$[model]')."""
    cdl_model = None
    m = re.search(r"\$\[([^\]]+)\]", line)
    if m:
        cdl_model = m.group(1)
        line = line[:m.start()] + " " + line[m.end():]
    line = re.sub(r"\s*=\s*", "=", line)
    pos, params = [], {}
    for tok in line.split():
        if tok in ("$", ";") or tok.startswith(";"):
            break  # inline comment
        if tok.upper().startswith("$SUB="):
            continue  # CDL substrate of a resistor: its bulk
        if "=" in tok:
            key, value = tok.split("=", 1)
            params[key.lower()] = value
        elif not params:
            pos.append(tok)
    return pos, params, cdl_model


def _guess_kind(letter: str, model: str) -> str:
    if letter == "m" or re.search(r"mos|fet", model):
        return MOS
    if letter == "r" or re.match(r"r|res", model):
        return RES
    return OTHER


@dataclass
class _Subckt:
    name: str
    ports: list[str]
    body: list[tuple[int, list[str], dict, str | None]]
    line: int


def _parse(path: Path):
    subckts: dict[str, _Subckt] = {}
    top_body: list = []
    current: _Subckt | None = None
    for number, line in _statements(path):
        pos, params, cdl_model = _split(line)
        if not pos:
            continue
        head = pos[0].lower()
        if head == ".subckt":
            if len(pos) < 2:
                raise AvocetError(".subckt without a name", path, number)
            if current is not None:
                raise AvocetError(f".subckt {pos[1]} inside .subckt {current.name}", path, number)
            current = _Subckt(pos[1].lower(), [p.lower() for p in pos[2:]], [], number)
            continue
        if head.startswith(".ends"):
            if current is None:
                raise AvocetError(".ends without .subckt", path, number)
            subckts[current.name] = current
            current = None
            continue
        if head.startswith("."):
            continue
        if head[0] in _DEVICE_LETTERS:
            (current.body if current else top_body).append((number, pos, params, cdl_model))
    if current is not None:
        raise AvocetError(f".subckt {current.name} has no .ends", path, current.line)
    return subckts, top_body


def _value(path: Path, number: int, params: dict, key: str, default=None) -> float:
    text = params.get(key)
    if text is None:
        if default is None:
            raise AvocetError(f"device without {key}=", path, number)
        return default
    value = spice_number(text)
    if value is None:
        raise AvocetError(f"{key}={text} is not a number", path, number)
    return value


def count_devices(netlist, top: str | None = None, kinds: dict[str, str] | None = None) -> DeviceCount:
    """The devices of subcircuit `top` (or of the netlist's only top-level one), subcircuit
    instances expanded so that nets are top-level nets. `kinds` maps a model to its kind
    where another netlist already told (see the module docstring)."""
    path = Path(netlist)
    if not path.is_file():
        raise AvocetError("netlist not found", path)
    subckts, top_body = _parse(path)
    kinds = dict(kinds or {})
    if top is not None:
        if top.lower() not in subckts:
            raise AvocetError(f"no .subckt {top} in the netlist", path)
        root = subckts[top.lower()]
        body, ports, name = root.body, root.ports, root.name
    elif top_body:
        body, ports, name = top_body, [], "(top level)"
    else:
        used = {pos[-1].lower() for s in subckts.values() for _, pos, _, _ in s.body
                if pos[0][0] in "xX"}
        roots = [s for s in subckts.values() if s.name not in used]
        if len(roots) != 1:
            raise AvocetError("cannot tell the top subcircuit: "
                              + (", ".join(s.name for s in roots) or "none defined"), path)
        body, ports, name = roots[0].body, roots[0].ports, roots[0].name
    devices: list[Device] = []

    def expand(body, netmap: dict, prefix: str, mult: float, stack: tuple):
        def net(n: str) -> str:
            n = n.lower()
            if n in netmap:
                return netmap[n]
            # '0' and 'name!' are global in SPICE and in Magic's output
            return n if n == "0" or n.endswith("!") or not prefix else prefix + n
        for number, pos, params, cdl_model in body:
            letter = pos[0][0].lower()
            m = _value(path, number, params, "m", 1.0) * mult
            if letter == "x":
                if len(pos) < 2:
                    raise AvocetError("instance without a subcircuit", path, number)
                target = pos[-1].lower()
                nodes = [net(n) for n in pos[1:-1]]
                if target in subckts:
                    if target in stack:
                        raise AvocetError(f"subcircuit {target} instantiates itself", path, number)
                    sub = subckts[target]
                    if len(nodes) != len(sub.ports):
                        raise AvocetError(f"{pos[0]} connects {len(nodes)} nets, .subckt {target} "
                                          f"has {len(sub.ports)} ports", path, number)
                    expand(sub.body, dict(zip(sub.ports, nodes)), f"{prefix}{pos[0].lower()}/", m,
                           stack + (target,))
                    continue
                model = target
            elif letter in "rcl":
                named = [t for t in pos[3:] if spice_number(t) is None] + ([cdl_model] if cdl_model else [])
                if len(pos) < 3 or not named:
                    continue  # a plain R, C or L: a parasitic, not a device
                model, nodes = named[0].lower(), [net(n) for n in pos[1:3]]
            elif letter == "d":
                if len(pos) < 4:
                    raise AvocetError("diode without a model", path, number)
                model, nodes = pos[3].lower(), [net(n) for n in pos[1:3]]
            else:
                if len(pos) < 3:
                    raise AvocetError(f"{pos[0]}: no nets or no model", path, number)
                model, nodes = pos[-1].lower(), [net(n) for n in pos[1:-1]]
            kind = kinds.get(model) or _guess_kind(letter, model)
            kinds.setdefault(model, kind)
            terminals = nodes[:3] if kind == MOS else nodes[:2] if kind == RES else nodes
            devices.append(Device(pos[0], model, kind, terminals, params, number, m))

    expand(body, {p: p for p in ports}, "", 1.0, (name,))
    return DeviceCount(path, name, devices)


def _is_dummy(d: Device) -> bool:
    return len(d.nets) >= 2 and len(set(d.nets)) == 1


def _units(path: Path, d: Device) -> float:
    if d.kind == MOS:
        fingers = d.params.get("ng", d.params.get("nf"))
        ng = _value(path, d.line, {"ng": fingers}, "ng", 1.0) if fingers is not None else 1.0
        return ng * d.m
    return d.m


def figures(count: DeviceCount) -> tuple[dict[str, Figures], float, float]:
    """(figures per model without dummies, devices compared, dummies), a MOS counting its fingers."""
    per: dict[str, Figures] = defaultdict(Figures)
    counted = dummies = 0.0
    for d in count.devices:
        units = _units(count.path, d)
        if _is_dummy(d):
            dummies += units
            continue
        counted += units
        f = per[d.model]
        f.devices += d.m
        if d.kind == MOS:
            w = _value(count.path, d.line, d.params, "w")
            l = _value(count.path, d.line, d.params, "l")
            if l <= 0:
                raise AvocetError(f"l={d.params['l']} is not a gate length", count.path, d.line)
            f.fingers += units
            f.w_um += w * 1e6 * d.m
            f.w_over_l += w / l * d.m
        elif d.kind == RES:
            w = _value(count.path, d.line, d.params, "w")
            l = _value(count.path, d.line, d.params, "l")
            if w <= 0:
                raise AvocetError(f"w={d.params['w']} is not a resistor width", count.path, d.line)
            f.squares += l / w * d.m
    return dict(per), counted, dummies


def compare(extracted, reference, top: str | None = None,
            tolerance: float = TOLERANCE) -> DeviceCheck:
    """Check the extracted netlist's devices against the LVS netlist's, per model.

    `reference` is the LVS netlist (a path, or its count_devices()); `top` names the
    extracted subcircuit (the layout's top cell)."""
    ref = reference if isinstance(reference, DeviceCount) else count_devices(reference, top)
    ext = count_devices(extracted, top, kinds=ref.kinds())
    ref_figs, ref_n, ref_dummies = figures(ref)
    ext_figs, ext_n, ext_dummies = figures(ext)
    kinds = {**ext.kinds(), **ref.kinds()}
    rows = []
    for model in sorted(set(ref_figs) | set(ext_figs)):
        kind = kinds[model]
        a, b = ext_figs.get(model, Figures()), ref_figs.get(model, Figures())
        diffs = []
        if model not in ref_figs:
            diffs.append(f"{a.text(kind)} extracted, none in the LVS netlist")
        elif model not in ext_figs:
            diffs.append(f"none extracted, {b.text(kind)} in the LVS netlist")
        else:
            for label, attr, unit in _FIGURES[kind]:
                if attr in _COMPARED[kind] and not _equal(attr, getattr(a, attr), getattr(b, attr), tolerance):
                    diffs.append(f"{label} {getattr(a, attr):.6g}{unit} extracted, "
                                 f"{getattr(b, attr):.6g}{unit} in the LVS netlist")
        rows.append(ModelRow(model, kind, a, b, not diffs, diffs))
    ok = all(r.ok for r in rows)
    head = f"extracted {_with_dummies(ext_n, ext_dummies)}"
    ref_name = Path(ref.path).name
    within = f"within {tolerance * 100:g} %"
    if ok:
        reason = (f"{head}: " + ("; ".join(r.text() for r in rows) or "none")
                  + f"; equal to the LVS netlist {ref_name} ({within})")
    else:
        bad = [r for r in rows if not r.ok]
        reason = (f"{head} against {_with_dummies(ref_n, ref_dummies)} in the LVS netlist {ref_name}: "
                  + "; ".join(r.text() for r in bad)
                  + (f" ({within}); other models equal" if len(bad) < len(rows) else f" ({within})"))
    return DeviceCheck(ok=ok, reason=reason, models=rows, devices=int(round(ext_n)),
                       dummies=int(round(ext_dummies)), reference_devices=int(round(ref_n)),
                       reference_dummies=int(round(ref_dummies)), tolerance=tolerance,
                       extracted=Path(ext.path), reference=Path(ref.path))
