# ==============================================================================
# test_margin.py    Known answers for the margin bench's replay and readings
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

import margin
import simulation
from model import Link, Parameters
from model.stages import frame_slots, transitions

PARAMS = {"process_rx": 0, "vdd_rx": 0.7, "dtemp_rx": 0, "res_tx": 1, "cap_tx": 1, "res_rx": 1, "cap_rx": 1,
          "wire_scale": 1, "mismatch_seed": 0, "ui_ps": 125}
UI = 125e-12
STEP = 0.25e-12


def corner():
    return simulation.Corner("tt", 0.7, 25, dict(PARAMS), Path("header.spice"), Path("cells.spice"), Path("."))


def train(words, pilots, offsets, edge=20e-12, high=0.7, moved=None, after_run=None):
    """A waveform of frames with linear edges: each frame's pilot at its time and every later boundary
    at offsets[slot][direction] after it, plus after_run[direction] where it ends a run of two bits
    or more; moved shifts one (frame, slot) by a time."""
    time = np.arange(0, pilots[-1] + 14 * UI, STEP)
    signal = np.zeros_like(time)
    level = 0.0
    for frame, (word, pilot) in enumerate(zip(words, pilots)):
        slots = frame_slots(np.asarray(word))
        for slot, direction in enumerate(transitions(slots)):
            if not direction:
                continue
            at = pilot + (offsets[slot][int(direction)] if slot else 0.0)
            if after_run and slot >= 2 and slots[slot - 1] == slots[slot - 2]:
                at += after_run[int(direction)]
            if moved and moved[:2] == (frame, slot):
                at += moved[2]
            ramp = np.clip((time - (at - edge / 2)) / edge, 0, 1)
            value = high if direction > 0 else 0.0
            signal = np.where(time >= at - edge / 2, level + (value - level) * ramp, signal)
            level = value
    return time, signal


def table(rise=UI, fall=UI + 3e-12):
    return {slot: {1: slot * rise + 1e-12, -1: slot * fall} for slot in range(1, 10)}


# ------------------------------------------------------------------------------
# Serialiser output fronts
# ------------------------------------------------------------------------------

def test_train_fronts_finds_every_boundary_in_order():
    offsets = table()
    words = margin.REPLAY_WORDS
    pilots = [200e-12 + frame * 10 * UI for frame in range(4)]
    time, signal = train(words, pilots, offsets)
    found = margin.train_fronts(time, signal, 0.35, words, 100e-12)
    assert [entry[0] for entry in found[0]] == list(range(10))
    assert found[1][0][2] == pytest.approx(pilots[1], abs=0.05e-12)
    slot, direction, at = found[1][1]
    assert (slot, direction) == (2, -1)
    assert at - pilots[1] == pytest.approx(offsets[2][-1], abs=0.05e-12)


def test_train_fronts_refuses_a_missing_or_extra_front():
    words = margin.REPLAY_WORDS
    pilots = [200e-12 + frame * 10 * UI for frame in range(4)]
    time, signal = train(words, pilots, table())
    with pytest.raises(simulation.BenchError):
        margin.train_fronts(time, signal, 0.35, [words[0], words[0], words[2], words[3]], 100e-12)
    glitch = signal.copy()
    glitch[-40:-30] = 0.7
    with pytest.raises(simulation.BenchError):
        margin.train_fronts(time, glitch, 0.35, words, 100e-12)


@pytest.mark.parametrize("edge", [12e-12, 30e-12])
def test_edge_duration_is_the_full_swing_of_a_linear_edge(edge):
    time, signal = train([margin.REPLAY_WORDS[0]], [200e-12], table(), edge=edge)
    found = margin.train_fronts(time, signal, 0.35, [margin.REPLAY_WORDS[0]], 100e-12)
    for _, direction, at in found[0][:3]:
        assert margin.edge_duration(time, signal, 0.7, at, direction, 0.4 * UI) == pytest.approx(edge, rel=0.03)


