import os
import sys
from pathlib import Path

import numpy as np

from .. import kit, sim
from ..netlist import instance, um
from . import phases

NAME = "inject"
DECISIONS = 6
NAMES = tuple(f"residue_{k + 1}" for k in range(DECISIONS))
REFERENCE = "inject_vr"    # the residue reference, printed by the deck
INPUT = 5e-3               # above vcm, so that the residues grow and the doubling gain shows


class MeasureError(ValueError):
    pass


def cycles():
    """A doubler conversion with D = 0 throughout, after one idle cycle."""
    return [phases.Cycle()] + [phases.Cycle(sample=True, reset=True)] + [phases.Cycle(double=True)] * (DECISIONS - 1)


def sample_times(spec_period, count=DECISIONS, first=1):
    """End of phase 2 of each conversion cycle, where the comparators would sample."""
    return [(first + index + 1) * spec_period - 2e-9 for index in range(count)]


def deck(record):
    """The integrator converting vcm + INPUT with D = 0: each residue shows the doubling's gain and shift."""
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    sc = record["blocks"]["sc_core"]
    ota = record["blocks"]["ota"]
    levels = record["levels"]
    controls = phases.controls_of(sc)
    points = phases.waveforms(cycles(), period, duty, gap, controls)
    stop = len(cycles()) * period
    nodes = {"vg": "vg", "vres": "vres", "u1": "u1", "vss": "0"}
    amplifier = {"inp": "vcm", "inn": "vg", "out": "vres", "vss": "0"}
    lines = ["* residues of a conversion with D = 0: the doubling's gain and its shift from injection and offset",
             ".option klu",
             "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn")]
    lines += [instance("xota", "ota", ota, amplifier),
              f"ib vdd ibias {ota['bias']['ibias']:g}",
              instance("xsc", "sc_core", sc, nodes)]
    # T/H1 stands in as a transmission gate from vin to C1's driven plate, closed with s1c
    width = sc["switches"]["input"]["w"]
    size = f"w={um(width)} l={um(kit.LMIN)} ng={kit.fingers(width, finger=kit.SWITCH_FINGER)}"
    lines += [f"vvin vin 0 {levels['vcm'] + INPUT:g}",
              f"xthn u1 s1c vin 0 {kit.NMOS} {size}", f"xthp u1 s1c_b vin vdd {kit.PMOS} {size}"]
    load = ota["load"]
    comparator = load["comparator"]
    csize = f"w={um(comparator['w'])} l={um(comparator['l'])} ng=1"
    lines += [f"xq1 q vres q 0 {kit.NMOS} {csize}", f"xq2 q vres q 0 {kit.NMOS} {csize}",
              f"vq q 0 {comparator['node_v']:g}", f"cwire vres 0 {load['wiring']:g}"]
    lines += phases.sources(points)
    times = sample_times(period)
    lines += [".control", "set num_threads=1",
              f"tran 0.1n {stop:.6g}",
              *[f"meas tran v{k + 1} find v(vres) at={time:.6g}" for k, time in enumerate(times)],
              *[f"let r{k + 1} = v{k + 1} - {levels['vcm']:g}" for k in range(len(times))],
              *[f"echo residue_{k + 1} = $&r{k + 1}" for k in range(len(times))],
              f"echo {REFERENCE} = {levels['vrefp'] - levels['vcm']:g}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shift(residues, limit):
    """Shift and gain of the doubling from the residues of a conversion with D = 0.

    Each doubling gives V' = g V + s, where s holds the OTA's offset and the charge injected
    onto the virtual ground, and g is 2 less the gain error. Pairs whose new residue lies
    beyond limit (the residue reference) are left out, because there the OTA leaves its
    linear range; the first transfer is not a doubling and only gives V(1).
    Returns s, g and the largest deviation of a pair from the fitted line.
    """
    residues = np.asarray(residues, dtype=float)
    if residues.ndim != 1 or not np.all(np.isfinite(residues)):
        raise MeasureError("the residues must be a row of finite numbers")
    before, after = residues[:-1], residues[1:]
    keep = np.abs(after) <= limit
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two doublings stay within {limit * 1e3:g} mV, so no shift can be fitted")
    gain, offset = np.polyfit(before[keep], after[keep], 1)
    deviation = float(np.max(np.abs(after[keep] - (gain * before[keep] + offset))))
    return float(offset), float(gain), deviation


def read(path):
    """The residues that the deck printed into the simulator's log, and its residue reference."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        values = sim.parse_values(path.read_text(errors="replace").splitlines(), (*NAMES, REFERENCE), NAME, path)
    except sim.SimError as error:
        raise MeasureError(str(error)) from None
    if values[REFERENCE] <= 0:
        raise MeasureError(f"{path}: {REFERENCE} is {values[REFERENCE]:g}, not a residue reference in V")
    return [values[name] for name in NAMES], values[REFERENCE]


def gain_error(gain):
    """Error of the doubling gain against 2, in % of 2."""
    return 100 * abs(gain - 2) / 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        residues, limit = read(folder / "run.log")
        offset, gain, deviation = shift(residues, limit)
    except MeasureError as error:
        print(f"inject: {error}", file=sys.stderr)
        return 1
    print(f"injection_shift_mv = {offset * 1e3:.4f}")
    print(f"injection_shift_abs_mv = {abs(offset) * 1e3:.4f}")
    print(f"doubling_gain = {gain:.5f}")
    print(f"doubling_gain_error_pct = {gain_error(gain):.4f}")
    print(f"fit_deviation_mv = {deviation * 1e3:.4f}")
    print(f"first_residue_mv = {residues[0] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
