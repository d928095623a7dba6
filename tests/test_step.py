import math

import numpy as np
import pytest

from unacyc.benches import step

START = 10e-9
HELD = 200e-9
LIMIT = 40e-9


def waveform(shape, points=4001):
    time = np.linspace(0.0, START + HELD, points)
    t = np.clip(time - START, 0.0, None)
    return time, np.where(time < START, 0.0, shape(t))


def flat(points=4001):
    return waveform(lambda t: 0.0 * t, points)


def single_pole(tau, amplitude=0.2):
    return lambda t: amplitude * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("settle, fails", [(39.9e-9, False), (40.1e-9, True)])
def test_just_past_40_ns(settle, fails):
    # a single pole settles to 0.1 % after tau ln(1000)
    tau = settle / math.log(1000)
    time, value = waveform(single_pole(tau))
    measured, size = step.settling_time(time, value, *flat(), START)
    assert measured == pytest.approx(settle, rel=2e-3)
    assert (measured > LIMIT) == fails
    assert size == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_both_signs_in_either_order(order):
    fast = step.settling_time(*waveform(single_pole(3e-9, 0.2)), *flat(), START)[0]
    slow = step.settling_time(*waveform(single_pole(4e-9, -0.2)), *flat(), START)[0]
    results = dict(list({"positive": fast, "negative": slow}.items())[::order])
    assert step.slowest(results) == ("negative", slow)
    assert slow == pytest.approx(4e-9 * math.log(1000), rel=2e-3)


def test_drift_of_the_held_run_is_carried_back():
    # 0.3 mV of leakage drift over 200 ns in both runs, as large as the 0.2 mV band
    drift = lambda t: 1.5e3 * t * 1e-3   # 0.3 mV at 200 ns
    time, value = waveform(lambda t: single_pole(3e-9)(t) + drift(t))
    reference = waveform(drift)
    measured, _ = step.settling_time(time, value, *reference, START)
    assert measured == pytest.approx(3e-9 * math.log(1000), rel=5e-3)


def release(t):
    # the reset's release pulls vres down 40 mV, and the dip decays with 8 ns
    return -40e-3 * np.exp(-t / 8e-9)


def test_common_disturbance_counts_against_the_step():
    # The same dip in the held run no longer cancels: 200 mV with 3 ns settles in 20.7 ns, but the
    # dip stays outside the 0.2 mV band until 8 ns ln(40 / 0.2) = 42.4 ns, past the 40 ns row.
    time, value = waveform(lambda t: single_pole(3e-9)(t) + release(t))
    reference = waveform(release)
    measured, size = step.settling_time(time, value, *reference, START)
    assert measured == pytest.approx(8e-9 * math.log(40 / 0.2), rel=5e-3)
    assert measured > LIMIT and size == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("settle, fails", [(39.9e-9, False), (40.1e-9, True)])
def test_just_past_40_ns_with_drift_and_a_dip(settle, fails):
    # a small dip that is gone by 30 ns and 0.3 mV of drift do not hide a single pole of 40 ns
    drift = lambda t: 1.5e3 * t * 1e-3
    tau = settle / math.log(1000)
    time, value = waveform(lambda t: single_pole(tau)(t) + drift(t) - 2e-3 * np.exp(-t / 2e-9))
    measured, _ = step.settling_time(time, value, *waveform(drift), START)
    assert measured == pytest.approx(settle, rel=2e-3)
    assert (measured > LIMIT) == fails


def test_step_is_read_before_the_phase_moves():
    # the dip starts 1.5 ns before the phase; read there, the step is 200 mV, read at the start it is not
    time = np.linspace(0.0, START + HELD, 8001)
    t = np.clip(time - (START - 1.5e-9), 0.0, None)
    dip = np.where(time < START - 1.5e-9, 0.0, release(t))
    value = dip + np.where(time < START, 0.0, single_pole(3e-9)(np.clip(time - START, 0.0, None)))
    _, size = step.settling_time(time, value, time, dip, START, START - 2e-9)
    assert size == pytest.approx(0.2, rel=1e-4)
    _, size_at_start = step.settling_time(time, value, time, dip, START)
    assert abs(size_at_start - 0.2) > 0.02


def test_level_before_after_the_start_fails():
    time, value = waveform(single_pole(3e-9))
    with pytest.raises(step.MeasureError, match="outside"):
        step.settling_time(time, value, *flat(), START, START + 1e-9)