def test_replay_fronts_recovers_the_table_and_the_residual():
    offsets = table()
    edges = [50e-12 + frame * 10 * UI for frame in range(4)]
    pilots = [edge + 180e-12 for edge in edges]
    time, signal = train(margin.REPLAY_WORDS, pilots, offsets, after_run={1: 1.7e-12, -1: -0.6e-12})
    fronts = margin.replay_fronts(time, signal, 0.7, edges, UI)
    assert fronts.after_run_s[1] == pytest.approx(1.7e-12, abs=0.1e-12)
    assert fronts.after_run_s[-1] == pytest.approx(-0.6e-12, abs=0.1e-12)
    assert fronts.latency_s == pytest.approx(180e-12, abs=0.1e-12)
    assert fronts.offset_s[1][-1] == pytest.approx(offsets[1][-1], abs=0.1e-12)
    assert fronts.offset_s[4][1] == pytest.approx(offsets[4][1], abs=0.1e-12)
    assert fronts.offset_s[4][-1] == pytest.approx(offsets[4][-1], abs=0.1e-12)
    assert fronts.residual_s < 0.1e-12
    assert fronts.edge_s[1] == pytest.approx(20e-12, rel=0.03)

    time, signal = train(margin.REPLAY_WORDS, pilots, offsets, moved=(3, 4, 4e-12))
    assert margin.replay_fronts(time, signal, 0.7, edges, UI).residual_s == pytest.approx(4e-12, abs=0.1e-12)



# ------------------------------------------------------------------------------
# Frame sources
# ------------------------------------------------------------------------------

def fronts():
    return margin.Fronts(table(), {1: 2e-12, -1: 1e-12}, 150e-12, {1: 20e-12, -1: 24e-12}, 0.0)


def crossings_of(points, high=0.7):
    """Mid-swing times of a PWL's edges and their directions."""
    found = []
    for (start, low), (end, value) in zip(points, points[1:]):
        if low != value:
            found.append(((start + end) / 2, 1 if value > low else -1))
    return found


def test_a_frame_delays_its_data_and_not_its_pilot():
    here = corner()
    word = [0, 1, 0, 1, 0, 1, 0, 1]
    points = margin.frame_points(here, 3, word, 10e-12, fronts())
    found = crossings_of(points)
    pilot = margin.edge_time(3, here) + 150e-12
    assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0
    assert found[0] == (pytest.approx(pilot, rel=1e-9, abs=1e-16), 1)
    assert found[1][0] - pilot == pytest.approx(table()[1][-1] + 10e-12, rel=1e-9, abs=1e-16)
    assert found[2][0] - pilot == pytest.approx(table()[2][1] + 10e-12, rel=1e-9, abs=1e-16)
    pairs = crossings_of(margin.frame_points(here, 3, [0, 0, 1, 1, 0, 0, 1, 1], 10e-12, fronts()))
    assert pairs[2][0] - pilot == pytest.approx(table()[3][1] + 2e-12 + 10e-12, rel=1e-9, abs=1e-16)
    assert pairs[3][0] - pilot == pytest.approx(table()[5][-1] + 1e-12 + 10e-12, rel=1e-9, abs=1e-16)
    early = crossings_of(margin.frame_points(here, 3, word, -10e-12, fronts()))
    assert early[1][0] - pilot == pytest.approx(table()[1][-1] - 10e-12, rel=1e-9, abs=1e-16)
    assert len(found) == len([slot for slot in transitions(frame_slots(np.asarray(word))) if slot])


def test_a_frame_refuses_fronts_that_overlap_or_reach_the_next_pilot():
    with pytest.raises(simulation.BenchError):
        margin.frame_points(corner(), 0, [0, 1, 0, 1, 0, 1, 0, 1], -120e-12, fronts())
    with pytest.raises(simulation.BenchError):
        margin.frame_points(corner(), 0, [0, 0, 0, 0, 0, 0, 0, 1], 130e-12, fronts())


