import os
import sys
from pathlib import Path

import numpy as np

from .. import kit, sim
from ..netlist import instance, um
from . import phases

NAME = "step"
OUTPUT = "step_v.txt"
FRACTION = 1e-3            # settled within 0.1 % of the step
TAIL = 20e-9               # the final value is the mean of the last 20 ns
SPAN = 200e-9              # slopes and drift are given over this long, whatever the hold
SLOPE_LIMIT = 0.05e-3      # the two tails' slopes may differ by 0.05 mV over SPAN
SETTLED = 50e-9            # the held run's own transient is over this long after the phase starts


class MeasureError(ValueError):
    pass


class Unsettled(MeasureError):
    """The step had not settled by the end of its hold, which is then a lower bound of its settling time."""

    def __init__(self, text, bound):
        super().__init__(text)
        self.bound = bound


def _checked(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError(f"{name}: time and vres need equal lengths of ten or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time must rise")
    return time, value


def _tail_slope(time, value):
    keep = time >= time[-1] - TAIL
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three points in the last 20 ns")
    return float(np.polyfit(time[keep], value[keep], 1)[0])


def settling_time(time, value, reference_time, reference, start, before=None, name="step"):
    """Time from start after which vres stays within FRACTION of the step around its final value.

    The final value is the mean of the last TAIL, carried back along the drift slope of the
    held run without a step (reference). Only that slope is taken from the held run: its
    waveform is never subtracted, because the release of the reset and the switch edges
    disturb vres in every conversion and the comparators see it. The step is measured from
    the level at before (default start), an instant before the phase's first switch moves.
    The step has not settled if the two tails' slopes differ by more than SLOPE_LIMIT over
    SPAN, because a tail that still settles must not pass as drift, or if it leaves the band
    inside the tail; Unsettled then carries the hold as a lower bound.
    """
    time, value = _checked(time, value, name)
    reference_time, reference = _checked(reference_time, reference, f"{name} reference")
    before = start if before is None else before
    if not time[0] <= before <= start < time[-1]:
        raise MeasureError(f"{name}: the start of the phase or the level before it lies outside the waveform")
    if reference_time[0] > time[0] or reference_time[-1] < time[-1]:
        raise MeasureError(f"{name}: the held run without a step does not span the step's run")
    slope = _tail_slope(reference_time, reference)
    difference = (_tail_slope(time, value) - slope) * SPAN
    if abs(difference) > SLOPE_LIMIT:
        raise Unsettled(f"{name}: the tail's slope differs from the held run's by {difference * 1e3:.3f} mV "
                        f"over {SPAN * 1e9:.0f} ns, so it is still settling", time[-1] - start)
    tail = time >= time[-1] - TAIL
    final = float(np.mean(value[tail])) + slope * (time - float(np.mean(time[tail])))
    initial = float(value[int(np.searchsorted(time, before, side="right")) - 1])
    step = float(np.interp(start, time, final)) - initial
    if abs(step) < 1e-6:
        raise MeasureError(f"{name}: no step at the start of the phase")
    band = FRACTION * abs(step)
    error = np.abs(value - final) - band
    outside = np.nonzero((time >= start) & (error > 0))[0]
    if outside.size == 0:
        return 0.0, step
    last = int(outside[-1])
    if last + 1 >= time.size or time[last + 1] >= time[-1] - TAIL:
        raise Unsettled(f"{name}: the step does not settle within {band * 1e3:.3f} mV before its tail",
                        time[-1] - start)
    # the crossing into the band between the last point outside and the next one
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing, start) - start), step


def drift(time, value, start):
    """Change of the held run over SPAN, from its tail after it has settled.

    The held run starts phase 2 with a small transient of its own (the injection of the
    reset and the transfer), so the slope of the line through its value at SETTLED after
    the start and at the end is taken.
    """
    time, value = _checked(time, value, "held run")
    begin = start + SETTLED
    if not time[0] <= start < begin < time[-1]:
        raise MeasureError("held run: the held phase is shorter than its settling time")
    early = float(np.interp(begin, time, value))
    return (value[-1] - early) * SPAN / (time[-1] - begin)


def slowest(results):
    """The slowest case of a set of {case: settling time}."""
    if not results:
        raise MeasureError("no case to judge")
    case = max(results, key=lambda name: results[name])
    return case, results[case]


# DECK

HELD = 120e-9              # phase 2 of each case under test
STEP_CASES = {"positive": 1.0, "negative": -1.0}    # input transfers at vcm plus or minus vr
DOUBLED_INPUT = 0.5                                  # of vr: V(1) before the doubling with D = 0
COMMON_INPUT = 0.5                                   # of vr: the second conversion's input after each transfer
COPIES = (*STEP_CASES, "held", "doubling", "doubling_held")


