from dataclasses import dataclass

EDGE = 100e-12             # rise and fall of every control
EARLY = 0.5e-9             # the virtual-ground side opens this much before the driven side
# The reset opens this much before the end of phi1, so that the dip its release puts on vres (about
# 37 mV at ss_hot) recovers in the hold loop before phase 2 starts. At the end of phi1 it cost the
# positive transfer 40.1 ns at ss_hot on the extracted blocks, 2 ns early gives 39.2 ns; the price is
# a shorter reset of C3, and the reset memory grows from -0.97 to -1.56 mV there.
RELEASE = 2e-9
# closed from time zero until the first cycle starts, so that no plate floats at the operating point
IDLE = ("s1c", "s1m", "s2c", "s2m", "rst")


@dataclass(frozen=True)
class Cycle:
    """One clock cycle of the cell: what samples, doubles or resets, and the decision used."""
    sample: bool = False
    double: bool = False
    reset: bool = False
    decision: int = 0
    held: float | None = None     # phase 2 stays closed this long instead of its usual length, for a settling bench


def closed(cycle):
    """Switches of sc_core closed in each phase of a cycle, with their early or late opening.

    In phi1 the top plates sit at vcm and open early (bottom-plate sampling), C2's driven
    plate tracks vres, and C3 is cleared if the cycle resets. In phi2 the sampled or tracked
    capacitor moves its top plate to the virtual ground and its driven plate to the reference
    of the decision, which a reset forces to vcm.
    """
    reference = {-1: "n", 0: "m", 1: "p"}[0 if cycle.reset else cycle.decision]
    first, second = {}, {}
    if cycle.sample:
        first["s1c"] = "early"
        second["s1t"] = second[f"s1{reference}"] = "late"
    if cycle.double:
        first["s2c"] = "early"
        first["s2a"] = "late"
        second["s2t"] = second[f"s2{reference}"] = "late"
    if cycle.reset:
        first["rst"] = "release"
    return first, second


def controls_of(block):
    """Control ports of a block of the sizing record: those that have a complement NAME_b."""
    return [port for port in block["ports"] if port + "_b" in block["ports"]]


def starts(cycles, period, duty, gap):
    """Start of every cycle and the end of the last; a held phase 2 moves the cycles after it."""
    result = [0.0]
    for cycle in cycles:
        length = period if cycle.held is None else duty * period + 2 * gap + cycle.held
        result.append(result[-1] + length)
    return result


def _lead(timing):
    """How much sooner than its phase's end a switch of this timing opens."""
    return {"early": EARLY, "release": RELEASE}.get(timing, 0.0)


def first_opening(cycles, period, duty, gap, index):
    """Instant at which the first switch of phase 1 of cycle index opens."""
    first, _ = closed(cycles[index])
    if not first:
        raise ValueError(f"cycle {index} closes no switch in phase 1")
    end = starts(cycles, period, duty, gap)[index] + duty * period - gap
    return end - max(_lead(timing) for timing in first.values())


def waveforms(cycles, period, duty, gap, controls):
    """PWL points of every control and its complement over the cycles.

    Phase 1 (clock high) opens at the start of each cycle plus the gap and closes the gap
    before the clock falls; phase 2 follows the same way, or stays closed for the cycle's
    held time. Early switches open EARLY sooner.
    """
    high = duty * period
    points = {name: [(0.0, 0)] for name in controls}
    for name in IDLE:
        if name in points:
            points[name] = [(0.0, 1), (gap, 1), (gap + EDGE, 0)]
    times = starts(cycles, period, duty, gap)
    for index, (cycle, start, following) in enumerate(zip(cycles, times, times[1:])):
        if index == 0 and any(closed(cycle)):
            raise ValueError("the first cycle must be idle, because the idle switches open in it")
        first, second = closed(cycle)
        for phase, (begin, end) in ((first, (start + gap, start + high - gap)),
                                    (second, (start + high + gap, following - gap))):
            for name, timing in phase.items():
                if name not in points:
                    raise ValueError(f"control {name} is not a port of the block")
                stop = end - _lead(timing)
                points[name] += [(begin, 0), (begin + EDGE, 1), (stop, 1), (stop + EDGE, 0)]
    return points


def sources(points):
    """Voltage sources of the controls, at the vdd parameter when high, and of their complements."""
    def level(value):
        return "{vdd}" if value else "0"

    lines = []
    for name, pairs in points.items():
        if len(pairs) == 1:
            value = pairs[0][1]
            lines += [f"v{name} {name} 0 {level(value)}", f"v{name}_b {name}_b 0 {level(1 - value)}"]
            continue
        true = " ".join(f"{time:.6g} {level(value)}" for time, value in pairs)
        inverse = " ".join(f"{time:.6g} {level(1 - value)}" for time, value in pairs)
        lines.append(f"v{name} {name} 0 pwl({true})")
        lines.append(f"v{name}_b {name}_b 0 pwl({inverse})")
    return lines