def test_neighbours_are_quiet_in_the_first_frame_and_follow_the_shift():
    here = corner()
    assert {value for _, value in margin.neighbour_points(here, 0, [1] * 8, 300e-12)} == {0.0}
    found = crossings_of(margin.neighbour_points(here, 2, [0, 1, 1, 0, 0, 0, 0, 0], 300e-12))
    pilot = margin.edge_time(2, here) + 300e-12
    assert [direction for _, direction in found] == [1, -1, 1, -1]
    assert found[0][0] == pytest.approx(pilot, rel=1e-9, abs=1e-16)
    assert found[1][0] == pytest.approx(pilot + UI, rel=1e-9, abs=1e-16)
    assert found[3][0] == pytest.approx(pilot + 4 * UI, rel=1e-9, abs=1e-16)


def test_frame_sources_chain_in_series_to_ground():
    lines = margin.series_lines("v", "sout", 3)
    nets = [line.split()[1:3] for line in lines]
    assert nets == [["sout", "v1"], ["v1", "v2"], ["v2", "0"]]
    assert all(line.startswith(f"Vv{index} ") for index, line in enumerate(lines))
    assert margin.vector([(0.0, 0.0), (1e-9, 0.7)]) == "[ 0.000000e+00 0 1.000000e-09 0.7 ]"


# ------------------------------------------------------------------------------
# Readings of a run
# ------------------------------------------------------------------------------

def strobes(times, words, high=0.7, end=None):
    time = np.arange(0, (end or times[-1] + 400e-12), STEP)
    strobe = np.zeros_like(time)
    outputs = [np.zeros_like(time) for _ in range(8)]
    for at, word in zip(times, words):
        strobe[(time >= at) & (time < at + 100e-12)] = high
        for bit in range(8):
            outputs[bit][time >= at - 50e-12] = high * word[bit]
    return time, strobe, outputs


def test_frame_words_reads_each_frame_and_marks_a_lost_one():
    frame = 10 * UI
    edges = [1.5e-9 + index * frame for index in range(4)]
    sent = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]]
    time, strobe, outputs = strobes([edge + 1400e-12 for edge in edges], sent)
    latency = margin.strobe_latency(time, strobe, 0.35, edges[0], frame)
    assert latency == pytest.approx(1400e-12, abs=STEP)
    assert margin.frame_words(time, strobe, outputs, 0.35, 25e-12, edges, latency, frame) == sent
    time, strobe, outputs = strobes([edges[0] + 1400e-12, edges[1] + 1400e-12, edges[3] + 1400e-12],
                                    [sent[0], sent[1], sent[3]])
    got = margin.frame_words(time, strobe, outputs, 0.35, 25e-12, edges, latency, frame)
    assert got[2] is None and got[3] == sent[3]
    assert margin.frame_errors(got, sent) == [[], [], list(range(8)), []]
    assert margin.frame_errors([[1, 0, 0, 0, 0, 0, 0, 0]], [[0, 0, 0, 0, 0, 0, 0, 1]]) == [[0, 7]]


def test_strobe_latency_waits_for_the_first_strobe_and_refuses_a_silent_die():
    frame = 10 * UI
    time = np.arange(0, 3e-9, STEP)
    assert margin.strobe_latency(time, np.zeros_like(time), 0.35, 1.5e-9, frame) is None
    time = np.arange(0, 1.5e-9 + 3.5 * frame, STEP)
    with pytest.raises(simulation.BenchError):
        margin.strobe_latency(time, np.zeros_like(time), 0.35, 1.5e-9, frame)
    late = np.where(time > 1.5e-9 + 3.2 * frame, 0.7, 0.0)
    with pytest.raises(simulation.BenchError):
        margin.strobe_latency(time, late, 0.35, 1.5e-9, frame)


