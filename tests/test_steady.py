# ==============================================================================
# test_steady.py    Known answers for settling and drift of a lane run
# ==============================================================================

import numpy as np
import pytest

import measure
import steady

FRAME = 1250e-12
STEP = 1e-12


def step_edge(time, at, rising, high=0.7, edge=20e-12):
    ramp = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return high * (ramp if rising else 1.0 - ramp)


# ------------------------------------------------------------------------------
# Frame means and settling
# ------------------------------------------------------------------------------

def test_frame_means_of_a_square_wave_and_a_level():
    time = np.arange(0, 3 * FRAME + 10e-12, STEP)
    square = np.where((time % FRAME) < FRAME / 4, 0.4, 0.0)
    means = steady.frame_means(time, square, [0.0, FRAME], FRAME)
    assert means == pytest.approx([0.1, 0.1], abs=1e-3)
    level = np.where(time < FRAME, 0.30, 0.32)
    assert steady.frame_means(time, level, [0.0, FRAME, 2 * FRAME], FRAME) == pytest.approx([0.30, 0.32, 0.32],
                                                                                            abs=1e-4)


def test_frame_means_refuse_a_frame_past_the_end():
    time = np.arange(0, FRAME, STEP)
    with pytest.raises(measure.MeasureError):
        steady.frame_means(time, np.zeros_like(time), [0.5 * FRAME], FRAME)


def settling(start_mv, ratio, frames=8, level=0.33):
    return [level + 1e-3 * start_mv * ratio ** frame for frame in range(frames)]


def test_first_settled_frame_of_a_decay():
    # moves of 4, 2, 1, 0.5, 0.25 mV a frame: frame 4 to 5 is the first under 0.5 mV, so 6 counts first
    levels = {"vrefp_rx": settling(8.0, 0.5)}
    assert steady.first_settled(levels, 0.5e-3) == 6
    assert steady.moved(levels, 6) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_the_slower_reference_sets_the_first_frame(order):
    fast, slow = settling(2.0, 0.25), settling(8.0, 0.5)
    levels = dict(zip(("vrefn_tx", "vrefp_rx"), (fast, slow) if order == 0 else (slow, fast)))
    assert steady.first_settled(levels, 0.5e-3) == 6
    assert steady.moved(levels, 3) == pytest.approx(2e-3)


def test_a_level_that_never_settles_fails():
    with pytest.raises(measure.MeasureError):
        steady.first_settled({"vrefp_rx": [0.33 - 1e-3 * frame for frame in range(10)]}, 0.5e-3)


@pytest.mark.parametrize("levels, earliest", [({}, 2), ({"a": [0.3] * 5, "b": [0.3] * 4}, 2), ({"a": [0.3] * 5}, 1)])
def test_settling_refuses_garbled_input(levels, earliest):
    with pytest.raises(measure.MeasureError):
        steady.first_settled(levels, 0.5e-3, earliest)


def test_settled_from_the_earliest_frame():
    assert steady.first_settled({"a": [0.3] * 5}, 0.5e-3) == 2


# ------------------------------------------------------------------------------
# Pilot along the chain
# ------------------------------------------------------------------------------

def chain(unit, nodes=9, start=300e-12, spurious=None):
    """Nodes at rest in the alternating pattern, the pilot crossing node k at start + k * unit."""
    time = np.arange(0, start + (nodes + 1) * unit, STEP)
    waves = [step_edge(time, start + index * unit, index % 2 == 0) for index in range(nodes)]
    if spurious is not None:
        node, at = spurious
        waves[node] = np.where(time < at + 30e-12, step_edge(time, at, node % 2 == 1), waves[node])
    return time, waves


@pytest.mark.parametrize("unit", [125e-12, 250e-12])
def test_pilot_front_gives_the_unit_delay(unit):
    time, nodes = chain(unit)
    fronts = steady.pilot_front(time, nodes, 0.35, 250e-12)
    assert fronts[0] == pytest.approx(300e-12, abs=0.5e-12)
    assert steady.unit_delay(fronts, 1, 7) == pytest.approx(unit, abs=0.2e-12)


def test_pilot_front_skips_edges_before_the_pilot():
    time, nodes = chain(125e-12, spurious=(3, 100e-12))
    fronts = steady.pilot_front(time, nodes, 0.35, 250e-12)
    assert fronts[3] == pytest.approx(300e-12 + 3 * 125e-12, abs=0.5e-12)


def test_pilot_front_refuses_a_swapped_polarity():
    time, nodes = chain(125e-12)
    nodes[4] = 0.7 - nodes[4]
    with pytest.raises(measure.MeasureError):
        steady.pilot_front(time, nodes, 0.35, 250e-12)


def test_pilot_front_refuses_a_node_that_never_moves():
    time, nodes = chain(125e-12)
    nodes[6] = np.full_like(time, 0.7)
    with pytest.raises(measure.MeasureError):
        steady.pilot_front(time, nodes, 0.35, 250e-12)


@pytest.mark.parametrize("first, last", [(3, 3), (7, 1), (1, 9)])
def test_unit_delay_refuses_nodes_outside(first, last):
    with pytest.raises(measure.MeasureError):
        steady.unit_delay([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0], first, last)
