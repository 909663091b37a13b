# ==============================================================================
# logic_cases.py    Training cases of the logic around the link model
# ==============================================================================

import dataclasses
import json
import weakref

import cocotb
from cocotb.handle import Force, Release

from harness import CODE_MAX, DATA_LANES, LANES, SAMPLE_REACH, SPARE_LANE, Harness, ring_counts, sweep_codes
from model import PHASE_MID, PHASES, Link

DEAD_LANE = 5
DEAD_PAIR = (3, 11)
WEAK_LANE = 9
WEAK_SKEW_STEP_S = 5e-12
MIN_WINDOW = 4
SLOW_RING = 1.6
DRIFT = {"tx": 0.97, "rx": 1.03}
RETRIM_GAP = 16
RETRIM_CLOCKS = 16 + 512 + 16
RETRIMS = 6
DROPPED = (4, 12)
SLOW_CODES = 4
MARKER_MISSED = 7
SETTLED_CLOCKS = 200
TRAINING_BAR = 4096
SLIP_LANE = 7
SLIP_AFTER = 64
REALIGN_LIMIT = 400
STUCK_LANE = 5
STUCK_WORD = 0xFF
STUCK_PERIOD_PS = 1200
TRIM_SEARCH_CLOCKS = 4 * (16 + 128) + 4 * (16 + 512)
HIGH_TX_CODE = 62
END_DRIFT = 1.05
END_RETRIMS = 4
# On the models fitted at tx_ss_rx_ff the window of the other lanes reaches the sweep's top code only
# from ring code 59, and no weak lane can pass there alone below it
HIGH_RING_CODE = 60
RESET_CLOCKS = 8
RETRIM_REACHED = 100
# the window's centre moves about three phase codes at ff and five at ss
PHASE_EDGE_SKEW_S = 10e-12


# ------------------------------------------------------------------------------
# Model windows, kept across cases
# ------------------------------------------------------------------------------
# Every case builds its own model from the same parameters and seed, and most
# cases ask for the windows at the same codes and phase. The windows draw no
# random numbers, so each is kept under everything of the model that it reads.

KEPT_WINDOWS = {}
MODEL_KEYS = weakref.WeakKeyDictionary()


def model_key(link):
    if link not in MODEL_KEYS:
        MODEL_KEYS[link] = (json.dumps(dataclasses.asdict(link.parameters), sort_keys=True),
                            *(link.unit_spread[die].tobytes() for die in sorted(link.unit_spread)))
    return MODEL_KEYS[link]


def model_windows(link, lanes, tx_code, rx_code):
    """link.windows_s, kept where link is the model itself."""
    if not isinstance(link, Link):
        return link.windows_s(list(lanes), tx_code, rx_code)
    lanes = [int(lane) for lane in lanes]
    key = (model_key(link), tuple(lanes), int(tx_code), int(rx_code), link.phase, tuple(link.lane_skew_s),
           tuple(sorted(link.drift_factor.items())))
    if key not in KEPT_WINDOWS:
        KEPT_WINDOWS[key] = link.windows_s(lanes, tx_code, rx_code)
    return KEPT_WINDOWS[key]


# ------------------------------------------------------------------------------
# Expectations from the model
# ------------------------------------------------------------------------------

def nearest_code(counts, target):
    return min(range(CODE_MAX + 1), key=lambda code: abs(counts[code] - target))


def lanes_passing(link, lanes, tx_code, rx_code):
    lanes = list(lanes)
    return [lane for lane, window in zip(lanes, model_windows(link, lanes, tx_code, rx_code)) if min(window) > 0]


