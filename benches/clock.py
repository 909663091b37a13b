# ==============================================================================
# clock.py    Replica rings and the forwarded word-clock lane
# ==============================================================================

import re

import numpy as np

import measure
from chains import STOP_RAMP, choose_codes, stop_line
from lane import NEIGHBOUR_OHM, Stimulus
from simulation import (DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, deck_head, initial_lines,
                        nrz, prepare, pwl, run_spice)

# replica ring
RING_UNITS   = 10
COUNTER_FF   = 5          # the counter's first flop and its wire
ENABLE_S     = 1.2e-9
QUIET_S      = 0.9e-9
RING_STEP    = "2p"
QUIET_STEP   = "20p"      # the disabled ring moves by nanovolts

# clock lane
CLOCK_START_S = 0.2e-9
CLOCK_PERIODS = 8
DRIVER_S      = 45e-12    # typical word clock to pad delay, which aligns the neighbours' edges
ROOT_FF       = 20        # root of the receive die's logic clock tree and the ring counter
LANES_A_CLOCK = 16


# ------------------------------------------------------------------------------
# Ring timing
# ------------------------------------------------------------------------------

def edges(time, signal, level):
    """Crossings of the level in both directions, in time order."""
    both = np.concatenate((measure.crossings(time, signal, level, True), measure.crossings(time, signal, level, False)))
    return np.sort(both)


def ring_timing(time, outputs, level, start):
    """Half period and unit delay of a running ring from its unit outputs, in loop order.

    Each wave front is followed from the first output to the last, so the unit delay is taken on the
    ring's own units, and the half period is the time to its next launch. An even number of fronts is
    used, so rising and falling fronts weigh alike."""
    if len(outputs) != RING_UNITS:
        raise measure.MeasureError(f"a ring has {RING_UNITS} unit outputs, not {len(outputs)}")
    crossings = [edges(time, node, level) for node in outputs]
    launches = crossings[0][crossings[0] >= start]
    spans, hops = [], []
    for launch in launches[:-1]:
        arrival = launch
        for node in crossings[1:]:
            later = node[node > arrival]
            if len(later) == 0:
                break
            hops.append(later[0] - arrival)
            arrival = later[0]
        else:
            spans.append(arrival - launch)
    fronts = len(spans) - len(spans) % 2
    if fronts < 2:
        raise measure.MeasureError("the ring made fewer than two whole wave fronts after the start")
    half = float(np.mean(np.diff(launches)[:fronts]))
    unit = float(np.mean(spans[:fronts])) / (RING_UNITS - 1)
    if max(hops) > 2 * unit or min(hops) <= 0 or RING_UNITS * unit > 2 * half:
        raise measure.MeasureError("the wave fronts do not follow the loop order")
    return half, unit


# ------------------------------------------------------------------------------
# Clock timing
# ------------------------------------------------------------------------------

def clock_timing(time, sent, received, sent_level, received_level, start):
    """Delay of each edge from the transmit die's word clock to the receive die's, and the duty cycle there."""
    rises = [measure.crossings(time, wave, level, True) for wave, level in
             ((sent, sent_level), (received, received_level))]
    falls = [measure.crossings(time, wave, level, False) for wave, level in
             ((sent, sent_level), (received, received_level))]
    rises = [values[values >= start] for values in rises]
    falls = [values[values >= start] for values in falls]
    if len(rises[0]) < 3:
        raise measure.MeasureError("the word clock made fewer than three periods after the start")
    period = float(np.mean(np.diff(rises[0])))
    delays = {}
    for name, (origin, arrival) in (("rise", (rises[0], rises[1])), ("fall", (falls[0], falls[1]))):
        found = []
        for edge in origin:
            later = arrival[arrival > edge]
            if len(later):
                found.append(later[0] - edge)
        if len(found) < 2 or max(found) > period / 2:
            raise measure.MeasureError(f"the received clock does not follow the sent clock's {name} edges")
        delays[name] = np.array(found)
    duties = []
    for edge, following in zip(rises[1], rises[1][1:]):
        fall = falls[1][(falls[1] > edge) & (falls[1] < following)]
        if len(fall) != 1:
            raise measure.MeasureError("the received clock has no single falling edge in a period")
        duties.append((fall[0] - edge) / (following - edge))
    if len(duties) < 2:
        raise measure.MeasureError("the received clock made fewer than two periods to time")
    return {"delay_rise_s": float(np.mean(delays["rise"])), "delay_fall_s": float(np.mean(delays["fall"])),
            "delay_spread_s": float(max(np.ptp(delays["rise"]), np.ptp(delays["fall"]))),
            "duty": float(np.mean(duties)), "duty_low": float(min(duties)), "duty_high": float(max(duties)),
            "period_s": period}


