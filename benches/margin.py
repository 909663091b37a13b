# ==============================================================================
# margin.py    Sampling margin at the receive pad, data against pilot
# ==============================================================================

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

import measure
import steady
import timing
from characterise import LAUNCH_EDGE_S, LAUNCH_LOAD, LAUNCH_OPTIONS, LAUNCH_STEP_S, transmit_instance
from lane import (FITTED_FIGURES, RESET_S, SETTLED_V, Stimulus, edge_time, hold_lines, lane_codes, neighbour_lines, reset_lines)
from model import Link, Parameters
from model.link_model import NEIGHBOUR_SEEDS, PATTERN_FRAMES, VICTIM_SEED
from model.stages import frame_slots, prbs7_words, transitions
from simulation import (DIES, EDGE_S, BenchError, bias_lines, bias_state, deck_head, half_supply, initial_lines,
                        mismatch_figures, prepare, pwl, run_spice)

RECEIVE_DIE = (DIES[1],)
RX_REFERENCES = ("vrefn_rx", "vrefp_rx")

# The edges are bracketed in steps of BRACKET_UI around the model's, and a side that is not bracketed
# gets one more group a run, at most RUNS runs a point.
BRACKET_UI = 0.025
RUNS = 2
WORST_FRAMES = 1
RETREAT_UI = (0.04, 0.1)
RECOVERY, RECOVERY_FRAMES = "recovery", 2
WARM_FRAMES = 2
STROBE_FRAMES = 3

# Lane run settings, as the lane bench's
MAX_STEP_S = 2.25e-12
MARGIN_OPTIONS = {"reltol": "1e-3"}


# ------------------------------------------------------------------------------
# Serialiser output of the transmit die
# ------------------------------------------------------------------------------
# The bench replays the serialiser's own output fronts into the transistor driver. Two frames of
# alternate bits give every slot boundary that a frame can switch in both directions (slot 1 and
# the precharge slot only fall). A front that ends a run of two bits or more leaves about 1.7 ps
# later (tt), so a third frame of pairs gives that shift for each direction, and a fourth frame is
# predicted from the three and its residual printed.

REPLAY_WORDS = ([0, 1, 0, 1, 0, 1, 0, 1], [1, 0, 1, 0, 1, 0, 1, 0], [0, 0, 1, 1, 0, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 1])
# The lane's step and tolerance, so the replay carries the fronts that the lane's transmit die makes.
# At 1 ps and reltol 1e-4 the table moved by at most 1.2 ps (tt) for 1.8 times the CPU.
REPLAY_STEP_S, REPLAY_OPTIONS = LAUNCH_STEP_S, LAUNCH_OPTIONS


def replay_deck(corner, state, phase):
    vdd, frame = corner.vdd, corner.frame_s
    clock, edges = [(0.0, 0.0)], [LAUNCH_EDGE_S + index * frame for index in range(len(REPLAY_WORDS))]
    for rise in edges:
        clock += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + frame / 2, vdd), (rise + frame / 2 + EDGE_S, 0.0)]
    data = []
    for bit in range(8):
        level = vdd * REPLAY_WORDS[0][bit]
        points = [(0.0, level)]
        for index, word in enumerate(REPLAY_WORDS[1:], start=1):
            value = vdd * word[bit]
            if value != level:
                at = edges[index] - frame / 2
                points += [(at, level), (at + EDGE_S, value)]
                level = value
        data.append(f"Vd{bit} d{bit} 0 {pwl(points)}")
    stop = edges[-1] + frame + 0.4 * frame
    step = f"{1e12 * REPLAY_STEP_S:g}p"
    lines = [deck_head(corner, "serialiser output fronts at the trained code and phase", REPLAY_OPTIONS),
             *(f"Vref_{name} {name} 0 {state[name]:.6g}" for name in ("vrefn_tx", "vrefp_tx")),
             f"Vwclk wclk 0 {pwl(clock)}", *data, transmit_instance(corner, phase), *LAUNCH_LOAD,
             f".tran {step} {stop:.4e} 0 {step}", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata replay.txt v(xtx.sout) v(v_tx)", "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines), edges


