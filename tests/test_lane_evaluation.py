import types

import numpy as np
import pytest

from nyanza import blocks as block_runs, lane, model, power_up, prbs, sources
from nyanza.bit_order import DATA_ORDER, ERROR_PAIRS

UI = model.UI
CK = model.CK_PERIOD
WORD = 16 * UI
START = lane.TX_START
PEAK = 300e-12
CORNER = types.SimpleNamespace(name="tt", vcc=2.5, vdd=1.2, temp=27.0)
CODE = 37
BLOCKS = {"aperture_ps": -6.0, "aperture_odd_ps": -6.0, "a_delay_ps": 21.0, "b_rise_delay_ps": 24.0, "dlev_lsb_mv": 5.0}
DLEV_CODE = 16
THRESHOLD = DLEV_CODE * 5e-3

# the record's own crossings against the block runs
PI_SHIFT = 0.7e-12
A_SHIFT = -1.5e-12
B_SHIFT = -0.8e-12

# bit k is sampled at START + PEAK + k UI, and a word is captured LATENCY after its last bit
LATENCY = 20.3 * UI
LEVEL = 0.1
WEAK_ONE = 0.06
WEAK_ZERO = -0.07
NEAR = THRESHOLD + 0.004

# supplies as drawn, and the pad's mean over the window
VCC_AMPS = 0.030
VDD_AMPS = 0.012
PAD_VOLTS = 3e-3
DRIFT = {line: (index + 1) * 0.4e-3 for index, line in enumerate(lane.BIAS_LINES)}


def blocks():
    aperture = BLOCKS["aperture_ps"] * 1e-12
    # code 37's phase puts the even instant of the block runs on the centre of every even bit
    phase = (START + PEAK - BLOCKS["a_delay_ps"] * 1e-12 - aperture) % CK
    return dict(BLOCKS, pi_phase={CODE: phase})


def triangle():
    t = np.arange(0.0, PEAK + 3 * UI, 0.25e-12)
    return model.Link(t, 0.2 * np.clip(1 - np.abs(t - PEAK) / (UI / 2), 0.0, None))


def codes():
    return {"pi_code": CODE, "dlev": DLEV_CODE, "lock_phase": PEAK, "peak": PEAK, "link": triangle()}


