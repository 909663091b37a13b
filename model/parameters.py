# ==============================================================================
# parameters.py    Link model parameters of one corner
# ==============================================================================

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from .stages import fit_log_delay

DIES = ("tx", "rx")
EDGES = ("rise", "fall")
FRONTS = ("pilot", "train")
SLOTS = 10
LATCH_NODES = 8
CODES = 64
PHASES = 16
PHASE_MID = 8


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Step response shapes
# ------------------------------------------------------------------------------

def smooth_step(edge_s, delay_s, tail, tail_s, span_s=600e-12, grid_s=1e-12):
    """A normalised step with a Gaussian edge (10 to 90 % in edge_s) and a slow exponential tail.

    Stands in for a measured step where no run gives one; the tail carries the residual ISI."""
    sigma = edge_s / 2.5631
    times = [index * grid_s for index in range(int(span_s / grid_s) + 1)]
    values = []
    for time in times:
        main = 0.5 * (1 + math.erf((time - delay_s) / (math.sqrt(2) * sigma)))
        slow = 1 - math.exp(-(time - delay_s) / tail_s) if time > delay_s else 0.0
        values.append((1 - tail) * main + tail * slow * main)
    return {"time_s": times, "value": values}


def typical_slope(codes, delays_s, code):
    """Slope of log TU a code at one code, from a fit of the runs."""
    fit = fit_log_delay(codes, delays_s)
    return float(np.polyval(np.polyder(fit["poly"]), code - fit["centre"]))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    corner: str
    source: str
    ui_s: float
    vdd_tx: float
    vdd_rx: float

    # unit delay runs, each die
    unit_codes: dict
    unit_delays_s: dict
    unit_log_slope: dict
    ring_residual_s: dict

    # transmit
    launch_offset_s: list
    phase_offsets_s: list
    driver_delay_s: dict
    driver_short_run_s: float
    driver_edge_s: float

    # channel, from the transmit pad's 50 % crossing to the receive pad
    channel_step: dict
    crosstalk_same_s: float
    crosstalk_opposite_s: float

    # receive
    receiver_delay_s: dict
    first_unit_offset_s: dict
    pilot_unit_ratio: float
    train_unit_ratio: float
    stop_units: float
    stop_to_sample_s: float
    tap_delay_s: list
    freeze_aperture_s: float

    # mismatch and assumed jitter and noise
    mismatch_unit_fraction: float
    random_sigma_s: float
    periodic_pp_s: float
    noise_v: float

    # narrowest high pulse at node 0 that still fires STOP; 0 where not characterised
    pulse_min_s: float = 0.0

    @classmethod
    def typical(cls):
        """Typed-in typical figures, tt at 25 C and 0.7 V on both dies."""
        unit_runs = {
            # code: ps, unit chain of five units with a tap on fb only
            0:  180.4,   # DAC sweep bench at tt (slowest code)
            30: 131.14,  # unit chain at tt 25 C, codes 30 to 33 (review of the first lane, L2)
            31: 129.95,
            32: 129.07,
            33: 127.77,
            35: 125.3,   # lane bench at tt, code search of both dies
            63: 96.8,    # DAC sweep bench at tt (fastest code)
        }
        codes = sorted(unit_runs)
        delays = [1e-12 * unit_runs[code] for code in codes]
        slope = typical_slope(codes, delays, 35)
        return cls(
            corner="tt",
            source="typed-in typical figures",
            ui_s=125e-12,
            vdd_tx=0.70,
            vdd_rx=0.70,
            unit_codes={"tx": list(codes), "rx": list(codes)},
            unit_delays_s={"tx": list(delays), "rx": list(delays)},
            unit_log_slope={"tx": slope, "rx": slope},
            # trim bench at tt 25 C: ring half period less ten units on a one-UI train of data
            # (10.05 and 9.77 ps); the logic's count target takes it out
            ring_residual_s={"tx": 9.9e-12, "rx": 9.9e-12},
            # launch run at tt, code 34: each slot at the transmit pad against the pilot, less its
            # units and its driver delay, fitted as a line and the precharge front's own term
            launch_offset_s=[0.0, 1.56e-12, 1.59e-12, 1.62e-12, 1.64e-12, 1.67e-12, 1.69e-12, 1.72e-12, 1.74e-12,
                             -0.41e-12],
            # pilot launch of each fine phase code against the middle code, nominal 2.5 ps steps
            phase_offsets_s=[2.5e-12 * (code - PHASE_MID) for code in range(PHASES)],
            # characterisation run at tt 25 C: driver input to transmit pad (43.9 and 44.9 ps), split
            # apart by the serialiser output's own fall less rise in the launch run; and its 10 to 90 % edge
            driver_delay_s={"rise": 43.0e-12, "fall": 45.8e-12},
            # launch run at tt: an edge that ends a one-UI run reaches the pad this much earlier
            driver_short_run_s=-1.08e-12,
            driver_edge_s=63.3e-12,
            # same run: receive pad 10 to 90 % in 33.2 ps, crossing 19 ps after the transmit pad,
            # 1.008 at its peak and settled within 150 ps
            channel_step=smooth_step(edge_s=33.2e-12, delay_s=19e-12, tail=0.02, tail_s=60e-12),
            # same run, neighbours aligned at the transmit pad as in the lane bench: the shift that
            # one neighbour edge at the same boundary gives, same way and opposite way (-2.26 and
            # +3.05 ps with the neighbours 30 ps early)
            crosstalk_same_s=-0.36e-12,
            crosstalk_opposite_s=0.46e-12,
            # same run: receive pad to node 0 of the deserialiser
            receiver_delay_s={"rise": 10.3e-12, "fall": 11.4e-12},
            # receive chain run at tt, code 34, against a chain unit of 125.05 ps: pilot units of
            # 124.95 ps, one-UI trains 124.64 ps, and unit 0 behind the receiver 5.4 ps (pilot) and
            # 7.8 ps (trains) faster than the rest
            first_unit_offset_s={"pilot": -5.40e-12, "train": -7.76e-12},
            pilot_unit_ratio=0.99914,
            train_unit_ratio=0.99668,
            # same run: STOP in pilot units from node 0, STOP to the flops' clock, each latch node's tap
            stop_units=8.470,
            stop_to_sample_s=13.05e-12,
            tap_delay_s=[7.45e-12, 17.33e-12, 17.30e-12, 17.29e-12, 17.27e-12, 17.27e-12, 17.26e-12, 17.23e-12],
            # budget line of the architecture (freeze aperture and skew over the latch nodes)
            freeze_aperture_s=8e-12,
            # 12 mV / sqrt(32) on the starving devices and the restoring inverter: 1.65 ps of 125 ps
            mismatch_unit_fraction=1.65 / 125,
            # assumed, not simulated: ngspice's devices are silent in transient
            random_sigma_s=1.0e-12,
            periodic_pp_s=4e-12,
            noise_v=3e-3,
        )

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ParameterError(f"no parameter file {path}: {error}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} holds no parameter table")
        names = {item.name for item in fields(cls)}
        if missing := sorted(names - set(data)):
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        if unknown := sorted(set(data) - names):
            raise ParameterError(f"{path} has unknown entries {', '.join(unknown)}")
        parameters = cls(**data)
        parameters.check()
        return parameters

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check(self):
        def number(name, value, low=-math.inf, high=math.inf):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a number: {value!r}")
            if not low <= value <= high:
                raise ParameterError(f"{name} = {value:g} lies outside {low:g} to {high:g}")

        def table(name, value, keys):
            if not isinstance(value, dict) or set(value) != set(keys):
                raise ParameterError(f"{name} must hold exactly {', '.join(keys)}")

        for name in ("corner", "source"):
            if not isinstance(getattr(self, name), str):
                raise ParameterError(f"{name} is not text")
        number("ui_s", self.ui_s, 50e-12, 500e-12)
        number("vdd_tx", self.vdd_tx, 0.5, 1.0)
        number("vdd_rx", self.vdd_rx, 0.5, 1.0)
        for name in ("unit_codes", "unit_delays_s", "unit_log_slope", "ring_residual_s"):
            table(name, getattr(self, name), DIES)
        for die in DIES:
            codes, delays = self.unit_codes[die], self.unit_delays_s[die]
            if not isinstance(codes, list) or not isinstance(delays, list) or len(codes) != len(delays):
                raise ParameterError(f"unit runs of {die}: codes and delays must be lists of one length")
            if not codes:
                raise ParameterError(f"unit runs of {die}: no code was run")
            number(f"unit_log_slope of {die}", self.unit_log_slope[die], -0.1, 0.0)
            for code, delay in zip(codes, delays):
                if isinstance(code, bool) or not isinstance(code, int):
                    raise ParameterError(f"unit code of {die} is not an integer: {code!r}")
                number(f"unit code of {die}", code, 0, CODES - 1)
                number(f"unit delay of {die} at code {code}", delay, 20e-12, 1e-9)
            number(f"ring_residual_s of {die}", self.ring_residual_s[die], -100e-12, 100e-12)
        if not isinstance(self.launch_offset_s, list) or len(self.launch_offset_s) != SLOTS:
            raise ParameterError(f"launch_offset_s must list {SLOTS} slots")
        for slot, offset in enumerate(self.launch_offset_s):
            number(f"launch offset of slot {slot}", offset, -50e-12, 50e-12)
        if not isinstance(self.phase_offsets_s, list) or len(self.phase_offsets_s) != PHASES:
            raise ParameterError(f"phase_offsets_s must list {PHASES} codes")
        for code, offset in enumerate(self.phase_offsets_s):
            number(f"phase offset of code {code}", offset, -100e-12, 100e-12)
        if self.phase_offsets_s[PHASE_MID] != 0.0:
            raise ParameterError("phase_offsets_s is taken against the middle code, which must read 0")
        table("first_unit_offset_s", self.first_unit_offset_s, FRONTS)
        for front in FRONTS:
            number(f"first_unit_offset_s {front}", self.first_unit_offset_s[front], -50e-12, 50e-12)
        number("pilot_unit_ratio", self.pilot_unit_ratio, 0.8, 1.2)
        number("train_unit_ratio", self.train_unit_ratio, 0.8, 1.2)
        for name in ("driver_delay_s", "receiver_delay_s"):
            table(name, getattr(self, name), EDGES)
            for edge in EDGES:
                number(f"{name} {edge}", getattr(self, name)[edge], 0.0, 300e-12)
        number("driver_edge_s", self.driver_edge_s, 1e-12, 300e-12)
        number("driver_short_run_s", self.driver_short_run_s, -50e-12, 50e-12)
        table("channel_step", self.channel_step, ("time_s", "value"))
        times, values = self.channel_step["time_s"], self.channel_step["value"]
        if not isinstance(times, list) or not isinstance(values, list) or len(times) != len(values) or len(times) < 20:
            raise ParameterError("channel_step needs at least 20 samples of time and value")
        for time, value in zip(times, values):
            number("channel_step time", time, -1e-9, 10e-9)
            number("channel_step value", value, -0.5, 1.5)
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ParameterError("channel_step times must rise")
        if not (values[0] < 0.1 and 0.9 < values[-1] < 1.1):
            raise ParameterError("channel_step must start near 0 and settle near 1")
        number("crosstalk_same_s", self.crosstalk_same_s, -50e-12, 50e-12)
        number("crosstalk_opposite_s", self.crosstalk_opposite_s, -50e-12, 50e-12)
        number("stop_units", self.stop_units, 1.0, 12.0)
        number("stop_to_sample_s", self.stop_to_sample_s, -200e-12, 200e-12)
        if not isinstance(self.tap_delay_s, list) or len(self.tap_delay_s) != LATCH_NODES:
            raise ParameterError(f"tap_delay_s must list {LATCH_NODES} latch nodes")
        for node, delay in enumerate(self.tap_delay_s):
            number(f"tap delay of node {node}", delay, 0.0, 100e-12)
        number("freeze_aperture_s", self.freeze_aperture_s, 0.0, 100e-12)
        number("mismatch_unit_fraction", self.mismatch_unit_fraction, 0.0, 0.2)
        number("random_sigma_s", self.random_sigma_s, 0.0, 50e-12)
        number("periodic_pp_s", self.periodic_pp_s, 0.0, 100e-12)
        number("noise_v", self.noise_v, 0.0, 0.2)
        number("pulse_min_s", self.pulse_min_s, 0.0, self.ui_s)