@dataclass
class Fronts:
    """Serialiser output fronts against the frame's pilot front: offset_s[slot][direction] with +1
    rising and -1 falling, the shift of a front that ends a longer run for each direction, the
    pilot's latency after its word-clock edge, and each direction's edge from 0 to the rail."""
    offset_s: dict
    after_run_s: dict
    latency_s: float
    edge_s: dict
    residual_s: float

    def at(self, slots, slot):
        """A front's time after its frame's pilot, for the frame's slot levels."""
        direction = 1 if slots[slot] > slots[slot - 1] else -1
        longer = slot >= 2 and slots[slot - 1] == slots[slot - 2]
        return self.offset_s[slot][direction] + (self.after_run_s[direction] if longer else 0.0)


def train_fronts(time, signal, level, words, after):
    """Crossings of consecutive frames from after on: for each frame, its slot boundaries as
    (slot, direction, time), pilot first. Every frame starts from a low line, so the crossings must
    follow the frames' transitions exactly, and a frame may run past the next word-clock edge."""
    times, directions = timing.signed_edges(time, signal, level)
    times, directions = times[times > after], directions[times > after]
    found, at = [], 0
    for word in words:
        sent = transitions(frame_slots(np.asarray(word)))
        slots = [slot for slot in range(len(sent)) if sent[slot]]
        expected = [int(sent[slot]) for slot in slots]
        got = list(directions[at:at + len(slots)])
        if got != expected:
            raise BenchError(f"the frame {list(word)} crossed {got} where {expected} were sent")
        found.append([(slot, direction, float(moment))
                      for slot, direction, moment in zip(slots, expected, times[at:at + len(slots)])])
        at += len(slots)
    if at != len(times):
        raise BenchError(f"{len(times) - at} crossings follow the last frame")
    return found


def edge_duration(time, signal, high, at, direction, reach):
    """Full-swing time of a linear edge with the same 20 to 80 % time as the front crossing at at."""
    marks = []
    for fraction in (0.2, 0.8):
        found = measure.crossings(time, signal, fraction * high, rising=direction > 0)
        near = found[np.abs(found - at) < reach]
        if len(near) != 1:
            raise BenchError(f"the front at {1e12 * at:.1f} ps has {len(near)} crossings of {fraction:.0%}")
        marks.append(near[0])
    return abs(marks[1] - marks[0]) / 0.6


def replay_fronts(time, sout, high, edges, ui):
    """The fronts table from the first two frames, the shift after a longer run from the third, and
    the fourth frame's worst residual against them."""
    found = train_fronts(time, sout, high / 2, REPLAY_WORDS, edges[0])
    offsets, durations, latencies = {}, {1: [], -1: []}, []
    for start, fronts in zip(edges[:2], found[:2]):
        pilot = fronts[0][2]
        latencies.append(pilot - start)
        for slot, direction, at in fronts:
            durations[direction].append(edge_duration(time, sout, high, at, direction, 0.4 * ui))
            if slot:
                offsets.setdefault(slot, {})[direction] = at - pilot
    missing = [(slot, direction) for slot in range(1, 10) for direction in ((-1,) if slot in (1, 9) else (1, -1))
               if direction not in offsets.get(slot, {})]
    if missing:
        raise BenchError(f"the replay frames left slot boundaries untimed: {missing}")

    shifts = {1: [], -1: []}
    pilot = found[2][0][2]
    for slot, direction, at in found[2][1:]:
        if slot >= 2:
            shifts[direction].append(at - pilot - offsets[slot][direction])
    if not shifts[1] or not shifts[-1]:
        raise BenchError("the third replay frame ends no longer run in each direction")
    fronts = Fronts(offsets, {key: float(np.mean(values)) for key, values in shifts.items()},
                    float(np.mean(latencies)), {key: float(np.mean(values)) for key, values in durations.items()}, 0.0)

    slots = frame_slots(np.asarray(REPLAY_WORDS[3]))
    pilot = found[3][0][2]
    fronts.residual_s = float(max(abs(at - pilot - fronts.at(slots, slot)) for slot, _, at in found[3][1:]))
    return fronts


