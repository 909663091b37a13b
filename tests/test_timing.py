# ==============================================================================
# test_timing.py    Known answers for the chain timing figures
# ==============================================================================

import numpy as np
import pytest

import timing
from measure import MeasureError

UNIT = 125e-12
STEP = 0.5e-12
HIGH = 0.7
HALF = HIGH / 2


def ramp(time, edges, start_high=False, edge=10e-12):
    """A rail-to-rail signal toggling at each edge time, each edge a linear ramp centred there."""
    signal = np.full_like(time, HIGH if start_high else 0.0)
    level = start_high
    for at in sorted(edges):
        level = not level
        share = np.clip((time - at) / edge + 0.5, 0, 1)
        signal = np.where(time >= at - edge / 2, (HIGH * share if level else HIGH * (1 - share)), signal)
    return signal


def chain(words, late_ps=0.0, first=200e-12, faster_ps=0.0):
    """Nodes 0 to 8 of a free-running chain carrying the frames, and a capture 8.5 units after each
    pilot left node 0, plus late_ps. Unit 0 runs faster_ps faster than the rest. Node polarity does
    not matter to the figures."""
    frame = 12 * UNIT
    time = np.arange(0, first + len(words) * frame + 12 * UNIT, STEP)
    nodes, stops, captures = [], [], []
    for node in range(9):
        edges = []
        for index, word in enumerate(words):
            slots = [0, 1, *word]
            start = first + index * frame + node * UNIT - (faster_ps * 1e-12 if node else 0.0)
            edges += [start + (slot - 1) * UNIT for slot in range(1, 10) if slots[slot] != slots[slot - 1]]
            edges += [start + 9 * UNIT] if word[7] else []
        nodes.append(ramp(time, edges))
    for index in range(len(words)):
        pilot = first + index * frame
        stops.append(pilot + 8 * UNIT + 20e-12)
        captures.append(pilot + 8.5 * UNIT + late_ps * 1e-12)
    capture = ramp(time, [at for capture in captures for at in (capture, capture + 40e-12)])
    return time, nodes, capture, np.array(stops)


WORDS = [[0, 1, 1, 0, 1, 0, 0, 1], [1, 0, 0, 1, 0, 1, 1, 0], [1, 1, 0, 0, 1, 1, 0, 1]]


# ------------------------------------------------------------------------------
# Sampling point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("late_ps", [12.0, -12.0, 0.0])
def test_sample_offset_known(late_ps):
    time, nodes, capture, stops = chain(WORDS, late_ps)
    early, late = timing.sample_windows(time, nodes, capture, HALF, stops, WORDS, UNIT)
    offsets = timing.sample_offsets(early, late)
    assert np.allclose(offsets, late_ps * 1e-12, atol=0.3e-12)
    assert np.nanmin(early) == pytest.approx((0.5 * UNIT + late_ps * 1e-12), abs=0.3e-12)


def test_a_faster_unit_zero_moves_the_bits_on_nodes_1_to_7_alike():
    time, nodes, capture, stops = chain(WORDS, faster_ps=8.0)
    early, late = timing.sample_windows(time, nodes, capture, HALF, stops, WORDS, UNIT)
    # fronts reach nodes 1 to 7 8 ps sooner against a capture that keeps its place
    assert timing.sample_offsets(early, late) == pytest.approx([8e-12] * 7 + [0.0], abs=0.3e-12)


def test_sample_windows_skip_missing_fronts():
    time, nodes, capture, stops = chain(WORDS)
    early, late = timing.sample_windows(time, nodes, capture, HALF, stops, WORDS, UNIT)
    assert np.isnan(early[1, 0]) and not np.isnan(early[0, 0])
    assert np.isnan(late[0, 1]) and np.isnan(late[1, 1]) and not np.isnan(late[2, 1])


def test_sample_offsets_take_each_side_worst_in_both_orders():
    early = np.full((2, 8), 60e-12)
    late = np.full((2, 8), 60e-12)
    late[0, 3], late[1, 5] = 40e-12, 40e-12
    early[1, 3] = 50e-12
    offsets = timing.sample_offsets(early, late)
    assert offsets[3] == pytest.approx(5e-12)
    assert offsets[5] == pytest.approx(10e-12)
    assert timing.sample_offsets(early[::-1], late[::-1])[3] == pytest.approx(5e-12)


def test_sample_offsets_refuse_a_bit_with_no_front():
    early, late = np.full((2, 8), 60e-12), np.full((2, 8), 60e-12)
    late[:, 2] = np.nan
    with pytest.raises(MeasureError):
        timing.sample_offsets(early, late)
    with pytest.raises(MeasureError):
        timing.sample_offsets(early[:, :7], late[:, :7])


