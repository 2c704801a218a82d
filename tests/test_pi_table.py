import math
import pathlib

import numpy as np
import pytest

from nyanza import pi_table, sim

LSB = pi_table.LSB
CK = pi_table.CK_PERIOD
ORIGIN = 150e-12            # quadrant 0 then wraps past the CK period near code 30


def bowed(amplitude):
    """Phase of every code with a sine bow of the given amplitude (s) in each quadrant."""
    codes = np.arange(pi_table.CODES)
    return ORIGIN + codes * LSB + amplitude * np.sin(2 * np.pi * (codes % 32) / 32)


def quadrant_and_boundaries(table):
    """What the deck measures of a table, each phase modulo the CK period."""
    codes = set(range(32)) | set(range(96, 128)) | set(pi_table.BOUNDARY_CODES)
    return {code: float(table[code] % CK) for code in codes}


# assembly of a synthetic quadrant

@pytest.mark.parametrize("amplitude", [0.6e-12, -0.6e-12])
def test_a_bowed_quadrant_gives_its_bow_as_inl_and_its_steps(amplitude):
    result = pi_table.figures(pi_table.assemble(quadrant_and_boundaries(bowed(amplitude))))
    bend = abs(amplitude) / LSB * math.sin(math.pi / 16)
    assert result["inl_ps"] == pytest.approx(abs(amplitude) * 1e12, abs=1e-9)
    assert result["largest_step_lsb"] == pytest.approx(1 + bend, abs=1e-9)
    assert result["smallest_step_lsb"] == pytest.approx(1 - bend, abs=1e-9)


def test_the_table_starts_in_the_first_period_and_rises_through_one_turn():
    table = pi_table.assemble(quadrant_and_boundaries(bowed(0.6e-12)))
    assert table[0] == pytest.approx(ORIGIN)
    assert np.allclose(table, bowed(0.6e-12), atol=1e-18)


def test_quadrant_two_is_quadrant_zero_and_quadrant_one_is_quadrant_three_half_a_period_away():
    truth = bowed(0.6e-12)
    truth[96:] += 0.3e-12 * (-1) ** np.arange(32)
    quadrants = {code: phase for code, phase in quadrant_and_boundaries(truth).items() if code < 32 or code >= 96}
    table = pi_table.assemble(quadrants)
    for code in (33, 40, 62):
        assert table[code] == pytest.approx(table[code + 64] - CK / 2)
    for code in (64, 77, 95):
        assert table[code] == pytest.approx(table[code - 64] + CK / 2)
    assert np.allclose(table[96:], truth[96:], atol=1e-18)


def test_a_boundary_code_enters_as_measured_and_shows_as_steps():
    measured = quadrant_and_boundaries(bowed(0.0))
    measured[64] = (measured[64] + 0.5 * LSB) % CK
    result = pi_table.figures(pi_table.assemble(measured))
    assert result["largest_step_lsb"] == pytest.approx(1.5)
    assert result["smallest_step_lsb"] == pytest.approx(0.5)
    assert result["inl_ps"] == pytest.approx(0.5 * LSB * 1e12 * (1 - 1 / 128))


@pytest.mark.parametrize("code", [5, 127])
def test_the_largest_step_is_found_inside_the_table_and_across_the_turn(code):
    table = bowed(0.0)
    table[code] -= 0.75 * LSB
    result = pi_table.figures(table)
    assert result["largest_step_lsb"] == pytest.approx(1.75)
    assert result["smallest_step_lsb"] == pytest.approx(0.25)


def test_a_quadrant_with_a_missing_code_is_refused():
    measured = quadrant_and_boundaries(bowed(0.0))
    del measured[17]
    with pytest.raises(pi_table.PiTableError, match="17"):
        pi_table.assemble(measured)
    measured = quadrant_and_boundaries(bowed(0.0))
    del measured[110]
    with pytest.raises(pi_table.PiTableError, match="110"):
        pi_table.assemble(measured)


@pytest.mark.parametrize("table", [np.zeros(127), np.append(np.zeros(127), np.nan)])
def test_a_short_or_unfinished_table_is_refused(table):
    with pytest.raises(pi_table.PiTableError):
        pi_table.figures(table)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_largest_difference_keeps_its_sign_and_code(sign):
    whole = bowed(0.0)
    reduced = whole.copy()
    reduced[20] += sign * 0.3e-12
    reduced[90] -= sign * 0.1e-12
    reduced[3] += CK
    code, difference = pi_table.largest_difference(reduced, whole)
    assert code == 20 and difference == pytest.approx(sign * 0.3e-12)


