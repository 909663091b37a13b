# ==============================================================================
# test_logic.py    Known answers for the logic bench's own readings
# ==============================================================================

import json
import random
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

import logic
import signals
import simulation

TOP = """
module orpwaft_demo
  import orpwaft_pkg::*;
(
  input  logic                            clk_i,
  // Status
  output logic [Lanes-1:0][WordWidth-1:0] d_o,
  output phase_e                          phase_o,
  input  logic                            ring_i,
  output logic                            done_o
);
  logic output_like;
endmodule
"""

RESULTS = """<testsuites><testsuite name="all">
<testcase name="clean" classname="logic_cases"/>
<testcase name="dead_lane" classname="logic_cases"><failure message="lane 5"/></testcase>
<testcase name="weak_lane" classname="logic_cases"><error message="crash"/></testcase>
<testcase name="realign" classname="logic_cases"/>
</testsuite></testsuites>"""


def test_output_ports_in_order():
    assert signals.output_ports(TOP, "orpwaft_demo") == ["d_o", "phase_o", "done_o"]


@pytest.mark.parametrize("text", [TOP.replace("output", "input"), "module other (input logic a);"])
def test_output_ports_needs_the_module_and_an_output(text):
    with pytest.raises(signals.SignalError):
        signals.output_ports(text, "orpwaft_demo")


@pytest.mark.parametrize("value, unknown", [("0101", 0), ("01xz", 2), ("XXXX", 4), ("ZZ01", 2), ("1", 0),
                                            ("1U0W", 2), ("x" + "0" * 135, 1)])
def test_unknown_bits(value, unknown):
    assert signals.unknown_bits(value) == unknown


@pytest.mark.parametrize("value", ["", "  ", "01a1", "0x1F", "12"])
def test_unknown_bits_refuses_a_garbled_value(value):
    with pytest.raises(signals.SignalError):
        signals.unknown_bits(value)


def test_case_outcomes():
    assert signals.case_outcomes(RESULTS) == {"clean": True, "dead_lane": False, "weak_lane": False, "realign": True}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite name='all'/></testsuites>", "<testsuites><testcase",
                                  "<testsuites><testcase classname='x'/></testsuites>"])
def test_case_outcomes_refuses_a_missing_or_garbled_file(text):
    with pytest.raises(signals.SignalError):
        signals.case_outcomes(text)


# ------------------------------------------------------------------------------
# Harness arithmetic
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import harness  # noqa: E402
import logic_cases  # noqa: E402


def words(count, seed=3):
    draws = random.Random(seed)
    return [[draws.randrange(256) for _ in range(16)] for _ in range(count)]


def test_payload_errors_finds_the_latency_and_no_wrong_lane():
    sent = words(100)
    found = harness.payload_errors(sent, [list(row) for row in sent[20:80]])
    assert found == {"words": 60, "lanes": [], "latency": 20}


def test_payload_errors_names_a_corrupted_and_a_slipped_lane():
    sent = words(100)
    received = [list(row) for row in sent[20:80]]
    received[40][3] ^= 0x10
    for index, row in enumerate(received):
        row[7] = sent[19 + index][7]
    assert harness.payload_errors(sent, received)["lanes"] == [3, 7]


@pytest.mark.parametrize("received", [words(100)[20:40], words(60, seed=9), []])
def test_payload_errors_fails_every_lane_on_too_little_or_foreign_data(received):
    found = harness.payload_errors(words(100), received)
    assert found["lanes"] == list(range(16)) and found["latency"] is None


class Ring:
    """A die whose ring is ten units of 125 ps plus a residual at every code, 1 % faster a code."""

    parameters = SimpleNamespace(ui_s=125e-12)

    def __init__(self, residual_s):
        self.residual_s = residual_s

    def unit_delay_s(self, die, code):
        return 160e-12 * 0.99 ** code

    def ring_half_period_s(self, die, code):
        return 10 * self.unit_delay_s(die, code) + self.residual_s


@pytest.mark.parametrize("residual_s, target", [(0.0, 512), (12e-12, 507), (24e-12, 502)])
def test_ring_target_takes_the_residual_out(residual_s, target):
    assert harness.ring_target(Ring(residual_s), "tx") == target


