# ==============================================================================
# trim.py    Trim DAC sweep and trimmed unit delay of each die
# ==============================================================================
"""Each die's unit delay at every code comes from an operating point of the bias blocks at that
code, mapped to delay through unit-chain transients at a few anchor codes. The delay of a starved
unit is a smooth function of its gate drive, so the map is a polynomial of log delay in the sum of
the two starving gate drives, which holds any slip of the DAC's own steps."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

import clock
import logic
import measure
from chains import STOP_RAMP, step_at, stop_line, sweep_figures, train_delays, unit_delays
from model import PHASE_MID, Parameters
from phase import phase_nets
from simulation import (CODE_BITS, DIES, EDGE_S, SOURCE_OHM, BenchError, bias_lines, bias_state, child_cpu, deck_head,
                        half_supply, initial_lines, meas_values, nrz, prepare, pwl, run_spice)

CODES = range(2 ** CODE_BITS)
ANCHORS = (0, 32, 63)
TARGET_S = 125e-12
SETTLE_CODES = ((31, 32), (40, 41))
SETTLE_CLOCKS = 16
SETTLE_SHARE = 0.1
# Steps of up to 50 ps resolve a settling time of 20 word clocks to 0.04 of a clock.
SETTLE_STEP = "50p"
LINE_OHM = 50
START_S = 0.1e-9
# The start-up wave must have left the transmit chain before its nodes serve as a guess; at ss 0 C
# with the references still recovering from the start it left at about 1.9 ns. Only the resting
# levels at the end are kept, so the transmit start may take steps of up to 20 ps.
GUESS_S = {"tx": 2.4e-9, "rx": 0.3e-9}
GUESS_STEP_S = {"tx": 20e-12, "rx": 2e-12}
GUESS_ROWS = 20
# The transmit start at ff 105 C with every passive at 1.2 stopped at 20 ps steps (timestep too small
# at wclk), so a guess run that stops that way is run once more at this step.
GUESS_RETRY_STEP_S = 2e-12
ALTERNATE = [0, 1, 0, 1, 0, 1, 0, 1]
# The receive chain is timed on the data fronts behind the pilot. Nodes 1 to 5 give each front two
# rising and two falling spans, and front 3 leaves node 5 as the pilot reaches node 8, ahead of STOP.
PILOT_NODES = range(1, 8)
DATA_FRONTS = (1, 2, 3)
DATA_NODES = range(1, 6)
NEAR_UNIT = 0.4
REFINE_LIMIT = 3
PACKAGE = Path(__file__).resolve().parent.parent / "rtl/orpwaft_pkg.sv"
# A whole die's operating point at ss 0 C can need more than the default 100 Newton steps,
# even from a good guess.
NEWTON_STEPS = ".option itl1=1000"


def supply_of(corner, die):
    return corner.vdd if die == "tx" else corner.param("vdd_rx")


# ------------------------------------------------------------------------------
# Bias operating point at every code
# ------------------------------------------------------------------------------

def sweep_deck(corner, table):
    # Every code's first Newton pass fails and gmin stepping then converges, so the pass is skipped.
    lines = [deck_head(corner, "bias operating points at every code"), ".option noopiter",
             *bias_lines([0, 0], sources=lambda die, bit, level: level), ".control"]
    for code in CODES:
        for die, _, _ in DIES:
            level = supply_of(corner, die)
            lines += [f"alter vc{bit}_{die} dc={level if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]
        lines += ["op", *(f"let {name}_{die} = v({name}_{die})" for die, _, _ in DIES for name in ("vrefn", "vrefp")),
                  f"echo {code} $&vrefn_tx $&vrefp_tx $&vrefn_rx $&vrefp_rx >> {table}", "destroy all"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """vrefn and vrefp of each die at every code, from the table the sweep deck appends to."""
    if not path.is_file():
        raise BenchError(f"the bias sweep wrote no {path.name}")
    rows = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        try:
            code, values = int(words[0]), [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from None
        if len(values) != 4 or code in rows:
            raise BenchError(f"{path.name}: garbled line {line!r}")
        rows[code] = values
    if sorted(rows) != list(CODES):
        raise BenchError(f"{path.name} holds {len(rows)} of {len(CODES)} codes")
    return {die: [(rows[code][2 * index], rows[code][2 * index + 1]) for code in CODES]
            for index, (die, _, _) in enumerate(DIES)}


def gate_drive(supply, vrefn, vrefp):
    """The two starving gate drives summed: vrefn above vss and vrefp below the supply."""
    return vrefn + supply - vrefp


# ------------------------------------------------------------------------------
# Delay map
# ------------------------------------------------------------------------------

def mapped_delays(drives, anchors):
    """Delay at every drive from anchors {drive: delay}: log delay as the polynomial through the anchors."""
    if len(anchors) < 2:
        raise BenchError("a delay map needs two anchors or more")
    points = sorted(anchors.items())
    if any(delay <= 0 or not math.isfinite(delay) for _, delay in points):
        raise BenchError(f"an anchor delay is not a positive number: {points}")
    if any(b[0] - a[0] <= 0 for a, b in zip(points, points[1:])):
        raise BenchError("two anchors share a gate drive")
    x = np.array([drive for drive, _ in points])
    centre, scale = x.mean(), np.ptp(x)
    coefficients = np.polyfit((x - centre) / scale, np.log([delay for _, delay in points]), len(points) - 1)
    return [float(np.exp(np.polyval(coefficients, (drive - centre) / scale))) for drive in drives]


def worse_die(found):
    """The worse of the dies' sweep figures: the larger step, reversals and fastest delay, the smaller slowest."""
    if not found:
        raise BenchError("no die's sweep to judge")
    return {"step_ps": max(die["step_ps"] for die in found), "reversals": max(die["reversals"] for die in found),
            "fastest_ps": max(die["fastest_ps"] for die in found), "slowest_ps": min(die["slowest_ps"] for die in found)}


