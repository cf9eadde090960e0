"""IHP SG13G2: where its models, decks and xschem set-up live, and its corner sets."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class CornerSet:
    """One .lib section from each of cornerMOSlv, cornerRES and cornerCAP.

    `library` names a project library that holds all three sections instead (the
    joint Monte Carlo witness); None means the kit's own corner libraries.
    """
    name: str
    mos: str
    res: str
    cap: str
    why: str = ""
    library: str | None = None


MOS = {"tt": "typical", "ff": "fast nMOS, fast pMOS", "ss": "slow nMOS, slow pMOS",
       "sf": "slow nMOS, fast pMOS", "fs": "fast nMOS, slow pMOS"}
RES = {"typ": "typical rppd", "bcs": "low-R rppd (highest PTAT current)",
       "wcs": "high-R rppd (lowest PTAT current)"}


def _crossed() -> dict:
    """Every MOS section crossed with every RES section (5 x 3).

    The CAP section follows the RES letter: both are film spreads of the back end
    and front end that the kit ships as best/worst pairs; a block without
    capacitors sees no difference, and the modulator reads cap ratios, not values.
    The typical set keeps the plain name `tt`; the others are `<mos>_<res>`.
    """
    out = {}
    for m, mwhy in MOS.items():
        for r, rwhy in RES.items():
            name = "tt" if (m, r) == ("tt", "typ") else f"{m}_{r}"
            out[name] = CornerSet(name, f"mos_{m}", f"res_{r}", f"cap_{r}", f"{mwhy}; {rwhy}")
    return out


CORNERS = _crossed()
# Monte Carlo: the kit keeps global process (`_stat`, one draw per run) and local
# mismatch (`_mismatch`, one draw per device) in separate sections that cannot be
# loaded together; each population is one load of each corner library. The joint
# set draws both at once from a project library derived from the kit's own
# sections (joint_library below): the witness of how the two are combined.
MC_CORNERS = {
    "mc": CornerSet("mc", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                    "local mismatch, typical mean"),
    "mc_global": CornerSet("mc_global", "mos_tt_stat", "res_typ_stat", "cap_typ_stat",
                           "global process spread, no mismatch"),
    "mc_joint": CornerSet("mc_joint", "mos_tt_joint", "res_typ_joint", "cap_typ_joint",
                          "global process and local mismatch drawn together (witness)",
                          library="joint_mc.lib"),
}
MISMATCH_AT = "mm_"      # corner-set name prefix: local mismatch around a process corner (Kit.mismatch_at)
JOINT_SOURCES = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))


def _sections(path: Path) -> dict:
    """{section name: its lines} of a kit corner library."""
    out, cur = {}, None
    for line in path.read_text().splitlines():
        t = line.strip()
        low = t.lower()
        if low.startswith(".lib ") and len(t.split()) == 2:
            cur = t.split()[1]
            out[cur] = []
        elif low.startswith(".endl"):
            cur = None
        elif cur is not None and t and not t.startswith("*"):
            out[cur].append(t)
    return out


def joint_library_text(models: Path) -> str:
    """A library with `<base>_joint` sections: the kit's `_stat` section (global draw)
    with its plain model include swapped for the `_mismatch` section's includes.

    Derived from the kit's files at run time, so no kit number is copied; a kit whose
    sections no longer have this shape is an error naming the file.
    """
    from avocet.errors import AvocetError
    out = ["* Avocet: global + local Monte Carlo in one draw, derived from the kit's corner libraries"]
    for fname, base in JOINT_SOURCES:
        path = models / fname
        if not path.is_file():
            raise AvocetError("nokit: kit corner library missing", path)
        sec = _sections(path)
        need = [base, f"{base}_stat", f"{base}_mismatch"]
        missing = [n for n in need if n not in sec]
        if missing:
            raise AvocetError(f"kit corner library lacks section(s) {', '.join(missing)}: "
                              f"the joint Monte Carlo library cannot be derived", path)
        plain = {l for l in sec[base] if l.lower().startswith(".include")}
        mm = [l for l in sec[f"{base}_mismatch"] if l.lower().startswith(".include")]
        stat = [l for l in sec[f"{base}_stat"] if l not in plain]
        if len(stat) == len(sec[f"{base}_stat"]) or not mm:
            raise AvocetError(f"section {base}_stat does not include {base}'s model file: "
                              f"the joint Monte Carlo library cannot be derived", path)
        out.append(f".LIB {base}_joint")
        for l in stat + mm:
            if l.lower().startswith(".include"):
                l = f".include {models / l.split()[1]}"
            out.append("  " + l)
        out.append(f".ENDL {base}_joint")
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    corners: dict = field(default_factory=lambda: dict(CORNERS))
    mc_corners: dict = field(default_factory=lambda: dict(MC_CORNERS))
    # The kit has a single (typical) interconnect stack for extraction: every
    # corner set is re-simulated with the same typical RC.
    rc_corners: tuple = ("typical",)

    @property
    def mc_corner(self) -> CornerSet:
        """The local-mismatch Monte Carlo set (the population most benches need)."""
        return self.mc_corners["mc"]

    @property
    def models(self) -> Path:
        return self.root / "libs.tech/ngspice/models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def stdcells_spice(self) -> Path:
        """The kit's standard-cell netlists, for blocks that instance its cells by reference."""
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def xschemrc(self) -> Path:
        return self.root / "libs.tech/xschem/xschemrc"

    @property
    def drc_runner(self) -> Path:
        return self.root / "libs.tech/klayout/tech/drc/run_drc.py"

    @property
    def lvs_runner(self) -> Path:
        return self.root / "libs.tech/klayout/tech/lvs/run_lvs.py"

    @property
    def env(self) -> dict:
        """Environment every tool run gets: this machine's shell says PDK=sky130A."""
        return {"PDK_ROOT": str(self.root.parent), "PDK": self.name}

    def corner(self, name: str) -> CornerSet:
        from avocet.errors import AvocetError
        if name in self.mc_corners:
            return self.mc_corners[name]
        if name.startswith(MISMATCH_AT) and name[len(MISMATCH_AT):] in self.corners:
            return self.mismatch_at(name[len(MISMATCH_AT):])
        if name not in self.corners:
            raise AvocetError(f"unknown corner '{name}' for kit {self.name} "
                              f"(known: {', '.join(self.corners)}, {', '.join(self.mc_corners)})")
        return self.corners[name]

    def mismatch_at(self, name: str) -> CornerSet:
        """Local mismatch around a process corner: the kit ships a `_mismatch` section for every
        MOS and RES (and CAP) section, so a population can be drawn at the corner a row is worst at."""
        c = self.corner(name)
        return CornerSet(MISMATCH_AT + name, f"{c.mos}_mismatch", f"{c.res}_mismatch", f"{c.cap}_mismatch",
                         f"local mismatch at {name} ({c.why})")

    def write_library(self, corner: CornerSet, run_dir: Path) -> Path | None:
        """Write the project library a corner set loads from into its run folder (None: the kit's)."""
        if corner.library is None:
            return None
        from avocet.project import make_dir, write_text
        return write_text(make_dir(Path(run_dir)) / corner.library, joint_library_text(self.models))


def make_kit(root: Path) -> Kit:
    return Kit("ihp-sg13g2", Path(root))
