import json
from pathlib import Path

from . import inject, loop, step, track

# bench decks written by the netlist step, by the name the sign-off knows them under
BENCHES = {loop.NAME: loop, inject.NAME: inject, step.NAME: step, track.NAME: track}


def write_decks(record_path, folder):
    """The deck of every bench. Returns the paths written."""
    record = json.loads(Path(record_path).read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, bench in BENCHES.items():
        path = folder / f"{name}.sp"
        path.write_text(bench.deck(record))
        written.append(path)
    return written
