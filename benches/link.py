#!/usr/bin/env python3
# ==============================================================================
# link.py    Command benches of the orpwaft lane
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlists  # noqa: E402

ROOT = netlists.ROOT
CHANNEL = ROOT / "channel/interposer.sp"
CODE_BITS = 6
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path
    cpu_s: float = 0.0
    runs: list = field(default_factory=list)

    def param(self, name):
        if name not in self.params:
            raise BenchError(f"the corner gives no parameter {name}")
        return self.params[name]

    @property
    def ui_s(self):
        return self.param("ui_ps") * 1e-12

    @property
    def frame_s(self):
        return 10 * self.ui_s


def corner_from_folder(folder):
    """A signoff run's folder, reused by hand: its header and cells, a fresh subfolder for the runs."""
    folder = folder.resolve()
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder / "again"), "SIGNOFF_CORNER": folder.name}
    header = (folder / "header.spice").read_text()
    environment["SIGNOFF_VDD"] = re.search(r"(?m)^\.param vdd=(\S+)", header)[1]
    environment["SIGNOFF_TEMP"] = re.search(r"(?m)^\.temp (\S+)", header)[1]
    (folder / "again").mkdir(exist_ok=True)
    return corner_from_environment(environment)


def corner_from_environment(environment=None):
    environment = environment or os.environ
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if missing := [name for name in needed if not environment.get(name)]:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    header = Path(environment["SIGNOFF_HEADER"])
    params = {}
    for line in header.read_text().split("\n"):
        if match := re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip()):
            params[match[1].lower()] = float(match[2])
    for name in ("process_rx", "vdd_rx", "dtemp_rx", "res_tx", "cap_tx", "res_rx", "cap_rx", "wire_scale",
                 "mismatch_seed", "ui_ps"):
        if name not in params:
            raise BenchError(f"the header sets no .param {name}")
    return Corner(environment.get("SIGNOFF_CORNER", "?"), float(environment["SIGNOFF_VDD"]),
                  float(environment["SIGNOFF_TEMP"]), params, header, Path(environment["SIGNOFF_NETLIST"]),
                  Path(environment["SIGNOFF_DIR"]))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def spice_environment(folder):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        pdk = environment.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT).format(pdk=pdk) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def run_spice(corner, name, deck):
    """One ngspice run on one thread; any error or abort fails the bench."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    started = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, env=spice_environment(corner.folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ended = os.times()
    corner.cpu_s += (ended.children_user + ended.children_system) - (started.children_user + started.children_system)
    log.write_text(done.stdout)
    corner.runs.append(name)
    bad = [line for line in done.stdout.split("\n")
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|op failed|"
                        r"no such vector|undefined parameter|unable to open|could not find", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if "run_done" not in done.stdout:
        raise BenchError(f"ngspice stopped before the end of {name}; see {log}")
    return done.stdout


def meas_values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BenchError(f"measure {name} failed")
        found[name] = float(match[1])
    return found


# ------------------------------------------------------------------------------
# Netlists of both dies
# ------------------------------------------------------------------------------

def prepare(corner):
    """Model cards and subcircuits of both dies, written once into the run folder."""
    netlists.check_mismatch(corner.param("mismatch_seed"))
    cells = corner.netlist.read_text()
    blocks = "\n".join(path.read_text() for path in netlists.block_files())
    if not CHANNEL.is_file():
        raise BenchError(f"no channel model at {CHANNEL}")
    transmit = cells + "\n" + blocks
    names = netlists.subcircuit_names(transmit)
    (corner.folder / "die_tx.spice").write_text(transmit + "\n")
    (corner.folder / "die_rx.spice").write_text(netlists.receive_copy(transmit, names) + "\n")
    (corner.folder / "models_rx.pm").write_text(netlists.renamed_cards(corner.param("process_rx")))


def deck_head(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        ".include models_rx.pm",
        ".include die_tx.spice",
        ".include die_rx.spice",
        f".include {CHANNEL}",
        ".param vdd_tx={vdd}",
        ".option method=gear reltol=1e-4 rshunt=1e10 klu",
        "Vsup_tx vdd_tx 0 {vdd_tx}",
        "Vsup_rx vdd_rx 0 {vdd_rx}",
        "",
    ])


def code_nets(code, supply):
    return " ".join(supply if (code >> bit) & 1 else "0" for bit in range(CODE_BITS))


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points) + ")"


def nrz(bits, start, period, edge, high):
    """A PWL of bits from start, one period each, with linear edges."""
    points, level = [(0.0, 0.0)], 0
    for index, bit in enumerate(bits):
        value = high if bit else 0.0
        if value != level:
            at = start + index * period
            points += [(at, level), (at + edge, value)]
            level = value
    return pwl(points)


# ------------------------------------------------------------------------------
# Characterisation: unit delay against code on each die
# ------------------------------------------------------------------------------

CHAIN_UNITS = 5
CHAIN_TAP = "des_tap"
WIRE_FF = "0.15f"
FIRST_CODES = (32, 40)
SEARCH_STEPS = 8
DIES = (("tx", "vdd_tx", ""), ("rx", "vdd_rx", "_rx"))


def bias_lines(codes):
    """One bias block a die, on its own supply so that a lane can be charged a share of it."""
    lines = []
    for (die, supply, suffix), code in zip(DIES, codes):
        lines.append(f"Xbias_{die} {code_nets(code, f'bsup_{die}')} bsup_{die} vrefn_{die} vrefp_{die} "
                     f"bsup_{die} 0 bias{suffix}")
        lines.append(f"Vbias_{die} bsup_{die} 0 {{{supply}}}")
        lines.append(f".nodeset v(xbias_{die}.xcore.pbias)=0.38 v(xbias_{die}.xcore.vth)=0.33 "
                     f"v(xbias_{die}.xcore.gate_loop)=0.57 v(xbias_{die}.xcore.detect)=0.6")
    return lines


def half_supply(corner, die):
    """Half of a die's supply as a number; a .control measure can't read a parameter."""
    return f"{0.5 * (corner.vdd if die == 'tx' else corner.param('vdd_rx')):.4f}"


def chain_lines(die, supply, suffix, first, units):
    """Live units loaded as in the serialiser and deserialiser: the next mux, a tap on fb, wire on each net."""
    lines, previous = [], first
    for unit in range(units):
        node, feedback, tap = f"u{unit}_{die}", f"fb{unit}_{die}", f"tap{unit}_{die}"
        lines += [f"Xu{unit}_{die} {previous} 0 0 {supply} {node} {feedback} vrefn_{die} vrefp_{die} "
                  f"0 {supply} {supply} 0 waft_unit{suffix}",
                  f"Xtap{unit}_{die} {feedback} {tap} {supply} 0 {CHAIN_TAP}{suffix}",
                  *(f"Cw_{net} {net} 0 {{{WIRE_FF}*wire_scale}}" for net in (node, feedback, tap))]
        previous = node
    return lines


def chain_deck(corner, codes, slowest_s, state, from_zero=False):
    """A short chain of real units on each die, fed through a source impedance, at one code a die.

    from_zero starts the run from the bias state with every other node at 0, and lets the chains
    settle before the first edge; it serves where the operating point fails."""
    hold = 1.3 * (CHAIN_UNITS - 1) * slowest_s
    settle = 1.3 * (CHAIN_UNITS + 1) * slowest_s if from_zero else 0.0
    rise, fall = settle + 50e-12, settle + 50e-12 + hold
    start = initial_lines(corner, state) if from_zero else guess_lines(state)
    lines = [deck_head(corner, f"unit chains at codes {codes[0]} and {codes[1]}"), *bias_lines(codes), *start]
    for die, supply, suffix in DIES:
        level = corner.vdd if die == "tx" else corner.param("vdd_rx")
        points = [(0, 0), (rise, 0), (rise + EDGE_S, level), (fall, level), (fall + EDGE_S, 0)]
        lines += [f"Vin_{die} src_{die} 0 {pwl(points)}", f"Rin_{die} src_{die} in_{die} {SOURCE_OHM}"]
        lines += chain_lines(die, supply, suffix, f"in_{die}", CHAIN_UNITS)
    lines += [f".tran 1p {fall + hold:.4e} 0 1p" + " uic" * from_zero, ".control", "run"]
    for die, _, _ in DIES:
        half = half_supply(corner, die)
        for edge in (1, 2):
            lines.append(f"meas tran t{edge}a_{die} when v(u1_{die})={half} cross={edge} td={settle:.4e}")
            lines.append(f"meas tran t{edge}b_{die} when v(u{CHAIN_UNITS - 2}_{die})={half} cross={edge} td={settle:.4e}")
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_delays(corner, codes, slowest_s=250e-12):
    """Each die's unit delay, the mean of a rising and a falling wave front over the middle units."""
    state = bias_state(corner, codes)
    try:
        text = run_spice(corner, f"chain_{codes[0]}_{codes[1]}", chain_deck(corner, codes, slowest_s, state))
    except BenchError:
        text = run_spice(corner, f"chain_{codes[0]}_{codes[1]}_up", chain_deck(corner, codes, slowest_s, state, True))
    found = meas_values(text, [f"t{edge}{end}_{die}" for die, _, _ in DIES for edge in (1, 2) for end in "ab"])
    spans = CHAIN_UNITS - 3
    return [0.5 * sum(found[f"t{edge}b_{die}"] - found[f"t{edge}a_{die}"] for edge in (1, 2)) / spans
            for die, _, _ in DIES]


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


