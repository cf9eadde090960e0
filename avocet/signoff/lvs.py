"""LVS with the kit's runner, judged from its log and its .lvsdb.

run_lvs.py exits 0 whether or not the netlists match. The deck's own verdict
("Netlists match" / "Netlists don't match") is in the KLayout log and includes
its strict top-level port check; the .lvsdb cross-reference says what differs.

A block is compared through a wrapper cell `<cell>_lvs_wrap` that holds one instance
of it, in the layout and in the reference netlist alike. A top cell's pins are paired
through their nets and checked by name (the deck's flag_missing_ports), never by
position, so with the block as the top cell the port order on its own .subckt line
is not compared at all; called by position in its symbol's pin order from the wrapper,
a .subckt line whose order differs from the symbol's no longer matches.

Device sizes: the kit's deck (libs.tech/klayout/tech/lvs/) sets no tolerance on MOS
W or L. Its only EqualDeviceParameters are for the inductor (w, s, d: 5 %,
rule_decks/custom_devices.lvs:84-89) and the diode (A, P: 1 %, custom_devices.lvs:140-144);
sg13g2.lvs and the rule decks it includes call no `tolerance`, and the MOS classes
(mos4() in mos_extraction.lvs, DeviceClassMOS4Transistor.new in custom_reader.lvs:377)
get no compare delegate. KLayout then compares every primary parameter (MOS: W and L;
AS, AD, PS, PD are secondary) with its default EqualDeviceParameters: absolute 0,
relative 1e-6 of the two values' mean (dbDeviceClass.cc, default_relative_tolerance).
One 5 nm grid step is 3.9e-5 of tsense_fe's widest W (128 um), 39 times that; the
deck run on tsense_fe with one W and one L a step off
(tests/cases/faults/tsense_fe/lvs_w_step.patch, lvs_l_step.patch; tests/test_lvs_wrapper.py)
fails both, each device paired with a warning and both values in the .lvsdb.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError
from avocet.signoff._proc import first_error, kit_python, require_file, run_logged, tool_env

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
MAX_DETAILS = 25
WRAP_SUFFIX = "_lvs_wrap"
# half side (dbu) of the square drawn under each pin label of the wrapper: small enough to
# stay on the metal the child's label sits on (min spacing is 0.18 um and more)
WRAP_TAB = 10
# significant digits of a printed parameter: 12 drop a summed float's last-bit noise
# (15.999999999999998 is 16) and keep any difference the compare can see (1e-6 relative);
# up to 17 (all a double holds) for two values that 12 do not tell apart
MIN_DIGITS, MAX_DIGITS = 12, 17
# KLayout's parameter descriptions end in the unit: "Gate width (micrometer)"
_UNITS = {"micrometer": "um", "square micrometer": "um2", "ohm": "Ohm", "farad": "F", "henry": "H"}


@dataclass
class LvsResult:
    match: bool
    mismatches: list = field(default_factory=list)  # short human-readable lines, at most MAX_DETAILS
    lvsdb: Path | None = None
    log: Path | None = None
    extracted_netlist: Path | None = None
    exit_code: int = 0
    seconds: float = 0.0

    def summary(self) -> str:
        if self.match:
            return "LVS match"
        return "LVS mismatch: " + "; ".join(self.mismatches[:5])


def _status_name(status) -> str:
    text = str(status)
    return text.split(".")[-1]


def _good(status) -> bool:
    return _status_name(status) in ("Match", "MatchWithWarning", "Skipped")


def _name(obj) -> str:
    return obj.name or "(unnamed)"


def _device_name(dev) -> str:
    return f"{dev.expanded_name()} ({dev.device_class().name})"


def _unit(pd) -> str:
    m = re.search(r"\(([^)]*)\)\s*$", pd.description or "")
    return _UNITS.get(m.group(1).strip().lower(), "") if m else ""


def two_values(a: float, b: float) -> tuple[str, str]:
    """a and b as written with MIN_DIGITS significant digits, trailing zeros dropped, or more
    if those do not tell them apart: 16 and 16.005, where ':g' (6 digits) writes 12800 for
    both 12800 and 12800.005, and 1280.01 for 1280.005."""
    for digits in range(MIN_DIGITS, MAX_DIGITS + 1):
        sa, sb = f"{a:.{digits}g}", f"{b:.{digits}g}"
        if sa != sb or a == b:
            break
    return sa, sb


def _parameter_diff(layout_dev, schematic_dev) -> str:
    """' (W 16 vs 16.005 um)': each primary parameter that differs, layout value first."""
    diffs = []
    for pd in layout_dev.device_class().parameter_definitions():
        a = layout_dev.parameter(pd.name)
        b = schematic_dev.parameter(pd.name)
        if abs(a - b) > 1e-9 * max(abs(a), abs(b), 1e-30) and pd.is_primary:
            sa, sb = two_values(a, b)
            unit = _unit(pd)
            diffs.append(f"{pd.name} {sa} vs {sb}" + (f" {unit}" if unit else ""))
    return f" ({', '.join(diffs)})" if diffs else ""


def _pair_line(kind: str, layout: str | None, schematic: str | None, status) -> str:
    if schematic is None:
        return f"{kind} {layout}: in layout only"
    if layout is None:
        return f"{kind} {schematic}: in schematic only"
    return f"{kind} {layout} <-> {schematic}: {_status_name(status)}"


# the .lvsdb's cross-reference section: a circuit pair opens at one space, its errors below it
_XREF_CIRCUIT = re.compile(r"^ X\((\S+)")
_XREF_ERROR = re.compile(r"^\s*M\(E B\('((?:[^'\\]|\\.)*)'\)\)")


def xref_errors(lvsdb) -> dict[str, list[str]]:
    """{layout circuit: the error messages the comparison logged for it} from an .lvsdb.

    KLayout keeps these in the file but its Python API does not give them; the strict
    port check (flag_missing_ports) says only here which port it found misnamed."""
    text = Path(lvsdb).read_text(errors="replace")
    at = text.find("\nZ(")
    out: dict[str, list[str]] = {}
    circuit = None
    for line in text[at + 1:].splitlines() if at >= 0 else ():
        m = _XREF_CIRCUIT.match(line)
        if m:
            circuit = m.group(1).strip("'")
            continue
        m = _XREF_ERROR.match(line)
        if m and circuit is not None:
            out.setdefault(circuit, []).append(re.sub(r"\\(.)", r"\1", m.group(1)))
    return out


def lvsdb_mismatches(lvsdb, topcell: str | None = None, limit: int = MAX_DETAILS) -> list[str]:
    """What the cross-reference of an .lvsdb pairs badly, as 'layout <-> schematic' lines."""
    import klayout.db as kdb

    lvsdb = require_file(lvsdb, "LVS database (.lvsdb)")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise AvocetError(f"unreadable LVS database: {exc}", lvsdb) from None
    out: list[str] = []
    ref = lvs.reference
    if ref is None or next(iter(ref.each_circuit()), None) is None:
        # Seen with SPICE netlists whose MOS lines start with X: the kit's reader
        # takes them as calls of undefined subcircuits and nothing is compared.
        out.append("schematic netlist holds no circuit (MOS lines must start with M, "
                   "not X, for the kit's LVS reader)")
    elif topcell and topcell.upper() not in {c.name.upper() for c in ref.each_circuit()}:
        # the SPICE reader upper-cases names; the comparison ignores case
        out.append(f"schematic netlist has no circuit named '{topcell}'")
    xref = lvs.xref()
    if xref is None:
        out.append("no cross-reference in the LVS database (comparison did not run)")
        return out[:limit]
    if topcell and not any(cp.first() and cp.first().name.upper() == topcell.upper()
                           for cp in xref.each_circuit_pair()):
        # an empty or foreign cross-reference has nothing bad in it, yet compared nothing
        out.append(f"layout circuit '{topcell}' is not in the cross-reference (not compared)")
    for cp in xref.each_circuit_pair():
        if _good(cp.status()):
            continue
        a, b = cp.first(), cp.second()
        out.append(_pair_line("circuit", _name(a) if a else None, _name(b) if b else None,
                              cp.status()))
        if a is None or b is None:
            continue
        for kind, pairs, namer in (
                ("pin", xref.each_pin_pair(cp), lambda o: o.expanded_name()),
                ("net", xref.each_net_pair(cp), lambda o: o.expanded_name()),
                ("device", xref.each_device_pair(cp), _device_name),
                ("subcircuit", xref.each_subcircuit_pair(cp), lambda o: o.expanded_name())):
            for pair in pairs:
                status = _status_name(pair.status())
                if status == "Match":
                    continue
                first, second = pair.first(), pair.second()
                line = "  " + _pair_line(kind, namer(first) if first else None,
                                         namer(second) if second else None, pair.status())
                if kind == "device" and first and second:
                    # a device pairs "with warning" when its parameters differ
                    line += _parameter_diff(first, second)
                elif status == "MatchWithWarning":
                    continue
                out.append(line)
    # A circuit that pairs everything may still have failed a check made after the compare:
    # the strict port check logs "Port mismatch 'layout net' vs. 'schematic net'" there.
    good = {cp.first().name for cp in xref.each_circuit_pair() if cp.first() and _good(cp.status())}
    for circuit, errors in xref_errors(lvsdb).items():
        if circuit in good:
            out += [f"circuit {circuit}: {e}"
                    + (" (layout vs. schematic)" if e.startswith("Port mismatch") else "") for e in errors]
    if len(out) > limit:
        out = out[:limit - 1] + [f"... and {len(out) - limit + 1} more"]
    return out


def log_verdict(log) -> bool | None:
    """True/False from the deck's closing line in a KLayout LVS log, None if it has neither."""
    text = Path(log).read_text(errors="replace")
    if MISMATCH_LINE in text:
        return False
    if MATCH_LINE in text:
        return True
    return None


