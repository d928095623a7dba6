import numpy as np
import pytest

from unacyc import behaviour, offsets
from unacyc.behaviour import BehaviourError, Cell, Spread

FSR = 0.4
BITS = 6
LSB = FSR / 64
FINE = 16384    # ramp points of the exact cases, 0.031 mV a step


def linearity_of(cell, decisions=BITS, points=FINE):
    return behaviour.transfer(cell.maps(), FSR, BITS, decisions, points)


# CODE

@pytest.mark.parametrize("decisions, expected", [
    ([1, 0, 0, 0, 0, 0], 16),
    ([0, 0, 0, 0, 0, 1], 1),          # 1/2 rounds away from zero
    ([0, 0, 0, 0, 0, -1], -1),
    ([0, 1, -1, 0, 0, 0], 4),         # 16 - 8 = 8, halved
    ([1, 1, 1, 1, 1, 1], 31),         # 63/2 rounds to 32, clipped
    ([-1, -1, -1, -1, -1, -1], -32),
    ([1, 0, 0, 0, 0], 16),            # five decisions: the sum itself
    ([-1, -1, -1, -1, -1], -31),
])
def test_code_by_hand(decisions, expected):
    assert behaviour.code(np.array([decisions]), BITS)[0] == expected


def test_code_needs_six_or_five_decisions():
    with pytest.raises(BehaviourError, match="4 decisions"):
        behaviour.code(np.zeros((1, 4)), BITS)


# LINEARITY OF THE IDEAL CELL

def test_ideal_six_decisions_within_0_05_lsb():
    result = linearity_of(Cell())
    assert result["dnl_max"] <= 0.05 and result["inl_max"] <= 0.05
    # transitions at odd multiples of 3.125 mV, from -196.875 to 190.625 mV
    expected = (2 * np.arange(-31, 32) - 1) * 3.125e-3
    assert np.max(np.abs(result["transitions"] - expected)) < 0.05e-3


def test_five_decisions_keep_the_middle_code_two_lsb_wide():
    # without the sixth decision code 0 spans 12.5 mV, so the DNL is about 0.97 LSB
    result = linearity_of(Cell(), decisions=5)
    assert result["dnl_max"] == pytest.approx(0.97, abs=0.02)
    assert not behaviour.passes(result)


@pytest.mark.parametrize("shift, good", [(3e-3, True), (7e-3, False)])
def test_threshold_shift(shift, good):
    # both thresholds moved up, so the upper one moves out of the redundancy window
    result = linearity_of(Cell(shift_low=shift, shift_high=shift))
    assert behaviour.passes(result) == good, result["dnl_max"]


def test_offset_acts_as_a_threshold_shift_and_an_input_offset():
    # with V' = 2V + vos - D vr, W = V + vos follows the ideal recursion with thresholds shifted
    # by vos, and W(1) = vin + 3 vos: the transitions move by -3 vos from the shifted cell's
    vos = 5e-3
    offset = linearity_of(Cell(vos=vos))
    shifted = linearity_of(Cell(shift_low=vos, shift_high=vos))
    step = FSR * (1 + behaviour.RAMP_MARGIN) / (FINE - 1)
    assert np.max(np.abs(offset["transitions"] - (shifted["transitions"] - 3 * vos))) < 1.5 * step


@pytest.mark.xfail(strict=True, reason="a fixed 3.5 mV OTA offset shifts both thresholds by 3.5 mV, which costs "
                                       "0.04 LSB of DNL in this model; what fails is a spread of 3.5 mV sigma "
                                       "(see the yield test below)")
def test_fixed_offset_of_3_5_mv_fails():
    assert not behaviour.passes(linearity_of(Cell(vos=3.5e-3)))


def test_offset_spread_of_3_5_mv_fails_the_yield():
    cell = Cell(gain=offsets.OTA_GAIN)
    share = behaviour.share_passing(cell, Spread(3.5e-3, 1.2e-3, 1e-3, 0.00177), FSR, BITS, 200, seed=3)
    assert behaviour.at_least(share, 38, 40) < 0.5


