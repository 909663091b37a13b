#!/usr/bin/env python3
# ==============================================================================
# runner.py    Build both die tops in Icarus and run cocotb modules
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOPLEVEL = "orpwaft_pair"

# Freed memory stays in the simulator's heap, because the model frees arrays of
# about a megabyte every word clock and handing them back to the kernel costs
# page faults. The model runs on one BLAS thread, because idle ones spin.
SIMULATOR = {"MALLOC_MMAP_THRESHOLD_": str(32 << 20),
             "MALLOC_TRIM_THRESHOLD_": str(1 << 30),
             "OPENBLAS_NUM_THREADS":   "1"}


def sources():
    rtl = ROOT / "rtl"
    package = rtl / "orpwaft_pkg.sv"
    modules = sorted(path for path in rtl.glob("*.sv") if path != package)
    return [package, *modules, HERE / f"{TOPLEVEL}.sv"]


def run(module, build_dir, results, cases=None, environment=None):
    """Builds the pair and runs one cocotb module; returns the results file."""
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_args=["-g2012"], build_dir=build_dir,
                  timescale=("1ps", "1fs"), always=True)
    path = os.pathsep.join([str(HERE), str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])
    return runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build_dir, test_dir=HERE,
                       results_xml=str(Path(results).resolve()), testcase=cases,
                       extra_env={"PYTHONPATH": path, **SIMULATOR, **(environment or {})})


def main():
    parser = argparse.ArgumentParser(description="run a cocotb module on both die tops")
    parser.add_argument("module", help="logic_cases or reset_check")
    parser.add_argument("--build", type=Path, required=True, help="build folder")
    parser.add_argument("--results", type=Path, required=True, help="JUnit results file")
    parser.add_argument("--case", action="append", help="one case; every case when not given")
    arguments = parser.parse_args()
    run(arguments.module, arguments.build.resolve(), arguments.results, arguments.case)
    return 0


if __name__ == "__main__":
    sys.exit(main())
