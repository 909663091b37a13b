# ==============================================================================
# test_trim.py    Known answers for the trim and supply benches' arithmetic
# ==============================================================================

import math

import numpy as np
import pytest

import simulation
import supply
import trim


# ------------------------------------------------------------------------------
# Delay map
# ------------------------------------------------------------------------------

def quadratic_delay(drive):
    return math.exp(-12.0 + 1.5 * (0.7 - drive) + 4.0 * (0.7 - drive) ** 2) * 1e-12


def test_map_recovers_a_quadratic_log_delay():
    drives = list(np.linspace(0.62, 0.78, 64))
    anchors = {drive: quadratic_delay(drive) for drive in (drives[0], drives[32], drives[63])}
    mapped = trim.mapped_delays(drives, anchors)
    assert mapped == pytest.approx([quadratic_delay(drive) for drive in drives], rel=1e-9)


def test_map_is_exact_at_its_anchors_in_any_order():
    anchors = {0.70: 120e-12, 0.62: 160e-12, 0.78: 95e-12}
    mapped = trim.mapped_delays([0.78, 0.62, 0.70], anchors)
    assert mapped == pytest.approx([95e-12, 160e-12, 120e-12], rel=1e-9)


@pytest.mark.parametrize("anchors", [{0.7: 125e-12}, {0.7: 125e-12, 0.8: -1e-12}, {0.7: 125e-12, 0.8: float("nan")}])
def test_map_refuses_too_few_or_bad_anchors(anchors):
    with pytest.raises(simulation.BenchError):
        trim.mapped_delays([0.7, 0.75], anchors)


def test_gate_drive_adds_both_sides():
    assert trim.gate_drive(0.7, 0.34, 0.35) == pytest.approx(0.69)


# ------------------------------------------------------------------------------
# Wave fronts
# ------------------------------------------------------------------------------

def test_front_spacing_of_an_even_train():
    times = [300e-12 + 125e-12 * index for index in range(9)]
    assert trim.front_spacing(times) == pytest.approx(125e-12, rel=1e-9)


def test_front_spacing_averages_rise_and_fall():
    times = [300e-12 + 125e-12 * index + (1e-12 if index % 2 else -1e-12) for index in range(9)]
    assert trim.front_spacing(times) == pytest.approx(125e-12, abs=0.3e-12)


@pytest.mark.parametrize("times", [[1e-10, 2e-10], [3e-10, 2e-10, 1e-10], [1e-10, 1.1e-10, 5e-10, 6e-10]])
def test_front_spacing_refuses_short_swapped_or_uneven_trains(times):
    with pytest.raises(simulation.BenchError):
        trim.front_spacing(times)


UI = 125e-12


def receive_found(pilot_unit=125.4e-12, data_unit=125.1e-12, skew=1.15e-12):
    """Crossings of a receive run: the pilot and the data fronts behind it, rising and falling spans
    skew apart, as measures front{F}_node{N}."""
    found = {}
    for front, node in trim.receive_crossings():
        unit = pilot_unit if front == 0 else data_unit
        found[f"front{front}_node{node}"] = (400e-12 + front * UI + (node - 1) * unit
                                             + (skew if (node + front) % 2 else -skew))
    return found


def test_data_unit_times_the_fronts_behind_the_pilot():
    assert trim.data_unit(receive_found(), 1.34e-9, UI) == pytest.approx(125.1e-12, abs=0.02e-12)
    assert trim.data_unit(receive_found(data_unit=124.6e-12), 1.34e-9, UI) == pytest.approx(124.6e-12, abs=0.02e-12)


def test_receive_crossings_hold_the_pilot_and_each_data_front():
    crossings = trim.receive_crossings()
    assert [node for front, node in crossings if front == 0] == list(range(1, 8))
    assert sorted({front for front, _ in crossings}) == [0, 1, 2, 3]
    assert all(1 <= node <= 5 for front, node in crossings if front)


def shifted(name, by):
    found = receive_found()
    found[name] += by
    return found


def without(name):
    found = receive_found()
    del found[name]
    return found


