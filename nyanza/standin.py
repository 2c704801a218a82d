"""Analog stand-in for the logic bench: slicers, DACs and PI on the model's noise-free signal."""

import pathlib

import numpy as np

from nyanza import model, prbs
from nyanza.bit_order import DATA_ORDER, ERROR_PAIRS

UI = model.UI
PI_CODES = 128
PI_LSB = model.CK_PERIOD / PI_CODES
TRIM_LSB = 1.5e-3
TRIM_ZERO = 32
DLEV_LSB = 5e-3
WORD_BITS = 16
TABLE_STEP = 0.25e-12
SLICERS = ("even", "odd", "err")

# word positions of each slicer, and the data_in bit and err_in bit of each position
EVEN_POSITIONS = sorted(ERROR_PAIRS.values())
DATA_SOURCE = [int(name[1:]) for name in DATA_ORDER]
ERROR_SOURCE = {position: int(name[1:]) for name, position in ERROR_PAIRS.items()}


def load_step(path):
    """Time and value columns of a step response file, '#' lines skipped."""
    path = pathlib.Path(path)
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise ValueError(f"{path.name}: needs two columns, time and volts")
    return data[:, 0], data[:, 1]


def model_link(path):
    t, step = load_step(path)
    return model.Link(t, model.pulse_from_step(t, step))


def signal_table(link, pattern, phases, chunk=16):
    """y[k, i]: the slicer input for bit k of a periodic pattern, phases[i] after that bit starts."""
    pattern = np.asarray(pattern, int)
    phases = np.asarray(phases, float)
    period = pattern.size
    span = link.t[-1] - link.t[0]
    repeats = int(np.ceil(span / (period * link.ui))) + 2
    bits = np.tile(pattern, repeats + 1)
    first = repeats * period
    table = np.empty((period, phases.size))
    for start in range(0, phases.size, chunk):
        part = phases[start:start + chunk]
        instants = ((first + np.arange(period))[:, None] * link.ui + part[None, :]).ravel()
        table[:, start:start + chunk] = link.signal(bits, instants).reshape(period, part.size)
    return table


def model_lock(link, pattern, step=0.25e-12, bias=0.0):
    """Mueller-Muller lock phase after each bit's start nearest the pulse peak, and dlev there.
    With a bias (votes a bit) the loop holds where the expected vote equals it instead of zero."""
    peak = link.t[np.argmax(link.pulse)]
    phases = np.arange(peak - link.ui, peak + link.ui, step)
    votes, levels = model.vote_curve(link, pattern, phases)
    locks = model.lock_phases(phases, votes - bias)
    if not locks:
        raise ValueError("the expected vote has no restoring zero crossing")
    lock = min(locks, key=lambda phase: abs(phase - peak))
    return lock, float(np.interp(lock, phases, levels))


def trim_threshold(offset, code, trim_lsb=TRIM_LSB):
    """A slicer's threshold at a trim code: its offset plus (code - 32) trim steps, since a higher
    code raises the threshold."""
    return offset + (code - TRIM_ZERO) * trim_lsb


