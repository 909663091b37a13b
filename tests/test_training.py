# ==============================================================================
# test_training.py    The training bench refuses to pass without the logic
# ==============================================================================

import pytest

import training
from simulation import BenchError


def test_no_cocotb_cases_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "COCOTB", tmp_path / "cocotb")
    with pytest.raises(BenchError):
        training.logic_cases(tmp_path / "parameters.json")
    (tmp_path / "cocotb").mkdir()
    with pytest.raises(BenchError):
        training.logic_cases(tmp_path / "parameters.json")


REPORT = """<?xml version="1.0" encoding="utf-8"?><testsuites>
<testsuite name="pytest" errors="{errors}" failures="{failures}" skipped="0" tests="{tests}"></testsuite>
</testsuites>"""


def test_case_figures_take_the_worst_case_and_count_failures(tmp_path):
    junit = tmp_path / "cases.xml"
    junit.write_text(REPORT.format(errors=1, failures=2, tests=6))
    output = "clean: word_clocks = 3512\nrepair: word_clocks = 3620\ncalibration: word_clocks = 900\n"
    figures = training.case_figures(output, junit)
    assert figures == {"word_clocks": 3620, "failures": 3, "cases": 6}
    reordered = "repair: word_clocks = 3620\nclean: word_clocks = 3512\n"
    assert training.case_figures(reordered, junit)["word_clocks"] == 3620


def test_case_figures_refuse_a_missing_or_empty_report(tmp_path):
    junit = tmp_path / "cases.xml"
    with pytest.raises(BenchError):
        training.case_figures("word_clocks = 10", junit)
    junit.write_text(REPORT.format(errors=0, failures=0, tests=0))
    with pytest.raises(BenchError):
        training.case_figures("word_clocks = 10", junit)
    junit.write_text(REPORT.format(errors=0, failures=0, tests=3))
    with pytest.raises(BenchError):
        training.case_figures("no clocks printed", junit)
    junit.write_text("<testsuites><testsuite")
    with pytest.raises(BenchError):
        training.case_figures("word_clocks = 10", junit)
