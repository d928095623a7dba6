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
SLOPE_LIMIT = 0.05e-3      # the two tails' slopes may differ by 0.05 mV in the held time
SETTLED = 50e-9            # the held run's own transient is over this long after the phase starts


class MeasureError(ValueError):
    pass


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


def settling_time(time, value, reference_time, reference, start, name="step"):
    """Time from start after which the step stays within FRACTION of itself around its final value.

    The held run without a step (reference) gives the drift of leakage, which is taken out
    of the step's waveform before its final value, the mean of the last 20 ns, is read.
    The run fails if the two tails' slopes differ by more than SLOPE_LIMIT over the held
    time, because a tail that still settles must not pass as drift.
    """
    time, value = _checked(time, value, name)
    reference_time, reference = _checked(reference_time, reference, f"{name} reference")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{name}: the start of the phase lies outside the waveform")
    if reference_time[0] > time[0] or reference_time[-1] < time[-1]:
        raise MeasureError(f"{name}: the held run without a step does not span the step's run")
    drift = np.interp(time, reference_time, reference)
    held = time[-1] - start
    difference = (_tail_slope(time, value) - _tail_slope(reference_time, reference)) * held
    if abs(difference) > SLOPE_LIMIT:
        raise MeasureError(f"{name}: the tail's slope differs from the held run's by {difference * 1e3:.3f} mV "
                           f"over {held * 1e9:.0f} ns, so it is still settling")
    before = int(np.searchsorted(time, start, side="right")) - 1
    corrected = value - (drift - drift[before])
    final = float(np.mean(corrected[time >= time[-1] - TAIL]))
    initial = float(corrected[before])
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError(f"{name}: no step at the start of the phase")
    band = FRACTION * abs(step)
    outside = np.nonzero((time >= start) & (np.abs(corrected - final) > band))[0]
    if outside.size == 0:
        return 0.0, step
    last = int(outside[-1])
    if last + 1 >= time.size or time[last + 1] >= time[-1] - TAIL:
        raise MeasureError(f"{name}: the step does not settle within {band * 1e3:.3f} mV before its tail")
    # the crossing into the band between the last point outside and the next one
    error = np.abs(corrected - final) - band
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start), step


def drift(time, value, start):
    """Change of the held run over the held phase, from its tail after it has settled.

    The held run starts phase 2 with a small transient of its own (the injection of the
    reset and the transfer), so the line through its value at SETTLED after the start and
    at the end is extended over the whole held phase.
    """
    time, value = _checked(time, value, "held run")
    begin = start + SETTLED
    if not time[0] <= start < begin < time[-1]:
        raise MeasureError("held run: the held phase is shorter than its settling time")
    early = float(np.interp(begin, time, value))
    return (value[-1] - early) * (time[-1] - start) / (time[-1] - begin)


def slowest(results):
    """The slowest case of a set of {case: settling time}."""
    if not results:
        raise MeasureError("no case to judge")
    case = max(results, key=lambda name: results[name])
    return case, results[case]


# DECK