def bias_state(corner, codes):
    """Node voltages of both bias blocks at their codes, from an operating point of the blocks alone.

    A bias block serves every lane of its die and is up long before a lane runs, but its decoupling
    takes over 10 ns to charge from zero. The lane, which starts from zero, begins with these."""
    lines = [deck_head(corner, f"bias operating points at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             ".control", "op", "print all", "echo run_done", ".endc", ".end", ""]
    try:
        text = run_spice(corner, f"bias_{codes[0]}_{codes[1]}", "\n".join(lines))
    except BenchError:
        return bias_settled(corner, codes)
    state = {}
    for name, value in re.findall(r"(?im)^\s*((?:xbias_|vrefn_|vrefp_)[\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "#" not in name:
            state[name.lower()] = float(value)
    if not any(name.startswith("vrefn_") for name in state) or len(state) < 6:
        raise BenchError(f"the bias operating point printed {len(state)} nodes")
    return state


BIAS_SETTLE_S, BIAS_SETTLED_V = 60e-9, 0.5e-3


def bias_settled(corner, codes):
    """Where the operating point fails, the bias blocks are powered up from zero until they settle."""
    name = f"bias_{codes[0]}_{codes[1]}_up"
    supplies = {"vdd_tx": corner.vdd, "bsup_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx"),
                "bsup_rx": corner.param("vdd_rx")}
    lines = [deck_head(corner, f"bias power-up at codes {codes[0]} and {codes[1]}"), *bias_lines(codes),
             *(f".ic v({node})={value:.6g}" for node, value in supplies.items()),
             ".control", f"tran 10p {BIAS_SETTLE_S:.3e} 0 20p uic", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt all", "echo run_done", ".endc", ".end", ""]
    run_spice(corner, name, "\n".join(lines))
    rows = (corner.folder / f"{name}.txt").read_text().split("\n")
    header = rows[0].split()
    values = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    if len(values) < 10 or any(len(row) != len(header) for row in values):
        raise BenchError(f"{name}.txt is cut off or garbled")
    times = [row[0] for row in values]
    earlier = max(index for index, time in enumerate(times) if time <= 0.8 * BIAS_SETTLE_S)
    state = {}
    for index, node in enumerate(header[1:], start=1):
        node = node.lower()
        if "#" in node or not node.startswith(("xbias_", "vrefn_", "vrefp_")):
            continue
        state[node] = values[-1][index]
        if node.startswith(("vrefn_", "vrefp_")) and abs(values[-1][index] - values[earlier][index]) > BIAS_SETTLED_V:
            raise BenchError(f"{node} still moves after {1e9 * BIAS_SETTLE_S:.0f} ns of power-up")
    return state


def guess_lines(state):
    """The bias blocks' own operating point as a start for a larger circuit's."""
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(state.items())]


def initial_lines(corner, state):
    """Supplies and bias nodes at their running values. Under uic a capacitor not named here starts
    empty, so the supply nodes are given too, or the decoupling from vrefp to vdd drags vrefp up."""
    supplies = {"vdd_tx": corner.vdd, "bsup_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx"),
                "bsup_rx": corner.param("vdd_rx")}
    return [f".ic v({name})={value:.6g}" for name, value in sorted((supplies | state).items())]


# ------------------------------------------------------------------------------
# The lane
# ------------------------------------------------------------------------------

VICTIM_SEED, NEIGHBOUR_SEEDS = 0x7F, (0x2B, 0x55)
LEAD_S, RESET_S, EDGE_S, SOURCE_OHM, NEIGHBOUR_OHM = 4.0e-9, 3.0e-9, 20e-12, 200, 50
FRAMES = 16


@dataclass
class Stimulus:
    frames: int
    victim: list
    neighbours: list

    @classmethod
    def prbs(cls, frames):
        victim = measure.words(measure.prbs7(VICTIM_SEED, 8 * frames))
        neighbours = [measure.words(measure.prbs7(seed, 8 * frames)) for seed in NEIGHBOUR_SEEDS]
        return cls(frames, victim, neighbours)


def clock_lines(corner, frames):
    period = corner.frame_s
    points = [(0.0, 0.0)]
    for index in range(frames):
        rise = LEAD_S + index * period
        points += [(rise, 0.0), (rise + EDGE_S, corner.vdd), (rise + period / 2, corner.vdd),
                   (rise + period / 2 + EDGE_S, 0.0)]
    return [f"Vwclk wclk_src 0 {pwl(points)}", f"Rwclk wclk_src wclk {SOURCE_OHM}"]


def data_lines(corner, words):
    """Each word is launched at the falling word-clock edge half a frame ahead of the frame that sends it."""
    period, lines = corner.frame_s, []
    for bit in range(8):
        bits = [word[bit] for word in words]
        start = LEAD_S - period / 2
        lines += [f"Vd{bit} dsrc{bit} 0 {nrz(bits, start, period, EDGE_S, corner.vdd)}",
                  f"Rd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"]
    return lines


def neighbour_lines(corner, stimulus, latency_s):
    """50 ohm sources whose pilots leave with the victim's pilot at the transmit pad."""
    lines = []
    for side, words in zip("ab", stimulus.neighbours):
        slots = [slot for word in words for slot in measure.frame_slots(word)]
        start = LEAD_S + latency_s - EDGE_S / 2
        lines += [f"V{side}n {side}src 0 {nrz(slots, start, corner.ui_s, EDGE_S, corner.vdd)}",
                  f"R{side}n {side}src {side}_tx {NEIGHBOUR_OHM}",
                  f"C{side}_tx {side}_tx 0 {{150f*cap_tx}}",
                  f"C{side}_rx {side}_rx 0 {{150f*cap_rx}}"]
    return lines


def reset_lines():
    return [f"Vrst rst_src 0 PWL(0 {{vdd_rx}} {RESET_S * 1e12:.0f}p {{vdd_rx}} {(RESET_S + EDGE_S) * 1e12:.0f}p 0)",
            f"Rrst rst_src rst {SOURCE_OHM}"]


def transmit_probe(corner, codes, state):
    """Time from the word clock's edge to the pilot at the transmit pad, for aligning the neighbours."""
    frames = 2
    stimulus = Stimulus.prbs(frames)
    lines = [deck_head(corner, "transmit latency"), *bias_lines(codes), *clock_lines(corner, frames),
             *data_lines(corner, stimulus.victim),
             "Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die",
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             "Cv_rx v_rx 0 {150f*cap_rx}", "Ra_tx a_tx 0 50", "Rb_tx b_tx 0 50",
             "Ca_rx a_rx 0 {150f*cap_rx}", "Cb_rx b_rx 0 {150f*cap_rx}", *initial_lines(corner, state),
             f".tran 1p {LEAD_S + 1.5 * corner.frame_s:.4e} 0 1p uic", ".control", "run",
             f"meas tran pilot when v(v_tx)={half_supply(corner, 'tx')} rise=1 from={LEAD_S:.4e}",
             "echo run_done", ".endc", ".end", ""]
    text = run_spice(corner, "transmit_probe", "\n".join(lines))
    return meas_values(text, ["pilot"])["pilot"] - LEAD_S


LANE_VECTORS = ["pad", "strobe", *[f"q{bit}" for bit in range(8)], "i_tx", "i_rx", "i_btx", "i_brx"]


def transmit_lines(stimulus, behavioural):
    if "transmit" not in behavioural:
        return ["Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die"]
    return behavioural_transmit(stimulus)


def receive_lines(behavioural):
    if "receive" not in behavioural:
        return ["Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx"]
    return behavioural_receive()


def lane_deck(corner, codes, stimulus, latency_s, state, behavioural=()):
    """The whole lane from power-up: the receive die's latches have no single operating point, so the
    run starts from zero (uic), and both dies settle during a 4 ns lead-in while reset is held."""
    stop = LEAD_S + (stimulus.frames + 1.5) * corner.frame_s
    lines = [deck_head(corner, f"lane at {corner.name}"), *bias_lines(codes),
             *clock_lines(corner, stimulus.frames), *data_lines(corner, stimulus.victim),
             *neighbour_lines(corner, stimulus, latency_s), *reset_lines(),
             *transmit_lines(stimulus, behavioural),
             "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer",
             *receive_lines(behavioural), *initial_lines(corner, state),
             f".tran 1p {stop:.4e} 0 1p uic", ".control", "run",
             "set wr_singlescale", "set wr_vecnames",
             "let pad = v(v_rx)", "let i_tx = -i(Vsup_tx)", "let i_rx = -i(Vsup_rx)",
             "let i_btx = -i(Vbias_tx)", "let i_brx = -i(Vbias_rx)",
             "wrdata lane.txt pad v(strobe) " + " ".join(f"v(q{bit})" for bit in range(8)) + " i_tx i_rx i_btx i_brx",
             "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def lane_figures(corner, stimulus, time, vectors):
    """Bit errors, eye, and energy a payload bit with a sixteenth of each shared bias block.

    The specification's energy also holds a sixteenth of the clock lane, which is not built yet, so the
    figure here is named for what it holds and energy_pj_per_bit is not printed."""
    vdd_rx = corner.param("vdd_rx")
    received = measure.captured_words(time, vectors["strobe"], [vectors[f"q{bit}"] for bit in range(8)],
                                      vdd_rx / 2, 0.2 * corner.ui_s, start=RESET_S + EDGE_S)
    errors, checked = measure.bit_errors(received, stimulus.victim)
    eye = measure.eye_height(time, vectors["pad"], stimulus.victim, corner.frame_s, corner.vdd / 2, start=LEAD_S)
    first, last = 2, stimulus.frames - 1
    start, stop = LEAD_S + first * corner.frame_s, LEAD_S + last * corner.frame_s
    lane = measure.energy(time, [(corner.vdd, vectors["i_tx"]), (vdd_rx, vectors["i_rx"])], start, stop)
    shared = measure.energy(time, [(corner.vdd, vectors["i_btx"]), (vdd_rx, vectors["i_brx"])], start, stop)
    payload = 8 * (last - first)
    return {"bit_errors": errors, "bits_checked": checked, "frames_captured": len(received),
            "eye_height_mv": 1e3 * eye, "energy_lane_pj_per_bit": 1e12 * (lane + shared / 16) / payload}


def lane(corner, behavioural=()):
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    state = bias_state(corner, codes)
    latency = BEHAVIOURAL_LATENCY_S if "transmit" in behavioural else transmit_probe(corner, codes, state)
    stimulus = Stimulus.prbs(FRAMES)
    run_spice(corner, "lane", lane_deck(corner, codes, stimulus, latency, state, behavioural))
    time, vectors = measure.read_wrdata(corner.folder / "lane.txt", LANE_VECTORS)
    figures = {"code_tx": codes[0], "code_rx": codes[1], "unit_tx_ps": 1e12 * delays[0],
               "unit_rx_ps": 1e12 * delays[1], "latency_ps": 1e12 * latency}
    if "receive" in behavioural:
        figures["eye_height_mv"] = 1e3 * measure.eye_height(time, vectors["pad"], stimulus.victim, corner.frame_s,
                                                            corner.vdd / 2, start=LEAD_S)
        return figures
    figures |= lane_figures(corner, stimulus, time, vectors)
    return figures


# ------------------------------------------------------------------------------
# Block benches of the design review
# ------------------------------------------------------------------------------

PULSE_UNITS = 9


def pulse_deck(corner, codes, slowest_s):
    """A one-UI 1 from rest, then a one-UI 0 between ones, through nine units of each die."""
    ui = corner.ui_s
    lines = [deck_head(corner, f"one-UI pulses through {PULSE_UNITS} units"), *bias_lines(codes),
             *guess_lines(bias_state(corner, codes))]
    for die, supply, suffix in DIES:
        level = corner.vdd if die == "tx" else corner.param("vdd_rx")
        points = [(0, 0), (200e-12, 0), (200e-12 + EDGE_S, level), (200e-12 + ui, level), (200e-12 + ui + EDGE_S, 0),
                  (1500e-12, 0), (1500e-12 + EDGE_S, level), (2500e-12, level), (2500e-12 + EDGE_S, 0),
                  (2500e-12 + ui, 0), (2500e-12 + ui + EDGE_S, level)]
        lines += [f"Vin_{die} src_{die} 0 {pwl(points)}", f"Rin_{die} src_{die} u_in_{die} {SOURCE_OHM}"]
        lines += chain_lines(die, supply, suffix, f"u_in_{die}", PULSE_UNITS + 1)
    stop = 2700e-12 + 1.3 * (PULSE_UNITS + 1) * slowest_s
    lines += [f".tran 1p {stop:.4e} 0 1p", ".control", "run"]
    last = PULSE_UNITS - 1
    for die, _, _ in DIES:
        half = half_supply(corner, die)
        lines += [f"meas tran one_in_{die} trig v(u_in_{die}) val={half} rise=1 targ v(u_in_{die}) val={half} fall=1",
                  f"meas tran one_out_{die} trig v(u{last}_{die}) val={half} fall=1 targ v(u{last}_{die}) val={half} rise=1",
                  f"meas tran zero_in_{die} trig v(u_in_{die}) val={half} fall=2 targ v(u_in_{die}) val={half} rise=3",
                  f"meas tran zero_out_{die} trig v(u{last}_{die}) val={half} rise=2 targ v(u{last}_{die}) val={half} fall=3"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse(corner):
    """Width loss of a one-UI bit after nine units, at each die's chosen code (the worse of 1 and 0, each die)."""
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    text = run_spice(corner, "pulse", pulse_deck(corner, codes, max(delays)))
    found = meas_values(text, [f"{kind}_{end}_{die}" for die, _, _ in DIES for kind in ("one", "zero")
                               for end in ("in", "out")])
    figures = {"code_tx": codes[0], "code_rx": codes[1]}
    for die, _, _ in DIES:
        losses = [100 * abs(found[f"{kind}_out_{die}"] - found[f"{kind}_in_{die}"]) / found[f"{kind}_in_{die}"]
                  for kind in ("one", "zero")]
        figures[f"width_loss_{die}_pct"] = max(losses)
        figures[f"width_one_{die}_ps"] = 1e12 * found[f"one_out_{die}"]
        figures[f"width_zero_{die}_ps"] = 1e12 * found[f"zero_out_{die}"]
    figures["width_loss_pct"] = max(figures["width_loss_tx_pct"], figures["width_loss_rx_pct"])
    return figures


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


def dac(corner):
    """Unit delay against every code on each die."""
    prepare(corner)
    sweeps = [[], []]
    slowest = 400e-12
    for code in range(2 ** CODE_BITS):
        for die, delay in enumerate(unit_delays(corner, [code, code], slowest)):
            sweeps[die].append(delay)
        slowest = 1.2 * max(sweeps[0][-1], sweeps[1][-1])
    figures = {}
    for (die, _, _), delays in zip(DIES, sweeps):
        figures |= {f"{die}_{name}": value for name, value in sweep_figures(delays).items()}
        nearest = min(range(len(delays)), key=lambda code: abs(delays[code] - corner.ui_s))
        figures[f"{die}_code_nearest"] = nearest
        figures[f"{die}_error_ps"] = 1e12 * (delays[nearest] - corner.ui_s)
        for target_ps in (125, 138):
            figures[f"{die}_step_at_{target_ps}_ps"] = 1e12 * step_at(delays, target_ps * 1e-12)
    (corner.folder / "dac_sweep.csv").write_text(
        "code,tx_ps,rx_ps\n" + "".join(f"{code},{1e12 * a:.3f},{1e12 * b:.3f}\n"
                                         for code, (a, b) in enumerate(zip(*sweeps))))
    return figures


# ------------------------------------------------------------------------------
# Behavioural views, for bring-up by hand only
# ------------------------------------------------------------------------------
# A signoff bench never takes these: main() refuses them under signoff.

BEHAVIOURAL_LATENCY_S = 40e-12


def behavioural_transmit(stimulus):
    """Ideal frames behind 50 ohm in place of the transmit die."""
    slots = [slot for word in stimulus.victim for slot in measure.frame_slots(word)]
    return [f"Vtx vsrc 0 {nrz(slots, LEAD_S + BEHAVIOURAL_LATENCY_S - EDGE_S / 2, 125e-12, EDGE_S, 0.7)}",
            "Rtx vsrc v_tx 50", "Ctx v_tx 0 {150f*cap_tx}"]


def behavioural_receive():
    """The receive pad alone; the outputs sit at 0."""
    return ["Crx v_rx 0 {150f*cap_rx}", "Rrst_load rst 0 1k", "Rstrobe strobe 0 1k",
            *[f"Rq{bit} q{bit} 0 1k" for bit in range(8)]]


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

BENCHES = {"lane": lane, "pulse": pulse, "dac": dac}


def main():
    parser = argparse.ArgumentParser(description="command benches of the orpwaft lane")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--again", type=Path, help="rerun by hand in the folder of an earlier signoff run")
    parser.add_argument("--behavioural", default="", help="by hand only: transmit, receive or both, comma separated")
    arguments = parser.parse_args()
    behavioural = {part for part in arguments.behavioural.split(",") if part}
    started = clock.process_time()
    try:
        if behavioural - {"transmit", "receive"}:
            raise BenchError(f"no behavioural view of {behavioural - {'transmit', 'receive'}}")
        if arguments.again:
            corner = corner_from_folder(arguments.again)
        elif behavioural:
            raise BenchError("behavioural views are for runs by hand (--again), never for a signoff bench")
        else:
            corner = corner_from_environment()
        figures = BENCHES[arguments.bench](corner, behavioural) if behavioural else BENCHES[arguments.bench](corner)
    except (BenchError, netlists.NetlistError, measure.MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = corner.cpu_s + clock.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
