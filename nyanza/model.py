"""Statistical link model built from the transistor pulse response at one corner."""

import math

import numpy as np
from scipy import special

UI = 97.65625e-12
CK_PERIOD = 2 * UI

erfc = np.vectorize(math.erfc, otypes=[float])


# pulse response

def pulse_from_step(t, step, ui=UI):
    """p(t) = s(t) - s(t - UI), with s the step response from its level before the edge.

    The front-end bench is AC-coupled like the lane, so its step starts from 0 V differential
    and rises by the full swing. That starting level is no level of a bit pattern: the pattern
    swings about zero, and Link takes it as a sum of half pulses.
    """
    t = np.asarray(t, float)
    step = np.asarray(step, float)
    if t.ndim != 1 or t.shape != step.shape or t.size < 3:
        raise ValueError("step response needs equal 1-D time and value arrays")
    if not np.all(np.isfinite(step)) or not np.all(np.diff(t) > 0):
        raise ValueError("step response has NaN or a time axis that does not rise")
    rise = step - step[0]
    delayed = np.interp(t - ui, t, rise, left=0.0)
    return rise - delayed


class Link:
    """Received signal at the slicer input for any bit pattern, by superposition.

    y(t) = sum_j (b_j - 1/2) p(t - t_j), where t_j = t_first + j UI is the start of bit j's edge
    at the transmitter and p is the pulse response on the same time axis. An AC-coupled line
    has no level of its own, so each one adds half a pulse and each zero takes half a pulse
    away, and a long run of ones settles at half the step's swing.
    """

    def __init__(self, t, pulse, t_first=0.0, ui=UI):
        self.t = np.asarray(t, float)
        self.pulse = np.asarray(pulse, float)
        if self.t.ndim != 1 or self.t.shape != self.pulse.shape or self.t.size < 2:
            raise ValueError("pulse response needs equal 1-D time and value arrays")
        if not np.all(np.isfinite(self.pulse)) or not np.all(np.diff(self.t) > 0):
            raise ValueError("pulse response has NaN or a time axis that does not rise")
        self.t_first = t_first
        self.ui = ui

    def p(self, tau):
        return np.interp(tau, self.t, self.pulse, left=0.0, right=0.0)

    def signal(self, bits, instants):
        """Noise-free y at each instant for the transmitted bits (0/1, bit j starting at t_j)."""
        symbols = np.asarray(bits, float) - 0.5
        instants = np.asarray(instants, float)
        starts = self.t_first + self.ui * np.arange(symbols.size)
        return (symbols[None, :] * self.p(instants[:, None] - starts[None, :])).sum(axis=1)

    def cursors(self, phase, span=(-2, 6)):
        """h(n) = p(phase + n UI) for the bit starting at t = 0, sampled at phase (from the bit start)."""
        return {n: float(self.p(phase + n * self.ui)) for n in range(span[0], span[1] + 1)}


# periodic PRBS7 at a sampling phase

def periodic_samples(link, pattern, phase):
    """y_k for each position of a periodic pattern, sampled at 'phase' after each bit's start."""
    symbols = np.asarray(pattern, float) - 0.5
    n = symbols.size
    first = int(math.floor((link.t[0] - phase) / link.ui))
    last = int(math.ceil((link.t[-1] - phase) / link.ui))
    k = np.arange(n)
    y = np.zeros(n)
    for m in range(first, last + 1):
        # bit k - m seen m UI after its own start
        y += symbols[(k - m) % n] * link.p(phase + m * link.ui)
    return y


def gauss_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def soft_sign(x, sigma):
    """E[sign(x + n)] for Gaussian n of rms sigma; the hard sign when sigma is zero."""
    x = np.asarray(x, float)
    if sigma <= 0:
        return np.sign(x)
    return np.array([1.0 - 2.0 * gauss_tail(v / sigma) for v in x])


def decisions(y, data):
    """Samples and their data decisions, checked to pair up."""
    y = np.asarray(y, float)
    data = np.asarray(data)
    if y.ndim != 1 or y.shape != data.shape:
        raise ValueError("needs one data decision for each sample")
    if not np.all(np.isfinite(y)) or not np.all((data == 0) | (data == 1)):
        raise ValueError("samples must be finite and decisions 0 or 1")
    return y, data.astype(int)


