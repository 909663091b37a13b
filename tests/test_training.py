# ==============================================================================
# test_training.py    Figures of the training bench from the logic's cases
# ==============================================================================

import pytest

import training
from simulation import BenchError


def outcome(clocks, passed=True, **codes):
    return {"word_clocks": clocks, "passed": passed, **codes}


def test_the_worst_trained_case_and_the_failures():
    found = {"clean": outcome(3500, tx_code=35, rx_code=36, phase_code=6), "dead_lane": outcome(3620),
             "two_dead_lanes": outcome(5000, passed=False), "weak_lane": outcome(3400)}
    figures = training.case_figures(found)
    assert figures["word_clocks"] == 3620
    assert figures["failures"] == 1
    assert (figures["trained_tx_code"], figures["trained_rx_code"], figures["trained_phase_code"]) == (35, 36, 6)
    swapped = {"clean": outcome(3620, tx_code=35, rx_code=36, phase_code=6), "dead_lane": outcome(3500)}
    assert training.case_figures(swapped)["word_clocks"] == 3620


def test_a_failed_clean_case_gives_no_trained_codes():
    figures = training.case_figures({"clean": outcome(4100, passed=False, tx_code=35, rx_code=36, phase_code=8)})
    assert figures["failures"] == 1
    assert "trained_tx_code" not in figures


def test_a_clean_case_without_its_phase_gives_no_trained_codes():
    figures = training.case_figures({"clean": outcome(3800, tx_code=35, rx_code=36)})
    assert "trained_tx_code" not in figures and "trained_phase_code" not in figures


def test_no_word_clocks_is_a_failure():
    with pytest.raises(BenchError):
        training.case_figures({"clean": outcome(None), "two_dead_lanes": outcome(900)})
    with pytest.raises(BenchError):
        training.case_figures({})


def test_the_model_figures_take_the_trained_phase():
    from model import Parameters

    early, late = (training.model_figures(Parameters.typical(), (35, 35), phase) for phase in (4, 12))
    assert early["model_early_ps"] - late["model_early_ps"] == pytest.approx(20.0, abs=0.5)
    assert late["model_late_ps"] - early["model_late_ps"] == pytest.approx(20.0, abs=0.5)


def test_the_training_trace_reads_its_phase_column(tmp_path):
    import plot_training

    path = tmp_path / "clean.csv"
    path.write_text("word_clock,phase,tx_code,rx_code,phase_code\n0,trim,32,32,8\n3500,sample,35,34,3\n")
    assert plot_training.read_trace(path) == [(0, 32, 32, 8), (3500, 35, 34, 3)]
    path.write_text("word_clock,phase,tx_code,rx_code\n0,trim,32,32\n")
    assert plot_training.read_trace(path) == [(0, 32, 32, 8)]


@pytest.mark.parametrize("text", ["", "word_clock,tx_code\n0,32\n", "word_clock,phase,tx_code,rx_code,phase_code\n0,trim,32,x,8\n"])
def test_a_garbled_training_trace_is_refused(tmp_path, text):
    import plot_training

    path = tmp_path / "clean.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_training.read_trace(path)


@pytest.mark.parametrize("ring_code, first", [(34, 26), (4, 0), (58, 47)])
def test_the_training_picture_sweeps_the_logic_codes(ring_code, first):
    import plot_training

    assert plot_training.sweep_codes(ring_code) == list(range(first, first + 17))
