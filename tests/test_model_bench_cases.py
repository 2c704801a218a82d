import math

import numpy as np
import pytest

from nyanza import model, model_bench, standin, training
from nyanza.prbs import PRBS7_PERIOD, prbs7
from gaussian import q_inverse

UI = model.UI
PATTERN = prbs7(PRBS7_PERIOD)
ZEROS = np.count_nonzero(PATTERN == 0) / PRBS7_PERIOD
CENTRE = 300e-12
LEVELS = np.array([0.02, 0.04])


def triangle(half_width=UI / 2):
    t = np.arange(0.0, CENTRE + 3 * UI, 0.25e-12)
    return model.Link(t, 0.2 * np.clip(1 - np.abs(t - CENTRE) / half_width, 0.0, None))


def blocks_of(link):
    return {"pulse": (link.t, link.pulse), "pi_phase": dict(enumerate(np.arange(128) * model.CK_PERIOD / 128)),
            "aperture_ps": 4.0, "aperture_odd_ps": 4.0, "a_delay_ps": 20.0, "b_rise_delay_ps": 23.0, "trim_lsb_mv": 1.6,
            "dlev_lsb_mv": 4.8, "offset_nominal_mv": 2.0, "inl_ps": 1.0, "largest_step_lsb": 1.5,
            "smallest_step_lsb": 0.5, "boundary_ps": 0.2, "linearity_pct": 1.0, "cpu": {"clkbuf": 30.0}}


def arrays_of(shift, dither, failing_level=None):
    """A locked case: the phases sit shift from the centre with a dither of +-dither, and every
    jitter level keeps them there but the failing one, which throws them half a UI away."""
    phases = (CENTRE + shift + np.tile([-dither, dither], 64)) % UI
    arrays = {"locked_even": phases, "locked_odd": phases, "jitter_levels": LEVELS}
    for index, level in enumerate(LEVELS):
        thrown = (CENTRE + np.tile([-UI / 2, UI / 2], 64)) % UI
        jittered = thrown if level == failing_level else phases
        arrays[f"jitter_even_{index}"] = jittered
        arrays[f"jitter_odd_{index}"] = jittered
    return arrays


# one case: the trim's residual, the calibration difference and the offset of each bathtub

def test_each_slicer_bathtub_takes_its_own_residual_with_the_difference_on_the_worse_side(monkeypatch):
    # No ISI and no noise: the slicer decides y > threshold, so it fails once
    # 0.1 (1 - |d| / (UI/2)) < |threshold|, ones for a threshold above zero and zeros for one below.
    monkeypatch.setattr(model_bench, "NOISE", 0.0)
    seen = []

    def lock(link, pattern, offset):
        seen.append(offset)
        return CENTRE, 0.05

    monkeypatch.setattr(model_bench, "model_lock", lock)
    link = triangle()
    offsets = {"even": 17e-3, "odd": -17e-3, "err": 17e-3}
    # the even slicer's trim overshoots to the far side of its stated offset, and the odd one's stops short
    result = {"trim_even": 18, "trim_odd": 36, "trim_err": 30, "dlev": 10, "frequency": 0.3}
    figures, margins, _ = model_bench.evaluate_case(link, PATTERN, blocks_of(link), offsets, result,
                                                    arrays_of(0.0, 2e-12), CENTRE)

    difference = model_bench.CAL_DIFFERENCE
    even = 17e-3 + (18 - 32) * 1.6e-3 - difference
    odd = -17e-3 + (36 - 32) * 1.6e-3 - difference
    assert even < 17e-3 + (18 - 32) * 1.6e-3 < 0
    assert figures["residual_even_mv"] == pytest.approx(1e3 * even)
    assert figures["residual_odd_mv"] == pytest.approx(1e3 * odd)
    assert figures["residual_err_mv"] == pytest.approx(1e3 * (17e-3 - 2 * 1.6e-3 + difference))
    assert seen == [pytest.approx(even)]

    sigma = math.hypot(model_bench.TX_JITTER, model_bench.CLOCK_JITTER)

    def margin(offset, share):
        edge = UI / 2 * (1 - abs(offset) / 0.1)
        return (edge - 2e-12 - sigma * q_inverse(2 * model_bench.TARGET / share)) / UI

    for side in ("early", "late"):
        assert figures[f"even_margin_{side}_ui"] == pytest.approx(margin(even, ZEROS), abs=2e-3)
        assert figures[f"odd_margin_{side}_ui"] == pytest.approx(margin(odd, ZEROS), abs=2e-3)
    assert margins[0][0] / UI == pytest.approx(margin(even, ZEROS), abs=2e-3)
    assert margins[1][1] / UI == pytest.approx(margin(odd, ZEROS), abs=2e-3)
    assert margin(even, ZEROS) - margin(odd, ZEROS) > 0.02

    # without ISI random data differ from PRBS7 only in the share of ones and zeros
    for side in ("early", "late"):
        assert figures[f"even_margin_{side}_random_ui"] == pytest.approx(margin(even, 0.5), abs=2e-3)
        assert figures[f"odd_margin_{side}_random_ui"] == pytest.approx(margin(odd, 0.5), abs=2e-3)