def settled_level(y, data, sigma):
    """dlev where sign-LMS on the error slicer stops: E[sign(y - dlev) | d = 1] = 0.

    Without noise any level between the middle two of an even count stops it, and the loop wanders
    across that gap, so the median (half way) is taken.
    """
    y, data = decisions(y, data)
    ones = np.sort(y[data == 1])
    if ones.size == 0:
        raise ValueError("no samples with a data decision of 1")
    if sigma <= 0:
        return float(np.median(ones))
    low, high = ones[0] - 5 * sigma - 1e-6, ones[-1] + 5 * sigma + 1e-6
    for _ in range(60):
        mid = 0.5 * (low + high)
        if soft_sign(ones - mid, sigma).sum() > 0:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def mm_vote(y, data, dlev, sigma):
    """Expected Mueller-Muller vote per bit: +sign(e) for (d-1, d+1) = (0, 1), -sign(e) for (1, 0)."""
    y, data = decisions(y, data)
    prev = np.roll(data, 1)
    nxt = np.roll(data, -1)
    weight = np.where((data == 1) & (prev == 0) & (nxt == 1), 1.0, 0.0) \
        - np.where((data == 1) & (prev == 1) & (nxt == 0), 1.0, 0.0)
    return float((weight * soft_sign(y - dlev, sigma)).sum() / data.size)


def vote_curve(link, pattern, phases, threshold=0.0, sigma=0.0):
    """Expected vote and settled dlev against sampling phase (phase after each bit's start)."""
    pattern = np.asarray(pattern, int)
    votes, levels = [], []
    for phase in phases:
        y = periodic_samples(link, pattern, phase)
        data = (y > threshold).astype(int)
        dlev = settled_level(y, data, sigma)
        votes.append(mm_vote(y, data, dlev, sigma))
        levels.append(dlev)
    return np.array(votes), np.array(levels)


def lock_phases(phases, votes):
    """Zero crossings with the restoring slope: the vote goes from negative (early) to positive (late).

    The loop moves the phase against the vote, so only an upward crossing holds it. Hard decisions
    give a vote that is exactly zero over a run of phases, where nothing steers the loop, so such a
    crossing locks in the middle of the run.
    """
    phases = np.asarray(phases, float)
    votes = np.asarray(votes, float)
    if phases.ndim != 1 or phases.shape != votes.shape:
        raise ValueError("needs one vote for each phase")
    if not np.all(np.isfinite(votes)) or not np.all(np.diff(phases) > 0):
        raise ValueError("votes must be finite and phases must rise")
    steering = np.flatnonzero(votes != 0)
    locks = []
    for i, j in zip(steering[:-1], steering[1:]):
        a, b = votes[i], votes[j]
        if not a < 0 < b:
            continue
        if j == i + 1:
            locks.append(phases[i] + (phases[j] - phases[i]) * (-a) / (b - a))
        else:
            locks.append(0.5 * (phases[i + 1] + phases[j - 1]))
    return locks


def eye_height(values, bits):
    values = np.asarray(values, float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or values.size == 0:
        raise ValueError("eye height needs one bit for each sample")
    if not np.all(np.isfinite(values)) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("eye height needs finite samples and bits of 0 or 1")
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("eye height needs both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


# statistical eye and bathtub

def eye_samples(link, pattern, phases):
    """y[k, i] = sum_m (b_(k-m) - 1/2) p(phases[i] + m UI): the slicer input for each position k of
    a periodic pattern, phases[i] after bit k starts. Bit k is the one decided wherever
    phases[i] lies near the pulse's peak."""
    symbols = np.asarray(pattern, float) - 0.5
    phases = np.asarray(phases, float)
    n = symbols.size
    first = int(math.floor((link.t[0] - phases.max()) / link.ui))
    last = int(math.ceil((link.t[-1] - phases.min()) / link.ui))
    shifts = np.arange(first, last + 1)
    cursors = link.p(phases[None, :] + shifts[:, None] * link.ui)
    rows = symbols[(np.arange(n)[:, None] - shifts[None, :]) % n]
    return rows @ cursors


def error_rates(samples, bits, offset, noise):
    """Mean error probability over the pattern at each phase, for a slicer whose decision is
    y + offset > 0 with Gaussian input noise of rms noise (hard decisions when noise is zero)."""
    samples = np.asarray(samples, float)
    bits = np.asarray(bits)
    if samples.ndim != 2 or samples.shape[0] != bits.size:
        raise ValueError("needs one row of samples for each bit of the pattern")
    if not np.all((bits == 0) | (bits == 1)) or not np.all(np.isfinite(samples)):
        raise ValueError("bits must be 0 or 1 and samples finite")
    margin = (2 * bits[:, None] - 1) * (samples + offset)
    if noise <= 0:
        return (margin <= 0).mean(axis=0)
    return (0.5 * erfc(margin / (noise * math.sqrt(2.0)))).mean(axis=0)


def with_random_jitter(rates, step, sigma):
    """Error rate against phase with Gaussian timing jitter of rms sigma on every sample.
    The ends of the grid are carried on, so the grid should reach into the closed eye."""
    rates = np.asarray(rates, float)
    if sigma <= 0:
        return rates.copy()
    reach = int(math.ceil(8 * sigma / step))
    offsets = step * np.arange(-reach, reach + 1)
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(reach, rates[0]), rates, np.full(reach, rates[-1])])
    return np.convolve(padded, kernel, mode="valid")


