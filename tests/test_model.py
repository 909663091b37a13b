# ==============================================================================
# test_model.py    Known answers for the link model
# ==============================================================================

import dataclasses
import json
import math

import numpy as np
import pytest

from model import Link, ParameterError, Parameters
from model import stages
from model.parameters import smooth_step

PS = 1e-12


def ideal(**changes):
    """125 ps units at every code, a sharp step, no crosstalk, aperture, setup, hold, mismatch or residual."""
    parameters = dataclasses.replace(
        Parameters.typical(),
        unit_codes={"tx": [0, 63], "rx": [0, 63]},
        unit_delays_s={"tx": [125 * PS, 125 * PS], "rx": [125 * PS, 125 * PS]},
        ring_residual_s={"tx": 0.0, "rx": 0.0},
        launch_offset_s=[0.0] * 10,
        driver_delay_s={"rise": 10 * PS, "fall": 10 * PS},
        channel_step=smooth_step(edge_s=2 * PS, delay_s=20 * PS, tail=0.0, tail_s=100 * PS),
        crosstalk_same_s=0.0,
        crosstalk_opposite_s=0.0,
        receiver_delay_s={"rise": 15 * PS, "fall": 15 * PS},
        driver_short_run_s=0.0,
        first_unit_offset_s={"pilot": 0.0, "train": 0.0},
        pilot_unit_ratio=1.0,
        train_unit_ratio=1.0,
        stop_units=8.5,
        stop_to_sample_s=0.0,
        tap_delay_s=[0.0] * 8,
        freeze_aperture_s=0.0,
        setup_s=0.0,
        hold_s=0.0,
        random_sigma_s=0.0,
    )
    return dataclasses.replace(parameters, **changes)


def geometric(codes, start_ps=150.0, ratio=0.99):
    return [start_ps * PS * ratio ** code for code in codes]


# ------------------------------------------------------------------------------
# Unit delay, ring and drift
# ------------------------------------------------------------------------------

def test_unit_delay_follows_a_geometric_dac_between_and_beyond_the_runs():
    codes = [20, 30, 40]
    parameters = ideal(unit_codes={"tx": codes, "rx": codes},
                       unit_delays_s={"tx": geometric(codes), "rx": geometric(codes, 140.0)})
    link = Link(parameters, mismatch=False)
    for code in (20, 25, 30, 33, 40, 50, 63, 0):
        assert link.unit_delay_s("tx", code) == pytest.approx(150 * PS * 0.99 ** code, rel=1e-9)
        assert link.unit_delay_s("rx", code) == pytest.approx(140 * PS * 0.99 ** code, rel=1e-9)
    assert link.unit_delay_s("tx", 41) < link.unit_delay_s("tx", 40)


def test_a_fit_from_two_codes_is_a_line_in_log_delay():
    fit = stages.fit_log_delay([10, 50], geometric([10, 50]))
    assert math.exp(stages.log_delay(fit, 30)) == pytest.approx(150 * PS * 0.99 ** 30, rel=1e-9)


def test_a_fit_from_one_code_takes_the_given_slope():
    fit = stages.fit_log_delay([40], [120 * PS], slope=math.log(0.99))
    assert math.exp(stages.log_delay(fit, 45)) == pytest.approx(120 * PS * 0.99 ** 5, rel=1e-9)
    assert math.exp(stages.log_delay(fit, 30)) == pytest.approx(120 * PS / 0.99 ** 10, rel=1e-9)
    with pytest.raises(ValueError):
        stages.fit_log_delay([40], [120 * PS])


def test_the_fit_goes_on_straight_beyond_the_last_code_run():
    codes = [30, 35, 40]
    delays = [130 * PS, 125 * PS, 122 * PS]
    fit = stages.fit_log_delay(codes, delays)
    slope = np.polyval(np.polyder(fit["poly"]), 40 - fit["centre"])
    assert stages.log_delay(fit, 50) == pytest.approx(math.log(122 * PS) + 10 * slope, rel=1e-9)


