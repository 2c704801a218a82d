import pytest

from nyanza import power_up, sim, slicer_model
from nyanza.corner import RunError


# ngspice's print to a file

def test_print_is_read_by_name_in_lower_case(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("VB_ODD = 9.6895473695e-01\n\nxbias.xodd.gate = 1.8428718800e+00\n")
    assert power_up.read_print(path) == {"vb_odd": pytest.approx(0.96895473695),
                                         "xbias.xodd.gate": pytest.approx(1.84287188)}


@pytest.mark.parametrize("text", ["vb_odd = nan-ish\n", "vb_odd = nan\n", "vb_odd 0.97\n", " = 0.97\n", "vb_odd =\n", "", "\n\n"])
def test_an_unreadable_or_empty_print_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        power_up.read_print(path)


# holds at the deck's own loaded operating point

def test_every_line_and_each_drivers_gate_is_held():
    nets = slicer_model.bias_nets()
    for line in sim.BIAS_LINES:
        assert line in nets
        assert f"xbias.x{line[len('vb_'):]}.gate" in nets
    assert "xbias.vb_ref" in nets and "xbias.core_base" in nets
    assert not {"0", "vcc", "vdd"} & set(nets)


def test_start_holds_each_net_for_the_operating_point_only():
    text = slicer_model.start_text({"vb_odd": 0.968950696, "xbias.xodd.gate": 1.84287188})
    assert ".ic v(vb_odd)=0.968950696" in text and ".ic v(xbias.xodd.gate)=1.84287188" in text
    assert ".nodeset" not in text


def test_load_deck_puts_each_line_on_a_source_and_runs_an_operating_point_only():
    text = slicer_model.load_deck({line: 0.9 + index / 100 for index, line in enumerate(sim.BIAS_LINES)})
    lines = text.splitlines()
    assert sim.BIAS_INSTANCE not in lines and f".include {slicer_model.START}" not in lines
    for index, line in enumerate(sim.BIAS_LINES):
        assert f"Vline_{line} {line} 0 {0.9 + index / 100:.9g}" in lines
        assert f"let load_{line} = -i(vline_{line})" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "op" in control and not any(line.strip().startswith(("tran", "meas")) for line in control)
    assert any(line.startswith("Xdut ") for line in lines) and any(line.startswith("Xload_error ") for line in lines)


def test_load_deck_refuses_a_deck_without_its_bias_block(tmp_path, monkeypatch):
    deck = tmp_path / "slicer_model.sp"
    deck.write_text(slicer_model.DECK.read_text().replace(sim.BIAS_INSTANCE, "* no bias block"))
    monkeypatch.setattr(slicer_model, "DECK", deck)
    with pytest.raises(RunError, match="not one"):
        slicer_model.load_deck({line: 0.9 for line in sim.BIAS_LINES})


# where the deck starts held

LOG = "\n".join(f"{name} = 1.5" for name in slicer_model.FIGURES + slicer_model.BANDS) + "\n"


class _Corner:
    def __init__(self, name, failure=None):
        self.name, self.failure, self.starts = name, failure, []

    def deck(self, bench, name, files):
        self.starts.append(files[slicer_model.START])
        if self.failure and len(self.starts) == 1:
            raise sim.SimError(self.failure)
        return "folder", LOG


@pytest.fixture
def holds(monkeypatch):
    monkeypatch.setattr(slicer_model, "held_start", lambda corner: "* held\n")


def test_a_held_corner_starts_held_and_runs_once(holds):
    cold = _Corner("ss_cold")
    result = slicer_model.measure(cold)
    assert cold.starts == ["* held\n"] and result["bias_held"] and result["trim_lsb_mv"] == 1.5


def test_a_free_start_whose_operating_point_fails_runs_again_held(holds):
    slow = _Corner("ss", "ngspice failed (1): operating point could not be simulated")
    assert slicer_model.measure(slow)["bias_held"]
    assert slow.starts == [slicer_model.FREE, "* held\n"]
    typical = _Corner("tt")
    assert not slicer_model.measure(typical)["bias_held"] and typical.starts == [slicer_model.FREE]


@pytest.mark.parametrize("name, failure", [("tt", "ngspice failed (1): timestep too small"),
                                           ("ss_cold", "ngspice failed (1): operating point could not be simulated")])
def test_any_other_failure_ends_the_run(holds, name, failure):
    with pytest.raises(sim.SimError):
        slicer_model.measure(_Corner(name, failure))


# the deck's DUT and its searches

PERIOD = 195.3125


def deck_lines():
    text = slicer_model.DECK.read_text().replace("\n+", " ")
    return text.splitlines()


def instance(name):
    return next(line.split() for line in deck_lines() if line.split()[:1] == [name])


def windows(name):
    """(edge, area) of each pulse of a window source, read from its PWL."""
    words = " ".join(instance(name)[3:]).replace("PWL(", "").replace(")", "").split()
    points = list(zip(words[0::2], words[1::2]))
    edges = []
    for (time, level) in points[2::4]:
        edge = int(time.split("+")[1].split("*")[0])
        edges.append((edge, float(level)))
    return edges


def test_the_dut_is_the_pair_on_its_own_line_with_a_latch_on_each_output():
    dut = instance("Xdut")
    assert dut[-2:] == ["vb_pair", "slicer_pair"] and dut[-9:-5] == ["dp", "dn", "ep", "en"]
    assert instance("Xload_data")[1:3] == ["dp", "dn"] and instance("Xload_error")[1:3] == ["ep", "en"]
    assert instance("Xload_data")[-2:] == instance("Xload_error")[-2:] == ["vb_dmx", "latch_load"]


def test_the_searches_take_turns_with_halving_steps():
    down, up = windows("Vwindow_down"), windows("Vwindow_up")
    assert [edge for edge, _ in down] == [2, 6, 10, 14] and [edge for edge, _ in up] == [4, 8, 12, 16]
    assert [area for _, area in down] == [area for _, area in up] == [0.5, 0.25, 0.125, 0.0625]


def test_each_searching_edge_follows_a_forced_decision_of_its_own_sign():
    high, low = instance("Vforce_high"), instance("Vforce_low")
    assert high[3:5] == ["PULSE(0", "1"] and high[5] == "160p" and high[-1] == "{4*period})"
    assert low[5] == "{160p+2*period}" and low[-1] == "{4*period})"


def test_each_transient_ends_after_its_last_window():
    stops = sorted(float(line.split()[2].rstrip("p")) for line in deck_lines() if line.strip().startswith("tran 4p"))
    assert stops[0] >= 100 + 12 * PERIOD + 90 and stops[1] >= 100 + 16 * PERIOD + 90
    assert stops[0] < 100 + 13 * PERIOD and stops[1] < 100 + 17 * PERIOD
