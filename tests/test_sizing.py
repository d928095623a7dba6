import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import gate_resistance
from unacyc import kit, sim, sizing
from unacyc import spec as specification
from unacyc.benches import loop, ota_op, step, vg_node
from unacyc.sizing import budget, ota, sc_core
from unacyc.spec import SpecError
from unacyc.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
OTA_NETLIST = BUILD / "netlist" / "ota.spice"
SC_NETLIST = BUILD / "netlist" / "sc_core.spice"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"
FAST = ROOT / "tests" / "cases" / "spec_fast.toml"
CORNER_NAMES = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


@pytest.fixture(scope="module")
def spec():
    return specification.read(ROOT / "specs" / "rsd6_sg13g2.toml")


@pytest.fixture(scope="module")
def limits():
    return specification.limits(LIMITS)


@pytest.fixture(scope="module")
def cell(spec, limits):
    return budget.cell_budget(spec, limits)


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


def corner(name):
    return next(item for item in specification.corners(LIMITS) if item.name == name)


# CELL BUDGET

def test_budget_from_inputs_and_limits(cell):
    # 50 ns transfer phase less two 1 ns gaps and 8 ns for the comparators; 75 % of it linear
    assert cell["settle_time_s"] == pytest.approx(40e-9)
    assert cell["settle_tau_s"] == pytest.approx(30e-9 / math.log(1000))
    assert cell["crossing_hz"] == pytest.approx(36.65e6, rel=1e-3)
    assert cell["loop_gain_db"] == 61 and cell["phase_margin_deg"] == 60
    assert cell["i_tail_a"] == pytest.approx((14e-6, 30e-6))


def test_settling_limit_caps_a_slower_clock(spec, limits):
    slow = dataclasses.replace(spec, clock_hz=5e6)
    assert slow.settle_window == pytest.approx(90e-9)
    assert budget.cell_budget(slow, limits)["settle_time_s"] == pytest.approx(40e-9)


def test_bias_at_the_current_limit_fails(spec, limits):
    budget.cell_budget(dataclasses.replace(spec, ibias_a=99.9e-6), limits)
    with pytest.raises(SpecError, match="bias.ibias_a"):
        budget.cell_budget(dataclasses.replace(spec, ibias_a=100e-6), limits)


# CAPACITORS

def test_unit_capacitor_against_an_ac_run(tmp_path):
    lines = sim.header("* cap_cmim 4 um unit", corner("tt"))
    lines += ["vin a 0 dc 0 ac 1", f"xc a 0 {kit.MIM} w=4u l=4u m=1"]
    lines += sim.control(["ac lin 1 1meg 1meg", "let cunit = abs(imag(i(vin)))/(2*pi*1e6)", "print cunit"])
    measured = sim.run(sim.prepare(tmp_path, lines), ["cunit"])["cunit"]
    assert sc_core.unit_capacitance(4e-6) == pytest.approx(measured, rel=0.02)


def test_capacitors_from_units_and_ktc(spec, cell):
    caps = sc_core.capacitors(spec, cell)
    assert caps["c1"] == caps["c2"] == caps["c3"] == pytest.approx(4 * 24.64e-15, rel=1e-3)
    # kT/C of 98.6 fF at 85 C, by hand: sqrt(1.38e-23 * 358.15 / 98.56e-15) = 224 uV
    assert caps["ktc_noise_v"] == pytest.approx(224e-6, rel=0.01)
    # 1 % um over a 4 um side is 0.25 % a unit; two capacitors of four units differ by 0.177 %
    assert caps["ratio_sigma"] == pytest.approx(0.00177, rel=0.01)


@pytest.mark.parametrize("side, fails", [(2.85, True), (2.86, False)])
def test_ktc_just_past_a_tenth_of_an_lsb(spec, cell, side, fails):
    # a tenth of the 6.25 mV LSB is 625 uV, which kT/C at 85 C reaches at 12.66 fF:
    # one unit of 2.85 um holds 12.64 fF, one of 2.86 um 12.73 fF
    chosen = with_budget(spec, unit_cap_um=side, units_per_cap=1)
    if fails:
        with pytest.raises(SpecError, match="budget.unit_cap_um, budget.units_per_cap, adc.bits"):
            sc_core.capacitors(chosen, cell)
    else:
        sc_core.capacitors(chosen, cell)