def test_ring_half_period_is_ten_units_plus_the_residual():
    link = Link(ideal(ring_residual_s={"tx": 7 * PS, "rx": -3 * PS}), mismatch=False)
    assert link.ring_half_period_s("tx", 30) == pytest.approx(1257 * PS)
    assert link.ring_half_period_s("rx", 30) == pytest.approx(1247 * PS)


def test_drift_scales_its_own_die_alone_and_is_not_cumulative():
    link = Link(ideal(), mismatch=False)
    link.drift("tx", 1.02)
    link.drift("tx", 1.02)
    assert link.unit_delay_s("tx", 10) == pytest.approx(127.5 * PS)
    assert link.unit_delay_s("rx", 10) == pytest.approx(125 * PS)
    with pytest.raises(ValueError):
        link.drift("nodie", 1.0)


def test_codes_outside_the_dac_are_refused():
    link = Link(ideal(), mismatch=False)
    for code in (-1, 64):
        with pytest.raises(ValueError):
            link.unit_delay_s("tx", code)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def test_transmit_fronts_and_the_data_delay():
    fronts = stages.transmit_fronts([[100 * PS] * 9, [90 * PS] * 9], [0.0] * 10, data_delay_s=[10 * PS, 0.0])
    assert fronts[:, 0] == pytest.approx([0.0, 0.0])
    assert fronts[0, 1:] == pytest.approx([(100 * slot + 10) * PS for slot in range(1, 10)])
    assert fronts[1, 1:] == pytest.approx([90 * slot * PS for slot in range(1, 10)])


