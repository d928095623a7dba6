import json
import math
from pathlib import Path

import optuna

from .. import kit
from ..tables import TableError, Tables
from . import budget, ota

SEED = 7
TRIALS = 150
PM_MARGIN = 8.0          # predicted phase margin kept above the budget's 60 deg by this much
# The model's reset margin runs 15 to 25 deg below the loop bench's (the
# cascode compensation's zero is not in it), so that loop gets its own floor.
RESET_PM_FLOOR = 45.0
COMPARATOR_INPUT = {"w": 4e-6, "l": 0.5e-6}   # estimate until the comparator is sized


def _load_estimate(tables, spec):
    cgg = tables.mos("nmos", "tt").lookup("cgg", COMPARATOR_INPUT["l"], 0.6, 0.3) * COMPARATOR_INPUT["w"]
    return {"wiring": spec.budget.wiring_cap_f,
            "comparator": {**COMPARATOR_INPUT, "node_v": 0.3},
            "comparator_cgg": float(cgg)}


def _parts(tables, spec, x):
    caps = budget.capacitors(spec)
    switches = budget.switches(spec, tables, caps)
    devices, capacitors = ota.devices(tables, spec, x)
    return {"devices": devices, "capacitors": capacitors, "caps": caps,
            "switches": switches, "load": _load_estimate(tables, spec)}


def evaluate(tables, spec, x, unmet=None):
    """Predictions at every corner and the shortfall against the budgets (0 when all hold).

    Each budget that a prediction misses is appended to unmet, when given, as
    (corner, budget, predicted, wanted).
    """
    parts = _parts(tables, spec, x)
    predictions = {}
    shortfall = 0.0
    b = spec.budget
    settle_tau = (b.settle_time_s * 0.75) / math.log(1 / b.settle_fraction)
    need_crossing = 1 / (2 * math.pi * settle_tau)
    misses = [] if unmet is None else unmet

    def short(corner, budget_name, value, wanted, weight, amount):
        if amount > 0:
            misses.append((corner, budget_name, value, wanted))
        return weight * amount

    for corner in ota.CORNERS:
        try:
            p = ota.predict(tables, spec, parts, x, corner)
        except (ota.SizingError, TableError):
            return None, None, 1e3
        predictions[corner] = p
        for name, config in p["configs"].items():
            gain_floor = b.loop_gain_min_db + b.loop_gain_margin_db
            shortfall += short(corner, f"loop gain {name}, dB", config["loop_gain_db"], gain_floor, 1,
                               max(0.0, gain_floor - config["loop_gain_db"]))
            floor = RESET_PM_FLOOR if name == "reset" else b.phase_margin_deg + PM_MARGIN
            shortfall += short(corner, f"phase margin {name}, deg", config["phase_margin_deg"], floor, 1,
                               max(0.0, floor - config["phase_margin_deg"]))
        for name in ("input", "doubling"):
            crossing = p["configs"][name]["crossing_hz"]
            shortfall += short(corner, f"crossing {name}, Hz", crossing, need_crossing, 10,
                               max(0.0, math.log(need_crossing / crossing)))
        shortfall += 100 * sum(short(corner, f"headroom {node}, V", value, 0.03, 1, max(0.0, 0.03 - value))
                               for node, value in p["headroom"].items())
    return parts, predictions, shortfall


def search(tables, spec, trials=TRIALS, seed=SEED):
    """optuna over the free variables, minimising current with every budget met."""
    def objective(trial):
        x = {name: trial.suggest_float(name, low, high) for name, (low, high) in ota.SPACE.items()}
        _, _, shortfall = evaluate(tables, spec, x)
        return ota.supply_current(spec, x) * 1e6 + 100 * shortfall

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials)
    return study.best_params, study


def size(spec, tables_folder, record_path, trials=TRIALS, seed=SEED):
    tables = Tables(tables_folder)
    x, _ = search(tables, spec, trials, seed)
    return write_record(tables, spec, x, record_path, {"seed": seed, "trials": trials})


def write_record(tables, spec, x, record_path, search_info=None):
    unmet = []
    parts, predictions, shortfall = evaluate(tables, spec, x, unmet)
    if parts is None:
        raise ota.SizingError("the search found no design inside the tables")
    record = {
        "generator": "unacyc size",
        "kit": kit.NAME,
        "spec": spec.source,
        "vcm": spec.vcm,
        "search": {**(search_info or {}), "shortfall": shortfall,
                   "unmet": [{"corner": corner, "budget": name, "predicted": value, "wanted": wanted}
                             for corner, name, value, wanted in unmet],
                   "variables": x, "fixed": ota.FIXED},
        "capacitors": parts["caps"],
        "switches": parts["switches"],
        "load": parts["load"],
        "ota_bias": {"ibias": spec.ibias_a},
        "ota": {"ports": ["inp", "inn", "out", "ibias", "vdd", "vss"],
                "devices": parts["devices"], "capacitors": parts["capacitors"]},
        "predicted": {
            "supply_current_a": ota.supply_current(spec, x),
            "corners": predictions,
        },
    }
    Path(record_path).parent.mkdir(parents=True, exist_ok=True)
    Path(record_path).write_text(json.dumps(record, indent=1, sort_keys=False) + "\n")
    return record
