"""SG13G2 design-rule values the primitives are drawn to, in integer nanometres.

Each constant names its rule in the kit's DRC deck (libs.tech/klayout/tech/drc:
ihp-sg13g2.drc, rule_decks/sg13g2_maximal.drc; values as in
rule_decks/sg13g2_tech_default.json). Nanometres keep every sum exact and make
the 5 nm grid check a plain modulo.
"""
from __future__ import annotations

GRID = 5                # OffGrid.*: all layers on a 0.005 um grid

# Activ
ACT_W = 150             # Act.a  min Activ width
ACT_S = 210             # Act.b  min Activ space or notch
ACT_SD_EXT = 230        # Act.c  min Activ drain/source extension beyond the gate

# GatPoly
GAT_W = 130             # Gat.a  min GatPoly width (= min L of 1.2 V FETs)
GAT_S = 180             # Gat.b  min GatPoly space or notch
GAT_ENDCAP = 180        # Gat.c  min GatPoly extension over Activ (end cap)
GAT_ACT_S = 70          # Gat.d  min GatPoly space to Activ
GAT_AREA = 90_000       # Gat.e  min GatPoly area, nm^2 (0.09 um^2)

# pSD
PSD_W = 310             # pSD.a  min pSD width
PSD_S = 310             # pSD.b  min pSD space or notch
PSD_ENC_PACT_NW = 180   # pSD.c  min pSD enclosure of P+Activ in NWell
PSD_ENC_PACT_PW = 30    # pSD.c1 min pSD enclosure of P+Activ in PWell
PSD_NACT_PW_S = 180     # pSD.d  min pSD space to unrelated N+Activ in PWell
PSD_NACT_NW_S = 30      # pSD.d1 min pSD space to N+Activ in NWell
PSD_ENC_PGATE = 300     # pSD.i  min pSD enclosure of PFET gate (thin oxide)
PSD_NGATE_S = 300       # pSD.j  min pSD space to NFET gate (thin oxide)

# NWell
NW_W = 620              # NW.a   min NWell width
NW_S = 620              # NW.b   min NWell space (same net)
NW_ENC_PACT = 310       # NW.c   min NWell enclosure of P+Activ (thin oxide)
NW_NACT_S = 310         # NW.d   min NWell space to external N+Activ
NW_ENC_NTAP = 240       # NW.e   min NWell enclosure of an N+Activ NWell tie
NW_PTAP_S = 240         # NW.f   min NWell space to P+Activ substrate tie

# Cont
CNT = 160               # Cnt.a  Cont width (min = max)
CNT_S = 180             # Cnt.b  min Cont space
CNT_S_ARRAY = 200       # Cnt.b1 min Cont space in arrays > 4x4
CNT_ARRAY_N = 4         # Cnt.b1 array size above which CNT_S_ARRAY applies
CNT_ACT_ENC = 70        # Cnt.c  min Activ enclosure of Cont
CNT_GAT_ENC = 70        # Cnt.d  min GatPoly enclosure of Cont
CNT_GAT_ACT_S = 140     # Cnt.e  min Cont on GatPoly space to Activ
CNT_ACT_GAT_S = 110     # Cnt.f  min Cont on Activ space to GatPoly
CNT_PSD_ENC = 90        # Cnt.g2 min pSD overlap of Cont on pSD-Activ

# Metal1
M1_W = 160              # M1.a   min Metal1 width
M1_S = 180              # M1.b   min Metal1 space
M1_S_WIDE = 220         # M1.e   min space if a line is wider than 0.3 um (run > 1 um)
M1_ENDCAP = 50          # M1.c1  min Metal1 endcap enclosure of Cont
M1_AREA = 90_000        # M1.d   min Metal1 area, nm^2

# Via1 / Metal2 / Via2 / Metal3
V1 = 190                # V1.a   Via1 width (min = max)
V1_S = 220              # V1.b   min Via1 space
V1_S_ARRAY = 290        # V1.b1  min Via1 space in arrays > 3x3
V1_M1_ENC = 10          # V1.c   min Metal1 enclosure of Via1
V1_M1_ENDCAP = 50       # V1.c1  min Metal1 endcap enclosure of Via1
V2 = 190                # V2.a   Via2 width
V2_S = 220              # V2.b   min Via2 space
V2_S_ARRAY = 290        # V2.b1  min Via2 space in arrays > 3x3
VIA_ARRAY_N = 3         # V1.b1/V2.b1 array size above which the wider space applies
M2_W = 200              # M2.a   min Metal2 width
M2_S = 210              # M2.b   min Metal2 space
M2_S_WIDE = 240         # M2.e   min space if a line is wider than 0.39 um
M2_V1_ENC = 5           # M2.c   min Metal2 enclosure of Via1
M2_ENDCAP = 50          # M2.c1 / V2.c1 min Metal2 endcap enclosure of Via1/Via2
M2_AREA = 144_000       # M2.d   min Metal2 area, nm^2
M3_W = 200              # M3.a
M3_S = 210              # M3.b
M3_V2_ENC = 5           # M3.c
M3_ENDCAP = 50          # M3.c1
M3_AREA = 144_000       # M3.d

# SalBlock / EXTBlock / rppd
SAL_W = 420             # Sal.a  min SalBlock width
SAL_S = 420             # Sal.b  min SalBlock space
SAL_EXT = 200           # Sal.c  min SalBlock extension over Activ or GatPoly
SAL_GAT_S = 200         # Sal.d  min SalBlock space to unrelated Activ or GatPoly
SAL_CNT_S = 200         # Sal.e / Rppd.c  SalBlock to Cont: min 0.20, and for rppd exactly 0.20
EXTB_W = 310            # EXTB.a min EXTBlock width
EXTB_S = 310            # EXTB.b min EXTBlock space
EXTB_PSD_S = 310        # EXTB.c min EXTBlock space to (other) pSD
RPPD_W = 500            # Rppd.a min rppd GatPoly width
RPPD_PSD_ENC = 180      # Rppd.b / pSD.n  min pSD enclosure of the rppd body
RPPD_EXTB_ENC = 180     # Rppd.d min EXTBlock enclosure of rppd GatPoly (body and heads)
RPPD_L = 500            # Rppd.e min SalBlock length (= body length l)

# Latch-up
LU_TIE_CNT_EXT = 6000   # LU.d/LU.d1 max tie Activ extension beyond a Cont
LU_NACT_PTAP = 20_000   # LU.b max distance N+Activ in PWell to a substrate tie
LU_PACT_NTAP = 20_000   # LU.a max distance P+Activ in NWell to an NWell tie
