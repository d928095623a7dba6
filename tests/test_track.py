import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import curve_fit

from unacyc import netlist, sim, sizing
from unacyc import spec as specification
from unacyc.benches import phases, track
from unacyc.benches.track import MeasureError
from unacyc.netlist import capacitor_line, device_line

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"
START = 40e-9
VCM = 0.6


def response(bandwidth_hz, jump=0.0, step=5e-3, level=0.6, stop=65e-9, points=20001):
    """A small input step through one time constant, with a share of it at once."""
    time = np.linspace(20e-9, stop, points)
    tau = 1 / (2 * math.pi * bandwidth_hz)
    after = np.clip(time - START, 0, None)
    value = level + np.where(time > START, step * (1 - (1 - jump) * np.exp(-after / tau)), 0.0)
    return time, value


def ladder(r_boot, r_top, c1, c_driven, c_top, step=5e-3, stop=65e-9, points=20001):
    """Both plates of C1 after an input step, charged through r_boot and r_top, with the
    parasitics of each plate to ground. Returns time, the driven plate, the top plate and
    the slow time constant."""
    capacitance = np.array([[c_driven + c1, -c1], [-c1, c_top + c1]])
    conductance = np.diag([1 / r_boot, 1 / r_top])
    drive = np.array([1 / r_boot, 0.0])
    matrix = -np.linalg.solve(capacitance, conductance)
    rates, modes = np.linalg.eig(matrix)
    rates, modes = rates.real, modes.real
    final = -np.linalg.solve(matrix, np.linalg.solve(capacitance, drive))
    weights = np.linalg.solve(modes, -final)
    time = np.linspace(20e-9, stop, points)
    after = np.clip(time - START, 0, None)
    plates = final[:, None] + modes @ (weights[:, None] * np.exp(rates[:, None] * after[None, :]))
    plates = np.where(time > START, plates, 0.0) * step
    return time, 0.6 + plates[0], VCM + plates[1], -1 / max(rates)


def marks(step=START):
    values = {"track_start": 20e-9, "track_step": step, "track_stop": 65e-9}
    values.update({f"track_level_{index}": 0.4 + 0.05 * index for index in range(track.LEVELS)})
    return values


def columns(bandwidths):
    """Both plates at every level: the top plate takes a bump that the driven plate carries too."""
    time, _ = response(bandwidths[0])
    after = np.clip(time - START, 0, None)
    bump = 3e-3 * (after / 1e-9) * np.exp(-after / 1e-9)
    result = {"time": time}
    for index, bandwidth in enumerate(bandwidths):
        driven, top = track.plates(index)
        result[top] = VCM + bump
        result[driven] = result[top] + response(bandwidth, level=0.4 + 0.05 * index - VCM)[1]
    return result


# MEASUREMENT

@pytest.mark.parametrize("bandwidth", [99.5e6, 100.5e6, 650e6])
def test_time_constant_of_one_exponential(bandwidth):
    time, value = response(bandwidth)
    measured = 1 / (2 * math.pi * track.time_constant(time, value, START))
    assert measured == pytest.approx(bandwidth, rel=2e-3)


def test_time_constant_past_a_jump():
    time, value = response(150e6, jump=0.5)
    assert 1 / (2 * math.pi * track.time_constant(time, value, START)) == pytest.approx(150e6, rel=2e-3)


def test_just_past_100_mhz_reads_below_it():
    time, value = response(99.9e6)
    assert 1 / (2 * math.pi * track.time_constant(time, value, START)) < 100e6
    time, value = response(100.1e6)
    assert 1 / (2 * math.pi * track.time_constant(time, value, START)) > 100e6


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_level_is_picked(order):
    bandwidths = [300e6, 250e6, 220e6, 200e6, 190e6, 180e6, 170e6, 160e6, 130e6][::order]
    result = track.figures(columns(bandwidths), marks())
    assert result["bandwidth_mhz"] == pytest.approx(130, rel=2e-3)
    assert result["lowest_level_v"] == pytest.approx(0.8 if order == 1 else 0.4)


def test_figure_is_the_voltage_across_c1():
    data = columns([200e6] * track.LEVELS)
    result = track.figures(data, marks())
    assert result["bandwidth_mhz"] == pytest.approx(200, rel=2e-3)
    driven, _ = track.plates(0)
    with pytest.raises(MeasureError, match="not one exponential"):
        track.time_constant(data["time"], data[driven], START)


