import json
import math

import numpy as np
import pytest

from nyanza import blocks as block_runs_module, model, model_bench, sim, sources, standin, training
from nyanza.corner import RunError, figures
from nyanza.prbs import PRBS7_PERIOD, prbs7
from gaussian import q

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)
ZEROS = np.count_nonzero(PATTERN == 0) / PRBS7_PERIOD
ONES = 1 - ZEROS
IDLE_CODES = {"pi_code": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32, "dlev": 0, "cal_en": 0}


def triangle(centre, height=0.2, half_width=UI / 2, step=0.25e-12):
    t = np.arange(0.0, centre + 3 * UI, step)
    return t, height * np.clip(1 - np.abs(t - centre) / half_width, 0.0, None)


def blocks_of(pulse, pi_phase=None, a_delay=20.0, b_delay=23.0):
    table = np.arange(128) * model.CK_PERIOD / 128 if pi_phase is None else pi_phase
    return {"pulse": pulse, "pi_phase": dict(enumerate(table)), "aperture_ps": 4.0, "aperture_odd_ps": 4.0, "a_delay_ps": a_delay,
            "b_rise_delay_ps": b_delay, "trim_lsb_mv": 1.6, "dlev_lsb_mv": 4.8, "offset_nominal_mv": 2.0}


# linearity of the front end

def test_linearity_of_an_exact_half_is_zero_and_a_bump_is_its_share_of_the_peak():
    t = np.arange(0.0, 1e-9, 1e-12)
    pulse = 0.2 * np.exp(-((t - 300e-12) / 40e-12) ** 2)
    assert block_runs_module.linearity_pct(pulse, pulse / 2) == pytest.approx(0.0)
    half = pulse / 2
    half[500] += 0.002
    assert block_runs_module.linearity_pct(pulse, half) == pytest.approx(2.0, rel=1e-6)
    # the 400 mVppd run taken as the whole pulse is 100 % off
    assert block_runs_module.linearity_pct(pulse, pulse) == pytest.approx(100.0)


def test_linearity_refuses_unequal_or_flat_pulses():
    with pytest.raises(RunError):
        block_runs_module.linearity_pct(np.ones(10), np.ones(9))
    with pytest.raises(RunError):
        block_runs_module.linearity_pct(np.zeros(10), np.zeros(10))
    with pytest.raises(RunError):
        block_runs_module.linearity_pct(np.ones(10), np.full(10, np.nan))


# stated offsets and the stand-in's timing

@pytest.mark.parametrize("nominal, stated", [(2e-3, 17e-3), (-3e-3, -18e-3)])
def test_stated_offset_adds_to_the_nominal_offset_on_its_own_side(nominal, stated):
    offsets = model_bench.stated_offsets(nominal)
    assert set(offsets) == set(standin.SLICERS)
    assert all(value == pytest.approx(stated) for value in offsets.values())


def test_code_samples_at_its_pi_phase_plus_buffer_and_aperture_on_the_transmitters_time_axis():
    # a table with a bump at code 40, so a stand-in that ignored it would miss by 3 ps
    table = np.arange(128) * model.CK_PERIOD / 128 + 7e-12
    table[40] += 3e-12
    blocks = blocks_of(triangle(300e-12), pi_phase=table % model.CK_PERIOD)
    parameters = training.stand_in_parameters(blocks, model_bench.stated_offsets(0.0))
    stand_in = standin.LaneStandIn(model.Link(*blocks["pulse"]), dict(zip(standin.SLICERS, parameters["offsets"])),
                                   phase_offset=parameters["phase_offset"], pi_phase=parameters["pi_phase"],
                                   odd_delay=parameters["odd_delay"])
    stand_in.words(dict(IDLE_CODES, pi_code=40), count=1)

    even = table[40] + (20.0 + 4.0) * 1e-12 - sources.TX_START
    assert np.allclose(stand_in.last_phases, even % UI, atol=1e-16)
    # the odd slicer samples on buffer b, 3 ps after buffer a
    assert np.allclose(stand_in.last_odd_phases, (even + 3e-12) % UI, atol=1e-16)
    assert parameters["trim_lsb"] == pytest.approx(1.6e-3) and parameters["dlev_lsb"] == pytest.approx(4.8e-3)


def test_odd_delay_is_buffer_b_behind_buffer_a_not_the_reverse():
    blocks = blocks_of(triangle(300e-12), a_delay=25.0, b_delay=21.0)
    parameters = training.stand_in_parameters(blocks, model_bench.stated_offsets(0.0))
    assert parameters["odd_delay"] == pytest.approx(-4e-12)