def serialiser_fronts(corner, state, phase):
    deck, edges = replay_deck(corner, state, phase)
    run_spice(corner, "replay", deck)
    time, vectors = measure.read_wrdata(corner.folder / "replay.txt", ["sout", "pad"])
    return replay_fronts(time, vectors["sout"], corner.vdd, edges, corner.ui_s)


# ------------------------------------------------------------------------------
# Narrowest pilot
# ------------------------------------------------------------------------------
# A pilot followed by a 0 in D0 is a pulse, and the receive chain narrows it a unit at a time, faster
# the narrower it is, until STOP no longer fires. Data early against the pilot narrow it, so this
# bounds the early side where D0 is 0. After the warm-up the lane deck takes frames of zeros, D0
# earlier in each. A frame whose pilot dies leaves the chain uncleared, so only the frames up to the
# first that fails are read.

LADDER_UI = (0.08, 0.12, 0.16, 0.20, 0.24)


def pilot_widths(time, node0, strobe, level, starts, frame_s):
    """Each ladder frame's pilot width at node 0 and whether the frame strobed, up to and including the
    first frame that did not."""
    if time[-1] < starts[-1] + 1.4 * frame_s:
        raise BenchError("the ladder run ends before its last frame's strobe")
    rises = measure.crossings(time, node0, level, rising=True)
    falls = measure.crossings(time, node0, level, rising=False)
    strobes = measure.crossings(time, strobe, level, rising=True)
    found = []
    for start in starts:
        rise = rises[(rises > start - frame_s / 4) & (rises < start + frame_s / 2)]
        if len(rise) != 1:
            raise BenchError(f"the ladder frame from {1e12 * start:.0f} ps has {len(rise)} pilots at node 0")
        fall = falls[falls > rise[0]]
        if not len(fall):
            raise BenchError("a ladder pilot never fell at node 0")
        # STOP fires about 8.5 units after node 0, so a frame's strobe lands near a frame later
        fired = bool(np.any((strobes > rise[0] + 0.4 * frame_s) & (strobes < rise[0] + 1.4 * frame_s)))
        found.append((float(fall[0] - rise[0]), fired))
        if not fired:
            break
    return found


def narrowest_pilot(found):
    """Half-way between the narrowest pilot that strobed and the widest that did not; the narrowest that
    strobed where none failed, and the widest tried where the first failed."""
    passed = [width for width, fired in found if fired]
    failed = [width for width, fired in found if not fired]
    if not found:
        raise BenchError("the ladder read no frame")
    if passed and failed:
        return (min(passed) + max(failed)) / 2
    return min(passed) if passed else max(failed)


def pilot_limit(corner, codes, fronts, bias):
    groups = [warm_group(), *(Group(f"ladder{rung}", -early * corner.ui_s, [ZERO]) for rung, early in enumerate(LADDER_UI))]
    frames = run_frames(groups)
    words = stimulus(frames).victim
    run_spice(corner, "ladder", margin_deck(corner, codes, frames, words, fronts, bias, "ladder", ["xrx.rout"]))
    time, vectors = measure.read_wrdata(corner.folder / "ladder.txt", [*MARGIN_VECTORS, "node0"])
    settled_lead(corner, time, vectors, len(frames))
    starts = [edge_time(frame, corner) + fronts.latency_s for frame in range(WARM_FRAMES, len(frames))]
    found = pilot_widths(time, vectors["node0"], vectors["strobe"], corner.param("vdd_rx") / 2, starts,
                         corner.frame_s)
    return narrowest_pilot(found), found


# ------------------------------------------------------------------------------
# Frames of a run
# ------------------------------------------------------------------------------
# A run is a warm-up at no delay and then groups, each at one data-to-pilot delay. An inside group is
# the whole pattern. An outside group is the model's worst frames there. A frame follows the last
# frame of the group before it rather than its own in the pattern, which moves nothing that the
# model times, because the line rests low for the precharge slot before every pilot.

@dataclass(eq=False)
class Group:
    name: str
    delay_s: float
    frames: list


ZERO = -1


def inside_group(name, delay_s):
    return Group(name, delay_s, list(range(PATTERN_FRAMES)))


def outside_group(name, delay_s, worst):
    return Group(name, delay_s, sorted(worst))


def warm_group():
    return Group("warm", 0.0, list(range(WARM_FRAMES)))


