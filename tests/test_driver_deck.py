# ==============================================================================
# test_driver_deck.py    One-UI pulse measures of the driver deck
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "driver.sp"
SUPPLY = 0.7
LONE = (21080.0, 21196.0, 0.93)


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def pulse_lines():
    """The deck's own measure lines, from their label to the last figure they print."""
    text = DECK.read_text()
    start = text.index("* isolated one")
    end = text.index("\n", text.index("echo pulse_peak_against_pct"))
    return text[start:end]


def trapezoid(points):
    return "pwl(" + " ".join(f"{time}p {level:.6g}" for time, level in points) + ")"


def run_measure(folder, source, node="pad_rx"):
    """Runs the deck's lines on a source at the receive pad, and returns the exit code and figures."""
    deck = "\n".join([
        "driver deck pulse measure on a known source",
        f".param supply={SUPPLY}",
        ".csparam supply={supply}",
        f"Vpad {node} 0 {source}",
        f"Rpad {node} 0 1k",
        ".tran 0.5p 21.6n 0 0.5p",
        ".control",
        "run",
        pulse_lines(),
        ".endc",
        ".end",
        ""])
    (folder / "pulse.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", done.stdout, flags=re.M)}
    return done.returncode, figures


def pulse_points(rise_ps, fall_ps, top, edge_ps=20.0):
    """A pulse whose half-supply crossings sit at rise_ps and fall_ps, the top at top x supply."""
    high = top * SUPPLY
    lead = edge_ps * (SUPPLY / 2) / high
    return [(rise_ps - lead, 0), (rise_ps - lead + edge_ps, high), (fall_ps - edge_ps + lead, high), (fall_ps + lead, 0)]


def two_pulses(first, second=LONE):
    """The first pilot and the lone one after the frames."""
    return trapezoid([(0, 0), *pulse_points(*first), *pulse_points(*second), (21600, 0)])


def one_pulse(rise_ps, fall_ps, top):
    return two_pulses((rise_ps, fall_ps, top))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, top", [(180.0, 302.0, 0.95), (160.0, 289.0, 1.10), (200.0, 260.0, 0.62)])
def test_width_and_peak_of_a_known_pulse(ngspice, tmp_path, rise, fall, top):
    code, figures = run_measure(tmp_path, two_pulses((rise, fall, top), (21000 + rise, 21000 + fall - 5, top - 0.1)))
    assert code == 0
    assert figures["pulse_width_ps"] == pytest.approx(fall - rise, abs=0.3)
    assert figures["pulse_peak_pct"] == pytest.approx(100 * top, abs=0.1)
    assert figures["pulse_width_against_ps"] == pytest.approx(fall - rise - 5, abs=0.3)
    assert figures["pulse_peak_against_pct"] == pytest.approx(100 * (top - 0.1), abs=0.1)


def test_slow_rise_and_fast_fall_are_told_apart(ngspice, tmp_path):
    # 60 ps rise, 10 ps fall: each crossing must land where it was placed
    high = 0.9 * SUPPLY
    source = trapezoid([(0, 0), (150, 0), (210, high), (300, high), (310, 0), *pulse_points(*LONE), (21600, 0)])
    code, figures = run_measure(tmp_path, source)
    rise = 150 + 60 * (SUPPLY / 2) / high
    fall = 300 + 10 * (high - SUPPLY / 2) / high
    assert code == 0
    assert figures["pulse_width_ps"] == pytest.approx(fall - rise, abs=0.3)


def test_later_pulses_are_ignored(ngspice, tmp_path):
    source = trapezoid([(0, 0), (190, 0), (210, 0.65), (315, 0.65), (335, 0), (700, 0), (710, 0.7),
                        (1000, 0.7), (1010, 0), *pulse_points(*LONE), (21600, 0)])
    code, figures = run_measure(tmp_path, source)
    assert code == 0
    rise = 190 + 20 * 0.35 / 0.65
    fall = 315 + 20 * 0.30 / 0.65
    assert figures["pulse_width_ps"] == pytest.approx(fall - rise, abs=0.3)
    assert figures["pulse_peak_pct"] == pytest.approx(100 * 0.65 / SUPPLY, abs=0.1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_pulse_under_half_supply_fails(ngspice, tmp_path):
    code, figures = run_measure(tmp_path, one_pulse(180, 300, 0.45))
    assert code != 0
    assert "pulse_width_ps" not in figures


def test_low_going_pulse_fails(ngspice, tmp_path):
    # idle high, so the first rise is the trailing front
    source = trapezoid([(0, SUPPLY), (170, SUPPLY), (190, 0), (295, 0), (315, SUPPLY), (21600, SUPPLY)])
    code, figures = run_measure(tmp_path, source)
    assert code != 0
    assert "pulse_width_ps" not in figures


def test_pulse_still_high_at_the_window_end_fails(ngspice, tmp_path):
    source = trapezoid([(0, 0), (190, 0), (210, SUPPLY), (21600, SUPPLY)])
    code, figures = run_measure(tmp_path, source)
    assert code != 0
    assert "pulse_width_ps" not in figures


def test_missing_pad_fails(ngspice, tmp_path):
    code, figures = run_measure(tmp_path, one_pulse(180, 302, 0.95), node="pad_other")
    assert code != 0
    assert "pulse_width_ps" not in figures


def test_lone_one_missing_fails(ngspice, tmp_path):
    source = trapezoid([(0, 0), *pulse_points(180, 302, 0.95), (21600, 0)])
    code, figures = run_measure(tmp_path, source)
    assert code != 0
    assert "pulse_width_against_ps" not in figures


def test_lone_one_under_half_supply_fails(ngspice, tmp_path):
    code, figures = run_measure(tmp_path, two_pulses((180, 302, 0.95), (21080, 21196, 0.45)))
    assert code != 0
    assert "pulse_width_against_ps" not in figures
