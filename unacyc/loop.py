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
    deck = sim.prepare(folder, deck_text(record, corner, ota_file), "loop.sp")
    sim.run(deck, ["loop_bench_done"])
    return measure.loop_file_figures(Path(folder) / OUTPUT, netlist.CONFIGURATIONS)


def _job(arguments):
    record, corner, ota_file, folder = arguments
    return corner.name, run(record, corner, ota_file, folder)


def run_corners(record, ota_file, folder, corners=None, workers=2):
    """Loop figures at every corner, one run folder per corner."""
    from concurrent.futures import ProcessPoolExecutor
    corners = corners or read_corners()
    jobs = [(record, corner, ota_file, Path(folder) / corner.name) for corner in corners]
    if workers <= 1:
        return dict(map(_job, jobs))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(_job, jobs))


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