def run_frames(groups):
    """Every frame of a run in order: (group, pattern index)."""
    return [(group, index) for group in groups for index in group.frames]


def arranged(groups):
    """The warm-up, then each side's groups from the pilot outwards, the early side first. A pilot that
    dies leaves the chain uncleared for the next two frames, so two frames at no delay, which are not
    graded, part the sides. Within a side a group that follows a failure lies further out and fails
    anyway."""
    ordered = [warm_group()]
    for side in ("early", "late"):
        own = sorted((group for group in groups if group.name.startswith(side)), key=lambda group: abs(group.delay_s))
        if own and len(ordered) > 1:
            ordered.append(Group(RECOVERY, 0.0, list(range(RECOVERY_FRAMES))))
        ordered += own
    return ordered


def pattern_words():
    victim = prbs7_words(VICTIM_SEED, PATTERN_FRAMES)
    neighbours = [prbs7_words(seed, PATTERN_FRAMES) for seed in NEIGHBOUR_SEEDS]
    return victim, neighbours


def stimulus(frames):
    victim, neighbours = pattern_words()
    def word(words, index):
        return [0] * 8 if index == ZERO else [int(bit) for bit in words[index]]

    return Stimulus(len(frames), [word(victim, index) for _, index in frames],
                    [[word(side, index) for _, index in frames] for side in neighbours])