HELD = 200e-9
STEP_CASES = {"positive": 1.0, "negative": -1.0}    # input transfers at vcm plus or minus vr
DOUBLED_INPUT = 0.5                                  # of vr: V(1) before the doubling with D = 0
MEMORY_CASES = {"memory_positive": 1.0, "memory_negative": -1.0}   # first conversion at vcm plus or minus vr
COMMON_INPUT = 0.5                                   # of vr: the second conversion's input in both copies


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
    """Full-scale input transfers of both signs, a doubling with D = 0, their held references
    and two conversions in a row for the reset memory.

    The transfers are judged against a run at vcm with no step; the doubling, which ends at
    vr, against a run that stays at vr, so that the leakage of both tails is the same.
    Every transfer under test is held for HELD in phase 2.

    The reset-memory copies run a first conversion at plus or minus full scale, one sample
    and one doubling, and then a second conversion at vcm + vr/2 in the next cycle. Their
    V(1) is read at the end of that cycle's phase 2, which is not held. Each case has its
    own copy of ota and sc_core, so that one transient gives every case at a corner.
    """
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    levels = record["levels"]
    vr = levels["vrefp"] - levels["vcm"]
    sc = record["blocks"]["sc_core"]
    controls = phases.controls_of(sc)
    comparator = record["blocks"]["ota"]["load"]["comparator"]

    transfer = [phases.Cycle(), phases.Cycle(sample=True, reset=True)]
    doubling = transfer + [phases.Cycle(double=True)]
    # the doubling's reference stays at the doubling's final level: V(1) = vr and D = +1 give V' = V
    level = transfer + [phases.Cycle(double=True, decision=1)]
    # The first conversion doubles with the decision that a full-scale input gets, as the
    # converter would, so that the last residue before the reset is vcm plus or minus vr.
    second = phases.Cycle(sample=True, reset=True)
    memory = {name: transfer + [phases.Cycle(double=True, decision=int(sign)), second]
              for name, sign in MEMORY_CASES.items()}
    lines = ["* settling of the integrator and reset memory: transfers of both signs, a doubling with D = 0 "
             "and two conversions in a row",
             ".option rshunt=1e11",
             "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn")]
    lines.append(f"vq q 0 {comparator['node_v']:g}")
    for label, cycles in (("t", transfer), ("d", doubling), ("h", level)):
        lines += _renamed(phases.sources(phases.waveforms(cycles, period, duty, gap, controls, HELD)), label)
    for name, cycles in memory.items():
        lines += _renamed(phases.sources(phases.waveforms(cycles, period, duty, gap, controls)), name)
    for name, sign in STEP_CASES.items():
        lines += _copy(name, record, f"{levels['vcm'] + sign * vr:g}", "t")
    lines += _copy("held", record, f"{levels['vcm']:g}", "t")
    lines += _copy("doubling", record, f"{levels['vcm'] + DOUBLED_INPUT * vr:g}", "d")
    lines += _copy("doubling_held", record, f"{levels['vcm'] + vr:g}", "h")

    # the input moves to the common level at the start of the doubling cycle, while T/H1
    # holds and a whole period before the second conversion samples
    change = 2 * period
    common = levels["vcm"] + COMMON_INPUT * vr
    for name, sign in MEMORY_CASES.items():
        first = levels["vcm"] + sign * vr
        source = f"pwl(0 {first:g} {change:.6g} {first:g} {change + phases.EDGE:.6g} {common:g})"
        lines += _copy(name, record, source, name)

    read_memory = 4 * period - gap - 0.1e-9
    # each held phase 2 is measured up to the instant where its switches start to open
    ends = {"transfer": period + duty * period + gap + HELD, "doubling": 2 * period + duty * period + gap + HELD}
    stop = max(ends["doubling"], 4 * period)
    copies = (*STEP_CASES, "held", "doubling", "doubling_held", *MEMORY_CASES)
    vectors = " ".join(f"v(vres_{name})" for name in copies)
    # Every copy starts idle with its reset closed, so vg and vres sit at vcm. Without this
    # guess the operating point of the extracted blocks failed every stepping method at ss_cold.
    lines += [f".nodeset v(vg_{name})={levels['vcm']:g} v(vres_{name})={levels['vcm']:g}" for name in copies]
    lines += [".control", "set num_threads=1",
              f"tran 0.1n {stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {OUTPUT} {vectors} v(xsc_doubling.u2)",
              f"echo step_start_transfer = {period + duty * period:.6g}",
              f"echo step_start_doubling = {2 * period + duty * period:.6g}",
              f"echo step_end_transfer = {ends['transfer']:.6g}",
              f"echo step_end_doubling = {ends['doubling']:.6g}",
              f"echo step_sample = {2 * period + duty * period - gap - 0.1e-9:.6g}",
              f"echo step_memory_read = {read_memory:.6g}",
              f"echo step_vcm = {levels['vcm']:g}",
              "echo step_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# POST SCRIPT OF THE SIGN-OFF

MARKS = ("step_start_transfer", "step_start_doubling", "step_end_transfer", "step_end_doubling", "step_sample",
         "step_memory_read", "step_vcm")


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

    marks holds the times and vcm that the deck printed: the starts of the two held phase 2,
    the instant where C2 samples vres at the end of the doubling cycle's phase 1 and the
    instant where V(1) of the second conversion is read. The reset memory is V(1) after a
    conversion at plus full scale minus V(1) after one at minus full scale.
    """
    time = columns["time"]
    starts = {"t": marks["step_start_transfer"], "d": marks["step_start_doubling"]}
    ends = {"t": marks["step_end_transfer"], "d": marks["step_end_doubling"]}
    if not all(starts[key] < ends[key] <= time[-1] for key in starts):
        raise MeasureError("a held phase ends before it starts or after the waveform")
    transfer, doubling = time <= ends["t"], time <= ends["d"]
    results = {}
    for name in STEP_CASES:
        results[name], _ = settling_time(time[transfer], columns[f"v(vres_{name})"][transfer], time[transfer],
                                         columns["v(vres_held)"][transfer], starts["t"], name)
    results["doubling"], _ = settling_time(time[doubling], columns["v(vres_doubling)"][doubling], time[doubling],
                                           columns["v(vres_doubling_held)"][doubling], starts["d"], "doubling")
    case, slowest_time = slowest(results)

    vres = float(np.interp(marks["step_sample"], time, columns["v(vres_doubling)"]))
    plate = float(np.interp(marks["step_sample"], time, columns["v(xsc_doubling.u2)"]))
    if abs(vres - marks["step_vcm"]) < 1e-3:
        raise MeasureError("the doubling case has no residue to sample")
    droop = drift(time[transfer], columns["v(vres_held)"][transfer], starts["t"])
    memory = {name: residue_at(time, columns[f"v(vres_{name})"], marks["step_memory_read"], marks["step_vcm"], name)
              for name in MEMORY_CASES}
    return {"settle_ns": slowest_time * 1e9, "slowest_case": case,
            **{f"settle_{name}_ns": value * 1e9 for name, value in results.items()},
            "hold_error_pct": 100 * (vres - plate) / (vres - marks["step_vcm"]),
            "droop_mv": droop * 1e3,
            "reset_memory_mv": (memory["memory_positive"] - memory["memory_negative"]) * 1e3}


VECTORS = ("time", *(f"v(vres_{name})" for name in (*STEP_CASES, "held", "doubling", "doubling_held",
                                                   *MEMORY_CASES)),
           "v(xsc_doubling.u2)")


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
    for name, value in result.items():
        if name != "slowest_case":
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
