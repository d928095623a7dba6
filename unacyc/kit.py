"""Facts of the IHP SG13G2 kit that the tool relies on."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

NAME = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM = "cap_cmim"

# MODEL LIBRARIES
MOS_LIB = "cornerMOSlv.lib"
CAP_LIB = "cornerCAP.lib"
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
CAP_SECTIONS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}

# MIM capacitance of cap_cmim, typical (F/m^2 and F/m)
MIM_AREA_CAP = 1.5e-3
MIM_PERIM_CAP = 40e-12

# MISMATCH
# sigma of cap_cmim's relative value times the side of a square plate (1 % at 1 um^2),
# and of an lv NMOS or PMOS threshold times the square root of its gate area
MIM_MATCHING = 0.01 * 1e-6
AVT_NMOS = 3.9e-3 * 1e-6
AVT_PMOS = 2.2e-3 * 1e-6

# thin-oxide rating used by the stress rule
VMAX_DEVICE = 1.32

# minimum drawn sizes of the lv devices
LMIN = 0.13e-6
WMIN = 0.15e-6

# Widest finger drawn. The PSP model holds to 10 um a finger; a 60 um
# single-finger PMOS simulated with a threshold 0.26 V too high at ss_cold.
FINGER_MAX = 4e-6
# Finger width of every switch, and of the devices of the switch tables, because the
# resistance per width of a short finger near mid-rail differs from a 1 um one by up to 1.7 times.
SWITCH_FINGER = 2e-6


def fingers(width, even=False, finger=FINGER_MAX):
    count = max(1, math.ceil(width / finger - 1e-9))
    if even and count % 2:
        count += 1
    return count


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"

    def model_lines(self, mismatch=False):
        mos = MOS_SECTIONS[self.process] + ("_mismatch" if mismatch else "")
        cap = CAP_SECTIONS[self.cap] + ("_mismatch" if mismatch else "")
        return [f".lib {MOS_LIB} {mos}", f".lib {CAP_LIB} {cap}"]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / NAME
    if not path.is_dir():
        raise FileNotFoundError(f"kit {NAME} not found under PDK_ROOT={root}")
    return path


def spiceinit():
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def model_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spice_env():
    env = dict(os.environ)
    env["PDK"] = NAME
    env.setdefault("PDK_ROOT", str(pdk_root().parent))
    env["OMP_NUM_THREADS"] = "1"
    return env


# DEVICE OPERATING POINT
# The lv subcircuits hold one PSP instance named N<device>, so an op quantity of
# x<name> is @n.x<name>.n<device>[quantity]. PSP's cgg, cgs, cgd and cdd are
# intrinsic; the overlaps are cgsol and cgdol and the drain junction is cjd.
def op_vector(instance, device, quantity):
    return f"@n.{instance}.n{device}[{quantity}]"


# LAYOUT RULES
# Lengths in nm and areas in nm^2, on the kit's database unit of 1 nm.
DBU = 0.001              # um per database unit
GRID = 5                 # manufacturing grid

# GDS layers (layer, datatype)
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

# back-end stack up to TopMetal1
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CONDUCTORS = set(METALS) | {"Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim"}
VIAS = {  # via between metal i and metal i+1
    "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
}

# front end
ACT_W = 150              # Act.a
ACT_S = 210              # Act.b
ACT_EXT = 230            # Act.c, source/drain extension past the gate
GAT_S = 180              # Gat.b
GAT_ENDCAP = 180         # Gat.c
GAT_ACT_S = 70           # Gat.d
CNT = 160                # Cnt.a
CNT_S = 180              # Cnt.b
CNT_ACT_ENC = 70         # Cnt.c
CNT_POLY_ENC = 70        # Cnt.d
CNT_POLY_ACT_S = 140     # Cnt.e
CNT_GATE_S = 110         # Cnt.f
PSD_W = 310              # pSD.a
PSD_GATE_ENC = 300       # pSD.i
PSD_NGATE_S = 300        # pSD.j
PSD_TIE_ENC = 30         # pSD.c1
NW_W = 620               # NW.a
NW_PACT_ENC = 310        # NW.c
NW_NACT_S = 310          # NW.d
NW_NTAP_ENC = 240        # NW.e
NW_PTAP_S = 240          # NW.f
NW_S = 1800              # NW.b1, wells of different nets

# back end
M1_W = 160               # M1.a
M1_S = 180               # M1.b
M1_ENDCAP = 50           # M1.c1 and V1.c1
V1 = 190                 # V1.a
V1_S = 220               # V1.b
V1_ENC = 10              # V1.c
MN_W = 200               # M2.a to M5.a
MN_S = 210               # M2.b to M5.b
MN_AREA = 144_000        # M2.d to M5.d
VN = 190                 # V2.a to V4.a
VN_S = 220               # V2.b to V4.b
VN_ENC = 5               # V2.c to V4.c
VN_ENDCAP = 50           # V2.c1 to V4.c1
TV1 = 420                # TV1.a
TV1_S = 420              # TV1.b
TV1_M5_ENC = 100         # TV1.c
TV1_TM1_ENC = 420        # TV1.d
TM1_W = 1640             # TM1.a
TM1_S = 1640             # TM1.b

# MIM
MIM_W = 1140             # MIM.a
MIM_S = 600              # MIM.b
MIM_M5_ENC = 600         # MIM.c
MIM_VIA_ENC = 360        # MIM.d
MIM_TM1_S = 600          # MIM.e
VMIM = 420               # Vmim side, TV1.a as in the kit's cmim cell
VMIM_S = 840             # Vmim space in the kit's cmim cell
