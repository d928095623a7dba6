import json
import sys
from pathlib import Path

from . import measure, netlist, sim
from .spec import corners as read_corners

OUTPUT = "loop_t.txt"


def deck_text(record, corner, ota_file):
    """The loop bench for one corner on a given OTA netlist (schematic or extracted)."""
    body = netlist.loop_deck(record, OUTPUT).splitlines()
    lines = sim.header(body[0], corner)
    lines.append(f".include {Path(ota_file).resolve()}")
    lines += body[1:]
    return "\n".join(lines) + "\n"


def run(record, corner, ota_file, folder):
    return run_corners(record, ota_file, folder, [corner], workers=1)[corner.name]


def run_corners(record, ota_file, folder, corners=None, workers=2):
    """Loop figures at every corner, one run folder per corner."""
    corners = corners or read_corners()
    jobs = []
    for corner in corners:
        deck = sim.prepare(Path(folder) / corner.name, deck_text(record, corner, ota_file), "loop.sp")
        jobs.append(sim.Job(deck, ("loop_bench_done",)))
    sim.run_many(jobs, workers)
    return {corner.name: measure.loop_file_figures(Path(job.deck).parent / OUTPUT, netlist.CONFIGURATIONS)
            for corner, job in zip(corners, jobs)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    record_path, ota_file, folder = argv[:3]
    record = json.loads(Path(record_path).read_text())
    results = run_corners(record, ota_file, folder, workers=int(argv[3]) if len(argv) > 3 else 2)
    for corner, figures in results.items():
        each = "  ".join(f"{name} {values['loop_gain_db']:.1f} dB {values['crossing_hz'] / 1e6:.0f} MHz "
                         f"{values['phase_margin_deg']:.1f} deg" for name, values in figures["each"].items())
        print(f"{corner:8s} {each}")
    return results


if __name__ == "__main__":
    main()