def test_pad_delay_reads_the_data_move_against_the_same_frame_undelayed():
    base = [(0, 1, 0.0), (1, -1, 125e-12), (3, 1, 375e-12)]
    warm = margin.Group("warm", "", 0.0, [4], [0])
    late = margin.Group("probe", "late", 20e-12, [4], [1])
    early = margin.Group("probe", "early", -20e-12, [4], [2])
    alone = margin.Group("probe", "late", 30e-12, [9], [3])
    plan = [(warm, 4), (late, 4), (early, 4), (alone, 9)]
    moves = [0.0, 7e-12, -5e-12, 3e-12]
    pad = [[(slot, direction, at + (move if slot else 0.0) + 1e-9) for slot, direction, at in base] for move in moves]
    assert margin.pad_delay(pad, plan, late) == pytest.approx(7e-12, rel=1e-9, abs=1e-16)
    assert margin.pad_delay(pad, plan, early) == pytest.approx(-5e-12, rel=1e-9, abs=1e-16)
    assert margin.pad_delay(pad, plan, alone) is None


def test_pilot_widths_reads_each_pilot_at_node_0_and_refuses_a_missing_one():
    frame = 10 * UI
    starts = [1e-9 + index * frame for index in range(3)]
    time = np.arange(0, starts[-1] + frame, STEP)
    node0 = np.zeros_like(time)
    for start, width in zip(starts, (110e-12, 96e-12, 250e-12)):
        node0[(time >= start) & (time < start + width)] = 0.7
    assert margin.pilot_widths(time, node0, 0.35, starts, frame) == pytest.approx([110e-12, 96e-12, 250e-12],
                                                                                  abs=STEP)
    with pytest.raises(simulation.BenchError):
        margin.pilot_widths(time, np.zeros_like(node0), 0.35, starts, frame)


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------

RES = margin.RESOLUTION_S


def outcomes(*found):
    return [margin.Outcome(kind, delay, passed) for kind, delay, passed in found]


@pytest.mark.parametrize("order", [1, -1])
def test_the_search_starts_with_the_pattern_and_probes_beyond_it(order):
    model, reach = 30e-12, 75e-12
    near = lambda value: pytest.approx(value, rel=1e-9, abs=1e-16)
    assert margin.next_group([], model, reach) == ("pattern", near(model))
    found = outcomes(("pattern", model, True))
    assert margin.next_group(found[::order], model, reach) == ("probe", near(model + RES))
    found += outcomes(("probe", model + RES, True))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model + RES))
    found += outcomes(("pattern", model + RES, True))
    assert margin.next_group(found[::order], model, reach) == ("probe", near(model + 3 * RES))
    found += outcomes(("probe", model + 3 * RES, False))
    assert margin.next_group(found[::order], model, reach) == ("probe", near(model + 2 * RES))
    assert margin.next_group(found[::order], model, reach, patterns_only=True) == ("pattern", near(model + 2 * RES))
    found += outcomes(("probe", model + 2 * RES, True))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model + 2 * RES))
    found += outcomes(("pattern", model + 2 * RES, True))
    assert margin.next_group(found[::order], model, reach) is None


@pytest.mark.parametrize("order", [1, -1])
def test_a_failing_pattern_retreats_and_whole_patterns_halve_its_gap(order):
    model, reach = 30e-12, 75e-12
    near = lambda value: pytest.approx(value, rel=1e-9, abs=1e-16)
    found = outcomes(("pattern", model, False))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model - RES))
    found += outcomes(("pattern", model - RES, False))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model - 2 * RES))
    found += outcomes(("pattern", model - 2 * RES, False))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model - 4 * RES))
    found += outcomes(("pattern", model - 4 * RES, True))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model - 3 * RES))
    found += outcomes(("pattern", model - 3 * RES, False))
    assert margin.next_group(found[::order], model, reach) is None
    # a probe that passed inside the gap of a failed pattern leads to the pattern at its delay
    found = outcomes(("pattern", model, True), ("probe", model + 2 * RES, True), ("pattern", model + 4 * RES, False))
    assert margin.next_group(found[::order], model, reach) == ("pattern", near(model + 2 * RES))


