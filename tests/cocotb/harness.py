# ==============================================================================
# harness.py    Link model around both die tops in cocotb
# ==============================================================================

import json
import os
import random
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import Link, Parameters  # noqa: E402

# ------------------------------------------------------------------------------
# Logic constants, as in rtl/orpwaft_pkg.sv
# ------------------------------------------------------------------------------

DATA_LANES, LANES = 16, 17
SPARE_LANE = 16
CODE_MAX = 63
FINE_CLOCKS = 512
SWEEP_REACH, SWEEP_CODES = 8, 17
SAMPLE_REACH = 4
REPORT_VALID = 18

ADDRESS = {"control": 0x00, "status": 0x01, "tx_code": 0x02, "rx_ring_code": 0x03, "rx_code": 0x04,
           "window_first": 0x05, "window_width": 0x06, "lane_map": 0x07, "failed_low": 0x08,
           "failed_high": 0x09, "tx_ring_count": 0x0A, "rx_ring_count": 0x0B, "align_attempts": 0x0C,
           "alerts": 0x0D, "sample": 0x0E, "error_count": 0x10, "limit": 0x28, "tx_target": 0x30, "rx_target": 0x31, "tolerance": 0x32,
           "min_window": 0x33, "retrim_gap": 0x34}
PHASES = ["idle", "bias", "trim", "sweep", "classify", "align", "mission", "failed", "sample"]

# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------
# The forwarded clock reaches the receive die 300 ps after the transmit clock,
# and a frame's strobe comes 1300 ps after the rising edge that loads it.

FORWARD_PS = 300
LATENCY_PS = 1300
STROBE_SETUP_PS = 40
STROBE_HIGH_PS = 500
EXTRA_STROBE_PS = 700
EXTRA_HIGH_PS = 300
TRAINING_LIMIT = 6000


def parameters():
    """The model's parameters: from ORPWAFT_MODEL_PARAMETERS, else the typical figures."""
    path = os.environ.get("ORPWAFT_MODEL_PARAMETERS")
    return Parameters.load(path) if path else Parameters.typical()


def sweep_codes(ring_code):
    """The 17 distinct codes of the receive sweep, slid inside 0 to 63 near an end."""
    first = min(max(ring_code - SWEEP_REACH, 0), CODE_MAX + 1 - SWEEP_CODES)
    return list(range(first, first + SWEEP_CODES))


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(8)]


def bits_word(bits):
    bits = list(bits)
    if len(bits) != 8:
        raise ValueError(f"the model returned {len(bits)} bits, not 8")
    return sum((int(bit) & 1) << index for index, bit in enumerate(bits))


def lane_words(value, lanes):
    number = int(value)
    return [(number >> (8 * lane)) & 0xFF for lane in range(lanes)]


def pack_words(words):
    return sum(word << (8 * lane) for lane, word in enumerate(words))


def word_s(link):
    """The word clock's period, ten unit intervals of the corner the model was fitted at."""
    return 10 * link.parameters.ui_s


def ring_counts(link, die, clocks=FINE_CLOCKS):
    """Edges of the die's ring over a count window, at every code."""
    return [clocks * word_s(link) / link.ring_half_period_s(die, code) for code in range(CODE_MAX + 1)]


def ring_target(link, die, code=32):
    """Count target that takes the ring's residual out, as ten units of one UI plus the residual."""
    residual = link.ring_half_period_s(die, code) - 10 * link.unit_delay_s(die, code)
    return round(FINE_CLOCKS * word_s(link) / (word_s(link) + residual))


