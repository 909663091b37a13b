# ==============================================================================
# link_model.py    Bit-by-bit model of the lanes of one slice
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .parameters import DIES, PHASE_MID, PHASES, SLOTS, ParameterError
from .stages import (GRID_S, ChannelStep, crosstalk_shift, driver_edges, dual_dirac_ber, fit_log_delay,
                     frame_slots, grid_crossings, level_at, log_delay, pad_waveform, prbs7_words, receive_units,
                     receiver_edges, sample_times, transitions, transmit_fronts)

LANES = 17
CODES = 64
RING_UNITS = 10
TX_UNITS, RX_UNITS = SLOTS - 1, 12

# patterns of the transistor lane and margin benches
VICTIM_SEED, NEIGHBOUR_SEEDS = 0x7F, (0x2B, 0x55)
PATTERN_FRAMES = 16
SEARCH_STEPS = 14
GRID_LEAD_S = 50e-12


@dataclass
class Edges:
    """Edges at node 0 of a batch of lanes, one row a lane, padded with inf."""
    times: np.ndarray
    count: np.ndarray
    directions: np.ndarray

    def sent(self):
        """Transitions sent in every frame of each row."""
        return (self.directions != 0).sum(axis=-1)

    def whole(self):
        """Rows where every transition sent came through."""
        return self.count == self.sent().sum(axis=1)

    def last_frame_start(self):
        return self.sent()[:, :-1].sum(axis=1)

    def pilots(self):
        """Node-0 time of the last frame's pilot, or of the last edge where a pulse was lost."""
        rows = np.arange(len(self.count))
        at = np.where(self.whole(), self.last_frame_start(), np.maximum(self.count - 1, 0))
        return self.times[rows, at]

    def last_frame_slots(self):
        """Node-0 time of each slot boundary of the last frame, nan where the line does not switch
        or the row lost a pulse."""
        directions = self.directions[:, -1, :]
        switching = directions != 0
        rank = np.cumsum(switching, axis=1) - 1
        rows = np.arange(len(self.count))[:, None]
        at = np.minimum(self.last_frame_start()[:, None] + rank, self.times.shape[1] - 1)
        found = np.where(switching, self.times[rows, np.maximum(at, 0)], np.nan)
        return np.where(self.whole()[:, None], found, np.nan)


def pulse_widths(at_slot):
    """Each row's narrowest pulse at node 0, the pilot or any run of equal bits up to the precharge
    front, inf where it holds none. at_slot holds each slot boundary's time, nan where the line does
    not switch."""
    switching = ~np.isnan(at_slot)
    following = np.full(at_slot.shape, np.inf)
    upcoming = np.full(len(at_slot), np.inf)
    for slot in range(at_slot.shape[1] - 1, -1, -1):
        following[:, slot] = upcoming
        upcoming = np.where(switching[:, slot], at_slot[:, slot], upcoming)
    widths = np.where(switching, following - at_slot, np.inf)
    return np.nan_to_num(widths, nan=np.inf).min(axis=1)


def narrow_pulses(at_slot, pulse_min_s):
    """Rows whose frame holds a pulse at node 0 narrower than pulse_min_s; the chain loses such a pulse,
    and with it the frame."""
    return pulse_widths(at_slot) < pulse_min_s


def with_previous(words):
    """Each frame of a pattern after the one before it (zeros before the first), as pairs."""
    words = np.asarray(words)
    return np.stack([np.concatenate([np.zeros((1, 8), dtype=int), words[:-1]]), words], axis=1)