class Record:
    """A lane run made up to a known answer. The compared words are the last eight before the
    record ends, and the first of them starts at sent bit `first`. Even bits are sampled by
    buffer a, and each error output belongs to an even bit."""

    def __init__(self, first, step=2e-12):
        if first % 2 != 1:
            raise ValueError("the error outputs' positions must fall on even bits")
        self.first = first
        self.edges = START + PEAK + (first + 15 + 16 * np.arange(-3, 8)) * UI + LATENCY
        stop = self.edges[-1] + WORD / 2
        self.bits = prbs.prbs7(int((stop - START) / UI) + 1)

        b = blocks()
        aperture = b["aperture_ps"] * 1e-12
        self.pi_edge = b["pi_phase"][CODE] + PI_SHIFT
        self.a_edge = b["pi_phase"][CODE] + b["a_delay_ps"] * 1e-12 + A_SHIFT
        self.b_edge = b["pi_phase"][CODE] + CK / 2 + b["b_rise_delay_ps"] * 1e-12 + B_SHIFT
        even = np.arange(self.a_edge, stop, CK) + aperture
        odd = np.arange(self.b_edge, stop, CK) + b["aperture_odd_ps"] * 1e-12
        instants = np.concatenate([even, odd])
        self.instants = np.sort(instants[(instants > 0) & (instants < stop)])
        self.index = np.rint((self.instants - START - PEAK) / UI).astype(int)
        self.levels = np.where(self.bits[np.clip(self.index, 0, None)] == 1, LEVEL, -LEVEL)
        self.t = np.union1d(np.concatenate([np.arange(0.0, stop + step, step), self.window]), self.instants)
        self.flipped_data = set()
        self.flipped_errors = set()

    # changes to the record

    def level(self, sent, value):
        self.levels[self.index == sent] = value

    def flip_data(self, word, position):
        self.flipped_data.add((word, position))

    def flip_error(self, word, output):
        self.flipped_errors.add((word, output))

    def error_bit(self, sent):
        return int(self.levels[self.index == sent][0] > THRESHOLD)

    def error_bits(self):
        """Each sent bit's error slicer decision."""
        bits = np.zeros(self.bits.size, dtype=int)
        known = self.index >= 0
        bits[self.index[known]] = self.levels[known] > THRESHOLD
        return bits

    @property
    def window(self):
        begin = START + self.first * UI + PEAK - UI / 2
        return begin, begin + 128 * UI

    # the record as the lane's run reads it

    def data(self):
        t = self.t
        vdd = CORNER.vdd
        window = self.window
        middle = 0.5 * (window[0] + window[1])
        data = {"time": t}

        vin = np.interp(t, self.instants, self.levels)
        data["v(xlane.fp)"] = 1.6 + vin / 2
        data["v(xlane.fn)"] = 1.6 - vin / 2
        for name, edge in (("", self.pi_edge), ("a", self.a_edge), ("b", self.b_edge)):
            swing = 0.3 * np.sin(2 * np.pi * (t - edge) / CK)
            data[f"v(xlane.ck{name}p)"] = 1.8 + swing / 2
            data[f"v(xlane.ck{name}n)"] = 1.8 - swing / 2
        data["v(clk640)"] = vdd / 2 * (1 + np.clip(8 * np.sin(2 * np.pi * (t - self.edges[0]) / WORD), -1, 1))

        # Each word is right only within a quarter period of its rising edge and inverted
        # elsewhere, so a read at the falling edge sees its complement.
        nearest = np.rint((t - self.edges[0]) / WORD).astype(int)
        near_edge = np.abs(t - self.edges[0] - nearest * WORD) < WORD / 4
        starts = self.first + 16 * (nearest - 3)
        valid = (starts >= 0) & (starts + 15 < self.bits.size)
        for position, output in enumerate(DATA_ORDER):
            word_bits = np.where(valid, self.bits[np.clip(starts + position, 0, self.bits.size - 1)], 0)
            for word, flipped in self.flipped_data:
                if flipped == position:
                    word_bits = np.where(nearest == word + 3, 1 - word_bits, word_bits)
            data[f"v({output})"] = vdd * np.where(near_edge, word_bits, 1 - word_bits)
        for output, position in ERROR_PAIRS.items():
            sent = np.clip(starts + position, 0, self.bits.size - 1)
            error_bits = np.where(valid, self.error_bits()[sent], 0)
            for word, flipped in self.flipped_errors:
                if flipped == output:
                    error_bits = np.where(nearest == word + 3, 1 - error_bits, error_bits)
            data[f"v({output})"] = vdd * np.where(near_edge, error_bits, 1 - error_bits)

        ramp = (t - middle) / 10e-9
        data["i(vcc)"] = -VCC_AMPS * (1 + ramp)
        data["i(vdd)"] = -VDD_AMPS * (1 - ramp)
        data["v(padp)"] = 1.0 + (PAD_VOLTS + 1e-3 * ramp) / 2
        data["v(padn)"] = 1.0 - (PAD_VOLTS + 1e-3 * ramp) / 2
        for line, move in DRIFT.items():
            data[f"v(xlane.{line})"] = 0.8 + move * (t - window[0]) / (window[1] - window[0])
        return data

    def records(self):
        # one HBT beyond its rating only before the window
        t = self.t
        return {"time": t, "v(xlane.n1)": np.where(t < self.window[0] - UI, 2.0, 1.0)}


DEVICES = [("xlane.xq1.q1", "hbt", {"c": "xlane.n1", "e": "0"})]


def evaluate(record):
    return lane.evaluate(CORNER, blocks(), codes(), record.bits, record.data(), record.records(), DEVICES)


def error_positions(record, word):
    return [(output, record.first + 16 * word + position) for output, position in ERROR_PAIRS.items()]


