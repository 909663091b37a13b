# ==============================================================================
# test_characterise.py    Known answers for the model's block-run figures
# ==============================================================================

import math
import re

import numpy as np
import pytest

import characterise
from measure import MeasureError
from simulation import BenchError, Corner

PS = 1e-12
PARAMS = {"process_rx": 0, "vdd_rx": 0.7, "ui_ps": 125}


def corner(tmp_path, cards="7nm_TT.pm", **params):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include /kit/asap7/models/ngspice/{cards}\n")
    return Corner("tt", 0.7, 25, PARAMS | params, header, tmp_path / "cells.spice", tmp_path)


# ------------------------------------------------------------------------------
# Driver, channel and receiver
# ------------------------------------------------------------------------------

def ramp(time, edges, levels, delays, width=20 * PS, high=0.7):
    """A signal that moves to each level through a linear ramp centred on edge + delay."""
    signal = np.zeros_like(time)
    for edge, level, delay in zip(edges, levels, delays):
        centre = edge + delay
        fraction = np.clip((time - centre) / width + 0.5, 0, 1)
        signal = np.where(time >= centre - width / 2, signal * (1 - fraction) + level * high * fraction, signal)
    return signal


def synthetic_fronts(driver, receiver, same, opposite):
    edges = [characterise.FRONT_START_S + index * characterise.FRONT_SPACING_S
             for index in range(len(characterise.VICTIM))]
    time = np.arange(0, edges[-1] + characterise.FRONT_SPACING_S, 0.5 * PS)
    levels = characterise.VICTIM
    shift = [0, 0, 2 * same, 2 * same, 2 * opposite, 2 * opposite]
    din = [10 * PS] * 6
    pad_tx = [d + driver[level] for d, level in zip(din, levels)]
    pad_rx = [d + 20 * PS + s for d, s in zip(pad_tx, shift)]
    rout = [d + receiver[level] for d, level in zip(pad_rx, levels)]
    vectors = {name: ramp(time, edges, levels, delays)
               for name, delays in (("din", din), ("pad_tx", pad_tx), ("pad_rx", pad_rx), ("rout", rout))}
    return time, vectors, edges


def test_fronts_give_each_delay_its_own_edge(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 46 * PS}, {1: 9 * PS, 0: 13 * PS}, -2 * PS, 3 * PS)
    figures = characterise.front_figures(corner(tmp_path), time, vectors, edges)
    assert figures["driver_delay_s"]["rise"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert figures["driver_delay_s"]["fall"] == pytest.approx(46 * PS, abs=0.05 * PS)
    assert figures["receiver_delay_s"]["rise"] == pytest.approx(9 * PS, abs=0.05 * PS)
    assert figures["receiver_delay_s"]["fall"] == pytest.approx(13 * PS, abs=0.05 * PS)
    assert figures["crosstalk_same_s"] == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert figures["crosstalk_opposite_s"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["driver_edge_s"] == pytest.approx(16 * PS, abs=0.1 * PS)
    step = figures["channel_step"]
    assert np.interp(20 * PS, step["time_s"], step["value"]) == pytest.approx(0.5, abs=0.01)


def test_fronts_with_the_crosstalk_signs_swapped(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 40 * PS}, {1: 10 * PS, 0: 10 * PS}, 3 * PS, -2 * PS)
    figures = characterise.front_figures(corner(tmp_path), time, vectors, edges)
    assert figures["crosstalk_same_s"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["crosstalk_opposite_s"] == pytest.approx(-2 * PS, abs=0.05 * PS)


def test_fronts_read_to_the_end_of_a_run_that_stops_at_the_last_window(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 46 * PS}, {1: 9 * PS, 0: 13 * PS}, -2 * PS, 3 * PS)
    end = edges[-1] + characterise.FRONT_LATE * characterise.FRONT_SPACING_S
    kept = time <= end
    figures = characterise.front_figures(corner(tmp_path), time[kept], {name: value[kept] for name, value in
                                                                           vectors.items()}, edges)
    assert figures["crosstalk_opposite_s"] == pytest.approx(3 * PS, abs=0.05 * PS)
    early = time <= edges[-1] + 60 * PS
    with pytest.raises(BenchError):
        characterise.front_figures(corner(tmp_path), time[early], {name: value[early] for name, value in
                                                                     vectors.items()}, edges)


def plateau(time, vectors, edge, level=0.35, span=20 * PS):
    """The transmit pad held at level for span after its crossing at this victim edge, with a dip
    that crosses level twice more."""
    at = edge + 10 * PS + 40 * PS
    held = (time >= at) & (time < at + span)
    dip = (time >= at + span / 3) & (time < at + 2 * span / 3)
    pad = vectors["pad_tx"].copy()
    pad[held] = level + 0.01
    pad[dip] = level - 0.01
    return {**vectors, "pad_tx": pad}


def test_a_transmit_pad_that_rests_at_half_swing_under_crosstalk_is_not_timed(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 46 * PS}, {1: 9 * PS, 0: 13 * PS}, -2 * PS, 3 * PS)
    figures = characterise.front_figures(corner(tmp_path), time, plateau(time, vectors, edges[4]), edges)
    assert figures["driver_delay_s"]["rise"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert figures["crosstalk_opposite_s"] == pytest.approx(3 * PS, abs=0.05 * PS)


def test_a_transmit_pad_that_crosses_three_times_at_an_isolated_edge_fails(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 46 * PS}, {1: 9 * PS, 0: 13 * PS}, -2 * PS, 3 * PS)
    with pytest.raises(BenchError):
        characterise.front_figures(corner(tmp_path), time, plateau(time, vectors, edges[0]), edges)