def nearest_code(delays, target_s):
    return min(range(len(delays)), key=lambda code: abs(delays[code] - target_s))


def front_spacing(times):
    """Unit delay as the least-squares slope of wave-front times against their unit count."""
    if len(times) < 3:
        raise BenchError("a slope needs three wave fronts or more")
    times = np.asarray(times, dtype=float)
    steps = np.diff(times)
    if not np.all(np.isfinite(times)) or np.any(steps <= 0):
        raise BenchError(f"wave fronts out of order: {times}")
    if steps.max() > 2 * steps.min():
        raise BenchError(f"wave fronts unevenly spaced ({1e12 * steps.min():.1f} to {1e12 * steps.max():.1f} ps)")
    return float(np.polyfit(np.arange(len(times)), times, 1)[0])


# ------------------------------------------------------------------------------
# Real chains at the chosen code
# ------------------------------------------------------------------------------

def serialiser_lines(corner, clock):
    level = corner.vdd
    return [f"Vwclk wclk_src 0 {clock}", f"Rwclk wclk_src wclk {SOURCE_OHM}",
            *(f"Vd{bit} dsrc{bit} 0 {level * value}\nRd{bit} dsrc{bit} d{bit} {SOURCE_OHM}"
              for bit, value in enumerate(ALTERNATE)),
            f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 wclk {phase_nets(PHASE_MID, 'vdd_tx')} vrefn_tx vrefp_tx v_tx vdd_tx 0 tx_die",
            "Xch a_tx v_tx b_tx a_rx v_rx b_rx interposer", "Cv_rx v_rx 0 {150f*cap_rx}",
            f"Ra_tx a_tx 0 {LINE_OHM}", f"Rb_tx b_tx 0 {LINE_OHM}", "Ca_rx a_rx 0 {150f*cap_rx}",
            "Cb_rx b_rx 0 {150f*cap_rx}"]


