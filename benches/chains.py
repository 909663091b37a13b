# ==============================================================================
# chains.py    Unit delay against code on each die
# ==============================================================================

import math

from simulation import (CODE_BITS, DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, deck_head,
                        guess_lines, half_supply, meas_values, pwl, run_spice)

CHAIN_UNITS = 5
CHAIN_TAP = "des_tap"
WIRE_FF = "0.15f"
FIRST_CODES = (32, 40)
SEARCH_STEPS = 8
TRAIN_FRONTS = 6
TRAIN_TIMED  = 4          # even, so rising and falling fronts weigh alike

# ngspice's "stop when time" sets a breakpoint at that time, which moves every later step. Stop
# lines compare this 1 V/s ramp instead, so a run keeps the full run's steps up to its stop.
STOP_RAMP = "Vstop_ramp stop_ramp 0 PWL(0 0 1 1)"


def chain_lines(die, supply, suffix, first, units):
    """Live units loaded as in the serialiser and deserialiser: the next mux, a tap on the output and
    one on fb, wire on each net."""
    lines, previous = [], first
    for unit in range(units):
        node, feedback = f"u{unit}_{die}", f"fb{unit}_{die}"
        tap, node_tap = f"tap{unit}_{die}", f"nodetap{unit}_{die}"
        lines += [f"Xu{unit}_{die} {previous} 0 0 {supply} {node} {feedback} vrefn_{die} vrefp_{die} "
                  f"0 {supply} {supply} 0 waft_unit{suffix}",
                  f"Xtap{unit}_{die} {feedback} {tap} {supply} 0 {CHAIN_TAP}{suffix}",
                  f"Xnodetap{unit}_{die} {node} {node_tap} {supply} 0 {CHAIN_TAP}{suffix}",
                  *(f"Cw_{net} {net} 0 {{{WIRE_FF}*wire_scale}}" for net in (node, feedback, tap, node_tap))]
        previous = node
    return lines


def chain_deck(corner, codes, slowest_s, state, train_s=None, stop_early=False, expected_s=None, dies=DIES):
    """A short chain of real units on each die, fed through a source impedance, at one code a die.

    A lone rising and falling front go first. With train_s a train of TRAIN_FRONTS alternating fronts
    follows, one every train_s, as the data drives the chains at the trimmed code.

    stop_early ends a run without a train once the falling front has left the last timed unit of both
    dies. A train run ends early only with each die's expected unit delay (expected_s), because its
    last unit also rests low between earlier fronts of the train. dies can leave a die out."""
    hold = 1.3 * (CHAIN_UNITS - 1) * slowest_s
    rise, fall = 50e-12, 50e-12 + hold
    train = [fall + hold + index * train_s for index in range(TRAIN_FRONTS)] if train_s else []
    stop = (train[-1] if train else fall) + hold
    lines = [deck_head(corner, f"unit chains at codes {codes[0]} and {codes[1]}"),
             *bias_lines(codes, dies=dies), *guess_lines(state, dies)]
    for die, supply, suffix in dies:
        level = corner.vdd if die == "tx" else corner.param("vdd_rx")
        points = [(0, 0), (rise, 0), (rise + EDGE_S, level), (fall, level), (fall + EDGE_S, 0)]
        for index, start in enumerate(train):
            before, after = (0, level) if index % 2 == 0 else (level, 0)
            points += [(start, before), (start + EDGE_S, after)]
        lines += [f"Vin_{die} src_{die} 0 {pwl(points)}", f"Rin_{die} src_{die} in_{die} {SOURCE_OHM}"]
        lines += chain_lines(die, supply, suffix, f"in_{die}", CHAIN_UNITS)
    halt = None
    if stop_early and not train:
        halt = last_front_stop(corner, fall, dies)
    elif train and expected_s and (after := train_stop_after(train[-1], train_s, expected_s)):
        halt = last_front_stop(corner, after, dies)
    lines += [*([STOP_RAMP] if halt else []), f".tran 1p {stop:.4e} 0 1p", ".control", *([halt] if halt else []),
              "run"]
    for die, _, _ in dies:
        half = half_supply(corner, die)
        for edge in (1, 2, *train_crossings(train_s)):
            lines.append(f"meas tran t{edge}a_{die} when v(u1_{die})={half} cross={edge}")
            lines.append(f"meas tran t{edge}b_{die} when v(u{CHAIN_UNITS - 2}_{die})={half} cross={edge}")
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def last_front_stop(corner, after_s, dies=DIES):
    """A breakpoint at the first time after after_s at which the last timed unit of each die is low.

    The units invert and the input ends low, so u1 and u3 end low. The run up to the breakpoint is the
    full run's own, so every crossing before it is the same."""
    timed = CHAIN_UNITS - 2
    relation = "lt" if timed % 2 else "gt"
    return stop_line(after_s, [f"v(u{timed}_{die}) {relation} {half_supply(corner, die)}" for die, _, _ in dies])


def stop_line(after_s, conditions):
    """An ngspice breakpoint at the first step after after_s at which every condition holds; the deck
    must hold STOP_RAMP."""
    return "stop " + " ".join(f"when {condition}" for condition in [f"v(stop_ramp) gt {after_s:.4e}", *conditions])


def train_stop_after(last_s, train_s, expected_s):
    """The time from which the last timed unit stays high until the train's last front reaches it.

    The train's last two fronts reach that unit train_s apart, about CHAIN_UNITS - 1 units after they
    leave the source, so the middle of that window is taken. Dies whose expected delays differ by over
    an eighth of train_s share no such window, and get None (the full run)."""
    if not expected_s or min(expected_s) <= 0 or max(expected_s) - min(expected_s) > train_s / 8:
        return None
    return last_s + (CHAIN_UNITS - 1) * sum(expected_s) / len(expected_s) - train_s / 2