def test_configurations_by_hand():
    caps = {"c1": 100e-15, "c2": 100e-15, "c3": 100e-15}
    configs = sc_core.configurations(caps, cp=50e-15, load=30e-15, c_track=110e-15)
    assert configs["input"]["beta"] == pytest.approx(100 / 250)
    assert configs["hold"]["beta"] == pytest.approx(100 / 150)
    assert configs["reset"]["beta"] == 1.0
    assert configs["input"]["load"] == pytest.approx(100 * 150 / 250 * 1e-15 + 30e-15)
    assert configs["hold"]["load"] == pytest.approx(100 * 50 / 150 * 1e-15 + 110e-15 + 30e-15)


# SWITCHES AGAINST AN OP RUN

def test_transfer_and_reset_switches_against_op_runs(record, cell, tmp_path):
    sc = record["blocks"]["sc_core"]
    caps, table = sc["values"], sc["switch_table"]
    vcm = record["levels"]["vcm"]
    cold = corner("ss_cold")
    # equal NMOS and PMOS widths here, a little more resistance than the drawn gates with a wider PMOS
    transfer = sum(gate_resistance(tmp_path / name, cold, table[name]["w"], vcm) for name in ("s1t", "s1m"))
    reset = gate_resistance(tmp_path / "rst", cold, table["rst"]["w"], vcm)
    # the series pair of the transfer path takes a fifth of the settling time constant (5.79 ns)
    assert transfer * caps["c1"] <= 40e-9 / math.log(1000) / 5 * 1.05
    # the reset switch clears 200 mV on C3 to 0.1 mV within the 48 ns of a phase
    assert 48e-9 / (reset * caps["c3"]) >= math.log(0.2 / 1e-4)


# OTA DEVICES

def test_pair_area_holds_the_offset_share(record):
    pair = [device for device in record["blocks"]["ota"]["devices"] if device.get("group") == "pair"]
    assert len(pair) == 2 and pair[0]["w"] == pair[1]["w"] and pair[0]["l"] == pair[1]["l"]
    # 3.9 mV um of the kit's NMOS for each device, sqrt(2) for the pair, 1.3 mV share
    sigma = math.sqrt(2) * 3.9e-3 / math.sqrt(pair[0]["w"] * pair[0]["l"] * 1e12)
    assert sigma <= 1.3e-3 * 1.001
    assert pair[0]["nf"] % 4 == 0


def test_fingers_stay_inside_the_model_width():
    assert kit.fingers(4e-6) == 1
    assert kit.fingers(4.01e-6) == 2
    assert kit.fingers(44e-6) == 11
    assert kit.fingers(4.01e-6, even=True) == 2
    assert kit.fingers(9e-6, even=True) == 4


def test_record_ties_levels_and_inputs(record):
    assert record["levels"] == pytest.approx({"vcm": 0.6, "vrefp": 0.8, "vrefn": 0.4, "vthp": 0.7, "vthn": 0.5})
    assert set(record["hashes"]) == {"spec", "limits"} and all(len(value) == 64 for value in record["hashes"].values())
    cc = next(cap for cap in record["blocks"]["ota"]["capacitors"] if cap["name"] == "CC")
    low, high = record["blocks"]["ota"]["search"]["space"]["cc"]
    assert low <= cc["w"] * cc["l"] * 1.5e-3 * 1.02 and cc["w"] * cc["l"] * 1.5e-3 <= high * 1.02


def test_record_holds_every_prediction(record):
    corners = record["blocks"]["ota"]["predicted"]["corners"]
    assert sorted(corners) == sorted(CORNER_NAMES)
    for figures in corners.values():
        assert sorted(figures["configs"]) == sorted(loop.CONFIGURATIONS)
        for config in figures["configs"].values():
            for key in ("beta", "load", "loop_gain_db", "crossing_hz", "phase_margin_deg"):
                assert math.isfinite(config[key])
        assert math.isfinite(figures["unity_hz"]) and math.isfinite(figures["a0_db"])
    assert 0 < record["blocks"]["ota"]["predicted"]["supply_current_a"] < 100e-6


def test_unmet_budgets_are_named_in_the_record(record):
    search = record["blocks"]["ota"]["search"]
    assert (search["shortfall"] > 0) == bool(search["unmet"])
    for miss in search["unmet"]:
        assert miss["corner"] in CORNER_NAMES and miss["budget"]
        assert math.isfinite(miss["predicted"]) and math.isfinite(miss["wanted"])


# A SECOND SPECIFICATION

