# ==============================================================================
# characterise.py    Light block runs that fit the link model
# ==============================================================================

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
import timing
from chains import STOP_RAMP, chain_lines, stop_line, unit_delays
from flop import flop_window
from phase import phase_offsets
from simulation import (DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, deck_head, initial_lines,
                        meas_values, nrz, prepare, pwl, run_spice)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import PHASE_MID, PHASES, Link, Parameters  # noqa: E402
from model.parameters import typical_slope  # noqa: E402
from model.stages import crossings  # noqa: E402

NEIGHBOUR_OHM = 50
# mean driver delay of the lanes at ss 105 C, tt 25 C and ff 0 C with the 40 ohm driver
DRIVER_DELAY_S = {-1: 70.4e-12, 0: 42.6e-12, 1: 31.7e-12}
FRONT_SPACING_S, FRONT_START_S, FRONT_SETTLE_S = 350e-12, 100e-12, 500e-12
# each edge is timed from 0.1 to 0.6 of a spacing after it
FRONT_EARLY, FRONT_LATE = 0.1, 0.6
STEP_LEAD_S, STEP_SPAN_S, STEP_GRID_S = 100e-12, 250e-12, 1e-12

# The fronts keep reltol 1e-4 at a 1.5 ps step, because at ss the driver's fall came 0.7 ps early
# at 2 ps and 1.9 ps early at 2 ps with reltol 1e-3 (0.3 ps at 1.5 ps). The unit chains keep 1 ps,
# because their delays pick the codes. A slow frame may run on 200 ps past its slots for the
# capture.
FRONT_STEP_S = 1.5e-12
STOP_TAIL_S = 200e-12

# ------------------------------------------------------------------------------
# Unit delay against code
# ------------------------------------------------------------------------------

# Codes found for one UI by the trim bench at ss, tt and ff, the start of each die's search
START_CODES = {-1: 43, 0: 34, 1: 23}
CLOSE_CODES = 2
SLOPE_TOLERANCE = 0.3
# The start codes run near 125 ps (125.0 ps at tt, 126.8 ps at ss), so the first run's fronts are spaced
# for units of 120 ps, which still times units up to about 150 ps. A second run is spaced from the
# delays the first one found. Spaced for 160 ps, the run was 30 % longer and the delays agreed within
# 0.004 ps. Where the first run fails, it is run again spaced for 160 ps (units up to about 200 ps),
# so that a slower die (wires doubled, say) still gets its delays.
START_SLOWEST_S, WIDE_SLOWEST_S = 120e-12, 160e-12


def nearest_code(parameters, die, target_s):
    """The code whose fitted unit delay is nearest the target."""
    link = Link(parameters, mismatch=False)
    return min(range(64), key=lambda code: abs(link.unit_delay_s(die, code) - target_s))


def transmit_process(corner):
    match = re.search(r"7nm_(SS|TT|FF)\.pm", corner.header.read_text())
    if not match:
        raise BenchError(f"{corner.header} includes no ASAP7 model cards of ss, tt or ff")
    return {"SS": -1, "TT": 0, "FF": 1}[match[1]]


def unit_points(corner, codes, slowest_s=250e-12):
    """Unit delays of both dies at their codes, each marked where the chain's operating point failed
    and the run from power-up served, which reads about 4 ps slow."""
    delays = unit_delays(corner, codes, slowest_s)
    fallback = bool(corner.runs) and corner.runs[-1].endswith("_up")
    return [(code, delay, fallback) for code, delay in zip(codes, delays)]


def fitted_points(points, slope, target_s):
    """The runs the fit takes: every good run where two or more codes give a slope near the typical
    one, else the good run nearest one UI alone (with the typical slope). A run from power-up
    serves only where no other exists."""
    good = [point for point in points if not point[2]] or points
    codes = {code for code, _, _ in good}
    if len(codes) >= 2:
        low, high = min(good), max(good)
        measured = (math.log(high[1]) - math.log(low[1])) / (high[0] - low[0])
        if abs(measured / slope - 1) <= SLOPE_TOLERANCE:
            return [code for code, _, _ in good], [delay for _, delay, _ in good]
    nearest = min(good, key=lambda point: abs(math.log(point[1] / target_s)))
    return [nearest[0]], [nearest[1]]


def unit_runs(corner, typical):
    """One unit-chain run a die pair at each die's start code; a second run only where the typical
    slope puts the code for one UI more than CLOSE_CODES away, or the first run fell back to a
    start from power-up. Returns the codes and delays that each die's fit takes, and the slope of
    log TU to use where a die has one code."""
    target = corner.ui_s
    first = [START_CODES[transmit_process(corner)], START_CODES[round(corner.param("process_rx"))]]
    try:
        found = unit_points(corner, first, START_SLOWEST_S)
    except BenchError:
        found = unit_points(corner, first, WIDE_SLOWEST_S)
    slopes = [typical_slope(typical.unit_codes[die], typical.unit_delays_s[die], code)
              for die, code in zip(("tx", "rx"), first)]
    guesses = [min(63, max(0, code + round(math.log(target / delay) / slope)))
               for (code, delay, _), slope in zip(found, slopes)]
    points = [[point] for point in found]
    close = all(abs(guess - code) <= CLOSE_CODES for guess, code in zip(guesses, first))
    if not close or found[0][2]:
        second = [guess if guess != code else code + CLOSE_CODES for guess, code in zip(guesses, first)]
        for die, point in enumerate(unit_points(corner, second, 1.2 * max(delay for _, delay, _ in found))):
            points[die].append(point)
    runs = {die: fitted_points(points[index], slopes[index], target) for index, die in enumerate(("tx", "rx"))}
    return runs, slopes, points


# ------------------------------------------------------------------------------
# Driver, channel and receiver
# ------------------------------------------------------------------------------
# Six isolated victim edges, rise and fall alternating: two with both neighbours
# quiet, two with both neighbours switching the same way and two the opposite
# way. The neighbours also rise between the fourth and fifth edges, while the
# victim is still.

VICTIM = [1, 0, 1, 0, 1, 0]
NEIGHBOUR = [(2, 1), (3, 0), (3.5, 1), (4, 0), (5, 1)]
FRONT_VECTORS = ["din", "pad_tx", "pad_rx", "rout"]
PAD_VECTORS, ISOLATED_EDGES = ("pad_tx", "pad_rx"), 2


