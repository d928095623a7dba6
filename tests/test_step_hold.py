import json
from pathlib import Path

import numpy as np
import pytest

from unacyc import sim
from unacyc import spec as specification
from unacyc.benches import phases, step

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
NETLISTS = [BUILD / "netlist" / "ota.spice", BUILD / "netlist" / "sc_core.spice"]
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"
CORNER = "ss_hot"
LONG = 1e-6          # the long hold
FITTED = 500e-9      # the final value is a line through the last half of it
AGREE = 0.5e-9


def long_hold_deck(record):
    """Both full-scale transfers held for 1 us, with no held run beside them."""
    timing = record["timing"]
    period, duty, gap = timing["period_s"], timing["duty"], timing["gap_s"]
    levels = record["levels"]
    vr = levels["vrefp"] - levels["vcm"]
    controls = phases.controls_of(record["blocks"]["sc_core"])
    cycles = [phases.Cycle(), phases.Cycle(sample=True, reset=True, held=LONG)]
    ends = phases.starts(cycles, period, duty, gap)
    lines = ["* full-scale transfers held for 1 us", ".options klu", ".option rshunt=1e11", "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn")]
    lines.append(f"vq q 0 {record['blocks']['ota']['load']['comparator']['node_v']:g}")
    lines += step._renamed(phases.sources(phases.waveforms(cycles, period, duty, gap, controls)), "t")
    for name, sign in step.STEP_CASES.items():
        lines += step._copy(name, record, f"{levels['vcm'] + sign * vr:g}", "t")
        lines.append(f".nodeset v(vg_{name})={levels['vcm']:g} v(vres_{name})={levels['vcm']:g}")
    lines += [".control", "set num_threads=1", f"tran 0.1n {ends[-1]:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata long_v.txt {' '.join(f'v(vres_{name})' for name in step.STEP_CASES)}",
              "echo long_done = 1", "quit", ".endc", ".end"]
    before = phases.first_opening(cycles, period, duty, gap, 1) - 0.1e-9
    return "\n".join(lines) + "\n", before, period + duty * period, ends[-1] - gap


def settled_by_line(time, value, start, before, end):
    """Last time after start at which vres lies outside 0.1 % of the step around a line fitted to the tail."""
    tail = (time >= end - FITTED) & (time <= end)
    slope, intercept = np.polyfit(time[tail], value[tail], 1)
    final = slope * time + intercept
    initial = value[time <= before][-1]
    band = 1e-3 * abs(slope * start + intercept - initial)
    outside = np.nonzero((time >= start) & (time <= end) & (np.abs(value - final) > band))[0]
    return time[outside[-1]] - start


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for path in (RECORD, *NETLISTS):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make build first")
    record = json.loads(RECORD.read_text())
    corner = next(item for item in specification.corners(LIMITS) if item.name == CORNER)
    folder = tmp_path_factory.mktemp("hold")
    long_text, before, start, end = long_hold_deck(record)
    decks = {"bench": (step.deck(record), ("step_bench_done",)), "long": (long_text, ("long_done",))}
    jobs = {name: sim.Job(sim.prepare(folder / name, sim.corner_deck(text, corner, NETLISTS), "run.sp"), names)
            for name, (text, names) in decks.items()}
    sim.run_many(list(jobs.values()), 2)
    bench = step.figures(*step.read(folder / "bench"))
    columns = sim.read_vectors(folder / "long" / "long_v.txt", ["time", *(f"v(vres_{name})" for name in step.STEP_CASES)])
    long_hold = {name: settled_by_line(columns["time"], columns[f"v(vres_{name})"], start, before, end)
                 for name in step.STEP_CASES}
    return bench, long_hold


@pytest.mark.parametrize("name", list(step.STEP_CASES))
def test_bench_against_a_long_hold_with_a_fitted_line(runs, name):
    # the bench's 200 ns hold with the drift slope of its held run against 1 us and a line through the last 500 ns
    bench, long_hold = runs
    assert abs(bench[f"settle_{name}_ns"] * 1e-9 - long_hold[name]) <= AGREE, (bench, long_hold)
