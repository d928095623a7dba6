import math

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


def switches(spec, tables, caps, budget, corner="ss_cold"):
    """Switch widths from the ss_cold switch table at each switch's own node voltage.

    The transfer and tracking switches see the vcm node at worst and keep
    their RC below a fifth of the settling time constant. The reset switch
    only has to clear C3 to 0.1 mV within the phase, and is kept small
    because its resistance lowers the feedback factor of the reset loop at
    high frequency, which protects that loop's phase margin.
    """
    vcm = spec.vcm
    phase = spec.duty / spec.clock_hz - 2 * spec.timing.gap_s
    tg = tables.switch("tg", corner)
    r_w = tg.r_w(vcm)
    tau_settle = budget["settle_time_s"] / math.log(1 / spec.budget.settle_fraction)
    transfer_r = tau_settle / 5 / caps["c1"]
    transfer_w = _round_width(r_w / transfer_r)
    reset_tau = phase / (1.15 * math.log(spec.vr / 1e-4))
    reset_w = _round_width(r_w / (reset_tau / caps["c3"]))
    length = kit.LMIN
    return {
        "transfer": {"w": transfer_w, "l": length},
        "sample": {"w": transfer_w, "l": length},
        "reference": {"w": transfer_w, "l": length},
        "track": {"w": transfer_w, "l": length},
        "reset": {"w": reset_w, "l": length},
        "input": {"w": 2 * transfer_w, "l": length},
        "r_w_ss_cold": r_w,
    }


def _round_width(width, step=0.1e-6):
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