def test_stand_in_follows_its_pi_table_across_a_turn():
    table = (np.arange(128) * model.CK_PERIOD / 128 + 150e-12) % model.CK_PERIOD
    table[3] += 1e-12
    stand_in = standin.LaneStandIn(model.Link(*triangle(300e-12)), dict.fromkeys(standin.SLICERS, 0.0),
                                   pi_phase=table)
    assert stand_in.phase_of(3) == pytest.approx(3 * standin.PI_LSB + 1e-12)
    assert stand_in.phase_of(128 + 5) == pytest.approx(model.CK_PERIOD + 5 * standin.PI_LSB)
    assert stand_in.phase_of(-1) == pytest.approx(-standin.PI_LSB)


def test_pi_table_of_the_wrong_length_or_no_turn_is_refused():
    with pytest.raises(ValueError):
        standin.unwrapped_table(np.zeros(127))
    with pytest.raises(ValueError):
        standin.unwrapped_table(np.zeros(128))


def test_jitter_moves_the_data_later_so_the_sample_lands_earlier_in_its_bit():
    link = model.Link(*triangle(300e-12))
    steady = standin.LaneStandIn(link, dict.fromkeys(standin.SLICERS, 0.0), phase_offset=50e-12)
    moved = standin.LaneStandIn(link, dict.fromkeys(standin.SLICERS, 0.0), phase_offset=50e-12)
    moved.jitter = lambda t: np.full_like(t, 5e-12)
    steady.words(IDLE_CODES, count=1)
    moved.words(IDLE_CODES, count=1)
    assert np.allclose(steady.last_phases - moved.last_phases, 5e-12)


# records of the RTL run

def write_case(folder, name, result, arrays):
    (folder / f"{name}.json").write_text(json.dumps(result))
    np.savez(folder / f"{name}.npz", **arrays)


def test_case_record_is_read_and_a_missing_or_short_one_fails(tmp_path):
    result = {"ready": 1, "state": 5}
    arrays = {"locked_even": np.ones(4), "locked_odd": np.ones(4), "jitter_levels": np.array([0.02]),
              "jitter_even_0": np.ones(4), "jitter_odd_0": np.ones(4)}
    write_case(tmp_path, "good", result, arrays)
    read, saved = training.read_case(tmp_path, "good")
    assert read == result and np.array_equal(saved["locked_even"], np.ones(4))

    with pytest.raises(RunError):
        training.read_case(tmp_path, "absent")
    del arrays["jitter_odd_0"]
    write_case(tmp_path, "short", result, arrays)
    with pytest.raises(training.TrainingError, match="jitter_odd_0"):
        training.read_case(tmp_path, "short")
    (tmp_path / "garbled.json").write_text("{\"ready\": 1")
    np.savez(tmp_path / "garbled.npz")
    with pytest.raises(RunError):
        training.read_case(tmp_path, "garbled")


def test_an_unlocked_record_needs_no_phases(tmp_path):
    write_case(tmp_path, "unlocked", {"ready": 0, "state": 6}, {"pi_code": np.zeros(3)})
    result, _ = training.read_case(tmp_path, "unlocked")
    assert result["ready"] == 0


def test_lock_needs_ready_to_hold_through_the_window():
    assert training.locked({"ready": 1, "still_ready": 1})
    assert not training.locked({"ready": 1, "still_ready": 0})
    assert not training.locked({"ready": 0, "state": 6})


def test_phases_are_put_on_the_bit_nearest_the_centre():
    phases = np.array([2e-12, 95e-12, 50e-12])
    assert np.allclose(model_bench.near(phases, 1977e-12), phases + 20 * UI)
    assert np.allclose(model_bench.near(np.array([1e-12]), 1977e-12 - 20 * UI + 48e-12), [1e-12 + 20 * UI])


def test_residual_offset_follows_the_trim_code():
    offsets = {"even": 17e-3, "odd": -13e-3, "err": 2e-3}
    result = {"trim_even": 21, "trim_odd": 40, "trim_err": 31}
    residual = model_bench.residual_offsets(offsets, result, 1.5e-3)
    assert residual["even"] == pytest.approx(0.5e-3)
    assert residual["odd"] == pytest.approx(-1e-3)
    assert residual["err"] == pytest.approx(0.5e-3)


