import importlib.util
import math
import pathlib
import re

import numpy as np
import pytest

from nyanza import channel

ROOT = pathlib.Path(__file__).resolve().parent.parent


def first_order(freq, corner=2e9, gain=1.0):
    return gain / (1 + 1j * np.asarray(freq) / corner)


def load_bench():
    from nyanza import channel_bench
    return channel_bench


def load_generator():
    spec = importlib.util.spec_from_file_location("channel_generate", ROOT / "channel" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# line model

def test_lossless_line_is_a_pure_delay():
    trace = channel.Trace(resistivity=0.0, tan_delta=0.0, connector_l=0.0, connector_c=0.0)
    freq = np.array([1e8, 1e9, 5e9, 15e9])
    s21 = channel.model_s21(trace, freq)
    assert np.allclose(np.abs(s21), 1, atol=1e-9)
    expected = np.exp(-2j * np.pi * freq * trace.delay)
    assert np.allclose(s21, expected, atol=1e-6)


def test_series_impedance_follows_skin_law():
    trace = channel.Trace()
    freq = np.array([1e8, 1e9, 1e10])
    z, _ = trace.zy(freq)
    skin = trace.r_skin * np.sqrt(freq)
    assert np.allclose(z.real, trace.r_dc + skin)
    assert np.allclose(z.imag - 2 * np.pi * freq * trace.l_ext, skin)


def test_dielectric_keeps_its_loss_tangent():
    trace = channel.Trace()
    freq = np.array([1e7, 1e9, trace.f_ref, 1.5e10])
    _, y = trace.zy(freq)
    assert np.allclose(y.real / y.imag, trace.tan_delta)
    capacitance = y.imag / (2 * np.pi * freq)
    assert capacitance[2] == pytest.approx(trace.c_ref)
    assert capacitance[0] > capacitance[1] > capacitance[2] > capacitance[3]


def test_trace_loses_its_target_at_nyquist():
    trace = channel.Trace()
    loss = channel.loss_db([channel.NYQUIST], channel.model_s21(trace, [channel.NYQUIST]))
    assert loss == pytest.approx(14.15, abs=0.02)


def test_connector_alone_by_hand():
    # with no line left, S21 is the connector's T of L/2, C, L/2 between 50 ohm ports
    trace = channel.Trace(length=0.0)
    freq = np.array([1e9, 5.12e9, 15e9])
    s = 2j * np.pi * freq
    arm = s * trace.connector_l / 2
    shunt = s * trace.connector_c
    a = 1 + arm * shunt
    b = 2 * arm + arm ** 2 * shunt
    expected = 2 / (2 * a + b / 50.0 + shunt * 50.0)
    assert channel.model_s21(trace, freq) == pytest.approx(expected, rel=1e-9)
    assert np.angle(expected[-1]) < -0.5      # about 9 ps of delay at 15 GHz


# loss

def test_loss_of_a_known_attenuator():
    freq = np.array([1e9, 5e9, 10e9])
    assert channel.loss_db(freq, np.full(3, 0.5)) == pytest.approx(6.0206, abs=1e-4)
    assert channel.loss_db([5.12e9], [0.1 + 0j]) == pytest.approx(20.0)


def test_loss_of_first_order_response_at_its_corner():
    freq = np.logspace(8, 10, 2001)
    assert channel.loss_db(freq, first_order(freq), at=2e9) == pytest.approx(3.0103, abs=2e-3)
    assert channel.loss_db(freq, first_order(freq), at=6e9) == pytest.approx(10.0, abs=2e-3)


def test_loss_outside_the_sweep_raises():
    with pytest.raises(ValueError):
        channel.loss_db([1e9, 2e9], [0.5, 0.5], at=5.12e9)
    with pytest.raises(ValueError):
        channel.loss_db([5.0e9], [0.5])


# fit error

def test_fit_error_picks_the_worst_point_in_either_order():
    freq = np.array([1e8, 1e9, 5e9, 1e10])
    reference = np.ones(4)
    up_small = reference * 10 ** (np.array([0, 0.5, -1.2, 0]) / 20)
    up_large = reference * 10 ** (np.array([0, 1.2, -0.5, 0]) / 20)
    for response in (up_small, up_large):
        assert channel.fit_error_db(freq, response, reference) == pytest.approx(1.2)
        assert channel.fit_error_db(freq, reference, response) == pytest.approx(1.2)


def test_fit_error_looks_only_inside_the_band():
    freq = np.array([1e6, 1e9, 20e9])
    response = np.array([0.1, 1.0, 0.1])
    assert channel.fit_error_db(freq, response, np.ones(3)) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        channel.fit_error_db(np.array([1e6, 2e6]), np.ones(2), np.ones(2))


# vector fit

def test_vector_fit_recovers_a_delayed_first_order_response():
    freq = np.linspace(10e6, 15e9, 300)
    delay = 1e-9
    s21 = first_order(freq, 2e9, 0.8) * np.exp(-2j * np.pi * freq * delay)
    assert channel.phase_delay(freq, np.exp(-2j * np.pi * freq * delay)) == pytest.approx(delay)
    fit = channel.vector_fit(freq, s21, delay, poles_real=1, poles_complex=1)
    assert channel.fit_error_db(freq, fit(freq), s21) < 0.01
    assert np.allclose(fit(freq), s21, atol=0.01)


# pulse

def test_ideal_channel_returns_the_trapezoid():
    time, wave = channel.pulse_response(lambda f: np.ones_like(f), 0.25e-12, 2 ** 14, start=50e-12)
    assert np.interp(50e-12 + 12.5e-12, time, wave) == pytest.approx(0.5, abs=0.01)
    assert np.interp(50e-12 + channel.UI / 2 + 12.5e-12, time, wave) == pytest.approx(1.0, abs=0.01)
    assert np.max(np.abs(wave[time < 45e-12])) < 0.01
    assert np.max(np.abs(wave[time > 200e-12])) < 0.01


def test_first_order_response_rises_after_the_edge():
    tau = 20e-12
    corner = 1 / (2 * np.pi * tau)
    time, wave = channel.pulse_response(lambda f: first_order(f, corner), 0.25e-12, 2 ** 15,
                                        width=1e-9, edge=0.0, start=100e-12)
    assert np.interp(100e-12 + tau, time, wave) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(100e-12 + 3 * tau, time, wave) == pytest.approx(1 - math.exp(-3), abs=0.01)
    assert np.max(np.abs(wave[time < 95e-12])) < 0.01


def test_pulse_error_of_a_scaled_pulse():
    time, wave = channel.pulse_response(lambda f: np.ones_like(f), 0.5e-12, 2 ** 12)
    assert channel.pulse_error_pct(time, 0.97 * wave, time, wave) == pytest.approx(3.0, abs=1e-6)


def test_pulse_error_picks_the_worst_gap_in_either_order():
    time = np.linspace(0, 1e-9, 101)
    reference = np.sin(np.pi * time / 1e-9)
    for early, late in ((0.02, -0.05), (0.05, -0.02)):
        wave = reference.copy()
        wave[20] += early
        wave[70] += late
        assert channel.pulse_error_pct(time, wave, time, reference) == pytest.approx(5.0)


def test_pulse_error_interpolates_onto_simulated_times():
    ref_time = np.linspace(0, 1e-9, 1001)
    ref_wave = ref_time / 1e-9
    time = np.array([0.1e-9, 0.25e-9, 0.5e-9])
    assert channel.pulse_error_pct(time, time / 1e-9, ref_time, ref_wave) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(np.array([0.5e-9, 2e-9]), np.zeros(2), ref_time, ref_wave)


# garbled input

@pytest.mark.parametrize("freq, response", [
    ([], []),
    ([1e9, np.nan], [0.5, 0.5]),
    ([1e9, 5.12e9], [0.5, np.nan]),
    ([1e9, 5.12e9], [0.5, 0.5, 0.5]),
    ([[1e9, 5.12e9]], [[0.5, 0.5]]),
    ([5.12e9, 1e9], [0.5, 0.5]),
    ([1e9, 5.12e9], [0.5, 0.0]),
])
def test_garbled_responses_raise(freq, response):
    with pytest.raises(ValueError):
        channel.loss_db(freq, response)
    with pytest.raises(ValueError):
        channel.fit_error_db(freq, response, np.ones(np.shape(response)))


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0, 1e-12], [0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 0.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
])
def test_garbled_waveforms_raise(time, wave):
    ref_time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, wave, ref_time, np.ones(11))


