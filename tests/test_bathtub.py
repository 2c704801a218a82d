
import numpy as np
import pytest

from nyanza import model
from nyanza.prbs import PRBS7_PERIOD, prbs7
from gaussian import q, q_inverse

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)
ZEROS = np.count_nonzero(PATTERN == 0) / PRBS7_PERIOD
STEP = 0.25e-12


def triangle(centre, height=0.2, half_width=UI / 2):
    """A pulse that ends within half a UI of its peak, so a sample within that half UI sees no ISI."""
    t = np.arange(0.0, centre + 3 * UI, STEP)
    return model.Link(t, height * np.clip(1 - np.abs(t - centre) / half_width, 0.0, None))


# statistical eye

def test_eye_samples_of_a_pulse_with_one_postcursor():
    t = np.arange(0.0, 4 * UI, STEP)
    pulse = np.where((t > 0) & (t < UI), 0.1, np.where((t >= UI) & (t < 2 * UI), 0.025, 0.0))
    link = model.Link(t, pulse)
    samples = model.eye_samples(link, PATTERN, np.array([20e-12, 60e-12]))
    symbols = PATTERN - 0.5
    expected = 0.1 * symbols + 0.025 * np.roll(symbols, 1)
    assert np.allclose(samples[:, 0], expected) and np.allclose(samples[:, 1], expected)


def test_eye_samples_agree_with_the_links_signal():
    link = triangle(300e-12, half_width=1.7 * UI)
    phases = np.array([280e-12, 300e-12, 330e-12])
    samples = model.eye_samples(link, PATTERN, phases)
    bits = np.tile(PATTERN, 4)
    for column, phase in enumerate(phases):
        instants = 2 * PRBS7_PERIOD * UI + np.arange(PRBS7_PERIOD) * UI + phase
        rolled = np.roll(samples[:, column], -(2 * PRBS7_PERIOD) % PRBS7_PERIOD)
        assert np.allclose(link.signal(bits, instants), rolled, atol=1e-9)


def test_error_rate_without_noise_counts_the_zeros_that_an_offset_flips():
    # y = +-0.1 (1 - |d| / (UI/2)); a +10 mV offset flips a zero once 0.1 (1 - |d| / (UI/2)) < 0.01
    centre = 300e-12
    link = triangle(centre)
    edge = 0.5 * UI * (1 - 2 * 0.01 / 0.2)
    phases = centre + np.array([-edge - 1e-12, -edge + 1e-12, 0.0, edge - 1e-12, edge + 1e-12])
    rates = model.error_rates(model.eye_samples(link, PATTERN, phases), PATTERN, 0.01, 0.0)
    assert rates == pytest.approx([ZEROS, 0.0, 0.0, 0.0, ZEROS])


