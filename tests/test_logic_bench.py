import json

import pytest

from nyanza import logic_bench

JUNIT = """<testsuites><testsuite name="all">
<testcase name="reset" classname="bench_cases"/>
<testcase name="trim" classname="bench_cases"><failure message="residual 3 mV"/></testcase>
<testcase name="dead_line" classname="bench_cases"><error message="crash"/></testcase>
<testcase name="registers" classname="bench_cases"/>
</testsuite></testsuites>"""


def test_results_count_cases_and_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    tests, failures, failed = logic_bench.parse_results(path, ["reset", "trim", "dead_line", "registers"])
    assert (tests, failures, failed) == (4, 2, ["dead_line", "trim"])


def test_results_missing_a_case_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    with pytest.raises(logic_bench.BenchError, match="lock_plus_300ppm"):
        logic_bench.parse_results(path, ["reset", "lock_plus_300ppm"])


def test_garbled_or_missing_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT[:80])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(path, ["reset"])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(tmp_path / "absent.xml", ["reset"])


def test_unknown_outputs_are_counted(tmp_path):
    path = tmp_path / "unknown.json"
    path.write_text(json.dumps(["pi_code", "word"]))
    assert logic_bench.read_unknown(path) == 2
    path.write_text(json.dumps([]))
    assert logic_bench.read_unknown(path) == 0


def test_garbled_or_missing_unknown_count_fails(tmp_path):
    path = tmp_path / "unknown.json"
    path.write_text(json.dumps({"count": 0}))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_unknown(path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_unknown(tmp_path / "absent.json")


def test_output_goes_under_signoff_dir_when_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.output_dir() == tmp_path / "logic"