def test_flat_reference_pulse_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.ones(11), time, np.zeros(11))


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e9  0.5 -0.25\n 2.0e9 0.4 -0.3 \n")
    assert channel.read_columns(good, 3).shape == (2, 3)
    for name, text in [("empty", ""), ("garbled", "1.0e9 0.5 abc\n"),
                       ("short", "1.0e9 0.5\n"), ("nan", "1.0e9 nan 0.1\n")]:
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            channel.read_columns(path, 3)
    with pytest.raises(OSError):
        channel.read_columns(tmp_path / "missing.txt", 3)


# generator and its netlist

def test_lump_period_and_spread():
    generate = load_generator()
    assert generate.lump_period(0.1, 0.45) == 4
    assert generate.lump_period(0.45, 0.45) == 1
    assert generate.lump_period(1e-6, 0.45) == generate.LONGEST_PERIOD
    members, factor = generate.spread(10, 4, 1)
    assert members == [3, 7]
    assert factor == pytest.approx(5.0)
    weights = np.array([0.5, 1, 1, 1, 0.5])
    members, factor = generate.spread(5, 2, 0, weights)
    assert members == [0, 2, 4]
    assert factor * weights[members].sum() == pytest.approx(weights.sum())


def test_bloch_factors_vanish_at_low_frequency():
    generate = load_generator()
    series, shunt = generate.bloch_factors(np.array([1e6, 1e9]), 0.5e-9, 0.5e-9 / 12, 0.2e-12)
    assert np.allclose(series, 1, atol=1e-3)
    assert np.allclose(shunt, 1, atol=1e-3)