@pytest.mark.parametrize("target, code", [(508, 1), (510, 2), (400, 0), (517, 3)])
def test_nearest_code_in_both_directions(target, code):
    assert logic_cases.nearest_code([500.0, 506.0, 512.0, 518.0] + [530.0] * 60, target) == code


class Windows:
    """Lanes that pass exactly on the codes given."""

    def __init__(self, passing):
        self.passing = passing

    def window_s(self, lane, tx_code, rx_code):
        return (1e-12, 1e-12) if rx_code in self.passing[lane] else (-1e-12, 1e-12)

    def windows_s(self, lanes, tx_code, rx_code):
        return [self.window_s(lane, tx_code, rx_code) for lane in lanes]


@pytest.mark.parametrize("first, second, centre", [(range(28, 31), range(33, 41), 36), (range(28, 36), range(38, 41), 31)])
def test_common_centre_takes_the_longest_run(first, second, centre):
    codes = set(first) | set(second)
    link = Windows({0: codes, 1: codes | {20}})
    assert logic_cases.common_centre(link, [0, 1], 35, 35) == centre


def test_common_centre_of_lanes_that_never_agree():
    assert logic_cases.common_centre(Windows({0: {30}, 1: {31}}), [0, 1], 35, 35) is None


def test_kept_windows_follow_every_change_of_the_model():
    from model import Link, Parameters
    link = Link(Parameters.typical(), seed=1)
    first = logic_cases.model_windows(link, [2, 9], 35, 35)
    assert first == link.windows_s([2, 9], 35, 35)
    assert logic_cases.model_windows(Link(Parameters.typical(), seed=1), [2, 9], 35, 35) is first

    # phase, skew, drift, codes, lanes and seed each give their own windows
    changes = [lambda model: model.set_phase(3), lambda model: model.lane_skew_s.__setitem__(9, 20e-12),
               lambda model: model.drift("tx", 1.05)]
    for change in changes:
        changed = Link(Parameters.typical(), seed=1)
        change(changed)
        assert logic_cases.model_windows(changed, [2, 9], 35, 35) == changed.windows_s([2, 9], 35, 35) != first
    assert logic_cases.model_windows(link, [2, 9], 35, 40) == link.windows_s([2, 9], 35, 40) != first
    assert logic_cases.model_windows(link, [9, 2], 35, 35) == first[::-1]
    other = Link(Parameters.typical(), seed=2)
    assert logic_cases.model_windows(other, [2, 9], 35, 35) == other.windows_s([2, 9], 35, 35) != first


def test_the_count_target_register_takes_out_the_typical_residual():
    import trim
    from model import Link, Parameters

    register = trim.package_constant(trim.PACKAGE.read_text(), "DefaultTarget")
    assert harness.ring_target(Link(Parameters.typical()), "tx") == register
    assert harness.ring_target(Link(Parameters.typical()), "rx") == register


class Outcome:
    def __init__(self, entries, results, case="ring_trim"):
        self.entries, self.results, self.case = entries, results, case

    def __call__(self, place, module, environment, case=None):
        assert case == self.case
        path = Path(environment["ORPWAFT_CASE_FIGURES"])
        path.write_text("".join(json.dumps(entry) + "\n" for entry in self.entries))
        return self.results


PASSED = """<testsuites><testsuite name="all">
<testcase name="ring_trim" classname="logic_cases"/></testsuite></testsuites>"""


def test_ring_codes_reads_the_case(tmp_path, monkeypatch):
    entry = {"case": "ring_trim", "passed": True, "tx_code": 36, "rx_ring_code": 34}
    monkeypatch.setattr(logic, "run_module", Outcome([entry], PASSED))
    assert logic.ring_codes(tmp_path, {}) == {"tx_code": 36, "rx_ring_code": 34, "passed": True}


@pytest.mark.parametrize("entries", [[], [{"case": "ring_trim", "passed": True, "tx_code": 36}],
                                     [{"case": "ring_trim", "passed": True, "tx_code": 36, "rx_ring_code": 64}],
                                     [{"case": "clean", "passed": True, "tx_code": 36, "rx_ring_code": 34}]])