def test_case_jitter_tolerance_is_the_last_level_before_the_first_failing_one(monkeypatch):
    monkeypatch.setattr(model_bench, "model_lock", lambda link, pattern, offset: (CENTRE, 0.05))
    link = triangle()
    offsets = dict.fromkeys(standin.SLICERS, 2e-3)
    result = {"trim_even": 32, "trim_odd": 32, "trim_err": 32, "dlev": 10, "frequency": 0.3}
    figures, _, _ = model_bench.evaluate_case(link, PATTERN, blocks_of(link), offsets, result,
                                              arrays_of(0.0, 1e-12, failing_level=0.04), CENTRE)
    assert figures["jitter_tolerated_uipp"] == pytest.approx(0.02)
    assert figures["jitter_first_failing_uipp"] == pytest.approx(0.04)
    figures, _, _ = model_bench.evaluate_case(link, PATTERN, blocks_of(link), offsets, result,
                                              arrays_of(0.0, 1e-12, failing_level=0.02), CENTRE)
    assert figures["jitter_tolerated_uipp"] == 0.0


# two cases through the bench: each printed figure from the worse of them

def run_bench(monkeypatch, tmp_path, capsys, cases):
    link = triangle(half_width=1.5 * UI)
    blocks = blocks_of(link)
    result = {"ready": 1, "still_ready": 1, "state": 5, "cause": 0, "ready_cycle": 2680,
              "trim_even": 21, "trim_odd": 21, "trim_err": 21, "dlev": 10, "frequency": 1.2}
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "block_runs", lambda corner, **options: blocks)
    monkeypatch.setattr(training, "run_logic", lambda folder, parameters: {
        f"lock_{name}_300ppm": (dict(result), cases[name]) for name, _ in model_bench.PPM_CASES})
    assert model_bench.main(["--corner", "tt"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)

    # each case on its own
    offsets = model_bench.stated_offsets(blocks["offset_nominal_mv"] * 1e-3)
    pattern = PATTERN
    centre, _ = model_bench.model_lock(link, pattern, 0.0)
    difference = model_bench.calibration_difference("tt")
    alone = {name: model_bench.evaluate_case(link, pattern, blocks, offsets, result, cases[name], centre,
                                             difference)[0]
             for name, _ in model_bench.PPM_CASES}
    return printed, alone


def worst(alone, case, figure):
    return min(alone[case][f"{slicer}_{figure}"] for slicer in model_bench.DATA_SLICERS)


@pytest.mark.parametrize("early_case, late_case", [("plus", "minus"), ("minus", "plus")])
def test_bench_prints_the_worse_case_of_every_figure(monkeypatch, tmp_path, capsys, early_case, late_case):
    # The early case locks 4 ps early and tolerates both jitter levels. The late case locks 4 ps
    # late and fails the second level.
    cases = {early_case: arrays_of(-4e-12, 1e-12), late_case: arrays_of(4e-12, 1e-12, failing_level=0.04)}
    printed, alone = run_bench(monkeypatch, tmp_path, capsys, cases)

    early = worst(alone, early_case, "margin_early_ui")
    late = worst(alone, late_case, "margin_late_ui")
    assert worst(alone, late_case, "margin_early_ui") - early > 0.05
    assert worst(alone, early_case, "margin_late_ui") - late > 0.05
    assert printed["margin_early_ui"] == pytest.approx(early, abs=1e-4)
    assert printed["margin_late_ui"] == pytest.approx(late, abs=1e-4)
    assert printed["pattern_period_bits"] == PRBS7_PERIOD

    random_early = worst(alone, early_case, "margin_early_random_ui")
    random_late = worst(alone, late_case, "margin_late_random_ui")
    assert worst(alone, late_case, "margin_early_random_ui") - random_early > 0.05
    assert worst(alone, early_case, "margin_late_random_ui") - random_late > 0.05
    assert printed["margin_early_random_ui"] == pytest.approx(random_early, abs=1e-4)
    assert printed["margin_late_random_ui"] == pytest.approx(random_late, abs=1e-4)
    assert alone[early_case]["jitter_tolerated_uipp"] == pytest.approx(0.04)
    assert printed["jtol_10mhz_uipp"] == pytest.approx(0.02)
    for name in (early_case, late_case):
        assert printed[f"even_margin_early_ui_{name}_300ppm"] == pytest.approx(
            alone[name]["even_margin_early_ui"], abs=1e-5)