def judge(klog, lvsdb, topcell: str, netlist) -> tuple[bool, list[str]]:
    """The verdict of one LVS run from the files it left: (match, mismatch lines).

    A match needs all three witnesses: the deck's closing line in the KLayout log
    (which alone covers the strict top-level port check), a cross-reference in
    the .lvsdb that pairs everything, and drawn gate fingers equal to each ng.
    """
    verdict = log_verdict(klog)
    if verdict is None:
        raise AvocetError("LVS did not finish the comparison: the KLayout log says neither "
                          f"'{MATCH_LINE}' nor '{MISMATCH_LINE}'" + first_error(klog), klog)
    details = lvsdb_mismatches(lvsdb, topcell)
    # Indented lines only detail a circuit line above them; a circuit line alone decides.
    match = verdict and not any(not d.startswith("  ") for d in details)
    # The deck compares W and L but not ng: a device drawn with the right total width and
    # the wrong finger count would pass, so the fingers are compared here.
    fingers = finger_mismatches(lvsdb, netlist) if verdict else []
    if fingers:
        match = False
        details = fingers + details
    if not match and not details:
        # The cross-reference pairs everything, so the deck failed its strict
        # port check (flag_missing_ports): a pin label is missing or misnamed.
        details = ["top-level ports differ (a pin label missing or misnamed in the layout); "
                   "see the log"]
    return bool(match), details


