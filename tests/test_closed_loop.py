"""The closed-loop settling estimate from a loop gain (loop.settling_estimate) on loops with known answers."""
import math

import numpy as np
import pytest
from scipy import signal

from unacyc.benches import loop
from unacyc.benches.loop import MeasureError

A0 = 1e4
CROSSING = 30e6           # unity crossing of the one-pole loops, Hz


def sweep(top=3e9, per_decade=40):
    return np.logspace(2, math.log10(top), int(round((math.log10(top) - 2) * per_decade)) + 1)


def one_pole(frequency, crossing=CROSSING, a0=A0):
    return a0 / (1 + 1j * frequency * a0 / crossing)


def one_pole_settling(crossing=CROSSING, a0=A0, fraction=1e-3):
    # the error decays as exp(-t (1 + a0) 2 pi crossing / a0) from the step to its final value
    return math.log(1 / fraction) / (2 * math.pi * crossing * (1 + a0) / a0)


def test_one_pole_loop_settles_as_its_exponential():
    estimate = loop.settling_estimate(sweep(), one_pole(sweep()))
    assert estimate == pytest.approx(one_pole_settling(), rel=0.01)


@pytest.mark.parametrize("crossing", [20e6, 45e6])
def test_estimate_follows_the_crossing(crossing):
    estimate = loop.settling_estimate(sweep(), one_pole(sweep(), crossing))
    assert estimate == pytest.approx(one_pole_settling(crossing), rel=0.01)


def test_two_pole_loop_against_scipy_step():
    # 50 deg of phase margin: the response overshoots and rings into the band
    p1, p2 = CROSSING / A0, 36e6
    frequency = sweep()
    gain = A0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    estimate = loop.settling_estimate(frequency, gain, t_max=150e-9)
    w1, w2 = 2 * math.pi * p1, 2 * math.pi * p2
    # 1 / (1 + T) = (s + w1)(s + w2) / ((s + w1)(s + w2) + A0 w1 w2)
    numerator = [1, w1 + w2, w1 * w2]
    denominator = [1, w1 + w2, w1 * w2 * (1 + A0)]
    times = np.arange(0, 100e-9, 0.01e-9)
    _, error = signal.step(signal.lti(numerator, denominator), T=times)
    final = 1 / (1 + A0)
    outside = np.nonzero(np.abs(error - final) > 1e-3 * (1 - final))[0]
    assert estimate == pytest.approx(times[outside[-1] + 1], abs=0.3e-9)


@pytest.mark.parametrize("t_max, settles", [(0.97, False), (1.03, True)])
def test_run_just_past_its_time(t_max, settles):
    # 3 % either side of the settling time, past the estimate's own 1 % error
    expected = one_pole_settling()
    if settles:
        assert loop.settling_estimate(sweep(), one_pole(sweep()), t_max=t_max * expected) == pytest.approx(
            expected, rel=0.01)
    else:
        with pytest.raises(MeasureError, match="does not settle"):
            loop.settling_estimate(sweep(), one_pole(sweep()), t_max=t_max * expected)


@pytest.mark.parametrize("end, good", [(0.029, True), (0.031, False)])
def test_sweep_end_just_past_its_limit(end, good):
    # the loop gain at the top of the sweep, against SMALL = 0.03
    top = CROSSING / end
    frequency = sweep(top=top * 1.0001)
    if good:
        assert loop.settling_estimate(frequency, one_pole(frequency)) == pytest.approx(one_pole_settling(), rel=0.02)
    else:
        with pytest.raises(MeasureError, match="sweep ends too low"):
            loop.settling_estimate(frequency, one_pole(frequency))


@pytest.mark.parametrize("garble, message", [
    (lambda f, g: (f, np.where(np.arange(f.size) == 50, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g), "rising"),
    (lambda f, g: (f[:2], g[:2]), "three or more"),
    (lambda f, g: (f, g[:-1]), "equal lengths"),
    (lambda f, g: (f, g / A0 * 0.5), "below unity"),
])
def test_garbled_loop_gain_raises(garble, message):
    frequency, gain = garble(sweep(), one_pole(sweep()))
    with pytest.raises(MeasureError, match=message):
        loop.settling_estimate(frequency, gain)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -1e-3])
def test_fraction_outside_its_range_raises(fraction):
    with pytest.raises(MeasureError, match="fraction"):
        loop.settling_estimate(sweep(), one_pole(sweep()), fraction=fraction)
