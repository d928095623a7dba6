import os
import sys
from pathlib import Path

import numpy as np

from .. import kit, sim
from ..netlist import um
from . import phases

NAME = "inject"
DECISIONS = 6
NAMES = tuple(f"residue_{k + 1}" for k in range(DECISIONS))


class MeasureError(ValueError):
    pass


def cycles():
    """A doubler conversion of vcm with D = 0 throughout, after one idle cycle."""
    return [phases.Cycle()] + [phases.Cycle(sample=True, reset=True)] + [phases.Cycle(double=True)] * (DECISIONS - 1)


def sample_times(spec_period, count=DECISIONS, first=1):
    """End of phase 2 of each conversion cycle, where the comparators would sample."""
    return [(first + index + 1) * spec_period - 2e-9 for index in range(count)]


def deck(record):
    """The integrator converting vcm: the residue after each transfer shows what injection and offset add."""
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    sc = record["blocks"]["sc_core"]
    ota = record["blocks"]["ota"]
    levels = record["levels"]
    controls = [port for port in sc["ports"] if port + "_b" in sc["ports"]]
    points = phases.waveforms(cycles(), period, duty, gap, controls)
    stop = len(cycles()) * period
    nodes = {"vg": "vg", "vres": "vres", "u1": "u1", "vss": "0"}
    lines = ["* residue of a conversion of vcm, from charge injection and offset",
             "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn")]
    lines += ["xota vcm vg vres ibias vdd 0 ota",
              f"ib vdd ibias {ota['bias']['ibias']:g}",
              f"xsc {' '.join(nodes.get(port, port) for port in sc['ports'])} sc_core"]
    # T/H1 stands in as a transmission gate from vcm to C1's driven plate, closed with s1c
    width = sc["switches"]["input"]["w"]
    size = f"w={um(width)} l={um(kit.LMIN)} ng={kit.fingers(width, finger=kit.SWITCH_FINGER)}"
    lines += [f"xthn u1 s1c vcm 0 {kit.NMOS} {size}", f"xthp u1 s1c_b vcm vdd {kit.PMOS} {size}"]
    load = ota["load"]
    comparator = load["comparator"]
    csize = f"w={um(comparator['w'])} l={um(comparator['l'])} ng=1"
    lines += [f"xq1 q vres q 0 {kit.NMOS} {csize}", f"xq2 q vres q 0 {kit.NMOS} {csize}",
              f"vq q 0 {comparator['node_v']:g}", f"cwire vres 0 {load['wiring']:g}"]
    lines += phases.sources(points)
    times = sample_times(period)
    lines += [".control", "set num_threads=1",
              f"tran 20p {stop:.6g}",
              *[f"meas tran v{k + 1} find v(vres) at={time:.6g}" for k, time in enumerate(times)],
              *[f"let r{k + 1} = v{k + 1} - {levels['vcm']:g}" for k in range(len(times))],
              *[f"echo residue_{k + 1} = $&r{k + 1}" for k in range(len(times))],
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shift(residues):
    """Mean threshold shift from the residues of a conversion of vcm with D = 0.

    Each doubling gives V' = 2 V + shift, where shift holds the OTA's offset and the
    charge injected onto the virtual ground; the first transfer is left out because it
    also carries T/H1's own injection.
    """
    residues = np.asarray(residues, dtype=float)
    if residues.ndim != 1 or residues.size < 3 or not np.all(np.isfinite(residues)):
        raise MeasureError("three or more finite residues are needed")
    steps = residues[1:] - 2 * residues[:-1]
    return float(np.mean(steps)), float(np.max(steps) - np.min(steps))


def read(path):
    """The residues that the deck printed into the simulator's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        values = sim.parse_values(path.read_text(errors="replace").splitlines(), NAMES, NAME, path)
    except sim.SimError as error:
        raise MeasureError(str(error)) from None
    return [values[name] for name in NAMES]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        residues = read(folder / "run.log")
        mean, spread = shift(residues)
    except MeasureError as error:
        print(f"inject: {error}", file=sys.stderr)
        return 1
    print(f"injection_shift_mv = {mean * 1e3:.4f}")
    print(f"injection_spread_mv = {spread * 1e3:.4f}")
    print(f"first_residue_mv = {residues[0] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
