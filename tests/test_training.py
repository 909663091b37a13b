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
