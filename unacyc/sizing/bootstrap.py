import math

import numpy as np

from .. import kit
from . import sc_core

PORTS = ["vin", "out", "trk", "trk_b", "vdd", "vss"]
LEVELS = 9                 # input levels across the full-scale range
# Share of vdd that Cb keeps on the switch gate after charge sharing, at ss_cold. When the track
# phase starts, x gives its charge to Cb's bottom plate before the gate rises, and that lifts the
# boosted node over the gate; with Cb at 0.85 of vdd the lift reached 1.34 V at tt, past the 1.32 V
# stress limit (`unacyc stress` gives the present design's figures, doc/bootstrap_switch.rst).
BOOST_SHARE = 0.92
SMALL = 1e-6               # width of the pump's own devices
TINY = 0.3e-6              # width of the devices that switch x and release the gate
FLOOR_SHARE = 0.25         # of the top-plate switch's resistance, the least that the T/H1 switch may take
# The pump's PMOS share one NWell on the boosted node. Its bottom and side walls are not in the
# switch tables; about 20 um2 of well at 0.1 fF/um2 plus its edge.
WELL_ALLOWANCE = 4e-15
SETTLE_TAUS = 7            # Cb recharges within the hold phase to 0.1 %


def levels(spec):
    return list(np.linspace(spec.vcm - spec.vr, spec.vcm + spec.vr, LEVELS))


def track_capacitance(tables, corner, caps, sc_table, width):
    """C1 with the junctions on its driven plate: the reference selects and the sampling switch."""
    tg = tables.switch("tg", corner)
    nmos = tables.switch("nmos", corner)
    junctions = sum(sc_table[name]["w"] * tg.c_w(min(max(level, 0.0), tables.vdd(corner)))
                    for name, level in (("s1n", caps["vrefn"]), ("s1m", caps["vcm"]), ("s1p", caps["vrefp"])))
    return caps["c1"] + junctions + width * nmos.cj_w(caps["vcm"])


def boosted_parasitics(tables, corner, width, width_in, vin, boost):
    """Capacitance on the boosted node in track: the two gates it drives and the pump's junctions."""
    boot = tables.boot(corner)
    vdd = tables.vdd(corner)
    gates = (width + width_in) * boot.cgg_w(vin, boost)
    pmos, nmos = tables.switch("pmos", corner), tables.switch("nmos", corner)
    high = min(vin + boost, vdd)   # junctions above vdd are read at the table's top
    # MCH's drain and MTOP's two sides on cbp and g, MCS's drain and MPRE's source on g; MXG's gate below
    junctions = 3 * SMALL * pmos.c_w(high) + 2 * SMALL * nmos.c_w(high)
    return gates + junctions + SMALL * boot.cgg_w(vin, boost) + WELL_ALLOWANCE


def boost_of(cb, parasitics, vdd):
    return vdd * cb / (cb + parasitics)


def bandwidth(tables, corner, spec, width, width_in, cb, sc_table, caps):
    """Track bandwidth at every input level: the bootstrapped switch and C1's top-plate switch in series."""
    vdd = tables.vdd(corner)
    boot = tables.boot(corner)
    r_top = tables.switch("tg", corner).r_w(spec.vcm) / sc_table["s1c"]["w"]
    c_track = track_capacitance(tables, corner, {**caps, "vcm": spec.vcm, "vrefn": spec.vrefn,
                                                 "vrefp": spec.vrefp}, sc_table, width)
    result = {}
    for vin in levels(spec):
        boost = vdd
        for _ in range(4):   # the gate capacitance depends on the boost it sets
            boost = boost_of(cb, boosted_parasitics(tables, corner, width, width_in, vin, boost), vdd)
            boost = min(max(boost, boot.boost[0]), boot.boost[-1])
        r_switch = boot.r_w(vin, boost) / width
        result[f"{vin:.3f}"] = {"boost_v": boost, "r_switch": r_switch, "r_top": r_top, "c_track": c_track,
                                "bandwidth_hz": 1 / (2 * math.pi * (r_switch + r_top) * c_track)}
    return result


