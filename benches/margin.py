# ==============================================================================
# margin.py    Sampling margin at the receive pad, data against pilot
# ==============================================================================

import json
import math
from dataclasses import dataclass, field

import numpy as np

import measure
import steady
import timing
from chains import STOP_RAMP
from characterise import LAUNCH_EDGE_S, LAUNCH_LOAD, LAUNCH_OPTIONS, LAUNCH_STEP_S, transmit_instance
from lane import (FIRST_EDGE_S, FITTED_FIGURES, NEIGHBOUR_OHM, RESET_S, SETTLED_V, edge_time, hold_lines,
                  lane_codes, reset_lines)
from model import Link, Parameters
from model.link_model import NEIGHBOUR_SEEDS, PATTERN_FRAMES, VICTIM_SEED
from model.stages import frame_slots, prbs7_words, transitions
from simulation import (DIES, EDGE_S, BenchError, Session, bias_lines, bias_state, deck_head, half_supply,
                        initial_lines, meas_values, mismatch_figures, nrz_points, prepare, pwl, run_spice)

RECEIVE_DIE = (DIES[1],)
RX_REFERENCES = ("vrefn_rx", "vrefp_rx")

# Each side's edge is bracketed to RESOLUTION_S on the delays set, which keeps the bracket read at
# the pad within 1.5 ps. No delay beyond REACH_UI is tried.
RESOLUTION_S = 1.4e-12
REACH_UI = 0.6
# The model ranks the frames, but the transistors' worst frame can be another within a ps or two of
# it, so a probe carries every frame that near the model's worst.
PROBE_FRAMES, PROBE_SPREAD_S = 3, 1.5e-12
WARM_FRAMES = 2
STROBE_FRAMES = 3
SETTLE_UI = 0.2
MAX_FRAMES = 200
# A reset ahead of a frame starts after the capture of the frame two before it, at every corner, and
# ends as the chain is released between frames, before the pilot reaches node 0.
RESET_LEAD_S, RELEASE_LEAD_S = 0.6e-9, 80e-12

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
# Frames and their sources
# ------------------------------------------------------------------------------
# The run is steered while it runs. Every frame has its own sources, the replayed serialiser output
# and both neighbours, each in series with those of the other frames, and a frame's sources are set
# while the run is paused before the frame starts. Every frame starts and ends on a low line, so the
# sum is the whole stimulus. A group is the warm-up, a probe (the model's worst frame at one delay),
# the whole pattern at one delay, or a filler at no delay that parts the groups.

@dataclass(eq=False)
class Group:
    kind: str
    side: str
    delay_s: float
    frames: list
    positions: list = field(default_factory=list)


def pattern_words():
    victim = prbs7_words(VICTIM_SEED, PATTERN_FRAMES)
    neighbours = [prbs7_words(seed, PATTERN_FRAMES) for seed in NEIGHBOUR_SEEDS]
    return victim, neighbours


def frame_points(corner, frame, word, delay_s, fronts):
    """Corner points of the serialiser output for one frame: its pilot at its word-clock edge plus the
    latency, and each boundary it switches at the replayed offset plus the delay, 0 V outside."""
    high, points, level, last = corner.vdd, [(0.0, 0.0)], 0, -math.inf
    pilot = edge_time(frame, corner) + fronts.latency_s
    slots = frame_slots(np.asarray(word))
    for slot, direction in enumerate(transitions(slots)):
        if not direction:
            continue
        at = pilot + (fronts.at(slots, slot) + delay_s if slot else 0.0)
        edge = fronts.edge_s[int(direction)]
        if at - edge / 2 <= last:
            raise BenchError(f"the replayed fronts overlap in frame {frame} at a delay of {1e12 * delay_s:.1f} ps")
        value = high if direction > 0 else 0.0
        points += [(at - edge / 2, high - value), (at + edge / 2, value)]
        last, level = at + edge / 2, value
    if level:
        raise BenchError("a replayed frame ends high")
    if last >= edge_time(frame + 1, corner) + fronts.latency_s - fronts.edge_s[1] / 2:
        raise BenchError(f"frame {frame} at a delay of {1e12 * delay_s:.1f} ps runs into the next pilot")
    return points


