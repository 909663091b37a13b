# ==============================================================================
# test_clock.py    Ring, clock-lane and energy measurements
# ==============================================================================

import numpy as np
import pytest

import clock
import measure
import simulation

EDGE = 5e-12
STEP = 0.5e-12


def square(time, toggles, high, start_high=False):
    """A waveform that toggles at the given times with linear edges of EDGE."""
    level = np.full_like(time, high if start_high else 0.0)
    value = high if start_high else 0.0
    for at in toggles:
        target = 0.0 if value else high
        ramp = np.clip((time - at + EDGE / 2) / EDGE, 0.0, 1.0)
        level = np.where(time >= at - EDGE / 2, value + (target - value) * ramp, level)
        value = target
    return level


def ring_waves(half, rise_unit, fall_unit, fronts=6, start=100e-12):
    """Unit outputs of an ideal ring; a unit whose input rises takes rise_unit, one whose input falls fall_unit."""
    time = np.arange(0.0, start + (fronts + 1) * half, STEP)
    outputs = [[] for _ in range(clock.RING_UNITS)]
    for front in range(fronts):
        at = start + front * half
        rising = front % 2 == 0
        for index in range(clock.RING_UNITS):
            outputs[index].append(at)
            at += rise_unit if rising else fall_unit
            rising = not rising
    return time, [square(time, toggles, 0.7, start_high=index % 2 == 1) for index, toggles in enumerate(outputs)]


# ------------------------------------------------------------------------------
# Ring timing
# ------------------------------------------------------------------------------

def test_ring_timing_known_residual():
    time, outputs = ring_waves(1262e-12, 125e-12, 125e-12)
    half, unit = clock.ring_timing(time, outputs, 0.35, 0.0)
    assert half == pytest.approx(1262e-12, abs=0.05e-12)
    assert unit == pytest.approx(125e-12, abs=0.05e-12)
    assert half - clock.RING_UNITS * unit == pytest.approx(12e-12, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(121e-12, 129e-12), (129e-12, 121e-12)])
def test_ring_timing_averages_rising_and_falling_fronts(rise, fall):
    time, outputs = ring_waves(1256e-12, rise, fall)
    half, unit = clock.ring_timing(time, outputs, 0.35, 0.0)
    assert unit == pytest.approx(125e-12, abs=0.05e-12)
    assert half == pytest.approx(1256e-12, abs=0.05e-12)


def test_ring_timing_refuses_reversed_loop_order():
    time, outputs = ring_waves(1262e-12, 125e-12, 125e-12)
    with pytest.raises(measure.MeasureError):
        clock.ring_timing(time, outputs[::-1], 0.35, 0.0)


def test_ring_timing_refuses_missing_or_still_inputs():
    time, outputs = ring_waves(1262e-12, 125e-12, 125e-12)
    with pytest.raises(measure.MeasureError):
        clock.ring_timing(time, outputs[:-1], 0.35, 0.0)
    still = [*outputs[:4], np.zeros_like(time), *outputs[5:]]
    with pytest.raises(measure.MeasureError):
        clock.ring_timing(time, still, 0.35, 0.0)
    with pytest.raises(measure.MeasureError):
        clock.ring_timing(time, outputs, 0.35, time[-1] - 1300e-12)


# ------------------------------------------------------------------------------
# Clock timing
# ------------------------------------------------------------------------------

def clock_waves(rise_delay, fall_delay, periods=6, period=1250e-12, start=100e-12):
    time = np.arange(0.0, start + (periods + 1) * period, STEP)
    edges = [start + index * period / 2 for index in range(2 * periods)]
    sent = square(time, edges, 0.7)
    moved = [at + (rise_delay if index % 2 == 0 else fall_delay) for index, at in enumerate(edges)]
    return time, sent, square(time, moved, 0.7)


def test_clock_timing_known_delay_and_duty():
    time, sent, received = clock_waves(100e-12, 110e-12)
    found = clock.clock_timing(time, sent, received, 0.35, 0.35, 0.0)
    assert found["delay_rise_s"] == pytest.approx(100e-12, abs=0.05e-12)
    assert found["delay_fall_s"] == pytest.approx(110e-12, abs=0.05e-12)
    assert found["duty"] == pytest.approx(0.508, abs=1e-4)
    assert found["period_s"] == pytest.approx(1250e-12, abs=0.05e-12)


def test_clock_timing_duty_follows_the_edge_order():
    time, sent, received = clock_waves(110e-12, 100e-12)
    found = clock.clock_timing(time, sent, received, 0.35, 0.35, 0.0)
    assert found["duty"] == pytest.approx(0.492, abs=1e-4)
    assert found["duty_low"] <= found["duty"] <= found["duty_high"]


