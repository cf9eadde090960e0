"""Parasitic extraction: klayout-pex (kpex) first, Magic's extractor as fallback.

kpex needs Python >= 3.12, so it lives in its own venv (.venv-pex) and is run as
a program. Both extractors write their own pin order (kpex sorts ports its own
way), so a testbench must instantiate the result through extracted_subckt(),
which maps pins by name.

Neither extractor fails when it loses a device, so extract() checks every
netlist it returns against the LVS netlist (devicecount.compare): a kpex netlist
that fails the check falls back to Magic, a Magic netlist that fails it is an error.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from avocet.errors import AvocetError
from avocet.layout.gds import open_cell
from avocet.signoff import devicecount
from avocet.signoff._proc import require_file, run_logged, tool_env

KPEX_VERSION = "0.6.12"  # the version the wrappers were written and checked against
REPO = Path(__file__).resolve().parents[2]
MODES = ("CC", "RC", "R")


@dataclass
class PexResult:
    netlist: Path
    extractor: str                 # e.g. "kpex 0.6.12 2.5D CC", "magic 8.3.629 ext2spice (C only)"
    mode: str
    log: Path
    seconds: float
    command: list = field(default_factory=list)
    fallback_reason: str | None = None  # why the primary extractor was not used
    # kpex runs its own LVS only to name nets and extracts the layout even when
    # that LVS fails: its verdict is kept so a mismatch is not silently passed on
    lvs_match: bool | None = None
    lvs_note: str | None = None    # why that verdict is not the sign-off LVS
    # the extracted devices against the LVS netlist's; set by extract()
    devices: devicecount.DeviceCheck | None = None


def kpex_executable() -> Path:
    candidates = [os.environ.get("AVOCET_KPEX"), REPO / ".venv-pex/bin/kpex", shutil.which("kpex")]
    for cand in candidates:
        if cand and Path(cand).is_file():
            return Path(cand)
    raise AvocetError("kpex not found: create .venv-pex (python >= 3.12) and "
                      f"'pip install klayout-pex=={KPEX_VERSION}', or set AVOCET_KPEX",
                      REPO / ".venv-pex")


def _header_version(netlist: Path, pattern: str) -> str:
    with open(netlist, errors="replace") as fh:
        head = fh.read(2000)
    m = re.search(pattern, head)
    return m.group(1) if m else "?"


def kpex(kit, gds, topcell: str, schematic_netlist, run_dir, mode: str = "CC",
         threads: int = 1) -> PexResult:
    """kpex's 2.5D engine on topcell; the result names the extractor and its log."""
    if mode not in MODES:
        raise AvocetError(f"unknown kpex mode '{mode}' (known: {', '.join(MODES)})")
    gds = require_file(gds, "layout")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{topcell}_kpex_{mode}.spice"
    netlist.unlink(missing_ok=True)
    log = run_dir / f"kpex_{mode}.log"
    cmd = [kpex_executable(), "extract", "--pdk", kit.name, "--2.5D", "--mode", mode,
           # kpex defaults to 4 threads per core
           "--threads", str(threads),
           "--gds", gds, "--cell", topcell,
           "--out-dir", run_dir / f"kpex_{mode}", "--out-netlist", netlist]
    if schematic_netlist is not None:
        # Without it kpex invents a dummy schematic; with it, its LVS names the nets.
        cmd += ["--schematic", require_file(schematic_netlist, "schematic netlist")]
    code, seconds = run_logged(cmd, log, tool_env(kit, {"COLUMNS": "200"}))
    if code != 0:
        # RC mode writes a netlist before its consistency check fails (exit 1):
        # that netlist is known to be wrong, so it is never used.
        raise AvocetError(f"kpex {mode} exited {code}; its netlist is not used", log)
    if not netlist.is_file():
        raise AvocetError(f"kpex {mode} wrote no netlist {netlist.name}", log)
    version = _header_version(netlist, r"KLayout-PEX (\S+)")
    text = log.read_text(errors="replace")
    lvs_match = None
    if schematic_netlist is not None:  # against its dummy schematic it never matches
        lvs_match = (False if "Netlists don't match" in text
                     else True if "Netlists match" in text else None)
    return PexResult(netlist=netlist, extractor=f"kpex {version} 2.5D {mode}", mode=mode,
                     log=log, seconds=seconds, command=[str(c) for c in cmd], lvs_match=lvs_match,
                     lvs_note=_kpex_lvs_note(text, lvs_match, run_dir / f"kpex_{mode}", topcell))


def _kpex_lvs_note(log_text: str, lvs_match: bool | None, out_dir: Path, topcell: str) -> str | None:
    """Why kpex's own LVS verdict is not the sign-off LVS, from what its log says."""
    if lvs_match is None:
        return None
    why = "kpex runs the deck's LVS only to name the nets it extracts"
    combine = re.search(r"Selected COMBINE DEVICES option:\s*(\w+)", log_text)
    if combine and combine.group(1).lower() == "false":
        # kpex needs each drawn finger as a device of its own to put parasitics on it
        why += (", with device combining off ('Selected COMBINE DEVICES option: false' in its "
                "log): each drawn gate finger stays a device of its own, so every schematic "
                "device with ng > 1 is left unpaired and a correct layout 'does not match'"
                + _kpex_pairing(out_dir, topcell))
    return (why + ". The sign-off LVS is the kit's runner; the extraction's devices are checked "
            "against the LVS netlist apart.")