def serialiser_deck(corner, codes, state):
    """One frame of alternating bits from the transmit die into the line, from its operating point."""
    level = corner.vdd
    clock = [(0, 0), (START_S, 0), (START_S + EDGE_S, level), (START_S + corner.frame_s / 2, level),
             (START_S + corner.frame_s / 2 + EDGE_S, 0)]
    stop = START_S + 11 * corner.ui_s
    guess = die_guess(corner, f"transmit_rest_{codes[0]}", serialiser_lines(corner, "0"), state, "xtx.",
                      GUESS_S["tx"], GUESS_STEP_S["tx"])
    lines = [deck_head(corner, f"serialiser wave fronts at code {codes[0]}"), NEWTON_STEPS, *bias_lines(codes),
             *serialiser_lines(corner, pwl(clock)),
             *initial_lines(corner, state), *guess, f".tran 1p {stop:.4e} 0 1p", ".control", "run",
             f"meas tran front0 when v(xtx.sout)={half_supply(corner, 'tx')} rise=1 td={START_S:.4e}",
             "let after = front0 + 1e-12"]
    lines += [f"meas tran front{index} when v(xtx.sout)={half_supply(corner, 'tx')} cross={index} td=$&after"
              for index in range(1, 9)]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def die_guess(corner, name, circuit, state, prefix, length_s, step_s):
    """Node voltages of one die at rest as .nodeset lines (guess_run), run again at GUESS_RETRY_STEP_S if the
    start stops with timestep too small."""
    try:
        return guess_run(corner, name, circuit, state, prefix, length_s, step_s)
    except BenchError as error:
        if "timestep too small" not in str(error).lower() or step_s <= GUESS_RETRY_STEP_S:
            raise
    return guess_run(corner, f"{name}_fine", circuit, state, prefix, length_s, GUESS_RETRY_STEP_S)


def guess_run(corner, name, circuit, state, prefix, length_s, step_s):
    """Node voltages of one die at rest, from a short start (uic) of the circuit without its bias
    blocks, as .nodeset lines.

    The die's logic and chain settle to their resting levels, which serve as the guess for the real
    run's operating point. Without it that point can fail (the receive die's latches, the transmit
    die at ss 0 C). Ideal sources hold the references at the bias state, because the bias loop
    limits the step of such a start and at 20 ps steps stops it (timestep too small). Only the
    last GUESS_ROWS steps of the run are kept."""
    held = {node: value for node, value in state.items() if node.startswith(("vrefn_", "vrefp_"))}
    if len(held) != 2 * len(DIES):
        raise BenchError(f"the bias state holds {len(held)} references")
    supplies = {"vdd_tx": corner.vdd, "vdd_rx": corner.param("vdd_rx")}
    kept = length_s - GUESS_ROWS * step_s
    lines = [deck_head(corner, name.replace("_", " ")), *circuit,
             *(f"Vheld_{node} {node} 0 {value:.6g}" for node, value in sorted(held.items())),
             *(f".ic v({node})={value:.6g}" for node, value in sorted((supplies | held).items())),
             f".tran 2p {length_s:.4e} {kept:.4e} {1e12 * step_s:g}p uic", ".control", "run", "set wr_singlescale",
             "set wr_vecnames", f"wrdata {name}.txt all", "echo run_done", ".endc", ".end", ""]
    run_spice(corner, name, "\n".join(lines))
    rows = (corner.folder / f"{name}.txt").read_text().strip().split("\n")
    header, last = rows[0].split(), rows[-1].split()
    if len(rows) < 10 or len(header) != len(last):
        raise BenchError(f"{name}.txt is cut off or garbled")
    guess = {}
    for node, value in zip(header[1:], last[1:]):
        match = re.fullmatch(r"v\(([\w.]+)\)|([\w.]+)", node.lower())
        node = match and (match[1] or match[2])
        if node and node.startswith(prefix):
            guess[node] = float(value)
    if len(guess) < 50:
        raise BenchError(f"{name}.txt holds {len(guess)} nodes under {prefix}")
    return [f".nodeset v({node})={value:.5g}" for node, value in sorted(guess.items())]


def deserialiser_lines(reset, line):
    return [f"Vrst rst_src 0 {reset}", f"Rrst rst_src rst {SOURCE_OHM}",
            f"Vline line_src 0 {line}", f"Rline line_src v_rx {LINE_OHM}",
            "Xrx v_rx rst vrefn_rx vrefp_rx q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd_rx 0 rx_die_rx"]


