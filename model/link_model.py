# ==============================================================================
# link_model.py    Bit-by-bit model of the lanes of one slice
# ==============================================================================

import math

import numpy as np

from .parameters import DIES, SLOTS, ParameterError
from .stages import (GRID_S, crossings, crosstalk_shift, driver_edges, dual_dirac_ber, fit_log_delay,
                    frame_slots, level_at, log_delay, node_delay, pad_waveform, prbs7_words, receiver_edges,
                    sample_times, transitions, transmit_fronts)

LANES = 17
CODES = 64
RING_UNITS = 10
TX_UNITS, RX_UNITS = SLOTS - 1, 12

# patterns of the transistor lane and margin benches
VICTIM_SEED, NEIGHBOUR_SEEDS = 0x7F, (0x2B, 0x55)
PATTERN_FRAMES = 16
SEARCH_STEPS = 14


class Link:
    def __init__(self, parameters, seed=1, mismatch=True):
        parameters.check()
        self.parameters = parameters
        self.seed = seed
        self.fits = {die: fit_log_delay(parameters.unit_codes[die], parameters.unit_delays_s[die],
                                        parameters.unit_log_slope[die]) for die in DIES}
        self.drift_factor = {die: 1.0 for die in DIES}
        self.lane_skew_s = [0.0] * LANES
        self.previous = [[0] * 8 for _ in range(LANES)]

        # every draw comes from the seed, mismatch first so that it never depends on the calls
        mismatch_seed, run_seed = np.random.SeedSequence(seed).spawn(2)
        draws = np.random.default_rng(mismatch_seed)
        spread = parameters.mismatch_unit_fraction if mismatch else 0.0
        self.unit_spread = {"tx": 1 + spread * draws.standard_normal((LANES, TX_UNITS)),
                            "rx": 1 + spread * draws.standard_normal((LANES, RX_UNITS))}
        self.random = np.random.default_rng(run_seed)
        self.step = {name: np.asarray(values, dtype=float) for name, values in parameters.channel_step.items()}

    # --------------------------------------------------------------------------
    # Unit delay, ring and drift
    # --------------------------------------------------------------------------

    def unit_delay_s(self, die, code):
        if die not in DIES:
            raise ValueError(f"no die {die!r}")
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} lies outside 0 to {CODES - 1}")
        return math.exp(log_delay(self.fits[die], code)) * self.drift_factor[die]

    def ring_half_period_s(self, die, code):
        return RING_UNITS * self.unit_delay_s(die, code) + self.parameters.ring_residual_s[die]

    def drift(self, die, factor):
        """Sets one die's unit delay to factor times its characterised value (1 is no drift)."""
        if die not in DIES:
            raise ValueError(f"no die {die!r}")
        if not 0.5 < factor < 2.0:
            raise ValueError(f"drift factor {factor} is out of reach")
        self.drift_factor[die] = factor

    def lane_units(self, lane, die, code):
        return self.unit_delay_s(die, code) * self.unit_spread[die][lane]

    # --------------------------------------------------------------------------
    # One frame through the lane
    # --------------------------------------------------------------------------

    def node_edges(self, lane, words, tx_code, neighbours, data_delay_s=0.0):
        """Edge times at node 0 for consecutive frames, one word clock apart, the last frame at 0.

        Returns the edge times and directions, and the transitions that each frame sent."""
        parameters = self.parameters
        fronts = transmit_fronts(self.lane_units(lane, "tx", tx_code), parameters.launch_offset_s,
                                 self.lane_skew_s[lane] + data_delay_s)
        frame_s = SLOTS * parameters.ui_s
        times, directions, expected = [], [], []
        for index, word in enumerate(words):
            edges = transitions(frame_slots(word))
            others = [transitions(frame_slots(neighbour[index])) for neighbour in neighbours]
            at = driver_edges(fronts, edges, parameters.driver_delay_s)
            at += crosstalk_shift(edges, others, parameters.crosstalk_same_s, parameters.crosstalk_opposite_s)
            times += list(at + (index - len(words) + 1) * frame_s)
            directions += [direction for _, direction in edges]
            expected.append(edges)
        step = self.step
        grid = np.arange(min(times) + min(step["time_s"][0], 0.0) - 50e-12, max(times) + step["time_s"][-1], GRID_S)
        level = pad_waveform(grid, times, directions, step["time_s"], step["value"])
        pad_times, pad_directions = crossings(grid, level)
        return receiver_edges(pad_times, pad_directions, parameters.receiver_delay_s), pad_directions, expected

    def sampling(self, lane, rx_code, pilot_s):
        parameters = self.parameters
        return sample_times(pilot_s, self.lane_units(lane, "rx", rx_code), parameters.stop_units,
                            parameters.stop_to_sample_s)

    def current_frame(self, edge_times, expected):
        """The edges of the last frame, or None where a pulse was lost on the way."""
        earlier = sum(len(edges) for edges in expected[:-1])
        if len(edge_times) != earlier + len(expected[-1]):
            return None
        return edge_times[earlier:]

    def received(self, lane, word, tx_code, rx_code):
        """The eight bits sampled, D0 first, with random jitter, random neighbours and the aperture."""
        parameters = self.parameters
        neighbours = [[list(self.random.integers(0, 2, 8)) for _ in range(2)] for _ in range(2)]
        words = [self.previous[lane], list(word)]
        edge_times, _, expected = self.node_edges(lane, words, tx_code, neighbours)
        self.previous[lane] = list(word)
        edge_times = edge_times + parameters.random_sigma_s * self.random.standard_normal(len(edge_times))
        frame = self.current_frame(edge_times, expected)
        pilot = frame[0] if frame is not None else edge_times[-1]
        samples = self.sampling(lane, rx_code, pilot)
        bits = [int(bit) for bit in level_at(edge_times, samples)]
        for index, at in enumerate(samples):
            if np.min(np.abs(edge_times - at)) < parameters.freeze_aperture_s / 2:
                bits[index] = int(self.random.integers(0, 2))
        return bits

    # --------------------------------------------------------------------------
    # Sampling window over the bench pattern
    # --------------------------------------------------------------------------

    def pattern(self):
        victim = prbs7_words(VICTIM_SEED, PATTERN_FRAMES)
        neighbours = [prbs7_words(seed, PATTERN_FRAMES) for seed in NEIGHBOUR_SEEDS]
        return victim, neighbours

    def frame_distances(self, lane, tx_code, rx_code, data_delay_s=0.0):
        """For every bit of the pattern, the room from its sampling point to the edges that bound
        its run of equal bits: late (data may move later) and early, each with a flag set where
        the edge is the bit's own boundary. A bound set by the pilot, or by the next frame's pilot,
        never moves with the data and is left out."""
        victim, neighbours = self.pattern()
        late, early, broken = [], [], 0
        for index, word in enumerate(victim):
            before = victim[index - 1] if index else [0] * 8
            sides = [[words[index - 1] if index else [0] * 8, words[index]] for words in neighbours]
            edge_times, _, expected = self.node_edges(lane, [before, word], tx_code, sides, data_delay_s)
            frame = self.current_frame(edge_times, expected)
            if frame is None:
                broken += 1
                continue
            at_slot = {slot: time for (slot, _), time in zip(expected[-1], frame)}
            samples = self.sampling(lane, rx_code, frame[0])
            for bit in range(8):
                slot = bit + 1
                start = max(edge for edge in at_slot if edge <= slot)
                ends = [edge for edge in at_slot if edge > slot]
                if start > 0:
                    late.append((samples[bit] - at_slot[start], start == slot))
                if ends:
                    early.append((at_slot[min(ends)] - samples[bit], min(ends) == slot + 1))
        return np.array(late).reshape(-1, 2), np.array(early).reshape(-1, 2), broken

    def window_s(self, lane, tx_code, rx_code):
        """(early_s, late_s): room on each side of the worst bit of the bench pattern; < 0 fails."""
        late, early, broken = self.frame_distances(lane, tx_code, rx_code)
        if broken:
            return -self.parameters.ui_s, -self.parameters.ui_s
        half = self.parameters.freeze_aperture_s / 2
        return float(early[:, 0].min()) - half, float(late[:, 0].min()) - half

    def passes(self, lane, tx_code, rx_code, data_delay_s):
        late, early, broken = self.frame_distances(lane, tx_code, rx_code, data_delay_s)
        half = self.parameters.freeze_aperture_s / 2
        return not broken and late[:, 0].min() > half and early[:, 0].min() > half

    def margin_ui(self, lane, tx_code, rx_code):
        """Early plus late data-to-pilot delay that keeps the pattern error-free, found by the same
        sweep as the transistor margin bench (a delay on every data front, halved to 0.1 ps)."""
        ui = self.parameters.ui_s
        if not self.passes(lane, tx_code, rx_code, 0.0):
            return 0.0
        room = []
        for sign in (-1, 1):
            good, bad = 0.0, ui
            for _ in range(SEARCH_STEPS):
                middle = (good + bad) / 2
                good, bad = (middle, bad) if self.passes(lane, tx_code, rx_code, sign * middle) else (good, middle)
            room.append(good)
        return sum(room) / ui

    # --------------------------------------------------------------------------
    # Bit-error rate estimate
    # --------------------------------------------------------------------------

    def ber(self, lane, tx_code, rx_code):
        """log10 of the error rate at the codes, dual-Dirac, with everything it assumes."""
        parameters = self.parameters
        late, early, broken = self.frame_distances(lane, tx_code, rx_code)
        if broken:
            raise ParameterError("a pulse is lost in the pattern, so no error rate is estimated")
        # the eye's own edges only: a run's far end is no jitter
        half = parameters.freeze_aperture_s / 2
        late, early = late[late[:, 1] > 0, 0] - half, early[early[:, 1] > 0, 0] - half
        step = parameters.channel_step
        slope = parameters.vdd_tx * np.max(np.diff(step["value"]) / np.diff(step["time_s"]))
        noise_s = parameters.noise_v / slope
        sigma = math.sqrt(2 * (parameters.random_sigma_s ** 2 + noise_s ** 2))
        victim, _ = self.pattern()
        bits = [bit for word in victim for bit in frame_slots(word)]
        density = sum(a != b for a, b in zip(bits, bits[1:])) / len(bits)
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
