import json
from pathlib import Path

from unacyc.layout.bootstrap import write_bootstrap_switch
from unacyc.layout.ota import write_ota
from unacyc.layout.sc_core import write_sc_core

# block name in the sizing record -> writer of its GDS
WRITERS = {
    "ota": write_ota,
    "sc_core": write_sc_core,
    "bootstrap_switch": write_bootstrap_switch,
}


def build_all(record_path, folder):
    """Writes the GDS of every block of the sizing record that has a layout generator into folder."""
    record = json.loads(Path(record_path).read_text())
    blocks = record.get("blocks") if isinstance(record, dict) else None
    if not isinstance(blocks, dict):
        raise ValueError(f"{record_path}: the sizing record has no blocks")
    missing = [name for name in WRITERS if name not in blocks]
    if missing:
        raise ValueError(f"{record_path}: the sizing record has no block {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, writer in WRITERS.items():
        writer(blocks[name], folder / f"{name}.gds")
