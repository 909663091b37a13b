# ==============================================================================
# test_mismatch.py    Threshold draws on the receive die
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import netlists
import simulation

CASE = Path(__file__).resolve().parent / "cases" / "mismatch_die.sp"
SIGMA_V = 0.012

# devices below the roots of the case, in the order of their draws
DRAW_ORDER = [
    ("bias_rx.NMB", 32),
    ("bias_rx.Xload.NMP", 2), ("bias_rx.Xload.NMN", 1),
    ("receiver_rx.Xamp.Xfirst.NMP", 2), ("receiver_rx.Xamp.Xfirst.NMN", 1),
    ("receiver_rx.Xamp.Xsecond.NMP", 2), ("receiver_rx.Xamp.Xsecond.NMN", 1),
    ("deserialiser_rx.Xone.Xfirst.NMP", 2), ("deserialiser_rx.Xone.Xfirst.NMN", 1),
    ("deserialiser_rx.Xone.Xsecond.NMP", 2), ("deserialiser_rx.Xone.Xsecond.NMN", 1),
    ("deserialiser_rx.Xtwo.Xfirst.NMP", 2), ("deserialiser_rx.Xtwo.Xfirst.NMN", 1),
    ("deserialiser_rx.Xtwo.Xsecond.NMP", 2), ("deserialiser_rx.Xtwo.Xsecond.NMN", 1),
    ("deserialiser_rx.Xhold.NMK", 4),
    ("deserialiser_rx.NMS", 8),
]


def receive_die():
    return netlists.receive_copy(CASE.read_text())


def blocks(text):
    """Lines of every subcircuit, header and .ends included, by lower-case name."""
    lines = text.split("\n")
    return {name: lines[start:end + 1] for name, (start, end) in netlists.subcircuit_blocks(lines).items()}


def walk(found, name, path, visited):
    """Devices below a subcircuit, depth first in netlist order, as (path, fins, offset)."""
    devices = []
    for line in found[name][1:-1]:
        words = line.split()
        if not words:
            continue
        if words[0][0] == "N":
            fins = int(re.search(r"nfin=(\d+)", line)[1])
            offset = re.search(r"delvtrand=(\S+)", line)
            devices.append((f"{path}.{words[0]}", fins, float(offset[1]) if offset else None))
        elif words[0][0] == "X":
            child = [word for word in words if "=" not in word][-1].lower()
            visited.append(child)
            devices += walk(found, child, f"{path}.{words[0]}", visited)
    return devices


def drawn(text, visited=None):
    found = blocks(text)
    visited = [] if visited is None else visited
    return [device for root in netlists.MISMATCH_ROOTS for device in walk(found, root, root, visited)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_draws_follow_the_generator_in_the_documented_order():
    text, count = netlists.mismatch_copy(receive_die(), 7)
    devices = drawn(text)
    assert count == len(DRAW_ORDER) == 17
    assert [(path, fins) for path, fins, _ in devices] == DRAW_ORDER
    normals = np.random.default_rng(7).standard_normal(count)
    expected = [SIGMA_V / math.sqrt(fins) * normal for (_, fins), normal in zip(DRAW_ORDER, normals)]
    assert [offset for _, _, offset in devices] == pytest.approx(expected, rel=1e-5)


def test_each_instance_draws_its_own():
    visited = []
    devices = dict((path, offset) for path, _, offset in drawn(netlists.mismatch_copy(receive_die(), 7)[0], visited))
    same_cell = [devices[f"deserialiser_rx.{outer}.{inner}.NMP"]
                 for outer in ("Xone", "Xtwo") for inner in ("Xfirst", "Xsecond")]
    assert len(set(same_cell)) == 4
    assert len(visited) == len(set(visited)) == 11
    assert not {"inv_rx", "buffer_rx", "keeper_rx"} & set(visited)


def test_spread_falls_with_the_root_of_fin_count():
    scaled = {}
    for seed in range(1, 301):
        for _, fins, offset in drawn(netlists.mismatch_copy(receive_die(), seed)[0]):
            scaled.setdefault(fins, []).append(offset * math.sqrt(fins))
    assert sorted(scaled) == [1, 2, 4, 8, 32]
    for fins, values in scaled.items():
        assert np.std(values) == pytest.approx(SIGMA_V, rel=0.2), fins
        assert abs(np.mean(values)) < 0.2 * SIGMA_V, fins


def test_a_seed_always_gives_the_same_die():
    first = netlists.mismatch_copy(receive_die(), 5)
    assert netlists.mismatch_copy(receive_die(), 5) == first
    assert netlists.mismatch_copy(receive_die(), "5.0") == first
    assert netlists.mismatch_copy(receive_die(), 6)[0] != first[0]


@pytest.mark.parametrize("seed", [0, 0.0, "0"])
def test_seed_zero_is_the_nominal_die(seed):
    text = receive_die()
    assert netlists.mismatch_copy(text, seed) == (text, 0)


def test_nominal_cells_and_levels_above_are_untouched():
    before = blocks(receive_die())
    after = blocks(netlists.mismatch_copy(receive_die(), 7)[0])
    for name in ("inv_rx", "buffer_rx", "keeper_rx", "rx_die_rx", "waft_unit_rx", "slice_load_rx"):
        assert after[name] == before[name]
    for root in netlists.MISMATCH_ROOTS:
        assert after[root][0] == before[root][0]
    assert ["Cvref", "vref", "vss", "{1p*cap_rx}"] in [line.split() for line in after["bias_rx"]]


def test_parameters_on_instances_are_kept():
    after = blocks(netlists.mismatch_copy(receive_die(), 7)[0])
    assert "Xhold q vdd vss keeper_rx_m1 size=2" in after["deserialiser_rx"]
    assert after["keeper_rx_m1"][0] == ".subckt keeper_rx_m1 a vdd vss size=1"


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    (" nfin=32", ""),
    ("nfin=32", "nfin={2*16}"),
    ("nfin=8", "nfin=2.5"),
    ("nfin=8", "nfin=0"),
    ("nfin=8 dtemp={dtemp_rx}", "nfin=8 dtemp={dtemp_rx} delvtrand=0.01"),
    ("nfin=8 dtemp={dtemp_rx}", "nfin=8 dtemp={dtemp_rx} m=2"),
    ("nmos_slvt_rx", "nmos_slvt"),
    ("vss keeper_rx size=2", "vss latch_rx size=2"),
    (".subckt receiver_rx pad", ".subckt receiver_core_rx pad"),
])
def test_an_unreadable_die_raises(old, new):
    text = receive_die()
    assert text.count(old) == 1
    with pytest.raises(netlists.NetlistError):
        netlists.mismatch_copy(text.replace(old, new), 7)


