import numpy as np
import pytest

from nyanza import prbs, slicer_bench

LOG = """offset_untrimmed_mv = -12.5
offset_trimmed_mv = 1.25
offset_cal_mv = -0.5
offset_data_mv = 1.25
cal_difference_mv = -1.75
leak_mv = 7.4
rest_ripple_mv = 0.06
trim_code = 40
"""


def test_figures_are_read_from_the_log():
    found = slicer_bench.figures(LOG)
    assert found["offset_trimmed_mv"] == 1.25
    assert found["cal_difference_mv"] == -1.75
    assert found["trim_code"] == 40
    assert set(found) == set(slicer_bench.FIGURES)


def test_a_missing_figure_fails():
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("cal_difference_mv"))
    with pytest.raises(slicer_bench.BenchError, match="cal_difference_mv"):
        slicer_bench.figures(log)


def test_transmitter_sends_the_chosen_prbs7_stretch():
    text = slicer_bench.transmitter()
    assert text.startswith("Vpattern pattern 0 pwl(")
    numbers = [float(word) for word in text.replace("Vpattern pattern 0 pwl(", "").replace(")", "")
               .replace("+", " ").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    mean = prbs.nrz_mean(prbs.prbs7(prbs.PRBS7_PERIOD), slicer_bench.TX_AMPLITUDE)
    assert values[0] == pytest.approx(mean)
    bits = prbs.prbs7(slicer_bench.TX_OFFSET + slicer_bench.TX_BITS)[slicer_bench.TX_OFFSET:]
    middles = slicer_bench.TX_START + (np.arange(len(bits)) + 0.5) * slicer_bench.UI
    sent = np.interp(middles, times, values)
    assert np.allclose(sent, slicer_bench.TX_AMPLITUDE * (bits - 0.5))
