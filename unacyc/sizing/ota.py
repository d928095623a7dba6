import math

import numpy as np
import optuna

from .. import kit
from ..tables import TableError
from . import sc_core

# rst and its complement steer part of the pair's current into the cascodes while C3 is cleared
PORTS = ["inp", "inn", "out", "ibias", "rst", "rst_b", "vdd", "vss"]
PAIR_FINGERS = 8        # four units of two fingers for the common-centroid pair
SEED = 7
TRIALS = 150
PM_MARGIN = 8.0          # predicted phase margin kept above the budget by this much
# The model cannot see the reset loop's gain margin and the lead-lag of its switch only roughly,
# so that loop keeps a floor of its own.
RESET_PM_FLOOR = 45.0
COMPARATOR_INPUT = {"w": 4e-6, "l": 0.5e-6}   # estimate until the comparator is sized
# In reset (beta = 1) this share of the pair's current is steered into the cascodes' sources,
# so that the reset loop crosses at a third of its frequency and keeps its gain margin; the
# cascodes and the mirror keep their current, so the pair takes the current back in phase 2
# without a slewing transient of the second stage. The compensation study (doc/ota.rst,
# `python3 studies/compensation.py`, schematic) also ran 0.6 and 0.8: 0.6 leaves 6.6 dB of
# gain margin in reset at ff_hot, and 0.8 slows the reset loop to 24 MHz at ss_hot, too slow
# to clear C3 to 0.1 mV within phase 1.
STEER = 0.7
# The model cannot see the reset loop's gain margin, so Cc has a floor from the loop bench.
# Without steering the reset loop needed 520 fF after R-C extraction (462 fF gave 38.3 deg at
# ff_hot); with it the search takes 319 fF, which kept 55.5 deg and 7.2 dB in every
# configuration after R-C extraction (doc/ota.rst).
CC_MIN = 300e-15


class SizingError(ValueError):
    pass


# DEFAULT CHOICES
# Free variables of the search and their ranges; the currents follow the cell's limit.
def space(budget):
    return {
        "i_tail": tuple(budget["i_tail_a"]),
        "i_out": tuple(budget["i_out_a"]),
        "gmid_out": (16.0, 22.0),
        "l_out": (0.2e-6, 0.4e-6),
        "cc": (CC_MIN, 800e-15),
    }


FIXED = {
    "l_bias": 2e-6,
    "i_branch": 2.5e-6,       # each cascode-bias branch
    "l_pair": 1e-6,
    "l_cascode": 0.5e-6,
    "gmid_cascode": 20.0,
    "l_pcascode": 0.5e-6,
    "gmid_pcascode": 18.0,
    "l_mirror": 0.5e-6,
    "gmid_mirror": 14.0,
    "gmid_bias": 12.0,
    "l_vbn": 4e-6,
    "l_vbp": 2e-6,
    "margin": 0.1,            # cascode bias above the saturation edge, V
    "offset_sigma": 1.3e-3,   # the OTA's share of the threshold-shift budget
    "steer": STEER,           # share of the pair's current steered into the cascodes in reset
    "l_switch": 0.13e-6,      # steering switches
    "w_switch": 2e-6,
}


def _round(width, step=0.01e-6):
    return max(0.3e-6, round(width / step) * step)


# OPERATING POINTS FROM THE TABLES

