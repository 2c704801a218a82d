import types

import numpy as np
import pytest

from nyanza import pair_bench, sim
from nyanza.pair_bench import PERIOD


def table(cycles=4, delay=PERIOD / 4 + 18e-12, step=1e-12):
    """Buffer a crossing 18 ps after each clock source edge, and every other column at zero."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    columns = {"time": time, "v(ckap,ckan)": np.sin(2 * np.pi * (time - delay) / PERIOD)}
    for name in pair_bench.COLUMNS[1:]:
        columns[name] = np.zeros_like(time)
    return columns


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def sample(level, data, error=None):
    return {"input": level, "data": data, "error": data if error is None else error}


def test_wrdata_columns_are_read_by_name(tmp_path):
    columns = table(cycles=1, step=5e-12)
    columns["v(fp,fn)"] = columns["time"] * 2
    write(tmp_path / "pair.txt", columns)
    read = pair_bench.read_table(tmp_path / "pair.txt")
    assert set(read) == set(columns)
    assert read["v(fp,fn)"] == pytest.approx(columns["time"] * 2)


def test_a_missing_column_fails(tmp_path):
    columns = table(cycles=1, step=5e-12)
    del columns["v(ep,en)"]
    write(tmp_path / "pair.txt", columns)
    with pytest.raises(pair_bench.BenchError, match="v\\(ep,en\\)"):
        pair_bench.read_table(tmp_path / "pair.txt")


def test_edges_are_indexed_by_the_source_edge():
    found = pair_bench.edges(table(cycles=4))
    assert sorted(found) == [0, 1, 2, 3, 4]
    for edge, crossing in found.items():
        assert crossing == pytest.approx((edge + 0.25) * PERIOD + 18e-12, abs=0.01e-12)


def test_samples_read_the_input_before_the_crossing_and_the_decision_in_the_hold():
    columns = table(cycles=3)
    time = columns["time"]
    columns["v(fp,fn)"] = time * 1e9
    columns["v(dp,dn)"] = np.where(time > 2.75 * PERIOD + 18e-12, 0.25, -0.25)
    columns["v(ep,en)"] = -columns["v(dp,dn)"]
    (first, second) = pair_bench.samples(columns, [1, 2])
    assert first["input"] == pytest.approx((1.25 * PERIOD + 18e-12 + pair_bench.APERTURE) * 1e9)
    assert first["data"] == pytest.approx(-0.25)
    assert second["data"] == pytest.approx(0.25)
    assert second["error"] == pytest.approx(-0.25)


def test_a_decision_after_the_run_fails():
    columns = table(cycles=3)
    kept = columns["time"] < 3.75 * PERIOD
    columns = {name: values[kept] for name, values in columns.items()}
    with pytest.raises(pair_bench.BenchError, match="edge 3"):
        pair_bench.samples(columns, [3])


def test_a_small_or_wrong_decision_is_not_right():
    assert pair_bench.right(sample(1e-3, 0.2), "data")
    assert not pair_bench.right(sample(1e-3, -0.2), "data")
    assert not pair_bench.right(sample(1e-3, 0.1), "data")
    assert pair_bench.right(sample(-1e-3, -0.2), "data")


def test_sensitivity_is_the_worse_sign_above_its_failures():
    staircase = [sample(4e-3, 0.25), sample(-3.6e-3, -0.25), sample(3.2e-3, 0.25),
                 sample(-2.8e-3, -0.25), sample(2.4e-3, -0.25), sample(-2.0e-3, -0.25),
                 sample(1.6e-3, -0.25), sample(-1.2e-3, 0.25)]
    # positive inputs fail from 2.4 mV down, negative ones only at 1.2 mV
    assert pair_bench.sensitivity(staircase) == pytest.approx(3.2e-3)


def test_sensitivity_takes_both_slicers():
    staircase = [sample(3e-3, 0.25), sample(-2.5e-3, -0.25), sample(2e-3, 0.25, error=0.05),
                 sample(-1.5e-3, -0.25), sample(1e-3, 0.25), sample(-0.5e-3, -0.25)]
    assert pair_bench.sensitivity(staircase, ("data",)) == pytest.approx(1e-3)
    assert pair_bench.sensitivity(staircase, ("error",)) == pytest.approx(3e-3)
    assert pair_bench.sensitivity(staircase) == pytest.approx(3e-3)


def test_sensitivity_without_a_failure_is_the_smallest_level_of_the_worse_sign():
    staircase = [sample(2e-3, 0.25), sample(-1.5e-3, -0.25), sample(1e-3, 0.25), sample(-0.8e-3, -0.25)]
    assert pair_bench.sensitivity(staircase) == pytest.approx(1e-3)


def test_sensitivity_above_the_staircase_is_none():
    staircase = [sample(2e-3, -0.25), sample(-1.5e-3, -0.25), sample(1e-3, -0.25)]
    assert pair_bench.sensitivity(staircase) is None


def test_trim_code_cancels_the_offset():
    assert pair_bench.trim_code(1.1e-3, 2e-3) == 31
    assert pair_bench.trim_code(0.9e-3, 2e-3) == 32
    assert pair_bench.trim_code(-5.1e-3, 2e-3) == 35
    assert pair_bench.trim_code(-1, 2e-3) == 63
    assert pair_bench.trim_code(1, 2e-3) == 0


def test_next_code_uses_the_measured_step():
    assert pair_bench.next_code({32: 0.5e-3}) is None
    assert pair_bench.next_code({32: 1.19e-3}) == 31
    # a 3.2 mV step from 31 to 32 leaves 32 the best code
    assert pair_bench.next_code({32: 1.19e-3, 31: -2.04e-3}) is None
    assert pair_bench.best_code({32: 1.19e-3, 31: -2.04e-3}) == 32
    # a small step asks for one more code
    assert pair_bench.next_code({32: 4.5e-3, 30: 1.5e-3}) == 29
    with pytest.raises(pair_bench.BenchError, match="does not raise"):
        pair_bench.next_code({32: 1e-3, 31: 2e-3})


def per_edge(time, values, lag):
    """A column holding values[k] from (k + lag) periods on."""
    index = np.clip(np.floor(time / PERIOD - lag).astype(int), 0, len(values) - 1)
    return np.asarray(values)[index]


def searched(levels, decide, direction, span=6e-3):
    """Inputs and decisions of one ideal search from level, with the given decision rule."""
    inputs, decisions = [], []
    for step in range(1, pair_bench.SEARCH_STEPS + 1):
        preset = levels + (-1 if direction == "rising" else 1) * pair_bench.PRESET
        inputs += [preset, levels]
        decisions += [0.25 if decide(preset) else -0.25, 0.25 if decide(levels) else -0.25]
        levels += (-1 if decisions[-1] > 0 else 1) * span * 2.0 ** -step
    return inputs, decisions


def search_table(rules, starts=None):
    """A run whose searches follow rules ({search: decision rule}); the other slicer decides -."""
    edges = pair_bench.SEARCH_END + 2
    columns = table(cycles=edges)
    inputs, data, error = [0.0], [-0.25], [-0.25]
    for search in pair_bench.SEARCHES:
        found_inputs, decisions = searched((starts or {}).get(search, 0.0), rules[search], search[1])
        inputs += found_inputs
        data += decisions if search[0] == "data" else [-0.25] * len(decisions)
        error += decisions if search[0] == "error" else [-0.25] * len(decisions)
    time = columns["time"]
    columns["v(fp,fn)"] = per_edge(time, inputs + [0.0], -0.5)
    columns["v(dp,dn)"] = per_edge(time, data + [0.0], 0.8)
    columns["v(ep,en)"] = per_edge(time, error + [0.0], 0.8)
    return columns


def band(low, high):
    """A slicer that decides + above high after a - decision and - below low after a +."""
    return {"rising": lambda level: level > high, "falling": lambda level: level > low}


def test_searches_follow_one_another_in_pairs_of_edges():
    assert pair_bench.search_edges(0)[:2] == [(1, 2), (3, 4)]
    last = pair_bench.search_edges(len(pair_bench.SEARCHES) - 1)[-1]
    assert last == (pair_bench.SEARCH_END - 1, pair_bench.SEARCH_END)
    assert pair_bench.FIRST == pair_bench.SEARCH_END + 1


def test_levels_move_between_edges():
    text = pair_bench.level_pwl({0: 0.0, 1: 0.0, 2: 1.0, 3: 1.0, 4: 0.0})
    points = [float(word) for word in text.split()]
    times, values = points[0::2], points[1::2]
    assert values == [0.0, 0.0, 1.0, 1.0, 0.0]
    assert times[1] == pytest.approx(1.25 * PERIOD + 75e-12)
    assert times[2] == pytest.approx(1.25 * PERIOD + 95e-12)
    assert times[3] == pytest.approx(3.25 * PERIOD + 75e-12)


def test_a_search_gate_closes_after_its_own_last_test():
    text = pair_bench.search_sources(dict.fromkeys(pair_bench.SEARCHES, 1e-3),
                                     dict.fromkeys(pair_bench.SEARCHES, 6e-3))
    gate = next(line for line in text.splitlines() if line.startswith("Vgate_data_rising"))
    points = [float(word) for word in gate.partition("PWL(")[2].rstrip(")").split()]
    closed = points[-2]
    assert closed == pytest.approx((pair_bench.SEARCH_END / len(pair_bench.SEARCHES) + 0.25) * PERIOD + 95e-12)
    assert "Binject fn fp I" in text
    assert "Binject" not in pair_bench.search_sources(None, None)


def test_thresholds_read_both_edges_of_a_band_and_its_centre():
    rules = {("data", "rising"): band(-1.47e-3, 0.43e-3)["rising"],
             ("data", "falling"): band(-1.47e-3, 0.43e-3)["falling"],
             ("error", "rising"): band(1.03e-3, 1.97e-3)["rising"],
             ("error", "falling"): band(1.03e-3, 1.97e-3)["falling"]}
    found = pair_bench.thresholds(search_table(rules))
    resolution = 6e-3 * 2.0 ** -pair_bench.SEARCH_STEPS
    assert found[("data", "rising")] == (pytest.approx(0.43e-3, abs=resolution), False)
    assert found[("data", "falling")] == (pytest.approx(-1.47e-3, abs=resolution), False)
    middle = pair_bench.centres({search: value for search, (value, _) in found.items()})
    assert middle["data"] == pytest.approx(-0.52e-3, abs=resolution)
    assert middle["error"] == pytest.approx(1.5e-3, abs=resolution)


def test_thresholds_flag_a_search_that_never_changes_its_decision():
    rules = dict.fromkeys(pair_bench.SEARCHES, lambda level: level > 0)
    rules[("error", "rising")] = lambda level: level > 9e-3
    rules[("error", "falling")] = lambda level: level > 8e-3
    found = pair_bench.thresholds(search_table(rules))
    assert not found[("data", "rising")][1]
    value, reached = found[("error", "rising")]
    assert reached
    assert value == pytest.approx(6e-3 * (1 - 2.0 ** -(pair_bench.SEARCH_STEPS - 1)))


def test_a_preset_decided_wrong_fails():
    rules = dict.fromkeys(pair_bench.SEARCHES, lambda level: level > 0)
    rules[("data", "falling")] = lambda level: level > 20e-3
    with pytest.raises(pair_bench.BenchError, match="preset of its falling search"):
        pair_bench.thresholds(search_table(rules))


def test_drivers_come_from_their_schematics_unless_the_netlist_has_them():
    cells = ".subckt slicer_pair a b\n.ends slicer_pair\n.SUBCKT bias vcc\n.ends bias\n"
    added = pair_bench.with_drivers(cells)
    assert added.lower().count(".subckt ctle ") == 1
    assert added.lower().count(".subckt clkbuf ") == 1
    assert added.lower().count(".subckt bias ") == 1


def test_params_replace_their_lines():
    text = "title\n.param trim_data=32\n.param span=6e-3\nR1 a b 1k\n"
    result = pair_bench.set_params(text, {"trim_data": 31, "span": 0.024})
    assert ".param trim_data=31\n" in result
    assert ".param span=0.024\n" in result
    with pytest.raises(pair_bench.RunError, match="ratio"):
        pair_bench.set_params(text, {"ratio": 1.1})


def test_report_prints_every_figure_and_the_top_for_a_failed_staircase(capsys):
    result = {"sensitivity_mv": None, "sensitivity_data_mv": 0.2e-3, "sensitivity_error_mv": None,
              "offset_data_mv": 0.05, "trim_data": 32, "residual_data_mv": 0.05,
              "offset_error_mv": -1.4, "trim_error": 33, "residual_error_mv": 0.4,
              "band_data_mv": 1.9, "band_error_mv": 2.1,
              "staircase_top_mv": 6.35, "staircase_bottom_mv": 0.12, "staircase_failures": 40,
              "runs": 2, "time_step_ps": 6.0, "bias_held": 0, "klu": 1}
    lines = pair_bench.report(result)
    assert "sensitivity_mv = 6.3500" in lines
    assert "sensitivity_data_mv = 0.2000" in lines
    assert "trim_error = 33" in lines
    assert all(" = " in line for line in lines)
    assert "every staircase level failed" in capsys.readouterr().err


def test_the_deck_has_every_parameter_the_bench_sets():
    params = {"trim_data": 33, "trim_error": 31, "first": pair_bench.FIRST, "steps": pair_bench.STEPS,
              "ratio": pair_bench.RATIO, "stop": pair_bench.SEARCH_STOP, "step": 6e-12}
    text = pair_bench.set_params(pair_bench.DECK.read_text(), params)
    assert ".param trim_error=31\n" in text
    assert ".include search.inc" in text


def test_a_run_that_fails_under_klu_is_made_again_with_sparse(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if pair_bench.KLU in text:
            raise pair_bench.sim.SimError("singular matrix")
        write(folder / "pair.txt", table(cycles=1, step=5e-12))

    monkeypatch.setattr(pair_bench.sim, "run", run)
    corner = types.SimpleNamespace(name="tt", header="* tt\n", cells="", folder=tmp_path)
    runner = pair_bench.Runner(corner)
    params = {"trim_data": 32, "trim_error": 32, "first": 41, "steps": 36, "ratio": 1.09, "stop": 1e-9}
    runner.run(params, "* none\n")
    runner.run(params, "* none\n")
    assert [pair_bench.KLU in deck for deck in decks] == [True, False, False]
    assert not runner.klu


def test_a_singular_matrix_in_the_gmin_stepping_is_recovered():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node xpair.xerror_master_n\n"
           "Note: Dynamic gmin stepping completed\nUsing KLU as Direct Linear Solver\n")
    assert sim.recovered(log)
    assert not sim.recovered(log + "Warning: singular matrix:  check node x\n")
    assert not sim.recovered(log.replace("Note: Dynamic gmin stepping completed\n", ""))
    assert not sim.recovered(log + "doAnalyses: TRAN:  Timestep too small\n")


def test_measure_moves_each_trim_to_the_code_that_cancels_its_centre(tmp_path, monkeypatch):
    offsets = {"data": 2.9e-3, "error": -0.4e-3}
    step = 1.8e-3
    calls = []

    def run_at(runner, codes, starts, staircase=True):
        runner.count += 1
        calls.append(("search", codes, staircase))
        found = {}
        for search in pair_bench.SEARCHES:
            code = codes[pair_bench.SLICERS.index(search[0])]
            centre = offsets[search[0]] + step * (code - 32)
            found[search] = centre + (1e-3 if search[1] == "rising" else -1e-3)
        return ([sample(2e-3, 0.25), sample(-2e-3, -0.25)] if staircase else None), found

    def run_staircase(runner, codes):
        runner.count += 1
        calls.append(("staircase", codes, True))
        return [sample(1.5e-3, 0.25), sample(-1.5e-3, -0.25)]

    monkeypatch.setattr(pair_bench, "run_at", run_at)
    monkeypatch.setattr(pair_bench, "run_staircase", run_staircase)
    corner = types.SimpleNamespace(name="tt", header="* tt\n", cells="", folder=tmp_path)
    result = pair_bench.measure(corner)
    assert (result["trim_data"], result["trim_error"]) == (30, 32)
    assert result["offset_data_mv"] == pytest.approx(2.9)
    assert result["residual_data_mv"] == pytest.approx(-0.7)
    assert result["band_data_mv"] == pytest.approx(2.0)
    assert calls[-1] == ("staircase", (30, 32), True)
    assert result["sensitivity_mv"] == pytest.approx(1.5e-3)
    assert result["runs"] == len(calls)
