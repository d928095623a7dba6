import json
from pathlib import Path

from unacyc.layout.ota import write_ota


def build_all(record_path, folder):
    """Writes the GDS of every block that the sizing record describes into folder."""
    record = json.loads(Path(record_path).read_text())
    if "ota" not in record:
        raise ValueError(f"{record_path}: no ota in the sizing record")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_ota(record, folder / "ota.gds")