def front_deck(corner, state, lead_s, from_zero=False):
    """from_zero starts with every node but the sources at 0 and lets the blocks settle first; it
    serves where the operating point fails."""
    vdd_tx = corner.vdd
    start = FRONT_START_S + (FRONT_SETTLE_S if from_zero else 0.0)
    edges = [start + index * FRONT_SPACING_S for index in range(len(VICTIM))]
    stop = edges[-1] + FRONT_LATE * FRONT_SPACING_S
    victim = [(0.0, 0.0)]
    for at, level in zip(edges, VICTIM):
        victim += [(at, (1 - level) * vdd_tx), (at + EDGE_S, level * vdd_tx)]
    neighbour = [(0.0, 0.0)]
    for index, level in NEIGHBOUR:
        at = start + index * FRONT_SPACING_S + lead_s
        neighbour += [(at, (1 - level) * vdd_tx), (at + EDGE_S, level * vdd_tx)]
    lines = [deck_head(corner, "driver, channel and receiver fronts"),
             # The load unit's references are held at the bias state by sources. With both bias
             # blocks in the run, every figure agreed within 0.001 ps at tt and ff, for three to four
             # times the CPU.
             *(f"Vref_{name} {name} 0 {state[name]:.6g}" for name in ("vrefn_rx", "vrefp_rx")),
             f"Vin src 0 {pwl(victim)}", f"Rin src din {SOURCE_OHM}",
             "Xdrv din pad_tx vdd_tx 0 driver", "Cpad_tx pad_tx 0 {150f*cap_tx}",
             "Xch a_tx pad_tx b_tx a_rx pad_rx b_rx interposer",
             "Cpad_rx pad_rx 0 {150f*cap_rx}", "Xrcv pad_rx rout vdd_rx 0 receiver_rx",
             # the first deserialiser unit and its node tap load the receiver
             "Xload rout 0 0 vdd_rx load_out load_fb vrefn_rx vrefp_rx 0 vdd_rx vdd_rx 0 waft_unit_rx",
             "Xload_tap rout load_tap vdd_rx 0 des_tap_rx",
             *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("din", "rout", "load_out", "load_fb", "load_tap"))]
    for side in "ab":
        lines += [f"V{side}n {side}src 0 {pwl(neighbour)}", f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}", f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    step = f"{1e12 * FRONT_STEP_S:g}p"
    lines += [f".tran {step} {stop:.4e} 0 {step}" + " uic" * from_zero, ".control", "run", "set wr_singlescale",
              "set wr_vecnames",
              "wrdata fronts.txt v(din) v(pad_tx) v(pad_rx) v(rout)", "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), edges


def one_crossing(time, signal, level, direction, low, high, name):
    at, directions = crossings(time, signal, level)
    inside = [(t, d) for t, d in zip(at, directions) if low <= t <= high]
    if len(inside) != 1 or inside[0][1] != direction:
        raise BenchError(f"{name}: {len(inside)} crossings between {1e12 * low:.0f} and {1e12 * high:.0f} ps, "
                         f"expected one {'rising' if direction > 0 else 'falling'}")
    return inside[0][0]


def front_figures(corner, time, vectors, edges):
    """Driver and receiver delays, crosstalk shifts and the channel step, from the front run."""
    vdd_tx, vdd_rx = corner.vdd, corner.param("vdd_rx")
    levels = {"din": vdd_tx / 2, "pad_tx": vdd_tx / 2, "pad_rx": vdd_tx / 2, "rout": vdd_rx / 2}
    # The pads are timed at the two isolated edges alone. Where the driver's output resistance meets
    # the line's impedance, the transmit pad rests near half the swing for a round trip, and a
    # neighbour's opposite edge then crosses it back (ss 105 C with every passive at 0.8).
    at = {name: [] for name in FRONT_VECTORS}
    for index, (edge, level) in enumerate(zip(edges, VICTIM)):
        direction = 1 if level else -1
        for name in FRONT_VECTORS:
            if name in PAD_VECTORS and index >= ISOLATED_EDGES:
                continue
            at[name].append(one_crossing(time, vectors[name], levels[name], direction,
                                         edge - FRONT_EARLY * FRONT_SPACING_S, edge + FRONT_LATE * FRONT_SPACING_S,
                                         f"{name} edge {index}"))
    through = [at["rout"][index] - at["din"][index] for index in range(len(edges))]
    figures = {
        "driver_delay_s": {"rise": at["pad_tx"][0] - at["din"][0], "fall": at["pad_tx"][1] - at["din"][1]},
        "receiver_delay_s": {"rise": at["rout"][0] - at["pad_rx"][0], "fall": at["rout"][1] - at["pad_rx"][1]},
        # two neighbours switch at once, so each carries half of the shift
        "crosstalk_same_s": ((through[2] - through[0]) + (through[3] - through[1])) / 4,
        "crosstalk_opposite_s": ((through[4] - through[0]) + (through[5] - through[1])) / 4,
    }
    first = (edges[0] - FRONT_EARLY * FRONT_SPACING_S, edges[0] + FRONT_LATE * FRONT_SPACING_S)
    ten = one_crossing(time, vectors["pad_tx"], 0.1 * vdd_tx, 1, *first, "pad_tx 10 %")
    ninety = one_crossing(time, vectors["pad_tx"], 0.9 * vdd_tx, 1, *first, "pad_tx 90 %")
    figures["driver_edge_s"] = ninety - ten

    # receive pad step of the first, isolated rising edge, from the transmit pad's crossing. The
    # open far end can cross before the loaded near end, so the step starts ahead of that crossing.
    start = at["pad_tx"][0]
    offsets = np.arange(-STEP_LEAD_S, STEP_SPAN_S + STEP_GRID_S / 2, STEP_GRID_S)
    base = float(np.interp(first[0], time, vectors["pad_rx"]))
    values = (np.interp(start + offsets, time, vectors["pad_rx"]) - base) / vdd_tx
    if abs(values[-1] - 1) > 0.05:
        raise BenchError(f"the receive pad settles at {values[-1]:.3f} of the swing, not within 5 % of it")
    figures["channel_step"] = {"time_s": [float(value) for value in offsets], "value": [float(v) for v in values]}
    window = (start - STEP_LEAD_S, start + STEP_SPAN_S)
    figures["pad_edge_s"] = (one_crossing(time, vectors["pad_rx"], 0.9 * vdd_tx, 1, *window, "pad_rx 90 %")
                             - one_crossing(time, vectors["pad_rx"], 0.1 * vdd_tx, 1, *window, "pad_rx 10 %"))
    return figures


# ------------------------------------------------------------------------------
# Receive chain: STOP position, units and sampling
# ------------------------------------------------------------------------------
# The receive die from its pad, as in the lane: the receiver drives unit 0 and
# every tap drives its flop. The timed frame is a train of one-UI bits.

RECEIVE_WORD = [0, 1, 0, 1, 0, 1, 0, 1]
RECEIVE_VECTORS = ["node0", *[f"node{node}" for node in range(1, 9)], "stop", "sel",
                   *[f"tap{node}" for node in range(8)], *[f"clki{node}" for node in range(8)]]
RECEIVE_NETS = ["xrx.rout", *[f"xrx.xdes.node{node}" for node in range(1, 9)], "xrx.xdes.stop", "xrx.xdes.sel",
                *[f"xrx.xdes.tap{node}" for node in range(8)], *[f"xrx.xdes.xflop{node}.clki" for node in range(8)]]
LINE_OHM, HOLD_OHM, OPEN_OHM = 50, 10, 1e15
# Every front timed here crosses its last node before STOP even where STOP fires a unit early, and
# each set holds as many rising as falling fronts a unit.
TRAIN_FRONTS, TRAIN_NODES, FIRST_FRONTS = (1, 2, 3), (1, 3), range(1, 5)
PILOT_NODES = (1, 7)
NEAR_UNIT = 0.4

# The run starts from the die's operating point in reset, so the references start at the bias
# state and the chain at rest. Released 0.4 ns after a start from zeros, as the STOP run was, the
# references were still 5.8 mV off and every unit ran 8 ps slow. Where the operating point
# fails, the run starts from zeros and holds the references and reset for 2.4 ns. Held for 1.2 ns
# at ff, every unit ran about 1 ps slow against the lane and STOP came 8 ps late, while a 4.8 ns
# hold moved no unit by more than 0.01 ps against 2.4 ns. The pilot leaves the source 100 ps after
# reset falls, which at tt releases the chain 84 ps before the pilot reaches node 0, as the lane
# does between frames. Released 184 ps before it, unit 0 ran 1.5 ps faster for the pilot. The run
# takes the lane's step and tolerance, so its units carry the lane's own numerical drift (0.06 ps a
# unit later than at a 1 ps step and reltol 1e-4).
RECEIVE_RESET_S, RECEIVE_LEAD_S, HELD_RESET_S = 100e-12, 100e-12, 2.4e-9
RECEIVE_STEP_S, RECEIVE_OPTIONS = 2.25e-12, {"reltol": "1e-3"}
# A start from zeros that stops is run once more at a tighter tolerance. With STOP one unit early
# the operating point failed and the start stopped in the bias core's loop at 21 ps (timestep too
# small) at reltol 1e-3, and ran through at 1e-4 (tt). At ff the start ran at 1e-3 and stopped at
# 14 ps at 1e-4, so neither tolerance serves alone.
HELD_OPTIONS = ({"reltol": "1e-3"}, {"reltol": "1e-4"})


def receive_deck(corner, codes, state, pad_edge_s, held=False, options=RECEIVE_OPTIONS):
    """The pad is driven through 50 ohm by linear edges as long as the lane's receive pad edge. held
    starts from zeros with the references held through reset. Returns the deck and the time at which
    the pilot leaves the source."""
    vdd_rx = corner.param("vdd_rx")
    reset = HELD_RESET_S if held else RECEIVE_RESET_S
    first = reset + RECEIVE_LEAD_S
    stop = first + corner.frame_s + STOP_TAIL_S
    ramp = pad_edge_s / 0.8
    slots = measure.frame_slots(RECEIVE_WORD)
    step = f"{1e12 * RECEIVE_STEP_S:g}p"
    references = ("vrefn_rx", "vrefp_rx")
    lines = [deck_head(corner, "receive chain STOP position, units and sampling", options),
             # the run reads no transmit reference, so the transmit bias block is left out
             *bias_lines(codes, dies=DIES[1:]), *initial_lines(corner, state, DIES[1:]),
             *(line for name in references for line in (f"Vhold_{name} held_{name} 0 {state[name]:.9g}",
                                                        f"Rhold_{name} held_{name} {name} {HOLD_OHM}")),
             f"Vrst rst_src 0 PWL(0 {vdd_rx:.4f} {reset * 1e12:.0f}p {vdd_rx:.4f} {(reset + EDGE_S) * 1e12:.0f}p 0)",
             f"Rrst rst_src rst {SOURCE_OHM}",
             f"Vline src 0 {nrz(slots, first - ramp / 2, corner.ui_s, ramp, corner.vdd)}",
             f"Rline src pad {LINE_OHM}",
             # STOP's input stage leaves tp floating while its tap is high. The operating point puts
             # it near 0 V, where the lane leaves it charged from the last STOP, and from 0 V the
             # pilot reached STOP 0.017 units late at tt.
             f".ic v(xrx.xdes.xstop.tp)={vdd_rx:.4f}",
             "Xrx pad rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx",
             # each output drives a retimer flop input, stood for by a tap
             *(f"Xq{bit} q{bit} ql{bit} vdd_rx 0 des_tap_rx" for bit in range(8)),
             "Xstrobe_load strobe strobe_load vdd_rx 0 des_tap_rx", STOP_RAMP,
             f".tran {step} {stop:.4e} 0 {step}" + (" uic" if held else ""), ".control",
             f"stop when time > {reset + EDGE_S:.4e}", "run",
             *(f"alter rhold_{name} = {OPEN_OHM:g}" for name in references), "delete all",
             # The run ends once every flop has clocked the frame. The tail stays as the limit,
             # where a capture never comes.
             stop_line(first, [f"v(xrx.xdes.xflop{node}.clki) gt {0.9 * vdd_rx:.4f}" for node in range(8)]), "resume",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata receive.txt " + " ".join(f"v({net})" for net in RECEIVE_NETS),
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), first


def front_at(edges, expected, window, what):
    try:
        return timing.nearest(edges[0], expected, window, what)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def receive_figures(time, vectors, first, ui, level):
    """Pilot and train units, unit 0 against each, STOP position, STOP to the flops' clock and each
    tap's delay, from the frame whose pilot leaves the pad at first.

    The STOP position is counted in pilot units from node 1, on top of the pilot's own unit 0. A
    tap's delay is the mean of its delays for a rising and a falling node front, which is where it
    moves the centre of a bit's window."""
    edges = {name: timing.signed_edges(time, vectors[name], level) for name in RECEIVE_VECTORS}
    rises = edges["node0"][0][edges["node0"][1] > 0]
    rises = rises[rises > first - 0.5 * ui]
    if not len(rises):
        raise BenchError("the pilot never reached node 0")
    pilot = [float(rises[0])]
    for node in range(1, 8):
        pilot.append(front_at(edges[f"node{node}"], pilot[-1] + ui, NEAR_UNIT * ui, f"pilot at node {node}"))
    if any(later <= earlier for earlier, later in zip(pilot, pilot[1:])):
        raise BenchError("the pilot's crossings along the receive chain are out of order")
    low, high = PILOT_NODES
    pilot_unit = (pilot[high] - pilot[low]) / (high - low)
    stops = edges["stop"][0][(edges["stop"][1] > 0) & (edges["stop"][0] > pilot[0])]
    if not len(stops):
        raise BenchError("STOP never rose after the pilot")
    stop = float(stops[0])

    fronts = {}
    for slot in FIRST_FRONTS:
        at = [front_at(edges["node0"], pilot[0] + slot * ui, NEAR_UNIT * ui, f"front {slot} at node 0")]
        for node in range(1, TRAIN_NODES[1] + 1 if slot in TRAIN_FRONTS else 2):
            at.append(front_at(edges[f"node{node}"], at[-1] + pilot_unit, NEAR_UNIT * pilot_unit,
                               f"front {slot} at node {node}"))
        fronts[slot] = at
    low, high = TRAIN_NODES
    train_unit = float(np.mean([(fronts[slot][high] - fronts[slot][low]) / (high - low) for slot in TRAIN_FRONTS]))
    first_unit = float(np.mean([fronts[slot][1] - fronts[slot][0] for slot in FIRST_FRONTS]))

    clocks = [timing.first_after(edges[f"clki{node}"][0][edges[f"clki{node}"][1] > 0], stop - 0.5 * pilot_unit,
                                 f"flop {node} clock") for node in range(8)]
    clock = float(np.mean(clocks))
    if abs(clock - stop) > pilot_unit:
        raise BenchError("the flops clock more than a unit from STOP")
    found = []
    for node in range(8):
        times, directions = edges[f"node{node}"]
        inside = (times > pilot[node] - 0.5 * ui) & (times < min(clock, stop))
        delays = {1: [], -1: []}
        for at, direction in zip(times[inside], directions[inside]):
            delays[int(direction)].append(
                timing.follower(edges[f"tap{node}"], at, NEAR_UNIT * pilot_unit, f"tap {node} crossing")[0] - at)
        found.append(delays)
    # Taps 1 to 7 are alike. One whose node saw a single direction before STOP (node 7 where STOP
    # fires a unit early) takes the other direction from the rest of them.
    pooled = {direction: [delay for delays in found[1:] for delay in delays[direction]] for direction in (1, -1)}
    if not found[0][1] or not found[0][-1] or not pooled[1] or not pooled[-1]:
        raise BenchError("the latch nodes carried fronts of one direction only before STOP")
    taps = [(float(np.mean(delays[1] or pooled[1])) + float(np.mean(delays[-1] or pooled[-1]))) / 2
            for delays in found]
    releases = edges["sel"][0][(edges["sel"][1] < 0) & (edges["sel"][0] < pilot[0])]
    if not len(releases):
        raise BenchError("the chain was never released before the pilot")
    return {"pilot_unit_s": pilot_unit, "train_unit_s": train_unit, "release_gap_s": pilot[0] - float(releases[-1]),
            "first_unit_offset_s": {"pilot": pilot[1] - pilot[0] - pilot_unit, "train": first_unit - train_unit},
            "stop_units": 1 + (stop - pilot[1]) / pilot_unit, "stop_to_sample_s": clock - stop, "tap_delay_s": taps}


def receive_run(corner, codes, state, pad_edge_s):
    try:
        deck, first = receive_deck(corner, codes, state, pad_edge_s)
        run_spice(corner, "receive", deck)
    except BenchError:
        try:
            deck, first = receive_deck(corner, codes, state, pad_edge_s, held=True, options=HELD_OPTIONS[0])
            run_spice(corner, "receive", deck)
        except BenchError:
            deck, first = receive_deck(corner, codes, state, pad_edge_s, held=True, options=HELD_OPTIONS[1])
            run_spice(corner, "receive", deck)
    time, vectors = measure.read_wrdata(corner.folder / "receive.txt", RECEIVE_VECTORS)
    return receive_figures(time, vectors, first, corner.ui_s, corner.param("vdd_rx") / 2)


# ------------------------------------------------------------------------------
# Narrowest pulse through the receive chain
# ------------------------------------------------------------------------------
# The receive die's receiver and units 0 to 8, each node loaded as in the
# deserialiser, with STOP on the tap of node 8 and the references held at the
# bias state by sources. The pad is driven as in the receive run, so node 0
# carries the receiver's own edges. Single high pulses run down a ladder of
# widths. A first run brackets the narrowest that still fires STOP, and a second
# steps through the bracket.

PULSE_UNITS = 9
PULSE_VECTORS = [f"node{node}" for node in range(9)] + ["stop"]
PULSE_LEAD_S = 100e-12
# Widths and spacing are in chain units. A pulse leaves each node about 1.5 units before the next one
# reaches it. Against pulses 1.5 ns apart the widths at node 8 moved by 0.3 ps at most (tt), and every
# pulse fired STOP or died as before.
COARSE_WIDEST, COARSE_NARROWEST, COARSE_PULSES = 0.90, 0.66, 6
PULSE_SPACING = 2.4
FINE_STEP_S = 1e-12
PULSE_RUNS = 4
# STOP fires about 8.4 units after the pulse leaves node 0
STOP_OPENS = 7.0
REST_SHARE, REST_LEAD = 0.05, 0.5
# Low pulses (a lone 0) died 0.2 ps (ss) to 1.2 ps (tt) narrower than high ones in runs by hand, so the
# high pulse, which is also the pilot's, sets the limit.


def pulse_deck(corner, state, pad_edge_s, unit_s, widths_s, name="pulse"):
    """Returns the deck and the time at which each pulse leaves the source, half-way up its edge."""
    ramp = pad_edge_s / 0.8
    if min(widths_s) <= 0:
        raise BenchError("a pulse of no width")
    spacing = PULSE_SPACING * unit_s
    starts = [PULSE_LEAD_S + index * spacing for index in range(len(widths_s))]
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths_s):
        # a rising and a falling edge added, so a pulse narrower than its edges stops short of the rail
        for at in sorted((start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2)):
            if at - points[-1][0] > 0.01e-12:
                points.append((at, corner.vdd * float(np.clip((at - start) / ramp + 0.5, 0, 1)
                                                      - np.clip((at - start - width) / ramp + 0.5, 0, 1))))
    stop = starts[-1] + (STOP_OPENS + PULSE_SPACING + 0.2) * unit_s
    step = f"{1e12 * RECEIVE_STEP_S:g}p"
    loads = ("tap_node0", "stop", "stopb", "stop_load", "stopb_load")
    lines = [deck_head(corner, "receive chain pulse limit", RECEIVE_OPTIONS),
             *(f"Vref_{net} {net} 0 {state[net]:.6g}" for net in ("vrefn_rx", "vrefp_rx")),
             f"Vline src 0 {pwl(points)}", f"Rline src pad {LINE_OHM}", "Cpad pad 0 {150f*cap_rx}",
             "Xrcv pad node0 vdd_rx 0 receiver_rx", "Xtap_node0 node0 tap_node0 vdd_rx 0 des_tap_rx",
             "Cw_node0 node0 0 {0.15f*wire_scale}",
             *chain_lines("rx", "vdd_rx", "_rx", "node0", PULSE_UNITS),
             # node 8 is unit 7's output, and a tap on each STOP output stands for the freeze and the timer
             "Xstop nodetap7_rx vrefp_rx stop stopb vdd_rx 0 des_stop_rx",
             "Xstop_load stop stop_load vdd_rx 0 des_tap_rx", "Xstopb_load stopb stopb_load vdd_rx 0 des_tap_rx",
             # Without wire on the loads' outputs the run stopped with "timestep too small" as a pulse
             # left node 8 (tt).
             *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in loads),
             f".ic v(xstop.tp)={corner.param('vdd_rx'):.4f}",
             f".tran {step} {stop:.4e} 0 {step}", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt v(node0) " + " ".join(f"v(u{unit}_rx)" for unit in range(8)) + " v(stop)",
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), starts