@pytest.mark.parametrize("ratio, good", [(1.0035, True), (0.9965, True), (1.04, False), (0.96, False)])
def test_doubling_ratio_error(ratio, good):
    result = linearity_of(Cell(c2=ratio))
    assert behaviour.passes(result) == good, result["dnl_max"]


def test_input_gain_error_leaves_the_end_point_linearity():
    # a 1 % larger C1 scales every transition by 1/1.01, which the end points take out
    result = linearity_of(Cell(c1=1.01))
    assert result["dnl_max"] < 0.05 and result["inl_max"] < 0.05
    assert result["lsb"] == pytest.approx(LSB / 1.01, rel=2e-3)


# THE CHARGE TRANSFERS

def test_maps_of_an_ideal_cell():
    maps = Cell(vos=1e-3).maps()
    assert maps.first == pytest.approx((2e-3, 1.0))
    assert maps.double[1] == pytest.approx((1e-3 - 0.2, 2.0))
    assert maps.double[-1] == pytest.approx((1e-3 + 0.2, 2.0))
    assert maps.thresholds == pytest.approx((-0.1, 0.1))


def test_maps_with_finite_gain_and_parasitic():
    # A = 1000, Cp = C3/2: doubling slope (2 + 1.5e-3)/(1 + 2.5e-3) = 1.996509,
    # first slope 1/(1 + 2.5e-3) = 0.997506
    maps = Cell(gain=1000, cp=0.5).maps()
    assert maps.double[0][1] == pytest.approx(1.996509, rel=1e-6)
    assert maps.first[1] == pytest.approx(0.997506, rel=1e-6)


def test_injection_adds_to_every_transfer():
    maps = Cell(injection=1e-3).maps()
    assert maps.first[0] == pytest.approx(1e-3) and maps.double[0][0] == pytest.approx(1e-3)


# ADDER MODE

def test_adder_mode_sums_the_input():
    # 50 mV over 32 cycles against a 200 mV reference: 8 decisions of +1 net
    total = behaviour.adder_sum(Cell().maps(), np.array([0.05, -0.05, 0.0]), 32)
    assert list(total) == [8, -8, 0]


@pytest.mark.parametrize("cycles", [32, 8])
def test_adder_mode_processing_gain_against_10_log_cycles(cycles):
    # 40 mV rms on each sample: 10 log10(32) = 15.05 dB and 10 log10(8) = 9.03 dB within the 1 dB of the row
    expected = {32: 15.05, 8: 9.03}[cycles]
    assert behaviour.processing_gain_db(Cell(), cycles) == pytest.approx(expected, abs=1.0)


def test_processing_gain_needs_noise():
    with pytest.raises(BehaviourError):
        behaviour.processing_gain_db(Cell(), 32, noise=0.0)


# MEASUREMENT

def test_transitions_by_histogram():
    inputs = np.arange(10) * 1e-3
    codes = np.array([-1, -1, -1, 0, 0, 1, 1, 1, 1, 1])
    # into 0 after three inputs and into 1 after five, half a step before the first change
    assert behaviour.transitions(inputs, codes, -1, 1) == pytest.approx([2.5e-3, 4.5e-3])


@pytest.mark.parametrize("inputs, codes, message", [
    (np.arange(4) * 1e-3, np.array([-1, 0, 1]), "equal lengths"),
    (np.array([0, 2e-3, 1e-3, 3e-3]), np.array([-1, 0, 0, 1]), "rise in equal steps"),
    (np.arange(4) * 1e-3, np.array([-1, 0, 0, 0]), "end codes"),
    (np.arange(4) * 1e-3, np.array([0, 0, 0, 1]), "end codes"),
])
def test_transitions_of_a_bad_ramp_raise(inputs, codes, message):
    with pytest.raises(BehaviourError, match=message):
        behaviour.transitions(inputs, codes, -1, 1)


