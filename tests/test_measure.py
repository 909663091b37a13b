# ==============================================================================
# test_measure.py    Known answers for the lane measurements
# ==============================================================================

import numpy as np
import pytest

import measure

UI = 125e-12
FRAME = 10 * UI


def line_waveform(frames, high=0.6, edge=20e-12, start=100e-12, droop=None, step=1e-12):
    """An ideal line: ten slots a frame with linear edges; droop=(frame, slot, volts) lowers one slot."""
    slots = [slot for word in frames for slot in measure.frame_slots(word)]
    time = np.arange(0, start + len(slots) * UI + 200e-12, step)
    level = np.zeros_like(time)
    for index, value in enumerate(slots):
        begin = start + index * UI
        inside = (time >= begin) & (time < begin + UI)
        level[inside] = high * value
    if droop:
        frame, slot, volts = droop
        begin = start + (frame * 10 + slot) * UI + 0.25 * UI
        inside = (time >= begin) & (time < begin + 0.5 * UI)
        level[inside] -= volts
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(level, kernel, mode="full")[: len(time)]


# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = measure.prbs7(0x7F, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert any(bits[:127][index:] + bits[:127][:index] == bits[:127] for index in range(1, 127)) is False


def test_prbs7_first_bits():
    # All-ones start: x^7 + x^6 + 1 shifts in 0 until the zero reaches tap 6.
    assert measure.prbs7(0x7F, 8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_zero_seed_fails():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(0, 8)


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def test_bit_errors_counts_each_wrong_bit():
    sent = [[1, 0, 1, 0, 1, 0, 1, 0], [0] * 8]
    assert measure.bit_errors(sent, sent) == (0, 16)
    flipped = [[1, 0, 1, 0, 1, 0, 1, 1], [0] * 8]
    assert measure.bit_errors(flipped, sent) == (1, 16)


def test_bit_errors_missing_and_extra_frames():
    sent = [[1] * 8, [0] * 8]
    assert measure.bit_errors([[1] * 8], sent) == (8, 16)
    assert measure.bit_errors([[1] * 8, [0] * 8, [1] * 8], sent) == (8, 16)


def test_bit_errors_no_alignment_search():
    sent = [[1] * 8, [0] * 8, [1] * 8]
    shifted = [[0] * 8, [1] * 8, [0] * 8]
    assert measure.bit_errors(shifted, sent)[0] == 24


def test_bit_errors_needs_frames():
    with pytest.raises(measure.MeasureError):
        measure.bit_errors([], [])


def test_captured_words_sample_after_rising_strobe():
    time = np.arange(0, 3e-9, 1e-12)
    strobe = np.where(((time > 0.5e-9) & (time < 0.7e-9)) | ((time > 1.75e-9) & (time < 1.95e-9)), 0.7, 0.0)
    first, second, third = [1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 0, 0, 1, 1, 0, 1], [1, 1, 0, 0, 0, 1, 1, 1]
    outputs = [np.where(time < 0.6e-9, first[bit], np.where(time < 1.9e-9, second[bit], third[bit])) * 0.7
               for bit in range(8)]
    assert measure.captured_words(time, strobe, outputs, 0.35, 25e-12) == [first, second]
    assert measure.captured_words(time, 0.7 - strobe, outputs, 0.35, 25e-12) == [second, third]


def test_captured_words_from_the_start_time_on():
    time = np.arange(0, 3e-9, 1e-12)
    strobe = np.where(((time > 0.5e-9) & (time < 0.7e-9)) | ((time > 1.75e-9) & (time < 1.95e-9)), 0.7, 0.0)
    outputs = [np.where(time < 1.0e-9, 0.0, 0.7) for _ in range(8)]
    assert measure.captured_words(time, strobe, outputs, 0.35, 25e-12, start=1.0e-9) == [[1] * 8]


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

WORDS = [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1], [1, 1, 1, 0, 0, 0, 1, 1]]


def test_eye_height_of_a_clean_line():
    time, pad = line_waveform(WORDS, high=0.6)
    assert measure.eye_height(time, pad, WORDS, FRAME, 0.3) == pytest.approx(0.6, abs=0.01)


def test_eye_height_takes_the_worst_one_in_either_order():
    for frame in (0, 2):
        time, pad = line_waveform(WORDS, high=0.6, droop=(frame, 1, 0.15))
        assert measure.eye_height(time, pad, WORDS, FRAME, 0.3) == pytest.approx(0.45, abs=0.01)


def test_eye_height_takes_the_worst_zero():
    time, pad = line_waveform(WORDS, high=0.6)
    zero_slot = 10 * 1 + 1 + 0  # frame 1, D0 = 0
    begin = 100e-12 + zero_slot * UI + 0.25 * UI
    pad = pad + np.where((time >= begin) & (time < begin + 0.5 * UI), 0.2, 0.0)
    assert measure.eye_height(time, pad, WORDS, FRAME, 0.3) == pytest.approx(0.4, abs=0.01)


def test_eye_height_is_referenced_to_each_pilot():
    time, pad = line_waveform(WORDS, high=0.6, start=160e-12)
    assert measure.eye_height(time, pad, WORDS, FRAME, 0.3) == pytest.approx(0.6, abs=0.01)


def test_eye_height_ignores_edges_before_the_start():
    time, pad = line_waveform(WORDS, high=0.6, start=600e-12)
    early = (time > 100e-12) & (time < 200e-12)
    pad = pad + np.where(early, 0.6, 0.0)
    assert measure.eye_height(time, pad, WORDS, FRAME, 0.3, start=400e-12) == pytest.approx(0.6, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, pad, WORDS, FRAME, 0.3)


def test_eye_height_fails_without_pilots():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, np.zeros_like(time), WORDS, FRAME, 0.3)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_of_known_currents():
    time = np.linspace(0, 2e-9, 2001)
    one_ma = np.full_like(time, 1e-3)
    half_ma = np.full_like(time, 0.5e-3)
    assert measure.energy(time, [(0.7, one_ma)], 0.5e-9, 1.5e-9) == pytest.approx(0.7e-12, rel=1e-6)
    both = measure.energy(time, [(0.7, one_ma), (0.6, half_ma)], 0.0, 1e-9)
    assert both == pytest.approx(0.7e-12 + 0.3e-12, rel=1e-6)


def test_energy_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, [(0.7, np.ones_like(time))], 0.5e-9, 2e-9)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a b\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n")
    time, vectors = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(vectors["b"]) == [0.2, 0.4, 0.6]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize("text", ["time a b\n0 0.1 0.2\n1e-12 x 0.4\n2e-12 0.5 0.6\n",
                                  "time a\n0 0.1\n1e-12 0.3\n2e-12 0.5\n",
                                  "time a b\n0 0.1 0.2\n1e-12 0.3\n2e-12 0.5 0.6\n",
                                  "time a b\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
