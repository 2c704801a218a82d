
import numpy as np
import pytest

from nyanza import model
from nyanza.prbs import PRBS7_PERIOD, prbs7
from gaussian import q

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)
STEP = 0.25e-12


def staircase(heights):
    """A pulse of height heights[m] over the m-th UI after the bit starts."""
    t = np.arange(0.0, (len(heights) + 2) * UI, STEP)
    index = np.clip(np.floor(t / UI).astype(int), 0, len(heights))
    return model.Link(t, np.where(t > 0, np.append(heights, 0.0)[index], 0.0))


def masses(levels, probabilities):
    keep = probabilities > 0
    return dict(zip(np.round(1e3 * levels[keep], 6), probabilities[keep]))


# distribution of the ISI

def test_one_cursor_is_two_equal_points():
    levels, probabilities = model.isi_distribution([0.04])
    assert masses(levels, probabilities) == {-20.0: 0.5, 20.0: 0.5}


def test_two_cursors_of_either_sign_give_four_quarter_points():
    levels, probabilities = model.isi_distribution([0.04, -0.01])
    assert masses(levels, probabilities) == {-25.0: 0.25, -15.0: 0.25, 15.0: 0.25, 25.0: 0.25}


def test_two_equal_cursors_meet_in_the_middle():
    levels, probabilities = model.isi_distribution([0.02, 0.02])
    assert masses(levels, probabilities) == {-20.0: 0.25, 0.0: 0.5, 20.0: 0.25}
    assert probabilities.sum() == pytest.approx(1.0)


def test_no_cursor_is_no_isi_and_a_bad_grid_is_refused():
    levels, probabilities = model.isi_distribution([])
    assert masses(levels, probabilities) == {0.0: 1.0}
    with pytest.raises(ValueError):
        model.isi_distribution([0.01], step=0.0)
    with pytest.raises(ValueError):
        model.isi_distribution([np.nan])


# error rate for random data

def test_rate_with_one_postcursor_by_hand():
    link = staircase([0.1, 0.025])
    offset, noise = 0.01, 0.02
    rates = model.random_error_rates(link, np.array([20e-12, 70e-12]), offset, noise)
    # each bit sees the previous one's half postcursor, +-12.5 mV, with equal chance
    ones = [q((0.05 + isi + offset) / noise) for isi in (-0.0125, 0.0125)]
    zeros = [q((0.05 - isi - offset) / noise) for isi in (-0.0125, 0.0125)]
    expected = 0.25 * (sum(ones) + sum(zeros))
    assert rates == pytest.approx([expected, expected], rel=1e-9)


def test_rate_without_noise_counts_the_failing_combinations():
    link = staircase([0.1, 0.025])
    # a zero after a one sits at -50 + 12.5 mV, which a +40 mV offset lifts above the decision
    rates = model.random_error_rates(link, np.array([50e-12]), 0.04, 0.0)
    assert rates == pytest.approx([0.25])


def test_random_data_against_prbs7_on_a_seven_bit_pulse():
    # Every 7-bit window but all zeros appears once in a PRBS7 period, so with a pulse seven bits
    # long random data average the period's 127 rates and the all-zero window's rate over 128.
    heights = [0.1, 0.02, -0.015, 0.01, 0.008, -0.005, 0.003]
    link = staircase(heights)
    offset, noise = 0.012, 0.015
    phases = np.array([30e-12, 60e-12])
    prbs_rates = model.error_rates(model.eye_samples(link, PATTERN, phases), PATTERN, offset, noise)
    zeros = q((0.5 * sum(heights) - offset) / noise)
    random_rates = model.random_error_rates(link, phases, offset, noise)
    assert random_rates == pytest.approx((127 * prbs_rates + zeros) / 128, rel=1e-9)
    assert abs(random_rates[0] - prbs_rates[0]) > 1e-3 * prbs_rates[0]


def test_random_data_and_prbs7_agree_without_isi_or_offset():
    link = staircase([0.1])
    phases = np.array([40e-12])
    prbs_rates = model.error_rates(model.eye_samples(link, PATTERN, phases), PATTERN, 0.0, 0.02)
    random_rates = model.random_error_rates(link, phases, 0.0, 0.02)
    assert random_rates == pytest.approx(prbs_rates, rel=1e-12)
    assert random_rates[0] == pytest.approx(q(0.05 / 0.02), rel=1e-12)
