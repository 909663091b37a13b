#!/usr/bin/env python3
# ==============================================================================
# link.py    Command benches of the orpwaft lane
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import clock  # noqa: E402
import lane  # noqa: E402
import logic  # noqa: E402
import margin  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402
import supply  # noqa: E402
import training  # noqa: E402
import trim  # noqa: E402
from model import ParameterError  # noqa: E402
from simulation import BenchError, corner_from_environment, corner_from_folder  # noqa: E402

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

BENCHES = {"lane": lane.lane, "trim": trim.trim, "sweep": trim.sweep, "supply": supply.supply,
           "training": training.training, "logic": logic.main, "clock": clock.clock, "pulse": blocks.pulse,
           "dac": blocks.dac, "serialiser": blocks.serialiser, "deserialiser": blocks.deserialiser,
           "margin": margin.margin}

# The logic runs on the model alone and takes no corner from signoff
NO_CORNER = {"logic"}


def main():
    parser = argparse.ArgumentParser(description="command benches of the orpwaft lane")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--again", type=Path, help="rerun by hand in the folder of an earlier signoff run")
    parser.add_argument("--behavioural", default="", help="by hand only: transmit, receive or both, comma separated")
    arguments = parser.parse_args()
    behavioural = {part for part in arguments.behavioural.split(",") if part}
    if arguments.bench in NO_CORNER:
        return BENCHES[arguments.bench]()
    started = time.process_time()
    corner = None
    try:
        if behavioural - {"transmit", "receive"}:
            raise BenchError(f"no behavioural view of {behavioural - {'transmit', 'receive'}}")
        if arguments.again:
            corner = corner_from_folder(arguments.again)
        elif behavioural:
            raise BenchError("behavioural views are for runs by hand (--again), never for a signoff bench")
        else:
            corner = corner_from_environment()
        figures = BENCHES[arguments.bench](corner, behavioural) if behavioural else BENCHES[arguments.bench](corner)
    except (BenchError, netlists.NetlistError, measure.MeasureError, ParameterError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        spent = corner.cpu_s if corner else 0.0
        print(f"cpu_s = {spent + time.process_time() - started:.6g}")
        return 1
    figures["cpu_s"] = corner.cpu_s + time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