@pytest.fixture(scope="module")
def fast_record(limits, tmp_path_factory):
    return sizing.size(specification.read(FAST), limits, BUILD / "tables",
                       tmp_path_factory.mktemp("fast") / "record.json")


def test_faster_clock_and_smaller_range_move_the_budgets(record, fast_record):
    # twice the clock: 25 ns phase less 10 ns leaves 15 ns, so the crossing needed grows 2.7 times
    assert fast_record["budget"]["settle_time_s"] == pytest.approx(15e-9)
    assert fast_record["budget"]["crossing_hz"] > 2.5 * record["budget"]["crossing_hz"]
    # 150 mV of residue reference instead of 200 mV, so the output swings less
    assert fast_record["budget"]["swing_v"] == pytest.approx(0.2)
    # C3 is cleared in 23 ns instead of 48 ns from 150 mV instead of 200 mV: about twice the reset switch
    fast_reset = fast_record["blocks"]["sc_core"]["switches"]["reset"]["w"]
    assert fast_reset >= 1.8 * record["blocks"]["sc_core"]["switches"]["reset"]["w"]
    assert fast_record["levels"]["vrefp"] == pytest.approx(0.75) and fast_record["levels"]["vthn"] == pytest.approx(0.525)


# Listed miss (unacyc:miss:second-spec-speed): both designs reach the top of the tail-current range,
# and the faster one the floor of Cc, so the faster clock gets no faster OTA.
SPEED_MISS = pytest.mark.xfail(strict=True, reason="tail current at the top of its range for both specifications "
                                                   "and Cc at its 300 fF floor for the faster one")


@SPEED_MISS
def test_faster_clock_sizes_a_faster_ota(record, fast_record):
    fast_ota, slow_ota = fast_record["blocks"]["ota"], record["blocks"]["ota"]
    assert fast_ota["predicted"]["supply_current_a"] >= slow_ota["predicted"]["supply_current_a"]
    for name in CORNER_NAMES:
        slow = slow_ota["predicted"]["corners"][name]["configs"]["input"]["crossing_hz"]
        quick = fast_ota["predicted"]["corners"][name]["configs"]["input"]["crossing_hz"]
        assert quick > 1.2 * slow, name


# PREDICTIONS AGAINST THE SCHEMATIC

