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


def frame_slots(words):
    """Pilot, D0..D7, precharge, for words along the last axis."""
    words = np.asarray(words)
    if words.shape[-1:] != (8,) or not ((words == 0) | (words == 1)).all():
        raise ValueError(f"a word is eight bits of 0 or 1, not {words.tolist()!r}")
    shape = words.shape[:-1]
    return np.concatenate([np.ones(shape + (1,), dtype=int), words.astype(int), np.zeros(shape + (1,), dtype=int)],
                          axis=-1)


def transitions(slots):
    """Direction at every slot boundary of a frame that starts from a low line: +1 rising, -1 falling, 0 none."""
    slots = np.asarray(slots)
    before = np.concatenate([np.zeros(slots.shape[:-1] + (1,), dtype=slots.dtype), slots[..., :-1]], axis=-1)
    return slots - before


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
    """Front of each slot at the serialiser output, from the pilot's front, one row a lane.

    Slot j has crossed j more units than the pilot (pilot unit, then bit units 0 to j-2), so each
    row of units_s lists the delays of those nine units. data_delay_s (one a row, or one for all)
    delays every data front against the pilot, as the margin bench injects it."""
    units_s = np.atleast_2d(np.asarray(units_s, dtype=float))[:, :SLOTS - 1]
    fronts = np.concatenate([np.zeros((len(units_s), 1)), np.cumsum(units_s, axis=1)], axis=1)
    fronts = fronts + np.asarray(launch_offset_s, dtype=float)
    fronts[:, 1:] += np.reshape(data_delay_s, (-1, 1))
    return fronts


def after_one_ui(directions):
    """Whether each slot boundary's edge ends a run of one UI: the boundary before it switched too,
    the last boundary of the frame before for the first. The first frame follows a still line."""
    directions = np.asarray(directions)
    flat = directions.reshape(directions.shape[0], -1)
    before = np.concatenate([np.zeros((flat.shape[0], 1), dtype=flat.dtype), flat[:, :-1]], axis=1)
    return ((flat != 0) & (before != 0)).reshape(directions.shape)


def driver_edges(fronts, directions, driver_delay_s, short_run_s=0.0):
    """Transmit pad time of every slot boundary: its front plus the rise or fall delay, moved by
    short_run_s where the edge ends a run of one UI.

    fronts has one row a lane, directions one row a lane and then a frame axis."""
    delays = np.where(directions > 0, driver_delay_s["rise"], driver_delay_s["fall"])
    return np.asarray(fronts)[:, None, :] + delays + short_run_s * after_one_ui(directions)


def crosstalk_shift(directions, neighbour_directions, same_s, opposite_s):
    """Timing shift of each victim edge from neighbours switching at the same slot boundary.

    neighbour_directions holds the neighbours on the axis after the lane's."""
    directions = np.asarray(directions)
    shifts = np.zeros(directions.shape)
    for other in np.moveaxis(np.asarray(neighbour_directions), 1, 0):
        both = (directions != 0) & (other != 0)
        shifts += np.where(both, np.where(other == directions, same_s, opposite_s), 0.0)
    return shifts


# ------------------------------------------------------------------------------
# Channel and receiver
# ------------------------------------------------------------------------------

def fast_length(count):
    """The least 2^a 3^b 5^c at or above count, a length the FFT takes quickly."""
    best = 1 << int(np.ceil(np.log2(count)))
    three = 1
    while three < best:
        five = three
        while five < best:
            length = five
            while length < count:
                length *= 2
            best = min(best, length)
            five *= 5
        three *= 3
    return best


class ChannelStep:
    """The channel's step response as its rise over each GRID_S, from its first sample until it holds
    its final value, with that rise's spectrum at each transform length used."""

    def __init__(self, time_s, value):
        time_s, value = np.asarray(time_s, dtype=float), np.asarray(value, dtype=float)
        self.start_s, self.end_s = float(time_s[0]), float(time_s[-1])
        count = int(np.ceil((self.end_s - self.start_s) / GRID_S)) + 1
        level = np.interp(self.start_s + GRID_S * np.arange(count), time_s, value, left=0.0, right=value[-1])
        self.rise = np.diff(level, prepend=0.0)
        self.spectra = {}

    def spectrum(self, size):
        if size not in self.spectra:
            self.spectra[size] = np.fft.rfft(self.rise, size)
        return self.spectra[size]


