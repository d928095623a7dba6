import dataclasses
import json
import math
from pathlib import Path

import pytest

from unacyc import kit, loop, netlist, spec as specification
from unacyc.sizing import budget, ota
from unacyc.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
OTA_NETLIST = BUILD / "netlist" / "ota.spice"


@pytest.fixture(scope="module")
def spec():
    return specification.read(ROOT / "specs" / "rsd6_sg13g2.toml")


@pytest.fixture(scope="module")
def tables():
    # the build step makes them; a missing folder fails here
    return Tables(BUILD / "tables")


@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} missing: run make build first")
    return json.loads(RECORD.read_text())


def with_budget(spec, **changes):
    return dataclasses.replace(spec, budget=dataclasses.replace(spec.budget, **changes))


# CAPACITORS

def test_unit_capacitor_matches_the_kit_model():
    # 4 um x 4 um: 16 um^2 at 1.5 fF/um^2 and 16 um of edge at 0.04 fF/um
    assert budget.unit_capacitance(4e-6) == pytest.approx(24.64e-15, rel=1e-6)


def test_capacitors_from_units_and_ktc(spec):
    caps = budget.capacitors(spec)
    assert caps["c1"] == caps["c2"] == caps["c3"] == pytest.approx(4 * 24.64e-15)
    # kT/C of 98.6 fF at 85 C, by hand: sqrt(1.38e-23 * 358.15 / 98.56e-15) = 224 uV
    assert caps["ktc_noise_v"] == pytest.approx(224e-6, rel=0.01)
    assert caps["ratio_sigma"] == pytest.approx(0.0025 * math.sqrt(2 / 4), rel=1e-6)


def test_ktc_just_past_a_tenth_of_an_lsb_fails(spec):
    # a tenth of an LSB is 625 uV: one 1.3 um unit gives 2.6 fF and 1.2 mV, 2.4 um units pass
    with pytest.raises(ValueError, match="kT/C"):
        budget.capacitors(with_budget(spec, unit_cap_um=1.3, units_per_cap=1))
    budget.capacitors(with_budget(spec, unit_cap_um=2.0, units_per_cap=4))


def test_configurations_by_hand():
    caps = {"c1": 100e-15, "c2": 100e-15, "c3": 100e-15}
    configs = budget.configurations(caps, cp=50e-15, load=30e-15, c_track=110e-15)
    assert configs["input"]["beta"] == pytest.approx(100 / 250)
    assert configs["hold"]["beta"] == pytest.approx(100 / 150)
    assert configs["reset"]["beta"] == 1.0
    assert configs["input"]["load"] == pytest.approx(100 * 150 / 250 * 1e-15 + 30e-15)
    assert configs["hold"]["load"] == pytest.approx(100 * 50 / 150 * 1e-15 + 110e-15 + 30e-15)


# SWITCHES

def test_switch_widths_meet_their_time_constants(spec, tables):
    caps = budget.capacitors(spec)
    sw = budget.switches(spec, tables, caps)
    r_w = tables.switch("tg", "ss_cold").r_w(spec.vcm)
    # reset: C3 cleared to 0.1 mV from a full residue of 200 mV within the phase
    tau = r_w / sw["reset"]["w"] * caps["c3"]
    assert 0.48 / spec.clock_hz / tau > math.log(spec.vr / 1e-4)
    # transfer: the switch RC is at most a fifth of the settling time constant
    settle_tau = spec.budget.settle_time_s / math.log(1 / spec.budget.settle_fraction)
    assert r_w / sw["transfer"]["w"] * caps["c1"] <= settle_tau / 5 * 1.001


# OTA DEVICES

def test_pair_area_holds_the_offset_share(spec, tables, record):
    pair = [device for device in record["ota"]["devices"] if device.get("group") == "pair"]
    assert len(pair) == 2 and pair[0]["w"] == pair[1]["w"] and pair[0]["l"] == pair[1]["l"]
    area = pair[0]["w"] * pair[0]["l"]
    sigma = math.sqrt(2) * ota.AVT_NMOS / math.sqrt(area)
    assert sigma <= ota.FIXED["offset_sigma"] * 1.001
    assert pair[0]["nf"] % 4 == 0


def test_fingers_stay_inside_the_model_width():
    assert kit.fingers(4e-6) == 1
    assert kit.fingers(4.01e-6) == 2
    assert kit.fingers(44e-6) == 11
    assert kit.fingers(4.01e-6, even=True) == 2
    assert kit.fingers(9e-6, even=True) == 4


