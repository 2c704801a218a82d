import math

import numpy as np
import pytest

from nyanza import model
from nyanza.prbs import PRBS7_PERIOD, prbs7

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)


def link_of(t, pulse):
    return model.Link(t, pulse)


def raised_cosine(start, width, height=0.4, step=0.5e-12):
    t = np.arange(0.0, start + width + 4 * UI, step)
    inside = (t > start) & (t < start + width)
    pulse = np.where(inside, 0.5 * height * (1 - np.cos(2 * math.pi * (t - start) / width)), 0.0)
    return t, pulse


def first_order(tau, delay, height=0.4, step=0.5e-12):
    """Pulse of a one-pole step response of time constant tau that starts at delay."""
    t = np.arange(0.0, delay + 12 * UI, step)
    x = np.clip(t - delay, 0.0, None)
    rise = height * (1 - np.exp(-x / tau))
    fall = height * (np.exp(-(x - UI) / tau) - np.exp(-x / tau))
    return t, np.where(x < UI, rise, fall)


def lock_near(link, centre, sigma):
    phases = np.arange(centre - UI / 2, centre + UI / 2, 0.25e-12) + 0.1e-12
    votes, _ = model.vote_curve(link, PATTERN, phases, sigma=sigma)
    locks = model.lock_phases(phases, votes)
    return phases, votes, locks


# pulse from a step

def test_pulse_of_first_order_step():
    tau, low, height = 30e-12, -0.3, 0.6
    t = np.arange(0.0, 2e-9, 1e-12)
    step = low + height * (1 - np.exp(-t / tau))
    pulse = model.pulse_from_step(t, step)

    expected = np.where(t < UI, height * (1 - np.exp(-t / tau)),
                        height * (np.exp(-(t - UI) / tau) - np.exp(-t / tau)))
    assert np.abs(pulse - expected).max() < 1e-3 * height
    assert t[np.argmax(pulse)] == pytest.approx(UI, abs=1e-12)
    assert pulse.max() == pytest.approx(height * (1 - math.exp(-UI / tau)), rel=1e-3)
    assert abs(pulse[-1]) < 1e-6


def test_pulse_uses_the_given_unit_interval():
    t = np.arange(0.0, 1e-9, 1e-12)
    step = np.where(t >= 100e-12, 0.5, 0.0)
    pulse = model.pulse_from_step(t, step, ui=200e-12)
    assert pulse[t < 99e-12].max() == 0.0
    assert pulse[(t > 101e-12) & (t < 299e-12)].min() == 0.5
    assert pulse[t > 301e-12].max() == 0.0


@pytest.mark.parametrize("case", ["nan value", "nan time", "short values", "falling time",
                                  "repeated time", "two rows", "two points"])
def test_pulse_rejects_garbled_step(case):
    t = np.arange(0.0, 100e-12, 1e-12)
    step = np.tanh(t / 20e-12)
    if case == "nan value":
        step[40] = np.nan
    elif case == "nan time":
        t[40] = np.nan
    elif case == "short values":
        step = step[:-1]
    elif case == "falling time":
        t = t[::-1]
    elif case == "repeated time":
        t[41] = t[40]
    elif case == "two rows":
        t, step = np.vstack((t, t)), np.vstack((step, step))
    else:
        t, step = t[:2], step[:2]
    with pytest.raises(ValueError):
        model.pulse_from_step(t, step)


# superposition

def test_signal_of_a_short_pattern():
    # rises over 1 UI to 1 V and falls over 2 UI, so bit j adds 1 V at its peak and 0.5 V one UI later
    t = np.arange(0.0, 8 * UI + 1e-15, UI / 8)
    pulse = np.interp(t, [0.0, UI, 3 * UI], [0.0, 1.0, 0.0], right=0.0)
    t_first = 0.3 * UI
    link = model.Link(t, pulse, t_first=t_first)
    bits = [1, 0, 1, 1, 0]

    # each bit adds half its pulse, up for a one and down for a zero
    peaks = t_first + UI * (np.arange(5) + 1)
    assert link.signal(bits, peaks) == pytest.approx([0.5, -0.25, 0.25, 0.75, -0.25])

    # half way up bit 3: 0.25 V from it, 0.375 V from bit 2 and -0.125 V from bit 1
    assert link.signal(bits, [t_first + 3.5 * UI])[0] == pytest.approx(0.25 + 0.375 - 0.125)
    assert link.signal(bits, [t_first - 0.1 * UI, t_first + 20 * UI]) == pytest.approx([0.0, 0.0])

    assert link.cursors(UI, span=(-1, 2)) == pytest.approx({-1: 0.0, 0: 1.0, 1: 0.5, 2: 0.0})


