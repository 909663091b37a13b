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
from chains import unit_delays
from phase import phase_offsets
from simulation import (DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, deck_head, initial_lines,
                        meas_values, nrz, prepare, pwl, run_spice)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import Link, Parameters  # noqa: E402
from model.parameters import typical_slope  # noqa: E402
from model.stages import crossings  # noqa: E402

NEIGHBOUR_OHM = 50
# mean driver delay of the characterisation runs at ss 105 C, tt 25 C and ff 0 C
DRIVER_DELAY_S = {-1: 82.1e-12, 0: 44.4e-12, 1: 32.5e-12}
FRONT_SPACING_S, FRONT_START_S, FRONT_SETTLE_S = 350e-12, 100e-12, 500e-12
# each edge is timed from 0.1 to 0.6 of a spacing after it
FRONT_EARLY, FRONT_LATE = 0.1, 0.6
STEP_LEAD_S, STEP_SPAN_S, STEP_GRID_S = 100e-12, 250e-12, 1e-12
RESET_S, FRAMES = 0.4e-9, 1
DES_WORDS = ([0, 1, 1, 0, 1, 0, 0, 1],)

# The STOP run keeps a 1 ps step and reltol 1e-4. At 1.5 ps, and at 2 ps with reltol 1e-3, it failed
# with "timestep too small" in the receive bias loop at ff 0 C. A 3 ps cap with trtol 0.25 to 1 ran
# at tt and ff, but with trtol 0.35 it failed in the start-up under uic at tt. The figures rest on
# how the references recover from that start (they still move by about 8 mV during the frame), so
# the reset keeps its length. The first frame after reset runs slow (units of about 145 ps on a fast
# receive die at 0 C), so the run may go on 200 ps past the frame for the strobe. The fronts keep
# reltol 1e-4 at a 1.5 ps step, because at ss the driver's fall came 0.7 ps early at 2 ps and 1.9 ps
# early at 2 ps with reltol 1e-3 (0.3 ps at 1.5 ps). The unit chains keep 1 ps, because their
# delays pick the codes.
STOP_STEP_S, FRONT_STEP_S = 1e-12, 1.5e-12
STOP_TAIL_S = 200e-12
STOP_OPTIONS = {}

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
    at = {name: [] for name in FRONT_VECTORS}
    for index, (edge, level) in enumerate(zip(edges, VICTIM)):
        direction = 1 if level else -1
        for name in FRONT_VECTORS:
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
# Deserialiser: STOP position and STOP to sample
# ------------------------------------------------------------------------------