def test_a_missing_root_raises():
    with pytest.raises(netlists.NetlistError, match="sampler_rx"):
        netlists.mismatch_copy(receive_die(), 7, roots=("bias_rx", "sampler_rx"))


def test_an_open_subcircuit_raises():
    text = receive_die()
    with pytest.raises(netlists.NetlistError):
        netlists.mismatch_copy(text[:text.rindex(".ends")], 7)


@pytest.mark.parametrize("seed", [-1, 1.5, "one", float("nan"), None])
def test_a_bad_seed_raises(seed):
    with pytest.raises(netlists.NetlistError):
        netlists.mismatch_copy(receive_die(), seed)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed, devices", [(3, 17), (0, 0)])
def test_prepare_writes_the_drawn_receive_die(tmp_path, monkeypatch, seed, devices):
    monkeypatch.setattr(netlists, "block_files", lambda: [CASE])
    monkeypatch.setattr(netlists, "renamed_cards", lambda process: "* cards\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    corner = simulation.Corner("tt", 0.7, 25, {"process_rx": 0, "mismatch_seed": float(seed)},
                               tmp_path / "header.spice", cells, tmp_path)
    with pytest.raises(simulation.BenchError):
        simulation.mismatch_figures(corner)

    simulation.prepare(corner)
    assert (tmp_path / "die_rx.spice").read_text().count("delvtrand=") == devices
    assert "delvtrand" not in (tmp_path / "die_tx.spice").read_text()
    assert simulation.mismatch_figures(corner) == {"mismatch_seed": seed, "mismatch_sigma_mv": pytest.approx(12),
                                                   "mismatch_devices": devices}


# ------------------------------------------------------------------------------
# Kit device
# ------------------------------------------------------------------------------

@pytest.fixture
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return netlists.model_file("tt")


def test_delvtrand_adds_to_the_gate_drive(kit, tmp_path):
    # The kit's model lowers the threshold magnitude by delvtrand, so a positive draw speeds both device
    # types. Each drawn device stands beside a nominal one whose gate drive is 50 mV higher.
    devices = {"n_drawn": ("0.7", "0.7", "nmos_rvt", "0.05"), "n_gate": ("0.7", "0.75", "nmos_rvt", "0"),
               "n_nominal": ("0.7", "0.7", "nmos_rvt", "0"), "n_lowered": ("0.7", "0.7", "nmos_rvt", "-0.05"),
               "p_drawn": ("0", "0", "pmos_rvt", "0.05"), "p_gate": ("0", "-0.05", "pmos_rvt", "0"),
               "p_nominal": ("0", "0", "pmos_rvt", "0")}
    lines = ["* delvtrand on kit devices", f".include {kit}", "Vsupply supply 0 0.7"]
    for name, (drain, gate, model, offset) in devices.items():
        source = "supply" if model.startswith("p") else "0"
        lines += [f"Vd_{name} d_{name} 0 {drain}", f"Vg_{name} g_{name} 0 {gate}",
                  f"N{name} d_{name} g_{name} {source} {source} {model} l=20n nfin=1 delvtrand={offset}"]
    lines += [".control", "op", *(f"let {name} = abs(i(vd_{name}))" for name in devices),
              "print " + " ".join(devices), "echo run_done", ".endc", ".end", ""]
    (tmp_path / "delvtrand.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "delvtrand.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=simulation.spice_environment(tmp_path))
    assert done.returncode == 0 and "run_done" in done.stdout, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*(error|fatal)\b", done.stdout)
    current = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)[1]) for name in devices}
    print("drain currents (A): " + ", ".join(f"{name} {value:.4g}" for name, value in current.items()))

    assert current["n_nominal"] > 1e-6 and current["p_nominal"] > 1e-6
    assert current["n_drawn"] > 1.05 * current["n_nominal"]
    assert current["n_lowered"] < 0.95 * current["n_nominal"]
    assert current["n_drawn"] == pytest.approx(current["n_gate"], rel=1e-3)
    assert current["p_drawn"] > 1.05 * current["p_nominal"]
    assert current["p_drawn"] == pytest.approx(current["p_gate"], rel=1e-3)
