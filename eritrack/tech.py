# ============================================================================
# tech.py    SG13G2 layers and the layout rules the generators use
# ============================================================================
"""Layer numbers and rule values of SG13G2, in nanometres.

Each value cites the rule of the SG13G2 Layout Rules (section and rule name).
The generators read these names only, so a rule change is made here once.
"""

GRID = 5  # manufacturing grid, section 3

# ----------------------------------------------------------------------------
# Layers (layer, datatype), section 4 layer table
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.txt": (8, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.txt": (10, 25),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.txt": (30, 25),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3")

# ----------------------------------------------------------------------------
# Rules in nm
# ----------------------------------------------------------------------------
NW_A = 620          # 5.1 NW.a   NWell width
NW_C = 310          # 5.1 NW.c   NWell enclosure of P+Activ
NW_D = 310          # 5.1 NW.d   NWell space to N+Activ
NW_E = 240          # 5.1 NW.e   NWell enclosure of NWell tie
NW_F = 240          # 5.1 NW.f   NWell space to substrate tie

ACT_A = 150         # 5.5 Act.a  Activ width
ACT_B = 210         # 5.5 Act.b  Activ space or notch
ACT_C = 230         # 5.5 Act.c  Activ drain/source extension

GAT_A = 130         # 5.8 Gat.a  GatPoly width (1.2 V channel length)
GAT_B = 180         # 5.8 Gat.b  GatPoly space
GAT_C = 180         # 5.8 Gat.c  GatPoly end cap over Activ
GAT_D = 70          # 5.8 Gat.d  GatPoly space to Activ

PSD_C = 180         # 5.10 pSD.c  pSD enclosure of P+Activ in NWell
PSD_C1 = 30         # 5.10 pSD.c1 pSD enclosure of P+Activ in PWell
PSD_D = 180         # 5.10 pSD.d  pSD space to N+Activ in PWell
PSD_D1 = 30         # 5.10 pSD.d1 pSD space to N+Activ in NWell
PSD_I = 300         # 5.10 pSD.i  pSD enclosure of PFET gate
PSD_J = 300         # 5.10 pSD.j  pSD space to NFET gate

CNT_A = 160         # 5.14 Cnt.a  Cont width (exact)
CNT_B = 180         # 5.14 Cnt.b  Cont space
CNT_C = 70          # 5.14 Cnt.c  Activ enclosure of Cont
CNT_D = 70          # 5.14 Cnt.d  GatPoly enclosure of Cont
CNT_E = 140         # 5.14 Cnt.e  Cont on GatPoly space to Activ
CNT_F = 110         # 5.14 Cnt.f  Cont on Activ space to GatPoly

M1_A = 160          # 5.16 M1.a   Metal1 width
M1_B = 180          # 5.16 M1.b   Metal1 space
M1_C1 = 50          # 5.16 M1.c1  Metal1 endcap enclosure of Cont
M1_E = 220          # 5.16 M1.e   Metal1 space beside a line wider than 0.3 um

M2_A = 200          # 5.17 Mn.a   Metal2 and Metal3 width
M2_B = 210          # 5.17 Mn.b   Metal2 and Metal3 space

V1_A = 190          # 5.19 V1.a   Via1 width (exact)
V1_B = 220          # 5.19 V1.b   Via1 space
V1_C = 10           # 5.19 V1.c   Metal1 enclosure of Via1
V1_C1 = 50          # 5.19 V1.c1  Metal1 endcap enclosure of Via1
VN_C = 5            # 5.17 Mn.c, 5.20 Vn.c  metal enclosure of Via2
VN_C1 = 50          # 5.17 Mn.c1, 5.20 Vn.c1 endcap enclosure of Via2

# ----------------------------------------------------------------------------
# Devices, section 6 of the process specification
# ----------------------------------------------------------------------------
DEVICE_MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
W_MIN = 150         # Act.a, narrowest channel
L_MIN = 130         # Gat.a1 and Gat.a2
L_MAX = 10000       # longest channel the generators draw


def snap(value):
    """Round up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID


def on_grid(value):
    return int(value) == value and int(value) % GRID == 0
