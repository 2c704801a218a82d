import pathlib

import numpy as np
import pytest

from nyanza import bias_start, measure

CASES = pathlib.Path(__file__).parent / "cases"


def record(tmp_path, name):
    # the case file's first line names its origin and is not part of the record
    lines = (CASES / name).read_text().splitlines(keepends=True)
    path = tmp_path / name
    path.write_text("".join(lines[1:]))
    return measure.read_wrdata(path)


def kick_figures(data):
    return bias_start.releases(data["time"], data["v(vcc)"], data["v(xbias.kick)"])


# committed records of the slow VCC ramp at tt

def test_kick_on_ptat_gate_oscillates(tmp_path):
    data = record(tmp_path, "bias_start_oscillating.txt")
    times, swing = kick_figures(data)
    assert len(times) == 34
    assert np.interp(times[0], data["time"], data["v(vcc)"]) == pytest.approx(0.614, abs=0.002)
    assert swing > 0.6


def test_kick_into_core_top_lets_go_once(tmp_path):
    data = record(tmp_path, "bias_start_released.txt")
    times, swing = kick_figures(data)
    assert len(times) == 1
    assert np.interp(times[0], data["time"], data["v(vcc)"]) == pytest.approx(1.435, abs=0.002)
    assert swing < 0.02


# counting on made-up waves

def test_kick_near_its_threshold_counts_once():
    time = np.linspace(0, 10e-6, 11)
    vcc = np.full(time.size, 2.5)
    kick = np.array([0, 2.5, 2.5, 1.0, 1.5, 0.9, 1.6, 0.2, 0.2, 0.2, 0.2])
    times, swing = bias_start.releases(time, vcc, kick)
    assert times == pytest.approx([7e-6])
    assert swing == pytest.approx(0.0)


def test_kick_back_on_counts_again():
    time = np.linspace(0, 7e-6, 8)
    vcc = np.full(time.size, 2.0)
    kick = np.array([2.0, 0.1, 0.1, 1.9, 1.9, 1.9, 0.1, 0.1])
    times, swing = bias_start.releases(time, vcc, kick)
    assert times == pytest.approx([1e-6, 6e-6])
    assert swing == pytest.approx(1.8)


def test_no_release_below_live_supply():
    time = np.linspace(0, 4e-6, 5)
    vcc = np.array([0.1, 0.2, 0.25, 0.25, 0.25])
    kick = np.array([0.1, 0.2, 0.0, 0.2, 0.0])
    assert bias_start.releases(time, vcc, kick) == ([], None)


def test_settled_instant_and_moving_line():
    time = np.linspace(0, 12e-6, 121)
    wave = 1 - np.exp(-time / 1e-6)
    # within 1 % of the last value from about 4.6 time constants
    assert bias_start.settled(time, wave) == pytest.approx(4.6e-6, abs=0.15e-6)
    with pytest.raises(bias_start.sim.SimError):
        bias_start.settled(time, 1 - np.exp(-time / 2e-6))


def test_slow_ramp_steps():
    assert bias_start.steps(1e-9) == [1e-9]
    assert bias_start.steps(1e-3) == pytest.approx([200e-9, 50e-9])
