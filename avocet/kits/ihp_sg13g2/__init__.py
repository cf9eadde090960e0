"""IHP SG13G2: where its models, decks and xschem set-up live, and its corner sets."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class CornerSet:
    """One .lib section from each of cornerMOSlv, cornerRES and cornerCAP."""
    name: str
    mos: str
    res: str
    cap: str
    why: str = ""


# The extremes pair MOS and resistor sections in the direction that moves the
# PTAT current the same way: the core sets I = n*kT/q*ln(N)/R1, so low rppd
# sheet resistance (res_bcs) raises current and fast MOS lowers the headroom
# needed; slow MOS with high sheet resistance is the low-current, slow-start end.
CORNERS = {
    "tt": CornerSet("tt", "mos_tt", "res_typ", "cap_typ", "typical"),
    "ff": CornerSet("ff", "mos_ff", "res_bcs", "cap_bcs",
                    "fast MOS with low-R rppd: highest core current"),
    "ss": CornerSet("ss", "mos_ss", "res_wcs", "cap_wcs",
                    "slow MOS with high-R rppd: lowest current, least headroom, slowest start"),
    "sf": CornerSet("sf", "mos_sf", "res_typ", "cap_typ", "skewed: slow nMOS, fast pMOS"),
    "fs": CornerSet("fs", "mos_fs", "res_typ", "cap_typ", "skewed: fast nMOS, slow pMOS"),
}
# Monte Carlo samples device mismatch, which is what calibration cannot remove; global process
# spread is covered by the corner sets. The kit's _stat (global) and _mismatch sections cannot be
# loaded together (one .lib load each), so the mismatch sections are the Monte Carlo corner.
MC_CORNER = CornerSet("mc", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                      "typical mean with device mismatch")


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    corners: dict = field(default_factory=lambda: dict(CORNERS))
    mc_corner: CornerSet = MC_CORNER
    # The kit has a single (typical) interconnect stack for extraction: every
    # corner set is re-simulated with the same typical RC.
    rc_corners: tuple = ("typical",)

    @property
    def models(self) -> Path:
        return self.root / "libs.tech/ngspice/models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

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
        if name == self.mc_corner.name:
            return self.mc_corner
        if name not in self.corners:
            raise AvocetError(f"unknown corner '{name}' for kit {self.name} "
                              f"(known: {', '.join(self.corners)}, {self.mc_corner.name})")
        return self.corners[name]


def make_kit(root: Path) -> Kit:
    return Kit("ihp-sg13g2", Path(root))