def test_the_search_stops_at_its_reach_and_refuses_a_failure_with_no_delay():
    assert margin.next_group([], 80e-12, 75e-12) == ("pattern", 75e-12)
    found = outcomes(("pattern", 70e-12, True), ("probe", 75e-12, True))
    assert margin.next_group(found, 80e-12, 75e-12) == ("pattern", 75e-12)
    assert margin.next_group(found + outcomes(("pattern", 75e-12, True)), 80e-12, 75e-12) is None
    with pytest.raises(simulation.BenchError):
        margin.next_group(outcomes(("probe", 0.0, False)), 0.0, 75e-12)
    with pytest.raises(simulation.BenchError):
        margin.next_group(outcomes(("pattern", 0.0, False)), 0.0, 75e-12)


class FakeLane:
    """Errors of a lane each of whose frames fails beyond its own delay on each side (edge_s, with
    frames of their own in worse). Early the pilot dies: the frame is lost and every frame after it
    spoiled up to a reset, and a reset cuts the capture of the frame before it. Late a bit comes
    wrong and nothing else."""

    def __init__(self, edge_s, worse=None, pattern_s=None):
        self.edge_s, self.worse, self.pattern_s = edge_s, worse or {}, pattern_s or {}

    def errors(self, plan, resets):
        found, lost, spoiled = [], set(), False
        for position, (group, index) in enumerate(plan):
            if position in resets:
                spoiled = False
            side = "early" if group.delay_s < 0 else "late"
            limit = self.worse.get(side, {}).get(index, self.edge_s[side])
            if group.kind == "pattern":
                limit = min(limit, self.pattern_s.get(side, limit))
            wrong = abs(group.delay_s) > limit
            dead = (wrong and side == "early") or spoiled or position + 1 in resets
            found.append(list(range(8)) if dead else [3] if wrong else [])
            if dead:
                lost.add(position)
            spoiled = spoiled or (wrong and side == "early")
        return found, lost


def steer(lane, model=(25e-12, 40e-12), lag=2):
    link = Link(Parameters.typical(), mismatch=False)
    steering = margin.Steering(link, (34, 34), model, 75e-12)
    while True:
        judged, lost = lane.errors(steering.plan, steering.resets)
        known = len(steering.plan) - lag
        steering.errors.update({position: found for position, found in enumerate(judged) if position <= known})
        steering.lost.update(position for position in lost if position <= known)
        if not steering.decide():
            return steering
        assert len(steering.plan) < margin.MAX_FRAMES


def test_steering_brackets_each_side_and_passes_the_whole_pattern_next_to_a_fail():
    # the model's worst late frame is not the lane's: two other frames fail first
    lane = FakeLane({"early": 21.3e-12, "late": 43.8e-12}, {"late": {11: 42.5e-12, 12: 39.2e-12}})
    steering = steer(lane)
    assert 12 in steering.tough["late"] and set(steering.tough["late"]) <= {11, 12}
    for side, edge in (("early", 21.3e-12), ("late", 39.2e-12)):
        best, nearest, passed, failed = margin.side_result(steering, side, {})
        assert best.kind == "pattern" and len(best.positions) == 16
        assert passed <= edge < failed and failed - passed <= RES * 1.0001
    # each group starts after a filler that captured cleanly, so every one of them counts
    for group in steering.groups:
        if group.kind in ("probe", "pattern"):
            before = group.positions[0] - 1
            assert steering.plan[before][0].kind == "filler" and steering.errors[before] == []
            assert steering.verdict(group) is not None
    assert len(steering.plan) < 110
    # a reset follows every lost frame, and a wrong bit alone brings none
    assert steering.resets and all(any(reset > position for reset in steering.resets) for position in steering.lost)
    assert all(steering.plan[position][0].side != "late" for position in steering.lost)
    late = [group.positions[0] for group in steering.groups if group.side == "late"]
    assert not [reset for reset in steering.resets if reset > min(late)]