def deserialiser_deck(corner, codes, state):
    """A pilot and alternating bits into the receive pad, timed on latch nodes 1 to 7 until STOP rises.

    The run starts from an operating point with reset held and the bias nodes clamped to their own
    operating point. A start from given node voltages (uic) would not do: every device's internal
    nodes start at 0, and the charge they draw knocks the receive references several codes slow."""
    level = corner.param("vdd_rx")
    release, start = START_S, START_S + 0.15e-9
    slots = [1, *ALTERNATE, 0]
    stop = start + 10 * corner.ui_s
    reset = [(0, level), (release, level), (release + EDGE_S, 0)]
    held = [*deserialiser_lines(str(level), "0"), f".ic v(rst)={level} v(rst_src)={level}"]
    guess = die_guess(corner, f"receive_reset_{codes[1]}", held, state, "xrx.", GUESS_S["rx"], GUESS_STEP_S["rx"])
    half = half_supply(corner, "rx")
    lines = [deck_head(corner, f"deserialiser chain at code {codes[1]}"), NEWTON_STEPS, *bias_lines(codes),
             *deserialiser_lines(pwl(reset), nrz(slots, start, corner.ui_s, EDGE_S, level)),
             *initial_lines(corner, state), f".ic v(rst)={level} v(rst_src)={level}", *guess, STOP_RAMP,
             f".tran 1p {stop:.4e} 0 1p", ".control", stop_rise_line(corner, start), "run",
             f"meas tran stop_at when v(xrx.xdes.stop)={half} rise=1 td={start:.4e}"]
    lines += [f"meas tran front{front}_node{node} when v(xrx.xdes.node{node})={half} cross={front + 1} td={start:.4e}"
              for front, node in receive_crossings()]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def receive_crossings():
    """(front, node) of every crossing timed on the receive chain, front 0 being the pilot."""
    return [(0, node) for node in PILOT_NODES] + [(front, node) for front in DATA_FRONTS for node in DATA_NODES]


def stop_rise_line(corner, start_s):
    """A breakpoint once STOP has risen to 0.9 of the supply after start_s, so that its crossing of half
    the supply lies inside the run. The run up to the breakpoint is the full run's own."""
    return stop_line(start_s, [f"v(xrx.xdes.stop) gt {0.9 * corner.param('vdd_rx'):.4f}"])


def data_unit(found, stop_s, ui_s):
    """Unit delay of the data fronts behind the pilot: the mean over DATA_FRONTS of each front's
    spacing at DATA_NODES, from measures named front{F}_node{N} (F 0 is the pilot).

    Each crossing must lie within NEAR_UNIT of a UI of F UI behind the pilot at its node, and before
    STOP, whose freeze also moves the nodes."""
    units = []
    for front in DATA_FRONTS:
        times = []
        for node in DATA_NODES:
            at, pilot = found.get(f"front{front}_node{node}"), found.get(f"front0_node{node}")
            if at is None or pilot is None or not math.isfinite(at) or not math.isfinite(pilot):
                raise BenchError(f"front {front} or the pilot has no crossing at node {node}")
            if abs(at - pilot - front * ui_s) > NEAR_UNIT * ui_s:
                raise BenchError(f"front {front} crosses node {node} {1e12 * (at - pilot):.1f} ps behind the pilot")
            if at >= stop_s:
                raise BenchError(f"front {front} crosses node {node} after STOP")
            times.append(at)
        units.append(front_spacing(times))
    return float(np.mean(units))


def real_chain_delays(corner, codes):
    """The unit delay of the serialiser (D0 to D7 at its output) at the transmit code and of the
    deserialiser chain at the receive code, and the receive pilot's own unit.

    Both carry alternating bits, so every timed unit passes a front each UI. A unit that switched one
    UI earlier runs about 0.3 % faster than one at rest (a one-UI train through the unit chain at
    ss 105 C: 124.4 ps against 124.8 ps for a lone front), so this is the fastest data pattern. The
    pilot is left out of both. The transmit pilot leaves on the fine phase delay's own time and not one
    unit ahead of D0, and the receive pilot passes units at rest, at the lone front's speed."""
    state = bias_state(corner, codes)
    text = run_spice(corner, f"serialiser_{codes[0]}", serialiser_deck(corner, codes, state))
    found = meas_values(text, [f"front{index}" for index in range(9)])
    transmit = front_spacing([found[f"front{index}"] for index in range(1, 9)])
    text = run_spice(corner, f"deserialiser_{codes[1]}", deserialiser_deck(corner, codes, state))
    found = meas_values(text, ["stop_at", *(f"front{front}_node{node}" for front, node in receive_crossings())])
    receive = data_unit(found, found["stop_at"], corner.ui_s)
    pilot = front_spacing([found[f"front0_node{node}"] for node in PILOT_NODES])
    return transmit, receive, pilot