def test_periodic_samples_by_hand():
    t = np.arange(0.0, 8 * UI + 1e-15, UI / 8)
    pulse = np.interp(t, [0.0, UI, 3 * UI], [0.0, 1.0, 0.0], right=0.0)
    link = model.Link(t, pulse)
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    # y_k = s(k) + 0.5 s(k - 1) with s = +-0.5, and s(-1) from the last bit of the period
    expected = [0.25, -0.25, -0.75, 0.25, 0.75, -0.25, 0.25, -0.25]
    assert model.periodic_samples(link, pattern, UI) == pytest.approx(expected)


def test_periodic_samples_keep_far_precursors():
    # rises over 5 UI and falls in 1, so h(-1) to h(-4) all count
    t = np.arange(0.0, 14 * UI + 1e-15, UI / 8)
    pulse = np.interp(t, [UI, 6 * UI, 7 * UI], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    link = model.Link(t, pulse)
    phase = 6 * UI + 0.25 * UI
    periodic = model.periodic_samples(link, PATTERN, phase)

    # a period in the middle of the run, with whole periods before and after it
    repeats = 5
    bits = np.tile(PATTERN, repeats)
    instants = UI * np.arange(3 * PRBS7_PERIOD, 4 * PRBS7_PERIOD) + phase
    assert periodic == pytest.approx(link.signal(bits, instants), abs=1e-12)


@pytest.mark.parametrize("case", ["short pulse", "nan pulse", "falling time"])
def test_link_rejects_garbled_pulse(case):
    t = np.arange(0.0, 4 * UI, 1e-12)
    pulse = np.exp(-((t - UI) / 30e-12) ** 2)
    if case == "short pulse":
        pulse = pulse[:-1]
    elif case == "nan pulse":
        pulse[10] = np.nan
    else:
        t = t[::-1]
    with pytest.raises(ValueError):
        model.Link(t, pulse)


# error threshold

def test_soft_sign():
    sigma = 0.01
    one_sigma = math.erf(1 / math.sqrt(2))
    x = [sigma, -sigma, 0.0, 3 * sigma, -0.5]
    assert model.soft_sign(x, sigma) == pytest.approx([one_sigma, -one_sigma, 0.0, 0.99730, -1.0], abs=1e-5)
    assert np.array_equal(model.soft_sign(x, 0.0), [1.0, -1.0, 0.0, 1.0, -1.0])


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_settled_level_noise_free_is_median_of_ones(order):
    ones = np.array([0.02, 0.05, 0.11, 0.30, 0.31])
    zeros = np.array([-0.4, 0.6, 0.9])
    y = np.concatenate((ones, zeros))
    data = np.array([1] * 5 + [0] * 3)
    index = {"rising": np.arange(8), "falling": np.arange(8)[::-1],
             "shuffled": np.array([5, 2, 7, 0, 3, 6, 1, 4])}[order]
    assert model.settled_level(y[index], data[index], 0.0) == pytest.approx(0.11, abs=1e-9)


@pytest.mark.parametrize("y", [[0.3, 0.1, 0.2, 0.4], [0.4, 0.2, 0.1, 0.3]])
def test_settled_level_even_count_is_half_way(y):
    # any level between the middle two stops the loop, and it wanders there
    assert model.settled_level(np.array(y), np.ones(4, int), 0.0) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("sigma", [0.005, 0.05, 0.5])
def test_settled_level_with_noise_symmetric_set(sigma):
    centre = 0.12
    y = centre + np.array([0.07, -0.01, 0.03, -0.07, 0.01, -0.03, 0.2, -0.2])
    assert model.settled_level(y, np.ones(8, int), sigma) == pytest.approx(centre, abs=1e-9)


def test_settled_level_with_noise_moves_toward_the_mean():
    y = np.array([0.0, 0.0, 0.3])
    data = np.ones(3, int)
    small = model.settled_level(y, data, 0.01)
    large = model.settled_level(y, data, 1.0)
    # two of three samples below dlev give Q(dlev / sigma) = 1/4
    assert small == pytest.approx(0.01 * 0.674490, abs=1e-7)
    assert large == pytest.approx(0.1, abs=0.001)
    assert np.sum(model.soft_sign(y - large, 1.0)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", ["no ones", "unequal", "nan"])
def test_settled_level_rejects_bad_samples(case):
    y = np.array([0.1, 0.2, 0.3])
    data = np.array([1, 1, 0])
    if case == "no ones":
        data = np.zeros(3, int)
    elif case == "unequal":
        data = data[:2]
    else:
        y[0] = np.nan
    with pytest.raises(ValueError):
        model.settled_level(y, data, 0.01)


# Mueller-Muller vote

# one period: (0,1) neighbours at k = 0 and 3, (1,0) at k = 1 and 5
DATA = np.array([1, 1, 0, 1, 1, 1, 0, 0])
DLEV = 0.5


def samples(plus_early, plus_late, minus_early, minus_late):
    """y with the four voting samples 0.1 V from dlev, and the rest where they can't vote."""
    y = np.array([0.0, 0.0, 0.9, 0.0, 0.8, 0.0, 0.7, -0.6])
    y[[0, 3, 1, 5]] = DLEV + 0.1 * np.array([plus_early, plus_late, minus_early, minus_late])
    return y


@pytest.mark.parametrize("signs, vote", [
    ((1, 1, -1, -1), 0.5),        # late: h(-1) > h(+1)
    ((-1, -1, 1, 1), -0.5),       # early: h(+1) > h(-1)
    ((1, -1, -1, 1), 0.0),
    ((1, 1, 1, -1), 0.25),
    ((-1, 1, 1, 1), -0.25),
])
def test_mm_vote_by_hand(signs, vote):
    assert model.mm_vote(samples(*signs), DATA, DLEV, 0.0) == pytest.approx(vote)


def test_mm_vote_ignores_other_samples():
    y = samples(1, 1, -1, -1)
    y[[2, 4, 6, 7]] = [5.0, -5.0, 5.0, 5.0]
    assert model.mm_vote(y, DATA, DLEV, 0.0) == pytest.approx(0.5)


def test_mm_vote_with_noise():
    # each voting sample one sigma from dlev
    one_sigma = math.erf(1 / math.sqrt(2))
    assert model.mm_vote(samples(1, 1, -1, -1), DATA, DLEV, 0.1) == pytest.approx(0.5 * one_sigma, abs=1e-6)
    assert model.mm_vote(samples(1, 1, 1, -1), DATA, DLEV, 0.1) == pytest.approx(0.25 * one_sigma, abs=1e-6)


def test_mm_vote_rejects_unequal_arrays():
    with pytest.raises(ValueError):
        model.mm_vote(samples(1, 1, -1, -1), DATA[:-1], DLEV, 0.0)


# lock point

def test_lock_phases_of_a_line():
    phases = np.arange(10.0)
    assert model.lock_phases(phases, 0.5 * (phases - 4.3)) == pytest.approx([4.3])
    assert model.lock_phases(phases, 4.3 - phases) == []


def test_lock_phases_takes_only_the_upward_crossing():
    phases = np.arange(20.0)
    votes = np.abs(phases - 9.5) - 4.75          # down through 4.75, up through 14.25
    assert model.lock_phases(phases, votes) == pytest.approx([14.25])
    assert model.lock_phases(phases, -votes) == pytest.approx([4.75])


def test_lock_phases_in_a_dead_zone():
    phases = np.arange(10.0)
    # hard decisions give no vote from 3 to 6, so the loop drifts there and holds in the middle
    votes = np.array([-2, -2, -1, 0, 0, 0, 0, 1, 2, 2], float)
    assert model.lock_phases(phases, votes) == pytest.approx([4.5])
    assert model.lock_phases(phases, -votes) == []

    # touching zero from below steers the same way on both sides
    touching = np.array([-2, -1, 0, 0, -1, -2, -1, 0, 1, 2], float)
    assert model.lock_phases(phases, touching) == pytest.approx([7.0])


@pytest.mark.parametrize("votes", [[-1, 1, np.nan], [-1, 1]])
def test_lock_phases_rejects_bad_votes(votes):
    with pytest.raises(ValueError):
        model.lock_phases([0.0, 1.0, 2.0], votes)


@pytest.mark.parametrize("sigma", [0.0, 0.005])
def test_lock_on_symmetric_pulse_is_at_the_peak(sigma):
    start, width = 4 * UI, 3 * UI
    link = link_of(*raised_cosine(start, width))
    peak = start + width / 2
    phases, votes, locks = lock_near(link, peak, sigma)

    assert len(locks) == 1
    assert locks[0] == pytest.approx(peak, abs=0.5e-12)

    # early votes are negative, and the inverted vote holds nowhere near the peak
    assert votes[phases < peak - 5e-12].max() < 0 < votes[phases > peak + 5e-12].min()
    assert all(abs(lock - peak) > UI / 4 for lock in model.lock_phases(phases, -votes))


@pytest.mark.parametrize("sigma", [0.0, 0.005])
def test_lock_on_postcursor_tail_is_where_neighbours_match(sigma):
    tau, delay = 60e-12, 3 * UI
    link = link_of(*first_order(tau, delay))
    peak = delay + UI

    # p(phase - UI) = p(phase + UI) on the one-pole pulse
    u = UI / tau
    expected = delay + tau * math.log(math.exp(u) + 1 - math.exp(-u))
    h = link.cursors(expected - delay, span=(-1, 1))
    assert h[-1] == pytest.approx(h[1], rel=1e-3)
    assert expected - peak > 5e-12

    phases, votes, locks = lock_near(link, peak, sigma)
    assert len(locks) == 1
    assert locks[0] == pytest.approx(expected, abs=1e-12)
    assert all(abs(lock - expected) > UI / 4 for lock in model.lock_phases(phases, -votes))


# eye height

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_eye_height(order):
    values = np.array([0.31, 0.12, -0.05, -0.22, 0.40, -0.01])
    bits = np.array([1, 1, 0, 0, 1, 0])
    assert model.eye_height(values[order], bits[order]) == pytest.approx(0.12 - (-0.01))


def test_eye_height_closed_eye_is_negative():
    assert model.eye_height([0.05, 0.08, 0.02], [1, 0, 1]) == pytest.approx(-0.06)


@pytest.mark.parametrize("values, bits", [
    ([0.1, 0.2, 0.3], [1, 1, 1]),
    ([-0.1, -0.2], [0, 0]),
    ([0.1, -0.1, 0.2], [1, 0]),
    ([], []),
    ([0.1, np.nan, -0.1], [1, 1, 0]),
    ([0.1, 0.2, -0.1], [1, 2, 0]),
])
def test_eye_height_rejects_bad_input(values, bits):
    with pytest.raises(ValueError):
        model.eye_height(values, bits)


def test_vote_curve_decides_data_with_the_data_slicers_threshold():
    # y = s(k) 0.2 + s(k - 1) 0.05, so a one after a zero reads 0.075 and after a one 0.125
    t = np.arange(0.0, 6 * UI + 1e-15, UI / 8)
    pulse = np.interp(t, [0.0, UI, 2 * UI, 3 * UI], [0.0, 0.2, 0.05, 0.0])
    link = model.Link(t, pulse)
    ones_after_one = sum(1 for k in range(PRBS7_PERIOD) if PATTERN[k] == 1 and PATTERN[k - 1] == 1)
    assert 0 < ones_after_one < int(np.sum(PATTERN))

    # above the weaker ones, only the ones after a one are ones, and they settle dlev
    _, levels = model.vote_curve(link, PATTERN, [UI], threshold=0.1)
    assert levels[0] == pytest.approx(0.125)
    _, levels = model.vote_curve(link, PATTERN, [UI], threshold=0.0)
    assert levels[0] < 0.125