def test_the_receive_die_is_reset_ahead_of_each_frame_in_its_list():
    here = corner()
    points = margin.reset_points(here, {7, 5}, 350e-12)
    assert points[:3] == [(0.0, 0.7), (margin.RESET_S, 0.7), (margin.RESET_S + margin.EDGE_S, 0.0)]
    edges = [margin.edge_time(frame, here) for frame in (5, 7)]
    rising = [start for (start, low), (_, high) in zip(points, points[1:]) if high > low]
    falling = [start for (start, high), (_, low) in zip(points, points[1:]) if low < high]
    assert rising == pytest.approx([edge - margin.RESET_LEAD_S for edge in edges], rel=1e-9, abs=1e-16)
    assert falling[1:] == pytest.approx([edge + 350e-12 - margin.RELEASE_LEAD_S for edge in edges], rel=1e-9, abs=1e-16)


def test_first_pilot_reads_the_first_rise_at_node_0_and_refuses_none():
    frame = 10 * UI
    time = np.arange(0, 4e-9, STEP)
    node0 = np.where((time > 1.5e-9 + 352e-12) & (time < 1.5e-9 + 480e-12), 0.7, 0.0)
    assert margin.first_pilot(time, node0, 0.35, 1.5e-9, frame) == pytest.approx(352e-12, abs=STEP)
    with pytest.raises(simulation.BenchError):
        margin.first_pilot(time, np.zeros_like(time), 0.35, 1.5e-9, frame)


def test_steering_brackets_the_patterns_edge_where_probes_read_the_frames_kinder():
    # every frame fails 4 ps sooner inside the whole pattern than alone
    lane = FakeLane({"early": 21.3e-12, "late": 43.8e-12}, pattern_s={"late": 39.8e-12})
    steering = steer(lane)
    best, nearest, passed, failed = margin.side_result(steering, "late", {})
    assert passed <= 39.8e-12 < failed and failed - passed <= RES * 1.0001
    assert best.kind == "pattern" and len(steering.plan) < 110


def test_steering_drops_a_group_whose_frame_before_was_spoiled():
    link = Link(Parameters.typical(), mismatch=False)
    steering = margin.Steering(link, (34, 34), (25e-12, 40e-12), 75e-12)
    filler = margin.Group("filler", "", 0.0, [0])
    probe = margin.Group("probe", "late", 40e-12, [3])
    for group in (filler, probe, margin.Group("filler", "", 0.0, [3])):
        steering.add(group, group.frames[0])
    steering.errors.update({0: [], 1: [], 2: [1], 3: [], 4: []})
    assert steering.verdict(probe) is None
    steering.errors[2] = []
    assert steering.verdict(probe) is True
    steering.errors[4] = [5]
    assert steering.verdict(probe) is False


def test_a_side_takes_its_widest_passing_pattern_and_the_nearest_fail_beyond():
    link = Link(Parameters.typical(), mismatch=False)
    steering = margin.Steering(link, (34, 34), (25e-12, 40e-12), 75e-12)
    groups = [margin.Group("pattern", "late", 40e-12, list(range(16))),
              margin.Group("pattern", "late", 41.4e-12, list(range(16))),
              margin.Group("probe", "late", 44e-12, [3]), margin.Group("probe", "late", 42.5e-12, [3])]
    position = len(steering.plan)
    for group in groups:
        steering.add(margin.Group("filler", "", 0.0, [0]), 0)
        for index in group.frames:
            steering.add(group, index)
    steering.add(margin.Group("filler", "", 0.0, [0]), 0)
    steering.errors = {spot: [] for spot in range(len(steering.plan))}
    for group in groups[2:]:
        steering.errors[group.positions[0]] = [2]
    pads = {id(groups[1]): 41.0e-12, id(groups[3]): 42.0e-12}
    best, nearest, passed, failed = margin.side_result(steering, "late", pads)
    assert best is groups[1] and nearest is groups[3]
    # both read at the scale of the passing pattern's own reading at the pad
    assert (passed, failed) == pytest.approx((41.0e-12, 42.5e-12 * 41.0 / 41.4), rel=1e-9, abs=1e-16)
    assert position == margin.WARM_FRAMES
    with pytest.raises(simulation.BenchError):
        margin.side_result(steering, "early", pads)


# ------------------------------------------------------------------------------
# Capture flop
# ------------------------------------------------------------------------------