def test_transitions_of_a_frame():
    directions = stages.transitions(stages.frame_slots([0, 1, 1, 0, 0, 0, 0, 1]))
    assert list(directions) == [1, -1, 1, 0, -1, 0, 0, 0, 1, -1]
    with pytest.raises(ValueError):
        stages.frame_slots([1, 0, 2, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        stages.frame_slots([1, 0, 1])


def test_driver_takes_the_delay_of_each_edge():
    at = stages.driver_edges([[0.0, 100 * PS]], np.array([[[1, -1]]]), {"rise": 10 * PS, "fall": 30 * PS})
    assert at[0, 0] == pytest.approx([10 * PS, 130 * PS])


def slot_directions(*edges):
    directions = np.zeros(10, dtype=int)
    for slot, direction in edges:
        directions[slot] = direction
    return directions


def test_crosstalk_sign_follows_the_neighbour_edge():
    victim = slot_directions((0, 1), (3, -1))[None, None, :]
    same = np.stack([slot_directions((0, 1)), slot_directions((3, -1))])[None, :, None, :]
    opposite = np.stack([slot_directions((3, 1)), slot_directions()])[None, :, None, :]
    shifts = stages.crosstalk_shift(victim, same, -4 * PS, 5 * PS)[0, 0]
    assert shifts[[0, 3]] == pytest.approx([-4 * PS, -4 * PS])
    shifts = stages.crosstalk_shift(victim, opposite, -4 * PS, 5 * PS)[0, 0]
    assert shifts[[0, 3]] == pytest.approx([0.0, 5 * PS])
    assert not shifts[[1, 2, 4, 5, 6, 7, 8, 9]].any()


def test_crossings_of_a_ramp_up_and_down():
    times = np.arange(0, 400, 1.0) * PS
    level = np.interp(times, [100 * PS, 200 * PS, 250 * PS, 300 * PS], [0, 1, 1, 0])
    at, directions = stages.crossings(times, level)
    assert at == pytest.approx([150 * PS, 275 * PS])
    assert list(directions) == [1, -1]


def test_grid_crossings_row_by_row():
    times = np.arange(800) * stages.GRID_S
    level = np.interp(times, [100 * PS, 200 * PS, 250 * PS, 300 * PS], [0, 1, 1, 0])
    row, at, directions = stages.grid_crossings(np.array([0.0, 20 * PS]), np.stack([level, level[::-1]]))
    assert list(row) == [0, 0, 1, 1]
    assert at == pytest.approx([150 * PS, 275 * PS, 144.5 * PS, 269.5 * PS])
    assert list(directions) == [1, -1, 1, -1]


def test_grid_crossings_take_no_step_from_one_row_to_the_next():
    level = np.array([[0.0, 0.0, 0.0], [1.0, 1.0, 1.0], [0.2, 0.8, 0.8], [0.8, 0.8, 0.2]])
    row, at, directions = stages.grid_crossings(np.zeros(4), level)
    assert list(row) == [2, 3]
    assert at == pytest.approx([0.5 * stages.GRID_S, 1.5 * stages.GRID_S])
    assert list(directions) == [1, -1]


def test_pad_waveform_adds_one_step_an_edge_between_grid_points():
    step_times = np.arange(0, 200.5, 1.0) * PS
    step_values = np.interp(step_times, [20 * PS, 60 * PS], [0.0, 1.0])
    step = stages.ChannelStep(step_times, step_values)
    edges = np.array([[100.3 * PS, 230.8 * PS], [130.3 * PS, 0.0]])
    directions = np.array([[1, -1], [1, 0]])
    starts = np.array([50 * PS, 50.25 * PS])
    level = stages.pad_waveform(starts, 1000, edges, directions, step)
    grid = starts[:, None] + stages.GRID_S * np.arange(1000)
    expected = (np.interp(grid[0] - edges[0, 0], step_times, step_values, left=0.0, right=1.0)
                - np.interp(grid[0] - edges[0, 1], step_times, step_values, left=0.0, right=1.0))
    assert level[0] == pytest.approx(expected, abs=1e-9)
    assert level[1] == pytest.approx(np.interp(grid[1] - edges[1, 0], step_times, step_values, left=0.0, right=1.0),
                                     abs=1e-9)
    row, at, _ = stages.grid_crossings(starts, level)
    assert at == pytest.approx([140.3 * PS, 270.8 * PS, 170.3 * PS], abs=1e-6 * PS)


def test_fast_length_is_the_least_smooth_number_above():
    assert stages.fast_length(6302) == 6400
    assert stages.fast_length(1024) == 1024
    assert stages.fast_length(1025) == 1080


def test_an_edge_after_a_one_ui_run_moves_by_the_short_run_shift():
    directions = np.array([[[1, -1, 0, 1, 0, 0, -1, 1, 0, -1], [1, 0, -1, 0, 0, 0, 0, 1, -1, 0]]])
    short = stages.after_one_ui(directions)
    assert short[0, 0].tolist() == [False, True, False, False, False, False, False, True, False, False]
    # the second frame's pilot follows the first frame's precharge edge one UI before it
    assert short[0, 1].tolist() == [True, False, False, False, False, False, False, False, True, False]
    fronts = np.zeros((1, 10))
    at = stages.driver_edges(fronts, directions, {"rise": 40 * PS, "fall": 45 * PS}, -3 * PS)
    assert at[0, 0, :2] == pytest.approx([40 * PS, 42 * PS])
    assert at[0, 1, 0] == pytest.approx(37 * PS)


def test_receiver_adds_rise_and_fall_delays():
    at = stages.receiver_edges(np.array([0.0, 100 * PS]), np.array([1, -1]), {"rise": 20 * PS, "fall": 35 * PS})
    assert at == pytest.approx([20 * PS, 135 * PS])


def test_sampling_at_latch_nodes_seven_to_zero():
    units = np.full((1, 12), 100 * PS)
    samples = stages.sample_times(np.array([0.0]), units, units, 8.5, 5 * PS)[0]
    assert samples[0] == pytest.approx(155 * PS)
    assert samples[7] == pytest.approx(855 * PS)
    assert np.all(np.diff(samples) == pytest.approx(100 * PS))


def test_pilot_and_data_cross_the_chain_at_their_own_units():
    samples = stages.sample_times(np.array([0.0]), np.full((1, 12), 100 * PS), np.full((1, 12), 98 * PS), 8.5,
                                  5 * PS)[0]
    assert samples[7] == pytest.approx(855 * PS)
    assert samples[0] == pytest.approx(855 * PS - 7 * 98 * PS)
    assert np.all(np.diff(samples) == pytest.approx(98 * PS))


def test_each_bit_is_sampled_through_its_own_nodes_tap():
    units = np.full((1, 12), 100 * PS)
    taps = [7 * PS] + [17 * PS] * 7
    samples = stages.sample_times(np.array([0.0]), units, units, 8.5, 13 * PS, taps)[0]
    plain = stages.sample_times(np.array([0.0]), units, units, 8.5, 13 * PS)[0]
    assert samples[7] - plain[7] == pytest.approx(-7 * PS)
    assert samples[:7] - plain[:7] == pytest.approx([-17 * PS] * 7)


def test_receive_units_scale_then_move_unit_zero():
    units = stages.receive_units(np.full((2, 12), 100 * PS), 0.99, -4.5 * PS)
    assert units[:, 0] == pytest.approx([94.5 * PS, 94.5 * PS])
    assert units[:, 1:] == pytest.approx(np.full((2, 11), 99 * PS))


def test_level_at_node_zero():
    edges = np.array([[10.0, 20.0, 40.0], [10.0, np.inf, np.inf]])
    at = np.array([[5.0, 15.0, 30.0, 50.0], [5.0, 15.0, 30.0, 50.0]])
    assert stages.level_at(edges, at).tolist() == [[0, 1, 0, 1], [0, 1, 1, 1]]


def test_dual_dirac_known_answers():
    sigma = 1 * PS
    one_gaussian = 0.5 * stages.q_function(7.0)
    assert stages.dual_dirac_ber(7 * PS, 0.0, 0.0, sigma, 0.5) == pytest.approx(one_gaussian, rel=1e-9)
    assert stages.q_function(7.0) == pytest.approx(1.28e-12, rel=0.01)
    # periodic jitter of 2 ps peak-to-peak brings half the edges 1 ps nearer
    nearer = stages.dual_dirac_ber(7 * PS, 0.0, 2 * PS, sigma, 0.5)
    assert nearer == pytest.approx(0.5 * 0.5 * (stages.q_function(6.0) + stages.q_function(8.0)), rel=1e-9)


def test_prbs7_matches_the_lane_bench():
    import measure
    assert stages.prbs7(0x7F, 200) == measure.prbs7(0x7F, 200)


# ------------------------------------------------------------------------------
# Frames, window and margin
# ------------------------------------------------------------------------------

def test_an_ideal_lane_samples_every_bit_in_the_middle():
    link = Link(ideal(), mismatch=False)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx(62.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(62.5 * PS, abs=0.3 * PS)
    assert link.margin_ui(0, 30, 30) == pytest.approx(1.0, abs=0.01)


def test_a_late_sample_moves_room_from_early_to_late():
    link = Link(ideal(stop_to_sample_s=10 * PS), mismatch=False)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx(52.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(72.5 * PS, abs=0.3 * PS)


def test_faster_data_in_the_receive_chain_tilt_the_bits_late_towards_d0():
    link = Link(ideal(train_unit_ratio=0.99), mismatch=False)
    late, early, _, _, _ = link.frame_distances([0], 30, 30)
    # D0 crosses seven units to node 7, each 1.25 ps faster, so it is sampled 8.75 ps later
    assert np.nanmin(late[0, :, 0]) - np.nanmin(late[0, :, 7]) == pytest.approx(8.75 * PS, abs=0.3 * PS)
    early_room, late_room = link.window_s(0, 30, 30)
    assert early_room == pytest.approx(53.75 * PS, abs=0.3 * PS)
    assert late_room == pytest.approx(62.5 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("ratio, first_ps, shift_ps", [(0.99, 0.0, -10.625), (1.0, -4.5, -4.5), (1.01, 2.0, 12.625)])
def test_the_pilots_own_units_move_every_bit_alike(ratio, first_ps, shift_ps):
    link = Link(ideal(pilot_unit_ratio=ratio, first_unit_offset_s={"pilot": first_ps * PS, "train": 0.0}),
                mismatch=False)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx((62.5 - shift_ps) * PS, abs=0.3 * PS)
    assert late == pytest.approx((62.5 + shift_ps) * PS, abs=0.3 * PS)


@pytest.mark.parametrize("late_ps", [10.0, -6.0])
def test_sample_offsets_read_as_the_lane_reads_them(late_ps):
    offsets = Link(ideal(stop_to_sample_s=late_ps * PS), mismatch=False).sample_offsets_s(0, 30, 30)
    assert offsets == pytest.approx([late_ps * PS] * 8, abs=0.3 * PS)


def test_lane_skew_delays_data_against_the_pilot():
    link = Link(ideal(), mismatch=False)
    link.lane_skew_s[4] = 30 * PS
    early, late = link.window_s(4, 30, 30)
    assert early == pytest.approx(92.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(32.5 * PS, abs=0.3 * PS)
    assert link.window_s(3, 30, 30)[1] == pytest.approx(62.5 * PS, abs=0.3 * PS)


def test_a_later_phase_code_delays_the_pilot_and_samples_later():
    link = Link(ideal(), mismatch=False)
    link.set_phase(12)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx(52.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(72.5 * PS, abs=0.3 * PS)
    link.set_phase(4)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx(72.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(52.5 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("code", [-1, 16, 8.0, True])
def test_a_phase_code_outside_four_bits_is_refused(code):
    with pytest.raises(ValueError):
        Link(ideal(), mismatch=False).set_phase(code)


def test_setup_takes_the_late_edge_and_hold_the_early_edge():
    link = Link(ideal(setup_s=12 * PS, hold_s=-5 * PS), mismatch=False)
    early, late = (float(edge[0]) for edge in link.margin_edges_s([0], 30, 30))
    assert early == pytest.approx(67.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(50.5 * PS, abs=0.3 * PS)
    assert link.pattern_errors(0, 30, 30, late - 0.5 * PS).sum() == 0
    assert link.pattern_errors(0, 30, 30, late + 0.5 * PS).sum() > 0
    assert link.pattern_errors(0, 30, 30, -early + 0.5 * PS).sum() == 0
    assert link.pattern_errors(0, 30, 30, -early - 0.5 * PS).sum() > 0
    # the logic's window keeps the aperture alone
    assert link.window_s(0, 30, 30) == pytest.approx((62.5 * PS, 62.5 * PS), abs=0.3 * PS)


def test_aperture_takes_half_from_each_side_of_the_logics_window():
    link = Link(ideal(freeze_aperture_s=10 * PS), mismatch=False)
    early, late = link.window_s(0, 30, 30)
    assert early == pytest.approx(57.5 * PS, abs=0.3 * PS)
    assert late == pytest.approx(57.5 * PS, abs=0.3 * PS)


def test_setup_and_hold_that_leave_no_window_are_refused():
    with pytest.raises(ParameterError):
        ideal(setup_s=10 * PS, hold_s=-11 * PS).check()
    with pytest.raises(ParameterError):
        ideal(setup_s=200 * PS).check()


def test_received_gives_every_word_back_in_order():
    link = Link(Parameters.typical(), seed=1)
    for value in range(256):
        word = [(value >> bit) & 1 for bit in range(8)]
        assert link.received([2], [word], 35, 35)[0].tolist() == word


def test_lanes_taken_together_match_each_lane_alone_in_either_order():
    link = Link(Parameters.typical(), seed=1)
    link.lane_skew_s[3] = 25 * PS
    alone = [link.window_s(lane, 35, 35) for lane in (3, 0)]
    assert np.array(link.windows_s([3, 0], 35, 35)) == pytest.approx(np.array(alone), abs=1e-6 * PS)
    assert np.array(link.windows_s([0, 3], 35, 35)) == pytest.approx(np.array(alone[::-1]), abs=1e-6 * PS)
    assert alone[0][1] < alone[1][1] - 20 * PS
    assert link.margins_ui([3, 0], 35, 35) == pytest.approx([link.margin_ui(3, 35, 35), link.margin_ui(0, 35, 35)])


def test_every_lane_gives_its_own_word_back():
    link = Link(Parameters.typical(), seed=1)
    words = np.random.default_rng(3).integers(0, 2, (40, 17, 8))
    for row in words:
        assert link.received(range(17), row, 35, 35).tolist() == row.tolist()


def test_received_words_slip_when_stop_fires_a_unit_early():
    typical = Parameters.typical()
    link = Link(dataclasses.replace(typical, stop_units=typical.stop_units - 1), seed=1)
    early, late = link.window_s(0, 35, 35)
    assert late < 0
    assert link.received([0], [[1, 0, 0, 0, 0, 0, 0, 0]], 35, 35)[0].tolist() != [1, 0, 0, 0, 0, 0, 0, 0]


def test_rx_code_away_from_the_transmit_unit_closes_one_side():
    link = Link(Parameters.typical(), seed=1)
    slow_rx = link.window_s(0, 35, 25)
    fast_rx = link.window_s(0, 35, 45)
    assert slow_rx[0] < 0 < slow_rx[1]
    assert fast_rx[1] < 0 < fast_rx[0]


def test_window_agrees_with_the_injected_delay_sweep():
    link = Link(Parameters.typical(), seed=1)
    early, late = link.window_s(5, 35, 35)
    assert link.margin_ui(5, 35, 35) == pytest.approx((early + late) / (125 * PS), abs=0.03)


def test_mismatch_comes_from_the_seed_alone():
    typical = Parameters.typical()
    first, again, other = Link(typical, seed=1), Link(typical, seed=1), Link(typical, seed=2)
    assert first.window_s(7, 35, 35) == again.window_s(7, 35, 35)
    assert first.window_s(7, 35, 35) != other.window_s(7, 35, 35)
    flat = Link(typical, seed=1, mismatch=False)
    assert flat.window_s(0, 35, 35) == pytest.approx(flat.window_s(9, 35, 35))


def test_the_worst_lane_sets_the_error_rate_in_either_order():
    link = Link(Parameters.typical(), seed=1, mismatch=False)
    link.lane_skew_s[3] = 35 * PS
    weak, _ = link.ber(3, 35, 35)
    strong, _ = link.ber(0, 35, 35)
    assert weak > strong
    assert link.ber_log10(35, 35, lanes=[0, 3])[0] == weak
    assert link.ber_log10(35, 35, lanes=[3, 0])[0] == weak


def test_error_rate_states_its_assumptions():
    _, assumptions = Link(Parameters.typical(), seed=1).ber_log10(35, 35, lanes=[0])
    for name in ("ber_rj_sigma_ps", "ber_noise_mv", "ber_pj_pp_ps", "ber_ddj_early_pp_ps", "ber_ddj_late_pp_ps",
                 "ber_sigma_total_ps", "ber_frames"):
        assert math.isfinite(assumptions[name])
    assert assumptions["ber_rj_sigma_ps"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    Parameters.typical().save(path)
    assert Parameters.load(path) == Parameters.typical()


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "ui_s": 1.25e-10,')
    with pytest.raises(ParameterError):
        Parameters.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("stop_units"),
    lambda data: data.update(stop_units="8.4"),
    lambda data: data.update(stop_units=float("nan")),
    lambda data: data.update(extra=1),
    lambda data: data["unit_delays_s"].update(tx=[125e-12]),
    lambda data: data["receiver_delay_s"].pop("fall"),
    lambda data: data["channel_step"].update(value=[0.0] * 30, time_s=[1e-12 * t for t in range(30)]),
    lambda data: data.update(phase_offsets_s=[0.0] * 15),
    lambda data: data.update(phase_offsets_s=[1e-12] * 16),
    lambda data: data.pop("tap_delay_s"),
    lambda data: data.update(driver_short_run_s="-2e-12"),
    lambda data: data.update(tap_delay_s=[17e-12] * 7),
    lambda data: data.update(tap_delay_s=[17e-12] * 7 + [-1e-12]),
    lambda data: data["first_unit_offset_s"].pop("train"),
    lambda data: data.update(train_unit_ratio=0.0),
    lambda data: data.update(pilot_unit_ratio=None),
])
def test_a_bad_entry_fails(tmp_path, change):
    path = tmp_path / "parameters.json"
    Parameters.typical().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_a_delay_at_every_code_is_read_as_a_table_in_any_order():
    delays = [(150 + 3 * (code % 2)) * PS * 0.99 ** code for code in range(64)]
    order = list(range(63, -1, -1))
    fit = stages.fit_log_delay(order, [delays[code] for code in order])
    assert [math.exp(stages.log_delay(fit, code)) for code in (0, 1, 29, 63)] == pytest.approx(
        [delays[0], delays[1], delays[29], delays[63]], rel=1e-12)
