# ==============================================================================
# logic.py    Logic bench: cocotb cases around the model, reset test
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

from signals import SignalError, case_outcomes
from simulation import BenchError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests/cocotb/runner.py"
CASES = ["ring_trim", "clean", "dead_lane", "two_dead_lanes", "ring_out_of_reach", "no_lane_passes", "weak_lane",
         "drift_retrim", "realign", "transmit_die_silent", "phase_edge", "dropped_strobe", "extra_strobe",
         "stuck_lane", "stuck_spare", "retrim_at_end", "weak_lane_high_code", "receive_reset_in_retrim",
         "restart_after_unrepairable"]
TRAINED = ["clean", "dead_lane", "weak_lane", "drift_retrim", "realign", "phase_edge", "dropped_strobe", "extra_strobe",
           "stuck_lane", "stuck_spare", "retrim_at_end", "weak_lane_high_code", "receive_reset_in_retrim",
           "restart_after_unrepairable"]
MINUTES = 20
# highest value of each code a case records
CODE_TOPS = {"tx_code": 63, "rx_code": 63, "rx_ring_code": 63, "phase_code": 15}


def folder():
    place = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    place.mkdir(parents=True, exist_ok=True)
    return place


def run_module(place, module, environment, case=None):
    """One cocotb module in Icarus, or one case of it, its output kept in its own log; returns its results
    file's text."""
    results = place / f"{module}.xml"
    log = place / f"{module}.log"
    results.unlink(missing_ok=True)
    command = [sys.executable, str(RUNNER), module, "--build", str(place / f"{module}_build"), "--results", str(results)]
    if case:
        command += ["--case", case]
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=MINUTES * 60,
                                  env={**os.environ, **environment})
        except subprocess.TimeoutExpired:
            raise BenchError(f"{module} ran past {MINUTES} minutes; see {log}") from None
    if not results.is_file():
        raise BenchError(f"{module} left no results (exit {done.returncode}); see {log}")
    return results.read_text()


def read_lines(path):
    if not path.is_file():
        raise BenchError(f"no figures at {path}")
    try:
        return [json.loads(line) for line in path.read_text().split("\n") if line.strip()]
    except json.JSONDecodeError as error:
        raise BenchError(f"figures at {path} do not parse: {error}") from None


def cases(place, environment=None):
    """Every case of tests/cocotb/logic_cases.py, {case: its figures and whether it passed}.

    environment may name the model's parameter file (ORPWAFT_MODEL_PARAMETERS); the typical
    figures serve when it does not."""
    figures = place / "cases.jsonl"
    figures.unlink(missing_ok=True)
    outcomes = case_outcomes(run_module(place, "logic_cases", {**(environment or {}),
                                                               "ORPWAFT_CASE_FIGURES": str(figures)}))
    names = {name.split(".")[-1]: passed for name, passed in outcomes.items()}
    if missing := [case for case in CASES if case not in names]:
        raise BenchError(f"cases {missing} did not run; see {place / 'logic_cases.log'}")
    recorded = {entry["case"]: entry for entry in read_lines(figures)}
    found = {}
    for case in CASES:
        entry = recorded.get(case, {})
        found[case] = {**entry, "passed": names[case] and entry.get("passed") is True}
        print(f"case {case}: {'pass' if found[case]['passed'] else 'FAIL'}, word clocks {entry.get('word_clocks')}, "
              f"CPU {entry.get('cpu_s', float('nan')):.1f} s", file=sys.stderr)
    return found


def case_codes(place, environment, case, names):
    """The codes that one case recorded, from that case alone, with whether it passed."""
    figures = place / "cases.jsonl"
    figures.unlink(missing_ok=True)
    outcomes = case_outcomes(run_module(place, "logic_cases", {**environment, "ORPWAFT_CASE_FIGURES": str(figures)},
                                        case=case))
    passed = [value for name, value in outcomes.items() if name.split(".")[-1] == case]
    entries = [entry for entry in read_lines(figures) if entry.get("case") == case]
    if len(passed) != 1 or len(entries) != 1:
        raise BenchError(f"the {case} case did not run once; see {place / 'logic_cases.log'}")
    entry = entries[0]
    codes = {name: entry.get(name) for name in names}
    if not all(isinstance(code, int) and not isinstance(code, bool) and 0 <= code <= CODE_TOPS[name]
               for name, code in codes.items()):
        raise BenchError(f"the {case} case recorded no codes: {entry}")
    return {**codes, "passed": passed[0] and entry.get("passed") is True}


def ring_codes(place, environment):
    """The transmit code and receive ring code that the ring trims choose, from the ring_trim case alone."""
    return case_codes(place, environment, "ring_trim", ("tx_code", "rx_ring_code"))


def trained_codes(place, environment):
    """The transmit code, the receive operating code (the sweep's window centre) and the sampling phase
    code of a clean training."""
    return case_codes(place, environment, "clean", ("tx_code", "rx_code", "phase_code"))


def logic():
    """Failed cases of the logic around the model and unknown output bits after reset."""
    place = folder()
    started = os.times()

    reset_figures = place / "reset.json"
    reset_figures.unlink(missing_ok=True)
    run_module(place, "reset_check", {"ORPWAFT_RESET_FIGURES": str(reset_figures)})
    reset = read_lines(reset_figures)
    if len(reset) != 1 or not isinstance(reset[0].get("unknown_outputs"), int) or not reset[0].get("output_bits"):
        raise BenchError(f"the reset test wrote {reset}")

    found = cases(place)
    figures = {f"word_clocks_{case}": entry["word_clocks"] for case, entry in found.items()
               if isinstance(entry.get("word_clocks"), int)}
    figures |= {f"cpu_s_{case}": entry["cpu_s"] for case, entry in found.items()
                if isinstance(entry.get("cpu_s"), float)}
    failures = sum(1 for entry in found.values() if not entry["passed"])
    trained = [figures[f"word_clocks_{case}"] for case in TRAINED if f"word_clocks_{case}" in figures]
    clean = found["clean"].get("phases", {})
    for phase in ("bias", "trim", "sweep", "classify", "sample", "align"):
        if phase in clean:
            figures[f"clean_{phase}_clocks"] = clean[phase]
    if found["clean"]["passed"] and isinstance(found["clean"].get("phase_code"), int):
        figures["phase_code"] = found["clean"]["phase_code"]

    ended = os.times()
    cpu = sum(ended[:4]) - sum(started[:4])
    most = {"word_clocks": max(trained)} if trained else {}
    return {"failures": failures, "unknown_outputs": reset[0]["unknown_outputs"], **most, **figures, "cpu_s": cpu}


def main():
    try:
        figures = logic()
    except (BenchError, SignalError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