def test_ring_codes_refuses_missing_or_garbled_codes(tmp_path, monkeypatch, entries):
    monkeypatch.setattr(logic, "run_module", Outcome(entries, PASSED))
    with pytest.raises(simulation.BenchError):
        logic.ring_codes(tmp_path, {})


CLEAN_PASSED = """<testsuites><testsuite name="all">
<testcase name="clean" classname="logic_cases"/></testsuite></testsuites>"""


def test_trained_codes_read_the_clean_case(tmp_path, monkeypatch):
    entry = {"case": "clean", "passed": True, "tx_code": 28, "rx_code": 30, "rx_ring_code": 29, "phase_code": 5}
    monkeypatch.setattr(logic, "run_module", Outcome([entry], CLEAN_PASSED, "clean"))
    assert logic.trained_codes(tmp_path, {}) == {"tx_code": 28, "rx_code": 30, "phase_code": 5, "passed": True}


@pytest.mark.parametrize("entries", [[], [{"case": "clean", "passed": True, "tx_code": 28}],
                                     [{"case": "clean", "passed": True, "tx_code": -1, "rx_code": 30, "phase_code": 8}],
                                     [{"case": "clean", "passed": True, "tx_code": 28, "rx_code": 30}],
                                     [{"case": "clean", "passed": True, "tx_code": 28, "rx_code": 30, "phase_code": 16}],
                                     [{"case": "clean", "passed": True, "tx_code": 28, "rx_code": 30, "phase_code": True}],
                                     [{"case": "ring_trim", "passed": True, "tx_code": 28, "rx_code": 30,
                                       "phase_code": 8}]])
def test_trained_codes_refuse_missing_or_garbled_codes(tmp_path, monkeypatch, entries):
    monkeypatch.setattr(logic, "run_module", Outcome(entries, CLEAN_PASSED, "clean"))
    with pytest.raises(simulation.BenchError):
        logic.trained_codes(tmp_path, {})


def test_the_word_clock_follows_the_unit_interval_of_the_model():
    fast = Ring(0.0)
    fast.parameters = SimpleNamespace(ui_s=100e-12)
    assert harness.word_s(fast) == pytest.approx(1000e-12)
    code = next(code for code in range(64) if fast.unit_delay_s("tx", code) <= 100e-12)
    counts = harness.ring_counts(fast, "tx")
    assert counts[code] == pytest.approx(512 * 100e-12 / fast.unit_delay_s("tx", code))
    assert harness.ring_target(fast, "tx") == 512


class CodeDut:
    def __init__(self):
        self.tx_code, self.rx_code, self.tx_phase = (SimpleNamespace(value=0) for _ in range(3))

    def set(self, tx, rx, phase=8):
        self.tx_code.value, self.rx_code.value, self.tx_phase.value = tx, rx, phase


def test_the_trace_keeps_each_change_of_any_code(tmp_path):
    bench = harness.Harness.__new__(harness.Harness)
    bench.dut, bench.name, bench.trace, bench.clocks = CodeDut(), "clean", [], 0
    for clock, codes in enumerate([(32, 32), (32, 32), (48, 32), (48, 40), (48, 40), (48, 40, 3)]):
        bench.clocks = clock
        bench.dut.set(*codes)
        bench.follow_codes("trim")
    assert bench.trace == [(0, "trim", 32, 32, 8), (2, "trim", 48, 32, 8), (3, "trim", 48, 40, 8),
                           (5, "trim", 48, 40, 3)]
    bench.write_trace(tmp_path)
    lines = (tmp_path / "clean.csv").read_text().split("\n")
    assert lines[0] == "word_clock,phase,tx_code,rx_code,phase_code" and lines[2] == "2,trim,48,32,8"


def test_an_unknown_code_adds_no_row():
    bench = harness.Harness.__new__(harness.Harness)
    bench.dut, bench.trace, bench.clocks = CodeDut(), [], 5
    bench.dut.set("x", 3)
    bench.follow_codes("idle")
    assert bench.trace == []


