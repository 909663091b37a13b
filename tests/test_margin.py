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
# Replayed source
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


def test_replay_delays_the_data_and_not_the_pilot():
    here = corner()
    group = margin.Group("late_inside", 10e-12, [0])
    word = [0, 1, 0, 1, 0, 1, 0, 1]
    points = margin.replay_points(here, [(group, 0)], [word], fronts())
    found = crossings_of(points)
    pilot = margin.edge_time(0, here) + 150e-12
    assert found[0] == (pytest.approx(pilot), 1)
    assert found[1][0] - pilot == pytest.approx(table()[1][-1] + 10e-12)
    assert found[2][0] - pilot == pytest.approx(table()[2][1] + 10e-12)
    pairs = margin.replay_points(here, [(group, 0)], [[0, 0, 1, 1, 0, 0, 1, 1]], fronts())
    assert crossings_of(pairs)[2][0] - pilot == pytest.approx(table()[3][1] + 2e-12 + 10e-12)
    assert crossings_of(pairs)[3][0] - pilot == pytest.approx(table()[5][-1] + 1e-12 + 10e-12)
    early = margin.replay_points(here, [(margin.Group("early_inside", -10e-12, [0]), 0)], [word], fronts())
    assert crossings_of(early)[1][0] - pilot == pytest.approx(table()[1][-1] - 10e-12)
    assert len(found) == len([slot for slot in transitions(frame_slots(np.asarray(word))) if slot])


def test_replay_refuses_fronts_that_overlap():
    group = margin.Group("early_inside", -120e-12, [0])
    with pytest.raises(simulation.BenchError):
        margin.replay_points(corner(), [(group, 0)], [[0, 1, 0, 1, 0, 1, 0, 1]], fronts())


def test_run_frames_follow_the_groups_in_order():
    warm = margin.warm_group()
    inside = margin.inside_group("late_inside", 5e-12)
    outside = margin.outside_group("late_outside", 9e-12, [6, 0])
    assert outside.frames == [0, 6]
    frames = margin.run_frames([warm, inside, outside])
    assert len(frames) == margin.WARM_FRAMES + 16 + 2
    stimulus = margin.stimulus(frames)
    assert stimulus.victim[margin.WARM_FRAMES + 1] == stimulus.victim[1]
    assert stimulus.victim[-1] == stimulus.victim[margin.WARM_FRAMES + 6]
    assert stimulus.neighbours[0][-1] == stimulus.neighbours[0][margin.WARM_FRAMES + 6]


# ------------------------------------------------------------------------------
# Readings of a run
# ------------------------------------------------------------------------------

def strobes(times, words, high=0.7):
    time = np.arange(0, times[-1] + 400e-12, STEP)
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
    time, strobe, outputs = strobes([edge + 600e-12 for edge in edges], sent)
    got = margin.frame_words(time, strobe, outputs, 0.35, 25e-12, edges, frame)
    assert got == sent
    time, strobe, outputs = strobes([edges[0] + 600e-12, edges[1] + 600e-12, edges[3] + 600e-12],
                                    [sent[0], sent[1], sent[3]])
    got = margin.frame_words(time, strobe, outputs, 0.35, 25e-12, edges, frame)
    assert got[2] is None and got[3] == sent[3]
    assert margin.frame_errors(got, sent) == [[], [], list(range(8)), []]
    assert margin.frame_errors([[1, 0, 0, 0, 0, 0, 0, 0]], [[0, 0, 0, 0, 0, 0, 0, 1]]) == [[0, 7]]


def test_frame_words_refuses_a_silent_die():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(simulation.BenchError):
        margin.frame_words(time, np.zeros_like(time), [np.zeros_like(time)] * 8, 0.35, 25e-12, [1.5e-9], 10 * UI)