# the run through a corner

class FakeCorner:
    """Writes the deck's table for a known phase against code, or a broken one."""

    def __init__(self, folder, phase, edit=None):
        self.folder, self.phase, self.edit, self.calls = pathlib.Path(folder), phase, edit, []

    def deck(self, bench, name, files=None, params=None):
        self.calls.append((bench, name, files, params))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in files.items():
            (folder / file_name).write_text(text)
        codes = [int(code) for code in files[pi_table.CODE_FILE].splitlines()[1][1:].split()]
        assert params["edges"] == len(codes)
        lines = ["# edge phase_ps swing_mv"]
        lines += [f"{edge} {self.phase[code] % CK * 1e12:.6f} 300.0" for edge, code in enumerate(codes)]
        if self.edit:
            lines = self.edit(lines)
        (folder / pi_table.READINGS_FILE).write_text("\n".join(lines) + "\n")
        return folder, ""


def test_a_run_returns_the_table_and_its_figures(tmp_path):
    truth = bowed(0.6e-12)
    result = pi_table.measure(FakeCorner(tmp_path, truth))
    assert np.allclose(result["pi_phase"], truth, atol=1e-18)
    assert result["inl_ps"] == pytest.approx(0.6, abs=1e-6)
    assert result["boundary_ps"] == pytest.approx(0.0, abs=1e-6)


def test_a_quadrant_off_its_mapped_place_shows_at_its_boundary_codes(tmp_path):
    truth = bowed(0.0)
    truth[64:96] += 0.4 * LSB
    result = pi_table.measure(FakeCorner(tmp_path, truth))
    assert result["boundary_ps"] == pytest.approx(0.4 * LSB * 1e12, abs=1e-6)
    assert result["largest_step_lsb"] == pytest.approx(1.4, abs=1e-6)
    assert result["smallest_step_lsb"] == pytest.approx(0.6, abs=1e-6)


def test_an_odd_quadrant_unlike_quadrant_zero_enters_the_table(tmp_path):
    truth = bowed(0.0)
    pattern = 0.3e-12 * (-1) ** np.arange(32)
    truth[32:64] += pattern
    truth[96:] += pattern
    result = pi_table.measure(FakeCorner(tmp_path, truth))
    assert np.allclose(result["pi_phase"], truth, atol=1e-18)
    assert result["largest_step_lsb"] == pytest.approx(1 + 0.6e-12 / LSB, abs=1e-6)


def test_a_held_code_is_read_at_its_last_edge(tmp_path):
    truth = bowed(0.0)

    def unsettled_first_reading(lines):
        edge = pi_table.sequence().index(24) + 1
        fields = lines[edge].split()
        return lines[:edge] + [f"{fields[0]} {float(fields[1]) - 6.0:.6f} {fields[2]}"] + lines[edge + 1:]

    result = pi_table.measure(FakeCorner(tmp_path, truth, unsettled_first_reading))
    assert np.allclose(result["pi_phase"], truth, atol=1e-18)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:1],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:5] + ["5 nan 300.0"] + lines[6:],
    lambda lines: lines[:5] + ["5 12.0 300.0 extra"] + lines[6:],
    lambda lines: lines[:5] + ["5 twelve 300.0"] + lines[6:],
    lambda lines: lines[:5] + ["5 250.0 300.0"] + lines[6:],
])
def test_a_garbled_or_short_deck_table_raises(tmp_path, edit):
    with pytest.raises(pi_table.PiTableError):
        pi_table.measure(FakeCorner(tmp_path, bowed(0.0), edit))


def test_a_deck_without_a_table_raises(tmp_path):
    class Silent(FakeCorner):
        def deck(self, bench, name, files=None, params=None):
            return self.folder, ""

    with pytest.raises(pi_table.PiTableError, match="no table"):
        pi_table.measure(Silent(tmp_path, bowed(0.0)))