def pulse_outcomes(time, vectors, starts, unit_s, high):
    """Each pulse's width at node 0 and whether STOP fired for it. Every pulse must find the chain at
    rest: each node at its rail (odd nodes high) half a unit before the pulse is due there, and STOP low."""
    level = high / 2
    spacing = PULSE_SPACING * unit_s
    if time[-1] < starts[-1] + (STOP_OPENS + PULSE_SPACING) * unit_s:
        raise BenchError("the pulse run ends before the last pulse's STOP window")
    rises = measure.crossings(time, vectors["node0"], level, rising=True)
    falls = measure.crossings(time, vectors["node0"], level, rising=False)
    stops = measure.crossings(time, vectors["stop"], level, rising=True)
    found = []
    for start in starts:
        rise = rises[(rises > start - spacing / 4) & (rises < start + spacing / 2)]
        fall = falls[(falls > start - spacing / 4) & (falls < start + 3 * spacing / 4)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise BenchError(f"the pulse from {1e12 * start:.0f} ps crosses node 0 {len(rise)} times rising and "
                             f"{len(fall)} times falling, not once each in order")
        for node in range(9):
            due = rise[0] + (node - REST_LEAD) * unit_s
            value = float(measure.sample(time, vectors[f"node{node}"], due))
            if abs(value - (high if node % 2 else 0.0)) > REST_SHARE * high:
                raise BenchError(f"node {node} sits at {value:.3f} V when the pulse from {1e12 * start:.0f} ps "
                                 "is due there, away from its rest")
        opens = rise[0] + STOP_OPENS * unit_s
        if measure.sample(time, vectors["stop"], opens) > REST_SHARE * high:
            raise BenchError(f"STOP is still high when the pulse from {1e12 * start:.0f} ps may fire it")
        found.append((float(fall[0] - rise[0]), bool(np.any((stops > opens) & (stops < opens + spacing)))))
    return found


def narrowest_pulse(found):
    """Half-way between the widest pulse that died and the narrowest wider one that fired STOP;
    returns that limit and the two widths."""
    died = [width for width, fired in found if not fired]
    if not died:
        raise BenchError("every pulse fired STOP, so the ladder brackets no limit")
    fired = [width for width, stopped in found if stopped and width > max(died)]
    if not fired:
        raise BenchError("no pulse wider than the widest that died fired STOP")
    return (min(fired) + max(died)) / 2, min(fired), max(died)


def next_ladder(tried, ladder, unit_s):
    """The pad widths of the next run from every (pad width, fired) so far: the last ladder moved by its
    own length where nothing brackets the limit, else steps of FINE_STEP_S through the bracket; empty
    once the bracket is that fine."""
    died = [width for width, fired in tried if not fired]
    fired = [width for width, stopped in tried if stopped and (not died or width > max(died))]
    shift = COARSE_PULSES * (COARSE_WIDEST - COARSE_NARROWEST) / (COARSE_PULSES - 1) * unit_s
    if not died:
        return [width - shift for width in ladder]
    if not fired:
        return [width + shift for width in ladder]
    low, high = max(died), min(fired)
    return [float(width) for width in np.arange(low + FINE_STEP_S, high - FINE_STEP_S / 2, FINE_STEP_S)]


def pulse_run(corner, state, pad_edge_s, unit_s):
    """The narrowest pulse at node 0 that still fires STOP, with its bracket and the pulses sent."""
    high = corner.param("vdd_rx")
    ladder = [float(share) * unit_s for share in np.linspace(COARSE_WIDEST, COARSE_NARROWEST, COARSE_PULSES)]
    tried, found = [], []
    for run in range(PULSE_RUNS):
        name = f"pulse_{run}"
        deck, starts = pulse_deck(corner, state, pad_edge_s, unit_s, ladder, name)
        run_spice(corner, name, deck)
        time, vectors = measure.read_wrdata(corner.folder / f"{name}.txt", PULSE_VECTORS)
        outcomes = pulse_outcomes(time, vectors, starts, unit_s, high)
        tried += [(width, fired) for width, (_, fired) in zip(ladder, outcomes)]
        found += outcomes
        ladder = next_ladder(tried, ladder, unit_s)
        if not ladder:
            break
    limit, fired, died = narrowest_pulse(found)
    if fired - died > 1.5 * FINE_STEP_S:
        raise BenchError(f"after {run + 1} runs the pulse ladder still spans {1e12 * (fired - died):.1f} ps")
    return limit, {"pulse_fired_ps": 1e12 * fired, "pulse_died_ps": 1e12 * died, "pulse_count": len(found),
                   "pulse_runs": run + 1}


# ------------------------------------------------------------------------------
# Transmit launch
# ------------------------------------------------------------------------------
# The transmit die sends one frame, its references held at the bias state by
# sources. The run starts from the die's operating point, so the chain needs no
# flush before the word-clock edge; where that point fails, the run starts from
# zeros and the edge waits for the flush. The next word-clock edge loads the
# chain while the frame's last fronts are still in it, as in the lane.

# The word's fronts end runs of one and of two UI in both directions, as PRBS data do. One-UI bits
# alone put every data front 1.7 ps (tt) to 4.4 ps (a slow transmit die) early against the lane.
LAUNCH_WORD = [0, 1, 1, 0, 1, 0, 0, 1]
LAUNCH_EDGE_S, FLUSHED_EDGE_S = 50e-12, 1.2e-9
# The lane's step and tolerance, as in the receive run. Against 1.5 ps and reltol 1e-4 the fronts
# came later by 0.05 ps a slot, for 0.6 of the CPU.
LAUNCH_STEP_S, LAUNCH_OPTIONS = 2.25e-12, {"reltol": "1e-3"}
# The pad drives the line into the far pad with both neighbours at rest. The line and the far pad as
# one capacitor moved no front by more than 0.3 ps at tt for two thirds of the CPU, but on a slow
# transmit die it turned the driver's fall less rise from -6.7 to +2.1 ps and the shift after a
# one-UI run from -11.4 to -7.0 ps (ss).
LAUNCH_LOAD = ["Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer", "Cv_rx v_rx 0 {150f*cap_rx}", "Ra_tx a_tx 0 50",
               "Rb_tx b_tx 0 50", "Ca_rx a_rx 0 {150f*cap_rx}", "Cb_rx b_rx 0 {150f*cap_rx}"]
PHASE_PINS = 4


def transmit_ports(corner):
    """The ports of the transmit die's subcircuit as netlisted for this run."""
    text = (corner.folder / "die_tx.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+tx_die\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError("the transmit netlist holds no tx_die")
    return match[1].replace("\n+", " ").split()


def transmit_instance(corner, phase=PHASE_MID):
    """The transmit die, with fine phase pins (where it has them) at the given code."""
    ports = transmit_ports(corner)
    nets = {**{f"d{bit}": f"d{bit}" for bit in range(8)}, "wclk": "wclk", "vrefn": "vrefn_tx", "vrefp": "vrefp_tx",
            "pad": "v_tx", "vdd": "vdd_tx", "vss": "0"}
    nets |= {f"phase{bit}": "vdd_tx" if (phase >> bit) & 1 else "0" for bit in range(PHASE_PINS)}
    if unknown := [port for port in ports if port not in nets]:
        raise BenchError(f"tx_die has ports the launch run does not know: {', '.join(unknown)}")
    return "Xtx " + " ".join(nets[port] for port in ports) + " tx_die"


def launch_deck(corner, state, edge_s=LAUNCH_EDGE_S, phase=PHASE_MID, pilot_only=False):
    """The run pauses when the pilot reaches the pad and then ends 9.4 UI after it, past the
    precharge front. pilot_only ends the run at that pause, where the pilot's crossing is printed."""
    vdd = corner.vdd
    frame = corner.frame_s
    clock = [(0.0, 0.0)]
    for rise in (edge_s, edge_s + frame):
        clock += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + frame / 2, vdd), (rise + frame / 2 + EDGE_S, 0.0)]
    step = f"{1e12 * LAUNCH_STEP_S:g}p"
    half = f"{vdd / 2:.4f}"
    lines = [deck_head(corner, "transmit launch of a frame", LAUNCH_OPTIONS),
             *(f"Vref_{name} {name} 0 {state[name]:.6g}" for name in ("vrefn_tx", "vrefp_tx")),
             f"Vwclk wclk_src 0 {pwl(clock)}", f"Rwclk wclk_src wclk {SOURCE_OHM}",
             *(f"Vd{bit} d{bit} 0 {vdd * LAUNCH_WORD[bit]:.4f}" for bit in range(8)),
             transmit_instance(corner, phase), *LAUNCH_LOAD, STOP_RAMP,
             f".tran {step} {edge_s + 2 * frame:.4e} 0 {step}" + (" uic" if edge_s > LAUNCH_EDGE_S else ""),
             ".control", stop_line(edge_s, [f"v(v_tx) gt {0.8 * vdd:.4f}"]), "run",
             f"meas tran pilot_at when v(v_tx)={half} rise=1 from={edge_s:.4e}"]
    if not pilot_only:
        lines += [f"let finish = pilot_at + {9.4 * corner.ui_s:.4e}", "delete all",
                  "stop when v(stop_ramp) gt $&finish", "resume",
                  "set wr_singlescale", "set wr_vecnames", "wrdata launch.txt v(v_tx)"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def launch_figures(time, pad, level, unit_s, driver_delay_s, ui, edge_s=LAUNCH_EDGE_S):
    """Each slot's launch at the transmit pad against the pilot's, less its units and the driver's
    delay for its direction: the model's launch_offset_s. Also the driver's rise and fall, the shift
    of an edge that ends a run of one UI, the frame's mean data unit and the pilot's crossing after
    the word-clock edge.

    The data fronts' times less their units are fitted by least squares as a line in the slot number,
    plus the difference of fall and rise, plus the shift after a one-UI run, plus a term of the
    precharge front's own. The difference moves the driver's rise and fall apart about their mean,
    because the serialiser's output adds to the driver's own, and the line gives each slot's offset."""
    slots = measure.frame_slots(LAUNCH_WORD)
    before = [0, *slots[:-1]]
    switching = [index for index, (level_now, level_before) in enumerate(zip(slots, before)) if level_now != level_before]
    expected = [1 if slots[index] else -1 for index in switching]
    times, directions = timing.signed_edges(time, pad, level)
    rising = times[(directions > 0) & (times > edge_s)]
    if not len(rising):
        raise BenchError("the pilot never reached the transmit pad")
    start = int(np.searchsorted(times, rising[0]))
    if start + len(switching) > len(times) or list(directions[start:start + len(switching)]) != expected:
        raise BenchError("the transmit pad did not carry the frame's fronts in order")
    at = times[start:start + len(switching)]
    index = np.array(switching)
    residual = (at - at[0]) - unit_s * index
    if np.any(np.abs(residual) > NEAR_UNIT * ui):
        raise BenchError("a front at the transmit pad lies far from its slot")
    falling = (np.array(expected) < 0).astype(float)
    short = np.array([float(slot > 0 and slot - 1 in switching) for slot in switching])
    tail = (index == len(slots) - 1).astype(float)
    data = index > 0
    terms = np.column_stack([np.ones(data.sum()), index[data], falling[data], short[data], tail[data]])
    line, slope, apart, after_short, precharge = np.linalg.lstsq(terms, residual[data], rcond=None)[0]
    mean = (driver_delay_s["rise"] + driver_delay_s["fall"]) / 2
    launch = [0.0] + [float(line + slope * slot + (precharge if slot == len(slots) - 1 else 0.0))
                      for slot in range(1, len(slots))]
    return {"launch_offset_s": launch, "driver_delay_s": {"rise": mean - apart / 2, "fall": mean + apart / 2},
            "driver_short_run_s": float(after_short), "launch_unit_s": unit_s + float(slope),
            "pilot_s": float(at[0] - edge_s)}


def run_launch(corner, name, state, phase=PHASE_MID, pilot_only=False):
    """One launch deck from the first word-clock edge, or from the flushed one where that run fails;
    returns ngspice's output and the edge taken."""
    edge = LAUNCH_EDGE_S
    try:
        text = run_spice(corner, name, launch_deck(corner, state, edge, phase, pilot_only))
    except BenchError:
        edge = FLUSHED_EDGE_S
        text = run_spice(corner, name, launch_deck(corner, state, edge, phase, pilot_only))
    return text, edge


def launch_run(corner, state, unit_s, driver_delay_s):
    _, edge = run_launch(corner, "launch", state)
    time, vectors = measure.read_wrdata(corner.folder / "launch.txt", ["pad"])
    return launch_figures(time, vectors["pad"], corner.vdd / 2, unit_s, driver_delay_s, corner.ui_s, edge)


# ------------------------------------------------------------------------------
# Fine phase in the serialiser
# ------------------------------------------------------------------------------
# The phase bench gives every code's step, but its precharge units' pilot inputs
# sit at the rail, and in the serialiser that input is the pilot unit's starved
# output. The serialiser launches the pilot at codes 0 and 15 in runs of their
# own that end at the pilot, and each side of the bench's offsets is scaled to
# those ends.

def pilot_launch(corner, state, phase):
    """The pilot's crossing at the transmit pad after its word-clock edge, at one phase code."""
    text, edge = run_launch(corner, f"pilot_{phase}", state, phase, pilot_only=True)
    at = meas_values(text, ["pilot_at"])["pilot_at"]
    if not math.isfinite(at) or at <= edge:
        raise BenchError(f"the pilot at phase code {phase} crossed the pad before its word-clock edge")
    return at - edge


def serialiser_phase_offsets(bench_s, early_s, late_s):
    """The phase bench's offsets against the middle code, the codes below it scaled so that code 0
    lands at early_s and those above it so that the last code lands at late_s."""
    if len(bench_s) != PHASES or not all(isinstance(value, float) and math.isfinite(value)
                                         for value in (bench_s[0], bench_s[-1], early_s, late_s)):
        raise BenchError("the phase offsets of the bench or the serialiser are incomplete")
    if not (bench_s[0] < 0 < bench_s[-1] and early_s < 0 < late_s):
        raise BenchError("the first phase code must launch the pilot ahead of the middle one and the last after it")
    low, high = early_s / bench_s[0], late_s / bench_s[-1]
    return [0.0 if code == PHASE_MID else offset * (low if code < PHASE_MID else high)
            for code, offset in enumerate(bench_s)]


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

def characterise(corner):
    """Block runs of this corner, written as the model's parameter file; returns the parameters and
    the figures the bench prints."""
    prepare(corner)
    typical = Parameters.typical()
    spent = [corner.cpu_s]
    runs, slopes, points = unit_runs(corner, typical)
    spent.append(corner.cpu_s)
    fitted = dataclasses.replace(typical, unit_codes={die: runs[die][0] for die in runs},
                                 unit_delays_s={die: runs[die][1] for die in runs},
                                 unit_log_slope={"tx": slopes[0], "rx": slopes[1]})
    link = Link(fitted, mismatch=False)
    codes = [nearest_code(fitted, die, corner.ui_s) for die in ("tx", "rx")]
    state = bias_state(corner, codes)

    # Neighbours switch with the victim at the transmit pad, as in the lane bench, so they lag its
    # driver input by the driver delay. The deck is set before that delay is known, so it takes
    # the one of the transmit process, and the error is printed: crosstalk moves with it.
    lead = DRIVER_DELAY_S[transmit_process(corner)]
    deck, edges = front_deck(corner, state, lead)
    try:
        run_spice(corner, "fronts", deck)
    except BenchError:
        deck, edges = front_deck(corner, state, lead, from_zero=True)
        run_spice(corner, "fronts", deck)
    time, vectors = measure.read_wrdata(corner.folder / "fronts.txt", FRONT_VECTORS)
    fronts = front_figures(corner, time, vectors, edges)
    spent.append(corner.cpu_s)
    receive = receive_run(corner, codes, state, fronts["pad_edge_s"])
    capture = flop_window(corner)
    spent.append(corner.cpu_s)
    chain_unit = link.unit_delay_s("rx", codes[1])
    pulse_min, pulse_figures = pulse_run(corner, state, fronts["pad_edge_s"], chain_unit)
    spent.append(corner.cpu_s)
    launch = launch_run(corner, state, link.unit_delay_s("tx", codes[0]), fronts["driver_delay_s"])
    spent.append(corner.cpu_s)
    bench_offsets, phase_figures = phase_offsets(corner, state)
    before = corner.cpu_s
    ends = [pilot_launch(corner, state, code) - launch["pilot_s"] for code in (0, PHASES - 1)]
    offsets = serialiser_phase_offsets(bench_offsets, *ends)
    phase_figures["cpu_pilot_s"] = corner.cpu_s - before
    spent.append(corner.cpu_s)

    parameters = dataclasses.replace(
        fitted,
        corner=corner.name,
        source=f"characterise.py at {corner.name}: unit chains at codes {runs['tx'][0]} (tx) and {runs['rx'][0]} (rx), "
               f"driver, channel and receiver fronts, receive chain and pulse runs at rx code {codes[1]}, "
               f"capture flop runs, "
               f"launch run at tx code {codes[0]}, pilot runs at phase codes 0 and {PHASES - 1}",
        ui_s=corner.ui_s, vdd_tx=corner.vdd, vdd_rx=corner.param("vdd_rx"),
        launch_offset_s=launch["launch_offset_s"],
        driver_delay_s=launch["driver_delay_s"], driver_short_run_s=launch["driver_short_run_s"],
        driver_edge_s=fronts["driver_edge_s"],
        channel_step=fronts["channel_step"], crosstalk_same_s=fronts["crosstalk_same_s"],
        crosstalk_opposite_s=fronts["crosstalk_opposite_s"], receiver_delay_s=fronts["receiver_delay_s"],
        first_unit_offset_s=receive["first_unit_offset_s"],
        pilot_unit_ratio=receive["pilot_unit_s"] / chain_unit, train_unit_ratio=receive["train_unit_s"] / chain_unit,
        stop_units=receive["stop_units"], stop_to_sample_s=receive["stop_to_sample_s"],
        tap_delay_s=receive["tap_delay_s"], setup_s=capture["setup_s"], hold_s=capture["hold_s"],
        phase_offsets_s=offsets, pulse_min_s=pulse_min)
    parameters.save(corner.folder / "parameters.json")
    figures = {
        "fit_code_tx": codes[0], "fit_code_rx": codes[1],
        "driver_rise_ps": 1e12 * parameters.driver_delay_s["rise"],
        "driver_fall_ps": 1e12 * parameters.driver_delay_s["fall"],
        "driver_front_rise_ps": 1e12 * fronts["driver_delay_s"]["rise"],
        "driver_front_fall_ps": 1e12 * fronts["driver_delay_s"]["fall"],
        "driver_edge_ps": 1e12 * fronts["driver_edge_s"], "pad_edge_ps": 1e12 * fronts["pad_edge_s"],
        "receiver_rise_ps": 1e12 * fronts["receiver_delay_s"]["rise"],
        "receiver_fall_ps": 1e12 * fronts["receiver_delay_s"]["fall"],
        "crosstalk_same_ps": 1e12 * fronts["crosstalk_same_s"],
        "crosstalk_opposite_ps": 1e12 * fronts["crosstalk_opposite_s"],
        "neighbour_lead_error_ps": 1e12 * (lead - sum(fronts["driver_delay_s"].values()) / 2),
        "stop_units": receive["stop_units"], "stop_to_sample_ps": 1e12 * receive["stop_to_sample_s"],
        "chain_unit_rx_ps": 1e12 * chain_unit, "pilot_unit_rx_ps": 1e12 * receive["pilot_unit_s"],
        "train_unit_rx_ps": 1e12 * receive["train_unit_s"],
        "first_unit_pilot_ps": 1e12 * receive["first_unit_offset_s"]["pilot"],
        "first_unit_train_ps": 1e12 * receive["first_unit_offset_s"]["train"],
        "tap0_delay_ps": 1e12 * receive["tap_delay_s"][0], "tap_delay_ps": 1e12 * float(np.mean(receive["tap_delay_s"][1:])),
        "release_gap_ps": 1e12 * receive["release_gap_s"],
        "setup_ps": 1e12 * capture["setup_s"], "hold_ps": 1e12 * capture["hold_s"],
        "cpu_flop_s": capture["cpu_s"],
        "chain_unit_tx_ps": 1e12 * link.unit_delay_s("tx", codes[0]), "launch_unit_tx_ps": 1e12 * launch["launch_unit_s"],
        "launch_d0_ps": 1e12 * launch["launch_offset_s"][1], "launch_d7_ps": 1e12 * launch["launch_offset_s"][8],
        "launch_precharge_ps": 1e12 * launch["launch_offset_s"][9],
        "driver_short_run_ps": 1e12 * launch["driver_short_run_s"],
        "pulse_min_ps": 1e12 * pulse_min, **pulse_figures,
        "cpu_units_s": spent[1] - spent[0], "cpu_fronts_s": spent[2] - spent[1],
        "cpu_receive_s": spent[3] - spent[2] - capture["cpu_s"], "cpu_pulse_s": spent[4] - spent[3],
        "cpu_launch_s": spent[5] - spent[4], "cpu_characterise_s": spent[6] - spent[0],
        "phase_serialiser_early_ps": 1e12 * ends[0], "phase_serialiser_late_ps": 1e12 * ends[1],
        **phase_figures,
    }
    for die, runs_of_die in zip(("tx", "rx"), points):
        for code, delay, fallback in runs_of_die:
            figures[f"unit_{die}_code{code}_ps"] = 1e12 * delay
            figures[f"unit_{die}_code{code}_from_power_up"] = int(fallback)
        figures[f"unit_{die}_codes_fitted"] = len(runs[die][0])
    return parameters, figures