@pytest.mark.parametrize("held", [HELD, step.HELD])
def test_slow_tail_of_the_review_fails(held):
    # 200 mV (1 - exp(-t/3 ns)) - 0.5 mV exp(-t/60 ns) settles to 0.1 % only after 55 ns; its tail
    # still moves 0.07 mV in 200 ns at the end of a 200 ns hold (0.16 mV at the end of the bench's
    # 120 ns), unlike the held run, so the run fails
    time = np.linspace(0.0, START + held, 4001)
    t = np.clip(time - START, 0.0, None)
    value = np.where(time < START, 0.0, 0.2 * (1 - np.exp(-t / 3e-9)) - 0.5e-3 * np.exp(-t / 60e-9))
    with pytest.raises(step.MeasureError, match="still settling"):
        step.settling_time(time, value, time, np.zeros_like(time), START)


@pytest.mark.parametrize("moved, fails", [(0.051e-3, True), (0.049e-3, False), (-0.051e-3, True)])
def test_slope_limit_is_a_rate_whatever_the_hold(moved, fails):
    # a tail drifting moved per 200 ns against a flat held run, over the bench's 120 ns hold
    time = np.linspace(0.0, START + step.HELD, 4001)
    t = np.clip(time - START, 0.0, None)
    value = np.where(time < START, 0.0, single_pole(3e-9)(t) + moved * t / 200e-9)
    if fails:
        with pytest.raises(step.MeasureError, match="still settling"):
            step.settling_time(time, value, time, np.zeros_like(time), START)
    else:
        step.settling_time(time, value, time, np.zeros_like(time), START)


def test_slow_tail_over_a_longer_hold_reads_55_ns():
    # held four times as long, the same tail has died out and the settling time shows it
    time = np.linspace(0.0, START + 4 * HELD, 16001)
    t = np.clip(time - START, 0.0, None)
    value = np.where(time < START, 0.0, 0.2 * (1 - np.exp(-t / 3e-9)) - 0.5e-3 * np.exp(-t / 60e-9))
    measured, _ = step.settling_time(time, value, time, np.zeros_like(time), START)
    assert measured == pytest.approx(55e-9, rel=0.05) and measured > LIMIT


def test_tail_that_still_moves_unlike_the_held_run_fails():
    time, value = waveform(lambda t: single_pole(3e-9)(t) + 0.5e-3 * t / HELD)
    with pytest.raises(step.MeasureError, match="still settling"):
        step.settling_time(time, value, *flat(), START)


def test_waveform_that_never_settles_fails():
    time, value = waveform(lambda t: 0.2 * t / HELD + 0.01 * np.sin(2 * np.pi * t / 7e-9))
    with pytest.raises(step.MeasureError):
        step.settling_time(time, value, *flat(), START)


@pytest.mark.parametrize("garble", ["short", "nan", "unequal", "falling", "no_step", "start"])
def test_missing_or_garbled_data_fails(garble):
    time, value = waveform(single_pole(3e-9))
    reference = flat()
    start = START
    if garble == "short":
        time, value = time[:5], value[:5]
    if garble == "nan":
        value = value.copy()
        value[100] = np.nan
    if garble == "unequal":
        value = value[:-1]
    if garble == "falling":
        time = time[::-1]
    if garble == "no_step":
        value = np.zeros_like(value)
    if garble == "start":
        start = time[-1] + 1e-9
    with pytest.raises(step.MeasureError):
        step.settling_time(time, value, *reference, start)


def test_held_run_must_span_the_step():
    time, value = waveform(single_pole(3e-9))
    reference_time, reference = flat()
    with pytest.raises(step.MeasureError, match="does not span"):
        step.settling_time(time, value, reference_time[:-100], reference[:-100], START)


def test_no_case_fails():
    with pytest.raises(step.MeasureError):
        step.slowest({})


def test_residue_read_between_points():
    time = np.linspace(0.0, 10e-9, 11)
    value = 0.6 + 0.01 * time / 1e-9
    assert step.residue_at(time, value, 4.5e-9, 0.6, "memory") == pytest.approx(0.645)


@pytest.mark.parametrize("garble", ["short", "falling", "outside", "at_vcm"])
def test_garbled_residue_read_fails(garble):
    time = np.linspace(0.0, 10e-9, 11)
    value = np.full_like(time, 0.7)
    instant = 4.5e-9
    if garble == "short":
        time, value = time[:5], value[:5]
    if garble == "falling":
        time = time[::-1]
    if garble == "outside":
        instant = 10.1e-9
    if garble == "at_vcm":
        value = np.full_like(time, 0.6005)
    with pytest.raises(step.MeasureError):
        step.residue_at(time, value, instant, 0.6, "memory")
