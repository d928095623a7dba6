from unacyc import kit
from unacyc.kit import (  # noqa: F401  kit facts, read here as tech.X
    ACT_EXT, ACT_S, ACT_W, CNT, CNT_ACT_ENC, CNT_GATE_S, CNT_POLY_ACT_S, CNT_POLY_ENC, CNT_S, CONDUCTORS, DBU,
    GAT_ACT_S, GAT_ENDCAP, GAT_S, GRID, LAYERS, M1_ENDCAP, M1_S, M1_W, METALS, MIM_M5_ENC, MIM_S, MIM_TM1_S,
    MIM_VIA_ENC, MIM_W, MN_AREA, MN_S, MN_W, NW_NACT_S, NW_NTAP_ENC, NW_PACT_ENC, NW_PTAP_S, NW_S, NW_W,
    PIN_PURPOSE, PSD_GATE_ENC, PSD_NGATE_S, PSD_TIE_ENC, PSD_W, TEXT_PURPOSE, TM1_S, TM1_W, TV1, TV1_M5_ENC,
    TV1_S, TV1_TM1_ENC, V1, V1_ENC, V1_S, VIAS, VMIM, VMIM_S, VN, VN_ENC, VN_ENDCAP, VN_S,
)

# MOS DRAWING
M1_BAR_MIN = 360         # a 260 nm high bar of this length meets M1.d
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
