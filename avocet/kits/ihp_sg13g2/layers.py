"""SG13G2 GDS layers by name, as the kit's LVS deck (layers_definitions.lvs) reads them."""
from __future__ import annotations

LAYERS = {
    "Activ": (1, 0),
    "Activ_pin": (1, 2),
    "GatPoly": (5, 0),
    "GatPoly_pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD_block": (7, 21),
    "Metal1": (8, 0),
    "Metal1_pin": (8, 2),
    "Metal1_label": (8, 25),
    "Metal2": (10, 0),
    "Metal2_pin": (10, 2),
    "Metal2_label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3_pin": (30, 2),
    "Metal3_label": (30, 25),
    "NWell": (31, 0),
    "NWell_label": (31, 25),
    "Substrate_label": (40, 25),
    "ThickGateOx": (44, 0),
    "PWell_block": (46, 21),
    "PolyRes": (128, 0),
    # rppd/rsil need it: the LVS deck only sees a poly resistor where PolyRes
    # and EXTBlock overlap (res_derivations.lvs: polyres_mk).
    "EXTBlock": (111, 0),
    "prBoundary": (189, 0),
    "Text": (63, 0),
}


def layer(name: str) -> tuple[int, int]:
    return LAYERS[name]
