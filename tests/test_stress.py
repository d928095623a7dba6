import json
from pathlib import Path

import numpy as np
import pytest

from unacyc import cli, kit, sizing, stress
from unacyc import spec as specification

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"
SPEC = ROOT / "specs" / "rsd6_sg13g2.toml"
TIME = np.linspace(0.0, 10e-9, 11)
PEAK = 5


def device(name="m1", model=kit.NMOS, d="d", g="g", s="s", b="b"):
    return {"name": name, "model": model, "d": d, "g": g, "s": s, "b": b}


def pulse(value, base=0.0):
    """A level of base that reaches value at TIME[PEAK] only."""
    wave = np.full(TIME.shape, float(base))
    wave[PEAK] = value
    return wave


def level(value):
    return np.full(TIME.shape, float(value))


def failing(result):
    return sorted((item.device, item.pair, item.forward) for item in result.violations)


# TERMINAL PAIRS
# each case drives one pair to v at the peak while the other pairs and junctions stay inside
PAIRS = {
    "gs": lambda v: {"g": pulse(v), "s": level(0), "d": level(v / 2), "b": level(0)},
    "gd": lambda v: {"g": pulse(v), "d": level(0), "s": level(v / 2), "b": level(0)},
    "ds": lambda v: {"d": pulse(v), "s": level(0), "g": level(0.66), "b": level(0.2)},
    "sg": lambda v: {"s": pulse(v), "g": level(0), "d": level(v / 2), "b": level(0.2)},
}


@pytest.mark.parametrize("case", PAIRS)
@pytest.mark.parametrize("value, fails", [(1.33, True), (1.31, False)])
def test_terminal_pair_just_past_the_rating(case, value, fails):
    result = stress.check(TIME, PAIRS[case](value), [device()], "tt")
    pair = "gs" if case == "sg" else case
    assert failing(result) == ([("m1", pair, False)] if fails else [])
    assert result.largest[pair].value == pytest.approx(value)
    assert result.largest[pair].time == TIME[PEAK]
    if fails:
        assert result.violations[0].corner == "tt"
        assert result.violations[0].limit == kit.VMAX_DEVICE


# GATE OVER BULK
GATE_BULK = {
    (kit.NMOS, "off"): {"g": level(1.4), "s": level(1.2), "d": level(1.2), "b": level(0)},
    (kit.NMOS, "on"): {"g": level(1.4), "s": level(0.6), "d": level(0.6), "b": level(0)},
    (kit.PMOS, "off"): {"g": level(-0.2), "s": level(0), "d": level(0), "b": level(1.2)},
    (kit.PMOS, "on"): {"g": level(-0.2), "s": level(0.6), "d": level(0.6), "b": level(1.2)},
}


@pytest.mark.parametrize("model, state", GATE_BULK)
def test_gate_over_bulk_counts_only_when_off(model, state):
    result = stress.check(TIME, GATE_BULK[model, state], [device(model=model)], "tt")
    if state == "off":
        assert failing(result) == [("m1", "gb", False)]
        assert result.largest["gb"].value == pytest.approx(1.4)
    else:
        assert failing(result) == []
        assert result.largest["gb"] is None


def test_off_threshold_is_passed_in():
    # Vgs of 0.2 V is off under the default and on under a 0.1 V threshold
    voltages = GATE_BULK[kit.NMOS, "off"]
    assert failing(stress.check(TIME, voltages, [device()], "tt", off_threshold=0.1)) == []
    assert failing(stress.check(TIME, voltages, [device()], "tt")) == [("m1", "gb", False)]


def test_bootstrapped_switch_at_ff_passes_in_track_and_hold():
    # vin = 0.8 V and vdd = 1.2 V: the gate sits at 2.0 V in track and at 0 V in hold
    gate = np.where(TIME < 5e-9, 2.0, 0.0)
    result = stress.check(TIME, {"g": gate, "s": level(0.8), "d": level(0.8), "b": level(0)}, [device()], "ff_hot")
    assert failing(result) == []
    assert result.largest["gs"].value == pytest.approx(1.2)
    assert result.largest["gb"].value == pytest.approx(0.0)