def unwrap_code(previous, code, codes=PI_CODES):
    """Signed code change from previous to code on the PI's circle, in -codes/2 .. codes/2 - 1."""
    return (int(code) - int(previous) + codes // 2) % codes - codes // 2


def pack_word(data, errors):
    """data_in and err_in of one lane word from 16 data decisions and the error decisions, in time order.

    errors maps each even position of the word to its error decision.
    """
    data = np.asarray(data, int)
    if data.shape != (WORD_BITS,) or set(errors) != set(EVEN_POSITIONS):
        raise ValueError("needs 16 data decisions and one error decision for each even position")
    data_in = sum(int(bit) << source for bit, source in zip(data, DATA_SOURCE))
    err_in = sum(int(errors[position]) << ERROR_SOURCE[position] for position in EVEN_POSITIONS)
    return data_in, err_in


def unpack_word(data_in, err_in):
    """Inverse of pack_word: the 16 data decisions in time order and the error decision of each even position."""
    data = [(int(data_in) >> source) & 1 for source in DATA_SOURCE]
    errors = {position: (int(err_in) >> ERROR_SOURCE[position]) & 1 for position in EVEN_POSITIONS}
    return data, errors


def unwrapped_table(pi_phase):
    """PI phase against code, unwrapped across the CK period and rising from code 0."""
    table = np.asarray(pi_phase, float)
    if table.shape != (PI_CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"the PI phase table needs {PI_CODES} finite phases")
    turns = np.unwrap(2 * np.pi * table / model.CK_PERIOD) / (2 * np.pi)
    rising = model.CK_PERIOD * (turns - turns[0]) + table[0]
    if not 0.5 * model.CK_PERIOD < rising[-1] - rising[0] < model.CK_PERIOD:
        raise ValueError("the PI phase table does not turn once across its codes")
    return rising


class LaneStandIn:
    """Slicer decisions of the lane for the codes that the logic drives.

    Sample m of the lane is taken at m UI + phase_offset + phi(n) on the sampling clock's time
    axis, with n the PI code unwrapped across its circle and phi(n) = n PI_LSB, or the PI's own
    phase table when one is given (phi(0) = 0 either way). Samples at odd word positions come
    odd_delay later. The data run ppm fast against that clock, so bit j starts at
    j UI / (1 + ppm 1e-6), moved later by jitter(t) when that is set. As on the transistors, each
    slicer decides 1 where its input exceeds its threshold, which is its offset plus
    (trim code - 32) trim steps, and for the error slicer also dlev threshold steps, so a higher
    code of either DAC raises the threshold. cal_en (or a dead line) leaves the input at zero.
    """

    def __init__(self, link, offsets, ppm=0.0, phase_offset=0.0, scale=1.0, dead=False,
                 pattern=None, trim_lsb=TRIM_LSB, dlev_lsb=DLEV_LSB, pi_phase=None, odd_delay=0.0):
        if set(offsets) != set(SLICERS):
            raise ValueError(f"needs an offset for each slicer: {', '.join(SLICERS)}")
        self.pattern = prbs.prbs7(prbs.PRBS7_PERIOD) if pattern is None else np.asarray(pattern, int)
        self.offsets = {name: float(value) for name, value in offsets.items()}
        self.data_ui = UI / (1.0 + ppm * 1e-6)
        self.phase_offset = float(phase_offset)
        self.dead = dead
        self.trim_lsb = float(trim_lsb)
        self.dlev_lsb = float(dlev_lsb)
        self.code_phase = None if pi_phase is None else unwrapped_table(pi_phase)
        self.odd_delay = float(odd_delay)
        self.jitter = None
        self.phases = np.linspace(0.0, UI, int(round(UI / TABLE_STEP)) + 1)
        self.phase_step = self.phases[1]
        self.table = scale * signal_table(link, self.pattern, self.phases)
        self.sample = 0
        self.code = None
        self.unwrapped = 0
        self.last_phases = np.zeros(0)
        self.last_odd_phases = np.zeros(0)

    def phase_of(self, unwrapped):
        """Sampling clock phase of an unwrapped code, from code 0."""
        if self.code_phase is None:
            return unwrapped * PI_LSB
        turns, code = divmod(int(unwrapped), PI_CODES)
        return turns * model.CK_PERIOD + self.code_phase[code] - self.code_phase[0]

    def _instants(self, count, code):
        if self.code is None:
            self.unwrapped = int(code)
        else:
            self.unwrapped += unwrap_code(self.code, code)
        self.code = int(code)
        index = self.sample + np.arange(count)
        self.sample += count
        odd = ~np.isin(index % WORD_BITS, EVEN_POSITIONS)
        return index * UI + self.phase_offset + self.phase_of(self.unwrapped) + self.odd_delay * odd

    def signal(self, instants):
        """Slicer input at each instant, and the phase of each instant after its bit's start."""
        bit = np.floor(instants / self.data_ui).astype(np.int64)
        phase = (instants - bit * self.data_ui) * (UI / self.data_ui)
        position = phase / self.phase_step
        low = np.minimum(position.astype(np.int64), self.phases.size - 2)
        fraction = position - low
        row = bit % self.pattern.size
        values = self.table[row, low] * (1 - fraction) + self.table[row, low + 1] * fraction
        return values, phase

    def words(self, codes, count=4):
        """count lane words (data_in, err_in) for the codes in force: pi_code, trim_even, trim_odd,
        trim_err, dlev and cal_en."""
        instants = self._instants(count * WORD_BITS, codes["pi_code"])
        if self.jitter is not None:
            instants = instants - self.jitter(instants)
        values, phases = self.signal(instants)
        if self.dead or codes["cal_en"]:
            values = np.zeros_like(values)
        position = np.arange(values.size) % WORD_BITS
        even = np.isin(position, EVEN_POSITIONS)
        self.last_phases = phases[even]
        self.last_odd_phases = phases[~even]

        thresholds = {name: trim_threshold(self.offsets[name], codes[f"trim_{name}"], self.trim_lsb)
                      for name in SLICERS}
        data = values > np.where(even, thresholds["even"], thresholds["odd"])
        errors = values > thresholds["err"] + codes["dlev"] * self.dlev_lsb
        result = []
        for word in range(count):
            part = slice(word * WORD_BITS, (word + 1) * WORD_BITS)
            word_errors = {p: errors[part][p] for p in EVEN_POSITIONS}
            result.append(pack_word(data[part], word_errors))
        return result