# ------------------------------------------------------------------------------
# Energy a payload bit
# ------------------------------------------------------------------------------

def energy_pj_per_bit(lane_frame_j, clock_frame_j):
    """A lane's energy a payload bit with its sixteenth of the clock lane; both in joules a word clock."""
    if not (np.isfinite(lane_frame_j) and np.isfinite(clock_frame_j)) or lane_frame_j <= 0 or clock_frame_j <= 0:
        raise measure.MeasureError("energy a word clock must be a positive number")
    return 1e12 * (lane_frame_j + clock_frame_j / LANES_A_CLOCK) / 8


# ------------------------------------------------------------------------------
# Ring decks
# ------------------------------------------------------------------------------

def die_supply(corner, die):
    return corner.vdd if die == "tx" else corner.param("vdd_rx")


def dies_alike(corner):
    """True where the receive die runs at the transmit die's process, supply, temperature and spread."""
    match = re.search(r"7nm_(SS|TT|FF)\.pm", corner.header.read_text(), re.I)
    if not match:
        raise BenchError("the header names no ASAP7 model file")
    process = {"SS": -1, "TT": 0, "FF": 1}[match[1].upper()]
    params = corner.params
    return (process == round(params["process_rx"]) and params["vdd_rx"] == corner.vdd and params["dtemp_rx"] == 0
            and params["res_rx"] == params["res_tx"] and params["cap_rx"] == params["cap_tx"])


def ring_lines(corner, dies, enable_s):
    """One ring a die on its own supply, its enable driven through a source impedance."""
    lines = []
    for die, supply, suffix in dies:
        level = die_supply(corner, die)
        points = [(0, 0), (enable_s, 0), (enable_s + EDGE_S, level)] if enable_s else [(0, level)]
        lines += [f"Vring_{die} rsup_{die} 0 {{{supply}}}",
                  f"Ven_{die} en_src_{die} 0 {pwl(points)}",
                  f"Ren_{die} en_src_{die} en_{die} {SOURCE_OHM}",
                  f"Xring_{die} en_{die} out_{die} vrefn_{die} vrefp_{die} rsup_{die} 0 ring{suffix}",
                  f"Ccount_{die} out_{die} 0 {COUNTER_FF}f"]
    return lines


def ring_vectors(dies):
    names = []
    for die, _, _ in dies:
        names += [f"{die}_node{index}" for index in range(1, RING_UNITS + 1)]
        names += [f"{die}_out", f"{die}_supply"]
    return names


