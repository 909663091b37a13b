# ==============================================================================
# training.py    Logic against the link model fitted at this corner
# ==============================================================================

import sys

from characterise import characterise
from logic import TRAINED, cases
from signals import SignalError
from simulation import ROOT, BenchError, child_cpu

sys.path.insert(0, str(ROOT))
from model import LANES, PHASE_MID, Link  # noqa: E402

PARAMETER_VARIABLE = "ORPWAFT_MODEL_PARAMETERS"


def model_figures(parameters, codes, phase=PHASE_MID):
    """Window, margin and error-rate estimate of the model at the codes and sampling phase, worst lane."""
    link = Link(parameters, seed=1)
    link.set_phase(phase)
    windows = link.windows_s(range(LANES), *codes)
    ber, assumptions = link.ber_log10(*codes)
    figures = {"model_early_ps": 1e12 * min(early for early, _ in windows),
               "model_late_ps": 1e12 * min(late for _, late in windows),
               "model_margin_ui": min(link.margins_ui(range(LANES), *codes)),
               "ber_log10": ber}
    return figures | assumptions


def case_figures(found):
    """word_clocks of the worst trained case, the failed cases, and the clean case's codes."""
    failures = sum(1 for entry in found.values() if not entry["passed"])
    clocks = [found[case]["word_clocks"] for case in TRAINED if isinstance(found.get(case, {}).get("word_clocks"), int)]
    if not clocks:
        raise BenchError("no trained case gave its word clocks")
    figures = {"word_clocks": max(clocks), "failures": failures, "cases": len(found)}
    clean = found.get("clean", {})
    names = ("tx_code", "rx_code", "phase_code")
    if clean.get("passed") and all(isinstance(clean.get(name), int) for name in names):
        figures |= {f"trained_{name}": clean[name] for name in names}
    return figures


def training(corner):
    """Characterise, fit, run every logic case on the model of this corner, then the error rate at
    the codes and phase that the clean case trained to (the fitted codes and middle phase where it did
    not train)."""
    parameters, figures = characterise(corner)
    try:
        with child_cpu(corner, figures, "cpu_cases_s"):
            found = cases(corner.folder, {PARAMETER_VARIABLE: str(corner.folder / "parameters.json")})
    except SignalError as error:
        raise BenchError(f"the logic's cases gave no readable results: {error}") from None
    figures |= case_figures(found)
    codes = (int(figures.get("trained_tx_code", figures["fit_code_tx"])),
             int(figures.get("trained_rx_code", figures["fit_code_rx"])))
    figures |= model_figures(parameters, codes, int(figures.get("trained_phase_code", PHASE_MID)))
    return figures
