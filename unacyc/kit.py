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

# thin-oxide rating used by the stress rule
VMAX_DEVICE = 1.32

# minimum drawn sizes of the lv devices
LMIN = 0.13e-6
WMIN = 0.15e-6

# Widest finger drawn. The PSP model holds to 10 um a finger; a 60 um
# single-finger PMOS simulated with a threshold 0.26 V too high at ss_cold.
FINGER_MAX = 4e-6


def fingers(width, even=False):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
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