def test_netlist_is_generated_and_small_enough():
    text = (ROOT / "channel" / "channel.sp").read_text()
    assert "generated by channel/generate.py" in text.splitlines()[0]
    assert re.search(r"^\.subckt channel inp inn outp outn level=0$", text, re.M)
    side = text.split(".subckt channel_side", 1)[1]
    elements = [line for line in side.splitlines() if line[:1] in "RLCK"]
    assert len(elements) < 3000
    sections = int(re.search(r"^\* (\d+) sections of ([\d.]+) ps", text, re.M).group(1))
    delay = float(re.search(r"^\* \d+ sections of ([\d.]+) ps", text, re.M).group(1))
    assert delay <= 10.0
    assert sections * delay * 1e-12 == pytest.approx(channel.Trace().delay, rel=1e-3)


# bench figures come from the ladder, the line model only fits and references it

def test_bench_figures_follow_the_ladder_not_the_line_model():
    bench = load_bench()
    trace = channel.Trace()
    freq = np.geomspace(channel.BAND[0], channel.BAND[1], 400)
    extra = 10 ** (-0.5 / 20)
    ref_time, ref_pulse = channel.pulse_response(
        lambda f: channel.model_s21(trace, f), bench.FFT_STEP, bench.FFT_POINTS, start=bench.PULSE_START)
    nyquist = channel.model_s21(trace, np.array([channel.NYQUIST])) * extra
    result = {"freq": freq, "ladder": channel.model_s21(trace, freq) * extra,
              "nyquist_freq": np.array([channel.NYQUIST]), "nyquist": nyquist,
              "time": ref_time, "pulse": ref_pulse}
    values, _, _ = bench.figures(result, trace)

    # a ladder 0.5 dB below the line model, and a pulse equal to the model's own
    assert values["loss_db"] == pytest.approx(-20 * np.log10(abs(nyquist[0])), abs=1e-9)
    assert values["fit_error_db"] == pytest.approx(0.5, abs=0.1)
    assert values["pulse_error_pct"] == pytest.approx(0.0, abs=0.1)
