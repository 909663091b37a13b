# ==============================================================================
# test_link.py    Known answers for the lane bench's own arithmetic
# ==============================================================================

import pytest

import chains
import simulation


def geometric(start_ps=150.0, ratio=0.99):
    return [start_ps * 1e-12 * ratio ** code for code in range(64)]


def test_sweep_of_a_geometric_dac():
    figures = chains.sweep_figures(geometric())
    assert figures["reversals"] == 0
    assert figures["slowest_ps"] == pytest.approx(150.0)
    assert figures["fastest_ps"] == pytest.approx(150.0 * 0.99 ** 63)
    # the largest step inside 112 to 138 ps is 1 % of the slowest delay there
    assert figures["step_ps"] == pytest.approx(0.01 * 150.0 * 0.99 ** 8, rel=0.02)


@pytest.mark.parametrize("code", [12, 20])
def test_sweep_counts_a_reversal_and_its_step(code):
    delays = geometric()
    delays[code] = delays[code - 1] + 2e-12
    figures = chains.sweep_figures(delays)
    assert figures["reversals"] == 1
    assert figures["step_ps"] == pytest.approx(1e12 * (delays[code] - delays[code + 1]))


def test_sweep_ignores_steps_outside_the_range():
    delays = geometric(start_ps=300.0, ratio=0.98)
    delays[1] = delays[0] + 50e-12
    assert chains.sweep_figures(delays)["reversals"] == 0


def test_sweep_needs_every_code():
    with pytest.raises(simulation.BenchError):
        chains.sweep_figures(geometric()[:10])


def test_code_nets_least_bit_first():
    assert simulation.code_nets(1, "vdd") == "vdd 0 0 0 0 0"
    assert simulation.code_nets(32, "vdd") == "0 0 0 0 0 vdd"


def test_nrz_edges_follow_the_bits():
    text = simulation.nrz([1, 1, 0, 1], 100e-12, 125e-12, 20e-12, 0.7)
    assert text.startswith("PWL(0.000p 0")
    assert "100.000p 0 120.000p 0.7" in text
    assert "350.000p 0.7 370.000p 0" in text
    assert "475.000p 0 495.000p 0.7" in text


def test_step_at_brackets_the_target():
    delays = geometric()
    code = next(code for code in range(1, 64) if delays[code - 1] >= 125e-12 >= delays[code])
    assert chains.step_at(delays, 125e-12) == pytest.approx(delays[code - 1] - delays[code])
    assert chains.step_at(delays, 138e-12) == pytest.approx(0.01 * 138e-12, rel=0.02)
    with pytest.raises(simulation.BenchError):
        chains.step_at(delays, 400e-12)


# ------------------------------------------------------------------------------
# Unit chain trains
# ------------------------------------------------------------------------------

def test_train_crossings_time_the_last_fronts():
    assert chains.train_crossings(None) == []
    assert chains.train_crossings(125e-12) == [5, 6, 7, 8]


def test_mean_unit_over_the_middle_units():
    spans = chains.CHAIN_UNITS - 3
    found = {"t5a_tx": 1.0e-9, "t5b_tx": 1.0e-9 + spans * 124e-12, "t6a_tx": 2.0e-9, "t6b_tx": 2.0e-9 + spans * 126e-12}
    assert chains.mean_unit(found, "tx", [5, 6]) == pytest.approx(125e-12)
    with pytest.raises(KeyError):
        chains.mean_unit(found, "rx", [5, 6])


class Counted:
    cpu_s = 1.0


def burn(seconds):
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)


def test_child_cpu_counts_the_processes_of_the_block():
    corner, figures = Counted(), {}
    with simulation.child_cpu(corner, figures, "spent_s"):
        burn(0.3)
    assert 0.25 < figures["spent_s"] < 1.0
    assert corner.cpu_s == pytest.approx(1.0 + figures["spent_s"])


def test_child_cpu_counts_a_block_that_fails():
    corner = Counted()
    with pytest.raises(RuntimeError):
        with simulation.child_cpu(corner):
            burn(0.2)
            raise RuntimeError("the block failed")
    assert corner.cpu_s > 1.15
