import math

from .. import behaviour, offsets
from ..spec import SpecError, check_supply

# Share of the cell's current limit that each OTA branch may take in the search
OTA_TAIL_SHARE = (0.14, 0.30)
OTA_OUTPUT_SHARE = (0.20, 0.30)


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


def offset_budget(spec, ratio_sigma):
    """The split of the threshold shift and its yield in the behavioural Monte Carlo."""
    b = spec.budget
    spread = behaviour.Spread(b.ota_offset_sigma, b.comparator_offset_sigma, b.injection_mean, ratio_sigma)
    point = offsets.evaluate(spread, spec.vr, spec.fsr_vpp, spec.bits)
    return {
        "ota_sigma_v": b.ota_offset_sigma,
        "comparator_sigma_v": b.comparator_offset_sigma,
        "injection_mean_v": b.injection_mean,
        "ratio_sigma": ratio_sigma,
        "samples": point.samples,
        "seed": offsets.SEED,
        "share": point.share,
        "share_lower": point.lower,
        f"p_{offsets.COUNT}_of_{offsets.OF}": point.row,
        f"p_{offsets.COUNT}_of_{offsets.OF}_lower": point.row_lower,
        f"p_{offsets.OF}_of_{offsets.OF}": point.every,
        "target": offsets.TARGET,
    }