def replay_points(corner, frames, words, fronts):
    """Corner points of the serialiser output: every frame's pilot at its word-clock edge plus the
    latency, and each boundary it switches at the replayed offset plus its group's delay."""
    high, points, level, last = corner.vdd, [(0.0, 0.0)], 0, -math.inf
    for frame, ((group, _), word) in enumerate(zip(frames, words)):
        pilot = edge_time(frame, corner) + fronts.latency_s
        slots = frame_slots(np.asarray(word))
        sent = transitions(slots)
        for slot, direction in enumerate(sent):
            if not direction:
                continue
            at = pilot + (fronts.at(slots, slot) + group.delay_s if slot else 0.0)
            edge = fronts.edge_s[int(direction)]
            if at - edge / 2 <= last:
                raise BenchError(f"the replayed fronts overlap in frame {frame} at a delay of "
                                 f"{1e12 * group.delay_s:.1f} ps")
            value = high if direction > 0 else 0.0
            points += [(at - edge / 2, high - value), (at + edge / 2, value)]
            last = at + edge / 2
            level = value
    if level:
        raise BenchError("the replay ends high")
    return points


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def margin_deck(corner, codes, frames, words, fronts, bias, name="margin", extra=()):
    """The receive die from its bias block's operating point, behind the transistor driver fed with
    the serialiser's replayed output, both neighbours switching. The run pauses to free the references
    and at the victim's first pilot at the transmit pad to place the neighbours, as the lane's does."""
    stop = edge_time(len(frames) + 0.75, corner)
    high_tx = f"{0.8 * corner.vdd:.4f}"
    half_tx = half_supply(corner, "tx")
    step = f"{1e12 * MAX_STEP_S:g}p"
    saved = ["v_rx", "v_tx", "strobe", *[f"q{bit}" for bit in range(8)], *RX_REFERENCES, *extra]
    lines = [deck_head(corner, f"sampling margin at {corner.name}", MARGIN_OPTIONS),
             *bias_lines(codes, dies=RECEIVE_DIE), *hold_lines(bias, RX_REFERENCES),
             f"Vsout sout 0 {pwl(replay_points(corner, frames, words, fronts))}",
             "Xdrv sout v_tx vdd_tx 0 driver", "Cpad_tx v_tx 0 {150f*cap_tx}",
             *neighbour_lines(corner, stimulus(frames)), *reset_lines(),
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             "Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx",
             *initial_lines(corner, bias, RECEIVE_DIE),
             f".tran {step} {stop:.4e} 0 {step} uic", ".control",
             "save " + " ".join(f"v({net})" for net in saved),
             f"stop when time > {RESET_S:.4e}", "run",
             *(f"alter rhold_{name} = 1e15" for name in RX_REFERENCES),
             "delete all", f"stop when v(v_tx) > {high_tx}", "resume",
             f"meas tran first_pilot when v(v_tx)={half_tx} rise=1 from={RESET_S:.4e}",
             "delete all",
             f"let shift = 1e9 * (first_pilot - {edge_time(0, corner):.4e})", "alter vneighbour_shift dc = $&shift",
             "resume", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt v(v_rx) v(v_tx) v(strobe) " + " ".join(f"v(q{bit})" for bit in range(8)) + " "
             + " ".join(f"v({net})" for net in (*RX_REFERENCES, *extra)),
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


MARGIN_VECTORS = ["pad", "pad_tx", "strobe", *[f"q{bit}" for bit in range(8)], *RX_REFERENCES]


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def settled_lead(corner, time, vectors, count):
    """The receive references must have settled within the warm-up."""
    starts = [edge_time(frame, corner) for frame in range(count)]
    levels = {name: steady.frame_means(time, vectors[name], starts, corner.frame_s) for name in RX_REFERENCES}
    first = steady.first_settled(levels, SETTLED_V, earliest=2)
    if first > WARM_FRAMES:
        raise BenchError(f"the receive references settle only by frame {first}, after the warm-up")
    return first


def frame_words(time, strobe, outputs, level, settle, edges, frame_s):
    """The word captured for each frame, or None where its window holds no strobe or more than one. The
    window is a frame wide, centred where the first frame's strobe came after its word-clock edge, which
    is more than a frame because the pilot crosses the whole receive chain first."""
    strobes = measure.crossings(time, strobe, level, rising=True)
    strobes = strobes[strobes > edges[0]]
    if not len(strobes):
        raise BenchError("the receive die never strobed")
    latency = strobes[0] - edges[0]
    if not 0 < latency < STROBE_FRAMES * frame_s:
        raise BenchError(f"the first strobe came {1e12 * latency:.0f} ps after its word-clock edge")
    found = []
    for edge in edges:
        inside = strobes[(strobes >= edge + latency - frame_s / 2) & (strobes < edge + latency + frame_s / 2)]
        if len(inside) != 1 or inside[0] + settle > time[-1]:
            found.append(None)
            continue
        found.append([int(measure.sample(time, q, inside[0] + settle) > level) for q in outputs])
    return found


def frame_errors(received, sent):
    """The bits of each frame that came wrong; every bit of a frame with no capture."""
    return [list(range(8)) if got is None else [bit for bit, (a, b) in enumerate(zip(got, word)) if a != b]
            for got, word in zip(received, sent)]


def pad_shift(pad_fronts, frames, group, warm):
    """The group's data-to-pilot delay read at the pad: the mean move of its data fronts against its
    pilot, over the frames that the warm-up also carries undelayed."""
    def spacing(position):
        fronts = pad_fronts[position]
        return np.array([at - fronts[0][2] for _, _, at in fronts[1:]])

    moves = []
    for position, (owner, index) in enumerate(frames):
        if owner is not group:
            continue
        reference = [spot for spot, (held, same) in enumerate(frames) if held is warm and same == index]
        if reference:
            moves.extend(spacing(position) - spacing(reference[0]))
    return float(np.mean(moves)) if moves else None


@dataclass
class Result:
    group: Group
    errors: int
    bits: int
    pad_delay_s: float
    wrong: list


def read_run(corner, frames, words, name="margin"):
    time, vectors = measure.read_wrdata(corner.folder / f"{name}.txt", MARGIN_VECTORS)
    vdd_rx = corner.param("vdd_rx")
    settled_lead(corner, time, vectors, len(frames))
    edges = [edge_time(frame, corner) for frame in range(len(frames))]
    received = frame_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)], vdd_rx / 2,
                           0.2 * corner.ui_s, edges, corner.frame_s)
    errors = frame_errors(received, words)
    pad = train_fronts(time, vectors["pad"], corner.vdd / 2, words, edges[0] - corner.frame_s / 2)
    groups = list(dict.fromkeys(group for group, _ in frames))
    warm = groups[0]
    results = []
    for group in groups:
        counted = [position for position, (owner, _) in enumerate(frames) if owner is group]
        shift = 0.0 if group is warm else pad_shift(pad, frames, group, warm)
        wrong = [(frames[position][1], bit) for position in counted for bit in errors[position]]
        results.append(Result(group, len(wrong), 8 * len(counted), shift, wrong))
    return results


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------