def pad_waveform(starts_s, points, edge_times, directions, step):
    """Receive pad voltage of each row as a share of the transmit swing, on a grid of GRID_S steps from
    the row's start: every transmit edge adds one channel step. A direction of 0 is no edge.

    An edge between two grid points is split between them by its distance, which reproduces the step
    interpolated linearly between samples GRID_S apart. The impulses are convolved with the step's
    rise a grid step and summed. Every impulse lies more than the step's length before the grid's
    end, so a circular convolution two points longer than the grid wraps nothing onto it."""
    rows = len(starts_s)
    size = fast_length(points + 2)
    lane, edge = np.nonzero(directions)
    sign = directions[lane, edge]
    position = (edge_times[lane, edge] + step.start_s - starts_s[lane]) / GRID_S
    index = np.floor(position).astype(int)
    fraction = position - index

    # Place the impulses straight into rows of the transform's length, so that rfft pads nothing.
    flat = np.concatenate([lane * size + index, lane * size + index + 1])
    weights = np.concatenate([sign * (1 - fraction), sign * fraction])
    impulses = np.bincount(flat, weights, minlength=rows * size).reshape(rows, size)
    rise = np.fft.irfft(np.fft.rfft(impulses) * step.spectrum(size), size)
    return np.cumsum(rise[:, :points], axis=1)


def crossings(times, level, threshold=0.5):
    """Times and directions of every crossing of the threshold, linearly interpolated."""
    above = level >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    at = times[index] + fraction * (times[index + 1] - times[index])
    return at, np.where(above[index + 1], 1, -1)


def grid_crossings(starts_s, level, threshold=0.5):
    """Every crossing of the threshold in each row of a grid of GRID_S steps from the row's start,
    linearly interpolated: the row, time and direction, in order of row and then time."""
    level = np.ascontiguousarray(level)
    points = level.shape[1]
    flat = level.ravel()
    above = flat >= threshold

    # changes along the rows laid end to end, less those from one row's end to the next row's start
    change = np.flatnonzero(above[1:] != above[:-1])
    change = change[(change + 1) % points != 0]
    row, index = np.divmod(change, points)
    low, high = flat[change], flat[change + 1]
    at = np.asarray(starts_s)[row] + GRID_S * (index + (threshold - low) / (high - low))
    return row, at, np.where(above[change + 1], 1, -1)


def receiver_edges(pad_times, directions, receiver_delay_s):
    """Node 0 of the deserialiser: the pad crossing plus the receiver's rise or fall delay."""
    delays = np.where(directions > 0, receiver_delay_s["rise"], receiver_delay_s["fall"])
    return pad_times + delays


# ------------------------------------------------------------------------------
# Deserialiser
# ------------------------------------------------------------------------------

def node_delay(units_s, position):
    """Delay from node 0 to a place in each lane's chain, counted in units (fractions inside a unit)."""
    units_s = np.atleast_2d(units_s)
    whole = int(math.floor(position))
    return units_s[:, :whole].sum(axis=1) + (position - whole) * units_s[:, whole]


def receive_units(units_s, ratio, first_offset_s):
    """The units that one kind of front crosses in each lane's receive chain: every unit scaled by
    ratio, and unit 0, which the receiver drives, moved by first_offset_s."""
    scaled = np.atleast_2d(np.asarray(units_s, dtype=float)) * ratio
    scaled[:, 0] += first_offset_s
    return scaled


def sample_times(pilot_s, pilot_units_s, data_units_s, stop_units, stop_to_sample_s, tap_delays_s=(0.0,) * 8):
    """Bit Dk is taken by the flop on latch node 7-k, through that node's tap, when the pilot reaches
    STOP, seen as a time at node 0.

    One row a lane, from its pilot at node 0. The pilot reaches STOP across pilot_units_s, and a data
    front reaches its latch node across data_units_s. stop_to_sample_s runs from STOP to the flops'
    clock, and tap_delays_s lists each latch node's tap delay, nodes 0 to 7."""
    sample = np.asarray(pilot_s, dtype=float) + node_delay(pilot_units_s, stop_units) + stop_to_sample_s
    taps = np.asarray(tap_delays_s, dtype=float)[::-1]
    return sample[:, None] - taps - np.stack([node_delay(data_units_s, 7 - bit) for bit in range(8)], axis=1)


def level_at(edge_times, at):
    """Line level at node 0 after the edges before each time, one row a lane; the line rests at 0 and
    rows of edges are padded with inf."""
    return (np.asarray(edge_times)[:, :, None] < np.asarray(at)[:, None, :]).sum(axis=1) % 2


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
