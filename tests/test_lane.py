import re

import numpy as np
import pytest

from nyanza import blocks as block_runs, corner as corners, lane, measure, model, power_up, prbs, sim, sources, training
from nyanza.corner import RunError

PADS = sim.ROOT / "tests" / "cases" / "lane_pads.sp"
CLOCK = sim.ROOT / "tests" / "cases" / "lane_clock.sp"
CK = lane.CK_PERIOD
NOMINAL = {"pi_code": 0, "dlev": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32}


def corner(tmp_path):
    return corners.Corner("tt", sim.header("tt"), "", tmp_path)


# pad mean

def test_source_started_on_a_bit_fails_the_pad_check(tmp_path):
    with pytest.raises(lane.LaneError, match="pad voltage"):
        lane.pads_only(corner(tmp_path), PADS, bad_start=True)


def test_source_started_at_its_mean_passes(tmp_path):
    mean = lane.pads_only(corner(tmp_path), PADS)
    assert abs(mean) < lane.PAD_MEAN_LIMIT_MV


# one time reference for the bench clocks and the PI table

def _clock_run(tmp_path, delay):
    here = corner(tmp_path)
    files = {"lane_sources.inc": lane.lane_sources(here, prbs.prbs7(8), NOMINAL),
             "clock_delay.inc": f".param delay={delay:.6g}\n"}
    folder, _ = here.deck(CLOCK, "clock", files)
    return measure.read_wrdata(folder / "lane.txt")


def test_bench_i_clock_crosses_zero_rising_at_whole_periods(tmp_path):
    data = _clock_run(tmp_path, 20e-12)
    edges = lane.crossings(data["time"], data["v(ip)"] - data["v(in)"])
    edges = edges[edges > CK]
    assert edges.size >= 10
    assert np.abs(edges / CK - np.round(edges / CK)).max() * CK < 0.2e-12


@pytest.mark.parametrize("code, delay", [(37, 61.3e-12), (100, 151.0e-12)])
def test_known_code_at_a_known_instant(tmp_path, code, delay):
    # the stand-in PI puts its rising crossing 'delay' after each I crossing
    data = _clock_run(tmp_path, delay)
    table = np.full(128, 0.0)
    table[code] = delay
    assert abs(lane.pi_phase_error(data, {"pi_phase": table}, code, (1e-9, 3e-9))) < 0.3e-12
    table[code] = delay + 10e-12
    assert lane.pi_phase_error(data, {"pi_phase": table}, code, (1e-9, 3e-9)) == pytest.approx(-10e-12, abs=0.3e-12)


# sampling instants and the lane's codes

def _blocks(table):
    return {"pi_phase": dict(enumerate(table)), "a_delay_ps": 21.0, "b_rise_delay_ps": 24.5, "aperture_ps": -6.0,
            "aperture_odd_ps": -4.0,
            "dlev_lsb_mv": 5.0, "offset_nominal_mv": 3.1, "trim_lsb_mv": 1.5}


def test_sampling_instants_add_each_buffer_delay_and_its_slicers_aperture():
    table = np.linspace(0, CK, 128, endpoint=False)
    even, odd = block_runs.sampling_instants(_blocks(table), 10)
    assert even == pytest.approx(table[10] + 21e-12 - 6e-12, abs=1e-15)
    # the odd slicer samples on buffer b rising, at the PI's falling crossing half a period on
    assert odd == pytest.approx(table[10] + CK / 2 + 24.5e-12 - 4e-12, abs=1e-15)


def test_lane_codes_place_the_even_instant_on_the_lock():
    t = np.arange(0.0, 3e-9, 1e-12)
    pulse = np.exp(-((t - 1e-9) / 40e-12) ** 2) * 0.2
    table = np.linspace(0, CK, 128, endpoint=False)
    blocks = _blocks(table)
    blocks["pulse"] = (t, pulse)
    codes = training.lane_codes(blocks, prbs.prbs7(prbs.PRBS7_PERIOD), bias=0.0)

    # a symmetric pulse locks at its peak, where h(-1) = h(+1)
    assert codes["lock_phase"] == pytest.approx(1e-9, abs=0.5e-12)
    even, _ = block_runs.sampling_instants(blocks, codes["pi_code"])
    miss = (even - sources.TX_START - codes["lock_phase"]) % model.UI
    assert min(miss, model.UI - miss) <= CK / 256 + 1e-15

    # trim cancels the nominal offset, and the threshold code is the settled level in DAC steps
    assert codes["trim_even"] == 32 - 2
    assert codes["dlev"] == round(codes["dlev_v"] * 1e3 / 5.0)


