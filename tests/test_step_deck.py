import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from unacyc.benches import phases, step

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "sc_core_record_example.json"


@pytest.fixture(scope="module")
def record():
    data = json.loads(EXAMPLE.read_text())
    data.setdefault("timing", {"period_s": 100e-9, "duty": 0.5, "gap_s": 1e-9})
    return data


def test_deck_holds_every_case_and_prints_its_marks(record):
    text = step.deck(record)
    for name in ("positive", "negative", "held", "doubling", "doubling_held"):
        assert f"xota_{name} " in text and f"xsc_{name} " in text
    # the held transfer starts at 150 ns and the held doubling at 250 ns
    assert "echo step_start_transfer = 1.5e-07" in text and "echo step_start_doubling = 2.5e-07" in text
    # each step is read before the first switch of phase 1 opens: the reset 2 ns before 149 ns, C2's top plate at 248.5 ns
    assert "echo step_before_transfer = 1.469e-07" in text and "echo step_before_doubling = 2.484e-07" in text
    assert "vin_held vin_held 0 0.6" in text and ".options klu" in text


def test_second_conversion_follows_each_held_transfer(record):
    text = step.deck(record)
    assert "memory_positive" not in text and "memory_negative" not in text
    # full scale until the held transfer is over at 272 ns, then vcm + vr/2, sampled from 273 ns on
    assert "vin_positive vin_positive 0 pwl(0 0.8 2.72e-07 0.8 2.721e-07 0.7)" in text
    assert "vin_negative vin_negative 0 pwl(0 0.4 2.72e-07 0.4 2.721e-07 0.7)" in text
    # V(1) of the second conversion is read 0.1 ns before its phase 2 opens at 371 ns
    assert "echo step_memory_read = 3.709e-07" in text
    assert "echo step_end_transfer = 2.71e-07" in text and "echo step_end_doubling = 3.71e-07" in text
    assert "tran 0.1n 3.72e-07" in text


def test_every_copy_starts_from_a_guess_at_vcm(record):
    text = step.deck(record)
    vcm = record["levels"]["vcm"]
    for name in ("positive", "negative", "held", "doubling", "doubling_held"):
        assert f".nodeset v(vg_{name})={vcm:g} v(vres_{name})={vcm:g}" in text


def test_held_phase_lasts_120_ns_and_moves_the_next_cycle():
    cycles = [phases.Cycle(), phases.Cycle(sample=True, reset=True, held=step.HELD), phases.Cycle(sample=True)]
    controls = ["s1c", "s1t", "s1n", "s1m", "s1p", "s2c", "s2m", "rst"]
    points = phases.waveforms(cycles, 100e-9, 0.5, 1e-9, controls)
    assert [time for time, level in points["s1t"]][3] == pytest.approx(151e-9 + 120e-9)
    # the next cycle starts at 272 ns, and T/H1 tracks again from 273 ns
    assert [time for time, level in points["s1c"]][7] == pytest.approx(273e-9)
    assert phases.starts(cycles, 100e-9, 0.5, 1e-9) == pytest.approx([0.0, 100e-9, 272e-9, 372e-9])


def synthetic(tau=3e-9, memory=(0.7, 0.7)):
    time = np.linspace(0.0, 460e-9, 9201)
    vcm = 0.6

    def rise(start, before, after):
        t = np.clip(time - start, 0.0, None)
        return np.where(time < start, before, after + (before - after) * np.exp(-t / tau))

    def then(first, level):
        # the reset clears C3 from 353 ns and the second conversion's transfer starts at 402 ns
        return np.where(time < 353e-9, first, rise(402e-9, vcm, level))
    columns = {"time": time,
               "v(vres_positive)": then(rise(150e-9, vcm, vcm + 0.2), memory[0]),
               "v(vres_negative)": then(rise(150e-9, vcm, vcm - 0.2), memory[1]),
               "v(vres_held)": then(np.full_like(time, vcm), 0.7),
               "v(vres_doubling)": rise(250e-9, vcm + 0.1, vcm + 0.2),
               "v(vres_doubling_held)": np.full_like(time, vcm + 0.2),
               "v(xsc_doubling.u2)": rise(250e-9, vcm + 0.1, vcm + 0.2) - 1e-6}
    marks = {"step_start_transfer": 150e-9, "step_start_doubling": 250e-9, "step_end_transfer": 351e-9,
             "step_end_doubling": 451e-9, "step_before_transfer": 146.9e-9, "step_before_doubling": 248.4e-9,
             "step_sample": 248.9e-9, "step_memory_read": 450.9e-9, "step_vcm": vcm}
    return columns, marks