def bias_point(table, L, width, current, VDS, VSB=0.0):
    """Small-signal values of a device of given width carrying a given current."""
    VSB = min(max(VSB, table.vsb[0]), table.vsb[-1])   # body effect held at the table's edge
    VDS = min(max(VDS, table.vds[0]), table.vds[-1])
    vgs = table.vgs[table.vgs > 0.05]
    curve = table.lookup_all(np.full_like(vgs, L), vgs, VDS, VSB)
    density = curve["id"]
    target = current / width
    if not density[0] < target < density[-1]:
        raise SizingError(f"{table.device} {table.corner}: {target:.3g} A/m out of the table at L = {L:g}")
    point = float(np.interp(math.log(target), np.log(np.maximum(density, 1e-30)), vgs))
    values = table.lookup_all(L, point, VDS, VSB)
    scaled = {key: values[key] * width for key in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd")}
    scaled.update(vgs=point, vth=values["vth"], vdsat=values["vdsat"])
    return scaled


def width_for_vgs(table, L, current, vgs, VDS, VSB=0.0):
    density = table.lookup("id", L, vgs, VDS, VSB)
    return _round(current / density)


def width_for(tables, device, gmid, L, current, VDS, corner="tt"):
    point = tables.at_gmid(device, corner, gmid, L, VDS)
    return _round(current / point["id_w"])


# SIZES

def devices(tables, spec, x):
    """Device list of the OTA for a design vector x (free and fixed choices)."""
    x = {**FIXED, **x}
    ibias = spec.ibias_a
    vcm = spec.vcm
    i_side = (x["i_tail"] - x["i_branch"]) / 2

    w_bias = width_for(tables, "nmos", x["gmid_bias"], x["l_bias"], ibias, 0.45)
    scale = lambda current: _round(w_bias * current / ibias)
    area = 2 * (kit.AVT_NMOS / x["offset_sigma"]) ** 2
    w_pair = _round(max(area / x["l_pair"], 4 * 0.5e-6))
    w_casc = width_for(tables, "nmos", x["gmid_cascode"], x["l_cascode"], i_side, 0.2)
    w_pcasc = width_for(tables, "pmos", x["gmid_pcascode"], x["l_pcascode"], i_side, 0.3)
    w_mirror = width_for(tables, "pmos", x["gmid_mirror"], x["l_mirror"], i_side, 0.2)
    w_out = width_for(tables, "pmos", x["gmid_out"], x["l_out"], x["i_out"], vcm)
    # the cascode gates sit one margin above the pair's and the mirror's saturation edges
    nm, pm = tables.mos("nmos", "tt"), tables.mos("pmos", "tt")
    casc = bias_point(nm, x["l_cascode"], w_casc, i_side, 0.3, 0.3)
    pair = bias_point(nm, x["l_pair"], w_pair, i_side, 0.3, 0.3)
    w_vbn = width_for_vgs(nm, x["l_vbn"], x["i_branch"], casc["vgs"] + pair["vdsat"] + x["margin"], 0.5, 0.3)
    pcasc = bias_point(pm, x["l_pcascode"], w_pcasc, i_side, 0.3)
    mirror = bias_point(pm, x["l_mirror"], w_mirror, i_side, 0.2)
    w_vbp = width_for_vgs(pm, x["l_vbp"], x["i_branch"], pcasc["vgs"] + mirror["vdsat"] + x["margin"], 0.7)
    w_pdiode = _round(w_mirror * x["i_branch"] / i_side)

    i_steer = x["steer"] * i_side        # each side's steered current
    n, p = kit.NMOS, kit.PMOS
    rows = [
        ("MB0", n, w_bias, x["l_bias"], "ibias", "ibias", "vss", "vss", None),
        ("MT", n, scale(x["i_tail"] - 2 * i_steer), x["l_bias"], "tail", "ibias", "vss", "vss", None),
        # the steered sources feed the tail, or in reset the cascodes' sources
        ("MR1", n, scale(i_steer), x["l_bias"], "r1", "ibias", "vss", "vss", None),
        ("MR2", n, scale(i_steer), x["l_bias"], "r2", "ibias", "vss", "vss", None),
        ("MS1", n, x["w_switch"], x["l_switch"], "tail", "rst_b", "r1", "vss", None),
        ("MS2", n, x["w_switch"], x["l_switch"], "tail", "rst_b", "r2", "vss", None),
        ("MS3", n, x["w_switch"], x["l_switch"], "x1", "rst", "r1", "vss", None),
        ("MS4", n, x["w_switch"], x["l_switch"], "x2", "rst", "r2", "vss", None),
        ("M1", n, w_pair, x["l_pair"], "x1", "inn", "tail", "vss", "pair"),
        ("M2", n, w_pair, x["l_pair"], "x2", "inp", "tail", "vss", "pair"),
        ("M3", n, w_casc, x["l_cascode"], "d1", "vbn", "x1", "vss", None),
        ("M4", n, w_casc, x["l_cascode"], "o1", "vbn", "x2", "vss", None),
        ("M5", p, w_pcasc, x["l_pcascode"], "d1", "vbp", "y1", "vdd", None),
        ("M6", p, w_pcasc, x["l_pcascode"], "o1", "vbp", "y2", "vdd", None),
        ("M7", p, w_mirror, x["l_mirror"], "y1", "d1", "vdd", "vdd", None),
        ("M8", p, w_mirror, x["l_mirror"], "y2", "d1", "vdd", "vdd", None),
        ("M9", p, w_out, x["l_out"], "out", "o1", "vdd", "vdd", None),
        ("M10", n, scale(x["i_out"]), x["l_bias"], "out", "ibias", "vss", "vss", None),
        ("MB1", n, scale(x["i_branch"]), x["l_bias"], "vpb", "ibias", "vss", "vss", None),
        ("MB2", p, w_pdiode, x["l_mirror"], "vpb", "vpb", "vdd", "vdd", None),
        ("MB3", p, w_pdiode, x["l_mirror"], "vbn", "vpb", "vdd", "vdd", None),
        ("MB4", n, w_vbn, x["l_vbn"], "vbn", "vbn", "tail", "vss", None),
        ("MB5", n, scale(x["i_branch"]), x["l_bias"], "vbp", "ibias", "vss", "vss", None),
        ("MB6", p, w_vbp, x["l_vbp"], "vbp", "vbp", "vdd", "vdd", None),
    ]
    result = []
    for name, model, w, l, d, g, s, b, group in rows:
        device = {"name": name, "model": model, "w": w, "l": l,
                  "nf": PAIR_FINGERS if group == "pair" else kit.fingers(w),
                  "d": d, "g": g, "s": s, "b": b}
        if group:
            device["group"] = group
        if name.startswith("MS"):
            device["switch"] = True     # in triode when closed, left out of the saturation check
        result.append(device)
    side = math.sqrt(x["cc"] / kit.MIM_AREA_CAP)
    side = round(side / 0.05e-6) * 0.05e-6
    cap = {"name": "CC", "model": kit.MIM, "w": side, "l": side, "plus": "x2", "minus": "out"}
    return result, [cap]


# PREDICTIONS

def _by_name(device_list):
    return {device["name"]: device for device in device_list}


def corner_point(tables, spec, device_list, corner, x, swing):
    """Operating point of the OTA at one corner from the tables, with headroom for the output swing."""
    x = {**FIXED, **x}
    d = _by_name(device_list)
    vdd = tables.vdd(corner)
    vcm = spec.vcm
    nm, pm = tables.mos("nmos", corner), tables.mos("pmos", corner)
    i_side = (x["i_tail"] - x["i_branch"]) / 2

    def op(name, table, current, vds, vsb=0.0):
        device = d[name]
        return bias_point(table, device["l"], device["w"], current, vds, vsb)

    # first pass at nominal drops, then the node voltages from the results
    pair = op("M1", nm, i_side, 0.25, 0.2)
    tail_v = vcm - pair["vgs"]
    pair = op("M1", nm, i_side, 0.25, max(tail_v, 0.0))
    tail_v = vcm - pair["vgs"]
    vbn_diode = op("MB4", nm, x["i_branch"], 0.5, max(tail_v, 0.0))
    casc = op("M4", nm, i_side, 0.25, 0.35)
    x_v = tail_v + vbn_diode["vgs"] - casc["vgs"]
    casc = op("M4", nm, i_side, 0.25, max(min(x_v, 0.4), 0.0))
    x_v = tail_v + vbn_diode["vgs"] - casc["vgs"]
    mirror = op("M8", pm, i_side, 0.2)
    out_stage = op("M9", pm, x["i_out"], vdd - vcm)
    o1_v = vdd - out_stage["vgs"]
    d1_v = vdd - mirror["vgs"]
    pcasc = op("M6", pm, i_side, max(d1_v - o1_v, 0.05) + 0.2, 0.1)
    vbp_diode = op("MB6", pm, x["i_branch"], 0.7)
    y_v = vdd - vbp_diode["vgs"] + pcasc["vgs"]
    pair = op("M2", nm, i_side, max(x_v - tail_v, 0.05), max(tail_v, 0.0))
    casc = op("M4", nm, i_side, max(o1_v - x_v, 0.05), max(min(x_v, 0.4), 0.0))
    mirror = op("M8", pm, i_side, max(vdd - y_v, 0.05))
    pcasc = op("M6", pm, i_side, max(y_v - o1_v, 0.05), 0.0)
    sink = op("M10", nm, x["i_out"], vcm)

    headroom = {
        "pair": x_v - tail_v - pair["vdsat"],
        "cascode": o1_v - x_v - casc["vdsat"],
        "mirror": vdd - y_v - mirror["vdsat"],
        "pcascode": y_v - o1_v - pcasc["vdsat"],
        "tail": tail_v - 0.1,
        "out_high": vdd - (vcm + swing) - out_stage["vdsat"],
        "out_low": vcm - swing - sink["vdsat"],
    }
    return {"pair": pair, "cascode": casc, "pcascode": pcasc, "mirror": mirror,
            "out": out_stage, "sink": sink, "nodes": {"tail": tail_v, "x": x_v, "o1": o1_v, "y": y_v,
                                                      "d1": d1_v}, "headroom": headroom}


def predict(tables, spec, parts, x, corner, swing):
    """Predicted open-loop gain, loop gain, crossing and phase margin of each configuration."""
    x = {**FIXED, **x}
    device_list = parts["devices"]
    caps, sw, load = parts["caps"], parts["switches"], parts["load"]
    point = corner_point(tables, spec, device_list, corner, x, swing)
    pair, casc, pcasc, mirror, out_stage, sink = (point[key] for key in
                                                  ("pair", "cascode", "pcascode", "mirror", "out", "sink"))

    def first_stage(pair, g_x=0.0):
        r_n = (casc["gm"] + casc["gmb"]) / (casc["gds"] * (pair["gds"] + g_x))
        r_p = pcasc["gm"] / (pcasc["gds"] * mirror["gds"])
        return pair["gm"] * r_n * r_p / (r_n + r_p)

    gm1 = pair["gm"]
    a2 = out_stage["gm"] / (out_stage["gds"] + sink["gds"])
    a0 = first_stage(pair) * a2
    # in reset the pair keeps 1 - steer of its current, at the same drain and source voltages
    d = _by_name(device_list)
    i_side = (x["i_tail"] - x["i_branch"]) / 2
    pair_reset = bias_point(tables.mos("nmos", corner), d["M1"]["l"], d["M1"]["w"], (1 - x["steer"]) * i_side,
                            max(point["nodes"]["x"] - point["nodes"]["tail"], 0.05), max(point["nodes"]["tail"], 0.0))
    gm1_reset = pair_reset["gm"]
    # the steered source hangs on each cascode's source through its switch
    steered = bias_point(tables.mos("nmos", corner), d["MR1"]["l"], d["MR1"]["w"], x["steer"] * i_side,
                         max(point["nodes"]["x"], 0.05))
    a0_reset = first_stage(pair_reset, steered["gds"]) * a2

    # virtual ground: pair input (source half-bootstrapped), switch junctions, plate parasitics
    tg = tables.switch("tg", corner)
    c_in = 0.5 * pair["cgs"] + pair["cgd"] + max(pair["cgg"] - pair["cgs"] - pair["cgd"], 0.0)
    c_sw_vg = (2 * sw["transfer"]["w"] + sw["reset"]["w"]) * tg.cj_w(spec.vcm) * 2
    c_plates = 0.02 * (caps["c1"] + caps["c2"] + caps["c3"])
    cp = c_in + c_sw_vg + c_plates
    c_track = caps["c2"] + 2 * sw["track"]["w"] * tg.cj_w(spec.vcm)
    c_out = out_stage["cdd"] + sink["cdd"] + 2 * load["comparator_cgg"]
    configs = sc_core.configurations(caps, cp, load["wiring"] + c_out, c_track)

    cc = x["cc"]
    c_o1 = out_stage["cgg"] + casc["cdd"] + pcasc["cdd"]
    c_d1 = 2 * mirror["cgg"] + casc["cdd"] + pcasc["cdd"]
    c_x2 = casc["cgs"] + pair["cdd"]
    p_buffer = (casc["gm"] + casc["gmb"]) / (2 * math.pi * c_x2)
    p_mirror = mirror["gm"] / (2 * math.pi * c_d1)
    r_reset = tg.r_w(spec.vcm) / sw["reset"]["w"]

    result = {"a0_db": 20 * math.log10(a0), "gm1": gm1, "gm_out": out_stage["gm"], "cp": cp,
              "cp_parts": {"pair": c_in, "switches": c_sw_vg, "plates": c_plates},
              "unity_hz": gm1 / (2 * math.pi * cc), "headroom": point["headroom"],
              "nodes": point["nodes"], "configs": {}}
    for name, config in configs.items():
        beta, cl = config["beta"], config["load"]
        gm, gain = (gm1_reset, a0_reset) if name == "reset" else (gm1, a0)
        crossing = beta * gm / (2 * math.pi * cc)
        if name == "reset":
            # above the corner of the reset switch and the virtual ground, C3 and cp divide
            for _ in range(4):
                w = 2 * math.pi * crossing
                divider = abs(complex(1, w * r_reset * caps["c3"]) / complex(1, w * r_reset * (caps["c3"] + cp)))
                crossing = divider * gm / (2 * math.pi * cc)
        # Cc returns its current through the cascode M4 into o1 (a current buffer), so the
        # second pole has no Cc CL term as with Miller compensation, and no right-half-plane
        # zero; the buffer's own input node x2 adds a pole at (gm4 + gmb4) / C_x2
        p2 = out_stage["gm"] * cc / (2 * math.pi * c_o1 * (cl + cc))
        lag = math.degrees(math.atan(crossing / p2) + math.atan(crossing / p_buffer))
        lag += math.degrees(math.atan(crossing / p_mirror) - math.atan(crossing / (2 * p_mirror)))
        if name == "reset":
            # the reset switch and C3 in parallel, loaded by the virtual ground
            w = 2 * math.pi * crossing
            lag += math.degrees(math.atan(w * r_reset * (caps["c3"] + cp)) - math.atan(w * r_reset * caps["c3"]))
        result["configs"][name] = {
            "beta": beta, "load": cl,
            "loop_gain_db": 20 * math.log10(gain * beta),
            "crossing_hz": crossing,
            "phase_margin_deg": 90 - lag,
        }
    return result


def offset_table(tables, spec, device_list, x, corner="tt"):
    """Input-referred offset of the OTA: the pair, and the PMOS mirror through gm7/gm1.

    Each device pair's threshold mismatch is sqrt(2) Avt / sqrt(W L); the mirror's is
    referred to the input by the ratio of its transconductance to the pair's.
    """
    x = {**FIXED, **x}
    d = _by_name(device_list)
    i_side = (x["i_tail"] - x["i_branch"]) / 2
    pair = bias_point(tables.mos("nmos", corner), d["M1"]["l"], d["M1"]["w"], i_side, 0.25, 0.2)
    mirror = bias_point(tables.mos("pmos", corner), d["M7"]["l"], d["M7"]["w"], i_side, 0.2)
    sigma_pair = math.sqrt(2) * kit.AVT_NMOS / math.sqrt(d["M1"]["w"] * d["M1"]["l"])
    sigma_mirror = math.sqrt(2) * kit.AVT_PMOS / math.sqrt(d["M7"]["w"] * d["M7"]["l"])
    ratio = mirror["gm"] / pair["gm"]
    total = math.hypot(sigma_pair, sigma_mirror * ratio)
    return {"pair_v": sigma_pair, "mirror_v": sigma_mirror, "mirror_gm_ratio": ratio,
            "mirror_at_input_v": sigma_mirror * ratio, "total_v": total,
            "budget_v": spec.budget.ota_offset_sigma}


def supply_current(spec, x):
    x = {**FIXED, **x}
    return spec.ibias_a + x["i_tail"] + x["i_out"] + 2 * x["i_branch"]


# SEARCH

def load_estimate(tables, spec):
    cgg = tables.mos("nmos", "tt").lookup("cgg", COMPARATOR_INPUT["l"], 0.6, 0.3) * COMPARATOR_INPUT["w"]
    return {"wiring": spec.budget.wiring_cap_f,
            "comparator": {**COMPARATOR_INPUT, "node_v": 0.3},
            "comparator_cgg": float(cgg)}


def evaluate(tables, spec, budget, sc, load, x, unmet=None):
    """Predictions at every corner and the shortfall against the budgets (0 when all hold).

    sc holds sc_core's capacitors and switches. Each budget that a prediction
    misses is appended to unmet, when given, as (corner, budget, predicted, wanted).
    """
    try:
        device_list, cap_list = devices(tables, spec, x)
    except (SizingError, TableError):
        return None, None, 1e3
    parts = {"devices": device_list, "capacitors": cap_list, "caps": sc["values"],
             "switches": sc["switches"], "load": load}
    predictions = {}
    shortfall = 0.0
    need_crossing = budget["crossing_hz"]
    misses = [] if unmet is None else unmet

    def short(corner, budget_name, value, wanted, weight, amount):
        if amount > 0:
            misses.append((corner, budget_name, value, wanted))
        return weight * amount

    for corner in budget["corners"]:
        try:
            p = predict(tables, spec, parts, x, corner, budget["swing_v"])
        except (SizingError, TableError):
            return None, None, 1e3
        predictions[corner] = p
        for name, config in p["configs"].items():
            gain_floor = budget["loop_gain_db"]
            shortfall += short(corner, f"loop gain {name}, dB", config["loop_gain_db"], gain_floor, 1,
                               max(0.0, gain_floor - config["loop_gain_db"]))
            floor = RESET_PM_FLOOR if name == "reset" else budget["phase_margin_deg"] + PM_MARGIN
            shortfall += short(corner, f"phase margin {name}, deg", config["phase_margin_deg"], floor, 1,
                               max(0.0, floor - config["phase_margin_deg"]))
        for name in ("input", "doubling"):
            crossing = p["configs"][name]["crossing_hz"]
            shortfall += short(corner, f"crossing {name}, Hz", crossing, need_crossing, 10,
                               max(0.0, math.log(need_crossing / crossing)))
        shortfall += 100 * sum(short(corner, f"headroom {node}, V", value, 0.03, 1, max(0.0, 0.03 - value))
                               for node, value in p["headroom"].items())
    return parts, predictions, shortfall


def search(tables, spec, budget, sc, load, trials=TRIALS, seed=SEED, progress=None):
    """optuna over the free variables, minimising current with every budget met."""
    ranges = space(budget)

    def objective(trial):
        x = {name: trial.suggest_float(name, low, high) for name, (low, high) in ranges.items()}
        _, _, shortfall = evaluate(tables, spec, budget, sc, load, x)
        return supply_current(spec, x) * 1e6 + 100 * shortfall

    def report(study, trial):
        if progress and (trial.number + 1) % 25 == 0:
            progress(trial.number + 1, trials, study.best_value)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials, callbacks=[report])
    return study.best_params


def size(tables, spec, budget, sc, trials=TRIALS, seed=SEED, progress=None):
    """The OTA's part of the sizing record."""
    load = load_estimate(tables, spec)
    x = search(tables, spec, budget, sc, load, trials, seed, progress)
    unmet = []
    parts, predictions, shortfall = evaluate(tables, spec, budget, sc, load, x, unmet)
    if parts is None:
        raise SizingError("the search found no OTA inside the tables")
    return {
        "ports": list(PORTS),
        "devices": parts["devices"],
        "capacitors": parts["capacitors"],
        "bias": {"ibias": spec.ibias_a},
        "load": load,
        "search": {"seed": seed, "trials": trials, "space": space(budget), "shortfall": shortfall,
                   "unmet": [{"corner": corner, "budget": name, "predicted": value, "wanted": wanted}
                             for corner, name, value, wanted in unmet],
                   "variables": x, "fixed": FIXED},
        "offset": offset_table(tables, spec, parts["devices"], x),
        "predicted": {"supply_current_a": supply_current(spec, x), "corners": predictions},
    }
