import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import sim
from ..netlist import instance
from . import phases

NAME = "track"
OUTPUT = "track_v.txt"
LEVELS = 9                 # input levels across the full-scale range
TOP = "t1"                 # C1's top plate inside sc_core
HOLD = 20e-9               # one hold phase first, so that Cb is charged before the first sample
SETTLE = 20e-9             # the track phase settles before the small step, 12.6 time constants at 100 MHz
AFTER = 25e-9              # and the step is watched this long, 15.7 time constants at 100 MHz
STEP = 5e-3                # the small step at the input
STEP_EDGE = 10e-12         # its rise, short against the fastest time constant (0.2 ns at ff)
TIME_STEP = 0.1e-9         # largest time step; the simulator takes smaller ones through the step
# Share of the step over which the error across C1 is fitted. The plates' junctions add a faster
# pole; by 10 % of the step a pole of a third of the slow time constant or faster has died out.
FIT = (0.1, 0.002)
BEFORE = 5e-9              # the level before the step is the mean of this long
TAIL = 2e-9                # the final value is the mean of the last 2 ns
STRAIGHT = 0.1             # largest deviation of ln(error) from the fitted line
SETTLED = 0.01             # share of the step that the tail may still move


class MeasureError(ValueError):
    pass


def levels(record):
    values = record["levels"]
    return list(np.linspace(values["vrefn"], values["vrefp"], LEVELS))


def marks():
    start = HOLD
    step = start + SETTLE
    return {"track_start": start, "track_step": step, "track_stop": step + AFTER}


# DECK

def plates(index):
    """Vectors of C1's driven plate and top plate at one level."""
    return f"v(u1_{index})", f"v(xsc_{index}.{TOP})"


def _sample_nodes(sc, plate):
    """sc_core with vg and vres at vcm, C1's top plate switched with the track phase and every other switch open."""
    nodes = {"vg": "vcm", "vres": "vcm", "u1": plate, "vss": "0"}
    for control in phases.controls_of(sc):
        nodes[control], nodes[control + "_b"] = ("trk", "trk_b") if control == "s1c" else ("0", "vdd")
    return nodes


