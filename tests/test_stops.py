# ==============================================================================
# test_stops.py    Early ends of the trim bench's transient runs
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

import chains
import clock
import simulation
import trim

STEP = 0.5e-12
HIGH = {"tx": 0.7, "rx": 0.665}


def corner():
    return simulation.Corner("x", HIGH["tx"], 25, {"vdd_rx": HIGH["rx"]}, Path("header.spice"),
                             Path("cells.spice"), Path("."))


def toggling(time, toggles, high, start_high=False):
    """A square wave that toggles at the given times."""
    flips = np.searchsorted(np.sort(toggles), time, side="right")
    return np.where((flips % 2 == 1) != start_high, high, 0.0)


def first_stop(line, time, waves):
    """The first sample at which every condition of an ngspice stop line holds, or None."""
    relations = {"gt": np.greater, "lt": np.less}
    words = line.split()
    if words[0] != "stop" or len(words) % 4 != 1:
        raise ValueError(f"not a stop line: {line}")
    met = np.ones_like(time, dtype=bool)
    for index in range(1, len(words), 4):
        when, name, relation, value = words[index:index + 4]
        assert when == "when"
        vector = time if name == "v(stop_ramp)" else waves[re.fullmatch(r"v\((.+)\)", name)[1]]
        met &= relations[relation](vector, float(value))
    found = np.nonzero(met)[0]
    return float(time[found[0]]) if len(found) else None


# ------------------------------------------------------------------------------
# Unit chains
# ------------------------------------------------------------------------------

def chain_u3(time, launches, unit, high):
    """The third timed unit's output (u3) for fronts launched at the chain input; it rests low."""
    return toggling(time, [launch + (chains.CHAIN_UNITS - 1) * unit for launch in launches], high)


@pytest.mark.parametrize("units", [(125e-12, 131e-12), (131e-12, 125e-12)])
def test_lone_front_stop_waits_for_the_slower_die(units):
    rise, fall = 50e-12, 700e-12
    time = np.arange(0, 2e-9, STEP)
    waves = {f"u3_{die}": chain_u3(time, [rise, fall], unit, HIGH[die]) for die, unit in zip(("tx", "rx"), units)}
    line = chains.last_front_stop(corner(), fall)
    assert "v(u3_rx) lt 0.3325" in line
    assert first_stop(line, time, waves) == pytest.approx(fall + 4 * max(units), abs=2 * STEP)


@pytest.mark.parametrize("unit", [112e-12, 125e-12, 138e-12])
def test_train_stop_comes_just_after_the_last_front(unit):
    train_s = 125e-12
    launches = [50e-12, 700e-12, *(1.4e-9 + index * train_s for index in range(chains.TRAIN_FRONTS))]
    time = np.arange(0, 4e-9, STEP)
    waves = {f"u3_{die}": chain_u3(time, launches, unit, HIGH[die]) for die in ("tx", "rx")}
    after = chains.train_stop_after(launches[-1], train_s, [unit + 1e-12, unit - 1e-12])
    stop = first_stop(chains.last_front_stop(corner(), after), time, waves)
    assert stop == pytest.approx(launches[-1] + 4 * unit, abs=2 * STEP)


def test_train_stop_after_the_train_alone_would_come_a_front_early():
    train_s, unit = 125e-12, 125e-12
    launches = [50e-12, 700e-12, *(1.4e-9 + index * train_s for index in range(chains.TRAIN_FRONTS))]
    time = np.arange(0, 4e-9, STEP)
    waves = {f"u3_{die}": chain_u3(time, launches, unit, HIGH[die]) for die in ("tx", "rx")}
    stop = first_stop(chains.last_front_stop(corner(), launches[-1]), time, waves)
    assert stop < launches[-1] + 4 * unit - train_s / 2


def test_train_stop_after_in_both_orders_and_refused():
    after = chains.train_stop_after(2e-9, 125e-12, [124e-12, 126e-12])
    assert after == pytest.approx(2e-9 + 4 * 125e-12 - 62.5e-12)
    assert chains.train_stop_after(2e-9, 125e-12, [126e-12, 124e-12]) == pytest.approx(after)
    assert chains.train_stop_after(2e-9, 125e-12, [110e-12, 140e-12]) is None
    assert chains.train_stop_after(2e-9, 125e-12, []) is None
    assert chains.train_stop_after(2e-9, 125e-12, None) is None
    assert chains.train_stop_after(2e-9, 125e-12, [0.0, 0.0]) is None


# ------------------------------------------------------------------------------
# Deserialiser
# ------------------------------------------------------------------------------

def ramped(time, at, rise, high):
    """0 V until at, then a linear rise to high over rise."""
    return np.clip((time - at) / rise, 0.0, 1.0) * high


