import math

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN

from .. import kit
from ..spec import SpecError




def unit_capacitance(side, corner_scale=1.0):
    """cap_cmim of a square unit (area and perimeter terms of the kit's model)."""
    area = side * side
    perimeter = 4 * side
    return corner_scale * kit.MIM_AREA_CAP * area + kit.MIM_PERIM_CAP * perimeter


def capacitors(spec, budget):
    """C1, C2 and C3 from kT/C and unit matching.

    Each capacitor is the same number of square units. kT/C at the hottest
    corner must stay below a tenth of an LSB, and the ratio error of C2 to C3
    from the units' matching is reported for the linearity budget.
    """
    side = spec.budget.unit_cap_um * 1e-6
    units = int(spec.budget.units_per_cap)
    unit = unit_capacitance(side)
    total = units * unit
    noise = math.sqrt(BOLTZMANN * (273.15 + budget["temp_max"]) / total)
    if noise > spec.lsb / 10:
        raise SpecError(
            f"budget.unit_cap_um, budget.units_per_cap, adc.bits, adc.fsr_vpp: kT/C noise of "
            f"{noise * 1e6:.0f} uV on {total * 1e15:.0f} fF at {budget['temp_max']:g} C exceeds a tenth of "
            f"the {spec.lsb * 1e3:.3g} mV LSB")
    unit_sigma = kit.MIM_MATCHING / side
    ratio_sigma = unit_sigma * math.sqrt(2 / units)
    return {"unit_side": side, "units": units, "unit": unit, "c1": total, "c2": total, "c3": total,
            "ktc_noise_v": noise, "ratio_sigma": ratio_sigma}


# SWITCHES
# name: (first node, second node, channel voltage at which it is sized, control)
SWITCHES = {
    "s1c": ("t1", "vcm", "vcm", "C1 top plate to vcm while C1 samples"),
    "s1t": ("t1", "vg", "vcm", "C1 top plate to the virtual ground in the transfer"),
    "s1n": ("u1", "vrefn", "vrefn", "C1 driven plate to vrefn"),
    "s1m": ("u1", "vcm", "vcm", "C1 driven plate to vcm"),
    "s1p": ("u1", "vrefp", "vrefp", "C1 driven plate to vrefp"),
    "s2c": ("t2", "vcm", "vcm", "C2 top plate to vcm while C2 tracks"),
    "s2a": ("u2", "vres", "vres", "C2 driven plate tracks vres"),
    "s2t": ("t2", "vg", "vcm", "C2 top plate to the virtual ground in the transfer"),
    "s2n": ("u2", "vrefn", "vrefn", "C2 driven plate to vrefn"),
    "s2m": ("u2", "vcm", "vcm", "C2 driven plate to vcm"),
    "s2p": ("u2", "vrefp", "vrefp", "C2 driven plate to vrefp"),
    "rst": ("vres", "vg", "vcm", "C3 cleared"),
}
CAPACITORS = {"C1": ("t1", "u1"), "C2": ("t2", "u2"), "C3": ("vg", "vres")}   # top plate first
PORTS = (["vg", "vres", "u1", "vcm", "vrefp", "vrefn"]
         + [name + suffix for name in SWITCHES for suffix in ("", "_b")] + ["vdd", "vss"])
REFERENCE_SHARE = 0.3      # of the transfer path's resistance, taken by the reference select
TRACK_SHARE = 0.5          # of C2's tracking resistance, taken by the track switch
BANDWIDTH_MARGIN = 1.25    # T/H1 bandwidth budget over the th_bandwidth row
VG_SHARE = 0.5             # of the T/H1 sampling resistance, taken by C1's top-plate switch


def _node_voltages(spec, swing):
    """Channel voltages at which each node's switch conducts worst, from vcm."""
    return {"vcm": [spec.vcm], "vrefn": [spec.vrefn], "vrefp": [spec.vrefp],
            "vres": list(spec.vcm + swing * np.linspace(-1.0, 1.0, 11))}


def _charge_ratio(tables, spec, corner="tt"):
    """PMOS over NMOS width that injects no net channel charge from a switch at vcm.

    Each channel holds about Cgg times its overdrive; at vcm the NMOS has vdd - vcm of gate
    drive and the PMOS vcm, so their channel charges balance at this width ratio.
    """
    vdd = tables.vdd(corner)
    nmos, pmos = tables.mos("nmos", corner), tables.mos("pmos", corner)
    gate_n, gate_p = vdd - spec.vcm, spec.vcm
    # the body effect is taken at the table's largest VSB when the channel sits above it
    body_n = min(spec.vcm, nmos.vsb[-1])
    body_p = min(vdd - spec.vcm, pmos.vsb[-1])
    charge_n = nmos.lookup("cgg", kit.LMIN, gate_n, 0.05, body_n) * \
        max(gate_n - nmos.lookup("vth", kit.LMIN, gate_n, 0.05, body_n), 0.0)
    charge_p = pmos.lookup("cgg", kit.LMIN, gate_p, 0.05, body_p) * \
        max(gate_p - abs(pmos.lookup("vth", kit.LMIN, gate_p, 0.05, body_p)), 0.0)
    if not charge_p > 0:
        raise ValueError(f"the PMOS switch does not conduct at vcm = {spec.vcm:g} V at {corner}")
    return charge_n / charge_p