def payload_errors(sent, received, match=16, least=32):
    """Logical lanes whose received words differ from the sent ones, at the latency that lane 0 shows.

    Every lane counts as wrong when too few words came or lane 0's words are found nowhere,
    or more than once, among those sent."""
    every = {"words": len(received), "lanes": list(range(DATA_LANES)), "latency": None}
    if len(received) < least:
        return every
    column = [words[0] for words in sent]
    pattern = [words[0] for words in received[:match]]
    starts = [start for start in range(len(column) - match + 1) if column[start:start + match] == pattern]
    if len(starts) != 1 or starts[0] + len(received) > len(sent):
        return every
    start, bad = starts[0], set()
    for index, words in enumerate(received):
        bad |= {lane for lane in range(DATA_LANES) if words[lane] != sent[start + index][lane]}
    return {"words": len(received), "lanes": sorted(bad), "latency": len(sent) - start - len(received)}


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Harness:
    def __init__(self, dut, name, seed=1):
        self.dut = dut
        self.name = name
        self.cpu_start_s = time.process_time()
        self.link = Link(parameters(), seed=seed)
        self.dead = {}
        self.stuck = {}
        self.drop = None
        self.extra = None
        self.strobes = 0
        self.phase_trace = []
        self.reports = []
        self.restart = False
        self.clocks = 0
        self.phase_clocks = {}
        self.phase_log = []
        self.trace = []
        self.sent = []
        self.received = []
        self.rng = random.Random(seed)
        self.log = dut._log

    # --------------------------------------------------------------------------
    # Start-up
    # --------------------------------------------------------------------------

    async def start(self):
        dut = self.dut
        for signal in (dut.tx_rst_n, dut.rx_rst_n, dut.write, dut.address, dut.write_data, dut.rx_strobe,
                       dut.rx_q, dut.tx_ring, dut.rx_ring, dut.tx_data):
            signal.value = 0
        period_ps = round(1e12 * word_s(self.link))
        Clock(dut.tx_clk, period_ps, unit="ps").start()
        await Timer(FORWARD_PS, unit="ps")
        Clock(dut.rx_clk, period_ps, unit="ps").start()
        await Timer(3000, unit="ps")
        dut.tx_rst_n.value = 1
        dut.rx_rst_n.value = 1
        await RisingEdge(dut.rx_clk)
        cocotb.start_soon(self.ring("tx", dut.tx_ring_en, dut.tx_ring, dut.tx_code))
        cocotb.start_soon(self.ring("rx", dut.rx_ring_en, dut.rx_ring, dut.rx_code))
        cocotb.start_soon(self.frames_out())
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.payload())
        for lane, (_, period_ps) in self.stuck.items():
            cocotb.start_soon(self.free_strobes(lane, period_ps))

    async def reset_receive_die(self, clocks):
        """Holds the receive die alone in reset for some word clocks, as its own reset pin would."""
        self.dut.rx_rst_n.value = 0
        await self.clocks_pass(clocks)
        self.dut.rx_rst_n.value = 1

    async def ring(self, die, enable, ring, code):
        ring.value = 0
        level = 0
        while True:
            if not int(enable.value):
                await RisingEdge(enable)
            half = self.link.ring_half_period_s(die, int(code.value))
            await Timer(round(half * 1e15), unit="fs")
            if int(enable.value):
                level ^= 1
                ring.value = level

    # --------------------------------------------------------------------------
    # Frames through the model
    # --------------------------------------------------------------------------

    async def frames_out(self):
        dut = self.dut
        enabled = False
        while True:
            await RisingEdge(dut.tx_clk)
            if not int(dut.tx_frame_en.value):
                enabled = False
                continue
            self.restart, enabled = not enabled, True
            self.follow_phase()
            tx_code, rx_code = int(dut.tx_code.value), int(dut.rx_code.value)
            sent = lane_words(dut.tx_d.value, LANES)
            fixed = {**self.dead, **{lane: word for lane, (word, _) in self.stuck.items()}}
            words = [fixed.get(lane) for lane in range(LANES)]
            live = [lane for lane in range(LANES) if lane not in fixed]
            if live:
                bits = self.link.received(live, [word_bits(sent[lane]) for lane in live], tx_code, rx_code)
                for lane, row in zip(live, bits):
                    words[lane] = bits_word(row)
            strobes, extra = 0, 0
            for lane in range(LANES):
                if lane in self.stuck:
                    continue
                if self.drop is None or not self.drop(self, lane, rx_code):
                    strobes |= 1 << lane
                if self.extra is not None and self.extra(self, lane):
                    extra |= 1 << lane
            cocotb.start_soon(self.deliver(pack_words(words), strobes, extra))

    def follow_phase(self):
        """Gives the model the transmit die's sampling phase code whenever it changes."""
        code = int(self.dut.tx_phase.value)
        if code != self.link.phase:
            self.link.set_phase(code)
            self.phase_trace.append((self.clocks, code))

    async def pulse(self, lanes, high_ps):
        dut = self.dut
        self.strobes |= lanes
        dut.rx_strobe.value = self.strobes
        await Timer(high_ps, unit="ps")
        self.strobes &= ~lanes
        dut.rx_strobe.value = self.strobes

    async def deliver(self, q, strobes, extra=0):
        dut = self.dut
        await Timer(LATENCY_PS - STROBE_SETUP_PS, unit="ps")
        if int(dut.rx_des_rst.value):
            return
        dut.rx_q.value = q
        await Timer(STROBE_SETUP_PS, unit="ps")
        await self.pulse(strobes, STROBE_HIGH_PS)
        if extra:
            await Timer(EXTRA_STROBE_PS - STROBE_HIGH_PS, unit="ps")
            await self.pulse(extra, EXTRA_HIGH_PS)

    async def free_strobes(self, lane, period_ps):
        """A stuck lane's deserialiser strobing at its own rate, with or without frames."""
        while True:
            await Timer(period_ps, unit="ps")
            if not int(self.dut.rx_des_rst.value):
                cocotb.start_soon(self.pulse(1 << lane, STROBE_HIGH_PS))

    # --------------------------------------------------------------------------
    # Payload in mission mode
    # --------------------------------------------------------------------------

    async def payload(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.tx_clk)
            words = [self.rng.randrange(256) for _ in range(DATA_LANES)]
            dut.tx_data.value = pack_words(words)
            self.sent.append(words)

    async def monitor(self):
        dut = self.dut
        phase = None
        while True:
            await FallingEdge(dut.rx_clk)
            self.clocks += 1
            now = self.phase()
            if now != phase:
                self.phase_log.append((self.clocks, now))
                phase = now
            self.follow_codes(now)
            self.phase_clocks[now] = self.phase_clocks.get(now, 0) + 1
            if int(dut.rx_data_valid.value):
                self.received.append(lane_words(dut.rx_data.value, DATA_LANES))
            if int(dut.u_rx.report_i.value) >> REPORT_VALID & 1:
                self.reports.append(self.clocks)

    def phase(self):
        return PHASES[int(self.dut.u_rx.u_train_seq.phase_q.value)]

    def ring_code(self):
        return int(self.dut.u_rx.u_train_seq.ring_code_q.value)

    def reference(self):
        return int(self.dut.u_rx.u_train_seq.reference_q.value)

    # --------------------------------------------------------------------------
    # Registers
    # --------------------------------------------------------------------------

    async def write(self, name, value, offset=0):
        dut = self.dut
        await FallingEdge(dut.rx_clk)
        dut.address.value = ADDRESS[name] + offset
        dut.write_data.value = value
        dut.write.value = 1
        await FallingEdge(dut.rx_clk)
        dut.write.value = 0

    async def read(self, name, offset=0):
        dut = self.dut
        await FallingEdge(dut.rx_clk)
        dut.address.value = ADDRESS[name] + offset
        await FallingEdge(dut.rx_clk)
        return int(dut.read_data.value)

    async def status(self):
        word = await self.read("status")
        lane_map = await self.read("lane_map")
        failed = (await self.read("failed_low")) | (await self.read("failed_high")) << 16
        return {"phase": PHASES[word & 0xF], "done": bool(word >> 4 & 1), "trained": bool(word >> 5 & 1),
                "repaired": bool(word >> 6 & 1), "unrepairable": bool(word >> 7 & 1),
                "cal_fail": bool(word >> 8 & 1), "timeout": bool(word >> 9 & 1),
                "timeout_phase": PHASES[word >> 10 & 0xF], "failed_lane": lane_map & 0x1F,
                "failed_mask": failed, "tx_code": await self.read("tx_code"),
                "rx_ring_code": await self.read("rx_ring_code"), "rx_code": await self.read("rx_code"),
                "window_first": await self.read("window_first"),
                "window_width": (await self.read("window_width")) & 0x3F,
                "tx_ring_count": await self.read("tx_ring_count"),
                "rx_ring_count": await self.read("rx_ring_count"),
                "align_attempts": await self.read("align_attempts"), **await self.alerts()}

    async def alerts(self):
        word = await self.read("alerts")
        sample = await self.read("sample")
        return {"slip": bool(word & 1), "tx_limit": bool(word >> 1 & 1), "rx_limit": bool(word >> 2 & 1),
                "spare_failed": bool(word >> 3 & 1), "slip_lane": word >> 4 & 0x1F, "phase_code": sample & 0xF,
                "phase_slow_edge": sample >> 4 & 0x1F, "phase_fast_edge": sample >> 9 & 0x1F}

    # --------------------------------------------------------------------------
    # Training
    # --------------------------------------------------------------------------

    async def configure(self, **values):
        for name, value in values.items():
            await self.write(name, value)

    async def train(self, retrim=False):
        """Start training and wait for done; the word clocks run from the start write to done."""
        await self.write("control", 1 | (2 if retrim else 0))
        started = self.started = self.clocks
        await self.clocks_pass(2)
        while not int(self.dut.rx_done.value):
            await FallingEdge(self.dut.rx_clk)
            if self.clocks - started > TRAINING_LIMIT:
                break
        self.word_clocks = self.clocks - started
        self.outcome = await self.status()
        self.log.info("%s: word_clocks = %d, %s", self.name, self.word_clocks, self.outcome)
        self.log.info("%s: phases %s", self.name, self.phase_counts(started))
        return self.outcome

    async def trim(self):
        """Start training and wait until both ring trims are done and the sweep begins, or training ends."""
        await self.write("control", 1)
        started = self.clocks
        while self.phase() in ("idle", "bias", "trim") and not int(self.dut.rx_done.value):
            await FallingEdge(self.dut.rx_clk)
            if self.clocks - started > TRAINING_LIMIT:
                break
        self.word_clocks = self.clocks - started
        phase = self.phase()
        self.outcome = {**await self.status(), "phase": phase}
        self.log.info("%s: word_clocks = %d, %s", self.name, self.word_clocks, self.outcome)
        return self.outcome

    def follow_codes(self, phase):
        """Adds a row to the trace whenever either die's code or the sampling phase code moves."""
        try:
            codes = (int(self.dut.tx_code.value), int(self.dut.rx_code.value), int(self.dut.tx_phase.value))
        except ValueError:
            return
        if not self.trace or self.trace[-1][2:] != codes:
            self.trace.append((self.clocks, phase, *codes))

    def write_trace(self, folder):
        with open(Path(folder) / f"{self.name}.csv", "w") as handle:
            handle.write("word_clock,phase,tx_code,rx_code,phase_code\n")
            handle.writelines(f"{clock},{phase},{tx},{rx},{sample}\n" for clock, phase, tx, rx, sample in self.trace)

    def phase_span(self, name, since=0):
        """First and last word clock of the first stay in a phase from the clock given on."""
        marks = self.phase_log + [(self.clocks, "end")]
        for (start, phase), (end, _) in zip(marks, marks[1:]):
            if phase == name and start >= since:
                return start, end
        return None

    def phase_counts(self, since=0):
        """Word clocks spent in each phase, from the clock given on."""
        counts, marks = {}, self.phase_log + [(self.clocks, "end")]
        for (start, phase), (end, _) in zip(marks, marks[1:]):
            start = max(start, since)
            if end > start:
                counts[phase] = counts.get(phase, 0) + end - start
        return counts

    async def clocks_pass(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.rx_clk)

    async def until(self, condition, limit):
        """Waits until condition() holds, for at most limit word clocks; returns whether it held."""
        for _ in range(limit):
            if condition():
                return True
            await FallingEdge(self.dut.rx_clk)
        return condition()

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def payload_errors(self, first=0):
        return payload_errors(self.sent, self.received[first:])

    def record(self, passed, **figures):
        """Writes the case's figures where the bench asks for them."""
        path = os.environ.get("ORPWAFT_CASE_FIGURES")
        entry = {"case": self.name, "passed": bool(passed), "word_clocks": getattr(self, "word_clocks", None),
                 "phases": self.phase_counts(getattr(self, "started", 0)),
                 "cpu_s": time.process_time() - self.cpu_start_s, **figures}
        print(f"{self.name}: word_clocks = {entry['word_clocks']}, cpu_s = {entry['cpu_s']:.1f}")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(entry) + "\n")
        if os.environ.get("ORPWAFT_CASE_TRACE"):
            self.write_trace(os.environ["ORPWAFT_CASE_TRACE"])