def test_error_rate_with_noise_at_the_peak():
    centre = 300e-12
    link = triangle(centre)
    rates = model.error_rates(model.eye_samples(link, PATTERN, np.array([centre])), PATTERN, -0.02, 0.03)
    # ones sit 0.1 - 0.02 above the decision and zeros 0.1 + 0.02 below it
    expected = (1 - ZEROS) * q(0.08 / 0.03) + ZEROS * q(0.12 / 0.03)
    assert rates[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case", ["bits of 2", "short bits", "nan sample"])
def test_error_rate_refuses_garbled_input(case):
    samples = np.zeros((PRBS7_PERIOD, 3))
    bits = PATTERN.copy()
    if case == "bits of 2":
        bits[5] = 2
    elif case == "short bits":
        bits = bits[:-1]
    else:
        samples[4, 1] = np.nan
    with pytest.raises(ValueError):
        model.error_rates(samples, bits, 0.0, 1e-3)


# random jitter and the loop's spread

def test_random_jitter_turns_a_step_into_a_gaussian_tail():
    sigma, step = 0.7e-12, 0.01e-12
    x = (np.arange(-1000, 1000) + 0.5) * step
    rates = np.where(x > 0, 0.5, 0.0)
    spread = model.with_random_jitter(rates, step, sigma)
    for distance in (1.0, 2.0, 3.0):
        below = np.interp(-distance * sigma, x, spread)
        assert below == pytest.approx(0.5 * q(distance), rel=0.01)
    assert spread[0] == 0.0 and spread[-1] == pytest.approx(0.5)


def test_spread_over_two_phases_is_their_mean():
    rates = np.arange(10.0)
    spread = model.spread_over(rates, 1.0, np.array([-1.0, 2.0]))
    assert spread[4] == pytest.approx(0.5 * (3 + 6))
    # the ends are carried on
    assert spread[0] == pytest.approx(0.5 * (0 + 2))
    assert spread[9] == pytest.approx(0.5 * (8 + 9))


def test_spread_refuses_no_phases_or_nan():
    with pytest.raises(ValueError):
        model.spread_over(np.zeros(5), 1.0, np.array([]))
    with pytest.raises(ValueError):
        model.spread_over(np.zeros(5), 1.0, np.array([0.0, np.nan]))


# margins

def bathtub(link, centre, offset, sigma, dither=0.0):
    grid = centre + np.arange(-0.75 * UI, 0.75 * UI, STEP)
    rates = model.error_rates(model.eye_samples(link, PATTERN, grid), PATTERN, offset, 0.0)
    rates = model.with_random_jitter(rates, STEP, sigma)
    if dither:
        rates = model.spread_over(rates, STEP, np.array([-dither, dither]))
    return grid, rates


@pytest.mark.parametrize("shift", [8e-12, -8e-12])
def test_margins_of_a_triangle_by_hand(shift):
    # zeros fail beyond W' = (UI/2)(1 - 2 offset / height), and RJ spreads that edge, so each
    # margin is W' -+ shift - sigma Q^-1(1e-12 / zeros)
    centre, offset, sigma = 300e-12, 0.01, 0.7e-12
    link = triangle(centre)
    grid, rates = bathtub(link, centre, offset, sigma)
    early, late = model.timing_margins(grid, rates, centre + shift, 1e-12)
    edge = 0.5 * UI * (1 - 2 * offset / 0.2)
    reach = sigma * q_inverse(1e-12 / ZEROS)
    assert early == pytest.approx(edge + shift - reach, abs=0.1e-12)
    assert late == pytest.approx(edge - shift - reach, abs=0.1e-12)


def test_dither_of_two_phases_takes_its_half_swing_and_half_the_rate():
    centre, offset, sigma, dither = 300e-12, 0.01, 0.7e-12, 3e-12
    link = triangle(centre)
    grid, rates = bathtub(link, centre, offset, sigma, dither)
    early, late = model.timing_margins(grid, rates, centre, 1e-12)
    edge = 0.5 * UI * (1 - 2 * offset / 0.2)
    reach = sigma * q_inverse(2e-12 / ZEROS)
    assert early == pytest.approx(edge - dither - reach, abs=0.1e-12)
    assert late == pytest.approx(edge - dither - reach, abs=0.1e-12)


def test_margin_of_an_eye_closed_at_the_lock_fails():
    centre = 300e-12
    grid, rates = bathtub(triangle(centre), centre, 0.01, 0.7e-12)
    with pytest.raises(ValueError, match="above"):
        model.timing_margins(grid, rates, centre + 0.49 * UI, 1e-12)


def test_margin_of_an_eye_open_to_the_grid_end_fails():
    grid = np.arange(100) * STEP
    with pytest.raises(ValueError, match="end of the phase grid"):
        model.timing_margins(grid, np.zeros(100), grid[50], 1e-12)


def test_worst_margins_take_each_side_alone_in_either_order():
    pairs = [(0.20 * UI, 0.15 * UI), (0.13 * UI, 0.30 * UI)]
    for order in (pairs, pairs[::-1]):
        assert model.worst_margins(order) == (0.13 * UI, 0.15 * UI)
    with pytest.raises(ValueError):
        model.worst_margins([])