# Plates' parasitics of the 5-bit, 20 MHz specification's extracted design at ss_cold, where
# the driven plate alone stopped the bench
FAST = {"r_boot": 1.5e3, "r_top": 6.4e3, "c1": 105e-15, "c_driven": 100e-15, "c_top": 50e-15}


def test_two_pole_plates_give_the_slow_pole():
    time, driven, top, slow = ladder(**FAST)
    with pytest.raises(MeasureError, match=r"not one exponential \(ln error off the line by 0.20\)"):
        track.time_constant(time, driven, START)
    assert track.time_constant(time, driven - top, START) == pytest.approx(slow, rel=5e-3)


@pytest.mark.parametrize("c_driven, c_top", [(10e-15, 10e-15), (300e-15, 30e-15), (30e-15, 300e-15),
                                             (300e-15, 300e-15), (100e-15, 300e-15)])
@pytest.mark.parametrize("r_boot, r_top", [(1e3, 6.4e3), (4e3, 2e3)])
def test_slow_pole_across_c1_for_any_parasitics(r_boot, r_top, c_driven, c_top):
    time, driven, top, slow = ladder(r_boot, r_top, 100e-15, c_driven, c_top)
    assert track.time_constant(time, driven - top, START) == pytest.approx(slow, rel=0.02)


def test_recorded_plates_of_the_fast_specification():
    """Level 0 at ss_cold of `unacyc track` on the extracted blocks of spec_5bit_20mhz.toml."""
    driven, top = track.plates(0)
    data = sim.read_vectors(CASES / "track_fast_ss_cold.txt", ["time", driven, top], "track")
    with pytest.raises(MeasureError, match="not one exponential"):
        track.time_constant(data["time"], data[driven], START)
    across = data[driven] - data[top]
    tau = track.time_constant(data["time"], across, START)
    assert 1 / (2 * math.pi * tau) / 1e6 == pytest.approx(128.6, abs=0.1)

    # the slow pole of a two-pole fit over the whole decay, from 90 % of the step on
    final = np.mean(across[data["time"] >= data["time"][-1] - track.TAIL])
    initial = np.mean(across[(data["time"] >= START - track.BEFORE) & (data["time"] < START)])
    error = (final - across) / (final - initial)
    chosen = (data["time"] > START) & (error <= 0.9) & (error >= track.FIT[1])
    after = (data["time"][chosen] - START) * 1e9

    def poles(after, slow_share, slow, fast_share, fast):
        return slow_share * np.exp(-after / slow) + fast_share * np.exp(-after / fast)

    (_, slow, _, fast), _ = curve_fit(poles, after, error[chosen], p0=(0.8, 1.0, 0.2, 0.2))
    assert max(slow, fast) * 1e-9 == pytest.approx(tau, rel=0.02)


def test_two_comparable_time_constants_fail():
    time, slow = response(120e6)
    _, fast = response(360e6)
    with pytest.raises(MeasureError, match="not one exponential"):
        track.time_constant(time, 0.2 * slow + 0.8 * fast, START)


def test_two_time_constants_fail():
    time, fast = response(600e6)
    _, slow = response(30e6)
    value = 0.7 * fast + 0.3 * slow
    with pytest.raises(MeasureError):
        track.time_constant(time, value, START)


def test_decay_that_is_not_exponential_fails():
    time, _ = response(150e6)
    after = np.clip(time - START, 0, None)
    value = 0.6 + np.where(time > START, 5e-3 * (1 - np.exp(-(after / 1.5e-9) ** 2)), 0.0)
    with pytest.raises(MeasureError, match="not one exponential"):
        track.time_constant(time, value, START)


@pytest.mark.parametrize("kink, fails", [(0.102, True), (0.098, False)])
def test_one_point_off_the_line_just_past_the_limit(kink, fails):
    time, value = response(150e6)
    error = (value[-1] - value) / 5e-3
    index = int(np.argmin(np.abs(error - 0.01)))
    value[index] = value[-1] - 5e-3 * error[index] * math.exp(kink)
    if fails:
        with pytest.raises(MeasureError, match="not one exponential"):
            track.time_constant(time, value, START)
    else:
        track.time_constant(time, value, START)


@pytest.mark.parametrize("step, fails", [(1.2e-3, True), (1.3e-3, False)])
def test_small_step_just_past_the_limit(step, fails):
    time, value = response(200e6, step=step)
    if fails:
        with pytest.raises(MeasureError, match="no step"):
            track.time_constant(time, value, START)
    else:
        track.time_constant(time, value, START)


def test_waveform_without_a_step_fails():
    time, value = response(200e6, step=0.0)
    with pytest.raises(MeasureError, match="no step"):
        track.time_constant(time, value, START)