def deck(record, internal=False):
    """T/H1 into C1 at nine input levels: one hold phase, then a long track phase with a small step.

    Each level has its own bootstrap_switch and sc_core. C1's top plate goes to vcm through its
    own switch, driven by the track phase as the logic drives it; every other switch of sc_core
    is open, and vg and vres sit at vcm. Both plates of C1 are written. With internal, Cb's
    plates and the boosted gate are written too (schematic only).
    """
    sc = record["blocks"]["sc_core"]
    switch = record["blocks"]["bootstrap_switch"]
    vcm = record["levels"]["vcm"]
    times = marks()
    lines = ["* track bandwidth of T/H1 into C1 at nine input levels",
             ".option rshunt=1e11",
             ".options klu",
             "vsup vdd 0 {vdd}",
             f"vcmsrc vcm 0 {vcm:g}",
             f"vtrk trk 0 pwl(0 0 {times['track_start']:.6g} 0 {times['track_start'] + phases.EDGE:.6g} {{vdd}})",
             f"vtrk_b trk_b 0 pwl(0 {{vdd}} {times['track_start']:.6g} {{vdd}} "
             f"{times['track_start'] + phases.EDGE:.6g} 0)"]
    for index, level in enumerate(levels(record)):
        nodes = _sample_nodes(sc, f"u1_{index}")
        step = times["track_step"]
        lines += [f"* LEVEL {index}",
                  f"vin_{index} vin_{index} 0 pwl(0 {level:g} {step:.6g} {level:g} {step + STEP_EDGE:.6g} "
                  f"{level + STEP:g})",
                  instance(f"xbs_{index}", "bootstrap_switch", switch,
                           {"vin": f"vin_{index}", "out": f"u1_{index}", "trk": "trk", "trk_b": "trk_b", "vss": "0"}),
                  instance(f"xsc_{index}", "sc_core", sc, nodes),
                  f".nodeset v(u1_{index})={level:g}"]
    vectors = [name for index in range(LEVELS) for name in plates(index)]
    if internal:
        vectors += [f"v(xbs_{index}.{node})" for index in range(LEVELS) for node in ("cbp", "cbn", "g")]
    lines += [".control", "set num_threads=1",
              f"tran {TIME_STEP:g} {times['track_stop']:.6g} 0 {TIME_STEP:g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {OUTPUT} {' '.join(vectors)}"]
    lines += [f"echo {name} = {value:.6g}" for name, value in times.items()]
    lines += [f"echo track_level_{index} = {level:.6g}" for index, level in enumerate(levels(record))]
    lines += ["echo track_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PUMP CURRENT

PUMP_OUTPUT = "pump_i.txt"
PUMP_CYCLES = 6            # sampling cycles after the idle one
PUMP_AVERAGED = 4          # the mean is taken over the last four
# The pump takes about 37 fC a cycle, against ngspice's default chgtol of 10 fC. With the default
# tolerances its mean current at tt moved between 0.335 and 0.375 uA with the time step; with these
# it stays within 0.1 %.
PUMP_RELTOL = 1e-4
PUMP_CHGTOL = 1e-16


def pump_deck(record):
    """T/H1 clocked at the specification's rate at vcm, its own supply, to read the pump's mean current.

    The track phase is the top-plate switch's phase 1 of a sampling cycle, after one idle cycle.
    """
    sc = record["blocks"]["sc_core"]
    switch = record["blocks"]["bootstrap_switch"]
    timing = record["timing"]
    period = timing["period_s"]
    vcm = record["levels"]["vcm"]
    cycles = [phases.Cycle()] + [phases.Cycle(sample=True)] * PUMP_CYCLES
    points = phases.waveforms(cycles, period, timing["duty"], timing["gap_s"], phases.controls_of(sc))
    stop = len(cycles) * period
    nodes = _sample_nodes(sc, "u1")
    lines = ["* mean supply current of the T/H1 pump clocked at the specification's rate",
             ".option rshunt=1e11",
             f".options klu reltol={PUMP_RELTOL:g} chgtol={PUMP_CHGTOL:g}",
             "vsup vdd 0 {vdd}",
             "vpump pvdd 0 {vdd}",
             f"vcmsrc vcm 0 {vcm:g}",
             f"vin vin 0 {vcm:g}",
             *phases.sources({"trk": points["s1c"]}),
             instance("xbs", "bootstrap_switch", switch,
                      {"vin": "vin", "out": "u1", "trk": "trk", "trk_b": "trk_b", "vdd": "pvdd", "vss": "0"}),
             instance("xsc", "sc_core", sc, nodes),
             f".nodeset v(u1)={vcm:g}",
             ".control", "set num_threads=1",
             f"tran 50p {stop:.6g} 0 0.2n",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {PUMP_OUTPUT} i(vpump)",
             f"echo pump_from = {stop - PUMP_AVERAGED * period:.6g}",
             f"echo pump_to = {stop:.6g}",
             "echo pump_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_current(folder, log="run.log"):
    """Mean current drawn from the pump's supply over the last PUMP_AVERAGED cycles, in A."""
    try:
        columns, values = sim.read_run(folder, PUMP_OUTPUT, ["time", "i(vpump)"], ("pump_from", "pump_to"), NAME, log)
    except sim.SimError as error:
        raise MeasureError(str(error)) from None
    time, current = columns["time"], -columns["i(vpump)"]
    chosen = (time >= values["pump_from"]) & (time <= values["pump_to"])
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"{folder}: fewer than ten points in the pump's window")
    return float(np.trapezoid(current[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


# MEASUREMENT

def time_constant(time, value, start, name="track"):
    """Time constant of the settling after a step at start, fitted over the error's FIT range."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError(f"{name}: time and value need equal lengths of ten or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time must rise")
    if not time[0] + BEFORE <= start < time[-1] - TAIL:
        raise MeasureError(f"{name}: the step at {start:g} s lies outside the waveform")
    before = value[(time >= start - BEFORE) & (time < start)]
    tail = value[time >= time[-1] - TAIL]
    if before.size < 3 or tail.size < 3:
        raise MeasureError(f"{name}: fewer than three points before the step or in the tail")
    initial, final = float(np.mean(before)), float(np.mean(tail))
    step = final - initial
    if abs(step) < STEP / 4:
        raise MeasureError(f"{name}: no step at {start:g} s ({step * 1e3:.3f} mV)")
    if abs(tail[-1] - tail[0]) > SETTLED * abs(step):
        raise MeasureError(f"{name}: the waveform still moves in its last {TAIL * 1e9:.0f} ns")

    error = (final - value) / step
    chosen = (time > start) & (error <= FIT[0]) & (error >= FIT[1])
    if np.count_nonzero(chosen) < 5:
        raise MeasureError(f"{name}: fewer than five points between {FIT[1]:g} and {FIT[0]:g} of the step")
    slope, intercept = np.polyfit(time[chosen], np.log(error[chosen]), 1)
    if slope >= 0:
        raise MeasureError(f"{name}: the error does not decay")
    deviation = np.max(np.abs(np.log(error[chosen]) - (slope * time[chosen] + intercept)))
    if deviation > STRAIGHT:
        raise MeasureError(f"{name}: the decay is not one exponential (ln error off the line by {deviation:.2f})")
    return -1 / slope


def figures(columns, values):
    """Bandwidth 1/(2 pi tau) of the voltage across C1 at every level, and the lowest."""
    missing = [name for name in ("time", *(name for index in range(LEVELS) for name in plates(index)))
               if name not in columns]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)}")
    time = np.asarray(columns["time"], dtype=float)
    result = {}
    for index in range(LEVELS):
        driven, top = plates(index)
        driven, top = np.asarray(columns[driven], dtype=float), np.asarray(columns[top], dtype=float)
        if driven.shape != time.shape or top.shape != time.shape:
            raise MeasureError(f"level {index}: the plates' vectors and time differ in length")
        across = driven - top
        tau = time_constant(time, across, values["track_step"], f"level {index}")
        result[f"bandwidth_{index}_mhz"] = 1 / (2 * math.pi * tau) / 1e6
    lowest = min(result, key=result.get)
    return {"bandwidth_mhz": result[lowest], "lowest_level_v": values[f"track_level_{lowest.split('_')[1]}"],
            **result}


MARKS = ("track_start", "track_step", "track_stop", *(f"track_level_{index}" for index in range(LEVELS)))


def read(folder, log="run.log"):
    vectors = ["time", *(name for index in range(LEVELS) for name in plates(index))]
    try:
        return sim.read_run(folder, OUTPUT, vectors, MARKS, NAME, log)
    except sim.SimError as error:
        raise MeasureError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns, values = read(folder)
        result = figures(columns, values)
    except MeasureError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