def common_centre(link, lanes, tx_code, ring_code):
    """Centre of the longest run of sweep codes where every lane given passes in the model."""
    codes = sweep_codes(ring_code)
    best, run = [], []
    for code in codes:
        run = run + [code] if len(lanes_passing(link, lanes, tx_code, code)) == len(lanes) else []
        if len(run) > len(best):
            best = run
    return best[(len(best) - 1) // 2] if best else None


def longest_run(passes):
    longest = run = 0
    for passed in passes:
        run = run + 1 if passed else 0
        longest = max(longest, run)
    return longest


def phase_rooms(link, lanes, tx_code, rx_code):
    """At each sampling phase code, the smaller room, early or late, of the worst lane given on each
    side of the model's window. The model's own phase is kept."""
    kept, rooms = link.phase, []
    try:
        for code in range(PHASES):
            link.set_phase(code)
            windows = model_windows(link, lanes, tx_code, rx_code)
            rooms.append(min(min(early for early, _ in windows), min(late for _, late in windows)))
    finally:
        link.set_phase(kept)
    return rooms


def window_centre(link, lanes, tx_code, rx_code):
    """The phase code that centres the model's window at these codes: the one with the largest smaller
    room (the lowest such code on a tie)."""
    rooms = phase_rooms(link, lanes, tx_code, rx_code)
    return max(range(PHASES), key=lambda code: (rooms[code], -code))


def phase_centre(link, lanes, tx_code, rx_code):
    """The phase code that the logic's search aims at, from the model's windows: the last code that
    passes SAMPLE_REACH receive codes below the operating code (-1 where none does), the first that
    passes as far above it (16 where none does), and their mean rounded up."""
    slow = [code for code, room in enumerate(phase_rooms(link, lanes, tx_code, max(rx_code - SAMPLE_REACH, 0)))
            if room > 0]
    fast = [code for code, room in enumerate(phase_rooms(link, lanes, tx_code, min(rx_code + SAMPLE_REACH, CODE_MAX)))
            if room > 0]
    last, first = (max(slow) if slow else -1), (min(fast) if fast else PHASES)
    return min((last + first + 1) // 2, PHASES - 1)


def drift_to_code(link, die, target, code):
    """The drift factor that brings the die's ring count at code to the target, from the model."""
    word_s = 10 * link.parameters.ui_s
    half_s = 512 * word_s / target - link.parameters.ring_residual_s[die]
    return half_s / (10 * link.unit_delay_s(die, code) / link.drift_factor[die])


def weak_skew(bench, top=False):
    """The least skew, in steps of 5 ps, with which the weak lane leaves at most one code of common
    window in the model; a fixed skew would narrow it at one corner and not at another.

    The sweep's pass masks come from received words with random jitter and neighbours, while the
    model's window takes the worst pattern, so they can differ by a code at each end of a window.
    One code left is therefore the aim, not one below the minimum width.

    With top, the weak lane must still pass at the sweep's last code, where a clamped sweep would
    count that code more than once. Where the other lanes pass there too, that end of the common
    window cannot grow, so two codes may be left. The skew is refined to 1 ps where the weak lane
    stops passing at the last code within one step."""
    tx_code, ring_code = (nearest_code(ring_counts(bench.link, die), bench.targets[die]) for die in ("tx", "rx"))
    sweep = sweep_codes(ring_code)
    healthy = [lane for lane in range(LANES) if lane != WEAK_LANE]
    others = [len(lanes_passing(bench.link, healthy, tx_code, code)) == len(healthy) for code in sweep]
    if longest_run(others) < MIN_WINDOW:
        return None

    def narrow(skew):
        bench.link.lane_skew_s[WEAK_LANE] = skew
        weak = [bool(lanes_passing(bench.link, [WEAK_LANE], tx_code, code)) for code in sweep]
        common = [a and b for a, b in zip(others, weak)]
        most = MIN_WINDOW - 2 if top and common[-1] else MIN_WINDOW - 3
        return longest_run(common) <= most and (not top or weak[-1]), top and not weak[-1]

    for sign in ((-1, 1) if top else (1,)):
        for step in range(1, 40):
            found, closed = narrow(sign * step * WEAK_SKEW_STEP_S)
            if found:
                return bench.link.lane_skew_s[WEAK_LANE]
            if closed:
                for fine in range(1, round(WEAK_SKEW_STEP_S / 1e-12)):
                    if narrow(sign * ((step - 1) * WEAK_SKEW_STEP_S + fine * 1e-12))[0]:
                        return bench.link.lane_skew_s[WEAK_LANE]
                break
    bench.link.lane_skew_s[WEAK_LANE] = 0.0
    return None


def used_lanes(outcome):
    if outcome["repaired"]:
        return [lane for lane in range(LANES) if lane != outcome["failed_lane"]]
    return list(range(DATA_LANES))


def trim_problems(bench, outcome):
    """The trims against the codes the model says are nearest the targets."""
    problems = []
    for die, code in (("tx", outcome["tx_code"]), ("rx", outcome["rx_ring_code"])):
        counts = ring_counts(bench.link, die)
        target = bench.targets[die]
        best = nearest_code(counts, target)
        if abs(code - best) > 1:
            problems.append(f"{die} ring code {code}, the model's nearest is {best}")
        if abs(counts[code] - target) > bench.tolerance:
            problems.append(f"{die} ring count {counts[code]:.1f} at code {code} against {target}")
    return problems


def trained_problems(bench, outcome, repaired=None):
    problems = []
    if not outcome["trained"]:
        problems.append(f"not trained: {outcome}")
        return problems
    if bench.word_clocks > TRAINING_BAR:
        problems.append(f"training took {bench.word_clocks} word clocks")
    if repaired is None and outcome["repaired"]:
        problems.append(f"lane {outcome['failed_lane']} repaired in a clean link")
    if repaired is not None and (not outcome["repaired"] or outcome["failed_lane"] != repaired):
        problems.append(f"lane {repaired} should be repaired, got {outcome}")
    problems += trim_problems(bench, outcome)
    lanes = [lane for lane in used_lanes(outcome) if lane not in bench.dead and lane not in bench.stuck]
    passing = lanes_passing(bench.link, lanes, outcome["tx_code"], outcome["rx_code"])
    if len(passing) != len(lanes):
        problems.append(f"lanes {sorted(set(lanes) - set(passing))} fail at rx code {outcome['rx_code']} in the model")
    centre = phase_centre(bench.link, lanes, outcome["tx_code"], outcome["rx_code"])
    if abs(outcome["phase_code"] - centre) > 1:
        problems.append(f"phase code {outcome['phase_code']}, the model's edges put the centre at {centre}")
    if bench.link.phase != outcome["phase_code"]:
        problems.append(f"the model runs at phase code {bench.link.phase}, the logic chose {outcome['phase_code']}")
    return problems


async def payload_problems(bench, first=0):
    await bench.clocks_pass(SETTLED_CLOCKS)
    payload = bench.payload_errors(first)
    if payload["lanes"]:
        return [f"payload wrong on logical lanes {payload['lanes']} over {payload['words']} words"]
    return []


async def realigned(bench):
    """Waits for the lanes to leave mission mode and come back; returns the first word received after."""
    left = await bench.until(lambda: bench.phase() != "mission", REALIGN_LIMIT)
    back = left and await bench.until(lambda: bench.phase() == "mission", REALIGN_LIMIT)
    return len(bench.received) if back else None


def verdict(bench, problems, **figures):
    for problem in problems:
        bench.log.error("%s: %s", bench.name, problem)
    bench.record(not problems, **figures)
    assert not problems, f"{bench.name}: {problems[0]}"


async def begin(bench, **registers):
    await bench.configure(**registers)
    bench.targets = {"tx": await bench.read("tx_target"), "rx": await bench.read("rx_target")}
    bench.tolerance = await bench.read("tolerance")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test()
async def ring_trim(dut):
    bench = Harness(dut, "ring_trim")
    await bench.start()
    await begin(bench)
    outcome = await bench.trim()
    problems = [] if outcome["phase"] == "sweep" else [f"training left the trim for {outcome['phase']}"]
    problems += trim_problems(bench, outcome)
    verdict(bench, problems, tx_code=outcome["tx_code"], rx_ring_code=outcome["rx_ring_code"],
            tx_ring_count=outcome["tx_ring_count"], rx_ring_count=outcome["rx_ring_count"])


@cocotb.test()
async def clean(dut):
    bench = Harness(dut, "clean")
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = trained_problems(bench, outcome)
    problems += await payload_problems(bench)
    lanes = list(range(DATA_LANES))
    verdict(bench, problems, rx_code=outcome["rx_code"], tx_code=outcome["tx_code"], rx_ring_code=outcome["rx_ring_code"],
            phase_code=outcome["phase_code"], phase_slow_edge=outcome["phase_slow_edge"],
            phase_fast_edge=outcome["phase_fast_edge"],
            model_window_centre=window_centre(bench.link, lanes, outcome["tx_code"], outcome["rx_code"]))


@cocotb.test()
async def dead_lane(dut):
    bench = Harness(dut, "dead_lane")
    bench.dead = {DEAD_LANE: 0}
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = trained_problems(bench, outcome, repaired=DEAD_LANE)
    problems += await payload_problems(bench)
    verdict(bench, problems)


@cocotb.test()
async def two_dead_lanes(dut):
    bench = Harness(dut, "two_dead_lanes")
    bench.dead = {lane: 0 for lane in DEAD_PAIR}
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = []
    if not outcome["unrepairable"] or outcome["trained"] or outcome["cal_fail"] or outcome["timeout"]:
        problems.append(f"two dead lanes should be reported unrepairable alone: {outcome}")
    if outcome["failed_mask"] != sum(1 << lane for lane in DEAD_PAIR):
        problems.append(f"failed lanes {outcome['failed_mask']:#x}, expected lanes {DEAD_PAIR}")
    if bench.word_clocks > TRAINING_BAR:
        problems.append(f"reported after {bench.word_clocks} word clocks")
    verdict(bench, problems)


@cocotb.test()
async def ring_out_of_reach(dut):
    """A transmit die so slow that no code brings its ring to the target."""
    bench = Harness(dut, "ring_out_of_reach")
    bench.link.drift("tx", SLOW_RING)
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = []
    if not outcome["cal_fail"] or outcome["trained"] or outcome["timeout"] or outcome["unrepairable"]:
        problems.append(f"an unreachable ring should be a calibration failure: {outcome}")
    if outcome["tx_code"] != CODE_MAX:
        problems.append(f"the search should end at the fastest code, not {outcome['tx_code']}")
    verdict(bench, problems)


@cocotb.test()
async def no_lane_passes(dut):
    bench = Harness(dut, "no_lane_passes")
    bench.dead = {lane: 0 for lane in range(LANES)}
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = []
    if not outcome["cal_fail"] or outcome["trained"] or outcome["timeout"] or outcome["unrepairable"]:
        problems.append(f"a sweep that no lane passes should be a calibration failure: {outcome}")
    verdict(bench, problems)


@cocotb.test()
async def weak_lane(dut):
    """A skewed lane that narrows the common window below its minimum width (S4)."""
    bench = Harness(dut, "weak_lane")
    await bench.start()
    await begin(bench)
    skew = weak_skew(bench)
    if skew is None:
        bench.word_clocks = 0
        verdict(bench, ["no skew of the weak lane narrows the model's common window below its minimum"])
    outcome = await bench.train()
    problems = trained_problems(bench, outcome, repaired=WEAK_LANE)
    healthy = [lane for lane in range(LANES) if lane != WEAK_LANE]
    centre = common_centre(bench.link, healthy, outcome["tx_code"], outcome["rx_ring_code"])
    if centre is None or abs(outcome["rx_code"] - centre) > 1:
        problems.append(f"rx code {outcome['rx_code']}, the other lanes' window centre is {centre}")
    problems += await payload_problems(bench)
    verdict(bench, problems, window_width=outcome["window_width"], weak_skew_ps=1e12 * skew)


@cocotb.test()
async def drift_retrim(dut):
    """Supply or temperature drift in mission mode, followed by the periodic ring counts (S1)."""
    bench = Harness(dut, "drift_retrim")
    await bench.start()
    await begin(bench, retrim_gap=RETRIM_GAP)
    before = await bench.train(retrim=True)
    problems = trained_problems(bench, before)
    await bench.clocks_pass(RETRIM_CLOCKS)
    aims = {"tx": bench.targets["tx"], "rx": bench.reference()}
    for die, factor in DRIFT.items():
        bench.link.drift(die, factor)
    counts = {die: ring_counts(bench.link, die) for die in aims}

    # one count more than the tolerance for the count's own quantisation
    def in_tolerance(state, die):
        code = state["tx_code"] if die == "tx" else state["rx_code"]
        return abs(counts[die][code] - aims[die]) <= bench.tolerance + 1

    def settled(state):
        return all(in_tolerance(state, die) for die in aims)

    if any(in_tolerance(before, die) for die in aims):
        problems.append("the drift leaves a ring in tolerance, so it tests nothing there")
    for _ in range(RETRIMS):
        await bench.clocks_pass(RETRIM_GAP + RETRIM_CLOCKS)
        after = await bench.status()
        if settled(after):
            break
    bench.log.info("drift_retrim: after drift %s", after)
    if not settled(after):
        problems.append(f"codes {after['tx_code']} and {after['rx_code']} leave a ring out of tolerance after "
                        f"{RETRIMS} retrims")
    if after["rx_ring_code"] != before["rx_ring_code"]:
        problems.append("the receive ring code of training changed in mission mode")
    first = len(bench.received)
    problems += await payload_problems(bench, first)
    verdict(bench, problems, tx_step=after["tx_code"] - before["tx_code"],
            rx_step=after["rx_code"] - before["rx_code"])


@cocotb.test()
async def realign(dut):
    """Strobes lost at slow sweep codes and at the first marker; every lane ends on one frame (S2)."""
    bench = Harness(dut, "realign")
    missed = []

    def drop(harness, lane, rx_code):
        phase = harness.phase()
        if phase == "sweep" and lane in DROPPED and rx_code < harness.ring_code() - SLOW_CODES:
            return harness.rng.random() < 0.5
        if phase == "align" and lane == MARKER_MISSED and harness.restart and not missed:
            missed.append(lane)
            return True
        return False

    bench.drop = drop
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = trained_problems(bench, outcome)
    if outcome["align_attempts"] != 2:
        problems.append(f"{outcome['align_attempts']} alignment attempts, expected 2 after the lost marker")
    problems += await payload_problems(bench)
    verdict(bench, problems, align_attempts=outcome["align_attempts"])


@cocotb.test()
async def transmit_die_silent(dut):
    """No report comes back over the sideband, so the trim phase times out."""
    bench = Harness(dut, "transmit_die_silent")
    await bench.start()
    dut.u_rx.report_i.value = Force(0)
    await begin(bench)
    outcome = await bench.train()
    problems = []
    if not outcome["timeout"] or outcome["timeout_phase"] != "trim" or outcome["trained"] or outcome["cal_fail"]:
        problems.append(f"a silent transmit die should time the trim out: {outcome}")
    limit = await bench.read("limit", 1)
    if not limit <= bench.word_clocks - bench.phase_counts().get("bias", 0) <= limit + 8:
        problems.append(f"timed out after {bench.word_clocks} word clocks against a trim limit of {limit}")
    dut.u_rx.report_i.value = Release()
    verdict(bench, problems)


@cocotb.test()
async def phase_edge(dut):
    """Every lane's data moved by PHASE_EDGE_SKEW_S once the receive sweep has ended, toward the middle
    of the phase range from the centre of the unmoved lanes on the model (early where that centre is
    at the middle code or above, late below it), so that the window's centre moves several phase
    codes; the search must follow it by at least two codes (T2)."""
    bench = Harness(dut, "phase_edge")
    await bench.start()
    await begin(bench)
    lanes = list(range(DATA_LANES))
    tx_code, ring_code = (nearest_code(ring_counts(bench.link, die), bench.targets[die]) for die in ("tx", "rx"))
    sign = -1 if window_centre(bench.link, lanes, tx_code, ring_code) >= PHASE_MID else 1
    moved = []

    async def move():
        await bench.until(lambda: bench.phase() == "sample", 2 * TRAINING_BAR)
        bench.link.lane_skew_s = [sign * PHASE_EDGE_SKEW_S] * LANES
        moved.append(sign * PHASE_EDGE_SKEW_S)

    cocotb.start_soon(move())
    outcome = await bench.train()
    problems = [] if moved else ["the lanes were never moved"]
    problems += trained_problems(bench, outcome)
    bench.link.lane_skew_s = [0.0] * LANES
    unmoved = window_centre(bench.link, lanes, outcome["tx_code"], outcome["rx_code"])
    bench.link.lane_skew_s = [sign * PHASE_EDGE_SKEW_S] * LANES
    if sign * (outcome["phase_code"] - unmoved) < 2:
        problems.append(f"phase code {outcome['phase_code']} did not move two codes {'below' if sign < 0 else 'above'} "
                        f"{unmoved}, the centre of the unmoved lanes")
    problems += await payload_problems(bench)
    verdict(bench, problems, phase_code=outcome["phase_code"], unmoved_centre=unmoved, phase_slow_edge=outcome["phase_slow_edge"],
            phase_fast_edge=outcome["phase_fast_edge"], skew_ps=1e12 * moved[0] if moved else None)


# ------------------------------------------------------------------------------
# Mission mode, repair and restart
# ------------------------------------------------------------------------------

async def slip_case(dut, name, extra):
    """One strobe of a lane lost or added in mission mode: the slip bit is set and every lane realigned."""
    bench = Harness(dut, name)
    bench.slip_at, slipped = None, []

    def once(harness, lane):
        if (harness.slip_at is not None and lane == SLIP_LANE and not slipped and harness.phase() == "mission"
                and harness.clocks >= harness.slip_at):
            slipped.append(harness.clocks)
            return True
        return False

    if extra:
        bench.extra = once
    else:
        bench.drop = lambda harness, lane, rx_code: once(harness, lane)
    await bench.start()
    await begin(bench)
    before = await bench.train()
    problems = trained_problems(bench, before)
    await bench.clocks_pass(SLIP_AFTER)
    bench.slip_at = bench.clocks
    first = await realigned(bench)
    after = await bench.status()
    if not slipped:
        problems.append("no strobe was changed in mission mode")
    if first is None:
        problems.append(f"the lanes were not realigned within {REALIGN_LIMIT} word clocks of the slip")
    if not after["slip"] or after["slip_lane"] != SLIP_LANE:
        problems.append(f"slip bit {after['slip']} on lane {after['slip_lane']}, expected lane {SLIP_LANE}")
    for key in ("repaired", "failed_lane", "failed_mask", "tx_code", "rx_code", "phase_code"):
        if after[key] != before[key]:
            problems.append(f"{key} moved from {before[key]} to {after[key]} in the realignment")
    if first is not None:
        problems += await payload_problems(bench, first)
    verdict(bench, problems, align_attempts=after["align_attempts"])


@cocotb.test()
async def dropped_strobe(dut):
    await slip_case(dut, "dropped_strobe", extra=False)


@cocotb.test()
async def extra_strobe(dut):
    await slip_case(dut, "extra_strobe", extra=True)


@cocotb.test()
async def stuck_lane(dut):
    """A lane stuck at the pilot's polarity, its deserialiser strobing at its own rate without frames."""
    bench = Harness(dut, "stuck_lane")
    bench.stuck = {STUCK_LANE: (STUCK_WORD, STUCK_PERIOD_PS)}
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = trained_problems(bench, outcome, repaired=STUCK_LANE)
    problems += await payload_problems(bench)
    verdict(bench, problems)


@cocotb.test()
async def stuck_spare(dut):
    """The spare stuck as above: the data lanes train unrepaired and the spare is reported failed."""
    bench = Harness(dut, "stuck_spare")
    bench.stuck = {SPARE_LANE: (STUCK_WORD, STUCK_PERIOD_PS)}
    await bench.start()
    await begin(bench)
    outcome = await bench.train()
    problems = trained_problems(bench, outcome)
    if not outcome["spare_failed"] or outcome["failed_mask"] != 1 << SPARE_LANE:
        problems.append(f"the spare should be reported failed alone: {outcome}")
    problems += await payload_problems(bench)
    verdict(bench, problems)


@cocotb.test()
async def retrim_at_end(dut):
    """A transmit die trained near its fastest code drifts slower, so its retrims stop at code 63. The
    drift then goes back, and a start in mission mode, with retrims running, trains the link again."""
    bench = Harness(dut, "retrim_at_end")
    await bench.start()
    await begin(bench, retrim_gap=RETRIM_GAP)
    factor = drift_to_code(bench.link, "tx", bench.targets["tx"], HIGH_TX_CODE)
    problems = []
    try:
        bench.link.drift("tx", factor)
    except ValueError as error:
        bench.word_clocks = 0
        verdict(bench, [f"no drift brings the transmit ring to code {HIGH_TX_CODE}: {error}"])
    before = await bench.train(retrim=True)
    problems += trained_problems(bench, before)
    if before["tx_limit"] or before["tx_code"] == CODE_MAX:
        problems.append(f"trained at transmit code {before['tx_code']} with the limit bit {before['tx_limit']}")
    bench.link.drift("tx", factor * END_DRIFT)
    await bench.until(lambda: int(dut.u_rx.u_train_seq.tx_limit_q.value) == 1, END_RETRIMS * (RETRIM_GAP + RETRIM_CLOCKS))
    after = await bench.status()
    bench.log.info("retrim_at_end: after drift %s", after)
    if after["tx_code"] != CODE_MAX or not after["tx_limit"]:
        problems.append(f"transmit code {after['tx_code']}, limit bit {after['tx_limit']} after {END_RETRIMS} retrims")
    if not after["trained"] or after["rx_limit"]:
        problems.append(f"the link should stay trained with only the transmit limit set: {after}")

    bench.link.drift("tx", factor)
    again = await bench.train(retrim=True)
    problems += trained_problems(bench, again)
    if again["tx_limit"] or again["tx_code"] == CODE_MAX:
        problems.append(f"the restart kept transmit code {again['tx_code']} with the limit bit {again['tx_limit']}")
    problems += await payload_problems(bench, len(bench.received))
    verdict(bench, problems, tx_code=after["tx_code"], drift=factor * END_DRIFT)


@cocotb.test()
async def weak_lane_high_code(dut):
    """The weak lane with the receive ring trimmed near the top code, where the sweep slides (T7)."""
    bench = Harness(dut, "weak_lane_high_code")
    await bench.start()
    await begin(bench)
    problems = []
    try:
        bench.link.drift("rx", drift_to_code(bench.link, "rx", bench.targets["rx"], HIGH_RING_CODE))
    except ValueError as error:
        problems.append(f"no drift brings the receive ring to code {HIGH_RING_CODE}: {error}")
    skew = weak_skew(bench, top=True) if not problems else None
    if skew is None:
        bench.word_clocks = 0
        verdict(bench, problems or ["no skew leaves the weak lane passing at the top code alone"])
    outcome = await bench.train()
    problems = trained_problems(bench, outcome, repaired=WEAK_LANE)
    if outcome["rx_ring_code"] < HIGH_RING_CODE - 1:
        problems.append(f"receive ring code {outcome['rx_ring_code']}, expected {HIGH_RING_CODE} or more")
    codes = sweep_codes(outcome["rx_ring_code"])
    if not codes[0] <= outcome["window_first"] <= outcome["window_first"] + outcome["window_width"] - 1 <= CODE_MAX:
        problems.append(f"window from {outcome['window_first']}, {outcome['window_width']} codes wide, "
                        f"outside the sweep's codes {codes[0]} to {codes[-1]}")
    healthy = [lane for lane in range(LANES) if lane != WEAK_LANE]
    centre = common_centre(bench.link, healthy, outcome["tx_code"], outcome["rx_ring_code"])
    if centre is None or abs(outcome["rx_code"] - centre) > 1:
        problems.append(f"rx code {outcome['rx_code']}, the other lanes' window centre is {centre}")
    problems += await payload_problems(bench)
    verdict(bench, problems, rx_ring_code=outcome["rx_ring_code"], window_width=outcome["window_width"],
            weak_skew_ps=1e12 * skew)


@cocotb.test()
async def receive_reset_in_retrim(dut):
    """The receive die alone reset while both dies run a retrim, then trained again (T8)."""
    bench = Harness(dut, "receive_reset_in_retrim")
    await bench.start()
    await begin(bench, retrim_gap=RETRIM_GAP)
    before = await bench.train(retrim=True)
    problems = trained_problems(bench, before)
    busy = await bench.until(lambda: int(dut.u_tx.u_trim_ring.state_q.value) != 0, 2 * (RETRIM_GAP + RETRIM_CLOCKS))
    await bench.clocks_pass(RETRIM_REACHED)
    if not busy or not int(dut.u_tx.u_trim_ring.state_q.value):
        problems.append("no retrim was running on the transmit die at the reset")
    await bench.reset_receive_die(RESET_CLOCKS)
    await begin(bench)
    outcome = await bench.train()
    problems += trained_problems(bench, outcome)
    # the transmit report of the new trim must come from a whole search, not from the aborted retrim
    span = bench.phase_span("trim", bench.started)
    reports = [clock - span[0] for clock in bench.reports if span and span[0] <= clock <= span[1]]
    if len(reports) != 1 or reports[0] < TRIM_SEARCH_CLOCKS:
        problems.append(f"transmit reports {reports} word clocks into the trim, against one after a search "
                        f"({TRIM_SEARCH_CLOCKS})")
    problems += await payload_problems(bench, len(bench.received))
    verdict(bench, problems, report_clocks=reports[0] if len(reports) == 1 else None)


@cocotb.test()
async def restart_after_unrepairable(dut):
    """Two dead lanes leave training unrepairable; they heal and a start trains the link (T8)."""
    bench = Harness(dut, "restart_after_unrepairable")
    bench.dead = {lane: 0 for lane in DEAD_PAIR}
    await bench.start()
    await begin(bench)
    failed = await bench.train()
    problems = []
    if not failed["unrepairable"] or failed["phase"] != "failed":
        problems.append(f"two dead lanes should leave training unrepairable: {failed}")
    bench.dead = {}
    outcome = await bench.train()
    problems += trained_problems(bench, outcome)
    if outcome["unrepairable"] or outcome["failed_mask"]:
        problems.append(f"the restart kept the earlier failure: {outcome}")
    problems += await payload_problems(bench, len(bench.received))
    verdict(bench, problems)
