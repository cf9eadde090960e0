"""LVS with the kit's runner, judged from its log and its .lvsdb.

run_lvs.py exits 0 whether or not the netlists match. The deck's own verdict
("Netlists match" / "Netlists don't match") is in the KLayout log and includes
its strict top-level port check; the .lvsdb cross-reference says what differs.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError
from avocet.signoff._proc import first_error, kit_python, require_file, run_logged, tool_env

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
MAX_DETAILS = 25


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


def _parameter_diff(layout_dev, schematic_dev) -> str:
    diffs = []
    for pd in layout_dev.device_class().parameter_definitions():
        a = layout_dev.parameter(pd.name)
        b = schematic_dev.parameter(pd.name)
        if abs(a - b) > 1e-9 * max(abs(a), abs(b), 1e-30) and pd.is_primary:
            diffs.append(f"{pd.name} {a:g} vs {b:g}")
    return f" ({', '.join(diffs)})" if diffs else ""


def _pair_line(kind: str, layout: str | None, schematic: str | None, status) -> str:
    if schematic is None:
        return f"{kind} {layout}: in layout only"
    if layout is None:
        return f"{kind} {schematic}: in schematic only"
    return f"{kind} {layout} <-> {schematic}: {_status_name(status)}"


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


def run_lvs(kit, gds, topcell: str, netlist, run_dir, run_mode: str = "deep",
            extra_args: tuple = ()) -> LvsResult:
    """Compare topcell of gds against the schematic netlist (CDL or SPICE with M-lines)."""
    gds = require_file(gds, "layout")
    netlist = require_file(netlist, "schematic netlist")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The runner names its outputs after the layout file up to its first dot.
    base = gds.name.split(".")[0]
    lvsdb = run_dir / f"{base}.lvsdb"
    klog = run_dir / f"{base}.log"
    extracted = run_dir / f"{base}_extracted.cir"
    for stale in (lvsdb, klog, extracted):
        stale.unlink(missing_ok=True)
    log = run_dir / "avocet_lvs.log"
    cmd = [kit_python(), kit.lvs_runner, f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_mode={run_mode}", f"--run_dir={run_dir}", *extra_args]
    code, seconds = run_logged(cmd, log, tool_env(kit))
    if not klog.is_file():
        raise AvocetError(f"LVS wrote no KLayout log {klog.name} (exit {code})"
                          + first_error(log), log)
    # judge() refuses these too; here the error can carry the runner's exit code and log.
    if not lvsdb.is_file() or log_verdict(klog) is None:
        raise AvocetError(f"LVS did not finish the comparison (exit {code})"
                          + first_error(klog, log), klog)
    match, details = judge(klog, lvsdb, topcell, netlist)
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
