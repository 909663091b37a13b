#!/usr/bin/env python3
# ==============================================================================
# s21_pulse.py    Interposer S21 and its pulse response
# ==============================================================================

import argparse
import subprocess
import tempfile
from pathlib import Path

import numpy as np

INTERPOSER = Path(__file__).resolve().parent / "interposer.sp"
REFERENCE_OHM = 50.0
SPICEINIT = "set num_threads=1\n"

# ------------------------------------------------------------------------------
# Sweep and pulse settings
# ------------------------------------------------------------------------------
# The sweep runs to 100 GHz, because the line still passes 0.6 at 40 GHz and a
# cut there rings by 1.5 % on the pulse.
F_STEP = 50e6
F_STOP = 100e9
PULSE_WIDTH = 125e-12
PULSE_EDGE = 20e-12
PULSE_START = 50e-12
T_STOP = 1.5e-9
T_MAX_STEP = 0.1e-12
T_GRID = 0.25e-12


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def terminations(nodes):
    width = max(len(node) for node in nodes) + 1
    return "".join(f"R{node:<{width}} {node:<{width}} 0  {REFERENCE_OHM:g}\n" for node in nodes)


def ac_deck(f_step, f_stop, out_file, interposer=INTERPOSER):
    points = int(round(f_stop / f_step)) + 1
    return (
        "interposer victim S21 and crosstalk\n"
        f".include {interposer}\n"
        "\n"
        "* victim driven\n"
        "Vthru     thru_src   0          dc 0 ac 1\n"
        f"Rthru     thru_src   thru_v_tx  {REFERENCE_OHM:g}\n"
        "Xthru     thru_a_tx  thru_v_tx  thru_b_tx  thru_a_rx  thru_v_rx  thru_b_rx  interposer\n"
        + terminations(["thru_a_tx", "thru_b_tx", "thru_a_rx", "thru_v_rx", "thru_b_rx"])
        + "\n"
        "* neighbour a driven\n"
        "Vcross    cross_src  0          dc 0 ac 1\n"
        f"Rcross    cross_src  cross_a_tx {REFERENCE_OHM:g}\n"
        "Xcross    cross_a_tx cross_v_tx cross_b_tx cross_a_rx cross_v_rx cross_b_rx interposer\n"
        + terminations(["cross_v_tx", "cross_b_tx", "cross_a_rx", "cross_v_rx", "cross_b_rx"])
        + "\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"ac lin {points} 0 {f_stop:g}\n"
        f"wrdata {out_file} v(thru_v_rx) v(cross_v_tx) v(cross_v_rx)\n"
        ".endc\n"
        ".end\n"
    )


def pulse_pwl(width, edge, start):
    corners = [(0, 0), (start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in corners)


def tran_deck(width, edge, start, t_stop, max_step, out_file, interposer=INTERPOSER):
    return (
        "interposer victim pulse response\n"
        f".include {interposer}\n"
        "\n"
        f"Vpulse    src   0     pwl({pulse_pwl(width, edge, start)})\n"
        f"Rsrc      src   v_tx  {REFERENCE_OHM:g}\n"
        "Xline     a_tx  v_tx  b_tx  a_rx  v_rx  b_rx  interposer\n"
        + terminations(["a_tx", "b_tx", "a_rx", "v_rx", "b_rx"])
        + "\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran {max_step:g} {t_stop:g} 0 {max_step:g}\n"
        f"wrdata {out_file} v(v_rx)\n"
        ".endc\n"
        ".end\n"
    )


# ------------------------------------------------------------------------------
# Running ngspice and reading its tables
# ------------------------------------------------------------------------------
def run_ngspice(deck, out_file, folder=None, timeout=300):
    """Run one deck in its own folder (one thread) and return the text of out_file."""
    with tempfile.TemporaryDirectory(prefix="s21_pulse_") as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        name = Path(out_file).stem
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / f"{name}.sp").write_text(deck)

        # A table left by an earlier run in a kept folder must not pass for this one.
        table = work / out_file
        table.unlink(missing_ok=True)

        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True, timeout=timeout
        )
        log = result.stdout + result.stderr
        (work / f"{name}.log").write_text(log)
        failed = [line for line in log.splitlines() if "error" in line.lower() or "fatal" in line.lower()]
        if result.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed (exit {result.returncode}): {' | '.join(failed[:3])}")
        if not table.is_file():
            raise SimulationError(f"ngspice wrote no {out_file}")
        return table.read_text()


