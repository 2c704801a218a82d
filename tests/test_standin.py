import numpy as np
import pytest

from nyanza import model, standin
from nyanza.prbs import PRBS7_PERIOD, prbs7

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)
NO_OFFSETS = {"even": 0.0, "odd": 0.0, "err": 0.0}
IDLE_CODES = {"pi_code": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32, "dlev": 0, "cal_en": 0}


def rectangle_link(main=0.1, post=0.025, step=0.25e-12):
    """A pulse of main for one UI, then post for the next: y = main (b_k - 1/2) + post (b_(k-1) - 1/2)."""
    t = np.arange(0.0, 4 * UI, step)
    pulse = np.where(t < UI, main, np.where(t < 2 * UI, post, 0.0))
    pulse[0] = 0.0
    return model.Link(t, pulse)


def triangle_link(peak, half_width=1.5 * UI, height=0.2, step=0.25e-12):
    t = np.arange(0.0, peak + half_width + 2 * UI, step)
    return model.Link(t, np.clip(height * (1 - np.abs(t - peak) / half_width), 0.0, None))


def codes(**changes):
    result = dict(IDLE_CODES)
    result.update(changes)
    return result


def decisions(stand_in, words):
    data, errors = [], []
    for data_in, err_in in words:
        bits, error_bits = standin.unpack_word(data_in, err_in)
        data += bits
        errors += [error_bits[position] for position in standin.EVEN_POSITIONS]
    return np.array(data), np.array(errors)


# bit order

def test_word_starts_with_odd_bit_8_and_ends_with_even_bit_7_and_its_error():
    data = np.zeros(16, int)
    data[0] = 1
    errors = {position: 0 for position in standin.EVEN_POSITIONS}
    errors[1] = 1
    assert standin.pack_word(data, errors) == (0x0100, 0x01)

    data = np.zeros(16, int)
    data[15] = 1
    errors = {position: 0 for position in standin.EVEN_POSITIONS}
    errors[15] = 1
    assert standin.pack_word(data, errors) == (0x0080, 0x80)


def test_pack_and_unpack_are_inverse():
    rng = np.random.default_rng(3)
    for _ in range(20):
        data = rng.integers(0, 2, 16)
        errors = {position: int(rng.integers(0, 2)) for position in standin.EVEN_POSITIONS}
        assert standin.unpack_word(*standin.pack_word(data, errors)) == (list(data), errors)


def test_pack_refuses_a_short_word_or_a_missing_error():
    errors = {position: 0 for position in standin.EVEN_POSITIONS}
    with pytest.raises(ValueError):
        standin.pack_word(np.zeros(15, int), errors)
    del errors[7]
    with pytest.raises(ValueError):
        standin.pack_word(np.zeros(16, int), errors)


# PI code

@pytest.mark.parametrize("previous, code, change", [(10, 13, 3), (13, 10, -3), (127, 0, 1), (0, 127, -1),
                                                    (126, 1, 3), (1, 126, -3)])
def test_code_change_unwraps_on_the_circle(previous, code, change):
    assert standin.unwrap_code(previous, code) == change


def test_pi_code_moves_the_sampling_phase_later_by_one_lsb_a_code():
    lsb = standin.PI_LSB
    assert lsb == pytest.approx(1.526e-12, abs=1e-15)
    link = rectangle_link()
    first = standin.LaneStandIn(link, NO_OFFSETS, phase_offset=40e-12)
    first.words(codes(pi_code=0), count=1)
    later = standin.LaneStandIn(link, NO_OFFSETS, phase_offset=40e-12)
    later.words(codes(pi_code=10), count=1)
    assert np.allclose(later.last_phases - first.last_phases, 10 * lsb)


def test_code_wrap_moves_the_phase_by_one_lsb_not_a_turn():
    stand_in = standin.LaneStandIn(rectangle_link(), NO_OFFSETS, phase_offset=40e-12)
    stand_in.words(codes(pi_code=127), count=1)
    before = stand_in.last_phases[-1]
    stand_in.words(codes(pi_code=0), count=1)
    after = stand_in.last_phases[0]
    # the first even sample of the next word comes 16 UI - 14 UI = 2 UI on, so the same bit phase
    assert after - before == pytest.approx(standin.PI_LSB, abs=1e-16)


