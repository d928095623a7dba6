import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from unacyc import sim
from unacyc import spec as specification
from unacyc.benches import inject, phases

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "record.json"
NETLISTS = [BUILD / "netlist" / "ota.spice", BUILD / "netlist" / "sc_core.spice"]
CONTROLS = ["s1c", "s1t", "s1n", "s1m", "s1p", "s2c", "s2a", "s2t", "s2n", "s2m", "s2p", "rst"]
PERIOD, DUTY, GAP = 100e-9, 0.5, 1e-9


# PHASES

def closed_between(points, name, time):
    pairs = points[name]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v0 if time - t0 < t1 - time else v1
    return pairs[-1][1]


def test_sample_cycle_by_hand():
    cycles = [phases.Cycle(), phases.Cycle(sample=True, reset=True), phases.Cycle(double=True, decision=1)]
    points = phases.waveforms(cycles, PERIOD, DUTY, GAP, CONTROLS)
    # cycle 1: phi1 from 101 to 149 ns, phi2 from 151 to 199 ns
    assert closed_between(points, "s1c", 120e-9) == 1 and closed_between(points, "rst", 120e-9) == 1
    assert closed_between(points, "s1t", 175e-9) == 1 and closed_between(points, "s1m", 175e-9) == 1
    # C3's reset opens 2 ns before the end of phi1, the top plate half a nanosecond before it
    assert closed_between(points, "rst", 146.8e-9) == 1 and closed_between(points, "rst", 147.2e-9) == 0
    assert closed_between(points, "s1c", 148.4e-9) == 1 and closed_between(points, "s1c", 148.7e-9) == 0
    # cycle 2 doubles with D = +1, so C2's driven plate goes to vrefp
    assert closed_between(points, "s2p", 275e-9) == 1 and closed_between(points, "s2m", 275e-9) == 0


def test_phases_never_overlap():
    cycles = [phases.Cycle(), phases.Cycle(sample=True, reset=True)] + [phases.Cycle(double=True)] * 5
    points = phases.waveforms(cycles, PERIOD, DUTY, GAP, CONTROLS)
    for index in range(1, len(cycles)):
        for time in (index * PERIOD + 50e-9, (index + 1) * PERIOD):
            # within the gaps around each clock edge no switch of either phase is closed
            assert all(closed_between(points, name, time) == 0 for name in CONTROLS), time


def test_idle_switches_hold_every_plate_at_the_start():
    points = phases.waveforms([phases.Cycle()], PERIOD, DUTY, GAP, CONTROLS)
    assert {name for name in CONTROLS if points[name][0][1] == 1} == set(phases.IDLE)


@pytest.mark.parametrize("cycles, message", [
    ([phases.Cycle(sample=True)], "first cycle must be idle"),
    ([phases.Cycle(), phases.Cycle(double=True)], "not a port"),
])
def test_bad_sequences_raise(cycles, message):
    controls = [name for name in CONTROLS if name != "s2a"]
    with pytest.raises(ValueError, match=message):
        phases.waveforms(cycles, PERIOD, DUTY, GAP, controls)


def test_sources_give_both_polarities():
    points = phases.waveforms([phases.Cycle()], PERIOD, DUTY, GAP, ["rst"])
    lines = phases.sources(points)
    assert lines[0].startswith("vrst rst 0 pwl(0 {vdd} ") and lines[1].startswith("vrst_b rst_b 0 pwl(0 0 ")


# MEASUREMENT

def test_shift_and_gain_by_hand():
    # V' = 1.99 V + 0.4 mV from V(1) = 5 mV
    residues = [5e-3]
    for _ in range(5):
        residues.append(1.99 * residues[-1] + 0.4e-3)
    offset, gain, deviation = inject.shift(residues, 0.2)
    assert offset == pytest.approx(0.4e-3, abs=1e-9) and gain == pytest.approx(1.99)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_pairs_beyond_the_reference_are_left_out():
    # the last pair leaves the linear range and would bend the fit
    residues = [20e-3, 40.5e-3, 81.5e-3, 163.5e-3, 250e-3]
    offset, gain, _ = inject.shift(residues, 0.2)
    assert offset == pytest.approx(0.5e-3, abs=1e-6) and gain == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("residues", [[1e-3, 0.3, 0.5], [1e-3, float("nan"), 3e-3], [[1e-3, 2e-3, 3e-3]]])
def test_shift_needs_two_doublings_in_range(residues):
    with pytest.raises(inject.MeasureError):
        inject.shift(residues, 0.2)