def test_record_holds_every_prediction(record):
    corners = record["predicted"]["corners"]
    assert set(corners) == set(ota.CORNERS)
    for figures in corners.values():
        assert set(figures["configs"]) == set(netlist.CONFIGURATIONS)
        for config in figures["configs"].values():
            for key in ("beta", "load", "loop_gain_db", "crossing_hz", "phase_margin_deg"):
                assert math.isfinite(config[key])
        assert math.isfinite(figures["unity_hz"]) and math.isfinite(figures["a0_db"])
    assert 0 < record["predicted"]["supply_current_a"] < 100e-6


# PREDICTIONS AGAINST THE LOOP BENCH ON THE SCHEMATIC

@pytest.fixture(scope="module")
def simulated(record, tmp_path_factory):
    if not OTA_NETLIST.is_file():
        pytest.fail(f"{OTA_NETLIST} missing: run make build first")
    folder = tmp_path_factory.mktemp("loop")
    return loop.run_corners(record, OTA_NETLIST, folder, workers=2)


def ratio(a, b):
    return max(a / b, b / a)


# Listed misses of the model (unacyc:miss:prediction-model on signoff/pending)
GAIN_MISS = pytest.mark.xfail(strict=True, reason="loop gain predicted 3.8 to 3.9 dB off the bench "
                                                  "(input at ss_cold, hold at ff_hot), past a factor of 1.5")
MARGIN_MISS = pytest.mark.xfail(strict=True, reason="reset phase margin predicted 48 deg against 76 deg "
                                                    "on the bench at tt, a factor of 1.58")


def corners_with(miss, marked):
    return [pytest.param(corner, marks=miss) if corner in marked else corner for corner in ota.CORNERS]


@pytest.mark.parametrize("corner", corners_with(GAIN_MISS, ("ss_cold", "ff_hot")))
def test_predicted_loop_gain_and_crossing_within_1_5(record, simulated, corner):
    predicted = record["predicted"]["corners"][corner]["configs"]
    measured = simulated[corner]["each"]
    for name in netlist.CONFIGURATIONS:
        gain = 10 ** (predicted[name]["loop_gain_db"] / 20), 10 ** (measured[name]["loop_gain_db"] / 20)
        assert ratio(*gain) <= 1.5, (name, predicted[name]["loop_gain_db"], measured[name]["loop_gain_db"])
        assert ratio(predicted[name]["crossing_hz"], measured[name]["crossing_hz"]) <= 1.5, name


@pytest.mark.parametrize("corner", corners_with(MARGIN_MISS, ("tt",)))
def test_predicted_phase_margin_within_1_5(record, simulated, corner):
    predicted = record["predicted"]["corners"][corner]["configs"]
    measured = simulated[corner]["each"]
    for name in netlist.CONFIGURATIONS:
        assert ratio(predicted[name]["phase_margin_deg"], measured[name]["phase_margin_deg"]) <= 1.5, name


def test_loop_gain_against_a0_beta_by_hand(spec, tables, record, simulated):
    """A0 from the table's gm and gds at the sized currents, beta from the capacitors."""
    devices = {device["name"]: device for device in record["ota"]["devices"]}
    x = record["search"]["variables"]
    fixed = record["search"]["fixed"]
    nm, pm = tables.mos("nmos", "tt"), tables.mos("pmos", "tt")
    side = (x["i_tail"] - fixed["i_branch"]) / 2

    def point(name, table, current, vds, vsb=0.0):
        device = devices[name]
        return ota.bias_point(table, device["l"], device["w"], current, vds, vsb)

    pair = point("M2", nm, side, 0.2, 0.25)
    cascode = point("M4", nm, side, 0.25, 0.45)
    pcascode = point("M6", pm, side, 0.25)
    mirror = point("M8", pm, side, 0.2)
    driver = point("M9", pm, x["i_out"], 0.6)
    sink = point("M10", nm, x["i_out"], 0.6)
    r1 = 1 / (cascode["gds"] * pair["gds"] / cascode["gm"] + pcascode["gds"] * mirror["gds"] / pcascode["gm"])
    a0 = pair["gm"] * r1 * driver["gm"] / (driver["gds"] + sink["gds"])
    caps = record["capacitors"]
    cp = record["predicted"]["corners"]["tt"]["cp"]
    beta = caps["c3"] / (caps["c3"] + caps["c1"] + cp)
    by_hand = 20 * math.log10(a0 * beta)
    measured = simulated["tt"]["each"]["input"]["loop_gain_db"]
    # 3.5 dB is a factor of 1.5, so a factor of 2 in A0 or beta is caught
    assert abs(by_hand - measured) < 3.5, (by_hand, measured)


def test_unmet_budgets_are_named_in_the_record(record):
    unmet = record["search"]["unmet"]
    assert (record["search"]["shortfall"] > 0) == bool(unmet)
    for miss in unmet:
        assert miss["corner"] in ota.CORNERS and miss["budget"]
        assert math.isfinite(miss["predicted"]) and math.isfinite(miss["wanted"])
