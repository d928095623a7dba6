import json
import math
from pathlib import Path

import pytest

from unacyc import sim
from unacyc import spec as specification
from unacyc.benches import loop, step

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
NETLISTS = [BUILD / "netlist" / "ota.spice", BUILD / "netlist" / "sc_core.spice"]
STEP_V = 0.2     # the full-scale transfer moves vres by vr


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Transfer crossing of the loop bench and settling of the step bench at tt, schematic."""
    for path in NETLISTS:
        if not path.is_file():
            pytest.fail(f"{path} missing: run make build first")
    record = json.loads((BUILD / "sizing" / "record.json").read_text())
    corner = [c for c in specification.corners(ROOT / "signoff" / "rsd_cell.limits.toml") if c.name == "tt"]
    folder = tmp_path_factory.mktemp("estimate")
    crossing = loop.run_corners(record, NETLISTS, folder / "loop", corner)["tt"]["each"]["input"]["crossing_hz"]
    body = step.deck(record).splitlines()
    lines = sim.header(body[0], corner[0]) + [f".include {path.resolve()}" for path in NETLISTS] + body[1:]
    deck = sim.prepare(folder / "step", lines, "run.sp")
    sim.run_many([sim.Job(deck, ("step_bench_done",))], 1)
    figures = step.figures(*step.read(deck.parent, log="run.log"))
    return record, crossing, figures


def test_transfer_settling_against_single_pole_and_slew(measured):
    """The slowest transfer against tau ln(1000) from the measured crossing plus the slewing of CC by the tail."""
    record, crossing, figures = measured
    variables = record["blocks"]["ota"]["search"]["variables"]
    tau = 1 / (2 * math.pi * crossing)
    slewing = STEP_V / (variables["i_tail"] / variables["cc"])
    estimate = tau * math.log(1000) + slewing
    settled = max(figures["settle_positive_ns"], figures["settle_negative_ns"]) * 1e-9
    assert max(settled / estimate, estimate / settled) <= 1.5, (settled, estimate)