def test_sample_windows_refuse_missing_front():
    time, nodes, capture, stops = chain(WORDS)
    nodes[4] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        timing.sample_windows(time, nodes, capture, HALF, stops, WORDS, UNIT)
    with pytest.raises(MeasureError):
        timing.sample_windows(time, nodes[:8], capture, HALF, stops, WORDS, UNIT)


def taps_of(time, nodes, rise_s=16e-12, fall_s=20e-12):
    """Inverting taps of latch nodes 0 to 7, rise_s behind a rising node front and fall_s behind a falling one."""
    taps = []
    for node in nodes[:8]:
        rising = timing.crossings(time, node, HALF, True)
        falling = timing.crossings(time, node, HALF, False)
        taps.append(ramp(time, [*(rising + rise_s), *(falling + fall_s)], start_high=True))
    return taps


@pytest.mark.parametrize("late_ps", [12.0, -12.0, 0.0])
def test_flop_offset_known(late_ps):
    time, nodes, capture, stops = chain(WORDS, late_ps)
    clock = np.interp(time - 14.6e-12, time, capture)
    taps = taps_of(time, nodes, 18e-12, 18e-12)
    early, late = timing.flop_windows(time, nodes, taps, [clock] * 8, HALF, stops, WORDS, UNIT)
    offsets = timing.sample_offsets(early, late)
    assert np.allclose(offsets, (late_ps + 14.6 - 18) * 1e-12, atol=0.3e-12)
    assert np.nanmin(early) == pytest.approx(0.5 * UNIT + (late_ps + 14.6 - 18) * 1e-12, abs=0.3e-12)


def test_flop_trailing_front_takes_the_tap_delay_of_its_own_direction():
    time, nodes, capture, stops = chain(WORDS)
    early, late = timing.flop_windows(time, nodes, taps_of(time, nodes), [capture] * 8, HALF, stops, WORDS, UNIT)
    # D0 of the first word falls at its latch node and ends rising, D4 rises and ends falling
    assert early[0, 0] + late[0, 0] == pytest.approx(UNIT + 16e-12 - 20e-12, abs=0.3e-12)
    assert early[0, 4] + late[0, 4] == pytest.approx(UNIT + 20e-12 - 16e-12, abs=0.3e-12)
    assert early[0, 0] == pytest.approx(0.5 * UNIT - 20e-12, abs=0.3e-12)


def test_flop_windows_take_each_flops_own_clock():
    time, nodes, capture, stops = chain(WORDS)
    clocks = [np.interp(time - 2e-12 * node, time, capture) for node in range(8)]
    early, late = timing.flop_windows(time, nodes, taps_of(time, nodes, 18e-12, 18e-12), clocks, HALF, stops,
                                      WORDS, UNIT)
    offsets = timing.sample_offsets(early, late)
    assert offsets == pytest.approx([1e-12 * (2 * (7 - bit) - 18) for bit in range(8)], abs=0.3e-12)
    assert timing.tilt(offsets) == pytest.approx(-2e-12, abs=0.05e-12)


def test_flop_windows_refuse_missing_tap_and_clock():
    time, nodes, capture, stops = chain(WORDS)
    taps = taps_of(time, nodes)
    with pytest.raises(MeasureError):
        timing.flop_windows(time, nodes, taps[:7], [capture] * 8, HALF, stops, WORDS, UNIT)
    still = list(taps)
    still[3] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        timing.flop_windows(time, nodes, still, [capture] * 8, HALF, stops, WORDS, UNIT)
    with pytest.raises(MeasureError):
        timing.flop_windows(time, nodes, taps, [capture] * 7 + [np.zeros_like(time)], HALF, stops, WORDS, UNIT)


@pytest.mark.parametrize("sign", [1, -1])
def test_tilt_known_slope_both_ways(sign):
    offsets = [sign * (0.5e-12 * bit) - 3e-12 for bit in range(8)]
    assert timing.tilt(offsets) == pytest.approx(sign * 0.5e-12)
    assert timing.tilt(offsets[::-1]) == pytest.approx(-sign * 0.5e-12)


def test_tilt_refuses_short_or_nan():
    with pytest.raises(MeasureError):
        timing.tilt([0.0] * 7)
    with pytest.raises(MeasureError):
        timing.tilt([0.0] * 7 + [float("nan")])


@pytest.mark.parametrize("values, worst", [([3, -5], -5), ([-5, 3], -5), ([5, -3], 5), ([-3, 5], 5)])
def test_worst_signed_both_orders(values, worst):
    assert timing.worst_signed(values) == worst