# ------------------------------------------------------------------------------
# Settling after a code change
# ------------------------------------------------------------------------------

def settle_deck(corner, before, after, table):
    change = START_S
    stop = change + (SETTLE_CLOCKS + 4) * corner.frame_s

    def step(die, bit, level):
        old, new = (before >> bit) & 1, (after >> bit) & 1
        high = f"{{{supply_names[die]}}}"
        if old == new:
            return high if old else "0"
        first, last = (high, "0") if old else ("0", high)
        return f"PWL(0 {first} {change * 1e12:.0f}p {first} {(change + EDGE_S) * 1e12:.0f}p {last})"

    supply_names = {die: supply for die, supply, _ in DIES}
    lines = [deck_head(corner, f"bias settling from code {before} to {after}"),
             *bias_lines([before, before], sources=step),
             f".tran 10p {stop:.4e} 0 {SETTLE_STEP}", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {table} v(vrefn_tx) v(vrefp_tx) v(vrefn_rx) v(vrefp_rx)", "echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_time(time, wave, start, final, tolerance):
    """The last time after start at which the wave lies outside final +- tolerance (start if never)."""
    time, wave = np.asarray(time), np.asarray(wave)
    if len(time) < 10 or time[-1] <= start:
        raise BenchError("the settling run is cut short")
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise BenchError("the reference has not settled by the end of the run")
    return float(time[outside[-1] + 1]) if len(outside) else start


def settling(corner, sweep):
    """Word clocks until both references of each die lie within a tenth of a mean code step of the new
    code's operating point, and the residual after the logic's 16 clocks, as a share of that step."""
    clocks, residual = 0.0, 0.0
    for before, after in SETTLE_CODES:
        name = f"settle_{before}_{after}"
        run_spice(corner, name, settle_deck(corner, before, after, f"{name}.txt"))
        vectors = [f"{ref}_{die}" for die, _, _ in DIES for ref in ("vrefn", "vrefp")]
        time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", vectors)
        for die, _, _ in DIES:
            for index, ref in enumerate(("vrefn", "vrefp")):
                values = [point[index] for point in sweep[die]]
                mean_step = abs(values[-1] - values[0]) / (len(values) - 1)
                wave, final = waves[f"{ref}_{die}"], values[after]
                settled = settle_time(time, wave, START_S, final, SETTLE_SHARE * mean_step)
                clocks = max(clocks, (settled - START_S) / corner.frame_s)
                at = START_S + SETTLE_CLOCKS * corner.frame_s
                left = abs(float(np.interp(at, time, wave)) - final) / mean_step
                residual = max(residual, 100 * left)
    return clocks, residual


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def die_sweeps(corner):
    """Every code's bias operating point and each die's unit-chain transients at the anchor codes."""
    table = corner.folder / "bias_sweep.txt"
    table.unlink(missing_ok=True)
    run_spice(corner, "bias_sweep", sweep_deck(corner, table.name))
    sweep = read_sweep(table)
    drives = {die: [gate_drive(supply_of(corner, die), *point) for point in sweep[die]] for die, _, _ in DIES}
    anchors = {die: {} for die, _, _ in DIES}
    slowest = 300e-12
    for code in ANCHORS:
        add_anchor(corner, anchors, code, slowest)
        slowest = 1.3 * max(anchors[die][ANCHORS[0]] for die, _, _ in DIES)
    return sweep, drives, anchors


def add_anchor(corner, anchors, code, slowest_s):
    """A sweep anchor of each die. Dies alike share one chain run here, which moves the receive die's map
    away from its nearest code by about 0.01 ps (its own cards run that much slower); the nearest code
    keeps an anchor of each die's own from refine."""
    delays = unit_delays(corner, [code, code], slowest_s, stop_early=True, shared=clock.dies_alike(corner))
    for (die, _, _), delay in zip(DIES, delays):
        anchors[die][code] = delay


def delay_maps(drives, anchors):
    return {die: mapped_delays(drives[die], {drives[die][code]: delay for code, delay in anchors[die].items()})
            for die, _, _ in DIES}


def refine(corner, drives, anchors):
    """Each die's code nearest 125 ps on a map that holds an anchor there, and the train delay at it.

    The anchor there is a chain run with a lone front and a one-UI train, so each die gets a train
    delay at its own nearest code. A new anchor can move the nearest code, so the run repeats."""
    trains = {die: {} for die, _, _ in DIES}
    for _ in range(REFINE_LIMIT + 1):
        maps = delay_maps(drives, anchors)
        codes = [nearest_code(maps[die], TARGET_S) for die, _, _ in DIES]
        if all(code in trains[die] for (die, _, _), code in zip(DIES, codes)):
            return codes, trains
        expected = [maps[die][code] for (die, _, _), code in zip(DIES, codes)]
        lone, train = train_delays(corner, codes, 1.3 * TARGET_S, corner.ui_s, expected)
        for index, (die, _, _) in enumerate(DIES):
            anchors[die][codes[index]] = lone[index]
            trains[die][codes[index]] = train[index]
    raise BenchError("the code nearest 125 ps moved at every new anchor")


def train_maps(lone_maps, codes, anchors, trains):
    """Each die's lone-front map scaled by its train to lone ratio at its nearest code.

    The data drives a front through a unit about every UI, and such a unit runs faster than one at rest,
    so the model and the chain match take the train's delay. The ratio is measured near 125 ps only."""
    maps = {}
    for (die, _, _), code in zip(DIES, codes):
        ratio = trains[die][code] / anchors[die][code]
        if not 0.9 < ratio < 1.1:
            raise BenchError(f"the {die} train runs {ratio:.3f} times the lone front's delay")
        maps[die] = [ratio * delay for delay in lone_maps[die]]
    return maps


def write_sweep(corner, sweep, anchors, delays):
    header = "code," + ",".join(f"vrefn_{die},vrefp_{die},unit_{die}_ps,anchor_{die}_ps" for die, _, _ in DIES)
    rows = [header]
    for code in CODES:
        cells = [str(code)]
        for die, _, _ in DIES:
            anchor = anchors[die].get(code)
            cells += [f"{sweep[die][code][0]:.6f}", f"{sweep[die][code][1]:.6f}", f"{1e12 * delays[die][code]:.3f}",
                      f"{1e12 * anchor:.3f}" if anchor else ""]
        rows.append(",".join(cells))
    (corner.folder / "trim_sweep.csv").write_text("\n".join(rows) + "\n")


def write_run_cpu(corner):
    rows = ["run,cpu_s", *(f"{name},{spent:.2f}" for name, spent in corner.run_cpu_s.items())]
    (corner.folder / "run_cpu.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Ring count target and the logic's codes
# ------------------------------------------------------------------------------

def package_constant(text, name):
    """An unsigned constant of the logic's package, plain or sized decimal (12'd509)."""
    found = re.findall(rf"\bparameter\b[^;=]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"the logic's package holds {len(found)} numeric values of {name}")
    return int(found[0])


def target_residual(fine_clocks, target, frame_s, unit_s):
    """The loop residual that a count target takes out: both ring edges over fine_clocks word clocks."""
    if fine_clocks <= 0 or target <= 0 or frame_s <= 0 or unit_s <= 0:
        raise BenchError("a count target needs positive clocks, count, frame and unit")
    return fine_clocks * frame_s / target - clock.RING_UNITS * unit_s


def residual_left(half_periods, units, target_residual_s):
    """Ring residual left after the count target in seconds of TU, the magnitude on the worse die."""
    if not half_periods or len(half_periods) != len(units):
        raise BenchError("a ring residual needs a half period and a unit delay for each die")
    left = [(half - clock.RING_UNITS * unit - target_residual_s) / clock.RING_UNITS
            for half, unit in zip(half_periods, units)]
    if not all(math.isfinite(value) for value in left) or min(units) <= 0:
        raise BenchError(f"ring residuals are not numbers: {left}")
    return max(abs(value) for value in left)


def model_parameters(corner, delays, residuals):
    """The typical model with this run's unit delay at every code and loop residual of each die."""
    typical = Parameters.typical()
    return replace(typical, corner=corner.name, source="trim bench: sweep map and replica rings",
                   ui_s=corner.ui_s, vdd_tx=supply_of(corner, "tx"), vdd_rx=supply_of(corner, "rx"),
                   unit_codes={die: list(CODES) for die, _, _ in DIES},
                   unit_delays_s={die: list(delays[die]) for die, _, _ in DIES},
                   ring_residual_s=dict(residuals))


def logic_codes(corner, parameters):
    """The transmit code and the receive ring code that the logic's ring trims choose on the model."""
    path = corner.folder / "model_parameters.json"
    parameters.save(path)
    place = corner.folder / "logic"
    place.mkdir(exist_ok=True)
    with child_cpu(corner):
        return logic.ring_codes(place, {"ORPWAFT_MODEL_PARAMETERS": str(path)})


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def sweep(corner):
    """The DAC alone: each die's unit delay against every code from the bias sweep and its anchors."""
    prepare(corner)
    points, drives, anchors = die_sweeps(corner)
    lone = delay_maps(drives, anchors)
    write_sweep(corner, points, anchors, lone)
    figures, found = {}, []
    for die, _, _ in DIES:
        found.append(sweep_figures(lone[die]))
        figures |= {f"{die}_{name}": value for name, value in found[-1].items()}
    return figures | worse_die(found)


def trim(corner):
    """Sweep figures of each die, then the real chains at the codes the logic's ring trims choose on the
    model that this run builds."""
    prepare(corner)
    spent = {}
    sweep, drives, anchors = die_sweeps(corner)
    nearest, trains = refine(corner, drives, anchors)
    lone = delay_maps(drives, anchors)
    delays = train_maps(lone, nearest, anchors, trains)
    write_sweep(corner, sweep, anchors, lone)
    spent["sweep_cpu_s"] = corner.cpu_s

    figures, found = {}, []
    for (die, _, _), code in zip(DIES, nearest):
        found.append(sweep_figures(lone[die]))
        figures |= {f"{die}_{name}": value for name, value in found[-1].items()}
        for target_ps in (125, 138):
            figures[f"{die}_step_at_{target_ps}_ps"] = 1e12 * step_at(lone[die], target_ps * 1e-12)
        figures[f"{die}_nearest_code"] = code
        figures[f"{die}_train_ratio"] = trains[die][code] / anchors[die][code]

    ring = clock.rings(corner, nearest, [anchors[die][code] for (die, _, _), code in zip(DIES, nearest)],
                       timing_only=True)
    halves = [1e-12 * ring[f"{die}_half_period_ps"] for die, _, _ in DIES]
    units = [delays[die][code] for (die, _, _), code in zip(DIES, nearest)]
    text = PACKAGE.read_text()
    target = package_constant(text, "DefaultTarget")
    aimed = target_residual(package_constant(text, "FineClocks"), target, corner.frame_s, corner.ui_s)
    residuals = {die: half - clock.RING_UNITS * unit for (die, _, _), half, unit in zip(DIES, halves, units)}
    for die, _, _ in DIES:
        figures[f"{die}_loop_residual_ps"] = 1e12 * residuals[die]
        figures[f"{die}_ring_unit_ps"] = ring[f"{die}_unit_ring_ps"]
    figures["count_target"] = target
    figures["ring_residual_ps"] = 1e12 * residual_left(halves, units, aimed)
    spent["ring_cpu_s"] = corner.cpu_s - sum(spent.values())

    chosen = logic_codes(corner, model_parameters(corner, delays, residuals))
    codes = [chosen["tx_code"], chosen["rx_ring_code"]]
    figures |= {"code": codes[0], "rx_ring_code": codes[1], "logic_trim_passed": int(chosen["passed"])}
    spent["logic_cpu_s"] = corner.cpu_s - sum(spent.values())

    *real, pilot = real_chain_delays(corner, codes)
    figures["rx_pilot_unit_ps"] = 1e12 * pilot
    for (die, _, _), actual, code in zip(DIES, real, codes):
        figures[f"{die}_unit_ps"] = 1e12 * actual
        figures[f"{die}_chain_ps"] = 1e12 * delays[die][code]
    figures["error_ps"] = max(abs(actual - TARGET_S) * 1e12 for actual in real)
    figures["chain_match_ps"] = max(abs(actual - delays[die][code]) * 1e12
                                    for (die, _, _), actual, code in zip(DIES, real, codes))
    spent["chains_cpu_s"] = corner.cpu_s - sum(spent.values())
    figures["settle_clocks"], figures["settle_residual_pct"] = settling(corner, sweep)
    spent["settle_cpu_s"] = corner.cpu_s - sum(spent.values())
    figures |= worse_die(found)
    write_run_cpu(corner)
    return figures | spent
