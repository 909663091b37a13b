# ==============================================================================
# training.py    Logic against the link model fitted at this corner
# ==============================================================================

import sys
from pathlib import Path

from characterise import characterise
from simulation import ROOT, BenchError

sys.path.insert(0, str(ROOT))
from model import LANES, Link  # noqa: E402

COCOTB = ROOT / "tests/cocotb"
PARAMETER_VARIABLE = "ORPWAFT_MODEL_PARAMETERS"


def model_figures(parameters, codes):
    """Window, margin and error-rate estimate of the model at the fitted codes, worst lane."""
    link = Link(parameters, seed=1)
    windows = [link.window_s(lane, *codes) for lane in range(LANES)]
    ber, assumptions = link.ber_log10(*codes)
    figures = {"model_early_ps": 1e12 * min(early for early, _ in windows),
               "model_late_ps": 1e12 * min(late for _, late in windows),
               "model_margin_ui": min(link.margin_ui(lane, *codes) for lane in range(LANES)),
               "ber_log10": ber}
    return figures | assumptions


def logic_cases(parameter_file):
    """The logic's cocotb cases on the model; returns word_clocks (worst case) and failures."""
    modules = sorted(COCOTB.glob("test_*.py")) if COCOTB.is_dir() else []
    if not modules:
        raise BenchError(f"the logic's cocotb cases are not built ({COCOTB} holds no test module), "
                         "so training was not run")
    raise BenchError("the logic's cocotb cases exist but this bench does not run them yet")


def training(corner):
    parameters, figures = characterise(corner)
    codes = (int(figures["fit_code_tx"]), int(figures["fit_code_rx"]))
    figures |= model_figures(parameters, codes)
    try:
        figures |= logic_cases(corner.folder / "parameters.json")
    except BenchError:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise
    return figures