# ------------------------------------------------------------------------------
# Sweep codes, phase centre and drift of the newer cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ring_code, first", [(35, 27), (8, 0), (3, 0), (0, 0), (55, 47), (58, 47), (63, 47)])
def test_the_sweep_slides_to_keep_17_distinct_codes(ring_code, first):
    codes = harness.sweep_codes(ring_code)
    assert codes == list(range(first, first + 17))
    assert codes[0] >= 0 and codes[-1] <= 63


class Phased(Windows):
    """Lanes whose early room falls and late room grows by 3 ps a sampling phase code, each from its
    own room at code 0 and receive code 35 (ps); a receive code higher by one samples 6 ps earlier."""

    def __init__(self, at_zero):
        super().__init__({})
        self.phase, self.at_zero = 8, at_zero

    def set_phase(self, code):
        self.phase = code

    def window_s(self, lane, tx_code, rx_code):
        early, late = self.at_zero[lane]
        moved = 3 * self.phase - 6 * (rx_code - 35)
        return (1e-12 * (early - moved), 1e-12 * (late + moved))


@pytest.mark.parametrize("first, second, centre", [((30, 6), (60, 60), 4),
                                                   ((50, 50), (60, 10), 7),
                                                   ((40, 20), (52, 2), 6),
                                                   ((-20, 100), (80, 80), 0),
                                                   ((100, -20), (80, 80), 15)])
def test_window_centre_takes_the_largest_worst_room(first, second, centre):
    link = Phased({0: first, 1: second})
    assert logic_cases.window_centre(link, [0, 1], 35, 35) == centre
    assert logic_cases.window_centre(Phased({0: second, 1: first}), [0, 1], 35, 35) == centre
    assert link.phase == 8


def test_window_centre_takes_the_lower_code_on_a_tie_and_keeps_the_phase():
    link = Phased({0: (27, 0), 1: (80, 80)})
    link.phase = 4
    # rooms at codes 4 and 5 are 12 and 12 (early 15 against late 12, then early 12 against late 15)
    assert logic_cases.window_centre(link, [0, 1], 35, 35) == 4
    assert link.phase == 4


# At receive code 31 lane (40, 20) passes up to phase code 5 (early room 16 - 3p), and at 39 from
# code 2 on (late room 3p - 4), so the search aims at (5 + 2 + 1) // 2 = 4.
@pytest.mark.parametrize("first, second, centre", [((40, 20), (80, 80), 4),
                                                   ((80, 80), (100, 100), 8),
                                                   ((-50, -50), (80, 80), 8),
                                                   ((40, 20), (70, 14), 5),
                                                   ((34, 80), (80, 80), 2)])
def test_phase_centre_takes_the_mean_of_the_edges_either_side(first, second, centre):
    link = Phased({0: first, 1: second})
    assert logic_cases.phase_centre(link, [0, 1], 35, 35) == centre
    assert logic_cases.phase_centre(Phased({0: second, 1: first}), [0, 1], 35, 35) == centre
    assert link.phase == 8


class Drifted(Ring):
    def __init__(self, residual_s):
        super().__init__(residual_s)
        self.parameters = SimpleNamespace(ui_s=125e-12, ring_residual_s={"tx": residual_s, "rx": residual_s})
        self.drift_factor = {"tx": 1.0, "rx": 1.0}

    def unit_delay_s(self, die, code):
        return super().unit_delay_s(die, code) * self.drift_factor[die]


@pytest.mark.parametrize("code", [58, 61])
def test_drift_to_code_brings_the_count_to_the_target(code):
    link = Drifted(9.9e-12)
    factor = logic_cases.drift_to_code(link, "rx", 508, code)
    link.drift_factor["rx"] = factor
    assert harness.ring_counts(link, "rx")[code] == pytest.approx(508)
    assert logic_cases.nearest_code(harness.ring_counts(link, "rx"), 508) == code
    link.drift_factor["rx"] = 1.1
    assert logic_cases.drift_to_code(link, "rx", 508, code) == pytest.approx(factor)
