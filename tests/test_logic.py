# ==============================================================================
# test_logic.py    Known answers for the logic bench's own readings
# ==============================================================================

import pytest

import signals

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