# the model's codes on the front end's own AC-coupled step

STEP = sim.ROOT / "tests" / "cases" / "frontend_step_tt.txt"


def test_codes_from_the_committed_step_match_an_independent_answer():
    t, step = np.loadtxt(STEP, unpack=True)
    ui = model.UI

    # pulse by hand, and the phase near its peak where h(-1) = h(+1), by bisection
    rise = step - step[0]
    pulse = rise - np.interp(t - ui, t, rise, left=0.0)
    peak = t[np.argmax(pulse)]

    def imbalance(phase):
        return np.interp(phase - ui, t, pulse) - np.interp(phase + ui, t, pulse)

    low, high = peak - ui / 2, peak + ui / 2
    assert imbalance(low) < 0 < imbalance(high)
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if imbalance(middle) < 0 else (low, middle)
    balanced = 0.5 * (low + high)

    # the data level where sign-LMS settles: the median of the ones, each sample a sum of half pulses
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
    cursors = np.arange(-int(balanced // ui), int((t[-1] - balanced) // ui))
    heights = np.interp(balanced + cursors * ui, t, pulse)
    samples = [sum((pattern[(k - m) % pattern.size] - 0.5) * h for m, h in zip(cursors, heights))
               for k in range(pattern.size)]
    level = np.median([y for y, bit in zip(samples, pattern) if bit == 1])

    blocks = _blocks(np.linspace(0, CK, 128, endpoint=False))
    blocks["pulse"] = (t, model.pulse_from_step(t, step))
    codes = training.lane_codes(blocks, pattern, bias=0.0)
    assert codes["lock_phase"] == pytest.approx(balanced, abs=1.5e-12)

    # the logic's vote bias holds the loop later, where the expected vote equals it
    biased = training.lane_codes(blocks, pattern)
    assert 0 < biased["lock_phase"] - codes["lock_phase"] < model.UI / 8
    votes, _ = model.vote_curve(codes["link"], pattern, biased["lock_phase"] + np.array([-0.5e-12, 0.5e-12]))
    assert votes[0] < training.LOCK_VOTE < votes[1]
    assert codes["dlev_v"] == pytest.approx(level, abs=2e-3)


# PI phases of a few codes, from the phase bench cut down by its parameters

def test_deck_parameters_are_set_on_their_own_lines():
    text = "title\n.param first=0\n.param count=128\n.param tfirst=100p\n"
    out = corners.set_params(text, {"first": 97, "count": 2})
    assert ".param first=97" in out and ".param count=2" in out and ".param tfirst=100p" in out


def test_a_deck_parameter_without_its_line_fails():
    with pytest.raises(RunError, match="first"):
        corners.set_params("title\n.param firsts=0\n", {"first": 3})


def test_phase_table_codes_wrap_at_128(tmp_path):
    (tmp_path / "pi_phase.txt").write_text("# code phase_ps\n127 190.5\n0 192.0\n1 193.6\n")
    table = block_runs.pi_phases(tmp_path, 127, 3)
    assert sorted(table) == [0, 1, 127] and table[0] == pytest.approx(192.0e-12)


def test_phase_table_of_other_codes_fails(tmp_path):
    (tmp_path / "pi_phase.txt").write_text("# code phase_ps\n5 10.0\n6 11.5\n")
    with pytest.raises(RunError, match="codes 4 to 5"):
        block_runs.pi_phases(tmp_path, 4, 2)


# the clock side's load on the bias lines

def test_clock_side_keeps_every_block_but_the_front_and_drives_each_line(tmp_path):
    here = corner(tmp_path)
    lines = {line: 0.8 for line in power_up.BIAS_LINES}
    text = power_up.clock_side_text(here, NOMINAL, lines).lower()
    body = text.split(".ends rx_lane_clock")[0]
    for name in ("xbias", "xterm", "xctle"):
        assert f"\n{name} " not in body
    for name in ("xpair", "xodd", "xpi", "xclk", "xdiv2", "xdiv4", "xe1", "xcclk", "xcdiv", "xdr11"):
        assert f"\n{name} " in body
    for line in power_up.BIAS_LINES:
        assert f"vline_{line} {line} 0 pwl(0 0 " in text


# a run that a solver trap stops is made again at a smaller step

class _Flaky:
    def __init__(self, message, failures):
        self.message, self.failures, self.steps = message, failures, []

    def deck(self, bench, name, files):
        self.steps.append(files["control.inc"])
        if len(self.steps) <= self.failures:
            raise sim.SimError(self.message)
        return "folder", ""


@pytest.mark.parametrize("message", ["Warning: singular matrix: check node x", "TRAN: Timestep too small"])
def test_a_trapped_run_is_made_again_at_the_next_step(message):
    flaky = _Flaky(message, 1)
    _, step = power_up.transient(flaky, "lane.sp", "lane", {}, "control.inc", lambda step: f"{step:g}")
    assert step == power_up.LANE_STEPS[1] and flaky.steps == [f"{power_up.LANE_STEPS[0]:g}", f"{power_up.LANE_STEPS[1]:g}"]


def test_another_failure_is_not_run_again():
    flaky = _Flaky("ngspice failed: Error: unknown subckt", 1)
    with pytest.raises(sim.SimError):
        power_up.transient(flaky, "lane.sp", "lane", {}, "control.inc", lambda step: f"{step:g}")
    assert len(flaky.steps) == 1


def test_lane_starts_at_the_smaller_step_only_where_every_run_needed_it(tmp_path):
    typical = corners.Corner("tt", sim.header("tt"), "", tmp_path)
    slow = corners.Corner("ss", sim.header("ss"), "", tmp_path)
    assert power_up.lane_steps(typical)[0] == power_up.FALLBACK_STEP < power_up.MAX_STEP
    assert power_up.lane_steps(slow) == power_up.LANE_STEPS
    assert power_up.lane_steps(typical) == power_up.LANE_STEPS[1:]


def test_model_lock_vote_is_the_logics_reset_vote_bias():
    # the RTL's reset value, in eighths of a vote a clk160 cycle over the 32 even samples of a word
    text = (sim.ROOT / "rtl" / "regs.sv").read_text()
    reset = re.search(r"VOTE_BIAS_DEFAULT\s*=\s*8'sd(\d+)", text)
    assert reset, "regs.sv has no VOTE_BIAS_DEFAULT"
    assert training.LOCK_VOTE == pytest.approx(int(reset.group(1)) / (8 * 32))



class _FlakyStart:
    """A start-up deck that stops once on the trap, then settles with node a at 1 V."""

    def __init__(self, folder):
        self.folder, self.controls = folder, []

    def deck(self, bench, name, files):
        self.controls.append(files["lane_start_control.inc"])
        if len(self.controls) == 1:
            raise sim.SimError("TRAN: Timestep too small")
        (self.folder / "settled.txt").write_text("time v(a)\n0 1.0\n1e-9 1.0\n")
        return self.folder, ""


def test_a_trapped_start_up_deck_is_made_again_at_the_smaller_step(tmp_path, monkeypatch):
    monkeypatch.setattr(power_up, "_start_load", lambda corner, codes, sinks: "")
    flaky = _FlakyStart(tmp_path)
    values, spread = power_up._settled_point(flaky, "lane_start.sp", "frontend_start", {}, {})
    assert values == {"a": 1.0} and spread == {"a": 0.0}
    assert [f" {step:.4g} uic" in control for control, step in zip(flaky.controls, power_up.SETTLE_STEPS)] == [True, True]
