import hashlib
import json
from pathlib import Path

from .. import kit
from ..tables import Tables
from .. import offsets
from . import bootstrap, budget, ota, sc_core

# the blocks that the record describes, in the order they are sized
BLOCKS = ("sc_core", "bootstrap_switch", "ota")


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def input_hashes(spec_path, limits_path):
    return {"spec": file_hash(spec_path), "limits": file_hash(limits_path)}


def size(spec, limits, tables_folder, record_path, trials=ota.TRIALS, seed=ota.SEED, progress=None):
    """Sizes every block and writes the sizing record. Returns the record."""
    tables = Tables(tables_folder)
    cell = budget.cell_budget(spec, limits)
    cell["corners"] = [corner.name for corner in limits.corners]

    caps = sc_core.capacitors(spec, cell)
    cell["offsets"] = budget.offset_budget(spec, caps["ratio_sigma"])
    switched = sc_core.switches(spec, tables, caps, cell, limits.bound("th_bandwidth", "min") * 1e6)
    sc = {"ports": list(sc_core.PORTS), "devices": switched["devices"],
          "capacitors": sc_core.capacitor_devices(caps), "values": caps, "switches": switched["summary"],
          "switch_table": switched["table"], "charge_ratio": switched["charge_ratio"]}
    switch = bootstrap.size(spec, tables, caps, switched["table"], cell, limits.bound("th_bandwidth", "min") * 1e6)
    amplifier = ota.size(tables, spec, cell, sc, trials, seed, progress)

    record = {
        "generator": "unacyc size",
        "kit": kit.NAME,
        "spec": str(spec.source),
        "limits": str(limits.source),
        "hashes": input_hashes(spec.source, limits.source),
        "levels": spec.levels(),
        "timing": {"period_s": spec.period, "duty": spec.duty, "gap_s": spec.timing.gap_s},
        "budget": cell,
        "blocks": {"sc_core": sc, "bootstrap_switch": switch, "ota": amplifier},
    }
    path = Path(record_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def unmet(record):
    """Every budget that the sizing left unmet, the cell's first."""
    misses = []
    split = record["budget"]["offsets"]
    name = f"p_{offsets.COUNT}_of_{offsets.OF}_lower"
    if split[name] < split["target"]:
        misses.append({"corner": "mismatch", "budget": f"offset split, {name}",
                       "predicted": split[name], "wanted": split["target"]})
    offset = record["blocks"]["ota"]["offset"]
    if offset["total_v"] > offset["budget_v"]:
        misses.append({"corner": "mismatch", "budget": "OTA offset sigma, V",
                       "predicted": offset["total_v"], "wanted": offset["budget_v"]})
    return misses + record["blocks"]["bootstrap_switch"]["unmet"] + record["blocks"]["ota"]["search"]["unmet"]