def test_stop_rise_line_waits_for_stop_near_the_supply():
    start, rising = 250e-12, 1.34e-9
    time = np.arange(0, 1.5e-9, STEP)
    wave = ramped(time, rising, 10e-12, HIGH["rx"]) + ramped(time, 100e-12, 5e-12, HIGH["rx"]) * (time < 150e-12)
    line = trim.stop_rise_line(corner(), start)
    assert first_stop(line, time, {"xrx.xdes.stop": wave}) == pytest.approx(rising + 9e-12, abs=2 * STEP)


def test_stop_rise_line_never_stops_a_run_whose_stop_stays_low():
    time = np.arange(0, 1.5e-9, STEP)
    line = trim.stop_rise_line(corner(), 250e-12)
    assert first_stop(line, time, {"xrx.xdes.stop": np.zeros_like(time)}) is None


# ------------------------------------------------------------------------------
# Replica ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start_high", [True, False])
def test_third_launch_stop_follows_the_third_crossing(start_high):
    unit, half = 125e-12, 1.26e-9
    crossings = [unit + index * half for index in range(4)]
    time = np.arange(0, 5e-9, STEP)
    wave = toggling(time, crossings, HIGH["tx"], start_high=start_high)
    line = clock.third_launch_stop(corner(), {"xring_tx.node1": HIGH["tx"] if start_high else 0.0},
                                   clock.DIES[:1], unit)
    assert first_stop(line, time, {"xring_tx.node1": wave}) == pytest.approx(crossings[2], abs=2 * STEP)


def test_third_launch_stop_needs_each_ring():
    with pytest.raises(simulation.BenchError):
        clock.third_launch_stop(corner(), {"xring_tx.node1": 0.0}, clock.DIES, 125e-12)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

STATE = {"vrefn_tx": 0.34, "vrefp_tx": 0.35, "vrefn_rx": 0.34, "vrefp_rx": 0.35}


@pytest.mark.parametrize("stop_early, train_s, expected, stops", [
    (False, None, None, False), (True, None, None, True), (False, 125e-12, None, False),
    (False, 125e-12, [125e-12, 126e-12], True), (False, 125e-12, [110e-12, 140e-12], False)])
def test_chain_deck_carries_the_ramp_with_its_stop_line(stop_early, train_s, expected, stops):
    deck = chains.chain_deck(corner(), [34, 34], 160e-12, STATE, train_s, stop_early, expected)
    lines = deck.split("\n")
    assert (chains.STOP_RAMP in lines) == stops
    assert sum(line.startswith("stop when v(stop_ramp) gt ") for line in lines) == int(stops)
    assert not any(line.startswith("stop when time") for line in lines)


def test_a_one_die_chain_deck_holds_that_die_alone():
    state = {"vrefn_tx": 0.34, "vrefn_rx": 0.341, "xbias_tx.xcore.pbias": 0.38, "xbias_rx.xcore.pbias": 0.39}
    deck = chains.chain_deck(corner(), [34, 34], 150e-12, state, stop_early=True, dies=chains.DIES[:1])
    assert "Xbias_tx " in deck and "Xslice_tx " in deck and ".nodeset v(xbias_tx.xcore.pbias)=0.38" in deck
    assert not re.search(r"(?i)xbias_rx|xslice_rx|bsup_rx|vrefn_rx|u\d_rx", deck)


def test_a_shared_chain_needs_one_code():
    with pytest.raises(simulation.BenchError):
        chains.unit_delays(corner(), [34, 35], shared=True)


def test_a_chain_deck_of_one_die_holds_nothing_of_the_other():
    lines = chains.chain_deck(corner(), [34, 34], 250e-12, STATE, stop_early=True, dies=chains.DIES[:1]).split("\n")
    assert any(line.startswith("Xu0_tx ") for line in lines)
    assert any(line.startswith("Xbias_tx ") for line in lines)
    rx = [line for line in lines if "_rx" in line and not line.startswith(("Vsup_rx", ".param", ".include"))]
    assert rx == []
    assert lines[lines.index("run") - 1].endswith("v(u3_tx) lt 0.3500")


def test_initial_lines_of_one_die_keep_both_supplies():
    state = {"vrefn_tx": 0.34, "vrefn_rx": 0.341, "xbias_rx.iref": 0.334}
    lines = simulation.initial_lines(corner(), state, simulation.DIES[1:])
    assert lines == [".ic v(bsup_rx)=0.665", ".ic v(vdd_rx)=0.665", ".ic v(vdd_tx)=0.7", ".ic v(vrefn_rx)=0.341",
                     ".ic v(xbias_rx.iref)=0.334"]
    assert len(simulation.initial_lines(corner(), state)) == len(state) + 4
