from pathlib import Path

import pytest

from datpipe import logic
from datpipe.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# RESULT LINES
def test_case_counts():
    results = logic.case_results(text("logic_result_ok.txt"), ("sweep",))
    assert results == {"sweep": {"runs": 38, "reads": 145, "rejects": 7, "failures": 3}}


def test_two_cases_summed():
    results = logic.case_results(text("logic_result_two.txt"), ("age", "random"))
    assert logic.summed(results, "failures") == 7
    assert logic.summed(results, "reads") == 1848


@pytest.mark.parametrize("name, cases", [
    ("logic_result_missing.txt", ("random",)),
    ("logic_result_garbled.txt", ("sweep",)),
    ("logic_result_no_reads.txt", ("early",)),
    ("logic_result_ok.txt", ("age",)),
    ("logic_result_two.txt", ("age",)),
])
def test_bad_result_fails(name, cases):
    with pytest.raises(MeasureError):
        logic.case_results(text(name), cases)


def test_reset_count():
    assert logic.reset_result(text("logic_reset_ok.txt")) == 4


@pytest.mark.parametrize("name", ["logic_reset_garbled.txt", "logic_result_missing.txt", "logic_result_ok.txt"])
def test_bad_reset_result_fails(name):
    with pytest.raises(MeasureError):
        logic.reset_result(text(name))


def test_trigger_counts():
    counts = logic.trigger_counts(text("logic_result_two.txt"))
    assert counts["seed"] == 20240613
    assert (counts["accepts"], counts["early"], counts["full"], counts["rewritten"]) == (1843, 37, 964, 58)
    with pytest.raises(MeasureError):
        logic.trigger_counts(text("logic_result_ok.txt"))


def test_exit_code_without_failures_is_a_crash():
    assert logic.judged(1, 3, "bench.log") == 3
    assert logic.judged(0, 0, "bench.log") == 0
    with pytest.raises(MeasureError):
        logic.judged(1, 0, "bench.log")


# BENCHES
def test_unknown_case_fails(tmp_path):
    runner = logic.compile_icarus(tmp_path, "controller_model_tb",
                                  [logic.MODEL_BENCH, logic.MODEL, *logic.controller_sources()])
    returncode, log = logic.run_bench(tmp_path, runner, "none.log", "+case=none")
    assert returncode != 0
    assert "RESULT case=none runs=0 reads=0 rejects=0 failures=1" in log