def read_table(text, names):
    """Columns of a wrdata table with one scale column, checked against the expected vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError("table is empty")
    header, rows = lines[0], lines[1:]
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise SimulationError(f"table header {header} is not {names}")
    if any(len(row) != len(header) for row in rows):
        raise SimulationError("table has ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"table holds a non-number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError("table holds nan or inf")
    return data


def complex_columns(data):
    return data[:, 1::2] + 1j * data[:, 2::2]


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------
def sweep(f_step=F_STEP, f_stop=F_STOP, folder=None, interposer=INTERPOSER):
    """Frequencies from DC, victim S21, near-end and far-end crosstalk from neighbour a."""
    names = ["frequency"] + [name for name in ["v(thru_v_rx)", "v(cross_v_tx)", "v(cross_v_rx)"] for _ in (0, 1)]
    text = run_ngspice(ac_deck(f_step, f_stop, "ac.txt", interposer), "ac.txt", folder)
    data = read_table(text, names)
    frequency = data[:, 0]
    expected = np.arange(int(round(f_stop / f_step)) + 1) * f_step
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-9, atol=1.0):
        raise SimulationError("sweep frequencies are not the requested grid")
    waves = 2 * complex_columns(data)
    return frequency, {"s21": waves[:, 0], "next": waves[:, 1], "fext": waves[:, 2]}


def pulse_transient(width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START, t_stop=T_STOP,
                    max_step=T_MAX_STEP, folder=None, interposer=INTERPOSER):
    """Victim far-end voltage for a 1 V pulse behind 50 ohm."""
    deck = tran_deck(width, edge, start, t_stop, max_step, "tran.txt", interposer)
    text = run_ngspice(deck, "tran.txt", folder)
    data = read_table(text, ["time", "v(v_rx)"])
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or time[-1] < t_stop * (1 - 1e-6):
        raise SimulationError("transient did not reach its stop time")
    return time, data[:, 1]


# ------------------------------------------------------------------------------
# Pulse from S21
# ------------------------------------------------------------------------------
def pulse_spectrum(frequency, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """Fourier transform of the trapezoid, 1 V high, width measured at half height."""
    centre = start + (width + edge) / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_s21(frequency, s21, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START, t_grid=T_GRID):
    """Load voltage for a 1 V source pulse, by inverse FFT of S21 on a uniform grid from DC."""
    f_step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), f_step):
        raise ValueError("S21 must be on a uniform grid starting at DC")
    samples = int(round(1 / (f_step * t_grid)))
    if samples // 2 + 1 < len(frequency):
        raise ValueError("time grid too coarse for the sweep")

    # S21 is zero above the sweep, and the source spectrum carries little there.
    load = s21 * pulse_spectrum(frequency, width, edge, start) / 2
    voltage = np.fft.irfft(load, samples) * samples * f_step
    time = np.arange(samples) / (samples * f_step)
    return time, voltage


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def peak(time, voltage):
    k = int(np.argmax(voltage))
    return voltage[k], time[k]


def rising_crossing(time, voltage, level):
    above = np.nonzero(voltage >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("waveform never rises through the level")
    k = above[0]
    return time[k - 1] + (level - voltage[k - 1]) * (time[k] - time[k - 1]) / (voltage[k] - voltage[k - 1])


def compare(time_tran, voltage_tran, time_fft, voltage_fft):
    """Transient against the FFT pulse, on the FFT grid up to the end of the transient."""
    inside = time_fft <= time_tran[-1]
    time = time_fft[inside]
    reference = voltage_fft[inside]
    tran = np.interp(time, time_tran, voltage_tran)
    peak_tran, when_tran = peak(time, tran)
    peak_fft, when_fft = peak(time, reference)
    delay_tran = rising_crossing(time, tran, peak_tran / 2)
    delay_fft = rising_crossing(time, reference, peak_fft / 2)
    return {
        "peak_tran_v": peak_tran,
        "peak_fft_v": peak_fft,
        "peak_error_pct": 100 * (peak_tran - peak_fft) / peak_fft,
        "peak_time_error_ps": (when_tran - when_fft) * 1e12,
        "delay_error_ps": (delay_tran - delay_fft) * 1e12,
        "max_error_pct": 100 * np.max(np.abs(tran - reference)) / peak_fft,
    }


def pulse_check(folder=None):
    """Victim S21, the transient pulse, the FFT pulse and the errors between the two pulses."""
    frequency, waves = sweep(folder=folder)
    time_tran, voltage_tran = pulse_transient(folder=folder)
    time_fft, voltage_fft = pulse_from_s21(frequency, waves["s21"])
    return {
        "frequency": frequency,
        "s21": waves["s21"],
        "tran": (time_tran, voltage_tran),
        "fft": (time_fft, voltage_fft),
        "errors": compare(time_tran, voltage_tran, time_fft, voltage_fft),
    }


def main():
    parser = argparse.ArgumentParser(description="Interposer S21 against its transient pulse response")
    parser.add_argument("--folder", help="keep the decks, logs and tables here")
    args = parser.parse_args()
    result = pulse_check(args.folder)
    at_4ghz = np.argmin(np.abs(result["frequency"] - 4e9))
    print(f"loss_4ghz_db = {-20 * np.log10(np.abs(result['s21'][at_4ghz])):.4f}")
    for name, value in result["errors"].items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