def flop_case(kind, value, gap, took, clock=200e-12):
    time = np.arange(0, 400e-12, STEP)
    clki = np.where(time >= clock, 0.7, 0.0)
    at = clock - gap if kind == "setup" else clock + gap
    start, end = (1 - value, value) if kind == "setup" else (value, 1 - value)
    d = np.where(time >= at, 0.7 * end, 0.7 * start)
    q = np.full_like(time, 0.7 * (value if took else 1 - value))
    return time, d, clki, q


def test_flop_margins_read_each_case_against_its_own_clock():
    import flop

    cases = [("setup", 1, -10e-12), ("setup", 0, -20e-12), ("hold", 1, 5e-12)]
    waves = [flop_case("setup", 1, 12e-12, True), flop_case("setup", 0, 3e-12, False),
             flop_case("hold", 1, -4e-12, False)]
    time = waves[0][0]
    vectors = {}
    for number, (_, d, clki, q) in enumerate(waves):
        vectors |= {f"d{number}": d, f"clki{number}": clki, f"q{number}": q}
    found = flop.flop_margins(time, vectors, cases, 0.35)
    assert [kind for kind, _, _ in found] == ["setup", "setup", "hold"]
    assert [gap for _, gap, _ in found] == pytest.approx([12e-12, 3e-12, -4e-12], abs=STEP)
    assert [took for _, _, took in found] == [True, False, False]
    vectors["d1"] = np.zeros_like(time)
    with pytest.raises(simulation.BenchError):
        flop.flop_margins(time, vectors, cases, 0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_flop_boundary_takes_the_worse_value_and_refuses_no_boundary(order):
    import flop

    found = [(("setup", 15e-12, True), 1), (("setup", 11e-12, True), 1), (("setup", 10e-12, False), 1),
             (("setup", 13e-12, True), 0), (("setup", 12e-12, False), 0)][::order]
    assert flop.boundary(found, "setup") == pytest.approx((12.5e-12, 1e-12), rel=1e-9, abs=1e-16)
    with pytest.raises(simulation.BenchError):
        flop.boundary([(("hold", 5e-12, True), 1), (("hold", 6e-12, True), 0), (("hold", 2e-12, False), 0)][::order],
                      "hold")
    with pytest.raises(simulation.BenchError):
        flop.boundary([(("setup", 5e-12, True), 1), (("setup", 8e-12, False), 1), (("setup", 9e-12, True), 0),
                       (("setup", 1e-12, False), 0)][::order], "setup")


# ------------------------------------------------------------------------------
# Model edges
# ------------------------------------------------------------------------------

def test_model_edges_bound_the_error_free_delays():
    link = Link(Parameters.typical(), mismatch=False)
    codes = (34, 34)
    early, late = (float(edge[0]) for edge in link.margin_edges_s([0], *codes))
    assert 20e-12 < early < UI and 20e-12 < late < UI
    assert link.pattern_errors(0, *codes, late - 0.5e-12).sum() == 0
    assert link.pattern_errors(0, *codes, late + 1e-12).sum() > 0
    assert link.pattern_errors(0, *codes, -early + 0.5e-12).sum() == 0
    assert link.pattern_errors(0, *codes, -early - 1e-12).sum() > 0
    assert link.margins_ui([0], *codes)[0] == pytest.approx((early + late) / UI, rel=1e-9, abs=1e-16)


def test_worst_frames_are_the_ones_that_fail_first():
    link = Link(Parameters.typical(), mismatch=False)
    codes = (34, 34)
    _, late = (float(edge[0]) for edge in link.margin_edges_s([0], *codes))
    errors = link.pattern_errors(0, *codes, late + 1e-12)
    worst = link.worst_frames(0, *codes, late + 1e-12, 2)
    assert errors[worst[0]] > 0
    assert len(set(worst)) == 2


def test_a_narrowest_pilot_bounds_the_early_edge_in_the_model():
    import dataclasses

    codes = (34, 34)
    plain = Link(Parameters.typical(), mismatch=False)
    early, late = (float(edge[0]) for edge in plain.margin_edges_s([0], *codes))
    limited = Link(dataclasses.replace(Parameters.typical(), pulse_min_s=100e-12), mismatch=False)
    bounded, same = (float(edge[0]) for edge in limited.margin_edges_s([0], *codes))
    assert same == pytest.approx(late, rel=1e-9, abs=1e-16)
    assert 10e-12 < bounded < early - 10e-12
    errors = limited.pattern_errors(0, *codes, -bounded - 1e-12)
    assert errors.max() == 8
    assert errors[limited.worst_frames(0, *codes, -bounded - 1e-12, 1)[0]] == 8


def test_parameters_hold_the_narrowest_pilot_and_bound_it(tmp_path):
    import dataclasses
    import json

    from model import ParameterError

    path = tmp_path / "parameters.json"
    Parameters.typical().save(path)
    data = json.loads(path.read_text())
    assert data["pulse_min_s"] == 0.0
    del data["pulse_min_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)
    with pytest.raises(ParameterError):
        dataclasses.replace(Parameters.typical(), pulse_min_s=-1e-12).check()
    with pytest.raises(ParameterError):
        dataclasses.replace(Parameters.typical(), pulse_min_s=2 * UI).check()



def test_narrow_pulses_finds_any_run_narrower_than_the_limit():
    from model.link_model import narrow_pulses

    nan = np.nan
    # a one-UI pilot, two zeros, a lone one of 95 ps and zeros; the same with the lone one 125 ps wide
    lone = [0.0, 125e-12, nan, 375e-12, 470e-12, nan, nan, nan, nan, nan]
    wide = [0.0, 125e-12, nan, 375e-12, 500e-12, nan, nan, nan, nan, nan]
    found = narrow_pulses(np.array([lone, wide]), 100e-12)
    assert found.tolist() == [True, False]
    assert narrow_pulses(np.array([wide, lone]), 100e-12).tolist() == [False, True]
    # a narrow pilot, and the last run ended by the precharge front
    pilot = [0.0, 90e-12, nan, nan, nan, nan, nan, nan, nan, 600e-12]
    last = [0.0, 125e-12, nan, nan, nan, nan, nan, nan, 1000e-12, 1090e-12]
    assert narrow_pulses(np.array([pilot, last]), 100e-12).tolist() == [True, True]
    assert narrow_pulses(np.array([pilot, last]), 80e-12).tolist() == [False, False]
    # the line's last fall ends nothing, so a frame of one long pilot loses nothing
    assert narrow_pulses(np.array([[0.0] + [nan] * 8 + [1125e-12]]), 100e-12).tolist() == [False]


def test_the_model_loses_a_frame_whose_lone_bit_is_narrower_than_the_limit():
    import dataclasses

    codes = (34, 34)
    plain = Link(Parameters.typical(), mismatch=False)
    assert plain.pattern_errors(0, *codes, 0.0).sum() == 0
    # every frame holds a pulse of about one UI, so a limit just above a UI loses frames
    # whether or not their pilot is followed by a 0
    strict = Link(dataclasses.replace(Parameters.typical(), pulse_min_s=0.99 * UI), mismatch=False)
    victim, _ = strict.pattern()
    errors = strict.pattern_errors(0, *codes, 0.0)
    lone_only = [frame for frame, word in enumerate(victim) if word[0] == 1 and errors[frame] == 8]
    assert errors.max() == 8 and lone_only


def test_the_logics_window_loses_no_narrow_pulse_and_the_margin_does():
    import dataclasses

    strict = Link(dataclasses.replace(Parameters.typical(), pulse_min_s=0.99 * UI), mismatch=False)
    plain = Link(Parameters.typical(), mismatch=False)
    assert strict.pattern_errors(0, 34, 34, 0.0).sum() > 0
    assert strict.window_s(0, 34, 34) == pytest.approx(plain.window_s(0, 34, 34), rel=1e-9, abs=1e-16)
    assert min(strict.window_s(0, 34, 34)) > 0