def size(spec, tables, caps, sc_table, budget, bandwidth_hz, corner="ss_cold"):
    """The bootstrapped T/H1 switch and its pump.

    The switch takes the resistance that C1's top-plate switch leaves within the T/H1
    bandwidth budget on C1 and the junctions of its driven plate, at the boost that Cb keeps
    at ss_cold (BOOST_SHARE of vdd) and the worst input level. Cb is the smallest that keeps that boost after charge sharing with the gates
    and junctions of the boosted node. The record states the bandwidth of every corner with
    Cb as sized and with Cb halved.
    """
    vdd = tables.vdd(corner)
    boot = tables.boot(corner)
    budget_hz = bandwidth_hz * sc_core.BANDWIDTH_MARGIN
    target = BOOST_SHARE * vdd
    r_top = tables.switch("tg", corner).r_w(spec.vcm) / sc_table["s1c"]["w"]
    plates = {**caps, "vcm": spec.vcm, "vrefn": spec.vrefn, "vrefp": spec.vrefp}
    r_worst = max(boot.r_w(vin, target) for vin in levels(spec))
    width = 2 * kit.WMIN
    for _ in range(5):   # the switch's own junction loads C1's driven plate
        r_left = 1 / (2 * math.pi * budget_hz * track_capacitance(tables, corner, plates, sc_table, width)) - r_top
        # where C1's top-plate switch takes the whole budget, the switch gets a quarter of its resistance
        # and the record names the bandwidth that is missed
        r_budget = max(r_left, FLOOR_SHARE * r_top)
        width = sc_core.round_width(r_worst / r_budget)
    width_in = sc_core.round_width(max(width / 2, SMALL))

    parasitics = max(boosted_parasitics(tables, corner, width, width_in, vin, target) for vin in levels(spec))
    cb = parasitics * BOOST_SHARE / (1 - BOOST_SHARE)
    side = round(math.sqrt(cb / kit.MIM_AREA_CAP) / 0.05e-6) * 0.05e-6
    cb = sc_core.unit_capacitance(side)

    # Cb recharges through MCH, a PMOS with its gate at ground and its channel near vdd
    hold = spec.duty / spec.clock_hz - 2 * spec.timing.gap_s
    r_charge = hold / SETTLE_TAUS / cb
    width_charge = sc_core.round_width(max(tables.switch("pmos", corner).r_w(vdd) / r_charge, SMALL))

    n, p = kit.NMOS, kit.PMOS
    rows = [
        ("MSW", n, width, "out", "g", "vin", "vss"),       # sampling switch
        ("MIN", n, width_in, "cbn", "g", "vin", "vss"),    # Cb's bottom plate to vin in track
        ("MDN", n, 3 * SMALL, "cbn", "trk_b", "vss", "vss"),   # and to ground in hold
        ("MCH", p, width_charge, "cbp", "g", "vdd", "cbp"),  # Cb's top plate to vdd in hold
        ("MTOP", p, SMALL, "g", "x", "cbp", "cbp"),       # the gate to Cb's top plate in track
        # MXP holds MTOP off in hold. Its gate is the track phase, not the boosted gate, so that it
        # turns off as MXN turns on; with its gate on g the two fought and the pump did not start.
        ("MXP", p, TINY, "x", "trk", "vdd", "cbp"),
        ("MXN", n, TINY, "x", "trk", "cbn", "vss"),
        ("MXG", n, SMALL, "x", "g", "cbn", "vss"),
        ("MCS", n, SMALL, "g", "vdd", "m", "vss"),        # cascode: g rises to vin + vdd
        ("MOFF", n, TINY, "m", "trk_b", "vss", "vss"),
        # Charges the gate from vdd to about vdd - Vth when the track phase starts. Without it the
        # gate took all its charge from Cb while Cb's bottom plate still floated, which pulled that
        # plate and x to -0.16 V and put 1.37 V across MXN at tt.
        ("MPRE", n, SMALL, "vdd", "trk", "g", "vss"),
    ]
    devices = [{"name": name, "model": model, "w": w, "l": kit.LMIN,
                "nf": kit.fingers(w, finger=kit.SWITCH_FINGER), "d": d, "g": g, "s": s, "b": b}
               for name, model, w, d, g, s, b in rows]
    capacitors = [{"name": "CB", "model": kit.MIM, "w": side, "l": side, "plus": "cbp", "minus": "cbn"}]

    predicted = {}
    for name in budget["corners"]:
        full = bandwidth(tables, name, spec, width, width_in, cb, sc_table, caps)
        half = bandwidth(tables, name, spec, width, width_in, cb / 2, sc_table, caps)
        predicted[name] = {
            "bandwidth_hz": min(level["bandwidth_hz"] for level in full.values()),
            "bandwidth_half_cb_hz": min(level["bandwidth_hz"] for level in half.values()),
            "levels": full,
        }
    unmet = [{"corner": name, "budget": "T/H1 bandwidth, Hz", "predicted": values["bandwidth_hz"],
              "wanted": budget_hz} for name, values in predicted.items() if values["bandwidth_hz"] < budget_hz]
    return {
        "ports": list(PORTS),
        "devices": devices,
        "capacitors": capacitors,
        "sizing": {"r_budget": r_budget, "boost_target_v": target, "parasitics_f": parasitics, "cb_f": cb,
                   "width": width, "width_in": width_in, "width_charge": width_charge,
                   "r_top": r_top, "bandwidth_budget_hz": budget_hz},
        "predicted": predicted,
        "unmet": unmet,
    }
