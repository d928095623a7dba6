import json
import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from unacyc import sim
from unacyc.benches import loop

OUTPUT = "loop_t.txt"
A0 = 1000.0
RO = 1e3
RP = 1e6   # load of the transconductor, so gm = A0 / RP
C3 = 100e-15

# C1 and the amplifier pole of each loop copy
LOOPS = {"input": (200e-15, 4.8e6),
         "doubling": (300e-15, 8e6),
         "hold": (50e-15, 2e6),
         "reset": (100e-15, 12e6)}


def bench_record():
    """The least record that the loop bench writer takes. Only its probe and control lines are used."""
    switch = {"w": 1e-6, "l": 0.13e-6}
    return {"levels": {"vcm": 0.6, "vrefp": 0.8, "vrefn": 0.4, "vthp": 0.7, "vthn": 0.5},
            "blocks": {
                "sc_core": {"ports": ["vg", "vres", "u1", "vcm", "vrefp", "vrefn", "rst", "rst_b", "vdd", "vss"],
                            "switches": {name: switch for name in
                                         ("reset", "transfer", "sample", "reference", "input", "track")},
                            "values": {"c3": C3},
                            "devices": [{"name": "MRST", "d": "vres", "g": "rst", "s": "vg"}],
                            "capacitors": [{"name": "C1", "plus": "vg", "minus": "u1"},
                                           {"name": "C3", "plus": "vg", "minus": "vres"}]},
                "ota": {"ports": ["inp", "inn", "out", "ibias", "vdd", "vss"],
                        "load": {"comparator": {"w": 1e-6, "l": 0.13e-6, "node_v": 0.6}, "wiring": 1e-15},
                        "bias": {"ibias": 10e-6}}}}


def probe_deck():
    """Ideal one-pole amplifiers in the loop bench's probe and control block.

    Copy k has its inverting input on vg<k> and drives a<k> through RO. The
    probe, the dc inductor from b<k> to vg<k>, the alter lines and wrdata come
    unchanged from the netlist writer.
    """
    bench = loop.deck(bench_record(), OUTPUT).splitlines()
    probe = [line for line in bench if re.match(r"(vz|iz|lop)\d+ ", line)]
    assert len(probe) == 3 * len(loop.CONFIGURATIONS)
    control = bench[bench.index(".control"):]

    lines = ["* Tian probe on ideal one-pole amplifiers with a capacitive divider"]
    for k, name in enumerate(loop.CONFIGURATIONS):
        c1, pole = LOOPS[name]
        lines += [f"* {name.upper()}",
                  f"g{k} p{k} 0 vg{k} 0 {A0 / RP:g}",
                  f"rp{k} p{k} 0 {RP:g}",
                  f"cp{k} p{k} 0 {1 / (2 * math.pi * RP * pole):g}",
                  f"e{k} o{k} 0 p{k} 0 1",
                  f"ro{k} o{k} a{k} {RO:g}",
                  f"c3_{k} b{k} vg{k} {C3:g}",
                  f"c1_{k} vg{k} 0 {c1:g}"]
    return lines + probe + control


def hand_figures(c1, pole):
    """Loop gain at 1 kHz and phase margin of the amplifier pole and the pole of RO into C3 in series with C1."""
    beta = C3 / (C3 + c1)
    load_pole = 1 / (2 * math.pi * RO * C3 * c1 / (C3 + c1))

    def magnitude(f):
        return A0 * beta / (math.hypot(1, f / pole) * math.hypot(1, f / load_pole))

    crossing = brentq(lambda f: magnitude(f) - 1, 1e3, 1e10)
    margin = 180 - math.degrees(math.atan(crossing / pole) + math.atan(crossing / load_pole))
    return 20 * math.log10(A0 * beta), margin, crossing


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_probe")
    deck = sim.prepare(folder, probe_deck(), "loop.sp")
    sim.run(deck, ["loop_bench_done"], timeout=300)
    return loop.file_figures(folder / OUTPUT)


@pytest.mark.parametrize("name", loop.CONFIGURATIONS)
def test_probe_gives_hand_loop_gain_and_margin(simulated, name):
    gain_db, margin, crossing = hand_figures(*LOOPS[name])
    figures = simulated["each"][name]

    # the tolerances that doc/ota.rst states
    assert figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.001)