@pytest.fixture(scope="module")
def loop_folder(record, limits, tmp_path_factory):
    """The loop bench on the schematic at every corner: its folder and its figures."""
    for path in (OTA_NETLIST, SC_NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make build first")
    folder = tmp_path_factory.mktemp("loop")
    return folder, loop.run_corners(record, [OTA_NETLIST, SC_NETLIST], folder, limits.corners, workers=2)


@pytest.fixture(scope="module")
def simulated(loop_folder):
    return loop_folder[1]


@pytest.fixture(scope="module")
def loop_run(loop_folder):
    """Frequency and loop gain of the input transfer at tt."""
    names = ["vb_input", "va_input", "ip_input"]
    frequency, columns = loop.read_complex(loop_folder[0] / "tt" / loop.OUTPUT, names)
    return frequency, loop.tian(*(columns[name] for name in names))


@pytest.fixture(scope="module")
def operating_points(record, limits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return ota_op.run_corners(record, OTA_NETLIST, folder, limits.corners, workers=2)


def ratio(a, b):
    return max(a / b, b / a)


# Listed misses of the model (unacyc:miss:prediction-model on signoff/pending)
GAIN_MISS = pytest.mark.xfail(strict=True, reason="loop gain past a factor of 1.5 from the bench: 3.5 to 3.7 dB "
                                                  "low in hold and reset at ff_hot, 4.4 dB high in reset at ss_hot, "
                                                  "where the steered current pushes the cascodes further below "
                                                  "their saturation edge than the model's node voltages say")


def corners_with(miss, marked):
    return [pytest.param(name, marks=miss) if name in marked else name for name in CORNER_NAMES]


@pytest.mark.parametrize("name", corners_with(GAIN_MISS, ("ss_hot", "ff_hot")))
def test_predicted_loop_gain_and_crossing_within_1_5(record, simulated, name):
    predicted = record["blocks"]["ota"]["predicted"]["corners"][name]["configs"]
    measured = simulated[name]["each"]
    for config in loop.CONFIGURATIONS:
        gain = 10 ** (predicted[config]["loop_gain_db"] / 20), 10 ** (measured[config]["loop_gain_db"] / 20)
        assert ratio(*gain) <= 1.5, (config, predicted[config]["loop_gain_db"], measured[config]["loop_gain_db"])
        assert ratio(predicted[config]["crossing_hz"], measured[config]["crossing_hz"]) <= 1.5, config


# A listed miss of the model: at ss_cold it predicts 10.3 to 10.8 deg less phase margin than the
# schematic loop bench in the input, doubling and hold configurations.
PHASE_MISS = pytest.mark.xfail(strict=True, reason="phase margin predicted 10.3 to 10.8 deg below the schematic "
                                                   "loop bench in the transfers and in hold at ss_cold")


@pytest.mark.parametrize("name", corners_with(PHASE_MISS, ("ss_cold",)))
def test_predicted_phase_margin_within_10_deg(record, simulated, name):
    predicted = record["blocks"]["ota"]["predicted"]["corners"][name]["configs"]
    measured = simulated[name]["each"]
    for config in loop.CONFIGURATIONS:
        assert abs(predicted[config]["phase_margin_deg"] - measured[config]["phase_margin_deg"]) <= 10.0, \
            (config, predicted[config]["phase_margin_deg"], measured[config]["phase_margin_deg"])


def test_loop_gain_against_a0_beta_by_hand(tables, record, simulated):
    """A0 from the table's gm and gds at the sized currents, beta from the capacitors."""
    block = record["blocks"]["ota"]
    devices = {device["name"]: device for device in block["devices"]}
    x = block["search"]["variables"]
    fixed = block["search"]["fixed"]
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
    caps = record["blocks"]["sc_core"]["values"]
    cp = block["predicted"]["corners"]["tt"]["cp"]
    beta = caps["c3"] / (caps["c3"] + caps["c1"] + cp)
    by_hand = 20 * math.log10(a0 * beta)
    measured = simulated["tt"]["each"]["input"]["loop_gain_db"]
    # 3.5 dB is a factor of 1.5, so a factor of 2 in A0 or beta is caught
    assert abs(by_hand - measured) < 3.5, (by_hand, measured)


def test_current_against_the_sum_of_the_branches(record, operating_points):
    block = record["blocks"]["ota"]
    x = {**block["search"]["fixed"], **block["search"]["variables"]}
    by_hand = block["bias"]["ibias"] + x["i_tail"] + x["i_out"] + 2 * x["i_branch"]
    for name, values in operating_points.items():
        assert ratio(values["current_a"], by_hand) <= 1.5, (name, values["current_a"], by_hand)


def test_steering_switches_are_left_out_of_the_saturation_margins(record, operating_points):
    devices = record["blocks"]["ota"]["devices"]
    switches = {device["name"] for device in devices if device.get("switch")}
    assert switches == {"MS1", "MS2", "MS3", "MS4"}
    for values in operating_points.values():
        assert set(values["margins_v"]) == {device["name"] for device in devices} - switches


def test_record_holds_the_offset_split_and_its_yield(record):
    split = record["budget"]["offsets"]
    assert (split["ota_sigma_v"], split["comparator_sigma_v"], split["injection_mean_v"]) == (1.5e-3, 1.2e-3, 1e-3)
    # the binding row asks 38 of 40; the split must give it with 99 % at the lower bound of its share
    assert split["p_38_of_40_lower"] >= 0.99
    assert split["p_40_of_40"] < split["p_38_of_40"] <= 1.0
    assert split["ratio_sigma"] == pytest.approx(0.00177, rel=0.01)


# SC_CORE'S VIRTUAL GROUND AGAINST THE SIZING

@pytest.fixture(scope="module")
def virtual_ground(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vg_node")
    return {name: vg_node.compare(record, vg_node.run(record, corner(name), [SC_NETLIST], folder), name)
            for name in ("tt", "ss_cold")}


def test_parasitic_on_the_virtual_ground_against_the_estimate(virtual_ground):
    # a factor of 1.5 either way, which a doubled junction or plate estimate would break
    assert 1 / 1.5 <= virtual_ground["tt"]["cp_ratio"] <= 1.5, virtual_ground["tt"]


def test_transfer_path_resistance_against_the_switch_table(virtual_ground):
    assert 1 / 1.5 <= virtual_ground["ss_cold"]["r_ratio"] <= 1.5, virtual_ground["ss_cold"]


# OFFSET OF THE OTA

def mirror_gm_ratio(record, folder):
    """gm7/gm1 from an op run of the schematic OTA in unity feedback at tt."""
    ota = record["blocks"]["ota"]
    devices = {device["name"]: device for device in ota["devices"]}
    lines = sim.header("* gm of the input pair and the PMOS mirror", corner("tt"))
    lines += [f".include {OTA_NETLIST}", "vsup vdd 0 {vdd}", f"vcmsrc vcm 0 {record['levels']['vcm']:g}",
              f"ib vdd ibias {ota['bias']['ibias']:g}", ota_op.follower(ota)]
    prints = []
    for name in ("M1", "M7"):
        vector = kit.op_vector(f"xdut.x{name.lower()}", devices[name]["model"], "gm")
        prints += [f"let gm_{name.lower()} = {vector}", f"print gm_{name.lower()}"]
    values = sim.run(sim.prepare(folder, lines + sim.control(["op", *prints])), ["gm_m1", "gm_m7"])
    return values["gm_m7"] / values["gm_m1"]


def test_offset_table_against_an_op_run(record, tmp_path):
    block = record["blocks"]["ota"]
    devices = {device["name"]: device for device in block["devices"]}
    table = block["offset"]
    # sqrt(2) x 3.9 mV um over the root of the pair's area, and 2.2 mV um for the PMOS mirror,
    # which reaches the input through gm7/gm1 of the simulated operating point
    area_pair = devices["M1"]["w"] * devices["M1"]["l"] * 1e12
    area_mirror = devices["M7"]["w"] * devices["M7"]["l"] * 1e12
    pair = math.sqrt(2) * 3.9e-3 / math.sqrt(area_pair)
    mirror = math.sqrt(2) * 2.2e-3 / math.sqrt(area_mirror) * mirror_gm_ratio(record, tmp_path)
    assert table["pair_v"] == pytest.approx(pair, rel=1e-3)
    assert table["mirror_at_input_v"] == pytest.approx(mirror, rel=0.1)
    assert table["total_v"] == pytest.approx(math.hypot(pair, mirror), rel=0.05)


def test_offset_table_against_a_monte_carlo(record, tmp_path):
    # 40 fixed-seed mismatch samples of the schematic OTA at tt, a second simulation of the table
    offsets_v = ota_op.offset_monte_carlo(record, OTA_NETLIST, tmp_path, corner("tt"), samples=40, workers=2)
    sigma = float(np.std(offsets_v, ddof=1))
    assert ratio(sigma, record["blocks"]["ota"]["offset"]["total_v"]) <= 1.5, sigma


# SETTLING AGAINST A HAND ESTIMATE

STEP_V = 0.2     # the full-scale transfer moves vres by vr


@pytest.fixture(scope="module")
def settled(record, limits, tmp_path_factory):
    """Step bench at tt on the schematic."""
    corner = next(c for c in limits.corners if c.name == "tt")
    deck = sim.prepare(tmp_path_factory.mktemp("step"), sim.corner_deck(step.deck(record), corner,
                                                                        (OTA_NETLIST, SC_NETLIST)), "run.sp")
    sim.run_many([sim.Job(deck, ("step_bench_done",))], 1)
    return step.figures(*step.read(deck.parent, log="run.log"))


def slewing(record):
    variables = record["blocks"]["ota"]["search"]["variables"]
    return STEP_V / (variables["i_tail"] / variables["cc"])


def test_transfer_settling_against_single_pole_and_slew(record, simulated, settled):
    """The slowest transfer against tau ln(1000) from the loop bench's crossing plus the slewing of CC by the tail."""
    tau = 1 / (2 * math.pi * simulated["tt"]["each"]["input"]["crossing_hz"])
    estimate = tau * math.log(1000) + slewing(record)
    measured = max(settled["settle_positive_ns"], settled["settle_negative_ns"]) * 1e-9
    assert max(measured / estimate, estimate / measured) <= 1.5, (measured, estimate)


def test_transfer_settling_against_the_closed_loop_response(record, loop_run, settled):
    """The slowest transfer against the step response of 1/(1 + T) from the loop bench's input loop, plus slewing.

    A second simulation of the settling figure: within 1.2 either way, so that a bench twice as slow or fast fails.
    """
    frequency, gain = loop_run
    estimate = loop.settling_estimate(frequency, gain) + slewing(record)
    measured = max(settled["settle_positive_ns"], settled["settle_negative_ns"]) * 1e-9
    assert max(measured / estimate, estimate / measured) <= 1.2, (measured, estimate)