def _kpex_pairing(out_dir: Path, topcell: str) -> str:
    """' (here it paired N of M layout devices with N of K schematic ones)', from kpex's LVS database."""
    try:
        import klayout.db as kdb
        lvsdb = next(Path(out_dir).glob(f"*/{topcell}.lvsdb.gz"))
        db = kdb.LayoutVsSchematic()
        db.read(str(lvsdb))
        layout = schematic = paired = 0
        for cp in db.xref().each_circuit_pair():
            for dp in db.xref().each_device_pair(cp):
                layout += dp.first() is not None
                schematic += dp.second() is not None
                paired += dp.first() is not None and dp.second() is not None
    except (StopIteration, RuntimeError, OSError, ImportError):
        return ""  # the figures only illustrate the note; it holds without them
    return (f" (here it paired {paired} of {layout} layout devices with {paired} of "
            f"{schematic} schematic ones)")


def run_kpex(kit, gds, topcell: str, schematic_netlist, run_dir, mode: str = "CC") -> Path:
    """Path of kpex's extracted SPICE netlist; see kpex() for the full result."""
    return kpex(kit, gds, topcell, schematic_netlist, run_dir, mode).netlist


# Paths are braced so that Tcl takes them whole. Every cell below the top is read
# flat: Magic extracts each cell on its own, so a pmos whose NWell is drawn in a
# parent cell (one well shared by the devices of a row) is lost, not reported.
_MAGIC_SCRIPT = """\
{flatglob}gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "AVOCET-ERROR: cell not in layout"
    quit -noprompt
}}
load {{{cell}}}
select top cell
extract path {{{out}}}
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p {{{out}}} -o {{{netlist}}}
quit -noprompt
"""


def magic(kit, gds, topcell: str, run_dir) -> PexResult:
    """Magic's extraction of topcell: device parasitics and coupling capacitance, no resistance.

    extresist (Magic's R extraction) crashes with this kit, so it is never called.
    """
    gds = require_file(gds, "layout")
    run_dir = Path(run_dir).resolve()
    work = run_dir / "magic"
    home = work / "home"  # Magic segfaults at start-up without a HOME it can write
    home.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{topcell}_magic.spice"
    netlist.unlink(missing_ok=True)
    script = work / "extract.tcl"
    flatglob = "".join(f"gds flatglob {_tcl_glob(name)}\n" for name in _cells_below(gds, topcell))
    script.write_text(_MAGIC_SCRIPT.format(flatglob=flatglob, gds=gds, cell=topcell, out=work,
                                           netlist=netlist))
    rcfile = kit.root / "libs.tech/magic" / f"{kit.name}.magicrc"
    log = run_dir / "magic.log"
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script]
    code, seconds = run_logged(cmd, log, tool_env(kit, {"HOME": str(home)}), cwd=work)
    text = log.read_text(errors="replace")
    if "AVOCET-ERROR" in text:
        raise AvocetError(f"cell '{topcell}' not found by Magic in {gds.name}", log)
    if code != 0:
        raise AvocetError(f"magic exited {code}", log)
    if not netlist.is_file():
        raise AvocetError(f"magic wrote no netlist {netlist.name}", log)
    version = re.search(r"Magic (\d+\.\d+) revision (\d+)", text)
    version = f"{version.group(1)}.{version.group(2)}" if version else "?"
    return PexResult(netlist=netlist, extractor=f"magic {version} ext2spice (C only)", mode="CC",
                     log=log, seconds=seconds, command=[str(c) for c in cmd])


def _cells_below(gds: Path, topcell: str) -> list[str]:
    """Names of the cells topcell instantiates, at any depth."""
    layout, top = open_cell(gds, topcell)
    return sorted(layout.cell(i).name for i in top.called_cells())


def _tcl_glob(name: str) -> str:
    """name as one Tcl word that Magic's glob matches literally: a flatglob pattern that
    matched the top cell too would leave nothing to extract."""
    literal = re.sub(r"([*?\[\]\\])", r"\\\1", name)
    return re.sub(r"([^A-Za-z0-9_.-])", r"\\\1", literal)


def run_magic_pex(kit, gds, topcell: str, run_dir) -> Path:
    """Path of Magic's extracted SPICE netlist; see magic() for the full result."""
    return magic(kit, gds, topcell, run_dir).netlist


