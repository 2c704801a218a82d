import pytest

from nyanza import slicer_bench


def test_figures_are_read_from_the_log():
    log = "offset_untrimmed_mv = -12.5\noffset_trimmed_mv = 1.25\ntrim_code = 40\n"
    assert slicer_bench.figures(log) == {"offset_untrimmed_mv": -12.5, "offset_trimmed_mv": 1.25, "trim_code": 40}


def test_a_missing_figure_fails():
    with pytest.raises(slicer_bench.BenchError, match="offset_trimmed_mv"):
        slicer_bench.figures("offset_untrimmed_mv = -12.5\ntrim_code = 40\n")