def train_crossings(train_s):
    """Crossings of the train's timed fronts: the last TRAIN_TIMED, each one train_s after another front."""
    if not train_s:
        return []
    return list(range(3 + TRAIN_FRONTS - TRAIN_TIMED, 3 + TRAIN_FRONTS))


def mean_unit(found, die, crossings):
    spans = CHAIN_UNITS - 3
    return sum(found[f"t{edge}b_{die}"] - found[f"t{edge}a_{die}"] for edge in crossings) / spans / len(crossings)


def unit_delays(corner, codes, slowest_s=250e-12, stop_early=False, shared=False):
    """Each die's unit delay, the mean of a rising and a falling lone wave front over the middle units.

    shared, for dies alike at one code, runs the transmit die's chain alone and gives its delay to both."""
    if shared and codes[0] != codes[1]:
        raise BenchError(f"dies at codes {codes[0]} and {codes[1]} can't share a chain")
    dies = DIES[:1] if shared else DIES
    state = bias_state(corner, codes)
    deck = chain_deck(corner, codes, slowest_s, state, stop_early=stop_early, dies=dies)
    text = run_spice(corner, f"chain_{codes[0]}_{codes[1]}", deck)
    found = meas_values(text, [f"t{edge}{end}_{die}" for die, _, _ in dies for edge in (1, 2) for end in "ab"])
    delays = [mean_unit(found, die, (1, 2)) for die, _, _ in dies]
    return delays * len(DIES) if shared else delays


def train_delays(corner, codes, slowest_s, train_s, expected_s=None):
    """Each die's unit delay for lone fronts and for a train of fronts train_s apart, as two lists.

    expected_s, each die's unit delay at its code as far as it is known, lets the run end early."""
    state = bias_state(corner, codes)
    deck = chain_deck(corner, codes, slowest_s, state, train_s, expected_s=expected_s)
    text = run_spice(corner, f"train_{codes[0]}_{codes[1]}", deck)
    crossings = train_crossings(train_s)
    found = meas_values(text, [f"t{edge}{end}_{die}" for die, _, _ in DIES for edge in (1, 2, *crossings)
                               for end in "ab"])
    return ([mean_unit(found, die, (1, 2)) for die, _, _ in DIES],
            [mean_unit(found, die, crossings) for die, _, _ in DIES])


def choose_codes(corner, target_s):
    """Each die's code whose unit delay is nearest the target, found as a bracket of two adjacent codes.

    Two first codes give each die's local slope of log delay against code, which places the guess;
    then single steps towards the target until adjacent codes lie on both sides. A higher code is faster."""
    seen = [{}, {}]

    def look(codes):
        slowest = max([max(values.values()) for values in seen if values] + [target_s])
        for die, delay in enumerate(unit_delays(corner, codes, 1.2 * slowest)):
            seen[die].setdefault(codes[die], delay)

    for code in FIRST_CODES:
        look([code, code])
    guess = []
    for die in (0, 1):
        slow, fast = (seen[die][code] for code in FIRST_CODES)
        slope = (math.log(fast) - math.log(slow)) / (FIRST_CODES[1] - FIRST_CODES[0])
        code = FIRST_CODES[0] + (math.log(target_s) - math.log(slow)) / slope if slope < 0 else FIRST_CODES[0]
        guess.append(min(2 ** CODE_BITS - 1, max(0, round(code))))

    def bracketed(die):
        codes = sorted(seen[die])
        return any(seen[die][a] >= target_s >= seen[die][b] for a, b in zip(codes, codes[1:]) if b == a + 1)

    for _ in range(SEARCH_STEPS):
        wanted = list(guess)
        for die in (0, 1):
            if bracketed(die):
                wanted[die] = guess[die] if guess[die] in seen[die] else min(seen[die], key=lambda c: abs(c - guess[die]))
                continue
            code = guess[die]
            while code in seen[die]:
                code += 1 if seen[die][code] > target_s else -1
            wanted[die] = min(2 ** CODE_BITS - 1, max(0, code))
            guess[die] = wanted[die]
        if all(bracketed(die) for die in (0, 1)) or all(wanted[die] in seen[die] for die in (0, 1)):
            break
        look(wanted)
    chosen = [min(seen[die], key=lambda code: abs(seen[die][code] - target_s)) for die in (0, 1)]
    return chosen, [seen[die][chosen[die]] for die in (0, 1)]



def sweep_figures(delays, low_s=112e-12, high_s=138e-12):
    """Step, reach and reversals of one die's unit delay against code (a higher code is faster)."""
    if len(delays) != 2 ** CODE_BITS:
        raise BenchError(f"a sweep needs {2 ** CODE_BITS} codes, not {len(delays)}")
    steps, reversals = [], 0
    for code in range(1, len(delays)):
        slow, fast = delays[code - 1], delays[code]
        if max(slow, fast) < low_s or min(slow, fast) > high_s:
            continue
        steps.append(abs(slow - fast))
        reversals += int(fast > slow)
    return {"step_ps": 1e12 * max(steps) if steps else float("nan"), "reversals": reversals,
            "fastest_ps": 1e12 * min(delays), "slowest_ps": 1e12 * max(delays)}


def step_at(delays, target_s):
    """The step between the two adjacent codes whose delays bracket the target (a higher code is faster)."""
    for code in range(1, len(delays)):
        if delays[code - 1] >= target_s >= delays[code]:
            return delays[code - 1] - delays[code]
    raise BenchError(f"no two adjacent codes bracket {1e12 * target_s:.1f} ps")