def test_switches_opening_after_the_held_phase_are_left_out():
    columns, marks = synthetic()
    time = columns["time"]
    for name, end in (("positive", 351e-9), ("held", 351e-9), ("doubling", 451e-9)):
        columns[f"v(vres_{name})"] = np.where(time > end, columns[f"v(vres_{name})"] + 5e-3, columns[f"v(vres_{name})"])
    result = step.figures(columns, marks)
    assert result["settle_positive_ns"] == pytest.approx(3e-9 * math.log(1000) * 1e9, rel=0.02)
    assert result["settle_doubling_ns"] == pytest.approx(3e-9 * math.log(1000) * 1e9, rel=0.02)


@pytest.mark.parametrize("mark, value", [("step_end_doubling", 470e-9), ("step_end_transfer", 140e-9),
                                         ("step_before_transfer", 150.1e-9)])
def test_held_phase_outside_the_waveform_fails(mark, value):
    columns, marks = synthetic()
    marks[mark] = value
    with pytest.raises(step.MeasureError, match="held phase"):
        step.figures(columns, marks)


def test_figures_of_synthetic_waveforms():
    columns, marks = synthetic()
    result = step.figures(columns, marks)
    # 3 ns of time constant: 0.1 % of the step after 3 ns ln(1000) = 20.7 ns
    assert result["settle_positive_ns"] == pytest.approx(20.72, rel=5e-3)
    assert result["settle_doubling_ns"] == pytest.approx(20.72, rel=5e-3)
    assert result["hold_error_pct"] == pytest.approx(1e-6 / 0.1 * 100, rel=1e-3)
    assert result["droop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["reset_memory_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_reset_memory_is_signed(order):
    # V(1) of the plus full-scale copy 0.03 mV above or below the common level, the other 0.02 mV the other way
    columns, marks = synthetic(memory=(0.7 + order * 0.03e-3, 0.7 - order * 0.02e-3))
    assert step.figures(columns, marks)["reset_memory_mv"] == pytest.approx(order * 0.05, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "at_vcm"])
def test_garbled_reset_memory_fails(garble):
    columns, marks = synthetic()
    if garble == "nan":
        columns["v(vres_negative)"][-1] = np.nan
    if garble == "at_vcm":
        time = columns["time"]
        columns["v(vres_positive)"] = np.where(time > 352e-9, marks["step_vcm"], columns["v(vres_positive)"])
    with pytest.raises(step.MeasureError, match="second conversion"):
        step.figures(columns, marks)


def case_folder(tmp_path, vectors=None, log=None):
    shutil.copyfile(CASES / "step_v.txt", tmp_path / step.OUTPUT)
    shutil.copyfile(CASES / "step_log.txt", tmp_path / "run.log")
    for path, change in ((tmp_path / step.OUTPUT, vectors), (tmp_path / "run.log", log)):
        if change:
            path.write_text(change(path.read_text()))
    return tmp_path


def test_case_files_are_read(tmp_path):
    columns, marks = step.read(case_folder(tmp_path))
    assert columns["v(vres_negative)"].size == 12 and marks["step_memory_read"] == pytest.approx(450.9e-9)
    assert marks["step_before_doubling"] == pytest.approx(248.4e-9)


def test_missing_vector_fails(tmp_path):
    folder = case_folder(tmp_path, vectors=lambda text: text.replace("v(vres_negative)", "v(vres_other)"))
    with pytest.raises(step.MeasureError, match="v\\(vres_negative\\) is not in"):
        step.read(folder)


def test_non_finite_value_fails(tmp_path):
    def garble(text):
        lines = text.splitlines()
        fields = lines[5].split()
        fields[step.VECTORS.index("v(vres_positive)")] = "nan"
        lines[5] = " " + " ".join(fields)
        return "\n".join(lines) + "\n"
    with pytest.raises(step.MeasureError, match="garbled"):
        step.read(case_folder(tmp_path, vectors=garble))