def neighbour_points(corner, frame, word, shift_s):
    """A neighbour's frame, its pilot with the victim's at the transmit pad; quiet in frame 0, while
    the run measures where that is."""
    if frame == 0:
        return [(0.0, 0.0), (1e-9, 0.0)]
    return nrz_points(measure.frame_slots(list(word)), edge_time(frame, corner) + shift_s - EDGE_S / 2, corner.ui_s,
                      EDGE_S, corner.vdd)


def reset_points(corner, resets, pilot_s):
    """The receive die's reset: high from the start to RESET_S, then a pulse ahead of each frame in resets,
    from RESET_LEAD_S before its word-clock edge until RELEASE_LEAD_S before its pilot reaches node 0,
    pilot_s after the edge. The frame before is undelayed, so its last front has passed node 0 by then."""
    high = corner.param("vdd_rx")
    points = [(0.0, high), (RESET_S, high), (RESET_S + EDGE_S, 0.0)]
    for frame in sorted(resets):
        start, end = edge_time(frame, corner) - RESET_LEAD_S, edge_time(frame, corner) + pilot_s - RELEASE_LEAD_S
        points += [(start, 0.0), (start + EDGE_S, high), (end, high), (end + EDGE_S, 0.0)]
    return points


def vector(points):
    return "[ " + " ".join(f"{time:.6e} {value:.5g}" for time, value in points) + " ]"


def series_lines(prefix, top, count):
    """count sources in series from top to ground, one a frame, each quiet until it is set."""
    nets = [top, *(f"{prefix}{frame}" for frame in range(1, count)), "0"]
    return [f"V{prefix}{frame} {nets[frame]} {nets[frame + 1]} PWL(0 0 1n 0)" for frame in range(count)]


SIDES = "ab"
SEARCH_VECTORS = ["strobe", *[f"q{bit}" for bit in range(8)], "node0"]
MARGIN_VECTORS = ["pad", "pad_tx", "strobe", *[f"q{bit}" for bit in range(8)], *RX_REFERENCES, "node0"]
MARGIN_NETS = ["v_rx", "v_tx", "strobe", *[f"q{bit}" for bit in range(8)], *RX_REFERENCES, "xrx.rout"]
SEARCH_NETS = ["strobe", *[f"q{bit}" for bit in range(8)], "xrx.rout"]


def margin_deck(corner, codes, bias, frames):
    """The receive die from its bias block's operating point, behind the transistor driver fed by the
    frames' sources, both neighbours switching into the channel. The run is paused and steered from
    outside, so the deck holds no control block."""
    stop = edge_time(frames + 1, corner)
    step = f"{1e12 * MAX_STEP_S:g}p"
    lines = [deck_head(corner, f"sampling margin at {corner.name}", MARGIN_OPTIONS),
             *bias_lines(codes, dies=RECEIVE_DIE), *hold_lines(bias, RX_REFERENCES), STOP_RAMP,
             *series_lines("v", "sout", frames),
             "Xdrv sout v_tx vdd_tx 0 driver", "Cpad_tx v_tx 0 {150f*cap_tx}"]
    for side in SIDES:
        lines += [*series_lines(side, f"{side}src", frames), f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}", f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    lines += [*reset_lines(),
              "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
              "Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx",
              *initial_lines(corner, bias, RECEIVE_DIE),
              f".tran {step} {stop:.4e} 0 {step} uic", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading frames
# ------------------------------------------------------------------------------

def settled_lead(corner, time, vectors, count):
    """The receive references must have settled within the warm-up."""
    starts = [edge_time(frame, corner) for frame in range(count)]
    levels = {name: steady.frame_means(time, vectors[name], starts, corner.frame_s) for name in RX_REFERENCES}
    first = steady.first_settled(levels, SETTLED_V, earliest=2)
    if first > WARM_FRAMES:
        raise BenchError(f"the receive references settle only by frame {first}, after the warm-up")
    return first


