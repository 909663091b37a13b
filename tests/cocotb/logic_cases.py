# ==============================================================================
# logic_cases.py    Training cases of the logic around the link model
# ==============================================================================

import cocotb
from cocotb.handle import Force, Release

from harness import CODE_MAX, DATA_LANES, LANES, Harness, ring_counts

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


# ------------------------------------------------------------------------------
# Expectations from the model
# ------------------------------------------------------------------------------

def nearest_code(counts, target):
    return min(range(CODE_MAX + 1), key=lambda code: abs(counts[code] - target))


def lanes_passing(link, lanes, tx_code, rx_code):
    lanes = list(lanes)
    return [lane for lane, window in zip(lanes, link.windows_s(lanes, tx_code, rx_code)) if min(window) > 0]


def common_centre(link, lanes, tx_code, ring_code):
    """Centre of the longest run of sweep codes where every lane given passes in the model."""
    codes = [max(0, min(CODE_MAX, ring_code + step)) for step in range(-8, 9)]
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


def weak_skew(bench):
    """The least skew, in steps of 5 ps, with which the weak lane leaves at most one code of common
    window in the model; a fixed skew would narrow it at one corner and not at another.

    The sweep's pass masks come from received words with random jitter and neighbours, while the
    model's window takes the worst pattern, so they can differ by a code at each end of a window.
    One code left is therefore the aim, not one below the minimum width."""
    tx_code, ring_code = (nearest_code(ring_counts(bench.link, die), bench.targets[die]) for die in ("tx", "rx"))
    sweep = [max(0, min(CODE_MAX, ring_code + step)) for step in range(-8, 9)]
    healthy = [lane for lane in range(LANES) if lane != WEAK_LANE]
    others = [len(lanes_passing(bench.link, healthy, tx_code, code)) == len(healthy) for code in sweep]
    if longest_run(others) < MIN_WINDOW:
        return None
    for step in range(1, 40):
        bench.link.lane_skew_s[WEAK_LANE] = step * WEAK_SKEW_STEP_S
        weak = [bool(lanes_passing(bench.link, [WEAK_LANE], tx_code, code)) for code in sweep]
        if longest_run([a and b for a, b in zip(others, weak)]) <= MIN_WINDOW - 3:
            return bench.link.lane_skew_s[WEAK_LANE]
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
    lanes = [lane for lane in used_lanes(outcome) if lane not in bench.dead]
    passing = lanes_passing(bench.link, lanes, outcome["tx_code"], outcome["rx_code"])
    if len(passing) != len(lanes):
        problems.append(f"lanes {sorted(set(lanes) - set(passing))} fail at rx code {outcome['rx_code']} in the model")
    return problems


async def payload_problems(bench, first=0):
    await bench.clocks_pass(SETTLED_CLOCKS)
    payload = bench.payload_errors(first)
    if payload["lanes"]:
        return [f"payload wrong on logical lanes {payload['lanes']} over {payload['words']} words"]
    return []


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
    verdict(bench, problems, rx_code=outcome["rx_code"], tx_code=outcome["tx_code"])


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
