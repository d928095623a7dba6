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
HOLD = 20e-9               # one hold phase first, so that Cb is charged before the first sample
SETTLE = 20e-9             # the track phase settles before the small step, 20 time constants at ss_cold
AFTER = 25e-9              # and the step is watched this long, 18 time constants at 100 MHz
STEP = 5e-3                # the small step at the input
STEP_EDGE = 10e-12         # its rise, short against the fastest time constant (0.2 ns at ff)
TIME_STEP = 0.1e-9         # largest time step; the simulator takes smaller ones through the step
FIT = (0.1, 0.002)         # the share of the step over which the error is fitted, past the jump of the driven plate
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
    is open, and vg and vres sit at vcm. With internal, Cb's plates are written too (schematic only).
    """
    sc = record["blocks"]["sc_core"]
    switch = record["blocks"]["bootstrap_switch"]
    vcm = record["levels"]["vcm"]
    times = marks()
    lines = ["* track bandwidth of T/H1 into C1 at nine input levels",
             ".option rshunt=1e11",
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
    vectors = [f"v(u1_{index})" for index in range(LEVELS)]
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
PUMP_CYCLES = 6            # clock cycles of track and hold; the mean is taken over the last four


def pump_deck(record):
    """T/H1 clocked at the specification's rate at vcm, its own supply, to read the pump's mean current."""
    sc = record["blocks"]["sc_core"]
    switch = record["blocks"]["bootstrap_switch"]
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    vcm = record["levels"]["vcm"]
    high, low = [], []
    for cycle in range(PUMP_CYCLES):
        start = cycle * period + gap
        stop = cycle * period + duty * period - gap
        high += [(start, 0), (start + phases.EDGE, 1), (stop, 1), (stop + phases.EDGE, 0)]
    true = " ".join(f"{time:.6g} {'{vdd}' if value else 0}" for time, value in [(0, 0)] + high)
    inverse = " ".join(f"{time:.6g} {0 if value else '{vdd}'}" for time, value in [(0, 0)] + high)
    nodes = _sample_nodes(sc, "u1")
    lines = ["* mean supply current of the T/H1 pump clocked at the specification's rate",
             ".option rshunt=1e11",
             "vsup vdd 0 {vdd}",
             "vpump pvdd 0 {vdd}",
             f"vcmsrc vcm 0 {vcm:g}",
             f"vin vin 0 {vcm:g}",
             f"vtrk trk 0 pwl({true})",
             f"vtrk_b trk_b 0 pwl({inverse})",
             instance("xbs", "bootstrap_switch", switch,
                      {"vin": "vin", "out": "u1", "trk": "trk", "trk_b": "trk_b", "vdd": "pvdd", "vss": "0"}),
             instance("xsc", "sc_core", sc, nodes),
             f".nodeset v(u1)={vcm:g}",
             ".control", "set num_threads=1",
             f"tran 50p {PUMP_CYCLES * period:.6g} 0 0.2n",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {PUMP_OUTPUT} i(vpump)",
             f"echo pump_from = {(PUMP_CYCLES - 4) * period:.6g}",
             f"echo pump_to = {PUMP_CYCLES * period:.6g}",
             "echo pump_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_current(folder, log="run.log"):
    """Mean current drawn from the pump's supply over the last four cycles, in A."""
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
    """Bandwidth 1/(2 pi tau) at every level and the lowest."""
    time = columns["time"]
    result = {}
    for index in range(LEVELS):
        tau = time_constant(time, columns[f"v(u1_{index})"], values["track_step"], f"level {index}")
        result[f"bandwidth_{index}_mhz"] = 1 / (2 * math.pi * tau) / 1e6
    lowest = min(result, key=result.get)
    return {"bandwidth_mhz": result[lowest], "lowest_level_v": values[f"track_level_{lowest.split('_')[1]}"],
            **result}


MARKS = ("track_start", "track_step", "track_stop", *(f"track_level_{index}" for index in range(LEVELS)))


def read(folder, log="run.log"):
    vectors = ["time", *(f"v(u1_{index})" for index in range(LEVELS))]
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
