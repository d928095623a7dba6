import json
import math
from pathlib import Path

import pytest

from unacyc import kit, sim
from unacyc import spec as specification
from unacyc.benches import loop, vg_node

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
OTA_NETLIST = BUILD / "netlist" / "ota.spice"
SC_NETLIST = BUILD / "netlist" / "sc_core.spice"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"

# small-signal quantities of the input copy's OTA, from the operating point of the loop deck
QUANTITIES = {"M1": ("gm", "cgd", "cgb", "cgdol"),
              "M2": ("gds",),
              "M4": ("gm", "gmb", "gds"),
              "M6": ("gm", "gmb", "gds"),
              "M8": ("gds",),
              "M9": ("gm", "gds"),
              "M10": ("gds",)}


def op_lines(record):
    """Control lines that find the operating point and print each quantity as name_quantity."""
    models = {device["name"]: device["model"] for device in record["blocks"]["ota"]["devices"]}
    lines, names = ["op"], []
    for device, quantities in QUANTITIES.items():
        for quantity in quantities:
            name = f"{device.lower()}_{quantity}"
            lines += [f"let {name} = {kit.op_vector(f'xota0.x{device.lower()}', models[device], quantity)}",
                      f"print {name}"]
            names.append(name)
    return lines, names


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """The loop bench at tt on the schematic with the OTA's operating point printed, the same
    deck on Sparse, and sc_core's capacitance on vg in the input transfer."""
    for path in (RECORD, OTA_NETLIST, SC_NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make build first")
    record = json.loads(RECORD.read_text())
    tt = next(corner for corner in specification.corners(LIMITS) if corner.name == "tt")
    folder = tmp_path_factory.mktemp("loop_hand")

    deck = loop.corner_deck(record, tt, [OTA_NETLIST, SC_NETLIST]).splitlines()
    prints, names = op_lines(record)
    start = deck.index("set num_threads=1") + 1
    deck[start:start] = prints
    # how closely the pair's source follows vg at 1 kHz (point 40 of the first sweep)
    first_ac = deck.index(f"ac dec 40 {loop.BOTTOM:g} 10g", start) + 1
    deck[first_ac:first_ac] = ["let follow = mag(v(xota0.tail)[40]/v(vg0)[40])", "print follow"]
    names.append("follow")
    sparse = [".options sparse" if line == ".options klu" else line for line in deck]
    capacitance, capacitance_names = vg_node.capacitance_deck(record, tt, [SC_NETLIST], "input")
    jobs = [sim.Job(sim.prepare(folder / "loop", deck, "loop.sp"), tuple(names + ["loop_bench_done"])),
            sim.Job(sim.prepare(folder / "sparse", sparse, "loop.sp"), ("loop_bench_done",)),
            sim.Job(sim.prepare(folder / "cvg", capacitance), tuple(capacitance_names))]
    values, _, capacitances = sim.run_many(jobs, workers=2)
    figures = loop.file_figures(folder / "loop" / loop.OUTPUT)
    frequency, _ = loop.read_complex(folder / "loop" / loop.OUTPUT, ["vb_input"])
    assert frequency[40] == pytest.approx(1e3)
    return record, values, capacitances["cvg"], figures, folder


def a0_beta(record, values, c_vg):
    """A0 = gm1 Rout1 gm9 Rout2 with the cascoded first stage, and beta = C3 over sc_core's
    capacitance on vg plus the part of the pair's gate capacitance that vg drives."""
    v = values
    r_down = (v["m4_gm"] + v["m4_gmb"]) / (v["m4_gds"] * v["m2_gds"])
    r_up = (v["m6_gm"] + v["m6_gmb"]) / (v["m6_gds"] * v["m8_gds"])
    r_out1 = r_down * r_up / (r_down + r_up)
    a0 = v["m1_gm"] * r_out1 * v["m9_gm"] / (v["m9_gds"] + v["m10_gds"])
    # In the closed loop the pair's source follows its gate (see the test below), so cgs is
    # left out; the gate still drives bulk and drain.
    c_in = v["m1_cgb"] + v["m1_cgd"] + v["m1_cgdol"]
    beta = record["blocks"]["sc_core"]["values"]["c3"] / (c_vg + c_in)
    return a0, beta


def test_loop_gain_at_1_khz_against_a0_beta_from_the_operating_point(tt_run):
    record, values, c_vg, figures, _ = tt_run
    a0, beta = a0_beta(record, values, c_vg)
    by_hand = 20 * math.log10(a0 * beta)
    measured = figures["each"]["input"]["loop_gain_db"]
    assert abs(by_hand - measured) < 1.0, (20 * math.log10(a0), beta, by_hand, measured)


def test_pair_source_follows_the_virtual_ground(tt_run):
    # the hand beta leaves out cgs; with the source at half the input, as in an open-loop
    # pair, it would count half of it
    _, values, _, _, _ = tt_run
    assert values["follow"] > 0.7


def gains(folder):
    names = [f"{kind}_{name}" for name in loop.CONFIGURATIONS for kind in ("vb", "va", "ip")]
    frequency, columns = loop.read_complex(folder / loop.OUTPUT, names)
    return frequency, {name: loop.tian(*(columns[f"{kind}_{name}"] for kind in ("vb", "va", "ip")))
                       for name in loop.CONFIGURATIONS}


def test_klu_and_sparse_give_the_same_loop(tt_run):
    # rshunt once made them differ below 1 kHz: Sparse stamps it in ac and KLU does not
    folder = tt_run[-1]
    assert "Using KLU as Direct Linear Solver" in (folder / "loop" / "loop.log").read_text()
    assert "Using SPARSE 1.3 as Direct Linear Solver" in (folder / "sparse" / "loop.log").read_text()
    frequency, klu = gains(folder / "loop")
    _, sparse = gains(folder / "sparse")
    for name in loop.CONFIGURATIONS:
        for at in (100.0, 1e3, 1e4):
            assert loop.gain_db_at(frequency, sparse[name], at) == pytest.approx(
                loop.gain_db_at(frequency, klu[name], at), abs=0.01), (name, at)
        assert loop.phase_margin(frequency, sparse[name])[0] == pytest.approx(
            loop.phase_margin(frequency, klu[name])[0], abs=0.01), name