def strobe_latency(time, strobe, level, first_edge, frame_s):
    """The first strobe after the first word-clock edge, which comes more than a frame later because the
    pilot crosses the whole receive chain first; None before it has come."""
    strobes = measure.crossings(time, strobe, level, rising=True)
    strobes = strobes[strobes > first_edge]
    if not len(strobes):
        if time[-1] > first_edge + STROBE_FRAMES * frame_s:
            raise BenchError("the receive die never strobed")
        return None
    latency = strobes[0] - first_edge
    if not 0 < latency < STROBE_FRAMES * frame_s:
        raise BenchError(f"the first strobe came {1e12 * latency:.0f} ps after its word-clock edge")
    return latency


def frame_words(time, strobe, outputs, level, settle, edges, latency, frame_s):
    """The word captured for each frame, or None where its window, a frame wide and centred at the
    latency after its word-clock edge, holds no strobe or more than one."""
    strobes = measure.crossings(time, strobe, level, rising=True)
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


def first_pilot(time, node0, level, first_edge, frame_s):
    """The first frame's pilot at node 0 after its word-clock edge."""
    rises = measure.crossings(time, node0, level, rising=True)
    rises = rises[(rises > first_edge) & (rises < first_edge + frame_s / 2)]
    if not len(rises):
        raise BenchError("the first pilot never reached node 0")
    return float(rises[0] - first_edge)


def readable(edge_s, latency_s, frame_s, settle_s):
    """The time from which a frame's capture window is wholly in the run."""
    return edge_s + latency_s + frame_s / 2 + settle_s


def pilot_widths(time, node0, level, starts, frame_s):
    """The width at node 0 of each frame's pilot, which rises within a receiver delay of the given time
    (its crossing at the pad); where D0 is 1 the width runs on to the next fall."""
    rises = measure.crossings(time, node0, level, rising=True)
    falls = measure.crossings(time, node0, level, rising=False)
    found = []
    for start in starts:
        rise = rises[(rises > start - 0.02 * frame_s) & (rises < start + 0.06 * frame_s)]
        if len(rise) != 1:
            raise BenchError(f"the frame from {1e12 * start:.0f} ps has {len(rise)} pilots at node 0")
        fall = falls[falls > rise[0]]
        if not len(fall):
            raise BenchError("a pilot never fell at node 0")
        found.append(float(fall[0] - rise[0]))
    return found


def pad_delay(pad_fronts, plan, group):
    """The group's data-to-pilot delay read at the pad: the mean move of its data fronts against its
    pilot, over its frames that the run also carries undelayed; None where none is."""
    def spacing(position):
        fronts = pad_fronts[position]
        return np.array([at - fronts[0][2] for _, _, at in fronts[1:]])

    moves = []
    for position in group.positions:
        index = plan[position][1]
        same = [spot for spot, (owner, held) in enumerate(plan) if held == index and owner.delay_s == 0.0]
        if same:
            moves.extend(spacing(position) - spacing(same[0]))
    return float(np.mean(moves)) if moves else None


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------
# A side's search runs on the results of its groups, magnitudes of delay with whether each passed,
# and ends with a whole pattern passing no more than RESOLUTION_S inside a failure.

@dataclass
class Outcome:
    kind: str
    delay_s: float
    passed: bool


def next_group(outcomes, model_s, reach_s, patterns_only=False):
    """("probe" or "pattern", delay) for the side's next group, or None where the side is done. A probe
    that passed counts only where it carried every frame that has failed a whole pattern on the side,
    which the caller leaves out of outcomes otherwise. With patterns_only every step is a whole
    pattern."""
    kind, delay = next_step(outcomes, model_s, reach_s) or (None, None)
    if kind is None:
        return None
    return ("pattern" if patterns_only else kind), delay