def _copy(name, record, vin, points):
    """One copy of ota and sc_core, with vin as the value of its input source (a level or a pwl)."""
    sc = record["blocks"]["sc_core"]
    ota = record["blocks"]["ota"]
    load = ota["load"]
    comparator = load["comparator"]
    size = f"w={um(comparator['w'])} l={um(comparator['l'])} ng=1"
    width = sc["switches"]["input"]["w"]
    switch = f"w={um(width)} l={um(kit.LMIN)} ng={kit.fingers(width, finger=kit.SWITCH_FINGER)}"
    nodes = {"vg": f"vg_{name}", "vres": f"vres_{name}", "u1": f"u1_{name}", "vss": "0"}
    amplifier = {"inp": "vcm", "inn": f"vg_{name}", "out": f"vres_{name}", "ibias": f"ibias_{name}", "vss": "0"}
    for control in phases.controls_of(sc):
        nodes[control], nodes[control + "_b"] = f"{control}_{points}", f"{control}_b_{points}"
    for control in phases.controls_of(ota):      # the OTA's mode follows the switch of the same name
        amplifier[control], amplifier[control + "_b"] = nodes[control], nodes[control + "_b"]
    return [f"* {name.upper()}",
            f"vin_{name} vin_{name} 0 {vin}",
            instance(f"xota_{name}", "ota", ota, amplifier),
            f"ib_{name} vdd ibias_{name} {ota['bias']['ibias']:g}",
            instance(f"xsc_{name}", "sc_core", sc, nodes),
            f"xthn_{name} u1_{name} s1c_{points} vin_{name} 0 {kit.NMOS} {switch}",
            f"xthp_{name} u1_{name} s1c_b_{points} vin_{name} vdd {kit.PMOS} {switch}",
            f"xq1_{name} q vres_{name} q 0 {kit.NMOS} {size}",
            f"xq2_{name} q vres_{name} q 0 {kit.NMOS} {size}",
            f"cwire_{name} vres_{name} 0 {load['wiring']:g}"]


def _renamed(lines, suffix):
    result = []
    for line in lines:
        name, node, rest = line.split(" ", 2)
        result.append(f"{name}_{suffix} {node}_{suffix} {rest}")
    return result