def test_pad_shift_reads_the_data_move_against_the_pilot():
    warm = margin.warm_group()
    late = margin.inside_group("late_inside", 20e-12)
    frames = margin.run_frames([warm, late])
    base = [(0, 1, 0.0), (1, -1, 125e-12), (3, 1, 375e-12)]
    pad = []
    for group, index in frames:
        move = 7e-12 if group is late else 0.0
        pad.append([(slot, direction, at + (move if slot else 0.0) + 1e-9) for slot, direction, at in base])
    assert margin.pad_shift(pad, frames, late, warm) == pytest.approx(7e-12)
    early = margin.inside_group("early_inside", -20e-12)
    frames = margin.run_frames([warm, early])
    pad = [[(slot, direction, at - (5e-12 if group is early and slot else 0.0)) for slot, direction, at in base]
           for group, _ in frames]
    assert margin.pad_shift(pad, frames, early, warm) == pytest.approx(-5e-12)
    outside = margin.outside_group("late_outside", 30e-12, [9])
    frames = margin.run_frames([warm, outside])
    assert margin.pad_shift([base] * len(frames), frames, outside, warm) is None


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_a_side_takes_its_widest_pass_and_nearest_fail(order):
    side = margin.Side(1, [], [])
    for entry in [(30e-12, 31e-12), (40e-12, 41e-12)][::order]:
        side.passed.append(entry)
    for entry in [(50e-12, None), (44e-12, 45e-12)][::order]:
        side.failed.append(entry)
    assert side.best() == (40e-12, 41e-12)
    assert side.closest_fail() == (44e-12, 45e-12)
    assert side.bracketed()
    passed, failed, middle = margin.side_figures(side, UI)
    assert (passed, failed, middle) == pytest.approx((41e-12, 45e-12, 43e-12))


def test_a_side_with_no_fail_is_not_bracketed_and_scales_to_the_pad():
    side = margin.Side(-1, [(40e-12, 38e-12)], [])
    assert not side.bracketed()
    assert margin.pad_scaled(side, 50e-12) == pytest.approx(47.5e-12)
    assert margin.side_figures(side, UI)[2] == pytest.approx(38e-12)
    assert margin.side_figures(margin.Side(1, [], [(5e-12, None)]), UI)[0] == 0.0


def test_next_runs_move_an_unbracketed_side_only():
    link = Link(Parameters.typical(), mismatch=False)
    codes = (34, 34)
    sides = {"early": margin.Side(-1, [(60e-12, 60e-12)], [(66e-12, None)]),
             "late": margin.Side(1, [(43e-12, 43e-12)], [], [(46e-12, None), (49e-12, None)])}
    groups = margin.next_groups(link, codes, sides, 3e-12, UI)
    assert [group.name for group in groups] == ["late_inside", "late_probe0", "late_probe1"]
    assert [group.delay_s for group in groups] == pytest.approx([49e-12, 55e-12, 61e-12])
    sides = {"early": margin.Side(-1, [], [(30e-12, 29e-12)]),
             "late": margin.Side(1, [(43e-12, 43e-12)], [(49e-12, None)])}
    groups = margin.next_groups(link, codes, sides, 3e-12, UI)
    assert [group.name for group in groups] == ["early_inside0", "early_inside1"]
    assert [group.delay_s for group in groups] == pytest.approx([-(30e-12 - 0.04 * UI), -(30e-12 - 0.1 * UI)])


def test_the_first_run_starts_the_late_side_further_in():
    link = Link(Parameters.typical(), mismatch=False)
    groups = margin.first_groups(link, (34, 34), 30e-12, 50e-12, 3e-12)
    places = {group.name: group.delay_s for group in groups}
    assert places == pytest.approx({"early_inside": -27e-12, "early_probe0": -33e-12, "early_probe1": -39e-12,
                                    "late_inside": 38e-12, "late_probe0": 44e-12, "late_probe1": 50e-12})
    assert all(len(group.frames) == 16 for group in groups if group.name.endswith("inside"))
    assert all(len(group.frames) == margin.WORST_FRAMES for group in groups if "probe" in group.name)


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
    assert link.margins_ui([0], *codes)[0] == pytest.approx((early + late) / UI)


