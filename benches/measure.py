# ==============================================================================
# measure.py    Lane figures from simulated waveforms
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def prbs7(seed, count):
    """x^7 + x^6 + 1, one bit a step, the new bit shifted in at the bottom."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("a PRBS7 seed of 0 locks the register")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def words(bits):
    """Bits in order D0 first, eight a word."""
    return [bits[index:index + 8] for index in range(0, len(bits) - len(bits) % 8, 8)]


def frame_slots(word):
    """The line's ten slots: pilot, D0..D7, precharge."""
    return [1, *word, 0]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header line, then time and one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path} has columns {header}, expected time and {names}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: ragged or non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample(time, signal, at):
    if np.any(np.asarray(at) < time[0]) or np.any(np.asarray(at) > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, signal)


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def captured_words(time, strobe, outputs, level, settle, start=0.0):
    """The word on q[7:0] just after each rising strobe from start on; outputs is [q0, ..., q7]."""
    if len(outputs) != 8:
        raise MeasureError("a captured word needs eight outputs")
    found = []
    for edge in crossings(time, strobe, level, rising=True):
        if edge < start:
            continue
        if edge + settle > time[-1]:
            break
        found.append([int(sample(time, q, edge + settle) > level) for q in outputs])
    return found


def bit_errors(received, sent):
    """Strobe k holds frame k, from the first strobe on. A missing or extra frame counts all its bits."""
    if not sent:
        raise MeasureError("no frames were sent")
    errors = 0
    for index, word in enumerate(sent):
        if index < len(received):
            errors += sum(int(a != b) for a, b in zip(word, received[index]))
        else:
            errors += 8
    errors += 8 * max(0, len(received) - len(sent))
    return errors, 8 * len(sent)


# ------------------------------------------------------------------------------
# Eye at the pad
# ------------------------------------------------------------------------------

def pilot_edges(time, pad, level, frame_s, frames, start=0.0):
    """The pilot of each frame: the rising crossing nearest to its place in the train that starts
    with the first rising crossing after start."""
    rising = crossings(time, pad, level, rising=True)
    rising = rising[rising >= start]
    if len(rising) == 0:
        raise MeasureError("the pad never rises")
    first = rising[0]
    edges = []
    for index in range(frames):
        expected = first + index * frame_s
        nearest = rising[np.argmin(np.abs(rising - expected))]
        if abs(nearest - expected) > 0.5 * frame_s / 10:
            raise MeasureError(f"no pilot within half a slot of frame {index}")
        edges.append(nearest)
    return np.array(edges)


def eye_height(time, pad, frames_sent, frame_s, level, start=0.0):
    """Lowest 1 less highest 0 at the slot centres, each slot placed from its own frame's pilot."""
    edges = pilot_edges(time, pad, level, frame_s, len(frames_sent), start)
    slot = frame_s / 10
    ones, zeros = [], []
    for edge, word in zip(edges, frames_sent):
        for index, value in enumerate(frame_slots(word)):
            (ones if value else zeros).append(float(sample(time, pad, edge + (index + 0.5) * slot)))
    if not ones or not zeros:
        raise MeasureError("the eye needs both ones and zeros")
    return min(ones) - max(zeros)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy(time, supplies, start, stop):
    """Energy drawn from the supplies over [start, stop]; supplies is [(volts, current out of the source)]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the energy window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for volts, current in supplies:
        values = np.interp(grid, time, current)
        total += volts * float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    if not math.isfinite(total):
        raise MeasureError("the supply current is not finite")
    return total