def deck(record):
    """Full-scale input transfers of both signs, a doubling with D = 0, their held references,
    and a second conversion after each transfer for the reset memory.

    Every transfer under test holds its phase 2 for HELD. The transfers take the drift slope
    from a run at vcm with no step; the doubling, which ends at vr, from a run that stays at
    vr, so that the leakage of both tails is the same. After its held phase 2 each transfer
    copy resets and samples vcm + vr/2, so that the second conversion starts with vcm plus or
    minus vr on C3, the last residue of a full-scale conversion; its V(1) is read at the end
    of that cycle's phase 2. Each case has its own copy of ota and sc_core, so that one
    transient gives every case at a corner.
    """
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    levels = record["levels"]
    vr = levels["vrefp"] - levels["vcm"]
    sc = record["blocks"]["sc_core"]
    controls = phases.controls_of(sc)
    comparator = record["blocks"]["ota"]["load"]["comparator"]

    sample = phases.Cycle(sample=True, reset=True)
    transfer = [phases.Cycle(), phases.Cycle(sample=True, reset=True, held=HELD), sample]
    doubling = [phases.Cycle(), sample, phases.Cycle(double=True, held=HELD)]
    # the doubling's reference stays at the doubling's final level: V(1) = vr and D = +1 give V' = V
    level = [phases.Cycle(), sample, phases.Cycle(double=True, decision=1, held=HELD)]
    lines = ["* settling of the integrator and reset memory: transfers of both signs, a doubling with D = 0 "
             "and a second conversion after each transfer",
             ".options klu",
             ".option rshunt=1e11",
             "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn")]
    lines.append(f"vq q 0 {comparator['node_v']:g}")
    for label, cycles in (("t", transfer), ("d", doubling), ("h", level)):
        lines += _renamed(phases.sources(phases.waveforms(cycles, period, duty, gap, controls)), label)

    # the input moves to the common level once the held transfer is over, before T/H1 samples again
    held_ends = phases.starts(transfer, period, duty, gap)
    change = held_ends[2]
    common = levels["vcm"] + COMMON_INPUT * vr
    for name, sign in STEP_CASES.items():
        first = levels["vcm"] + sign * vr
        source = f"pwl(0 {first:g} {change:.6g} {first:g} {change + phases.EDGE:.6g} {common:g})"
        lines += _copy(name, record, source, "t")
    lines += _copy("held", record, f"{levels['vcm']:g}", "t")
    lines += _copy("doubling", record, f"{levels['vcm'] + DOUBLED_INPUT * vr:g}", "d")
    lines += _copy("doubling_held", record, f"{levels['vcm'] + vr:g}", "h")

    # each held phase 2 is measured from the clock edge up to the instant its switches start to open,
    # and its step from the level just before the first switch of the preceding phase 1 opens
    high = duty * period
    doubling_starts = phases.starts(doubling, period, duty, gap)
    starts = {"transfer": held_ends[1] + high, "doubling": doubling_starts[2] + high}
    ends = {"transfer": held_ends[2] - gap, "doubling": doubling_starts[3] - gap}
    before = {"transfer": phases.first_opening(transfer, period, duty, gap, 1) - 0.1e-9,
              "doubling": phases.first_opening(doubling, period, duty, gap, 2) - 0.1e-9}
    read_memory = held_ends[3] - gap - 0.1e-9
    stop = max(ends["doubling"], held_ends[3])
    vectors = " ".join(f"v(vres_{name})" for name in COPIES)
    # Every copy starts idle with its reset closed, so vg and vres sit at vcm. Without this
    # guess the operating point of the extracted blocks failed every stepping method at ss_cold.
    lines += [f".nodeset v(vg_{name})={levels['vcm']:g} v(vres_{name})={levels['vcm']:g}" for name in COPIES]
    lines += [".control", "set num_threads=1",
              f"tran 0.1n {stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {OUTPUT} {vectors} v(xsc_doubling.u2)"]
    lines += [f"echo step_start_{name} = {value:.6g}" for name, value in starts.items()]
    lines += [f"echo step_end_{name} = {value:.6g}" for name, value in ends.items()]
    lines += [f"echo step_before_{name} = {value:.6g}" for name, value in before.items()]
    lines += [f"echo step_sample = {doubling_starts[2] + high - gap - 0.1e-9:.6g}",
              f"echo step_memory_read = {read_memory:.6g}",
              f"echo step_vcm = {levels['vcm']:g}",
              "echo step_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# POST SCRIPT OF THE SIGN-OFF

MARKS = ("step_start_transfer", "step_start_doubling", "step_end_transfer", "step_end_doubling",
         "step_before_transfer", "step_before_doubling", "step_sample", "step_memory_read", "step_vcm")


def residue_at(time, value, instant, vcm, name):
    """vres at an instant inside the waveform, refused when it sits at vcm."""
    time, value = _checked(time, value, name)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{name}: the read at {instant * 1e9:.1f} ns lies outside the waveform")
    result = float(np.interp(instant, time, value))
    if abs(result - vcm) < 1e-3:
        raise MeasureError(f"{name}: no residue to read at {instant * 1e9:.1f} ns")
    return result


def figures(columns, marks):
    """Settling time of every case, the slowest, the hold error, the droop of the held run
    and the reset memory.

    marks holds the times and vcm that the deck printed: the starts and ends of the two held
    phase 2 and the instants before them where each step's initial level is read, the instant
    where C2 samples vres at the end of the doubling cycle's phase 1 and the instant where
    V(1) of the second conversion is read. The reset memory is V(1) after the transfer of
    plus full scale minus V(1) after the transfer of minus full scale.
    """
    time = columns["time"]
    keys = ("transfer", "doubling")
    if not all(marks[f"step_before_{key}"] <= marks[f"step_start_{key}"] < marks[f"step_end_{key}"] <= time[-1]
               for key in keys):
        raise MeasureError("a held phase ends before it starts or after the waveform")
    window = {key: time <= marks[f"step_end_{key}"] for key in keys}
    cases = {name: ("transfer", "held") for name in STEP_CASES}
    cases["doubling"] = ("doubling", "doubling_held")
    results, unsettled = {}, {}
    for name, (key, reference) in cases.items():
        chosen = window[key]
        try:
            results[name], _ = settling_time(time[chosen], columns[f"v(vres_{name})"][chosen], time[chosen],
                                             columns[f"v(vres_{reference})"][chosen], marks[f"step_start_{key}"],
                                             marks[f"step_before_{key}"], name)
        except Unsettled as error:
            results[name], unsettled[name] = error.bound, str(error)
    case, slowest_time = slowest(results)

    vres = float(np.interp(marks["step_sample"], time, columns["v(vres_doubling)"]))
    plate = float(np.interp(marks["step_sample"], time, columns["v(xsc_doubling.u2)"]))
    if abs(vres - marks["step_vcm"]) < 1e-3:
        raise MeasureError("the doubling case has no residue to sample")
    transfer = window["transfer"]
    droop = drift(time[transfer], columns["v(vres_held)"][transfer], marks["step_start_transfer"])
    memory = {name: residue_at(time, columns[f"v(vres_{name})"], marks["step_memory_read"], marks["step_vcm"],
                               f"second conversion after the {name} transfer")
              for name in STEP_CASES}
    return {"settle_ns": slowest_time * 1e9, "slowest_case": case, "unsettled": unsettled,
            **{f"settle_{name}_ns": value * 1e9 for name, value in results.items()},
            "hold_error_pct": 100 * (vres - plate) / (vres - marks["step_vcm"]),
            "droop_mv": droop * 1e3,
            "reset_memory_mv": (memory["positive"] - memory["negative"]) * 1e3}


VECTORS = ("time", *(f"v(vres_{name})" for name in COPIES), "v(xsc_doubling.u2)")


def read(folder, log="run.log"):
    """The waveforms that the deck wrote and the marks that it printed into the simulator's log."""
    try:
        return sim.read_run(folder, OUTPUT, VECTORS, MARKS, NAME, log)
    except sim.SimError as error:
        raise MeasureError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns, marks = read(folder)
        result = figures(columns, marks)
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for text in result["unsettled"].values():
        print(f"step: {text}; its figure is the hold, a lower bound", file=sys.stderr)
    for name, value in result.items():
        if name not in ("slowest_case", "unsettled"):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