def wrapper_name(cell: str) -> str:
    return cell + WRAP_SUFFIX


def _subckt_ports(text: str, cell: str) -> tuple[list[str], int] | None:
    """(ports, line number) of the `.subckt cell` line, its '+' continuations joined; None if absent."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == cell.lower():
            words = f[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [w for w in words if "=" not in w], i + 1
    return None


def wrap_netlist(netlist, cell: str, pins: list[str], out) -> Path:
    """A copy of `netlist` with a subcircuit `<cell>_lvs_wrap` whose one instance calls `cell`
    by position in `pins` (the block's symbol order, never the .subckt line's own)."""
    netlist = require_file(netlist, "schematic netlist")
    text = netlist.read_text(errors="replace")
    found = _subckt_ports(text, cell)
    if found is None:
        raise AvocetError(f"schematic netlist has no '.subckt {cell}': nothing to compare the layout with",
                          netlist)
    ports, line = found
    if len(ports) != len(pins):
        raise AvocetError(f"'.subckt {cell}' has {len(ports)} ports, the symbol {len(pins)} pins "
                          f"({' '.join(pins)})", netlist, line)
    wrap = wrapper_name(cell)
    body = " ".join(pins)
    lines = text.splitlines()
    # before a closing .end, which ends what a SPICE reader reads
    at = next((i for i, l in enumerate(lines) if l.strip().lower() == ".end"), len(lines))
    lines[at:at] = ["", f"* avocet: {cell} called by position in its symbol's pin order",
                    f".subckt {wrap} {body}", f"X{cell} {body} {cell}", f".ends {wrap}"]
    out = Path(out)
    out.write_text("\n".join(lines) + "\n")
    return out


def _label_layers() -> dict:
    """{label layer: the drawing layer its texts name}, from the kit's layer table."""
    from avocet.kits.ihp_sg13g2.layers import LAYERS
    return {v: LAYERS[k[:-len("_label")]] for k, v in LAYERS.items()
            if k.endswith("_label") and k[:-len("_label")] in LAYERS}


def wrap_layout(gds, cell: str, pins: list[str], out) -> Path:
    """A copy of `gds` with a new top cell `<cell>_lvs_wrap` holding one instance of `cell` and,
    over each of `cell`'s own pin labels, the same label and a small square of the metal it
    names: the wrapper's net of that name connects to the child's, which becomes its pin.

    A pin of `pins` that `cell` has no label for on its top level is an error naming the
    GDS: the wrapper would leave it unconnected, and the block's own pin would not exist."""
    import klayout.db as kdb

    from avocet.layout.gds import open_cell
    gds = require_file(gds, "layout")
    ly, child = open_cell(gds, cell)
    wrap = wrapper_name(cell)
    if ly.cell(wrap) is not None:
        raise AvocetError(f"layout already holds a cell '{wrap}', the name of the LVS wrapper", gds)
    top = ly.create_cell(wrap)
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    wanted = {p.upper(): p for p in pins}
    found = set()
    for (ln, dt), (dl, dd) in _label_layers().items():
        src = ly.find_layer(ln, dt)
        if src is None:
            continue
        metal = ly.layer(dl, dd)
        for shape in child.shapes(src).each(kdb.Shapes.STexts):
            text = shape.text
            if text.string.upper() not in wanted:
                continue
            top.shapes(src).insert(text)
            p = text.trans.disp
            top.shapes(metal).insert(kdb.Box(p.x - WRAP_TAB, p.y - WRAP_TAB, p.x + WRAP_TAB, p.y + WRAP_TAB))
            found.add(text.string.upper())
    missing = [wanted[k] for k in wanted if k not in found]
    if missing:
        raise AvocetError(f"cell '{cell}' has no pin label for {', '.join(missing)} on its top level "
                          f"(metal label layers {', '.join(f'{l}/{d}' for l, d in _label_layers())}): "
                          f"the symbol's pins are {' '.join(pins)}", gds)
    out = Path(out)
    ly.write(str(out))
    return out