@pytest.mark.parametrize("moved, fails", [(0.0101, True), (0.0099, False)])
def test_tail_that_moves_just_past_the_limit(moved, fails):
    time, value = response(200e6)
    value[-1] += moved * 5e-3
    if fails:
        with pytest.raises(MeasureError, match="still moves"):
            track.time_constant(time, value, START)
    else:
        track.time_constant(time, value, START)


def test_waveform_that_never_settles_fails():
    time, value = response(200e6)
    value = value + 2e-3 * (time - time[0]) / (time[-1] - time[0])
    with pytest.raises(MeasureError, match="still moves|not one exponential"):
        track.time_constant(time, value, START)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "outside"])
def test_garbled_waveform_fails(garble):
    time, value = response(200e6)
    start = START
    if garble == "nan":
        value[100] = np.nan
    elif garble == "short":
        time, value = time[:5], value[:5]
    elif garble == "falling":
        time = time[::-1]
    else:
        start = 70e-9
    with pytest.raises(MeasureError):
        track.time_constant(time, value, start)


@pytest.mark.parametrize("plate", [0, 1])
def test_missing_plate_fails(plate):
    data = columns([200e6] * track.LEVELS)
    del data[track.plates(4)[plate]]
    with pytest.raises(MeasureError, match="no vector"):
        track.figures(data, marks())


def test_plates_of_unequal_length_fail():
    data = columns([200e6] * track.LEVELS)
    driven, _ = track.plates(2)
    data[driven] = data[driven][:-1]
    with pytest.raises(MeasureError, match="differ in length"):
        track.figures(data, marks())


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="log not found"):
        track.read(tmp_path)
    (tmp_path / "run.log").write_text("track_bench_done = 1\n")
    with pytest.raises(MeasureError):
        track.read(tmp_path)


# DECK

@pytest.fixture(scope="module")
def record():
    path = BUILD / "sizing" / "record.json"
    if not path.is_file():
        pytest.fail(f"{path} missing: run make build first")
    return json.loads(path.read_text())


def test_deck_starts_in_hold_and_steps_every_level(record):
    text = track.deck(record)
    assert "vtrk trk 0 pwl(0 0 2e-08 0" in text
    assert ".options klu\n" in text
    for index, level in enumerate(track.levels(record)):
        assert f"xbs_{index} vin_{index} u1_{index} trk trk_b vdd 0 bootstrap_switch" in text
        assert f"vin_{index} vin_{index} 0 pwl(0 {level:g} 4e-08 {level:g}" in text
        assert f"xsc_{index} vcm vcm u1_{index} vcm " in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == [name for index in range(track.LEVELS) for name in track.plates(index)]
    assert track.levels(record)[0] == pytest.approx(record["levels"]["vrefn"])
    assert track.levels(record)[-1] == pytest.approx(record["levels"]["vrefp"])


def test_top_plate_is_c1s_plus_terminal(record):
    c1 = next(c for c in record["blocks"]["sc_core"]["capacitors"] if c["name"] == "C1")
    assert (c1["plus"], c1["minus"]) == (track.TOP, "u1")


def test_pump_clock_is_the_top_plate_switchs_sampling_phase(record):
    timing = record["timing"]
    cycles = [phases.Cycle()] + [phases.Cycle(sample=True)] * track.PUMP_CYCLES
    points = phases.waveforms(cycles, timing["period_s"], timing["duty"], timing["gap_s"],
                              phases.controls_of(record["blocks"]["sc_core"]))
    text = track.pump_deck(record)
    for line in phases.sources({"trk": points["s1c"]}):
        assert line in text.splitlines()
    assert ".options klu reltol=0.0001 chgtol=1e-16" in text
    stop = (track.PUMP_CYCLES + 1) * timing["period_s"]
    assert f"echo pump_from = {stop - track.PUMP_AVERAGED * timing['period_s']:.6g}" in text
    assert f"echo pump_to = {stop:.6g}" in text


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic(record, tmp_path_factory):
    corners = [c for c in specification.corners(LIMITS) if c.name in ("ss_cold", "tt")]
    nets = [BUILD / "netlist" / f"{name}.spice" for name in ("sc_core", "bootstrap_switch")]
    folder = tmp_path_factory.mktemp("track")
    jobs = []
    for corner in corners:
        deck = sim.corner_deck(track.deck(record, internal=True), corner, nets)
        jobs.append(sim.Job(sim.prepare(folder / corner.name, deck, "run.sp"), ("track_bench_done",)))
    sim.run_many(jobs, 2)
    return {corner.name: Path(job.deck).parent for corner, job in zip(corners, jobs)}


