import json
import math
from pathlib import Path

import numpy as np
import pytest

from unacyc import sim
from unacyc import spec as specification
from unacyc.benches import track
from unacyc.benches.track import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"
START = 40e-9


def response(bandwidth_hz, jump=0.5, step=5e-3, level=0.6, stop=65e-9, points=20001):
    """The driven plate after a small input step: a share of it at once, the rest with one time constant."""
    time = np.linspace(20e-9, stop, points)
    tau = 1 / (2 * math.pi * bandwidth_hz)
    after = np.clip(time - START, 0, None)
    value = level + np.where(time > START, step * (1 - (1 - jump) * np.exp(-after / tau)), 0.0)
    return time, value


def marks(step=START):
    values = {"track_start": 20e-9, "track_step": step, "track_stop": 65e-9}
    values.update({f"track_level_{index}": 0.4 + 0.05 * index for index in range(track.LEVELS)})
    return values


def columns(bandwidths):
    time, _ = response(bandwidths[0])
    result = {"time": time}
    for index, bandwidth in enumerate(bandwidths):
        result[f"v(u1_{index})"] = response(bandwidth, level=0.4 + 0.05 * index)[1]
    return result


# MEASUREMENT

@pytest.mark.parametrize("bandwidth", [99.5e6, 100.5e6, 650e6])
def test_time_constant_of_one_exponential(bandwidth):
    time, value = response(bandwidth)
    measured = 1 / (2 * math.pi * track.time_constant(time, value, START))
    assert measured == pytest.approx(bandwidth, rel=2e-3)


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


def test_waveform_without_a_step_fails():
    time, value = response(200e6, step=0.0)
    with pytest.raises(MeasureError, match="no step"):
        track.time_constant(time, value, START)


def test_waveform_that_never_settles_fails():
    time, value = response(200e6)
    value = value + 2e-3 * (time - time[0]) / (time[-1] - time[0])
    with pytest.raises(MeasureError, match="still moves|not one exponential"):
        track.time_constant(time, value, START)


def test_two_time_constants_fail():
    time, fast = response(600e6, jump=0.0)
    _, slow = response(30e6, jump=0.0)
    value = 0.7 * fast + 0.3 * slow
    with pytest.raises(MeasureError):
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


def test_missing_level_fails():
    data = columns([200e6] * track.LEVELS)
    del data["v(u1_4)"]
    with pytest.raises(KeyError):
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
    for index, level in enumerate(track.levels(record)):
        assert f"xbs_{index} vin_{index} u1_{index} trk trk_b vdd 0 bootstrap_switch" in text
        assert f"vin_{index} vin_{index} 0 pwl(0 {level:g} 4e-08 {level:g}" in text
    assert track.levels(record)[0] == pytest.approx(record["levels"]["vrefn"])
    assert track.levels(record)[-1] == pytest.approx(record["levels"]["vrefp"])


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic(record, tmp_path_factory):
    corners = [c for c in specification.corners(LIMITS) if c.name in ("ss_cold", "tt")]
    nets = [BUILD / "netlist" / f"{name}.spice" for name in ("sc_core", "bootstrap_switch")]
    folder = tmp_path_factory.mktemp("track")
    jobs = []
    for corner in corners:
        body = track.deck(record, internal=True).splitlines()
        lines = sim.header(body[0], corner) + [f".include {path.resolve()}" for path in nets] + body[1:]
        jobs.append(sim.Job(sim.prepare(folder / corner.name, lines, "run.sp"), ("track_bench_done",)))
    sim.run_many(jobs, 2)
    return {corner.name: Path(job.deck).parent for corner, job in zip(corners, jobs)}


def test_bandwidth_against_the_switch_tables(record, schematic):
    """The middle level at ss_cold against 1/(2 pi (R_boot + R_top) C) from the tables (the sizing record)."""
    result = track.figures(*track.read(schematic["ss_cold"]))
    middle = track.LEVELS // 2
    predicted = list(record["blocks"]["bootstrap_switch"]["predicted"]["ss_cold"]["levels"].values())[middle]
    measured = result[f"bandwidth_{middle}_mhz"] * 1e6
    assert max(measured / predicted["bandwidth_hz"], predicted["bandwidth_hz"] / measured) <= 1.4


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
@pytest.mark.xfail(strict=True, reason="the schematic pump draws 0.349 uA at tt against 0.186 uA from the boosted "
                                       "node's charge, a factor of 1.87; the rest of the charge is not accounted for")
def test_pump_current_against_the_charge_of_the_boosted_node(record, tmp_path):
    """The pump's mean current at tt against f C (vcm + boost), the charge that the boosted node takes each cycle."""
    corner = next(c for c in specification.corners(LIMITS) if c.name == "tt")
    nets = [BUILD / "netlist" / f"{name}.spice" for name in ("sc_core", "bootstrap_switch")]
    body = track.pump_deck(record).splitlines()
    lines = sim.header(body[0], corner) + [f".include {path.resolve()}" for path in nets] + body[1:]
    deck = sim.prepare(tmp_path, lines, "run.sp")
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
