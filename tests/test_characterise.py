# ==============================================================================
# test_characterise.py    Known answers for the model's block-run figures
# ==============================================================================

import math
import re

import numpy as np
import pytest

import characterise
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


def test_a_missing_edge_fails(tmp_path):
    time, vectors, edges = synthetic_fronts({1: 40 * PS, 0: 40 * PS}, {1: 10 * PS, 0: 10 * PS}, 0.0, 0.0)
    vectors["rout"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        characterise.front_figures(corner(tmp_path), time, vectors, edges)


# ------------------------------------------------------------------------------
# STOP position
# ------------------------------------------------------------------------------

def pilot_crossings(unit, stop_units, to_sample):
    found = {"pilot": 1000 * PS, "strobe_at": 2000 * PS}
    found |= {f"node{node}": 1000 * PS + node * unit for node in range(1, characterise.UNIT_NODES + 1)}
    found["stop"] = 1000 * PS + stop_units * unit
    found["capture"] = found["stop"] + to_sample
    return found


def test_stop_position_in_units():
    figures = characterise.stop_figures(pilot_crossings(130 * PS, 8.4, 12 * PS))
    assert figures["stop_units"] == pytest.approx(8.4)
    assert figures["stop_to_sample_s"] == pytest.approx(12 * PS)
    assert figures["des_unit_s"] == pytest.approx(130 * PS)
    early = characterise.stop_figures(pilot_crossings(130 * PS, 7.4, 12 * PS))
    assert early["stop_units"] == pytest.approx(7.4)


def test_capture_just_ahead_of_stop_is_a_negative_offset():
    figures = characterise.stop_figures(pilot_crossings(130 * PS, 8.4, -1.2 * PS))
    assert figures["stop_to_sample_s"] == pytest.approx(-1.2 * PS)
    assert figures["stop_units"] == pytest.approx(8.4)


def test_stop_before_the_pilot_or_nodes_out_of_order_fail():
    found = pilot_crossings(130 * PS, 8.4, 12 * PS)
    with pytest.raises(BenchError):
        characterise.stop_figures(found | {"stop": 900 * PS})
    with pytest.raises(BenchError):
        characterise.stop_figures(found | {"capture": found["pilot"] - PS})
    with pytest.raises(BenchError):
        characterise.stop_figures(found | {"capture": found["stop"] + 200 * PS})
    with pytest.raises(BenchError):
        characterise.stop_figures(found | {"node3": found["node5"]})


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


def test_the_stop_run_stops_at_the_strobe_after_reset_with_its_tail_as_the_limit(tmp_path):
    here = corner(tmp_path, vdd_rx=0.7)
    deck, first = characterise.deserialiser_deck(here, [34, 34], STATE)
    step, stop, limit = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+) uic$", deck).group(1, 2, 3)
    assert float(stop) == pytest.approx(first + 1250 * PS + 200 * PS)
    assert step == limit == "1p"
    assert "reltol=1e-4" in deck
    lines = deck.split("\n")
    breakpoint = lines.index("stop when v(rst) < 0.0700 when v(strobe) > 0.6300")
    assert lines[breakpoint + 1] == "run"
    assert any(line.startswith("meas tran strobe_at when v(strobe)=0.3500 rise=1") for line in lines)


def test_the_stop_run_holds_the_receive_bias_block_alone(tmp_path):
    deck, _ = characterise.deserialiser_deck(corner(tmp_path, vdd_rx=0.7), [34, 40], STATE)
    assert re.search(r"(?m)^Xbias_rx .* bias_rx$", deck) and re.search(r"(?m)^Xslice_rx ", deck)
    assert ".ic v(vrefn_rx)=0.34" in deck and ".ic v(xbias_rx.iref)=0.334" in deck
    assert not re.search(r"(?i)xbias_tx|xslice_tx|bsup_tx|vrefn_tx|vrefp_tx", deck)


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