def next_step(outcomes, model_s, reach_s):
    """The whole pattern runs first at the model's edge. Where it fails, it retreats by RESOLUTION_S,
    twice, and then doubles the step. Where it passes, a probe looks beyond it, the step doubling with
    every pattern that passes further out, and the whole pattern follows to any delay where a probe
    passed. A frame can pass alone and fail inside the pattern, so once a whole pattern has failed
    beyond the last that passed, the gap between them is halved with whole patterns alone. Done once a
    whole pattern passes with a failure no more than RESOLUTION_S beyond it."""
    fails = [found.delay_s for found in outcomes if not found.passed]
    high = min(fails, default=None)
    below = [found for found in outcomes if found.passed and (high is None or found.delay_s < high)]
    patterns = [found.delay_s for found in below if found.kind == "pattern"]
    low = max(patterns, default=None)
    if low is None:
        if high is None:
            return "pattern", min(max(model_s, 0.0), reach_s)
        if high <= 0:
            raise BenchError("the whole pattern fails with no delay")
        # the model's edge is most often within two steps, so the retreat doubles only after them
        return "pattern", max(high - RESOLUTION_S * 2 ** max(len(fails) - 2, 0), 0.0)
    if high is not None and high - low <= RESOLUTION_S * 1.0001:
        return None
    probes = [found.delay_s for found in below if found.kind == "probe" and found.delay_s > low]
    if probes:
        return "pattern", max(probes)
    if high is None:
        if low >= reach_s:
            return None
        return "probe", min(low + RESOLUTION_S * 2 ** (len(patterns) - 1), reach_s)
    if any(found.kind == "pattern" and not found.passed and found.delay_s == high for found in outcomes):
        return "pattern", (low + high) / 2
    return "probe", (low + high) / 2


