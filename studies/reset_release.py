#!/usr/bin/env python3
"""Settling and reset memory of the step bench against how early the reset opens in phase 1.

Run from the project root after `make build`: python3 studies/reset_release.py [NETLISTS] [OUT]
NETLISTS holds ota.spice and sc_core.spice (default build/netlist, the schematic).
"""
import json
import sys
from pathlib import Path

from unacyc import sim
from unacyc import spec as specification
from unacyc.benches import phases, step

LIMITS = "signoff/rsd_cell.limits.toml"
RELEASES = (0.0, 1e-9, 2e-9, 4e-9, 8e-9)
CORNERS = ("ss_hot", "ss_cold")


def main():
    netlists = Path(sys.argv[1] if len(sys.argv) > 1 else "build/netlist").resolve()
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "build/study_release")
    record = json.loads(Path("build/sizing/record.json").read_text())
    corners = [corner for corner in specification.corners(LIMITS) if corner.name in CORNERS]
    kept = phases.RELEASE
    jobs = {}
    try:
        for release in RELEASES:
            phases.RELEASE = release
            for corner in corners:
                deck = sim.corner_deck(step.deck(record), corner, [netlists / "ota.spice", netlists / "sc_core.spice"])
                folder = out / f"{release * 1e9:g}ns" / corner.name
                jobs[release, corner.name] = sim.Job(sim.prepare(folder, deck, "run.sp"), ("step_bench_done",))
    finally:
        phases.RELEASE = kept
    sim.run_many(list(jobs.values()), 8)

    lines = [f"step bench on {netlists}: slowest settling ns (positive, negative, doubling) and reset memory mV",
             f"against the reset's opening before the end of phase 1 (the design uses {kept * 1e9:g} ns)"]
    for release in RELEASES:
        for corner in corners:
            values = step.figures(*step.read(Path(jobs[release, corner.name].deck).parent))
            lines.append(f"  {release * 1e9:3g} ns  {corner.name:8s} {values['settle_ns']:6.2f} "
                         f"({values['settle_positive_ns']:.2f}, {values['settle_negative_ns']:.2f}, "
                         f"{values['settle_doubling_ns']:.2f})  memory {values['reset_memory_mv']:7.3f}")
    text = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
