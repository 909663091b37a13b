# ==============================================================================
# training.py    Logic against the link model fitted at this corner
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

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


def case_figures(output, junit):
    """word_clocks of each case from its printed line, and the failed cases from pytest's report."""
    clocks = [int(value) for value in re.findall(r"(?m)\bword_clocks\s*=\s*(\d+)", output)]
    if not junit.is_file():
        raise BenchError("the logic's cases wrote no report")
    try:
        suites = list(ElementTree.parse(junit).getroot().iter("testsuite"))
    except ElementTree.ParseError as error:
        raise BenchError(f"the logic's report is garbled: {error}") from None
    cases = failures = 0
    for suite in suites:
        cases += int(suite.get("tests", 0))
        failures += int(suite.get("failures", 0)) + int(suite.get("errors", 0))
    if not cases:
        raise BenchError("the logic's report holds no case")
    if not clocks:
        raise BenchError("no case printed word_clocks")
    return {"word_clocks": max(clocks), "failures": failures, "cases": cases}


def logic_cases(parameter_file):
    """The logic's cocotb cases on the model; returns word_clocks (worst case) and failures."""
    modules = sorted(COCOTB.glob("test_*.py")) if COCOTB.is_dir() else []
    if not modules:
        raise BenchError(f"the logic's cocotb cases are not built ({COCOTB} holds no test module), "
                         "so training was not run")
    junit = Path(parameter_file).parent / "cases.xml"
    environment = dict(os.environ) | {PARAMETER_VARIABLE: str(parameter_file)}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-s", "-p", "no:cacheprovider",
                           f"--junitxml={junit}", str(COCOTB)], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(parameter_file).parent / "cases.log").write_text(done.stdout)
    if done.returncode not in (0, 1):
        raise BenchError(f"the logic's cases did not run (pytest exit {done.returncode}); see cases.log")
    return case_figures(done.stdout, junit)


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
