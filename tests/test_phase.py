# ==============================================================================
# test_phase.py    Fine phase offsets and their step figures
# ==============================================================================

import math

import pytest

import lane
import phase
from model import PHASE_MID, PHASES
from simulation import BenchError, Corner

PS = 1e-12
PARAMS = {"process_rx": 0, "vdd_rx": 0.7, "dtemp_rx": 0, "res_tx": 1, "cap_tx": 1, "res_rx": 1, "cap_rx": 1,
          "wire_scale": 1, "mismatch_seed": 0, "ui_ps": 125}


def crossings(launches, edge=100 * PS):
    return {"edge": edge, **{f"launch{code}": at for code, at in enumerate(launches)}}


def even(step=2.5 * PS, first=150 * PS):
    return [first + step * code for code in range(PHASES)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_even_steps_give_offsets_against_the_middle_code():
    offsets = phase.launch_offsets(crossings(even()))
    assert offsets[PHASE_MID] == 0.0
    assert offsets[0] == pytest.approx(-20 * PS, abs=0.01 * PS)
    assert offsets[15] == pytest.approx(17.5 * PS, abs=0.01 * PS)
    figures = phase.step_figures(offsets)
    assert figures["phase_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["phase_step_min_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["phase_reversals"] == 0
    assert figures["phase_early_ps"] == pytest.approx(-20, abs=0.01)
    assert figures["phase_late_ps"] == pytest.approx(17.5, abs=0.01)
    assert figures["phase_reach_ps"] == pytest.approx(17.5, abs=0.01)


def test_a_pilot_that_launches_earlier_at_higher_codes_reads_negative():
    offsets = phase.launch_offsets(crossings(list(reversed(even()))))
    figures = phase.step_figures(offsets)
    assert offsets[15] == pytest.approx(-17.5 * PS, abs=0.01 * PS)
    assert figures["phase_reversals"] == PHASES - 1
    assert figures["phase_reach_ps"] == pytest.approx(-20, abs=0.01)


# ------------------------------------------------------------------------------
# Worst of each figure, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wide", [1, 14])
def test_the_largest_and_smallest_step_are_found_wherever_they_lie(wide):
    steps = [2.5 * PS] * (PHASES - 1)
    steps[wide] = 4.0 * PS
    steps[PHASES - 2 - wide] = 1.5 * PS
    launches = [150 * PS]
    for step in steps:
        launches.append(launches[-1] + step)
    figures = phase.step_figures(phase.launch_offsets(crossings(launches)))
    assert figures["phase_step_ps"] == pytest.approx(4.0, abs=0.01)
    assert figures["phase_step_min_ps"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("code", [3, 12])
def test_a_code_that_moves_the_wrong_way_is_a_reversal(code):
    launches = even()
    launches[code] = launches[code - 1] - 0.2 * PS
    assert phase.step_figures(phase.launch_offsets(crossings(launches)))["phase_reversals"] == 1


def test_a_dead_code_counts_as_a_reversal():
    launches = even()
    launches[5] = launches[4]
    assert phase.step_figures(phase.launch_offsets(crossings(launches)))["phase_reversals"] == 1


@pytest.mark.parametrize("early, late, reach", [(3.0, 2.0, 14.0), (2.0, 3.0, 16.0)])
def test_reach_is_the_nearer_end(early, late, reach):
    launches = [150 * PS + early * PS * code for code in range(PHASE_MID + 1)]
    launches += [launches[-1] + late * PS * step for step in range(1, PHASES - PHASE_MID)]
    figures = phase.step_figures(phase.launch_offsets(crossings(launches)))
    assert figures["phase_reach_ps"] == pytest.approx(reach, abs=0.01)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_a_missing_crossing_fails():
    found = crossings(even())
    del found["launch5"]
    with pytest.raises(BenchError):
        phase.launch_offsets(found)


def test_a_missing_edge_fails():
    found = crossings(even())
    del found["edge"]
    with pytest.raises(BenchError):
        phase.launch_offsets(found)


@pytest.mark.parametrize("value", [math.nan, math.inf, "4.1e-10", None])
def test_a_garbled_crossing_fails(value):
    found = crossings(even())
    found["launch9"] = value
    with pytest.raises(BenchError):
        phase.launch_offsets(found)


def test_a_launch_before_the_edge_fails():
    with pytest.raises(BenchError):
        phase.launch_offsets(crossings(even(), edge=160 * PS))


def test_step_figures_need_every_code():
    with pytest.raises(BenchError):
        phase.step_figures([0.0] * (PHASES - 1))


def test_a_failed_measure_in_the_run_fails(tmp_path, monkeypatch):
    text = "\n".join(f"launch{code} = {150e-12 + 2.5e-12 * code:.6e}" for code in range(PHASES) if code != 7)
    monkeypatch.setattr(phase, "run_spice", lambda corner, name, deck: "edge = 1.0e-10\n" + text)
    with pytest.raises(BenchError):
        phase.phase_offsets(corner(tmp_path), {"vrefn_tx": 0.34, "vrefp_tx": 0.35})


# ------------------------------------------------------------------------------
# Pins and deck
# ------------------------------------------------------------------------------

def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return Corner("tt", 0.7, 25, PARAMS, header, tmp_path / "cells.spice", tmp_path)


def test_phase_pins_put_the_least_significant_bit_first():
    assert phase.phase_nets(1, "vdd_tx") == "vdd_tx 0 0 0"
    assert phase.phase_nets(PHASE_MID, "vdd_tx") == "0 0 0 vdd_tx"
    assert phase.phase_nets(13, "vdd_tx") == "vdd_tx 0 vdd_tx vdd_tx"


@pytest.mark.parametrize("code", [-1, PHASES, 8.0, True, "8"])
def test_a_code_outside_four_bits_is_refused(code):
    with pytest.raises(BenchError):
        phase.phase_nets(code, "vdd_tx")


def test_the_deck_holds_one_delay_a_code_on_its_own_pins(tmp_path):
    deck = phase.phase_deck(corner(tmp_path), {"vrefn_tx": 0.34, "vrefp_tx": 0.35})
    delays = [line.split() for line in deck.split("\n") if line.startswith("Xphase")]
    assert len(delays) == PHASES
    for code, words in enumerate(delays):
        assert words[1] == f"release{code}"
        assert " ".join(words[2:6]) == phase.phase_nets(code, "vdd_tx")
        assert words[-1] == "ser_phase"
    assert sum(line.startswith("meas tran launch") for line in deck.split("\n")) == PHASES
    assert "Vref_vrefn_tx vrefn_tx 0 0.34" in deck


@pytest.mark.parametrize("code, pins", [(None, "0 0 0 vdd_tx"), (3, "vdd_tx vdd_tx 0 0")])
def test_the_lane_ties_the_transmit_die_to_its_phase_code(tmp_path, code, pins):
    here = corner(tmp_path)
    chosen = {} if code is None else {"phase": code}
    deck = lane.lane_deck(here, [35, 35], lane.Stimulus.prbs(3), {name: 0.35 for name in lane.REFERENCES},
                          **chosen)
    transmit = [line for line in deck.split("\n") if line.startswith("Xtx ")]
    assert transmit == [f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk {pins} vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die"]