def test_calibration_difference_adds_on_the_residuals_own_side():
    difference = model_bench.CAL_DIFFERENCE
    moved = model_bench.with_calibration_difference({"even": 0.5e-3, "odd": -1e-3, "err": -0.2e-3},
                                                    {"even": 17e-3, "odd": -13e-3, "err": 2e-3})
    assert moved["even"] == pytest.approx(0.5e-3 + difference)
    assert moved["odd"] == pytest.approx(-1e-3 - difference)
    # a residual opposite its stated offset grows on its own side
    assert moved["err"] == pytest.approx(-0.2e-3 - difference)


@pytest.mark.parametrize("threshold, ones_fail", [(0.15, True), (-0.15, False)])
def test_the_residual_is_the_slicers_threshold(monkeypatch, threshold, ones_fail):
    # No ISI, ones at 0 to +0.1 V and zeros at 0 to -0.1 V: a threshold of +0.15 V reads every one
    # as 0, and one of -0.15 V reads every zero as 1, as the trim DAC sets the transistors' threshold.
    monkeypatch.setattr(model_bench, "NOISE", 0.0)
    link = model.Link(*triangle(300e-12))
    pattern = np.array([1, 1, 1, 0])
    _, rates = model_bench.slicer_rates(link, pattern, 300e-12, threshold)
    assert np.allclose(rates, 0.75 if ones_fail else 0.25)
    _, random_rates = model_bench.random_data_rates(link, 300e-12, threshold)
    assert np.allclose(random_rates, 0.5)


def test_calibration_difference_on_a_zero_residual_takes_the_stated_side():
    moved = model_bench.with_calibration_difference({"even": 0.0, "odd": 0.0}, {"even": 17e-3, "odd": -13e-3})
    assert moved["even"] == pytest.approx(model_bench.CAL_DIFFERENCE)
    assert moved["odd"] == pytest.approx(-model_bench.CAL_DIFFERENCE)


# one locked case, by hand

def test_model_lock_of_a_symmetric_pulse_is_its_peak():
    link = model.Link(*triangle(300e-12, half_width=1.5 * UI))
    lock, level = model_bench.model_lock(link, PATTERN, 0.0)
    assert lock == pytest.approx(300e-12, abs=0.5e-12)
    assert 0.05 < level < 0.2


def test_case_margins_and_jitter_tolerance_of_a_triangle(monkeypatch):
    # No ISI, no noise: with the threshold at +10 mV a one fails once 0.1 (1 - |d| / (UI/2)) < 10 mV,
    # at |d| > W' = 0.45 UI.
    # The loop sits at the peak with a dither of +-2 ps, and each jitter level's samples sit at
    # +-A/2 UI. RJ of 0.71 ps rms then gives the margins and the last tolerated level.
    monkeypatch.setattr(model_bench, "NOISE", 0.0)
    monkeypatch.setattr(model_bench, "CAL_DIFFERENCE", 0.0)
    centre = 300e-12
    # a pulse without ISI gives no votes, so the model's lock is stated
    monkeypatch.setattr(model_bench, "model_lock", lambda link, pattern, offset: (centre, 0.05))
    link = model.Link(*triangle(centre))
    blocks = blocks_of((link.t, link.pulse))
    offsets = dict.fromkeys(standin.SLICERS, 10e-3)
    result = {"trim_even": 32, "trim_odd": 32, "trim_err": 32, "dlev": 10, "frequency": 1.2}
    dither = np.tile([-2e-12, 2e-12], 50)
    levels = np.round(np.arange(0.02, 1.0001, 0.02), 3)
    arrays = {"locked_even": (centre + dither) % UI, "locked_odd": (centre + dither) % UI,
              "jitter_levels": levels}
    for index, level in enumerate(levels):
        swing = np.tile([-0.5 * level * UI, 0.5 * level * UI], 50)
        arrays[f"jitter_even_{index}"] = (centre + swing) % UI
        arrays[f"jitter_odd_{index}"] = (centre + swing) % UI

    figures, margins, _ = model_bench.evaluate_case(link, PATTERN, blocks, offsets, result, arrays, centre)
    sigma = math.hypot(model_bench.TX_JITTER, model_bench.CLOCK_JITTER)
    edge = 0.45 * UI

    def reach(rate):
        low, high = 0.0, 40.0
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if q(middle) > rate else (low, middle)
        return sigma * low

    expected = (edge - 2e-12 - reach(2e-12 / ONES)) / UI
    assert figures["even_margin_early_ui"] == pytest.approx(expected, abs=2e-3)
    assert figures["odd_margin_late_ui"] == pytest.approx(expected, abs=2e-3)
    assert margins[0][0] / UI == pytest.approx(expected, abs=2e-3)
    assert figures["even_dither_pp_ps"] == pytest.approx(4.0)
    assert figures["model_lock_ps"] == pytest.approx(1e12 * centre, abs=0.5)

    # tolerated while A/2 UI stays inside W' less RJ's reach; both extremes fail alike
    limit = 2 * (edge - reach(1e-12 / ONES)) / UI
    tolerated = figures["jitter_tolerated_uipp"]
    assert tolerated <= limit < tolerated + 0.02
    assert figures["jitter_first_failing_uipp"] == pytest.approx(tolerated + 0.02)