def marked(record):
    """On the 1 bits of error positions, a weak one below the threshold, a wrong error output and
    a sample inside the band about the threshold whose error output is also wrong. A weak zero
    elsewhere sets the eye's other side."""
    ones = [(word, output, sent) for word in range(8) for output, sent in error_positions(record, word)
            if record.bits[sent] == 1]
    weak, wrong, near = ones[2], ones[len(ones) // 2], ones[-3]
    record.level(weak[2], WEAK_ONE)
    record.level(near[2], NEAR)
    record.flip_error(wrong[0], wrong[1])
    record.flip_error(near[0], near[1])
    zero = next(sent for sent in range(record.first + 40, record.first + 128) if record.bits[sent] == 0)
    record.level(zero, WEAK_ZERO)
    return weak, wrong, near


# alignment over the whole period and the compared window

@pytest.mark.parametrize("boundary", [0, 1, 2, 63, 100, 126])
def test_clean_record_aligns_its_words_anywhere_in_the_period(boundary):
    first = boundary if boundary % 2 else boundary + prbs.PRBS7_PERIOD
    record = Record(first)
    figures, bad, drift, window = evaluate(record)
    assert figures["data_errors"] == 0 and figures["prbs_errors"] == 0
    assert figures["prbs_bits"] == 128
    assert window == pytest.approx(record.window, abs=1e-18)
    assert figures["error_stream_judged"] == 64 and figures["error_stream_mismatches"] == 0


def test_one_wrong_data_bit_is_found_and_the_window_holds():
    record = Record(45)
    record.flip_data(3, 6)
    figures, _, _, window = evaluate(record)
    assert figures["data_errors"] == 1 and figures["prbs_errors"] == 1
    assert window == pytest.approx(record.window, abs=1e-18)


def test_first_sent_bit_is_the_latest_of_its_offset_before_the_edge():
    edge = START + PEAK + 200.3 * UI
    assert lane._first_sent_bit(prbs.prbs7(300), None, 45, edge, codes()) == 45 + prbs.PRBS7_PERIOD
    assert lane._first_sent_bit(prbs.prbs7(300), None, 73, edge, codes()) == 200
    assert lane._first_sent_bit(prbs.prbs7(300), None, 74, edge, codes()) == 74


# the error stream against its threshold

def test_error_stream_judged_against_dlev_with_its_band():
    record = Record(45)
    weak, wrong, near = marked(record)
    figures, _, _, _ = evaluate(record)

    # the sample in the band is not judged, so its wrong output is not counted
    judged = [(word, output, sent) for word in range(8) for output, sent in error_positions(record, word)
              if sent != near[2]]
    ones = sum(record.error_bit(sent) for _, _, sent in judged) - 1
    assert figures["error_stream_judged"] == 63
    assert figures["error_stream_mismatches"] == 1
    assert figures["error_stream_ones"] == ones
    assert figures["prbs_errors"] == 1 and figures["data_errors"] == 0
    assert record.error_bit(weak[2]) == 0 and record.error_bit(wrong[2]) == 1


def test_error_check_counts_by_hand(monkeypatch):
    # three words of two outputs, with sent bit n sampled at instant n
    errors = {"e0": [1, 0, 1], "e1": [0, 0, 1]}
    pairs = {"e0": 1, "e1": 3}
    values = np.zeros(60)
    values[[1, 17, 33]] = [0.095, 0.06, 0.085]
    values[[3, 19, 35]] = [-0.1, 0.075, 0.1]
    index = np.arange(60)
    monkeypatch.setattr(lane, "ERROR_PAIRS", pairs)
    mismatches, judged, ones = lane._error_check(errors, None, 0, index, values, index, 0.08)
    # 0.095, 0.06, -0.1 and 0.1 are judged and right, and 0.085 and 0.075 lie in the band
    assert (mismatches, judged, ones) == (0, 4, 2)


# sampling instants, the capture edge and the eyes

def test_each_slicer_samples_at_its_own_buffer_crossing_plus_the_aperture():
    record = Record(45)
    instants, values, _ = lane.slicer_samples(record.data(), blocks())
    inside = (instants > 1e-9)
    expected = record.instants[record.instants > 1e-9]
    assert instants[inside] == pytest.approx(expected, abs=1e-15)
    assert values[inside] == pytest.approx(record.levels[record.instants > 1e-9], abs=1e-6)


def test_timing_figures_against_the_block_runs():
    record = Record(45)
    figures, _, _, _ = evaluate(record)
    assert figures["even_instant_error_ps"] == pytest.approx(1e12 * A_SHIFT, abs=1e-3)
    assert figures["odd_instant_error_ps"] == pytest.approx(1e12 * B_SHIFT, abs=1e-3)
    assert figures["pi_phase_error_ps"] == pytest.approx(1e12 * PI_SHIFT, abs=1e-3)
    # the even instant of the block runs sits on the lock, so the record's own shift is all it is off
    assert figures["even_from_lock_ps"] == pytest.approx(1e12 * A_SHIFT, abs=1e-3)


def test_block_run_instants_of_a_code():
    even, odd = block_runs.sampling_instants(blocks(), CODE)
    assert even == pytest.approx((START + PEAK) % CK, abs=1e-16)
    assert odd == pytest.approx((START + PEAK + UI + 3e-12) % CK, abs=1e-16)


def test_eyes_of_the_record_and_of_the_model():
    record = Record(45)
    marked(record)
    figures, _, _, _ = evaluate(record)
    assert figures["eye_height_mv"] == pytest.approx(1e3 * (WEAK_ONE - WEAK_ZERO), abs=1e-3)

    # the model's triangle at the record's instants: even bits 1.5 ps before its peak, odd bits 2.2 ps after
    farthest = 3e-12 + B_SHIFT
    model_eye = 0.2 * (1 - farthest / (UI / 2))
    assert figures["model_eye_height_mv"] == pytest.approx(1e3 * model_eye, abs=1e-3)
    transistor = WEAK_ONE - WEAK_ZERO
    assert figures["eye_agreement_pct"] == pytest.approx(100 * abs(model_eye - transistor) / transistor, abs=1e-3)


def test_words_are_read_at_the_rising_capture_edge():
    record = Record(45)
    edges, outputs, _ = lane.sample_words(record.data(), CORNER.vdd)
    assert edges == pytest.approx(record.edges[-8:], abs=0.05e-12)
    stream = np.column_stack([outputs[name] for name in DATA_ORDER]).reshape(-1)
    assert np.array_equal(stream, record.bits[record.first:record.first + 128])


# energy, pad and the lines over the window

def test_energy_takes_each_supply_at_its_own_voltage():
    record = Record(45)
    figures, _, _, _ = evaluate(record)
    watts = CORNER.vcc * VCC_AMPS + CORNER.vdd * VDD_AMPS
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * watts * UI, rel=1e-9)
    # a swap of either pair would give this
    swapped = CORNER.vdd * VCC_AMPS + CORNER.vcc * VDD_AMPS
    assert abs(swapped - watts) / watts > 0.1