def test_worst_signed_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        timing.worst_signed([])
    with pytest.raises(MeasureError):
        timing.worst_signed([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Freeze and release
# ------------------------------------------------------------------------------

def test_stop_rel_slack_sign_and_size():
    time = np.arange(0, 2000e-12, STEP)
    stop = ramp(time, [100e-12, 300e-12, 1100e-12, 1250e-12])
    rel = ramp(time, [180e-12, 280e-12, 1180e-12, 1290e-12])
    stops = timing.stop_edges(time, stop, HALF, 0, 2)
    slacks = timing.stop_rel_slack(time, stop, rel, HALF, stops)
    assert slacks == pytest.approx([-20e-12, 40e-12], abs=0.2e-12)


def test_stop_rel_slack_refuses_a_missing_fall():
    time = np.arange(0, 1000e-12, STEP)
    stop = ramp(time, [100e-12, 300e-12])
    rel = ramp(time, [180e-12])
    with pytest.raises(MeasureError):
        timing.stop_rel_slack(time, stop, rel, HALF, [100e-12])
    with pytest.raises(MeasureError):
        timing.stop_edges(time, stop, HALF, 0, 2)


def test_release_after_d7_only_frames_with_d7():
    time = np.arange(0, 3000e-12, STEP)
    stop = ramp(time, [100e-12, 200e-12, 1100e-12, 1200e-12, 2100e-12, 2200e-12])
    din = ramp(time, [50e-12, 160e-12, 1050e-12, 1190e-12, 2050e-12, 2300e-12])
    select = ramp(time, [120e-12, 250e-12, 1120e-12, 1240e-12, 2120e-12, 2260e-12])
    stops = timing.stop_edges(time, stop, HALF, 0, 3)
    words = [[0] * 7 + [1], [0] * 7 + [1], [0] * 8]
    gaps = timing.release_after_d7(time, select, din, HALF, stops, words)
    assert gaps == pytest.approx([90e-12, 50e-12], abs=0.2e-12)
    with pytest.raises(MeasureError):
        timing.release_after_d7(time, select, din, HALF, stops, words[:2])
    with pytest.raises(MeasureError):
        timing.release_after_d7(time, select, din, HALF, stops, [[0] * 8] * 3)


# ------------------------------------------------------------------------------
# Still nodes
# ------------------------------------------------------------------------------

def test_still_bump_takes_still_windows_only():
    time = np.arange(0, 1000e-12, STEP)
    node = np.where((time > 200e-12) & (time < 230e-12), 0.05, 0.0)
    node = np.where((time > 600e-12), HIGH, node)
    assert timing.still_bump(time, node, HALF, [(100e-12, 400e-12)]) == pytest.approx(0.05)
    assert timing.still_bump(time, node, HALF, [(500e-12, 700e-12)]) == 0.0
    low = np.where((time > 200e-12) & (time < 230e-12), HIGH - 0.1, HIGH)
    assert timing.still_bump(time, low, HALF, [(100e-12, 400e-12), (500e-12, 700e-12)]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        timing.still_bump(time, node, HALF, [(900e-12, 1200e-12)])


def test_rail_excursion_both_rails():
    time = np.arange(0, 100e-12, STEP)
    assert timing.rail_excursion(time, np.where(time > 50e-12, -0.19, 0.0), HIGH) == pytest.approx(0.19)
    assert timing.rail_excursion(time, np.where(time > 50e-12, HIGH + 0.05, HIGH), HIGH) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        timing.rail_excursion(time, time, HIGH, start=1.0)


# ------------------------------------------------------------------------------
# Lane file
# ------------------------------------------------------------------------------

def test_lane_timing_refuses_missing_and_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        timing.lane_timing(tmp_path, WORDS, HIGH, UNIT, 0)
    (tmp_path / timing.LANE_FILE).write_text("time a b\n0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    with pytest.raises(MeasureError):
        timing.lane_timing(tmp_path, WORDS, HIGH, UNIT, 0)


def test_event_delays_and_pilot_after_release():
    time, nodes, capture, stops = chain(WORDS)
    delays = timing.event_delays(time, capture, HALF, True, stops)
    assert delays == pytest.approx([0.5 * UNIT - 20e-12] * 3, abs=0.3e-12)
    select = ramp(time, [at for stop in stops for at in (stop + 10e-12, stop + 100e-12)])
    gaps = timing.pilot_after_release(time, nodes, select, HALF, stops, UNIT)
    assert gaps == pytest.approx([12 * UNIT - 8 * UNIT - 120e-12] * 2, abs=0.3e-12)
    with pytest.raises(MeasureError):
        timing.event_delays(time, capture, HALF, True, [time[-1] - 1e-12])


def test_settle_time_known_edge_and_still_node():
    time = np.arange(0, 200e-12, STEP)
    rising = np.clip((time - 50e-12) / 20e-12, 0, 1) * HIGH
    assert timing.settle_time(time, rising, 20e-12, 150e-12, HIGH) == pytest.approx(48e-12, abs=0.2e-12)
    falling = HIGH - rising
    assert timing.settle_time(time, falling, 20e-12, 150e-12, HIGH) == pytest.approx(48e-12, abs=0.2e-12)
    assert np.isnan(timing.settle_time(time, np.zeros_like(time), 20e-12, 150e-12, HIGH))
    with pytest.raises(MeasureError):
        timing.settle_time(time, rising, 20e-12, 300e-12, HIGH)


def test_lane_timing_reads_its_columns_in_order(tmp_path):
    time, nodes, capture, stops = chain(WORDS, late_ps=6.0)
    stop = ramp(time, [at for stop in stops for at in (stop, stop + 150e-12)])
    select = ramp(time, [at for stop in stops for at in (stop + 10e-12, stop + 110e-12)])
    rel = ramp(time, [at for stop in stops for at in (stop + 100e-12, stop + 170e-12)])
    freeze = np.where(time > stops[0] + 5e-12, -0.07, 0.0)
    clock = np.interp(time - 14e-12, time, capture)
    columns = {"din": nodes[0], **{f"node{node}": nodes[node] for node in range(1, 9)}, "stop": stop, "rel": rel,
               "sel": select, "cap": capture, "frz": freeze,
               **{f"tap{node}": tap for node, tap in enumerate(taps_of(time, nodes, 18e-12, 18e-12))},
               **{f"clki{node}": clock for node in range(8)}}
    rows = np.column_stack([time, *(columns[name] for name in timing.LANE_PROBES)])
    (tmp_path / timing.LANE_FILE).write_text("time " + " ".join(timing.LANE_PROBES.values()) + "\n"
                                             + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    figures = timing.lane_timing(tmp_path, WORDS, HIGH, UNIT, 0.0)
    assert figures["sample_offset_latch_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["sample_offset_ps"] == pytest.approx(6.0 + 14 - 18, abs=0.3)
    assert figures["sample_tilt_ps_per_bit"] == pytest.approx(0.0, abs=0.05)
    assert figures["stop_rel_slack_ps"] == pytest.approx(20.0, abs=0.3)
    assert figures["release_after_d7_ps"] == pytest.approx(20 + 110 - 125, abs=0.3)
    assert figures["frz_dip_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["stop_to_capture_ps"] == pytest.approx(0.5 * 125 - 20 + 6, abs=0.3)


def test_still_bump_skips_a_node_still_settling():
    time = np.arange(0, 400e-12, STEP)
    settling = np.clip(0.6 + (time - 100e-12) * 1.5e9, 0.6, HIGH)
    assert timing.still_bump(time, settling, HALF, [(100e-12, 300e-12)]) == 0.0


# ------------------------------------------------------------------------------
# Lone bits
# ------------------------------------------------------------------------------
# Frame 0 holds lone bits D0 (0), D1 (1), D6 (0) and D7 (1); frame 1 holds D2 (0)
# and D7 (1).

LONE_WORDS = [[0, 1, 0, 0, 1, 1, 0, 1], [1, 1, 0, 1, 1, 0, 0, 1]]


def lone_chain(words, trims, shrink_ps=0.0, first=200e-12):
    """Nodes 0 to 8 of a free-running chain whose odd nodes are inverted, and STOP just after each pilot
    crosses node 8. trims maps (frame, bit) to the picoseconds by which that bit's trailing front comes
    early at node 0, and each unit takes shrink_ps more off it."""
    frame = 12 * UNIT
    time = np.arange(0, first + len(words) * frame + 12 * UNIT, STEP)
    nodes = []
    for node in range(9):
        edges = []
        for index, word in enumerate(words):
            slots = [0, 1, *word, 0]
            start = first + index * frame + node * UNIT
            for slot in range(1, 11):
                if slots[slot] != slots[slot - 1]:
                    trim = trims.get((index, slot - 3), 0.0)
                    edges.append(start + (slot - 1) * UNIT - 1e-12 * (trim + node * shrink_ps if trim else 0.0))
        nodes.append(ramp(time, edges, start_high=bool(node % 2)))
    stops = [first + index * frame + 8 * UNIT + 20e-12 for index in range(len(words))]
    return time, nodes, np.array(stops)


def stop_wave(time, stops):
    return ramp(time, [at for stop in stops for at in (stop, stop + 150e-12)])


@pytest.mark.parametrize("trims, frame, bit, level, node, width_ps, latch_ps", [
    ({(0, 1): 20.0, (1, 2): 10.0}, 0, 1, 1, 5, 105.0, 95.0),
    ({(0, 1): 10.0, (1, 2): 20.0}, 1, 2, 0, 4, 105.0, 97.0),
])
def test_the_narrowest_lone_bit_and_its_last_whole_node(tmp_path, trims, frame, bit, level, node, width_ps, latch_ps):
    time, nodes, stops = lone_chain(LONE_WORDS, trims, shrink_ps=2.0)
    found = timing.lone_bit_widths(time, nodes, HALF, stops, LONE_WORDS, UNIT, range(2))
    assert [(entry[0], entry[1], entry[2], entry[4]) for entry in found] == [
        (0, 0, 0, 6), (0, 1, 1, 5), (0, 6, 0, 0), (0, 7, 1, 0), (1, 2, 0, 4), (1, 7, 1, 0)]
    assert found[0][3] == pytest.approx(UNIT, abs=0.3e-12)
    assert found[3][3] == pytest.approx(UNIT, abs=0.3e-12)
    columns = {"din": nodes[0], **{f"node{index}": nodes[index] for index in range(1, 9)},
               "stop": stop_wave(time, stops)}
    rows = np.column_stack([time, *(columns.get(name, np.zeros_like(time)) for name in timing.LANE_PROBES)])
    (tmp_path / timing.LANE_FILE).write_text("time " + " ".join(timing.LANE_PROBES.values()) + "\n"
                                             + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    figures = timing.lone_bit_figures(tmp_path, LONE_WORDS, HIGH, UNIT, 0.0, range(2))
    assert (figures["lone_bit_frame"], figures["lone_bit_bit"], figures["lone_bit_level"]) == (frame, bit, level)
    assert figures["lone_bit_node0_ps"] == pytest.approx(width_ps, abs=0.3)
    assert figures["lone_bit_latch_node"] == node
    assert figures["lone_bit_latch_ps"] == pytest.approx(latch_ps, abs=0.3)
    assert figures["lone_bits"] == 6


def test_lone_bits_of_the_counted_frames_alone():
    time, nodes, stops = lone_chain(LONE_WORDS, {(0, 1): 20.0, (1, 2): 10.0})
    found = timing.lone_bit_widths(time, nodes, HALF, stops, LONE_WORDS, UNIT, [1])
    assert min(found, key=lambda entry: entry[3])[:2] == (1, 2)
    assert timing.lone_bits([0, 0, 1, 1, 0, 0, 1, 1]) == []
    # the pilot before D0 and the precharge after D7 match them, so only D1 to D6 stand alone
    assert timing.lone_bits([1, 0, 1, 0, 1, 0, 1, 0]) == [(bit, int(bit % 2 == 0)) for bit in range(1, 7)]


def test_lone_bits_refuse_missing_and_mismatched_input(tmp_path):
    time, nodes, stops = lone_chain(LONE_WORDS, {(0, 1): 20.0})
    with pytest.raises(MeasureError):
        timing.lone_bit_widths(time, nodes[:8], HALF, stops, LONE_WORDS, UNIT, range(2))
    with pytest.raises(MeasureError):
        timing.lone_bit_widths(time, nodes, HALF, stops[:1], LONE_WORDS, UNIT, range(2))
    flat = list(nodes)
    flat[5] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        timing.lone_bit_widths(time, flat, HALF, stops, LONE_WORDS, UNIT, range(2))
    inverted = [[1 - bit for bit in word] for word in LONE_WORDS]
    with pytest.raises(MeasureError):
        timing.lone_bit_widths(time, nodes, HALF, stops, inverted, UNIT, range(2))
    plain = [[0, 0, 1, 1, 0, 0, 1, 1]] * 2
    time, nodes, stops = lone_chain(plain, {})
    with pytest.raises(MeasureError):
        timing.lone_bit_widths(time, nodes, HALF, stops, plain, UNIT, range(2))
    with pytest.raises(MeasureError):
        timing.lone_bit_figures(tmp_path, LONE_WORDS, HIGH, UNIT, 0.0, range(2))
    (tmp_path / timing.LANE_FILE).write_text("time a b\n0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    with pytest.raises(MeasureError):
        timing.lone_bit_figures(tmp_path, LONE_WORDS, HIGH, UNIT, 0.0, range(2))
