import math

from ..spec import SpecError, check_supply

# Share of the cell's current limit that each OTA branch may take in the search
OTA_TAIL_SHARE = (0.14, 0.30)
OTA_OUTPUT_SHARE = (0.20, 0.45)


def cell_budget(spec, limits):
    """Budgets of the blocks, derived from the specification's inputs and the limits file.

    Every limit is read from the limits file. A specification that the limits
    or the physics rule out stops here with a message that names its keys.
    """
    check_supply(spec, limits)
    b = spec.budget

    settle_limit = limits.bound("settling", "max") * 1e-9
    settle_time = min(spec.settle_window, settle_limit)
    linear_time = settle_time * b.settle_share
    settle_tau = linear_time / math.log(1 / b.settle_fraction)
    current_limit = limits.bound("supply_current", "max") * 1e-6
    if spec.ibias_a >= current_limit:
        raise SpecError(f"bias.ibias_a: {spec.ibias_a:g} A is not below the cell's current limit "
                        f"{current_limit:g} A")

    return {
        "settle_time_s": settle_time,
        "settle_window_s": spec.settle_window,
        "settle_tau_s": settle_tau,
        "crossing_hz": 1 / (2 * math.pi * settle_tau),
        "loop_gain_db": limits.bound("loop_gain", "min") + b.loop_gain_margin_db,
        "phase_margin_deg": limits.bound("phase_margin", "min") + b.phase_margin_margin_deg,
        "current_limit_a": current_limit,
        "i_tail_a": tuple(share * current_limit for share in OTA_TAIL_SHARE),
        "i_out_a": tuple(share * current_limit for share in OTA_OUTPUT_SHARE),
        "temp_max": limits.temp_max,
        "swing_v": spec.vr + 0.05,
    }