@dataclass
class Side:
    """One side of the window: the delays run, as magnitudes, each with the delay read at the pad and
    whether the whole pattern (passed) or the model's worst frames (failed only) were carried."""
    sign: int
    passed: list
    failed: list
    probed: list = dataclasses.field(default_factory=list)

    def best(self):
        return max(self.passed, default=None, key=lambda found: found[0])

    def closest_fail(self):
        return min(self.failed, default=None, key=lambda found: found[0])

    def bracketed(self):
        best, fail = self.best(), self.closest_fail()
        return best is not None and fail is not None and fail[0] > best[0]


def record(sides, result, whole):
    side = sides[result.group.name.split("_")[0]]
    entry = (abs(result.group.delay_s), None if result.pad_delay_s is None else abs(result.pad_delay_s))
    if result.errors:
        side.failed.append(entry)
    elif whole:
        side.passed.append(entry)
    else:
        side.probed.append(entry)


def pad_scaled(side, delay_s):
    """A delay set at the source, read at the pad by the scale of the side's nearest run read there."""
    runs = [found for found in side.passed + side.failed if found[1] is not None and found[0] > 0]
    if not runs:
        return delay_s
    nearest = min(runs, key=lambda found: abs(found[0] - delay_s))
    return delay_s * nearest[1] / nearest[0]


def probes(link, codes, name, sign, delays):
    return [outside_group(f"{name}_probe{index}", sign * delay, link.worst_frames(0, *codes, sign * delay, WORST_FRAMES))
            for index, delay in enumerate(delays)]


def next_groups(link, codes, sides, bracket_s, ui):
    """The groups of the next run for every side that is not bracketed: where the whole pattern failed,
    the pattern again 0.04 and 0.1 UI further in; where every probe passed, the pattern at the
    farthest probe and probes beyond it."""
    groups = []
    for name, side in sides.items():
        if side.bracketed():
            continue
        best, fail = side.best(), side.closest_fail()
        if best is None:
            groups += [inside_group(f"{name}_inside{step}", side.sign * max(fail[0] - retreat * ui, 0.0))
                       for step, retreat in enumerate(RETREAT_UI)]
        else:
            farthest = max(delay for delay, _ in side.probed + side.passed)
            groups.append(inside_group(f"{name}_inside", side.sign * farthest))
            groups += probes(link, codes, name, side.sign, [farthest + 2 * bracket_s, farthest + 4 * bracket_s])
    return groups


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Each side's whole pattern and probes, in brackets from the model's edge (positive further out). The
# late side starts four brackets inside, which costs up to 12.5 ps of its reading.
SEARCH = (("early", -1, -1, (1, 3)), ("late", 1, -4, (-2, 0)))


def first_groups(link, codes, early_s, late_s, bracket_s):
    groups = []
    for name, sign, inside, places in SEARCH:
        edge = early_s if name == "early" else late_s
        groups.append(inside_group(f"{name}_inside", sign * max(edge + inside * bracket_s, 0.0)))
        groups += probes(link, codes, name, sign, [max(edge + place * bracket_s, 0.0) for place in places])
    return groups


def side_figures(side, ui):
    """Passing and failing delay read at the pad, and the bracket's middle where the side has both."""
    best, fail = side.best(), side.closest_fail()
    passed = 0.0 if best is None else (best[1] if best[1] is not None else pad_scaled(side, best[0]))
    failed = None if fail is None else (fail[1] if fail[1] is not None else pad_scaled(side, fail[0]))
    middle = (passed + failed) / 2 if side.bracketed() else passed
    return passed, failed, middle


def scan(link, codes, ui, results):
    """The model's errors against delay and the runs' points, for the margin scan plot."""
    delays = np.arange(-0.6 * ui, 0.6 * ui + 0.5e-12, 1e-12)
    return {"ui_s": ui, "model": [[float(delay), int(link.pattern_errors(0, *codes, float(delay)).sum())]
                                  for delay in delays],
            "runs": [{"group": result.group.name, "delay_s": result.group.delay_s, "pad_delay_s": result.pad_delay_s,
                      "errors": result.errors, "bits": result.bits} for result in results]}