def test_a_block_run_without_its_figure_is_named():
    log = "Circuit: nyanza slicer trim search\n\ntrim_lsb_mv = 1.5\n"
    assert figures(log, ["trim_lsb_mv"]) == {"trim_lsb_mv": 1.5}
    with pytest.raises(RunError, match="nyanza slicer trim search.*offset_nominal_mv"):
        figures(log, ["trim_lsb_mv", "offset_nominal_mv"])


# the bench's verdicts, with the runs stood in

def stood_in(monkeypatch, tmp_path, linearity, ready=1):
    centre = 300e-12
    link = model.Link(*triangle(centre, half_width=1.5 * UI))
    blocks = dict(blocks_of((link.t, link.pulse)), inl_ps=1.0, largest_step_lsb=1.5, smallest_step_lsb=0.5, boundary_ps=0.2, linearity_pct=linearity,
                  cpu={"start": 30.0, "frontend_800": 60.0, "slicer_model": 90.0})
    result = {"ready": ready, "still_ready": ready, "state": 5 if ready else 6, "cause": 0, "ready_cycle": 2680,
              "trim_even": 21, "trim_odd": 21, "trim_err": 21, "dlev": 10, "frequency": 1.2}
    phases = (centre + np.tile([-1e-12, 1e-12], 64)) % UI
    arrays = {"locked_even": phases, "locked_odd": phases, "jitter_levels": np.array([0.02, 0.04]),
              "jitter_even_0": phases, "jitter_odd_0": phases, "jitter_even_1": phases, "jitter_odd_1": phases}
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "block_runs", lambda corner, **options: blocks)
    monkeypatch.setattr(training, "run_logic", lambda folder, parameters: {
        f"lock_{name}_300ppm": (dict(result), arrays) for name, _ in model_bench.PPM_CASES})


def test_bench_prints_its_rows_and_passes_on_a_linear_front_end(monkeypatch, tmp_path, capsys):
    stood_in(monkeypatch, tmp_path, linearity=1.0)
    assert model_bench.main(["--corner", "tt"]) == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert figures["lock_plus_300ppm"] == 1 and figures["lock_minus_300ppm"] == 1
    assert 0 < figures["margin_early_ui"] < 0.5 and 0 < figures["margin_late_ui"] < 0.5
    assert figures["jtol_10mhz_uipp"] == pytest.approx(0.04)
    assert figures["cpu_start_min"] == 0.5 and figures["cpu_slicer_model_min"] == 1.5
    assert (tmp_path / "build" / "model" / "tt" / "bathtub.npz").is_file()


def test_bench_fails_on_a_front_end_beyond_three_percent(monkeypatch, tmp_path, capsys):
    stood_in(monkeypatch, tmp_path, linearity=3.2)
    assert model_bench.main(["--corner", "tt"]) == 1
    assert "3.20 %" in capsys.readouterr().err


def test_bench_fails_without_lock_and_prints_no_margin(monkeypatch, tmp_path, capsys):
    stood_in(monkeypatch, tmp_path, linearity=1.0, ready=0)
    assert model_bench.main(["--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert "lock_plus_300ppm = 0" in captured.out and "margin_early_ui" not in captured.out
    assert "no lock" in captured.err


def test_bench_fails_naming_the_block_run_that_failed(monkeypatch, tmp_path, capsys):
    def failing(corner, **options):
        raise sim.SimError("build/model/tt/pi_phase/pi_phase.sp: ngspice failed (1): timestep too small")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "block_runs", failing)
    assert model_bench.main(["--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert "pi_phase" in captured.err and "margin" not in captured.out


def test_calibration_difference_is_the_corners_own_or_the_largest():
    assert model_bench.calibration_difference("ss") == pytest.approx(2.38e-3)
    assert model_bench.calibration_difference("ff") == pytest.approx(1.64e-3)
    largest = max(model_bench.CAL_DIFFERENCES.values())
    assert model_bench.calibration_difference("ff_hot_low") == pytest.approx(largest)
    moved = model_bench.with_calibration_difference({"even": 1e-3}, {"even": 15e-3}, 2e-3)
    assert moved["even"] == pytest.approx(3e-3)