def test_worst_frames_are_the_ones_that_fail_first():
    link = Link(Parameters.typical(), mismatch=False)
    codes = (34, 34)
    _, late = (float(edge[0]) for edge in link.margin_edges_s([0], *codes))
    errors = link.pattern_errors(0, *codes, late + 1e-12)
    worst = link.worst_frames(0, *codes, late + 1e-12, 2)
    assert errors[worst[0]] > 0
    assert len(set(worst)) == 2


# ------------------------------------------------------------------------------
# Narrowest pilot
# ------------------------------------------------------------------------------

def ladder(widths, strobed, frame=10 * UI):
    starts = [1e-9 + index * frame for index in range(len(widths))]
    time = np.arange(0, starts[-1] + 1.6 * frame, STEP)
    node0, strobe = np.zeros_like(time), np.zeros_like(time)
    for start, width, fired in zip(starts, widths, strobed):
        node0[(time >= start) & (time < start + width)] = 0.7
        if fired:
            strobe[(time >= start + 1.1e-9) & (time < start + 1.2e-9)] = 0.7
    return time, node0, strobe, starts


def test_ladder_reads_widths_up_to_the_first_lost_pilot():
    widths = [110e-12, 105e-12, 100e-12, 95e-12, 90e-12]
    time, node0, strobe, starts = ladder(widths, [True, True, True, False, True])
    found = margin.pilot_widths(time, node0, strobe, 0.35, starts, 10 * UI)
    assert [fired for _, fired in found] == [True, True, True, False]
    assert [width for width, _ in found] == pytest.approx(widths[:4], abs=0.5e-12)
    assert margin.narrowest_pilot(found) == pytest.approx(97.5e-12, abs=0.5e-12)


def test_ladder_refuses_a_missing_pilot_or_a_short_run():
    widths = [110e-12, 105e-12]
    time, node0, strobe, starts = ladder(widths, [True, True])
    with pytest.raises(simulation.BenchError):
        margin.pilot_widths(time, np.zeros_like(node0), strobe, 0.35, starts, 10 * UI)
    with pytest.raises(simulation.BenchError):
        margin.pilot_widths(time[: len(time) // 2], node0[: len(time) // 2], strobe[: len(time) // 2], 0.35, starts,
                            10 * UI)


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_pilot_takes_the_narrowest_pass_and_widest_fail(order):
    found = [(100e-12, True), (96e-12, True), (90e-12, False), (93e-12, False)][::order]
    assert margin.narrowest_pilot(found) == pytest.approx(94.5e-12)
    assert margin.narrowest_pilot([(100e-12, True), (96e-12, True)][::order]) == pytest.approx(96e-12)
    assert margin.narrowest_pilot([(100e-12, False)]) == pytest.approx(100e-12)
    with pytest.raises(simulation.BenchError):
        margin.narrowest_pilot([])


def test_a_narrowest_pilot_bounds_the_early_edge_in_the_model():
    import dataclasses

    codes = (34, 34)
    plain = Link(Parameters.typical(), mismatch=False)
    early, late = (float(edge[0]) for edge in plain.margin_edges_s([0], *codes))
    limited = Link(dataclasses.replace(Parameters.typical(), pulse_min_s=100e-12), mismatch=False)
    bounded, same = (float(edge[0]) for edge in limited.margin_edges_s([0], *codes))
    assert same == pytest.approx(late)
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


def test_a_run_parts_the_sides_and_goes_outwards():
    groups = [margin.Group("late_probe0", 44e-12, [3]), margin.Group("early_probe1", -39e-12, [5]),
              margin.inside_group("late_inside", 38e-12), margin.Group("early_probe0", -33e-12, [5]),
              margin.inside_group("early_inside", -27e-12)]
    ordered = margin.arranged(groups)
    assert [group.name for group in ordered] == ["warm", "early_inside", "early_probe0", "early_probe1",
                                                 margin.RECOVERY, "late_inside", "late_probe0"]
    assert ordered[4].delay_s == 0.0 and len(ordered[4].frames) == margin.RECOVERY_FRAMES
    assert [group.name for group in margin.arranged([margin.inside_group("late_inside0", 30e-12),
                                                     margin.inside_group("late_inside1", 20e-12)])] == \
        ["warm", "late_inside1", "late_inside0"]