# JUNCTIONS
# Each case keeps every other pair inside its limit: the channels that sit high are on, so their
# gate-to-bulk voltage is not judged.
REVERSE = {
    "nmos_db": (kit.NMOS, "db", lambda v: {"d": level(v), "s": level(v - 0.3), "g": level(v + 0.6), "b": level(0)}),
    "nmos_sb": (kit.NMOS, "sb", lambda v: {"s": level(v), "d": level(v - 0.3), "g": level(v + 0.6), "b": level(0)}),
    "pmos_db": (kit.PMOS, "db", lambda v: {"d": level(-0.05), "s": level(0.05), "g": level(-0.65),
                                          "b": level(v - 0.05)}),
    "pmos_well": (kit.PMOS, "well", lambda v: {"s": level(v), "d": level(v), "g": level(v), "b": level(v)}),
}


@pytest.mark.parametrize("case", REVERSE)
@pytest.mark.parametrize("value, fails", [(3.64, True), (3.62, False)])
def test_junction_just_past_its_reverse_rating(case, value, fails):
    model, pair, voltages = REVERSE[case]
    result = stress.check(TIME, voltages(value), [device(model=model)], "tt")
    assert failing(result) == ([("m1", pair, False)] if fails else [])
    assert result.largest["reverse"].value == pytest.approx(value)


FORWARD = {
    "sb": (kit.NMOS, lambda v: {"s": level(-v), "d": level(0.6), "g": level(0), "b": level(0)}),
    "db": (kit.PMOS, lambda v: {"d": level(1.2 + v), "s": level(1.2), "g": level(1.2), "b": level(1.2)}),
    "well": (kit.PMOS, lambda v: {"d": level(-v), "s": level(-v), "g": level(-v), "b": level(-v)}),
}