def test_decks_run_with_klu(schematic):
    for folder in schematic.values():
        assert "Using KLU as Direct Linear Solver" in (folder / "run.log").read_text()


def test_bandwidth_against_the_switch_tables(record, schematic):
    """The middle level at ss_cold against 1/(2 pi (R_boot + R_top) C) from the tables (the sizing record)."""
    result = track.figures(*track.read(schematic["ss_cold"]))
    middle = track.LEVELS // 2
    predicted = list(record["blocks"]["bootstrap_switch"]["predicted"]["ss_cold"]["levels"].values())[middle]
    measured = result[f"bandwidth_{middle}_mhz"] * 1e6
    assert max(measured / predicted["bandwidth_hz"], predicted["bandwidth_hz"] / measured) <= 1.4


# A SECOND SPECIFICATION

SECOND_SPEC = CASES / "spec_5bit_20mhz.toml"


# Listed miss (unacyc:miss:track-prediction-5bit): the model charges the driven plate's junctions through the
# top-plate switch, and the wider switches of the 5-bit design make that share large.
@pytest.mark.xfail(strict=True, reason="the sizing predicts 98.8 MHz at ss_cold where the schematic bench reads "
                                       "159.7 MHz, a factor of 1.62")
def test_second_specification_bandwidth_predicted_within_1_5(tmp_path):
    record_path = tmp_path / "record.json"
    record = sizing.size(specification.read(SECOND_SPEC), specification.limits(LIMITS), BUILD / "tables", record_path)
    nets = [path for path in netlist.write_all(record_path, tmp_path) if path.stem in ("sc_core", "bootstrap_switch")]
    corner = next(c for c in specification.corners(LIMITS) if c.name == "ss_cold")
    deck = sim.prepare(tmp_path / "run", sim.corner_deck(track.deck(record), corner, nets), "run.sp")
    sim.run_many([sim.Job(deck, ("track_bench_done",))], 1)
    measured = track.figures(*track.read(deck.parent))["bandwidth_mhz"] * 1e6
    predicted = record["blocks"]["bootstrap_switch"]["predicted"]["ss_cold"]["bandwidth_hz"]
    assert max(measured / predicted, predicted / measured) <= 1.5, (measured, predicted)


HALF_STEP = 0.5e-3        # each switch's channel sits this far either side of its level


def by_hand(record, corner, level, boost, folder):
    """R_boot, R_top and C1 from one operating point and one ac point at a corner.

    The bootstrapped switch has its gate boost above a channel at level, C1's top-plate
    switch has its gates at vdd and ground and its channel at vcm, and C1 alone is driven at 1 MHz.
    """
    def device(block, name, **nodes):
        found = next(d for d in record["blocks"][block]["devices"] if d["name"] == name)
        return device_line({**found, **nodes})

    c1 = next(c for c in record["blocks"]["sc_core"]["capacitors"] if c["name"] == "C1")
    vcm = record["levels"]["vcm"]
    lines = sim.header("* R_boot, R_top and C1 by hand", corner) + [
        "vsup vdd 0 {vdd}",
        f"vbs bs 0 {level - HALF_STEP:g}", f"vbd bd bs {2 * HALF_STEP:g}", f"vbg bg 0 {level + boost:g}",
        device("bootstrap_switch", "MSW", d="bd", g="bg", s="bs", b="0"),
        f"vts ts 0 {vcm - HALF_STEP:g}", f"vtd td ts {2 * HALF_STEP:g}",
        device("sc_core", "MS1CN", d="td", g="vdd", s="ts", b="0"),
        device("sc_core", "MS1CP", d="td", g="0", s="ts", b="vdd"),
        "vcap p 0 dc 0 ac 1", capacitor_line({**c1, "plus": "p", "minus": "0"}),
        ".control", "set num_threads=1", "op",
        f"let r_boot = {2 * HALF_STEP:g} / abs(i(vbd))", f"let r_top = {2 * HALF_STEP:g} / abs(i(vtd))",
        "echo r_boot = $&r_boot", "echo r_top = $&r_top",
        "ac lin 1 1e6 1e6", "let c_one = abs(imag(i(vcap))) / (2 * pi * 1e6)", "echo c_one = $&c_one",
        "quit", ".endc", ".end"]
    return sim.run(sim.prepare(folder, lines, "run.sp"), ("r_boot", "r_top", "c_one"))