def test_a_missing_edge_fails(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 40 * PS}, {1: 10 * PS, 0: 10 * PS}, 0.0, 0.0)
    vectors["rout"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        characterise.front_figures(corner(tmp_path), time, vectors, edges)


# ------------------------------------------------------------------------------
# Receive chain
# ------------------------------------------------------------------------------

def toggles(time, edges, start_high=False, width=10 * PS, high=0.7):
    """A rail-to-rail signal that toggles at each edge time through a linear ramp centred there."""
    signal = np.full_like(time, high if start_high else 0.0)
    level = start_high
    for at in sorted(edges):
        level = not level
        share = np.clip((time - at) / width + 0.5, 0, 1)
        signal = np.where(time >= at - width / 2, high * share if level else high * (1 - share), signal)
    return signal


def receive_chain(pilot_unit=124 * PS, train_unit=123 * PS, first_pilot=119 * PS, first_train=116 * PS,
                  stop_units=8.47, clock=13 * PS, tap=(16 * PS, 20 * PS), first_tap=(6 * PS, 8 * PS)):
    """Node, tap, STOP, clock and select waveforms of one frame of RECEIVE_WORD whose pilot leaves
    node 0 at 1 ns. Data fronts leave node 0 one UI apart and cross unit 0 in first_train, then
    train_unit a unit; the pilot crosses unit 0 in first_pilot, then pilot_unit a unit. Each node
    starts low and toggles at every front, and a tap adds tap[0] to a rising node front and tap[1]
    to a falling one."""
    ui, start = 125 * PS, 1000 * PS
    time = np.arange(0, 2600 * PS, 0.5 * PS)
    crossings = [[] for _ in range(9)]
    for slot in range(9):
        at = start + slot * ui
        for node in range(9):
            if node:
                at += (first_pilot if slot == 0 else first_train) if node == 1 else (
                    pilot_unit if slot == 0 else train_unit)
            crossings[node].append(at)
    stop = start + first_pilot + (stop_units - 1) * pilot_unit
    vectors = {f"node{node}": toggles(time, [at for at in crossings[node] if at < stop + 20 * PS])
               for node in range(9)}
    for node in range(8):
        delays = first_tap if node == 0 else tap
        fronts = sorted(at for at in crossings[node] if at < stop + 20 * PS)
        vectors[f"tap{node}"] = toggles(time, [at + delays[index % 2] for index, at in enumerate(fronts)], True)
        vectors[f"clki{node}"] = toggles(time, [stop + clock, stop + clock + 60 * PS])
    vectors["stop"] = toggles(time, [stop, stop + 150 * PS])
    vectors["sel"] = toggles(time, [start - 300 * PS, start - 84 * PS])
    return time, vectors, start - 10 * PS


def test_receive_figures_known_answers():
    time, vectors, first = receive_chain()
    found = characterise.receive_figures(time, vectors, first, 125 * PS, 0.35)
    assert found["pilot_unit_s"] == pytest.approx(124 * PS, abs=0.05 * PS)
    assert found["train_unit_s"] == pytest.approx(123 * PS, abs=0.05 * PS)
    assert found["first_unit_offset_s"]["pilot"] == pytest.approx(-5 * PS, abs=0.05 * PS)
    assert found["first_unit_offset_s"]["train"] == pytest.approx(-7 * PS, abs=0.05 * PS)
    assert found["stop_units"] == pytest.approx(8.47, abs=0.001)
    assert found["stop_to_sample_s"] == pytest.approx(13 * PS, abs=0.05 * PS)
    assert found["tap_delay_s"][0] == pytest.approx(7 * PS, abs=0.05 * PS)
    assert found["tap_delay_s"][1:] == pytest.approx([18 * PS] * 7, abs=0.05 * PS)
    assert found["release_gap_s"] == pytest.approx(84 * PS, abs=0.05 * PS)


def test_receive_figures_with_pilot_and_train_swapped():
    time, vectors, first = receive_chain(pilot_unit=123 * PS, train_unit=124 * PS, first_pilot=116 * PS,
                                         first_train=119 * PS, stop_units=8.3, clock=-2 * PS)
    found = characterise.receive_figures(time, vectors, first, 125 * PS, 0.35)
    assert found["pilot_unit_s"] == pytest.approx(123 * PS, abs=0.05 * PS)
    assert found["train_unit_s"] == pytest.approx(124 * PS, abs=0.05 * PS)
    assert found["first_unit_offset_s"]["pilot"] == pytest.approx(-7 * PS, abs=0.05 * PS)
    assert found["first_unit_offset_s"]["train"] == pytest.approx(-5 * PS, abs=0.05 * PS)
    assert found["stop_units"] == pytest.approx(8.3, abs=0.001)
    assert found["stop_to_sample_s"] == pytest.approx(-2 * PS, abs=0.05 * PS)


def test_receive_figures_where_stop_fires_a_unit_early():
    time, vectors, first = receive_chain(stop_units=7.3)
    found = characterise.receive_figures(time, vectors, first, 125 * PS, 0.35)
    assert found["stop_units"] == pytest.approx(7.3, abs=0.001)
    assert found["tap_delay_s"][7] == pytest.approx(18 * PS, abs=0.05 * PS)
    assert found["train_unit_s"] == pytest.approx(123 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("missing", ["node4", "tap3", "clki5", "stop", "sel"])
def test_receive_figures_fail_on_a_still_node(missing):
    time, vectors, first = receive_chain()
    vectors[missing] = np.zeros_like(time)
    with pytest.raises((BenchError, MeasureError)):
        characterise.receive_figures(time, vectors, first, 125 * PS, 0.35)


def test_receive_figures_fail_where_the_flops_clock_far_from_stop():
    time, vectors, first = receive_chain(clock=140 * PS)
    with pytest.raises(BenchError):
        characterise.receive_figures(time, vectors, first, 125 * PS, 0.35)


# ------------------------------------------------------------------------------
# Transmit launch
# ------------------------------------------------------------------------------

def launch_pad(line_ps=1.0, slope_ps=-0.3, rise_ps=40.0, fall_ps=46.0, short_ps=-2.0, tail_ps=-3.0,
               unit_ps=125.0, start_ps=500.0):
    """The transmit pad for one frame of LAUNCH_WORD: each front at its units, plus its driver delay,
    plus a line in the slot number, plus short_ps where it ends a one-UI run and tail_ps on the
    precharge front. The pilot leaves a long rest."""
    slots = [1, *characterise.LAUNCH_WORD, 0]
    time = np.arange(0, 2400 * PS, 0.5 * PS)
    edges = []
    for slot, level in enumerate(slots):
        if slot and level == slots[slot - 1]:
            continue
        offset = 0.0
        if slot:
            offset = line_ps + slope_ps * slot + (tail_ps if slot == 9 else 0.0)
            offset += short_ps if slots[slot - 1] != (slots[slot - 2] if slot > 1 else 0) else 0.0
        edges.append(PS * (start_ps + slot * unit_ps + offset + (rise_ps if level else fall_ps)))
    return time, toggles(time, edges)


def expected_launch(line_ps, slope_ps, tail_ps):
    return [0.0] + [PS * (line_ps + slope_ps * slot + (tail_ps if slot == 9 else 0.0)) for slot in range(1, 10)]


def test_launch_offsets_driver_split_and_short_runs_known_answer():
    time, pad = launch_pad()
    found = characterise.launch_figures(time, pad, 0.35, 125 * PS, {"rise": 43 * PS, "fall": 44 * PS}, 125 * PS)
    assert found["launch_offset_s"] == pytest.approx(expected_launch(1.0, -0.3, -3.0), abs=0.05 * PS)
    assert found["driver_delay_s"]["rise"] == pytest.approx(40.5 * PS, abs=0.05 * PS)
    assert found["driver_delay_s"]["fall"] == pytest.approx(46.5 * PS, abs=0.05 * PS)
    assert found["driver_short_run_s"] == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert found["launch_unit_s"] == pytest.approx(124.7 * PS, abs=0.05 * PS)
    assert found["pilot_s"] == pytest.approx(490 * PS, abs=0.05 * PS)


def test_launch_with_every_term_the_other_way():
    time, pad = launch_pad(line_ps=-2.0, slope_ps=0.4, rise_ps=46.0, fall_ps=40.0, short_ps=3.0, tail_ps=2.0)
    found = characterise.launch_figures(time, pad, 0.35, 125 * PS, {"rise": 43 * PS, "fall": 43 * PS}, 125 * PS)
    assert found["launch_offset_s"] == pytest.approx(expected_launch(-2.0, 0.4, 2.0), abs=0.05 * PS)
    assert found["driver_delay_s"]["rise"] - found["driver_delay_s"]["fall"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert found["driver_short_run_s"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert found["pilot_s"] == pytest.approx(496 * PS, abs=0.05 * PS)


def test_launch_fails_on_a_missing_front():
    time, pad = launch_pad()
    pad[(time > 1050 * PS) & (time < 1250 * PS)] = pad[np.searchsorted(time, 1050 * PS)]
    with pytest.raises(BenchError):
        characterise.launch_figures(time, pad, 0.35, 125 * PS, {"rise": 43 * PS, "fall": 44 * PS}, 125 * PS)
    with pytest.raises(BenchError):
        characterise.launch_figures(time, np.zeros_like(time), 0.35, 125 * PS, {"rise": 43 * PS, "fall": 44 * PS},
                                    125 * PS)


# ------------------------------------------------------------------------------
# Fine phase in the serialiser
# ------------------------------------------------------------------------------

BENCH_PHASE = [2.5 * PS * (code - 8) for code in range(16)]


def test_phase_offsets_take_the_serialiser_ends_known_answer():
    found = characterise.serialiser_phase_offsets(BENCH_PHASE, -24 * PS, 21 * PS)
    assert found[0] == pytest.approx(-24 * PS) and found[15] == pytest.approx(21 * PS)
    assert found[4] == pytest.approx(-12 * PS) and found[12] == pytest.approx(12 * PS)
    assert found[8] == 0.0


@pytest.mark.parametrize("early, late, code4, code12", [(-30, 15, -15.0, 60 / 7), (-15, 30, -7.5, 120 / 7)])
def test_each_side_of_the_phase_takes_its_own_end(early, late, code4, code12):
    found = characterise.serialiser_phase_offsets(BENCH_PHASE, early * PS, late * PS)
    assert found[4] == pytest.approx(code4 * PS) and found[12] == pytest.approx(code12 * PS)


@pytest.mark.parametrize("bench, early, late", [
    (BENCH_PHASE, 21 * PS, -24 * PS),
    (BENCH_PHASE[::-1], -24 * PS, 21 * PS),
    (BENCH_PHASE[:15], -24 * PS, 21 * PS),
    ([], -24 * PS, 21 * PS),
    (BENCH_PHASE, math.nan, 21 * PS),
    (BENCH_PHASE, None, 21 * PS),
])
def test_phase_ends_out_of_order_or_missing_fail(bench, early, late):
    with pytest.raises(BenchError):
        characterise.serialiser_phase_offsets(bench, early, late)


def test_the_pilot_run_ends_at_the_pilot_on_its_own_code(tmp_path):
    here = corner(tmp_path)
    (tmp_path / "die_tx.spice").write_text(".subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 "
                                           "vrefn vrefp pad vdd vss\n.ends\n")
    deck = characterise.launch_deck(here, STATE, phase=13, pilot_only=True)
    assert "Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vdd_tx 0 vdd_tx vdd_tx vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die" in deck
    assert "meas tran pilot_at when v(v_tx)=0.3500 rise=1" in deck
    assert "resume" not in deck and "wrdata" not in deck
    assert "resume" in characterise.launch_deck(here, STATE)


def test_the_pilot_run_times_the_pilot_from_its_edge(tmp_path, monkeypatch):
    decks = []

    def run(corner, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise BenchError("operating point failed")
        return "pilot_at            =  1.5123e-09\npilot_at = 1.5123000000e-09\n"

    here = corner(tmp_path)
    (tmp_path / "die_tx.spice").write_text(".subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 "
                                           "vrefn vrefp pad vdd vss\n.ends\n")
    monkeypatch.setattr(characterise, "run_spice", run)
    assert characterise.pilot_launch(here, STATE, 0) == pytest.approx(1.5123e-9 - characterise.FLUSHED_EDGE_S)
    assert "uic" in re.search(r"(?m)^\.tran .*$", decks[1])[0]
    monkeypatch.setattr(characterise, "run_spice", lambda corner, name, deck: "pilot_at = 3.4e-10\n")
    assert characterise.pilot_launch(here, STATE, 15) == pytest.approx(3.4e-10 - characterise.LAUNCH_EDGE_S)


@pytest.mark.parametrize("text", ["", "pilot_at = nan\n", "pilot_at = 4.0e-11\n", "error: pilot_at failed\n"])
def test_a_pilot_run_without_a_pilot_fails(tmp_path, monkeypatch, text):
    here = corner(tmp_path)
    (tmp_path / "die_tx.spice").write_text(".subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 "
                                           "vrefn vrefp pad vdd vss\n.ends\n")
    monkeypatch.setattr(characterise, "run_spice", lambda corner, name, deck: text)
    with pytest.raises(BenchError):
        characterise.pilot_launch(here, STATE, 0)


# ------------------------------------------------------------------------------
# Unit runs
# ------------------------------------------------------------------------------

def test_transmit_process_from_the_header(tmp_path):
    assert characterise.transmit_process(corner(tmp_path, "7nm_SS.pm")) == -1
    assert characterise.transmit_process(corner(tmp_path, "7nm_FF.pm")) == 1
    with pytest.raises(BenchError):
        characterise.transmit_process(corner(tmp_path, "nokit.pm"))


def test_one_run_where_both_dies_start_close(tmp_path, monkeypatch):
    calls = []

    def delays(corner, codes, slowest_s=250e-12):
        calls.append(list(codes))
        return [125.5 * PS, 124.6 * PS]

    monkeypatch.setattr(characterise, "unit_delays", delays)
    runs, slopes, _ = characterise.unit_runs(corner(tmp_path), characterise.Parameters.typical())
    typical = characterise.START_CODES[0]
    assert calls == [[typical, typical]]
    assert runs == {"tx": ([typical], [125.5 * PS]), "rx": ([typical], [124.6 * PS])}
    assert all(slope < 0 for slope in slopes)


def test_a_second_run_moves_each_die_towards_one_ui(tmp_path, monkeypatch):
    calls = []

    def delays(corner, codes, slowest_s=250e-12):
        calls.append(list(codes))
        return [140 * PS, 112 * PS] if len(calls) == 1 else [126 * PS, 124 * PS]

    monkeypatch.setattr(characterise, "unit_delays", delays)
    runs, _, _ = characterise.unit_runs(corner(tmp_path, "7nm_SS.pm", process_rx=1),
                                        characterise.Parameters.typical())
    slow, fast = characterise.START_CODES[-1], characterise.START_CODES[1]
    assert calls[0] == [slow, fast]
    assert calls[1][0] > slow and calls[1][1] < fast
    assert runs["tx"][0] == [slow, calls[1][0]]


def test_a_run_from_power_up_is_left_out_of_the_fit():
    slope = math.log(0.99)
    good, slow = (22, 121.8 * PS, False), (19, 129.5 * PS, True)
    for points in ([slow, good], [good, slow]):
        assert characterise.fitted_points(points, slope, 125 * PS) == ([22], [121.8 * PS])


def test_two_good_runs_fit_their_own_slope_unless_it_is_far_from_the_typical_one():
    slope = math.log(0.99)
    near = [(30, 130 * PS, False), (34, 130 * PS * 0.988 ** 4, False)]
    assert characterise.fitted_points(near, slope, 125 * PS)[0] == [30, 34]
    far = [(30, 130 * PS, False), (34, 130 * PS * 0.98 ** 4, False)]
    assert characterise.fitted_points(far, slope, 120 * PS)[0] == [34]
    assert characterise.fitted_points(far[::-1], slope, 120 * PS)[0] == [34]
    assert characterise.fitted_points(far, slope, 130 * PS)[0] == [30]


# ------------------------------------------------------------------------------
# Run setup
# ------------------------------------------------------------------------------

def test_the_first_unit_run_is_spaced_for_units_of_120_ps(tmp_path, monkeypatch):
    spacing = []

    def delays(corner, codes, slowest_s=250e-12):
        spacing.append(slowest_s)
        return [140 * PS, 112 * PS] if len(spacing) == 1 else [126 * PS, 124 * PS]

    monkeypatch.setattr(characterise, "unit_delays", delays)
    characterise.unit_runs(corner(tmp_path), characterise.Parameters.typical())
    assert spacing == [pytest.approx(120 * PS), pytest.approx(1.2 * 140 * PS)]


def test_a_first_unit_run_that_fails_is_run_again_spaced_wider(tmp_path, monkeypatch):
    spacing = []

    def delays(corner, codes, slowest_s=250e-12):
        spacing.append(slowest_s)
        if len(spacing) == 1:
            raise BenchError("measure t2b_tx failed")
        return [125.5 * PS, 124.6 * PS]

    monkeypatch.setattr(characterise, "unit_delays", delays)
    runs, _, _ = characterise.unit_runs(corner(tmp_path), characterise.Parameters.typical())
    assert spacing == [pytest.approx(120 * PS), pytest.approx(160 * PS)]
    assert runs["tx"][1] == [125.5 * PS]


def test_a_unit_run_that_fails_again_fails_the_characterisation(tmp_path, monkeypatch):
    def delays(corner, codes, slowest_s=250e-12):
        raise BenchError("measure t2b_tx failed")

    monkeypatch.setattr(characterise, "unit_delays", delays)
    with pytest.raises(BenchError):
        characterise.unit_runs(corner(tmp_path), characterise.Parameters.typical())


STATE = {"vrefn_rx": 0.34, "vrefp_rx": 0.35, "vrefn_tx": 0.33, "vrefp_tx": 0.36, "xbias_rx.iref": 0.334,
         "xbias_tx.iref": 0.335}


def test_the_receive_run_stops_at_the_flops_clock_with_its_tail_as_the_limit(tmp_path):
    here = corner(tmp_path, vdd_rx=0.7)
    deck, first = characterise.receive_deck(here, [34, 34], STATE, 33 * PS)
    step, stop, limit = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", deck).group(1, 2, 3)
    assert float(stop) == pytest.approx(first + 1250 * PS + 200 * PS)
    assert step == limit == "2.25p"
    assert "reltol=1e-3" in deck
    lines = deck.split("\n")
    release = lines.index("alter rhold_vrefp_rx = 1e+15")
    assert lines[release + 2].startswith("stop when v(stop_ramp) gt ")
    assert lines[release + 2].count("clki) gt 0.6300") == 8 and lines[release + 3] == "resume"
    assert ".ic v(xrx.xdes.xstop.tp)=0.7000" in lines
    held, later = characterise.receive_deck(here, [34, 34], STATE, 33 * PS, held=True)
    assert re.search(r"(?m)^\.tran .* uic$", held)
    assert later == pytest.approx(first + characterise.HELD_RESET_S - characterise.RECEIVE_RESET_S)


def test_the_receive_run_holds_the_receive_bias_block_alone(tmp_path):
    deck, _ = characterise.receive_deck(corner(tmp_path, vdd_rx=0.7), [34, 40], STATE, 33 * PS)
    assert re.search(r"(?m)^Xbias_rx .* bias_rx$", deck) and re.search(r"(?m)^Xslice_rx ", deck)
    assert ".ic v(vrefn_rx)=0.34" in deck and ".ic v(xbias_rx.iref)=0.334" in deck
    assert not re.search(r"(?i)xbias_tx|xslice_tx|bsup_tx|vrefn_tx|vrefp_tx", deck)


@pytest.mark.parametrize("ports, phase", [("", ""), (" phase0 phase1 phase2 phase3", " 0 0 0 vdd_tx")])
def test_the_launch_run_takes_the_transmit_die_as_netlisted(tmp_path, ports, phase):
    here = corner(tmp_path)
    (tmp_path / "die_tx.spice").write_text(f".subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk{ports} vrefn vrefp pad\n"
                                           "+ vdd vss\n.ends\n")
    deck = characterise.launch_deck(here, STATE)
    assert f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk{phase} vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die" in deck
    assert "uic" not in re.search(r"(?m)^\.tran .*$", deck)[0]
    assert "uic" in re.search(r"(?m)^\.tran .*$", characterise.launch_deck(here, STATE, 1.2e-9))[0]
    (tmp_path / "die_tx.spice").write_text(".subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk spare vrefn vrefp pad vdd "
                                           "vss\n.ends\n")
    with pytest.raises(BenchError):
        characterise.launch_deck(here, STATE)


def test_the_fronts_run_holds_the_load_references_at_the_bias_state(tmp_path):
    here = corner(tmp_path, vdd_rx=0.7)
    deck, edges = characterise.front_deck(here, STATE, 44 * PS)
    step, stop = re.search(r"(?m)^\.tran (1\.5p) (\S+) 0 1\.5p$", deck).group(1, 2)
    assert float(stop) == pytest.approx(edges[-1] + 0.6 * characterise.FRONT_SPACING_S)
    assert edges[0] >= characterise.STEP_LEAD_S
    assert "reltol=1e-4" in deck
    assert re.search(r"(?m)^Vref_vrefn_rx vrefn_rx 0 0\.34$", deck)
    assert re.search(r"(?m)^Vref_vrefp_rx vrefp_rx 0 0\.35$", deck)
    assert not re.search(r"(?im)^xbias|^xslice|^\.nodeset", deck)
    settled, later = characterise.front_deck(here, STATE, 44 * PS, from_zero=True)
    assert re.search(r"(?m)^\.tran .* uic$", settled)
    assert later[0] == pytest.approx(edges[0] + characterise.FRONT_SETTLE_S)


# ------------------------------------------------------------------------------
# Narrowest pulse through the receive chain
# ------------------------------------------------------------------------------

UNIT = 125 * PS


def pulse_chain(starts, widths, fired, shrink=3 * PS, stop_late=8.4):
    """Nodes 0 to 8 at rest (odd nodes high), each pulse reaching node 0 10 ps after its start and
    losing shrink a unit, and STOP stop_late units after node 0 for the pulses that fire it."""
    time = np.arange(0, starts[-1] + 10 * UNIT, 0.5 * PS)
    vectors = {}
    for node in range(9):
        edges, levels = [], []
        for start, width in zip(starts, widths):
            lead = start + 10 * PS + node * UNIT
            edges += [lead, lead + width - node * shrink]
            levels += [1 - node % 2, node % 2]
        vectors[f"node{node}"] = ramp(time, [0.0, *edges], [node % 2, *levels], [0.0] * (len(edges) + 1))
    stops = [start + 10 * PS + stop_late * UNIT for start, stopped in zip(starts, fired) if stopped]
    vectors["stop"] = ramp(time, [0.0, *(at for stop in stops for at in (stop, stop + 100 * PS))],
                           [0, *([1, 0] * len(stops))], [0.0] * (2 * len(stops) + 1))
    return time, vectors


def pulse_starts(count):
    return [100 * PS + index * characterise.PULSE_SPACING * UNIT for index in range(count)]


@pytest.mark.parametrize("widths_ps, fired", [((112, 101, 93), (True, True, False)),
                                               ((93, 112, 101), (False, True, True))])
def test_pulse_outcomes_known_widths_and_stops(widths_ps, fired):
    starts = pulse_starts(3)
    time, vectors = pulse_chain(starts, [width * PS for width in widths_ps], fired)
    found = characterise.pulse_outcomes(time, vectors, starts, UNIT, 0.7)
    assert [width for width, _ in found] == pytest.approx([width * PS for width in widths_ps], abs=0.2 * PS)
    assert [stopped for _, stopped in found] == list(fired)


def test_a_stop_outside_its_window_is_no_stop():
    starts = pulse_starts(2)
    time, vectors = pulse_chain(starts, [110 * PS, 100 * PS], (True, False), stop_late=6.0)
    assert [stopped for _, stopped in characterise.pulse_outcomes(time, vectors, starts, UNIT, 0.7)] == [False, False]


def test_a_pulse_that_finds_the_chain_disturbed_fails():
    starts = pulse_starts(3)
    time, vectors = pulse_chain(starts, [110 * PS, 100 * PS, 95 * PS], (True, True, False))
    stuck = vectors["node3"].copy()
    stuck[(time > starts[1] + 2 * UNIT) & (time < starts[2] + 3 * UNIT)] = 0.35
    with pytest.raises(BenchError, match="node 3"):
        characterise.pulse_outcomes(time, vectors | {"node3": stuck}, starts, UNIT, 0.7)
    held = vectors["stop"].copy()
    held[time > starts[0] + 9 * UNIT] = 0.7
    with pytest.raises(BenchError, match="STOP"):
        characterise.pulse_outcomes(time, vectors | {"stop": held}, starts, UNIT, 0.7)


def test_a_missing_pulse_or_a_short_run_fails():
    starts = pulse_starts(3)
    time, vectors = pulse_chain(starts, [110 * PS, 100 * PS, 95 * PS], (True, True, False))
    with pytest.raises(BenchError):
        characterise.pulse_outcomes(time, vectors, [*starts, starts[-1] + 2.4 * UNIT], UNIT, 0.7)
    with pytest.raises(BenchError):
        characterise.pulse_outcomes(time, vectors | {"node0": np.zeros_like(time)}, starts, UNIT, 0.7)
    short = time < starts[-1] + 8 * UNIT
    with pytest.raises(BenchError):
        characterise.pulse_outcomes(time[short], {name: values[short] for name, values in vectors.items()}, starts,
                                    UNIT, 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_pulse_lies_between_the_widest_death_and_the_next_stop(order):
    found = [(100 * PS, True), (96 * PS, True), (95 * PS, False), (90 * PS, False)][::order]
    assert characterise.narrowest_pulse(found) == pytest.approx((95.5 * PS, 96 * PS, 95 * PS))
    # a death above a stop moves the limit up to it
    found = [(100 * PS, True), (97 * PS, False), (98 * PS, True), (95 * PS, True)][::order]
    assert characterise.narrowest_pulse(found) == pytest.approx((97.5 * PS, 98 * PS, 97 * PS))
    with pytest.raises(BenchError):
        characterise.narrowest_pulse([(100 * PS, True), (90 * PS, True)][::order])
    with pytest.raises(BenchError):
        characterise.narrowest_pulse([(100 * PS, False), (90 * PS, True)][::order])
    with pytest.raises(BenchError):
        characterise.narrowest_pulse([])


def test_the_ladder_moves_until_it_brackets_and_then_steps_through():
    coarse = [share * UNIT for share in np.linspace(0.90, 0.66, 6)]
    shift = 6 * 0.048 * UNIT
    assert characterise.next_ladder([(width, True) for width in coarse], coarse, UNIT) == pytest.approx(
        [width - shift for width in coarse])
    assert characterise.next_ladder([(width, False) for width in coarse], coarse, UNIT) == pytest.approx(
        [width + shift for width in coarse])
    tried = [(width, width > 0.77 * UNIT) for width in coarse]
    fine = characterise.next_ladder(tried, coarse, UNIT)
    assert fine == pytest.approx([0.762 * UNIT + step * PS for step in range(1, 6)])
    tried += [(width, width > 0.762 * UNIT + 2.5 * PS) for width in fine]
    assert characterise.next_ladder(tried, fine, UNIT) == []


def test_the_pulse_run_drives_the_chain_through_the_receiver_and_fires_stop_from_node_8(tmp_path):
    here = corner(tmp_path, vdd_rx=0.7, cap_rx=1.0)
    widths = [110 * PS, 100 * PS]
    deck, starts = characterise.pulse_deck(here, STATE, 33 * PS, UNIT, widths)
    assert starts == pytest.approx(pulse_starts(2))
    step, stop, limit = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", deck).group(1, 2, 3)
    assert step == limit == "2.25p" and "reltol=1e-3" in deck
    assert float(stop) == pytest.approx(starts[-1] + 9.6 * UNIT)
    assert re.search(r"(?m)^Vref_vrefp_rx vrefp_rx 0 0\.35$", deck) and not re.search(r"(?im)^xbias", deck)
    assert "Xrcv pad node0 vdd_rx 0 receiver_rx" in deck
    assert re.search(r"(?m)^Xu8_rx u7_rx 0 0 vdd_rx u8_rx ", deck) and not re.search(r"(?m)^Xu9_rx ", deck)
    assert "Xstop nodetap7_rx vrefp_rx stop stopb vdd_rx 0 des_stop_rx" in deck
    assert ".ic v(xstop.tp)=0.7000" in deck
    ramp_s = 33 * PS / 0.8
    source = re.search(r"(?m)^Vline src 0 PWL\((.*)\)$", deck)[1].split()
    times = [float(word[:-1]) * PS for word in source[0::2]]
    assert times[1:5] == pytest.approx([starts[0] - ramp_s / 2, starts[0] + ramp_s / 2,
                                        starts[0] + widths[0] - ramp_s / 2, starts[0] + widths[0] + ramp_s / 2],
                                       abs=0.01 * PS)
    # a pulse narrower than its edges never reaches the rail
    narrow, _ = characterise.pulse_deck(here, STATE, 60 * PS, UNIT, [60 * PS])
    levels = [float(word) for word in re.search(r"(?m)^Vline src 0 PWL\((.*)\)$", narrow)[1].split()[1::2]]
    assert max(levels) == pytest.approx(0.7 * 0.8, abs=1e-3)
    square, _ = characterise.pulse_deck(here, STATE, 60 * PS, UNIT, [75 * PS])
    times = [float(word[:-1]) for word in re.search(r"(?m)^Vline src 0 PWL\((.*)\)$", square)[1].split()[0::2]]
    assert len(times) == 4 and all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(BenchError):
        characterise.pulse_deck(here, STATE, 33 * PS, UNIT, [0.0])