def margin(corner):
    prepare(corner)
    codes, phase, delays, fitted = lane_codes(corner)
    ui = corner.ui_s
    bias = bias_state(corner, codes)
    fronts = serialiser_fronts(corner, bias, phase)
    pilot_min, ladder = pilot_limit(corner, codes, fronts, bias)
    parameters = dataclasses.replace(Parameters.load(corner.folder / "parameters.json"), pulse_min_s=pilot_min)
    link = Link(parameters, mismatch=False)
    link.set_phase(phase)
    early, late = (float(edge[0]) for edge in link.margin_edges_s([0], *codes))
    bracket = BRACKET_UI * ui

    sides = {"early": Side(-1, [], []), "late": Side(1, [], [])}
    groups, results, runs = first_groups(link, codes, early, late, bracket), [], 0
    while groups and runs < RUNS:
        frames = run_frames(arranged(groups))
        words = stimulus(frames).victim
        name = f"margin_{runs}"
        run_spice(corner, name, margin_deck(corner, codes, frames, words, fronts, bias, name))
        found = read_run(corner, frames, words, name)
        for result in found[1:]:
            if result.group.name != RECOVERY:
                record(sides, result, "inside" in result.group.name)
        results += [(runs, result) for result in found]
        runs += 1
        groups = next_groups(link, codes, sides, bracket, ui)
    (corner.folder / "margin_scan.json").write_text(json.dumps(scan(link, codes, ui, [result for _, result in results]),
                                                               indent=1))

    early_pass, early_fail, early_middle = side_figures(sides["early"], ui)
    late_pass, late_fail, late_middle = side_figures(sides["late"], ui)
    measured = (early_middle + late_middle) / ui
    model_margin = (early + late) / ui
    warm = [result for _, result in results if result.group.name == "warm"]
    figures = {"code_tx": codes[0], "code_rx": codes[1], "code_phase": phase,
               "unit_tx_ps": 1e12 * delays[0], "unit_rx_ps": 1e12 * delays[1],
               "margin_ui": (early_pass + late_pass) / ui,
               "margin_early_ps": 1e12 * early_pass, "margin_late_ps": 1e12 * late_pass,
               "margin_middle_ui": measured,
               "margin_bracketed_sides": sum(side.bracketed() for side in sides.values()),
               "margin_runs": runs, "warm_bit_errors": sum(result.errors for result in warm),
               "model_margin_ui": model_margin, "model_early_ps": 1e12 * early, "model_late_ps": 1e12 * late,
               "model_error_pct": 100 * abs(model_margin - measured) / measured if measured > 0 else 100.0,
               "model_error_signed_pct": 100 * (model_margin - measured) / measured if measured > 0 else 100.0,
               "bracket_ps": 1e12 * bracket, "pilot_min_ps": 1e12 * pilot_min,
               "ladder_frames": len(ladder), "ladder_narrowest_ps": 1e12 * min(width for width, _ in ladder),
               "replay_latency_ps": 1e12 * fronts.latency_s, "replay_rise_ps": 1e12 * fronts.edge_s[1],
               "replay_fall_ps": 1e12 * fronts.edge_s[-1], "replay_residual_ps": 1e12 * fronts.residual_s,
               "margin_bits_checked": min((result.bits for _, result in results
                                           if "inside" in result.group.name), default=0)}
    if early_fail is not None:
        figures["margin_early_fail_ps"] = 1e12 * early_fail
    if late_fail is not None:
        figures["margin_late_fail_ps"] = 1e12 * late_fail
    for run, result in results:
        if result.group.name not in ("warm", RECOVERY):
            figures[f"run{run}_{result.group.name}_delay_ps"] = 1e12 * result.group.delay_s
            figures[f"run{run}_{result.group.name}_errors"] = result.errors
    shown = (*FITTED_FIGURES, "crosstalk_same_ps", "crosstalk_opposite_ps", "receiver_rise_ps", "receiver_fall_ps",
             "pad_edge_ps")
    figures |= {name: fitted[name] for name in shown if name in fitted} | mismatch_figures(corner)
    figures |= {f"cpu_{name}_s": spent for name, spent in corner.run_cpu_s.items() if name.startswith("margin")}
    return figures
