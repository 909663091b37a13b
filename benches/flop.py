# ==============================================================================
# flop.py    Setup and hold of the capture flop
# ==============================================================================

import numpy as np

import measure
from simulation import EDGE_S, SOURCE_OHM, BenchError, deck_head, pwl, run_spice

# Each case is a flop of its own behind a node tap, as in the deserialiser, with its own clock. A setup
# case moves d to the new value at an offset from the clock, a hold case moves it away again; the
# offsets are those of the clock source, and the figures read d at the flop's pin against its own
# clki. A coarse run finds each boundary, and a fine run brackets it to FINE_S.
CLOCK_S, SETTLE_S = 200e-12, 150e-12
COARSE_S, FINE_S = 4e-12, 0.5e-12
SETUP_OFFSETS_S = np.arange(-36e-12, 8.1e-12, COARSE_S)
HOLD_OFFSETS_S = np.arange(-28e-12, 16.1e-12, COARSE_S)
FINE_SPAN_S, STEP_S = 1.5e-12, 1e-12


def flop_cases(setup_offsets, hold_offsets):
    """(kind, value at the pin, offset) of every case: setup and hold, each value, each offset."""
    return [(kind, value, float(offset)) for kind, offsets in (("setup", setup_offsets), ("hold", hold_offsets))
            for value in (1, 0) for offset in offsets]


def flop_deck(corner, cases):
    vdd = corner.param("vdd_rx")
    lines = [deck_head(corner, "capture flop setup and hold"),
             f"Vclk clk_src 0 {pwl([(0.0, 0.0), (CLOCK_S, 0.0), (CLOCK_S + EDGE_S, vdd)])}"]
    for number, (kind, value, offset) in enumerate(cases):
        # the tap inverts, so its input moves to the other level
        before, after = (1 - value, value) if kind == "setup" else (value, 1 - value)
        at = CLOCK_S + offset
        points = [(0.0, vdd * (1 - before)), (at, vdd * (1 - before)), (at + EDGE_S, vdd * (1 - after))]
        lines += [f"Vd{number} d_src{number} 0 {pwl(points)}", f"Rd{number} d_src{number} node{number} {SOURCE_OHM}",
                  f"Rclk{number} clk_src clk{number} {SOURCE_OHM}",
                  f"Xtap{number} node{number} d{number} vdd_rx 0 des_tap_rx",
                  f"Xflop{number} d{number} clk{number} q{number} qb{number} vdd_rx 0 des_flop_rx",
                  f"Cw_node{number} node{number} 0 {{0.15f*wire_scale}}",
                  f"Cw_d{number} d{number} 0 {{0.15f*wire_scale}}"]
    nets = [net for number in range(len(cases)) for net in (f"d{number}", f"xflop{number}.clki", f"q{number}")]
    step = f"{1e12 * STEP_S:g}p"
    lines += [f".tran {step} {CLOCK_S + SETTLE_S:.4e} 0 {step}", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata flop.txt " + " ".join(f"v({net})" for net in nets), "echo run_done",
              ".endc", ".end", ""]
    return "\n".join(lines), [f"{kind}{number}" for number in range(len(cases)) for kind in ("d", "clki", "q")]


def flop_margins(time, vectors, cases, level):
    """Each case's time from d at the pin to clki (setup cases) or from clki to d (hold cases), and
    whether the flop took the value it was meant to."""
    found = []
    for number, (kind, value, _) in enumerate(cases):
        clocks = measure.crossings(time, vectors[f"clki{number}"], level, rising=True)
        moves = measure.crossings(time, vectors[f"d{number}"], level, rising=(value == 1) == (kind == "setup"))
        if len(clocks) != 1:
            raise BenchError(f"flop case {number}: clki rose {len(clocks)} times")
        if len(moves) != 1:
            raise BenchError(f"flop case {number}: d moved {len(moves)} times")
        gap = clocks[0] - moves[0] if kind == "setup" else moves[0] - clocks[0]
        took = int(vectors[f"q{number}"][-1] > level) == value
        found.append((kind, float(gap), took))
    return found


def boundary(found, kind):
    """Half-way between the shortest gap that the flop took and the longest it missed, for one kind of
    case and both values: the worse value sets it."""
    bounds = []
    for value in (1, 0):
        taken = [gap for (case, gap, took), own in found if case == kind and own == value and took]
        missed = [gap for (case, gap, took), own in found if case == kind and own == value and not took]
        if not taken or not missed:
            raise BenchError(f"the {kind} cases of value {value} hold no boundary (taken {len(taken)}, "
                             f"missed {len(missed)})")
        shortest = min(taken)
        if max(missed) > shortest:
            above = [gap for gap in missed if gap > shortest]
            raise BenchError(f"the {kind} cases of value {value} missed at {1e12 * min(above):.1f} ps, beyond a "
                             f"take at {1e12 * shortest:.1f} ps")
        bounds.append(((shortest + max(missed)) / 2, shortest - max(missed)))
    return max(bounds, key=lambda bound: bound[0])


def run_cases(corner, name, cases):
    deck, names = flop_deck(corner, cases)
    run_spice(corner, name, deck)
    time, vectors = measure.read_wrdata(corner.folder / "flop.txt", names)
    found = flop_margins(time, vectors, cases, corner.param("vdd_rx") / 2)
    return [(result, value) for result, (_, value, _) in zip(found, cases)]


def flop_window(corner):
    """The capture flop's setup and hold at its d pin against its clki, each the worse value's, with the
    bracket that each was found in."""
    started = corner.cpu_s
    coarse = run_cases(corner, "flop_coarse", flop_cases(SETUP_OFFSETS_S, HOLD_OFFSETS_S))
    setup, _ = boundary(coarse, "setup")
    hold, _ = boundary(coarse, "hold")

    # offsets of the clock source that put the gap near each boundary
    def near(kind, centre):
        gaps = [(gap, offset) for ((case, gap, _), _), (_, _, offset) in
                zip(coarse, flop_cases(SETUP_OFFSETS_S, HOLD_OFFSETS_S)) if case == kind]
        gap, offset = min(gaps, key=lambda item: abs(item[0] - centre))
        shift = offset - (centre - gap) if kind == "setup" else offset + (centre - gap)
        return np.arange(shift - FINE_SPAN_S, shift + FINE_SPAN_S + FINE_S / 2, FINE_S)

    fine = run_cases(corner, "flop_fine", flop_cases(near("setup", setup), near("hold", hold)))
    setup, setup_bracket = boundary(fine + coarse, "setup")
    hold, hold_bracket = boundary(fine + coarse, "hold")
    return {"setup_s": setup, "hold_s": hold, "setup_bracket_s": setup_bracket, "hold_bracket_s": hold_bracket,
            "cpu_s": corner.cpu_s - started}