def test_a_failed_run_is_not_caught(tmp_path):
    class Failing(FakeCorner):
        def deck(self, bench, name, files=None, params=None):
            raise sim.SimError("pi_quadrant.sp: ngspice failed (1): timestep too small")

    with pytest.raises(sim.SimError):
        pi_table.measure(Failing(tmp_path, bowed(0.0)))


# the sequence and the deck it drives

def test_the_sequence_steps_through_quadrants_three_and_zero_and_both_sides_of_every_boundary():
    codes = pi_table.sequence()[pi_table.WARM_UP:]
    run = codes[codes.index(96):codes.index(32) + 1]
    distinct = [code for index, code in enumerate(run) if index == 0 or code != run[index - 1]]
    assert distinct == list(range(96, 128)) + list(range(33))
    for low, high in ((31, 32), (63, 64), (95, 96), (127, 0)):
        assert codes[codes.index(high) - 1] == low


def test_code_lines_step_once_for_each_change_of_their_bit():
    text = pi_table.code_sources([63, 63, 64])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Bcode")}
    assert lines["Bcode6"].count("tanh") == 1 and "*(0+0.5*(1+tanh(" in lines["Bcode6"]
    assert "(time-({tfirst+1.4*tclk}))" in lines["Bcode6"]
    for bit in range(6):
        assert lines[f"Bcode{bit}"].count("tanh") == 1 and "*(1-0.5*(1+tanh(" in lines[f"Bcode{bit}"]


def test_the_deck_timing_is_the_module_timing():
    text = (sim.ROOT / "benches" / pi_table.BENCH).read_text()
    params = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param":
            params[words[1]] = words[2]
    assert params["tper"] == "195.3125p" and CK == pytest.approx(195.3125e-12)
    assert params["periods"] == str(pi_table.PERIODS)
    assert ".include pi_codes.inc" in text and "> pi_quadrant.txt" in text


def test_code_lines_follow_the_sequence_edge_by_edge():
    codes = pi_table.sequence()
    text = pi_table.code_sources(codes)
    tclk, tfirst = 4 * CK + CK / 128, pi_table.first_edge(codes)
    values = {}
    for line in text.splitlines():
        if line.startswith("Bcode"):
            name, expression = line.split()[0], line.partition("V=")[2]
            expression = expression.replace("{vdd}", "1").replace("{tfirst+", "(tfirst+").replace("*tclk}", "*tclk)")
            values[name] = expression
    for edge, code in enumerate(codes):
        time = tfirst + edge * tclk - 0.1 * tclk
        bits = [eval(values[f"Bcode{bit}"], {"tanh": math.tanh, "time": time, "tfirst": tfirst, "tclk": tclk})
                for bit in range(7)]
        assert sum(round(level) << bit for bit, level in enumerate(bits)) == code
        assert all(abs(level - round(level)) < 1e-6 for level in bits)


def test_row_handovers_and_hops_and_nothing_else_are_held():
    def held(edges):
        body = edges[pi_table.WARM_UP:]
        return [code for code, after in zip(body, body[1:]) if code == after]

    assert held(pi_table.sequence()) == [104, 112, 120, 8, 16, 24, 63]
    assert held(pi_table.schedule(list(range(128)))) == [code for code in range(128) if code % 32 in (8, 16, 24)]


def test_the_whole_table_through_the_deck_is_unwrapped_from_code_zero(tmp_path):
    truth = bowed(0.6e-12)
    table, _ = pi_table.whole(FakeCorner(tmp_path, truth))
    assert np.allclose(table, truth, atol=1e-18)
    again, _ = pi_table.whole(FakeCorner(tmp_path, bowed(0.0)), reuse=True)
    assert np.allclose(again, truth, atol=1e-18)


@pytest.mark.parametrize("edges", [pi_table.sequence(), pi_table.schedule(list(range(128)))])
def test_every_code_is_read_late_in_its_window_at_every_corner(edges):
    tfirst = pi_table.first_edge(edges)
    assert 50e-12 <= tfirst < 50e-12 + CK
    for phase_zero in (71e-12, 91e-12):
        for edge in range(pi_table.WARM_UP, len(edges)):
            crossing = phase_zero + edges[edge] * LSB
            delay = 665e-12 + (crossing - tfirst - edge * pi_table.T_CLK - 665e-12) % CK
            assert 765e-12 < delay < 850e-12