@pytest.mark.parametrize("found", [
    without("front2_node4"),
    without("front0_node3"),
    shifted("front1_node3", UI),
    shifted("front1_node3", -2 * UI),
    shifted("front3_node2", float("nan")),
    {name: -value for name, value in receive_found().items()},
])
def test_data_unit_refuses_missing_slipped_or_garbled_crossings(found):
    with pytest.raises(simulation.BenchError):
        trim.data_unit(found, 1.34e-9, UI)


def test_data_unit_refuses_a_front_timed_after_stop():
    last = receive_found()["front3_node5"]
    assert trim.data_unit(receive_found(), last + 1e-12, UI) > 0
    with pytest.raises(simulation.BenchError):
        trim.data_unit(receive_found(), last - 1e-12, UI)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_nearest_code_in_both_orders():
    assert trim.nearest_code([130e-12, 125.4e-12, 124.7e-12, 120e-12], 125e-12) == 2
    assert trim.nearest_code([130e-12, 124.7e-12, 125.4e-12, 120e-12], 125e-12) == 1


def test_worse_die_in_both_orders():
    first = {"step_ps": 1.2, "reversals": 0, "fastest_ps": 100.0, "slowest_ps": 150.0}
    second = {"step_ps": 1.4, "reversals": 2, "fastest_ps": 105.0, "slowest_ps": 140.0}
    expected = {"step_ps": 1.4, "reversals": 2, "fastest_ps": 105.0, "slowest_ps": 140.0}
    assert trim.worse_die([first, second]) == expected
    assert trim.worse_die([second, first]) == expected
    with pytest.raises(simulation.BenchError):
        trim.worse_die([])


def sweep_table(tmp_path, lines):
    path = tmp_path / "bias_sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_sweep_splits_the_dies(tmp_path):
    lines = [f"{code} {0.3 + code * 1e-3} {0.4 - code * 1e-3} {0.31 + code * 1e-3} {0.41 - code * 1e-3}"
             for code in range(64)]
    sweep = trim.read_sweep(sweep_table(tmp_path, lines))
    assert sweep["tx"][5] == pytest.approx((0.305, 0.395))
    assert sweep["rx"][63] == pytest.approx((0.373, 0.347))


@pytest.mark.parametrize("damage", ["drop", "garble", "short", "twice"])
def test_read_sweep_refuses_a_damaged_table(tmp_path, damage):
    lines = [f"{code} 0.3 0.4 0.3 0.4" for code in range(64)]
    if damage == "drop":
        del lines[17]
    elif damage == "garble":
        lines[17] = "17 0.3 0.4 Note: 0.4"
    elif damage == "short":
        lines[17] = "17 0.3 0.4 0.3"
    else:
        lines[18] = "17 0.3 0.4 0.3 0.4"
    with pytest.raises(simulation.BenchError):
        trim.read_sweep(sweep_table(tmp_path, lines))


def test_read_sweep_needs_its_file(tmp_path):
    with pytest.raises(simulation.BenchError):
        trim.read_sweep(tmp_path / "bias_sweep.txt")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 60e-9, 6001)
    start, tau, step = 1e-9, 5e-9, 1e-3
    wave = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    settled = trim.settle_time(time, wave, start, step, 0.1 * step)
    assert settled - start == pytest.approx(tau * math.log(10), rel=0.01)


def test_settle_time_of_a_wave_that_never_leaves():
    time = np.linspace(0, 10e-9, 101)
    assert trim.settle_time(time, np.full(101, 0.3), 1e-9, 0.3, 1e-4) == 1e-9


def test_settle_time_refuses_a_wave_still_moving():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(simulation.BenchError):
        trim.settle_time(time, time * 1e6, 1e-9, 0.0, 1e-4)


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_shift_is_the_larger_move_in_both_orders():
    assert supply.shift_pct(125e-12, [127.5e-12, 121.25e-12]) == pytest.approx(3.0)
    assert supply.shift_pct(125e-12, [121.25e-12, 127.5e-12]) == pytest.approx(3.0)
    with pytest.raises(simulation.BenchError):
        supply.shift_pct(125e-12, [])


