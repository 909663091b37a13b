# ==============================================================================
# test_channel.py    Interposer pulse against its own S21
# ==============================================================================

import shutil

import numpy as np
import pytest

import s21_pulse

RESISTIVE_LINE = """\
.subckt interposer a_tx v_tx b_tx a_rx v_rx b_rx
Ra a_tx a_rx 10
Rv v_tx v_rx 10
Rb b_tx b_rx 10
.ends interposer
"""


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def trapezoid(time, width, edge, start, high):
    """A pulse with linear edges, width at half height."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return high * (rise - fall)


# ------------------------------------------------------------------------------
# Interposer
# ------------------------------------------------------------------------------

def test_interposer_pulse_matches_its_s21(ngspice):
    errors = s21_pulse.pulse_check()["errors"]
    assert 0.3 < errors["peak_fft_v"] < 0.5
    assert abs(errors["peak_error_pct"]) < 1.0
    assert abs(errors["peak_time_error_ps"]) < 3.0
    assert abs(errors["delay_error_ps"]) < 0.5
    assert errors["max_error_pct"] < 2.0


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_resistive_line_sweep_and_pulse(ngspice, tmp_path):
    line = tmp_path / "resistive.sp"
    line.write_text(RESISTIVE_LINE)
    frequency, waves = s21_pulse.sweep(f_step=1e9, f_stop=10e9, interposer=line)
    assert frequency[0] == 0 and frequency[-1] == pytest.approx(10e9)
    assert np.allclose(waves["s21"], 100 / 110, atol=1e-9)
    assert np.allclose(waves["next"], 0, atol=1e-12)
    assert np.allclose(waves["fext"], 0, atol=1e-12)

    time, voltage = s21_pulse.pulse_transient(t_stop=400e-12, interposer=line)
    expected = trapezoid(time, 125e-12, 20e-12, 50e-12, 50 / 110)
    assert np.max(np.abs(voltage - expected)) < 1e-6


def test_ideal_delay_pulse():
    frequency = np.arange(2001) * 50e6
    s21 = 0.8 * np.exp(-2j * np.pi * frequency * 30e-12)
    time, voltage = s21_pulse.pulse_from_s21(frequency, s21)
    top, _ = s21_pulse.peak(time, voltage)
    assert top == pytest.approx(0.4, rel=0.01)
    assert s21_pulse.rising_crossing(time, voltage, 0.2) == pytest.approx(90e-12, abs=0.3e-12)
    plateau = (time > 110e-12) & (time < 160e-12)
    assert np.allclose(voltage[plateau], 0.4, rtol=0.005)
    early = time < 70e-12
    assert np.max(np.abs(voltage[early])) < 0.01


def test_pulse_spectrum_area_and_centre():
    assert abs(s21_pulse.pulse_spectrum(np.array([0.0]))[0]) == pytest.approx(125e-12)
    phase = np.angle(s21_pulse.pulse_spectrum(np.array([1e9]), start=0, edge=0))
    assert phase[0] == pytest.approx(-2 * np.pi * 1e9 * 62.5e-12)


def test_compare_reads_shift_and_scale():
    time = np.arange(0, 600e-12, 0.25e-12)
    reference = trapezoid(time, 125e-12, 20e-12, 50e-12, 0.4)
    later = trapezoid(time, 125e-12, 20e-12, 52e-12, 0.42)
    errors = s21_pulse.compare(time, later, time, reference)
    assert errors["delay_error_ps"] == pytest.approx(2.0, abs=0.01)
    assert errors["peak_error_pct"] == pytest.approx(5.0, abs=0.01)


# ------------------------------------------------------------------------------
# Bad simulator output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "time v(v_rx)\n",
    "time v(other)\n 0 0\n 1e-12 0.1\n",
    "time v(v_rx)\n 0 0\n 1e-12\n",
    "time v(v_rx)\n 0 0\n 1e-12 0.1x\n",
    "time v(v_rx)\n 0 0\n 1e-12 nan\n",
])
def test_garbled_table_raises(text):
    with pytest.raises(s21_pulse.SimulationError):
        s21_pulse.read_table(text, ["time", "v(v_rx)"])


def test_missing_table_raises(ngspice, tmp_path):
    (tmp_path / "missing.txt").write_text("time v(v_rx)\n 0 0\n")
    deck = "no output\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(s21_pulse.SimulationError, match="wrote no"):
        s21_pulse.run_ngspice(deck, "missing.txt", tmp_path)


def test_error_after_output_raises(ngspice, tmp_path):
    deck = ("late error\nR1 a 0 1\nV1 a 0 1\n.control\nop\nwrdata out.txt v(a)\n"
            "let broken = v(nowhere)\n.endc\n.end\n")
    with pytest.raises(s21_pulse.SimulationError, match="ngspice failed"):
        s21_pulse.run_ngspice(deck, "out.txt", tmp_path)


def test_broken_deck_raises(ngspice, tmp_path):
    line = tmp_path / "broken.sp"
    line.write_text(RESISTIVE_LINE.replace("Rv v_tx v_rx 10", "Rv v_tx v_rx {undefined_value}"))
    with pytest.raises(s21_pulse.SimulationError):
        s21_pulse.sweep(f_step=1e9, f_stop=10e9, interposer=line)