def extract(kit, gds, topcell: str, lvs_netlist, run_dir, mode: str = "CC",
            fallback: bool = True) -> PexResult:
    """kpex in the given mode; if it fails and fallback is set, Magic (C only).

    lvs_netlist (the xschem LVS netlist) is kpex's schematic and the reference of the
    device check every returned netlist has passed (result.devices). A kpex netlist
    that fails the check counts as a failed kpex. The result says which extractor
    ran and, after a fallback, why.
    """
    if lvs_netlist is None:
        raise AvocetError("extraction needs the LVS netlist: its devices are the reference "
                          "the extracted ones are checked against")
    lvs_netlist = require_file(lvs_netlist, "LVS netlist")
    # read before any extractor runs, so that a bad LVS netlist is not blamed on one
    reference = devicecount.count_devices(lvs_netlist, topcell)
    try:
        result = kpex(kit, gds, topcell, lvs_netlist, run_dir, mode)
        _check_devices(result, reference, topcell)
        return result
    except AvocetError as exc:
        if not fallback:
            raise
        try:
            result = magic(kit, gds, topcell, run_dir)
            _check_devices(result, reference, topcell)
        except AvocetError as magic_exc:
            raise AvocetError(f"kpex failed ({exc}); the Magic fallback failed too "
                              f"({magic_exc})") from None
        result.fallback_reason = str(exc)
        return result


def _check_devices(result: PexResult, reference, topcell: str) -> None:
    result.devices = devicecount.compare(result.netlist, reference, topcell)
    if not result.devices.ok:
        raise AvocetError(f"{result.extractor.split()[0]}'s netlist fails the device check: "
                          f"{result.devices.reason}", result.netlist)


# ---- instantiating the extracted netlist by pin name ----

def _ports(tokens: list[str]) -> list[str]:
    ports = []
    for tok in tokens:
        if "=" in tok or tok.lower() in ("params:", "param:"):
            break
        ports.append(tok)
    return ports


def _extractor_note(text: str) -> str:
    if "KLayout-PEX" in text[:2000]:
        return "kpex " + (re.search(r"KLayout-PEX (\S+)", text).group(1))
    if re.search(r"NGSPICE file created from .*\.ext", text[:2000]):
        return "magic"
    return "unknown extractor"


def extracted_subckt(netlist_path, topcell: str, pins, ties: dict | None = None) -> str:
    """SPICE text defining .subckt topcell with exactly `pins`, in that order.

    Extractors choose their own port order, so ports are matched by name (case
    does not matter, as in SPICE). The extracted subcircuit is kept unchanged
    under the name <topcell>__pex and wrapped. An extracted port that is not a
    pin (e.g. a substrate node 'sub!') must be tied to a pin with
    ties={'sub!': 'VSS'}; a pin the extraction lacks is an error.
    """
    path = require_file(netlist_path, "extracted netlist")
    pins = list(pins)
    ties = {k.lower(): v for k, v in (ties or {}).items()}
    lower_pins = [p.lower() for p in pins]
    if len(set(lower_pins)) != len(pins):
        raise AvocetError(f"duplicate pin in {pins}")
    for port, pin in ties.items():
        if pin.lower() not in lower_pins:
            raise AvocetError(f"tie {port} -> {pin}: {pin} is not one of the pins {pins}")
    text = path.read_text(errors="replace")
    statements = devicecount.logical_lines(text)
    raw_name = f"{topcell}__pex"
    header = None
    for index, (number, joined, _raws) in enumerate(statements):
        tokens = joined.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == topcell.lower():
            header = index
            break
    if header is None:
        raise AvocetError(f"no .subckt {topcell} in extracted netlist", path)
    number, joined, _ = statements[header]
    tokens = joined.split()
    ports = _ports(tokens[2:])
    by_name: dict[str, str] = {}
    for port in ports:
        if port.lower() in by_name:
            raise AvocetError(f"port {port} appears twice on .subckt {topcell}", path, number)
        by_name[port.lower()] = port
    missing = [p for p in pins if p.lower() not in by_name]
    if missing:
        raise AvocetError(f"pin(s) {', '.join(missing)} missing from .subckt {topcell} "
                          f"(extracted ports: {' '.join(ports) or 'none'})", path, number)
    extra = [p for p in ports if p.lower() not in lower_pins and p.lower() not in ties]
    if extra:
        raise AvocetError(f"extracted port(s) {', '.join(extra)} of .subckt {topcell} are not pins; "
                          f"tie them to a pin (ties={{'{extra[0]}': '<pin>'}})", path, number)
    pin_by_lower = dict(zip(lower_pins, pins))
    connect = [pin_by_lower.get(p.lower()) or pin_by_lower[ties[p.lower()].lower()] for p in ports]

    out = [f"* {topcell}: {_extractor_note(text)} extraction of {path.name}, pins mapped by name"]
    inside = False
    for index, (number, joined, raws) in enumerate(statements):
        tokens = joined.split()
        if index == header:
            out.append(" ".join([tokens[0], raw_name] + tokens[2:]))
            inside = True
            continue
        if inside and tokens and tokens[0].lower() == ".ends":
            out.append(".ends " + raw_name)
            inside = False
            continue
        out.extend(raws)
    out += ["", f".subckt {topcell} {' '.join(pins)}",
            f"Xpex {' '.join(connect)} {raw_name}",
            f".ends {topcell}", ""]
    return "\n".join(out)
