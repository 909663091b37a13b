# ==============================================================================
# stages.py    Signal stages of a lane, one function a stage
# ==============================================================================

import math

import numpy as np

SLOTS = 10
GRID_S = 0.5e-12


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def prbs7(seed, count):
    """x^7 + x^6 + 1, one bit a step, the new bit shifted in at the bottom (as the lane bench)."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed of 0 locks the register")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs7_words(seed, frames):
    bits = prbs7(seed, 8 * frames)
    return [bits[8 * index:8 * index + 8] for index in range(frames)]


def frame_slots(word):
    """Pilot, D0..D7, precharge."""
    if len(word) != 8 or any(bit not in (0, 1) for bit in word):
        raise ValueError(f"a word is eight bits of 0 or 1, not {word!r}")
    return [1, *word, 0]


def transitions(slots, before=0):
    """Slot boundaries where the line changes, with +1 rising and -1 falling."""
    found, level = [], before
    for slot, value in enumerate(slots):
        if value != level:
            found.append((slot, 1 if value else -1))
            level = value
    return found


# ------------------------------------------------------------------------------
# Unit delay against code
# ------------------------------------------------------------------------------

def fit_log_delay(codes, delays_s, slope=None):
    """log TU against code: a least-squares quadratic from three or more codes, a line from two,
    and from a single code a line of the given slope (log TU a code).

    Outside the codes run the fit goes on as a straight line in log TU with the slope at the
    last code run, so that a quadratic never turns round beyond the runs."""
    if len(codes) > 3 and sorted(codes) == list(range(len(codes))):
        # a delay at every code is read as a table
        table = dict(zip(codes, np.log(np.asarray(delays_s, dtype=float))))
        return {"table": [float(table[code]) for code in range(len(codes))]}
    x = np.asarray(codes, dtype=float)
    y = np.log(np.asarray(delays_s, dtype=float))
    centre = float(x.mean())
    distinct = len(set(codes))
    if distinct == 1:
        if slope is None:
            raise ValueError("a fit from one code needs a slope")
        poly = np.array([slope, float(y.mean())])
    else:
        poly = np.polyfit(x - centre, y, 2 if distinct >= 3 else 1)
    return {"centre": centre, "poly": poly, "low": float(x.min()), "high": float(x.max())}


def log_delay(fit, code):
    if "table" in fit:
        return fit["table"][code]
    poly, centre = fit["poly"], fit["centre"]
    slope = np.polyder(poly)
    inside = min(max(code, fit["low"]), fit["high"])
    return float(np.polyval(poly, inside - centre) + np.polyval(slope, inside - centre) * (code - inside))


# ------------------------------------------------------------------------------
# Transmit
# ------------------------------------------------------------------------------

def transmit_fronts(units_s, launch_offset_s, data_delay_s=0.0):
    """Front of each slot at the serialiser output, from the pilot's front.

    Slot j has crossed j more units than the pilot (pilot unit, then bit units 0 to j-2), so
    units_s lists the delays of those nine units. data_delay_s delays every data front against
    the pilot, as the margin bench injects it."""
    fronts = np.concatenate([[0.0], np.cumsum(units_s[:SLOTS - 1])])
    fronts = fronts + np.asarray(launch_offset_s)
    fronts[1:] += data_delay_s
    return fronts


def driver_edges(fronts, edges, driver_delay_s):
    """Transmit pad crossings of the line's transitions."""
    return np.array([fronts[slot] + driver_delay_s["rise" if direction > 0 else "fall"]
                     for slot, direction in edges])


def crosstalk_shift(edges, neighbour_edges, same_s, opposite_s):
    """Timing shift of each victim edge from neighbours switching at the same slot boundary."""
    shifts = np.zeros(len(edges))
    for index, (slot, direction) in enumerate(edges):
        for neighbour in neighbour_edges:
            for other_slot, other_direction in neighbour:
                if other_slot == slot:
                    shifts[index] += same_s if other_direction == direction else opposite_s
    return shifts


# ------------------------------------------------------------------------------
# Channel and receiver
# ------------------------------------------------------------------------------

def pad_waveform(times, edge_times, directions, step_time_s, step_value):
    """Receive pad voltage as a share of the transmit swing: every transmit edge adds one channel step.

    times must rise. An edge's step is 0 before its first sample and its final value after its
    last, so it is interpolated only over the grid points between (two more each side, so that
    rounding never moves a point across an end) and added as its final value beyond."""
    step_time_s = np.asarray(step_time_s, dtype=float)
    step_value = np.asarray(step_value, dtype=float)
    level = np.zeros_like(times)
    for at, direction in zip(edge_times, directions):
        first = max(int(np.searchsorted(times, at + step_time_s[0])) - 2, 0)
        last = min(int(np.searchsorted(times, at + step_time_s[-1], side="right")) + 2, len(times))
        level[first:last] += direction * np.interp(times[first:last] - at, step_time_s, step_value,
                                                   left=0.0, right=step_value[-1])
        level[last:] += direction * step_value[-1]
    return level


def crossings(times, level, threshold=0.5):
    """Times and directions of every crossing of the threshold, linearly interpolated."""
    above = level >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    at = times[index] + fraction * (times[index + 1] - times[index])
    return at, np.where(above[index + 1], 1, -1)


def receiver_edges(pad_times, directions, receiver_delay_s):
    """Node 0 of the deserialiser: the pad crossing plus the receiver's rise or fall delay."""
    delays = np.where(directions > 0, receiver_delay_s["rise"], receiver_delay_s["fall"])
    return pad_times + delays


# ------------------------------------------------------------------------------
# Deserialiser
# ------------------------------------------------------------------------------

def node_delay(units_s, position):
    """Delay from node 0 to a place in the chain, counted in units (fractions inside a unit)."""
    whole = int(math.floor(position))
    return float(np.sum(units_s[:whole]) + (position - whole) * units_s[whole])


def sample_times(pilot_s, units_s, stop_units, stop_to_sample_s):
    """Bit Dk is taken from latch node 7-k when the pilot reaches STOP, seen as a time at node 0."""
    sample = pilot_s + node_delay(units_s, stop_units) + stop_to_sample_s
    return np.array([sample - node_delay(units_s, 7 - bit) for bit in range(8)])


def level_at(edge_times, at):
    """Line level at node 0 after the edges before each time; the line rests at 0."""
    return np.searchsorted(np.sort(edge_times), at) % 2


# ------------------------------------------------------------------------------
# Bit-error rate
# ------------------------------------------------------------------------------

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def dual_dirac_ber(near_s, spread_s, periodic_pp_s, sigma_s, density):
    """Error rate of one side of the sampling point, dual-Dirac.

    The data-dependent edges sit at two Diracs (near_s and near_s + spread_s from the sampling
    point), periodic jitter splits each again by its peak-to-peak, and a Gaussian of sigma_s
    spreads every Dirac. Each of the four Diracs carries a quarter of the transitions."""
    total = 0.0
    for data in (0.0, spread_s):
        for periodic in (-periodic_pp_s / 2, periodic_pp_s / 2):
            total += 0.25 * q_function((near_s + data + periodic) / sigma_s)
    return density * total