def test_clock_timing_refuses_an_inverted_or_still_clock():
    time, sent, received = clock_waves(100e-12, 100e-12)
    with pytest.raises(measure.MeasureError):
        clock.clock_timing(time, sent, 0.7 - received, 0.35, 0.35, 0.0)
    with pytest.raises(measure.MeasureError):
        clock.clock_timing(time, sent, np.zeros_like(time), 0.35, 0.35, 0.0)


# ------------------------------------------------------------------------------
# Energy a payload bit
# ------------------------------------------------------------------------------

def test_energy_adds_a_sixteenth_of_the_clock_lane():
    assert clock.energy_pj_per_bit(1.232e-12, 0.36e-12) == pytest.approx((1.232 + 0.36 / 16) / 8, rel=1e-9)
    assert clock.energy_pj_per_bit(0.36e-12, 1.232e-12) == pytest.approx((0.36 + 1.232 / 16) / 8, rel=1e-9)


@pytest.mark.parametrize("lane, lane_clock", [(-1e-12, 0.3e-12), (1e-12, 0.0), (float("nan"), 0.3e-12)])
def test_energy_refuses_bad_input(lane, lane_clock):
    with pytest.raises(measure.MeasureError):
        clock.energy_pj_per_bit(lane, lane_clock)


# ------------------------------------------------------------------------------
# Count target
# ------------------------------------------------------------------------------

def test_count_target_takes_out_the_residual():
    assert clock.count_target(512, 125e-12, 0.0) == pytest.approx(512)
    assert clock.count_target(512, 125e-12, 12.5e-12) == pytest.approx(512 / 1.01)
    assert clock.count_target(128, 125e-12, -12.5e-12) == pytest.approx(128 / 0.99)


@pytest.mark.parametrize("clocks, unit, residual", [(0, 125e-12, 1e-12), (512, -125e-12, 1e-12), (512, 125e-12, 2e-9)])
def test_count_target_refuses_bad_input(clocks, unit, residual):
    with pytest.raises(measure.MeasureError):
        clock.count_target(clocks, unit, residual)


# ------------------------------------------------------------------------------
# Ring start state
# ------------------------------------------------------------------------------

NODES = """time xring_tx.node1 vrefn_tx xring_tx.xunit1.xde.mid xring_tx.n#t
1.0e-10 0.10 0.34 0.60 0.5
2.0e-10 0.20 0.35 0.50 0.5
3.0e-10 0.30 0.36 0.40 0.5
"""


def test_snapshot_takes_the_last_sample_before_the_time(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES)
    found = clock.snapshot(path, 2.5e-10, ("xring_tx.",))
    assert found == {"xring_tx.node1": 0.20, "xring_tx.xunit1.xde.mid": 0.50}
    assert clock.snapshot(path, 1.0e-10, ("xring_tx.",))["xring_tx.node1"] == 0.10


def test_snapshot_refuses_missing_garbled_or_late_files(tmp_path):
    path = tmp_path / "nodes.txt"
    with pytest.raises(clock.BenchError):
        clock.snapshot(path, 2.5e-10, ("xring_tx.",))
    path.write_text(NODES.replace("0.20 0.35", "0.20"))
    with pytest.raises(clock.BenchError):
        clock.snapshot(path, 2.5e-10, ("xring_tx.",))
    path.write_text(NODES)
    with pytest.raises(clock.BenchError):
        clock.snapshot(path, 0.5e-10, ("xring_tx.",))


def corner_with(tmp_path, model, **changes):
    header = tmp_path / "header.spice"
    header.write_text(f".include /kit/models/ngspice/7nm_{model}.pm\n")
    params = {"process_rx": 0, "vdd_rx": 0.7, "dtemp_rx": 0, "res_tx": 1.0, "cap_tx": 1.0, "res_rx": 1.0,
              "cap_rx": 1.0} | changes
    return simulation.Corner("x", 0.7, 25, params, header, tmp_path / "cells.spice", tmp_path)


def test_dies_alike_only_where_every_receive_parameter_matches(tmp_path):
    assert clock.dies_alike(corner_with(tmp_path, "TT"))
    assert not clock.dies_alike(corner_with(tmp_path, "SS"))
    assert not clock.dies_alike(corner_with(tmp_path, "TT", vdd_rx=0.735))
    assert not clock.dies_alike(corner_with(tmp_path, "TT", dtemp_rx=-105))
    assert not clock.dies_alike(corner_with(tmp_path, "TT", cap_rx=0.8))
    assert clock.dies_alike(corner_with(tmp_path, "SS", process_rx=-1))
    corner = corner_with(tmp_path, "TT")
    corner.header.write_text(".include nokit.pm\n")
    with pytest.raises(clock.BenchError):
        clock.dies_alike(corner)