def test_probe_lowest_over_copies(simulated):
    hand = {name: hand_figures(*LOOPS[name]) for name in loop.CONFIGURATIONS}

    assert simulated["loop_gain_config"] == min(hand, key=lambda name: hand[name][0]) == "doubling"
    assert simulated["phase_margin_config"] == min(hand, key=lambda name: hand[name][1]) == "reset"


def test_deck_takes_levels_from_the_record():
    record = bench_record()
    record["levels"] = {"vcm": 0.55, "vrefp": 0.7, "vrefn": 0.4, "vthp": 0.625, "vthn": 0.475}
    lines = loop.deck(record).splitlines()
    for name, value in record["levels"].items():
        assert f"v{name}src {name} 0 {value:g}" in lines
    # each comparator sees its threshold, and sc_core's reset switch is closed in the reset copy only
    assert sum(line.startswith("xr1") and " vthp " in line for line in lines) == len(loop.CONFIGURATIONS)
    cores = [line.split() for line in lines if line.startswith("xsc")]
    assert [core[1:5] for core in cores] == [[f"vg{k}", f"b{k}", f"u1{k}", "vcm"] for k in range(4)]
    assert [core[7:9] for core in cores] == [["0", "vdd"]] * 3 + [["vdd", "0"]]
    assert ".nodeset v(vg0)=0.55 v(a0)=0.55 v(b0)=0.55" in lines


# PROBE AND TIES

EXAMPLE = Path(__file__).resolve().parent / "cases" / "sc_core_record_example.json"


@pytest.mark.parametrize("c3, expected", [(98.56e-15, 3e10), (100e-15, 3e10), (25.33e-15, 2e11), (25.34e-15, 1e11),
                                          (40e-15, 7e10)])
def test_probe_inductance_is_the_least_that_meets_a_thousandth_of_c3(c3, expected):
    # 25.33 fF needs 1.00001e11 H, so the digit rounds up to 2e11; 25.34 fF needs 0.9996e11 H
    w = 2 * math.pi * loop.BOTTOM
    inductance = loop.probe_inductance(c3)
    scale = 10 ** math.floor(math.log10(inductance))
    lower = inductance - scale if inductance > scale else 0.9 * scale   # the next one-digit value down

    assert inductance == pytest.approx(expected)
    assert 1 / (w * w * inductance * c3) <= loop.PROBE_SHARE
    assert 1 / (w * w * lower * c3) > loop.PROBE_SHARE


def example_record():
    return json.loads(EXAMPLE.read_text())


@pytest.mark.parametrize("name, plates", [("input", ["t2", "u2"]), ("doubling", ["t1", "u1"]),
                                          ("hold", ["t1", "u1"]), ("reset", ["t1", "u1", "t2", "u2"])])
def test_plates_that_float_in_each_configuration(name, plates):
    assert loop.floating_plates(example_record(), name) == plates


def test_a_switch_closed_by_its_complement_reaches_its_plates():
    # the PMOS half of a switch has its gate on the complement; either half reaches both nets
    record = example_record()
    sc = record["blocks"]["sc_core"]
    sc["devices"] = [device for device in sc["devices"] if not device["g"] == "s2c"]
    assert "t2" not in loop.floating_plates(record, "hold")
    sc["devices"] = [device for device in sc["devices"] if not device["g"] == "s2c_b"]
    assert "t2" in loop.floating_plates(record, "hold")


def test_deck_ties_floating_plates_only_and_selects_klu():
    lines = loop.deck(example_record()).splitlines()
    ties = [line.split() for line in lines if line.startswith("rtie")]

    assert [tie[1] for tie in ties] == ["xsc0.t2", "xsc0.u2", "xsc1.t1", "u11", "xsc2.t1", "u12",
                                        "xsc3.t1", "u13", "xsc3.t2", "xsc3.u2"]
    assert all(tie[2] == "vcm" and float(tie[3]) == loop.TIE for tie in ties)
    assert ".options klu" in lines
    assert not any("rshunt" in line for line in lines)
    assert [line for line in lines if line.startswith("ac ")] == ["ac dec 40 100 10g"] * 2
    assert [line.split()[3] for line in lines if line.startswith("lop")] == ["3e+10"] * 4