def test_stepped_header_scales_both_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 0\n.param vdd=0.665\n.param vdd_rx=0.665\n.param ui_ps=125\n")
    corner = simulation.Corner("ss", 0.665, 0.0, {"vdd_rx": 0.665}, header, tmp_path / "cells.spice", tmp_path)
    shifted = supply.stepped(corner, (1.05, 0.95))
    text = shifted.header.read_text()
    assert ".param vdd=0.6983" in text and ".param vdd_rx=0.6318" in text
    assert shifted.vdd == pytest.approx(0.6983) and shifted.param("vdd_rx") == pytest.approx(0.6318)
    assert corner.vdd == 0.665 and header.read_text().count("0.665") == 2
    header.write_text("* ss\n.param vdd_rx=0.665\n")
    with pytest.raises(simulation.BenchError):
        supply.stepped(corner, (1.05, 0.95))


# ------------------------------------------------------------------------------
# Die guess
# ------------------------------------------------------------------------------

STATE = {"vrefn_tx": 0.34, "vrefp_tx": 0.33, "vrefn_rx": 0.35, "vrefp_rx": 0.32}
STOPPED = "ngspice failed in transmit_rest_36 (exit 1): ['doAnalyses: TRAN:  Timestep too small; time = 4.4e-10']"


def guess_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.param vdd=0.735\n")
    return simulation.Corner("ff", 0.735, 105.0, {"vdd_rx": 0.735}, header, tmp_path / "cells.spice", tmp_path)


def fake_spice(tmp_path, failures, decks):
    """A stand-in for run_spice that raises the given errors first, then writes a resting table."""
    def run(corner, name, deck):
        decks.append((name, deck))
        if failures:
            raise simulation.BenchError(failures.pop(0))
        nodes = [f"v(xtx.n{index})" for index in range(60)]
        rows = ["time " + " ".join(nodes)] + [f"{row}e-12 " + " ".join(["0.5"] * 60) for row in range(12)]
        (tmp_path / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "run_done"
    return run


def test_die_guess_runs_a_stopped_start_again_at_the_fine_step(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim, "run_spice", fake_spice(tmp_path, [STOPPED], decks))
    guess = trim.die_guess(guess_corner(tmp_path), "transmit_rest_36", [], STATE, "xtx.", 2.4e-9, 20e-12)
    assert [name for name, _ in decks] == ["transmit_rest_36", "transmit_rest_36_fine"]
    assert " 20p uic" in decks[0][1] and " 2p uic" in decks[1][1]
    assert len(guess) == 60 and guess[0].startswith(".nodeset v(xtx.n")


def test_die_guess_passes_other_failures_on(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim, "run_spice", fake_spice(tmp_path, ["ngspice failed in x: measure front0 failed"], decks))
    with pytest.raises(simulation.BenchError, match="front0"):
        trim.die_guess(guess_corner(tmp_path), "transmit_rest_36", [], STATE, "xtx.", 2.4e-9, 20e-12)
    assert len(decks) == 1


def test_die_guess_stopped_twice_or_already_fine_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim, "run_spice", fake_spice(tmp_path, [STOPPED, STOPPED], decks))
    with pytest.raises(simulation.BenchError, match="Timestep too small"):
        trim.die_guess(guess_corner(tmp_path), "transmit_rest_36", [], STATE, "xtx.", 2.4e-9, 20e-12)
    assert len(decks) == 2
    decks.clear()
    monkeypatch.setattr(trim, "run_spice", fake_spice(tmp_path, [STOPPED], decks))
    with pytest.raises(simulation.BenchError):
        trim.die_guess(guess_corner(tmp_path), "receive_reset_36", [], STATE, "xtx.", 0.3e-9, 2e-12)
    assert len(decks) == 1


# ------------------------------------------------------------------------------
# Ring count target and residual
# ------------------------------------------------------------------------------

PACKAGE = """
  parameter int unsigned FineClocks      = 512;
  parameter logic [CountWidth-1:0] DefaultTarget    = 12'd509;
  parameter logic [CountWidth-1:0] DefaultTolerance = 5;
"""