def ring_deck(corner, codes, state, dies, stop_s, enable_s=0.0, start=None, halt=None, step=RING_STEP):
    """Both decks hold the bias nodes at their own operating point through the circuit's operating point
    (.ic without uic), which converges where the bias block alone may not. The start deck enables the
    ring at enable_s.
    The running deck begins enabled from start, a state of the disabled ring, so that the timed fronts
    follow no start-up wave. halt, a stop line, can end the run early."""
    given = {f"rsup_{die}": die_supply(corner, die) for die, _, _ in dies} | (start or {})
    lines = [deck_head(corner, f"replica rings at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             *initial_lines(corner, state), *(f".ic v({node})={value:.6g}" for node, value in sorted(given.items())),
             *ring_lines(corner, dies, enable_s), *([STOP_RAMP] if halt else []),
             f".tran 1p {stop_s:.4e} 0 {step}", ".control", *([halt] if halt else []), "run",
             "set wr_singlescale", "set wr_vecnames"]
    for die, _, _ in dies:
        for index in range(1, RING_UNITS + 1):
            lines.append(f"let {die}_node{index} = v(xring_{die}.node{index})")
        lines += [f"let {die}_out = v(out_{die})", f"let {die}_supply = -i(Vring_{die})"]
    name = "ring_start" if enable_s else "ring_running"
    lines += [f"wrdata {name}.txt {' '.join(ring_vectors(dies))}"]
    if enable_s:
        lines += ["wrdata ring_nodes.txt all"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def snapshot(path, at_s, prefixes):
    """Node voltages at one time from a wrdata of all vectors, for nodes whose names start with a prefix."""
    rows = path.read_text().split("\n") if path.is_file() else []
    if len(rows) < 3:
        raise BenchError(f"{path} holds no samples")
    header = rows[0].split()
    previous = None
    for row in rows[1:]:
        words = row.split()
        if len(words) != len(header):
            raise BenchError(f"{path} is cut off or garbled")
        if float(words[0]) > at_s:
            break
        previous = words
    if previous is None:
        raise BenchError(f"{path} starts after {at_s:.3e} s")
    return {name.lower(): float(value) for name, value in zip(header[1:], previous[1:])
            if name.lower().startswith(prefixes) and "#" not in name}


def running_start(corner, nodes, dies):
    """The disabled ring's nodes with its enable and select lines at their running values.

    The starved stages' tail nodes are left to the operating point, because their values with boost on
    differ from the running ones and would kick the references at the start."""
    start = {node: value for node, value in nodes.items() if ".tail_" not in node}
    for die, _, _ in dies:
        ring, high = f"xring_{die}", die_supply(corner, die)
        start |= {f"en_{die}": high, f"{ring}.sel": 0.0, f"{ring}.selb": high}
    return start


def third_launch_stop(corner, start, dies, delay_s):
    """A breakpoint once each ring's first node has made its third launch, which ring_timing needs.

    The first node crosses about one unit after the start and then once every half period of about
    RING_UNITS units. After an odd number of crossings it lies on the far side of its starting level,
    so the breakpoint waits until midway between the second and third crossings and then for that."""
    conditions = []
    for die, _, _ in dies:
        node, level = f"xring_{die}.node1", 0.5 * die_supply(corner, die)
        if node not in start:
            raise BenchError(f"the ring's start state holds no {node}")
        conditions.append(f"v({node}) {'lt' if start[node] > level else 'gt'} {level:.4f}")
    return stop_line((1 + 1.5 * RING_UNITS) * delay_s, conditions)


def run_solved(corner, name, deck, from_zero=False):
    """KLU fails some operating points of these decks that the default sparse solver finds, so a run
    whose operating point fails is made again without KLU. Where from_zero allows, a last run skips the
    operating point and starts from the given nodes with every other node at 0 (uic)."""
    tries = [(name, deck), (f"{name}_sparse", deck.replace(" klu\n", "\n", 1))]
    if from_zero:
        tries.append((f"{name}_uic", re.sub(r"(?m)^(\.tran .*)$", r"\1 uic", deck, count=1)))
    for attempt, (label, text) in enumerate(tries):
        try:
            run_spice(corner, label, text)
            return label
        except BenchError as error:
            if attempt == len(tries) - 1 or ("op failed" not in str(error) and "operating point" not in str(error)):
                raise


def ring_off(corner, die, time, vectors, enabled=True):
    """Supply current of a disabled ring; it must not toggle once settled, and must start when enabled
    where the run goes on past the enable.

    From zero (uic) the stages' tail nodes still charge through their boost devices in the quiet
    window, so the current read there lies above the static current."""
    level = 0.5 * die_supply(corner, die)
    quiet = (time > QUIET_S) & (time < ENABLE_S)
    out = vectors[f"{die}_out"]
    if len(edges(time[quiet], out[quiet], level)):
        raise BenchError(f"the {die} ring toggles with ring_en low")
    if enabled and len(edges(time[time > ENABLE_S], out[time > ENABLE_S], level)) < 1:
        raise BenchError(f"the {die} ring did not start when ring_en rose")
    return float(np.mean(vectors[f"{die}_supply"][quiet]))


def rings(corner, codes=None, delays=None, timing_only=False):
    """Each die's ring at its code nearest the unit interval, or at the codes given.

    timing_only is for a caller that needs the running ring's timing alone. Its start run ends at the
    enable, so the ring is not seen to start, and takes steps of up to QUIET_STEP. Its running run
    ends at the third launch, so the running supply current is taken over less time."""
    if codes is None:
        codes, delays = choose_codes(corner, corner.ui_s)
    dies = DIES[:1] if dies_alike(corner) else DIES
    state = bias_state(corner, codes)
    round_trip = 1.15 * RING_UNITS * max(delays)
    length, step = (ENABLE_S, QUIET_STEP) if timing_only else (ENABLE_S + 1.5 * round_trip, RING_STEP)
    deck = ring_deck(corner, codes, state, dies, length, ENABLE_S, step=step)
    started = run_solved(corner, "ring_start", deck, from_zero=True)
    time, vectors = measure.read_wrdata(corner.folder / "ring_start.txt", ring_vectors(dies))
    off = {die: ring_off(corner, die, time, vectors, not timing_only) for die, _, _ in dies}
    nodes = snapshot(corner.folder / "ring_nodes.txt", ENABLE_S - 2 * EDGE_S, tuple(f"xring_{die}." for die, _, _ in dies))

    start = running_start(corner, nodes, dies)
    halt = third_launch_stop(corner, start, dies, max(delays)) if timing_only else None
    deck = ring_deck(corner, codes, state, dies, 2.2 * round_trip, start=start, halt=halt)
    run_solved(corner, "ring_running", deck)
    time, vectors = measure.read_wrdata(corner.folder / "ring_running.txt", ring_vectors(dies))
    figures = {}
    for (die, _, _), code, chain in zip(DIES, codes, delays):
        measured = die if die in off else "tx"
        level = 0.5 * die_supply(corner, measured)
        outputs = [vectors[f"{measured}_node{index}"] for index in range(1, RING_UNITS + 1)]
        half, unit = ring_timing(time, outputs, level, 0.5 * chain)
        figures |= {f"{die}_code": code, f"{die}_unit_chain_ps": 1e12 * chain, f"{die}_unit_ring_ps": 1e12 * unit,
                    f"{die}_half_period_ps": 1e12 * half,
                    f"{die}_residual_ps": 1e12 * (half - RING_UNITS * unit) / RING_UNITS,
                    f"{die}_ring_off_na": 1e9 * off[measured],
                    f"{die}_ring_on_ua": 1e6 * float(np.mean(vectors[f"{measured}_supply"][time > 0.5 * half]))}
    figures["rings_simulated"] = len(dies)
    figures["ring_off_from_zero"] = int(started.endswith("_uic"))
    return figures


# ------------------------------------------------------------------------------
# Clock lane deck
# ------------------------------------------------------------------------------

def word_clock_lines(corner, periods):
    period, points = corner.frame_s, [(0.0, 0.0)]
    for index in range(periods):
        rise = CLOCK_START_S + index * period
        points += [(rise, 0.0), (rise + EDGE_S, corner.vdd), (rise + period / 2, corner.vdd),
                   (rise + period / 2 + EDGE_S, 0.0)]
    return [f"Vwclk wclk_src 0 {pwl(points)}", f"Rwclk wclk_src wclk {SOURCE_OHM}"]


def neighbour_lines(corner, stimulus, start_s):
    """50 ohm sources carrying the neighbours' frames from start_s, one slot a UI."""
    lines = []
    for side, words in zip("ab", stimulus.neighbours):
        slots = [slot for word in words for slot in measure.frame_slots(word)]
        lines += [f"V{side}n {side}src 0 {nrz(slots, start_s - EDGE_S / 2, corner.ui_s, EDGE_S, corner.vdd)}",
                  f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}",
                  f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    return lines


def clock_deck(corner, periods):
    """The clock lane between two data lanes whose slot edges reach the pads with the clock's edges.

    Coincident edges shift the clock most, so the neighbours' frames start DRIVER_S after the word
    clock's edge, the clock driver's typical delay."""
    stimulus = Stimulus.prbs(periods)
    offset = CLOCK_START_S + EDGE_S / 2 + DRIVER_S
    stop = CLOCK_START_S + (periods + 0.25) * corner.frame_s
    lines = [deck_head(corner, f"forwarded word clock at {corner.name}"), *word_clock_lines(corner, periods),
             *neighbour_lines(corner, stimulus, offset),
             "Vclk_tx csup_tx 0 {vdd_tx}", "Vclk_rx csup_rx 0 {vdd_rx}",
             "Xclock_tx wclk pad_tx csup_tx 0 clock_tx",
             "Xch a_tx pad_tx b_tx a_rx pad_rx b_rx interposer",
             "Xclock_rx pad_rx wclk_rx csup_rx 0 clock_rx_rx",
             f"Croot wclk_rx 0 {ROOT_FF}f",
             f".tran 1p {stop:.4e} 0 1p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "let sent = v(wclk)", "let pad = v(pad_tx)", "let received = v(wclk_rx)",
             "let i_tx = -i(Vclk_tx)", "let i_rx = -i(Vclk_rx)",
             "wrdata clock.txt sent pad received i_tx i_rx", "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


CLOCK_VECTORS = ["sent", "pad", "received", "i_tx", "i_rx"]


def word_clock_energy(corner, periods=CLOCK_PERIODS):
    """The clock lane's energy a word clock in joules, both ends, and its timing figures.

    prepare(corner) must have run. The lane bench adds the clock lane's share with
    energy_pj_per_bit(lane_frame_j, word_clock_energy(corner)[0])."""
    run_solved(corner, "clock", clock_deck(corner, periods))
    time, vectors = measure.read_wrdata(corner.folder / "clock.txt", CLOCK_VECTORS)
    vdd_rx = corner.param("vdd_rx")
    start = CLOCK_START_S + corner.frame_s
    timing = clock_timing(time, vectors["sent"], vectors["received"], corner.vdd / 2, vdd_rx / 2, start)
    pad = clock_timing(time, vectors["sent"], vectors["pad"], corner.vdd / 2, corner.vdd / 2, start)
    counted = periods - 2
    stop = start + counted * corner.frame_s
    transmit = measure.energy(time, [(corner.vdd, vectors["i_tx"])], start, stop) / counted
    receive = measure.energy(time, [(vdd_rx, vectors["i_rx"])], start, stop) / counted
    return transmit + receive, {"clock_energy_tx_pj": 1e12 * transmit, "clock_energy_rx_pj": 1e12 * receive,
                                "clock_delay_ps": 1e12 * timing["delay_rise_s"],
                                "clock_delay_fall_ps": 1e12 * timing["delay_fall_s"],
                                "clock_delay_spread_ps": 1e12 * timing["delay_spread_s"],
                                "clock_duty_pct": 100 * timing["duty"], "clock_duty_low_pct": 100 * timing["duty_low"],
                                "clock_duty_high_pct": 100 * timing["duty_high"],
                                "clock_pad_delay_ps": 1e12 * pad["delay_rise_s"],
                                "clock_neighbour_lag_ps": 1e12 * (DRIVER_S - pad["delay_rise_s"])}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def count_target(word_clocks, unit_s, loop_residual_s):
    """Both ring edges counted over a number of word clocks (each 10 UI) when the unit delay is the UI.

    The ring makes one edge each half period, 10 TU plus its loop residual."""
    if word_clocks <= 0 or unit_s <= 0 or not -unit_s < loop_residual_s < RING_UNITS * unit_s:
        raise measure.MeasureError("a count target needs positive word clocks and unit delay, and a residual under 10 TU")
    return word_clocks * RING_UNITS * unit_s / (RING_UNITS * unit_s + loop_residual_s)


def clock(corner):
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    spent = {"codes_cpu_s": corner.cpu_s}
    figures = rings(corner, codes, delays)
    spent["ring_cpu_s"] = corner.cpu_s - spent["codes_cpu_s"]
    for die, _, _ in DIES:
        loop = RING_UNITS * 1e-12 * figures[f"{die}_residual_ps"]
        figures[f"{die}_count_512"] = count_target(512, corner.ui_s, loop)

    energy, timing = word_clock_energy(corner)
    spent["clock_cpu_s"] = corner.cpu_s - spent["codes_cpu_s"] - spent["ring_cpu_s"]
    figures |= timing
    figures["clock_energy_pj"] = 1e12 * energy
    figures["clock_share_pj_per_bit"] = 1e12 * energy / LANES_A_CLOCK / 8
    return figures | spent