@pytest.mark.parametrize("mark", ["step_memory_read = 4.509e-07", "step_before_transfer = 1.469e-07"])
def test_missing_mark_fails(tmp_path, mark):
    folder = case_folder(tmp_path, log=lambda text: text.replace(mark + "\n", ""))
    with pytest.raises(step.MeasureError, match=mark.split()[0]):
        step.read(folder)


@pytest.mark.parametrize("slow", ["positive", "negative", "doubling"])
def test_slowest_case_named(slow):
    columns, marks = synthetic()
    start = 250e-9 if slow == "doubling" else 150e-9
    time = columns["time"]
    before = 0.7 if slow == "doubling" else 0.6
    after = {"positive": 0.8, "negative": 0.4, "doubling": 0.8}[slow]
    t = np.clip(time - start, 0.0, None)
    columns[f"v(vres_{slow})"] = np.where(time < start, before, after + (before - after) * np.exp(-t / 5e-9))
    result = step.figures(columns, marks)
    assert result["slowest_case"] == slow and result["settle_ns"] == pytest.approx(5 * np.log(1000), rel=5e-3)


def test_missing_waveform_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("step_start_transfer = 1.5e-07\n")
    with pytest.raises(step.MeasureError):
        step.read(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(step.MeasureError, match="simulator log not found"):
        step.read(tmp_path)


@pytest.mark.parametrize("rate", [2e-3 / 200e-9, -3e-3 / 200e-9])
def test_droop_is_the_held_run_drift_past_its_own_transient(rate):
    columns, marks = synthetic()
    time = columns["time"]
    start = marks["step_start_transfer"]
    transient = np.where(time > start, 30e-3 * np.exp(-np.clip(time - start, 0, None) / 3e-9), 0.0)
    drift = np.where(time > start, rate * (time - start), 0.0)
    columns["v(vres_held)"] = columns["v(vres_held)"] + transient + drift
    for name in step.STEP_CASES:
        columns[f"v(vres_{name})"] = columns[f"v(vres_{name})"] + transient + drift
    assert step.figures(columns, marks)["droop_mv"] == pytest.approx(rate * step.SPAN * 1e3, rel=1e-3)


def test_droop_needs_a_held_phase_past_its_transient():
    time = np.linspace(0.0, 60e-9, 601)
    with pytest.raises(step.MeasureError, match="shorter"):
        step.drift(time, np.full_like(time, 0.6), 20e-9)


def slow_positive():
    # the review's slow tail on the positive transfer: 0.5 mV with 60 ns, still moving at the end of the hold
    columns, marks = synthetic()
    time = columns["time"]
    t = np.clip(time - 150e-9, 0.0, None)
    columns["v(vres_positive)"] = columns["v(vres_positive)"] - np.where(time < 150e-9, 0.0, 0.5e-3 * np.exp(-t / 60e-9))
    return columns, marks


def test_case_still_settling_reports_its_hold_as_a_lower_bound():
    result = step.figures(*slow_positive())
    assert result["settle_positive_ns"] == pytest.approx(201.0) and result["slowest_case"] == "positive"
    assert result["settle_ns"] > 40 and list(result["unsettled"]) == ["positive"]
    assert "still settling" in result["unsettled"]["positive"]
    assert step.figures(*synthetic())["unsettled"] == {}


def test_post_prints_a_still_settling_case_as_its_hold(monkeypatch, capsys):
    monkeypatch.setattr(step, "read", lambda folder: slow_positive())
    assert step.main() == 0
    printed = capsys.readouterr()
    assert "settle_ns = 201.0000" in printed.out and "settle_positive_ns = 201.0000" in printed.out
    assert "positive: the tail's slope differs" in printed.err and "lower bound" in printed.err


def test_first_opening_of_phase_1_follows_the_switches_of_the_cycle():
    cycles = [phases.Cycle(), phases.Cycle(sample=True, reset=True), phases.Cycle(double=True)]
    # phase 1 ends at 149 and 249 ns: the reset opens RELEASE sooner, C2's top plate EARLY sooner
    assert phases.first_opening(cycles, 100e-9, 0.5, 1e-9, 1) == pytest.approx(149e-9 - phases.RELEASE)
    assert phases.first_opening(cycles, 100e-9, 0.5, 1e-9, 2) == pytest.approx(249e-9 - phases.EARLY)
    with pytest.raises(ValueError):
        phases.first_opening(cycles, 100e-9, 0.5, 1e-9, 0)