def switches(spec, tables, caps, budget, limits_bandwidth_hz, corner="ss_cold"):
    """Every switch of the integrator from the ss_cold switch table at its own node voltage.

    The transfer path holds the virtual-ground switch and the reference select in series,
    and their sum stays below a fifth of the settling time constant; the reference select,
    whose junctions load only the driven plate, takes the smaller share of the resistance.
    C1's top-plate switch takes half of the T/H1 bandwidth budget's resistance. C2's two
    tracking switches settle C2 within the hold phase, and the reset switch clears C3 to
    0.1 mV within its phase; it stays small because its resistance protects the reset
    loop's phase margin. Switches at vcm have their PMOS widened to balance the channel
    charge of the NMOS.
    """
    tg = tables.switch("tg", corner)
    volts = _node_voltages(spec, budget["swing_v"])
    r_w = {node: max(tg.r_w(v) for v in values) for node, values in volts.items()}
    phase = spec.duty / spec.clock_hz - 2 * spec.timing.gap_s
    settle_tau = budget["settle_time_s"] / math.log(1 / spec.budget.settle_fraction)
    transfer_r = settle_tau / 5 / caps["c1"]
    track_r = phase / math.log(1 / spec.budget.settle_fraction) / 1.5 / caps["c2"]
    sample_r = 1 / (2 * math.pi * limits_bandwidth_hz * BANDWIDTH_MARGIN * caps["c1"])
    reset_r = phase / (1.15 * math.log(spec.vr / 1e-4)) / caps["c3"]

    budget_r = {
        "s1c": VG_SHARE * sample_r,
        "s1t": (1 - REFERENCE_SHARE) * transfer_r, "s2t": (1 - REFERENCE_SHARE) * transfer_r,
        "s1n": REFERENCE_SHARE * transfer_r, "s1m": REFERENCE_SHARE * transfer_r,
        "s1p": REFERENCE_SHARE * transfer_r, "s2n": REFERENCE_SHARE * transfer_r,
        "s2m": REFERENCE_SHARE * transfer_r, "s2p": REFERENCE_SHARE * transfer_r,
        "s2c": (1 - TRACK_SHARE) * track_r, "s2a": TRACK_SHARE * track_r,
        "rst": reset_r,
    }
    ratio = _charge_ratio(tables, spec)
    devices = []
    table = {}
    for name, (first, second, node, role) in SWITCHES.items():
        width = round_width(r_w[node] / budget_r[name])
        width_p = round_width(width * ratio) if node == "vcm" else width
        table[name] = {"w": width, "w_p": width_p, "l": kit.LMIN, "node": node, "role": role,
                       "r_budget": budget_r[name], "r_predicted": r_w[node] / width}
        for model, w, gate, bulk, suffix in ((kit.NMOS, width, name, "vss", "N"),
                                             (kit.PMOS, width_p, name + "_b", "vdd", "P")):
            devices.append({"name": f"M{name.upper()}{suffix}", "model": model, "w": w, "l": kit.LMIN,
                            "nf": kit.fingers(w, finger=kit.SWITCH_FINGER), "d": first, "g": gate,
                            "s": second, "b": bulk})

    # the widths that the OTA's model and the loop bench know the switches by
    legacy = {"transfer": "s1t", "sample": "s1c", "reference": "s1m", "track": "s2a", "reset": "rst"}
    summary = {key: {"w": table[name]["w"], "l": kit.LMIN} for key, name in legacy.items()}
    summary["input"] = {"w": 2 * table["s1c"]["w"], "l": kit.LMIN}
    summary["r_w_ss_cold"] = r_w["vcm"]
    return {"table": table, "devices": devices, "charge_ratio": ratio, "summary": summary,
            "transfer_r_budget": transfer_r}


def capacitor_devices(caps):
    side = caps["unit_side"]
    return [{"name": name, "model": kit.MIM, "w": side, "l": side, "m": caps["units"],
             "plus": plus, "minus": minus} for name, (plus, minus) in CAPACITORS.items()]


def round_width(width, step=0.1e-6):
    return max(kit.WMIN * 2, math.ceil(width / step - 1e-9) * step)


def configurations(caps, cp, load, c_track):
    """Feedback factor and load capacitance of each loop configuration.

    cp is the total parasitic capacitance on the virtual ground, load the
    comparators and wiring on vres, c_track the capacitance that C2 adds to
    vres while it tracks (its switches' junctions included).
    """
    c1, c2, c3 = caps["c1"], caps["c2"], caps["c3"]
    series = lambda a, b: a * b / (a + b)
    transfer = {"beta": c3 / (c3 + c1 + cp), "load": series(c3, c1 + cp) + load}
    return {
        "input": dict(transfer),
        "doubling": {"beta": c3 / (c3 + c2 + cp), "load": series(c3, c2 + cp) + load},
        "hold": {"beta": c3 / (c3 + cp), "load": series(c3, cp) + c_track + load},
        "reset": {"beta": 1.0, "load": cp + load},
    }
