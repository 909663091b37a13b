# ==============================================================================
# phase.py    Pilot launch delay of each fine phase code
# ==============================================================================

import math
import sys
from pathlib import Path

from simulation import EDGE_S, SOURCE_OHM, BenchError, deck_head, half_supply, meas_values, pwl, run_spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import PHASE_MID, PHASES  # noqa: E402

PHASE_BITS = 4
RELEASE_S, SPAN_S, STEP_S = 50e-12, 250e-12, 1e-12


def phase_nets(code, supply):
    """The rail on each of the pins phase0 to phase3 for a code, phase0 first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PHASES:
        raise BenchError(f"phase code {code!r} lies outside 0 to {PHASES - 1}")
    return " ".join(supply if (code >> bit) & 1 else "0" for bit in range(PHASE_BITS))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Every code has its own copy of the phase delay, driving a precharge unit whose
# pilot input sits at its loaded level, 0. One edge releases all sixteen, and
# the references are held at the bias state by sources.

def phase_deck(corner, state):
    half = half_supply(corner, "tx")
    release = [(0.0, 0.0), (RELEASE_S, 0.0), (RELEASE_S + EDGE_S, corner.vdd)]
    lines = [deck_head(corner, "pilot launch of every fine phase code"),
             *(f"Vref_{name} {name} 0 {state[name]:.6g}" for name in ("vrefn_tx", "vrefp_tx")),
             f"Vrelease release_src 0 {pwl(release)}"]
    for code in range(PHASES):
        lines += [f"Rrelease{code} release_src release{code} {SOURCE_OHM}",
                  f"Xphase{code} release{code} {phase_nets(code, 'vdd_tx')} vrefn_tx sel{code} selb{code} vdd_tx 0 "
                  "ser_phase",
                  f"Xunit{code} 0 vdd_tx sel{code} selb{code} pilot{code} fb{code} vrefn_tx vrefp_tx 0 vdd_tx "
                  "vdd_tx 0 waft_unit",
                  f"Xtap{code} fb{code} tap{code} vdd_tx 0 des_tap",
                  *(f"Cw_{net}{code} {net}{code} 0 {{0.15f*wire_scale}}" for net in ("release", "sel", "selb", "fb"))]
    step = f"{1e12 * STEP_S:g}p"
    lines += [f".tran {step} {RELEASE_S + SPAN_S:.4e} 0 {step}", ".control", "run",
              f"meas tran edge when v(release{PHASE_MID})={half} rise=1"]
    lines += [f"meas tran launch{code} when v(pilot{code})={half} rise=1" for code in range(PHASES)]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def launch_offsets(found):
    """Each code's pilot launch against the middle code's, from the launch crossings and the edge."""
    names = ["edge", *(f"launch{code}" for code in range(PHASES))]
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no phase crossing {', '.join(missing)}")
    values = [found[name] for name in names]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError("a phase crossing is not a number")
    edge, launches = values[0], values[1:]
    if any(launch <= edge for launch in launches):
        raise BenchError("a pilot launched before its release edge")
    return [launch - launches[PHASE_MID] for launch in launches]


def step_figures(offsets):
    """Largest and smallest step, steps that do not move later, and the reach either side of the middle."""
    if len(offsets) != PHASES:
        raise BenchError(f"{len(offsets)} phase offsets for {PHASES} codes")
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    return {"phase_step_ps": 1e12 * max(steps), "phase_step_min_ps": 1e12 * min(steps),
            "phase_reversals": sum(1 for step in steps if step <= 0),
            "phase_early_ps": 1e12 * offsets[0], "phase_late_ps": 1e12 * offsets[-1],
            "phase_reach_ps": 1e12 * min(-offsets[0], offsets[-1])}


def phase_offsets(corner, state):
    """The pilot launch of every code against the middle one at this corner, and the bench's figures."""
    before = corner.cpu_s
    text = run_spice(corner, "phase", phase_deck(corner, state))
    offsets = launch_offsets(meas_values(text, ["edge", *(f"launch{code}" for code in range(PHASES))]))
    figures = step_figures(offsets)
    figures["cpu_phase_s"] = corner.cpu_s - before
    return offsets, figures