def test_pad_mean_lines_and_devices_over_the_window():
    record = Record(45)
    figures, bad, drift, _ = evaluate(record)
    assert figures["pad_mean_mv"] == pytest.approx(1e3 * PAD_VOLTS, abs=1e-9)
    assert figures["soa_violations"] == 0 and bad == [] and figures["devices_checked"] == 1
    thermal = 8.617e-5 * (CORNER.temp + 273.15)
    for line, move in DRIFT.items():
        assert drift[line][0] == pytest.approx(1e3 * move, rel=1e-6)
        assert drift[line][1] == pytest.approx(100 * move / (lane.TAIL_EMITTER_VOLTS + thermal), rel=1e-6)


# board capacitor levels

def params(text):
    return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in text.splitlines()
            if line.startswith(".param")}


def test_board_capacitors_hold_the_source_level_less_each_pad():
    values = params(power_up.start_text(CORNER, {}, (1.30, 1.26), mean=0.02, kicks=False))
    assert values["pad_level"] == pytest.approx(1.28)
    assert values["board_p"] == pytest.approx(0.01 - 1.30)
    assert values["board_n"] == pytest.approx(-0.01 - 1.26)


def test_lane_start_holds_the_patterns_mean():
    # 64 ones and 63 zeros at 1.6 V open-circuit
    mean = 0.8 / prbs.PRBS7_PERIOD
    assert sources.tx_mean() == pytest.approx(mean)
    values = params(power_up.start_text(CORNER, {}, (1.30, 1.26), kicks=False))
    assert values["board_p"] == pytest.approx(mean / 2 - 1.30)
    assert values["board_n"] == pytest.approx(-mean / 2 - 1.26)


def frontend_files(monkeypatch, tmp_path, **levels):
    seen = {}

    def transient(corner, bench, name, files, control_file, control):
        seen.update(files)
        (tmp_path / "frontend.txt").write_text("time vin\n0 0\n1e-7 0\n")
        return tmp_path, 1e-12

    monkeypatch.setattr(power_up, "transient", transient)
    block_runs.frontend(CORNER, 1.6, "frontend_800", {}, (1.30, 1.26), **levels)
    source = seen["frontend_source.inc"].split("\nVtxn")[0]
    first = float(source.split("pwl(")[1].split()[1])
    return 2 * first, params(seen["frontend_start.inc"])


def test_front_end_step_starts_from_its_low_level_with_the_capacitors_there(monkeypatch, tmp_path):
    low, values = frontend_files(monkeypatch, tmp_path)
    assert low == pytest.approx(-0.8)
    assert values["board_p"] == pytest.approx(-0.4 - 1.30) and values["board_n"] == pytest.approx(0.4 - 1.26)
    low, values = frontend_files(monkeypatch, tmp_path, low=-0.4, mean=0.0)
    assert low == pytest.approx(-0.4)
    assert values["board_p"] == pytest.approx(-1.30) and values["board_n"] == pytest.approx(-1.26)


@pytest.mark.parametrize("symmetric, full, half", [
    (False, {}, {"low": -0.8}),
    (True, {"mean": 0.0}, {"low": -0.4, "mean": 0.0})])
def test_front_end_pair_levels(monkeypatch, symmetric, full, half):
    calls = []

    def frontend(corner, amplitude, name, held, pads, **levels):
        calls.append((amplitude, levels))
        t = np.arange(0.0, 1e-9, 1e-12)
        return t, np.zeros_like(t)

    monkeypatch.setattr(block_runs, "frontend", frontend)
    block_runs.frontend_pair(CORNER, {}, (1.3, 1.26), symmetric=symmetric)
    assert calls == [(1.6, full), (0.8, half)]