@pytest.mark.parametrize("pair", FORWARD)
@pytest.mark.parametrize("value, fails", [(0.31, True), (0.29, False)])
def test_forward_bias_past_the_limit(pair, value, fails):
    model, voltages = FORWARD[pair]
    result = stress.check(TIME, voltages(value), [device(model=model)], "tt")
    assert failing(result) == ([("m1", pair, True)] if fails else [])
    assert result.largest["forward"].value == pytest.approx(value)


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    devices = [device("low", g="g1"), device("high", g="g2")][::order]
    voltages = {"g1": pulse(1.1), "g2": pulse(1.25), "s": level(0), "d": level(0.5), "b": level(0)}
    largest = stress.check(TIME, voltages, devices, "ss_hot").largest
    assert (largest["gs"].device, largest["gs"].corner) == ("high", "ss_hot")
    assert largest["gs"].value == pytest.approx(1.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_instant_in_either_order(order):
    gate = np.zeros(TIME.shape)
    gate[[2, 8][::order]] = [1.35, 1.40]
    result = stress.check(TIME, {"g": gate, "s": level(0), "d": level(0.66), "b": level(0)}, [device()], "tt")
    worst = result.violations[0]
    assert (worst.pair, worst.time) == ("gs", TIME[[2, 8][::order][1]])
    assert worst.value == pytest.approx(1.40)


# BROKEN INPUTS
GOOD = {"g": level(1.0), "s": level(0), "d": level(0.5), "b": level(0)}


def test_ground_is_zero_volts():
    result = stress.check(TIME, {"g": level(1.0), "d": level(0.5)}, [device(s="0", b="0")], "tt")
    assert result.largest["gs"].value == pytest.approx(1.0)


@pytest.mark.parametrize("broken, match", [
    ({"b": None}, "no waveform of node b"),
    ({"b": level(0)[:-1]}, "has 10 points"),
    ({"d": pulse(np.nan, 0.5)}, "not finite"),
    ({"g": pulse(np.inf, 1.0)}, "not finite"),
])
def test_broken_waveform_raises(broken, match):
    voltages = {node: wave for node, wave in {**GOOD, **broken}.items() if wave is not None}
    with pytest.raises(stress.StressError, match=match):
        stress.check(TIME, voltages, [device()], "tt")


@pytest.mark.parametrize("changes, match", [
    ({"b": ""}, "no node on terminal b"),
    ({"s": "x9"}, "no waveform of node x9"),
    ({"model": "unknown_nmos"}, "not an lv device"),
])
def test_device_without_a_node_raises(changes, match):
    with pytest.raises(stress.StressError, match=match):
        stress.check(TIME, GOOD, [{**device(), **changes}], "tt")


def test_empty_or_garbled_time_raises():
    with pytest.raises(stress.StressError, match="empty waveform"):
        stress.check([], {node: [] for node in GOOD}, [device()], "tt")
    with pytest.raises(stress.StressError, match="time that is not finite"):
        stress.check(pulse(np.nan), GOOD, [device()], "tt")
    with pytest.raises(stress.StressError, match="no device"):
        stress.check(TIME, GOOD, [], "tt")
    with pytest.raises(stress.StressError, match="named twice"):
        stress.check(TIME, GOOD, [device(), device()], "tt")


# MAPPING AND DECK
BLOCK = {"ports": ["inp", "out", "vdd", "vss"],
         "devices": [device("M1", d="X1", g="inp", s="vss", b="vss"),
                     device("M2", model=kit.PMOS, d="out", g="x1", s="vdd", b="vdd"),
                     device("M3", d="out", g="inp", s="0", b="0")]}


def test_instance_mapping_of_ports_internal_nodes_and_ground():
    flat = stress.map_devices(BLOCK, "xota_Positive", {"inp": "vcm", "out": "VRES_positive", "vss": "0"})
    assert [item["name"] for item in flat] == ["xota_Positive.M1", "xota_Positive.M2", "xota_Positive.M3"]
    assert [tuple(item[key] for key in "dgsb") for item in flat] == [
        ("xota_positive.x1", "vcm", "0", "0"),
        ("vres_positive", "xota_positive.x1", "vdd", "vdd"),
        ("vres_positive", "vcm", "0", "0")]


def test_mapping_refuses_an_unknown_port_or_a_device_without_a_node():
    with pytest.raises(stress.StressError, match="inn is not a port"):
        stress.map_devices(BLOCK, "xota_positive", {"inn": "vg"})
    broken = {**BLOCK, "devices": [{key: value for key, value in BLOCK["devices"][0].items() if key != "g"}]}
    with pytest.raises(stress.StressError, match="device without g"):
        stress.map_devices(broken, "xota_positive", {})


DECK = f"""* stress deck
xota_positive vcm vres_positive vdd 0 ota
xthn_positive u1_positive s1c_t vin_positive 0 {kit.NMOS} w=2u l=0.13u ng=1
vin_positive vin_positive 0 0.4
.control
set num_threads=1
tran 0.1n 10n
quit
.endc
.end
"""


def test_deck_devices_and_their_wrdata():
    record = {"blocks": {"ota": BLOCK}}
    devices = stress.deck_devices(DECK, record)
    assert [item["name"] for item in devices] == [
        "xota_positive.M1", "xota_positive.M2", "xota_positive.M3", "xthn_positive"]
    assert devices[-1] == device("xthn_positive", d="u1_positive", g="s1c_t", s="vin_positive", b="0")
    lines = stress.with_wrdata(DECK, devices).splitlines()
    wrdata = lines[lines.index("quit") - 1].split()
    assert wrdata[:2] == ["wrdata", stress.OUTPUT]
    assert set(wrdata[2:]) == {f"v({node})" for node in ("vcm", "vres_positive", "vdd", "xota_positive.x1",
                                                           "u1_positive", "s1c_t", "vin_positive")}


def test_deck_with_a_wrong_instance_or_no_quit_raises():
    record = {"blocks": {"ota": BLOCK}}
    with pytest.raises(stress.StressError, match="has 3 nodes, ota has 4 ports"):
        stress.deck_devices(DECK.replace("vres_positive vdd 0 ota", "vres_positive vdd ota"), record)
    devices = stress.deck_devices(DECK, record)
    with pytest.raises(stress.StressError, match="no quit"):
        stress.with_wrdata(DECK.replace("quit\n", ""), devices)


def test_report_names_the_largest_and_every_violation():
    # the gate stays at 0.66 V, so the device is never off
    result = stress.check(TIME, PAIRS["ds"](1.33), [device("xota_held.M9")], "ff_cold")
    text = stress.report({"ff_cold": result}, "build/netlist")
    assert "  |Vds|              xota_held.M9 ds 1.330 V at 5.00 ns (limit 1.32 V)\n" in text
    assert "1 violations\n  ff_cold  xota_held.M9 ds 1.330 V" in text
    assert "off |Vgb|          no device off" in text


# VERB

@pytest.fixture
def stub_build(tmp_path):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "record.json").write_text(json.dumps({"hashes": sizing.input_hashes(SPEC, LIMITS)}))
    (tmp_path / "netlist").mkdir()
    for name in ("ota", "sc_core", "bootstrap_switch"):
        (tmp_path / "netlist" / f"{name}.spice").write_text(f"* {name}\n")
    return tmp_path