class Steering:
    """The frames of a run, decided one at a time: the warm-up, then each side's groups, each group
    followed by fillers. A group counts only where the frame before it captured cleanly, and fails
    where one of its frames or the frame after it did not. A failure is followed by fillers until
    one captures cleanly, or by a reset of the receive die where the chain lost step."""

    def __init__(self, link, codes, edges_s, reach_s):
        self.link, self.codes = link, codes
        self.model = dict(zip(("early", "late"), edges_s))
        self.reach_s = reach_s
        self.sides = ["early", "late"]
        self.plan = []
        self.errors = {}
        self.groups = []
        self.resets = set()
        self.lost = set()
        self.tough = {"early": [], "late": []}
        self.distrust = {"early": False, "late": False}
        self.learned = set()
        warm = Group("warm", "", 0.0, list(range(WARM_FRAMES)))
        for index in warm.frames:
            self.add(warm, index)

    def add(self, group, index):
        if group not in self.groups:
            self.groups.append(group)
        group.positions.append(len(self.plan))
        self.plan.append((group, index))

    def clean(self, position):
        return position in self.errors and not self.errors[position]

    def verdict(self, group):
        """True, False, or None while it is still open or where it does not count."""
        first, last = group.positions[0], group.positions[-1]
        if any(position not in self.errors for position in group.positions):
            return None
        if first == 0 or not self.clean(first - 1):
            return None
        if len(group.positions) < len(group.frames) or any(self.errors[position] for position in group.positions):
            return False
        if last + 1 in self.errors:
            return not self.errors[last + 1]
        # the frame after is still running, so the group passes for now
        return True

    def outcomes(self, side):
        """The side's counted groups. A probe that passed without a frame that has since failed a whole
        pattern proves nothing about that frame, so it is left out."""
        tough = set(self.tough[side])
        found = []
        for group in self.groups:
            if group.side == side and group.kind in ("probe", "pattern"):
                passed = self.verdict(group)
                if passed is None or (passed and group.kind == "probe"
                                      and (self.distrust[side] or not tough <= set(group.frames))):
                    continue
                found.append(Outcome(group.kind, abs(group.delay_s), passed))
        return found

    def probe_frames(self, side, delay_s):
        """Each frame that has failed a whole pattern on the side, the latest first because a failing
        probe stops at its first wrong frame, then the model's worst frame at the delay and every frame
        within PROBE_SPREAD_S of it, at most PROBE_FRAMES of them."""
        rooms = self.link.frame_rooms_s(0, *self.codes, delay_s)
        order = [int(frame) for frame in np.argsort(rooms, kind="stable")]
        near = [frame for frame in order[:PROBE_FRAMES] if rooms[frame] <= rooms[order[0]] + PROBE_SPREAD_S]
        return list(dict.fromkeys(self.tough[side][::-1] + near))

    def learn(self):
        """Adds to its side's list the frames of each failed whole pattern that came wrong, up to the
        first one that was not captured at all, after which the chain may have been out of step (its
        last frame where only the frame after it came wrong)."""
        for group in self.groups:
            if group.kind != "pattern" or self.verdict(group) is not False or group in self.learned:
                continue
            self.learned.add(group)
            wrong = []
            for position in group.positions:
                if self.errors[position]:
                    wrong.append(self.plan[position][1])
                    if position in self.lost:
                        break
            wrong = wrong or [self.plan[group.positions[-1]][1]]
            for frame in wrong:
                if frame not in self.tough[group.side]:
                    self.tough[group.side].append(frame)
            # A probe that carried the failing frames and passed at the same delay shows the probes
            # reading the frames kinder than the pattern does, so the side goes on with patterns alone.
            carried = [other for other in self.groups if other.kind == "probe" and other.side == group.side
                       and other.delay_s == group.delay_s and self.verdict(other) and set(wrong) <= set(other.frames)]
            if carried:
                self.distrust[group.side] = True

    def open_group(self):
        """The last group, where it has frames left to run and none of its frames so far, nor the frame
        before it, came wrong."""
        last = self.plan[-1][0]
        if last.kind not in ("probe", "pattern") or len(last.positions) == len(last.frames):
            return None
        before = last.positions[0] - 1
        if any(self.errors.get(position) for position in (before, *last.positions)):
            return None
        return last

    def ready(self):
        """Whether a new group may start at the next frame: the frame before it is a filler, every group
        so far is judged, and the last failure is followed by a clean filler or a reset."""
        if self.plan[-1][0].kind != "filler" or len(self.plan) in self.resets:
            return False
        for group in self.groups:
            if group.kind in ("probe", "pattern") and any(position not in self.errors for position in group.positions):
                return False
        judged = sorted(self.errors)
        dirty = [position for position in judged if self.errors[position]]
        if not dirty:
            return True
        # a frame after a reset starts from a cleared chain, and a group that proves otherwise does not count
        recovered = any(self.clean(position) and self.plan[position][0].kind == "filler"
                        for position in judged if position > dirty[-1])
        return recovered or any(dirty[-1] < reset < len(self.plan) for reset in self.resets)

    def filler(self):
        """A filler at no delay, the same frame as the last probe so that the pad reads its delay. Where a
        frame has failed since the last reset, the receive die is reset ahead of the frame after this
        one, as the logic resets it between its tests: a pilot lost in the chain can leave the chain
        strobing on the wrong front for as long as the frames repeat."""
        last = next((group for group in reversed(self.groups) if group.kind == "probe"), None)
        index = last.frames[0] if last else 0
        group = Group("filler", "", 0.0, [index])
        self.add(group, index)
        # A frame with no capture, or a filler that came wrong, shows the chain itself out of step; a
        # group's wrong bits alone do not.
        upset = [position for position, found in self.errors.items()
                 if position in self.lost or (found and self.plan[position][0].kind == "filler")]
        if upset and max(upset) >= max(self.resets, default=-1):
            self.resets.add(len(self.plan))

    def decide(self):
        """Adds the next frame to the plan; False once every side is done and judged."""
        self.learn()
        group = self.open_group()
        if group:
            self.add(group, group.frames[len(group.positions)])
            return True
        if self.plan[-1][0].kind in ("probe", "pattern", "warm") or not self.ready():
            self.filler()
            return True
        while self.sides:
            side = self.sides[0]
            sign = -1 if side == "early" else 1
            step = next_group(self.outcomes(side), self.model[side], self.reach_s, self.distrust[side])
            if step is None:
                self.sides.pop(0)
                continue
            kind, delay = step
            if kind == "probe":
                group = Group("probe", side, sign * delay, self.probe_frames(side, sign * delay))
            else:
                group = Group("pattern", side, sign * delay, list(range(PATTERN_FRAMES)))
            self.add(group, group.frames[0])
            return True
        if all(group.positions[-1] + 1 in self.errors for group in self.groups if group.kind in ("probe", "pattern")):
            return False
        self.filler()
        return True


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def steered_run(corner, codes, bias, fronts, steering, name="margin"):
    """Runs the receive die, pausing before each frame to read the captures so far and set the next
    frame's sources."""
    victim, neighbours = pattern_words()
    vdd_rx, frame_s = corner.param("vdd_rx"), corner.frame_s
    settle = SETTLE_UI * corner.ui_s
    session = Session(corner, name, margin_deck(corner, codes, bias, MAX_FRAMES))
    shift = None

    def word(index):
        return [int(bit) for bit in victim[index]]

    def commit(position):
        group, index = steering.plan[position]
        points = frame_points(corner, position, word(index), group.delay_s, fronts)
        commands = [f"alter @vv{position}[pwl] = {vector(points)}"]
        if shift is not None:
            commands += [f"alter @v{side}{position}[pwl] = "
                         f"{vector(neighbour_points(corner, position, side_words[index], shift))}"
                         for side, side_words in zip(SIDES, neighbours)]
        session.send(*commands)

    try:
        session.send("set wr_singlescale", "set wr_vecnames",
                     "save " + " ".join(f"v({net})" for net in (*MARGIN_NETS, "stop_ramp")))
        for position in range(len(steering.plan)):
            commit(position)
        session.send(f"stop when time > {RESET_S:.4e}", "run")
        session.send(*(f"alter rhold_{name} = 1e15" for name in RX_REFERENCES), "delete all",
                     f"stop when v(v_tx) > {0.8 * corner.vdd:.4f}", "resume")
        text = session.send(f"meas tran first_pilot when v(v_tx)={half_supply(corner, 'tx')} rise=1 "
                            f"from={RESET_S:.4e}", "delete all")
        shift = meas_values(text, ["first_pilot"])["first_pilot"] - edge_time(0, corner)
        for position in range(len(steering.plan)):
            commit(position)

        latency, pilot = None, None
        while True:
            position = len(steering.plan)
            if position >= MAX_FRAMES:
                raise BenchError(f"the edge search needs more than {MAX_FRAMES} frames")
            pause = edge_time(position, corner) + fronts.latency_s - 2 * max(fronts.edge_s.values())
            session.send(f"stop when v(stop_ramp) gt {pause:.6e}", "resume", "delete all",
                         "wrdata search.txt " + " ".join(f"v({net})" for net in SEARCH_NETS))
            time, vectors = measure.read_wrdata(corner.folder / "search.txt", SEARCH_VECTORS)
            if latency is None:
                latency = strobe_latency(time, vectors["strobe"], vdd_rx / 2, edge_time(0, corner), frame_s)
                if latency is not None:
                    pilot = first_pilot(time, vectors["node0"], vdd_rx / 2, edge_time(0, corner), frame_s)
            if latency is not None:
                ready = [spot for spot in range(position) if spot not in steering.errors
                         and readable(edge_time(spot, corner), latency, frame_s, settle) <= time[-1]]
                if ready:
                    edges = [edge_time(spot, corner) for spot in ready]
                    received = frame_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)],
                                           vdd_rx / 2, settle, edges, latency, frame_s)
                    sent = [word(steering.plan[spot][1]) for spot in ready]
                    steering.errors.update(zip(ready, frame_errors(received, sent)))
                    steering.lost.update(spot for spot, got in zip(ready, received) if got is None)
            resets = len(steering.resets)
            if not steering.decide():
                break
            commit(len(steering.plan) - 1)
            if len(steering.resets) != resets:
                session.send(f"alter @vrst[pwl] = {vector(reset_points(corner, steering.resets, pilot))}")

        # the last frame's fronts reach the pad after the pause that ended the search
        session.send(f"stop when v(stop_ramp) gt {edge_time(len(steering.plan), corner) + frame_s / 2:.6e}",
                     "resume", "delete all", "wrdata margin.txt " + " ".join(f"v({net})" for net in MARGIN_NETS))
    finally:
        session.close()
        plan = [{"kind": group.kind, "side": group.side, "delay_s": group.delay_s, "frame": index,
                 "errors": steering.errors.get(position), "reset": position in steering.resets}
                for position, (group, index) in enumerate(steering.plan)]
        (corner.folder / "margin_plan.json").write_text(json.dumps(plan, indent=0))
    return latency


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def side_result(steering, side, pads):
    """A side's passing whole pattern and nearest failing group beyond it, as set and as read at the
    pad. A frame's move at the pad depends on its words and its neighbours', so both delays take the
    scale of the passing pattern's own reading (1 where the pad could not read it)."""
    counted = [(group, steering.verdict(group)) for group in steering.groups if group.side == side]
    counted = [(group, passed) for group, passed in counted if passed is not None]
    passing = [group for group, passed in counted if passed and group.kind == "pattern"]
    if not passing:
        raise BenchError(f"the whole pattern never passed on the {side} side")
    best = max(passing, key=lambda group: abs(group.delay_s))
    failing = [group for group, passed in counted if not passed and abs(group.delay_s) > abs(best.delay_s)]
    nearest = min(failing, key=lambda group: abs(group.delay_s), default=None)
    read = pads.get(id(best))
    scale = abs(read / best.delay_s) if read is not None and best.delay_s else 1.0
    return (best, nearest, scale * abs(best.delay_s),
            None if nearest is None else scale * abs(nearest.delay_s))