def deserialiser_deck(corner, codes, state):
    vdd_rx = corner.param("vdd_rx")
    slots = [slot for word in DES_WORDS for slot in measure.frame_slots(word)]
    first = RESET_S + 200e-12
    stop = first + FRAMES * corner.frame_s + STOP_TAIL_S
    step = f"{1e12 * STOP_STEP_S:g}p"
    lines = [deck_head(corner, "deserialiser STOP position and sampling", STOP_OPTIONS),
             # the STOP run reads no transmit reference, so the transmit bias block is left out
             *bias_lines(codes, dies=DIES[1:]), *initial_lines(corner, state, DIES[1:]),
             f"Vrst rst_src 0 PWL(0 {vdd_rx:.4f} {RESET_S * 1e12:.0f}p {vdd_rx:.4f} {(RESET_S + EDGE_S) * 1e12:.0f}p 0)",
             f"Rrst rst_src rst {SOURCE_OHM}",
             f"Vin src 0 {nrz(slots, first, corner.ui_s, EDGE_S, vdd_rx)}", f"Rin src din {SOURCE_OHM}",
             "Xdes din rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 deserialiser_rx",
             # each output drives a retimer flop input, stood for by a tap
             *(f"Xq{bit} q{bit} ql{bit} vdd_rx 0 des_tap_rx" for bit in range(8)),
             "Xstrobe_load strobe strobe_load vdd_rx 0 des_tap_rx", "Cw_din din 0 {0.15f*wire_scale}",
             f".tran {step} {stop:.4e} 0 {step} uic", ".control",
             # The strobe also pulses as the supplies come up under uic, so the run stops at the first
             # full strobe after reset. The tail stays as the limit, where a strobe never comes.
             f"stop when v(rst) < {0.1 * vdd_rx:.4f} when v(strobe) > {0.9 * vdd_rx:.4f}", "run"]
    half = f"{vdd_rx / 2:.4f}"
    frame = first + (FRAMES - 1) * corner.frame_s - 0.5 * corner.ui_s
    lines.append(f"meas tran pilot when v(din)={half} rise=1 td={frame:.4e}")
    for node in range(1, UNIT_NODES + 1):
        lines.append(f"meas tran node{node} when v(xdes.node{node})={half} cross=1 td={frame + 0.5 * corner.ui_s:.4e}")
    lines += [f"meas tran stop when v(xdes.stop)={half} rise=1 td={frame + 0.5 * corner.ui_s:.4e}",
              f"meas tran capture when v(xdes.cap)={half} rise=1 td={frame + 0.5 * corner.ui_s:.4e}",
              f"meas tran strobe_at when v(strobe)={half} rise=1 td={frame + 0.5 * corner.ui_s:.4e}",
              "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), first


UNIT_NODES = 6


def stop_figures(found):
    """STOP position in units of the receive chain, and STOP to capture (signed), from the pilot's crossings.

    The unit is timed over nodes 0 to 6 alone, because a STOP that fires early freezes and clears
    the chain before the pilot reaches node 8."""
    nodes = [found["pilot"]] + [found[f"node{node}"] for node in range(1, UNIT_NODES + 1)]
    if any(later <= earlier for earlier, later in zip(nodes, nodes[1:])):
        raise BenchError("the pilot's crossings along the receive chain are out of order")
    unit = (found[f"node{UNIT_NODES}"] - found["pilot"]) / UNIT_NODES
    if not (found["pilot"] < found["stop"] and found["pilot"] < found["capture"]):
        raise BenchError("STOP or capture came before the pilot reached node 0")
    # capture is clocked from stopb and can lead stop by a picosecond
    if abs(found["capture"] - found["stop"]) > unit:
        raise BenchError("capture lies more than a unit from STOP")
    return {"stop_units": (found["stop"] - found["pilot"]) / unit, "stop_to_sample_s": found["capture"] - found["stop"],
            "des_unit_s": unit}


def deserialiser_figures(corner, codes, state):
    deck, _ = deserialiser_deck(corner, codes, state)
    text = run_spice(corner, "deserialiser_stop", deck)
    return stop_figures(meas_values(text, ["pilot", "stop", "capture", "strobe_at",
                                           *[f"node{node}" for node in range(1, UNIT_NODES + 1)]]))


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
    stop = deserialiser_figures(corner, codes, state)
    spent.append(corner.cpu_s)
    offsets, phase_figures = phase_offsets(corner, state)

    parameters = dataclasses.replace(
        fitted,
        corner=corner.name,
        source=f"characterise.py at {corner.name}: unit chains at codes {runs['tx'][0]} (tx) and {runs['rx'][0]} (rx), "
               f"driver, channel and receiver fronts, deserialiser STOP run at rx code {codes[1]}",
        ui_s=corner.ui_s, vdd_tx=corner.vdd, vdd_rx=corner.param("vdd_rx"),
        driver_delay_s=fronts["driver_delay_s"], driver_edge_s=fronts["driver_edge_s"],
        channel_step=fronts["channel_step"], crosstalk_same_s=fronts["crosstalk_same_s"],
        crosstalk_opposite_s=fronts["crosstalk_opposite_s"], receiver_delay_s=fronts["receiver_delay_s"],
        stop_units=stop["stop_units"], stop_to_sample_s=stop["stop_to_sample_s"], phase_offsets_s=offsets)
    parameters.save(corner.folder / "parameters.json")
    figures = {
        "fit_code_tx": codes[0], "fit_code_rx": codes[1],
        "driver_rise_ps": 1e12 * fronts["driver_delay_s"]["rise"], "driver_fall_ps": 1e12 * fronts["driver_delay_s"]["fall"],
        "driver_edge_ps": 1e12 * fronts["driver_edge_s"], "pad_edge_ps": 1e12 * fronts["pad_edge_s"],
        "receiver_rise_ps": 1e12 * fronts["receiver_delay_s"]["rise"],
        "receiver_fall_ps": 1e12 * fronts["receiver_delay_s"]["fall"],
        "crosstalk_same_ps": 1e12 * fronts["crosstalk_same_s"],
        "crosstalk_opposite_ps": 1e12 * fronts["crosstalk_opposite_s"],
        "neighbour_lead_error_ps": 1e12 * (lead - sum(fronts["driver_delay_s"].values()) / 2),
        "stop_units": stop["stop_units"], "stop_to_sample_ps": 1e12 * stop["stop_to_sample_s"],
        "des_unit_ps": 1e12 * stop["des_unit_s"], "chain_unit_rx_ps": 1e12 * link.unit_delay_s("rx", codes[1]),
        "cpu_units_s": spent[1] - spent[0], "cpu_fronts_s": spent[2] - spent[1], "cpu_stop_s": spent[3] - spent[2],
        "cpu_characterise_s": spent[3] - spent[0], **phase_figures,
    }
    for die, runs_of_die in zip(("tx", "rx"), points):
        for code, delay, fallback in runs_of_die:
            figures[f"unit_{die}_code{code}_ps"] = 1e12 * delay
            figures[f"unit_{die}_code{code}_from_power_up"] = int(fallback)
        figures[f"unit_{die}_codes_fitted"] = len(runs[die][0])
    return parameters, figures