@pytest.mark.parametrize("ppm", [300, -300])
def test_data_fast_against_the_clock_moves_the_sample_later_in_its_bit(ppm):
    stand_in = standin.LaneStandIn(rectangle_link(), NO_OFFSETS, ppm=ppm, phase_offset=40e-12)
    stand_in.words(codes(), count=4)
    first = stand_in.last_phases[0]
    for _ in range(9):
        stand_in.words(codes(), count=4)
    last = stand_in.last_phases[0]

    # nine clk160 cycles of 64 UI later, ppm of them
    assert last - first == pytest.approx(ppm * 1e-6 * 9 * 64 * UI, rel=2e-3)


# signal

def test_signal_table_of_a_pulse_with_one_postcursor():
    link = rectangle_link(main=0.1, post=0.025)
    phases = np.array([10e-12, 50e-12, 90e-12])
    table = standin.signal_table(link, PATTERN, phases)
    symbols = PATTERN - 0.5
    expected = 0.1 * symbols + 0.025 * np.roll(symbols, 1)
    for column in range(phases.size):
        assert np.allclose(table[:, column], expected, atol=1e-9)


def test_stand_in_signal_is_the_links_signal():
    link = triangle_link(200e-12)
    stand_in = standin.LaneStandIn(link, NO_OFFSETS)
    bits = np.tile(PATTERN, 4)
    instants = 2 * PRBS7_PERIOD * UI + np.linspace(0.0, 40 * UI, 997)
    values, phases = stand_in.signal(instants)
    assert np.abs(values - link.signal(bits, instants)).max() < 1e-4
    assert np.abs((phases - instants + UI / 2) % UI - UI / 2).max() < 1e-18


def test_decisions_at_the_main_cursor_are_the_pattern_in_time_order():
    stand_in = standin.LaneStandIn(rectangle_link(), NO_OFFSETS, phase_offset=50e-12)
    data = np.concatenate([decisions(stand_in, stand_in.words(codes()))[0] for _ in range(4)])
    assert np.array_equal(data, PATTERN[np.arange(data.size) % PRBS7_PERIOD])


def test_lock_of_a_symmetric_pulse_is_its_peak():
    peak = 300e-12
    link = triangle_link(peak)
    lock, level = standin.model_lock(link, PATTERN)
    assert lock == pytest.approx(peak, abs=0.5e-12)
    samples = model.periodic_samples(link, PATTERN, peak)
    assert level == pytest.approx(np.median(samples[PATTERN == 1]), abs=2e-3)


# slicers

def test_a_higher_trim_code_raises_the_threshold_one_and_a_half_millivolts_a_code_about_32():
    # with the input at zero a slicer reads 1 while its threshold, offset + (code - 32) 1.5 mV, is
    # below zero: up to code 30 for +2.9 mV and up to code 34 for -3.1 mV
    offsets = {"even": 2.9e-3, "odd": -3.1e-3, "err": 0.0}
    stand_in = standin.LaneStandIn(rectangle_link(), offsets)
    even = np.isin(np.arange(64) % 16, standin.EVEN_POSITIONS)
    for trim_even, trim_odd, expected_even, expected_odd in ((30, 34, 1, 1), (31, 35, 0, 0), (31, 34, 0, 1),
                                                             (29, 36, 1, 0)):
        data, _ = decisions(stand_in, stand_in.words(codes(cal_en=1, trim_even=trim_even, trim_odd=trim_odd)))
        assert np.all(data[even] == expected_even) and np.all(data[~even] == expected_odd)


def test_trim_ends_reach_32_steps_below_and_31_above_the_offset():
    offsets = {"even": 40e-3, "odd": -40e-3, "err": 40e-3}
    stand_in = standin.LaneStandIn(rectangle_link(), offsets)
    even = np.isin(np.arange(64) % 16, standin.EVEN_POSITIONS)
    data, errors = decisions(stand_in, stand_in.words(codes(cal_en=1, trim_even=0, trim_odd=63, trim_err=0)))
    # 40 - 48 mV and 40 - 48 mV are below zero, -40 + 46.5 mV above it
    assert data[even].all() and not data[~even].any() and errors.all()