def margin_figures(corner, steering, latency, link, codes, edges_s):
    ui = corner.ui_s
    time, vectors = measure.read_wrdata(corner.folder / "margin.txt", MARGIN_VECTORS)
    settled_lead(corner, time, vectors, len(steering.plan))
    victim, _ = pattern_words()
    words = [[int(bit) for bit in victim[index]] for _, index in steering.plan]
    edges = [edge_time(position, corner) for position in range(len(steering.plan))]
    vdd_rx = corner.param("vdd_rx")
    received = frame_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)], vdd_rx / 2,
                           SETTLE_UI * ui, edges, latency, corner.frame_s)
    found = frame_errors(received, words)
    if any(found[position] != judged for position, judged in steering.errors.items()):
        raise BenchError("the whole run's captures differ from those read while it ran")
    # the last fillers' captures fall after the run's end
    errors = [steering.errors.get(position, []) for position in range(len(steering.plan))]
    pad = train_fronts(time, vectors["pad"], corner.vdd / 2, words, edges[0] - corner.frame_s / 2)
    pads = {id(group): pad_delay(pad, steering.plan, group) for group in steering.groups if group.delay_s}
    pilots = pilot_widths(time, vectors["node0"], vdd_rx / 2, [fronts[0][2] for fronts in pad], corner.frame_s)

    figures, scan_runs, lines = {}, [], []
    middles = {}
    for side, model_s in zip(("early", "late"), edges_s):
        best, nearest, passed, failed = side_result(steering, side, pads)
        figures[f"margin_{side}_ps"] = 1e12 * passed
        if failed is None:
            middles[side], half = passed, None
        else:
            middles[side], half = (passed + failed) / 2, (failed - passed) / 2
            figures[f"margin_{side}_fail_ps"] = 1e12 * failed
            figures[f"margin_{side}_bracket_ps"] = 1e12 * (failed - passed)
            figures[f"model_{side}_error_ps"] = 1e12 * (model_s - middles[side])
        figures[f"margin_{side}_set_ps"] = 1e12 * abs(best.delay_s)
        figures[f"margin_{side}_half_width_ps"] = 1e12 * half if half is not None else float("nan")

    # each group in order, with the frames and bits that came wrong
    count = {}
    for group in steering.groups:
        wrong = [(position, steering.plan[position][1], errors[position]) for position in group.positions
                 if errors[position]]
        after = group.positions[-1] + 1
        if group.kind in ("probe", "pattern") and after < len(errors) and errors[after]:
            wrong.append((after, steering.plan[after][1], errors[after]))
        bits = sum(len(found) for _, _, found in wrong)
        if group.kind in ("probe", "pattern"):
            number = count[group.side, group.kind] = count.get((group.side, group.kind), -1) + 1
            name = f"{group.side}_{group.kind}{number}"
            passed = steering.verdict(group)
            figures[f"{name}_delay_ps"] = 1e12 * group.delay_s
            if pads.get(id(group)) is not None:
                figures[f"{name}_pad_ps"] = 1e12 * pads[id(group)]
            figures[f"{name}_errors"] = bits
            figures[f"{name}_counted"] = int(passed is not None)
            scan_runs.append({"group": name, "delay_s": group.delay_s, "pad_delay_s": pads.get(id(group)),
                              "errors": bits, "bits": 8 * len(group.positions), "counted": passed is not None})
        for position, index, found in wrong:
            lines.append(f"errors in frame {position} (pattern frame {index}, {group.kind} {group.side} at "
                         f"{1e12 * group.delay_s:+.1f} ps): bits {' '.join(str(bit) for bit in found)}")

    # the narrowest pilot at node 0 that fired STOP, and the widest that did not, where D0 is 0
    fired, died = [], []
    for group in steering.groups:
        if group.side == "early" and steering.verdict(group) is not None:
            for position in group.positions:
                if words[position][0] == 0:
                    (died if received[position] is None else fired).append(pilots[position])
    if fired:
        figures["pilot_fired_ps"] = 1e12 * min(fired)
    if died:
        figures["pilot_died_ps"] = 1e12 * max(died)

    measured = (middles["early"] + middles["late"]) / ui
    model_margin = sum(edges_s) / ui
    fillers = [position for position, (group, _) in enumerate(steering.plan) if group.kind == "filler"]
    figures |= {"margin_ui": (figures["margin_early_ps"] + figures["margin_late_ps"]) * 1e-12 / ui,
                "margin_middle_ui": measured, "model_margin_ui": model_margin,
                "model_early_ps": 1e12 * edges_s[0], "model_late_ps": 1e12 * edges_s[1],
                "model_error_pct": 100 * abs(model_margin - measured) / measured,
                "model_error_signed_pct": 100 * (model_margin - measured) / measured,
                "model_error_band_pct": 100 * model_margin / measured * sum(
                    figures[f"margin_{side}_half_width_ps"] for side in ("early", "late")) * 1e-12 / ui / measured,
                "margin_frames": len(steering.plan), "margin_resets": len(steering.resets),
                "margin_probes": sum(group.kind == "probe" for group in steering.groups),
                "margin_patterns": sum(group.kind == "pattern" for group in steering.groups),
                "warm_bit_errors": sum(len(errors[position]) for position in range(WARM_FRAMES)),
                "filler_bit_errors": sum(len(errors[position]) for position in fillers),
                "margin_bits_checked": 8 * PATTERN_FRAMES}
    scan = {"ui_s": ui, "runs": scan_runs,
            "model": [[float(delay), int(link.pattern_errors(0, *codes, float(delay)).sum())]
                      for delay in np.arange(-0.6 * ui, 0.6 * ui + 0.5e-12, 1e-12)]}
    return figures, lines, scan


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def margin(corner):
    prepare(corner)
    codes, phase, delays, fitted = lane_codes(corner)
    ui = corner.ui_s
    bias = bias_state(corner, codes)
    fronts = serialiser_fronts(corner, bias, phase)
    link = Link(Parameters.load(corner.folder / "parameters.json"), mismatch=False)
    link.set_phase(phase)
    edges_s = tuple(float(edge[0]) for edge in link.margin_edges_s([0], *codes))
    steering = Steering(link, codes, edges_s, REACH_UI * ui)
    latency = steered_run(corner, codes, bias, fronts, steering)
    figures, lines, scan = margin_figures(corner, steering, latency, link, codes, edges_s)
    (corner.folder / "margin_scan.json").write_text(json.dumps(scan, indent=1))
    for line in lines:
        print(line)

    figures = {"code_tx": codes[0], "code_rx": codes[1], "code_phase": phase,
               "unit_tx_ps": 1e12 * delays[0], "unit_rx_ps": 1e12 * delays[1], **figures,
               "pulse_min_ps": 1e12 * link.parameters.pulse_min_s,
               "replay_latency_ps": 1e12 * fronts.latency_s, "replay_rise_ps": 1e12 * fronts.edge_s[1],
               "replay_fall_ps": 1e12 * fronts.edge_s[-1], "replay_residual_ps": 1e12 * fronts.residual_s}
    shown = (*FITTED_FIGURES, "crosstalk_same_ps", "crosstalk_opposite_ps", "receiver_rise_ps", "receiver_fall_ps",
             "pad_edge_ps")
    figures |= {name: fitted[name] for name in shown if name in fitted} | mismatch_figures(corner)
    figures |= {f"cpu_{name}_s": spent for name, spent in corner.run_cpu_s.items()
                if name in ("replay", "margin")}
    return figures