def test_package_constant_plain_and_sized():
    assert trim.package_constant(PACKAGE, "FineClocks") == 512
    assert trim.package_constant(PACKAGE, "DefaultTarget") == 509


@pytest.mark.parametrize("text", ["", PACKAGE.replace("12'd509", "FineClocks"), PACKAGE + PACKAGE])
def test_package_constant_refuses_a_missing_symbolic_or_double_value(text):
    with pytest.raises(simulation.BenchError):
        trim.package_constant(text, "DefaultTarget")


def test_the_logic_holds_a_numeric_count_target():
    text = trim.PACKAGE.read_text()
    assert 480 < trim.package_constant(text, "DefaultTarget") <= trim.package_constant(text, "FineClocks")


def test_target_residual_of_known_targets():
    assert trim.target_residual(512, 512, 1250e-12, 125e-12) == pytest.approx(0.0, abs=1e-18)
    assert trim.target_residual(512, 509, 1250e-12, 125e-12) == pytest.approx(7.3674e-12, rel=1e-4)
    with pytest.raises(simulation.BenchError):
        trim.target_residual(512, 0, 1250e-12, 125e-12)


def test_residual_left_is_the_larger_magnitude_in_both_orders():
    halves, units = [1258.0e-12, 1252.0e-12], [125.0e-12, 125.0e-12]
    assert trim.residual_left(halves, units, 7.0e-12) == pytest.approx(0.5e-12)
    assert trim.residual_left(halves[::-1], units, 7.0e-12) == pytest.approx(0.5e-12)
    assert trim.residual_left([1258.0e-12], [126.0e-12], 7.0e-12) == pytest.approx(0.9e-12)


@pytest.mark.parametrize("halves, units", [([], []), ([1.25e-9], [125e-12, 125e-12]), ([float("nan")], [125e-12]),
                                           ([1.25e-9], [0.0])])
def test_residual_left_refuses_missing_or_bad_input(halves, units):
    with pytest.raises(simulation.BenchError):
        trim.residual_left(halves, units, 7e-12)


def test_train_maps_scale_each_die_by_its_own_ratio():
    lone = {"tx": [130e-12, 125e-12, 120e-12], "rx": [131e-12, 126e-12, 121e-12]}
    anchors = {"tx": {1: 125e-12}, "rx": {2: 121e-12}}
    trains = {"tx": {1: 124.5e-12}, "rx": {2: 121.242e-12}}
    maps = trim.train_maps(lone, [1, 2], anchors, trains)
    assert maps["tx"] == pytest.approx([129.48e-12, 124.5e-12, 119.52e-12])
    assert maps["rx"] == pytest.approx([131.262e-12, 126.252e-12, 121.242e-12])


def test_train_maps_refuse_a_train_far_off_the_lone_front():
    lone = {"tx": [125e-12], "rx": [125e-12]}
    with pytest.raises(simulation.BenchError):
        trim.train_maps(lone, [0, 0], {"tx": {0: 125e-12}, "rx": {0: 125e-12}}, {"tx": {0: 62e-12}, "rx": {0: 125e-12}})


def test_model_parameters_carry_the_run(tmp_path):
    class Corner:
        name, ui_s, vdd = "ss", 125e-12, 0.665

        def param(self, name):
            return {"vdd_rx": 0.735}[name]

    delays = {die: [slowest * 0.99 ** code for code in range(64)] for die, slowest in (("tx", 180e-12), ("rx", 170e-12))}
    parameters = trim.model_parameters(Corner(), delays, {"tx": 9e-12, "rx": 6e-12})
    parameters.save(tmp_path / "p.json")
    loaded = type(parameters).load(tmp_path / "p.json")
    assert loaded.unit_delays_s["rx"][63] == pytest.approx(170e-12 * 0.99 ** 63)
    assert loaded.unit_codes["tx"] == list(range(64))
    assert (loaded.vdd_tx, loaded.vdd_rx, loaded.ring_residual_s["tx"]) == (0.665, 0.735, 9e-12)