def spread_over(rates, step, offsets):
    """Mean error rate when the sampling phase sits at each of offsets (s) about each grid point,
    as the loop's dither and tracking put it: B(x) = mean_j rates(x + offsets_j)."""
    rates = np.asarray(rates, float)
    offsets = np.asarray(offsets, float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("needs finite phase offsets")
    shifts, counts = np.unique(np.rint(offsets / step).astype(int), return_counts=True)
    reach = int(np.abs(shifts).max())
    padded = np.concatenate([np.full(reach, rates[0]), rates, np.full(reach, rates[-1])])
    result = np.zeros_like(rates)
    for shift, count in zip(shifts, counts):
        result += count * padded[reach + shift:reach + shift + rates.size]
    return result / offsets.size


def open_edges(phases, rates, centre, target):
    """Phases either side of centre where the error rate rises through target, by interpolation
    in log rate. centre must lie where the rate is at or below target."""
    phases = np.asarray(phases, float)
    rates = np.asarray(rates, float)
    if phases.shape != rates.shape or phases.size < 3 or not np.all(np.diff(phases) > 0):
        raise ValueError("needs a rising phase grid with one rate each")
    if not phases[0] < centre < phases[-1]:
        raise ValueError("the centre lies outside the phase grid")
    middle = int(np.argmin(np.abs(phases - centre)))
    if rates[middle] > target:
        raise ValueError(f"the error rate at the centre is {rates[middle]:.2g}, above {target:.0e}")
    log_rates = np.log10(np.maximum(rates, 1e-300))
    goal = math.log10(target)

    def edge(direction):
        index = middle
        while 0 <= index + direction < rates.size and rates[index + direction] <= target:
            index += direction
        outer = index + direction
        if not 0 <= outer < rates.size:
            raise ValueError("the eye is open to the end of the phase grid")
        fraction = (goal - log_rates[index]) / (log_rates[outer] - log_rates[index])
        return phases[index] + fraction * (phases[outer] - phases[index])

    return edge(-1), edge(+1)


def timing_margins(phases, rates, lock, target):
    """Early and late timing margin at target about the lock phase."""
    early, late = open_edges(phases, rates, lock, target)
    return lock - early, late - lock


# random data

ISI_STEP = 0.02e-3


def isi_distribution(cursors, step=ISI_STEP):
    """(levels, probabilities) of sum_n (b_n - 1/2) h_n over independent bits, each 0 or 1 with
    equal chance: each cursor's two points +-h_n/2, rounded to a voltage grid of pitch step,
    convolved in one at a time. The levels run over the grid from the lowest sum to the highest."""
    cursors = np.asarray(cursors, float)
    if not step > 0 or not np.all(np.isfinite(cursors)):
        raise ValueError("needs finite cursors and a positive grid step")
    halves = np.rint(np.abs(cursors) / (2 * step)).astype(int)
    halves = halves[halves > 0]
    reach = int(halves.sum())
    probabilities = np.zeros(2 * reach + 1)
    probabilities[reach] = 1.0
    for shift in halves:
        moved = np.zeros_like(probabilities)
        moved[shift:] += probabilities[:-shift]
        moved[:-shift] += probabilities[shift:]
        probabilities = 0.5 * moved
    return step * np.arange(-reach, reach + 1), probabilities


def random_error_rates(link, phases, offset, noise, step=ISI_STEP):
    """Mean error probability at each phase for random data, for a slicer whose decision is
    y + offset > 0 with Gaussian input noise of rms noise (hard decisions when noise is zero).
    Bit k is decided phases[i] after it starts, and every other bit within the pulse's span adds
    its own cursor's half with either sign, so the whole distribution of the ISI is weighed,
    not the 127 sums of a PRBS7 period."""
    phases = np.asarray(phases, float)
    first = int(math.floor((link.t[0] - phases.max()) / link.ui))
    last = int(math.ceil((link.t[-1] - phases.min()) / link.ui))
    shifts = np.arange(first, last + 1)
    rates = np.empty(phases.size)
    for column, phase in enumerate(phases):
        main = float(link.p(phase))
        levels, probabilities = isi_distribution(link.p(phase + shifts[shifts != 0] * link.ui), step)
        # margins of a one and of a zero on each ISI level
        ones = main / 2 + levels + offset
        zeros = main / 2 - levels - offset
        if noise <= 0:
            wrong = (ones <= 0).astype(float) + (zeros <= 0)
        else:
            scale = noise * math.sqrt(2.0)
            wrong = 0.5 * (special.erfc(ones / scale) + special.erfc(zeros / scale))
        rates[column] = 0.5 * float(probabilities @ wrong)
    return rates


def worst_margins(margins):
    """Smallest early and smallest late margin over several (early, late) pairs."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins to take the worst of")
    return min(early for early, _ in margins), min(late for _, late in margins)
