# ==============================================================================
# test_lane.py    Known answers for the lane deck's sources and columns
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

import lane
import simulation

PARAMS = {"process_rx": 0, "vdd_rx": 0.7, "dtemp_rx": 0, "res_tx": 1, "cap_tx": 1, "res_rx": 1, "cap_rx": 1,
          "wire_scale": 1, "mismatch_seed": 0, "ui_ps": 125}


def corner(ui_ps=125):
    return simulation.Corner("tt", 0.7, 25, PARAMS | {"ui_ps": ui_ps}, Path("header.spice"), Path("cells.spice"),
                             Path("."))


def points(line):
    values = [float(word.rstrip("p")) for word in re.search(r"PWL\((.*)\)", line)[1].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("ui_ps", [125, 100])
def test_word_clock_edges_start_at_the_first_edge(ui_ps):
    here = corner(ui_ps)
    pairs = points(lane.clock_lines(here, 3)[0])
    rises = [1e-12 * a[0] for a, b in zip(pairs, pairs[1:]) if a[1] == 0 and b[1] > 0]
    assert rises == pytest.approx([lane.FIRST_EDGE_S + frame * 10 * ui_ps * 1e-12 for frame in range(3)])


def test_each_word_is_launched_half_a_frame_before_its_edge():
    here = corner()
    words = [[1] * 8, [0] * 8, [0] * 8, [1] * 8]
    pairs = points(lane.data_lines(here, words)[0])
    assert pairs[0] == (0.0, 0.7)
    changes = [1e-12 * a[0] for a, b in zip(pairs, pairs[1:]) if a[1] != b[1]]
    assert changes == pytest.approx([lane.edge_time(1, here) - here.frame_s / 2,
                                     lane.edge_time(3, here) - here.frame_s / 2])


def test_neighbours_are_quiet_in_frame_zero():
    here = corner()
    stimulus = lane.Stimulus.prbs(3)
    text = " ".join(lane.neighbour_lines(here, stimulus))
    for side in "ab":
        body = re.search(rf"B{side}n .*?pwl\(time - 1e-9 \* v\(neighbour_shift\),(.*?)\)", text)[1]
        numbers = [float(word.strip().rstrip("p")) for word in body.replace("+", " ").split(",")]
        moves = [1e-12 * time for time, value in zip(numbers[::2], numbers[1::2]) if value > 0]
        # the first pilot rises half an edge either side of frame 1's word-clock edge
        assert min(moves) == pytest.approx(lane.edge_time(1, here) + simulation.EDGE_S / 2)


@pytest.mark.parametrize("behavioural", [(), ("receive",)])
def test_the_columns_written_are_the_columns_read(behavioural):
    here = corner()
    bias = {name: 0.35 for name in lane.REFERENCES}
    deck = lane.lane_deck(here, [35, 35], lane.Stimulus.prbs(3), bias, behavioural)
    written = re.search(r"(?m)^wrdata lane\.txt (.*)$", deck)[1].split()
    assert len(written) == len(lane.lane_vectors(behavioural))
    saved = re.search(r"(?m)^save (.*)$", deck)[1]
    for name in written:
        if name.startswith("v("):
            assert name in saved


def references(time, here, moves_mv):
    """Reference waveforms that step by moves_mv at the start of successive frames, then stand still."""
    level = np.full_like(time, 0.35)
    for frame, move in enumerate(moves_mv, start=1):
        level[time >= lane.edge_time(frame, here)] += 1e-3 * move
    return {name: level.copy() for name in lane.REFERENCES}


@pytest.mark.parametrize("moves_mv, first", [([0.2], 2), ([2.0, 1.0, 0.4], 4)])
def test_counting_starts_after_the_references_settle(moves_mv, first):
    here = corner()
    time = np.arange(0, lane.edge_time(40, here), 1e-12)
    assert lane.settled_frames(here, time, references(time, here, moves_mv), 30)[1] == first


def test_a_run_too_short_to_count_after_settling_fails():
    here = corner()
    time = np.arange(0, lane.edge_time(20, here), 1e-12)
    with pytest.raises(simulation.BenchError):
        lane.settled_frames(here, time, references(time, here, [2.0, 1.0, 0.4]), lane.WARM_FRAMES + 16)


# ------------------------------------------------------------------------------
# Run length and bias points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ui_ps", [125, 100])
def test_the_run_ends_after_the_last_frame_is_released(ui_ps):
    here = corner(ui_ps)
    frames = lane.WARM_FRAMES + lane.COUNTED_FRAMES
    deck = lane.lane_deck(here, [35, 35], lane.Stimulus.prbs(frames), {name: 0.35 for name in lane.REFERENCES})
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+) ", deck)[1])
    # the last release came 0.40 ns past the next edge at ss, 125 ps
    assert stop - lane.edge_time(frames, here) == pytest.approx(lane.TAIL_FRAMES * here.frame_s)
    assert stop - lane.edge_time(frames, here) >= 0.55e-9


BIAS_PRINT = "vrefn_tx = 3.4e-01\nvrefp_tx = 3.5e-01\nvrefn_rx = 3.4e-01\nvrefp_rx = 3.5e-01\n" \
             "xbias_tx.iref = 3.3e-01\nxbias_rx.iref = 3.3e-01\n"


def test_a_bias_point_is_solved_once_for_each_code_pair_and_corner(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(simulation, "run_spice", lambda corner, name, deck: decks.append(name) or BIAS_PRINT)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    here = simulation.Corner("tt", 0.7, 25, dict(PARAMS), header, tmp_path / "cells.spice", tmp_path)
    first = simulation.bias_state(here, [35, 35])
    first["vrefn_tx"] = 0.0
    assert simulation.bias_state(here, [35, 35])["vrefn_tx"] == pytest.approx(0.34)
    assert decks == ["bias_35_35"]
    simulation.bias_state(here, [35, 36])
    shifted = simulation.Corner("tt", 0.735, 25, dict(PARAMS), header, tmp_path / "cells.spice", tmp_path,
                                bias_states=here.bias_states)
    simulation.bias_state(shifted, [35, 35])
    assert decks == ["bias_35_35", "bias_35_36", "bias_35_35"]


def test_a_bias_point_with_too_few_nodes_fails_and_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(simulation, "run_spice", lambda corner, name, deck: "vrefn_tx = 0.34\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    here = simulation.Corner("tt", 0.7, 25, dict(PARAMS), header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(simulation.BenchError):
        simulation.bias_state(here, [35, 35])
    assert not here.bias_states
