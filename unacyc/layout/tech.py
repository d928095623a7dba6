from unacyc import kit

DBU = 0.001  # um per database unit; every coordinate below is in nm
GRID = 5

# GDS LAYERS (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CONDUCTORS = set(METALS) | {"Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim"}
VIAS = {  # via between metal i and metal i+1
    "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
}

# FRONT END RULES
ACT_W = 150
ACT_S = 210
ACT_EXT = 230            # Act.c, source/drain extension past the gate
GAT_S = 180
GAT_ENDCAP = 180         # Gat.c
GAT_ACT_S = 70           # Gat.d
CNT = 160
CNT_S = 180
CNT_ACT_ENC = 70         # Cnt.c
CNT_POLY_ENC = 70        # Cnt.d
CNT_POLY_ACT_S = 140     # Cnt.e
CNT_GATE_S = 110         # Cnt.f
PSD_W = 310
PSD_GATE_ENC = 300       # pSD.i
PSD_NGATE_S = 300        # pSD.j
PSD_TIE_ENC = 30         # pSD.c1
NW_W = 620
NW_PACT_ENC = 310        # NW.c
NW_NACT_S = 310          # NW.d
NW_NTAP_ENC = 240        # NW.e
NW_PTAP_S = 240          # NW.f
NW_S = 1800              # NW.b1, wells of different nets

# BACK END RULES
M1_W = 160
M1_S = 180
M1_ENDCAP = 50           # M1.c1 and V1.c1
M1_BAR_MIN = 360         # a 260 nm high bar of this length meets M1.d
V1 = 190
V1_S = 220
V1_ENC = 10
MN_W = 200
MN_S = 210
MN_AREA = 144_000        # nm^2
VN = 190
VN_S = 220
VN_ENC = 5
VN_ENDCAP = 50
TV1 = 420
TV1_S = 420
TV1_M5_ENC = 100
TV1_TM1_ENC = 420
TM1_W = 1640
TM1_S = 1640

# MIM
MIM_W = 1140
MIM_S = 600
MIM_M5_ENC = 600         # MIM.c
MIM_VIA_ENC = 360        # MIM.d
MIM_TM1_S = 600          # MIM.e
VMIM = 420
VMIM_S = 840             # the kit's own pitch for Vmim arrays

# MOS DRAWING
M1_COLUMN = 210          # source/drain Metal1, wide enough to land a Via1
GATE_BAR = 260           # height of the Metal1 gate bar
POLY_BAR = 300           # height of the poly gate bar, a contact and its enclosure
ACTIV_ABOVE_STRAP = 300  # Activ bottom above the highest source/drain strap
BAR_ABOVE_ACTIV = 290    # gate bar centre above the Activ top (Cnt.e and Metal1 space to the columns)
STRAP_ABOVE_BAR = 300    # lowest gate strap above the gate bar

# ROUTING GRID
PITCH = 600
WIRE = 260
PAD = 380                # square landing pad of a via on Metal2 to Metal5 (meets Mn.d)
M1_PAD = 300

NMOS = kit.NMOS
PMOS = kit.PMOS
MIM_MODEL = kit.MIM
LMIN = round(kit.LMIN * 1e9)
WMIN = round(kit.WMIN * 1e9)
WFINGER_MIN = CNT + 2 * CNT_ACT_ENC  # narrower fingers would need a dog-bone contact


def snap(value, grid=GRID):
    return int(round(value / grid)) * grid


def snap_up(value, grid):
    return -((-int(value)) // grid) * grid


def snap_down(value, grid):
    return (int(value) // grid) * grid


def nm(metres):
    return snap(metres * 1e9)