def run_lvs(kit, gds, topcell: str, netlist, run_dir, pins: list[str] | None = None,
            run_mode: str = "deep", extra_args: tuple = ()) -> LvsResult:
    """Compare topcell of gds against the schematic netlist (CDL or SPICE with M-lines).

    With `pins` (the block's symbol pin order) both sides are compared through the wrapper
    `<topcell>_lvs_wrap` (wrap_layout, wrap_netlist), whose copies are written into run_dir
    as <layout name>.lvs_wrap.gds / .spice; without, topcell is the top cell of the run.
    """
    gds = require_file(gds, "layout")
    netlist = require_file(netlist, "schematic netlist")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The runner names its outputs after the layout file up to its first dot; the wrapped
    # copies keep that name, so a run leaves the same files either way.
    base = gds.name.split(".")[0]
    lvsdb = run_dir / f"{base}.lvsdb"
    klog = run_dir / f"{base}.log"
    extracted = run_dir / f"{base}_extracted.cir"
    for stale in (lvsdb, klog, extracted):
        stale.unlink(missing_ok=True)
    top, layout, schematic = topcell, gds, netlist
    if pins is not None:
        if not pins:
            raise AvocetError(f"no pins given for the LVS wrapper of '{topcell}'", netlist)
        top = wrapper_name(topcell)
        layout = wrap_layout(gds, topcell, pins, run_dir / f"{base}.lvs_wrap.gds")
        schematic = wrap_netlist(netlist, topcell, pins, run_dir / f"{base}.lvs_wrap.spice")
    log = run_dir / "avocet_lvs.log"
    cmd = [kit_python(), kit.lvs_runner, f"--layout={layout}", f"--netlist={schematic}",
           f"--topcell={top}", f"--run_mode={run_mode}", f"--run_dir={run_dir}", *extra_args]
    code, seconds = run_logged(cmd, log, tool_env(kit))
    if not klog.is_file():
        raise AvocetError(f"LVS wrote no KLayout log {klog.name} (exit {code})"
                          + first_error(log), log)
    # judge() refuses these too; here the error can carry the runner's exit code and log.
    if not lvsdb.is_file() or log_verdict(klog) is None:
        raise AvocetError(f"LVS did not finish the comparison (exit {code})"
                          + first_error(klog, log), klog)
    match, details = judge(klog, lvsdb, top, netlist)
    return LvsResult(match=match, mismatches=details, lvsdb=lvsdb, log=klog,
                     extracted_netlist=extracted if extracted.is_file() else None,
                     exit_code=code, seconds=seconds)


def finger_counts(lvsdb, spice) -> list[tuple[str, int, int]]:
    """(schematic device, ng in the netlist, gate fingers extracted) for each matched MOS.

    The kit's deck has no ng parameter: it merges parallel fingers into one device
    and keeps the merged ones as combined abstracts, so fingers = 1 + their count.
    """
    import klayout.db as kdb
    ng = {}
    for line in Path(spice).read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Mm":
            kv = dict(t.split("=", 1) for t in f if "=" in t)
            ng[f[0].upper()] = int(kv.get("ng", 1))
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    xr = db.xref()
    out = []
    for cp in xr.each_circuit_pair():
        for dp in xr.each_device_pair(cp):
            lay, sch = dp.first(), dp.second()
            if lay is None or sch is None or not lay.device_class().name.startswith("sg13_"):
                continue
            name = sch.expanded_name().upper()
            # the reader drops the CDL device letter: MMP1 in the netlist is MP1 here
            key = next((k for k in ("M" + name, name) if k in ng), "M" + name)
            out.append((key, ng.get(key, 1), 1 + len(list(lay.each_combined_abstract()))))
    return sorted(out)


def finger_mismatches(lvsdb, spice) -> list[str]:
    return [f"device {n}: ng={want} in the schematic, {got} gate fingers drawn"
            for n, want, got in finger_counts(lvsdb, spice) if want != got]