class Link:
    def __init__(self, parameters, seed=1, mismatch=True):
        parameters.check()
        self.parameters = parameters
        self.seed = seed
        self.fits = {die: fit_log_delay(parameters.unit_codes[die], parameters.unit_delays_s[die],
                                        parameters.unit_log_slope[die]) for die in DIES}
        self.characterised_s = {die: [math.exp(log_delay(self.fits[die], code)) for code in range(CODES)]
                                for die in DIES}
        self.drift_factor = {die: 1.0 for die in DIES}
        self.phase = PHASE_MID
        self.lane_skew_s = [0.0] * LANES
        self.previous = np.zeros((LANES, 8), dtype=int)
        self.step = ChannelStep(parameters.channel_step["time_s"], parameters.channel_step["value"])

        # every draw comes from the seed, mismatch first so that it never depends on the calls
        mismatch_seed, run_seed = np.random.SeedSequence(seed).spawn(2)
        draws = np.random.default_rng(mismatch_seed)
        spread = parameters.mismatch_unit_fraction if mismatch else 0.0
        self.unit_spread = {"tx": 1 + spread * draws.standard_normal((LANES, TX_UNITS)),
                            "rx": 1 + spread * draws.standard_normal((LANES, RX_UNITS))}
        self.random = np.random.default_rng(run_seed)

    # --------------------------------------------------------------------------
    # Unit delay, ring and drift
    # --------------------------------------------------------------------------

    def unit_delay_s(self, die, code):
        if die not in DIES:
            raise ValueError(f"no die {die!r}")
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} lies outside 0 to {CODES - 1}")
        return self.characterised_s[die][code] * self.drift_factor[die]

    def ring_half_period_s(self, die, code):
        return RING_UNITS * self.unit_delay_s(die, code) + self.parameters.ring_residual_s[die]

    def drift(self, die, factor):
        """Sets one die's unit delay to factor times its characterised value (1 is no drift)."""
        if die not in DIES:
            raise ValueError(f"no die {die!r}")
        if not 0.5 < factor < 2.0:
            raise ValueError(f"drift factor {factor} is out of reach")
        self.drift_factor[die] = factor

    def set_phase(self, code):
        """Sets the fine sampling phase, the pilot's launch delay code of the transmit die."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < PHASES:
            raise ValueError(f"phase code {code!r} lies outside 0 to {PHASES - 1}")
        self.phase = int(code)

    def lane_units(self, lanes, die, code):
        """Unit delays of each lane given, one row a lane."""
        return self.unit_delay_s(die, code) * self.unit_spread[die][np.asarray(lanes)]

    # --------------------------------------------------------------------------
    # Frames through the lanes
    # --------------------------------------------------------------------------

    def node_edges(self, lanes, words, tx_code, neighbours, data_delay_s=0.0):
        """Edges at node 0 of each lane given, for consecutive frames one word clock apart, the last
        frame at 0. words has a row of frames for each lane, neighbours a row of two neighbours' frames,
        and data_delay_s is one delay for all or one a lane."""
        parameters = self.parameters
        lanes = np.asarray(lanes)
        skew = np.asarray(self.lane_skew_s)[lanes] + data_delay_s
        launch = np.asarray(parameters.launch_offset_s, dtype=float).copy()
        launch[0] += parameters.phase_offsets_s[self.phase]
        fronts = transmit_fronts(self.lane_units(lanes, "tx", tx_code), launch, skew)
        directions = transitions(frame_slots(words))
        others = transitions(frame_slots(neighbours))
        at = driver_edges(fronts, directions, parameters.driver_delay_s, parameters.driver_short_run_s)
        at = at + crosstalk_shift(directions, others, parameters.crosstalk_same_s, parameters.crosstalk_opposite_s)
        frames = directions.shape[1]
        at = at + (np.arange(frames) - frames + 1)[:, None] * SLOTS * parameters.ui_s

        # pad waveform and its crossings
        at, sent = at.reshape(len(lanes), -1), directions.reshape(len(lanes), -1)
        switching = sent != 0
        starts = np.where(switching, at, np.inf).min(axis=1) + min(self.step.start_s, 0.0) - GRID_LEAD_S
        stops = np.where(switching, at, -np.inf).max(axis=1) + self.step.end_s
        points = int(np.ceil(np.max(stops - starts) / GRID_S)) + 1
        level = pad_waveform(starts, points, at, sent, self.step)
        row, pad_times, pad_directions = grid_crossings(starts, level)
        node = receiver_edges(pad_times, pad_directions, parameters.receiver_delay_s)

        # one row a lane, padded with inf
        count = np.bincount(row, minlength=len(lanes))
        times = np.full((len(lanes), max(int(count.max()), 1)), np.inf)
        times[row, np.arange(len(row)) - np.concatenate([[0], np.cumsum(count)[:-1]])[row]] = node
        return Edges(times, count, directions)

    def sampling(self, lanes, rx_code, pilots_s):
        parameters = self.parameters
        units = self.lane_units(lanes, "rx", rx_code)
        offsets = parameters.first_unit_offset_s
        return sample_times(pilots_s, receive_units(units, parameters.pilot_unit_ratio, offsets["pilot"]),
                            receive_units(units, parameters.train_unit_ratio, offsets["train"]),
                            parameters.stop_units, parameters.stop_to_sample_s, parameters.tap_delay_s)

    def received(self, lanes, words, tx_code, rx_code):
        """The eight bits sampled on each lane given, D0 first, one row a lane, with random jitter,
        random neighbours and the aperture. Each lane's previous frame is the one it last carried."""
        parameters = self.parameters
        lanes, words = np.asarray(lanes), np.asarray(words, dtype=int)
        neighbours = self.random.integers(0, 2, (len(lanes), 2, 2, 8))
        edges = self.node_edges(lanes, np.stack([self.previous[lanes], words], axis=1), tx_code, neighbours)
        self.previous[lanes] = words
        edges.times = edges.times + parameters.random_sigma_s * self.random.standard_normal(edges.times.shape)
        samples = self.sampling(lanes, rx_code, edges.pilots())
        bits = level_at(edges.times, samples)
        # The logic's frames keep the plan's symmetric aperture, on which its phase search centres the
        # window, and lose no narrow pulse; the margin's edges take the capture flop's own setup and
        # hold and the chain's pulse limit.
        near = np.min(np.abs(edges.times[:, :, None] - samples[:, None, :]), axis=1) < parameters.freeze_aperture_s / 2
        bits[near] = self.random.integers(0, 2, int(near.sum()))
        return bits

    # --------------------------------------------------------------------------
    # Sampling window over the bench pattern
    # --------------------------------------------------------------------------

    def pattern(self):
        victim = prbs7_words(VICTIM_SEED, PATTERN_FRAMES)
        neighbours = [prbs7_words(seed, PATTERN_FRAMES) for seed in NEIGHBOUR_SEEDS]
        return victim, neighbours

    def pattern_slots(self, lanes, tx_code, data_delay_s=0.0):
        """The node-0 edges of the pattern's frames on each lane given, each frame after the one before
        it, and each frame's slot boundaries at node 0 (nan where the line does not switch), one row a
        lane and frame."""
        victim, neighbours = self.pattern()
        frames = with_previous(victim)
        sides = np.stack([with_previous(words) for words in neighbours], axis=1)
        lanes = np.asarray(lanes)
        rows = np.repeat(lanes, PATTERN_FRAMES)
        delays = np.repeat(np.broadcast_to(np.asarray(data_delay_s, dtype=float), lanes.shape), PATTERN_FRAMES)
        edges = self.node_edges(rows, np.tile(frames, (len(lanes), 1, 1)), tx_code,
                                np.tile(sides, (len(lanes), 1, 1, 1)), delays)
        return edges, edges.last_frame_slots()

    def frame_distances(self, lanes, tx_code, rx_code, data_delay_s=0.0, narrow=True):
        """For every bit of the pattern on each lane given, the room from its sampling point to the edges
        that bound its run of equal bits: late (data may move later) and early, each with a flag set
        where the edge is the bit's own boundary, and nan where no edge bounds it. A bound set by the
        pilot, or by the next frame's pilot, never moves with the data and is left out.

        Returns late, early and flags as (lane, frame, bit) arrays, and as a (lane, frame) array the
        frames that lost an edge in the channel or, with narrow, a pulse narrower than pulse_min_s."""
        lanes = np.asarray(lanes)
        count = len(lanes) * PATTERN_FRAMES
        rows = np.repeat(lanes, PATTERN_FRAMES)
        edges, at_slot = self.pattern_slots(lanes, tx_code, data_delay_s)
        samples = self.sampling(rows, rx_code, at_slot[:, 0])

        # bounding edges of the run of equal bits around each sampled slot
        switching = ~np.isnan(at_slot)
        slots = np.arange(SLOTS)
        starts = np.maximum.accumulate(np.where(switching, slots, -1), axis=1)[:, 1:SLOTS - 1]
        ends = np.minimum.accumulate(np.where(switching, slots, SLOTS)[:, ::-1], axis=1)[:, ::-1][:, 2:]
        index = np.arange(count)[:, None]
        late = np.where(starts > 0, samples - at_slot[index, np.maximum(starts, 0)], np.nan)
        early = np.where(ends < SLOTS, at_slot[index, np.minimum(ends, SLOTS - 1)] - samples, np.nan)
        own_late, own_early = starts == slots[1:SLOTS - 1], ends == slots[2:]
        shape = (len(lanes), PATTERN_FRAMES, 8)
        lost = ~edges.whole()
        if narrow:
            lost = lost | narrow_pulses(at_slot, self.parameters.pulse_min_s)
        lost = lost.reshape(len(lanes), PATTERN_FRAMES)
        return late.reshape(shape), early.reshape(shape), own_late.reshape(shape), own_early.reshape(shape), lost

    def windows_s(self, lanes, tx_code, rx_code):
        """(early_s, late_s) of each lane given: room on each side of its worst bit of the bench pattern
        as the logic's frames see it, with the plan's aperture and no narrow pulse lost; < 0 fails."""
        late, early, _, _, lost = self.frame_distances(lanes, tx_code, rx_code, narrow=False)
        half = self.parameters.freeze_aperture_s / 2
        ui = self.parameters.ui_s
        return [(-ui, -ui) if lost else (float(np.nanmin(ahead)) - half, float(np.nanmin(behind)) - half)
                for ahead, behind, lost in zip(early, late, lost.any(axis=1))]

    def window_s(self, lane, tx_code, rx_code):
        return self.windows_s([lane], tx_code, rx_code)[0]

    def passes(self, lanes, tx_code, rx_code, data_delay_s):
        """Whether each lane carries the pattern with every data front delayed by its own delay."""
        late, early, _, _, lost = self.frame_distances(lanes, tx_code, rx_code, data_delay_s)
        setup, hold = self.parameters.setup_s, self.parameters.hold_s
        late, early = late.reshape(len(lost), -1), early.reshape(len(lost), -1)
        return ~lost.any(axis=1) & (np.nanmin(late, axis=1) > setup) & (np.nanmin(early, axis=1) > hold)

    def sample_offsets_s(self, lane, tx_code, rx_code):
        """Each bit's sample less the centre of its worst window over the bench pattern, D0 first and
        positive late, as the lane bench reads it at the flops."""
        late, early, _, _, lost = self.frame_distances([lane], tx_code, rx_code)
        if lost[0].any():
            raise ParameterError("a pulse is lost in the pattern, so no sampling offset is found")
        return (np.nanmin(late[0], axis=0) - np.nanmin(early[0], axis=0)) / 2

    def margin_edges_s(self, lanes, tx_code, rx_code):
        """The largest data-to-pilot delay early and late that keeps the pattern error-free on each lane
        given, as (early_s, late_s) arrays, both positive, found by halving to 0.1 ps. A lane that fails
        undelayed gets 0 on both sides."""
        ui = self.parameters.ui_s
        lanes = np.asarray(lanes)
        found = []
        for sign in (-1, 1):
            good, bad = np.zeros(len(lanes)), np.full(len(lanes), ui)
            for _ in range(SEARCH_STEPS):
                middle = (good + bad) / 2
                passed = self.passes(lanes, tx_code, rx_code, sign * middle)
                good, bad = np.where(passed, middle, good), np.where(passed, bad, middle)
            found.append(good)
        centred = self.passes(lanes, tx_code, rx_code, np.zeros(len(lanes)))
        return np.where(centred, found[0], 0.0), np.where(centred, found[1], 0.0)

    def margins_ui(self, lanes, tx_code, rx_code):
        """Early plus late data-to-pilot delay that keeps the pattern error-free on each lane given, as
        the transistor margin bench injects it (a delay on every data front)."""
        early, late = self.margin_edges_s(lanes, tx_code, rx_code)
        return [float(value) for value in (early + late) / self.parameters.ui_s]

    def pattern_errors(self, lane, tx_code, rx_code, data_delay_s):
        """Bits of the pattern that the noiseless lane gets wrong with every data front delayed, one
        count a frame; a frame that loses a pulse counts all eight bits."""
        late, early, _, _, lost = self.frame_distances([lane], tx_code, rx_code, data_delay_s)
        setup, hold = self.parameters.setup_s, self.parameters.hold_s
        wrong = (np.nan_to_num(late[0], nan=np.inf) <= setup) | (np.nan_to_num(early[0], nan=np.inf) <= hold)
        return np.where(lost[0], 8, wrong.sum(axis=1))

    def frame_rooms_s(self, lane, tx_code, rx_code, data_delay_s):
        """Each frame's least room with the data delayed: on the side that the delay closes, the late
        room less the setup or the early room less the hold, and the room of its narrowest pulse
        over pulse_min_s, whichever is less; -inf for a frame that loses an edge in the channel."""
        parameters = self.parameters
        late, early, _, _, _ = self.frame_distances([lane], tx_code, rx_code, data_delay_s)
        room = late[0] - parameters.setup_s if data_delay_s > 0 else early[0] - parameters.hold_s
        tightest = np.nanmin(np.where(np.isnan(room), np.inf, room), axis=1)
        edges, at_slot = self.pattern_slots([lane], tx_code, data_delay_s)
        pulses = pulse_widths(at_slot) - parameters.pulse_min_s
        return np.where(edges.whole(), np.minimum(tightest, pulses), -np.inf)

    def worst_frames(self, lane, tx_code, rx_code, data_delay_s, count):
        """The frames of the pattern with the least room on the side that the delay closes, tightest
        first, and frames that lose a pulse before them."""
        tightest = self.frame_rooms_s(lane, tx_code, rx_code, data_delay_s)
        return [int(frame) for frame in np.argsort(tightest, kind="stable")[:count]]

    def margin_ui(self, lane, tx_code, rx_code):
        return self.margins_ui([lane], tx_code, rx_code)[0]

    # --------------------------------------------------------------------------
    # Bit-error rate estimate
    # --------------------------------------------------------------------------

    def ber(self, lane, tx_code, rx_code):
        """log10 of the error rate at the codes, dual-Dirac, with everything it assumes."""
        parameters = self.parameters
        late, early, own_late, own_early, lost = self.frame_distances([lane], tx_code, rx_code)
        if lost[0].any():
            raise ParameterError("a pulse is lost in the pattern, so no error rate is estimated")
        # the eye's own edges only: a run's far end is no jitter
        late = late[own_late & ~np.isnan(late)] - parameters.setup_s
        early = early[own_early & ~np.isnan(early)] - parameters.hold_s
        step = parameters.channel_step
        slope = parameters.vdd_tx * np.max(np.diff(step["value"]) / np.diff(step["time_s"]))
        noise_s = parameters.noise_v / slope
        sigma = math.sqrt(2 * (parameters.random_sigma_s ** 2 + noise_s ** 2))
        victim, _ = self.pattern()
        bits = frame_slots(victim).ravel()
        density = np.count_nonzero(np.diff(bits)) / len(bits)
        rate = 0.0
        for side in (early, late):
            rate += dual_dirac_ber(float(side.min()), float(side.max() - side.min()), parameters.periodic_pp_s,
                                   sigma, density)
        log10 = math.log10(rate) if rate > 0 else -300.0
        assumptions = {
            "ber_rj_sigma_ps": 1e12 * parameters.random_sigma_s,
            "ber_noise_mv": 1e3 * parameters.noise_v,
            "ber_noise_sigma_ps": float(1e12 * noise_s),
            "ber_pj_pp_ps": 1e12 * parameters.periodic_pp_s,
            "ber_ddj_early_pp_ps": float(1e12 * (early.max() - early.min())),
            "ber_ddj_late_pp_ps": float(1e12 * (late.max() - late.min())),
            "ber_sigma_total_ps": 1e12 * sigma,
            "ber_early_ps": float(1e12 * early.min()),
            "ber_late_ps": float(1e12 * late.min()),
            "ber_transition_density": density,
            "ber_frames": PATTERN_FRAMES,
        }
        return log10, assumptions

    def ber_log10(self, tx_code, rx_code, lanes=range(LANES)):
        """The worst lane's estimate and its assumptions."""
        return max((self.ber(lane, tx_code, rx_code) for lane in lanes), key=lambda found: found[0])