@pytest.mark.parametrize("name", ["ss_cold", "tt"])
def test_bandwidth_against_the_switches_by_hand(record, schematic, tmp_path, name):
    """The highest level against 1/(2 pi (R_boot + R_top) C1), with the boost of the run."""
    corner = next(c for c in specification.corners(LIMITS) if c.name == name)
    index = track.LEVELS - 1
    level = track.levels(record)[index]
    gate = f"v(xbs_{index}.g)"
    data = sim.read_vectors(schematic[name] / track.OUTPUT, ["time", gate], "track")
    boost = data[gate][int(np.searchsorted(data["time"], track.marks()["track_step"])) - 1] - level
    values = by_hand(record, corner, level, boost, tmp_path)
    expected = 1 / (2 * math.pi * (values["r_boot"] + values["r_top"]) * values["c_one"])
    measured = track.figures(*track.read(schematic[name]))[f"bandwidth_{index}_mhz"] * 1e6
    print(f"{name} at {level:.3f} V: boost {boost:.4f} V, R_boot {values['r_boot']:.0f} ohm, "
          f"R_top {values['r_top']:.0f} ohm, C1 {values['c_one'] * 1e15:.2f} fF, "
          f"by hand {expected / 1e6:.1f} MHz, bench {measured / 1e6:.1f} MHz")
    assert measured == pytest.approx(expected, rel=0.25), (values, measured, expected)


def test_bootstrap_capacitor_charged_at_the_first_sample_edge(record, schematic):
    for corner, folder in schematic.items():
        vectors = [f"v(xbs_{index}.{node})" for index in range(track.LEVELS) for node in ("cbp", "cbn")]
        data = sim.read_vectors(folder / track.OUTPUT, ["time", *vectors], "track")
        edge = int(np.searchsorted(data["time"], track.marks()["track_start"])) - 1
        vdd = 1.2 if corner == "tt" else 1.08
        for index in range(track.LEVELS):
            held = data[f"v(xbs_{index}.cbp)"][edge] - data[f"v(xbs_{index}.cbn)"][edge]
            assert held >= 0.9 * vdd, (corner, index, held)


def test_gate_boost_against_the_charge_sharing_of_the_sizing(record, schematic):
    """The switch's gate over its input late in track, against vdd Cb / (Cb + parasitics) of the record."""
    data = sim.read_vectors(schematic["ss_cold"] / track.OUTPUT,
                            ["time", *(f"v(xbs_{index}.g)" for index in range(track.LEVELS))], "track")
    late = int(np.searchsorted(data["time"], track.marks()["track_step"])) - 1
    predicted = record["blocks"]["bootstrap_switch"]["predicted"]["ss_cold"]["levels"]
    for index, (level, values) in enumerate(zip(track.levels(record), predicted.values())):
        boost = data[f"v(xbs_{index}.g)"][late] - level
        assert boost == pytest.approx(values["boost_v"], rel=0.1), (index, boost)


# Listed miss (unacyc:miss:pump-estimate on signoff/pending)
@pytest.mark.xfail(strict=True, reason="the schematic pump draws 0.366 uA at tt against 0.186 uA from the boosted "
                                       "node's charge, a factor of 1.97; the rest of the charge is not accounted for")
def test_pump_current_against_the_charge_of_the_boosted_node(record, tmp_path):
    """The pump's mean current at tt against f C (vcm + boost), the charge that the boosted node takes each cycle."""
    corner = next(c for c in specification.corners(LIMITS) if c.name == "tt")
    nets = [BUILD / "netlist" / f"{name}.spice" for name in ("sc_core", "bootstrap_switch")]
    deck = sim.prepare(tmp_path, sim.corner_deck(track.pump_deck(record), corner, nets), "run.sp")
    sim.run_many([sim.Job(deck, ("pump_bench_done",))], 1)
    measured = track.pump_current(tmp_path)
    block = record["blocks"]["bootstrap_switch"]
    vcm = record["levels"]["vcm"]
    boost = min(block["predicted"]["tt"]["levels"].values(), key=lambda level: abs(level["r_switch"]))["boost_v"]
    by_hand = block["sizing"]["parasitics_f"] * (vcm + boost) / record["timing"]["period_s"]
    assert max(measured / by_hand, by_hand / measured) <= 1.5, (measured, by_hand)


def test_pump_current_of_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="log not found"):
        track.pump_current(tmp_path)
    (tmp_path / "run.log").write_text("pump_from = 2e-07\npump_to = 6e-07\npump_bench_done = 1\n")
    with pytest.raises(MeasureError):
        track.pump_current(tmp_path)