@pytest.mark.parametrize("wide_first", [True, False])
def test_largest_dnl_and_inl_in_either_order(wide_first):
    widths = [2.0, 1.0, 1.0, 1.0, 0.5, 1.0] if wide_first else [1.0, 0.5, 1.0, 1.0, 1.0, 2.0]
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    result = behaviour.linearity(edges)
    # 6.5 units over six codes: the 2-unit code is 2/(6.5/6) - 1 = 0.846 LSB wide beyond one
    assert result["dnl_max"] == pytest.approx(2 / (6.5 / 6) - 1)
    # the 2-unit code sits at one end, so the largest INL is next to it: 0.846 LSB either way
    assert result["inl_max"] == pytest.approx(2 / (6.5 / 6) - 1)
    assert int(np.argmax(np.abs(result["dnl"]))) == (0 if wide_first else 5)


@pytest.mark.parametrize("dnl, inl, good", [(0.5, 1.0, True), (0.5001, 0.2, False), (0.2, 1.0001, False)])
def test_pass_just_past_each_limit(dnl, inl, good):
    assert behaviour.passes({"dnl_max": dnl, "inl_max": inl}) == good


def test_cell_that_misses_an_end_code_counts_as_a_failure():
    cell = Cell(vos=40e-3)
    with pytest.raises(behaviour.RangeError):
        linearity_of(cell, points=4096)
    assert behaviour.share_passing(cell, Spread(0.0, 0.0, 0.0), FSR, BITS, 2, seed=1) == 0.0


def test_falling_transitions_raise():
    with pytest.raises(BehaviourError, match="do not rise"):
        behaviour.linearity(np.array([3e-3, 2e-3, 1e-3, 0.0]))


# MONTE CARLO AND THE SPLIT

def test_probability_of_38_of_40_by_hand():
    # 0.99^40 + 40 0.99^39 0.01 + 780 0.99^38 0.01^2
    assert behaviour.at_least(0.99, 38, 40) == pytest.approx(0.66897 + 0.27029 + 0.05324, abs=1e-4)
    assert behaviour.at_least(1.0, 40, 40) == 1.0
    with pytest.raises(BehaviourError):
        behaviour.at_least(1.2, 38, 40)


def test_lower_bound_of_a_share_by_hand():
    # no failure in 1000 samples: the one-sided 95 % bound is 0.05^(1/1000)
    point = offsets.Point(Spread(1e-3, 1e-3, 0.0), 1.0, 1000)
    assert point.lower == pytest.approx(0.05 ** (1 / 1000), rel=1e-6)


def test_quick_model_figures():
    # 99.3 % of samples with 1.2 mV comparators, 6 % for 38 of 40 with the 3.9 mV pair
    cell = Cell(gain=offsets.OTA_GAIN)
    good = behaviour.share_passing(cell, Spread(1.46e-3, 1.2e-3, 1e-3, 0.00177), FSR, BITS, 300, seed=1)
    poor = behaviour.share_passing(cell, Spread(1.46e-3, 3.9e-3, 1e-3, 0.00177), FSR, BITS, 300, seed=1)
    assert good >= 0.98
    assert behaviour.at_least(poor, 38, 40) < 0.1


def point(comparator, share, ota=1.5e-3, injection=1e-3):
    return offsets.Point(Spread(ota, comparator, injection), share, 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_comparator_in_either_order(order):
    points = [point(1.0e-3, 1.0), point(1.2e-3, 0.997), point(1.4e-3, 0.992), point(1.2e-3, 0.9, ota=1e-3)]
    chosen = offsets.widest_comparator(points[::order], 1.5e-3, 1e-3)
    assert chosen.spread.comparator_sigma == 1.2e-3


def test_no_comparator_meets_the_row():
    with pytest.raises(BehaviourError, match="no comparator sigma"):
        offsets.widest_comparator([point(1.0e-3, 0.95)], 1.5e-3, 1e-3)


def test_monte_carlo_needs_a_sample():
    with pytest.raises(BehaviourError):
        behaviour.share_passing(Cell(), Spread(1e-3, 1e-3, 0.0), FSR, BITS, 0, seed=1)