def post(folder, text):
    (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "unacyc.benches.inject"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def doubled_residues(gain=2.0, reference="inject_vr = 0.2\n"):
    values = [5e-3 * gain ** k + 0.4e-3 * (gain ** k - 1) / (gain - 1) for k in range(6)]
    return "".join(f"residue_{k + 1} = {value:.9e}\n" for k, value in enumerate(values)) + reference


def printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_post_script_prints_the_shift(tmp_path):
    completed = post(tmp_path, doubled_residues())
    assert completed.returncode == 0, completed.stderr
    assert "injection_shift_mv = 0.4000" in completed.stdout and "doubling_gain = 2.00000" in completed.stdout
    figures = printed(completed.stdout)
    assert figures["injection_shift_abs_mv"] == pytest.approx(0.4) and figures["doubling_gain_error_pct"] < 1e-3


@pytest.mark.parametrize("gain", [2 * (1 - 0.0036), 2 * (1 + 0.0036), 2 * (1 - 0.0034)])
def test_gain_error_on_both_sides_of_2(tmp_path, gain):
    # the row allows 0.35 %: 0.36 % low or high lies past it, 0.34 % low within it
    figures = printed(post(tmp_path, doubled_residues(gain)).stdout)
    assert figures["doubling_gain_error_pct"] == pytest.approx(100 * abs(gain - 2) / 2, abs=1e-3)
    assert (figures["doubling_gain_error_pct"] > 0.35) == (abs(gain - 2) / 2 > 0.0035)


@pytest.mark.parametrize("offset", [1.01e-3, -1.01e-3, 0.99e-3])
def test_shift_magnitude_for_either_sign(offset):
    residues = [5e-3 * 2 ** k + offset * (2 ** k - 1) for k in range(6)]
    found, _, _ = inject.shift(residues, 0.2)
    assert abs(found) * 1e3 == pytest.approx(abs(offset) * 1e3, abs=1e-6) and (abs(found) > 1e-3) == (abs(offset) > 1e-3)


@pytest.mark.parametrize("reference, message", [("", "inject_vr"), ("inject_vr = 0.2V\n", "inject_vr"),
                                                ("inject_vr = 0\n", "not a residue reference"),
                                                ("inject_vr = nan\n", "inject_vr")])
def test_post_script_fails_without_the_residue_reference(tmp_path, reference, message):
    completed = post(tmp_path, doubled_residues(reference=reference))
    assert completed.returncode != 0 and message in completed.stderr
    assert "injection_shift_mv" not in completed.stdout


@pytest.mark.parametrize("text", ["residue_1 = 1e-3\nresidue_2 = 2e-3\ninject_vr = 0.2\n", "residue_1 = x\n", ""])
def test_post_script_fails_without_six_residues(tmp_path, text):
    completed = post(tmp_path, text)
    assert completed.returncode != 0 and "injection_shift_mv" not in completed.stdout


def test_post_script_fails_without_a_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run([sys.executable, "-m", "unacyc.benches.inject"], cwd=ROOT, env=env,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0 and "file not found" in completed.stderr


def test_deck_prints_its_residue_reference():
    record = json.loads(RECORD.read_text())
    vr = record["levels"]["vrefp"] - record["levels"]["vcm"]
    assert f"echo inject_vr = {vr:g}" in inject.deck(record)


# THE SCHEMATIC AT EVERY CORNER

@pytest.fixture(scope="module")
def shifts(tmp_path_factory):
    for path in [RECORD, *NETLISTS]:
        if not path.is_file():
            pytest.fail(f"{path} missing: run make build first")
    record = json.loads(RECORD.read_text())
    vdd_min = specification.read(ROOT / "specs" / "rsd6_sg13g2.toml").vdd_min
    corners = specification.corners(ROOT / "signoff" / "rsd_cell.limits.toml")
    low = dataclasses.replace(corners[0], name="tt_low", vdd=vdd_min)
    folder = tmp_path_factory.mktemp("inject")
    jobs = []
    for corner in [*corners, low]:
        deck = sim.corner_deck(inject.deck(record), corner, NETLISTS)
        jobs.append(sim.Job(sim.prepare(folder / corner.name, deck, "inject.sp"), inject.NAMES))
    results = sim.run_many(jobs, workers=2)
    return {corner.name: inject.shift([values[name] for name in inject.NAMES], 0.2)
            for corner, values in zip([*corners, low], results)}


def test_mean_injection_shift_within_1_mv(shifts):
    assert len(shifts) == 6
    for corner, (offset, gain, deviation) in shifts.items():
        assert abs(offset) <= 1e-3, (corner, offset)
        # the residues lie on one line, or the shift is not a property of the doubling
        assert deviation <= 0.25e-3, (corner, deviation)


def test_doubling_gain_within_the_ratio_budget(shifts):
    # the behavioural model tolerates a C2/C3 error of 0.35 %
    for corner, (offset, gain, deviation) in shifts.items():
        assert abs(gain / 2 - 1) <= 0.0035, (corner, gain)