def test_cal_en_and_a_dead_line_leave_only_the_thresholds():
    # an offset below zero reads 1 with no input, one above it reads 0
    offsets = {"even": -2e-3, "odd": 2e-3, "err": 2e-3}
    for stand_in, code in ((standin.LaneStandIn(rectangle_link(), offsets), codes(cal_en=1)),
                           (standin.LaneStandIn(rectangle_link(), offsets, dead=True), codes())):
        data, errors = decisions(stand_in, stand_in.words(code))
        even = np.isin(np.arange(64) % 16, standin.EVEN_POSITIONS)
        assert data[even].all() and not data[~even].any() and not errors.any()


def test_error_slicer_threshold_adds_its_offset_trim_and_dlev():
    # ones at 37.5 mV or 62.5 mV; the error slicer's threshold is 10 mV + (34 - 32) 1.5 mV + 5 mV dlev
    offsets = {"even": 0.0, "odd": 0.0, "err": 10e-3}
    stand_in = standin.LaneStandIn(rectangle_link(main=0.1, post=0.025), offsets, phase_offset=50e-12)
    even = np.isin(np.arange(64) % 16, standin.EVEN_POSITIONS)
    for dlev, all_high, any_high in ((4, True, True), (5, False, True), (9, False, True), (10, False, False)):
        data, errors = decisions(stand_in, stand_in.words(codes(dlev=dlev, trim_err=34)))
        ones = data[even] == 1
        assert ones.any() and not ones.all()
        assert errors[ones].all() == all_high
        assert errors[ones].any() == any_high


def test_dlev_is_five_millivolts_a_code_at_the_error_slicer_only():
    # the ones sit at 37.5 mV or 62.5 mV
    stand_in = standin.LaneStandIn(rectangle_link(main=0.1, post=0.025), NO_OFFSETS, phase_offset=50e-12)
    even = np.isin(np.arange(64) % 16, standin.EVEN_POSITIONS)
    for dlev, all_high, any_high in ((7, True, True), (8, False, True), (12, False, True), (13, False, False)):
        data, errors = decisions(stand_in, stand_in.words(codes(dlev=dlev)))
        ones = data[even] == 1
        assert ones.any() and not ones.all()
        assert errors[ones].all() == all_high
        assert errors[ones].any() == any_high
        assert not errors[~ones].any()


def test_scale_multiplies_the_signal():
    link = rectangle_link()
    one = standin.LaneStandIn(link, NO_OFFSETS)
    six = standin.LaneStandIn(link, NO_OFFSETS, scale=6.0)
    assert np.allclose(six.table, 6.0 * one.table)


def test_stand_in_needs_every_slicer_offset():
    with pytest.raises(ValueError):
        standin.LaneStandIn(rectangle_link(), {"even": 0.0, "odd": 0.0})


# step file

def test_step_file_of_one_column_is_refused(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("# time only\n0.0\n1e-12\n2e-12\n3e-12\n")
    with pytest.raises(ValueError):
        standin.load_step(path)


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(OSError):
        standin.load_step(tmp_path / "absent.txt")


def test_committed_step_gives_the_reviewed_threshold():
    # the settled data level at the lock on this pulse is 69 mV (115 mV if the pulse rode on the
    # step's first sample), and the lock lies before the pulse peak
    link = standin.model_link(standin.pathlib.Path(__file__).parent / "cases" / "frontend_step_tt.txt")
    lock, level = standin.model_lock(link, PATTERN)
    peak = link.t[np.argmax(link.pulse)]
    assert level == pytest.approx(0.069, abs=3e-3)
    assert -UI / 4 < lock - peak < 0


def test_vote_bias_moves_the_lock_later_to_where_the_vote_equals_it():
    link = standin.model_link(standin.pathlib.Path(__file__).parent / "cases" / "frontend_step_tt.txt")
    bias = 20 / 256
    lock, _ = standin.model_lock(link, PATTERN)
    biased, _ = standin.model_lock(link, PATTERN, bias=bias)
    assert 0 < biased - lock < UI / 8
    votes, _ = model.vote_curve(link, PATTERN, [biased - 0.5e-12, biased + 0.5e-12])
    assert votes[0] < bias < votes[1]