@pytest.mark.parametrize("value, status", [(1.33, 1), (1.31, 0)])
def test_verb_writes_its_report_and_fails_on_a_violation(stub_build, monkeypatch, capsys, value, status):
    def run(record, ota_netlist, sc_netlist, corners, folder, workers):
        assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
        return {"tt": stress.check(TIME, PAIRS["ds"](value), [device()], "tt")}

    def run_track(record, sc_netlist, bootstrap_netlist, corners, folder, workers):
        return {"tt": stress.check(TIME, PAIRS["ds"](1.2), [device()], "tt")}

    monkeypatch.setattr(stress, "run", run)
    monkeypatch.setattr(stress, "run_track", run_track)
    arguments = ["stress", "--out", str(stub_build), "--netlists", str(stub_build / "netlist")]
    assert cli.main(arguments) == status
    report = (stub_build / "stress" / "report.txt").read_text()
    assert f"m1 ds {value:.3f} V" in report
    assert ("1 violations of the stress limits" in capsys.readouterr().err) == bool(status)


@pytest.mark.parametrize("name", ["sc_core", "bootstrap_switch"])
def test_verb_needs_every_netlist(stub_build, capsys, name):
    (stub_build / "netlist" / f"{name}.spice").unlink()
    assert cli.main(["stress", "--out", str(stub_build), "--netlists", str(stub_build / "netlist")]) == 1
    assert f"{name}.spice is missing" in capsys.readouterr().err


# SCHEMATIC RUN

@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} missing: run make build first")
    return json.loads(RECORD.read_text())


def test_schematic_step_bench_within_every_limit(record, tmp_path):
    corners = specification.corners(LIMITS)
    results = stress.run(record, BUILD / "netlist" / "ota.spice", BUILD / "netlist" / "sc_core.spice",
                         corners, tmp_path, workers=2)
    assert list(results) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    for name, result in results.items():
        assert not result.violations, stress.report({name: result}, "build/netlist")
        # every PMOS well sits at vdd over the substrate, and the switches turn off and on
        vdd = next(corner.vdd for corner in corners if corner.name == name)
        assert result.largest["reverse"].value == pytest.approx(vdd, abs=1e-3)
        assert result.largest["gb"] is not None and result.largest["gs"].value > 0.5


def test_schematic_track_bench_within_every_limit(record, tmp_path):
    """The bootstrapped switch: its gate rides at vin + about vdd, while no pair of terminals exceeds 1.32 V."""
    corners = specification.corners(LIMITS)
    results = stress.run_track(record, BUILD / "netlist" / "sc_core.spice",
                               BUILD / "netlist" / "bootstrap_switch.spice", corners, tmp_path, workers=2)
    assert list(results) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    for name, result in results.items():
        assert not result.violations, stress.report({name: result}, "build/netlist", "track")
        # the boosted gate's pull-down and the pump's NWell sit well above vdd over the substrate
        vdd = next(corner.vdd for corner in corners if corner.name == name)
        assert result.largest["reverse"].value > vdd + 0.4
